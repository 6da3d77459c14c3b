import pytest

from benches.loop import (BenchError, characterisation_subckts, control_nets, element,
                          read_subckts, ring_split, settling_subckts, tie_floating)

RING = """
.subckt ring_core VCTRL P1 P2 P3 CKV VRING IPED VDD VSS
XFOLLOW FDRAIN VCTRL VRING VRING sky130_fd_pr__nfet_01v8_lvt L=0.3 W=5 $ follower
XCASC VDD VDD FDRAIN FDRAIN sky130_fd_pr__nfet_01v8_lvt L=0.3 W=5
XPED VRING IPED VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=2
XDECAP VRING VSS sky130_fd_pr__cap_mim_m3_1 W=22 L=22
XN1 P2 P1 VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1
XP1 P2 P1 VRING VRING sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2
XN2 P3 P2 VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1
XP2 P3 P2 VRING VRING sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2
XN3 P1 P3 VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1
XP3 P1 P3 VRING VRING sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2
XCOUPLE P3 BIAS sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XNO CKV BIAS VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2
XPO CKV BIAS VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=4
CWIRER VRING VSS 5f
.ends ring_core
.subckt band_bank P1 P2 P3 BAND0 VSS
XC P1 S sky130_fd_pr__cap_mim_m3_1 W=1.6 L=1.6
XS S BAND0 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
.ends band_bank
.subckt vco VCTRL BAND0 IPED CKV VDD VSS
XRING VCTRL P1 P2 P3 CKV VRING IPED VDD VSS ring_core
XBANK P1 P2 P3 BAND0 VSS band_bank
.ends vco
.subckt pll_core REF N4 N3 N2 N1 N0 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 OFFSET_EN
+ OFFSET_SCALE1 OFFSET_SCALE0 BIAS_EN BAND0 DIV VCTRL CKV VDD VSS
x_vco VCTRL BAND0 IPED CKV VDD VSS vco
x_mmd CKV N4 N3 N2 N1 N0 DIV VDD VSS mmd
Rped IPED VSS 100k
Cwire_ckb CKB VSS 15f m=1
.ends
"""


@pytest.fixture
def subckts():
    return read_subckts(RING)


def names(lines):
    return sorted(line.split()[0] for line in lines)


def test_ring_split_keeps_the_supply_on_its_side(subckts):
    seeds, supply, ring = ring_split(subckts)
    assert seeds == {"P1", "P2", "P3", "CKV"}
    assert names(supply) == ["CWIRER", "XCASC", "XDECAP", "XFOLLOW", "XPED"]
    assert names(ring) == ["XCOUPLE", "XN1", "XN2", "XN3", "XNO", "XP1", "XP2", "XP3", "XPO"]


def test_a_ring_without_vring_port_fails(subckts):
    subckts["ring_core"].ports[5] = "VFEED"
    with pytest.raises(BenchError):
        ring_split(subckts)


def test_element_nodes():
    assert element("XFOLLOW FDRAIN VCTRL VRING VRING sky130_fd_pr__nfet_01v8_lvt L=0.3") == \
        (["FDRAIN", "VCTRL", "VRING", "VRING"], "sky130_fd_pr__nfet_01v8_lvt")
    assert element("Cwire_ckb CKB VSS 15f m=1") == (["CKB", "VSS"], None)
    with pytest.raises(BenchError):
        element("Kcouple L1 L2 0.5")


def test_nets_with_only_capacitors_are_tied():
    lines = ["Cwire_ckb CKB VSS 15f", "Rload OUT VSS 1k", "Cload OUT VSS 1p"]
    assert tie_floating(lines, "VSS") == ["Rtie_CKB CKB VSS 1G"]


def test_settling_subckts_replace_the_ring_and_drop_the_divider(subckts):
    text = settling_subckts(subckts, [0.0, 1.0, 0.0], [0.0, 1e-4, 0.0])
    assert "Bring_load VRING VSS" in text and "Bring_frequency CKV VSS" in text
    assert "XFOLLOW" in text and "XN1 " not in text and "mmd" not in text
    assert "x_vco VCTRL BAND0 IPED CKV VDD VSS vco_behavioural" in text


def test_characterisation_cuts_vring_into_two_ports(subckts):
    text = characterisation_subckts(subckts)
    assert "XRING_supply VCTRL P1 P2 P3 CKV RING_FEED IPED VDD VSS ring_supply" in text
    assert "XRING_alone VCTRL P1 P2 P3 CKV RING_LOAD IPED VDD VSS ring_alone" in text


def test_control_nets_by_name(subckts):
    nets = control_nets(subckts["pll_core"].ports, {"band": 1, "code": 26}, 1.8)
    code = [nets[f"CODE{k}"] for k in range(6, -1, -1)]
    assert code == ["0", "0", "vdda", "vdda", "0", "vdda", "0"]
    assert nets["BAND0"] == "vdda" and nets["OFFSET_EN"] == "vdda" and nets["N3"] == "n3"


def test_unknown_port_and_oversized_code_fail(subckts):
    with pytest.raises(BenchError):
        control_nets(subckts["pll_core"].ports + ["SPARE"], {"band": 1, "code": 26}, 1.8)
    with pytest.raises(BenchError):
        control_nets(subckts["pll_core"].ports, {"band": 1, "code": 128}, 1.8)
