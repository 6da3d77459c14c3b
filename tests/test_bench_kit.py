from concurrent.futures import ThreadPoolExecutor

import pytest

from benches import pump
from pathlib import Path

from benches.kit import KitError, NgspiceError, netlist_views, print_views, run_ngspice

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
