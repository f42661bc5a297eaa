"""Loop bench band search"""

import os
import subprocess

HERE = os.path.dirname(os.path.abspath(__file__))


def test_find_band_matches_exhaustive_search():
    """The band an exhaustive search gives, in fewer runs than a binary search (7 for 32 bands)."""
    out = subprocess.run(["tclsh", os.path.join(HERE, "find_band_check.tcl")],
                         capture_output=True, text=True, check=True).stdout.split("\n")
    rows = [line.split() for line in out if line.strip()]
    assert len(rows) == 18
    for target, band, best, runs in rows:
        assert band == best, f"target {target}: band {band}, exhaustive {best}"
        assert int(runs) <= 4
