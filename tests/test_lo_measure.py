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


@pytest.mark.parametrize("f_after", [9.8e6, 9.4e6])
def test_settling_slow_tail_with_long_final_span(f_after):
    f_before, step, tau = 9.6e6, 1e-6, 1.5e-6
    time, value = settling_square(f_before, f_after, step, tau, 13e-6)
    edges = lo_measure.rising_edges(time, value)
    [(error, settled, final)] = lo_measure.code_settling(edges, [step], 8e-6, 0.02, final_span=2e-6)
    assert final == pytest.approx(f_after, rel=5e-5)
    reach = tau * np.log(100 * abs(f_after - f_before) / f_after / 0.02)
    assert settled == pytest.approx(reach, abs=0.3e-6)
    assert abs(error) < 0.02
    assert np.sign(error) == np.sign(f_before - f_after)


def test_settling_final_span_must_be_positive():
    time, value = settling_square(9.6e6, 9.7e6, 1e-6, 0.3e-6, 8e-6)
    edges = lo_measure.rising_edges(time, value)
    with pytest.raises(lo_measure.MeasureError, match="final span"):
        lo_measure.code_settling(edges, [1e-6], 2e-6, 0.02, final_span=0)


def test_settle_command_final_span(tmp_path, capsys):
    time, value = settling_square(9.6e6, 9.8e6, 1e-6, 1.5e-6, 13e-6)
    write_wave(tmp_path / "lo.txt", time[::2], value[::2])
    arguments = ["settle", "--folder", str(tmp_path), "--steps", "1e-6", "--names", "up", "--wait", "8e-6"]
    assert lo_measure.main(arguments + ["--final", "2e-6"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().splitlines())
    assert float(printed["up_settle_us"]) == pytest.approx(1.5 * np.log(100 * 0.2 / 9.8 / 0.02), abs=0.3)
    assert float(printed["up_final_mhz"]) == pytest.approx(9.8, rel=5e-5)
    assert lo_measure.main(arguments + ["--final=-1e-6"]) == 1
    assert lo_measure.main(arguments + ["--final", "5e-6"]) == 1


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


# settling time constant

@pytest.mark.parametrize("f_after", [9.8e6, 9.4e6])
@pytest.mark.parametrize("tau", [0.3e-6, 0.8e-6])
def test_time_constant_known_exponential(f_after, tau):
    time, value = settling_square(9.6e6, f_after, 1e-6, tau, 8e-6)
    edges = lo_measure.rising_edges(time, value)
    fitted, tail, first, final = lo_measure.settling_time_constant(edges, 1e-6, float(edges[-1]))
    assert fitted == pytest.approx(tau, rel=0.03)
    assert tail == pytest.approx(100 * (9.6e6 - f_after) / f_after, rel=0.03)
    assert np.sign(first) == np.sign(9.6e6 - f_after)
    assert final == pytest.approx(f_after, rel=1e-5)


def test_time_constant_with_edge_noise():
    time, value = settling_square(9.6e6, 9.8e6, 1e-6, 0.5e-6, 8e-6)
    edges = lo_measure.rising_edges(time, value)
    edges = edges + np.random.default_rng(7).normal(0, 2e-12, len(edges))
    fitted, _, _, _ = lo_measure.settling_time_constant(edges, 1e-6, float(edges[-1]))
    assert fitted == pytest.approx(0.5e-6, rel=0.1)


def test_time_constant_ignores_first_period_glitch():
    time, value = settling_square(9.6e6, 9.8e6, 1e-6, 0.5e-6, 8e-6)
    edges = lo_measure.rising_edges(time, value)
    first = np.nonzero(edges >= 1e-6)[0][0]
    edges[first + 1:] += 10e-9
    fitted, _, error, _ = lo_measure.settling_time_constant(edges, 1e-6, float(edges[-1]))
    assert fitted == pytest.approx(0.5e-6, rel=0.03)
    assert error < -5


@pytest.mark.parametrize("seed", [1, 2, 3])
def test_time_constant_step_without_tail_fails(seed):
    time, value = settling_square(9.6e6, 9.8e6, 1e-6, 1e-9, 8e-6)
    edges = lo_measure.rising_edges(time, value)
    edges = edges + np.random.default_rng(seed).normal(0, 2e-12, len(edges))
    with pytest.raises(lo_measure.MeasureError, match="noise floor|end of the search"):
        lo_measure.settling_time_constant(edges, 1e-6, float(edges[-1]))


def test_time_constant_tail_longer_than_span_fails():
    time, value = settling_square(9.6e6, 9.8e6, 1e-6, 50e-6, 8e-6)
    edges = lo_measure.rising_edges(time, value)
    with pytest.raises(lo_measure.MeasureError, match="end of the search"):
        lo_measure.settling_time_constant(edges, 1e-6, float(edges[-1]))


def test_time_constant_short_span_fails():
    time, value = settling_square(9.6e6, 9.8e6, 1e-6, 0.3e-6, 1.6e-6)
    edges = lo_measure.rising_edges(time, value)
    with pytest.raises(lo_measure.MeasureError, match="needed"):
        lo_measure.settling_time_constant(edges, 1e-6, float(edges[-1]))


def test_settle_command_prints_time_constant(tmp_path, capsys):
    time, value = settling_square(9.6e6, 9.8e6, 1e-6, 0.4e-6, 12e-6)
    write_wave(tmp_path / "lo.txt", time[::2], value[::2])
    assert lo_measure.main(["settle", "--folder", str(tmp_path), "--steps", "1e-6",
                            "--names", "up", "--wait", "4e-6"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().splitlines())
    assert float(printed["up_tau_us"]) == pytest.approx(0.4, rel=0.05)
    assert float(printed["up_tail_pct"]) == pytest.approx(-100 * 0.2 / 9.8, rel=0.05)
    assert float(printed["up_fit_final_mhz"]) == pytest.approx(9.8, rel=1e-5)
    assert float(printed["up_fit_settle_us"]) == pytest.approx(0.4 * np.log(100 * 0.2 / 9.8 / 0.02), rel=0.05)
    assert abs(float(printed["up_fit_error_pct"])) < 1e-3
    assert float(printed["up_first_error_pct"]) < 0


def test_settle_command_without_tail_prints_no_time_constant(tmp_path, capsys):
    time, value = settling_square(9.6e6, 9.8e6, 1e-6, 1e-9, 8e-6)
    write_wave(tmp_path / "lo.txt", time[::2], value[::2])
    assert lo_measure.main(["settle", "--folder", str(tmp_path), "--steps", "1e-6",
                            "--names", "up", "--wait", "4e-6"]) == 0
    captured = capsys.readouterr()
    assert "up_settle_us" in captured.out
    assert "tau" not in captured.out
    assert "no time constant" in captured.err


def test_settle_garbled_wave_fails(capsys):
    code = lo_measure.main(["settle", "--folder", CASES, "--wave", "garbled_wave.txt",
                            "--steps", "1e-6", "--names", "up"])
    assert code == 1
    assert "not a number" in capsys.readouterr().err


# current tail

def current_step(tau, stop=30e-6, step=10e-6, kick=0.3, tail=-0.2):
    """Ramp current in uA: a kick that dies in 10 ns and a tail of `tail` percent with time constant tau."""
    time = np.concatenate([np.arange(0, step, 50e-9), np.linspace(step, stop, int((stop - step) / 2e-9) + 1)])
    later = np.clip(time - step, 0, None)
    shape = np.where(time < step, 0.0, tail * np.exp(-later / tau) + 100 * kick * np.exp(-later / 10e-9))
    return time, 20.0 * (1 + shape / 100)


@pytest.mark.parametrize("tau", [1e-6, 4e-6])
def test_current_time_constant_known_exponential(tau):
    time, value = current_step(tau)
    fitted, tail, final = lo_measure.current_time_constant(time, value, 10e-6, 30e-6)
    assert fitted == pytest.approx(tau, rel=0.03)
    assert tail == pytest.approx(-0.2, rel=0.05)
    assert final == pytest.approx(20.0, rel=1e-5)


def test_current_without_tail_fails():
    time, value = current_step(1e-6, tail=0.0)
    value = value + np.random.default_rng(3).normal(0, 1e-6, len(value))
    with pytest.raises(lo_measure.MeasureError, match="noise floor|end of the search"):
        lo_measure.current_time_constant(time, value, 10e-6, 30e-6)


def test_current_short_wave_fails():
    time, value = current_step(1e-6, stop=20e-6)
    with pytest.raises(lo_measure.MeasureError, match="covers"):
        lo_measure.current_time_constant(time, value, 10e-6, 30e-6)


def test_tail_command_prints_time_constant(tmp_path, capsys):
    time, value = current_step(2e-6)
    write_wave(tmp_path / "ramp.txt", time, value * 1e-6)
    assert lo_measure.main(["tail", "--folder", str(tmp_path), "--wave", "ramp.txt", "--steps", "10e-6",
                            "--ends", "30e-6", "--names", "trial_up"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().splitlines())
    assert float(printed["trial_up_tau_us"]) == pytest.approx(2.0, rel=0.03)
    assert float(printed["trial_up_tail_pct"]) == pytest.approx(-0.2, rel=0.05)
    assert float(printed["trial_up_fit_settle_us"]) == pytest.approx(2.0 * np.log(10), rel=0.05)
    assert float(printed["trial_up_fit_error_pct"]) == pytest.approx(-0.2 * np.exp(-2), rel=0.05)


def test_tail_command_bad_ends_fails(tmp_path):
    time, value = current_step(2e-6)
    write_wave(tmp_path / "ramp.txt", time, value)
    assert lo_measure.main(["tail", "--folder", str(tmp_path), "--wave", "ramp.txt", "--steps", "10e-6",
                            "--ends", "5e-6", "--names", "trial_up"]) == 1
    assert lo_measure.main(["tail", "--folder", str(tmp_path), "--wave", "ramp.txt", "--steps", "10e-6",
                            "--names", "trial_up"]) == 1


def test_tail_command_garbled_wave_fails(capsys):
    assert lo_measure.main(["tail", "--folder", CASES, "--wave", "garbled_wave.txt", "--steps", "1e-6",
                            "--ends", "2e-6", "--names", "up"]) == 1
    assert "not a number" in capsys.readouterr().err
