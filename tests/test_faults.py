# ==============================================================================
# test_faults.py: planted detector faults apply to a copy
# ==============================================================================

import shutil
import subprocess

import pytest

from ilmlock import model

ROOT   = model.ROOT
FAULTS = ROOT / "tests/faults"


def planted(tmp_path, name):
    """A copy of the cells and the top netlist with the patch applied, and patch's own report."""
    for folder in ("cells", "top"):
        shutil.copytree(ROOT / folder, tmp_path / folder)
    done = subprocess.run(["patch", "-p1", "--no-backup-if-mismatch", "-i", str(FAULTS / name)],
                          cwd=tmp_path, capture_output=True, text=True)
    return done


def wiring(folder, scratch):
    netlist = scratch / "cells.spice"
    netlist.write_text("\n".join((folder / f"cells/{cell}.spice").read_text() for cell in ("div16", "bbpd")))
    return model.detector_wiring(netlist, folder / "top/ilmlock.spice")


@pytest.mark.parametrize("name", ["bbpd_swapped.patch", "top_swap.patch"])
def test_detector_fault_says_it_is_a_test_bug_and_applies_cleanly(tmp_path, name):
    assert (FAULTS / name).read_text().startswith("Deliberate test bug:")
    done = planted(tmp_path, name)
    assert done.returncode == 0, done.stdout + done.stderr
    assert "fuzz" not in done.stdout and "offset" not in done.stdout and not list(tmp_path.rglob("*.rej"))


def test_top_swap_reverses_the_wiring_that_the_fit_reads(tmp_path):
    assert wiring(ROOT, tmp_path) == ("fb", "fbb")
    assert planted(tmp_path, "top_swap.patch").returncode == 0
    assert wiring(tmp_path, tmp_path) == ("fbb", "fb")


def test_bbpd_swap_leaves_the_top_wiring_and_swaps_the_cells_buffers(tmp_path):
    assert planted(tmp_path, "bbpd_swapped.patch").returncode == 0
    assert wiring(tmp_path, tmp_path) == ("fb", "fbb")
    cell = model.subcircuits((tmp_path / "cells/bbpd.spice").read_text())["bbpd"]
    gates = {name: nodes[1] for name, nodes, _ in cell.instances if name in ("xian", "xicn")}
    assert gates == {"xian": "fbb", "xicn": "fb"}
