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

DESIGN = ["ilmlock_cosim.sv", "ilmlock_logic.sv", "sequencer.sv",
          "loop_filter.sv", "sigma_delta.sv", "fine_map.sv"]

# Sources of each testbench
CASES = {
    "loop_filter":   ["loop_filter.sv"],
    "sigma_delta":   ["sigma_delta.sv"],
    "fine_map":      ["fine_map.sv"],
    "ilmlock_logic": DESIGN,
}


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
    unknown = re.search(r"^unknown_outputs = (\d+)$", text, re.M)
    samples = re.search(r"^reset samples = (\d+)$", text, re.M)
    assert unknown and samples, text
    assert int(samples[1]) == 200
    assert code == 0 and int(unknown[1]) == 0, text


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
    "dropped_carry": ("sigma_delta", "sigma_delta.sv",
                      "? whole + 1'b1 : whole", "? whole : whole"),
    "thermometer_shift": ("fine_map", "fine_map.sv",
                          "(code[6:4] > 3'(k))", "(code[6:4] >= 3'(k))"),
    "binary_order": ("fine_map", "fine_map.sv",
                     "assign binary = code[3:0];", "assign binary = {code[0], code[1], code[2], code[3]};"),
    "decision_polarity": ("ilmlock_logic", "ilmlock_logic.sv",
                          "early <= ~early_n;", "early <= early_n;"),
}


@pytest.mark.parametrize("case", sorted(PLANTED))
def test_planted_bug_fails(case):
    bench, name, original, planted = PLANTED[case]
    copy = BUILD / f"planted_{case}"
    if copy.exists():
        shutil.rmtree(copy)
    shutil.copytree(RTL, copy)
    text = (copy / name).read_text()
    assert text.count(original) == 1, f"{original} is not in {name} once"
    (copy / name).write_text(text.replace(original, planted))

    code, output = simulate(bench, CASES[bench], rtl=copy, folder=copy)
    passed, failed = counts(bench, output)
    assert code != 0 and failed > 0, f"{case} passed the {bench} bench"
