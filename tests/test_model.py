import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import calibrate  # noqa: E402
import characterise  # noqa: E402
import model_agreement  # noqa: E402
from synthetic_lo import TRIPS, Circuit, nominal_weights  # noqa: E402

TOP = """.subckt lo_top iref vref code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 lo vdd vss
xcore iref code0 chg chgb ramp vbn vdd vss lo_core
xhigh ramp vh r vbn vloop vdd vss lo_comp_high
xlow vl ramp s vbp vloop vdd vss lo_comp_low
xlatch s r q qb chg chgb vloop vss lo_latch
cwire_chg chg vss 20f
.ends
"""


def test_open_top_brings_out_the_ramp_and_cuts_the_latch():
    text = characterise.open_top(TOP)
    assert text.splitlines()[0].endswith("lo vdd vss ramp chg chgb vloop s r sense")
    assert ".subckt lo_top_open " in text
    assert "xlatch s r q qb latch_chg latch_chgb vloop vss lo_latch" in text
    assert "xcore iref code0 chg chgb ramp" in text
    assert "xhigh sense vh r vbn vloop vdd vss lo_comp_high" in text
    assert "xlow vl sense s vbp vloop vdd vss lo_comp_low" in text
    assert "cwire_chg chg vss 20f" in text


def test_open_top_needs_one_latch():
    with pytest.raises(characterise.CharacterisationError):
        characterise.open_top(TOP.replace("xlatch", "xother"))


def test_open_top_needs_the_ramp_on_each_comparator():
    with pytest.raises(characterise.CharacterisationError):
        characterise.open_top(TOP.replace("xhigh ramp vh", "xhigh vh ramp"))
    with pytest.raises(characterise.CharacterisationError):
        characterise.open_top(TOP.replace("xlow vl ramp", "xlow ramp vl"))


def test_known_parameters():
    circuit = Circuit()
    values = characterise.model_parameters(TRIPS, circuit.inverses(), circuit.ramps())
    assert values["cap_f"] == pytest.approx(2e-12, rel=1e-6)
    assert values["overshoot_v"] == pytest.approx(0.01, rel=1e-5)
    assert values["delay_s"] == pytest.approx(3e-9, rel=1e-5)
    assert values["base_charge_a"] == pytest.approx(20e-6, rel=1e-9)
    assert values["bit9_charge_a"] == pytest.approx(512 * 10e-9, rel=1e-6)
    assert values["bit0_discharge_a"] == pytest.approx(10e-9, rel=1e-5)
    assert values["charge_power2"] == pytest.approx(0, abs=1e-6)
    # 20 uA plus 768 lsb: 2 pF over 0.51 V each way and 3 ns a half period
    assert characterise.frequency_hz(values, 768) == pytest.approx(1 / (2 * (2e-12 * 0.51 / 27.68e-6 + 3e-9)), rel=1e-6)


def test_compressed_array_total_is_recovered():
    # the discharge side falls 10 % short at the top of the range, the charge side rises 3 %, and bit 8
    # lacks one of its sixteen units; the model's family holds this circuit exactly
    weights = nominal_weights()
    weights[8] *= 15 / 16
    circuit = Circuit(weights, powers=(0.05, -0.02, 0.01), discharge_powers=(-0.2, 0.05, -0.03))
    values = characterise.model_parameters(TRIPS, circuit.inverses(), circuit.ramps())
    assert values["discharge_power2"] == pytest.approx(-0.2, abs=1e-4)
    assert values["bit8_charge_a"] == pytest.approx(weights[8], rel=1e-5)
    for code in (0, 383, 384, 767, 768, 895, 896, 1023):
        for direction in characterise.DIRECTIONS:
            assert characterise.current_a(values, direction, code) == pytest.approx(
                circuit.current(direction, code), rel=1e-7)
    assert values["overshoot_v"] == pytest.approx(0.01, rel=1e-4)
    assert values["delay_s"] == pytest.approx(3e-9, rel=1e-4)


def test_every_fitted_carry_takes_the_dc_step():
    # a shape that the powers can't follow, so only the carries are exact
    circuit = Circuit(powers=(0.0, 0.0, 0.0), extra=lambda total: 0.05 * total ** 6 - 0.01 * total ** 1.5)
    values = characterise.dc_parameters(TRIPS, circuit.inverses())
    for bit in range(characterise.BITS):
        low, high = 2 ** bit - 1, 2 ** bit
        model = characterise.current_a(values, "charge", high) - characterise.current_a(values, "charge", low)
        assert model == pytest.approx(circuit.current("charge", high) - circuit.current("charge", low), rel=1e-6)
    assert characterise.current_a(values, "charge", 0) == circuit.current("charge", 0)


def test_doubled_capacitance_halves_the_ramp():
    circuit = Circuit()
    values = characterise.model_parameters(TRIPS, circuit.inverses(), circuit.ramps(cap=4e-12))
    assert values["cap_f"] == pytest.approx(4e-12, rel=1e-6)
    assert values["overshoot_v"] == pytest.approx(0.01, rel=1e-4)
    assert values["delay_s"] == pytest.approx(3e-9, rel=1e-5)


def test_each_direction_keeps_its_own_current():
    circuit = Circuit(discharge_scale=2.0)
    values = characterise.model_parameters(TRIPS, circuit.inverses(), circuit.ramps())
    assert values["base_discharge_a"] == pytest.approx(2 * values["base_charge_a"], rel=1e-6)
    assert values["bit5_discharge_a"] == pytest.approx(2 * values["bit5_charge_a"], rel=1e-5)
    assert values["cap_f"] == pytest.approx(2e-12, rel=1e-6)
    assert values["delay_s"] == pytest.approx(3e-9, rel=1e-5)


def test_delay_follows_the_slope_not_the_code_order():
    # a larger overshoot lengthens the slow code more than the fast one; a longer delay both alike
    circuit = Circuit()
    more_overshoot = characterise.model_parameters(TRIPS, circuit.inverses(), circuit.ramps(overshoot=0.03))
    assert more_overshoot["overshoot_v"] == pytest.approx(0.03, rel=1e-4)
    assert more_overshoot["delay_s"] == pytest.approx(3e-9, rel=1e-4)
    ramps = circuit.ramps()
    swapped = {characterise.DELAY_CODES[0]: dict(ramps[characterise.DELAY_CODES[0]]),
               characterise.DELAY_CODES[1]: dict(ramps[characterise.DELAY_CODES[1]])}
    swapped[characterise.DELAY_CODES[0]]["period_s"] = ramps[characterise.DELAY_CODES[1]]["period_s"]
    swapped[characterise.DELAY_CODES[1]]["period_s"] = ramps[characterise.DELAY_CODES[0]]["period_s"]
    with pytest.raises(characterise.CharacterisationError):
        characterise.model_parameters(TRIPS, circuit.inverses(), swapped)


def test_period_shorter_than_the_ramps_fails():
    circuit = Circuit()
    ramps = circuit.ramps()
    for figures in ramps.values():
        figures["period_s"] -= 12e-9
    with pytest.raises(characterise.CharacterisationError, match="loop delay"):
        characterise.model_parameters(TRIPS, circuit.inverses(), ramps)


def test_delay_codes_of_one_current_fail(monkeypatch):
    circuit = Circuit()
    monkeypatch.setattr(characterise, "DELAY_CODES", (128, 128))
    with pytest.raises(characterise.CharacterisationError, match="differ too little"):
        characterise.model_parameters(TRIPS, circuit.inverses(), circuit.ramps())


def test_falling_current_fails():
    circuit = Circuit(powers=(-1.5, 0.0, 0.0))
    with pytest.raises(characterise.CharacterisationError):
        characterise.dc_parameters(TRIPS, circuit.inverses())


def test_missing_or_garbled_inverse_fails():
    lines = Circuit().inverse_lines().splitlines()
    with pytest.raises(characterise.CharacterisationError, match="discharge 255"):
        characterise.read_inverses("\n".join(line for line in lines if not line.startswith("inverse discharge 255 ")))
    with pytest.raises(characterise.CharacterisationError, match="charge 960"):
        characterise.read_inverses("\n".join(line for line in lines if not line.startswith("inverse charge 960 ")))
    with pytest.raises(characterise.CharacterisationError):
        characterise.read_inverses("\n".join(lines).replace("inverse charge 4 = ", "inverse charge 4 = x"))


def test_parameter_file_round_trip(tmp_path):
    circuit = Circuit(powers=(0.05, -0.02, 0.01))
    values = characterise.model_parameters(TRIPS, circuit.inverses(), circuit.ramps())
    path = tmp_path / "lo_model.par"
    characterise.write_parameters(values, path, "test")
    assert characterise.read_parameters(path) == pytest.approx(values, rel=1e-8)
    path.write_text(path.read_text().replace("charge_power3", "# charge_power3"))
    with pytest.raises(characterise.CharacterisationError, match="charge_power3"):
        characterise.read_parameters(path)


def test_agreement_error_is_signed_and_the_worst_is_farthest_from_zero():
    assert model_agreement.error_pct(10.1e6, 10e6) == pytest.approx(1.0)
    assert model_agreement.error_pct(9.9e6, 10e6) == pytest.approx(-1.0)
    with pytest.raises(characterise.CharacterisationError):
        model_agreement.error_pct(10e6, 0)
    errors = {0: 0.3, 512: -0.1, 768: 0.2, 1023: -0.8}
    for ordered in (errors, dict(reversed(list(errors.items())))):
        assert model_agreement.worst_error(ordered) == (1023, -0.8)
    with pytest.raises(characterise.CharacterisationError):
        model_agreement.worst_error({})


def test_judged_codes_are_not_fit_codes():
    model_agreement.check_codes_unfitted()
    with pytest.raises(characterise.CharacterisationError, match="both fitted and judged"):
        model_agreement.check_codes_unfitted((0, 512, 960), (128, 960))


def test_gap_targets_pick_the_widest_in_band():
    # codes every 4 kHz from 8.9 MHz, a gap of 24 kHz from 9.496 MHz, and one of 300 kHz above the band
    frequencies = [8.9e6 + 4e3 * index for index in range(150)]
    frequencies += [9.52e6 + 4e3 * index for index in range(170)]
    frequencies += [10.5e6]
    middles = calibrate.gap_targets(frequencies, count=1)
    assert middles[0] == pytest.approx(9.508e6, abs=1)


def test_gap_across_a_band_edge_is_clipped():
    frequencies = [8.95e6, 9.05e6, 10.1e6, 10.2e6]
    middles = calibrate.gap_targets(frequencies, count=3)
    assert middles[0] == pytest.approx((9.05e6 + 10.1e6) / 2)
    assert pytest.approx(9.025e6) in middles
    assert pytest.approx(10.13e6) in middles


def test_targets_hold_sixty_even_ones_and_both_edges():
    frequencies = [7e6 + 5e3 * index for index in range(1024)]
    chosen = calibrate.targets(frequencies)
    assert chosen[0] == 9.0e6 and chosen[59] == pytest.approx(10.16e6)
    assert len(chosen) >= 60


def result_log(rows):
    return "\n".join(" ".join(str(field) for field in row) for row in rows) + "\n"


def test_worst_residual_in_both_orders():
    rows = [(9.0e6, 10, 9.002e6, 0, 0), (9.5e6, 200, 9.4965e6, 0, 0)]
    for ordered in (rows, rows[::-1]):
        results = calibrate.read_results(result_log(ordered), [row[0] for row in ordered])
        residual, worst = calibrate.residual_hz(results)
        assert residual == pytest.approx(3.5e3)
        assert worst[1] == 200


def test_dead_lo_or_missing_result_fails():
    rows = [(9.0e6, 512, 9.2e6, 0, 1)]
    with pytest.raises(calibrate.CalibrationError, match="lo_dead"):
        calibrate.residual_hz(calibrate.read_results(result_log(rows), [9.0e6]))
    with pytest.raises(calibrate.CalibrationError, match="1 results for 2 targets"):
        calibrate.read_results(result_log(rows), [9.0e6, 9.1e6])
    with pytest.raises(calibrate.CalibrationError):
        calibrate.read_results("9000000.000 x 9.1e6 0 0\n", [9.0e6])


def test_table_needs_every_code():
    log = "".join(f"code {code} {7e6 + code * 5e3}\n" for code in range(1023))
    with pytest.raises(calibrate.CalibrationError, match="1023 of 1024"):
        calibrate.read_table(log)
    assert calibrate.read_table(log + "code 1023 12e6\n")[1023] == 12e6


def test_python_equations_match_the_model(tmp_path):
    # the datasheet plots the model's curve from characterise.frequency_hz; it must be the model's own
    root = os.path.join(os.path.dirname(__file__), "..")
    parameters = os.path.join(root, "tests", "cases", "lo_model_tt.par")
    image = str(tmp_path / "model_table.vvp")
    subprocess.run(["iverilog", "-g2012", "-o", image, "-s", "model_table"]
                   + [os.path.join(root, source) for source in calibrate.TABLE_SOURCES], check=True)
    log = subprocess.run(["vvp", "-n", image, f"+parameters={parameters}"], check=True,
                         capture_output=True, text=True).stdout
    table = calibrate.read_table(log)
    values = characterise.read_parameters(parameters)
    for code in (0, 1, 255, 256, 511, 512, 768, 1023):
        assert table[code] == pytest.approx(characterise.frequency_hz(values, code), rel=1e-9)


def model_table(tmp_path, parameters):
    root = os.path.join(os.path.dirname(__file__), "..")
    image = str(tmp_path / "model_table.vvp")
    subprocess.run(["iverilog", "-g2012", "-o", image, "-s", "model_table"]
                   + [os.path.join(root, source) for source in calibrate.TABLE_SOURCES], check=True)
    return subprocess.run(["vvp", "-n", image, f"+parameters={parameters}"], capture_output=True, text=True)


def test_model_refuses_a_file_without_the_powers(tmp_path):
    circuit = Circuit(powers=(0.05, -0.02, 0.01))
    values = characterise.model_parameters(TRIPS, circuit.inverses(), circuit.ramps())
    path = tmp_path / "lo_model.par"
    characterise.write_parameters(values, path, "test")
    table = calibrate.read_table(model_table(tmp_path, path).stdout)
    assert table[1023] == pytest.approx(characterise.frequency_hz(values, 1023), rel=1e-9)
    path.write_text("".join(line for line in path.read_text().splitlines(True)
                            if not line.startswith("discharge_power4")))
    run = model_table(tmp_path, path)
    assert "missing key discharge_power4" in run.stdout + run.stderr
    with pytest.raises(calibrate.CalibrationError):
        calibrate.read_table(run.stdout)


def test_widest_gap_comes_first():
    frequencies = [9.1e6, 9.104e6, 9.13e6, 9.2e6, 9.21e6]
    gaps = calibrate.in_band_gaps(frequencies)
    assert gaps[0] == (pytest.approx(70e3), pytest.approx(9.165e6))
    assert gaps[1][0] == pytest.approx(26e3)
    assert calibrate.gap_targets(frequencies, count=1) == [pytest.approx(9.165e6)]
