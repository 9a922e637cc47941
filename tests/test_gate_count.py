# ----------------------------------------------------------------------------------------------
# test_gate_count.py -- the RF devices' gate counts in layout/lna.tcl
# ----------------------------------------------------------------------------------------------
import re
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "layout" / "lna.tcl"
DEVICES = ("m1", "m2", "mp")
M1_MAX = 2.0          # ohm a side, typical sheet values
LINE = re.compile(r"^set\s+RGATE\((\w+)\)\s+(\S+)\s*;#", re.M)


def counts(text):
    """The gate counts of a layout script, ohm a side; each RF device must have a number."""
    found = {name: value for name, value in LINE.findall(text)}
    out = {}
    for name in DEVICES:
        if name not in found:
            raise ValueError(f"no set RGATE({name}) line")
        try:
            out[name] = float(found[name])
        except ValueError:
            raise ValueError(f"RGATE({name}) is not a number: {found[name]!r}") from None
    return out


def check(text):
    r = counts(text)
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
    r = check(SCRIPT.read_text())
    assert set(r) == set(DEVICES)
    assert all(v > 0 for v in r.values())


def test_good_case_passes():
    assert check(GOOD) == {"m1": 1.62, "m2": 4.1, "mp": 20.0}


def test_missing_line_fails():
    text = GOOD.replace("set RGATE(m2)", "# RGATE(m2)")
    with pytest.raises(ValueError, match=r"no set RGATE\(m2\)"):
        check(text)


def test_garbled_number_fails():
    text = GOOD.replace("1.62", "1.6.2")
    with pytest.raises(ValueError, match="not a number"):
        check(text)


def test_m1_over_bound_fails():
    text = GOOD.replace("1.62", "2.05")
    with pytest.raises(ValueError, match="over 2.0"):
        check(text)
