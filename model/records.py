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
    mix, _ = bench.mix_fit(run)
    return codes, ports, va, bench.lna_fits(run, va), mix


def env_of(run: Path) -> dict[str, str]:
    run = run.resolve()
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
    for band, (lo, hi) in bench.BAND_EDGES_HZ.items():
        for where, f in (("lower", lo), ("centre", bench.band_centre_hz(band)),
                         ("upper", hi)):
            if where == "centre":
                a1, a3 = lna[band]
            else:
                name = f"lnatone_{band}{where}"
                bench.run_deck(name, f".param frf={f:.6g} {bench.code_bits(codes[band])} "
                                     f"a1={va[0]:.6g} a2={va[1]:.6g} a3={va[2]:.6g} "
                                     f"nseg={bench.LNA_SEG_CYCLES}", env)
                a1, a3 = hm.cubic_fit(va, bench.lna_tone_gains(run, name, va))
            h = abs(ports.lna_gain(f, codes[band]))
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
    for band in bench.BAND_EDGES_HZ:
        f = bench.band_centre_hz(band)
        h = abs(ports.lna_gain(f, codes[band]))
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


# ---- two tones on transistors, band 0, against the model (benches/twotone.sp) -------------------
TT_DF_HZ = (7.5e6, 10e6)         # tone offsets: baseband 7.5 and 10 MHz, IM3 at 5 and 12.5 MHz,
                                 # clear of the second-order products (2.5, 15, 17.5, 20 MHz)
TT_BIN_HZ = 2.5e6                # their common period sets the window
TT_DBM = (-40.0, -35.0, -30.0)   # available power a tone
TT_SETTLE_S = 200e-9             # settling first: conv's levels move < 0.2 % after 70 ns


def dft_amp(t: np.ndarray, y: np.ndarray, t0: float, t1: float, f: float) -> float:
    """Amplitude of the component at f over [t0, t1] (whole periods), on a fine uniform grid."""
    if t0 < t[0] or t1 > t[-1] * (1 + 1e-9):
        raise bench.BenchError(f"window {t0:.4g}..{t1:.4g} s outside the record")
    n = int(round((t1 - t0) * 2e9))
    tu = t0 + np.arange(n) * (t1 - t0) / n
    yu = np.interp(tu, t, y)
    return float(abs(2.0 * np.mean(yu * np.exp(-2j * np.pi * f * tu))))


def tone_intercept(t, y, t0, t1, offsets, pin_dbm):
    """Mean fundamental, the larger third-order product and the input intercept a tone:
    IIP3 = Pin + (P_fund - P_im3) / 2."""
    f1, f2 = offsets
    fund = 0.5 * (dft_amp(t, y, t0, t1, f1) + dft_amp(t, y, t0, t1, f2))
    im3 = max(dft_amp(t, y, t0, t1, 2 * f1 - f2), dft_amp(t, y, t0, t1, 2 * f2 - f1))
    if fund <= 0 or im3 <= 0:
        raise bench.BenchError("two tones: no fundamental or no third-order product")
    return fund, im3, pin_dbm + 10 * math.log10(fund / im3)


def two_tone_transistors(run: Path, out: Path) -> None:
    codes, ports, va, lna, (a1m, a3m) = load(run)
    env = env_of(run)
    f0 = bench.F_BAND0_HZ
    h = abs(ports.lna_gain(f0, codes[0]))
    bench.run_deck("lnatone_0", f".param frf={f0:.6g} {bench.code_bits(codes[0])} "
                                f"a1={va[0]:.6g} a2={va[1]:.6g} a3={va[2]:.6g} "
                                f"nseg={bench.LNA_SEG_CYCLES}", env)
    lna_a = hm.iip3_amplitude(*hm.cubic_fit(va, bench.lna_tone_gains(run, "lnatone_0", va)))
    a_model = hm.cascade_iip3([lna_a, hm.iip3_amplitude(a1m, a3m) / h])
    rows = []
    for p in TT_DBM:
        name = f"twotone_{int(-p)}"
        a = hm.va_from_dbm(p)
        bench.run_deck(name, f".param flo={f0:.6g} {bench.code_bits(codes[0])} va={a:.6g} "
                             f"df1={TT_DF_HZ[0]:.6g} df2={TT_DF_HZ[1]:.6g} tset={TT_SETTLE_S:.6g} "
                             f"twin={1 / TT_BIN_HZ:.6g}", env, decks=bench.ROOT / "benches")
        prm = bench.read_params(run / f"{name}_params.txt", ("tset", "twin"))
        t, (vbi,) = bench.read_wrdata(run / f"{name}.dat", "r")
        t0, t1 = prm["tset"], prm["tset"] + prm["twin"]
        fund, im3, iip3 = tone_intercept(t, vbi, t0, t1, TT_DF_HZ, p)
        rows.append({"pin_dbm": f"{p:.1f}", "fund_v": f"{fund:.5g}", "im3_v": f"{im3:.5g}",
                     "iip3_dbm": f"{iip3:.2f}"})
    tones = f"+{TT_DF_HZ[0] / 1e6:g} and +{TT_DF_HZ[1] / 1e6:g} MHz"
    write(out, rows, f"two tones on transistors, band 0 (2.30 GHz, code 5), tones at {tones}; "
                     f"the model's cascade IIP3 there "
                     f"{hm.dbm_from_va(a_model):.2f} dBm; from {run}")


def write(out: Path, rows: list[dict], what: str) -> None:
    out.parent.mkdir(parents=True, exist_ok=True)
    with open(out, "w", newline="") as fh:
        fh.write(f"# generated by model/records.py: {what}\n")
        w = csv.DictWriter(fh, fieldnames=list(rows[0]))
        w.writeheader()
        w.writerows(rows)
    print(f"wrote {out}")


def main(argv: list[str]) -> int:
    kinds = {"iip3": iip3_sweep, "twotone": two_tone, "power": power,
             "twotone-tr": two_tone_transistors}
    if len(argv) != 4 or argv[1] not in kinds:
        print(f"usage: records.py {'|'.join(kinds)} MODEL_RUN_FOLDER OUT.csv", file=sys.stderr)
        return 2
    try:
        kinds[argv[1]](Path(argv[2]), Path(argv[3]))
    except (bench.BenchError, hm.ModelError, OSError) as err:
        print(f"records: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
