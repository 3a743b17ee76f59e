import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import calibrate  # noqa: E402
import characterise  # noqa: E402
import model_agreement  # noqa: E402

TOP = """.subckt lo_top iref vref code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 lo vdd vss
xcore iref code0 chg chgb ramp vbn vdd vss lo_core
xlatch s r q qb chg chgb vloop vss lo_latch
cwire_chg chg vss 20f
.ends
"""


def inverse_lines(base=20e-6, lsb=10e-9, discharge_scale=1.0):
    """Mean inverse currents for a flat current of base plus the set bits, as currents.sp prints them."""
    lines = []
    for direction, scale in (("charge", 1.0), ("discharge", discharge_scale)):
        for code in [0] + [2 ** bit for bit in range(10)]:
            lines.append(f"inverse {direction} {code} = {1 / (scale * (base + code * lsb)):.9e}")
        lines.append(f"inverse {direction} window = {1 / (scale * (base + 256 * lsb)):.9e}")
    return "\n".join(lines)


TRIPS = {"trip_low_v": 0.3, "trip_high_v": 0.8, "window_low_v": 0.31, "window_high_v": 0.79}


def ramp_figures(cap=2e-12, delay=3e-9, base=20e-6, lsb=10e-9, discharge_scale=1.0):
    current = base + 256 * lsb
    return {"period_s": cap * 0.5 / current + cap * 0.5 / (discharge_scale * current) + 2 * delay,
            "first_edge_s": 1e-7, "window_rise_s": cap * 0.48 / current,
            "window_fall_s": cap * 0.48 / (discharge_scale * current)}


def test_open_top_brings_out_the_ramp_and_cuts_the_latch():
    text = characterise.open_top(TOP)
    assert text.splitlines()[0].endswith("lo vdd vss ramp chg chgb vloop s r")
    assert ".subckt lo_top_open " in text
    assert "xlatch s r q qb latch_chg latch_chgb vloop vss lo_latch" in text
    assert "xcore iref code0 chg chgb ramp" in text


def test_open_top_needs_one_latch():
    with pytest.raises(characterise.CharacterisationError):
        characterise.open_top(TOP.replace("xlatch", "xother"))


def test_known_parameters():
    values = characterise.model_parameters(TRIPS, characterise.read_inverses(inverse_lines()), ramp_figures())
    assert values["cap_f"] == pytest.approx(2e-12, rel=1e-6)
    assert values["delay_s"] == pytest.approx(3e-9, rel=1e-5)
    assert values["base_charge_a"] == pytest.approx(20e-6, rel=1e-6)
    assert values["bit9_charge_a"] == pytest.approx(512 * 10e-9, rel=1e-5)
    assert values["bit0_discharge_a"] == pytest.approx(10e-9, rel=1e-4)
    # 20 uA plus 768 lsb: 2 pF over 0.5 V each way and 3 ns a half period
    assert characterise.frequency_hz(values, 768) == pytest.approx(1 / (2 * (1e-12 / 27.68e-6 + 3e-9)), rel=1e-6)


def test_doubled_capacitance_halves_the_ramp():
    values = characterise.model_parameters(TRIPS, characterise.read_inverses(inverse_lines()),
                                           ramp_figures(cap=4e-12))
    assert values["cap_f"] == pytest.approx(4e-12, rel=1e-6)
    assert values["delay_s"] == pytest.approx(3e-9, rel=1e-5)


def test_each_direction_keeps_its_own_current():
    values = characterise.model_parameters(TRIPS, characterise.read_inverses(inverse_lines(discharge_scale=2.0)),
                                           ramp_figures(discharge_scale=2.0))
    assert values["base_discharge_a"] == pytest.approx(2 * values["base_charge_a"], rel=1e-6)
    assert values["cap_f"] == pytest.approx(2e-12, rel=1e-6)
    assert values["delay_s"] == pytest.approx(3e-9, rel=1e-5)


def test_period_shorter_than_the_ramps_fails():
    ramp = ramp_figures()
    ramp["period_s"] *= 0.8
    with pytest.raises(characterise.CharacterisationError, match="loop delay"):
        characterise.model_parameters(TRIPS, characterise.read_inverses(inverse_lines()), ramp)


def test_missing_or_garbled_inverse_fails():
    lines = inverse_lines().splitlines()
    with pytest.raises(characterise.CharacterisationError, match="discharge 512"):
        characterise.read_inverses("\n".join(line for line in lines if not line.startswith("inverse discharge 512 ")))
    with pytest.raises(characterise.CharacterisationError):
        characterise.read_inverses("\n".join(lines).replace("inverse charge 4 = ", "inverse charge 4 = x"))


def test_parameter_file_round_trip(tmp_path):
    values = characterise.model_parameters(TRIPS, characterise.read_inverses(inverse_lines()), ramp_figures())
    path = tmp_path / "lo_model.par"
    characterise.write_parameters(values, path, "test")
    assert characterise.read_parameters(path) == pytest.approx(values, rel=1e-8)
    path.write_text(path.read_text().replace("delay_s", "# delay_s"))
    with pytest.raises(characterise.CharacterisationError, match="delay_s"):
        characterise.read_parameters(path)


def test_agreement_error():
    assert model_agreement.error_pct(10.1e6, 10e6) == pytest.approx(1.0)
    assert model_agreement.error_pct(9.9e6, 10e6) == pytest.approx(1.0)
    with pytest.raises(characterise.CharacterisationError):
        model_agreement.error_pct(10e6, 0)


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
