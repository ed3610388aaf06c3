import shutil
from pathlib import Path

import pytest

from klaxon import MeasurementError
from klaxon.flip import main

CASES = Path(__file__).parent / "cases" / "flip"


def figures_of(lines):
    return {name: float(value) for name, value in (line.split(" = ") for line in lines if " = " in line)}


def test_drawn_switches_at_tt():
    figures = figures_of(main([str(CASES / "tt" / "flip.txt")]))
    assert figures["r_flip_ohm"] == pytest.approx(80.7, abs=0.1)
    assert figures["r_n_low_ohm"] == pytest.approx(70.6, abs=0.1)


def test_switch_wired_to_the_other_output():
    # the flip testbench's record with xflipp between botp and outn, from the schematic at tt
    with pytest.raises(MeasurementError, match="miswired"):
        main([str(CASES / "miswired" / "flip.txt")])


def test_one_end_near_zero(tmp_path):
    # the miswired switch's high end alone, with the low end's current turned to the right direction
    shutil.copy(CASES / "tt" / "run.log", tmp_path)
    text = (CASES / "miswired" / "flip.txt").read_text().replace("p_low 0.00667609", "p_low -2.83416E-05")
    (tmp_path / "flip.txt").write_text(text)
    with pytest.raises(MeasurementError, match="times apart"):
        main([str(tmp_path / "flip.txt")])
