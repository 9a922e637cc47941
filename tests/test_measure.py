# ----------------------------------------------------------------------------------------------
# test_measure.py -- known answers of benches/measure.py
# ----------------------------------------------------------------------------------------------
import math

import numpy as np
import pytest

import measure
from measure import MeasureError


def write_wrdata(path, scale, vectors):
    """Write columns as ngspice's wrdata does: for each vector the scale, then re (and im)."""
    cols = []
    for v in vectors:
        cols.append(scale)
        if np.iscomplexobj(v):
            cols += [v.real, v.imag]
        else:
            cols.append(v)
    np.savetxt(path, np.column_stack(cols), fmt="%.10e")


def rlc(freq, f0, r, q):
    """Parallel RLC impedance with peak r at f0 and quality factor q."""
    x = freq / f0 - f0 / freq
    return r / (1 + 1j * q * x)


FREQ = np.linspace(1.3e9, 3.5e9, 2201)


# ---- reading ---------------------------------------------------------------------------------
def test_read_missing(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        measure.read_wrdata(tmp_path / "none.dat", "r")


def test_read_garbled(tmp_path):
    p = tmp_path / "g.dat"
    p.write_text("1 2\n3 x\n5 6\n")
    with pytest.raises(MeasureError):
        measure.read_wrdata(p, "r")


def test_read_wrong_columns(tmp_path):
    p = tmp_path / "w.dat"
    write_wrdata(p, FREQ, [np.ones(FREQ.size)])
    with pytest.raises(MeasureError, match="columns"):
        measure.read_wrdata(p, "c")


def test_read_repeated_time_point(tmp_path):
    p = tmp_path / "d.dat"
    t = np.array([0.0, 1.0, 2.0, 2.0, 3.0])
    write_wrdata(p, t, [np.array([0.0, 1.0, 2.0, 2.5, 3.0])])
    scale, (y,) = measure.read_wrdata(p, "r")
    assert list(scale) == [0.0, 1.0, 2.0, 3.0]
    assert list(y) == [0.0, 1.0, 2.0, 3.0]


def test_read_scale_going_back(tmp_path):
    p = tmp_path / "b.dat"
    write_wrdata(p, np.array([0.0, 2.0, 1.0, 3.0]), [np.zeros(4)])
    with pytest.raises(MeasureError, match="does not increase"):
        measure.read_wrdata(p, "r")


def test_read_nan(tmp_path):
    p = tmp_path / "n.dat"
    y = np.ones(FREQ.size)
    y[5] = np.nan
    write_wrdata(p, FREQ, [y])
    with pytest.raises(MeasureError, match="finite"):
        measure.read_wrdata(p, "r")


def test_params_missing_and_garbled(tmp_path):
    p = tmp_path / "p.txt"
    p.write_text("tlo = 1e-9\n")
    with pytest.raises(MeasureError, match="missing"):
        measure.read_params(p, ("tlo", "va"))
    p.write_text("tlo = 1e-9\nva = abc\n")
    with pytest.raises(MeasureError, match="not a number"):
        measure.read_params(p, ("tlo", "va"))


# ---- peak and S11 ----------------------------------------------------------------------------
def test_peak_known():
    f0 = 2.0123e9
    fpk, _ = measure.peak(FREQ, np.abs(rlc(FREQ, f0, 500, 10)))
    assert abs(fpk - f0) < 0.2e6


def test_peak_at_edge_fails():
    with pytest.raises(MeasureError, match="edge"):
        measure.peak(FREQ, np.linspace(1, 2, FREQ.size))


def test_s11_known():
    assert measure.s11_db(100.0) == -300
    assert math.isclose(measure.s11_db(300.0), 20 * math.log10(0.5), abs_tol=1e-9)
    assert math.isclose(measure.s11_db(complex(100, 100)),
                        20 * math.log10(abs(100j / (200 + 100j))))


def make_tune(tmp, peaks, zins):
    for code, (f0, z) in enumerate(zip(peaks, zins)):
        h = rlc(FREQ, f0, 8.0, 9)
        zin = np.full(FREQ.size, complex(z))
        write_wrdata(tmp / f"tune_{code}.dat", FREQ, [h, zin])


@pytest.mark.parametrize("order", [1, -1])
def test_tune_known(tmp_path, order):
    peaks = list(np.linspace(1.72e9, 3.2e9, 8))
    zins = [60, 70, 80, 90, 110, 130, 150, 200][::order]
    make_tune(tmp_path, peaks, zins)
    fig = measure.tune(tmp_path)
    assert abs(fig["f_low_ghz"] - 1.72) < 1e-3
    assert abs(fig["f_high_ghz"] - 3.2) < 1e-3
    worst = max(measure.s11_db(z) for z in zins)
    assert math.isclose(fig["s11_worst_db"], worst, abs_tol=1e-9)
    assert math.isclose(worst, measure.s11_db(200.0))


def test_tune_missing_code(tmp_path):
    make_tune(tmp_path, list(np.linspace(1.72e9, 3.2e9, 8)), [100] * 8)
    (tmp_path / "tune_5.dat").unlink()
    with pytest.raises(MeasureError, match="tune_5.dat: missing"):
        measure.tune(tmp_path)


# ---- fbloop ----------------------------------------------------------------------------------
def make_fbloop(tmp, gm_state0, gm_state1, r=1000.0):
    for state, gms in ((0, gm_state0), (1, gm_state1)):
        for code in range(8):
            f0 = 1.8e9 + 0.15e9 * code
            vd = rlc(FREQ, f0, r, 10)          # 1 A driven: vd is the differential impedance
            idiff = gms[code] * vd             # MP: the RF pins' current follows the tank voltage
            write_wrdata(tmp / f"fbloop_{state}_{code}.dat", FREQ, [vd, idiff])


@pytest.mark.parametrize("order", [1, -1])
def test_fbloop_known(tmp_path, order):
    gm0 = list(np.linspace(0.7e-3, 0.9e-3, 8))[::order]
    gm1 = [1.1e-3] + [0.6e-3] * 7
    make_fbloop(tmp_path, gm0, gm1)
    fig = measure.fbloop(tmp_path)
    # g = gm x ZL with ZL = Z_diff / 2 = 500 ohm at the peak
    assert math.isclose(fig["g_min"], 0.7e-3 * 500, rel_tol=1e-3)
    assert math.isclose(fig["g_max"], 0.9e-3 * 500, rel_tol=1e-3)
    assert math.isclose(fig["g_worst"], 1.1e-3 * 500, rel_tol=1e-3)


def test_fbloop_sign(tmp_path):
    # feedback of the wrong sign (MP fed from its own side) reads negative
    make_fbloop(tmp_path, [-0.8e-3] * 8, [-0.8e-3] * 8)
    fig = measure.fbloop(tmp_path)
    assert math.isclose(fig["g_min"], -0.4, rel_tol=1e-3)
    assert math.isclose(fig["g_worst"], -0.4, rel_tol=1e-3)


# ---- loop gain -------------------------------------------------------------------------------
LOGF = np.logspace(3, 10, 351)


def two_pole(f, a0, p1, p2):
    return a0 / ((1 + 1j * f / p1) * (1 + 1j * f / p2))


def exact_pm(a0, p1, p2):
    f = np.logspace(3, 10, 2_000_001)
    t = two_pole(f, a0, p1, p2)
    k = np.argmin(np.abs(np.abs(t) - 1))
    return 180 + math.degrees(np.angle(t[k]))


@pytest.mark.parametrize("p2,expected_rough", [(2e7, 64), (5e6, 39)])
def test_phase_margin_two_pole(p2, expected_rough):
    a0, p1 = 1000.0, 1e4
    pm, fc = measure.phase_margin(LOGF, two_pole(LOGF, a0, p1, p2))
    assert abs(pm - exact_pm(a0, p1, p2)) < 0.3
    assert abs(pm - expected_rough) < 5


def test_phase_margin_single_pole():
    pm, fc = measure.phase_margin(LOGF, 100 / (1 + 1j * LOGF / 1e4))
    assert abs(fc - 1e6) / 1e6 < 0.01
    assert abs(pm - 90.57) < 0.2


def test_phase_margin_needs_crossing():
    with pytest.raises(MeasureError, match="never falls"):
        measure.phase_margin(LOGF, np.full(LOGF.size, 10 + 0j))
    with pytest.raises(MeasureError, match="starts below"):
        measure.phase_margin(LOGF, 0.5 / (1 + 1j * LOGF / 1e4))


def test_phase_margin_positive_feedback_reads_negative():
    # positive feedback with ordinary poles: T starts at -180 degrees and falls; margin < 0
    pm, _ = measure.phase_margin(LOGF, -two_pole(LOGF, 1000.0, 1e4, 2e7))
    assert pm < 0


@pytest.mark.parametrize("eps", [1e-12, -1e-12])
def test_phase_margin_rhp_pole_stabilised(eps):
    # T = -A / ((1 - s/p1)(1 + s/p2)): an open-loop RHP pole that the loop moves left; the
    # phase rises from -180 degrees; margin = 180 + angle(T) at the crossover, either sign of
    # a vanishing imaginary part at the first point
    a0, p1, p2 = 42.0, 1.5e6, 2e8
    s = 1j * LOGF
    t = -a0 / ((1 - s / p1) * (1 + s / p2))
    t[0] = complex(t[0].real, eps)
    pm, fc = measure.phase_margin(LOGF, t)
    fine = np.logspace(3, 10, 2_000_001)
    tf = -a0 / ((1 - 1j * fine / p1) * (1 + 1j * fine / p2))
    kk = np.argmin(np.abs(np.abs(tf) - 1))
    expect = 180 + math.degrees(np.angle(tf[kk]))
    assert abs(pm - expect) < 0.3
    assert 60 < pm < 100


@pytest.mark.parametrize("order", [1, -1])
def test_tiastab_worst(tmp_path, order):
    labels = [f"s{s}_{t}_{k}" for s in (0, 1) for t in ("i", "q") for k in ("dm", "cm")]
    p2s = list(np.linspace(5e6, 4e7, len(labels)))[::order]
    for label, p2 in zip(labels, p2s):
        write_wrdata(tmp_path / f"tian_{label}.dat", LOGF, [two_pole(LOGF, 1000.0, 1e4, p2)])
    fig = measure.tiastab(tmp_path)
    dm = [exact_pm(1000.0, 1e4, p2) for l, p2 in zip(labels, p2s) if l.endswith("dm")]
    cm = [exact_pm(1000.0, 1e4, p2) for l, p2 in zip(labels, p2s) if l.endswith("cm")]
    assert abs(fig["pm_deg"] - min(dm)) < 0.3
    assert abs(fig["cm_pm_deg"] - min(cm)) < 0.3


@pytest.mark.parametrize("order", [1, -1])
def test_lnacm_worst(tmp_path, order):
    for label, p2 in zip(("code0", "code7"), (5e6, 2e7)[::order]):
        write_wrdata(tmp_path / f"tian_{label}.dat", LOGF, [two_pole(LOGF, 1000.0, 1e4, p2)])
    assert abs(measure.lnacm(tmp_path)["pm_deg"] - exact_pm(1000.0, 1e4, 5e6)) < 0.3


# ---- conversion gain and power ---------------------------------------------------------------
def make_conv(tmp, di, dq, va=4.472e-3, flo=2.3e9, idd=-8e-3, vdd=1.8, ripple=0.05):
    """A record with a known baseband step, supply current and lo0 gate waveform."""
    tlo = 1 / flo
    th = 100 * tlo
    t = np.linspace(0, 2 * th, 16001)
    step = np.where(t <= th, 0.5, -0.5)
    lo = ripple * np.sin(2 * np.pi * flo * t)            # averages to zero over whole cycles
    vbi = 0.01 + di * step + lo
    vbq = -0.02 + dq * step + lo
    write_wrdata(tmp / "conv.dat", t, [vbi, vbq, np.full(t.size, idd)])
    phase = (t * flo) % 1.0                               # a triangle 0..vdd..0 each cycle:
    vg = vdd * (1 - np.abs(2 * phase - 1))                # above vdd/2 half the time, above 0.95 V
                                                          # (0.5 V channel + 0.45 V) 1 - 0.95/vdd
    write_wrdata(tmp / "conv_lo.dat", t, [vg, np.full(t.size, 0.5)])
    (tmp / "conv_params.txt").write_text(f"tlo = {tlo}\nthalf = {th}\nva = {va}\nvdd = {vdd}\n")


@pytest.mark.parametrize("di,dq", [(0.2, 0.1), (-0.2, 0.1), (0.1, -0.2)])
def test_conv_known(tmp_path, di, dq):
    vdd = 1.8
    make_conv(tmp_path, di, dq, vdd=vdd)
    fig = measure.conv(tmp_path)
    assert math.isclose(fig["gain_db"], 20 * math.log10(math.hypot(di, dq) / (2 * 4.472e-3)),
                        abs_tol=0.01)
    assert math.isclose(fig["power_mw"], 8e-3 * 1.8 * 1e3, rel_tol=1e-6)
    assert abs(fig["lo_window_pct"] - 50.0) < 0.05
    assert abs(fig["lo_on_pct"] - 100 * (1 - 0.95 / vdd)) < 0.05


def test_conv_settled_levels(tmp_path):
    make_conv(tmp_path, 0.2, 0.1)
    assert measure.conv(tmp_path)["level_change_pct"] < 1e-3


@pytest.mark.parametrize("half", [0, 1])
def test_conv_unsettled_level(tmp_path, half):
    # I creeps by 1 mV over the last ten LO cycles of one half: the two five-cycle averages
    # differ by 0.5 mV in I; the other half is flat
    make_conv(tmp_path, 0.2, 0.0)
    t, (vbi, vbq, idd) = measure.read_wrdata(tmp_path / "conv.dat", "rrr")
    tlo = 1 / 2.3e9
    end = (half + 1) * 100 * tlo
    ramp = np.clip((t - (end - 10 * tlo)) / (10 * tlo), 0, 1) * (t <= end + 1e-15)
    write_wrdata(tmp_path / "conv.dat", t, [vbi + 1e-3 * ramp, vbq, idd])
    i_level = 0.01 + (0.1 if half == 0 else -0.1)
    late, early = abs(complex(i_level + 0.75e-3, -0.02)), abs(complex(i_level + 0.25e-3, -0.02))
    change = measure.conv(tmp_path)["level_change_pct"]
    assert change == pytest.approx(100 * abs(late - early) / late, rel=0.02)


def test_conv_factor_two(tmp_path):
    make_conv(tmp_path, 0.2, 0.0)
    g1 = measure.conv(tmp_path)["gain_db"]
    make_conv(tmp_path, 0.4, 0.0)
    g2 = measure.conv(tmp_path)["gain_db"]
    assert abs(g2 - g1 - 6.02) < 0.01


def test_conv_missing_params(tmp_path):
    make_conv(tmp_path, 0.2, 0.1)
    (tmp_path / "conv_params.txt").write_text("tlo = 1e-9\n")
    with pytest.raises(MeasureError, match="missing"):
        measure.conv(tmp_path)


def test_conv_short_record(tmp_path):
    make_conv(tmp_path, 0.2, 0.1)
    p = tmp_path / "conv_params.txt"
    p.write_text(p.read_text().replace("thalf = ", "thalf = 2*"))
    with pytest.raises(MeasureError):
        measure.conv(tmp_path)


# ---- start-up --------------------------------------------------------------------------------
# A schedule of eight slots 300 ns apart: en 20 ns into a slot, the kick 200 ns after en, the
# slot's end 80 ns after the kick; then the three checkpoints.  Grid 50 ps, so every instant
# below falls on a sample.
SU_STEP = 50e-12
SU_SLOT, SU_T0 = 300e-9, 100e-9
SU_FRING = 2.5e9                       # samples land on the peaks: pp = 2 x amplitude


def su_times(k):
    start = SU_T0 + k * SU_SLOT
    return start, start + 20e-9, start + 220e-9, start + 300e-9      # start, en, kick, end


SU_CHECKS = {"lo_stopped": su_times(7)[3], "lo_running": su_times(7)[3] + 160e-9,
             "after_latch": su_times(7)[3] + 340e-9}


def su_params(overrides=None, drop=()):
    p = {}
    for k in range(8):
        _, en, kick, end = su_times(k)
        p.update({f"en_{k}": en, f"kick_{k}": kick, f"end_{k}": end})
    p.update(SU_CHECKS)
    p.update(overrides or {})
    return "".join(f"{n} = {v!r}\n" if isinstance(v, float) else f"{n} = {v}\n"
                   for n, v in p.items() if n not in drop)


def make_startup(tmp, ring=None, settle=None, kick=None, checks=None, tend=None):
    """ring[k]: amplitude (V) of the tank ring in the last 20 ns of slot k, ten times that
    before; settle[k]: the LNA input leaves 50 mV for kick[k][0] through a 1 ns ramp that
    starts settle[k] after en; kick[k] = (LNA, TIA I, TIA Q) errors (V) held from 10 ns before
    the kick to the kick, with 100 mV just after it; checks[name] = the three errors (V) held
    over the 5 ns before each checkpoint, with 80 mV on the TIAs in the 5 ns before that."""
    ring = ring or [1e-4] * 8
    settle = settle or [100e-9] * 8
    kick = kick or [(2e-3, 3e-3, 4e-3)] * 8
    checks = checks or {n: (1e-3, 1e-3, 1e-3) for n in SU_CHECKS}
    tend = tend or SU_CHECKS["after_latch"]
    t = np.arange(int(round(tend / SU_STEP)) + 1) * SU_STEP
    vt = np.zeros(t.size)
    e = [np.full(t.size, 1e-3) for _ in range(3)]
    for k in range(8):
        start, en, tk, end = su_times(k)
        a = (t > tk) & (t <= end)
        amp = np.where(t >= end - 20e-9, ring[k], 10 * ring[k])
        vt[a] = (amp * np.sin(2 * np.pi * SU_FRING * (t - tk)))[a]
        # before en the circuit is off: large errors that no checkpoint may see
        off = (t > start + SU_STEP / 2) & (t < en - SU_STEP / 2)
        for x in e:
            x[off] = -0.3
        # the LNA input: inside 10 mV for 5 ns after en, then 50 mV, then the ramp to its value
        ta = en + settle[k]
        e[0][(t >= en) & (t < en + 5e-9)] = 0.0
        e[0][(t >= en + 5e-9) & (t < ta)] = 0.05
        ramp = (t >= ta) & (t < ta + 1e-9)
        e[0][ramp] = 0.05 + (kick[k][0] - 0.05) * (t[ramp] - ta) / 1e-9
        e[0][(t >= ta + 1e-9) & (t <= end + SU_STEP / 2)] = kick[k][0]
        hold = (t >= tk - 10e-9) & (t <= tk + 0.01e-9)
        after = (t > tk + 0.01e-9) & (t < tk + 3e-9)
        for j in (1, 2):
            e[j][hold] = kick[k][j]
            e[j][after] = 0.1
    for name, tc in SU_CHECKS.items():
        w = (t >= tc - 5e-9 - 1e-15) & (t <= tc + 1e-15)
        before = (t >= tc - 10e-9) & (t < tc - 5e-9 - 1e-15)
        for j, (x, v) in enumerate(zip(e, checks[name])):
            if j:
                x[before] = 0.08
            x[w] = v
    write_wrdata(tmp / "startup.dat", t, [vt] + e)
    (tmp / "startup_params.txt").write_text(su_params())
    return t


def su_settle(k, settle, final):
    """Settling time of the record above: the ramp from 50 mV to `final` crosses 10 mV."""
    return settle[k] + 1e-9 * (0.05 - 0.01) / (0.05 - final)


@pytest.mark.parametrize("order", [1, -1])
def test_startup_known(tmp_path, order):
    ring = list(np.linspace(1e-5, 8e-5, 8))[::order]
    settle = list(np.linspace(100e-9, 170e-9, 8))[::order]
    kick = [(1e-3 * (k + 1), 2e-3, 3e-3) for k in range(8)][::order]
    checks = {"lo_stopped": (1e-3, 5e-3, 2e-3), "lo_running": (1e-3, 2e-3, 6e-3),
              "after_latch": (7e-3, 2e-3, 2e-3)}
    make_startup(tmp_path, ring, settle, kick, checks)
    fig = measure.startup(tmp_path)
    assert fig["ring_mv"] == pytest.approx(2 * 8e-5 * 1e3, rel=1e-6)
    worst = max(range(8), key=lambda k: settle[k])
    assert fig["lna_settle_ns"] == pytest.approx(su_settle(worst, settle, kick[worst][0]) * 1e9,
                                                 abs=1e-3)
    assert fig["cm_error_kick_mv"] == pytest.approx(8.0, rel=1e-6)
    assert fig["cm_error_lo_stopped_mv"] == pytest.approx(5.0, rel=1e-6)
    assert fig["cm_error_lo_running_mv"] == pytest.approx(6.0, rel=1e-6)
    assert fig["cm_error_after_latch_mv"] == pytest.approx(7.0, rel=1e-6)
    assert fig["cm_error_mv"] == pytest.approx(8.0, rel=1e-6)


@pytest.mark.parametrize("order", [1, -1])
def test_startup_worst_at_a_kick(tmp_path, order):
    # a TIA that is not settled at one kick fails cm_error_mv though every checkpoint is fine;
    # a negative error counts by its size, and I and Q in either order
    kick = [(2e-3, 3e-3, 3e-3)] * 8
    kick[5] = (2e-3, -0.045, 0.030) if order == 1 else (2e-3, 0.030, -0.045)
    make_startup(tmp_path, kick=kick)
    fig = measure.startup(tmp_path)
    assert fig["cm_error_kick_mv"] == pytest.approx(45.0, rel=1e-6)
    assert fig["cm_error_mv"] == pytest.approx(45.0, rel=1e-6)
    assert fig["cm_error_after_latch_mv"] == pytest.approx(1.0, rel=1e-6)


@pytest.mark.parametrize("order", [1, -1])
def test_startup_checkpoints_apart(tmp_path, order):
    values = [0.040, -0.010, 0.020][::order]
    checks = {n: (1e-3, v, 1e-3) for n, v in zip(SU_CHECKS, values)}
    make_startup(tmp_path, checks=checks)
    fig = measure.startup(tmp_path)
    assert fig["cm_error_lo_stopped_mv"] == pytest.approx(abs(values[0]) * 1e3, rel=1e-6)
    assert fig["cm_error_lo_running_mv"] == pytest.approx(abs(values[1]) * 1e3, rel=1e-6)
    assert fig["cm_error_after_latch_mv"] == pytest.approx(abs(values[2]) * 1e3, rel=1e-6)
    assert fig["cm_error_mv"] == pytest.approx(40.0, rel=1e-6)


def test_startup_settle_from_en_not_kick(tmp_path):
    # settled 150 ns after en is 50 ns before the kick: a figure taken from the kick, or from
    # the first entry into 10 mV (5 ns after en), would read far off
    make_startup(tmp_path, settle=[150e-9] * 8, kick=[(-4e-3, 1e-3, 1e-3)] * 8)
    fig = measure.startup(tmp_path)
    assert fig["lna_settle_ns"] == pytest.approx(su_settle(0, [150e-9], -4e-3) * 1e9, abs=1e-3)


def test_startup_lna_never_settles(tmp_path):
    t = make_startup(tmp_path)
    _, (vt, elna, etia, etqa) = measure.read_wrdata(tmp_path / "startup.dat", "rrrr")
    _, en, _, end = su_times(4)
    elna = elna.copy()
    elna[(t >= en + 10e-9) & (t <= end + SU_STEP / 2)] = -0.02
    write_wrdata(tmp_path / "startup.dat", t, [vt, elna, etia, etqa])
    with pytest.raises(MeasureError, match="code 4"):
        measure.startup(tmp_path)


def test_startup_missing_data(tmp_path):
    make_startup(tmp_path)
    (tmp_path / "startup.dat").unlink()
    with pytest.raises(MeasureError, match="startup.dat: missing"):
        measure.startup(tmp_path)


def test_startup_missing_schedule(tmp_path):
    make_startup(tmp_path)
    (tmp_path / "startup_params.txt").unlink()
    with pytest.raises(MeasureError, match="startup_params.txt: missing"):
        measure.startup(tmp_path)


@pytest.mark.parametrize("text,match", [
    (su_params(drop=("kick_3",)), "missing kick_3"),
    (su_params({"end_5": "abc"}), "not a number"),
    (su_params({"kick_2": su_times(2)[3] - 10e-9}), "slot 2 out of order"),
    (su_params({"en_6": su_times(5)[3] - 1e-9}), "slot 6 out of order"),
    (su_params({"lo_running": SU_CHECKS["lo_stopped"]}), "checkpoints out of order"),
    (su_params({"after_latch": SU_CHECKS["after_latch"] + 50e-9}), "outside the record"),
])
def test_startup_bad_schedule(tmp_path, text, match):
    make_startup(tmp_path)
    (tmp_path / "startup_params.txt").write_text(text)
    with pytest.raises(MeasureError, match=match):
        measure.startup(tmp_path)


def test_startup_short_record(tmp_path):
    # the record ends before the last checkpoint: an error, not a shorter window
    make_startup(tmp_path, tend=SU_CHECKS["lo_running"] + 20e-9)
    with pytest.raises(MeasureError, match="outside the record"):
        measure.startup(tmp_path)


def test_main_without_run_folder(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert measure.main(["measure.py", "tune"]) == 1
    assert measure.main(["measure.py", "nosuch"]) == 2
