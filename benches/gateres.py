# ----------------------------------------------------------------------------------------------
# gateres.py -- lnanoise with the counted gate resistance in series
# ----------------------------------------------------------------------------------------------
# python3 benches/gateres.py OUTDIR RECORD.csv: the kit's MOS models have no gate resistance and
# the extraction is capacitance only, so the gate network of M1, M2 and MP counted by hand in
# layout/lna.tcl (RGATE typical, RGATE_HI with the high-resistance corner's sheet values) goes
# in series with each gate of a copy of the LNA's schematic netlist; lnanoise runs on the
# schematic and on the copy, the tank extracted as in signoff/hunrx.toml.
from __future__ import annotations

import csv
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TCL = ROOT / "layout/lna.tcl"
SCHEMATIC = ROOT / "build/xschem/lna.spice"
CONFIG = ROOT / "signoff/hunrx.toml"
CORNERS = {"ss_hot": "RGATE_HI", "ss_hot_low": "RGATE"}   # the poly corner's own count
# gate net of each counted device a side, and the devices it feeds
GATES = {"m1": (("gp", r"XM1P\d+"), ("gn", r"XM1N\d+")),
         "m2": (("vcas", r"XM2P\d+"), ("vcas", r"XM2N\d+")),
         "mp": (("mgp", r"XMPP"), ("mgn", r"XMPN"))}


class GateError(Exception):
    pass


# ---- the hand count ---------------------------------------------------------------------------
def counts(text: str, array: str) -> dict[str, float]:
    """`set ARRAY(dev) ohm` for m1, m2 and mp; each exactly once, a positive number."""
    out = {}
    for dev in GATES:
        found = re.findall(rf"^\s*set\s+{array}\({dev}\)\s+(\S+)", text, re.M)
        if len(found) != 1:
            raise GateError(f"{array}({dev}): {len(found)} lines in layout/lna.tcl, not one")
        try:
            out[dev] = float(found[0])
        except ValueError:
            raise GateError(f"{array}({dev}) = {found[0]} is not a number") from None
        if out[dev] <= 0:
            raise GateError(f"{array}({dev}) = {out[dev]} is not positive")
    return out


# ---- the netlist ------------------------------------------------------------------------------
def with_gate_r(netlist: str, r: dict[str, float]) -> str:
    """The LNA's netlist with a resistor of each count between a gate net and the gates of
    each side's devices (one resistor a side: its devices' fingers in parallel)."""
    lines = netlist.splitlines()
    added = []
    for dev, sides in GATES.items():
        for k, (net, pattern) in enumerate(sides):
            inner = f"{net}_rg{dev}{k}"
            hits = 0
            for i, line in enumerate(lines):
                t = line.split()
                if t and re.fullmatch(pattern, t[0], re.I):
                    if len(t) < 3 or t[2] != net:
                        raise GateError(f"{t[0]}: gate is {t[2] if len(t) > 2 else '?'}, "
                                        f"not {net}")
                    t[2] = inner
                    lines[i] = " ".join(t)
                    hits += 1
            if not hits:
                raise GateError(f"no device {pattern} on {net}")
            added.append(f"Rg{dev}{k} {net} {inner} {r[dev]}")
    ends = [i for i, l in enumerate(lines) if l.strip().lower().startswith(".ends")]
    if len(ends) != 1:
        raise GateError("the netlist must hold one subcircuit")
    return "\n".join(lines[:ends[0]] + ["* gate networks counted in layout/lna.tcl", *added]
                     + lines[ends[0]:]) + "\n"


def config(lna: Path | None) -> str:
    """signoff/hunrx.toml with the LNA from its schematic (or LNA) and the tank extracted."""
    text = CONFIG.read_text()
    block = re.search(r'\[\[cell\]\]\nname = "lna"\n(?:[a-z]+ = .*\n)+', text)
    if not block:
        raise GateError("signoff/hunrx.toml: no [[cell]] for lna")
    repl = "" if lna is None else f'[[cell]]\nname = "lna"\nschematic = "{lna}"\n'
    text = text[:block.start()] + repl + text[block.end():]
    return text.split("# ---- planted faults")[0]


def nf(run: Path, corner: str) -> float:
    """lna_nf's figure at the corner from a run's spec/values.csv."""
    try:
        with open(run / "spec/values.csv") as f:
            for row in csv.DictReader(f):
                if row.get("row") == "lna_nf" and row.get("where") == corner:
                    return float(row["value"])
    except (OSError, ValueError) as err:
        raise GateError(f"{run}: {err}") from None
    raise GateError(f"{run}: no lna_nf at {corner}")


def sim(cfg: Path, corners: str, folder: Path) -> None:
    """lnanoise by `signoff sim`: exit 1 is a row missed, which is a figure; nf() then reads it
    (a run with no figure fails there); any other exit fails here."""
    rc = subprocess.run(["signoff", "sim", str(cfg), "lnanoise", "--corner", corners, "-j", "2",
                         "--out", str(folder)], cwd=ROOT).returncode
    if rc not in (0, 1):
        raise GateError(f"signoff sim {cfg.name}: exit {rc}")


def main(argv: list[str]) -> int:
    if len(argv) != 3:
        print("usage: gateres.py OUTDIR RECORD.csv", file=sys.stderr)
        return 2
    out, record = Path(argv[1]).resolve(), Path(argv[2])
    try:
        tcl = TCL.read_text()
        netlist = SCHEMATIC.read_text()
        rows = []
        out.mkdir(parents=True, exist_ok=True)
        (out / "plain.toml").write_text(config(None))
        sim(out / "plain.toml", ",".join(CORNERS), out / "plain")
        for corner, array in CORNERS.items():
            r = counts(tcl, array)
            lna = out / f"lna_{corner}.spice"
            lna.write_text(with_gate_r(netlist, r))
            cfg = out / f"gate_{corner}.toml"
            cfg.write_text(config(lna))
            sim(cfg, corner, out / f"gate_{corner}")
            a, b = nf(out / "plain", corner), nf(out / f"gate_{corner}", corner)
            rows.append([corner, array, r["m1"], r["m2"], r["mp"], f"{a:.4f}", f"{b:.4f}",
                         f"{b - a:.4f}"])
    except (OSError, GateError) as err:
        print(f"gateres: {err}", file=sys.stderr)
        return 1
    with open(record, "w", newline="") as f:
        f.write(f"# made by benches/gateres.py from layout/lna.tcl's counts; LNA schematic, "
                f"tank extracted\n")
        w = csv.writer(f)
        w.writerow(["corner", "count", "m1_ohm", "m2_ohm", "mp_ohm", "nf_db", "nf_gate_r_db",
                    "delta_db"])
        w.writerows(rows)
    print(record.read_text(), end="")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
