"""Data files in the form that ngspice's wrdata writes, for the measurement tests."""

import numpy as np


def write(path, columns):
    """Write {name: array} as a wrdata table with a header of vector names."""
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" " + " ".join(names) + "\n")
        for row in data:
            handle.write(" " + " ".join(f"{value:.12e}" for value in row) + "\n")
