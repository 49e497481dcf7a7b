# ==============================================================================
# runtimes.py: run times of the ngspice logs in a signoff folder
# ==============================================================================
"""Usage: python3 -m ilmlock.runtimes build/signoff

Lists each ngspice log under the folder with its seconds and accepted time
points, then the totals. The logs are signoff's run.log beside a run.sp, and
every other *.log that ngspice wrote, such as those of ngspice.run. Signoff's
command.log holds a script's output and is left out.

cpu_s is the runner's CPU time (or ngspice's "Total CPU time" where a build
prints it). analysis_s and elapsed_s are ngspice's, and ngspice 45 as
installed clocks both by the wall, so they exceed the CPU time on a shared
core. A figure printed before the last analysis of its log is not taken.
"""

import re
import sys
from pathlib import Path

from ilmlock.ngspice import CIRCUIT_FIGURES, CPU_LINE, PROCESS_FIGURES, SimulationError, timing

MARK    = re.compile(r"(?m)^(?:Circuit: |Note: (?:No compatibility mode|Compatibility modes) selected|"
                     + re.escape(CPU_LINE) + ")")
LABELS  = [label for label, _ in (*CIRCUIT_FIGURES.values(), *PROCESS_FIGURES.values())]
COLUMNS = [("cpu_s", "{:.3f}"), ("analysis_s", "{:.3f}"), ("elapsed_s", "{:.3f}"), ("points", "{:d}")]


class RuntimeReportError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Logs
# ------------------------------------------------------------------------------
def is_ngspice_log(path, text):
    if path.name == "command.log":
        return False
    return (path.name == "run.log" and path.with_name("run.sp").exists()) or bool(MARK.search(text))


def collect(root):
    """Relative path, figures by column (None where absent) and a note, for each log."""
    root = Path(root)
    if not root.is_dir():
        raise RuntimeReportError(f"{root} is not a folder")

    rows = []
    for path in sorted(root.rglob("*.log")):
        if not path.is_file():
            continue
        text = path.read_text(errors="replace")
        if not is_ngspice_log(path, text):
            continue
        try:
            figures = timing(text)
        except SimulationError as error:
            raise RuntimeReportError(f"{path}: {error}") from error

        cpu = figures["cpu"] if figures["cpu"] is not None else figures["total_cpu"]
        values = {"cpu_s": cpu, "analysis_s": figures["analysis"],
                  "elapsed_s": figures["elapsed"], "points": figures["points"]}
        note = ""
        if all(value is None for value in values.values()):
            printed = any(label in text for label in LABELS)
            note = "no timing lines after the last analysis" if printed else "no timing lines"
        rows.append((path.relative_to(root).as_posix(), values, note))

    if not rows:
        raise RuntimeReportError(f"{root} holds no ngspice log")
    return rows


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------
def report(rows):
    """Table lines: one a log, the totals and the count of logs in each."""
    width = max(len("total"), max(len(path) for path, _, _ in rows))
    cell = "{:>12}"
    lines = [f"{'log':<{width}}" + "".join(cell.format(name) for name, _ in COLUMNS)]

    for path, values, note in rows:
        if note:
            lines.append(f"{path:<{width}}  {note}")
            continue
        cells = [cell.format("-" if values[name] is None else form.format(values[name])) for name, form in COLUMNS]
        lines.append(f"{path:<{width}}" + "".join(cells))

    totals, counts = [], []
    for name, form in COLUMNS:
        found = [values[name] for _, values, _ in rows if values[name] is not None]
        totals.append(cell.format(form.format(sum(found)) if found else "-"))
        counts.append(cell.format(len(found)))
    lines.append(f"{'total':<{width}}" + "".join(totals))
    lines.append(f"{'logs counted':<{width}}" + "".join(counts))

    silent = sum(1 for _, _, note in rows if note)
    lines.append(f"{len(rows)} ngspice logs, {silent} without timing lines")
    return lines


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m ilmlock.runtimes FOLDER", file=sys.stderr)
        return 2
    try:
        rows = collect(argv[0])
    except (RuntimeReportError, OSError) as error:
        print(f"runtimes: {error}", file=sys.stderr)
        return 1
    print("\n".join(report(rows)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
