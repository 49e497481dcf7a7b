# ==============================================================================
# test_logic_cosim.py: port order and d_cosim build of the logic
# ==============================================================================

import json
import re
import subprocess

import pytest

from ilmlock import logic

BUILD = logic.ROOT / "build/logic/cosim_test"

# Headers as vlnggen writes them, in an order unlike the declaration
INPUTS_H = """\
/* Generated code: do not edit. */
VL_DATA(8,reset_n,0,0)
VL_DATA(8,state_n,7,0)
VL_DATA(8,ref_n,0,0)
VL_DATA(,wide,30,0)
"""

OUTPUTS_H = """\
/* Generated code: do not edit. */
VL_DATA(8,coarse,4,0)
VL_DATA(8,arm,0,0)
"""

FAKE = {"inputs": logic.parse_header(INPUTS_H), "outputs": logic.parse_header(OUTPUTS_H)}


def brackets(text, line_start):
    line = next(line for line in text.splitlines() if line.startswith(line_start))
    return [group.split() for group in re.findall(r"\[([^\]]*)\]", line)]


def fake_nodes():
    inputs = {"ref_n": "ref_n", "reset_n": "reset_n",
              "state_n": [f"s{bit}" for bit in range(7, -1, -1)],
              "wide": [f"w{bit}" for bit in range(30, -1, -1)]}
    outputs = {"coarse": [f"c{bit}" for bit in range(4, -1, -1)], "arm": "arm"}
    return inputs, outputs


# ------------------------------------------------------------------------------
# Headers
# ------------------------------------------------------------------------------
def test_header_order_and_widths():
    assert FAKE["inputs"] == [("reset_n", 1), ("state_n", 8), ("ref_n", 1), ("wide", 31)]
    assert FAKE["outputs"] == [("coarse", 5), ("arm", 1)]


@pytest.mark.parametrize("text", [
    "VL_DATA(8,a,0,0)\nVL_IN8(&b,0,0);\n",            # unparsed line
    "VL_DATA(,a,31,0)\n",                              # 32 bits
    "VL_DATA(8,a,4,1)\n",                              # not down to bit 0
    "VL_DATA(8,a,0,0)\nVL_DATA(8,a,3,0)\n",            # twice
    "/* Generated code: do not edit. */\n",            # empty
])
def test_garbled_header_fails(text):
    with pytest.raises(logic.LogicError):
        logic.parse_header(text)


def test_missing_ports_file_fails(tmp_path):
    with pytest.raises(logic.LogicError):
        logic.read_ports(tmp_path / "none.so")
    (tmp_path / "bad.ports.json").write_text('{"inputs": []}')
    with pytest.raises(logic.LogicError):
        logic.read_ports(tmp_path / "bad.so")


# ------------------------------------------------------------------------------
# Deck lines
# ------------------------------------------------------------------------------
def test_lines_follow_header_order():
    inputs, outputs = fake_nodes()
    text = logic.cosim_lines(inputs, outputs, library="x.so", ports=FAKE)
    analog_in, digital_in = brackets(text, "alogic_adc")
    digital_out, analog_out = brackets(text, "alogic_dac")

    assert analog_in == ["reset_n", "s7", "s6", "s5", "s4", "s3", "s2", "s1", "s0", "ref_n",
                         *[f"w{bit}" for bit in range(30, -1, -1)]]
    assert analog_out == ["c4", "c3", "c2", "c1", "c0", "arm"]
    assert len(digital_in) == 41 and len(digital_out) == 6


def test_ports_file_beside_library(tmp_path):
    (tmp_path / "top.ports.json").write_text(json.dumps(FAKE))
    inputs, outputs = fake_nodes()
    text = logic.cosim_lines(inputs, outputs, library=tmp_path / "top.so")
    assert brackets(text, "alogic_dac")[1] == ["c4", "c3", "c2", "c1", "c0", "arm"]


def test_missing_or_wrong_ports_fail():
    inputs, outputs = fake_nodes()
    with pytest.raises(logic.LogicError):
        logic.cosim_lines(dict(inputs, state_n=["s0"]), outputs, ports=FAKE)
    with pytest.raises(logic.LogicError):
        logic.cosim_lines({k: v for k, v in inputs.items() if k != "ref_n"}, outputs, ports=FAKE)
    with pytest.raises(logic.LogicError):
        logic.cosim_lines(dict(inputs, spare="x"), outputs, ports=FAKE)
    with pytest.raises(logic.LogicError):
        logic.cosim_lines(inputs, dict(outputs, arm=["a", "b"]), ports=FAKE)


# ------------------------------------------------------------------------------
# Verilator library in ngspice
# ------------------------------------------------------------------------------
# The reference rises every 10 ns from 10 ns on, where ref_n falls. Reset
# rises at 22 ns, so the edge at 30 ns loads the presets, the one at 40 ns is
# the restart edge and the one at 50 ns the first in step. The detector
# decides 1 ns after each rising edge: late at the restart edge, then early,
# late, early. Codes leave the logic 1 ns after their edge. fast falls 256
# edges after the load edge, at 2590 ns.
DECK = """\
* logic through d_cosim
vhi hi 0 1.8
vlo lo 0 0
vref_n ref_n 0 pulse(0 1.8 5n 50p 50p 4.95n 10n)
vreset reset_n 0 pwl(0 0 22n 0 22.05n 1.8)
vearly early_n 0 pwl(0 0 41n 0 41.05n 1.8 51n 1.8 51.05n 0 61n 0 61.05n 1.8 71n 1.8 71.05n 0 81n 0 81.05n 1.8)
{cosim}
.control
set num_threads=1
tran 10p 2600n 0 0.5n
let units = (4 * ({unary}) + 2 * v(fl1) + v(fl0)) / 1.8
let coarse = (16 * v(c4) + 8 * v(c3) + 4 * v(c2) + 2 * v(c1) + v(c0)) / 1.8
let gain = (8 * v(fg3) + 4 * v(fg2) + 2 * v(fg1) + v(fg0)) / 1.8
let gear = (8 * v(gear3) + 4 * v(gear2) + 2 * v(gear1) + v(gear0)) / 1.8
meas tran units_25 find units at=25n
meas tran units_55 find units at=55n
meas tran units_60 find units at=60.5n
meas tran units_62 find units at=62n
meas tran units_72 find units at=72n
meas tran units_82 find units at=82n
meas tran coarse_45 find coarse at=45n
meas tran gain_45 find gain at=45n
meas tran gear_85 find gear at=85n
meas tran locked_85 find v(locked) at=85n
meas tran failure_85 find v(failure) at=85n
meas tran sleep_85 find v(sleep) at=85n
meas tran fast_25 find v(fast) at=25n
meas tran fast_2590 find v(fast) at=2590n
meas tran fast_fall when v(fast)=0.9 fall=1
meas tran arm_rise when v(arm)=0.9 rise=1
meas tran arm_fall when v(arm)=0.9 fall=1
.endc
.end
"""


def deck_nodes(preset_coarse=19, preset_fine=64, preset_gain=9):
    def levels(value, width):
        return ["hi" if (value >> bit) & 1 else "lo" for bit in range(width - 1, -1, -1)]

    inputs = {"ref_n": "ref_n", "early_n": "early_n", "reset_n": "reset_n",
              "state_n": levels(0, 8), "ti_n": "lo", "tq_n": "lo",
              "preset_coarse": levels(preset_coarse, 5), "preset_fine": levels(preset_fine, 7),
              "preset_gain": levels(preset_gain, 4), "use_preset": "hi", "hold_gear": "lo",
              "coarse_floor": levels(0, 5)}
    outputs = {"coarse": [f"c{bit}" for bit in range(4, -1, -1)],
               "fine_unary": [f"fu{bit}" for bit in range(30, -1, -1)],
               "fine_binary": ["fl1", "fl0"],
               "fine_gain": [f"fg{bit}" for bit in range(3, -1, -1)],
               "fast": "fast", "arm": "arm", "sleep": "sleep",
               "gear": [f"gear{bit}" for bit in range(3, -1, -1)],
               "locked": "locked", "failure": "failure"}
    return inputs, outputs


@pytest.fixture(scope="module")
def library():
    return logic.build(BUILD)


def test_built_ports(library):
    ports = logic.read_ports(library)
    widths = dict(ports["inputs"] + ports["outputs"])
    assert widths == {"ref_n": 1, "early_n": 1, "reset_n": 1, "state_n": 8, "ti_n": 1, "tq_n": 1,
                      "preset_coarse": 5, "preset_fine": 7, "preset_gain": 4, "use_preset": 1,
                      "hold_gear": 1, "coarse_floor": 5, "coarse": 5, "fine_unary": 31,
                      "fine_binary": 2, "fine_gain": 4, "fast": 1, "arm": 1, "sleep": 1, "gear": 4,
                      "locked": 1, "failure": 1}


def test_cosim_sequence(library):
    BUILD.mkdir(parents=True, exist_ok=True)
    deck = BUILD / "cosim.sp"
    unary = " + ".join(f"v(fu{bit})" for bit in range(31))
    deck.write_text(DECK.format(cosim=logic.cosim_lines(*deck_nodes(), library=library), unary=unary))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=BUILD, capture_output=True, text=True, timeout=300)
    text = done.stdout + done.stderr
    assert done.returncode == 0 and not re.search(r"(?i)\berror\b", text), text

    found = {name: float(value) for name, value in re.findall(r"(?m)^(\w+)\s+=\s+([-+0-9.eE]+)", text)}
    names = ("units_25", "units_55", "units_60", "units_62", "units_72", "units_82", "coarse_45",
             "gain_45", "gear_85", "locked_85", "failure_85", "sleep_85", "arm_rise", "arm_fall",
             "fast_25", "fast_2590", "fast_fall")
    for name in names:
        assert name in found, f"{name} missing:\n{text}"

    # Presets while reset is held, then one cycle of latency for each decision
    assert found["units_25"] == pytest.approx(64)
    assert found["units_55"] == pytest.approx(64)
    assert found["units_60"] == pytest.approx(64)
    assert found["units_62"] == pytest.approx(81)
    assert found["units_72"] == pytest.approx(48)
    assert found["units_82"] == pytest.approx(81)
    assert found["coarse_45"] == pytest.approx(19)
    assert found["gain_45"] == pytest.approx(9)
    assert found["gear_85"] == pytest.approx(0, abs=1e-6)
    assert found["locked_85"] == pytest.approx(0, abs=1e-6)
    assert found["failure_85"] == pytest.approx(0, abs=1e-6)
    assert found["sleep_85"] == pytest.approx(0, abs=1e-6)

    # Arm spans the restart edge at 40 ns, launched 1 ns after the falling edges
    assert found["arm_rise"] == pytest.approx(36.05e-9, abs=0.1e-9)
    assert found["arm_fall"] == pytest.approx(46.05e-9, abs=0.1e-9)

    # fhi's filter bypass closed from reset, open 256 edges after the load edge
    assert found["fast_25"] == pytest.approx(1.8, abs=1e-6)
    assert found["fast_2590"] == pytest.approx(1.8, abs=1e-6)
    assert found["fast_fall"] == pytest.approx(2591.05e-9, abs=0.1e-9)
