import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from klaxon import MeasurementError
from klaxon.loop import main, margin, read_loop
from synthetic import write_record

ROOT = Path(__file__).parents[1]
CASE = ROOT / "tests" / "cases" / "loop"
NAMES = ["frequency", "loop_dm", "loop_dm", "loop_cm", "loop_cm"]
GRID = np.logspace(3, math.log10(2e9), 127)


def two_pole(gain, first, second, frequency=GRID):
    s = 2j * math.pi * frequency
    return gain / ((1 + s / (2 * math.pi * first)) * (1 + s / (2 * math.pi * second)))


def exact(gain, first, second):
    """Crossover in Hz and phase margin in degrees of a two-pole loop, from |T| = 1 solved for f squared."""
    a, b = 1 / first**2, 1 / second**2
    crossover = math.sqrt((-(a + b) + math.sqrt((a + b) ** 2 - 4 * a * b * (1 - gain**2))) / (2 * a * b))
    return 180 - math.degrees(math.atan(crossover / first) + math.atan(crossover / second)), crossover


def folder(tmp_path, differential, common, log="Doing analysis at TEMP = 27.000000\n"):
    write_record(tmp_path / "loop.txt", NAMES, [GRID, differential.real, differential.imag, common.real, common.imag])
    (tmp_path / "run.log").write_text(log)
    return tmp_path


def figures_of(lines):
    return {name: float(value) for name, value in (line.split(" = ") for line in lines if "=" in line)}


def test_exact_answer_of_the_two_pole_loop():
    assert exact(1000, 30e3, 40e6) == pytest.approx((57.711, 25.342e6), rel=1e-4)


@pytest.mark.parametrize("first, second", [((1000, 30e3, 40e6), (300, 50e3, 60e6)), ((300, 50e3, 60e6), (1000, 30e3, 40e6))])
def test_two_loops_with_known_margins_in_both_orders(tmp_path, first, second):
    run = folder(tmp_path, two_pole(*first), two_pole(*second))
    figures = figures_of(main([str(run / "loop.txt")]))
    assert figures["pm_deg"] == pytest.approx(exact(*first)[0], abs=0.1)
    assert figures["cm_pm_deg"] == pytest.approx(exact(*second)[0], abs=0.1)
    assert figures["crossover_mhz"] == pytest.approx(exact(*first)[1] / 1e6, rel=2e-3)
    assert figures["cm_crossover_mhz"] == pytest.approx(exact(*second)[1] / 1e6, rel=2e-3)


def test_record_written_by_ngspice():
    # loop.sp beside the record builds the same two-pole loops in an ngspice ac run
    figures = figures_of(main([str(CASE / "loop.txt"), "--log", str(CASE / "run.log")]))
    assert figures["pm_deg"] == pytest.approx(exact(1000, 30e3, 40e6)[0], abs=0.1)
    assert figures["cm_pm_deg"] == pytest.approx(exact(300, 50e3, 60e6)[0], abs=0.1)


def test_factor_of_two_in_gain_is_seen():
    single, _ = margin(GRID, two_pole(1000, 30e3, 40e6), "loop_dm")
    double, _ = margin(GRID, two_pole(2000, 30e3, 40e6), "loop_dm")
    assert double == pytest.approx(exact(2000, 30e3, 40e6)[0], abs=0.1)
    assert single - double > 10


def test_loop_that_crosses_unity_twice_fails():
    # a resonance near 500 MHz lifts the gain above unity again after the crossover
    s = 2j * math.pi * GRID / (2 * math.pi * 500e6)
    loop = two_pole(1000, 30e3, 40e6) + 0.2 * s / (s**2 + s / 10 + 1)
    assert np.max(np.abs(loop[GRID > 200e6])) > 1
    with pytest.raises(MeasurementError, match="crosses unity 3 times"):
        margin(GRID, loop, "loop_dm")


def test_positive_loop_fails(tmp_path):
    run = folder(tmp_path, -two_pole(1000, 30e3, 40e6), two_pole(300, 50e3, 60e6))
    with pytest.raises(MeasurementError, match="loop_dm is .* so it is not a negative loop"):
        main([str(run / "loop.txt")])


def test_common_mode_loop_is_checked_too(tmp_path):
    run = folder(tmp_path, two_pole(1000, 30e3, 40e6), -two_pole(300, 50e3, 60e6))
    with pytest.raises(MeasurementError, match="loop_cm is"):
        main([str(run / "loop.txt")])


def test_loop_below_unity_at_the_start_fails():
    with pytest.raises(MeasurementError, match="not a negative loop with gain above one"):
        margin(GRID, two_pole(0.8, 30e3, 40e6), "loop_dm")


def test_loop_that_never_reaches_unity_fails():
    with pytest.raises(MeasurementError, match="never falls below unity"):
        margin(GRID, two_pole(1e9, 30e3, 40e6), "loop_dm")


def test_grid_must_start_by_1_khz():
    with pytest.raises(MeasurementError, match="starts at 1e\\+04 Hz"):
        margin(GRID * 10, two_pole(1000, 30e3, 40e6), "loop_dm")


def test_transient_operating_point_fails(tmp_path):
    run = folder(tmp_path, two_pole(1000, 30e3, 40e6), two_pole(300, 50e3, 60e6), log="Transient op started\n")
    with pytest.raises(MeasurementError, match="transient operating point"):
        main([str(run / "loop.txt")])
    (run / "run.log").unlink()
    with pytest.raises(MeasurementError, match="run.log is missing"):
        main([str(run / "loop.txt")])


def edited(tmp_path, change):
    shutil.copy(CASE / "loop.txt", tmp_path / "loop.txt")
    text = (tmp_path / "loop.txt").read_text()
    (tmp_path / "loop.txt").write_text(change(text))
    return tmp_path / "loop.txt"


@pytest.mark.parametrize("change, message", [
    (lambda text: text[:-5], "truncated"),
    (lambda text: "\n".join(text.split("\n")[:60]) + "\n", "never falls below unity"),
    (lambda text: text.replace("e+02 -3", "e+02 -x", 1), "line 2 .* is garbled"),
    (lambda text: text.replace("\n 1.1220395739e+03", "\n 1.1220395739e+03  nan", 1), "line 3 .* has 6 values for 5 columns"),
    (lambda text: text.replace("loop_cm           loop_cm", "mag(loop_cm)     "), "not frequency loop_dm loop_dm loop_cm loop_cm"),
    (lambda text: text.split("\n")[0] + "\n", "holds 0 frequencies"),
    (lambda text: "", "empty"),
])
def test_garbled_or_truncated_record_fails(tmp_path, change, message):
    path = edited(tmp_path, change)
    with pytest.raises(MeasurementError, match=message):
        main([str(path), "--log", str(CASE / "run.log")])


def test_frequencies_must_rise(tmp_path):
    frequency, _ = read_loop(CASE / "loop.txt")
    lines = (CASE / "loop.txt").read_text().split("\n")
    lines[3], lines[4] = lines[4], lines[3]
    (tmp_path / "loop.txt").write_text("\n".join(lines))
    with pytest.raises(MeasurementError, match="not positive and rising"):
        read_loop(tmp_path / "loop.txt")
    assert len(frequency) == 127


def test_command(tmp_path):
    run = folder(tmp_path, two_pole(1000, 30e3, 40e6), two_pole(300, 50e3, 60e6))
    environment = {"SIGNOFF_DIR": str(run), "PATH": "/usr/bin:/bin"}
    done = subprocess.run([sys.executable, "-m", "klaxon.loop"], capture_output=True, text=True, cwd=ROOT, env=environment)
    assert done.returncode == 0, done.stderr
    assert [line.split(" = ")[0] for line in done.stdout.splitlines() if "=" in line] == \
        ["pm_deg", "crossover_mhz", "cm_pm_deg", "cm_crossover_mhz"]
    (run / "loop.txt").write_text("")
    done = subprocess.run([sys.executable, "-m", "klaxon.loop"], capture_output=True, text=True, cwd=ROOT, env=environment)
    assert done.returncode != 0 and done.stdout == "" and "empty" in done.stderr
