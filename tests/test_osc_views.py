import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("osc_views", ROOT / "scripts/osc_views.py")
osc_views = importlib.util.module_from_spec(spec)
spec.loader.exec_module(osc_views)


def bench_log(path, scale, extracted_cells):
    lines = ["run: osc bench", f"extracted_cells = {extracted_cells}"]
    for band in range(osc_views.BANDS):
        lines += [f"f_b{band:02d}_lo_ghz = {scale * (0.5 + 0.01 * band):.4f}",
                  f"f_b{band:02d}_hi_ghz = {scale * (1.5 - 0.05 * band):.4f}"]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


def test_ratio_is_extracted_over_schematic(tmp_path):
    extracted = osc_views.figures(bench_log(tmp_path / "e.log", 0.8, 2))
    schematic = osc_views.figures(bench_log(tmp_path / "s.log", 1.0, 0))
    rows = osc_views.ratios(extracted, schematic)
    assert len(rows) == osc_views.BANDS
    for band, low, high in rows:
        assert low == pytest.approx(0.8, abs=2e-3)
        assert high == pytest.approx(0.8, abs=2e-3)


def test_views_are_told_apart(tmp_path):
    for cells, view in ((2, "extracted"), (0, "schematic"), (1, "mixed")):
        log = bench_log(tmp_path / f"{cells}.log", 1.0, cells)
        assert osc_views.view_of(osc_views.figures(log), log) == view


def test_missing_band_fails(tmp_path):
    extracted = osc_views.figures(bench_log(tmp_path / "e.log", 0.8, 2))
    schematic = osc_views.figures(bench_log(tmp_path / "s.log", 1.0, 0))
    del schematic["f_b07_hi_ghz"]
    with pytest.raises(ValueError):
        osc_views.ratios(extracted, schematic)


def test_empty_or_missing_log_fails(tmp_path):
    empty = tmp_path / "empty.log"
    empty.write_text("garbled\n")
    with pytest.raises(ValueError):
        osc_views.figures(empty)
    with pytest.raises(FileNotFoundError):
        osc_views.figures(tmp_path / "absent.log")


def test_main_refuses_a_run_of_the_wrong_view(tmp_path, monkeypatch):
    bench_log(tmp_path / "extracted/tt/command.log", 0.8, 0)
    bench_log(tmp_path / "schematic/tt/command.log", 1.0, 0)
    monkeypatch.setattr("sys.argv", ["osc_views.py", str(tmp_path), "tt"])
    with pytest.raises(SystemExit):
        osc_views.main()
