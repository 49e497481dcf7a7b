# ==============================================================================
# test_logic.py: Icarus testbenches of the loop logic
# ==============================================================================

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
BENCHES = ROOT / "tests/logic"
BUILD = ROOT / "build/logic/icarus"

DESIGN = sorted(path.name for path in RTL.glob("*.sv"))

# Sources of each testbench
CASES = {
    "loop_filter":   ["loop_filter.sv"],
    "sigma_delta":   ["sigma_delta.sv"],
    "fine_map":      ["fine_map.sv"],
    "freq_count":    ["freq_count.sv"],
    "ilmlock_logic": DESIGN,
}

# Samples of the reset test: two starts, each with five samples around the
# release and two a cycle after it
RESET_SAMPLES = 5 + 2 * 400 + 5 + 2 * 1800


# ------------------------------------------------------------------------------
# Runner
# ------------------------------------------------------------------------------
def simulate(bench, sources, rtl=RTL, folder=BUILD):
    """Compile and run one testbench, and return its exit code and output."""
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / f"{bench}.vvp"
    files = [str(rtl / name) for name in sources] + [str(BENCHES / f"{bench}_tb.sv")]
    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(image), *files],
                              capture_output=True, text=True, timeout=120)
    assert compiled.returncode == 0, compiled.stderr
    done = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=300)
    return done.returncode, done.stdout + done.stderr


def counts(bench, text):
    passed = re.search(rf"^{bench} passed = (\d+)$", text, re.M)
    failed = re.search(rf"^{bench} failed = (\d+)$", text, re.M)
    assert passed and failed, f"{bench} printed no pass and fail counts:\n{text}"
    return int(passed[1]), int(failed[1])


def reset_result(text):
    unknown = re.search(r"^unknown_outputs = (\d+)$", text, re.M)
    samples = re.search(r"^reset samples = (\d+)$", text, re.M)
    assert unknown and samples, text
    return int(samples[1]), int(unknown[1])


def planted_copy(case, name, original, planted):
    copy = BUILD / f"planted_{case}"
    if copy.exists():
        shutil.rmtree(copy)
    shutil.copytree(RTL, copy)
    text = (copy / name).read_text()
    assert text.count(original) == 1, f"{original!r} is not in {name} once"
    (copy / name).write_text(text.replace(original, planted))
    return copy


# ------------------------------------------------------------------------------
# Benches on the design
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("bench", sorted(CASES))
def test_bench(bench):
    code, text = simulate(bench, CASES[bench])
    passed, failed = counts(bench, text)
    assert code == 0 and failed == 0 and passed > 0, text


def test_reset():
    code, text = simulate("reset", DESIGN)
    samples, unknown = reset_result(text)
    assert samples == RESET_SAMPLES
    assert code == 0 and unknown == 0, text


# ------------------------------------------------------------------------------
# Benches on planted bugs
# ------------------------------------------------------------------------------
# Each case below is a deliberate test bug, applied to a copy of one source
# file. The bench that guards the part must fail on it.
PLANTED = {
    "integral_sign": ("loop_filter", "loop_filter.sv",
                      "held + sign * integral_gain(gear)", "held - sign * integral_gain(gear)"),
    "proportional_sign": ("loop_filter", "loop_filter.sv",
                          "+ sign * proportional(gear_next)", "- sign * proportional(gear_next)"),
    "step_after_two": ("loop_filter", "loop_filter.sv",
                       "2'(CHANGES_PER_GEAR - 1)", "2'(CHANGES_PER_GEAR - 2)"),
    "no_mean_load": ("loop_filter", "loop_filter.sv",
                     "step ? mean : integral_step", "integral_step"),
    "no_saturation": ("loop_filter", "loop_filter.sv",
                      "else if (value > TOP)", "else if (1'b0)"),
    "hold_ignored": ("loop_filter", "loop_filter.sv",
                     "(gear < 4'(TRACKING_GEAR)) && !hold_gear;", "(gear < 4'(TRACKING_GEAR));"),
    "dropped_carry": ("sigma_delta", "sigma_delta.sv",
                      "+ $signed((FINE_INTEGER + 2)'(first_sum[FINE_FRACTION]))", ""),
    "second_stage_undifferenced": ("sigma_delta", "sigma_delta.sv",
                                   "- $signed((FINE_INTEGER + 2)'(last_carry))", ""),
    "thermometer_shift": ("fine_map", "fine_map.sv",
                          "(code[6:2] > 5'(k))", "(code[6:2] >= 5'(k))"),
    "binary_order": ("fine_map", "fine_map.sv",
                     "binary <= code[1:0];", "binary <= {code[0], code[1]};"),
    "unregistered_lines": ("fine_map", "fine_map.sv",
                           "always_ff @(posedge clock) begin", "always_comb begin"),
    "quadrature_swapped": ("freq_count", "freq_count.sv",
                           "~{state_n, ti_n, tq_n}", "~{state_n, tq_n, ti_n}"),
    "no_prediction": ("freq_count", "freq_count.sv",
                      "nearest(base + 6'd6, base + 6'd2, predicted)", "base + 6'd2"),
    "decision_polarity": ("ilmlock_logic", "ilmlock_logic.sv",
                          "early <= ~early_n;", "early <= early_n;"),
    "bypass_count": ("ilmlock_logic", "sequencer.sv",
                     "parameter int FAST_CYCLES = 256", "parameter int FAST_CYCLES = 255"),
    "bypass_never_opens": ("ilmlock_logic", "sequencer.sv",
                           "                fast <= 1'b0;", "                fast <= 1'b1;"),
    "bypass_timer_reset": ("ilmlock_logic", "sequencer.sv",
                           "            fast_timer <= 8'(FAST_CYCLES - 1);\n", ""),
}


@pytest.mark.parametrize("case", sorted(PLANTED))
def test_planted_bug_fails(case):
    bench, name, original, planted = PLANTED[case]
    copy = planted_copy(case, name, original, planted)
    code, output = simulate(bench, CASES[bench], rtl=copy, folder=copy)
    passed, failed = counts(bench, output)
    assert code != 0 and failed > 0, f"{case} passed the {bench} bench"


# ------------------------------------------------------------------------------
# Reset test on registers without reset
# ------------------------------------------------------------------------------
# Each copy drops the reset of one gear or code register. The reset test must
# show unknown outputs. The listed misses are registers that are loaded before
# any output reads them, so no output shows their missing reset.
MISSED = "loaded at the first edge after release before any output reads it"
STARTED = "set at the start of calibration before any output reads it"

RESET_PLANTED = {
    "filter_gear": ("loop_filter.sv", "            fine        <= '0;\n            gear        <= '0;\n",
                    "            fine        <= '0;\n", None),
    "status_gear": ("regs.sv", "            gear    <= '0;\n", "", None),
    "modulator": ("sigma_delta.sv", "            first      <= '0;\n", "", None),
    "search_coarse": ("band_search.sv", "            code         <= 5'd16;\n", "", None),
    "calibration_fine": ("fine_cal.sv", "            fine         <= 7'd64;\n", "", STARTED),
    "sequencer_state": ("sequencer.sv", "            state <= PRESET;\n", "", None),
    "bypass": ("sequencer.sv", "            fast       <= 1'b1;\n", "", None),
    "filter_integral": ("loop_filter.sv", "            integral    <= '0;\n", "", MISSED),
    "filter_fine": ("loop_filter.sv", "            fine        <= '0;\n            gear        <= '0;\n",
                    "            gear        <= '0;\n", MISSED),
    "held_coarse": ("ilmlock_logic.sv", "            coarse_held <= '0;\n", "", MISSED),
    "held_gain": ("ilmlock_logic.sv", "            gain_held   <= '0;\n", "", MISSED),
}


def reset_case(case):
    name, original, planted, missed = RESET_PLANTED[case]
    marks = [pytest.mark.xfail(reason=missed, strict=False)] if missed else []
    return pytest.param(case, marks=marks, id=case)


@pytest.mark.parametrize("case", [reset_case(case) for case in sorted(RESET_PLANTED)])
def test_reset_catches_missing_reset(case):
    name, original, planted, _ = RESET_PLANTED[case]
    copy = planted_copy(f"reset_{case}", name, original, planted)
    code, text = simulate("reset", DESIGN, rtl=copy, folder=copy)
    samples, unknown = reset_result(text)
    assert code != 0 and unknown > 0, f"the reset test passed without the reset of {case}"
