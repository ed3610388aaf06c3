from pathlib import Path

import numpy as np
import pytest

from klaxon import MeasurementError
from klaxon.holdcm import main, measure
from klaxon.records import read_wrdata
from synthetic import NS, VCM, VDD, clock, time_grid, write_record

CASE = Path(__file__).parents[1] / "tests" / "cases" / "hold_cm"
NAMES = ["time", "v(voutp)", "v(voutn)", "v(vinp)", "v(vinn)", "v(vcm)", "v(p2)", "v(p1e)", "v(xdut.cmfb)"]
PERIOD = 200 * NS
LONG = 900 * NS


def figures_of(lines):
    return {name: float(value) for name, value in (line.split(" = ") for line in lines)}


def hold_record(path, level=-0.02, slope=-4e3, stop=2000 * NS, skip=0, sample=0.6, held=None, hold_ends=None,
                sample_again=None, inverted=False):
    """Four periods of 200 ns less the skipped ones, then a hold from 900 ns whose common mode is level at stop
    and moves by slope in V/s."""
    times = time_grid(0, stop, 2 * NS, corners=np.arange(0, stop, 100 * NS))
    times = times[times >= skip * PERIOD]
    p2 = np.where(times < LONG + 50 * NS, clock(times, 100 * NS, 197 * NS, PERIOD), VDD)
    p1e = np.where(times < LONG + 50 * NS, clock(times, 0, 95 * NS, PERIOD), 0.0)
    if hold_ends is not None:
        p2 = np.where(times < hold_ends, p2, 0.0)
    if sample_again is not None:
        p1e = np.where((times > sample_again) & (times < sample_again + 20 * NS), VDD, p1e)
    if inverted:
        p2 = VDD - p2
    common = np.where(times < LONG, 0.0, level + slope * (times - stop))
    difference = (sample if held is None else held) * p2 / VDD
    cmfb = np.where(times < LONG, 1.03, 1.005)
    columns = [times, VCM + common + difference / 2, VCM + common - difference / 2, VCM + sample / 2 + 0 * times,
               VCM - sample / 2 + 0 * times, VCM + 0 * times, p2, p1e, cmfb]
    return read_wrdata(write_record(path, NAMES, columns))


def test_record_written_by_ngspice():
    # hold_cm.sp beside the record: -20 mV at 2 us, falling 4 mV/us, so -19.98 mV over the last 10 ns
    figures = figures_of(main([str(CASE / "hold_cm.txt")]))
    assert figures["cm_mv"] == pytest.approx(19.98, abs=1e-3)
    assert figures["cm_signed_mv"] == pytest.approx(-19.98, abs=1e-3)
    assert figures["drift_mv_us"] == pytest.approx(-4.0, abs=1e-3)
    assert figures["cm_sample_mv"] == pytest.approx(-20 + 4 * 1.0045, abs=1e-3)
    assert figures["hold_us"] == pytest.approx(1.0995, abs=1e-4)
    assert figures["cmfb_step_mv"] == pytest.approx(-25, abs=1e-3)


@pytest.mark.parametrize("level, slope", [(-0.03, 2e3), (0.012, -7e3), (0.025, 0.0)])
def test_both_signs_of_level_and_drift(tmp_path, level, slope):
    figures = measure(hold_record(tmp_path / "hold_cm.txt", level=level, slope=slope))
    average = level - slope * 5 * NS
    assert figures["cm_mv"] == pytest.approx(abs(average) * 1e3, abs=1e-3)
    assert figures["cm_signed_mv"] == pytest.approx(average * 1e3, abs=1e-3)
    assert figures["drift_mv_us"] == pytest.approx(slope * 1e-3, abs=1e-3)


def test_a_level_twice_as_large_reads_twice(tmp_path):
    small = measure(hold_record(tmp_path / "small.txt", level=-0.01, slope=0.0))
    large = measure(hold_record(tmp_path / "large.txt", level=-0.02, slope=0.0))
    assert large["cm_mv"] == pytest.approx(2 * small["cm_mv"], rel=1e-6)


@pytest.mark.parametrize("change, words", [
    ({"stop": 1800 * NS}, "under 1000 ns"),
    ({"hold_ends": 1500 * NS}, "ends after the last hold"),
    ({"held": 0.0}, "not its sample"),
    ({"held": -0.6}, "not its sample"),
    ({"sample": 0.3}, "not full scale"),
    ({"skip": 2}, "normal holds"),
    ({"sample_again": 1400 * NS}, "rises again"),
    ({"inverted": True}, "ends after the last hold"),
])
def test_records_that_must_fail(tmp_path, change, words):
    with pytest.raises(MeasurementError, match=words):
        measure(hold_record(tmp_path / "hold_cm.txt", **change))


def test_truncated_record_fails(tmp_path):
    text = (CASE / "hold_cm.txt").read_text()
    path = tmp_path / "hold_cm.txt"
    path.write_text(text[: len(text) // 2])
    with pytest.raises(MeasurementError):
        main([str(path)])


def test_record_without_the_reference_fails(tmp_path):
    lines = (CASE / "hold_cm.txt").read_text().split("\n")
    rows = [line.split() for line in lines if line.strip()]
    keep = [index for index, name in enumerate(rows[0]) if name != "v(vcm)"]
    path = tmp_path / "hold_cm.txt"
    path.write_text("\n".join(" ".join(row[index] for index in keep) for row in rows) + "\n")
    with pytest.raises(MeasurementError, match="no column v\\(vcm\\)"):
        main([str(path)])
