"""The model against the transistors at code 768, where the characterisation did not fit it."""

import os
import sys

import characterise
from logic_bench import BenchError, check_log, run
from ngspice_deck import DeckError, read_figures, signoff_folders

CHECK_CODE = 768
MODEL_SOURCES = ["model/lo_model.sv", "benches/model/model_frequency.sv"]


def model_frequency(folder, parameters, code):
    """Frequency of the model's own LO at a code, from an Icarus run, and its table value."""
    image = os.path.join(folder, "model_frequency.vvp")
    run(["iverilog", "-g2012", "-o", image, "-s", "model_frequency"] + MODEL_SOURCES,
        os.path.join(folder, "model_frequency.compile.log"))
    log = run(["vvp", "-n", image, f"+parameters={parameters}", f"+code={code}"],
              os.path.join(folder, f"model_frequency_{code}.log"))
    check_log(log)
    values = read_figures(log, ["frequency_hz", "table_frequency_hz"])
    return values["frequency_hz"], values["table_frequency_hz"]


def error_pct(model_hz, transistor_hz):
    if not transistor_hz > 0 or not model_hz > 0:
        raise characterise.CharacterisationError("frequencies must be positive")
    return 100 * abs(model_hz - transistor_hz) / transistor_hz


def main():
    folders = signoff_folders("model_agreement")
    if folders is None:
        return 1
    root, folder = folders
    parameters = os.path.join(folder, "lo_model.par")
    try:
        values = characterise.characterise(root, folder)
        characterise.write_parameters(values, parameters, characterise.corner_note())
        ramp = read_figures(characterise.run_ramp(root, folder, CHECK_CODE), ["period_s"])
        transistor_hz = 1 / ramp["period_s"]
        model_hz, table_hz = model_frequency(folder, parameters, CHECK_CODE)
        if abs(model_hz - table_hz) > 1e-6 * table_hz:
            raise characterise.CharacterisationError(
                f"the model ran at {model_hz:.1f} Hz against its own table's {table_hz:.1f} Hz")
        error = error_pct(model_hz, transistor_hz)
    except (DeckError, BenchError, OSError, characterise.CharacterisationError) as failure:
        print(f"model_agreement: {failure}", file=sys.stderr)
        return 1
    print(f"cap_pf = {values['cap_f'] * 1e12:.4f}")
    print(f"swing_mv = {(values['vhigh_v'] - values['vlow_v']) * 1e3:.2f}")
    print(f"delay_ns = {values['delay_s'] * 1e9:.4f}")
    print(f"base_charge_ua = {values['base_charge_a'] * 1e6:.4f}")
    print(f"base_discharge_ua = {values['base_discharge_a'] * 1e6:.4f}")
    print(f"model_768_mhz = {model_hz / 1e6:.5f}")
    print(f"transistor_768_mhz = {transistor_hz / 1e6:.5f}")
    print(f"error_pct = {error:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
