# ----------------------------------------------------------------------------------------------
# merge.py -- parallel MOS fingers of an extraction as one device
# ----------------------------------------------------------------------------------------------
"""Usage: python3 layout/merge.py EXTRACTED MERGED     (e.g. build/extracted/lna.spice)"""
from __future__ import annotations

import re
import sys
from pathlib import Path

MOS = re.compile(r"^sky130_fd_pr__\w*[np]fet_\w+$")     # the kit's MOS subcircuits
FINGER_KEYS = ("w", "l", "ad", "as", "pd", "ps")        # what Magic writes on each finger
DIGITS = 10                                             # significant digits of a sum


class MergeError(Exception):
    """The extracted netlist cannot be read, or merged as it stands."""


# ---- reading ----------------------------------------------------------------------------------
def logical_lines(text: str, where: str) -> list[str]:
    """The netlist's lines with '+' continuations joined."""
    lines: list[str] = []
    for raw in text.splitlines():
        if raw.startswith("+"):
            if not lines or lines[-1].startswith("*"):
                raise MergeError(f"{where}: a '+' line continues nothing")
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def parse_mos(line: str, where: str) -> dict | None:
    """A MOS finger as a dict (name, d, g, s, b, model and FINGER_KEYS), or None for any
    other element.  A MOS line must carry exactly FINGER_KEYS, each a number."""
    tokens = line.split()
    first_param = next((i for i, t in enumerate(tokens) if "=" in t), len(tokens))
    if first_param < 2 or not MOS.match(tokens[first_param - 1]):
        return None
    nodes = tokens[1:first_param - 1]
    if len(nodes) != 4:
        raise MergeError(f"{where}: {tokens[0]} has {len(nodes)} nodes, a MOS has 4")
    params: dict[str, float] = {}
    for t in tokens[first_param:]:
        key, sep, text = t.partition("=")
        key = key.lower()
        if not sep or not key or not text:
            raise MergeError(f"{where}: {tokens[0]}: unparsed parameter {t!r}")
        if key not in FINGER_KEYS:
            raise MergeError(f"{where}: {tokens[0]}: parameter {key} is not a finger's "
                             f"({', '.join(FINGER_KEYS)})")
        if key in params:
            raise MergeError(f"{where}: {tokens[0]}: {key} given twice")
        try:
            params[key] = float(text)
        except ValueError:
            raise MergeError(f"{where}: {tokens[0]}: {key} = {text} is not a number") from None
    missing = [k for k in FINGER_KEYS if k not in params]
    if missing:
        raise MergeError(f"{where}: {tokens[0]} has no {', '.join(missing)}")
    if params["w"] <= 0 or params["l"] <= 0:
        raise MergeError(f"{where}: {tokens[0]}: w and l must be positive")
    d, g, s, b = nodes
    return {"name": tokens[0], "d": d, "g": g, "s": s, "b": b,
            "model": tokens[first_param - 1], **params}


def read(path: Path) -> tuple[list[str], str]:
    """(logical lines, subcircuit name) of a flat extraction: comments, one .subckt, its
    elements, its .ends."""
    path = Path(path)
    if not path.is_file():
        raise MergeError(f"{path}: missing")
    try:
        text = path.read_text()
    except UnicodeDecodeError:
        raise MergeError(f"{path}: not a text netlist") from None
    lines = logical_lines(text, str(path))
    name = None
    ended = False
    for n, line in enumerate(lines, 1):
        where = f"{path}:{n}"
        word = line.split()[0].lower() if line.strip() else ""
        if not word or word.startswith("*"):
            continue
        if ended:
            raise MergeError(f"{where}: {line.split()[0]} after .ends")
        if word == ".subckt":
            if name is not None:
                raise MergeError(f"{where}: a second .subckt; the extraction must be flat")
            if len(line.split()) < 2:
                raise MergeError(f"{where}: .subckt without a name")
            name = line.split()[1]
        elif word == ".ends":
            if name is None:
                raise MergeError(f"{where}: .ends before .subckt")
            ended = True
        elif word.startswith("."):
            raise MergeError(f"{where}: unexpected card {line.split()[0]}")
        elif name is None:
            raise MergeError(f"{where}: {line.split()[0]} outside the subcircuit")
        elif not re.match(r"^[a-z]\S*$", word) or len(line.split()) < 3:
            raise MergeError(f"{where}: unparsed line {line!r}")
    if name is None:
        raise MergeError(f"{path}: no .subckt")
    if not ended:
        raise MergeError(f"{path}: no .ends (truncated?)")
    return lines, name


# ---- merging ----------------------------------------------------------------------------------
def key(f: dict) -> tuple:
    """Fingers in parallel: model, gate, bulk, the source/drain pair either way, L, width."""
    return (f["model"], f["g"], f["b"], tuple(sorted((f["d"], f["s"]))), f["l"], f["w"])


def merge(fingers: list[dict]) -> dict:
    """One device from parallel fingers, drain and source as the first finger has them: a
    finger's W and L, the junctions' mean a finger, and m = the count.  ngspice multiplies the
    whole instance by m, the kit's body network (five fixed 50 ohm resistors an instance) too,
    as the drawn fingers are in parallel; nf would keep one body network for all of them.  The
    kit scales mismatch by 1/sqrt(l*w*mult): one draw for the device, as for its schematic."""
    first = fingers[0]
    n = len(fingers)
    dev = {"name": first["name"], "d": first["d"], "g": first["g"], "s": first["s"],
           "b": first["b"], "model": first["model"], "l": first["l"], "w": first["w"],
           "m": n, "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0}
    for f in fingers:
        same = f["d"] == first["d"]
        dev["ad"] += (f["ad"] if same else f["as"]) / n
        dev["as"] += (f["as"] if same else f["ad"]) / n
        dev["pd"] += (f["pd"] if same else f["ps"]) / n
        dev["ps"] += (f["ps"] if same else f["pd"]) / n
    return dev


def num(v: float) -> str:
    return f"{v:.{DIGITS}g}"


def device_line(dev: dict) -> str:
    """A finger's L and W, its mean junctions, and the count as mult (the kit's mismatch) and
    m (ngspice's multiplier)."""
    return (f"{dev['name']} {dev['d']} {dev['g']} {dev['s']} {dev['b']} {dev['model']} "
            f"L={num(dev['l'])} W={num(dev['w'])} ad={num(dev['ad'])} as={num(dev['as'])} "
            f"pd={num(dev['pd'])} ps={num(dev['ps'])} mult={dev['m']} m={dev['m']}")


def merged_text(path: Path) -> tuple[str, dict]:
    """The merged netlist and its counts (elements and MOS, before and after)."""
    lines, name = read(path)
    groups: dict[tuple, list[dict]] = {}
    slots: list = []                        # a line, or the key of a group at its first finger
    for n, line in enumerate(lines, 1):
        f = parse_mos(line, f"{path}:{n}") if re.match(r"^[A-Za-z]", line) else None
        if f is None:
            slots.append(line)
            continue
        k = key(f)
        if k not in groups:
            groups[k] = []
            slots.append(k)
        groups[k].append(f)
    fingers = sum(len(g) for g in groups.values())
    if fingers == 0:
        raise MergeError(f"{path}: no MOS finger of the kit; nothing to merge")
    out = [device_line(merge(groups[s])) if isinstance(s, tuple) else s for s in slots]
    out.insert(1 if out[0].startswith("*") else 0,
               f"* parallel MOS fingers merged by layout/merge.py from {path}")
    others = [s for s in slots if not isinstance(s, tuple) and re.match(r"^[A-Za-z]", s)]
    wiring = sum(1 for s in others if s[0] in "Cc")
    counts = {"cell": name, "mos_before": fingers, "mos_after": len(groups),
              "other_devices": len(others) - wiring, "capacitors": wiring}
    return "\n".join(out) + "\n", counts


def main(argv: list[str]) -> int:
    if len(argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    src, dst = Path(argv[1]), Path(argv[2])
    dst.unlink(missing_ok=True)
    try:
        text, c = merged_text(src)
    except MergeError as err:
        print(f"merge.py: {err}", file=sys.stderr)
        return 1
    tmp = dst.with_name(dst.name + ".tmp")
    tmp.write_text(text)
    tmp.replace(dst)
    print(f"{dst}: {c['cell']}, MOS {c['mos_before']} fingers -> {c['mos_after']} devices, "
          f"devices {c['mos_before'] + c['other_devices']} -> "
          f"{c['mos_after'] + c['other_devices']}, {c['capacitors']} wiring capacitors")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
