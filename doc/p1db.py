# ----------------------------------------------------------------------------------------------
# p1db.py -- input 1 dB compression from a conv power sweep
# ----------------------------------------------------------------------------------------------
"""Usage: python3 doc/p1db.py RUN_FOLDER [CSV]     (CSV: default doc/records/p1db.csv)"""
from __future__ import annotations

import math
import re
import sys
from pathlib import Path

CONFIG = "signoff/hunrx.toml"
CORNER = "tt"
R_SOURCE = 100.0                # differential source resistance, ohm
LEVEL_TOL = 5e-3                # levels line against gain_db and va, relative
EXTRACTED = {"lna", "tank"}     # the leaves simulated from their layouts
LEAVES = {"lna", "tank", "mixer", "tia", "bias"}
COLUMNS = "pin_dbm,gain_db,level_v,level_change_pct"
SETTLED_PCT = 0.5               # a level that still moves more than this is marked unsettled


class P1dbError(Exception):
    pass


# ---- conversions ------------------------------------------------------------------------------
def pin_dbm(va: float) -> float:
    """Available power of the conv source, EMF +-va each side: va^2 / (2 x 100 ohm)."""
    return 10 * math.log10(va * va / (2 * R_SOURCE) / 1e-3)


def p1db(pins: list[float], gains: list[float]) -> tuple[float, float]:
    """(gain at the lowest power, power where the gain first falls 1 dB below it), any order.

    Linear between the two points either side: the sweep's lowest power must be small-signal."""
    if len(pins) != len(gains) or len(pins) < 2:
        raise P1dbError(f"{len(pins)} powers and {len(gains)} gains: need two or more of each")
    pts = sorted(zip(pins, gains))
    if any(not (math.isfinite(p) and math.isfinite(g)) for p, g in pts):
        raise P1dbError("a power or gain is not a finite number")
    if any(a[0] == b[0] for a, b in zip(pts, pts[1:])):
        raise P1dbError("two points at the same input power")
    g0 = pts[0][1]
    target = g0 - 1
    for (p1, g1), (p2, g2) in zip(pts, pts[1:]):
        if g2 <= target:
            return g0, p1 + (p2 - p1) * (g1 - target) / (g1 - g2)
    raise P1dbError(f"the gain never falls to {target:.3f} dB (small-signal {g0:.3f} dB) "
                    f"up to {pts[-1][0]:.2f} dBm")


# ---- one conv run ------------------------------------------------------------------------------
def number(text: str, name: str, where: Path) -> float:
    m = re.search(rf"^{name} = (\S+)\s*$", text, re.M)
    if not m:
        raise P1dbError(f"{where}: no '{name} = ...' line")
    try:
        v = float(m.group(1))
    except ValueError:
        raise P1dbError(f"{where}: {name} = {m.group(1)} is not a number") from None
    if not math.isfinite(v):
        raise P1dbError(f"{where}: {name} is not finite")
    return v


def read_text(path: Path) -> str:
    if not path.is_file():
        raise P1dbError(f"{path}: missing")
    return path.read_text()


def netlist_kind(cells: Path) -> str:
    """'extracted core' when the cells file holds lna and tank extracted, the rest schematics."""
    text = read_text(cells)
    found = dict(re.findall(r"^\* (\w+)(, extracted by Magic)?\s*$", text, re.M))
    if set(found) != LEAVES:
        raise P1dbError(f"{cells}: leaves {sorted(found)}, expected {sorted(LEAVES)}")
    extracted = {c for c, how in found.items() if how}
    if extracted == EXTRACTED:
        return "extracted core"
    if not extracted:
        return "schematic"
    return "extracted " + ", ".join(sorted(extracted))


def read_run(folder: Path) -> dict[str, float | str]:
    params = read_text(folder / "conv_params.txt")
    post = read_text(folder / "post.log")
    va = number(params, "va", folder / "conv_params.txt")
    m = re.search(r"^levels: I (\S+) -> (\S+) V, Q (\S+) -> (\S+) V\s*$", post, re.M)
    if not m:
        raise P1dbError(f"{folder / 'post.log'}: no 'levels: ...' line")
    try:
        i1, i2, q1, q2 = (float(x) for x in m.groups())
    except ValueError:
        raise P1dbError(f"{folder / 'post.log'}: garbled levels line") from None
    run = {"va": va, "pin_dbm": pin_dbm(va), "gain_db": number(post, "gain_db", folder),
           "level_v": math.hypot(i1 - i2, q1 - q2) / 2,
           "level_change_pct": number(post, "level_change_pct", folder),
           "netlist": netlist_kind(folder / "cells.spice")}
    expect = va * 10 ** (run["gain_db"] / 20)
    if abs(run["level_v"] / expect - 1) > LEVEL_TOL:
        raise P1dbError(f"{folder}: level {run['level_v']:.5f} V disagrees with gain_db and va "
                        f"({expect:.5f} V)")
    return run


# ---- the sweep ---------------------------------------------------------------------------------
def swept_va(name: str) -> float | None:
    """va of a run folder named CORNER_band_0.0_edge_0.0_va_V (signoff's name for the point)."""
    number = r"\d+(?:\.\d*)?(?:[eE][+-]?\d+)?"
    m = re.fullmatch(rf"{CORNER}_band_0(?:\.0)?_edge_0(?:\.0)?_va_({number})", name)
    return float(m.group(1)) if m else None


def read_sweep(run_folder: Path) -> list[dict[str, float | str]]:
    """Every run of spec/conv by rising power; each must have run at the va that it names."""
    conv = run_folder / "spec" / "conv"
    if not conv.is_dir():
        raise P1dbError(f"{conv}: missing")
    runs = []
    for folder in sorted(conv.iterdir()):
        va = swept_va(folder.name)
        if va is None:
            raise P1dbError(f"{folder}: not a {CORNER} run at band 0, edge 0 and a swept va")
        run = read_run(folder)
        if not math.isclose(run["va"], va, rel_tol=1e-6):
            raise P1dbError(f"{folder}: the deck ran at va = {run['va']}, not at {va}")
        runs.append(run)
    if len(runs) < 3:
        raise P1dbError(f"{conv}: {len(runs)} runs, need three or more")
    kinds = {r["netlist"] for r in runs}
    if len(kinds) != 1:
        raise P1dbError(f"{conv}: runs on different netlists {sorted(kinds)}")
    return sorted(runs, key=lambda r: r["pin_dbm"])


def command(run_folder: Path, runs: list[dict]) -> str:
    vas = ",".join(f"{r['va']:.4g}" for r in runs)
    return (f"signoff sim {CONFIG} conv --corner {CORNER} --samples 0 --at band=0 --at edge=0 "
            f"--at va={vas} --out {run_folder}")


def write_csv(path: Path, run_folder: Path, runs: list[dict]) -> None:
    lines = [f"# generated by doc/p1db.py from {run_folder} ({command(run_folder, runs)}); "
             f"{runs[0]['netlist']}, {CORNER}, band 0 (2.30 GHz)",
             COLUMNS]
    lines += [f"{r['pin_dbm']:.2f},{r['gain_db']:.4f},{r['level_v']:.5f},"
              f"{r['level_change_pct']:.4f}" for r in runs]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


def read_csv(path: Path) -> tuple[str, list[tuple[float, ...]]]:
    """(first line, rows of COLUMNS) of a record that write_csv wrote."""
    lines = read_text(path).splitlines()
    if len(lines) < 4 or not lines[0].startswith("# generated by doc/p1db.py from "):
        raise P1dbError(f"{path}: no 'generated by' line or fewer than two rows")
    if lines[1] != COLUMNS:
        raise P1dbError(f"{path}: columns '{lines[1]}'")
    rows = []
    for k, line in enumerate(lines[2:], 3):
        try:
            row = tuple(float(x) for x in line.split(","))
        except ValueError:
            row = ()
        if len(row) != 4 or not all(map(math.isfinite, row)):
            raise P1dbError(f"{path}:{k}: '{line}' is not four numbers")
        rows.append(row)
    return lines[0], rows


# ---- main --------------------------------------------------------------------------------------
def main(argv: list[str]) -> int:
    if len(argv) not in (2, 3):
        print(__doc__, file=sys.stderr)
        return 2
    run_folder = Path(argv[1])
    out = Path(argv[2]) if len(argv) == 3 else Path(__file__).parent / "records" / "p1db.csv"
    try:
        runs = read_sweep(run_folder)
        g0, p1 = p1db([r["pin_dbm"] for r in runs], [r["gain_db"] for r in runs])
    except P1dbError as e:
        print(f"p1db: {e}", file=sys.stderr)
        return 1
    print(f"{'pin dBm':>8} {'va V':>9} {'gain dB':>8} {'level V':>8} {'level change %':>15}")
    for r in runs:
        print(f"{r['pin_dbm']:8.2f} {r['va']:9.4g} {r['gain_db']:8.3f} {r['level_v']:8.5f} "
              f"{r['level_change_pct']:15.4f}")
    print(f"small-signal gain = {g0:.3f} dB at {runs[0]['pin_dbm']:.2f} dBm")
    print(f"input_p1db_dbm = {p1:.2f}")
    loose = [f"{r['pin_dbm']:.2f}" for r in runs if r["level_change_pct"] > SETTLED_PCT]
    if loose:
        print(f"not settled (level moved more than {SETTLED_PCT} %) at {', '.join(loose)} dBm")
    write_csv(out, run_folder, runs)
    print(f"wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
