# ----------------------------------------------------------------------------------------------
# test_model.py -- known answers for the model and its bench
# ----------------------------------------------------------------------------------------------
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import bench  # noqa: E402
import hunrx_model as hm  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


# ---- equations 1-3, worked by hand -----------------------------------------------------------
# 2 gm1 = 40 mS, gmMP = 1 mS, ZL = 400 ohm: g = 0.4
def test_eq1_input_impedance():
    assert hm.zin_eq1(0.040, 1e-3, 400.0) == pytest.approx(1 / (0.040 * 0.6), rel=1e-12)  # 41.67
    # the wrong sign of g gives 17.86 ohm, gm1 for 2 gm1 83.3 ohm: both far outside
    assert abs(hm.zin_eq1(0.040, 1e-3, 400.0) - 41.667) < 0.01


def test_eq2_gain():
    assert hm.av_eq2(0.040, 400.0) == pytest.approx(16.0, rel=1e-12)


def test_eq3_noise_factor():
    # 1 + 1 x 0.6 / 2 + 1e-3 x 50 x 1 + 50 x 1.6^2 / 400 = 1.67
    assert hm.noise_factor_eq3(1e-3, 400.0, rs=50.0, gamma=1.0) == pytest.approx(1.67, abs=1e-12)
    # gamma enters the first two terms only: gamma = 2 gives 1 + 0.6 + 0.1 + 0.32
    assert hm.noise_factor_eq3(1e-3, 400.0, rs=50.0, gamma=2.0) == pytest.approx(2.02, abs=1e-12)


def test_eq3_off_peak_uses_the_tank_conductance():
    # ZL = 400 / (1 + j): Re(1/ZL) = 1/400, g = gmMP ZL
    zl = 400.0 / (1 + 1j)
    g = 1e-3 * zl
    want = 1 + (1 - g.real) / 2 + 0.05 + 50 * abs(2 - g) ** 2 / 400.0
    assert hm.noise_factor_eq3(1e-3, zl, rs=50.0, gamma=1.0) == pytest.approx(want, rel=1e-12)


def test_zin_chip_is_eq1_beside_the_input_admittance():
    z = hm.zin_chip(0.040, 1e-3 + 1e-3j, 1e-3, 400.0)
    assert z == pytest.approx(1 / (0.024 + 1e-3 + 1e-3j), rel=1e-12)


# ---- board and gain --------------------------------------------------------------------------
def test_pin_transfer_by_hand():
    # 50 ohm chip behind 50 ohm, 20 pF and a 150 fF pad, at 2.3 GHz
    w = 2 * math.pi * 2.3e9
    zp = 1 / (1 / 50 + 1j * w * 150e-15)
    want = zp / (zp + 50 + 1 / (1j * w * 20e-12))
    got = hm.pin_transfer(2.3e9, 50.0)[0]
    assert abs(got - want) < 1e-9
    assert abs(got) == pytest.approx(0.498, abs=1e-3)


def test_lna_gain_avail_matched_case():
    # y_p = 0 and a board with no coupling or pad reactance to speak of: 2 Av v_pin / EMF
    h = hm.lna_gain_avail(2.3e9, 0.040, 0.0, 1e-3, 400.0)[0]
    zin = 1 / 0.024
    w = 2 * math.pi * 2.3e9
    zp = 1 / (1 / zin + 1j * w * 150e-15)
    want = 2 * 16 * zp / (zp + 50 + 1 / (1j * w * 20e-12))
    assert abs(h - want) < 1e-9 * abs(want)


def test_s11_of_a_matched_chip_is_low_and_of_an_open_is_high():
    assert hm.s11_of_chip(1.0e9, 50.0, ck=1.0, cpad=1e-21)[0] < -60
    assert hm.s11_of_chip(1.0e9, 1e9, ck=1.0, cpad=1e-21)[0] > -0.01


# ---- nonlinearity ----------------------------------------------------------------------------
def test_cubic_fit_exact():
    a1, a3 = 10.0, -2.0
    amps = [0.1, 0.3, 0.5]
    gains = [a1 + 0.75 * a3 * a * a for a in amps]
    f1, f3 = hm.cubic_fit(amps, gains)
    assert f1 == pytest.approx(a1) and f3 == pytest.approx(a3)
    assert hm.iip3_amplitude(f1, f3) == pytest.approx(math.sqrt(4 / 3 * 5), rel=1e-9)  # 2.582


def test_iip3_of_a_known_cubic_against_two_tones():
    """The single-tone estimate of a cubic against its two-tone intercept, both from sampled
    waveforms: y = 10 x - 2 x^3."""
    def poly(x):
        return 10 * x - 2 * x ** 3
    n, period = 4096, 1.0
    t = np.linspace(0, 64 * period, 64 * 64 + 1)
    amps = [0.05, 0.15, 0.25]
    gains = [bench.phasor(t, poly(a * np.sin(2 * np.pi * t / period)), t[-1], period, 32)
             / (-1j * a) for a in amps]
    single = hm.iip3_amplitude(*hm.cubic_fit(amps, gains))
    # two tones of amplitude a at bins 10 and 11; IM3 at bin 9: intercept a sqrt(fund / im3)
    a = 0.05
    x = a * (np.sin(2 * np.pi * 10 * np.arange(n) / n) + np.sin(2 * np.pi * 11 * np.arange(n) / n))
    spec = np.abs(np.fft.rfft(poly(x))) * 2 / n
    two_tone = a * math.sqrt(spec[10] / spec[9])
    assert single == pytest.approx(two_tone, rel=0.02)
    assert single == pytest.approx(2.582, rel=0.01)


def test_cubic_fit_rejects_bad_input():
    with pytest.raises(hm.ModelError):
        hm.cubic_fit([0.1], [1.0])
    with pytest.raises(hm.ModelError):
        hm.cubic_fit([0.1, 0.1], [1.0, 1.0])
    with pytest.raises(hm.ModelError):
        hm.cubic_fit([0.1, 0.2], [1.0, float("nan")])


def test_power_of_an_amplitude():
    # 0.1 V from 100 ohm: 0.01 / 200 = 50 uW = -13.01 dBm
    assert hm.dbm_from_va(0.1) == pytest.approx(-13.0103, abs=1e-4)
    assert hm.va_from_dbm(-13.0103) == pytest.approx(0.1, rel=1e-5)


def test_cascade_iip3():
    assert hm.cascade_iip3([1.0, 1.0]) == pytest.approx(1 / math.sqrt(2))
    assert hm.cascade_iip3([0.5, 2.0]) == pytest.approx(hm.cascade_iip3([2.0, 0.5]))
    assert hm.cascade_iip3([0.5, math.inf]) == pytest.approx(0.5)
    with pytest.raises(hm.ModelError):
        hm.cascade_iip3([0.5, -1.0])


# ---- noise -----------------------------------------------------------------------------------
def test_friis_pad_then_amplifier_and_back():
    # a 3 dB pad (F 2, G 0.5) before an amplifier of F 2, G 10: 2 + 1/0.5 = 4
    assert hm.friis([2.0, 2.0], [0.5]) == pytest.approx(4.0)
    # the amplifier first: 2 + 1/10 = 2.1
    assert hm.friis([2.0, 2.0], [10.0]) == pytest.approx(2.1)
    with pytest.raises(hm.ModelError):
        hm.friis([0.5, 2.0], [10.0])


def test_mixer_factor_dsb():
    # a noiseless stage adds nothing: F = 1, 0 dB, whatever its gain
    assert hm.mixer_factor_dsb(0.0, 10.0) == 0.0
    assert hm.nf_db(1.0 + hm.mixer_factor_dsb(0.0, 30.0)) == 0.0
    # worked by hand: 1e-16 V^2/Hz at the output over a gain of 10 against both sidebands of a
    # 100 ohm source at 290 K, 2 x 10^2 x 1.380649e-23 x 290 x 100 = 8.00776e-17 V^2/Hz
    assert hm.mixer_factor_dsb(1e-16, 10.0) == pytest.approx(1.24879, rel=1e-4)
    # twice the gain, a quarter of the factor; a factor of 1 is 3.01 dB
    assert hm.mixer_factor_dsb(1e-16, 20.0) == pytest.approx(0.312197, rel=1e-4)
    assert hm.nf_db(2.0) == pytest.approx(3.0103, abs=1e-4)
    with pytest.raises(hm.ModelError):
        hm.nf_db(0.9)
    with pytest.raises(hm.ModelError):
        hm.mixer_factor_dsb(-1e-18, 10.0)


# ---- worst band ------------------------------------------------------------------------------
def test_worst_band_both_orders():
    assert hm.worst_band({33: -12.0, 38: -14.0}) == (38, -14.0)
    assert hm.worst_band({38: -14.0, 33: -12.0}) == (38, -14.0)
    with pytest.raises(hm.ModelError):
        hm.worst_band({33: -12.0, 38: float("nan")})
    with pytest.raises(hm.ModelError):
        hm.worst_band({})


# ---- the bench's inputs ----------------------------------------------------------------------
def test_band_codes_from_the_band_table():
    codes = bench.band_codes((ROOT / "spice/bands.spice").read_text())
    assert set(codes) == {0, 33, 34, 36, 37, 38, 39, 40}
    assert all(0 <= c <= 7 for c in codes.values())
    with pytest.raises(bench.BenchError):
        bench.band_codes(".param code_b0=5 code_b33=3")


def test_read_wrdata_missing_and_garbled(tmp_path):
    with pytest.raises(bench.BenchError):
        bench.read_wrdata(tmp_path / "none.dat", "r")
    bad = tmp_path / "bad.dat"
    bad.write_text("1 2\n3 x\n5 6\n")
    with pytest.raises(bench.BenchError):
        bench.read_wrdata(bad, "r")
    short = tmp_path / "short.dat"
    short.write_text("1 2 3\n2 3 4\n3 4 5\n")
    with pytest.raises(bench.BenchError):
        bench.read_wrdata(short, "c c")


def test_mixer_levels_known_answer(tmp_path):
    """A made-up mixer run: offset 10 mV, baseband level 3 x the tank phasor, in segments."""
    tlo, nseg = 1 / 2.3e9, 92
    tseg = nseg * tlo
    t = np.linspace(0, 4 * tseg, 4 * nseg * 40 + 1)
    idx = np.arange(t.size)                  # segments by sample, free of rounding
    amp = np.select([idx <= k * nseg * 40 for k in (1, 2, 3)], [0.0, 0.05, 0.15], 0.25)
    vt = amp * np.sin(2 * np.pi * t / tlo)
    phasor = -1j * amp                       # the sine's phasor
    level = 0.01 + 0.01j + 3.0 * phasor
    np.savetxt(tmp_path / "mixtone.dat",
               np.column_stack([t, level.real, t, level.imag, t, vt]))
    (tmp_path / "mixtone_params.txt").write_text(f"tlo = {tlo}\ntseg = {tseg}\n")
    amps, gains, settle = bench.mix_tone_gains(tmp_path)
    assert amps == pytest.approx([0.05, 0.15, 0.25], rel=1e-3)
    assert [abs(g) for g in gains] == pytest.approx([3.0, 3.0, 3.0], rel=1e-3)
    assert settle < 1e-6


def test_lna_tone_known_answer_and_missing_params(tmp_path):
    trf, nseg = 1 / 2.3e9, 46
    tseg = nseg * trf
    t = np.linspace(0, 3 * tseg, 3 * nseg * 64 + 1)
    va = [0.004, 0.014, 0.025]
    idx = np.arange(t.size)                  # segments by sample, free of rounding
    env = np.select([idx <= nseg * 64, idx <= 2 * nseg * 64], va[:2], va[2])
    wave = 15.0 * env * np.cos(2 * np.pi * t / trf)
    np.savetxt(tmp_path / "lnatone_36.dat", np.column_stack([t, wave]))
    with pytest.raises(bench.BenchError):
        bench.lna_tone_gains(tmp_path, "lnatone_36", va)
    (tmp_path / "lnatone_36_params.txt").write_text(f"trf = {trf}\ntseg = {tseg}\n")
    gains = bench.lna_tone_gains(tmp_path, "lnatone_36", va)
    assert [abs(g) for g in gains] == pytest.approx([15.0] * 3, rel=1e-3)


def test_a_failing_simulation_fails_the_bench(tmp_path, monkeypatch):
    """A deck that ngspice can't run must raise, never give figures: the kit's init is there, so
    ngspice runs the deck and fails on the deck itself (an unknown subcircuit)."""
    kit = tmp_path / "kit"
    init = kit / "sky130A/libs.tech/ngspice/spinit"
    init.parent.mkdir(parents=True)
    init.write_text("* init for the test\nset ngbehavior=hsa\n")
    run = tmp_path / "run"
    run.mkdir()
    (run / "header.spice").write_text("* empty header\n")
    (run / "cells.spice").write_text("* empty netlist\n")
    monkeypatch.setenv("PDK_ROOT", str(kit))
    monkeypatch.setattr(bench, "DECKS", CASES)
    monkeypatch.setattr(bench, "LEVELS", ())
    env = {"SIGNOFF_DIR": str(run), "SIGNOFF_HEADER": str(run / "header.spice"),
           "SIGNOFF_NETLIST": str(run / "cells.spice")}
    with pytest.raises(bench.BenchError, match="ngspice brokendeck"):
        bench.run_deck("brokendeck", "", env)
    # ngspice ran: its log names the missing subcircuit
    assert "no_such_cell" in (run / "brokendeck.log").read_text().lower()


def test_the_bench_without_its_folder_exits_nonzero(monkeypatch, capsys):
    for key in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(key, raising=False)
    assert bench.main() == 1
    assert capsys.readouterr().out == ""
