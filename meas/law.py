"""Control law of the control path: Vc at each input level and the spread of Vc times the level."""

import math
import os

import numpy as np

from meas import signals
from meas.signals import MeasureError

LEVELS_MV = (25, 44, 79, 141, 250)
LEVEL_TOLERANCE = 0.02
MIN_CYCLES = 8


def law_db(levels_mv, vc):
    """20 log10 of the largest over the smallest Vc times level."""
    levels_mv, vc = np.asarray(levels_mv, dtype=float), np.asarray(vc, dtype=float)
    if levels_mv.shape != vc.shape or len(vc) < 2:
        raise MeasureError("the law needs a Vc for each of at least two levels")
    if np.any(levels_mv <= 0) or np.any(vc <= 0):
        raise MeasureError(f"a level or Vc that is not positive: Vc {list(vc)} V")
    product = levels_mv * vc
    return 20 * math.log10(product.max() / product.min())


def check_level(time, emf, level_mv):
    """The EMF's amplitude, which must be the level within 2 %."""
    size = signals.amplitude(time, emf, time[0], MIN_CYCLES)
    if abs(size - 1e-3 * level_mv) > LEVEL_TOLERANCE * 1e-3 * level_mv:
        raise MeasureError(f"the EMF is {1e3 * size:.4g} mV, not the {level_mv} mV of its run")
    return size


def lpf(folder, say):
    """Vc at each level, the law, the filter path's gain at 25 mV and the path's supply current."""
    vc, worst_idd = [], None
    for level in LEVELS_MV:
        table = signals.read_table(os.path.join(folder, f"law_{level}.txt"), ["time", "emf", "vc", "isq", "iref", "iif", "idd"])
        time = table["time"]
        check_level(time, table["emf"], level)
        value = signals.time_mean(time, table["vc"])
        vc.append(value)
        say(f"vc_{level}_mv", 1e3 * value)
        idd = -signals.time_mean(time, table["idd"])
        worst_idd = idd if worst_idd is None else max(worst_idd, idd)
        if level == LEVELS_MV[0]:
            # the filter path's gain from the squared part to IF at the smallest level
            squared = signals.time_mean(time, table["isq"]) - signals.time_mean(time, table["iref"])
            if squared <= 0:
                raise MeasureError(f"{level} mV: no squared current ({1e9 * squared:.3g} nA) reaches the filter")
            say("if_gain_25", signals.time_mean(time, table["iif"]) / squared)
    say("law_db", law_db(LEVELS_MV, vc))
    say("idd_ctl_ma", 1e3 * worst_idd)
