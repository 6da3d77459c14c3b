import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from benches import pump
from benches.kit import (
    KitError, NgspiceError, current_vector, find_mosfets, merge_fingers, merged_netlist, netlist_views, print_views,
    run_ngspice, subcircuits)

ROOT = Path(__file__).resolve().parents[1]

RC_DECK = """\
rc charge, {steps} steps
v1 in 0 pulse(0 1 0 1n 1n 1u 2u)
r1 in out 1k
c1 out 0 1n
.control
set num_threads=1
tran {step}n {stop}u 0 {step}n
print v(out)[length(v(out)) - 1]
.endc
.end
"""


def rc_deck(stop_us, step_ns=1):
    return RC_DECK.format(steps=int(stop_us * 1000 / step_ns), step=step_ns, stop=stop_us)


def test_good_deck_gives_log_and_cpu(tmp_path):
    log, cpu = run_ngspice(tmp_path, "rc", rc_deck(20))
    assert (tmp_path / "rc.sp").exists()
    assert "v(out)" in log
    assert cpu > 0


def test_failing_deck_raises(tmp_path):
    deck = "missing cell\nv1 in 0 1\nx1 in 0 no_such_cell\n.control\nop\n.endc\n.end\n"
    with pytest.raises(NgspiceError):
        run_ngspice(tmp_path, "broken", deck)


def test_missing_include_raises(tmp_path):
    deck = "missing include\n.include no_such_file.spice\nv1 in 0 1\nr1 in 0 1k\n.control\nop\n.endc\n.end\n"
    with pytest.raises(NgspiceError):
        run_ngspice(tmp_path, "broken", deck)


def test_parallel_runs_keep_their_own_cpu(tmp_path):
    # A long and a short run at once, each must get its own time, not the other's.
    long_folder, short_folder = tmp_path / "long", tmp_path / "short"
    long_folder.mkdir()
    short_folder.mkdir()
    with ThreadPoolExecutor(max_workers=2) as pool:
        long_job = pool.submit(run_ngspice, long_folder, "rc", rc_deck(400))
        short_job = pool.submit(run_ngspice, short_folder, "rc", rc_deck(10))
        long_cpu, short_cpu = long_job.result()[1], short_job.result()[1]
    assert 0 < short_cpu < long_cpu / 4


def test_pump_runner_fails_on_an_error_in_the_log(tmp_path):
    # ngspice exits 0 here, and only the pump bench's scan of the log sees the error.
    runner = object.__new__(pump.Runner)
    runner.base = tmp_path
    runner.cpu = {}
    deck = "bad vector\nv1 in 0 1\nr1 in 0 1k\n.control\nop\nlet x = v(no_such_node)\n.endc\n.end\n"
    with pytest.raises(pump.BenchError):
        runner.run("scan", deck)
    assert runner.cpu["scan"] >= 0


def test_netlist_views_tell_extracted_from_schematic():
    text = (ROOT / "tests/cases/netlist_views.spice").read_text()
    assert netlist_views(text) == {"ring_core": "extracted", "band_bank": "schematic"}


def test_netlist_views_marker_must_head_its_own_cell():
    text = (ROOT / "tests/cases/netlist_views.spice").read_text()
    swapped = text.replace("* ring_core, extracted", "* band_bank, extracted")
    assert netlist_views(swapped) == {"ring_core": "schematic", "band_bank": "schematic"}


def test_netlist_views_missing_cell_fails():
    text = (ROOT / "tests/cases/netlist_views.spice").read_text()
    with pytest.raises(KitError):
        netlist_views(text, ("ring_core", "mmd_cell"))


def test_print_views_counts_extracted(tmp_path, capsys):
    path = tmp_path / "netlist.spice"
    path.write_text((ROOT / "tests/cases/netlist_views.spice").read_text())
    print_views(path)
    out = capsys.readouterr().out
    assert "netlist: ring_core extracted, band_bank schematic" in out
    assert "extracted_cells = 1" in out


def test_print_views_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        print_views(tmp_path / "absent.spice")


def test_follower_fingers_found_in_an_extraction():
    text = (ROOT / "tests/cases/extracted_ring.spice").read_text()
    found = find_mosfets(text, "ring_core", "sky130_fd_pr__nfet_01v8_lvt", gate="VCTRL", source="VRING")
    # X1 has drain and source exchanged, so its current counts with the other sign; the
    # cascode (X3, same model, gate VCASG) and the ring device (X8) are not the follower.
    assert found == [("x0", 1), ("x1", -1), ("x2", 1)]


def test_pedestal_cascode_found_by_its_drain():
    text = (ROOT / "tests/cases/extracted_ring.spice").read_text()
    found = find_mosfets(text, "ring_core", "sky130_fd_pr__pfet_01v8", gate="VSS", drain="VRING")
    assert found == [("x4", 1), ("x5", -1)]


def test_follower_and_pedestal_found_in_the_schematic():
    text = (ROOT / "circuits/ring_core.spice").read_text()
    assert find_mosfets(text, "ring_core", "sky130_fd_pr__nfet_01v8_lvt", gate="VCTRL", source="VRING") == [
        ("xfollow", 1)]
    assert find_mosfets(text, "ring_core", "sky130_fd_pr__pfet_01v8", gate="VSS", drain="VRING") == [("xpcas", 1)]


def test_no_matching_device_fails():
    text = (ROOT / "tests/cases/extracted_ring.spice").read_text()
    with pytest.raises(KitError, match="no sky130_fd_pr__nfet_01v8_lvt"):
        find_mosfets(text, "ring_core", "sky130_fd_pr__nfet_01v8_lvt", gate="VBIAS", source="VRING")
    with pytest.raises(KitError, match="no subcircuit"):
        find_mosfets(text, "band_bank", "sky130_fd_pr__nfet_01v8_lvt", gate="VCTRL", source="VRING")


def test_summed_current_vector_adds_every_finger():
    saves, lets = current_vector("follower_id", "xvco.xring", "sky130_fd_pr__nfet_01v8_lvt", [("x0", 1), ("x1", -1)])
    assert saves == ["@m.xvco.xring.x0.msky130_fd_pr__nfet_01v8_lvt[id]",
                     "@m.xvco.xring.x1.msky130_fd_pr__nfet_01v8_lvt[id]"]
    assert lets == ["let follower_id = 0",
                    "let follower_id = follower_id + @m.xvco.xring.x0.msky130_fd_pr__nfet_01v8_lvt[id]",
                    "let follower_id = follower_id + @m.xvco.xring.x1.msky130_fd_pr__nfet_01v8_lvt[id]"]


SUMMED_DECK = """\
finger sum
.model nm nmos level=54 version=4.5
.subckt nfet d g s b
mnfet d g s b nm w=1u l=1u
.ends
.subckt cell top gate bottom
x0 top gate bottom bottom nfet
x1 bottom gate top bottom nfet
x2 top gate bottom bottom nfet
.ends
vtop top 0 1
vgate gate 0 1.2
xc top gate 0 cell
.control
{saves}
op
{lets}
print total i(vtop)
.endc
.end
"""


def test_summed_current_matches_the_supply_in_ngspice(tmp_path):
    # Three equal BSIM4 fingers, one with its drain and source exchanged, must give the supply's
    # current. With a sign for the exchanged finger the sum would be a third of it.
    cell = ".subckt cell top gate bottom\nx0 top gate bottom bottom nfet\nx1 bottom gate top bottom nfet\n" \
           "x2 top gate bottom bottom nfet\n.ends\n"
    devices = find_mosfets(cell, "cell", "nfet", gate="gate", drain="top")
    saves, lets = current_vector("total", "xc", "nfet", devices)
    log, _ = run_ngspice(tmp_path, "sum", SUMMED_DECK.format(saves="save " + " ".join(saves) + " i(vtop)",
                                                              lets="\n".join(lets)))
    values = dict(re.findall(r"(?m)^(total|i\(vtop\))\s*=\s*(\S+)", log))
    assert float(values["total"]) == pytest.approx(-float(values["i(vtop)"]), rel=1e-6)
    assert float(values["total"]) > 0


def test_parallel_fingers_merge_into_one_device_each_way_round():
    text = (ROOT / "tests/cases/extracted_ring.spice").read_text()
    merged = merge_fingers(text, ("ring_core",))
    library = subcircuits(merged)
    devices = [tokens for tokens in library["ring_core"][1] if tokens[0][0] in "xX"]
    follower = [tokens for tokens in devices if tokens[2] == "VCTRL"]
    assert follower == [["X0", "FDRAIN", "VCTRL", "VRING", "VRING", "sky130_fd_pr__nfet_01v8_lvt", "ad=1.45",
                         "as=1.45", "pd=10.58", "ps=10.58", "w=5", "l=0.3", "m=3"]]
    cascode = [tokens for tokens in devices if tokens[2] == "VSS" and "pfet" in tokens[5]]
    assert len(cascode) == 1 and cascode[0][-1] == "m=2"
    # resistors, capacitors and the devices without a twin stay as they were
    assert len(devices) == 14 - 3
    assert "Cw1 VRING VSS 3.4e-15" in merged
    assert find_mosfets(merged, "ring_core", "sky130_fd_pr__nfet_01v8_lvt", gate="VCTRL", source="VRING") == [
        ("x0", 1)]


def test_merged_fingers_keep_junction_sums():
    text = ("* cell, extracted by Magic\n.subckt cell a b vss\n"
            "X0 a b vss vss nmodel_fet ad=0.2 as=0.4 pd=1 ps=2 w=1 l=0.15\n"
            "X1 vss b a vss nmodel_fet ad=0.6 as=0.3 pd=3 ps=1.5 w=1 l=0.15 m=2\n"
            "X2 a b vss vss nmodel_fet ad=0.2 as=0.4 pd=1 ps=2 w=2 l=0.15\n.ends cell\n")
    merged = subcircuits(merge_fingers(text, ("cell",)))["cell"][1]
    assert len(merged) == 2
    values = dict(token.split("=") for token in merged[0][6:])
    # drain a: 0.2 from X0 and 0.3 twice from X1 (its source side), over m = 3
    assert float(values["m"]) == 3
    assert float(values["ad"]) * 3 == pytest.approx(0.2 + 2 * 0.3)
    assert float(values["as"]) * 3 == pytest.approx(0.4 + 2 * 0.6)
    assert float(values["pd"]) * 3 == pytest.approx(1 + 2 * 1.5)
    assert merged[1][-1] == "m=1"


def test_schematic_cells_are_not_merged():
    text = (ROOT / "tests/cases/netlist_views.spice").read_text()
    bank = text[text.index("* band_bank"):]
    assert merge_fingers(text).endswith(bank)
    text = (ROOT / "tests/cases/extracted_ring.spice").read_text()
    assert merge_fingers(merge_fingers(text, ("ring_core",)), ("ring_core",)) == merge_fingers(text, ("ring_core",))


def test_merged_netlist_counts_devices(tmp_path):
    source = tmp_path / "netlist.spice"
    source.write_text((ROOT / "tests/cases/extracted_ring.spice").read_text()
                      + ".subckt band_bank P1 VSS\nX0 P1 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends\n")
    path, counts = merged_netlist(source, tmp_path / "run")
    assert path.is_file()
    assert counts == {"ring_core": (14, 11), "band_bank": (1, 1)}
