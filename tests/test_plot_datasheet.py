# ------------------------------------------------------------------------------
# test_plot_datasheet.py   datasheet plot readers on small inputs
# ------------------------------------------------------------------------------

import importlib.util
import subprocess
import sys
from pathlib import Path

import matplotlib  # noqa: F401  a missing matplotlib fails here, never skips
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "doc" / "plot_datasheet.py"

_spec = importlib.util.spec_from_file_location("plot_datasheet", SCRIPT)
pd = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(pd)


# ---- tune points ----
@pytest.mark.parametrize("name", ["plot_tune_two_point.csv", "plot_tune_two_point_model.csv"],
                         ids=["without-model-column", "with-model-column"])
def test_known_kvco_read_back(name):
    trim, points = pd.read_tune_points(CASES / name)
    assert trim == 3
    assert sorted(points) == [(0, 7), (1, 7)]   # the trim 4 point left out
    found = pd.kvcos(points, name)
    assert found[0][7] == pytest.approx(-100e6, rel=1e-9)
    assert found[1][7] == pytest.approx(-150e6, rel=1e-9)


def test_missing_file_fails():
    with pytest.raises(pd.DataError, match="no such file"):
        pd.read_tune_points(CASES / "plot_absent.csv")


def test_garbled_line_fails():
    with pytest.raises(pd.DataError, match=r"plot_tune_garbled\.csv:3: f_mhz is not a number"):
        pd.read_tune_points(CASES / "plot_tune_garbled.csv")


# ---- phase noise ----
def test_noise_formula_matches_file():
    rows = pd.read_noise(CASES / "plot_noise_good.csv", pd.CORNER_KELVIN["tt"])
    assert float(pd.phase_noise(rows[0], 300.15, 1e6)) == pytest.approx(-125.77, abs=0.05)


def test_noise_file_against_formula_fails():
    with pytest.raises(pd.DataError, match="the file and the formula disagree"):
        pd.read_noise(CASES / "plot_noise_disagree.csv", pd.CORNER_KELVIN["tt"])


# ---- whole script ----
def test_empty_run_folder_stops_without_plots(tmp_path):
    spec, out = tmp_path / "spec", tmp_path / "out"
    spec.mkdir()
    run = subprocess.run([sys.executable, str(SCRIPT), str(spec), str(out), "test run"],
                         capture_output=True, text=True)
    assert run.returncode != 0
    assert "model_table_full.csv: no such file" in run.stderr
    assert not out.exists()


# ---- band steps ----
def test_band_steps_read_back():
    steps = pd.read_band_steps(CASES / "plot_band_steps_good.csv")
    t, f = steps["band_up"]["f_mhz"]
    assert list(t) == [101.0, 102.0] and list(f) == [1400.0, 1890.0]
    assert list(steps["band_down"]["peak_v"][1]) == [0.60, 0.95]


def test_band_steps_without_a_case_fail():
    with pytest.raises(pd.DataError, match="no record of band_down"):
        pd.read_band_steps(CASES / "plot_band_steps_no_down.csv")


def test_band_steps_garbled_value_fails(tmp_path):
    path = tmp_path / "cycles.csv"
    path.write_text((CASES / "plot_band_steps_good.csv").read_text().replace("1890.0", "18x0"))
    with pytest.raises(pd.DataError, match=r"cycles\.csv:3: a time or value is not a number"):
        pd.read_band_steps(path)
