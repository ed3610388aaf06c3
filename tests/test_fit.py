import math

import numpy as np
import pytest

from klaxon import MeasurementError, fit
from klaxon.records import Record
from synthetic import VCM, VDD, clock

NS = 1e-9
PERIOD = 200 * NS


def hold_record(held, rate=None, share=None, tau=None):
    """Differential output of the staircase: zero in the reset, a ramp at rate (or a step) into each held value."""
    count = len(held)
    times = np.unique(np.concatenate([np.arange(0, count * PERIOD, 0.25 * NS), [count * PERIOD]]))
    index = np.minimum((times // PERIOD).astype(int), count - 1)
    phase = times - index * PERIOD
    previous = np.concatenate(([0.0], held))[index]
    output = np.zeros_like(times)
    if tau:
        output = previous * np.exp(-np.clip(phase - 0.5 * NS, 0, None) / tau)
    hold = phase >= 100.5 * NS
    since = phase[hold] - 100.5 * NS
    target = np.asarray(held)[index[hold]]
    output[hold] = target if rate is None else np.sign(target) * np.minimum(np.abs(target), rate * since)
    p2 = clock(times, 100 * NS, 197 * NS, PERIOD)
    data = np.column_stack([times, VCM + output / 2, VCM - output / 2, p2])
    return Record(["time", "v(voutp)", "v(voutn)", "v(p2)"], data, "synthetic hold record")


def test_staircase_alternates_like_a_tone_near_half_the_rate():
    levels = fit.staircase()
    moving = levels[fit.SKIPPED + 1:]
    assert len(levels) == fit.SKIPPED + 1 + 2 * fit.STEPS
    assert np.all(levels[:fit.SKIPPED + 1] == 0)
    assert np.allclose(moving[0::2], -moving[1::2])
    assert np.all(moving[0::2] > 0)
    assert max(abs(levels)) == pytest.approx(0.3)


def test_levels_deck_holds_each_level_for_its_period():
    text = fit.levels_deck(np.array([0.0, 0.1, -0.1]))
    words = text.split("pwl(")[1].rstrip(")\n").split()
    times = [float(word) for word in words[0::2]]
    values = [float(word) for word in words[1::2]]
    assert values == [0.0, 0.0, 0.1, 0.1, -0.1, -0.1]
    assert times[-1] == pytest.approx(3 * PERIOD)
    assert np.all(np.diff(times) > 0)


def test_inverse_gain_recovers_a_loop_gain_that_falls_with_swing():
    inputs = 2 * fit.staircase()[fit.SKIPPED:]
    true = [7e-4, 0.0, 2e-5, 0.0, 5e-5]
    output = []
    for value in inputs:
        loop = value
        for _ in range(50):
            inverse = sum(coefficient * loop ** power for power, coefficient in enumerate(true))
            loop = value / (1 + inverse)
        output.append(loop + 3e-6)
    offset, inverse = fit.inverse_gain(inputs, np.array(output))
    assert offset == pytest.approx(3e-6, abs=2e-8)
    assert inverse[0] == pytest.approx(7e-4, rel=1e-3)
    assert inverse[2] == pytest.approx(2e-5, rel=0.05)


def test_inverse_gain_refuses_an_inverted_hold():
    inputs = 2 * fit.staircase()[fit.SKIPPED:]
    with pytest.raises(MeasurementError, match="opposite sign"):
        fit.inverse_gain(inputs, -inputs)


def test_second_pole_of_a_two_pole_loop():
    assert fit.second_pole(25e6, 45) == pytest.approx(25e6)
    assert fit.second_pole(25e6, 73) == pytest.approx(25e6 / math.tan(math.radians(17)))
    with pytest.raises(MeasurementError):
        fit.second_pole(25e6, 90)


@pytest.mark.parametrize("rate", [2e7, 4e7])
def test_slew_rate_of_the_ramp(rate):
    levels = fit.staircase()
    held = 2 * levels
    record = hold_record(held, rate=rate)
    inputs, values = fit.hold_transfer(record, levels)
    assert fit.slew_rate(record, inputs, values) == pytest.approx(rate, rel=0.02)


def test_slew_rate_refuses_a_hold_that_never_ramps():
    levels = fit.staircase()
    record = hold_record(2 * levels)
    inputs, values = fit.hold_transfer(record, levels)
    with pytest.raises(MeasurementError, match="does not ramp"):
        fit.slew_rate(record, inputs, values * 3)


@pytest.mark.parametrize("tau", [6 * NS, 12 * NS])
def test_reset_time_constant(tau):
    levels = fit.staircase()
    record = hold_record(2 * levels, tau=tau)
    assert fit.reset_time_constant(record, levels) == pytest.approx(tau, rel=0.02)


def test_switch_resistance_and_its_guards():
    levels = fit.staircase()
    times = np.unique(np.concatenate([np.arange(0, len(levels) * PERIOD, 1 * NS), [len(levels) * PERIOD]]))
    index = np.minimum((times // PERIOD).astype(int), len(levels) - 1)
    source = VCM + levels[index]
    ohms = 80 + 10 * (source - VCM) + 30 * (source - VCM) ** 2
    current = 0.2 / (fit.SINK_OHMS + ohms)
    drain = source - ohms * current
    p1 = clock(times, 0, 97 * NS, PERIOD)
    data = np.column_stack([times, source, drain, drain - current * fit.SINK_OHMS, p1])
    record = Record(["time", "v(in)", "v(bot)", "v(sink)", "v(p1)"], data, "synthetic switch record")
    inputs, found = fit.switch_resistance(record, levels)
    assert np.allclose(found, 80 + 10 * (inputs - VCM) + 30 * (inputs - VCM) ** 2, rtol=1e-6)
    late = Record(record.names, np.column_stack([times, source, drain, drain - current * fit.SINK_OHMS,
                                                 clock(times, 0, 90 * NS, PERIOD)]), "late")
    with pytest.raises(MeasurementError, match="p1 is low"):
        fit.switch_resistance(late, levels)
    with pytest.raises(MeasurementError, match="staircase"):
        fit.switch_resistance(record, -levels)


def test_assemble_drops_cells_that_the_netlist_defines(tmp_path):
    (tmp_path / "benches").mkdir()
    (tmp_path / "run").mkdir()
    (tmp_path / "spice").mkdir()
    (tmp_path / "spice" / "top.spice").write_text(".subckt core a b\nr1 a b 1\n.ends\n.subckt top a\nx1 a 0 core\n.ends\n")
    deck = tmp_path / "benches" / "deck.sp"
    deck.write_text("title of the deck\n.include ../spice/top.spice\n.include levels.inc\nx1 n top\n.end\n")
    (tmp_path / "run" / "levels.inc").write_text("vlevel level 0 0\n")
    netlist = tmp_path / "run" / "cells.spice"
    netlist.write_text(".subckt core a b\nc1 a b 1p\n.ends\n")
    text = fit.assemble(deck, tmp_path / "run", tmp_path / "header.spice", netlist).read_text()
    assert text.splitlines()[0] == "title of the deck"
    assert "r1 a b 1" not in text
    assert ".subckt top a" in text and "vlevel level 0 0" in text
    deck.write_text("title\n.include nowhere.inc\n")
    with pytest.raises(MeasurementError, match="nowhere.inc"):
        fit.assemble(deck, tmp_path / "run", tmp_path / "header.spice", netlist)


def test_printed_values():
    assert fit.printed("sampling_cap_f = 2.0e-12\n", "sampling_cap_f", "log") == 2e-12
    with pytest.raises(MeasurementError, match="prints no"):
        fit.printed("other = 1\n", "sampling_cap_f", "log")
    with pytest.raises(MeasurementError, match="not a number"):
        fit.printed("sampling_cap_f = nan%\n", "sampling_cap_f", "log")


def test_assemble_sets_a_temperature_after_the_header(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\nr1 a 0 1k\n.end\n")
    run = tmp_path / "run"
    run.mkdir()
    netlist = run / "cells.spice"
    netlist.write_text("")
    lines = fit.assemble(deck, run, run / "header.spice", netlist, temperature=85).read_text().splitlines()
    assert lines.index(".temp 85") > lines.index(f".include {run / 'header.spice'}")
    assert ".temp" not in fit.assemble(deck, run, run / "header.spice", netlist).read_text()


@pytest.mark.parametrize("line", ["Warning: IC on non-existent node xdut.topq",
                                  "Warning from checkvalid: upper limit exceeded",
                                  "Error: the hold operating point is 30 mV away from the transient at 195 ns"])
def test_simulator_warnings_that_void_a_run(line):
    assert fit.ERRORS.search(f"Circuit: deck\n{line}\nNote: Simulation executed\n")


def test_a_clean_log_has_no_error():
    assert not fit.ERRORS.search("Circuit: deck\nWarning: redefinition of .subckt boot_switch, ignored\nNote: done\n")
