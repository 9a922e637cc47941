# ----------------------------------------------------------------------------------------------
# test_nf290.py -- known answers of the 290 K noise figure
# ----------------------------------------------------------------------------------------------
# Unit cases, and ngspice runs of tests/cases/nf_case.sp at -40 C and 85 C.
import math
import subprocess
from pathlib import Path

import pytest

import nf290

K = 1.380649e-23
CASE = Path(__file__).parent / "cases" / "nf_case.sp"


def test_nf_matched_source_only():
    # only the source's own noise, at any source temperature: 0 dB
    for tc in (-40.0, 27.0, 85.0):
        assert abs(nf290.nf_db(4 * K * (tc + 273.15) * 100, 100, tc)) < 1e-9


def test_nf_known_3db():
    # input noise = own + one 290 K source's worth: F = 2
    tc = 85.0
    vn2 = 4 * K * (tc + 273.15) * 100 + 4 * K * 290 * 100
    assert abs(nf290.nf_db(vn2, 100, tc) - 10 * math.log10(2)) < 1e-9


def test_nf_not_referred_would_differ():
    # the same input noise read as if the source were at 290 K gives another answer (by 0.5 dB)
    tc = 85.0
    vn2 = 4 * K * (tc + 273.15) * 100 + 4 * K * 290 * 100
    raw = 10 * math.log10(vn2 / (4 * K * 290 * 100))
    assert raw - nf290.nf_db(vn2, 100, tc) > 0.4


def test_nf_below_source_fails():
    with pytest.raises(ValueError, match="below 1"):
        nf290.nf_db(0.5 * 4 * K * 300 * 100, 100, 26.85)


def test_inputs_missing_or_garbled(tmp_path):
    p = tmp_path / "nf_input.txt"
    p.write_text("inoise_v2_per_hz = 1e-18\nsource_ohm = 100\n")
    with pytest.raises(ValueError, match="missing"):
        nf290.read_inputs(p)
    p.write_text("inoise_v2_per_hz = \nsource_ohm = 100\nsource_temp_c = 27\n")
    with pytest.raises(ValueError, match="not a number"):
        nf290.read_inputs(p)


def test_main_temperature_must_agree(tmp_path, monkeypatch, capsys):
    (tmp_path / "nf_input.txt").write_text(
        "inoise_v2_per_hz = 2e-18\nsource_ohm = 100\nsource_temp_c = 85\n")
    monkeypatch.setenv("SIGNOFF_TEMP", "-40")
    assert nf290.main(["nf290.py", str(tmp_path)]) == 1
    monkeypatch.delenv("SIGNOFF_TEMP")
    assert nf290.main(["nf290.py", str(tmp_path)]) == 1
    monkeypatch.setenv("SIGNOFF_TEMP", "85")
    assert nf290.main(["nf290.py", str(tmp_path)]) == 0
    assert "nf_db = " in capsys.readouterr().out


@pytest.mark.parametrize("temp", [-40, 85])
@pytest.mark.parametrize("dut,expected", [(1, 0.0), (2, 10 * math.log10(2))])
def test_nf_decks(tmp_path, monkeypatch, capsys, temp, dut, expected):
    deck = CASE.read_text().replace("@TEMP@", str(temp)).replace("@DUT@", str(dut))
    (tmp_path / "case.sp").write_text(deck)
    run = subprocess.run(["ngspice", "-b", "case.sp"], cwd=tmp_path, capture_output=True,
                         text=True, timeout=60)
    assert run.returncode == 0, run.stdout + run.stderr
    monkeypatch.setenv("SIGNOFF_TEMP", str(temp))
    assert nf290.main(["nf290.py", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    value = float(out.split("nf_db =")[1])
    assert abs(value - expected) < 0.02, out
