import math
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from klaxon import MeasurementError
from klaxon import budget as model
from klaxon.noise import combine, read_integrated

ROOT = Path(__file__).parents[1]

# the values of the plan's error budget, which the equations must reproduce
PLAN = dict(model.DESIGN, cc=3.0e-12, gm1=0.66e-3, r_flip=500.0, tail_tt=120e-6, tail_ss_cold=60e-6, r_sum=200.0,
            r_input=150.0, other_noise=40e-6)
KT = model.BOLTZMANN * model.NOISE_KELVIN
CASE = ROOT / "tests" / "cases" / "budget"
CARDS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined" / "continuous"


def test_kt_over_c_of_2_pf_at_85_c():
    # 2 x 1.380649e-23 x 358.15 / 2 pF = 4.945e-9 V^2, so 70.3 uV rms
    assert model.across_cs(2e-12, 358.15) == pytest.approx(70.32e-6, abs=0.05e-6)
    assert model.across_cs(1e-12) == pytest.approx(70.32e-6 * math.sqrt(2), abs=0.05e-6)


def test_equivalent_loop_by_hand():
    # 30 MHz at 60 degrees: wt = 1.885e8 / sin 60 = 2.177e8 and w2 = 1.885e8 x tan 60 = 3.265e8 rad/s
    omega_t, omega_2 = model.equivalent_loop(30e6, 60)
    assert omega_t == pytest.approx(2.1766e8, rel=1e-4)
    assert omega_2 == pytest.approx(3.2648e8, rel=1e-4)
    # and the loop wt / (s (1 + s / w2)) has exactly that magnitude and phase at 30 MHz
    s = 2j * math.pi * 30e6
    gain = omega_t / (s * (1 + s / omega_2))
    assert abs(gain) == pytest.approx(1, rel=1e-9)
    assert 180 + math.degrees(math.atan2(gain.imag, gain.real)) == pytest.approx(60)


@pytest.mark.parametrize("margin", [0, 90, 100])
def test_margin_without_two_pole_equivalent_fails(margin):
    with pytest.raises(MeasurementError, match="two-pole"):
        model.equivalent_loop(30e6, margin)


def hold_state(beta=0.9, gm1=1e-3, cc=5e-12, margin=60.0, **values):
    """A hold state whose loop crosses where beta gm1 / Cc puts a two-pole loop of this margin."""
    omega_t = beta * gm1 / cc
    crossover = omega_t * math.sin(math.radians(margin)) / (2 * math.pi)
    # drain current whose shot noise 2qI equals 4kT (2/3) gm
    state = dict(gm_pair=gm1, id_pair=2 * KT * model.GAMMA * gm1 / model.ELECTRON, gm_load=0.0,
                 gm_second=4e-3, gm_sink=0.0, r_zero=0.0, r_flip=0.0, beta=beta, crossover=crossover, margin=margin)
    state.update(values)
    return state


def test_first_stage_is_2kt_over_beta_cc():
    # the input pair of a two-pole loop gives 2kT gamma / (beta Cc) whatever the margin
    for margin in (45, 60, 75):
        terms = model.hold_terms(hold_state(margin=margin))
        assert terms["OTA input pair"] == pytest.approx(math.sqrt(2 * KT * model.GAMMA / (0.9 * 5e-12)), rel=1e-9)
        assert terms["OTA loads"] == 0


def test_loads_scale_with_gm_ratio():
    base = model.hold_terms(hold_state())["OTA input pair"]
    terms = model.hold_terms(hold_state(gm_load=0.5e-3))
    assert terms["OTA loads"] ** 2 == pytest.approx(0.5 * base ** 2, rel=1e-9)


def test_second_stage_is_kt_over_cout():
    # with the second pole at gm6 / Cout the second stage gives 2kT gamma / Cout, and the sinks gm8/gm6 of it
    cout, gm6 = 2e-12, 4e-3
    omega_2 = gm6 / cout
    crossover = 30e6
    margin = math.degrees(math.atan(omega_2 / (2 * math.pi * crossover)))
    terms = model.hold_terms(hold_state(crossover=crossover, margin=margin, gm_sink=2e-3, r_zero=150.0, r_flip=100.0))
    assert terms["OTA second stage"] == pytest.approx(math.sqrt(2 * KT * model.GAMMA / cout), rel=1e-9)
    assert terms["OTA sinks"] ** 2 == pytest.approx(0.5 * terms["OTA second stage"] ** 2, rel=1e-9)
    # Rz is 4kT Rz at the gate of the second stage: 2kT Rz gm6 / Cout
    assert terms["OTA Rz"] == pytest.approx(math.sqrt(2 * KT * 150.0 * gm6 / cout), rel=1e-9)
    # a flip switch sees wt / 4 at unity gain: 2kT R wt
    omega_t, _ = model.equivalent_loop(crossover, margin)
    assert terms["flip switches"] == pytest.approx(math.sqrt(2 * KT * 100.0 * omega_t), rel=1e-9)


def test_flip_switch_noise_by_hand():
    # 2kT R wt with 500 ohm and 2 pi 30 MHz at 85 C: 9.889e-21 x 500 x 1.885e8 = 9.32e-10 V^2, so 30.5 uV
    terms = model.hold_terms(hold_state(r_flip=500.0, crossover=30e6, margin=89.999))
    assert terms["flip switches"] == pytest.approx(30.53e-6, abs=0.05e-6)


def test_settling_terms_by_hand():
    # 0.6 V at tail/Cc = 60 uA / 3 pF = 20 V/us takes 30 ns
    assert model.slew_time(0.6, 3e-12, 60e-6) == pytest.approx(30e-9)
    # 0.66 mS into 3 pF is 35.0 MHz, so tau = 1 / (0.87 x 2 pi x 35.0 MHz) = 5.22 ns, and ln(1000) = 6.91 of them
    unity = model.unity_gain_hz(0.66e-3, 3e-12)
    assert unity == pytest.approx(35.01e6, rel=1e-3)
    assert model.time_constant(0.87, unity) == pytest.approx(5.225e-9, rel=1e-3)
    assert model.time_constants(0.6, 0.6e-3) == pytest.approx(6.908, abs=1e-3)


def test_distortion_adds_in_phase():
    assert model.in_phase_dbc(-80, -74) == pytest.approx(-70.47, abs=0.01)
    assert model.in_phase_dbc(-80, -80) == pytest.approx(-73.98, abs=0.01)


def test_mim_unit_by_hand():
    # 2 fF/um^2 x (15.66 + 0.15)^2 um^2 = 0.4999 pF; the low card gives 1.78 fF/um^2 x 15.715^2 = 0.4396 pF
    assert model.mim_capacitance(15.66, 15.66) == pytest.approx(0.49992e-12, rel=1e-4)
    assert model.mim_capacitance(15.66, 15.66, "low") == pytest.approx(0.43959e-12, rel=1e-4)
    assert model.mim_scale("low") == pytest.approx(0.89)


@pytest.mark.parametrize("corner", ["nom", "low", "high"])
def test_mim_coefficients_match_the_kit(corner):
    text = (CARDS / f"parameters_cap_{corner}.spice").read_text()

    def value(name):
        base, shift = re.search(rf"\.param {name} = \{{([-\d.e+]+)\+corner_factor\*([-\d.e+]+)\}}", text).groups()
        return float(base) + float(shift)

    area, growth = model.MIM[corner]
    assert value("sw_cap_mim_ca") == pytest.approx(area, rel=1e-3)
    assert value("sw_cap_mim_dw") * 1e6 == pytest.approx(growth, rel=1e-3)
    card = (CARDS / "models_capacitors.spice").read_text()
    assert "carea = {sw_cap_mim_ca*wc*lc*" in card and "wc = {w+sw_cap_mim_dw*1e6}" in card


def test_capacitors_from_netlists():
    caps, sources = model.capacitors(CASE)
    assert caps["cs"]["nom"] == pytest.approx(4 * 0.49992e-12, rel=1e-4)
    assert caps["cs"]["low"] == pytest.approx(4 * 0.43959e-12, rel=1e-4)
    assert caps["cc"]["nom"] == pytest.approx(2 * 2e-15 * 27.53**2, rel=1e-4)
    assert sources == {"cs": str(CASE / "sample_caps.spice"), "cc": str(CASE / "ota.spice")}


def test_capacitors_without_netlists(tmp_path):
    caps, sources = model.capacitors(tmp_path)
    assert caps["cs"]["low"] == pytest.approx(0.89 * 2e-12)
    assert set(sources.values()) == {"the design table"}


def test_unequal_sides_give_the_smaller(tmp_path):
    text = (CASE / "sample_caps.spice").read_text().replace("XC8 topn botn", "XC8 topn vss")
    (tmp_path / "sample_caps.spice").write_text(text)
    caps, _ = model.capacitors(tmp_path)
    assert caps["cs"]["nom"] == pytest.approx(3 * 0.49992e-12, rel=1e-4)


def test_capacitor_without_plain_size_fails(tmp_path):
    text = (CASE / "ota.spice").read_text().replace("W=27.38 L=27.38 MF=1", "W={wc} L=27.38 MF=1")
    (tmp_path / "ota.spice").write_text(text)
    with pytest.raises(MeasurementError, match="plain W, L"):
        model.capacitors(tmp_path)


def test_plan_values_give_the_planned_shares():
    sections = {" ".join(title.split()[:3]): (rows, total) for title, _, _, rows, (_, total), _ in model.budget(PLAN)}
    noise, total = sections["noise at 85"]
    assert [value * 1e6 for _, value in noise] == pytest.approx([81, 66, 0, 0, 67, 0, 0, 35, 40], abs=1)
    assert total * 1e6 == pytest.approx(135, abs=1)
    _, settle = sections["settling at ss_cold,"]
    assert 60e-9 < settle < 80e-9
    _, settle = sections["settling at tt,"]
    assert settle == pytest.approx(15e-9 + 6.908 * 5.225e-9, rel=1e-3)
    _, spur = sections["supply spur at"]
    assert spur == pytest.approx(-68.0)


def test_a_miss_is_reported():
    design = dict(model.DESIGN, other_noise=120e-6)
    lines, misses = model.table(model.budget(design))
    assert misses == ["noise at 85 C, MIM low"]
    assert any(line.rstrip().endswith("misses") for line in lines)


def test_command_reports_the_noise_miss():
    done = subprocess.run([sys.executable, "-m", "klaxon.budget", "--netlists", str(CASE / "ff_cold")],
                          capture_output=True, text=True, cwd=ROOT)
    assert done.returncode != 0
    assert "=" not in done.stdout
    assert done.stdout.count("meets") == 4 and done.stdout.count("misses") == 1
    assert "noise at 85 C" in done.stderr
    assert str(CASE / "ff_cold" / "sample_caps.spice") in done.stdout


def test_budget_predicts_the_noise_testbench():
    # the committed case is the noise testbench at ff_cold and 85 C on the schematic, which printed 151.5 uV
    track, _ = read_integrated(CASE / "ff_cold" / "noise_track.txt")
    hold, _ = read_integrated(CASE / "ff_cold" / "noise_hold.txt")
    simulated = combine(track, hold)
    assert simulated == pytest.approx(151.5e-6, rel=1e-3)
    caps, _ = model.capacitors(CASE / "ff_cold")
    title, _, _, rows, (_, predicted), _ = model.budget(model.DESIGN, caps)[0]
    assert title.startswith("noise")
    assert {"OTA input pair", "OTA loads", "OTA second stage", "OTA sinks", "OTA Rz"} <= {name for name, _ in rows}
    assert predicted == pytest.approx(simulated, rel=0.10)


def test_budget_follows_the_rz_term():
    # doubling Rz times gm6 adds the same kT/Cout power again, so the total must grow
    caps, _ = model.capacitors(CASE / "ff_cold")
    base = model.budget(model.DESIGN, caps)[0][4][1]
    more = model.budget(dict(model.DESIGN, rz_gm6=2 * model.DESIGN["rz_gm6"]), caps)[0][4][1]
    added = more ** 2 - base ** 2
    assert added == pytest.approx(2 * model.BOLTZMANN * model.NOISE_KELVIN * model.DESIGN["rz_gm6"]
                                  / (model.DESIGN["cout"] * model.mim_scale("low")), rel=1e-6)


def test_loop_of_the_plan_values():
    # beta = 2 / (2 + 0.3) = 0.87 and the loop crosses over at 0.87 x 35.0 MHz = 30.5 MHz
    beta = model.feedback_factor(PLAN["cs"], PLAN["cp"])
    assert beta == pytest.approx(0.87, abs=0.001)
    assert beta * model.unity_gain_hz(PLAN["gm1"], PLAN["cc"]) == pytest.approx(30.5e6, rel=0.01)
