# ----------------------------------------------------------------------------------------------
# bandtable.py -- fixed tank code per band from tune data
# ----------------------------------------------------------------------------------------------
"""Usage: python3 benches/bandtable.py TUNE_FOLDER

TUNE_FOLDER holds one folder per corner (tt ss_hot ss_cold ff_cold), each with the tune bench's
tune_0.dat .. tune_7.dat.  Prints the worst response per band and code and the chosen codes."""
from __future__ import annotations

import math
import sys
from pathlib import Path

import numpy as np

from measure import MeasureError, peak, read_wrdata

# ---- bands -----------------------------------------------------------------------------------
# TDD LTE band edges in Hz (3GPP TS 36.101, table 5.5-1)
BANDS = {
    33: (1.900e9, 1.920e9),
    34: (2.010e9, 2.025e9),
    36: (1.930e9, 1.990e9),
    37: (1.910e9, 1.930e9),
    38: (2.570e9, 2.620e9),
    39: (1.880e9, 1.920e9),
    40: (2.300e9, 2.400e9),
}
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
CENTRE_HZ = 2.30e9
CODES = 8


# ---- choice ----------------------------------------------------------------------------------
def worst_db(resp: dict[str, tuple[np.ndarray, np.ndarray]], edges: tuple[float, float]) -> float:
    """Least |h| in dB over the corners and the band's two edges."""
    vals = []
    for freq, mag in resp.values():
        for f in edges:
            if not freq[0] <= f <= freq[-1]:
                raise MeasureError(f"band edge {f:.4g} Hz is outside the sweep")
            vals.append(20 * math.log10(float(np.interp(f, freq, mag))))
    return min(vals)


def choose(data: dict[int, dict[str, tuple[np.ndarray, np.ndarray]]]) -> tuple[dict, dict]:
    """data[code][corner] = (freq, |h|).  Returns (table[band][code] in dB, chosen code per
    band); band 0 is the code whose typical peak lies nearest CENTRE_HZ."""
    table: dict[int, dict[int, float]] = {}
    chosen: dict[int, int] = {}
    for band, edges in BANDS.items():
        table[band] = {code: worst_db(data[code], edges) for code in sorted(data)}
        chosen[band] = max(table[band], key=lambda c: table[band][c])
    peaks = {code: peak(*data[code]["tt"])[0] for code in sorted(data)}
    chosen[0] = min(peaks, key=lambda c: abs(peaks[c] - CENTRE_HZ))
    return table, chosen


def load(folder: Path) -> dict[int, dict[str, tuple[np.ndarray, np.ndarray]]]:
    data: dict[int, dict[str, tuple[np.ndarray, np.ndarray]]] = {}
    for code in range(CODES):
        data[code] = {}
        for corner in CORNERS:
            freq, (h, _zin) = read_wrdata(folder / corner / f"tune_{code}.dat", "cc")
            data[code][corner] = (freq, np.abs(h))
    return data


def main(argv: list[str]) -> int:
    if len(argv) != 2:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        table, chosen = choose(load(Path(argv[1])))
    except MeasureError as err:
        print(f"bandtable.py: {err}", file=sys.stderr)
        return 1
    print("band  " + "  ".join(f"{c:>5d}" for c in range(CODES)))
    for band, row in table.items():
        cells = "  ".join(f"{row[c]:5.1f}" + ("*" if c == chosen[band] else " ")
                          for c in range(CODES))
        print(f"{band:>4d}  {cells}")
    print("codes " + " ".join(f"{b}:{c}" for b, c in sorted(chosen.items())))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
