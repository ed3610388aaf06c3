import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from klaxon import MeasurementError
from klaxon.records import read_wrdata
from klaxon.spectrum import amplitudes, fold, harmonic_bins, measure_sfdr, measure_spur, numerical_floor
from synthetic import NS, PERIOD, VCM, VDD, clock, sample_and_hold, tone, write_record

NAMES = ["time", "v(voutp)", "v(voutn)", "v(p2)", "v(vcm)", "v(vdd)"]
ROOT = Path(__file__).parents[1]
FULL = 0.6


def columns(samples, common=None, ripple=0.0, ripple_bin=11, periods=None, p2=None, **options):
    """A record of the outputs, p2, vcm and vdd; common adds a common mode to each period's hold."""
    times, plus, minus, hold = sample_and_hold(samples, **options)
    if common is not None:
        start = 2 * PERIOD
        index = np.clip(np.floor((times - start) / PERIOD + 1e-9).astype(int), 0, len(samples) - 1)
        plus, minus = plus + common[index], minus + common[index]
    supply = VDD + ripple * np.sin(2 * np.pi * ripple_bin * times / (periods or len(samples)) / PERIOD)
    return [times, plus, minus, hold if p2 is None else p2(times, hold), np.full_like(times, VCM), supply]


def record(tmp_path, samples, name="sfdr.txt", **options):
    return read_wrdata(write_record(tmp_path / name, NAMES, columns(samples, **options)))


def level(amplitude):
    return 20 * math.log10(amplitude / FULL)


def test_amplitudes_of_known_bins():
    samples = tone(128, 61, 0.5) + 0.01 * np.cos(np.pi * np.arange(128)) + 0.2
    levels = amplitudes(samples)
    assert levels[61] == pytest.approx(0.5)
    assert levels[64] == pytest.approx(0.01)
    assert levels[0] == pytest.approx(0.2)


def test_fold():
    assert fold(122, 128) == 6
    assert fold(183, 128) == 55
    assert fold(32, 50) == 18
    assert fold(10, 50) == 10


def test_harmonics_of_the_spur_tone():
    assert harmonic_bins(50, 17) == {2: 16, 3: 1, 4: 18, 5: 15, 6: 2, 7: 19, 8: 14, 9: 3}
    assert harmonic_bins(50, 21)[9] == 11


def test_sfdr_of_two_spurs(tmp_path):
    samples = tone(128, 61, FULL) + tone(128, 17, 0.6e-3, 1.1) + tone(128, 40, 0.2e-3, 2.0)
    figures, table = measure_sfdr(record(tmp_path, samples), 128, 61)
    assert figures["sfdr_db"] == pytest.approx(60.0, abs=0.1)
    assert figures["fundamental_dbfs"] == pytest.approx(0.0, abs=0.05)
    assert figures["spur_bin"] == 17
    assert not any("=" in line for line in table)


def test_largest_spur_in_both_orders(tmp_path):
    small, large = 0.3e-3, 0.9e-3
    first = tone(128, 61, FULL) + tone(128, 9, large) + tone(128, 50, small)
    second = tone(128, 61, FULL) + tone(128, 9, small) + tone(128, 50, large)
    for samples, expected in ((first, 9), (second, 50)):
        figures, _ = measure_sfdr(record(tmp_path, samples), 128, 61)
        assert figures["spur_bin"] == expected
        assert figures["sfdr_db"] == pytest.approx(20 * math.log10(FULL / large), abs=0.1)


def test_second_harmonic_folds(tmp_path):
    # x + a2 x^2 puts a2 A^2 / 2 at bin 122, which folds to 6: 0.6 / (0.05 * 0.36 / 2) is 36.48 dB
    fundamental = tone(128, 61, FULL)
    figures, _ = measure_sfdr(record(tmp_path, fundamental + 0.05 * fundamental**2), 128, 61)
    assert figures["spur_bin"] == 6
    assert figures["sfdr_db"] == pytest.approx(36.48, abs=0.1)


def test_factor_of_two_is_seen(tmp_path):
    half = tone(128, 61, FULL / 2) + tone(128, 3, 0.3e-3)
    whole = tone(128, 61, FULL) + tone(128, 3, 0.3e-3)
    figures, _ = measure_sfdr(record(tmp_path, half), 128, 61, expected_dbfs=level(FULL / 2))
    doubled, _ = measure_sfdr(record(tmp_path, whole), 128, 61)
    assert figures["fundamental_dbfs"] == pytest.approx(-6.02, abs=0.05)
    assert doubled["sfdr_db"] - figures["sfdr_db"] == pytest.approx(6.02, abs=0.1)
    with pytest.raises(MeasurementError, match="-6.02 dBFS, not within 0.5 dB of 0.00 dBFS"):
        measure_sfdr(record(tmp_path, half), 128, 61)


@pytest.mark.parametrize("loss_db, passes", [(0.4, True), (0.6, False), (20.0, False)])
def test_attenuated_record_fails(tmp_path, loss_db, passes):
    # C5: a tone 20 dB down with a -75 dBc harmonic must not print 75 dB
    amplitude = FULL * 10 ** (-loss_db / 20)
    samples = tone(128, 61, amplitude) + tone(128, 55, amplitude * 10 ** (-75 / 20))
    if passes:
        figures, _ = measure_sfdr(record(tmp_path, samples), 128, 61)
        assert figures["sfdr_db"] == pytest.approx(75.0, abs=0.1)
    else:
        with pytest.raises(MeasurementError, match="not within 0.5 dB"):
            measure_sfdr(record(tmp_path, samples), 128, 61)


def test_inverted_p2_fails(tmp_path):
    # the inverted clock's high phase lasts 103 ns, so a sample 95 ns after its rise would land in track
    samples = tone(128, 61, FULL) + tone(128, 23, 0.6e-3)
    held = record(tmp_path, samples, extra=100 * NS, p2=lambda times, hold: VDD - hold)
    with pytest.raises(MeasurementError, match="p2 rises at .* from its place at 100.5 ns"):
        measure_sfdr(held, 128, 61)


@pytest.mark.parametrize("shift_ns, passes", [(0.8, True), (-0.8, True), (5.0, False), (-5.0, False)])
def test_shifted_p2(tmp_path, shift_ns, passes):
    def shifted(times, hold):
        return clock(times, (100 + shift_ns) * NS, (197 + shift_ns) * NS, PERIOD)
    held = record(tmp_path, tone(128, 61, FULL) + tone(128, 23, 0.6e-3), extra=98 * NS, p2=shifted)
    if passes:
        figures, _ = measure_sfdr(held, 128, 61)
        assert figures["spur_bin"] == 23
    else:
        with pytest.raises(MeasurementError, match="inverted or shifted"):
            measure_sfdr(held, 128, 61)


def test_sample_after_the_falling_edge_fails(tmp_path):
    held = record(tmp_path, tone(128, 61, FULL) + tone(128, 7, 1e-3), extra=100 * NS)
    with pytest.raises(MeasurementError, match="outside p2"):
        measure_sfdr(held, 128, 61, rising=False)


def test_late_sample_fails(tmp_path):
    held = record(tmp_path, tone(128, 61, FULL) + tone(128, 7, 1e-3), extra=100 * NS)
    with pytest.raises(MeasurementError, match="switches back"):
        measure_sfdr(held, 128, 61, delay=99 * NS)


def test_falling_edge_runs_off_an_exact_record(tmp_path):
    held = record(tmp_path, tone(128, 61, FULL) + tone(128, 7, 1e-3))
    with pytest.raises(MeasurementError, match="ends"):
        measure_sfdr(held, 128, 61, rising=False)


def test_period_count(tmp_path):
    with pytest.raises(MeasurementError, match="127 periods"):
        measure_sfdr(record(tmp_path, tone(127, 61, FULL) + 1e-3), 128, 61)
    with pytest.raises(MeasurementError, match="129 periods"):
        measure_sfdr(record(tmp_path, tone(129, 61, FULL) + 1e-3), 128, 61)


def test_incoherent_bin_is_refused(tmp_path):
    with pytest.raises(MeasurementError, match="coherent"):
        measure_sfdr(record(tmp_path, tone(128, 62, FULL)), 128, 62)


def test_flat_output_is_refused(tmp_path):
    with pytest.raises(MeasurementError, match="never moves"):
        measure_sfdr(record(tmp_path, np.zeros(128)), 128, 61)


@pytest.mark.parametrize("first, second", [(12e-3, -25e-3), (-25e-3, 12e-3)])
def test_output_common_mode_in_both_orders(tmp_path, first, second):
    common = np.zeros(128)
    common[[10, 90]] = first, second
    figures, _ = measure_sfdr(record(tmp_path, tone(128, 61, FULL) + tone(128, 7, 1e-3), common=common), 128, 61)
    assert figures["outcm_mv"] == pytest.approx(25.0, abs=0.01)


def test_output_common_mode_needs_vcm(tmp_path):
    write_record(tmp_path / "sfdr.txt", NAMES[:4], columns(tone(128, 61, FULL) + tone(128, 7, 1e-3))[:4])
    held = read_wrdata(tmp_path / "sfdr.txt")
    with pytest.raises(MeasurementError, match="no column v\\(vcm\\)"):
        measure_sfdr(held, 128, 61)
    figures, _ = measure_sfdr(held, 128, 61, reference=None)
    assert "outcm_mv" not in figures


def spur_record(tmp_path, samples, ripple=0.025, **options):
    return record(tmp_path, samples, name="spur.txt", ripple=ripple, **options)


def test_spur_products(tmp_path):
    samples = tone(50, 17, FULL) + tone(50, 11, 0.6e-3) + tone(50, 6, 0.3e-3) + tone(50, 22, 0.15e-3)
    figures, table = measure_spur(spur_record(tmp_path, samples), 50, 17, 11)
    assert figures["spur_dbfs"] == pytest.approx(-60.0, abs=0.1)
    assert figures["spur_bin"] == 11
    assert [line.split()[2] for line in table[2:5]] == ["11", "6", "22"]
    assert table[1].split()[3] == "25.00"
    assert not any("=" in line for line in table)


@pytest.mark.parametrize("bins", [(11, 6, 22), (6, 22, 11), (22, 11, 6)])
def test_largest_product_in_every_order(tmp_path, bins):
    samples = tone(50, 17, FULL) + sum(tone(50, place, size) for place, size in zip(bins, (0.3e-3, 0.6e-3, 0.15e-3)))
    figures, _ = measure_spur(spur_record(tmp_path, samples), 50, 17, 11)
    assert figures["spur_dbfs"] == pytest.approx(level(0.6e-3), abs=0.1)
    assert figures["spur_bin"] == bins[1]


@pytest.mark.parametrize("place", [22, 1, 7, 24])
def test_spur_away_from_the_ripple_products_is_found(tmp_path, place):
    # C6: a -50 dBFS spur at bin 22, 7 or 24 used to print -100 dBFS; bin 1 is the third harmonic of 17
    samples = tone(50, 17, FULL) + tone(50, place, 10 ** (-50 / 20) * FULL) + tone(50, 11, 0.06e-3)
    figures, _ = measure_spur(spur_record(tmp_path, samples), 50, 17, 11)
    if place in harmonic_bins(50, 17).values():
        assert figures["spur_dbfs"] == pytest.approx(level(0.06e-3), abs=0.1)
    else:
        assert figures["spur_dbfs"] == pytest.approx(-50.0, abs=0.1)
        assert figures["spur_bin"] == place


def test_ninth_harmonic_is_not_a_spur(tmp_path):
    # the ninth harmonic of bin 17 folds to bin 3; with no ripple product the spur is the floor
    fundamental = tone(50, 17, FULL)
    samples = fundamental + tone(50, 3, FULL * 1e-4, 0.7)
    figures, _ = measure_spur(spur_record(tmp_path, samples), 50, 17, 11)
    assert figures["spur_dbfs"] < -150


def test_tone_whose_ninth_harmonic_folds_onto_the_ripple_is_refused(tmp_path):
    samples = tone(50, 21, FULL) + tone(50, 11, FULL * 1e-4)
    with pytest.raises(MeasurementError, match="harmonic 9 of bin 21 folds onto the ripple's bin 11"):
        measure_spur(spur_record(tmp_path, samples), 50, 21, 11)


def test_record_without_vdd_fails(tmp_path):
    samples = tone(50, 17, FULL) + tone(50, 11, 0.6e-3)
    write_record(tmp_path / "spur.txt", NAMES[:5], columns(samples, ripple=0.025)[:5])
    with pytest.raises(MeasurementError, match="no column v\\(vdd\\)"):
        measure_spur(read_wrdata(tmp_path / "spur.txt"), 50, 17, 11)


@pytest.mark.parametrize("ripple, ripple_bin, message", [(0.0, 11, "lies at bin"), (0.0125, 11, "12.50 mV peak, not 25 mV"),
                                                          (0.025, 13, "lies at bin 13, not at bin 11")])
def test_record_without_its_ripple_fails(tmp_path, ripple, ripple_bin, message):
    samples = tone(50, 17, FULL) + tone(50, 11, 0.6e-3)
    with pytest.raises(MeasurementError, match=message):
        measure_spur(spur_record(tmp_path, samples, ripple=ripple, ripple_bin=ripple_bin), 50, 17, 11)


def command(*arguments, environment=None):
    return subprocess.run([sys.executable, "-m", "klaxon.spectrum", *arguments], capture_output=True, text=True,
                          env=environment, cwd=ROOT)


def test_command_prints_figures(tmp_path):
    common = np.zeros(128)
    common[5] = -7e-3
    write_record(tmp_path / "sfdr.txt", NAMES, columns(tone(128, 61, FULL) + tone(128, 17, 0.6e-3), common=common))
    done = command("sfdr", environment={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"})
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.splitlines() if "=" in line)
    assert set(figures) == {"sfdr_db", "fundamental_dbfs", "spur_bin", "outcm_mv"}
    assert float(figures["sfdr_db"]) == pytest.approx(60.0, abs=0.1)
    assert float(figures["outcm_mv"]) == pytest.approx(7.0, abs=0.01)
    assert figures["spur_bin"] == "17"


def test_command_with_other_outputs(tmp_path):
    names = ["time", "v(xdut.topp)", "v(xdut.topn)", "v(p2)", "v(vcm)", "v(vdd)"]
    write_record(tmp_path / "core.txt", names, columns(tone(128, 61, FULL) + tone(128, 29, 0.06e-3)))
    done = command("sfdr", str(tmp_path / "core.txt"), "--outputs", "v(xdut.topp)", "v(xdut.topn)")
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.splitlines() if "=" in line)
    assert float(figures["sfdr_db"]) == pytest.approx(80.0, abs=0.1)
    done = command("sfdr", str(tmp_path / "core.txt"))
    assert done.returncode != 0 and "no column v(voutp)" in done.stderr


def test_spur_command(tmp_path):
    write_record(tmp_path / "spur.txt", NAMES, columns(tone(50, 17, FULL) + tone(50, 6, 0.6e-3), ripple=0.025))
    done = command("spur", environment={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"})
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.splitlines() if "=" in line)
    assert float(figures["spur_dbfs"]) == pytest.approx(-60.0, abs=0.1)
    assert figures["spur_bin"] == "6"


def test_command_refuses_a_truncated_record(tmp_path):
    whole = write_record(tmp_path / "whole.txt", NAMES, columns(tone(128, 61, FULL) + tone(128, 17, 1e-3)))
    text = whole.read_text()
    cut = tmp_path / "cut.txt"
    cut.write_text(text[: len(text) * 3 // 4])
    done = command("sfdr", str(cut))
    assert done.returncode != 0
    assert "=" not in done.stdout
    assert "truncated" in done.stderr
    lines = text.split("\n")
    short = tmp_path / "short.txt"
    short.write_text("\n".join(lines[: len(lines) // 2]) + "\n")
    done = command("sfdr", str(short))
    assert done.returncode != 0 and "=" not in done.stdout and "truncated" in done.stderr


def test_command_without_a_file(tmp_path):
    done = command("spur", environment={"PATH": "/usr/bin:/bin"})
    assert done.returncode != 0 and done.stdout == "" and "SIGNOFF_DIR" in done.stderr


def test_numerical_floor_reads_the_difference_of_two_runs(tmp_path):
    clean = tone(128, 61, FULL) + tone(128, 55, 6e-6, 0.4)
    error = tone(128, 17, 3e-7, 0.9)
    normal = record(tmp_path, clean + error, "normal.txt")
    tight = record(tmp_path, clean, "tight.txt")
    figures = numerical_floor(normal, tight, 128, 61)
    assert figures["error_bin"] == 17
    assert figures["error_dbfs"] == pytest.approx(level(3e-7), abs=0.1)
    assert figures["normal_spur_dbfs"] == pytest.approx(level(6e-6), abs=0.1)
    assert figures["margin_db"] == pytest.approx(20 * math.log10(6e-6 / 3e-7), abs=0.2)
    swapped = numerical_floor(tight, normal, 128, 61)
    assert swapped["error_dbfs"] == pytest.approx(figures["error_dbfs"], abs=0.01)


def test_numerical_floor_refuses_a_short_run(tmp_path):
    samples = tone(128, 61, FULL)
    with pytest.raises(MeasurementError, match="periods"):
        numerical_floor(record(tmp_path, samples, "normal.txt"), record(tmp_path, samples[:100], "tight.txt"), 128, 61)
