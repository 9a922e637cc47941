# ----------------------------------------------------------------------------------------------
# test_cputable.py -- CPU table from a run folder, known answers
# ----------------------------------------------------------------------------------------------
import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import cputable  # noqa: E402

CONFIG = """
[[corner]]
name = "ss_hot"
[[corner]]
name = "ss_hot_low"
[[corner]]
name = "tt"
"""


def ngspice_log(seconds: str) -> str:
    return (f"\nNote: Compatibility modes selected: hs a\n\nCircuit: * run at tt\n\n"
            f"Total analysis time (seconds) = {seconds}\nTotal elapsed time (seconds) = 99\n")


def make_run(root: Path, rel: str, logs: dict[str, str]) -> None:
    d = root / rel
    d.mkdir(parents=True)
    for name, text in logs.items():
        (d / name).write_text(text)


@pytest.fixture
def cfg(tmp_path):
    p = tmp_path / "c.toml"
    p.write_text(CONFIG)
    return p


# ---- corners ----------------------------------------------------------------------------------
@pytest.mark.parametrize("order", [["ss_hot", "ss_hot_low"], ["ss_hot_low", "ss_hot"]])
def test_longest_corner_wins_in_both_orders(order):
    assert cputable.corner_of("ss_hot_low_band_33_edge_0", order) == "ss_hot_low"
    assert cputable.corner_of("ss_hot_band_33_edge_0", order) == "ss_hot"
    assert cputable.corner_of("ss_hot", order) == "ss_hot"
    with pytest.raises(cputable.CpuError):
        cputable.corner_of("ff_cold", order)
    with pytest.raises(cputable.CpuError):
        cputable.corner_of("ss_hotter", order)


def test_corners_follow_the_include(tmp_path):
    (tmp_path / "lim.toml").write_text('[[corner]]\nname = "tt"\n')
    (tmp_path / "c.toml").write_text(f'include = "{tmp_path / "lim.toml"}"\n'
                                     '[[corner]]\nname = "ss_hot_low"\n')
    assert sorted(cputable.corners(tmp_path / "c.toml")) == ["ss_hot_low", "tt"]


# ---- sums -------------------------------------------------------------------------------------
def test_known_sums_per_bench_and_corner(tmp_path, cfg):
    run = tmp_path / "run"
    make_run(run, "spec/conv/tt", {"run.log": ngspice_log("100.5"), "post.log": "gain_db = 33\n"})
    make_run(run, "spec/conv/tt_band_33_edge_0", {"run.log": ngspice_log("50")})
    make_run(run, "spec/conv/ss_hot_low_band_33_edge_1", {"run.log": ngspice_log("70")})
    # the model's folder: two deck logs and its command's own output
    make_run(run, "spec/model/ss_hot", {"ports.log": ngspice_log("20"),
                                        "mixtone.log": ngspice_log("5"),
                                        "command.log": "ngspice ports: exit 0\n"})
    make_run(run, "faults/tia_rf_width/run/spec/model/tt", {"ports.log": ngspice_log("30")})
    rows = cputable.table(cfg, run)
    assert rows[("", "conv", "tt")] == (2, pytest.approx(150.5))
    assert rows[("", "conv", "ss_hot_low")] == (1, pytest.approx(70.0))
    assert rows[("", "model", "ss_hot")] == (1, pytest.approx(25.0))
    assert rows[("tia_rf_width", "model", "tt")] == (1, pytest.approx(30.0))
    text = cputable.rst(rows)
    assert text.splitlines()[-2].split()[-1] == "276"      # 150.5 + 70 + 25 + 30


@pytest.mark.parametrize("rel, logs, message", [
    ("spec/tune/tt", {"run.log": "\nCircuit: * run at tt\n\nError: singular\n"}, "not one"),
    ("spec/tune/tt", {"run.log": ngspice_log("12.x5")}, "not a number"),
    ("spec/model/tt", {"command.log": "Traceback: no module\n"}, "no ngspice log"),
])
def test_a_log_without_a_readable_time_fails(tmp_path, cfg, rel, logs, message):
    # a run that printed no time, a garbled one, or a folder with no ngspice log at all
    run = tmp_path / "run"
    make_run(run, rel, logs)
    with pytest.raises(cputable.CpuError, match=message):
        cputable.table(cfg, run)


def test_a_missing_run_folder_fails(tmp_path, cfg):
    with pytest.raises(cputable.CpuError):
        cputable.table(cfg, tmp_path / "nothing")


def test_wall_from_the_report_and_a_missing_report(tmp_path, cfg):
    run = tmp_path / "run"
    make_run(run, "spec/tune/tt", {"run.log": ngspice_log("3")})
    (run / "report.json").write_text(json.dumps(
        {"checks": {"lock": {"seconds": 0.5}, "spec": {"seconds": 120.0}}}))
    assert cputable.wall_seconds(run) == pytest.approx(120.5)
    assert cputable.main(["cputable.py", str(cfg), str(run)]) == 0
    (run / "report.json").unlink()
    assert cputable.main(["cputable.py", str(cfg), str(run)]) == 1
    # a `signoff sim` folder has no report: --sim reads the logs alone
    assert cputable.main(["cputable.py", str(cfg), str(run), "--sim"]) == 0
