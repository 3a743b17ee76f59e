"""The model's code-to-code steps, and its steps at carries it was not fitted at against the transistors' DC steps."""

import os
import sys

import characterise
from calibrate import CODES, TABLE_SOURCES, read_table
from logic_bench import BenchError, simulate
from ngspice_deck import DeckError, signoff_folders

CHECK_CARRIES = ((383, 384), (639, 640), (767, 768), (895, 896))

# The bench runs no transient, so C, the overshoot and the delay are those of the model bench at tt on
# the extracted core. Steps in LSB of the mean step hardly depend on them: the bench also prints its
# figures with no overshoot and no delay, which moves them by less than a tenth of their margins.
FIXED = {"cap_f": 2.318e-12, "overshoot_v": 0.0239, "delay_s": 4.79e-9,
         "code_tau_s": characterise.CODE_TAU_S, "startup_s": 1e-7}


class CarryError(Exception):
    pass


def steps_lsb(frequencies):
    """Each code-to-code step in units of the mean step."""
    if len(frequencies) < 2:
        raise CarryError("fewer than two codes")
    mean = (frequencies[-1] - frequencies[0]) / (len(frequencies) - 1)
    if not mean > 0:
        raise CarryError("the frequency does not rise from the first code to the last")
    return [(high - low) / mean for low, high in zip(frequencies, frequencies[1:])]


def worst_step(steps):
    """The lower code of the step farthest from one LSB, and that step."""
    code = max(range(len(steps)), key=lambda index: abs(steps[index] - 1))
    return code, steps[code]


def check_unfitted(carries=CHECK_CARRIES, fit_codes=characterise.FIT_CODES):
    for low, high in carries:
        if high != low + 1 or low < 0 or high >= CODES:
            raise CarryError(f"{low} to {high} is not a step of the code")
        if low in fit_codes or high in fit_codes:
            raise CarryError(f"the model was fitted at {low} or {high}")


def carry_steps(values, inverses, frequencies, carries=CHECK_CARRIES):
    """(model step, DC step) of each carry in LSB of the model's mean step, both through the model's period equation."""
    mean = (frequencies[-1] - frequencies[0]) / (len(frequencies) - 1)
    if not mean > 0:
        raise CarryError("the frequency does not rise from the first code to the last")
    result = {}
    for low, high in carries:
        missing = [f"{direction} {code}" for direction in characterise.DIRECTIONS for code in (low, high)
                   if (direction, code) not in inverses]
        if missing:
            raise CarryError("no DC current at " + ", ".join(missing))
        transistor = [characterise.frequency_of_currents(values, 1 / inverses[("charge", code)],
                                                         1 / inverses[("discharge", code)]) for code in (low, high)]
        result[(low, high)] = ((frequencies[high] - frequencies[low]) / mean, (transistor[1] - transistor[0]) / mean)
    return result


def worst_carry(steps):
    """The carry whose model step lies farthest from its DC step, and that |difference|."""
    if not steps:
        raise CarryError("no carry was judged")
    carry = max(steps, key=lambda key: abs(steps[key][0] - steps[key][1]))
    return carry, abs(steps[carry][0] - steps[carry][1])


def figures(values, inverses, frequencies):
    steps = steps_lsb(frequencies)
    code, step = worst_step(steps)
    carries = carry_steps(values, inverses, frequencies)
    carry, error = worst_carry(carries)
    return steps, code, step, carries, carry, error


def main():
    folders = signoff_folders("carry_steps")
    if folders is None:
        return 1
    root, folder = folders
    try:
        check_unfitted()
        codes = sorted(set(characterise.FIT_CODES) | {code for carry in CHECK_CARRIES for code in carry})
        trips, inverses = characterise.run_currents(root, folder, codes)
        values = characterise.dc_parameters(trips, inverses)
        values.update(FIXED)
        parameters = os.path.join(folder, "lo_model_dc.par")
        characterise.write_parameters(values, parameters, characterise.corner_note()
                                      + "; C, overshoot and delay fixed, not characterised")
        frequencies = read_table(simulate(folder, "model_table", TABLE_SOURCES, [f"+parameters={parameters}"]))
        steps, code, step, carries, carry, error = figures(values, inverses, frequencies)
        ramp_only = dict(values, overshoot_v=0.0, delay_s=0.0)
        ramp_frequencies = [characterise.frequency_hz(ramp_only, index) for index in range(CODES)]
        _, _, ramp_step, _, _, ramp_error = figures(ramp_only, inverses, ramp_frequencies)
    except (DeckError, BenchError, OSError, characterise.CharacterisationError, CarryError) as failure:
        print(f"carry_steps: {failure}", file=sys.stderr)
        return 1
    print(f"mean_step_khz = {(frequencies[-1] - frequencies[0]) / (CODES - 1) / 1e3:.4f}")
    for (low, high), (model, transistor) in carries.items():
        print(f"carry_{low}_model_lsb = {model:.4f}")
        print(f"carry_{low}_dc_lsb = {transistor:.4f}")
    print(f"worst_carry_code = {carry[0]}")
    print(f"dnl_without_delay_lsb = {ramp_step:.4f}")
    print(f"carry_error_without_delay_lsb = {ramp_error:.4f}")
    print(f"worst_step_code = {code}")
    print(f"dnl_lsb = {step:.4f}")
    print(f"carry_error_lsb = {error:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
