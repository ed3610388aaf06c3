from pathlib import Path

import pytest

from klaxon import MeasurementError
from klaxon.join import join, main

CASE = Path(__file__).parent / "cases" / "join" / "pair.spice"


def devices(text):
    return {line.split()[0]: line for line in text.splitlines() if line.startswith("X")}


def test_fingers_joined_with_mult():
    text, before, after = join(CASE.read_text(), "pair")
    found = devices(text)
    assert before == 8 and after == 6
    assert found["X0"].split()[1:6] == ["outp", "inp", "sp", "vss", "sky130_fd_pr__nfet_01v8"]
    assert "m=2 mult=2" in found["X0"] and "X1" not in found


def test_junctions_keep_their_total():
    text, _, _ = join(CASE.read_text(), "pair")
    words = dict(word.split("=") for word in devices(text)["X0"].split() if "=" in word)
    # X1 has its drain and source the other way round, so its as of 4.06 is X0's ad
    assert float(words["ad"]) == pytest.approx(4.06)
    assert float(words["as"]) == pytest.approx((4.06 + 2.03) / 2)


def test_other_sizes_and_plates_stay_apart():
    text, _, _ = join(CASE.read_text(), "pair")
    found = devices(text)
    assert "mult" not in found["X3"]
    assert "m=2 mult=2" in found["X5"] and "mult" not in found["X6"]


def test_resistors_and_wiring_kept():
    text, _, _ = join(CASE.read_text(), "pair")
    assert "X8" in devices(text) and "X9" in devices(text)
    assert "Cw0 outp outn 1.2e-15" in text and "Cw1 sp vss 3.4e-15" in text
    assert text.startswith("* pair: Magic's extraction")


def test_multiplied_device_refused():
    with pytest.raises(MeasurementError, match="already carries m"):
        join(CASE.read_text().replace("w=30\n", "w=30 m=2\n", 1), "pair")


def test_missing_extraction(tmp_path):
    with pytest.raises(MeasurementError, match="missing"):
        main([str(tmp_path / "none.spice"), "--out", str(tmp_path / "out.spice")])
