# ==============================================================================
# test_mutants.py: planted bugs of the measurement code against their tests
# ==============================================================================

import os
import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import pytest

ROOT    = Path(__file__).resolve().parent.parent
MUTANTS = Path(__file__).resolve().parent / "mutants"
COPIED  = ("ilmlock", "tests", "pytest.ini")
MINUTES = 2

# the noise budget's planted bugs, which must stay in the folder
NOISE_MUTANTS = ("rms_jitter_sqrt2", "period_jitter_doubled", "variance_mean_square", "kick_source_reversed",
                 "step_source_reversed", "sense_half_dropped")


class MutantError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Harness
# ------------------------------------------------------------------------------
def header(text):
    """Node ids that must fail, and the expectation (None for caught, the reason for a miss)."""
    lines = []
    for line in text.splitlines():
        if line.startswith(("diff --git", "--- ")):
            break
        lines.append(line)
    else:
        raise MutantError("the patch holds no diff")
    if not re.search(r"(?i)deliberate test bug", " ".join(lines[:2])):
        raise MutantError("the patch's first lines do not say that it is a deliberate test bug")
    caught = [line for line in lines if line.startswith("Caught by:")]
    expected = [line for line in lines if line.startswith("Expected:")]
    if len(caught) != 1 or len(expected) != 1:
        raise MutantError("the header needs one Caught by line and one Expected line")
    nodes = caught[0].split(":", 1)[1].split()
    if not nodes or not all("::" in node for node in nodes):
        raise MutantError(f"the Caught by line names no pytest node ids: {caught[0]}")
    outcome = expected[0].split(":", 1)[1].strip()
    if outcome == "caught":
        return nodes, None
    match = re.fullmatch(r"miss,\s*(\S.*)", outcome)
    if not match:
        raise MutantError(f"Expected is 'caught' or 'miss, REASON', not {outcome!r}")
    return nodes, match[1]


def copy_tree(folder):
    """The package and its tests without caches, in folder."""
    for name in COPIED:
        source = ROOT / name
        if source.is_dir():
            shutil.copytree(source, folder / name, ignore=shutil.ignore_patterns("__pycache__", "*.pyc"))
        else:
            shutil.copy2(source, folder / name)
    return folder


def apply(patch, folder):
    done = subprocess.run(["git", "apply", str(patch)], cwd=folder, capture_output=True, text=True, timeout=60)
    if done.returncode != 0:
        raise MutantError(f"{patch.name} does not apply: {done.stderr.strip()}")


def environment():
    settings = {key: value for key, value in os.environ.items() if key != "PYTHONPATH"}
    settings["PYTHONDONTWRITEBYTECODE"] = "1"
    return settings


def case_node(folder, module, name):
    """Node id of a junit test case from its dotted class name."""
    parts = module.split(".")
    for cut in range(len(parts), 0, -1):
        path = Path(*parts[:cut]).with_suffix(".py")
        if (folder / path).is_file():
            return "::".join([path.as_posix(), *parts[cut:], name])
    raise MutantError(f"no test file for {module}")


def outcomes(folder, nodes):
    """Failed (True) or passed (False) for every case that the node ids select, run in folder."""
    report = folder / "report.xml"
    command = [sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", "-o", "addopts=",
               f"--junitxml={report}", *nodes]
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=MINUTES * 60,
                              env=environment())
    except subprocess.TimeoutExpired as error:
        raise MutantError(f"the tests ran past {MINUTES} minutes") from error
    if done.returncode not in (0, 1) or not report.is_file():
        raise MutantError(f"pytest exited {done.returncode}:\n{done.stdout[-3000:]}{done.stderr[-2000:]}")

    cases = {}
    for case in ElementTree.parse(report).iter("testcase"):
        failed = any(child.tag in ("failure", "error") for child in case)
        if any(child.tag == "skipped" for child in case):
            raise MutantError(f"{case.get('name')} was skipped")
        cases[case_node(folder, case.get("classname"), case.get("name"))] = failed
    selected = {}
    for node in nodes:
        mine = {case: failed for case, failed in cases.items() if case == node or case.startswith(node + "[")}
        if not mine:
            raise MutantError(f"no test {node}")
        selected[node] = mine
    return selected


def patches():
    return sorted(MUTANTS.glob("*.patch"))


# ------------------------------------------------------------------------------
# Mutants
# ------------------------------------------------------------------------------
@pytest.fixture(scope="module")
def clean(tmp_path_factory):
    """Every named test passes on an unpatched copy, and the copy imports its own package."""
    folder = copy_tree(tmp_path_factory.mktemp("clean"))
    found = subprocess.run([sys.executable, "-c", "import ilmlock; print(ilmlock.__file__)"], cwd=folder,
                           capture_output=True, text=True, env=environment(), timeout=60)
    assert Path(found.stdout.strip()).resolve().is_relative_to(folder.resolve()), found.stdout + found.stderr
    nodes = sorted({node for patch in patches() for node in header(patch.read_text())[0]})
    failing = [case for cases in outcomes(folder, nodes).values() for case, failed in cases.items() if failed]
    assert not failing, f"named tests fail without a patch: {failing}"
    return folder


def test_noise_mutants_are_present():
    assert {patch.stem for patch in patches()} >= set(NOISE_MUTANTS)


@pytest.mark.parametrize("patch", patches(), ids=lambda patch: patch.stem)
def test_mutant(patch, clean, tmp_path):
    nodes, miss = header(patch.read_text())
    folder = copy_tree(tmp_path)
    apply(patch, folder)
    selected = outcomes(folder, nodes)
    passing = sorted(case for cases in selected.values() for case, failed in cases.items() if not failed)
    if miss is None:
        assert not passing, f"{patch.name} is not caught by {passing}"
        return
    assert len(passing) == sum(len(cases) for cases in selected.values()), \
        f"{patch.name} is listed as a miss but is caught now; mark it caught"
    pytest.xfail(f"listed miss: {miss}")


# ------------------------------------------------------------------------------
# Harness failures
# ------------------------------------------------------------------------------
DIFF = """--- a/ilmlock/noise.py
+++ b/ilmlock/noise.py
@@ -1,3 +1,3 @@
 # ==============================================================================
-# noise.py: DCO phase-noise and random-jitter budget (estimate)
+# noise.py: DCO phase-noise and random-jitter budget
 # ==============================================================================
"""


def test_header_without_its_lines_fails():
    with pytest.raises(MutantError):
        header("Deliberate test bug: a banner change.\nExpected: caught\n\n" + DIFF)
    with pytest.raises(MutantError):
        header("Deliberate test bug: a banner change.\nCaught by: tests/test_noise.py::test_x\n\n" + DIFF)
    with pytest.raises(MutantError):
        header("A banner change.\nCaught by: tests/test_noise.py::test_x\nExpected: caught\n\n" + DIFF)
    with pytest.raises(MutantError):
        header("Deliberate test bug: a banner change.\nCaught by: tests/test_noise.py::test_x\nExpected: miss\n\n"
               + DIFF)
    assert header("Deliberate test bug: a banner change.\nCaught by: tests/test_noise.py::test_x\n"
                  "Expected: miss, the banner is not tested\n\n" + DIFF) == (["tests/test_noise.py::test_x"],
                                                                            "the banner is not tested")


def test_patch_that_does_not_apply_fails(tmp_path):
    folder = copy_tree(tmp_path / "copy")
    patch = tmp_path / "stale.patch"
    patch.write_text("Deliberate test bug: a stale banner change.\n\n" + DIFF.replace("DCO phase-noise", "DCO noise"))
    with pytest.raises(MutantError, match="does not apply"):
        apply(patch, folder)


def test_missing_test_fails(tmp_path):
    folder = copy_tree(tmp_path)
    with pytest.raises(MutantError, match="no test|exited 4"):
        outcomes(folder, ["tests/test_noise.py::test_fhi_group_known_answer", "tests/test_noise.py::test_none"])
