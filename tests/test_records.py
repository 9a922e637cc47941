# ----------------------------------------------------------------------------------------------
# test_records.py -- known answers for the model's records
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
import records  # noqa: E402


def cubic_two_tones(a, a1=10.0, a3=-2.0):
    t = np.linspace(0, 800e-9, 400001)
    x = a * (np.cos(2 * np.pi * 5e6 * t) + np.cos(2 * np.pi * 7.5e6 * t))
    return t, a1 * x + a3 * x ** 3


def test_two_tone_intercept_of_a_known_cubic():
    # y = 10 x - 2 x^3: intercept amplitude sqrt(4/3 x 5) = 2.582 V a tone
    a = 0.05
    pin = hm.dbm_from_va(a)
    t, y = cubic_two_tones(a)
    fund, im3, iip3 = records.tone_intercept(t, y, 400e-9, 800e-9, (5e6, 7.5e6), pin)
    assert fund == pytest.approx(10 * a, rel=0.01)
    assert im3 == pytest.approx(0.75 * 2 * a ** 3, rel=0.01)
    assert iip3 == pytest.approx(hm.dbm_from_va(math.sqrt(4 / 3 * 5)), abs=0.05)


def test_two_tone_intercept_rises_with_a_weaker_cubic():
    t, y = cubic_two_tones(0.05, a3=-0.5)
    _, _, iip3 = records.tone_intercept(t, y, 400e-9, 800e-9, (5e6, 7.5e6), 0.0)
    t, y = cubic_two_tones(0.05, a3=-2.0)
    _, _, iip3_strong = records.tone_intercept(t, y, 400e-9, 800e-9, (5e6, 7.5e6), 0.0)
    assert iip3 - iip3_strong == pytest.approx(10 * math.log10(4), abs=0.05)   # 6.02 dB


def test_two_tone_without_distortion_or_outside_the_record_fails():
    t, y = cubic_two_tones(0.05, a3=0.0)
    with pytest.raises(bench.BenchError):
        records.tone_intercept(t, np.zeros_like(y), 400e-9, 800e-9, (5e6, 7.5e6), 0.0)
    with pytest.raises(bench.BenchError):
        records.tone_intercept(t, y, 600e-9, 1000e-9, (5e6, 7.5e6), 0.0)


def test_records_needs_a_model_run_folder(tmp_path, capsys):
    assert records.main(["records.py", "power", str(tmp_path), str(tmp_path / "p.csv")]) == 1
    assert records.main(["records.py", "nonsense", str(tmp_path), str(tmp_path / "p.csv")]) == 2
