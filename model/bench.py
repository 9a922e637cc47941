# ----------------------------------------------------------------------------------------------
# bench.py -- the model's block runs at one corner, and its figures
# ----------------------------------------------------------------------------------------------
from __future__ import annotations

import csv
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import hunrx_model as hm  # noqa: E402
import measure as meas  # noqa: E402  (benches/measure.py)
import nf290  # noqa: E402
from bandtable import BANDS as BAND_EDGES_HZ  # noqa: E402  (TDD LTE edges, Hz)

ROOT  = Path(__file__).resolve().parent.parent
DECKS = Path(__file__).resolve().parent / "decks"
LEVELS = ("spice/hunrx.spice", "spice/frontend.spice", "spice/coil.spice",
          "spice/wire_loads.spice")

# ---- band 0 is 2.30 GHz at the code nearest it ---------------------------------------------
F_BAND0_HZ = 2.30e9

# ---- tones ------------------------------------------------------------------------------------
LNA_TONES_DBM = (-40.0, -30.0, -24.0)     # available power, LNA runs
LNA_SEG_CYCLES = 30                      # RF cycles a segment (13 ns at 2.3 GHz)
LNA_WINDOW = 8                           # cycles the fundamental is taken over
MIX_TONES_V = (0.05, 0.15, 0.25)         # differential tank amplitudes, mixer runs
MIX_SEG_CYCLES = 92                      # LO cycles a segment (40 ns at 2.3 GHz)
MIX_WINDOW = 10                          # cycles the levels are averaged over
NOISE_BAND_HZ = (1e6, 10e6)              # baseband span the mixer's noise is averaged over


class BenchError(Exception):
    pass


# ---- band codes from the band table -------------------------------------------------------------
def band_codes(text: str) -> dict[int, int]:
    """band -> code from the `.param code_b0=5 code_b33=3 ...` line of spice/bands.spice."""
    codes = {int(b): int(c) for b, c in re.findall(r"\bcode_b(\d+)\s*=\s*(\d+)", text)}
    need = [0, *BAND_EDGES_HZ]
    missing = [b for b in need if b not in codes]
    if missing:
        raise BenchError(f"bands.spice: no code for band {', '.join(map(str, missing))}")
    if any(not 0 <= c <= 7 for c in codes.values()):
        raise BenchError("bands.spice: a code outside 0..7")
    return {b: codes[b] for b in need}


def band_centre_hz(band: int) -> float:
    if band == 0:
        return F_BAND0_HZ
    lo, hi = BAND_EDGES_HZ[band]
    return 0.5 * (lo + hi)


# ---- data files ---------------------------------------------------------------------------------
def read_wrdata(path: Path, kinds: str) -> tuple[np.ndarray, list[np.ndarray]]:
    """A wrdata file: per vector its scale, then re (and im for kind 'c'); measure.py's reader."""
    try:
        return meas.read_wrdata(path, kinds)
    except meas.MeasureError as err:
        raise BenchError(str(err)) from None


def read_params(path: Path, names: tuple[str, ...]) -> dict[str, float]:
    try:
        return meas.read_params(path, names)
    except meas.MeasureError as err:
        raise BenchError(str(err)) from None


# ---- waveform helpers ---------------------------------------------------------------------------
def resample(t: np.ndarray, y: np.ndarray, t0: float, t1: float, period: float):
    """y on 64 points a period over [t0, t1), whole periods."""
    n = int(round((t1 - t0) / period)) * 64
    tol = 1e-3 * period
    if n < 64 or t0 < t[0] - tol or t1 > t[-1] + tol:
        raise BenchError(f"window {t0:.4g}..{t1:.4g} s outside the record or shorter than a period")
    tu = t0 + np.arange(n) * (t1 - t0) / n
    return tu, np.interp(tu, t, y)


def phasor(t: np.ndarray, y: np.ndarray, t1: float, period: float, cycles: int) -> complex:
    """Complex amplitude of the fundamental over the last `cycles` periods before t1: least
    squares on the samples themselves with DC and harmonics 1-5 (exact for any time steps)."""
    t0 = t1 - cycles * period
    tol = 1e-3 * period
    if cycles < 1 or t0 < t[0] - tol or t1 > t[-1] + tol:
        raise BenchError(f"window {t0:.4g}..{t1:.4g} s outside the record")
    sel = (t >= t0 - 1e-6 * period) & (t <= t1 + 1e-6 * period)
    if sel.sum() < 16 * cycles:
        raise BenchError(f"window {t0:.4g}..{t1:.4g} s: fewer than 16 samples a period")
    ts, ys = t[sel], y[sel]
    cols = [np.ones_like(ts)]
    for k in range(1, 6):
        cols += [np.cos(2 * np.pi * k * ts / period), np.sin(2 * np.pi * k * ts / period)]
    coef, *_ = np.linalg.lstsq(np.column_stack(cols), ys, rcond=None)
    return complex(coef[1], -coef[2])


def level(t: np.ndarray, y: np.ndarray, t0: float, t1: float, period: float) -> float:
    _, yu = resample(t, y, t0, t1, period)
    return float(np.mean(yu))


# ---- ngspice ------------------------------------------------------------------------------------
def run_deck(name: str, params: str, env: dict[str, str], decks: Path | None = None) -> None:
    """Write deck NAME into the run folder (title, the corner's header and netlist, the levels
    above the leaves, parameters, then model/decks/NAME.sp) and run it; any error fails."""
    run = Path(env["SIGNOFF_DIR"])
    base = name.split("_")[0]
    body = ((decks or DECKS) / base).with_suffix(".sp").read_text()
    lines = [f"model {name}",
             f".include {env['SIGNOFF_HEADER']}",
             f".include {env['SIGNOFF_NETLIST']}",
             *[f".include {ROOT / p}" for p in LEVELS],
             params, body]
    deck = run / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    # the kit's ngspice init (BSIM's nf-versus-W compatibility mode), as signoff's own decks
    # run: without it the same netlist simulates other devices
    init = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A/libs.tech/ngspice/spinit"
    if not init.is_file():
        raise BenchError(f"{init}: missing (the kit's ngspice init)")
    (run / ".spiceinit").write_text(init.read_text() + "\nset num_threads=1\n")
    log = run / f"{name}.log"
    with open(log, "w") as out:
        rc = subprocess.call(["ngspice", "-b", deck.name], cwd=run, stdout=out,
                             stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    bad = [ln for ln in text.splitlines()
           if re.search(r"\berror\b|\bfatal\b|aborted|singular|timestep too small", ln, re.I)]
    if rc != 0 or bad:
        raise BenchError(f"ngspice {name}: exit {rc}; " + (bad[0].strip() if bad else "see log"))
    if name != base:
        for suffix in (".dat", "_params.txt"):
            made = run / f"{base}{suffix}"
            if not made.is_file():
                raise BenchError(f"ngspice {name}: wrote no {made.name}")
            made.replace(run / f"{name}{suffix}")


def code_bits(code: int) -> str:
    return f"cb2={code >> 2 & 1} cb1={code >> 1 & 1} cb0={code & 1}"


# ---- the port measurements ----------------------------------------------------------------------
class Ports:
    """2gm1 and Cin (tank AC-grounded), ZL and gmMP per code (RF pins AC-grounded), the source
    to tank transfer as in operation, and the noise runs, each as a spline over frequency."""

    def __init__(self, run: Path):
        self.gm1x2, self.y_p = {}, {}
        self.zl, self.gm_mp, self.h_tr, self.z_tr, self.nz = {}, {}, {}, {}, {}
        for code in range(8):
            # 2 gm1: the current M1 gives the grounded tank; the rest of Y_in is the input's own
            f, (vd, idd, itk) = read_wrdata(run / f"ports_yin_{code}.dat", "ccc")
            self.f = f
            self.gm1x2[code] = CubicSpline(f, itk / vd)
            self.y_p[code] = CubicSpline(f, (idd - itk) / vd)
            fz, (vt, irf) = read_wrdata(run / f"ports_zl_{code}.dat", "cc")
            self.zl[code] = CubicSpline(fz, vt / 2.0)
            # current the chip drives into the grounded pins, per differential tank volt
            self.gm_mp[code] = CubicSpline(fz, -irf / vt)
            fr, (h, vp, ip) = read_wrdata(run / f"ports_rf_{code}.dat", "ccc")
            self.h_tr[code] = CubicSpline(fr, 2.0 * h)
            self.z_tr[code] = CubicSpline(fr, vp / ip)
            fn, (vn2,) = read_wrdata(run / f"ports_nz_{code}.dat", "r")
            self.nz[code] = (fn, vn2)
        p = read_params(run / "ports_params.txt", ("source_temp_c", "vdd"))
        self.source_temp_c = p["source_temp_c"]
        fm, (so2,) = read_wrdata(run / "ports_mixnz.dat", "r")
        sel = (fm >= NOISE_BAND_HZ[0]) & (fm <= NOISE_BAND_HZ[1])
        if sel.sum() < 3:
            raise BenchError("ports_mixnz.dat: fewer than 3 points in the baseband span")
        # mean density over the span (trapezoid in linear frequency)
        self.mix_noise_v2 = float(np.trapezoid(so2[sel], fm[sel]) / (fm[sel][-1] - fm[sel][0]))

    def params(self, f: float, code: int) -> dict[str, complex]:
        return {"gm1x2": complex(self.gm1x2[code](f)), "y_p": complex(self.y_p[code](f)),
                "zl": complex(self.zl[code](f)), "gm_mp": complex(self.gm_mp[code](f))}

    def nf_noise_db(self, f: float, code: int) -> float:
        """LNA NF from .noise with the source referred to 290 K."""
        fn, vn2 = self.nz[code]
        try:
            return nf290.nf_db(float(np.interp(f, fn, vn2)), 2 * hm.RS_OHM, self.source_temp_c)
        except ValueError as err:
            raise BenchError(f"LNA noise, code {code}: {err}") from None

    def lna_gain(self, f: float, code: int) -> complex:
        """The model's differential tank amplitude over Va at f, equations 1 and 2."""
        return complex(hm.lna_gain_avail(f, **self.params(f, code))[0])


# ---- single tones -------------------------------------------------------------------------------
def lna_tone_gains(run: Path, name: str, amps: list[float]) -> list[complex]:
    p = read_params(run / f"{name}_params.txt", ("trf", "tseg"))
    t, (vt,) = read_wrdata(run / f"{name}.dat", "r")
    return [phasor(t, vt, (k + 1) * p["tseg"], p["trf"], LNA_WINDOW) / a
            for k, a in enumerate(amps)]


def mix_tone_gains(run: Path) -> tuple[list[float], list[complex], float]:
    """Tank amplitudes, baseband level over the tank phasor for each, and the worst settling
    (% change of |I + jQ - offset| between the last two five-cycle averages)."""
    p = read_params(run / "mixtone_params.txt", ("tlo", "tseg"))
    t, (vbi, vbq, vt) = read_wrdata(run / "mixtone.dat", "rrr")
    tlo, tseg = p["tlo"], p["tseg"]

    def lvl(t0, t1):
        return complex(level(t, vbi, t0, t1, tlo), level(t, vbq, t0, t1, tlo))

    offset = lvl(tseg - MIX_WINDOW * tlo, tseg)
    amps, gains, settle = [], [], 0.0
    for k in range(1, 4):
        end = (k + 1) * tseg
        late = lvl(end - 5 * tlo, end) - offset
        early = lvl(end - 10 * tlo, end - 5 * tlo) - offset
        v = phasor(t, vt, end, tlo, MIX_WINDOW)
        amps.append(abs(v))
        gains.append((lvl(end - MIX_WINDOW * tlo, end) - offset) / v)
        settle = max(settle, 100 * abs(abs(late) - abs(early)) / abs(late))
    return amps, gains, settle


def lna_fits(run: Path, amps: list[float]) -> dict[int, tuple[complex, complex]]:
    """(a1, a3) of each band's LNA tones."""
    return {b: hm.cubic_fit(amps, lna_tone_gains(run, f"lnatone_{b}", amps))
            for b in BAND_EDGES_HZ}


def mix_fit(run: Path) -> tuple[tuple[complex, complex], float]:
    """(a1, a3) of the mixer and TIAs in tank volts, and their settling."""
    amps, gains, settle = mix_tone_gains(run)
    return hm.cubic_fit(amps, gains), settle


# ---- the bench ----------------------------------------------------------------------------------
def measure(env: dict[str, str]) -> dict[str, float]:
    run = Path(env["SIGNOFF_DIR"])
    codes = band_codes((ROOT / "spice/bands.spice").read_text())

    run_deck("ports", "", env)
    ports = Ports(run)

    # LNA single tones, each band at its centre with its code
    lna_va = [hm.va_from_dbm(p) for p in LNA_TONES_DBM]
    for band in BAND_EDGES_HZ:
        run_deck(f"lnatone_{band}", f".param frf={band_centre_hz(band):.6g} "
                 f"{code_bits(codes[band])} a1={lna_va[0]:.6g} a2={lna_va[1]:.6g} "
                 f"a3={lna_va[2]:.6g} nseg={LNA_SEG_CYCLES}", env)
    lna_fit = lna_fits(run, lna_va)

    # mixer and TIAs with the LO running, tank driven, band-0 code
    run_deck("mixtone", f".param flo={F_BAND0_HZ:.6g} {code_bits(codes[0])} "
                        f"a1={MIX_TONES_V[0]} a2={MIX_TONES_V[1]} a3={MIX_TONES_V[2]} "
                        f"nseg={MIX_SEG_CYCLES}", env)
    (a1m, a3m), mix_settle = mix_fit(run)
    mix_iip3_tank = hm.iip3_amplitude(a1m, a3m)

    return evaluate(ports, codes, lna_fit, lna_va, (a1m, a3m), mix_iip3_tank, mix_settle, run)


def evaluate(ports, codes, lna_fit, lna_va, mix_fit, mix_iip3_tank, mix_settle, run):
    a1m, _ = mix_fit
    rows, iip3 = [], {}
    for band in BAND_EDGES_HZ:
        f, code = band_centre_hz(band), codes[band]
        p = ports.params(f, code)
        h = ports.lna_gain(f, code)
        a1, a3 = lna_fit[band]
        lna_iip3 = hm.iip3_amplitude(a1, a3)
        mix_ref = mix_iip3_tank / abs(h)
        total = hm.cascade_iip3([lna_iip3, mix_ref])
        iip3[band] = hm.dbm_from_va(total)
        rows.append({"band": band, "code": code, "f_ghz": f / 1e9,
                     "gm1x2_ms": 1e3 * p["gm1x2"].real,
                     "gp_ms": 1e3 * p["y_p"].real,
                     "cin_ff": 1e15 * p["y_p"].imag / (2 * math.pi * f),
                     "zl_ohm": abs(p["zl"]), "g": hm.feedback_g(p["gm_mp"], p["zl"]).real,
                     "lna_gain_model_db": 20 * math.log10(abs(h)),
                     "lna_gain_tone_db": 20 * math.log10(abs(a1)),
                     "lna_gain_ac_db": 20 * math.log10(abs(ports.h_tr[code](f))),
                     "s11_model_db": float(hm.s11_db(f, **p)[0]),
                     "s11_ac_db": float(hm.s11_of_chip(f, complex(ports.z_tr[code](f)))[0]),
                     "lna_iip3_dbm": hm.dbm_from_va(lna_iip3),
                     "mix_iip3_ref_dbm": hm.dbm_from_va(mix_ref),
                     "iip3_dbm": iip3[band]})
    worst, worst_iip3 = hm.worst_band(iip3)

    # band 0: gain and noise
    p0 = ports.params(F_BAND0_HZ, codes[0])
    h0 = abs(ports.lna_gain(F_BAND0_HZ, codes[0]))
    gain = h0 * abs(a1m)
    f_lna = float(hm.noise_factor_eq3(p0["gm_mp"], p0["zl"]))
    # Friis, in Va units: the mixer's own DSB factor over its baseband gain a1, after the LNA's
    # gain |H|^2
    f_mixer = 1.0 + hm.mixer_factor_dsb(ports.mix_noise_v2, abs(a1m))
    f_cascade = hm.friis([f_lna, f_mixer], [h0 ** 2])
    f_mix = f_cascade - f_lna
    nf = hm.nf_db(f_cascade)
    f_lna_noise = 10 ** (ports.nf_noise_db(F_BAND0_HZ, codes[0]) / 10)

    # LNA noise at the code-7 peak, equation 3 against .noise
    fr = ports.f
    h7 = np.abs(ports.h_tr[7](fr))
    f7 = float(fr[int(np.argmax(h7))])
    p7 = ports.params(f7, 7)

    write_csv(run / "model_bands.csv", rows)
    write_nf_curves(run / "model_nf.csv", ports, codes)
    figures = {
        "iip3_dbm": worst_iip3,
        "iip3_worst_band": worst,
        "gain_db": 20 * math.log10(gain),
        "nf_dsb_db": nf,
        "lna_gain_db": 20 * math.log10(h0),
        "mixer_conv_db": 20 * math.log10(abs(a1m)),
        "mixer_iip3_tank_v": mix_iip3_tank,
        "mixer_settle_pct": mix_settle,
        "lna_nf_eq3_db": hm.nf_db(f_lna),
        "lna_nf_noise_db": ports.nf_noise_db(F_BAND0_HZ, codes[0]),
        "mixer_nf_share": f_mix,
        "nf_dsb_lna_noise_db": hm.nf_db(hm.friis([f_lna_noise, f_mixer], [h0 ** 2])),
        "g_band0": hm.feedback_g(p0["gm_mp"], p0["zl"]).real,
        "code7_peak_ghz": f7 / 1e9,
        "lna_nf_eq3_code7_db": hm.nf_db(float(hm.noise_factor_eq3(p7["gm_mp"], p7["zl"]))),
        "lna_nf_noise_code7_db": ports.nf_noise_db(f7, 7),
    }
    return figures


def write_csv(path: Path, rows: list[dict]) -> None:
    with open(path, "w", newline="") as fh:
        fh.write(f"# generated by model/bench.py in {path.parent}, corner "
                 f"{os.environ.get('SIGNOFF_CORNER', '?')}\n")
        w = csv.DictWriter(fh, fieldnames=list(rows[0]))
        w.writeheader()
        for r in rows:
            w.writerow({k: (f"{v:.6g}" if isinstance(v, float) else v) for k, v in r.items()})


def write_nf_curves(path: Path, ports: Ports, codes: dict[int, int]) -> None:
    """LNA NF across each band: equation 3 and .noise, at the band's code."""
    rows = []
    for band, (lo, hi) in BAND_EDGES_HZ.items():
        for f in np.linspace(lo, hi, 5):
            p = ports.params(f, codes[band])
            rows.append({"band": band, "code": codes[band], "f_ghz": f / 1e9,
                         "nf_eq3_db": hm.nf_db(float(hm.noise_factor_eq3(p["gm_mp"], p["zl"]))),
                         "nf_noise_db": ports.nf_noise_db(f, codes[band])})
    write_csv(path, rows)


def main() -> int:
    env = dict(os.environ)
    need = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
    try:
        missing = [k for k in need if not env.get(k)]
        if missing:
            raise BenchError(f"not set: {', '.join(missing)}")
        figures = measure(env)
    except (BenchError, hm.ModelError, OSError) as err:
        print(f"model: {err}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
