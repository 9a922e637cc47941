# ----------------------------------------------------------------------------------------------
# records.py -- the model's long records from a model run
# ----------------------------------------------------------------------------------------------
from __future__ import annotations

import csv
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import bench  # noqa: E402
import hunrx_model as hm  # noqa: E402

TWO_TONE_DBM = np.arange(-50.0, -4.9, 1.0)     # input power a tone


def load(run: Path):
    """The run's ports, LNA fits per band and the mixer's fit, as the bench computed them."""
    codes = bench.band_codes((bench.ROOT / "spice/bands.spice").read_text())
    ports = bench.Ports(run)
    va = [hm.va_from_dbm(p) for p in bench.LNA_TONES_DBM]
    lna = {b: hm.cubic_fit(va, bench.lna_tone_gains(run, f"lnatone_{b}", va))
           for b in bench.BAND_EDGES_MHZ}
    amps, gains, _ = bench.mix_tone_gains(run)
    a1m, a3m = hm.cubic_fit(amps, gains)
    return codes, ports, va, lna, (a1m, a3m)


def env_of(run: Path) -> dict[str, str]:
    env = {"SIGNOFF_DIR": str(run), "SIGNOFF_HEADER": str(run / "header.spice"),
           "SIGNOFF_NETLIST": str(run / "cells.spice")}
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(env[key]).is_file():
            raise bench.BenchError(f"{env[key]}: missing (a model run's folder is needed)")
    return env


# ---- cascade IIP3 across each band: LNA tones at both edges too ---------------------------------
def iip3_sweep(run: Path, out: Path) -> None:
    codes, ports, va, lna, (a1m, a3m) = load(run)
    mix_tank = hm.iip3_amplitude(a1m, a3m)
    env = env_of(run)
    rows = []
    for band, (lo, hi) in bench.BAND_EDGES_MHZ.items():
        for where, f in (("lower", lo * 1e6), ("centre", bench.band_centre_hz(band)),
                         ("upper", hi * 1e6)):
            if where == "centre":
                a1, a3 = lna[band]
            else:
                name = f"lnatone_{band}{where}"
                bench.run_deck(name, f".param frf={f:.6g} {bench.code_bits(codes[band])} "
                                     f"a1={va[0]:.6g} a2={va[1]:.6g} a3={va[2]:.6g} "
                                     f"nseg={bench.LNA_SEG_CYCLES}", env)
                a1, a3 = hm.cubic_fit(va, bench.lna_tone_gains(run, name, va))
            h = abs(complex(hm.lna_gain_avail(f, **ports.params(f, codes[band]))[0]))
            lna_a = hm.iip3_amplitude(a1, a3)
            total = hm.cascade_iip3([lna_a, mix_tank / h])
            rows.append({"band": band, "where": where, "f_ghz": f"{f / 1e9:.4f}",
                         "lna_iip3_dbm": f"{hm.dbm_from_va(lna_a):.2f}",
                         "mixer_iip3_ref_dbm": f"{hm.dbm_from_va(mix_tank / h):.2f}",
                         "iip3_dbm": f"{hm.dbm_from_va(total):.2f}"})
    write(out, rows, f"cascade IIP3 across each band, model, from {run}")


# ---- two tones through the model's cubic, the worst band ----------------------------------------
def two_tone(run: Path, out: Path) -> None:
    codes, ports, va, lna, (a1m, a3m) = load(run)
    mix_tank = hm.iip3_amplitude(a1m, a3m)
    worst, worst_a = None, math.inf
    for band in bench.BAND_EDGES_MHZ:
        f = bench.band_centre_hz(band)
        h = abs(complex(hm.lna_gain_avail(f, **ports.params(f, codes[band]))[0]))
        a = hm.cascade_iip3([hm.iip3_amplitude(*lna[band]), mix_tank / h])
        if a < worst_a:
            worst, worst_a, worst_h = band, a, h
    gain = worst_h * abs(a1m)
    rows = []
    for p in TWO_TONE_DBM:
        a = hm.va_from_dbm(float(p))
        im3 = a ** 3 / worst_a ** 2              # IM3 referred to the input, each tone a
        rows.append({"pin_dbm": f"{p:.1f}", "fund_out_dbv": f"{20 * math.log10(gain * a):.2f}",
                     "im3_out_dbv": f"{20 * math.log10(gain * im3):.2f}"})
    write(out, rows, f"two tones, band {worst}, IIP3 {hm.dbm_from_va(worst_a):.2f} dBm, "
                     f"gain {20 * math.log10(gain):.2f} dB, model, from {run}")


# ---- supply power by block, LO running (benches/power.sp) ----------------------------------------
def power(run: Path, out: Path) -> None:
    codes = bench.band_codes((bench.ROOT / "spice/bands.spice").read_text())
    env = env_of(run)
    vdd = bench.read_params(run / "ports_params.txt", ("vdd",))["vdd"]
    bench.run_deck("power", f".param flo={bench.F_BAND0_HZ:.6g} {bench.code_bits(codes[0])}",
                   env, decks=bench.ROOT / "benches")
    tlo = bench.read_params(run / "power_params.txt", ("tlo",))["tlo"]
    t, currents = bench.read_wrdata(run / "power.dat", "rrrrr")
    t1 = t[-1]
    mean = [bench.level(t, i, t1 - 20 * tlo, t1, tlo) for i in currents]
    blocks = dict(zip(("LNA, tank and coil", "mixer and LO buffers", "two TIAs",
                       "bias and reference"), mean[:4]))
    if abs(sum(mean[:4]) + mean[4]) > 1e-3 * abs(mean[4]):
        raise bench.BenchError("power: the blocks' currents do not add up to the supply's")
    rows = [{"block": b, "power_mw": f"{1e3 * vdd * i:.3f}"} for b, i in blocks.items()]
    rows.append({"block": "total", "power_mw": f"{-1e3 * vdd * mean[4]:.3f}"})
    write(out, rows, f"supply power by block, LO at 2.30 GHz, no RF, transistors, from {run}")


def write(out: Path, rows: list[dict], what: str) -> None:
    out.parent.mkdir(parents=True, exist_ok=True)
    with open(out, "w", newline="") as fh:
        fh.write(f"# generated by model/records.py: {what}\n")
        w = csv.DictWriter(fh, fieldnames=list(rows[0]))
        w.writeheader()
        w.writerows(rows)
    print(f"wrote {out}")


def main(argv: list[str]) -> int:
    kinds = {"iip3": iip3_sweep, "twotone": two_tone, "power": power}
    if len(argv) != 4 or argv[1] not in kinds:
        print("usage: records.py iip3|twotone|power MODEL_RUN_FOLDER OUT.csv", file=sys.stderr)
        return 2
    try:
        kinds[argv[1]](Path(argv[2]), Path(argv[3]))
    except (bench.BenchError, hm.ModelError, OSError) as err:
        print(f"records: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
