# ==============================================================================
# test_tables.py: gm/ID and delay tables against the kit
# ==============================================================================

import csv

import numpy
import pytest

from ilmlock import tables
from ilmlock.ngspice import SimulationError
from ilmlock.tables import TableError

TT = "tt_27C_1v80"
SS = "ss_125C_1v71"
FF = "ff_n40C_1v89"


# ------------------------------------------------------------------------------
# Generated files
# ------------------------------------------------------------------------------
def test_every_table_is_stamped_and_complete():
    paths = sorted(tables.TABLES.glob("*.csv"))
    assert [path.name for path in paths] == sorted(
        [f"gmid_{device}.csv" for device in tables.DEVICES] + ["delay_inverter.csv", "delay_tspc.csv"])
    for path in paths:
        assert path.read_text().splitlines()[0] == tables.STAMP


def test_gmid_tables_hold_every_corner_and_length():
    for device, (kind, lengths) in tables.DEVICES.items():
        for corner, (process, temp, vdd) in tables.CORNERS.items():
            for length in lengths:
                table = tables.gmid_table(device, corner, length)
                assert table["vgs"][0] == 0
                assert table["vgs"][-1] == pytest.approx(vdd)
                assert numpy.all(numpy.diff(table["id_per_w"]) >= 0)
                assert table["id_per_w"][-1] > 1e3 * table["id_per_w"][0]


def test_kit_sweep_matches_the_table(tmp_path):
    lines, sweeps = tables.gmid_deck(TT, {"nfet_01v8": ("n", (0.35,)), "pfet_01v8": ("p", (0.35,))}, step=0.3)
    log, seconds = tables.simulate("gmid_" + TT, lines, tmp_path)
    data = tables.read_columns(tmp_path / f"gmid_{TT}.dat", 1 + 5 * len(sweeps))
    for index, (device, length) in enumerate(sweeps):
        rows = tables.gmid_rows(data, index)
        table = tables.gmid_table(device, TT, length)
        for row in rows[1:]:
            match = numpy.argmin(numpy.abs(table["vgs"] - row[0]))
            for column, value in zip(tables.GMID_COLUMNS[2:], row[1:]):
                assert table[column][match] == pytest.approx(value, rel=1e-3), (device, row[0], column)


def test_a_failed_run_raises(tmp_path):
    lines = ["x1 a 0 0 0 sky130_fd_pr__nfet_nokit w=1 l=0.15", "v1 a 0 1", ".control", "op", ".endc"]
    with pytest.raises(SimulationError):
        tables.simulate("nokit", lines, tmp_path)


def test_a_short_data_file_raises(tmp_path):
    path = tmp_path / "short.dat"
    path.write_text("v-sweep i(vd)\n0 1e-6\n0.1 2e-6\n")
    with pytest.raises(TableError):
        tables.read_columns(path, 6)


# ------------------------------------------------------------------------------
# gm/ID lookup
# ------------------------------------------------------------------------------
def test_width_from_a_table_row():
    table = tables.gmid_table("nfet_01v8", TT, 0.5)
    row = int(numpy.argmin(numpy.abs(table["vgs"] - 0.8)))
    current = table["id_per_w"][row] * 10e-6
    width = tables.width_for("nfet_01v8", 0.5, TT, current, table["gm_over_id"][row])
    assert width == pytest.approx(10.0, rel=1e-6)
    assert tables.width_for("nfet_01v8", 0.5, TT, 2 * current, table["gm_over_id"][row]) == pytest.approx(20.0)


def test_pmos_needs_more_width_than_nmos():
    nmos = tables.width_for("nfet_01v8", 0.15, TT, 100e-6, 10)
    pmos = tables.width_for("pfet_01v8", 0.15, TT, 100e-6, 10)
    assert 2 < pmos / nmos < 10


def test_low_threshold_sits_lower():
    standard = tables.operating_point("nfet_01v8", 0.5, TT, 12)
    low = tables.operating_point("nfet_01v8_lvt", 0.5, TT, 12)
    high = tables.operating_point("pfet_01v8_hvt", 0.5, TT, 12)
    normal = tables.operating_point("pfet_01v8", 0.5, TT, 12)
    assert 0.05 < standard["vgs"] - low["vgs"] < 0.3
    assert 0.0 < high["vgs"] - normal["vgs"] < 0.3


def test_lookup_takes_the_first_crossing(tmp_path):
    path = tmp_path / "gmid_nfet_01v8.csv"
    with open(path, "w", newline="") as handle:
        handle.write(tables.STAMP + "\n")
        writer = csv.writer(handle)
        writer.writerow(("corner",) + tables.GMID_COLUMNS)
        for vgs, ratio in [(0.0, 18), (0.1, 20), (0.2, 15), (0.3, 12), (0.4, 12.5), (0.5, 10), (0.6, 5)]:
            writer.writerow([TT, 0.5, vgs, vgs * 100, ratio, 1, 1, 1, 0.4])
    point = tables.operating_point("nfet_01v8", 0.5, TT, 12.25, folder=tmp_path)
    assert point["vgs"] == pytest.approx(0.2 + 0.1 * 2.75 / 3)
    assert tables.operating_point("nfet_01v8", 0.5, TT, 20, folder=tmp_path)["vgs"] == pytest.approx(0.1)
    with pytest.raises(TableError):
        tables.operating_point("nfet_01v8", 0.5, TT, 21, folder=tmp_path)


@pytest.mark.parametrize("device, length, corner, current, ratio", [
    ("nfet_nokit", 0.5, TT, 1e-4, 10),
    ("nfet_01v8", 0.45, TT, 1e-4, 10),
    ("nfet_01v8", 0.5, "tt_nokit", 1e-4, 10),
    ("pfet_01v8_lvt", 0.15, TT, 1e-4, 10),
    ("nfet_01v8", 0.5, TT, 1e-4, 60),
    ("nfet_01v8", 0.5, TT, 1e-4, 0.1),
    ("nfet_01v8", 0.5, TT, 0.0, 10),
    ("nfet_01v8", 0.5, TT, numpy.nan, 10),
])
def test_impossible_lookups_raise(device, length, corner, current, ratio):
    with pytest.raises(TableError):
        tables.width_for(device, length, corner, current, ratio)


# ------------------------------------------------------------------------------
# Delay lookup
# ------------------------------------------------------------------------------
def test_fanout_of_four_by_corner():
    typical, slow, fast = (tables.inverter_delay(corner, 2, 4)["tpd"] for corner in (TT, SS, FF))
    assert 30 < typical < 120
    assert fast < typical < slow


def test_delay_grows_with_fanout():
    delays = [tables.inverter_delay(TT, 2, fanout)["tpd"] for fanout in tables.FANOUTS]
    assert numpy.all(numpy.diff(delays) > 0)
    assert 1.3 < delays[2] / delays[1] < 2.5


def test_wider_pmos_speeds_the_rising_edge():
    narrow, wide = (tables.inverter_delay(TT, ratio, 4) for ratio in (1, 3))
    assert wide["tplh"] < narrow["tplh"]
    assert wide["tphl"] > narrow["tphl"]
    assert wide["trise"] < narrow["trise"]


@pytest.mark.parametrize("corner, ratio, fanout", [("tt_nokit", 2, 4), (TT, 2.5, 4), (TT, 2, 3)])
def test_missing_delay_rows_raise(corner, ratio, fanout):
    with pytest.raises(TableError):
        tables.inverter_delay(corner, ratio, fanout)


def test_tspc_flop_by_corner_and_load():
    for load in tables.FLOP_LOADS:
        typical, slow, fast = (tables.tspc_delay(corner, load) for corner in (TT, SS, FF))
        for edge in ("tcq_rise", "tcq_fall"):
            assert fast[edge] < typical[edge] < slow[edge]
            assert 15 < typical[edge] < 200
    light, heavy = (tables.tspc_delay(TT, load) for load in tables.FLOP_LOADS)
    assert light["tcq_rise"] < heavy["tcq_rise"] and light["tcq_fall"] < heavy["tcq_fall"]


@pytest.mark.parametrize("corner, load", [("tt_nokit", 1), (TT, 2)])
def test_missing_flop_rows_raise(corner, load):
    with pytest.raises(TableError):
        tables.tspc_delay(corner, load)
