"""Lock transient plot of a loop bench run."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

REFERENCE_HZ = 312.5e6


def main(run_folder, output):
    run_folder = Path(run_folder)
    wave = np.loadtxt(run_folder / "settling" / "wave.txt", skiprows=1)
    settling = np.loadtxt(run_folder / "settling_phase_error.txt")
    step = np.loadtxt(run_folder / "step_response.txt")
    cycles = np.arange(1, step.shape[0] + 1)

    # draw the settling run and the step response
    figure, (top, middle, bottom) = plt.subplots(3, 1, figsize=(6.4, 6.4), dpi=80)
    top.plot(wave[:, 0] * 1e9, wave[:, 3] * 1e3, linewidth=0.6)
    top.set_ylabel("VCTRL (mV)")
    top.set_title("Settling run, fitted ring with transistor ringsrc, detectors and filter", fontsize=9)
    top.grid(True, alpha=0.3)
    middle.plot(settling[:, 0] * 1e9, settling[:, 1] * 1e12, marker=".", markersize=3, linewidth=0.6)
    middle.set_ylabel("divider lag (ps)")
    middle.set_xlabel("time (ns)")
    middle.grid(True, alpha=0.3)
    bottom.plot(cycles, step[:, 0] * 1e12, marker=".", linewidth=0.8, label="transistors")
    bottom.plot(cycles, step[:, 1] * 1e12, linestyle="--", linewidth=0.8, label="model")
    bottom.set_ylabel("lag after step (ps)")
    bottom.set_xlabel(f"reference cycles after a 10° step ({REFERENCE_HZ / 1e6:.1f} MHz)")
    bottom.set_title("Transistor run, every block", fontsize=9)
    bottom.legend(fontsize=8)
    bottom.grid(True, alpha=0.3)
    figure.suptitle(f"Lock at 5.0 GHz, {run_folder.name} corner, schematic")
    figure.tight_layout()
    figure.savefig(output)
    print(f"wrote {output}")


if __name__ == "__main__":
    main(*sys.argv[1:3])
