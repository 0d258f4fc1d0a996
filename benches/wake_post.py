#!/usr/bin/env python3
"""Step of the 1 uA node at the wake and its time constant"""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tools.run_folder import input_path  # noqa: E402
from tools.wake import WakeError, first_wake, node_step, offset_at, read_waveform, rise_time  # noqa: E402

WAVEFORM_FILE = "wake.dat"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("waveform", nargs="?",
                        help=f"wrdata table of time, v(iref) and v(en_a) (default: $SIGNOFF_DIR/{WAVEFORM_FILE})")
    arguments = parser.parse_args()

    try:
        path = input_path(arguments.waveform, WAVEFORM_FILE, WakeError)
        print(f"wake: reading {path}", file=sys.stderr)
        table = read_waveform(path)
        time, iref, enable = table[:, 0], table[:, 1], table[:, 2]
        release = rise_time(time, enable)
        end = first_wake(time, enable, release)
        time, iref = time[:end], iref[:end]
        step = node_step(time, iref, release)
        later = [offset_at(time, iref, step.final, step.release + delay) for delay in (1e-6, 3e-6)]
    except WakeError as error:
        print(f"wake: error: {error}", file=sys.stderr)
        return 1

    print(f"iref_step_mv = {step.step * 1e3:.6g}")
    print(f"iref_tau_us = {step.tau * 1e6:.6g}")
    print(f"iref_1us_mv = {later[0] * 1e3:.6g}")
    print(f"iref_3us_mv = {later[1] * 1e3:.6g}")
    print(f"iref_final_v = {step.final:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
