# ----------------------------------------------------------------------------------------------
# cputable.py -- ngspice CPU seconds of a signoff run, per bench
# ----------------------------------------------------------------------------------------------
# python3 benches/cputable.py CONFIG RUNDIR [--rst] [--sim]: the ngspice analysis time that every deck
# prints through `rusage time` ("Total analysis time"), summed per bench and corner over the
# run folders signoff left in RUNDIR (spec/BENCH/RUN and faults/FAULT/run/spec/BENCH/RUN), and the
# wall seconds of each check from RUNDIR/report.json (--sim: a `signoff sim` folder, which has
# no report).
from __future__ import annotations

import json
import re
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

TIME_RE = re.compile(r"^Total analysis time \(seconds\) = (\S+)\s*$", re.M)
CIRCUIT_RE = re.compile(r"^Circuit: ", re.M)


class CpuError(Exception):
    pass


# ---- corners ----------------------------------------------------------------------------------
def corners(config: Path) -> list[str]:
    """Corner names of a configuration and the files it includes."""
    names, todo, seen = [], [config], set()
    while todo:
        path = todo.pop()
        if path in seen:
            continue
        seen.add(path)
        try:
            data = tomllib.loads(path.read_text())
        except (OSError, tomllib.TOMLDecodeError) as err:
            raise CpuError(f"{path}: {err}") from None
        names += [c["name"] for c in data.get("corner", []) if "name" in c]
        inc = data.get("include", [])
        for p in [inc] if isinstance(inc, str) else inc:
            todo.append(Path(p))
    if not names:
        raise CpuError(f"{config}: no corner")
    return names


def corner_of(run: str, names: list[str]) -> str:
    """The corner a run folder belongs to: the longest corner name that the folder's name is or
    starts with, followed by '_' (ss_hot_low_band_33 is ss_hot_low, not ss_hot)."""
    best = ""
    for n in names:
        if (run == n or run.startswith(n + "_")) and len(n) > len(best):
            best = n
    if not best:
        raise CpuError(f"run folder {run}: no corner of the configuration")
    return best


# ---- logs -------------------------------------------------------------------------------------
def run_seconds(folder: Path) -> float:
    """Analysis seconds of one run folder: every ngspice log in it (a deck's run.log, the model's
    deck logs), each of which must print its time once."""
    total, found = 0.0, 0
    for log in sorted(folder.glob("*.log")):
        text = log.read_text(errors="replace")
        if not CIRCUIT_RE.search(text):
            continue                      # not ngspice's (a post or command script's output)
        times = TIME_RE.findall(text)
        if len(times) != 1:
            raise CpuError(f"{log}: {len(times)} lines of 'Total analysis time', not one")
        try:
            total += float(times[0])
        except ValueError:
            raise CpuError(f"{log}: '{times[0]}' is not a number") from None
        found += 1
    if not found:
        raise CpuError(f"{folder}: no ngspice log with its analysis time")
    return total


def table(config: Path, rundir: Path) -> dict[tuple[str, str, str], tuple[int, float]]:
    """(fault or '', bench, corner) -> (runs, seconds)."""
    names = corners(config)
    spec_dirs = [("", rundir / "spec")]
    spec_dirs += [(f.name, f / "run/spec") for f in sorted((rundir / "faults").glob("*"))
                  if (f / "run/spec").is_dir()]
    out: dict[tuple[str, str, str], list] = defaultdict(lambda: [0, 0.0])
    for fault, spec in spec_dirs:
        if not spec.is_dir():
            raise CpuError(f"{spec}: missing")
        for run in sorted(p for p in spec.glob("*/*") if p.is_dir()):
            key = (fault, run.parent.name, corner_of(run.name, names))
            out[key][0] += 1
            out[key][1] += run_seconds(run)
    if not out:
        raise CpuError(f"{rundir}: no run folder")
    return {k: (v[0], v[1]) for k, v in out.items()}


def wall_seconds(rundir: Path) -> float:
    try:
        report = json.loads((rundir / "report.json").read_text())
        return float(sum(c.get("seconds", 0.0) for c in report["checks"].values()))
    except (OSError, ValueError, KeyError, AttributeError, TypeError) as err:
        raise CpuError(f"{rundir}/report.json: {err}") from None


# ---- output -----------------------------------------------------------------------------------
def rst(rows: dict[tuple[str, str, str], tuple[int, float]]) -> str:
    head = ("fault", "bench", "corner", "runs", "CPU s")
    body = [(f or "-", b, c, str(n), f"{s:.0f}") for (f, b, c), (n, s) in sorted(rows.items())]
    body.append(("", "all", "", str(sum(n for n, _ in rows.values())),
                 f"{sum(s for _, s in rows.values()):.0f}"))
    w = [max(len(r[i]) for r in [head, *body]) for i in range(len(head))]
    rule = "  ".join("=" * x for x in w)
    fmt = lambda r: "  ".join(v.ljust(x) for v, x in zip(r, w)).rstrip()
    return "\n".join([rule, fmt(head), rule, *map(fmt, body), rule])


def main(argv: list[str]) -> int:
    args = [a for a in argv[1:] if not a.startswith("--")]
    if len(args) != 2:
        print("usage: cputable.py CONFIG RUNDIR [--rst] [--sim]", file=sys.stderr)
        return 2
    try:
        rows = table(Path(args[0]), Path(args[1]))
        wall = None if "--sim" in argv else wall_seconds(Path(args[1]))
    except CpuError as err:
        print(f"cputable: {err}", file=sys.stderr)
        return 1
    if "--rst" in argv:
        print(rst(rows))
    cpu = sum(s for _, s in rows.values())
    walls = "" if wall is None else f"wall {wall:.0f} s, "
    print(f"{args[1]}: {walls}ngspice analysis {cpu / 60:.1f} CPU-min "
          f"in {sum(n for n, _ in rows.values())} runs")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
