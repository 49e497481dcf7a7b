# ==============================================================================
# test_loop.py: preset search, deck and figures of the loop bench
# ==============================================================================

import re
from pathlib import Path

import numpy
import pytest

from ilmlock import logic, loop, measure
from ilmlock.loop import LoopError
from ilmlock.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
VDD  = 1.8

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


def test_deck_ties_every_top_port_and_logic_port(monkeypatch):
    seen = {}

    def cosim_lines(inputs, outputs, name="logic", supply=1.8):
        seen.update(inputs=inputs, outputs=outputs)
        return ".model logic_dac dac_bridge out_low=0 out_high=1.8 out_undef=0.9 t_rise=1e-10"
    monkeypatch.setattr(logic, "cosim_lines", cosim_lines)
    monkeypatch.setenv("SIGNOFF_NETLIST", str(ROOT / "cells/dco.spice"))
    text = loop.deck(17, 5, 9, VDD, loop.reference_edges(20), 100e-9, True, loop.STEP_SIGNALS)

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
    assert widths == {"coarse": 5, "fine_unary": 31, "fine_binary": 2, "fine_gain": 4, "arm": 1, "sleep": 1,
                      "gear": 4, "locked": 1, "failure": 1}
    assert seen["outputs"]["fine_unary"][0] == "logic_fu30"
    assert "xbuf_fu0 logic_fu0 0 0 vdl vdl fu0 sky130_fd_sc_hd__buf_2" in text
    assert "wrdata loop.dat v(ref) v(refo) v(xtop.fb) v(ti) v(early) i(vdd)" in text
    assert "v(logic_sleep)=0 v(sleep)=0" in text and "v(logic_fu0)=0 v(fu0)=0" in text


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


def synthetic(error_ps, step, decisions, fine, gear=0, clk_slip=None):
    """Waves of a transistor step run with the given edge errors, decisions and fine codes a cycle."""
    cycles = len(error_ps)
    shift = 0.0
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
    before = [4.0, -6.0, 5.0, -3.0][:BEFORE]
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


def test_restart_count_and_first_error():
    error = response(100.0, 0.7)
    error[0] = 37.0
    shift, count = loop.first_error(synthetic(error, 100e-12, [1] * len(error), [64] * len(error)), VDD)
    assert shift == pytest.approx(37e-12, abs=0.02e-12)
    # ti edges fall 60 ps before each fb edge, and the refo edge lies 80 ps after the reference edge
    assert count == 16


# ------------------------------------------------------------------------------
# Bench on a stub model and a synthetic transistor run
# ------------------------------------------------------------------------------
class StubFit:
    fg = 7

    def frequency(self, coarse, fine, fg):
        return linear_dco(18e6)(coarse, fine, fg)


class StubModel:
    """Model functions of the interface, with a settling run that ends on fine code 90."""
    ModelError = RuntimeError
    fine_gain = None

    def __init__(self, taken):
        self.taken = taken
        self.calls = []

    def fit(self, folder):
        return StubFit()

    def settle(self, fit, folder, coarse, fine, fg, phase_error_s):
        self.calls.append(("settle", coarse, fine, fg, phase_error_s))
        return {"lock_error_ps": 4.5, "freq_error_ppm": 0.8, "tracking_cycles": 70,
                "coarse": coarse, "fine": 90, "fg": fg, "error_ps": numpy.linspace(300, 0, 240)}

    def step_response(self, fit, folder, codes, first_error_s, step_s, step_cycle, cycles):
        self.calls.append(("step", codes, first_error_s, step_s, step_cycle, cycles))
        return response(step_s * 1e12, self.taken)[:step_cycle + cycles] * 1e-12


def synthetic_step(vdd, step):
    """Figures of a synthetic transistor run that takes back 60% of a -100 ps step."""
    error = response(-100.0, 0.6)
    decisions = [0, 1, 0, 1][:BEFORE] + [0] * 7 + [1, 0, 1]
    fine = [90, 91, 90, 91][:BEFORE] + [91 - 5 * index for index in range(10)]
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


def test_bench_against_a_stub_model(monkeypatch, tmp_path, capsys):
    stub = StubModel(taken=0.8)
    use_stub(monkeypatch, tmp_path, stub)

    def transistor_step(folder, codes, vdd, step, locked):
        assert codes[1] == 90 and step == -100e-12
        assert locked == pytest.approx(numpy.mean(numpy.linspace(300, 0, 240)[-64:]) * 1e-12)
        return synthetic_step(vdd, step)
    monkeypatch.setattr(loop, "transistor_step", transistor_step)

    assert loop.main([]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["correction_ratio"]) == pytest.approx(0.75, abs=1e-3)
    assert float(printed["model_error_pct"]) == pytest.approx(20.0, abs=0.01)
    assert float(printed["model_correction_ps"]) == pytest.approx(80.0, abs=0.01)
    assert int(printed["fine_move_lsb"]) == 45
    assert int(printed["step_decisions"]) == 7
    assert float(printed["lock_error_ps"]) == 4.5
    coarse = int(printed["preset_coarse"])
    assert stub.calls[0] == ("settle", coarse, int(printed["preset_fine"]), 7, loop.PHASE_ERROR)
    assert stub.calls[1][1] == (coarse, 90, 7)
    assert stub.calls[1][2] == pytest.approx(4e-12, abs=0.02e-12)
    assert stub.calls[1][3:] == (-100e-12, loop.STEP_INDEX, loop.STEP_CYCLES)
    assert (tmp_path / "lock.png").read_bytes()[:4] == b"\x89PNG"
    assert loop.replot(tmp_path) == 0


def test_unknown_arguments_fail():
    with pytest.raises(LoopError):
        loop.main(["--everything"])
    with pytest.raises(LoopError):
        loop.main(["--full"])


def test_step_run_places_the_first_edge_at_the_locked_error(monkeypatch, tmp_path):
    error = response(100.0, 0.7)
    error[0] = 37.0
    probe = synthetic(error, 100e-12, [1] * len(error), [64] * len(error))
    calls = []

    def simulate(name, folder, codes, vdd, edges, stop, hold_gear, signals, minutes=40):
        calls.append((name, edges, hold_gear))
        return probe, 10.0, 100
    monkeypatch.setattr(loop, "simulate", simulate)
    monkeypatch.setattr(loop, "step_figures", lambda waves, vdd, step: {"figures": {}})
    found = loop.transistor_step(tmp_path, (15, 74, 2), VDD, -100e-12, locked=-64e-12)
    ideal = loop.reference_edges(len(calls[1][1]) - 1)
    moved = (calls[1][1] - ideal) * 1e12
    assert [name for name, _, _ in calls] == ["restart", "step"]
    assert all(hold for _, _, hold in calls)
    assert moved[:loop.STEP_EDGE] == pytest.approx(0, abs=1e-6)
    assert moved[loop.STEP_EDGE] == pytest.approx(37 + 64, abs=0.05)
    assert moved[loop.STEP_EDGE + loop.STEP_INDEX] == pytest.approx(37 + 64 - 100, abs=0.05)
    assert found["restart_count"] == 16 and found["cpu_s"] == 20.0


def test_bench_keeps_transistor_figures_when_the_model_step_fails(monkeypatch, tmp_path, capsys):
    stub = StubModel(taken=0.8)

    def step_response(*arguments):
        raise RuntimeError("the model's first edge in step misses -64.2 ps by 1.7 ps after 3 runs")
    stub.step_response = step_response
    use_stub(monkeypatch, tmp_path, stub)

    monkeypatch.setattr(loop, "transistor_step", lambda folder, codes, vdd, step, locked: synthetic_step(vdd, step))

    assert loop.main([]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    for name in ("model_error_pct", "correction_ratio", "model_correction_ps"):
        assert name not in printed
    assert float(printed["lock_error_ps"]) == 4.5 and int(printed["fb_per_ref_min"]) == 1
    assert "power_mw" in printed and not (tmp_path / "step_response_ps.txt").exists()
