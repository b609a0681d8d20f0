"""Plot of the 1 us supply ramp before and after the out hold"""

import argparse
import os
import subprocess
import sys
import tempfile
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

SIGNALS = ("v(vdd)", "v(out)", "v(xdut.xcore.v2)", "v(xdut.xcore.xdfc.d4)", "v(xdut.bias_ok)")
LABELS = ("out (mV)", "v2 (V)", "d4 (V)", "bias_ok (V)")
CONTROL = f"""\
.control
set num_threads=1
alterparam level=0.2
alterparam ramp=1u
reset
tran 20n 10u 0 20n
wrdata ramp.txt {' '.join(SIGNALS)}
.endc
"""


def rerun(folder, work):
    """Run a start-up run folder's deck again with the 1 us ramp at 0.2 V alone, and return its columns."""
    deck = (folder / "run.sp").read_text().splitlines()
    start = next(index for index, line in enumerate(deck) if line.strip().lower() == ".control")
    end = next(index for index, line in enumerate(deck) if line.strip().lower() == ".endc")
    work.mkdir(parents=True)
    (work / "cells.spice").write_text((folder / "cells.spice").read_text())
    (work / "run.sp").write_text("\n".join(deck[:start]) + "\n" + CONTROL + "\n".join(deck[end + 1:]) + "\n")
    init = folder.parents[2] / "spice"
    print(f"ramp_plot: running {folder}", file=sys.stderr, flush=True)
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=work, capture_output=True, text=True,
                          env=os.environ | {"SPICE_USERINIT_DIR": str(init)})
    if done.returncode or not (work / "ramp.txt").exists():
        sys.exit(f"ramp_plot: ngspice failed in {work}:\n{done.stdout[-2000:]}")
    data = np.loadtxt(work / "ramp.txt")
    return data[:, 0], [data[:, 2 * index + 1] for index in range(len(SIGNALS))]


def main():
    parser = argparse.ArgumentParser(prog="python3 scripts/ramp_plot.py")
    parser.add_argument("before", help="start-up run folder at ss_cold of the design before the out hold")
    parser.add_argument("after", help="start-up run folder at ss_cold of the present design")
    parser.add_argument("png")
    options = parser.parse_args()

    with tempfile.TemporaryDirectory() as scratch:
        runs = {name: rerun(Path(getattr(options, name)).resolve(), Path(scratch) / name)
                for name in ("before", "after")}

    # Draw each signal against time, both designs
    figure, axes = plt.subplots(len(LABELS), 1, figsize=(6, 6), sharex=True)
    for name, (time, columns) in runs.items():
        scaled = [columns[1] * 1e3] + columns[2:]
        for axis, values in zip(axes, scaled):
            axis.plot(time * 1e6, values, label=name)
    for axis, label in zip(axes, LABELS):
        axis.set_ylabel(label)
        axis.grid(True)
    axes[0].legend()
    axes[0].set_title("1 us supply ramp at ss_cold, 0.2 V input")
    axes[-1].set_xlabel("time (us)")
    figure.tight_layout()
    figure.savefig(options.png, dpi=60)
    print(f"ramp_plot: wrote {options.png}", file=sys.stderr)


if __name__ == "__main__":
    main()
