"""Phase noise of the LO at 10 kHz, estimated from the comparators' .noise and the ramp slopes.

ngspice's devices are silent in a transient, so the estimate refers each comparator's input
noise at its trip point to timing jitter through the ramp slope at that threshold.
"""

import math
import os
import sys

from ngspice_deck import DeckError, read_figures, run_deck, signoff_folders

OFFSET_HZ = 1e4
DECKS = ("benches/noise/ramp.sp", "benches/noise/comparators.sp")


EstimateError = DeckError


def period_jitter(sigma_high, sigma_low, slope_high, slope_low):
    """Period jitter in s; a trip error moves the turn-around and lengthens the next ramp, hence the 2."""
    if min(sigma_high, sigma_low) < 0:
        raise EstimateError("negative noise")
    if min(slope_high, slope_low) <= 0:
        raise EstimateError("ramp slope not positive")
    return 2 * math.sqrt((sigma_high / slope_high) ** 2 + (sigma_low / slope_low) ** 2)


def phase_noise_dbc_hz(frequency, jitter, offset=OFFSET_HZ):
    if frequency <= 0 or jitter <= 0:
        raise EstimateError("frequency and jitter must be positive")
    return 10 * math.log10(frequency ** 3 * jitter ** 2 / offset ** 2)


def main():
    folders = signoff_folders("phase_noise")
    if folders is None:
        return 1
    root, folder = folders
    try:
        ramp = read_figures(run_deck(DECKS[0], root, folder),
                            ["frequency_hz", "slope_high_v_per_s", "slope_low_v_per_s"])
        noise = read_figures(run_deck(DECKS[1], root, folder),
                             ["trip_high_mv", "trip_low_mv", "sigma_v_high_v", "sigma_v_low_v"])
        jitter = period_jitter(noise["sigma_v_high_v"], noise["sigma_v_low_v"],
                               ramp["slope_high_v_per_s"], ramp["slope_low_v_per_s"])
        level = phase_noise_dbc_hz(ramp["frequency_hz"], jitter)
    except EstimateError as error:
        print(f"phase_noise: {error}", file=sys.stderr)
        return 1
    print(f"frequency_mhz = {ramp['frequency_hz'] / 1e6:.4f}")
    print(f"slope_high_mv_per_ns = {ramp['slope_high_v_per_s'] * 1e-6:.4f}")
    print(f"slope_low_mv_per_ns = {ramp['slope_low_v_per_s'] * 1e-6:.4f}")
    print(f"trip_high_mv = {noise['trip_high_mv']:.3f}")
    print(f"trip_low_mv = {noise['trip_low_mv']:.3f}")
    print(f"sigma_v_high_uv = {noise['sigma_v_high_v'] * 1e6:.1f}")
    print(f"sigma_v_low_uv = {noise['sigma_v_low_v'] * 1e6:.1f}")
    print(f"jitter_ps = {jitter * 1e12:.4f}")
    print(f"pn_10k_dbc_hz = {level:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
