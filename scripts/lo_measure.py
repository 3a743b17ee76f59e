"""Measurements on LO waveforms and netlists that ngspice's .meas can't make."""

import argparse
import os
import re
import sys

import numpy as np


class MeasureError(Exception):
    pass


def load_wave(path):
    """Read an ngspice wrdata file of one vector: time and value columns."""
    if not os.path.exists(path):
        raise MeasureError(f"no waveform file {path}")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number: {line.strip()}")
            if len(values) != 2:
                raise MeasureError(f"{path}:{number}: expected time and value, got {len(values)} columns")
            rows.append(values)
    if len(rows) < 3:
        raise MeasureError(f"{path}: only {len(rows)} samples")
    data = np.array(rows)
    time, value = data[:, 0], data[:, 1]
    if np.any(np.diff(time) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    return time, value


def crossings(time, value, level, edge):
    """Interpolated times where value crosses level on a rising or falling edge."""
    above = value > level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    elif edge == "fall":
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    else:
        raise ValueError(edge)
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def mid_level(value):
    return 0.5 * (np.max(value) + np.min(value))


def duty_cycle(time, value, periods):
    """Mean high time over exactly `periods` periods that start at a rising edge, in percent."""
    level = mid_level(value)
    rises = crossings(time, value, level, "rise")
    falls = crossings(time, value, level, "fall")
    if len(rises) < periods + 1:
        raise MeasureError(f"only {len(rises)} rising edges, {periods + 1} needed")
    start, end = rises[0], rises[periods]
    inside = falls[(falls > start) & (falls < end)]
    if len(inside) != periods:
        raise MeasureError(f"{len(inside)} falling edges in {periods} periods")
    high = np.sum(inside - rises[:periods])
    return 100.0 * high / (end - start)


def rising_edges(time, value):
    """Rising mid-level crossings of a square wave; fails on a wave that does not swing."""
    if np.max(value) - np.min(value) < 0.1:
        raise MeasureError("the wave does not swing")
    return crossings(time, value, mid_level(value), "rise")


def code_settling(edges, steps, wait, tolerance_pct, average=4, final_span=1e-6):
    """Frequency error at wait after each step and the time it takes to stay within tolerance_pct.

    The frequency is counted over `average` periods. Each step's final value
    is the mean frequency over the last final_span before the next step, or
    before the last edge for the last one. Returns a list of (error_pct,
    settle_s, final_hz), one for each step.
    """
    if not final_span > 0:
        raise MeasureError(f"the final span must be positive, got {final_span!r}")
    edges = np.asarray(edges)
    results = []
    for number, start in enumerate(steps):
        end = steps[number + 1] if number + 1 < len(steps) else edges[-1]
        if end - start < wait + final_span:
            raise MeasureError(f"step at {start:.3g} s: {end - start:.3g} s to the next event, "
                               f"{wait + final_span:.3g} s needed")
        last = edges[(edges >= end - final_span) & (edges <= end)]
        if len(last) < average + 1:
            raise MeasureError(f"step at {start:.3g} s: only {len(last)} edges in the final span")
        final = (len(last) - 1) / (last[-1] - last[0])
        after = np.nonzero(edges >= start)[0]
        windows = [k for k in after if k + average < len(edges) and edges[k + average] <= end]
        if not windows:
            raise MeasureError(f"step at {start:.3g} s: no edges after the step")
        window_start = edges[windows]
        window_end = edges[np.array(windows) + average]
        frequency = average / (window_end - window_start)
        error = 100.0 * (frequency - final) / final
        at_wait = np.nonzero(window_start >= start + wait)[0]
        if len(at_wait) == 0:
            raise MeasureError(f"step at {start:.3g} s: no window starts {wait:.3g} s after it")
        outside = np.nonzero((np.abs(error) > tolerance_pct) & (window_start < end - final_span))[0]
        settled = window_end[outside[-1] + 1] if len(outside) else window_end[0]
        results.append((float(error[at_wait[0]]), float(settled - start), float(final)))
    return results


def exponential_tail(time, value, shortest, floor_factor=4.0, floor_fraction=1e-7, grid=400):
    """Least-squares fit of value = final + amplitude * exp(-time / tau), time from the step.

    tau is scanned on a log grid from shortest to the span of time. A best
    tau at either end of the grid fails, and so does a tail whose first
    point is not floor_factor times the residual spread, and floor_fraction
    of the final value, above the final value. Returns (tau, final, amplitude).
    """
    span = float(time[-1])
    if span <= shortest:
        raise MeasureError(f"a span of {span:.3g} s is too short for a tail longer than {shortest:.3g} s")
    taus = np.geomspace(shortest, span, grid)
    best = None
    for index, tau in enumerate(taus):
        basis = np.column_stack([np.ones_like(time), np.exp(-time / tau)])
        coefficients, _, _, _ = np.linalg.lstsq(basis, value, rcond=None)
        residual = float(np.sum((value - basis @ coefficients) ** 2))
        if best is None or residual < best[0]:
            best = (residual, index, coefficients)
    residual, index, (final, amplitude) = best
    tau = float(taus[index])
    if index in (0, grid - 1):
        raise MeasureError(f"the best time constant lies at the end of the search, {tau:.3g} s; "
                           f"no tail that the span can resolve")
    spread = np.sqrt(residual / max(len(time) - 3, 1))
    tail_first = abs(amplitude) * np.exp(-time[0] / tau)
    floor = max(floor_factor * spread, floor_fraction * abs(final))
    if tail_first < floor:
        raise MeasureError(f"the tail, {100 * tail_first / abs(final):.2g} %, "
                           f"is below the noise floor of {100 * floor / abs(final):.2g} %")
    return tau, float(final), float(amplitude)


def settling_time_constant(edges, start, end, skip=1):
    """Time constant of the tail with which the per-period frequency settles after a step at start.

    Each full period between start and end gives one frequency at its
    midpoint. The first `skip` periods, which hold the switching itself, are
    left out of the fit of exponential_tail. Returns (tau_s, tail_pct,
    first_error_pct, final_hz): the tail's error extrapolated to the step and
    the first period's error, both in percent of the fitted final frequency.
    """
    edges = np.asarray(edges)
    inside = edges[(edges >= start) & (edges <= end)]
    if len(inside) < skip + 8:
        raise MeasureError(f"step at {start:.3g} s: {max(len(inside) - 1, 0)} full periods after it, "
                           f"{skip + 7} needed")
    period = np.diff(inside)
    frequency = 1.0 / period
    middle = 0.5 * (inside[:-1] + inside[1:]) - start
    try:
        tau, final, amplitude = exponential_tail(middle[skip:], frequency[skip:], float(np.min(period)))
    except MeasureError as problem:
        raise MeasureError(f"step at {start:.3g} s: {problem}")
    return tau, 100.0 * amplitude / final, 100.0 * (frequency[0] - final) / final, final


def current_time_constant(time, value, start, end, skip=0.1e-6, sample=10e-9):
    """Time constant of a current's tail after a step at start, from skip after it to end.

    The waveform is resampled every `sample` seconds, so that the simulator's
    dense steps at the kick do not weigh in the fit. Returns (tau_s, tail_pct,
    final): the tail extrapolated to the step, in percent of the fitted final value.
    """
    if time[0] > start + skip or time[-1] < end:
        raise MeasureError(f"waveform covers {time[0]:.3g}..{time[-1]:.3g} s, not {start + skip:.3g}..{end:.3g} s")
    grid = np.arange(start + skip, end, sample)
    if len(grid) < 8:
        raise MeasureError(f"step at {start:.3g} s: {len(grid)} samples to fit, 8 needed")
    try:
        tau, final, amplitude = exponential_tail(grid - start, np.interp(grid, time, value), skip)
    except MeasureError as problem:
        raise MeasureError(f"step at {start:.3g} s: {problem}")
    return tau, 100.0 * amplitude / final, final


def blackman_harris(count):
    n = np.arange(count)
    phase = 2 * np.pi * n / (count - 1)
    return (0.35875 - 0.48829 * np.cos(phase) + 0.14128 * np.cos(2 * phase)
            - 0.01168 * np.cos(3 * phase))


def spectrum(time, value, start, stop, samples):
    """Amplitude spectrum of the window start..stop, resampled uniformly, Blackman-Harris window."""
    if time[0] > start or time[-1] < stop:
        raise MeasureError(f"waveform covers {time[0]:.3g}..{time[-1]:.3g} s, not {start:.3g}..{stop:.3g} s")
    grid = np.linspace(start, stop, samples, endpoint=False)
    signal = np.interp(grid, time, value)
    signal = signal - np.mean(signal)
    window = blackman_harris(samples)
    amplitude = np.abs(np.fft.rfft(signal * window)) * 2 / np.sum(window)
    frequency = np.fft.rfftfreq(samples, grid[1] - grid[0])
    return frequency, amplitude


def largest_spur(time, value, start, stop, samples=1 << 15, lobe_bins=5, harmonics=10):
    """Largest line other than the carrier and its harmonics, in dBc, and its frequency.

    Each line's power is summed over its main lobe. The carrier is the
    largest line; bins within lobe_bins of any multiple of it up to the given
    harmonic are left out, and so is the band near DC. The search ends at
    that harmonic plus the lobe.
    """
    frequency, amplitude = spectrum(time, value, start, stop, samples)
    step = frequency[1]
    low = lobe_bins + 1
    peak = low + int(np.argmax(amplitude[low:]))
    if 0 < peak < len(amplitude) - 1:
        a, b, c = np.log(amplitude[peak - 1:peak + 2])
        offset = 0.5 * (a - c) / (a - 2 * b + c)
    else:
        offset = 0.0
    carrier_frequency = (peak + offset) * step
    bins = np.arange(len(amplitude))
    excluded = bins < low
    for k in range(1, harmonics + 1):
        excluded |= np.abs(bins - k * carrier_frequency / step) <= lobe_bins
    excluded |= bins > (harmonics * carrier_frequency / step + lobe_bins)
    if np.all(excluded):
        raise MeasureError("no bin is left to search for a spur")
    candidates = np.where(excluded, 0.0, amplitude)
    spur = int(np.argmax(candidates))
    ratio = line_power(amplitude, spur, lobe_bins) / line_power(amplitude, peak, lobe_bins)
    return 10 * np.log10(ratio), spur * step, carrier_frequency


def line_power(amplitude, centre, lobe_bins):
    """Power of one line summed over its main lobe, so that it does not depend on where it falls between bins."""
    half = lobe_bins - 1
    lobe = amplitude[max(centre - half, 0):centre + half + 1]
    return float(np.sum(lobe ** 2))


def count_mos(netlist_text, top):
    """MOS devices in the expanded hierarchy under subcircuit top (None: the whole deck)."""
    lines = []
    for line in netlist_text.splitlines():
        line = re.split(r"\s[$;]", line, maxsplit=1)[0]
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    bodies = {None: []}
    current = None
    for line in lines:
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            current = fields[1].lower()
            bodies[current] = []
        elif keyword == ".ends":
            current = None
        elif keyword.startswith("x"):
            model = None
            fingers = 1
            parameters = False
            for field in fields[1:]:
                if "=" in field:
                    parameters = True
                    name, _, value = field.partition("=")
                    if name.lower() == "ng":
                        try:
                            fingers = int(float(value))
                        except ValueError:
                            raise MeasureError(f"unreadable finger count: {line.strip()}")
                elif not parameters:
                    model = field.lower()
            if model is None:
                raise MeasureError(f"instance without a subcircuit name: {line.strip()}")
            bodies[current].append((model, fingers))
    mos = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
    memo = {}

    def expand(name, depth=0):
        if depth > 50:
            raise MeasureError(f"hierarchy too deep at {name}")
        if name in memo:
            return memo[name]
        total = 0
        for model, fingers in bodies[name]:
            if model in mos:
                total += fingers
            elif model in bodies:
                total += expand(model, depth + 1)
        memo[name] = total
        return total

    key = None if top is None else top.lower()
    if key not in bodies:
        raise MeasureError(f"no subcircuit {top} in the netlist")
    return expand(key)


def ngspice_text(folder):
    """The deck that ngspice ran, with the cells it included."""
    parts = []
    for name in ("run.sp", "cells.spice"):
        path = os.path.join(folder, name)
        if not os.path.exists(path):
            raise MeasureError(f"no {path}")
        with open(path) as handle:
            parts.append(handle.read())
    return "\n".join(parts)


def reach_time(tau, tail_pct, tolerance_pct):
    """Time after the step at which a fitted tail falls within tolerance_pct."""
    return tau * np.log(abs(tail_pct) / tolerance_pct) if abs(tail_pct) > tolerance_pct else 0.0


def times(text, what):
    try:
        return [float(field) for field in text.split(",")]
    except ValueError:
        raise MeasureError(f"unreadable {what}: {text!r}")


def named_steps(args):
    steps = times(args.steps, "steps")
    names = args.names.split(",")
    if len(names) != len(steps) or not all(names):
        raise MeasureError(f"{len(steps)} steps need as many names, got {args.names!r}")
    return steps, names


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("measure", choices=["duty", "spur", "mos", "settle", "tail"])
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--wave", default="lo.txt")
    parser.add_argument("--periods", type=int, default=5)
    parser.add_argument("--start", type=float, default=0.5e-6, help="seconds; duty and spur ignore what comes before")
    parser.add_argument("--stop", type=float, default=4.5e-6)
    parser.add_argument("--top", default="lo_top")
    parser.add_argument("--steps", default="", help="settle, tail: times of the code steps in seconds, with commas")
    parser.add_argument("--ends", default="", help="tail: the end of each step's span in seconds, with commas")
    parser.add_argument("--names", default="", help="settle, tail: a name for each step, with commas")
    parser.add_argument("--skip", type=float, default=0.1e-6, help="tail: seconds after each step left out of the fit")
    parser.add_argument("--wait", type=float, default=4e-6, help="settle, tail: seconds after each step")
    parser.add_argument("--tolerance", type=float, default=0.02, help="settle, tail: percent")
    parser.add_argument("--final", type=float, default=1e-6,
                        help="settle: seconds before the next step, or the last edge, over which the final frequency is taken")
    args = parser.parse_args(argv)
    try:
        if args.measure == "duty":
            time, value = load_wave(os.path.join(args.folder, args.wave))
            keep = time >= args.start
            time, value = time[keep], value[keep]
            print(f"duty_pct = {duty_cycle(time, value, args.periods):.4f}")
        elif args.measure == "spur":
            time, value = load_wave(os.path.join(args.folder, args.wave))
            level, where, carrier = largest_spur(time, value, args.start, args.stop)
            print(f"carrier_mhz = {carrier / 1e6:.4f}")
            print(f"spur_mhz = {where / 1e6:.4f}")
            print(f"spur_dbc = {level:.2f}")
        elif args.measure == "tail":
            steps, names = named_steps(args)
            ends = times(args.ends, "ends")
            if len(ends) != len(steps) or any(end <= start for start, end in zip(steps, ends)):
                raise MeasureError(f"each of the {len(steps)} steps needs an end after it, got {args.ends!r}")
            time, value = load_wave(os.path.join(args.folder, args.wave))
            for name, start, end in zip(names, steps, ends):
                try:
                    tau, tail, _ = current_time_constant(time, value, start, end, args.skip)
                except MeasureError as problem:
                    print(f"lo_measure: {name}: no time constant: {problem}", file=sys.stderr)
                    continue
                print(f"{name}_tail_pct = {tail:.5f}")
                print(f"{name}_tau_us = {tau * 1e6:.4f}")
                print(f"{name}_fit_error_pct = {tail * np.exp(-args.wait / tau):.5f}")
                print(f"{name}_fit_settle_us = {reach_time(tau, tail, args.tolerance) * 1e6:.3f}")
        elif args.measure == "settle":
            steps, names = named_steps(args)
            time, value = load_wave(os.path.join(args.folder, args.wave))
            edges = rising_edges(time, value)
            results = code_settling(edges, steps, args.wait, args.tolerance, final_span=args.final)
            ends = steps[1:] + [float(edges[-1])]
            for name, (error, settled, final), start, end in zip(names, results, steps, ends):
                print(f"{name}_final_mhz = {final / 1e6:.5f}")
                print(f"{name}_error_pct = {error:.5f}")
                print(f"{name}_settle_us = {settled * 1e6:.3f}")
                # a step that settles within a period or two has no tail to fit; say so and print no figure
                try:
                    tau, tail, first, fitted_final = settling_time_constant(edges, start, end)
                except MeasureError as problem:
                    print(f"lo_measure: {name}: no time constant: {problem}", file=sys.stderr)
                    continue
                print(f"{name}_first_error_pct = {first:.5f}")
                print(f"{name}_tail_pct = {tail:.5f}")
                print(f"{name}_tau_us = {tau * 1e6:.4f}")
                print(f"{name}_fit_final_mhz = {fitted_final / 1e6:.5f}")
                print(f"{name}_fit_error_pct = {tail * np.exp(-args.wait / tau):.5f}")
                print(f"{name}_fit_settle_us = {reach_time(tau, tail, args.tolerance) * 1e6:.3f}")
            worst = max(abs(error) for error, _, _ in results)
            print(f"error_pct = {worst:.5f}")
        elif args.measure == "mos":
            print(f"mos_count = {count_mos(ngspice_text(args.folder), args.top)}")
    except MeasureError as error:
        print(f"lo_measure: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
