"""Each matched device's share of the zero-signal IF error's sigma, from the pedestal_shares run.

Usage: python3 sweeps/shares.py RUN_FOLDER NETLIST_FOLDER

The bench moved each device's threshold by 1 mV (a resistor's body by 1 %) and wrote the change
of IF current. The share is that change times the device's own mismatch sigma, which the kit gives
as a coefficient over the root of W L (libs.tech/combined/continuous/models_global.spice, and for
nfet_01v8 the geometry factors of its subcircuit in models_fet.spice). The shares add in quadrature.
"""

import math
import os
import re
import sys

# kit mismatch coefficients: threshold in mV um, resistor body in % um
VTH_MV_UM = {"nfet_01v8": 3.356, "nfet_01v8_lvt": 5.456, "pfet_01v8": 5.856, "pfet_01v8_lvt": 10.89}
RES_PCT_UM = {"res_high_po": 2.06}
LINE = re.compile(r"^(\S+) (vth|r) (\S+)$")
DEVICE = re.compile(r"^[mr]\.(x\w+)\.x(\w+)\.")


class SharesError(Exception):
    pass


def sigma(model, width, length):
    """Mismatch sigma of one device: mV of threshold, or % of resistance."""
    if width <= 0 or length <= 0:
        raise SharesError(f"{model}: W {width} and L {length} must be positive")
    root = math.sqrt(width * length)
    if model in RES_PCT_UM:
        return RES_PCT_UM[model] / root
    if model not in VTH_MV_UM:
        raise SharesError(f"no mismatch coefficient for {model}")
    value = VTH_MV_UM[model] / root
    if model == "nfet_01v8":
        # the kit scales this device's whole threshold shift by its geometry
        value *= (0.008 * 8 / length + 0.992) * (0.035 * 7 / width + 0.965) * (0.001 * 56 / (width * length) + 0.999)
    return value


def read_changes(path):
    """(instance path, kind, change of IF in A) for each device, after the base line."""
    try:
        with open(path) as handle:
            lines = [line.strip() for line in handle if line.strip()]
    except OSError as error:
        raise SharesError(f"{path}: cannot read ({error.strerror})") from None
    if not lines or not lines[0].startswith("base "):
        raise SharesError(f"{path}: no base line")
    changes = []
    for line in lines[1:]:
        match = LINE.match(line)
        if not match:
            raise SharesError(f"{path}: not a device line: {line!r}")
        try:
            value = float(match[3])
        except ValueError:
            raise SharesError(f"{path}: not a number: {line!r}") from None
        if not math.isfinite(value):
            raise SharesError(f"{path}: not finite: {line!r}")
        changes.append((match[1], match[2], value))
    if not changes:
        raise SharesError(f"{path}: no device lines")
    return changes


def read_geometry(netlist_text):
    """{instance name in lower case: (model, W, L)} of every kit device in one .subckt netlist."""
    geometry = {}
    joined = re.sub(r"\n\+", " ", netlist_text)
    for line in joined.splitlines():
        fields = line.split()
        if not fields or not fields[0].upper().startswith("X"):
            continue
        model = next((field for field in fields if field.startswith("sky130_fd_pr__")), None)
        width = re.search(r"\bW=([0-9.eE+-]+)", line)
        length = re.search(r"\bL=([0-9.eE+-]+)", line)
        if model and width and length:
            geometry[fields[0].lower()] = (model[len("sky130_fd_pr__"):], float(width[1]), float(length[1]))
    return geometry


CELLS = {"xsq": "squarer", "xlpf": "lpf"}


def shares(changes, geometries):
    """[(cell, device, model, W, L, sensitivity per unit, sigma, share in nA)] in bench order."""
    rows = []
    for instance, kind, change in changes:
        match = DEVICE.match(instance)
        if not match or match[1] not in CELLS:
            raise SharesError(f"{instance}: not a device of the squarer or the filter")
        cell = CELLS[match[1]]
        name = "x" + match[2]
        if name not in geometries.get(cell, {}):
            raise SharesError(f"{instance}: {name} is not in the {cell} netlist")
        model, width, length = geometries[cell][name]
        if (kind == "r") != (model in RES_PCT_UM):
            raise SharesError(f"{instance}: a {kind} change on a {model}")
        unit = sigma(model, width, length)
        rows.append((cell, name[1:].upper(), model, width, length, 1e9 * change, unit, 1e9 * abs(change) * unit))
    return rows


def main(argv):
    if len(argv) != 3:
        print("usage: python3 sweeps/shares.py RUN_FOLDER NETLIST_FOLDER", file=sys.stderr)
        return 2
    try:
        changes = read_changes(os.path.join(argv[1], "shares.txt"))
        geometries = {}
        for cell in CELLS.values():
            path = os.path.join(argv[2], f"{cell}.spice")
            try:
                with open(path) as handle:
                    geometries[cell] = read_geometry(handle.read())
            except OSError as error:
                raise SharesError(f"{path}: cannot read ({error.strerror})") from None
        rows = shares(changes, geometries)
    except SharesError as error:
        print(f"shares: {error}", file=sys.stderr)
        return 1
    print("| cell | device | model | W (um) | L (um) | IF change per unit (nA) | sigma (mV or %) | share (nA) |")
    print("|---|---|---|---|---|---|---|---|")
    for cell, device, model, width, length, change, unit, share in rows:
        print(f"| {cell} | {device} | {model} | {width:g} | {length:g} | {change:.3g} | {unit:.3g} | {share:.1f} |")
    total = math.sqrt(sum(row[-1] ** 2 for row in rows))
    print(f"\nsigma of the zero-signal IF error, sum in quadrature: {total:.1f} nA")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
