import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import lo_measure  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def square(frequency, duty, stop, step=0.05e-9, low=0.0, high=1.15):
    time = np.arange(0, stop, step)
    phase = (time * frequency + 0.25) % 1.0
    return time, np.where(phase < duty / 100.0, high, low)


def write_wave(path, time, value):
    np.savetxt(path, np.column_stack([time, value]))
    return str(path)


# duty

@pytest.mark.parametrize("duty", [30.0, 70.0])
def test_duty_known_square(duty):
    time, value = square(9.6e6, duty, 1.2e-6)
    assert lo_measure.duty_cycle(time, value, 5) == pytest.approx(duty, abs=0.1)


def test_duty_level_follows_swing():
    time, value = square(9.6e6, 40.0, 1.2e-6, low=0.2, high=0.9)
    assert lo_measure.duty_cycle(time, value, 5) == pytest.approx(40.0, abs=0.1)


def test_duty_too_few_periods_fails():
    time, value = square(9.6e6, 50.0, 0.3e-6)
    with pytest.raises(lo_measure.MeasureError, match="rising edges"):
        lo_measure.duty_cycle(time, value, 5)


def test_duty_flat_wave_fails():
    time = np.linspace(0, 1e-6, 1000)
    with pytest.raises(lo_measure.MeasureError):
        lo_measure.duty_cycle(time, np.full_like(time, 0.6), 5)


# waveform files

def test_missing_wave_fails(tmp_path):
    assert lo_measure.main(["duty", "--folder", str(tmp_path)]) == 1


def test_garbled_wave_fails(capsys):
    code = lo_measure.main(["duty", "--folder", CASES, "--wave", "garbled_wave.txt"])
    assert code == 1
    assert "not a number" in capsys.readouterr().err


def test_three_column_wave_fails(tmp_path):
    path = tmp_path / "lo.txt"
    path.write_text("0 0 1\n1e-9 1 1\n2e-9 0 1\n")
    with pytest.raises(lo_measure.MeasureError, match="columns"):
        lo_measure.load_wave(str(path))


def test_duty_command_prints_figure(tmp_path, capsys):
    time, value = square(9.6e6, 48.0, 1.2e-6)
    write_wave(tmp_path / "lo.txt", time, value)
    assert lo_measure.main(["duty", "--folder", str(tmp_path)]) == 0
    printed = capsys.readouterr().out.strip()
    assert printed.startswith("duty_pct = ")
    assert float(printed.split("=")[1]) == pytest.approx(48.0, abs=0.1)


# spur

def modulated(line_amplitude, am_index, fm_index, f0=9.6e6, fm=2e6, stop=4.6e-6, step=0.1e-9):
    time = np.arange(0, stop, step)
    envelope = 1 + am_index * np.cos(2 * np.pi * fm * time)
    phase = 2 * np.pi * f0 * time + fm_index * np.sin(2 * np.pi * fm * time)
    value = envelope * np.cos(phase) + line_amplitude * np.cos(2 * np.pi * fm * time + 0.3)
    return time, value


def test_spur_finds_supply_line():
    time, value = modulated(line_amplitude=0.02, am_index=0.002, fm_index=0.0)
    level, where, carrier = lo_measure.largest_spur(time, value, 0.5e-6, 4.5e-6)
    assert carrier == pytest.approx(9.6e6, rel=1e-3)
    assert where == pytest.approx(2e6, abs=0.3e6)
    assert level == pytest.approx(20 * np.log10(0.02), abs=0.5)


def test_spur_finds_am_sideband_when_larger():
    time, value = modulated(line_amplitude=0.002, am_index=0.04, fm_index=0.0)
    level, where, _ = lo_measure.largest_spur(time, value, 0.5e-6, 4.5e-6)
    assert min(abs(where - 7.6e6), abs(where - 11.6e6)) < 0.3e6
    assert level == pytest.approx(20 * np.log10(0.02), abs=0.5)


def test_spur_finds_fm_sideband():
    time, value = modulated(line_amplitude=0.0, am_index=0.0, fm_index=0.01)
    level, where, _ = lo_measure.largest_spur(time, value, 0.5e-6, 4.5e-6)
    assert min(abs(where - 7.6e6), abs(where - 11.6e6)) < 0.3e6
    assert level == pytest.approx(20 * np.log10(0.005), abs=0.5)


def test_spur_ignores_carrier_harmonics():
    time, value = square(9.6e6, 50.0, 4.6e-6, step=0.1e-9)
    value = value + 0.01 * np.cos(2 * np.pi * 2e6 * time)
    level, where, _ = lo_measure.largest_spur(time, value, 0.5e-6, 4.5e-6)
    fundamental = 1.15 * 2 / np.pi
    assert where == pytest.approx(2e6, abs=0.3e6)
    assert level == pytest.approx(20 * np.log10(0.01 / fundamental), abs=0.5)


def test_spur_short_wave_fails():
    time, value = modulated(0.02, 0.0, 0.0, stop=2e-6)
    with pytest.raises(lo_measure.MeasureError, match="covers"):
        lo_measure.largest_spur(time, value, 0.5e-6, 4.5e-6)


# mos count

def test_mos_count_expands_hierarchy_and_fingers():
    with open(os.path.join(CASES, "count_netlist.spice")) as handle:
        text = handle.read()
    assert lo_measure.count_mos(text, "top") == 2 * (2 + 3) + 1


def test_mos_count_missing_cell_fails():
    with pytest.raises(lo_measure.MeasureError, match="no subcircuit"):
        lo_measure.count_mos(".subckt a x\n.ends\n", "lo_top")


def test_mos_command_without_deck_fails(tmp_path):
    assert lo_measure.main(["mos", "--folder", str(tmp_path)]) == 1


def test_mos_count_ignores_inline_comments():
    with open(os.path.join(CASES, "count_netlist.spice")) as handle:
        text = handle.read()
    assert lo_measure.count_mos(text, "commented") == 1 + 2


# code settling

def settling_square(f_before, f_after, step, tau, stop, dt=0.5e-9):
    """Smooth wave whose frequency moves from f_before to f_after at step with time constant tau."""
    time = np.arange(0, stop, dt)
    later = np.clip(time - step, 0, None)
    frequency = np.where(time < step, f_before, f_after - (f_after - f_before) * np.exp(-later / tau))
    phase = np.cumsum(frequency) * dt
    return time, 0.575 + 0.575 * np.sin(2 * np.pi * phase)


@pytest.mark.parametrize("f_after", [9.8e6, 9.4e6])
def test_settling_known_exponential(f_after):
    f_before, step, tau = 9.6e6, 1e-6, 0.8e-6
    time, value = settling_square(f_before, f_after, step, tau, 8e-6)
    edges = lo_measure.rising_edges(time, value)
    [(error, settled, final)] = lo_measure.code_settling(edges, [step], 2e-6, 0.02)
    span = 4 / f_after
    expected = -100 * (f_after - f_before) / f_after * np.exp(-2e-6 / tau) * tau / span * (1 - np.exp(-span / tau))
    assert final == pytest.approx(f_after, rel=2e-5)
    assert error == pytest.approx(expected, rel=0.2)
    assert np.sign(error) == np.sign(f_before - f_after)
    reach = tau * np.log(100 * abs(f_after - f_before) / f_after / 0.02)
    assert settled == pytest.approx(reach, abs=0.3e-6)


def test_settling_two_steps_in_order():
    time, value = settling_square(9.6e6, 9.7e6, 1e-6, 0.3e-6, 12e-6)
    edges = lo_measure.rising_edges(time, value)
    up, down = lo_measure.code_settling(edges, [1e-6, 6e-6], 2e-6, 0.02)
    assert up[2] == pytest.approx(9.7e6, rel=1e-4)
    assert down[2] == pytest.approx(9.7e6, rel=1e-4)
    assert abs(down[0]) < 0.005


def test_settling_short_wave_fails():
    time, value = settling_square(9.6e6, 9.7e6, 1e-6, 0.3e-6, 3e-6)
    edges = lo_measure.rising_edges(time, value)
    with pytest.raises(lo_measure.MeasureError, match="needed"):
        lo_measure.code_settling(edges, [1e-6], 4e-6, 0.02)


def test_settling_flat_wave_fails():
    time = np.linspace(0, 8e-6, 1000)
    with pytest.raises(lo_measure.MeasureError, match="swing"):
        lo_measure.rising_edges(time, np.full_like(time, 0.6))


def test_settle_missing_names_fails(tmp_path):
    time, value = settling_square(9.6e6, 9.7e6, 1e-6, 0.3e-6, 8e-6)
    write_wave(tmp_path / "lo.txt", time[::4], value[::4])
    assert lo_measure.main(["settle", "--folder", str(tmp_path), "--steps", "1e-6"]) == 1
    assert lo_measure.main(["settle", "--folder", str(tmp_path), "--steps", "1e-6",
                            "--names", "up", "--wait", "2e-6"]) == 0


def test_settle_garbled_steps_fails():
    assert lo_measure.main(["settle", "--folder", CASES, "--steps", "one", "--names", "up"]) == 1
