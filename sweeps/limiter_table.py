"""Hard-limiter comparison: a Markdown table of its phase and AM-PM at each corner."""

import argparse
import math
import os
import re
import sys

LEVELS_MV = (25, 44, 79, 141, 250)
LINE = re.compile(r"^(?P<name>\w+) = (?P<value>\S+)$")
# (figure, row label, format) under the phase table
SUMMARY = (("ampm_deg", "AM-PM (deg)", "{:.3f}"), ("spread_db", "Amplitude spread (dB)", "{:.2f}"),
           ("idd_ma", "Supply current (mA)", "{:.3f}"), ("gain_db", "Small-signal gain (dB)", "{:.1f}"),
           ("bw_mhz", "-3 dB bandwidth (MHz)", "{:.0f}"))


class Garbled(Exception):
    pass


def figures(path):
    """The 'name = value' lines of one post log; a repeated name keeps its last value."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise Garbled(f"{path}: cannot read ({error.strerror})") from None
    found = {}
    for line in text.splitlines():
        match = LINE.match(line.strip())
        if not match:
            continue
        try:
            value = float(match["value"])
        except ValueError:
            raise Garbled(f"{path}: {match['name']} is not a number ({match['value']!r})") from None
        if not math.isfinite(value):
            raise Garbled(f"{path}: {match['name']} is not finite")
        found[match["name"]] = value
    return found


def needed():
    names = [f"phase_{level}mv_deg" for level in LEVELS_MV]
    return names + [f"amp_{level}mv_mv" for level in LEVELS_MV] + [name for name, _, _ in SUMMARY]


def table(folder, corners):
    """(Markdown text, problems) for the post logs FOLDER/CORNER/post.log."""
    runs, problems = {}, []
    for corner in corners:
        try:
            found = figures(os.path.join(folder, corner, "post.log"))
        except Garbled as error:
            problems.append(f"{corner}: {error}")
            continue
        missing = [name for name in needed() if name not in found]
        if missing:
            problems.append(f"{corner}: no {', '.join(missing)} (the bench or its post failed)")
            continue
        runs[corner] = found

    def cell(corner, name, form):
        return form.format(runs[corner][name]) if corner in runs else "FAILED"

    lines = ["| Level (mV) | " + " | ".join(f"Phase {corner} (deg) | Amplitude {corner} (mV)" for corner in corners) + " |",
             "|---|" + "---|---|" * len(corners)]
    for level in LEVELS_MV:
        lines.append(f"| {level} | " + " | ".join(f"{cell(corner, f'phase_{level}mv_deg', '{:.3f}')} | "
                                                  f"{cell(corner, f'amp_{level}mv_mv', '{:.1f}')}"
                                                  for corner in corners) + " |")
    lines += ["", "| Figure | " + " | ".join(corners) + " |", "|---|" + "---|" * len(corners)]
    for name, label, form in SUMMARY:
        lines.append(f"| {label} | " + " | ".join(cell(corner, name, form) for corner in corners) + " |")
    for problem in problems:
        lines.append(f"- FAILED RUN: {problem}")
    return "\n".join(lines) + "\n", problems


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="the bench's run folder, holding CORNER/post.log")
    parser.add_argument("--corners", nargs="+", required=True)
    args = parser.parse_args(argv)
    print(f"limiter table: reading {len(args.corners)} corners from {args.folder}", file=sys.stderr)
    text, problems = table(args.folder, args.corners)
    sys.stdout.write(text)
    if problems:
        print(f"limiter table: {len(problems)} corners missing or garbled", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
