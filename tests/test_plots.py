import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest
from PIL import Image

from klaxon import MeasurementError
from klaxon import plots
from synthetic import tone
from test_settling import SAMPLES, settling_record
from test_spectrum import record as sfdr_record

ROOT = Path(__file__).parents[1]
CASES = ROOT / "tests" / "cases" / "plots"
REVISION = "0123abc"
CELLS = "* The cells of bench {bench}\n* sh_core, extracted by Magic\n"


@pytest.fixture
def runs(tmp_path):
    """A spec folder of the test cases, with transistor records made for the test."""
    folder = tmp_path / "spec"
    shutil.copytree(CASES, folder)
    sfdr = folder / "sfdr" / "tt"
    sfdr.mkdir(parents=True)
    sfdr_record(sfdr, tone(128, 61, 0.6) + tone(128, 7, 1e-4))
    (sfdr / "cells.spice").write_text(CELLS.format(bench="sfdr"))
    settling = folder / "settling" / "tt"
    settling.mkdir(parents=True)
    settling_record(settling / "settling.txt", SAMPLES)
    (settling / "cells.spice").write_text(CELLS.format(bench="settling"))
    return folder


@pytest.fixture
def gds(tmp_path):
    """A top cell with one box on every layer that the picture shows."""
    drawing = db.Layout()
    drawing.dbu = 0.001
    top = drawing.create_cell(plots.TOP)
    for number, ((layer, datatype), _) in enumerate(plots.LAYERS.values()):
        top.shapes(drawing.layer(layer, datatype)).insert(db.Box(number * 2000, 0, number * 2000 + 1500, 8000))
    path = tmp_path / "sh_core.gds"
    drawing.write(str(path))
    return path


def metadata(path):
    with Image.open(path) as image:
        return image.text, image.size


@pytest.mark.parametrize("curve", [plots.spectrum, plots.settling, plots.switch_resistance, plots.stress])
def test_curve_carries_its_origin(tmp_path, runs, curve):
    path = curve(runs, tmp_path, REVISION)
    text, (width, _) = metadata(path)
    assert text["Software"] == plots.SOFTWARE
    assert REVISION in text["Description"]
    assert any(view in text["Description"] for view in ("schematic", "extracted", "model"))
    assert width == 640
    assert path.stat().st_size < 150_000


def test_layout_carries_its_origin(tmp_path, gds):
    text, (width, _) = metadata(plots.layout(gds, tmp_path, REVISION))
    assert text["Software"] == plots.SOFTWARE
    assert REVISION in text["Description"]
    assert width == 640


def test_layout_without_a_layer_fails(tmp_path):
    drawing = db.Layout()
    top = drawing.create_cell(plots.TOP)
    top.shapes(drawing.layer(68, 20)).insert(db.Box(0, 0, 1000, 1000))
    drawing.write(str(tmp_path / "bare.gds"))
    with pytest.raises(MeasurementError, match="draws nothing on diff"):
        plots.layout(tmp_path / "bare.gds", tmp_path, REVISION)


def test_missing_model_record_fails(tmp_path, runs):
    (runs / "model" / "tt" / "model_4096.txt").unlink()
    with pytest.raises(MeasurementError, match="model_4096.txt does not exist"):
        plots.spectrum(runs, tmp_path, REVISION)
    assert not (tmp_path / "spectrum.png").exists()


def test_short_model_record_fails(tmp_path, runs):
    path = runs / "model" / "tt" / "model_4096.txt"
    path.write_text("".join(path.read_text().splitlines(keepends=True)[:-1]))
    with pytest.raises(MeasurementError, match="4095 values, not 4096"):
        plots.spectrum(runs, tmp_path, REVISION)


def test_missing_ron_fails(tmp_path, runs):
    (runs / "model" / "ss_hot" / "ron.txt").unlink()
    with pytest.raises(MeasurementError, match="ron.txt does not exist"):
        plots.switch_resistance(runs, tmp_path, REVISION)
    assert not (tmp_path / "switch_resistance.png").exists()


def test_ron_without_a_view_fails(tmp_path, runs):
    path = runs / "model" / "tt" / "ron.txt"
    path.write_text(path.read_text().replace(", view schematic", ""))
    with pytest.raises(MeasurementError, match="naming one view"):
        plots.switch_resistance(runs, tmp_path, REVISION)


@pytest.mark.parametrize("garble, message", [
    (lambda text: text.replace("1.7000", "1.7O00", 1), "garbled"),
    (lambda text: text.replace("excess_mv = 80", "excess_mv = 95"), "peaks 80.00 mV"),
    (lambda text: text.split("worst")[0], "truncated"),
    (lambda text: text.replace("role input        2", "role input        3"), "census"),
])
def test_garbled_stress_table_fails(tmp_path, runs, garble, message):
    path = runs / "stress" / "ss_cold" / "post.log"
    path.write_text(garble(path.read_text()))
    with pytest.raises(MeasurementError, match=message):
        plots.stress(runs, tmp_path, REVISION)
    assert not (tmp_path / "stress.png").exists()


def test_stress_read_as_excess_over_vdd():
    vdd, rows = plots.read_stress(CASES / "stress" / "ss_cold" / "post.log")
    assert vdd == 1.62
    assert max(peak for _, _, peak in rows) - vdd == pytest.approx(0.08)


def test_run_without_a_view_fails(tmp_path, runs):
    (runs / "settling" / "tt" / "cells.spice").unlink()
    with pytest.raises(MeasurementError, match="view of its run is unknown"):
        plots.settling(runs, tmp_path, REVISION)


def test_command_fails_on_a_missing_record_and_draws_the_rest(tmp_path, runs, gds):
    (runs / "model" / "tt" / "model_4096.txt").unlink()
    out = tmp_path / "doc"
    done = subprocess.run([sys.executable, "-m", "klaxon.plots", "--revision", REVISION, "--runs", str(runs),
                           "--layout", str(gds), "--out", str(out)], capture_output=True, text=True, cwd=ROOT)
    assert done.returncode != 0
    assert "1 of 5 curves were not drawn" in done.stderr and "model_4096.txt" in done.stderr
    assert sorted(path.name for path in out.iterdir()) == ["settling.png", "sh_core_layout.png", "stress.png",
                                                           "switch_resistance.png"]
