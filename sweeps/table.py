"""Crossing runs: a Markdown table of the rows that each run's figures feed."""

import argparse
import os
import re
import sys
import tomllib

RUN = re.compile(r"^(?P<bench>\w+) (?P<corner>\w+)(?P<at>(?: \w+=[-+\w.]+)*): (?P<figures>.+)$")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"^(?P<name>\w+)=(?P<lo>{NUMBER})(?:\.\.(?P<hi>{NUMBER}))?$")


class Garbled(Exception):
    pass


def rows(paths, root):
    """Every [[spec]] row of the configurations, their includes followed."""
    found, seen = [], set()

    def read(path):
        full = os.path.normpath(os.path.join(root, path))
        if full in seen:
            return
        seen.add(full)
        with open(full, "rb") as handle:
            config = tomllib.load(handle)
        includes = config.get("include", [])
        for inner in [includes] if isinstance(includes, str) else includes:
            read(inner)
        found.extend(config.get("spec", []))

    for path in paths:
        read(path)
    return found


def number(text):
    try:
        return float(text)
    except ValueError:
        raise Garbled(f"not a number: {text!r}") from None


def parse(text, bench, corner):
    """The run lines of one bench at one corner: [(at, {figure: (lo, hi)})]."""
    runs = []
    for line in text.splitlines():
        match = RUN.match(line.strip())
        if not match or match["bench"] != bench:
            continue
        if match["corner"] != corner:
            raise Garbled(f"run line of corner {match['corner']}, expected {corner}")
        figures = {}
        for item in match["figures"].split(", "):
            part = FIGURE.match(item.strip())
            if not part:
                raise Garbled(f"garbled figure {item!r}")
            lo = number(part["lo"])
            hi = number(part["hi"]) if part["hi"] else lo
            figures[part["name"]] = (min(lo, hi), max(lo, hi))
        runs.append((match["at"].strip(), figures))
    if not runs:
        raise Garbled(f"no run line '{bench} {corner}: ...'")
    return runs


def limit(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return ", ".join(parts) + (f" {row['unit']}" if row.get("unit") else "")


def judge(row, lo, hi):
    """(worst value, met) of a figure's range against a row."""
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        worst = lo if lo - low < high - hi else hi
    else:
        worst = lo if low is not None else hi
    met = (low is None or lo >= low) and (high is None or hi <= high)
    return worst, met


def table(folder, benches, corners, specs):
    lines = ["| Bench | Corner | At | Row | Figure | Value | Limit | Verdict |", "|---|---|---|---|---|---|---|---|"]
    problems, missed = [], 0
    for bench in benches:
        for corner in corners:
            path = os.path.join(folder, f"{bench}.{corner}.txt")
            try:
                with open(path) as handle:
                    text = handle.read()
                if not re.search(r"^exit status \d+$", text, re.M):
                    raise Garbled("no exit status: the run was cut short")
                runs = parse(text, bench, corner)
            except OSError:
                problems.append(f"{bench} at {corner}: no run output ({path})")
                continue
            except Garbled as error:
                problems.append(f"{bench} at {corner}: {error}")
                continue
            fed = False
            for row in specs:
                owner, _, name = row.get("figure", "").partition(".")
                if owner != bench:
                    continue
                # a row with 'at' is judged on the runs it adds, any other on the corner's own run
                judged = [(at, figures) for at, figures in runs if bool(at) == bool(row.get("at")) and name in figures]
                if not judged:
                    problems.append(f"{bench} at {corner}: no run line with {name} for row {row['name']}")
                    continue
                fed = True
                for at, figures in judged:
                    lo, hi = figures[name]
                    worst, met = judge(row, lo, hi)
                    verdict = "met" if met else "MISSED"
                    if row.get("stretch"):
                        verdict += " (stretch)"
                    elif not met:
                        missed += 1
                    lines.append(f"| {bench} | {corner} | {at or '-'} | {row['name']} | {row['figure']} "
                                 f"| {worst:.4g} | {limit(row)} | {verdict} |")
            if not fed:
                lines.append(f"| {bench} | {corner} | - | (none) | - | - | - | figures printed, no row fed |")
    lines.append("")
    lines.append(f"{missed} row figures missed." if missed else "Every row figure met.")
    for problem in problems:
        lines.append(f"- FAILED RUN: {problem}")
    return "\n".join(lines) + "\n", problems


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="folder of BENCH.CORNER.txt, each what 'signoff sim' printed")
    parser.add_argument("--benches", nargs="+", required=True)
    parser.add_argument("--corners", nargs="+", required=True)
    parser.add_argument("--config", nargs="+", required=True, help="configurations whose rows judge the figures")
    parser.add_argument("--root", default=".")
    args = parser.parse_args(argv)
    specs = rows(args.config, args.root)
    text, problems = table(args.folder, args.benches, args.corners, specs)
    sys.stdout.write(text)
    if problems:
        print(f"table: {len(problems)} runs missing or garbled", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
