"""Mismatch sweep of chain_range: per-sample figures, worst and mean."""

import argparse
import math
import os
import re
import sys

FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")
SAMPLE = re.compile(r"^(\w+)_sample_(\d+)$")
NAMES = ("ampm_deg", "spread_db", "vout_mv", "duty_pct")


class Garbled(Exception):
    pass


def figures(text):
    """Every 'name = number' line; a name printed more than once keeps all its values."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        try:
            value = float(match[2])
        except ValueError:
            raise Garbled(f"not a number: {line.strip()!r}") from None
        if not math.isfinite(value):
            raise Garbled(f"not finite: {line.strip()!r}")
        found.setdefault(match[1], []).append(value)
    return found


def sample(folder):
    """One sample's figures from its post.log: ampm, spread and level once, duty at every level."""
    path = os.path.join(folder, "post.log")
    try:
        with open(path) as handle:
            found = figures(handle.read())
    except OSError:
        raise Garbled(f"{path}: missing") from None
    absent = [name for name in NAMES if name not in found]
    if absent:
        raise Garbled(f"{path}: no {', '.join(absent)}")
    duty = found["duty_pct"]
    return {"ampm_deg": found["ampm_deg"][-1], "spread_db": found["spread_db"][-1],
            "vout_mv": found["vout_mv"][-1], "duty_min": min(duty), "duty_max": max(duty)}


def samples(folder, corner="tt"):
    """{number: figures} of every CORNER_sample_N folder under folder."""
    found = {}
    for entry in sorted(os.listdir(folder)):
        match = SAMPLE.match(entry)
        if match and match[1] == corner:
            found[int(match[2])] = sample(os.path.join(folder, entry))
    return found


def level_db(vout_mv):
    return abs(20 * math.log10(vout_mv / 200.0))


def summary(found):
    """Markdown: one line per sample, then the worst and the mean of each column."""
    lines = ["| Sample | ampm_deg | spread_db | vout_mv | duty_pct min | duty_pct max |", "|---|---|---|---|---|---|"]
    for number in sorted(found):
        row = found[number]
        lines.append(f"| {number} | {row['ampm_deg']:.3f} | {row['spread_db']:.3f} | {row['vout_mv']:.1f} "
                     f"| {row['duty_min']:.2f} | {row['duty_max']:.2f} |")
    values = list(found.values())

    def worst(key, rank):
        best = max(found, key=lambda number: rank(found[number][key]))
        return f"{found[best][key]:.3f} (sample {best})"

    def mean(key):
        return sum(row[key] for row in values) / len(values)

    duty = max(found, key=lambda n: max(abs(found[n]["duty_min"] - 50), abs(found[n]["duty_max"] - 50)))
    far = max((found[duty]["duty_min"], found[duty]["duty_max"]), key=lambda d: abs(d - 50))
    lines += [
        "",
        "| Figure | Worst | Mean |",
        "|---|---|---|",
        f"| ampm_deg | {worst('ampm_deg', lambda v: v)} | {mean('ampm_deg'):.3f} |",
        f"| spread_db | {worst('spread_db', lambda v: v)} | {mean('spread_db'):.3f} |",
        f"| vout_mv (furthest from 200 mV) | {worst('vout_mv', level_db)} | {mean('vout_mv'):.1f} |",
        f"| duty_pct (furthest from 50 %) | {far:.3f} (sample {duty}) "
        f"| {sum(r['duty_min'] + r['duty_max'] for r in values) / (2 * len(values)):.2f} |",
    ]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="the chain_range folder of a run, holding tt_sample_N/post.log")
    parser.add_argument("--expect", type=int, help="number of samples that must be there")
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args(argv)
    try:
        found = samples(args.folder, args.corner)
        if not found:
            raise Garbled(f"{args.folder}: no {args.corner}_sample_N folders")
        if args.expect is not None and sorted(found) != list(range(1, args.expect + 1)):
            raise Garbled(f"{args.folder}: samples {sorted(found)}, expected 1..{args.expect}")
    except (Garbled, OSError) as error:
        print(f"mismatch: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(summary(found))
    return 0


if __name__ == "__main__":
    sys.exit(main())
