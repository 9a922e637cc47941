# ----------------------------------------------------------------------------------------------
# nf290.py -- noise figure with the source referred to 290 K
# ----------------------------------------------------------------------------------------------
# Post script of the lnanoise bench; reads nf_input.txt (doc/benches.rst).
import math
import os
import sys
from pathlib import Path

from measure import MeasureError, read_params

K_BOLTZMANN = 1.380649e-23     # J/K
T0_KELVIN = 290.0               # the noise figure's reference temperature
KEYS = ("inoise_v2_per_hz", "source_ohm", "source_temp_c")


def read_inputs(path: Path) -> dict[str, float]:
    """Read the deck's `name = number` lines; every key in KEYS must be there once, as a finite
    number (a missing, garbled or repeated one raises ValueError)."""
    try:
        return read_params(path, KEYS)
    except MeasureError as err:
        raise ValueError(str(err)) from None


def nf_db(inoise_v2: float, source_ohm: float, source_temp_c: float) -> float:
    """Noise figure in dB with the source referred to 290 K."""
    if inoise_v2 <= 0 or source_ohm <= 0:
        raise ValueError("noise power and source resistance must be positive")
    ts = source_temp_c + 273.15
    if ts <= 0:
        raise ValueError("source temperature below absolute zero")
    ref = 4 * K_BOLTZMANN * T0_KELVIN * source_ohm
    own = 4 * K_BOLTZMANN * ts * source_ohm
    f = (inoise_v2 - own + ref) / ref
    if f < 1 - 1e-4:
        raise ValueError(f"noise factor {f:.6f} below 1: "
                         "the input noise is less than the source's own")
    return 10 * math.log10(max(f, 1.0))


def main(argv: list[str]) -> int:
    run_dir = Path(argv[1]) if len(argv) > 1 else Path(os.environ.get("SIGNOFF_DIR", ""))
    corner_temp = os.environ.get("SIGNOFF_TEMP")
    try:
        if not str(run_dir):
            raise ValueError("no run folder: SIGNOFF_DIR is not set")
        values = read_inputs(run_dir / "nf_input.txt")
        if corner_temp is None:
            raise ValueError("SIGNOFF_TEMP is not set")
        if abs(float(corner_temp) - values["source_temp_c"]) > 0.01:
            raise ValueError(f"the deck's source ran at {values['source_temp_c']} C, "
                             f"the corner is {corner_temp} C")
        result = nf_db(values["inoise_v2_per_hz"], values["source_ohm"], values["source_temp_c"])
    except (OSError, ValueError) as err:
        print(f"nf290: {err}", file=sys.stderr)
        return 1
    print(f"nf_db = {result:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
