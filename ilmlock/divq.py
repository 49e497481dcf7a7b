# ==============================================================================
# divq.py: quadrature divider start-up and speed bench
# ==============================================================================

import os
import sys
from pathlib import Path

import numpy

from ilmlock import ngspice, quadrature

# ------------------------------------------------------------------------------
# Run settings
# ------------------------------------------------------------------------------
SC_HD = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

TANK_HZ      = 3.2e9
TANK_PEAK    = 0.6       # volts a side
TANK_CM      = 0.8
SOURCE_OHMS  = 100
PHASE_LOAD   = "150f"
START_STOP   = 10e-9     # start-up runs
SETTLE       = 5e-9      # edges before this are not measured

# Frequency grid of the speed search, up from the tank frequency
SWEEP_START  = 3.2e9
SWEEP_STEP   = 0.25e9
SWEEP_COUNT  = 36
SWEEP_CYCLES = 32        # input cycles a run; the second half is measured

# Initial levels of latch outputs ai, aib, bq, bqb. The first four are legal
# states of the loop, the last four put both rails at one level.
STARTS = [(0, 1, 0, 1), (1, 0, 1, 0), (1, 0, 0, 1), (0, 1, 1, 0),
          (0, 0, 0, 0), (1, 1, 1, 1), (1, 1, 0, 0), (0, 0, 1, 1)]


class BenchError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------
def copy_lines(tag, vdd, start=None):
    """ckbuf, divq, tap and four phbuf at trim 16, with their next-stage loads.

    inv_4 stands in for the div16 clock input and inv_1 for the logic inverters.
    """
    lines = [f"rsp{tag}  sp  inp{tag} {SOURCE_OHMS}",
             f"rsn{tag}  sn  inn{tag} {SOURCE_OHMS}",
             f"xck{tag}  vdd 0 inp{tag} inn{tag} ck{tag} ckb{tag} ckbuf",
             f"xdq{tag}  vdd 0 ck{tag} ckb{tag} i{tag} ib{tag} q{tag} qb{tag} divq",
             f"xtp{tag}  vdd 0 i{tag} q{tag} ib{tag} qb{tag} ti{tag} tq{tag} tap",
             f"xdiv{tag} ti{tag} 0 0 vdd vdd ndiv{tag} sky130_fd_sc_hd__inv_4",
             f"xlti{tag} ti{tag} 0 0 vdd vdd nlti{tag} sky130_fd_sc_hd__inv_1",
             f"xltq{tag} tq{tag} 0 0 vdd vdd nltq{tag} sky130_fd_sc_hd__inv_1"]
    for phase, source in (("0", "i"), ("90", "q"), ("180", "ib"), ("270", "qb")):
        lines.append(f"xp{phase}_{tag} vdd 0 {source}{tag} p{phase}_{tag} "
                     "tie_hi tie_lo tie_lo tie_lo tie_lo tie_hi tie_lo tie_lo tie_lo tie_lo phbuf")
        lines.append(f"cl{phase}_{tag} p{phase}_{tag} 0 {PHASE_LOAD}")

    if start is not None:
        ai, aib, bq, bqb = start
        levels = {"ai": ai, "aib": aib, "bq": bq, "bqb": bqb,
                  "xa": 1 - ai, "xc": 1 - aib, "xb": 1 - bq, "xd": 1 - bqb, "qbn": 1 - bq}
        lines.append(".ic " + " ".join(f"v(xdq{tag}.{node})={level * vdd:g}" for node, level in levels.items()))
    return lines


def deck(frequency, stop, starts, vdd):
    """A deck body driving one copy a start from the same tank sources."""
    lines = [f'.include "{SC_HD}"',
             ".options method=trap",
             f"vdd vdd 0 {vdd:g}",
             f"vsp sp 0 sin({TANK_CM} {TANK_PEAK} {frequency:.6g} 0 0 0)",
             f"vsn sn 0 sin({TANK_CM} {TANK_PEAK} {frequency:.6g} 0 0 180)",
             "xtie 0 0 vdd vdd tie_hi tie_lo sky130_fd_sc_hd__conb_1"]
    for index, start in enumerate(starts):
        lines += copy_lines(index, vdd, start)

    vectors = " ".join(f"v(i{index}) v(q{index})" for index in range(len(starts)))
    lines += [f".tran 1p {stop:.6g} 0 {ngspice.MAX_STEP:.6g}",
              ".control", "set num_threads=1", "run", "rusage all",
              f"wrdata phases.txt {vectors}", ".endc"]
    return "\n".join(lines)


def waves(folder, count):
    names = [f"{phase}{index}" for index in range(count) for phase in ("i", "q")]
    return ngspice.read_wrdata(Path(folder) / "phases.txt", names)


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
def start_up(folder, vdd):
    """Lag of q after i, and the division ratio, from every start."""
    text = ngspice.run("divq_starts", deck(TANK_HZ, START_STOP, STARTS, vdd), folder)
    data = waves(folder, len(STARTS))
    lags, ratios = [], []
    for index in range(len(STARTS)):
        lags.append(quadrature.quadrature_lags(data["time"], data[f"i{index}"], data[f"q{index}"], vdd / 2, SETTLE))
        ratios.append(quadrature.divide_ratio(data["time"], data[f"i{index}"], vdd / 2, SETTLE, 1 / TANK_HZ))
    lags = numpy.concatenate(lags)
    return {"quadrature_lag_min_ps": numpy.min(lags) * 1e12,
            "quadrature_lag_max_ps": numpy.max(lags) * 1e12,
            "divide_ratio_min": min(ratios),
            "divide_ratio_max": max(ratios),
            "starts_cpu_s": ngspice.cpu_seconds(text)[0]}


def speed(folder, vdd):
    """Highest grid frequency up to which every run divides in quadrature."""
    highest = None
    seconds = 0.0
    for step in range(SWEEP_COUNT):
        frequency = SWEEP_START + step * SWEEP_STEP
        stop = SWEEP_CYCLES / frequency + 3e-9
        text = ngspice.run("divq_speed", deck(frequency, stop, [None], vdd), folder)
        seconds += ngspice.cpu_seconds(text)[0]
        data = waves(folder, 1)
        if not quadrature.divides(data["time"], data["i0"], data["q0"], vdd / 2, stop / 2, 1 / frequency):
            break
        highest = frequency
    else:
        raise BenchError(f"the divider still divides at {highest / 1e9:.2f} GHz, the top of the grid")

    if highest is None:
        raise BenchError(f"the divider fails at {SWEEP_START / 1e9:.2f} GHz, the bottom of the grid")
    return {"fmax_ghz": highest / 1e9, "speed_cpu_s": seconds}


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    if "SIGNOFF_VDD" not in os.environ:
        raise BenchError("SIGNOFF_VDD is not set; run the bench through signoff")
    vdd = float(os.environ["SIGNOFF_VDD"])
    figures = start_up(folder, vdd)
    figures.update(speed(folder, vdd))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, quadrature.MeasureError, BenchError) as error:
        print(f"divq bench failed: {error}", file=sys.stderr)
        sys.exit(1)
