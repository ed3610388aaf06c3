import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from klaxon import MeasurementError
from klaxon.records import read_wrdata
from klaxon.reset import measure_reset
from synthetic import NS, PERIOD, clock, sample_and_hold, tone, write_record

ROOT = Path(__file__).parents[1]
CASES = ROOT / "tests" / "cases" / "reset"
NAMES = ["time", "v(voutp)", "v(voutn)", "v(p2)", "v(vcm)", "v(p1e)", "v(xdut.xota.x1p)", "v(xdut.xota.x1n)"]
STAGE = 0.8


def stage_difference(times, samples, share, offset, kick=0.5, skip=2):
    """x1p - x1n of a first stage that the output short kicks by kick times the previous sample when track
    starts, and that the reset brings to offset plus share times that sample from 60 ns on; in hold the
    stage carries the held sample over a second-stage gain of 40."""
    start = skip * PERIOD
    index = np.clip(np.floor((times - start) / PERIOD + 1e-9).astype(int), 0, len(samples))
    phase = times - start - index * PERIOD
    previous = np.concatenate(([0.0], samples))[index]
    held = np.concatenate((samples, [0.0]))[index]
    left = offset + share * previous
    fading = np.clip(phase / (60 * NS), 0, 1)
    track = kick * previous * (1 - fading) + left * fading
    return np.where(phase < 100 * NS, track, held / 40)


def record(tmp_path, samples, share=0.12, offset=3e-3, p1e=None, columns=NAMES, name="sfdr.txt"):
    times, plus, minus, p2 = sample_and_hold(samples)
    reset = clock(times, 0, 95 * NS, PERIOD) if p1e is None else p1e(times)
    difference = stage_difference(times, samples, share, offset)
    data = {"time": times, "v(voutp)": plus, "v(voutn)": minus, "v(p2)": p2, "v(vcm)": np.full_like(times, 0.9),
            "v(p1e)": reset, "v(xdut.xota.x1p)": STAGE + difference / 2, "v(xdut.xota.x1n)": STAGE - difference / 2}
    return read_wrdata(write_record(tmp_path / name, columns, [data[column] for column in columns]))


def full_scale(count=128):
    return tone(count, 61, 0.6)


def test_known_share_and_offset(tmp_path):
    samples = full_scale()
    figures, table = measure_reset(record(tmp_path, samples), 128)
    assert figures["reset_share_pct"] == pytest.approx(12.0, abs=1e-3)
    assert figures["reset_offset_mv"] == pytest.approx(3.0, abs=1e-3)
    # the first period has no held sample before it, so the largest of the other 127 counts
    assert figures["reset_residue_mv"] == pytest.approx(120 * np.max(np.abs(samples[:-1])), abs=1e-3)
    assert "+12.000 %" in table[1]


def test_twice_the_memory_reads_twice_the_share(tmp_path):
    figures, _ = measure_reset(record(tmp_path, full_scale(), share=0.24), 128)
    assert figures["reset_share_pct"] == pytest.approx(24.0, abs=1e-3)


def test_memory_of_either_sign_is_a_share(tmp_path):
    figures, table = measure_reset(record(tmp_path, full_scale(), share=-0.12), 128)
    assert figures["reset_share_pct"] == pytest.approx(12.0, abs=1e-3)
    assert "-12.000 %" in table[1]


def test_largest_residue_in_both_orders(tmp_path):
    # one period 20 mV off the line, early or late in the record, after a held sample near zero, so that
    # the fitted line hardly moves
    samples = full_scale()
    early = int(np.argmin(np.abs(samples[:60]))) + 1
    late = 64 + int(np.argmin(np.abs(samples[64:126]))) + 1
    for period in (early, late):
        spike = np.zeros(128)
        spike[period] = 1.0
        times, plus, minus, p2 = sample_and_hold(samples)
        start = 2 * PERIOD
        index = np.clip(np.floor((times - start) / PERIOD + 1e-9).astype(int), 0, 128)
        difference = stage_difference(times, samples, 0.01, 0.0) + 0.02 * np.concatenate((spike, [0.0]))[index]
        columns = [times, plus, minus, p2, np.full_like(times, 0.9), clock(times, 0, 95 * NS, PERIOD),
                   STAGE + difference / 2, STAGE - difference / 2]
        figures, _ = measure_reset(read_wrdata(write_record(tmp_path / "sfdr.txt", NAMES, columns)), 128)
        assert figures["reset_residue_mv"] == pytest.approx(20.0, abs=0.5)


def test_inverted_reset_clock_fails(tmp_path):
    inverted = lambda times: clock(times, 95 * NS, 200 * NS, PERIOD)
    with pytest.raises(MeasurementError, match="p1e rises"):
        measure_reset(record(tmp_path, full_scale(), p1e=inverted), 128)


def test_truncated_record_fails(tmp_path):
    whole = record(tmp_path, full_scale())
    keep = whole.time < whole.end - 150 * NS
    path = write_record(tmp_path / "short.txt", NAMES, [whole.data[keep, column] for column in range(len(NAMES))])
    with pytest.raises(MeasurementError, match="truncated|periods"):
        measure_reset(read_wrdata(path), 128)


def test_missing_stage_column_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no column v\\(xdut.xota.x1n\\)"):
        measure_reset(record(tmp_path, full_scale(), columns=NAMES[:-1]), 128)


def test_samples_too_small_for_a_share_fail(tmp_path):
    with pytest.raises(MeasurementError, match="span"):
        measure_reset(record(tmp_path, tone(128, 61, 0.02)), 128)


def test_command_prints_the_share(tmp_path):
    record(tmp_path, full_scale())
    done = subprocess.run([sys.executable, "-m", "klaxon.reset", str(tmp_path / "sfdr.txt")], cwd=ROOT,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert "reset_share_pct = 12" in done.stdout.splitlines()


def test_command_refuses_a_garbled_record(tmp_path):
    record(tmp_path, full_scale())
    lines = (tmp_path / "sfdr.txt").read_text().splitlines(keepends=True)
    lines[400] = lines[400].replace("e-", "x-", 1)
    (tmp_path / "sfdr.txt").write_text("".join(lines))
    done = subprocess.run([sys.executable, "-m", "klaxon.reset", str(tmp_path / "sfdr.txt")], cwd=ROOT,
                          capture_output=True, text=True)
    assert done.returncode != 0 and done.stdout == "" and "garbled" in done.stderr


# sixteen periods of the sfdr testbench's record at ss_hot with the OTA extracted, each kept only at the
# points either side of the instants the measurement reads: the plain reset gate of revision 6f60b8c,
# and the boosted one that replaced it
@pytest.mark.parametrize("case, low, high", [("plain_gate_ss_hot.txt", 3.0, 5.0), ("boosted_gate_ss_hot.txt", 0.0, 0.2)])
def test_cases_from_the_sfdr_testbench(case, low, high):
    figures, _ = measure_reset(read_wrdata(CASES / case), 17)
    assert low < figures["reset_share_pct"] < high
