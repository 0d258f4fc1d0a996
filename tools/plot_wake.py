#!/usr/bin/env python3
"""Plot the wake waveform of one wake bench run"""

import argparse
import shutil
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

VECTORS = ["i(vsense)", "v(pd)", "v(en_a)", "v(kick)", "v(ready)"]
BEFORE = 1e-6
AFTER = 6e-6
FINAL_WINDOW = 0.5e-6


def rerun(run, work):
    """Run the bench's deck again in work, writing the waveforms that the plot needs."""
    deck = (run / "run.sp").read_text()
    if deck.count(".endc") != 1:
        raise SystemExit(f"plot_wake: {run / 'run.sp'} has no single .control section")
    save = "save " + " ".join(VECTORS) + "\n"
    deck = deck.replace(".control\n", ".control\n" + save, 1)
    deck = deck.replace(".endc", "set wr_singlescale\nset wr_vecnames\nwrdata wake.dat " + " ".join(VECTORS) + "\n.endc")
    work.mkdir(parents=True, exist_ok=True)
    (work / "run.sp").write_text(deck)
    for name in ("cells.spice",):
        if (run / name).exists():
            shutil.copy(run / name, work / name)
    print(f"plot_wake: running {work / 'run.sp'}", file=sys.stderr)
    subprocess.run(["ngspice", "-b", "run.sp"], cwd=work, check=True, capture_output=True)
    table = np.loadtxt(work / "wake.dat", skiprows=1)
    if table.ndim != 2 or table.shape[1] != len(VECTORS) + 1:
        raise SystemExit(f"plot_wake: {work / 'wake.dat'} does not hold {len(VECTORS)} vectors")
    return table


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="run folder of the wake bench (holds run.sp)")
    parser.add_argument("--spiceinit", type=Path, required=True, help=".spiceinit of the sign-off run")
    parser.add_argument("--work", type=Path, default=Path("build/plots/wake"))
    parser.add_argument("--out", default="doc/wake_tt.png")
    parser.add_argument("--title", default="")
    args = parser.parse_args()

    args.work.mkdir(parents=True, exist_ok=True)
    shutil.copy(args.spiceinit, args.work / ".spiceinit")
    table = rerun(args.run.resolve(), args.work)
    time, current, pd, enable, kick, ready = table.T
    release = time[np.argmax(pd < pd.max() / 2)]

    # Keep the first wake alone: the bench powers down again and wakes once more
    # The window ends where pd rises, because the output starts to fall before en_a crosses its half level.
    again = np.nonzero((time > release) & (pd > pd.max() / 2))[0]
    end = time[again[0]] if again.size else time[-1]
    final = current[(time > end - FINAL_WINDOW) & (time <= end)].mean()
    lsb = final / 255
    print(f"plot_wake: final {final * 1e6:.2f} uA, pd released at {release * 1e6:.2f} us")

    # Show the wake from shortly before the release, on a time axis that starts at the release
    shown = (time >= release - BEFORE) & (time <= min(end, release + AFTER))
    time_us = (time[shown] - release) * 1e6
    current, pd, enable, kick, ready = (trace[shown] for trace in (current, pd, enable, kick, ready))

    figure, (top, middle, bottom) = plt.subplots(3, 1, figsize=(6.4, 5.2), sharex=True,
                                                 gridspec_kw={"height_ratios": [2, 2, 1]})
    top.plot(time_us, current * 1e6, linewidth=0.8)
    top.set_ylabel("out (uA)")

    # Zoom on the error, with the 1 LSB band of the wake row
    middle.plot(time_us, (current - final) / lsb, linewidth=0.8)
    middle.axhspan(-1, 1, color="green", alpha=0.25, label="+-1 LSB")
    middle.set_ylim(-8, 8)
    middle.set_ylabel("error (LSB)")
    middle.legend(loc="upper right", fontsize=8)

    for offset, (name, level) in enumerate((("pd", pd), ("en_a", enable), ("kick", kick), ("ready", ready))):
        bottom.plot(time_us, level / level.max() * 0.8 + offset, linewidth=0.8)
        bottom.text(time_us[-1] + 0.1, offset + 0.3, name, fontsize=8)
    bottom.set_yticks([])
    bottom.set_xlabel("time after pd falls (us)")
    bottom.set_xlim(time_us[0], time_us[-1])
    if args.title:
        top.set_title(args.title, fontsize=9)
    figure.tight_layout()
    figure.savefig(args.out, dpi=90)
    print(f"plot_wake: wrote {args.out}")


if __name__ == "__main__":
    main()
