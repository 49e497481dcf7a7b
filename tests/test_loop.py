# ==============================================================================
# test_loop.py: preset search, deck and figures of the loop bench
# ==============================================================================

import re
import subprocess
from pathlib import Path

import numpy
import pytest

import operating_point
from ilmlock import logic, loop, measure
from ilmlock.loop import LoopError
from ilmlock.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
VDD  = 1.8

# Raw file of a transient's operating point, with nodes a to d
POINT_RAW = operating_point.raw()

# ------------------------------------------------------------------------------
# Linear DCO
# ------------------------------------------------------------------------------
# fhi carries the trim, so fg raises fine code 0 of every band and leaves
# code 127 in place. The span at fg is 10 MHz plus 1.5 MHz a code.
SPAN_BASE = 10e6
SPAN_STEP = 1.5e6


def linear_dco(step, top_band=16.4, target=3.2e9, calls=None, shift=SPAN_STEP):
    """Frequency function of a DCO whose target lies at fg 0, fine code 64 of band top_band.

    fg moves fine code 0 by shift a code and fine code 127 by shift less
    SPAN_STEP."""
    base = target + top_band * step + 64 / 127 * SPAN_BASE

    def frequency(coarse, fine, fg):
        assert 0 <= coarse < 32 and 0 <= fine < 128 and 0 <= fg < 16
        if calls is not None:
            calls.append((coarse, fine, fg))
        return base - coarse * step + fg * shift - fine / 127 * (SPAN_BASE + fg * SPAN_STEP)
    return frequency


def rule_fg(step):
    codes = numpy.arange(16)
    return int(codes[numpy.argmin(numpy.abs(SPAN_BASE + SPAN_STEP * codes - step - 5e6))])


@pytest.mark.parametrize("step", [12e6, 18e6])
def test_preset_of_a_linear_dco(step):
    found = loop.presets(linear_dco(step))
    lsb = (SPAN_BASE + found.fg * SPAN_STEP) / 127
    assert found.fg == rule_fg(step)
    assert abs(found.hz - 3.2e9) <= lsb / 2 + 1
    assert found.error_ppm == pytest.approx((found.hz / 3.2e9 - 1) * 1e6)
    assert found.coarse_step_hz == pytest.approx(step)
    assert found.fine_step_hz == pytest.approx(lsb)
    assert abs(found.fine - 64) <= step / lsb / 2 + 1


@pytest.mark.parametrize("step", [12e6, 18e6])
@pytest.mark.parametrize("top_band", [2.3, 9.8, 16.4, 23.1, 28.7])
def test_preset_across_the_bands(step, top_band):
    calls = []
    found = loop.presets(linear_dco(step, top_band, calls=calls))
    lsb = (SPAN_BASE + found.fg * SPAN_STEP) / 127
    assert abs(found.hz - 3.2e9) <= lsb / 2 + 1
    assert loop.FINE_LOW <= found.fine <= loop.FINE_HIGH
    assert len(calls) < 60


@pytest.mark.parametrize("step, shift", [(12e6, 6e6), (18e6, 25e6)])
def test_preset_band_follows_the_chosen_fg(step, shift):
    """The band chosen at fg 12 is stale by two bands once fg moves every band."""
    frequency = linear_dco(step, shift=shift)
    stale = loop.search_band(frequency, loop.FG_HIGH, 16, 3.2e9)[0]
    found = loop.presets(frequency)
    assert found.fg == rule_fg(step)
    assert abs(found.coarse - stale) >= 2
    assert abs(found.hz - 3.2e9) <= (SPAN_BASE + found.fg * SPAN_STEP) / 254 + 1


def test_search_keeps_the_nearer_band_when_it_would_alternate():
    frequency = linear_dco(17.6e6, top_band=16.5)
    coarse, step = loop.search_band(frequency, 0, 16, 3.2e9)
    assert coarse in (16, 17)
    assert step == pytest.approx(17.6e6)


@pytest.mark.parametrize("top_band", [-0.8, 31.9])
def test_preset_outside_the_fine_window_fails(top_band):
    with pytest.raises(LoopError, match="outside"):
        loop.presets(linear_dco(18e6, top_band), fg=0)


def test_preset_at_a_given_fg_asks_no_other():
    linear = linear_dco(18e6)

    def frequency(coarse, fine, fg):
        assert fg == 6
        return linear(coarse, fine, fg)
    found = loop.presets(frequency, fg=6)
    assert found.fg == 6
    assert abs(found.hz - 3.2e9) <= (SPAN_BASE + 6 * SPAN_STEP) / 254 + 1


def test_a_bank_running_backwards_fails():
    def frequency(coarse, fine, fg):
        return 3.2e9 + coarse * 18e6 - fine * 0.18e6
    with pytest.raises(LoopError):
        loop.presets(frequency, fg=5)


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------
def top_ports():
    text = (ROOT / "top/ilmlock.spice").read_text()
    header = re.search(r"(?ms)^\.subckt ilmlock (.*?)\n(?!\+)", text)[1]
    return header.replace("\n+", " ").split()


def test_reference_edges_carry_the_shift_and_the_step():
    edges = loop.reference_edges(20, shift=30e-12, step=100e-12)
    ideal = loop.FIRST_EDGE + loop.REF_PERIOD * numpy.arange(21)
    moved = (edges - ideal) * 1e12
    assert moved[:loop.STEP_EDGE] == pytest.approx(0)
    assert moved[loop.STEP_EDGE:loop.STEP_EDGE + loop.STEP_INDEX] == pytest.approx(30)
    assert moved[loop.STEP_EDGE + loop.STEP_INDEX:] == pytest.approx(130)


def test_varactor_nodes_of_a_small_netlist(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("\n".join([
        ".subckt bias vdd vss", "xv1 vss other vss sky130_fd_pr__cap_var_lvt w=2 l=0.5", ".ends",
        ".subckt dco vdd vss outp", "xva vss wa vss sky130_fd_pr__cap_var_lvt w=2 l=0.5 vm=4",
        "xvb gb wb vss sky130_fd_pr__cap_var_hvt w=2 l=0.5", "xvc vss wa vss sky130_fd_pr__cap_var_lvt w=2 l=0.5",
        "xm outp wa vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15", ".ends dco", ""]))
    assert loop.varactor_nodes(netlist) == ["wa", "gb", "wb"]
    assert loop.varactor_nodes(ROOT / "cells/dco.spice")


def test_varactor_nodes_refuse_a_missing_netlist(tmp_path):
    with pytest.raises(LoopError):
        loop.varactor_nodes(tmp_path / "none.spice")
    (tmp_path / "empty.spice").write_text(".subckt dco a b\n.ends\n")
    with pytest.raises(LoopError):
        loop.varactor_nodes(tmp_path / "empty.spice")


def cosim_stub(monkeypatch, seen):
    def cosim_lines(inputs, outputs, name="logic", supply=1.8):
        seen.update(inputs=inputs, outputs=outputs)
        return ".model logic_dac dac_bridge out_low=0 out_high=1.8 out_undef=0.9 t_rise=1e-10"
    monkeypatch.setattr(logic, "cosim_lines", cosim_lines)
    monkeypatch.setattr(loop, "varactor_nodes", lambda: ["wa", "wb"])


# Node voltages of an operating point as ngspice.read_point gives them
POINT = {"ref": 0.0, "xtop.fb": 1.8, "fg3": 1.8, "xtop.xdco.wa": 1.7999999999871,
         "xbuf_arm.a_27_47#": 0.3, "m.xtop.xdco.xm1.msky130_fd_pr__nfet_01v8#body": 0.1,
         "m.xtop.xdco.xm1.msky130_fd_pr__nfet_01v8#dbody": 0.1, "xtop.xdco.xva.cg_int1": 1e-15,
         "vdd": 1.8, "vdl": 1.8, "refsource": 0.0, "reset_n": 0.0}
HELD = ["ref", "xtop.fb", "fg3", "xtop.xdco.wa", "xbuf_arm.a_27_47#"]


def decks(*arguments, **options):
    """The operating point run's body and the transient run's body on POINT."""
    point, transient = loop.deck(17, 5, 9, VDD, 100e-9, True, loop.STEP_SIGNALS, -64e-12, *arguments, **options)
    return point, transient(POINT)


def test_deck_ties_every_top_port_and_logic_port(monkeypatch):
    seen = {}
    cosim_stub(monkeypatch, seen)
    _, text = decks(100e-12)

    instance = next(line for line in text.splitlines() if line.startswith("xtop "))
    assert len(instance.split()) == len(top_ports()) + 2
    widths = {name: 1 if isinstance(nodes, str) else len(nodes) for name, nodes in seen["inputs"].items()}
    assert widths == {"ref_n": 1, "early_n": 1, "reset_n": 1, "state_n": 8, "ti_n": 1, "tq_n": 1,
                      "preset_coarse": 5, "preset_fine": 7, "preset_gain": 4, "use_preset": 1,
                      "hold_gear": 1, "coarse_floor": 5}
    assert seen["inputs"]["preset_fine"] == ["0", "0", "0", "0", "vdl", "0", "vdl"]
    assert seen["inputs"]["preset_coarse"] == ["vdl", "0", "0", "0", "vdl"]
    assert seen["inputs"]["hold_gear"] == "vdl" and seen["inputs"]["use_preset"] == "vdl"
    widths = {name: 1 if isinstance(nodes, str) else len(nodes) for name, nodes in seen["outputs"].items()}
    assert widths == {"coarse": 5, "fine_unary": 31, "fine_binary": 2, "fine_gain": 4, "fast": 1, "arm": 1,
                      "sleep": 1, "gear": 4, "locked": 1, "failure": 1}
    assert seen["outputs"]["fine_unary"][0] == "logic_fu30"
    assert "xbuf_fu0 logic_fu0 0 0 vdl vdl fu0 sky130_fd_sc_hd__buf_2" in text
    assert "xbuf_fast logic_fast 0 0 vdl vdl fast sky130_fd_sc_hd__buf_2" in text
    ports = top_ports()
    assert ports[ports.index("fg0") + 1] == "fast" and instance.split()[ports.index("fast") + 1] == "fast"
    assert "wrdata loop.dat v(ref) v(refo) v(xtop.fb) v(ti) v(early) i(vdd)" in text


def test_deck_circuit_is_the_same_in_both_runs(monkeypatch):
    cosim_stub(monkeypatch, {})
    point, transient = decks(100e-12)
    circuit = point.split("\n.ic ")[0]
    assert circuit.startswith(".include ") and "xtop " in circuit and "ikick " in circuit
    assert transient.split("\n.ic ")[0] == circuit


def test_deck_starts_the_wells_by_nodesets_and_resets_at_20_ns(monkeypatch):
    cosim_stub(monkeypatch, {})
    point, transient = decks()
    wells = next(line for line in point.splitlines() if "v(xtop.xdco." in line)
    assert wells == ".nodeset v(xtop.xdco.wa)=1.8 v(xtop.xdco.wb)=1.8"
    assert "v(xtop.xdco." not in point.split(".nodeset")[0]
    assert ".nodeset" not in transient
    reset = re.search(r"vreset reset_n 0 pwl\(0 0 (\S+) 0", transient)[1]
    assert float(reset) == pytest.approx(20e-9)
    assert "vref refsource 0 pulse(0 1.8 4.950000e-09 1e-10 1e-10 4.9e-09 1e-08)" in transient


def test_deck_starts_fg_at_its_preset_and_fast_high(monkeypatch):
    # fg 9 is 1001; fhi follows an fg step only through its filter's bypass
    cosim_stub(monkeypatch, {})
    point, _ = decks()
    start = next(line for line in point.splitlines() if line.startswith(".ic "))
    values = dict(item.split("=") for item in start.split()[1:])
    assert [values[f"v({line})"] for line in ("fg3", "fg2", "fg1", "fg0")] == ["1.8", "0", "0", "1.8"]
    assert values["v(logic_fg3)"] == "1.8" and values["v(logic_fg2)"] == "0"
    assert values["v(fast)"] == "1.8" and values["v(logic_fast)"] == "1.8"
    assert values["v(c4)"] == "0" and values["v(sleep)"] == "0" and values["v(fu30)"] == "0"


def control(text):
    return text.split(".control\n")[1].split("\n.endc")[0].splitlines()


def test_operating_point_run_has_no_bypass_and_no_transient_beyond_its_start(monkeypatch):
    cosim_stub(monkeypatch, {})
    point, _ = decks(100e-12)
    assert ".options method=trap klu noopiter trtol=30 chgtol=1e-13 bypass=0" in point.splitlines()
    assert "bypass=1" not in point
    lines = control(point)
    runs = [line for line in lines if line.split()[0] in ("tran", "op", "resume")]
    assert runs == [f"tran 1p {loop.POINT_STOP:g}"] and loop.POINT_STOP <= 1e-12
    assert lines.index(runs[0]) < lines.index("set filetype=ascii") < lines.index(f"write {loop.POINT_FILE}")
    assert not any(line.startswith(("stop", "alter", "wrdata", "option")) for line in lines)


@pytest.mark.parametrize("bypass, value", [(None, int(loop.BYPASS)), (True, 1), (False, 0)])
def test_transient_run_sets_bypass_in_the_deck_before_tran(monkeypatch, bypass, value):
    cosim_stub(monkeypatch, {})
    _, transient = decks(100e-12, bypass=bypass)
    lines = transient.splitlines()
    options = f".options method=trap klu noopiter trtol=30 chgtol=1e-13 bypass={value}"
    assert lines.index(options) < lines.index(".control")
    assert [line for line in lines if "bypass=" in line or "option " in line] == [options]
    steps = control(transient)
    tran = next(line for line in steps if line.startswith("tran "))
    assert tran == f"tran 1p {100e-9:.6e} 0 {loop.ngspice.MAX_STEP:.4e}"
    assert steps.index(tran) < steps.index("resume") < steps.index(next(line for line in steps if line.startswith("wrdata")))


def test_transient_run_holds_every_node_of_the_operating_point(monkeypatch):
    cosim_stub(monkeypatch, {})
    _, transient = decks(100e-12)
    lines = transient.splitlines()
    starts = [line for line in lines if line.startswith(".ic ")]
    assert starts == [f".ic v({node})={POINT[node]:.15g}" for node in HELD]
    assert ".ic v(xtop.xdco.wa)=1.7999999999871" in starts
    assert lines.index(starts[-1]) < lines.index(".control")


def test_transient_run_refuses_an_operating_point_without_nodes(monkeypatch):
    cosim_stub(monkeypatch, {})
    _, transient = loop.deck(17, 5, 9, VDD, 100e-9, True, loop.STEP_SIGNALS, -64e-12)
    for voltages in ({}, {"vdd": 1.8, "m.xm1#body": 0.0}):
        with pytest.raises(LoopError):
            transient(voltages)


@pytest.mark.parametrize("solver, options", [
    ("klu", "method=trap klu noopiter trtol=30 chgtol=1e-13"),
    ("sparse", "method=trap noopiter trtol=30 chgtol=1e-13")])
def test_deck_solver(monkeypatch, solver, options):
    cosim_stub(monkeypatch, {})
    point, transient = decks(solver=solver)
    assert f".options {options} bypass=0" in point.splitlines()
    assert f".options {options} bypass={int(loop.BYPASS)}" in transient.splitlines()


def test_deck_refuses_an_unknown_solver(monkeypatch):
    cosim_stub(monkeypatch, {})
    with pytest.raises(LoopError):
        loop.deck(17, 5, 9, VDD, 100e-9, True, loop.STEP_SIGNALS, -64e-12, solver="gmres")


def test_reference_moves_stop_while_the_reference_is_low():
    lines, first = loop.reference_moves(VDD, -64e-12, 100e-12)
    step_stop = float(next(line for line in lines if line.startswith("stop when"))[len("stop when time > "):])
    for stop, edge in ((first, loop.STEP_EDGE), (step_stop, loop.STEP_EDGE + loop.STEP_INDEX)):
        nominal = loop.FIRST_EDGE + edge * loop.REF_PERIOD
        assert nominal - loop.REF_PERIOD / 2 + loop.RESTART_SPAN < stop < nominal - loop.RESTART_SPAN
    assert sum(line.startswith("alter @vref[pulse]") for line in lines) == 2
    lines, _ = loop.reference_moves(VDD, -64e-12, 0.0)
    assert sum(line.startswith("alter @vref[pulse]") for line in lines) == 1


# ------------------------------------------------------------------------------
# Reference moves in ngspice
# ------------------------------------------------------------------------------
CLOCK = 625e-12
SKEW  = -34.6e-12


def pwl(points):
    return " ".join(f"{time:.6e} {value:g}" for time, value in points)


def edge_points(rises, falls, start_high=False):
    """PWL points of a logic wave with 20 ps edges centred on the given times."""
    events = sorted([(time, 1) for time in rises] + [(time, 0) for time in falls])
    level = VDD if start_high else 0.0
    points = [(0.0, level)]
    for time, rising in events:
        new = VDD if rising else 0.0
        points += [(time - RAMP / 2, level), (time + RAMP / 2, new)]
        level = new
    return points


def moves_deck(fb_rises, fb_falls, target, step, clock_start=0.113e-9):
    """A deck of the reference source, a clk and an fb of given edges, and the loop bench's moves."""
    stop = loop.FIRST_EDGE + (loop.STEP_EDGE + loop.STEP_INDEX + 1) * loop.REF_PERIOD
    lines, first = loop.reference_moves(VDD, target, step)
    return "\n".join([
        "* reference moves", loop.reference_source(VDD), "cref ref 0 1f",
        f"vti ti 0 pulse(0 {VDD:g} {clock_start - RAMP / 2:.6e} {RAMP:g} {RAMP:g} {CLOCK / 2 - RAMP:.6e} {CLOCK:.6e})",
        ".subckt feedback out", f"vfb fb 0 pwl({pwl(edge_points(fb_rises, fb_falls))})", "rout fb out 1k", ".ends",
        "xtop fbout feedback", "rload fbout 0 1meg", ".options method=trap",
        ".control", "set num_threads=1", "save v(ref) v(ti) v(xtop.fb)", f"stop when time > {first:.6e}",
        f"tran 1p {stop:.6e} 0 5p", *lines, "resume", "wrdata moves.txt v(ref)", ".endc", ".end", ""])


def run_moves(tmp_path, body):
    (tmp_path / "moves.sp").write_text(body)
    done = subprocess.run(["ngspice", "-b", "moves.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    text = done.stdout + done.stderr
    if done.returncode != 0 or re.search(r"(?im)^.*\berror\b", text) or not (tmp_path / "moves.txt").exists():
        raise RuntimeError(text[-2000:])
    data = numpy.loadtxt(tmp_path / "moves.txt")
    return measure.crossings(data[:, 0], data[:, 1], VDD / 2)


def clock_edge(index, clock_start=0.113e-9):
    return clock_start + index * CLOCK


def fb_edges(restart_offset):
    """fb free-running in 16-clock periods, then restarted so that it falls on a clk edge near 40 ns."""
    rises, falls = [], []
    for period in range(3):
        fall = clock_edge(16 * period + 8) + 150e-12
        falls.append(fall)
        rises.append(fall + 8 * CLOCK + SKEW)
    restart_fall = clock_edge(64 + restart_offset) + 150e-12
    return rises, falls + [restart_fall], restart_fall + 8 * CLOCK + SKEW


@pytest.mark.parametrize("restart_offset, target, step", [(0, -64e-12, 100e-12), (-1, -64e-12, -100e-12),
                                                          (1, 20e-12, 100e-12)])
def test_reference_moves_place_the_first_edge_and_the_step(tmp_path, restart_offset, target, step):
    rises, falls, predicted = fb_edges(restart_offset)
    ref = run_moves(tmp_path, moves_deck(rises, falls, target, step))
    nominal = loop.FIRST_EDGE + loop.REF_PERIOD * numpy.arange(len(ref))
    assert ref[:loop.STEP_EDGE] - nominal[:loop.STEP_EDGE] == pytest.approx(0, abs=0.2e-12)
    assert ref[loop.STEP_EDGE] == pytest.approx(predicted - target, abs=0.2e-12)
    moved = ref[loop.STEP_EDGE] - nominal[loop.STEP_EDGE]
    index = loop.STEP_EDGE + loop.STEP_INDEX
    assert ref[loop.STEP_EDGE:index] - nominal[loop.STEP_EDGE:index] == pytest.approx(moved, abs=0.2e-12)
    assert ref[index] - nominal[index] == pytest.approx(moved + step, abs=0.2e-12)


def test_reference_moves_fail_without_the_restart_fall(tmp_path):
    rises, falls, _ = fb_edges(0)
    with pytest.raises(RuntimeError):
        run_moves(tmp_path, moves_deck(rises, falls[:-1], -64e-12, 100e-12))


# ------------------------------------------------------------------------------
# Figures on synthetic waves
# ------------------------------------------------------------------------------
RAMP = 20e-12
GRID = 5e-12


def square(time, rises, high):
    """Wave of vdd from each rise for high seconds, with RAMP edges centred on the times."""
    wave = numpy.zeros_like(time)
    for rise in rises:
        wave += numpy.interp(time, [rise - RAMP / 2, rise + RAMP / 2, rise + high - RAMP / 2, rise + high + RAMP / 2],
                             [0, VDD, VDD, 0], left=0, right=0)
    return wave


def synthetic(error_ps, step, decisions, fine, gear=0, clk_slip=None, shift=0.0):
    """Waves of a transistor step run with the given edge errors, decisions and fine codes a cycle.

    The reference is moved shift late from the first edge in step on."""
    cycles = len(error_ps)
    edges = loop.reference_edges(loop.STEP_EDGE + cycles + 1, shift=shift, step=step)
    stop = edges[loop.STEP_EDGE + cycles - 1] + 0.7 * loop.REF_PERIOD
    time = numpy.arange(0, stop, GRID)
    fb = numpy.concatenate([edges[:loop.STEP_EDGE] + 40e-12,
                            edges[loop.STEP_EDGE:loop.STEP_EDGE + cycles] + numpy.asarray(error_ps) * 1e-12])
    fb = numpy.append(fb, fb[-1] + loop.REF_PERIOD)
    ti = numpy.concatenate([start - 60e-12 + (end - start) * numpy.arange(16) / 16 for start, end in zip(fb, fb[1:])])
    if clk_slip is not None:
        ti = numpy.delete(ti, clk_slip)
    waves = {"time": time,
             "ref": square(time, edges, loop.REF_PERIOD / 2),
             "refo": square(time, edges + 80e-12, loop.REF_PERIOD / 2),
             "fb": square(time, fb, loop.REF_PERIOD / 2),
             "ti": square(time, ti, 150e-12),
             "supply": numpy.full_like(time, -10e-3)}
    starts = edges[loop.STEP_EDGE:loop.STEP_EDGE + cycles] + 1e-9
    level = {name: [] for name in ["early", *[f"fu{index}" for index in range(31)], "fl1", "fl0",
                                   *[f"gear{bit}" for bit in range(4)]]}
    for decision, code in zip(decisions, fine):
        level["early"].append(decision)
        for index in range(31):
            level[f"fu{index}"].append(int(index < code >> 2))
        level["fl1"].append((code >> 1) & 1)
        level["fl0"].append(code & 1)
        for bit in range(4):
            level[f"gear{bit}"].append((gear >> bit) & 1)
    for name, values in level.items():
        points_t, points_v = [0.0], [values[0] * VDD]
        for start, value in zip(starts, values):
            points_t += [start, start + 100e-12]
            points_v += [points_v[-1], value * VDD]
        waves[name] = numpy.interp(time, points_t, points_v)
    return waves


BEFORE = loop.STEP_INDEX


def response(step_ps, taken):
    """Edge errors with a pre-step pattern of two cycles and no drift, then a linear correction."""
    before = [4.0, -6.0, 4.0, -6.0, 4.0][:BEFORE]
    back = numpy.linspace(0, taken * step_ps, loop.STEP_CYCLES)
    return numpy.concatenate([before, -step_ps + back])


@pytest.mark.parametrize("step", [100e-12, -100e-12])
def test_step_figures_of_a_synthetic_run(step):
    sign = 1 if step > 0 else -1
    error = response(step * 1e12, 0.7)
    decisions = [0, 1, 0, 1][:BEFORE] + [int(step > 0)] * 6 + [int(step < 0), int(step > 0), 0, 1]
    fine = [60, 61, 60, 61][:BEFORE] + [61 + sign * 6 * index for index in range(10)]
    found = loop.step_figures(synthetic(error, step, decisions, fine), VDD, step)
    figures = found["figures"]
    assert found["error_ps"] == pytest.approx(error, abs=0.01)
    assert figures["fb_per_ref_min"] == figures["fb_per_ref_max"] == 1
    assert figures["clk_per_fb_min"] == figures["clk_per_fb_max"] == 16
    assert figures["step_decisions"] == 6
    assert figures["fine_move_lsb"] == 54
    assert figures["correction_ps"] == pytest.approx(70.0, abs=0.05)
    assert figures["power_mw"] == pytest.approx(18.0, rel=1e-6)


def test_step_figures_of_a_wrong_sign():
    step = 100e-12
    error = response(100.0, -0.4)
    decisions = [0, 1, 0, 1][:BEFORE] + [0] * 10
    fine = [60, 61, 60, 61][:BEFORE] + [61 - 6 * index for index in range(10)]
    figures = loop.step_figures(synthetic(error, step, decisions, fine), VDD, step)["figures"]
    assert figures["step_decisions"] == 0
    assert figures["fine_move_lsb"] < 0
    assert figures["correction_ps"] == pytest.approx(-40.0, abs=0.05)


def test_step_figures_see_a_missing_clock_edge():
    error = response(100.0, 0.7)
    cycles = BEFORE + 10
    waves = synthetic(error, 100e-12, [1] * cycles, [64] * cycles, clk_slip=16 * (loop.STEP_EDGE + 6) + 3)
    figures = loop.step_figures(waves, VDD, 100e-12)["figures"]
    assert figures["clk_per_fb_min"] == 15
    assert figures["clk_per_fb_max"] == 16


def test_step_figures_refuse_a_short_run():
    error = response(100.0, 0.7)[:-1]
    cycles = len(error)
    with pytest.raises(LoopError):
        loop.step_figures(synthetic(error, 100e-12, [1] * cycles, [64] * cycles), VDD, 100e-12)


def test_step_figures_refuse_a_broken_bank_line():
    error = response(100.0, 0.7)
    waves = synthetic(error, 100e-12, [1] * len(error), [64] * len(error))
    waves["fu3"] = numpy.zeros_like(waves["time"])
    with pytest.raises(MeasureError):
        loop.step_figures(waves, VDD, 100e-12)


def test_step_figures_take_the_correction_less_the_pre_step_drift():
    step = 100e-12
    error = response(100.0, 0.7) - 2.0 * numpy.arange(BEFORE + 10)
    cycles = len(error)
    found = loop.step_figures(synthetic(error, step, [1] * cycles, [64] * cycles), VDD, step)
    assert found["level_ps"] == pytest.approx(response(100.0, 0.7) + 1.0, abs=0.01)
    assert found["figures"]["correction_ps"] == pytest.approx(70.0, abs=0.05)
    assert found["fb_period_s"] == pytest.approx(loop.REF_PERIOD - 10e-12 - 2e-12, abs=0.02e-12)


@pytest.mark.parametrize("shift", [0.0, -250e-12])
def test_restart_count_first_error_and_restart_error(shift):
    error = response(100.0, 0.7)
    error[0] = 37.0
    first, restart, count = loop.first_error(synthetic(error, 100e-12, [1] * len(error), [64] * len(error),
                                                       shift=shift), VDD)
    assert first == pytest.approx(37e-12, abs=0.02e-12)
    assert restart == pytest.approx(37e-12 + shift, abs=0.02e-12)
    # ti edges fall 60 ps before each fb edge, and the refo edge lies 80 ps after the reference edge
    assert count == 16


def test_first_error_refuses_a_run_without_a_first_edge():
    error = response(100.0, 0.7)
    error[0] = 1500.0
    with pytest.raises(LoopError):
        loop.first_error(synthetic(error, 100e-12, [1] * len(error), [64] * len(error)), VDD)


# ------------------------------------------------------------------------------
# Pre-step drift
# ------------------------------------------------------------------------------
def test_drift_line_of_a_ramp_with_a_two_cycle_pattern():
    series = 5.0 - 3.0 * numpy.arange(8) + numpy.array([2.0, -2.0] * 4)
    level, slope = loop.drift_line(series, 5)
    assert slope == pytest.approx(-3.0)
    assert level == pytest.approx(5.0)
    assert loop.drift_removed(series, 5) == pytest.approx([2.0, -2.0] * 4)


def test_drift_line_takes_only_the_pre_step_values():
    series = numpy.array([1.0, 2.0, 3.0, 50.0, -20.0])
    assert loop.drift_line(series, 3) == pytest.approx((1.0, 1.0))
    assert loop.drift_removed(series, 3) == pytest.approx([0.0, 0.0, 0.0, 46.0, -25.0])


@pytest.mark.parametrize("series, before", [([1.0, 2.0, 3.0, 4.0], 4), ([1.0, 2.0], 2), ([1.0, 2.0, 3.0], 5),
                                            ([1.0, numpy.nan, 3.0, 4.0], 3), ([[1.0, 2.0, 3.0]], 3)])
def test_drift_line_refuses_a_garbled_series(series, before):
    with pytest.raises(LoopError):
        loop.drift_line(series, before)


def test_start_frequency_over_the_cycles_on_the_start_code():
    # 1 ps a cycle of 10 ns is 100 ppm slow; the code moves after the second cycle
    series = [-80.0, -79.0, -78.0, -70.0, 30.0]
    expected = (1 / (1 + 1e-4) - 1) * 1e6
    assert loop.start_frequency_ppm(series, [64, 64, 81, 82, 50], before=4) == (
        pytest.approx(expected, rel=1e-9), 2)
    # a code that moves after the first cycle leaves one cycle
    assert loop.start_frequency_ppm([-80.0, -78.0, -70.0, 30.0], [64, 81, 82, 50]) == (
        pytest.approx((1 / (1 + 2e-4) - 1) * 1e6, rel=1e-9), 1)


def test_start_frequency_sign_and_factor_of_two():
    slow = loop.start_frequency_ppm([0.0, 0.1, 0.2], [64, 64, 64])[0]
    fast = loop.start_frequency_ppm([0.0, -0.1, -0.2], [64, 64, 64])[0]
    assert slow == pytest.approx(-10.0, abs=0.001) and fast == pytest.approx(10.0, abs=0.001)
    assert loop.start_frequency_ppm([0.0, 0.2, 0.4], [64, 64, 64])[0] == pytest.approx(-20.0, abs=0.001)


def test_start_frequency_refuses_garbled_input():
    with pytest.raises(LoopError):
        loop.start_frequency_ppm([1.0, 2.0], [64, 64, 64])
    with pytest.raises(LoopError):
        loop.start_frequency_ppm([1.0, numpy.nan, 3.0], [64, 64, 64])
    with pytest.raises(LoopError):
        loop.start_frequency_ppm([1.0, 2.0, 3.0], [64, 64])
    with pytest.raises(LoopError):
        loop.start_frequency_ppm([1.0, 2.0, 3.0], [64, 64, 64], period=0.0)
    with pytest.raises(LoopError):
        loop.start_frequency_ppm([0.0, -2e4, -4e4], [64, 64, 64])


# ------------------------------------------------------------------------------
# Fitted table against the local runs
# ------------------------------------------------------------------------------
def band(lsb=0.13e6, top=3.208e9):
    """Frequency function of a band that falls lsb a fine code from top at code 0."""
    def frequency(coarse, fine, fg):
        return top - lsb * fine
    return frequency


def test_nearest_code_of_a_linear_band():
    # 3.2 GHz lies 8 MHz under the top, 61.54 codes of 0.13 MHz
    assert loop.nearest_code(band(), 12, 6) == 62
    assert loop.nearest_code(band(lsb=0.26e6), 12, 6) == 31
    assert loop.nearest_code(band(), 12, 6, target=3.2e9 + 0.13e6 * 0.4) == 61


def test_nearest_code_refuses_a_band_without_the_target_or_garbled():
    with pytest.raises(LoopError, match="without"):
        loop.nearest_code(band(top=3.1e9), 12, 6)
    with pytest.raises(LoopError):
        loop.nearest_code(lambda coarse, fine, fg: numpy.nan, 12, 6)


def test_local_window_of_the_table_error():
    assert loop.local_window(band(), 12, 6, 0.0) == loop.LOCAL_MARGIN
    assert loop.local_window(band(), 12, 6, 0.13e6 * 2.5) == loop.LOCAL_MARGIN + 3
    assert loop.local_window(band(lsb=0.26e6), 12, 6, 0.13e6 * 2.5, margin=4) == 6
    with pytest.raises(LoopError):
        loop.local_window(band(), 12, 6, numpy.nan)
    with pytest.raises(LoopError):
        loop.local_window(band(lsb=-0.13e6, top=3.1e9), 12, 6, 0.0)


def test_lsb_ratio_known_answer_both_orders_and_a_swap():
    table = band()
    local = {50: 3.2015e9, 74: 3.2015e9 - 24 * 0.143e6}
    assert loop.lsb_ratio(local, table, 12, 6) == pytest.approx(1.1, rel=1e-9)
    assert loop.lsb_ratio(dict(reversed(list(local.items()))), table, 12, 6) == pytest.approx(1.1, rel=1e-9)
    assert loop.lsb_ratio({50: 3.2e9, 74: 3.2e9 - 24 * 0.26e6}, table, 12, 6) == pytest.approx(2.0, rel=1e-9)
    # readings that rise with the code give a negative ratio
    assert loop.lsb_ratio({50: 3.2e9, 74: 3.2e9 + 24 * 0.13e6}, table, 12, 6) == pytest.approx(-1.0, rel=1e-9)


def test_table_frequency_takes_the_worse_code_in_both_orders():
    table = band()
    low, high = table(12, 50, 6), table(12, 74, 6)
    first = {50: low * (1 - 40e-6), 74: high * (1 + 120e-6)}
    second = {50: low * (1 + 120e-6), 74: high * (1 - 40e-6)}
    assert loop.table_frequency_ppm(first, table, 12, 6) == pytest.approx(119.986, abs=0.001)
    assert loop.table_frequency_ppm(second, table, 12, 6) == pytest.approx(119.986, abs=0.001)
    assert loop.table_frequency_ppm({50: low * (1 - 240e-6), 74: high}, table, 12, 6) == pytest.approx(240.06, abs=0.01)


@pytest.mark.parametrize("readings", [{50: 3.2e9}, {50: 3.2e9, 74: numpy.nan}, {50: 3.2e9, 74: -1.0},
                                      {50: 3.2e9, 74: 3.19e9, 80: 3.18e9}])
def test_table_figures_refuse_garbled_readings(readings):
    with pytest.raises(LoopError):
        loop.lsb_ratio(readings, band(), 12, 6)
    with pytest.raises(LoopError):
        loop.table_frequency_ppm(readings, band(), 12, 6)


# ------------------------------------------------------------------------------
# Transistor run
# ------------------------------------------------------------------------------
def test_step_run_is_one_run_with_the_reference_moved_inside(monkeypatch, tmp_path):
    error = response(100.0, 0.7)
    error[0] = -64.0
    waves = synthetic(error, 100e-12, [1] * len(error), [64] * len(error), shift=-101e-12)
    calls = []

    def simulate(name, folder, codes, vdd, stop, hold_gear, signals, target, step=0.0, minutes=40):
        calls.append((name, stop, hold_gear, target, step))
        return waves, 10.0, 100
    monkeypatch.setattr(loop, "simulate", simulate)
    found = loop.transistor_step(tmp_path, (15, 74, 2), VDD, -100e-12, target=-64e-12)
    assert len(calls) == 1
    name, stop, hold, target, step = calls[0]
    assert hold and target == -64e-12 and step == -100e-12
    last = loop.FIRST_EDGE + (loop.STEP_EDGE + loop.STEP_INDEX + loop.STEP_CYCLES - 1) * loop.REF_PERIOD
    assert last + loop.RESTART_SPAN + (loop.SAMPLE + 0.1) * loop.REF_PERIOD < stop < last + 0.6 * loop.REF_PERIOD
    assert found["restart_count"] == 16 and found["cpu_s"] == 10.0
    assert found["restart_error_ps"] == pytest.approx(-165.0, abs=0.05)


def simulate_with(monkeypatch, tmp_path, failures, point=POINT_RAW):
    """loop.simulate on a fake ngspice.run that raises the given failures in turn, then passes.

    A failure of None passes. The operating point runs write point as their raw file."""
    bodies = []

    def run(name, body, folder=None, minutes=60):
        bodies.append(body)
        if len(bodies) <= len(failures) and failures[len(bodies) - 1]:
            raise loop.ngspice.SimulationError(failures[len(bodies) - 1])
        if name.endswith("_point"):
            if point is not None:
                (Path(folder) / loop.POINT_FILE).write_text(point)
            return "Accepted timepoints = 3\nCPU time of ngspice (seconds) = 2.5\n"
        (Path(folder) / "loop.dat").write_text("0 0 0 1\n1e-9 1 1e-9 0\n")
        return "Accepted timepoints = 77\nCPU time of ngspice (seconds) = 12.5\n"

    def deck(*arguments, solver="klu"):
        return f"point {solver}", lambda voltages: f"transient {solver} " + " ".join(sorted(voltages))
    monkeypatch.setattr(loop.ngspice, "run", run)
    monkeypatch.setattr(loop, "deck", deck)
    return bodies, loop.simulate("step", tmp_path, (1, 2, 3), VDD, 10e-9, True, ["ref", "fb"], -64e-12)


def test_simulate_starts_the_transient_from_the_operating_point(monkeypatch, tmp_path):
    bodies, (waves, seconds, points) = simulate_with(monkeypatch, tmp_path, [])
    assert bodies == ["point klu", "transient klu a b c d"]
    assert points == 77
    assert waves["fb"] == pytest.approx([1.0, 0.0])


def test_simulate_runs_the_sparse_solver_after_a_cosh_stop(monkeypatch, tmp_path):
    bodies, (waves, seconds, points) = simulate_with(monkeypatch, tmp_path,
                                                     ["step.sp: exit 1: ['Error: argument out of range for cosh']"])
    assert bodies == ["point klu", "point sparse", "transient sparse a b c d"]
    assert points == 77 and seconds >= 12.5
    assert waves["fb"] == pytest.approx([1.0, 0.0])
    bodies, _ = simulate_with(monkeypatch, tmp_path, [None, "step.sp: exit 1: ['Error: argument out of range for cosh']"])
    assert bodies == ["point klu", "transient klu a b c d", "point sparse", "transient sparse a b c d"]


def test_simulate_passes_on_other_failures(monkeypatch, tmp_path):
    with pytest.raises(loop.ngspice.SimulationError, match="timestep"):
        simulate_with(monkeypatch, tmp_path, ["step.sp: exit 1: ['timestep too small']"])
    with pytest.raises(loop.ngspice.SimulationError, match="cosh"):
        simulate_with(monkeypatch, tmp_path, ["out of range for cosh", "out of range for cosh"])


@pytest.mark.parametrize("point", [None, "", POINT_RAW.replace("\t2.000000000000000e-01\n", "\tgarbled\n")])
def test_simulate_fails_on_a_missing_or_garbled_operating_point(monkeypatch, tmp_path, point):
    # a file left by an earlier run is not read
    (tmp_path / loop.POINT_FILE).write_text(POINT_RAW)
    with pytest.raises(loop.ngspice.SimulationError):
        simulate_with(monkeypatch, tmp_path, [], point=point)


# ------------------------------------------------------------------------------
# Bench on a stub model and a synthetic transistor run
# ------------------------------------------------------------------------------
class StubFit:
    """Fitted model of the interface on a linear DCO, its table code at 3.2 GHz moved by offset Hz."""
    fg = 7
    threshold = 64e-12

    def __init__(self, offset=0.0, factor=1.0):
        self.offset = offset
        self.factor = factor
        self.checks = {"table_error_hz": 0.0}

    def frequency(self, coarse, fine, fg):
        return linear_dco(18e6)(coarse, fine, fg) + self.offset


class StubLocal:
    """Local fit that reads the table 3 LSB high at every code."""

    def __init__(self, fit, codes, window):
        coarse, fine, fg = codes
        self.table = fit
        self.shift = 3 * (fit.frequency(coarse, 0, fg) - fit.frequency(coarse, 127, fg)) / 127
        readings = {code: self.frequency(coarse, code, fg) for code in (fine - window, fine + window)}
        self.checks = {"local_lsb_hz": 0.15e6, "local_fine_tau": 4.5e-9, "local_hz": readings}

    def frequency(self, coarse, fine, fg):
        return self.table.frequency(coarse, fine, fg) + self.shift


class StubModel:
    """Model functions of the interface, with a settling run that ends on fine code 90.

    The step run returns the transistor series of a larger correction, in
    proportion to the LSB, with 1 ps a cycle of drift."""
    ModelError = RuntimeError
    fine_gain = None

    def __init__(self, taken, offset=0.0):
        self.taken = taken
        self.offset = offset
        self.calls = []

    def fit(self, folder, divider=True):
        self.calls.append(("fit", divider))
        return StubFit(self.offset)

    def settle(self, fit, folder, coarse, fine, fg, phase_error_s):
        self.calls.append(("settle", coarse, fine, fg, phase_error_s))
        return {"lock_error_ps": 4.5, "freq_error_ppm": 0.8, "tracking_cycles": 70,
                "coarse": coarse, "fine": 90, "fg": fg,
                "error_ps": numpy.concatenate([numpy.linspace(300, -64.5, 176), numpy.full(64, -64.5)])}

    def local_fit(self, fit, folder, codes, window):
        return StubLocal(fit, codes, window)

    def scaled_lsb(self, fit, codes, factor):
        return StubFit(fit.offset, fit.factor * factor)

    def step_response(self, fit, folder, codes, first_error_s, step_s, step_cycle, cycles):
        self.calls.append(("step", codes, first_error_s, step_s, step_cycle, cycles, fit.factor))
        taken = self.taken * fit.factor
        series = response(step_s * 1e12, taken)[:step_cycle + cycles] + 1.0 * numpy.arange(step_cycle + cycles)
        return series * 1e-12


def synthetic_step(vdd, step, start=90):
    """Figures of a synthetic transistor run from fine code start that takes back 60% of the step."""
    error = response(step * 1e12, 0.6)
    sign = int(step > 0)
    decisions = [0, 1, 0, 1][:BEFORE] + [sign] * 7 + [1 - sign, sign, 1 - sign]
    fine = [start, start + 1, start, start + 1][:BEFORE] + [start + 1 + (2 * sign - 1) * 5 * index
                                                           for index in range(10)]
    found = loop.step_figures(synthetic(error, step, decisions, fine), vdd, step)
    found.update(restart_count=16, restart_error_ps=-96.0, cpu_s=600.0, points=12345)
    return found


def use_stub(monkeypatch, tmp_path, stub):
    """The loop bench's environment with a stub model in place of the real one."""
    import ilmlock
    monkeypatch.setattr(ilmlock, "model", stub, raising=False)
    monkeypatch.setitem(__import__("sys").modules, "ilmlock.model", stub)
    library = tmp_path / "logic.so"
    library.write_text("")
    monkeypatch.setattr(logic, "LIBRARY", library)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt_27C_1v80")


def printed_figures(output):
    return dict(line.split(" = ") for line in output.splitlines() if " = " in line)


def test_bench_against_a_stub_model(monkeypatch, tmp_path, capsys):
    stub = StubModel(taken=0.8)
    use_stub(monkeypatch, tmp_path, stub)

    # The table gives 3.2 GHz at fine 29 of band 17, and the local fit 3 LSB higher.
    def transistor_step(folder, codes, vdd, step, target):
        assert codes == (17, 32, 7) and step == 100e-12
        assert target == pytest.approx(-64e-12 + 15e-12, abs=0)
        return synthetic_step(vdd, step, start=codes[1])
    monkeypatch.setattr(loop, "transistor_step", transistor_step)

    assert loop.main([]) == 0
    output = capsys.readouterr().out
    printed = printed_figures(output)
    assert int(printed["table_fine"]) == 29 and int(printed["start_fine"]) == 32
    assert int(printed["local_window_codes"]) == loop.LOCAL_MARGIN
    assert float(printed["correction_ratio"]) == pytest.approx(0.75, abs=1e-3)
    assert float(printed["model_error_pct"]) == pytest.approx(20.0, abs=0.01)
    assert float(printed["model_error_double_pct"]) == pytest.approx(100.0, abs=0.01)
    assert float(printed["model_correction_ps"]) == pytest.approx(80.0, abs=0.01)

    # pre-step cycles of -10 ps on the start code, then a code 1 LSB up
    assert float(printed["start_frequency_ppm"]) == pytest.approx((1 / (1 - 1e-3) - 1) * 1e6, abs=0.01)
    assert "+1001.00 ppm from the reference over 1 cycles" in output
    assert "0.00 ppm from the reference over all 2 pre-step cycles" in output
    lsb = (SPAN_BASE + 7 * SPAN_STEP) / 127
    assert float(printed["table_lsb_ratio"]) == pytest.approx(1.0, abs=1e-6)
    assert float(printed["table_frequency_ppm"]) == pytest.approx(3 * lsb / 3.2e9 * 1e6, rel=0.01)
    assert float(printed["balance_error_ps"]) == pytest.approx(-64.0)
    assert float(printed["local_lsb_mhz"]) == pytest.approx(0.15)
    assert int(printed["fine_move_lsb"]) == 45
    assert int(printed["step_decisions"]) == 7
    assert float(printed["lock_error_ps"]) == 4.5
    assert float(printed["settled_error_ps"]) == pytest.approx(-64.5, abs=0.01)
    for name in ("chain_wall_s", "bench_wall_s", "bench_cpu_s", "beside_wall_s", "local_cpu_s", "model_cpu_s",
                 "fit_wall_s", "local_wall_s"):
        assert float(printed[name]) >= 0

    coarse = int(printed["preset_coarse"])
    assert stub.calls[0] == ("fit", False)
    assert stub.calls[1] == ("settle", coarse, int(printed["preset_fine"]), 7, loop.PHASE_ERROR)
    for call, factor in zip(stub.calls[2:], (1.0, 2.0)):
        assert call[1] == (coarse, 29, 7)
        assert call[2] == pytest.approx(-49e-12, abs=0)
        assert call[3:] == (100e-12, loop.STEP_INDEX, loop.STEP_CYCLES, factor)
    assert (tmp_path / "lock.png").read_bytes()[:4] == b"\x89PNG"
    assert loop.replot(tmp_path) == 0


@pytest.mark.parametrize("offset, table, step, target", [(0.0, 29, 100e-12, -49e-12), (6e6, 67, -100e-12, -79e-12)])
def test_bench_places_both_first_edges_away_from_the_step(monkeypatch, tmp_path, offset, table, step, target):
    stub = StubModel(taken=0.8, offset=offset)
    use_stub(monkeypatch, tmp_path, stub)

    def transistor_step(folder, codes, vdd, asked, placed):
        assert (codes[1], asked) == (table + 3, step)
        assert placed == pytest.approx(target, abs=0)
        return synthetic_step(vdd, asked, start=codes[1])
    monkeypatch.setattr(loop, "transistor_step", transistor_step)
    assert loop.main([]) == 0
    steps = [call for call in stub.calls if call[0] == "step"]
    assert [(call[1][1], call[3]) for call in steps] == [(table, step)] * 2
    assert [call[2] for call in steps] == [pytest.approx(target, abs=0)] * 2


def test_unknown_arguments_fail():
    with pytest.raises(LoopError):
        loop.main(["--everything"])
    with pytest.raises(LoopError):
        loop.main(["--full"])


@pytest.mark.parametrize("failing", ["step_response", "scaled_lsb"])
def test_bench_keeps_transistor_figures_when_the_model_fails(monkeypatch, tmp_path, capsys, failing):
    stub = StubModel(taken=0.8)

    def fails(*arguments, **keywords):
        raise RuntimeError("the model's first edge in step misses -64.2 ps by 1.7 ps after 3 runs")
    setattr(stub, failing, fails)
    use_stub(monkeypatch, tmp_path, stub)
    monkeypatch.setattr(loop, "transistor_step",
                        lambda folder, codes, vdd, step, target: synthetic_step(vdd, step, codes[1]))

    assert loop.main([]) == 0
    printed = printed_figures(capsys.readouterr().out)
    assert "model_error_double_pct" not in printed
    if failing == "step_response":
        for name in ("model_error_pct", "correction_ratio", "model_correction_ps"):
            assert name not in printed
        assert not (tmp_path / "step_response_ps.txt").exists()
    else:
        assert float(printed["model_error_pct"]) == pytest.approx(20.0, abs=0.01)
    assert float(printed["lock_error_ps"]) == 4.5 and int(printed["fb_per_ref_min"]) == 1
    assert "power_mw" in printed and "start_frequency_ppm" in printed


def test_bench_starts_at_the_table_code_when_the_local_fit_fails(monkeypatch, tmp_path, capsys):
    stub = StubModel(taken=0.8)

    def fails(*arguments, **keywords):
        raise RuntimeError("the local step still moves by +0.0200 MHz a window")
    stub.local_fit = fails
    use_stub(monkeypatch, tmp_path, stub)
    monkeypatch.setattr(loop, "transistor_step",
                        lambda folder, codes, vdd, step, target: synthetic_step(vdd, step, codes[1]))

    assert loop.main([]) == 0
    captured = capsys.readouterr()
    printed = printed_figures(captured.out)
    assert int(printed["start_fine"]) == 29
    for name in ("table_lsb_ratio", "table_frequency_ppm", "local_lsb_mhz"):
        assert name not in printed
    assert "no local fit" in captured.err
    assert float(printed["model_error_pct"]) == pytest.approx(20.0, abs=0.01)


# ------------------------------------------------------------------------------
# Local fit of the model on synthetic tank runs
# ------------------------------------------------------------------------------
def tank_waves(path, frequency, stop, sample=5e-12):
    """waves.txt of a tank whose frequency at time t is frequency(t), with every saved column."""
    from ilmlock import osc
    time = numpy.arange(0, stop + sample, sample)
    phase = 2 * numpy.pi * numpy.concatenate([[0.0], numpy.cumsum(frequency(time[:-1])) * sample])
    columns = {name: numpy.zeros_like(time) for name in osc.SAVED}
    columns["outp"] = 0.4 * numpy.sin(phase)
    columns["outn"] = -columns["outp"]
    table = numpy.column_stack([value for name in osc.SAVED for value in (time, columns[name])])
    path.parent.mkdir(parents=True, exist_ok=True)
    numpy.savetxt(path, table, fmt="%.9e")


def local_fit_with(monkeypatch, tmp_path, low_hz, high_hz, tau, drift, window=8):
    """model.local_fit on synthetic runs: both start at low_hz and drift alike, and one settles to high_hz."""
    from ilmlock import model, osc
    stop = osc.START + model.LOCAL_START + model.LOCAL_SEGMENT
    switch = osc.START + model.LOCAL_START
    tags = []

    def simulate(segments, folder, tag, windows=None):
        tags.append((tag, [(name, duration) for name, _, duration in segments]))
        switched = len(segments) == 2

        def frequency(time):
            settled = numpy.where(time > switch, 1 - numpy.exp(-(time - switch) / tau), 0.0)
            return low_hz + drift * time + (high_hz - low_hz) * settled * switched
        tank_waves(Path(folder) / tag / "waves.txt", frequency, stop)
        return {}, 1.0
    monkeypatch.setattr(model.osc, "simulate", simulate)
    fit = model.Fit(base=1 / 3.45 ** 2, base_slope=-2e-5, weights=[1.07e-3 * 2 ** bit for bit in range(4, -1, -1)],
                    unit=1.0e-5, unit_slope=1e-6, fine_tau=2e-9, band=12, fg=8, coarse_step=17.5e6,
                    capture=135e-12, count=16, delay=226e-12, polarity=1, threshold=-124e-12,
                    window=4e-12, latency=380e-12, divider_hz=None, coarse_floor=0)
    return model.local_fit(fit, tmp_path, (12, 64, 8), window), tags


def test_local_fit_reads_the_step_between_runs_that_drift_alike(monkeypatch, tmp_path):
    from ilmlock import model, osc
    low, high = 3.2e9, 3.2e9 - 16 * 0.15e6
    local, tags = local_fit_with(monkeypatch, tmp_path, low, high, 3e-9, 5e12)
    assert [tag for tag, _ in tags] == ["fit_local_held", "fit_local_switched"]
    assert sum(duration for _, duration in tags[0][1]) == pytest.approx(sum(duration for _, duration in tags[1][1]))
    units = osc.fine_units(72) - osc.fine_units(56)
    assert local.checks["local_codes"] == (56, 72)
    assert local.checks["local_lsb_hz"] == pytest.approx(0.15e6 * 16 / units, rel=0.01)
    assert model.local_lsb(low, high, osc.fine_units(56), osc.fine_units(72)) == pytest.approx(
        local.unit + local.unit_slope * 8, rel=0.01)


def test_local_fit_window_and_readings(monkeypatch, tmp_path):
    from ilmlock import model, osc
    low, high = 3.2e9, 3.2e9 - 24 * 0.15e6
    local, _ = local_fit_with(monkeypatch, tmp_path, low, high, 3e-9, 0.0, window=12)
    assert local.checks["local_codes"] == (52, 76)
    assert sorted(local.checks["local_hz"]) == [52, 76]
    assert local.checks["local_hz"][52] == pytest.approx(low, rel=2e-6)
    assert local.checks["local_hz"][76] == pytest.approx(high, rel=2e-6)
    assert local.frequency(12, 76, 8) == pytest.approx(local.checks["local_hz"][76], rel=1e-9)
    assert local.checks["local_lsb_hz"] == pytest.approx(0.15e6 * 24 / (osc.fine_units(76) - osc.fine_units(52)),
                                                         rel=0.01)
    with pytest.raises(model.ModelError, match="window"):
        local_fit_with(monkeypatch, tmp_path, low, high, 3e-9, 0.0, window=0)


def test_local_fit_settling_time_of_a_steady_tank(monkeypatch, tmp_path):
    local, _ = local_fit_with(monkeypatch, tmp_path, 3.2e9, 3.2e9 - 16 * 0.15e6, 3e-9, 0.0)
    assert local.fine_tau == pytest.approx(3e-9, rel=0.05)
    assert local.checks["local_fine_tau"] == local.fine_tau


def test_local_fit_refuses_a_step_still_settling(monkeypatch, tmp_path):
    from ilmlock import model
    with pytest.raises(model.ModelError, match="still moves"):
        local_fit_with(monkeypatch, tmp_path, 3.2e9, 3.2e9 - 16 * 0.15e6, 12e-9, 0.0)


def test_local_fit_refuses_a_dead_tank(monkeypatch, tmp_path):
    from ilmlock import model
    with pytest.raises(model.ModelError):
        local_fit_with(monkeypatch, tmp_path, 0.0, 0.0, 3e-9, 0.0)
