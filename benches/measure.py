# ----------------------------------------------------------------------------------------------
# measure.py -- the benches' figures from their wrdata files
# ----------------------------------------------------------------------------------------------
# Usage: python3 benches/measure.py BENCH [RUN_FOLDER]; definitions in doc/benches.rst.
from __future__ import annotations

import math
import os
import sys
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    """A figure cannot be measured from the data given."""


# ---- reading ngspice `wrdata` files ----------------------------------------------------------
def read_wrdata(path: Path, kinds: str) -> tuple[np.ndarray, list[np.ndarray]]:
    """Read a wrdata file whose vectors have the kinds given, one letter each: 'r' real, 'c'
    complex.  wrdata writes, for each vector, the scale and then its value (re, im if complex).
    Returns the scale and the vectors; every scale column must agree."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: missing")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as err:
        raise MeasureError(f"{path}: unreadable ({err})") from None
    width = sum(3 if k == "c" else 2 for k in kinds)
    if data.shape[1] != width:
        raise MeasureError(f"{path}: {data.shape[1]} columns, expected {width} for '{kinds}'")
    if data.shape[0] < 3:
        raise MeasureError(f"{path}: only {data.shape[0]} rows")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")
    scale = data[:, 0]
    vectors = []
    col = 0
    for k in kinds:
        if not np.allclose(data[:, col], scale, rtol=1e-9, atol=0):
            raise MeasureError(f"{path}: scale columns differ")
        if k == "c":
            vectors.append(data[:, col + 1] + 1j * data[:, col + 2])
            col += 3
        else:
            vectors.append(data[:, col + 1])
            col += 2
    # wrdata prints nine digits, so two time points a few fs apart can print alike: such a
    # repeated row is dropped; a scale that goes back is an error
    step = np.diff(scale)
    if np.any(step < 0):
        raise MeasureError(f"{path}: the scale does not increase")
    keep = np.concatenate(([True], step > 0))
    return scale[keep], [v[keep] for v in vectors]


def read_params(path: Path, names: tuple[str, ...]) -> dict[str, float]:
    """Read `name = number` lines; each of names must be there, finite, once."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: missing")
    values: dict[str, float] = {}
    for line in path.read_text().splitlines():
        if not line.strip():
            continue
        name, sep, text = line.partition("=")
        if not sep:
            raise MeasureError(f"{path}: unparsed line {line!r}")
        try:
            value = float(text)
        except ValueError:
            raise MeasureError(
                f"{path}: {name.strip()} is not a number: {text.strip()!r}") from None
        if not math.isfinite(value):
            raise MeasureError(f"{path}: {name.strip()} is not finite")
        if name.strip() in values:
            raise MeasureError(f"{path}: {name.strip()} given twice")
        values[name.strip()] = value
    missing = [n for n in names if n not in values]
    if missing:
        raise MeasureError(f"{path}: missing {', '.join(missing)}")
    return values


# ---- frequency-domain helpers ----------------------------------------------------------------
def peak(freq: np.ndarray, mag: np.ndarray) -> tuple[float, int]:
    """Frequency of the maximum of mag, refined by a parabola through the three points around
    it (in log frequency), and the index of the sampled maximum.  A maximum at either end of the
    sweep is not a peak."""
    i = int(np.argmax(mag))
    if i == 0 or i == len(mag) - 1:
        raise MeasureError(f"the maximum lies at the edge of the sweep ({freq[i]:.4g} Hz)")
    x = np.log(freq[i - 1:i + 2])
    y = mag[i - 1:i + 2]
    denom = (x[0] - x[1]) * (x[0] - x[2]) * (x[1] - x[2])
    a = (x[2] * (y[1] - y[0]) + x[1] * (y[0] - y[2]) + x[0] * (y[2] - y[1])) / denom
    b = (x[2] ** 2 * (y[0] - y[1]) + x[1] ** 2 * (y[2] - y[0]) + x[0] ** 2 * (y[1] - y[2])) / denom
    if a >= 0:
        return float(freq[i]), i
    xv = -b / (2 * a)
    xv = min(max(xv, x[0]), x[2])
    return float(math.exp(xv)), i


def interp_complex(freq: np.ndarray, z: np.ndarray, f: float) -> complex:
    return complex(np.interp(f, freq, z.real), np.interp(f, freq, z.imag))


def s11_db(zin: complex, z0: float = 100.0) -> float:
    """Reflection of Zin against z0 in dB; an exact match reads -300 dB."""
    return 20 * math.log10(max(abs((zin - z0) / (zin + z0)), 1e-15))


def phase_margin(freq: np.ndarray, t: np.ndarray) -> tuple[float, float]:
    """Phase margin of a loop gain T and its crossover frequency (doc/benches.rst).  The phase
    starts in [-270, 90] degrees, so a loop that starts at -180 degrees (failures F12) reads its
    distance from -1."""
    mag = np.abs(t)
    if mag[0] <= 1:
        raise MeasureError(f"|T| = {mag[0]:.3g} at {freq[0]:.3g} Hz: the loop gain starts below 1")
    below = np.nonzero(mag < 1)[0]
    if below.size == 0:
        raise MeasureError("|T| never falls through 1 in the sweep")
    k = int(below[0])
    ph = np.degrees(np.unwrap(np.angle(t)))
    start = math.degrees(math.atan2(t[0].imag, t[0].real))
    if start > 90:
        start -= 360
    ph = ph - ph[0] + start
    lf = np.log(freq[k - 1:k + 1])
    lm = np.log(mag[k - 1:k + 1])
    w = (0 - lm[0]) / (lm[1] - lm[0])
    fc = math.exp(lf[0] + w * (lf[1] - lf[0]))
    phc = ph[k - 1] + w * (ph[k] - ph[k - 1])
    return 180.0 + phc, fc


# ---- time-domain helpers ---------------------------------------------------------------------
def _inside(time: np.ndarray, t0: float, t1: float) -> tuple[float, float]:
    """The window [t0, t1] clipped to the record where an end misses it by rounding only
    (1 ppm of the time); a window that really lies outside the record is an error."""
    tol = 1e-6 * abs(t1)
    if time[-1] < t1 <= time[-1] + tol:
        t1 = float(time[-1])
    if time[0] - tol <= t0 < time[0]:
        t0 = float(time[0])
    if not (time[0] <= t0 < t1 <= time[-1]):
        raise MeasureError(f"window {t0:.4g}..{t1:.4g} s is outside the record "
                           f"{time[0]:.4g}..{time[-1]:.4g} s")
    return t0, t1


def window_mean(time: np.ndarray, y: np.ndarray, t0: float, t1: float) -> float:
    """Mean of y over [t0, t1] by trapezoidal integration of the (non-uniform) samples, with the
    ends interpolated.  The window must lie inside the record."""
    t0, t1 = _inside(time, t0, t1)
    inside = (time > t0) & (time < t1)
    tt = np.concatenate(([t0], time[inside], [t1]))
    yy = np.concatenate(([np.interp(t0, time, y)], y[inside], [np.interp(t1, time, y)]))
    return float(np.trapezoid(yy, tt) / (t1 - t0))


def window_share_above(time: np.ndarray, y: np.ndarray, t0: float, t1: float) -> float:
    """Share of [t0, t1] in which y > 0, with each crossing placed by linear interpolation
    between samples (so the answer is finer than the time step)."""
    t0, t1 = _inside(time, t0, t1)
    inside = (time > t0) & (time < t1)
    tt = np.concatenate(([t0], time[inside], [t1]))
    yy = np.concatenate(([np.interp(t0, time, y)], y[inside], [np.interp(t1, time, y)]))
    ya, yb, dt = yy[:-1], yy[1:], np.diff(tt)
    both = (ya > 0) & (yb > 0)
    cross = (ya > 0) != (yb > 0)
    part = np.where(ya > 0, ya, yb)[cross] / np.abs(yb - ya)[cross]
    return float((dt[both].sum() + (dt[cross] * part).sum()) / (t1 - t0))


def window_pp(time: np.ndarray, y: np.ndarray, t0: float, t1: float) -> float:
    t0, t1 = _inside(time, t0, t1)
    inside = (time >= t0) & (time <= t1)
    if np.count_nonzero(inside) < 3:
        raise MeasureError(f"window {t0:.4g}..{t1:.4g} s holds fewer than 3 samples")
    seg = y[inside]
    return float(seg.max() - seg.min())


# ---- the benches -----------------------------------------------------------------------------
def tune(run: Path) -> dict[str, float]:
    peaks, s11s = [], []
    for code in range(8):
        f, (h, zin) = read_wrdata(run / f"tune_{code}.dat", "cc")
        fpk, _ = peak(f, np.abs(h))
        peaks.append(fpk)
        s11s.append(s11_db(interp_complex(f, zin, fpk)))
        print(f"code {code}: peak {fpk / 1e9:.4f} GHz, S11 {s11s[-1]:.2f} dB")
    return {"f_low_ghz": peaks[0] / 1e9, "f_high_ghz": peaks[7] / 1e9,
            "s11_worst_db": max(s11s)}


def fbloop(run: Path) -> dict[str, float]:
    """Files fbloop_S_K.dat: the differential tank voltage and the difference of the RF pins'
    currents (each the current out of the pin into the bench's AC ground), for a 1 A
    differential current driven into the tank."""
    g_op, g_all = [], []
    for state in (0, 1):
        for code in range(8):
            f, (vd, idiff) = read_wrdata(run / f"fbloop_{state}_{code}.dat", "cc")
            zt = np.abs(vd)
            fpk, _ = peak(f, zt)
            ztp = float(np.interp(fpk, f, zt))
            # |I_rf / V_tank| x |Z_tank| / 2, signed: the RF pins' current in phase with the
            # tank voltage (positive real part) is positive feedback
            ratio = interp_complex(f, idiff, fpk) / interp_complex(f, vd, fpk)
            g = math.copysign(abs(ratio), ratio.real) * ztp / 2
            print(f"state {state} code {code}: tank peak {fpk / 1e9:.4f} GHz, "
                  f"|Z_tank| {ztp:.1f} ohm, g {g:.4f}")
            if state == 0:
                g_op.append(g)
            g_all.append(g)
    return {"g_min": min(g_op), "g_max": max(g_op), "g_worst": max(g_all)}


def loops(run: Path, labels: list[str]) -> dict[str, float]:
    pms = {}
    for label in labels:
        f, (t,) = read_wrdata(run / f"tian_{label}.dat", "c")
        pm, fc = phase_margin(f, t)
        print(f"loop {label}: |T| {abs(t[0]):.1f} at {f[0]:.3g} Hz, crossover {fc / 1e6:.2f} MHz, "
              f"phase margin {pm:.1f} deg")
        pms[label] = pm
    return pms


def lnacm(run: Path) -> dict[str, float]:
    pms = loops(run, ["code0", "code7"])
    return {"pm_deg": min(pms.values())}


def tiastab(run: Path) -> dict[str, float]:
    labels = [f"s{s}_{t}_{k}" for s in (0, 1) for t in ("i", "q") for k in ("dm", "cm")]
    pms = loops(run, labels)
    return {"pm_deg": min(v for k, v in pms.items() if k.endswith("dm")),
            "cm_pm_deg": min(v for k, v in pms.items() if k.endswith("cm"))}


def conv(run: Path) -> dict[str, float]:
    p = read_params(run / "conv_params.txt", ("tlo", "thalf", "va", "vdd"))
    t, (vbi, vbq, idd) = read_wrdata(run / "conv.dat", "rrr")
    tlo, th, va, vdd = p["tlo"], p["thalf"], p["va"], p["vdd"]
    if va <= 0 or tlo <= 0 or th <= 10 * tlo:
        raise MeasureError("conv_params.txt: va, tlo and thalf must be positive, thalf > 10 tlo")
    tstop = 2 * th
    i1 = window_mean(t, vbi, th - 10 * tlo, th)
    q1 = window_mean(t, vbq, th - 10 * tlo, th)
    i2 = window_mean(t, vbi, tstop - 10 * tlo, tstop)
    q2 = window_mean(t, vbq, tstop - 10 * tlo, tstop)
    di, dq = i1 - i2, q1 - q2
    amp = math.hypot(di, dq)
    if amp <= 0:
        raise MeasureError("no baseband step: dI and dQ are both zero")
    print(f"levels: I {i1:.5f} -> {i2:.5f} V, Q {q1:.5f} -> {q2:.5f} V")
    # settling: |I + jQ| over the last five LO cycles of each half against the five before
    changes = []
    for end in (th, tstop):
        late = abs(complex(window_mean(t, vbi, end - 5 * tlo, end),
                           window_mean(t, vbq, end - 5 * tlo, end)))
        early = abs(complex(window_mean(t, vbi, end - 10 * tlo, end - 5 * tlo),
                            window_mean(t, vbq, end - 10 * tlo, end - 5 * tlo)))
        if late <= 0:
            raise MeasureError("a settled level |I + jQ| is zero")
        changes.append(100 * abs(late - early) / late)
    print(f"settling: |I + jQ| moved {changes[0]:.4f} % (first half) and {changes[1]:.4f} % "
          f"(second half) between the last two five-cycle averages")
    power = -vdd * window_mean(t, idd, th, tstop) * 1e3
    tg, (vg, vch) = read_wrdata(run / "conv_lo.dat", "rr")
    above_half = window_share_above(tg, vg - vdd / 2, tstop - 10 * tlo, tstop)
    above_on = window_share_above(tg, vg - vch - LVT_ON_V, tstop - 10 * tlo, tstop)
    return {"gain_db": 20 * math.log10(amp / (2 * va)), "power_mw": power,
            "lo_window_pct": 100 * above_half, "lo_on_pct": 100 * above_on,
            "level_change_pct": max(changes)}


LVT_ON_V = 0.45                 # lo_on_pct: a nominal lvt threshold with body effect


# ---- start-up --------------------------------------------------------------------------------
STARTUP_CODES = 8
STARTUP_RING_WINDOW = 20e-9     # last part of each slot in which the tank must be quiet
STARTUP_CM_WINDOW = 5e-9        # averaging window before each checkpoint
STARTUP_LNA_TOL = 10e-3         # LNA input common mode settled: within 10 mV of vxref
STARTUP_CHECKPOINTS = ("lo_stopped", "lo_running", "after_latch")


def value_at(time: np.ndarray, y: np.ndarray, tx: float) -> float:
    """y at the instant tx, interpolated; tx must lie inside the record."""
    tol = 1e-6 * abs(tx)
    if not (time[0] - tol <= tx <= time[-1] + tol):
        raise MeasureError(f"instant {tx:.4g} s is outside the record "
                           f"{time[0]:.4g}..{time[-1]:.4g} s")
    return float(np.interp(tx, time, y))


def settle_time(time: np.ndarray, y: np.ndarray, t0: float, t1: float, tol: float) -> float:
    """Last time in [t0, t1] at which |y| > tol, less t0, the crossing placed by linear
    interpolation; 0 if |y| <= tol all through.  Still outside at t1 is an error: the settling
    time is then not in the record."""
    t0, t1 = _inside(time, t0, t1)
    inside = (time > t0) & (time < t1)
    tt = np.concatenate(([t0], time[inside], [t1]))
    yy = np.abs(np.concatenate(([np.interp(t0, time, y)], y[inside], [np.interp(t1, time, y)])))
    out = np.nonzero(yy > tol)[0]
    if out.size == 0:
        return 0.0
    i = int(out[-1])
    if i == yy.size - 1:
        raise MeasureError(f"still {yy[-1] * 1e3:.3g} mV (more than {tol * 1e3:.3g} mV) "
                           f"at {t1:.4g} s: not settled in {t0:.4g}..{t1:.4g} s")
    w = (yy[i] - tol) / (yy[i] - yy[i + 1])
    return float(tt[i] + w * (tt[i + 1] - tt[i]) - t0)


def startup_schedule(path: Path) -> dict[str, float]:
    """The deck's schedule: en_K, kick_K, end_K for each code K and the three checkpoints, in
    the order en < kick < start of the ring window, one slot after another."""
    names = tuple(f"{n}_{k}" for k in range(STARTUP_CODES) for n in ("en", "kick", "end"))
    p = read_params(path, names + STARTUP_CHECKPOINTS)
    prev = 0.0
    for k in range(STARTUP_CODES):
        en, kick, end = p[f"en_{k}"], p[f"kick_{k}"], p[f"end_{k}"]
        if not prev <= en < kick < end - STARTUP_RING_WINDOW:
            raise MeasureError(f"{path}: slot {k} out of order (en {en:.4g}, kick {kick:.4g}, "
                               f"end {end:.4g} s after {prev:.4g} s)")
        prev = end
    lo_stopped, lo_running, after_latch = (p[n] for n in STARTUP_CHECKPOINTS)
    if not prev <= lo_stopped < lo_running < after_latch:
        raise MeasureError(f"{path}: checkpoints out of order")
    return p


def startup(run: Path) -> dict[str, float]:
    p = startup_schedule(run / "startup_params.txt")
    t, (vt, elna, etia, etqa) = read_wrdata(run / "startup.dat", "rrrr")
    ring, settle, kick_err = 0.0, 0.0, 0.0
    for k in range(STARTUP_CODES):
        en, kick, end = p[f"en_{k}"], p[f"kick_{k}"], p[f"end_{k}"]
        pp = window_pp(t, vt, end - STARTUP_RING_WINDOW, end) * 1e3
        try:
            ts = settle_time(t, elna, en, end, STARTUP_LNA_TOL) * 1e9
        except MeasureError as err:
            raise MeasureError(f"code {k}: LNA input common mode {err}") from None
        errs = [abs(value_at(t, e, kick)) * 1e3 for e in (elna, etia, etqa)]
        print(f"code {k}: LNA input settled {ts:.1f} ns after en; at the kick "
              f"({(kick - en) * 1e9:.1f} ns after en) LNA input {errs[0]:.2f} mV, "
              f"TIA I {errs[1]:.2f} mV, TIA Q {errs[2]:.2f} mV; tank peak-to-peak {pp:.4g} mV "
              f"in the last 20 ns")
        ring, settle, kick_err = max(ring, pp), max(settle, ts), max(kick_err, *errs)
    per_checkpoint = []
    for name in STARTUP_CHECKPOINTS:
        tc = p[name]
        errs = [abs(window_mean(t, e, tc - STARTUP_CM_WINDOW, tc)) * 1e3
                for e in (elna, etia, etqa)]
        print(f"checkpoint {name} ({tc * 1e9:.1f} ns): LNA input {errs[0]:.2f} mV, "
              f"TIA I {errs[1]:.2f} mV, TIA Q {errs[2]:.2f} mV")
        per_checkpoint.append(max(errs))
    return {"ring_mv": ring, "cm_error_mv": max(kick_err, *per_checkpoint),
            "cm_error_kick_mv": kick_err,
            "cm_error_lo_stopped_mv": per_checkpoint[0],
            "cm_error_lo_running_mv": per_checkpoint[1],
            "cm_error_after_latch_mv": per_checkpoint[2],
            "lna_settle_ns": settle}


BENCHES = {"tune": tune, "fbloop": fbloop, "lnacm": lnacm, "tiastab": tiastab,
           "conv": conv, "startup": startup}


def main(argv: list[str]) -> int:
    if len(argv) < 2 or argv[1] not in BENCHES:
        print(f"usage: measure.py {{{'|'.join(BENCHES)}}} [RUN_FOLDER]", file=sys.stderr)
        return 2
    run = Path(argv[2]) if len(argv) > 2 else Path(os.environ.get("SIGNOFF_DIR", ""))
    if not str(run) or not run.is_dir():
        print(f"measure.py: no run folder ({run!s}); set SIGNOFF_DIR", file=sys.stderr)
        return 1
    print(f"run folder: {run}")
    try:
        figures = BENCHES[argv[1]](run)
    except MeasureError as err:
        print(f"measure.py {argv[1]}: {err}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
