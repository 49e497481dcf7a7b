# ==============================================================================
# operating_point.py: raw file of a known operating point, run here
# ==============================================================================

import functools
import subprocess
import tempfile
from pathlib import Path

DECK = Path(__file__).resolve().parent / "cases" / "ngspice" / "point.sp"


@functools.lru_cache(maxsize=None)
def raw():
    """Text of the ASCII raw file that ngspice writes for DECK.

    The deck runs at each test session rather than being kept, so no
    simulator output is committed. A missing ngspice fails the tests."""
    with tempfile.TemporaryDirectory() as scratch:
        (Path(scratch) / DECK.name).write_text(DECK.read_text())
        subprocess.run(["ngspice", "-b", DECK.name], cwd=scratch, capture_output=True, timeout=60, check=True)
        return (Path(scratch) / "point.raw").read_text()
