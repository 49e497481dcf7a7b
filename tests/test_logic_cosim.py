# ==============================================================================
# test_logic_cosim.py: bit map and d_cosim build of the logic
# ==============================================================================

import re
import subprocess
from pathlib import Path

import pytest

from ilmlock import logic

BUILD = logic.ROOT / "build/logic/cosim_test"

INPUTS = {
    "ref_n":         "ref_n",
    "early_n":       "early_n",
    "reset_n":       "reset_n",
    "preset_coarse": ["hi", "lo", "lo", "lo", "lo"],
    "preset_fine":   ["hi", "lo", "lo", "lo", "lo", "lo", "lo"],
    "preset_gain":   ["hi", "lo", "lo", "lo"],
}

OUTPUTS = {
    "coarse":      [f"c{bit}" for bit in range(4, -1, -1)],
    "fine_unary":  [f"fu{bit}" for bit in range(6, -1, -1)],
    "fine_binary": [f"fl{bit}" for bit in range(3, -1, -1)],
    "fine_gain":   [f"fg{bit}" for bit in range(3, -1, -1)],
    "arm":         "arm",
    "sleep":       "sleep",
    "gear":        [f"gear{bit}" for bit in range(3, -1, -1)],
}


def brackets(text, line_start):
    line = next(line for line in text.splitlines() if line.startswith(line_start))
    return [group.split() for group in re.findall(r"\[([^\]]*)\]", line)]


# ------------------------------------------------------------------------------
# Bit map
# ------------------------------------------------------------------------------
def test_vectors_are_msb_first():
    text = logic.cosim_lines(INPUTS, OUTPUTS, library="x.so")
    analog_in, digital_in = brackets(text, "alogic_adc")
    digital_out, analog_out = brackets(text, "alogic_dac")
    assert len(analog_in) == logic.INPUT_WIDTH and len(analog_out) == logic.OUTPUT_WIDTH

    # First node is the MSB, last the LSB
    assert analog_in[-1] == "ref_n" and analog_in[-2] == "early_n" and analog_in[-3] == "reset_n"
    assert analog_in[0] == "hi" and digital_in[0] == "logic_in18"
    assert analog_out[0] == "gear3" and analog_out[-1] == "c0" and analog_out[-5] == "c4"
    assert analog_out[logic.OUTPUT_WIDTH - 1 - 20] == "arm"
    assert analog_out[logic.OUTPUT_WIDTH - 1 - 5] == "fu0"
    assert analog_out[logic.OUTPUT_WIDTH - 1 - 12] == "fl0"


def test_missing_or_wrong_fields_fail():
    short = dict(INPUTS, preset_fine=["hi"])
    with pytest.raises(logic.LogicError):
        logic.cosim_lines(short, OUTPUTS)
    missing = {name: nodes for name, nodes in OUTPUTS.items() if name != "arm"}
    with pytest.raises(logic.LogicError):
        logic.cosim_lines(INPUTS, missing)
    with pytest.raises(logic.LogicError):
        logic.cosim_lines(dict(INPUTS, spare="x"), OUTPUTS)


def test_unpack_known_word():
    word = (5 << 22) | (1 << 20) | (0b1010 << 12) | (0b0000011 << 5) | 16
    fields = logic.unpack(word)
    assert fields == {"coarse": 16, "fine_unary": 3, "fine_binary": 10, "fine_gain": 0,
                      "arm": 1, "sleep": 0, "gear": 5}


# ------------------------------------------------------------------------------
# Verilator library in ngspice
# ------------------------------------------------------------------------------
# The reference rises at 10 ns + k * 10 ns, so ref_n falls there. The detector
# decides 1 ns after each rising edge: late at the restart edge (30 ns), then
# early, late, early.
DECK = """\
* logic through d_cosim
vhi hi 0 1.8
vlo lo 0 0
vref_n ref_n 0 pulse(0 1.8 5n 50p 50p 4.95n 10n)
vreset reset_n 0 pwl(0 0 12n 0 12.05n 1.8)
vearly early_n 0 pwl(0 0 31n 0 31.05n 1.8 41n 1.8 41.05n 0 51n 0 51.05n 1.8 61n 1.8 61.05n 0 71n 0 71.05n 1.8)
{cosim}
.control
set num_threads=1
tran 10p 80n
let units = (16 * (v(fu0) + v(fu1) + v(fu2) + v(fu3) + v(fu4) + v(fu5) + v(fu6)) + 8 * v(fl3) + 4 * v(fl2) + 2 * v(fl1) + v(fl0)) / 1.8
let coarse = (16 * v(c4) + 8 * v(c3) + 4 * v(c2) + 2 * v(c1) + v(c0)) / 1.8
meas tran units_45 find units at=45n
meas tran units_52 find units at=52n
meas tran units_62 find units at=62n
meas tran units_72 find units at=72n
meas tran coarse_40 find coarse at=40n
meas tran arm_rise when v(arm)=0.9 rise=1
meas tran arm_fall when v(arm)=0.9 fall=1
.endc
.end
"""


@pytest.fixture(scope="module")
def library():
    return logic.build(BUILD)


def test_cosim_sequence(library):
    BUILD.mkdir(parents=True, exist_ok=True)
    deck = BUILD / "cosim.sp"
    deck.write_text(DECK.format(cosim=logic.cosim_lines(INPUTS, OUTPUTS, library=library)))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=BUILD, capture_output=True, text=True, timeout=300)
    text = done.stdout + done.stderr
    assert done.returncode == 0 and not re.search(r"(?i)\berror\b", text), text

    found = {name: float(value) for name, value in re.findall(r"(?m)^(\w+)\s+=\s+([-+0-9.eE]+)", text)}
    for name in ("units_45", "units_52", "units_62", "units_72", "coarse_40", "arm_rise", "arm_fall"):
        assert name in found, f"{name} missing:\n{text}"

    # Preset, then one cycle of latency for each decision
    assert found["units_45"] == pytest.approx(64)
    assert found["units_52"] == pytest.approx(81)
    assert found["units_62"] == pytest.approx(48)
    assert found["units_72"] == pytest.approx(81)
    assert found["coarse_40"] == pytest.approx(16)

    # Arm spans the restart edge at 30 ns, launched 1 ns after the falling edges
    assert found["arm_rise"] == pytest.approx(26.05e-9, abs=0.1e-9)
    assert found["arm_fall"] == pytest.approx(36.05e-9, abs=0.1e-9)
