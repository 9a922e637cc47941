# ----------------------------------------------------------------------------------------------
# check_netlist.py -- sanity of one xschem leaf netlist
# ----------------------------------------------------------------------------------------------
# Usage: check_netlist.py NETLIST LEAF; exits 1 on a fault.
import re
import sys
from pathlib import Path


def check(path: Path, leaf: str) -> list[str]:
    """The netlist exists, holds `.subckt LEAF` and `.ends`, every MOS line carries junction
    areas (ad, as, pd, ps), and xschem's log has no error."""
    faults = []
    if not path.is_file():
        return [f"{path}: no netlist was written"]
    text = path.read_text()
    if not re.search(rf"^\.subckt {re.escape(leaf)}\s", text, re.M):
        faults.append(f"{path}: no '.subckt {leaf}' line")
    if not re.search(r"^\.ends", text, re.M):
        faults.append(f"{path}: no '.ends' line")
    joined = re.sub(r"\n\+", " ", text)
    for line in joined.splitlines():
        if re.match(r"^X\S+\s.*sky130_fd_pr__[np]fet", line):
            for key in ("ad", "as", "pd", "ps"):
                if not re.search(rf"\s{key}=", line):
                    faults.append(f"{path}: {line.split()[0]} has no {key}")
    log = path.with_suffix(".log")
    if log.is_file() and re.search(r"error", log.read_text(), re.I):
        faults.append(f"{log}: xschem reported an error")
    return faults


if __name__ == "__main__":
    found = check(Path(sys.argv[1]), sys.argv[2])
    for f in found:
        print(f)
    sys.exit(1 if found else 0)
