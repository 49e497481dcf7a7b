# ==============================================================================
# stand_in.py: loop bench on behavioural stand-ins with the logic
# ==============================================================================

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy

from ilmlock import logic, measure, ngspice

# ------------------------------------------------------------------------------
# Loop settings
# ------------------------------------------------------------------------------
VDD            = 1.8
REFERENCE      = 100e6
STOP           = 2.4e-6
COARSE_STEP    = 17.5e6
FINE_STEP      = 0.18e6
PRESET_COARSE  = 16
PRESET_FINE    = 64
PRESET_GAIN    = 8

# The DCO locks at fine code 70.3, 1.13 MHz below its preset frequency, so
# the loop pulls in frequency as well as phase and the dither is exercised.
LOCK_FINE      = 70.3
TOP_FREQUENCY  = 3.2e9 + PRESET_COARSE * COARSE_STEP + LOCK_FINE * FINE_STEP

# Initial DCO phase that puts the first feedback edge after the restart about
# 115 ps behind the reference edge. A phase 17 degrees higher moves the edge
# that takes the restart by one clk period and starts the loop 725 ps off.
INITIAL_PHASE  = 296.0

BLOCKS = ("bias", "dco", "ckbuf", "divq", "tap", "div16", "bbpd")

# Lock criterion of the loop bench
LOCK_ERROR_LIMIT = 10.0
FREQ_ERROR_LIMIT = 20.0

# ------------------------------------------------------------------------------
# Stand-ins
# ------------------------------------------------------------------------------
# Each has exactly the ports of its block. Edges between stand-ins are 2 ps
# ramps from dac_bridge, so that the next adc_bridge sees each crossing within
# 2 ps whatever the time step. Delays are round figures, not fitted.
STAND_INS = """\
* ------------------------------------------------------------------------------
* Bridges shared by the stand-ins
* ------------------------------------------------------------------------------
.model stand_in_adc adc_bridge in_low={half} in_high={half} rise_delay=1e-12 fall_delay=1e-12
.model stand_in_dac dac_bridge out_low=0 out_high={vdd} out_undef={half} t_rise=2e-12 t_fall=2e-12

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------
.subckt bias_stand_in vdd vss vbp vbpc vbn flo fhi fg3 fg2 fg1 fg0
vvbp  vbp_level  vss 1.0
vvbpc vbpc_level vss 0.7
vvbn  vbn_level  vss 0.6
vflo  flo_level  vss 0.0
vfhi  fhi_level  vss 1.2
rvbp  vbp_level  vbp  1k
rvbpc vbpc_level vbpc 1k
rvbn  vbn_level  vbn  1k
rflo  flo_level  flo  1k
rfhi  fhi_level  fhi  1k
.ends bias_stand_in

* ------------------------------------------------------------------------------
* DCO
* ------------------------------------------------------------------------------
.subckt dco_stand_in vdd vss outp outn vbp vbpc flo fhi sleep c4 c3 c2 c1 c0
+ fu6 fu5 fu4 fu3 fu2 fu1 fu0 fl3 fl2 fl1 fl0

* Frequency in GHz from the bank lines, read at half supply
bcontrol control vss v = ({top}
+ - {coarse_step} * (16 * (v(c4, vss) > {half}) + 8 * (v(c3, vss) > {half}) + 4 * (v(c2, vss) > {half})
+                  + 2 * (v(c1, vss) > {half}) + (v(c0, vss) > {half}))
+ - {fine_step} * (16 * ((v(fu6, vss) > {half}) + (v(fu5, vss) > {half}) + (v(fu4, vss) > {half})
+                       + (v(fu3, vss) > {half}) + (v(fu2, vss) > {half}) + (v(fu1, vss) > {half})
+                       + (v(fu0, vss) > {half}))
+                 + 8 * (v(fl3, vss) > {half}) + 4 * (v(fl2, vss) > {half}) + 2 * (v(fl1, vss) > {half})
+                 + (v(fl0, vss) > {half})))
rcontrol control vss 1meg

aoscillator control running oscillator
.model oscillator d_osc cntl_array=[1 5] freq_array=[1e9 5e9] duty_cycle=0.5
+ init_phase={phase} rise_delay=1e-12 fall_delay=1e-12

* Sleep stops the output
aasleep [sleep] [asleep] stand_in_adc
asleep asleep awake inverter
agate [running awake] positive and_gate
apair positive negative inverter
aout [positive negative] [outp outn] stand_in_dac
.model inverter d_inverter rise_delay=1e-12 fall_delay=1e-12
.model and_gate d_and rise_delay=1e-12 fall_delay=1e-12
.ends dco_stand_in

* ------------------------------------------------------------------------------
* Clock buffer
* ------------------------------------------------------------------------------
.subckt ckbuf_stand_in vdd vss inp inn ck ckb
ain [inp] [input] stand_in_adc
abuffer input buffered delay
ainvert buffered inverted inverter
aout [buffered inverted] [ck ckb] stand_in_dac
.model delay d_buffer rise_delay=20e-12 fall_delay=20e-12
.model inverter d_inverter rise_delay=1e-12 fall_delay=1e-12
.ends ckbuf_stand_in

* ------------------------------------------------------------------------------
* Quadrature divider
* ------------------------------------------------------------------------------
* I toggles on ck rising from Q's complement, and Q copies I on ckb rising,
* so Q lags I by a quarter period from any start.
.subckt divq_stand_in vdd vss ck ckb i ib q qb
ain [ck ckb] [clock clock_bar] stand_in_adc
ai qd_bar clock null null id id_bar stage
aq id clock_bar null null qd qd_bar stage
aout [id id_bar qd qd_bar] [i ib q qb] stand_in_dac
.model stage d_dff clk_delay=30e-12 set_delay=1e-12 reset_delay=1e-12 ic=0 rise_delay=1e-12 fall_delay=1e-12
.ends divq_stand_in

* ------------------------------------------------------------------------------
* Phase taps
* ------------------------------------------------------------------------------
.subckt tap_stand_in vdd vss i q ib qb ti tq
ain [i q] [id qd] stand_in_adc
ai id tid delay
aq qd tqd delay
aout [tid tqd] [ti tq] stand_in_dac
.model delay d_buffer rise_delay=20e-12 fall_delay=20e-12
.ends tap_stand_in

* ------------------------------------------------------------------------------
* Divide by 16
* ------------------------------------------------------------------------------
* Johnson counter of eight stages. An armed refo edge is taken by two stages
* on clk, and the state 01111111 (s0 low) is held for one clk so that the
* first fb rising edge comes 16 clk after the clk edge that took refo.
.subckt div16_stand_in vdd vss clk refo arm fb fbb s7 s6 s5 s4 s3 s2 s1 s0
ain [clk refo arm] [clock reference armed] stand_in_adc
acapture [reference armed] capture and_gate
async1 capture clock null null sync1 sync1_bar stage
async2 sync1 clock null null sync2 sync2_bar stage
arestart [sync1 sync2_bar] restart and_gate
as0 d7_bar clock null restart d0 d0_bar stage
as1 d0 clock restart null d1 d1_bar stage
as2 d1 clock restart null d2 d2_bar stage
as3 d2 clock restart null d3 d3_bar stage
as4 d3 clock restart null d4 d4_bar stage
as5 d4 clock restart null d5 d5_bar stage
as6 d5 clock restart null d6 d6_bar stage
as7 d6 clock restart null d7 d7_bar stage
aout [d7 d7_bar d7 d6 d5 d4 d3 d2 d1 d0] [fb fbb s7 s6 s5 s4 s3 s2 s1 s0] stand_in_dac
.model stage d_dff clk_delay=40e-12 set_delay=20e-12 reset_delay=20e-12 ic=0 rise_delay=1e-12 fall_delay=1e-12
.model and_gate d_and rise_delay=10e-12 fall_delay=10e-12
.ends div16_stand_in

* ------------------------------------------------------------------------------
* Bang-bang phase detector
* ------------------------------------------------------------------------------
* early is fb's level at the rising reference edge.
.subckt bbpd_stand_in vdd vss ref fb fbb early refo
ain [ref fb] [reference feedback] stand_in_adc
adecide feedback reference null null decision decision_bar latch
abuffer reference buffered delay
aout [decision buffered] [early refo] stand_in_dac
.model latch d_dff clk_delay=100e-12 set_delay=1e-12 reset_delay=1e-12 ic=0 rise_delay=1e-12 fall_delay=1e-12
.model delay d_buffer rise_delay=50e-12 fall_delay=50e-12
.ends bbpd_stand_in
"""

KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

COARSE_LINES  = ["c4", "c3", "c2", "c1", "c0"]
UNARY_LINES   = ["fu6", "fu5", "fu4", "fu3", "fu2", "fu1", "fu0"]
BINARY_LINES  = ["fl3", "fl2", "fl1", "fl0"]
GAIN_LINES    = ["fg3", "fg2", "fg1", "fg0"]
GEAR_LINES    = ["gear3", "gear2", "gear1", "gear0"]
BUFFERED      = COARSE_LINES + UNARY_LINES + BINARY_LINES + GAIN_LINES + ["arm", "sleep"]
SAVED         = ["ref", "fb", "arm", *GEAR_LINES]


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------
def _preset(value, width):
    return ["tie_hi" if (value >> bit) & 1 else "tie_lo" for bit in range(width - 1, -1, -1)]


def _cell(block, cells):
    return block if block in cells else f"{block}_stand_in"


def header():
    """Models and cells from signoff when it runs the bench, else the kit at typical."""
    if os.environ.get("SIGNOFF_HEADER"):
        return "\n".join(ngspice.header_lines() + [f'.include "{KIT_CELLS}"'])
    return "\n".join([f'.lib "{ngspice.KIT}" tt', f'.include "{KIT_CELLS}"', ".temp 27"])


def deck(cells=(), stop=STOP, library=logic.LIBRARY):
    """The loop deck. Blocks named in cells are the transistor cells, the
    others their stand-ins."""
    unknown = set(cells) - set(BLOCKS)
    if unknown:
        raise ValueError(f"no such blocks: {sorted(unknown)}")

    values = dict(vdd=VDD, half=VDD / 2, top=TOP_FREQUENCY / 1e9, coarse_step=COARSE_STEP / 1e9,
                  fine_step=FINE_STEP / 1e9, phase=INITIAL_PHASE)
    stand_ins = re.sub(r"\{(\w+)\}", lambda match: f"{values[match[1]]:.10g}", STAND_INS)

    cosim = logic.cosim_lines(
        inputs={
            "ref_n":         "ref_n",
            "early_n":       "early_n",
            "reset_n":       "reset_n",
            "preset_coarse": _preset(PRESET_COARSE, 5),
            "preset_fine":   _preset(PRESET_FINE, 7),
            "preset_gain":   _preset(PRESET_GAIN, 4),
        },
        outputs={
            "coarse":      [f"{line}_logic" for line in COARSE_LINES],
            "fine_unary":  [f"{line}_logic" for line in UNARY_LINES],
            "fine_binary": [f"{line}_logic" for line in BINARY_LINES],
            "fine_gain":   [f"{line}_logic" for line in GAIN_LINES],
            "arm":         "arm_logic",
            "sleep":       "sleep_logic",
            "gear":        GEAR_LINES,
        },
        library=library, supply=VDD)

    buffers = "\n".join(f"xbuffer_{line} {line}_logic vss vss vdd vdd {line} sky130_fd_sc_hd__buf_2"
                        for line in BUFFERED)
    banks = " ".join(COARSE_LINES + UNARY_LINES + BINARY_LINES)
    states = " ".join(f"s{bit}" for bit in range(7, -1, -1))
    saved = " ".join(f"v({node})" for node in SAVED)

    return f"""\
* ilmlock loop on behavioural stand-ins
{header()}

{stand_ins}
* ------------------------------------------------------------------------------
* Supplies and reference
* ------------------------------------------------------------------------------
vvdd vdd 0 {VDD}
vvss vss 0 0

* 100 MHz through 50 ohm with 100 ps edges, crossing half supply at 5.3 ns + k * 10 ns
vreference reference_source vss pulse(0 {VDD} 5.25n 100p 100p 4.9n 10n)
rreference reference_source ref 50

* Reset released after two reference cycles
vreset reset_source vss pwl(0 0 22n 0 22.1n {VDD})
xbuffer_reset reset_source vss vss vdd vdd reset_n sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------
* Loop
* ------------------------------------------------------------------------------
xbias  vdd vss vbp vbpc vbn flo fhi {' '.join(GAIN_LINES)} {_cell("bias", cells)}
xdco   vdd vss outp outn vbp vbpc flo fhi sleep {banks} {_cell("dco", cells)}
xckbuf vdd vss outp outn ck ckb {_cell("ckbuf", cells)}
xdivq  vdd vss ck ckb i ib q qb {_cell("divq", cells)}
xtap   vdd vss i q ib qb ti tq {_cell("tap", cells)}
xdiv16 vdd vss ti refo arm fb fbb {states} {_cell("div16", cells)}
xbbpd  vdd vss ref fb fbb early refo {_cell("bbpd", cells)}

* ------------------------------------------------------------------------------
* Logic and its kit interface cells
* ------------------------------------------------------------------------------
xinverter_ref   refo  vss vss vdd vdd ref_n   sky130_fd_sc_hd__inv_2
xinverter_early early vss vss vdd vdd early_n sky130_fd_sc_hd__inv_2
xtie vss vss vdd vdd tie_hi tie_lo sky130_fd_sc_hd__conb_1
{buffers}

{cosim}
.options method=trap
.control
set num_threads=1
tran 1p {stop:g} 0 {ngspice.MAX_STEP:g}
wrdata loop.txt {saved}
rusage all
.endc
.end
"""


# ------------------------------------------------------------------------------
# Run and figures
# ------------------------------------------------------------------------------
def run(text, folder, name="loop_stand_in", minutes=60):
    """Run a deck in folder and return its log and waveforms."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(text)

    start = ngspice.child_seconds()
    try:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True,
                              text=True, timeout=minutes * 60)
    except FileNotFoundError as error:
        raise ngspice.SimulationError("ngspice is not installed") from error
    except subprocess.TimeoutExpired as error:
        raise ngspice.SimulationError(f"{name} ran past {minutes} minutes") from error
    log = done.stdout + done.stderr + f"\n{ngspice.CPU_LINE} = {ngspice.child_seconds() - start:.3f}\n"
    (folder / f"{name}.log").write_text(log)

    problems = [line for line in ngspice.PROBLEMS.findall(log) if "measure" not in line.lower()]
    if done.returncode != 0 or problems:
        raise ngspice.SimulationError(f"{name}: exit {done.returncode}: {problems[:3]}")
    waves = ngspice.read_wrdata(folder / "loop.txt", SAVED)
    return log, waves


def gear_at(waves, times):
    """Gear index on the logic's status lines at each time."""
    index = numpy.clip(numpy.searchsorted(waves["time"], times), 0, len(waves["time"]) - 1)
    gear = numpy.zeros(len(times), dtype=int)
    for weight, line in zip((8, 4, 2, 1), GEAR_LINES):
        gear += weight * (waves[line][index] > VDD / 2)
    return gear


def figures(log, waves):
    """Lock figures of a run, by name."""
    ref = measure.crossings(waves["time"], waves["ref"], VDD / 2)
    fb = measure.crossings(waves["time"], waves["fb"], VDD / 2)
    seconds, points = ngspice.cpu_seconds(log)

    found = {
        "lock_error_ps":       measure.lock_error_ps(ref, fb),
        "freq_error_ppm":      measure.freq_error_ppm(ref, fb),
        "final_gear":          int(gear_at(waves, ref[-1:] - 1e-9)[0]),
        "lowest_gear_last_64": int(gear_at(waves, ref[-64:] - 1e-9).min()),
        "cpu_seconds":         seconds,
        "time_points":         points,
    }

    # Cycles from the restart edge (the one that arm spans), -1 if not reached
    index = numpy.clip(numpy.searchsorted(waves["time"], ref), 0, len(waves["time"]) - 1)
    armed = numpy.nonzero(waves["arm"][index] > VDD / 2)[0]
    if len(armed) != 1:
        raise measure.MeasureError(f"arm spans {len(armed)} reference edges, not one")
    restart = armed[0]
    gears = gear_at(waves, ref + 2e-9)
    for gear in range(1, logic.TRACKING_GEAR + 1):
        reached = numpy.nonzero(gears >= gear)[0]
        found[f"cycles_to_gear{gear}"] = int(reached[0] - restart) if len(reached) else -1

    # Error at the first edge compared after the restart
    paired_ref, paired_fb = measure.pair_edges(ref, fb)
    first = numpy.searchsorted(paired_ref, ref[restart + 1] - 1e-9)
    found["first_edge_error_ps"] = float((paired_fb[first] - paired_ref[first]) * 1e12)
    return found


def locked(found):
    return (found["lock_error_ps"] <= LOCK_ERROR_LIMIT and found["freq_error_ppm"] <= FREQ_ERROR_LIMIT
            and found["lowest_gear_last_64"] == logic.TRACKING_GEAR)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", logic.ROOT / "build/logic/stand_in"))
    library = logic.build(folder)
    log, waves = run(deck(library=library), folder)
    found = figures(log, waves)
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    print(f"stand_in_locked = {int(locked(found))}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
