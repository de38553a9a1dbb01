"""Data files in the form that ngspice's wrdata writes, and the figures that posts print, for the tests."""

import numpy as np


def write(path, columns):
    """Write {name: array} as a wrdata table with a header of vector names."""
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" " + " ".join(names) + "\n")
        for row in data:
            handle.write(" " + " ".join(f"{value:.12e}" for value in row) + "\n")


def figures(text):
    """{name: [values]} of every "name = value" line that a post printed."""
    found = {}
    for line in text.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            found.setdefault(name, []).append(float(value))
    return found
