# ----------------------------------------------------------------------------------------------
# test_gate_count.py -- the RF devices' gate counts in layout/lna.tcl
# ----------------------------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import gateres  # noqa: E402  (the counts' reader, benches/gateres.py)

SCRIPT = Path(__file__).resolve().parents[1] / "layout" / "lna.tcl"
M1_MAX = 2.0          # ohm a side, typical sheet values


def check(text):
    """The typical counts, M1's at most M1_MAX; each device's line once, a positive number."""
    r = gateres.counts(text, "RGATE")
    if r["m1"] > M1_MAX:
        raise ValueError(f"RGATE(m1) {r['m1']} ohm a side, over {M1_MAX}")
    return r


# ---- cases -----------------------------------------------------------------------------------
GOOD = """
set RGATE(m1)   1.62   ;# ohm a side, typical sheet values
set RGATE(m2)   4.1    ;# ohm a side, typical sheet values
set RGATE(mp)   20     ;# ohm a side, typical sheet values
"""


def test_script_passes():
    text = SCRIPT.read_text()
    r = check(text)
    assert set(r) == set(gateres.GATES)
    # the high-resistance corner's counts are there too, and not below the typical ones
    hi = gateres.counts(text, "RGATE_HI")
    assert all(hi[d] >= r[d] for d in r)


def test_good_case_passes():
    assert check(GOOD) == {"m1": 1.62, "m2": 4.1, "mp": 20.0}


def test_missing_line_fails():
    text = GOOD.replace("set RGATE(m2)", "# RGATE(m2)")
    with pytest.raises(gateres.GateError, match=r"RGATE\(m2\): 0 lines"):
        check(text)


def test_garbled_number_fails():
    text = GOOD.replace("1.62", "1.6.2")
    with pytest.raises(gateres.GateError, match="not a number"):
        check(text)


def test_m1_over_bound_fails():
    text = GOOD.replace("1.62", "2.05")
    with pytest.raises(ValueError, match="over 2.0"):
        check(text)
