"""Phase margins of the control path's feedback loops, from the loop gains that a deck writes.

Usage: python3 -m meas.loops ctl_loop [FOLDER]; FOLDER defaults to $SIGNOFF_DIR. Prints 'name = value'.

Each loop at each squared current is one wrdata file, ctl_loop_LOOP_CURRENT.txt, of the broken loop's
gain T = -v(return) / v(injected): frequency, loop_mag and loop_deg (continuous phase, degrees). A
negative-feedback loop starts near 0 degrees, and its margin is 180 degrees plus the phase of T
where |T| first falls through 1. The figure phase_margin_deg is the smallest over every loop and
current; a file that is missing or garbled, a loop that never reaches 1, or one that rises back
through 1 above its crossing fails the run.
"""

import math
import os
import sys

import numpy as np

from meas.post import phase_margin_deg, say, unity_crossing
from meas.signals import MeasureError, read_table

# loop name: the squared currents at which the deck breaks it (the smallest and one above the largest)
CTL_LOOPS = {"hold": ("0ua", "12ua"), "diode": ("0ua", "12ua")}


def loop_figures(path):
    """(dc gain in dB, unity-gain frequency in Hz, phase margin in degrees) of one loop-gain file."""
    table = read_table(path, ["frequency", "loop_mag", "loop_deg"])
    frequency, magnitude, phase = table["frequency"], table["loop_mag"], table["loop_deg"]
    try:
        crossing, _ = unity_crossing(frequency, magnitude, phase)
        margin = phase_margin_deg(frequency, magnitude, phase)
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None
    above = np.nonzero((frequency > crossing) & (magnitude > 1))[0]
    if len(above):
        raise MeasureError(f"{path}: the loop gain rises back through 1 at {frequency[above[0]] / 1e6:.4g} MHz, "
                           f"above its crossing at {crossing / 1e6:.4g} MHz: a second crossing to judge by hand")
    return 20 * math.log10(magnitude[0]), crossing, margin


def ctl_loop(folder, loops=None):
    """Print each loop's figures at each current, then the smallest margin of all."""
    loops = CTL_LOOPS if loops is None else loops
    worst = None
    for loop, currents in loops.items():
        for current in currents:
            dc_db, crossing, margin = loop_figures(os.path.join(folder, f"ctl_loop_{loop}_{current}.txt"))
            say(f"dc_gain_{loop}_{current}_db", dc_db)
            say(f"ugf_{loop}_{current}_mhz", crossing / 1e6)
            say(f"phase_margin_{loop}_{current}_deg", margin)
            if worst is None or margin < worst[0]:
                worst = (margin, loop, current)
    if worst is None:
        raise MeasureError("no loop to judge")
    print(f"note: the smallest margin is the {worst[1]} loop's at {worst[2]}", flush=True)
    say("phase_margin_deg", worst[0])
    return worst[0]


BENCHES = {"ctl_loop": ctl_loop}


def main(argv):
    if len(argv) not in (2, 3) or argv[1] not in BENCHES:
        print(f"usage: python3 -m meas.loops {{{'|'.join(BENCHES)}}} [FOLDER]", file=sys.stderr)
        return 2
    folder = argv[2] if len(argv) == 3 else os.environ.get("SIGNOFF_DIR", "")
    if not folder or not os.path.isdir(folder):
        print(f"meas.loops: no run folder {folder!r} (give one, or set SIGNOFF_DIR)", file=sys.stderr)
        return 2
    print(f"meas.loops: {argv[1]} figures from {folder}", flush=True)
    try:
        BENCHES[argv[1]](folder)
    except MeasureError as error:
        print(f"meas.loops: {argv[1]}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
