"""Plot the ramp and the LO output of one wave run."""

import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.dirname(__file__))
import lo_measure  # noqa: E402


def main(folder, output):
    try:
        time, lo = lo_measure.load_wave(os.path.join(folder, "lo.txt"))
        ramp_time, ramp = lo_measure.load_wave(os.path.join(folder, "ramp.txt"))
    except lo_measure.MeasureError as error:
        print(f"plot_wave: {error}", file=sys.stderr)
        return 1
    figure, axes = plt.subplots(2, 1, sharex=True, figsize=(6, 3.6), dpi=100)
    axes[0].plot(ramp_time * 1e6, ramp, color="tab:blue")
    axes[0].set_ylabel("ramp (V)")
    axes[1].plot(time * 1e6, lo, color="tab:red")
    axes[1].set_ylabel("lo (V)")
    axes[1].set_xlabel("time (us)")
    axes[0].set_title("extracted core, tt, code 512 (make run)")
    figure.tight_layout()
    figure.savefig(output)
    print(f"wrote {output}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1], sys.argv[2]))
