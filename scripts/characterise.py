"""Parameters of the LO's real-number model, from DC runs and one transient at the run's corner and seed."""

import argparse
import math
import os
import re
import sys

from ngspice_deck import DeckError, OperatingPointError, read_figures, run_deck, signoff_folders

BITS = 10
FIT_CODE = 256
CURRENTS_DECK = "benches/model/currents.sp"
RAMP_DECK = "benches/model/ramp.sp"
TOP = "circuits/lo_top.sp"

# ngspice's operating point at the start of benches/model/ramp.sp fails now and then (slow, code 768:
# gmin and source stepping both fail), and its transient-op fallback leaves the loop settling for
# microseconds; the run then starts again from the next of these ramp levels
RAMP_STARTS_V = ("0.32", "0.34", "0.36")

# time constant of the LO frequency's tail after a code step, from code_jump (whole LO, extracted core,
# code 0 to 512) at fast, the slowest of the corners run (design note on code settling, Results); the
# model lets the whole step follow it, which is slower than the transistors, whose tail holds 0.5 %
CODE_TAU_S = 8.86e-6

KEYS = (["cap_f", "vlow_v", "vhigh_v", "delay_s", "base_charge_a", "base_discharge_a"]
        + [f"bit{bit}_charge_a" for bit in range(BITS)]
        + [f"bit{bit}_discharge_a" for bit in range(BITS)]
        + ["code_tau_s", "startup_s"])


class CharacterisationError(Exception):
    pass


def open_top(text):
    """lo_top with the ramp, the steering lines, vloop and the comparator outputs brought out as ports.

    The latch's outputs are cut from chg and chgb, so a bench can hold the steering while it holds the
    ramp. Every instance keeps its place, so a mismatch sample draws the same devices as in lo_top.
    """
    lines = text.splitlines()
    header = [index for index, line in enumerate(lines) if re.match(r"\.subckt\s+lo_top\s", line, re.I)]
    latch = [index for index, line in enumerate(lines) if re.match(r"xlatch\s", line, re.I)]
    if len(header) != 1 or len(latch) != 1:
        raise CharacterisationError("lo_top needs one .subckt line and one xlatch instance")
    lines[header[0]] = lines[header[0]].replace("lo_top", "lo_top_open", 1) + " ramp chg chgb vloop s r"
    fields = lines[latch[0]].split()
    if len(fields) != 10 or fields[5:7] != ["chg", "chgb"]:
        raise CharacterisationError(f"unexpected latch instance: {lines[latch[0]]}")
    fields[5:7] = ["latch_chg", "latch_chgb"]
    lines[latch[0]] = " ".join(fields)
    return "\n".join(lines) + "\n"


def read_inverses(text):
    """Mean inverse currents printed as 'inverse DIRECTION CODE = value', keyed by (direction, code)."""
    inverses = {}
    for line in text.splitlines():
        match = re.match(r"^\s*inverse\s+(charge|discharge)\s+(\w+)\s*=\s*(\S+)\s*$", line)
        if match:
            try:
                value = float(match.group(3))
            except ValueError:
                raise CharacterisationError(f"not a number: {line.strip()}")
            key = match.group(2)
            inverses[(match.group(1), key if key == "window" else int(key))] = value
    wanted = [(direction, code) for direction in ("charge", "discharge")
              for code in [0] + [2 ** bit for bit in range(BITS)] + ["window"]]
    missing = [f"{direction} {code}" for direction, code in wanted if (direction, code) not in inverses]
    if missing:
        raise CharacterisationError("inverse currents not printed: " + ", ".join(missing))
    for key in wanted:
        if not inverses[key] > 0 or math.isinf(inverses[key]):
            raise CharacterisationError(f"inverse current {key} is {inverses[key]}")
    return inverses


def model_parameters(trips, inverses, ramp, code_tau_s=CODE_TAU_S):
    """The model's parameters from the trip points, the mean inverse currents and the code-256 transient.

    Each direction's current is the harmonic mean over the ramp, 1/mean(1/I), so that the ramp time is
    C·ΔV/I exactly; a bit's current is the code with that bit alone less code 0. C comes from the ramp
    time across a window 10 mV inside the trip points, each way, so that it holds the capacitance that
    moves with the ramp (the comparators' inputs among it), and the loop delay from what the period at
    code 256 leaves over the two ramp times.
    """
    vlow, vhigh = trips["trip_low_v"], trips["trip_high_v"]
    swing = vhigh - vlow
    if not 0.2 < swing < 1.0:
        raise CharacterisationError(f"trip points {vlow} and {vhigh} V leave no ramp")
    values = {"vlow_v": vlow, "vhigh_v": vhigh}
    for direction in ("charge", "discharge"):
        base = 1 / inverses[(direction, 0)]
        values[f"base_{direction}_a"] = base
        for bit in range(BITS):
            values[f"bit{bit}_{direction}_a"] = 1 / inverses[(direction, 2 ** bit)] - base
    window = trips["window_high_v"] - trips["window_low_v"]
    if not 0 < window <= swing:
        raise CharacterisationError(f"ramp window of {window} V inside a swing of {swing} V")
    cap_rise = ramp["window_rise_s"] / (window * inverses[("charge", "window")])
    cap_fall = ramp["window_fall_s"] / (window * inverses[("discharge", "window")])
    if min(cap_rise, cap_fall) <= 0:
        raise CharacterisationError("ramp window times must be positive")
    cap = (cap_rise + cap_fall) / 2
    values["cap_f"] = cap
    ramp_times = cap * swing * (inverses[("charge", FIT_CODE)] + inverses[("discharge", FIT_CODE)])
    values["delay_s"] = (ramp["period_s"] - ramp_times) / 2
    if not 0 < values["delay_s"] < ramp["period_s"] / 4:
        raise CharacterisationError(f"loop delay {values['delay_s']:.3e} s out of reach of the period")
    values["code_tau_s"] = code_tau_s
    values["startup_s"] = ramp["first_edge_s"]
    return values


def frequency_hz(values, code):
    """Steady-state frequency of a code, by the model's equations."""
    swing = values["vhigh_v"] - values["vlow_v"]
    period = 0.0
    for direction in ("charge", "discharge"):
        current = values[f"base_{direction}_a"] + sum(
            values[f"bit{bit}_{direction}_a"] for bit in range(BITS) if code >> bit & 1)
        period += values["cap_f"] * swing / current + values["delay_s"]
    return 1 / period


def write_parameters(values, path, note):
    with open(path, "w") as handle:
        handle.write(f"# {note}\n")
        for key in KEYS:
            handle.write(f"{key} {values[key]:.9e}\n")


def read_parameters(path):
    values = {}
    with open(path) as handle:
        for line in handle:
            text = line.strip()
            if not text or text.startswith("#"):
                continue
            fields = text.split()
            if len(fields) != 2:
                raise CharacterisationError(f"unreadable line in {path}: {text}")
            try:
                values[fields[0]] = float(fields[1])
            except ValueError:
                raise CharacterisationError(f"unreadable line in {path}: {text}")
    missing = [key for key in KEYS if key not in values]
    if missing:
        raise CharacterisationError(f"{path} lacks " + ", ".join(missing))
    return values


def characterise(root, folder):
    """Run the DC deck and the code-256 transient in folder, and return the parameters."""
    with open(os.path.join(root, TOP)) as handle:
        top = open_top(handle.read())
    with open(os.path.join(folder, "lo_top_open.sp"), "w") as handle:
        handle.write(top)
    currents = run_deck(CURRENTS_DECK, root, folder)
    trips = read_figures(currents, ["trip_low_v", "trip_high_v", "window_low_v", "window_high_v"])
    inverses = read_inverses(currents)
    window = {"set window_low = 0.45": f"set window_low = {trips['window_low_v']:.6f}",
              "set window_high = 0.65": f"set window_high = {trips['window_high_v']:.6f}"}
    ramp = read_figures(run_ramp(root, folder, FIT_CODE, window),
                        ["period_s", "first_edge_s", "window_rise_s", "window_fall_s"])
    return model_parameters(trips, inverses, ramp)


def run_ramp(root, folder, code, replacements=None):
    """benches/model/ramp.sp at a code, from the first ramp level whose operating point converges.

    A probe of 1 ns from each level finds the operating point before the whole run is spent on it.
    """
    for start in RAMP_STARTS_V:
        changes = dict(replacements or {})
        changes[".param code=256"] = f".param code={code}"
        changes[".ic v(xtop.ramp)=0.32"] = f".ic v(xtop.ramp)={start}"
        probe = dict(changes)
        probe[".tran 100p 1.6u"] = ".tran 100p 1n"
        probe["save v(lo) v(xtop.ramp)\nrun\n"] = "save v(lo)\nrun\nquit\n"
        try:
            run_deck(RAMP_DECK, root, folder, probe, name=f"probe_{code}_{start}.sp", clean_start=True)
        except OperatingPointError as error:
            print(f"characterise: {error}; starting again higher", file=sys.stderr)
            continue
        return run_deck(RAMP_DECK, root, folder, changes, name=f"ramp_{code}_{start}.sp", clean_start=True)
    raise CharacterisationError(f"no operating point for the ramp at code {code} from any of {RAMP_STARTS_V} V")


def corner_note():
    corner = os.environ.get("SIGNOFF_CORNER", "unknown corner")
    seed = os.environ.get("SIGNOFF_SEED", "")
    return (f"written by scripts/characterise.py at {corner}" + (f", seed {seed}" if seed else "")
            + ", from the netlist that signoff gave the run")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="lo_model.par", help="parameter file, in the run's folder unless absolute")
    args = parser.parse_args(argv)
    folders = signoff_folders("characterise")
    if folders is None:
        return 1
    root, folder = folders
    try:
        values = characterise(root, folder)
    except (DeckError, CharacterisationError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    write_parameters(values, os.path.join(folder, args.out), corner_note())
    for key in KEYS:
        print(f"{key} = {values[key]:.6e}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
