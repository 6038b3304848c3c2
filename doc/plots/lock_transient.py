"""Lock transient plot of a loop bench run."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def main(run_folder, output):
    run_folder = Path(run_folder)
    wave = np.loadtxt(run_folder / "loop" / "wave.txt", skiprows=1)
    phase = np.loadtxt(run_folder / "phase_error.txt")
    time_ns = wave[:, 0] * 1e9

    # draw control voltage and phase error
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.8), dpi=80)
    top.plot(time_ns, wave[:, 3] * 1e3, linewidth=0.6)
    top.set_ylabel("VCTRL (mV)")
    top.grid(True, alpha=0.3)
    bottom.plot(phase[:, 0] * 1e9, phase[:, 1] * 1e12, marker=".", markersize=3, linewidth=0.6)
    bottom.set_ylabel("divider lag (ps)")
    bottom.set_xlabel("time (ns)")
    bottom.grid(True, alpha=0.3)
    figure.suptitle(f"Closed loop on transistors, {run_folder.name} corner, 5.0 GHz")
    figure.tight_layout()
    figure.savefig(output)
    print(f"wrote {output}")


if __name__ == "__main__":
    main(*sys.argv[1:3])
