import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import phase_noise  # noqa: E402


def test_known_estimate():
    # 1 mV at each threshold over 10 mV/ns is 0.1 ns a threshold; doubled and summed, 0.2828 ns a period
    jitter = phase_noise.period_jitter(1e-3, 1e-3, 1e7, 1e7)
    assert jitter == pytest.approx(2 * math.sqrt(2) * 1e-10, rel=1e-9)
    # 10 MHz: 10*log10(1e21 * 8e-20 / 1e8) = -60.969 dBc/Hz
    assert phase_noise.phase_noise_dbc_hz(1e7, jitter) == pytest.approx(-60.969, abs=0.001)


def test_doubled_jitter_costs_six_db():
    base = phase_noise.phase_noise_dbc_hz(1e7, 1e-10)
    assert phase_noise.phase_noise_dbc_hz(1e7, 2e-10) - base == pytest.approx(20 * math.log10(2), abs=1e-9)


def test_each_noise_goes_with_its_own_slope():
    # high threshold: 1 mV over 10 mV/ns; low: 2 mV over 40 mV/ns
    paired = phase_noise.period_jitter(1e-3, 2e-3, 1e7, 4e7)
    assert paired == pytest.approx(2 * math.sqrt(1e-20 + 2.5e-21), rel=1e-9)
    swapped = phase_noise.period_jitter(1e-3, 2e-3, 4e7, 1e7)
    assert swapped == pytest.approx(2 * math.sqrt(6.25e-22 + 4e-20), rel=1e-9)


def test_bad_slope_or_noise_fails():
    with pytest.raises(phase_noise.EstimateError):
        phase_noise.period_jitter(1e-3, 1e-3, -1e7, 1e7)
    with pytest.raises(phase_noise.EstimateError):
        phase_noise.period_jitter(-1e-3, 1e-3, 1e7, 1e7)


def test_figures_read_from_ngspice_output():
    text = "noise run\nfrequency_hz = 9.6e+06\nslope_high_v_per_s = 1.1e7\n"
    values = phase_noise.read_figures(text, ["frequency_hz", "slope_high_v_per_s"])
    assert values == {"frequency_hz": 9.6e6, "slope_high_v_per_s": 1.1e7}


def test_missing_figure_fails():
    with pytest.raises(phase_noise.EstimateError, match="slope_low_v_per_s"):
        phase_noise.read_figures("frequency_hz = 9.6e+06\n", ["frequency_hz", "slope_low_v_per_s"])


def test_garbled_figure_fails():
    with pytest.raises(phase_noise.EstimateError):
        phase_noise.read_figures("frequency_hz = 9.6e+06x\n", ["frequency_hz"])


def test_outside_signoff_fails(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.chdir(tmp_path)
    assert phase_noise.main() == 1
