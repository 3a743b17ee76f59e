"""Residual error of lo_cal on the model characterised at the run's corner and seed."""

import os
import re
import sys

import characterise
from logic_bench import BenchError, simulate
from ngspice_deck import DeckError, signoff_folders

BAND_HZ = (9.0e6, 10.16e6)
EVEN_TARGETS = 60
GAP_TARGETS = 10
CODES = 1024
TABLE_SOURCES = ["model/lo_model.sv", "benches/model/model_table.sv"]
CAL_SOURCES = ["model/lo_model.sv", "rtl/lo_cal.sv", "benches/logic/cal_targets.sv"]


class CalibrationError(Exception):
    pass


def read_table(log):
    """Frequency of each code from the lines 'code N frequency_hz'."""
    table = {}
    for line in log.splitlines():
        if not line.startswith("code"):
            continue
        match = re.fullmatch(r"code (\d+) (\S+)", line.strip())
        if not match:
            raise CalibrationError(f"unreadable table line: {line.strip()}")
        try:
            table[int(match.group(1))] = float(match.group(2))
        except ValueError:
            raise CalibrationError(f"unreadable table line: {line.strip()}")
    if sorted(table) != list(range(CODES)):
        raise CalibrationError(f"the table holds {len(table)} of {CODES} codes")
    return [table[code] for code in range(CODES)]


def in_band_gaps(frequencies, band=BAND_HZ):
    """(width, middle) of each gap between neighbouring code frequencies, clipped to the band, widest first."""
    ordered = sorted(frequencies)
    gaps = []
    for low, high in zip(ordered, ordered[1:]):
        low, high = max(low, band[0]), min(high, band[1])
        if high > low:
            gaps.append((high - low, (low + high) / 2))
    gaps.sort(key=lambda gap: (-gap[0], gap[1]))
    return gaps


def gap_targets(frequencies, band=BAND_HZ, count=GAP_TARGETS):
    """Middles of the widest gaps between neighbouring code frequencies, each clipped to the band."""
    return [middle for _, middle in in_band_gaps(frequencies, band)[:count]]


def targets(frequencies, band=BAND_HZ, even=EVEN_TARGETS):
    """Evenly spaced targets across the band with both edges, then the middles of the widest gaps."""
    spread = [band[0] + (band[1] - band[0]) * index / (even - 1) for index in range(even)]
    chosen = spread + gap_targets(frequencies, band)
    unique = []
    for target in chosen:
        if all(abs(target - other) > 1e-3 for other in unique):
            unique.append(target)
    return unique


def read_results(log, wanted):
    """Lines 'target_hz code frequency_hz at_limit lo_dead', one for each wanted target, in order."""
    results = []
    for line in log.splitlines():
        fields = line.split()
        if len(fields) != 5 or not re.fullmatch(r"[0-9.]+", fields[0]):
            continue
        try:
            results.append((float(fields[0]), int(fields[1]), float(fields[2]), int(fields[3]), int(fields[4])))
        except ValueError:
            raise CalibrationError(f"unreadable result line: {line.strip()}")
    if len(results) != len(wanted):
        raise CalibrationError(f"{len(results)} results for {len(wanted)} targets")
    for (target, *_), expected in zip(results, wanted):
        if abs(target - expected) > 1e-2:
            raise CalibrationError(f"result for {target} Hz where {expected} Hz was asked")
    return results


def residual_hz(results):
    """The worst |f - target| and the result that gave it; a dead LO is a failure."""
    dead = [result for result in results if result[4]]
    if dead:
        raise CalibrationError(f"lo_dead at {dead[0][0]:.0f} Hz")
    worst = max(results, key=lambda result: abs(result[2] - result[0]))
    return abs(worst[2] - worst[0]), worst


def main():
    folders = signoff_folders("calibrate")
    if folders is None:
        return 1
    root, folder = folders
    try:
        _, parameters = characterise.characterise_to_file(root, folder)
        frequencies = read_table(simulate(folder, "model_table", TABLE_SOURCES, [f"+parameters={parameters}"]))
        gaps = in_band_gaps(frequencies)
        if not gaps:
            raise CalibrationError("no code frequency lies in the band")
        wanted = targets(frequencies)
        target_file = os.path.join(folder, "targets.txt")
        with open(target_file, "w") as handle:
            handle.write("".join(f"{target:.3f}\n" for target in wanted))
        log = simulate(folder, "cal_targets", CAL_SOURCES, [f"+parameters={parameters}", f"+targets={target_file}"])
        results = read_results(log, [float(f"{target:.3f}") for target in wanted])
        residual, worst = residual_hz(results)
    except (DeckError, BenchError, OSError, characterise.CharacterisationError, CalibrationError) as failure:
        print(f"calibrate: {failure}", file=sys.stderr)
        return 1
    print(f"targets = {len(wanted)}")
    print(f"code_0_mhz = {frequencies[0] / 1e6:.5f}")
    print(f"code_1023_mhz = {frequencies[-1] / 1e6:.5f}")
    print(f"widest_gap_khz = {gaps[0][0] / 1e3:.3f}")
    print(f"worst_target_mhz = {worst[0] / 1e6:.6f}")
    print(f"worst_code = {worst[1]}")
    print(f"residual_khz = {residual / 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
