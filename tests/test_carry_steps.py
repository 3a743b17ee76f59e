import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import carry_steps  # noqa: E402
import characterise  # noqa: E402
from synthetic_lo import TRIPS, Circuit, nominal_weights  # noqa: E402

CHECK_CODES = sorted({code for carry in carry_steps.CHECK_CARRIES for code in carry})


def model_of(circuit):
    inverses = circuit.inverses(sorted(set(characterise.FIT_CODES) | set(CHECK_CODES)))
    values = characterise.dc_parameters(TRIPS, inverses)
    values.update(carry_steps.FIXED)
    frequencies = [characterise.frequency_hz(values, code) for code in range(1024)]
    return values, inverses, frequencies


def test_even_steps_are_one_lsb_and_a_double_step_is_found():
    frequencies = [9e6 + 5e3 * code for code in range(1024)]
    frequencies[600:] = [frequency + 5e3 for frequency in frequencies[600:]]
    steps = carry_steps.steps_lsb(frequencies)
    mean = (frequencies[-1] - frequencies[0]) / 1023 / 5e3
    assert steps[0] == pytest.approx(1 / mean)
    assert carry_steps.worst_step(steps) == (599, pytest.approx(2 / mean))


def test_worst_step_is_the_farthest_from_one_in_both_orders():
    steps = [1.0] * 100
    steps[10], steps[70] = 2.0, -0.2
    assert carry_steps.worst_step(steps) == (70, -0.2)
    assert carry_steps.worst_step(steps[::-1]) == (29, -0.2)
    steps[10] = 2.3
    assert carry_steps.worst_step(steps) == (10, 2.3)


def test_falling_or_flat_frequency_fails():
    with pytest.raises(carry_steps.CarryError):
        carry_steps.steps_lsb([10e6 - code for code in range(1024)])
    with pytest.raises(carry_steps.CarryError):
        carry_steps.steps_lsb([10e6])


def test_the_missing_bit8_unit_fails_the_step_row():
    weights = nominal_weights()
    weights[8] *= 15 / 16
    _, _, frequencies = model_of(Circuit(weights))
    code, step = carry_steps.worst_step(carry_steps.steps_lsb(frequencies))
    assert code in (255, 511, 767)
    assert not -0.5 <= step <= 2.5
    _, _, clean = model_of(Circuit())
    assert -0.5 <= carry_steps.worst_step(carry_steps.steps_lsb(clean))[1] <= 2.5


def test_model_and_dc_carries_agree_on_a_circuit_of_the_model_family():
    values, inverses, frequencies = model_of(Circuit(powers=(0.05, -0.02, 0.01), discharge_powers=(-0.2, 0.05, -0.03)))
    steps = carry_steps.carry_steps(values, inverses, frequencies)
    assert sorted(steps) == sorted(carry_steps.CHECK_CARRIES)
    for model, transistor in steps.values():
        assert model == pytest.approx(transistor, abs=1e-4)
        assert 0.5 < transistor < 1.5


def test_a_carry_the_model_misses_is_found_with_its_size():
    values, inverses, frequencies = model_of(Circuit())
    # the transistors' discharge current at 768 one LSB of current higher: about one LSB more step
    inverses[("discharge", 768)] = 1 / (1 / inverses[("discharge", 768)] + 10e-9)
    inverses[("charge", 768)] = 1 / (1 / inverses[("charge", 768)] + 10e-9)
    steps = carry_steps.carry_steps(values, inverses, frequencies)
    carry, error = carry_steps.worst_carry(steps)
    assert carry == (767, 768)
    assert error == pytest.approx(1.0, abs=0.15)
    assert steps[carry][1] > steps[carry][0]


def test_worst_carry_in_both_orders():
    steps = {(383, 384): (1.0, 1.3), (767, 768): (0.9, 0.2)}
    assert carry_steps.worst_carry(steps) == ((767, 768), pytest.approx(0.7))
    assert carry_steps.worst_carry(dict(reversed(list(steps.items())))) == ((767, 768), pytest.approx(0.7))
    with pytest.raises(carry_steps.CarryError):
        carry_steps.worst_carry({})


def test_missing_carry_current_fails():
    values, inverses, frequencies = model_of(Circuit())
    del inverses[("charge", 896)]
    with pytest.raises(carry_steps.CarryError, match="896"):
        carry_steps.carry_steps(values, inverses, frequencies)


def test_carries_must_be_unfitted_steps():
    carry_steps.check_unfitted()
    with pytest.raises(carry_steps.CarryError, match="fitted"):
        carry_steps.check_unfitted(((511, 512),))
    with pytest.raises(carry_steps.CarryError, match="not a step"):
        carry_steps.check_unfitted(((383, 385),))
