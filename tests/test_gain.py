import pytest

from klaxon import MeasurementError
from klaxon.gain import main

VALUES = dict(gain_low_db=72.5, gain_high_db=68.9, vr_low_v=1.0101, vr_high_v=1.0101, outcm_low_v=-0.0004,
              outcm_high_v=0.0006)


def folder(tmp_path, values=VALUES, log="Doing analysis at TEMP = -40.000000\n"):
    (tmp_path / "gain.txt").write_text("".join(f"{name} = {value}\n" for name, value in values.items()))
    (tmp_path / "run.log").write_text(log)
    return tmp_path / "gain.txt"


def figures_of(lines):
    return {name: float(value) for name, value in (line.split(" = ") for line in lines)}


def test_least_of_both_ends(tmp_path):
    figures = figures_of(main([str(folder(tmp_path))]))
    assert figures["gain_db"] == 68.9
    assert figures["gain_low_db"] == 72.5
    assert figures["vr_v"] == 1.0101


def test_missing_end(tmp_path):
    values = {name: value for name, value in VALUES.items() if name != "gain_high_db"}
    with pytest.raises(MeasurementError, match="gain_high_db"):
        main([str(folder(tmp_path, values))])


def test_output_common_mode_off(tmp_path):
    with pytest.raises(MeasurementError, match="servo"):
        main([str(folder(tmp_path, dict(VALUES, outcm_high_v=0.05)))])


def test_transient_operating_point(tmp_path):
    with pytest.raises(MeasurementError, match="transient operating point"):
        main([str(folder(tmp_path, log="Note: Transient op started\n"))])
