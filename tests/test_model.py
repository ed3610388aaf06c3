import math
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from klaxon import MeasurementError
from klaxon.model import MODULES, NAMES, SOURCES, build, load_parameters, measure, read_record, run
from klaxon.spectrum import amplitudes, fold

ROOT = Path(__file__).parents[1]
CASES = ROOT / "tests" / "cases" / "model"
FULL = 0.6
SIDE = 0.3
PERIODS, TONE = 128, 61
OMEGA = 2 * math.pi * TONE / PERIODS * 5e6
THIRD = fold(3 * TONE, PERIODS)

def case(name, **changes):
    return {**load_parameters(CASES / f"{name}.json"), **changes}


# five builds of about 15 s each, two at a time
SETS = {
    "ideal": case("ideal"),
    "coarse": case("ideal", STEP=100e-12, OFFSET=1e-3, SUPPLY_GAIN=0.02),
    "loop": case("loop_curvature"),
    "switch": case("switch_curvature"),
    "switch_fine": case("switch_curvature", STEP=5e-12),
}


@pytest.fixture(scope="module")
def models(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    with ThreadPoolExecutor(max_workers=2) as pool:
        built = pool.map(lambda item: (item[0], build(item[1], folder / item[0])), SETS.items())
        return dict(built)


def level(amplitude):
    return 20 * math.log10(amplitude)


def noise_of(executable, periods):
    """The noise added to each held sample, as the difference of runs with noise on and off."""
    out = executable.parent / "noise.txt"
    return run(executable, periods, 1, noise=True, out=out) - run(executable, periods, 1, out=out)


def test_ideal_gain_and_sfdr(models):
    params = SETS["ideal"]
    samples = run(models["ideal"], PERIODS, TONE)
    figures = measure(samples, PERIODS, TONE)
    assert figures["sfdr_db"] > 130

    # the switch's RC lag lowers the tone by 3e-6 at this frequency, so it is part of the answer
    tau = params["RON_P_0"] * params["SAMPLING_CAP"]
    expected = 1 / (1 + params["INVERSE_GAIN_0"]) / math.sqrt(1 + (OMEGA * tau) ** 2)
    assert amplitudes(samples)[TONE] / FULL == pytest.approx(expected, abs=1e-6)
    slow = run(models["ideal"], PERIODS, 1, out=models["ideal"].parent / "slow.txt")
    assert amplitudes(slow)[1] / FULL == pytest.approx(1 / (1 + params["INVERSE_GAIN_0"]), abs=1e-6)


def test_loop_gain_curvature_third_harmonic(models):
    params = SETS["loop"]
    levels = amplitudes(run(models["loop"], PERIODS, TONE))

    # vo (1 + g0 + g2 vo^2) = vs puts g2 A^2 / (4 (1 + g0)^3) at the third harmonic
    expected = params["INVERSE_GAIN_2"] * FULL ** 2 / (4 * (1 + params["INVERSE_GAIN_0"]) ** 3)
    assert level(levels[THIRD] / levels[TONE]) == pytest.approx(level(expected), abs=0.5)


def test_switch_curvature_third_harmonic(models):
    params = SETS["switch"]
    levels = amplitudes(run(models["switch"], PERIODS, TONE))
    # Ron = RON_0 exp(RON_2 x^2) is RON_0 (1 + RON_2 x^2) to within 5% at full scale
    second = params["RON_P_0"] * params["RON_P_2"] * params["SAMPLING_CAP"]
    expected = second * SIDE ** 2 * OMEGA / 4
    assert level(levels[THIRD] / levels[TONE]) == pytest.approx(level(expected), abs=1.0)


def test_integration_error_of_the_step(models):
    # halving the step must leave every sample within -140 dBFS, far below the -120 dBc that matters
    coarse = run(models["switch"], PERIODS, TONE)
    fine = run(models["switch_fine"], PERIODS, TONE)
    assert np.max(np.abs(fine - coarse)) < 1e-7 * FULL
    levels = amplitudes(fine - coarse)
    assert np.max(levels[1:]) < 1e-7 * FULL


def test_noise_sequence(models):
    rms = SETS["ideal"]["NOISE_RMS"]
    long = noise_of(models["coarse"], 4096)
    assert math.sqrt(np.mean(long ** 2)) == pytest.approx(rms, rel=0.05)
    assert abs(np.mean(long)) < 5 * rms / math.sqrt(4096)

    # one draw a hold, whatever the step, so the fine model repeats the start of the coarse one
    same = noise_of(models["ideal"], 64)
    assert same == pytest.approx(long[:64], abs=1e-12)
    other = noise_of(models["loop"], 64)
    assert np.max(np.abs(other - same)) > rms
    assert abs(np.corrcoef(other, same)[0, 1]) < 0.5


def test_offset_and_supply(models):
    params = SETS["coarse"]
    out = models["coarse"].parent / "supply.txt"
    nominal = run(models["coarse"], PERIODS, TONE, out=out)
    assert amplitudes(nominal)[0] == pytest.approx(params["OFFSET"], rel=1e-6)
    high = run(models["coarse"], PERIODS, TONE, vdd=params["SUPPLY_NOMINAL"] + 0.1, out=out)
    assert high - nominal == pytest.approx(np.full(PERIODS, 0.1 * params["SUPPLY_GAIN"]), rel=1e-6)
    rippled = run(models["coarse"], PERIODS, TONE, ripple=0.025, ripple_bin=11, out=out)
    assert amplitudes(rippled)[11] == pytest.approx(0.025 * params["SUPPLY_GAIN"], rel=1e-6)


def test_missing_or_unknown_parameter(tmp_path):
    params = case("ideal")
    del params["CROSSOVER"]
    with pytest.raises(MeasurementError, match="CROSSOVER"):
        build(params, tmp_path / "missing")
    with pytest.raises(MeasurementError, match="CROSS_OVER"):
        build({**case("ideal"), "CROSS_OVER": 25e6}, tmp_path / "unknown")
    with pytest.raises(MeasurementError, match="NOISE_SEED"):
        build(case("ideal", NOISE_SEED=0), tmp_path / "seed")
    with pytest.raises(MeasurementError, match="STEP"):
        build(case("ideal", STEP=3e-12), tmp_path / "step")
    with pytest.raises(MeasurementError, match="N switch"):
        build(case("ideal", RON_N_0=-80), tmp_path / "resistance")
    assert not (tmp_path / "missing").exists()

    path = tmp_path / "missing.json"
    path.write_text((CASES / "ideal.json").read_text().replace('"SLEW_RATE": 2e8,', ""))
    result = subprocess.run([sys.executable, "-m", "klaxon.model", "build", str(path), "--dir", str(tmp_path / "cli")],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert "SLEW_RATE" in result.stderr and not result.stdout


def test_model_has_no_defaults(tmp_path):
    options = [f"-G{name}={value!r}" for name, value in case("ideal").items()]
    lint = ["verilator", "--lint-only", "-Wall", "--top-module", "klaxon_hold", *(str(SOURCES / name) for name in MODULES)]
    assert subprocess.run(lint + options, cwd=tmp_path, capture_output=True).returncode == 0
    for name in ("SAMPLING_CAP", "INVERSE_GAIN_3", "NOISE_SEED"):
        kept = [option for option in options if not option.startswith(f"-G{name}=")]
        assert subprocess.run(lint + kept, cwd=tmp_path, capture_output=True).returncode != 0
    assert set(NAMES) == set(case("ideal"))


def test_truncated_record_fails(models, tmp_path):
    out = tmp_path / "record.txt"
    samples = run(models["ideal"], PERIODS, TONE, out=out)
    lines = out.read_text().splitlines()
    out.write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(MeasurementError, match="truncated"):
        read_record(out)
    with pytest.raises(MeasurementError, match="truncated"):
        measure(samples[:-1], PERIODS, TONE)
    out.write_text("\n".join(lines[1:]) + "\n")
    with pytest.raises(MeasurementError, match="header"):
        read_record(out)


def test_command_line_run(models):
    folder = models["ideal"].parent
    result = subprocess.run([sys.executable, "-m", "klaxon.model", "run", "--dir", str(folder), "--periods", "128",
                             "--bin", "61", "--sndr"], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["sfdr_db"]) > 130 and "enob" in figures
    result = subprocess.run([sys.executable, "-m", "klaxon.model", "run", "--dir", str(folder), "--periods", "128",
                             "--bin", "64"], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0 and not result.stdout
    result = subprocess.run([str(models["ideal"]), "--periods", "128", "--bin", "0", "--out", str(folder / "bad.txt")],
                            capture_output=True, text=True)
    assert result.returncode != 0 and "--bin" in result.stderr
