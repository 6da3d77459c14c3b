from pathlib import Path

import pytest

from benches.loop import (BenchError, characterisation_subckts, control_nets, element,
                          inner_nets, read_subckts, ring_segments,
                          ring_split, settling_subckts, tie_floating)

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


def test_trim_legs_tied_to_mid_scale():
    legs = [f"THERM{k}N" for k in range(7, 0, -1)] + [f"FINE{k}" for k in range(3, -1, -1)]
    nets = control_nets(legs, {"band": 1}, 1.8)
    # code 64: coarse code 4, fine code 0
    assert [nets[name] for name in legs] == ["vdda"] * 3 + ["0"] * 8


def test_unknown_port_and_oversized_code_fail(subckts):
    with pytest.raises(BenchError):
        control_nets(subckts["pll_core"].ports + ["SPARE"], {"band": 1, "code": 26}, 1.8)
    with pytest.raises(BenchError):
        control_nets(subckts["pll_core"].ports, {"band": 1, "code": 128}, 1.8)


# Magic's flat extraction: wire capacitors between any two nets

EXTRACTED = Path(__file__).parent / "cases" / "ring_core_extracted.spice"
SUPPLY_DEVICES = ["X0", "X1", "X10", "X11", "X2", "X3", "X4", "X5", "X6", "X7", "X8", "X9"]


@pytest.fixture
def extracted():
    return read_subckts(EXTRACTED.read_text())


def by_name(lines):
    return {line.split()[0]: line for line in lines}


def test_extracted_split_never_grows_through_wire_capacitors(extracted):
    seeds, supply, ring = ring_split(extracted)
    assert seeds == {"P1", "P2", "P3", "CKV"}
    assert names(supply) == sorted(SUPPLY_DEVICES + ["Cw4", "Cw7"])
    assert names(ring) == sorted([f"X{k}" for k in range(12, 24)]
                                 + ["Cw0", "Cw1", "Cw2", "Cw3", "Cw5", "Cw6"])


def test_extracted_joining_capacitors_end_on_vss(extracted):
    _, supply, ring = ring_split(extracted)
    lines = by_name(ring)
    assert lines["Cw1"] == "Cw1 P2 VSS 0.31e-15"
    assert lines["Cw2"] == "Cw2 a_415_90# VSS 0.22e-15"
    assert lines["Cw5"] == "Cw5 CKV VSS 0.12e-15"
    # to a port or within the ring they are kept as drawn
    assert lines["Cw3"] == "Cw3 P3 VRING 1.7e-15"
    assert lines["Cw6"] == "Cw6 P1 P2 0.4e-15"
    ring_nets = {node for line in ring for node in element(line)[0]}
    supply_nets = {node for line in supply for node in element(line)[0]}
    ports = set(extracted["ring_core"].ports)
    assert ring_nets & supply_nets <= ports


def test_growing_through_wire_capacitors_would_join_the_halves(extracted):
    # the same couplings drawn as kit MIM caps are grown through
    cell = extracted["ring_core"]
    kit = {"Cw1": "XM1 P2 VFEED", "Cw2": "XM2 a_415_90# PBIAS", "Cw5": "XM5 CKV a_122_40#"}
    cell.lines = [f"{kit[line.split()[0]]} sky130_fd_pr__cap_mim_m3_1 w=2 l=2"
                  if line.split()[0] in kit else line for line in cell.lines]
    _, supply, _ = ring_split(extracted)
    assert "X5" not in names(supply) and "X8" not in names(supply)


def test_extracted_characterisation_cuts_vring(extracted):
    text = characterisation_subckts(extracted)
    cells = read_subckts(text)
    supply_nets = {node for line in cells["ring_supply"].lines for node in element(line)[0]}
    alone_nets = {node for line in cells["ring_alone"].lines for node in element(line)[0]}
    assert {"VFEED", "PBIAS", "a_122_40#"} <= supply_nets
    assert not {"VFEED", "PBIAS", "a_122_40#"} & alone_nets
    assert "XRING_alone VCTRL P1 P2 P3 CKV RING_LOAD IPED VDD VSS ring_alone" in text


def test_extracted_settling_keeps_the_supply_side(extracted):
    text = settling_subckts(extracted, [0.0, 1.0, 0.0], [0.0, 1e-4, 0.0])
    cell = read_subckts(text)["ring_behavioural"]
    assert names(cell.lines) == sorted(SUPPLY_DEVICES + ["Cw4", "Cw7", "Bring_load",
                                                         "Bring_frequency", "Rtie_P1", "Rtie_P2",
                                                         "Rtie_P3"])


PLL_STUB = """
.subckt pll_core REF DIV VCTRL CKV N4 N3 N2 N1 N0 BAND0 VDD VSS
x_pfd REF DIV UP UPB DN DNB VDD VSS pfd
x_filter VCTRL_PUMP C1TOP VCTRL VSS loop_filter
x_vco VCTRL BAND0 IPED CKV VDD VSS vco
x_mmd CKV N4 N3 N2 N1 N0 DIV VDD VSS mmd
.ends
"""


@pytest.mark.parametrize("ring_text", [RING, EXTRACTED.read_text()], ids=["schematic", "extracted"])
def test_inner_nets_on_both_views(ring_text):
    circuits = Path(__file__).parents[1] / "circuits"
    subckts = read_subckts(ring_text, *((circuits / f"{cell}.spice").read_text()
                                        for cell in ("pfd", "loop_filter", "mmd")), PLL_STUB)
    inner = inner_nets(subckts, 1.8)
    assert inner["ring_nodes"] == ["xpll.x_vco.p1", "xpll.x_vco.p2", "xpll.x_vco.p3"]
    assert inner["vring"] == "xpll.x_vco.vring"
    assert inner["c1top"] == "xpll.c1top" and inner["up"] == "xpll.up"
    assert len(inner["detector_flops"]) == 2


def test_ring_sweep_segments():
    segments = ring_segments([1.27, 1.32, 1.37])
    assert segments[0] == pytest.approx((0.0, 12e-9, 24e-9))
    assert segments[1] == pytest.approx((24e-9, 30e-9, 42e-9))
    assert segments[2] == pytest.approx((42e-9, 48e-9, 60e-9))


