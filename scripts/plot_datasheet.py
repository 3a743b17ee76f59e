"""Frequency against code and the residual after calibration, from the run folders of one signoff run."""

import argparse
import glob
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.dirname(__file__))
import calibrate  # noqa: E402
import characterise  # noqa: E402
import model_agreement  # noqa: E402
from ngspice_deck import DeckError, read_figures  # noqa: E402

CORNERS = ("tt", "slow", "fast")
COLOURS = {"tt": "tab:blue", "slow": "tab:green", "fast": "tab:red"}


class PlotError(Exception):
    pass


def read_text(path):
    if not os.path.exists(path):
        raise PlotError(f"no {path}")
    with open(path) as handle:
        return handle.read()


def transistor_points(spec, corner):
    """The transistor frequencies that the model bench measured at a corner, at its judged and its fit codes."""
    model = read_figures(read_text(os.path.join(spec, "model", corner, "command.log")),
                         [f"transistor_{code}_mhz" for code in model_agreement.CHECK_CODES])
    points = {code: model[f"transistor_{code}_mhz"] for code in model_agreement.CHECK_CODES}
    for code in characterise.DELAY_CODES:
        ramps = sorted(glob.glob(os.path.join(spec, "model", corner, f"ramp_{code}_*.sp.log")))
        if not ramps:
            raise PlotError(f"no code-{code} ramp run at {corner}")
        points[code] = 1e-6 / read_figures(read_text(ramps[-1]), ["period_s"])["period_s"]
    return dict(sorted(points.items()))


def residuals(folder):
    """(target_hz, f - target in Hz) for each target of one cal run."""
    log = read_text(os.path.join(folder, "cal_targets.log"))
    wanted = [float(line) for line in read_text(os.path.join(folder, "targets.txt")).split()]
    return [(target, frequency - target) for target, _, frequency, _, _ in calibrate.read_results(log, wanted)]


def plot_frequency(spec, output):
    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    for corner in CORNERS:
        values = characterise.read_parameters(os.path.join(spec, "model", corner, "lo_model.par"))
        codes = list(range(1024))
        axis.plot(codes, [characterise.frequency_hz(values, code) / 1e6 for code in codes],
                  color=COLOURS[corner], linewidth=1, label=f"{corner}, model")
        points = transistor_points(spec, corner)
        axis.plot(list(points), list(points.values()), "o", color=COLOURS[corner], markersize=4,
                  label=f"{corner}, transistors")
    axis.axhspan(9.0, 10.16, color="0.9", zorder=0)
    axis.set_xlabel("code")
    axis.set_ylabel("frequency (MHz)")
    axis.set_title("extracted core: model and transistor points (signoff run)")
    axis.legend(fontsize=7, ncol=3)
    figure.tight_layout()
    figure.savefig(output)


def plot_residual(spec, output):
    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    for corner in CORNERS:
        folders = sorted(glob.glob(os.path.join(spec, "cal", f"{corner}_sample_*")),
                         key=lambda name: int(re.search(r"(\d+)$", name).group(1)))
        if not folders:
            raise PlotError(f"no cal runs at {corner}")
        for index, folder in enumerate(folders):
            points = residuals(folder)
            axis.plot([target / 1e6 for target, _ in points], [error / 1e3 for _, error in points], ".",
                      color=COLOURS[corner], markersize=3, label=f"{corner}, 6 samples" if index == 0 else None)
    axis.axhline(10, color="0.5", linestyle="--", linewidth=0.8)
    axis.axhline(-10, color="0.5", linestyle="--", linewidth=0.8)
    axis.set_xlabel("target (MHz)")
    axis.set_ylabel("f - target (kHz)")
    axis.set_title("residual after calibration, model (signoff run)")
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(output)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--spec", default="build/signoff/lo/spec", help="the run folders of signoff run")
    parser.add_argument("--frequency", default="doc/lo_frequency.png")
    parser.add_argument("--residual", default="doc/lo_residual.png")
    args = parser.parse_args(argv)
    try:
        plot_frequency(args.spec, args.frequency)
        plot_residual(args.spec, args.residual)
    except (PlotError, DeckError, characterise.CharacterisationError, calibrate.CalibrationError) as error:
        print(f"plot_datasheet: {error}", file=sys.stderr)
        return 1
    print(f"wrote {args.frequency} and {args.residual}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
