# ----------------------------------------------------------------------------------------------
# test_gateres.py -- gate resistance in series, known answers
# ----------------------------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import gateres  # noqa: E402

TCL = """
set RGATE(m1)      1.62   ;# ohm a side, typical
set RGATE(m2)      3.10
set RGATE(mp)     25.0
set RGATE_HI(m1)   2.05
"""
NET = """.subckt lna rfp rfn outp outn gp gn vcas mgp mgn vdd vss
XM1P0 dp0 gp rfp vss sky130_fd_pr__nfet_01v8 L=0.15 W=30 nf=12
XM1P1 dp1 gp rfp vss sky130_fd_pr__nfet_01v8 L=0.15 W=30 nf=12
XM1N0 dn0 gn rfn vss sky130_fd_pr__nfet_01v8 L=0.15 W=30 nf=12
XM2P0 outp vcas dp0 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=20 nf=8
XM2N0 outn vcas dn0 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=20 nf=8
XMPP rfn mgp vdd vdd sky130_fd_pr__pfet_01v8 L=0.25 W=10 nf=4
XMPN rfp mgn vdd vdd sky130_fd_pr__pfet_01v8 L=0.25 W=10 nf=4
XCCP rfp gn sky130_fd_pr__cap_mim_m3_1 W=25 L=25 MF=4 m=4
.ends
"""


def test_counts_read_and_refused():
    assert gateres.counts(TCL, "RGATE") == {"m1": 1.62, "m2": 3.10, "mp": 25.0}
    with pytest.raises(gateres.GateError, match="RGATE_HI\\(m2\\): 0 lines"):
        gateres.counts(TCL, "RGATE_HI")
    with pytest.raises(gateres.GateError, match="not a number"):
        gateres.counts(TCL.replace("1.62", "1.6x"), "RGATE")
    with pytest.raises(gateres.GateError, match="2 lines"):
        gateres.counts(TCL + "set RGATE(mp) 30\n", "RGATE")
    with pytest.raises(gateres.GateError, match="not positive"):
        gateres.counts(TCL.replace("25.0", "0"), "RGATE")


def test_one_resistor_a_side_before_the_gates():
    out = gateres.with_gate_r(NET, {"m1": 1.5, "m2": 3.0, "mp": 20.0})
    lines = out.splitlines()
    # both p segments on the p side's inner gate, the n segment on the n side's
    assert lines[1].split()[2] == "gp_rgm10" and lines[2].split()[2] == "gp_rgm10"
    assert lines[3].split()[2] == "gn_rgm11"
    assert lines[4].split()[2] == "vcas_rgm20" and lines[5].split()[2] == "vcas_rgm21"
    assert lines[6].split()[2] == "mgp_rgmp0" and lines[7].split()[2] == "mgn_rgmp1"
    assert "Rgm10 gp gp_rgm10 1.5" in lines and "Rgm11 gn gn_rgm11 1.5" in lines
    assert "Rgmp0 mgp mgp_rgmp0 20.0" in lines
    assert lines[-1] == ".ends"
    # the CCC keeps the gate net itself: the resistor sits between it and the fingers
    assert "XCCP rfp gn" in out


def test_a_device_on_another_gate_net_fails():
    with pytest.raises(gateres.GateError, match="not gp"):
        gateres.with_gate_r(NET.replace("XM1P1 dp1 gp", "XM1P1 dp1 gx"),
                            {"m1": 1.5, "m2": 3.0, "mp": 20.0})
    with pytest.raises(gateres.GateError, match="no device"):
        gateres.with_gate_r(NET.replace("XMPN", "XQPN"), {"m1": 1.5, "m2": 3.0, "mp": 20.0})


def test_a_run_without_values_fails(tmp_path):
    with pytest.raises(gateres.GateError):
        gateres.nf(tmp_path, "ss_hot")
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec/values.csv").write_text(
        "row,where,value,unit,netlist\nlna_nf,ss_hot,4.2419,dB,schematic\n")
    assert gateres.nf(tmp_path, "ss_hot") == pytest.approx(4.2419)
    with pytest.raises(gateres.GateError, match="no lna_nf at ss_hot_low"):
        gateres.nf(tmp_path, "ss_hot_low")
