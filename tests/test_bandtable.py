# ----------------------------------------------------------------------------------------------
# test_bandtable.py -- known answers of the band-code choice
# ----------------------------------------------------------------------------------------------
import numpy as np
import pytest

import bandtable
from measure import MeasureError
from test_measure import FREQ, rlc, write_wrdata

# ---- synthetic tune data ---------------------------------------------------------------------
# code k peaks at PEAKS[k] at tt; the other corners sit SHIFT away, Q 12, flat gain 5
PEAKS = [1.70e9, 1.80e9, 1.90e9, 2.00e9, 2.15e9, 2.35e9, 2.60e9, 2.90e9]
SHIFT = {"tt": 1.0, "ss_hot": 0.95, "ss_cold": 0.95, "ff_cold": 1.06}


def synth(order=(0, 1, 2, 3, 4, 5, 6, 7)):
    data = {}
    for slot, code in enumerate(order):
        data[code] = {c: (FREQ, np.abs(rlc(FREQ, PEAKS[slot] * k, 5.0, 12)))
                      for c, k in SHIFT.items()}
    return data


def write(folder, data):
    for code, corners in data.items():
        for corner, (freq, mag) in corners.items():
            (folder / corner).mkdir(parents=True, exist_ok=True)
            write_wrdata(folder / corner / f"tune_{code}.dat", freq,
                         [mag.astype(complex), np.full(freq.size, 100 + 0j)])


# ---- choice ----------------------------------------------------------------------------------
def test_known_choice():
    _, chosen = bandtable.choose(synth())
    # band 38 (2.57-2.62 GHz) sits between the tt peak of code 6 (2.60) and its ss peak (2.47)
    assert chosen[38] == 6
    assert chosen[0] == 5                     # 2.35 GHz is nearest 2.30 GHz
    assert chosen[39] in (1, 2)


def test_worst_is_the_least_of_corners_and_edges():
    data = synth()
    table, _ = bandtable.choose(data)
    vals = [20 * np.log10(np.interp(f, *data[6][c])) for c in SHIFT for f in (2.57e9, 2.62e9)]
    assert table[38][6] == pytest.approx(min(vals), abs=1e-9)
    assert table[38][6] < 20 * np.log10(np.interp(2.60e9, *data[6]["tt"])) - 3


def test_codes_in_either_order():
    # the same responses under swapped code numbers give the swapped choice
    order = (7, 6, 5, 4, 3, 2, 1, 0)
    _, chosen = bandtable.choose(synth(order))
    assert chosen[38] == order[6]
    assert chosen[0] == order[5]


def test_round_trip_files(tmp_path):
    write(tmp_path, synth())
    _, chosen = bandtable.choose(bandtable.load(tmp_path))
    assert chosen[40] == bandtable.choose(synth())[1][40]


def test_missing_corner_fails(tmp_path):
    write(tmp_path, synth())
    (tmp_path / "ff_cold" / "tune_3.dat").unlink()
    with pytest.raises(MeasureError, match="missing"):
        bandtable.load(tmp_path)


def test_garbled_file_fails(tmp_path):
    write(tmp_path, synth())
    (tmp_path / "tt" / "tune_0.dat").write_text("1 2 3\n4 five 6\n")
    with pytest.raises(MeasureError):
        bandtable.load(tmp_path)


def test_edge_outside_sweep_fails():
    narrow = FREQ[FREQ < 2.5e9]
    data = {k: {c: (narrow, v[1][:narrow.size]) for c, v in d.items()} for k, d in synth().items()}
    with pytest.raises(MeasureError, match="outside"):
        bandtable.choose(data)
