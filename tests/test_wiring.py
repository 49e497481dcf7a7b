# ==============================================================================
# test_wiring.py: detector wiring from the top netlist, and its use
# ==============================================================================

import re

import numpy
import pytest

import test_model
from ilmlock import model

ROOT = model.ROOT
TOP  = (ROOT / "top/ilmlock.spice").read_text()

DIV16_LINE = "xdiv16  vdd vss ti refo arm fb fbb s7 s6 s5 s4 s3 s2 s1 s0 div16"
BBPD_LINE  = "xbbpd   vdd vss ref fb fbb early refo bbpd"
STAGE_LINE = "xout   vdd     vss     s7      fb      fbb     div16_output"


def cells(tmp_path, change=None):
    """Cell netlist of div16 and bbpd as signoff joins it, with one line replaced."""
    text = "\n".join((ROOT / f"cells/{cell}.spice").read_text() for cell in ("div16", "bbpd"))
    if change:
        assert change[0] in text
        text = text.replace(change[0], change[1])
    path = tmp_path / "cells.spice"
    path.write_text(text)
    return path


def top(tmp_path, *changes):
    text = TOP
    for old, new in changes:
        assert old in text
        text = text.replace(old, new)
    path = tmp_path / "ilmlock.spice"
    path.write_text(text)
    return path


# ------------------------------------------------------------------------------
# Reading the wiring
# ------------------------------------------------------------------------------
def test_straight_wiring_of_the_project():
    netlist = "\n".join((ROOT / f"cells/{cell}.spice").read_text() for cell in ("div16", "bbpd"))
    found = model.subcircuits(netlist)
    assert found["bbpd"].ports == model.BBPD_PORTS
    assert ("xout", ["vdd", "vss", "s7", "fb", "fbb"], "div16_output") in found["div16"].instances


def test_straight_wiring(tmp_path):
    assert model.detector_wiring(cells(tmp_path), top(tmp_path)) == ("fb", "fbb")


@pytest.mark.parametrize("changes", [
    [(BBPD_LINE, "xbbpd   vdd vss ref fbb fb early refo bbpd")],
    [(DIV16_LINE, DIV16_LINE.replace("fb fbb", "fbb fb"))],
])
def test_a_swap_in_the_top_netlist_at_either_end(tmp_path, changes):
    assert model.detector_wiring(cells(tmp_path), top(tmp_path, *changes)) == ("fbb", "fb")


def test_a_swap_on_div16s_output_stage(tmp_path):
    swapped = cells(tmp_path, (STAGE_LINE, "xout vdd vss s7 fbb fb div16_output"))
    assert model.detector_wiring(swapped, top(tmp_path)) == ("fbb", "fb")


def test_two_swaps_cancel(tmp_path):
    path = top(tmp_path, (BBPD_LINE, "xbbpd vdd vss ref fbb fb early refo bbpd"),
               (DIV16_LINE, DIV16_LINE.replace("fb fbb", "fbb fb")))
    assert model.detector_wiring(cells(tmp_path), path) == ("fb", "fbb")


def test_continuation_lines_and_a_stage_in_the_top_netlist(tmp_path):
    path = top(tmp_path, (BBPD_LINE, "xbbpd vdd vss ref\n+ fbb fbx early refo bbpd ; comment\n"
                                     "xstage vdd vss s7 fbx fbb div16_output"),
               (DIV16_LINE, DIV16_LINE.replace("fb fbb", "nc1 nc2")))
    path_cells = cells(tmp_path, (STAGE_LINE, "xout vdd vss s7 nc3 nc4 div16_output"))
    with pytest.raises(model.ModelError, match="leaves on no port"):
        model.detector_wiring(path_cells, path)
    plain = cells(tmp_path, ("xout   vdd     vss     s7      fb      fbb     div16_output", ""))
    assert model.detector_wiring(plain, path) == ("fbb", "fb")


@pytest.mark.parametrize("changes, cell_change, message", [
    ([(BBPD_LINE, "")], None, "0 instances of bbpd"),
    ([(BBPD_LINE, BBPD_LINE + "\nxbbpd2 vdd vss ref fb fbb early2 refo2 bbpd")], None, "2 instances of bbpd"),
    ([(BBPD_LINE, "xbbpd vdd vss ref fb fbx early refo bbpd")], None, "net fbx"),
    ([(BBPD_LINE, "xbbpd vdd vss ref fb fb early refo bbpd")], None, "both bbpd inputs"),
    ([(BBPD_LINE, "xbbpd vdd vss ref fb fbb early bbpd")], None, "6 nodes"),
    ([(DIV16_LINE, DIV16_LINE.replace("fb fbb", "fb fb"))], None, "takes 2"),
    ([], (STAGE_LINE, ""), "0 instances of div16_output"),
    ([], (".subckt bbpd vdd vss ref fb fbb early refo", ".subckt bbpd vdd vss ref fbb fb early refo"),
     "has ports"),
    ([], (".subckt div16_output vdd vss in fb fbb", ".subckt div16_out vdd vss in fb fbb"),
     "no subcircuit div16_output"),
    ([(".ends ilmlock", "")], None, "no .ends"),
])
def test_a_netlist_that_cannot_be_read_fails(tmp_path, changes, cell_change, message):
    with pytest.raises(model.ModelError, match=message):
        model.detector_wiring(cells(tmp_path, cell_change), top(tmp_path, *changes))


def test_a_missing_netlist_fails(tmp_path, monkeypatch):
    with pytest.raises(model.ModelError, match="does not exist"):
        model.detector_wiring(tmp_path / "missing.spice", top(tmp_path))
    with pytest.raises(model.ModelError, match="does not exist"):
        model.detector_wiring(cells(tmp_path), tmp_path / "missing.spice")
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    with pytest.raises(model.ModelError, match="does not exist"):
        model.detector_wiring(top=top(tmp_path))


# ------------------------------------------------------------------------------
# Detector lines in the fit and the loop decks
# ------------------------------------------------------------------------------
def test_detector_lines_follow_the_wiring():
    assert model.detector_lines(("fbb", "fb"), "fbin", "0") == [
        "xout vdd 0 fbin fb fbb div16_output", "xpd vdd 0 ref fbb fb early refo bbpd"]
    for garbled in (None, ("fb", "fb"), ("fb",)):
        with pytest.raises(model.ModelError):
            model.detector_lines(garbled, "in", "vss")


def fit_log(lead_level):
    """Log of the bbpd search with early at lead_level for a leading fb, and of its delay run."""
    return (f"fit_side_ps = -600\nfit_level = {lead_level}\nfit_side_ps = 600\nfit_level = {1 - lead_level}\n"
            "fit_start = 1\nfit_edge_ps = -20.5\nfit_start = 0\nfit_edge_ps = -20.3\n"
            "fit_delay_ps = 410\nfit_fb_ps = -130\nfit_stage_ps = 140\n")


@pytest.mark.parametrize("swapped, lead_level, polarity", [(False, 0.98, 1), (True, 0.01, -1)])
def test_bbpd_fit_wires_the_deck_as_the_top_netlist(tmp_path, monkeypatch, swapped, lead_level, polarity):
    changes = [(BBPD_LINE, "xbbpd vdd vss ref fbb fb early refo bbpd")] if swapped else []
    monkeypatch.setenv("SIGNOFF_NETLIST", str(cells(tmp_path)))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setattr(model, "TOP_NETLIST", top(tmp_path, *changes))
    decks = []

    def run(name, body, folder, minutes):
        decks.append(body)
        return fit_log(lead_level)

    monkeypatch.setattr(model.ngspice, "run", run)
    found = model.bbpd_run(tmp_path)
    wired = "xpd vdd vss ref fbb fb early refo bbpd" if swapped else "xpd vdd vss ref fb fbb early refo bbpd"
    assert all(wired in deck and "xout vdd vss in fb fbb div16_output" in deck for deck in decks)
    assert found["wiring"] == (("fbb", "fb") if swapped else ("fb", "fbb"))
    assert found["polarity"] == polarity
    assert found["threshold"] * 1e12 == pytest.approx(125.0)
    assert found["window"] * 1e12 == pytest.approx(0.2)


def test_transistor_loop_deck_wires_the_detector_from_the_fit(tmp_path, monkeypatch):
    built = tmp_path / "dco.osdi"
    built.write_text("")
    monkeypatch.setattr(model, "OSDI", built)
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setattr(model.logic, "cosim_lines", lambda *arguments, **settings: "* logic")
    fitted = wired_fit(wiring=("fbb", "fb"))
    body = model.loop_deck(fitted, model.reference_edges(20), (12, 64, 8))
    assert "xpd vdd 0 ref fbb fb early refo bbpd" in body
    assert "xout vdd 0 fbin fb fbb div16_output" in body
    with pytest.raises(model.ModelError, match="no detector wiring"):
        model.loop_deck(wired_fit(), model.reference_edges(20), (12, 64, 8))


# ------------------------------------------------------------------------------
# Model bench with either polarity
# ------------------------------------------------------------------------------
def wired_fit(**changes):
    """The model tests' fit, with the checks that the model bench prints."""
    fitted = test_model.fitted(**changes)
    fitted.checks.update(span_low_hz=40e6, span_high_hz=30e6, span_fit_hz=35e6, span_direct_hz=35e6,
                         table_error_hz=0.01e6, fine_drift_hz=0.01e6, fit_cpu_s=300.0, fit_cpu_by_run={})
    return fitted


@pytest.mark.parametrize("polarity, wiring, lock_s", [(-1, ("fbb", "fb"), None), (1, ("fb", "fbb"), 13.5e-6)])
def test_model_bench_runs_cold_lock_on_either_polarity(tmp_path, monkeypatch, capsys, polarity, wiring, lock_s):
    fitted = wired_fit(polarity=polarity, wiring=wiring)
    ran = []
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(model, "fit", lambda folder: fitted)

    def cold_lock(fit, folder):
        ran.append(("cold", fit.polarity))
        state = {name: numpy.zeros(3, dtype=int) for name in ("coarse", "fine", "fg", "gear", "locked", "failure")}
        return {"lock_s": lock_s, "error_ps": numpy.zeros(3), "state": state, "stop_s": 20.7e-6,
                "cpu_s": 120.0, "time_points": 1000}

    def tracking(fit, folder):
        ran.append(("tracking", fit.polarity))
        return {"limit_cycle_ps": 0.5, "gains": [1.2, 1.1, 0.9, 0.5, 0.2, 0.1], "cpu_s": 60.0, "time_points": 10}

    monkeypatch.setattr(model, "cold_lock", cold_lock)
    monkeypatch.setattr(model, "tracking", tracking)
    monkeypatch.setattr(model, "random_jitter", lambda fit, folder, bandwidth: (0.3, {"kicks": 1.0, "noise": 2.0}))
    assert model.main([]) == 0
    printed = capsys.readouterr().out
    assert f"fit_bbpd_polarity = {polarity}" in printed
    assert f"its fb input takes {wiring[0]}, its fbb input {wiring[1]}" in printed
    if lock_s is None:
        assert ran == [("cold", -1)]
        for name in ("cold_lock_us", "limit_cycle_ps", "bandwidth_mhz", "random_jitter_ps", "jitter_ps"):
            assert not re.search(rf"(?m)^{name} =", printed)
        assert "did not lock from cold" in printed
    else:
        assert ran == [("cold", 1), ("tracking", 1)]
        assert "cold_lock_us = 13.5" in printed and "jitter_ps = " in printed
