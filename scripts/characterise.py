"""Parameters of the LO's real-number model, from DC runs and two transients at the run's corner and seed."""

import argparse
import math
import os
import re
import sys

import numpy as np

from ngspice_deck import DeckError, OperatingPointError, read_figures, run_deck, signoff_folders

BITS = 10
CURRENTS_DECK = "benches/model/currents.sp"
RAMP_DECK = "benches/model/ramp.sp"
TOP = "circuits/lo_top.sp"

# each bit alone and its carry pair (2**bit - 1 below it), and three array totals above bit 9, which no
# carry pair reaches; 0, 512, 768 and 1023 are the model bench's codes, and 0 and 512 can't be avoided
RANGE_CODES = (704, 832, 960)
FIT_CODES = tuple(sorted({0} | {2 ** bit for bit in range(BITS)} | {2 ** bit - 1 for bit in range(1, BITS)}
                         | set(RANGE_CODES)))

# the two transients that fit the loop delay, and the code whose ramp window gives C
DELAY_CODES = (128, 960)

# powers of the array total in each direction's current
POWERS = (2, 3, 4)
FIT_ITERATIONS = 30
FIT_NUDGE = 1e-6
# a power that moves by less than this moves the current by under 0.01 LSB
FIT_SETTLED = 1e-6

# ngspice's operating point at the start of benches/model/ramp.sp fails now and then (slow, code 768:
# gmin and source stepping both fail), and its transient-op fallback leaves the loop settling for
# microseconds; the run then starts again from the next of these ramp levels
RAMP_STARTS_V = ("0.32", "0.34", "0.36")

# the ramp deck's 1.2 us holds eight rises down to about 6.4 MHz; code 0 runs at 6.75 MHz at slow,
# too near that under mismatch, so the codes below 256 run 1.4 us
RAMP_STOP = "1.2u"
LOW_CODE_STOP = "1.4u"
LOW_CODE_LIMIT = 256

# time constant of the model's frequency after a code change: the model lets the whole step follow it,
# so that a 0 to 512 step comes within 0.02 % in 6.4 us, as code_jump does at fast against its final
# value 40 us after the step (whole LO, extracted core; design note on code settling)
CODE_TAU_S = 0.88e-6

DIRECTIONS = ("charge", "discharge")
DC_KEYS = (["vlow_v", "vhigh_v"]
           + [f"base_{direction}_a" for direction in DIRECTIONS]
           + [f"bit{bit}_{direction}_a" for direction in DIRECTIONS for bit in range(BITS)]
           + [f"{direction}_power{power}" for direction in DIRECTIONS for power in POWERS])
KEYS = ["cap_f", "overshoot_v", "delay_s"] + DC_KEYS + ["code_tau_s", "startup_s"]


class CharacterisationError(Exception):
    pass


def open_top(text):
    """lo_top with the ramp, the steering lines, vloop, the comparator outputs and their ramp input brought out.

    The latch's outputs are cut from chg and chgb, so a bench can hold the steering while it holds the
    ramp. The comparators' ramp inputs become the port sense, which the DC deck ties to the ramp for the
    trip points and holds still for the currents. Every instance keeps its place, so a mismatch sample
    draws the same devices as in lo_top.
    """
    lines = text.splitlines()

    def only(pattern):
        found = [index for index, line in enumerate(lines) if re.match(pattern, line, re.I)]
        if len(found) != 1:
            raise CharacterisationError(f"lo_top needs one line matching {pattern!r}, found {len(found)}")
        return found[0]

    header, latch = only(r"\.subckt\s+lo_top\s"), only(r"xlatch\s")
    lines[header] = lines[header].replace("lo_top", "lo_top_open", 1) + " ramp chg chgb vloop s r sense"
    fields = lines[latch].split()
    if len(fields) != 10 or fields[5:7] != ["chg", "chgb"]:
        raise CharacterisationError(f"unexpected latch instance: {lines[latch]}")
    fields[5:7] = ["latch_chg", "latch_chgb"]
    lines[latch] = " ".join(fields)
    # lo_comp_high takes the ramp on inp, lo_comp_low on inn
    for pattern, pin in ((r"xhigh\s", 1), (r"xlow\s", 2)):
        index = only(pattern)
        fields = lines[index].split()
        if len(fields) != 9 or fields[pin] != "ramp":
            raise CharacterisationError(f"unexpected comparator instance: {lines[index]}")
        fields[pin] = "sense"
        lines[index] = " ".join(fields)
    return "\n".join(lines) + "\n"


def read_inverses(text, codes=FIT_CODES):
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
    wanted = [(direction, code) for direction in DIRECTIONS for code in list(codes) + ["window"]]
    missing = [f"{direction} {code}" for direction, code in wanted if (direction, code) not in inverses]
    if missing:
        raise CharacterisationError("inverse currents not printed: " + ", ".join(missing))
    for key in wanted:
        if not inverses[key] > 0 or math.isinf(inverses[key]):
            raise CharacterisationError(f"inverse current {key} is {inverses[key]}")
    return inverses


def shape(total, powers):
    """A direction's current over its code-0 current, for an array total in units of that current."""
    return 1 + total + sum(coefficient * total ** power for power, coefficient in zip(POWERS, powers))


def shape_slope(total, powers):
    return 1 + sum(power * coefficient * total ** (power - 1) for power, coefficient in zip(POWERS, powers))


def total_for(ratio, powers):
    """The array total whose current is ratio times the code-0 current, by Newton's method."""
    total = ratio - 1
    for _ in range(60):
        slope = shape_slope(total, powers)
        if not slope > 0:
            raise CharacterisationError(f"the current stops rising with the array total at {total:.4f}")
        step = (shape(total, powers) - ratio) / slope
        total -= step
        if abs(step) < 1e-15:
            return total
    raise CharacterisationError(f"no array total for a current ratio of {ratio}")


def direction_current(base, weights, powers, code):
    """One direction's current at a code: the code-0 current times the shape of the array total."""
    total = sum(weight for bit, weight in enumerate(weights) if code >> bit & 1)
    return base * shape(total / base, powers)


def carry_weights(currents, powers):
    """Bit weights that give each carry 2**bit - 1 to 2**bit exactly the step of the DC currents."""
    base = currents[0]
    weights = []
    for bit in range(BITS):
        below = base * shape(sum(weights) / base, powers)
        step = currents[2 ** bit] - currents[2 ** bit - 1]
        weights.append(base * total_for((below + step) / base, powers))
    return weights


def fit_direction(currents):
    """Code-0 current, bit weights and powers of one direction from its DC currents at FIT_CODES.

    The weights meet every carry exactly for any powers; the powers are fitted by Gauss-Newton to the
    currents themselves, most of all to the array totals above bit 9.
    """
    base = currents[0]
    fitted = [code for code in FIT_CODES if code]

    def residuals(powers):
        weights = carry_weights(currents, powers)
        return np.array([direction_current(base, weights, powers, code) / base - currents[code] / base
                         for code in fitted])

    powers = np.zeros(len(POWERS))
    for _ in range(FIT_ITERATIONS):
        residual = residuals(powers)
        jacobian = np.empty((len(residual), len(powers)))
        for index in range(len(powers)):
            nudged = powers.copy()
            nudged[index] += FIT_NUDGE
            jacobian[:, index] = (residuals(nudged) - residual) / FIT_NUDGE
        step = np.linalg.lstsq(jacobian, -residual, rcond=None)[0]
        powers = powers + step
        if np.max(np.abs(step)) < FIT_SETTLED:
            break
    else:
        raise CharacterisationError(f"the powers of the array total did not settle in {FIT_ITERATIONS} steps")
    powers = [float(power) for power in powers]
    weights = carry_weights(currents, powers)
    full = sum(weights) / base
    if min(shape_slope(full * index / 100, powers) for index in range(101)) <= 0:
        raise CharacterisationError("the fitted current falls somewhere over the array's range")
    return base, weights, powers


def dc_parameters(trips, inverses):
    """Trip points, code-0 currents, bit weights and powers of both directions from the DC runs.

    Each direction's current is the harmonic mean over the ramp, 1/mean(1/I), so that the ramp time is
    C·ΔV/I exactly.
    """
    vlow, vhigh = trips["trip_low_v"], trips["trip_high_v"]
    if not 0.2 < vhigh - vlow < 1.0:
        raise CharacterisationError(f"trip points {vlow} and {vhigh} V leave no ramp")
    values = {"vlow_v": vlow, "vhigh_v": vhigh}
    for direction in DIRECTIONS:
        currents = {code: 1 / inverses[(direction, code)] for code in FIT_CODES}
        base, weights, powers = fit_direction(currents)
        values[f"base_{direction}_a"] = base
        for bit, weight in enumerate(weights):
            values[f"bit{bit}_{direction}_a"] = weight
        for power, coefficient in zip(POWERS, powers):
            values[f"{direction}_power{power}"] = coefficient
    return values


def model_parameters(trips, inverses, ramps, code_tau_s=CODE_TAU_S):
    """The model's parameters from the trip points, the mean inverse currents and the two transients.

    C comes from the ramp time of the first transient across a window 10 mV inside the trip points,
    each way, so that it holds the capacitance that moves with the ramp (the comparators' inputs among
    it). Each half period is C·(ΔV + overshoot)/I + delay: the comparators' delay falls as the ramp
    steepens, and the part of it that goes as 1/slope is a fixed overshoot of the ramp past its trip
    point. The two transients' periods give the overshoot and the delay.
    """
    values = dc_parameters(trips, inverses)
    swing = values["vhigh_v"] - values["vlow_v"]
    window = trips["window_high_v"] - trips["window_low_v"]
    if not 0 < window <= swing:
        raise CharacterisationError(f"ramp window of {window} V inside a swing of {swing} V")
    first, second = DELAY_CODES
    cap_rise = ramps[first]["window_rise_s"] / (window * inverses[("charge", "window")])
    cap_fall = ramps[first]["window_fall_s"] / (window * inverses[("discharge", "window")])
    if min(cap_rise, cap_fall) <= 0:
        raise CharacterisationError("ramp window times must be positive")
    cap = (cap_rise + cap_fall) / 2
    values["cap_f"] = cap
    inverse = {code: inverses[("charge", code)] + inverses[("discharge", code)] for code in DELAY_CODES}
    if not inverse[first] > inverse[second] * 1.05:
        raise CharacterisationError(f"codes {first} and {second} differ too little in current to fit the delay")
    ramp_volts = ((ramps[first]["period_s"] - ramps[second]["period_s"])
                  / (cap * (inverse[first] - inverse[second])))
    values["overshoot_v"] = ramp_volts - swing
    values["delay_s"] = (ramps[first]["period_s"] - cap * ramp_volts * inverse[first]) / 2
    if not abs(values["overshoot_v"]) < swing / 4:
        raise CharacterisationError(f"ramp overshoot {values['overshoot_v']:.4f} V out of reach of the swing")
    if not 0 <= values["delay_s"] < ramps[first]["period_s"] / 4:
        raise CharacterisationError(f"loop delay {values['delay_s']:.3e} s out of reach of the period")
    values["code_tau_s"] = code_tau_s
    values["startup_s"] = ramps[first]["first_edge_s"]
    return values


def current_a(values, direction, code):
    """A direction's ramp current at a code, by the model's equations."""
    return direction_current(values[f"base_{direction}_a"],
                             [values[f"bit{bit}_{direction}_a"] for bit in range(BITS)],
                             [values[f"{direction}_power{power}"] for power in POWERS], code)


def frequency_of_currents(values, charge_a, discharge_a):
    """The model's period equation for given charge and discharge currents."""
    ramp_volts = values["vhigh_v"] - values["vlow_v"] + values["overshoot_v"]
    return 1 / sum(values["cap_f"] * ramp_volts / current + values["delay_s"] for current in (charge_a, discharge_a))


def frequency_hz(values, code):
    """Steady-state frequency of a code, by the model's equations."""
    return frequency_of_currents(values, current_a(values, "charge", code), current_a(values, "discharge", code))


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


def run_currents(root, folder, codes=FIT_CODES):
    """The DC deck at codes, each direction: the trip points and the mean inverse currents."""
    with open(os.path.join(root, TOP)) as handle:
        top = open_top(handle.read())
    with open(os.path.join(folder, "lo_top_open.sp"), "w") as handle:
        handle.write(top)
    changes = {"set codes = ( 0 512 )": "set codes = ( " + " ".join(str(code) for code in codes) + " )",
               "set window_code = 128": f"set window_code = {DELAY_CODES[0]}"}
    currents = run_deck(CURRENTS_DECK, root, folder, changes)
    trips = read_figures(currents, ["trip_low_v", "trip_high_v", "window_low_v", "window_high_v"])
    return trips, read_inverses(currents, codes)


def characterise(root, folder):
    """Run the DC deck and the two delay transients in folder, and return the parameters."""
    trips, inverses = run_currents(root, folder)
    window = {"set window_low = 0.45": f"set window_low = {trips['window_low_v']:.6f}",
              "set window_high = 0.65": f"set window_high = {trips['window_high_v']:.6f}"}
    ramps = {code: read_figures(run_ramp(root, folder, code, window),
                                ["period_s", "first_edge_s", "window_rise_s", "window_fall_s"])
             for code in DELAY_CODES}
    return model_parameters(trips, inverses, ramps)


def characterise_to_file(root, folder, name="lo_model.par"):
    """Characterise in folder and write the parameter file there; the values and the file's path."""
    values = characterise(root, folder)
    path = os.path.join(folder, name)
    write_parameters(values, path, corner_note())
    return values, path


def run_ramp(root, folder, code, replacements=None):
    """benches/model/ramp.sp at a code, from the first ramp level whose operating point converges.

    A probe of 1 ns from each level finds the operating point before the whole run is spent on it.
    """
    for start in RAMP_STARTS_V:
        changes = dict(replacements or {})
        changes[".param code=256"] = f".param code={code}"
        changes[".ic v(xtop.ramp)=0.32"] = f".ic v(xtop.ramp)={start}"
        if code < LOW_CODE_LIMIT:
            changes[f".tran 100p {RAMP_STOP}"] = f".tran 100p {LOW_CODE_STOP}"
        probe = dict(changes)
        probe[f".tran 100p {RAMP_STOP}"] = ".tran 100p 1n"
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
        values, _ = characterise_to_file(root, folder, args.out)
    except (DeckError, CharacterisationError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    for key in KEYS:
        print(f"{key} = {values[key]:.6e}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
