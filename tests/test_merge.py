# ----------------------------------------------------------------------------------------------
# test_merge.py -- known answers of the finger merge (layout/merge.py)
# ----------------------------------------------------------------------------------------------
import importlib.util
import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "merge"
SCRIPT = ROOT / "layout" / "merge.py"
_spec = importlib.util.spec_from_file_location("merge", SCRIPT)
merge = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(merge)


def cli(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)], cwd=ROOT,
                          capture_output=True, text=True)


def devices(text):
    """The MOS lines of a merged netlist: name -> dict of nodes, model and parameters."""
    found = {}
    for line in text.splitlines():
        t = line.split()
        if len(t) > 6 and "fet" in t[5]:
            params = {k.lower(): float(v) for k, v in (p.split("=") for p in t[6:])}
            found[t[0]] = {"d": t[1], "g": t[2], "s": t[3], "b": t[4], "model": t[5], **params}
    return found


def junctions(dev):
    """Area and perimeter on each net over the device's m copies, whichever way drain and
    source are written."""
    nets = {}
    for node, a, p in ((dev["d"], "ad", "pd"), (dev["s"], "as", "ps")):
        area, perim = nets.get(node, (0.0, 0.0))
        nets[node] = (area + dev["m"] * dev[a], perim + dev["m"] * dev[p])
    return nets


def run(case, tmp_path):
    out = tmp_path / "out.spice"
    r = cli(CASES / case, out)
    assert r.returncode == 0, r.stderr
    return out.read_text(), r.stdout


# ---- known answers ----------------------------------------------------------------------------
def test_pair():
    # two fingers of W 10: one device of W 10 and m 2, the junctions' mean a finger (their sums
    # over m: a factor of 2 shows)
    text, _ = merge.merged_text(CASES / "pair.spice")
    devs = devices(text)
    assert list(devs) == ["X0"]
    x = devs["X0"]
    assert (x["d"], x["g"], x["s"], x["b"]) == ("d", "g", "s", "vss")
    assert x["model"] == "sky130_fd_pr__nfet_01v8"
    assert x["w"] == 10 and x["m"] == 2 and x["mult"] == 2 and x["l"] == 0.15
    assert math.isclose(2 * x["ad"], 3.3) and math.isclose(2 * x["as"], 4.75)
    assert math.isclose(2 * x["pd"], 20.66) and math.isclose(2 * x["ps"], 30.95)


def test_pair_written_as_schematic(tmp_path):
    text, out = run("pair.spice", tmp_path)
    assert ("X0 d g s vss sky130_fd_pr__nfet_01v8 L=0.15 W=10 ad=1.65 as=2.375 pd=10.33 "
            "ps=15.475 mult=2 m=2") in text.splitlines()
    assert "MOS 2 fingers -> 1 devices" in out


def test_swapped():
    # the second finger written source first: still one device, its areas on the right nets
    x = devices(merge.merged_text(CASES / "swapped.spice")[0])
    assert len(x) == 1
    dev = next(iter(x.values()))
    assert dev["w"] == 10 and dev["m"] == 2
    nets = junctions(dev)
    assert math.isclose(nets["d"][0], 1.65 + 2.2) and math.isclose(nets["d"][1], 10.33 + 14.4)
    assert math.isclose(nets["s"][0], 3.1 + 1.65) and math.isclose(nets["s"][1], 20.62 + 10.33)


def test_apart():
    # other L, gate, bulk, model, width or source net: seven fingers, seven devices
    devs = devices(merge.merged_text(CASES / "apart.spice")[0])
    assert len(devs) == 7
    assert all(d["m"] == 1 for d in devs.values())
    assert sorted(d["l"] for d in devs.values()) == [0.15] * 6 + [0.18]
    assert {d["g"] for d in devs.values()} == {"g", "g2"}


@pytest.mark.parametrize("order", ["as written", "reversed"])
def test_unequal_either_order(order, tmp_path):
    # unequal junctions on fingers written both ways: whichever finger comes first, each
    # net gets the same sums
    lines = (CASES / "unequal.spice").read_text().splitlines()
    body = [l for l in lines if l.startswith("X")]
    if order == "reversed":
        lines = [l for l in lines if not l.startswith("X")]
        lines[2:2] = body[::-1]
    case = tmp_path / "unequal.spice"
    case.write_text("\n".join(lines) + "\n")
    devs = devices(merge.merged_text(case)[0])
    assert len(devs) == 1
    dev = next(iter(devs.values()))
    assert math.isclose(dev["w"], 8.25) and dev["m"] == 4
    nets = junctions(dev)
    assert math.isclose(nets["a"][0], 1.36125 + 1.36125 + 0.7 + 0.3)
    assert math.isclose(nets["a"][1], 8.58 + 8.58 + 4.1 + 1.9)
    assert math.isclose(nets["b"][0], 2.5575 + 1.36125 + 1.36125 + 2.5575)
    assert math.isclose(nets["b"][1], 17.12 + 8.58 + 8.58 + 17.12)


def test_mixed(tmp_path):
    # resistors, MIMs and wiring capacitors as Magic wrote them, in place; MOS merged,
    # continuation lines read, dummies merged with their like
    text, out = run("mixed.spice", tmp_path)
    lines = text.splitlines()
    assert lines[0] == "* mixed, extracted by Magic"
    assert lines[2] == ".subckt mixed rfp out vb vdd vss"
    assert lines[-1] == ".ends mixed"
    src = (CASES / "mixed.spice").read_text().splitlines()
    kept = [l for l in src if l.startswith(("X0 ", "X2 ", "X5 ", "X7 ", "X8 ", "Cw"))]
    assert [l for l in lines if l in kept] == kept
    devs = devices(text)
    assert sorted(devs) == ["X1", "X4"]
    assert devs["X1"]["m"] == 3 and devs["X1"]["w"] == 10
    assert devs["X4"]["m"] == 2 and devs["X4"]["w"] == 2.5
    assert math.isclose(sum(a for a, _ in junctions(devs["X1"]).values()),
                        1.65 + 1.65 + 3.1 + 1.65 + 1.65 + 3.1)
    assert "MOS 5 fingers -> 2 devices, devices 10 -> 7, 2 wiring capacitors" in out


# ---- inputs refused: an error and no output -------------------------------------------------
@pytest.mark.parametrize("case, message", [
    ("none.spice", "missing"),
    ("truncated.spice", "no .ends"),
    ("garbled.spice", "w = 1O is not a number"),
    ("nojunction.spice", "X0 has no as, ps"),
    ("merged.spice", "parameter mult is not a finger's"),
])
def test_refused(case, message, tmp_path):
    out = tmp_path / "out.spice"
    out.write_text("* an older output\n")
    r = cli(CASES / case, out)
    assert r.returncode == 1
    assert message in r.stderr
    assert not out.exists()


def test_empty(tmp_path):
    case = tmp_path / "empty.spice"
    case.write_text("")
    r = cli(case, tmp_path / "out.spice")
    assert r.returncode == 1 and "no .subckt" in r.stderr
    assert not (tmp_path / "out.spice").exists()


def test_no_mos(tmp_path):
    case = tmp_path / "caps.spice"
    case.write_text(".subckt caps a b\nX0 a b sky130_fd_pr__cap_mim_m3_1 l=25 w=25\n.ends caps\n")
    r = cli(case, tmp_path / "out.spice")
    assert r.returncode == 1 and "no MOS finger" in r.stderr


def test_two_subckts(tmp_path):
    text = (CASES / "pair.spice").read_text()
    case = tmp_path / "two.spice"
    case.write_text(text + text.replace("pair", "other"))
    with pytest.raises(merge.MergeError, match=".subckt after .ends"):
        merge.merged_text(case)
    case.write_text(text.replace(".ends pair", text))
    with pytest.raises(merge.MergeError, match="a second .subckt"):
        merge.merged_text(case)


def test_three_nodes(tmp_path):
    case = tmp_path / "short.spice"
    case.write_text(".subckt short d g s\nX0 d g s sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 "
                    "w=1 l=0.15\n.ends short\n")
    with pytest.raises(merge.MergeError, match="has 3 nodes, a MOS has 4"):
        merge.merged_text(case)


def test_usage():
    r = cli(CASES / "pair.spice")
    assert r.returncode == 2 and "Usage" in r.stderr
