# ----------------------------------------------------------------------------------------------
# test_power_deck.py -- the power record's receiver is hunrx_open
# ----------------------------------------------------------------------------------------------
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
METERED = {"vdd_fe": "vdd", "vdd_mix": "vdd", "vdd_tia": "vdd", "vdd_bias": "vdd"}


def body(text: str, name: str) -> list[str]:
    """The subcircuit's instance lines, continuations joined, comments dropped."""
    m = re.search(rf"^\.subckt {name}\b(.*?)^\.ends", text, re.M | re.S)
    assert m, f"no subcircuit {name}"
    lines = []
    for line in m.group(1).splitlines():
        if line.startswith("+"):
            lines[-1] += " " + line[1:].strip()
        elif line.strip() and not line.startswith("*"):
            lines.append(line.strip())
    return lines[1:]                         # the .subckt line's ports are not compared


def test_each_block_as_in_hunrx_open():
    ref = body((ROOT / "spice/hunrx.spice").read_text(), "hunrx_open")
    got = body((ROOT / "benches/power.sp").read_text(), "hunrx_meter")
    norm = [" ".join(METERED.get(w, w) for w in line.split()) for line in got]
    assert sorted(" ".join(r.split()) for r in ref) == sorted(norm)
    assert len(ref) >= 10


def test_a_changed_block_is_seen():
    text = (ROOT / "benches/power.sp").read_text().replace("vbn vbp vdd_tia", "vbp vbn vdd_tia", 1)
    got = body(text, "hunrx_meter")
    ref = body((ROOT / "spice/hunrx.spice").read_text(), "hunrx_open")
    norm = [" ".join(METERED.get(w, w) for w in line.split()) for line in got]
    assert sorted(" ".join(r.split()) for r in ref) != sorted(norm)
