"""The model against transistor transients at codes 0, 512, 768 and 1023, none of them a fit code."""

import sys

import characterise
from logic_bench import BenchError, simulate
from ngspice_deck import DeckError, read_figures, signoff_folders

CHECK_CODES = (0, 512, 768, 1023)
MODEL_SOURCES = ["model/lo_model.sv", "benches/model/model_frequency.sv"]


def model_frequency(folder, parameters, code):
    """Frequency of the model's own LO at a code, from an Icarus run, and its table value."""
    log = simulate(folder, "model_frequency", MODEL_SOURCES, [f"+parameters={parameters}", f"+code={code}"],
                   log_name=f"model_frequency_{code}")
    values = read_figures(log, ["frequency_hz", "table_frequency_hz"])
    return values["frequency_hz"], values["table_frequency_hz"]


def error_pct(model_hz, transistor_hz):
    if not transistor_hz > 0 or not model_hz > 0:
        raise characterise.CharacterisationError("frequencies must be positive")
    return 100 * (model_hz - transistor_hz) / transistor_hz


def worst_error(errors):
    """The code whose signed error lies farthest from zero, and that error."""
    if not errors:
        raise characterise.CharacterisationError("no code was judged")
    code = max(errors, key=lambda key: abs(errors[key]))
    return code, errors[code]


def check_codes_unfitted(check_codes=CHECK_CODES, fit_codes=characterise.DELAY_CODES + characterise.RANGE_CODES):
    fitted = sorted(set(check_codes) & set(fit_codes))
    if fitted:
        raise characterise.CharacterisationError(f"codes {fitted} are both fitted and judged")


def main():
    folders = signoff_folders("model_agreement")
    if folders is None:
        return 1
    root, folder = folders
    transistor_hz, model_hz, errors = {}, {}, {}
    try:
        check_codes_unfitted()
        values, parameters = characterise.characterise_to_file(root, folder)
        for code in CHECK_CODES:
            ramp = read_figures(characterise.run_ramp(root, folder, code), ["period_s"])
            transistor_hz[code] = 1 / ramp["period_s"]
            model_hz[code], table_hz = model_frequency(folder, parameters, code)
            if abs(model_hz[code] - table_hz) > 1e-6 * table_hz:
                raise characterise.CharacterisationError(
                    f"the model ran at {model_hz[code]:.1f} Hz against its own table's {table_hz:.1f} Hz at code {code}")
            errors[code] = error_pct(model_hz[code], transistor_hz[code])
        worst_code, worst = worst_error(errors)
    except (DeckError, BenchError, OSError, characterise.CharacterisationError) as failure:
        print(f"model_agreement: {failure}", file=sys.stderr)
        return 1
    print(f"cap_pf = {values['cap_f'] * 1e12:.4f}")
    print(f"swing_mv = {(values['vhigh_v'] - values['vlow_v']) * 1e3:.2f}")
    print(f"overshoot_mv = {values['overshoot_v'] * 1e3:.3f}")
    print(f"delay_ns = {values['delay_s'] * 1e9:.4f}")
    print(f"base_charge_ua = {values['base_charge_a'] * 1e6:.4f}")
    print(f"base_discharge_ua = {values['base_discharge_a'] * 1e6:.4f}")
    for code in CHECK_CODES:
        print(f"model_{code}_mhz = {model_hz[code] / 1e6:.5f}")
        print(f"transistor_{code}_mhz = {transistor_hz[code] / 1e6:.5f}")
        print(f"error_code{code}_pct = {errors[code]:.4f}")
    print(f"worst_code = {worst_code}")
    print(f"error_pct = {abs(worst):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
