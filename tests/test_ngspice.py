# ==============================================================================
# test_ngspice.py: known answers of the ngspice runner and log readers
# ==============================================================================

from pathlib import Path

import numpy
import pytest

import operating_point
from ilmlock import ngspice
from ilmlock.ngspice import SimulationError

CASES = Path(__file__).parent / "cases" / "ngspice"

# Runner line as ngspice.run appends it
CPU = f"\n{ngspice.CPU_LINE} = 4.250\n"


def case(name):
    return (CASES / f"{name}.log").read_text()


# ------------------------------------------------------------------------------
# Measures
# ------------------------------------------------------------------------------
def test_measures_of_a_log():
    found = ngspice.measures(case("measures"))
    assert found["trise"] == pytest.approx(1.23546e-11, rel=1e-9, abs=0)
    assert found["tfall"] == pytest.approx(1.22354e-10, rel=1e-9, abs=0)
    assert found["vpeak"] == pytest.approx(0.9999715, rel=1e-9)
    assert found["swing"] == pytest.approx(-1.99994, rel=1e-9)
    assert "tnever" not in found
    assert "tbad" not in found


def test_measures_take_trailing_words_and_spaced_units():
    text = "delay = 12.5 ps\nGain=-3E+2\n  jitter  =  .5e-12 at= 1e-9\nmode = fast\n"
    assert ngspice.measures(text) == {"delay": 12.5, "gain": -300.0, "jitter": 0.5e-12}


@pytest.mark.parametrize("line", ["delay = 12.5ps", "freq = 3.2GHz", "step = 1.5n", "gain = nan",
                                  "gain = -inf", "edge = 1.0e-", "edge = -"])
def test_measures_refuse_values_that_are_not_plain_numbers(line):
    with pytest.raises(SimulationError):
        ngspice.measures(f"good = 1\n{line}\n")


def test_measures_of_an_empty_log():
    assert ngspice.measures("") == {}


# ------------------------------------------------------------------------------
# Run times
# ------------------------------------------------------------------------------
def test_timing_of_a_transient():
    figures = ngspice.timing(case("tran_everything"))
    assert figures["analysis"] == pytest.approx(0.00831721, rel=1e-6)
    assert figures["elapsed"] == pytest.approx(0.015, rel=1e-6)
    assert figures["points"] == 1065
    assert figures["cpu"] is None
    assert figures["total_cpu"] is None


def test_timing_sums_the_circuits_of_a_reset():
    figures = ngspice.timing(case("reset"))
    assert figures["analysis"] == pytest.approx(0.0273355 + 0.0276648, rel=1e-6)
    assert figures["points"] == 3190 + 3185
    assert figures["elapsed"] == pytest.approx(0.062, rel=1e-6)


def test_timing_leaves_out_figures_printed_before_the_analysis():
    assert set(ngspice.timing(case("early_rusage")).values()) == {None}
    assert set(ngspice.timing(case("quiet")).values()) == {None}


def test_timing_refuses_a_garbled_figure():
    text = case("tran_everything").replace("Accepted timepoints = 1065", "Accepted timepoints = 10x65")
    with pytest.raises(SimulationError):
        ngspice.timing(text)


def test_cpu_seconds_of_a_runner_log():
    assert ngspice.cpu_seconds(case("runner")) == (pytest.approx(0.019, rel=1e-6), 1065)


def test_cpu_seconds_take_the_total_cpu_line_of_other_builds():
    text = case("tran_everything") + "Total CPU time (seconds) = 1.250 \n"
    assert ngspice.cpu_seconds(text) == (pytest.approx(1.25, rel=1e-6), 1065)
    assert ngspice.cpu_seconds(text + CPU) == (pytest.approx(4.25, rel=1e-6), 1065)


def test_cpu_seconds_of_an_operating_point_and_sweep():
    assert ngspice.cpu_seconds(case("op_dc") + CPU) == (pytest.approx(4.25, rel=1e-6), 0)


def test_cpu_seconds_of_a_reset_count_every_circuit():
    assert ngspice.cpu_seconds(case("reset") + CPU)[1] == 6375


@pytest.mark.parametrize("name, extra", [("tran_everything", ""), ("plain_rusage", CPU),
                                         ("early_rusage", CPU), ("quiet", CPU), ("quiet", "")])
def test_cpu_seconds_refuse_a_log_without_both_figures(name, extra):
    with pytest.raises(SimulationError):
        ngspice.cpu_seconds(case(name) + extra)


# ------------------------------------------------------------------------------
# Waveform files
# ------------------------------------------------------------------------------
def test_read_wrdata_of_two_ramps():
    waves = ngspice.read_wrdata(CASES / "waves.txt", ["a", "b"])
    assert len(waves["time"]) == 59
    assert waves["time"][-1] == pytest.approx(1e-9, rel=1e-9, abs=0)
    assert waves["a"] == pytest.approx(waves["time"] * 1e9, abs=1e-9)
    assert waves["b"] == pytest.approx(1.8 - waves["time"] * 1e9, abs=1e-9)


@pytest.mark.parametrize("names", [["a"], ["a", "b", "c"]])
def test_read_wrdata_refuses_the_wrong_column_count(names):
    with pytest.raises(SimulationError):
        ngspice.read_wrdata(CASES / "waves.txt", names)


@pytest.mark.parametrize("text", ["", "0 1 0 2\n1e-12 oops 1e-12 3\n", "0 1 0 2\n1e-12 nan 1e-12 3\n"])
def test_read_wrdata_refuses_an_empty_or_garbled_file(tmp_path, text):
    path = tmp_path / "waves.txt"
    path.write_text(text)
    with pytest.raises(SimulationError):
        ngspice.read_wrdata(path, ["a", "b"])


def test_read_wrdata_refuses_a_missing_file(tmp_path):
    with pytest.raises(SimulationError):
        ngspice.read_wrdata(tmp_path / "waves.txt", ["a", "b"])


def test_read_point_of_a_transient(tmp_path):
    # b is held by .ic at 0.2 V where the divider alone gives 0.5 V
    path = tmp_path / "point.raw"
    path.write_text(POINT)
    assert ngspice.read_point(path) == {"a": 1.0, "b": 0.2, "c": 1.0, "d": 1.0}


def garble(text, old, new):
    assert old in text
    return text.replace(old, new, 1)


POINT = operating_point.raw()


@pytest.mark.parametrize("text", [
    "",
    garble(POINT, "\t2.000000000000000e-01\n", "\toops\n"),
    garble(POINT, "\t2.000000000000000e-01\n", "\tnan\n"),
    garble(POINT, "\t2.000000000000000e-01\n", "\t2.0e-01 1.0\n"),
    garble(POINT, "No. Variables: 7", "No. Variables: 8"),
    garble(POINT, "No. Variables: 7", "No. Variables: 6"),
    garble(POINT, " 0\t0.000000000000000e+00", " 0\t1.000000000000000e-16"),
    garble(POINT, "\t0\ttime\ttime", "\t0\tv(x)\tvoltage"),
    garble(POINT, "\t2\tv(b)\tvoltage", "\t2\tb\tvoltage"),
    POINT.split("Values:")[0],
    POINT.split("\t2.000000000000000e-01")[0],
])
def test_read_point_refuses_a_garbled_file(tmp_path, text):
    path = tmp_path / "point.raw"
    path.write_text(text)
    with pytest.raises(SimulationError):
        ngspice.read_point(path)


def test_read_point_refuses_a_missing_file(tmp_path):
    with pytest.raises(SimulationError):
        ngspice.read_point(tmp_path / "point.raw")


# ------------------------------------------------------------------------------
# Header and runs
# ------------------------------------------------------------------------------
@pytest.fixture
def header(tmp_path, monkeypatch):
    """Empty header and cell files, so that a run loads no kit."""
    for variable, name in (("SIGNOFF_HEADER", "header.spice"), ("SIGNOFF_NETLIST", "cells.spice")):
        (tmp_path / name).write_text("")
        monkeypatch.setenv(variable, str(tmp_path / name))
    return tmp_path


@pytest.mark.parametrize("unset", [["SIGNOFF_HEADER", "SIGNOFF_NETLIST"], ["SIGNOFF_HEADER"], ["SIGNOFF_NETLIST"]])
def test_header_lines_need_signoff(header, monkeypatch, unset):
    for variable in unset:
        monkeypatch.delenv(variable)
    with pytest.raises(SimulationError):
        ngspice.header_lines()


def test_header_lines_need_the_files(header, monkeypatch):
    assert ngspice.header_lines() == [f'.include "{header / "header.spice"}"', f'.include "{header / "cells.spice"}"']
    monkeypatch.setenv("SIGNOFF_NETLIST", str(header / "missing.spice"))
    with pytest.raises(SimulationError):
        ngspice.header_lines()


RC = "v1 in 0 pulse(0 1 0 10p 10p 100p 200p)\nr1 in out 1k\nc1 out 0 10f\n"


def test_run_of_a_tiny_deck(header):
    body = RC + ".control\nset num_threads=1\ntran 1p 1n\nmeas tran trise when v(out)=0.5 rise=1\nrusage all\n.endc"
    text = ngspice.run("tiny", body, folder=header / "run", minutes=1)
    assert ngspice.measures(text)["trise"] == pytest.approx(1.2355e-11, rel=1e-3, abs=0)
    seconds, points = ngspice.cpu_seconds(text)
    assert 0 < seconds < 5
    assert points > 1000
    assert (header / "run" / "tiny.log").read_text() == text


@pytest.mark.parametrize("body", [
    RC + "xr2 out 0 nosuch\n.tran 1p 1n",                                   # unknown subcircuit
    RC + "r2 out\n.tran 1p 1n",                                             # resistor without value
    RC + ".control\nset num_threads=1\ntran 1p 1n\nwrdat x.txt v(out)\n.endc",  # unknown command
])
def test_run_of_a_deck_with_a_syntax_error_raises(header, body):
    with pytest.raises(SimulationError):
        ngspice.run("broken", body, folder=header / "run", minutes=1)
