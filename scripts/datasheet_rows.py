#!/usr/bin/env python3
"""The datasheet's table of every row at every corner, from a sign-off run's values.

    python3 scripts/datasheet_rows.py VALUES.csv RUN_NAME [--limits FILE ...] [--doc docs/datasheet.md]

VALUES.csv is the spec/values.csv that `signoff run` (or `signoff sim`) leaves under
build/signoff/NAME/ (columns row, where, value, unit, netlist); the rows' limits, statistic and
wording come from the locked limits file signoff/ugari.limits.toml and the project's own rows in
signoff/ugari.toml by default (and
signoff/rings.limits.toml with a second values file given by --rings). For each row it gives the
limit, the figure at each corner (the range over the temperatures where a row is read at
several), the worst mismatch sample (or the statistic the row judges), the source of the figure
(transistors with the drawn rings extracted, the model, an estimate, the logic, the flow) and
whether the figures meet the limit. With --doc it replaces the part of the datasheet between
the lines `<!-- rows: begin -->` and `<!-- rows: end -->`; otherwise it prints the table.

A values file that is missing, a line that can't be read, or a row of the limits with no figure
is stated in the table ("not in this run"), never left out.
"""
import argparse
import csv
import math
import os
import re
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CORNERS = ["tt_025C_1v80", "ss_105C_1v71", "ff_n40C_1v89"]
BEGIN, END = "<!-- rows: begin -->", "<!-- rows: end -->"

# where a figure comes from, by its bench (the part of the row's figure before the dot)
SOURCE = {
    "loop": "transistors", "tuning": "transistors", "rings": "transistors",
    "buffers": "transistors", "dummyload": "transistors", "bands": "transistors",
    "quadrature": "transistors", "ringpair": "transistors (the drawn block alone)",
    "jitter": "estimate (.noise and ISF)", "loopgain": "model (transistor parameters)",
    "model": "model (transistor parameters)", "logic": "RTL", "flow": "flow (OpenROAD)",
    "area": "layout, flow and estimate",
}


class RowsError(Exception):
    pass


def read_values(path):
    """{row: [(where, value), ...]} from a values.csv."""
    if not os.path.isfile(path):
        raise RowsError(f"{path}: no such file")
    out = {}
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        head = next(reader, None)
        if head is None or [h.strip() for h in head[:3]] != ["row", "where", "value"]:
            raise RowsError(f"{path}: its first line is not 'row,where,value,...'")
        for number, fields in enumerate(reader, 2):
            if not fields:
                continue
            if len(fields) < 3:
                raise RowsError(f"{path}:{number}: {len(fields)} fields, expected at least 3")
            row, where, value = fields[0].strip(), fields[1].strip(), fields[2].strip()
            if value == "":
                out.setdefault(row, [])
                continue
            try:
                number_value = float(value)
            except ValueError:
                raise RowsError(f"{path}:{number}: value {value!r} is not a number") from None
            if not math.isfinite(number_value):
                raise RowsError(f"{path}:{number}: value {value!r} is not finite")
            out.setdefault(row, []).append((where, number_value))
    return out


def read_limits(paths):
    rows = []
    for path in paths:
        if not os.path.isfile(path):
            raise RowsError(f"{path}: no such file")
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
        for spec in data.get("spec", []):
            if "name" not in spec or "figure" not in spec:
                raise RowsError(f"{path}: a [[spec]] without name or figure")
            rows.append(spec)
    return rows


def fmt(x):
    if x == 0:
        return "0"
    digits = max(0, 3 - int(math.floor(math.log10(abs(x)))) - 1)
    digits = min(digits, 5)
    return f"{x:.{digits}f}"


def bound(x):
    return f"{x:g}"


def limit_text(spec):
    lo, hi = spec.get("min"), spec.get("max")
    unit = spec.get("unit", "")
    if lo is not None and hi is not None:
        text = f"{bound(lo)} to {bound(hi)} {unit}"
    elif hi is not None:
        text = f"at most {bound(hi)} {unit}"
    elif lo is not None:
        text = f"at least {bound(lo)} {unit}"
    else:
        text = "printed"
    if spec.get("statistic"):
        text += f" ({spec['statistic']} of the samples)"
    if spec.get("stretch"):
        text += " (stretch)"
    return text.strip()


def meets(spec, value):
    lo, hi = spec.get("min"), spec.get("max")
    if lo is not None and value < lo:
        return False
    if hi is not None and value > hi:
        return False
    return True


def corner_cell(values, corner):
    got = [v for where, v in values if (where == corner or where.startswith(corner + " "))
           and "sample" not in where]
    if not got:
        return ""
    lo, hi = min(got), max(got)
    return fmt(lo) if lo == hi else f"{fmt(lo)} to {fmt(hi)}"


def sample_cell(spec, values):
    got = [(where, v) for where, v in values if "sample" in where]
    if not got:
        return "", []
    numbers = [v for _, v in got]
    stat = spec.get("statistic")
    if stat:
        # signoff gives the statistic itself: one figure, its `where` naming the samples
        return "; ".join(f"{fmt(v)} ({where.split(', ', 1)[-1]})" for where, v in got), numbers
    if spec.get("max") is not None and spec.get("min") is None:
        where, v = max(got, key=lambda p: p[1])
    elif spec.get("min") is not None and spec.get("max") is None:
        where, v = min(got, key=lambda p: p[1])
    else:
        where, v = max(got, key=lambda p: abs(p[1]))
    sample = re.search(r"sample (\d+)", where)
    return f"worst {fmt(v)} (sample {sample.group(1) if sample else '?'}) of {len(numbers)}", numbers


def source_of(spec):
    """The figure's source: from the row's own wording where it names one (its last
    parenthesis: "transistors, ...", "model, ...", "RTL", "OpenROAD flow"), else by its bench."""
    about = spec.get("about", "")
    paren = re.findall(r"\(([^()]*)\)", about)
    last = paren[-1].lower() if paren else ""
    if last.startswith("transistors"):
        return "transistors"
    if last.startswith("model and transistors"):
        return "model against transistors"
    if last.startswith("model"):
        return "model (transistor parameters)"
    if "estimate" in about.lower() and spec["figure"].startswith("jitter."):
        return SOURCE["jitter"]
    bench = spec["figure"].split(".")[0]
    return SOURCE.get(bench, bench)


def table(values, limits):
    lines = ["| row | limit | tt_025C_1v80 | ss_105C_1v71 | ff_n40C_1v89 | mismatch (tt) | source | status |",
             "|---|---|---|---|---|---|---|---|"]
    for spec in limits:
        name = spec["name"]
        got = values.get(name)
        source = source_of(spec)
        if not got:
            lines.append(f"| {name} | {limit_text(spec)} | | | | | {source} | not in this run |")
            continue
        cells = [corner_cell(got, c) for c in CORNERS]
        samples, numbers = sample_cell(spec, got)
        judged = [v for _, v in got]
        if spec.get("min") is None and spec.get("max") is None:
            status = "printed"
        else:
            status = "met" if all(meets(spec, v) for v in judged) else "**not met**"
            if spec.get("stretch"):
                status += " (stretch)"
        lines.append(f"| {name} | {limit_text(spec)} | {' | '.join(cells)} | {samples} | {source} | {status} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("values")
    parser.add_argument("run", help="the run's name for the table's first line, e.g. 'the CI run of abc1234'")
    parser.add_argument("--limits", action="append",
                        default=None, help="limits files (default signoff/ugari.limits.toml and the project's own rows in signoff/ugari.toml)")
    parser.add_argument("--rings", help="the values.csv of signoff/rings.toml's run (its rows from rings.limits.toml)")
    parser.add_argument("--doc", help="the datasheet whose generated part is replaced")
    args = parser.parse_args(argv)
    try:
        limits = read_limits(args.limits or [os.path.join(ROOT, "signoff", "ugari.limits.toml"),
                                             os.path.join(ROOT, "signoff", "ugari.toml")])
        values = read_values(args.values)
        text = table(values, limits)
        if args.rings:
            text += "\n\n" + table(read_values(args.rings),
                                   read_limits([os.path.join(ROOT, "signoff", "rings.limits.toml")]))
    except (RowsError, tomllib.TOMLDecodeError) as error:
        print(f"datasheet_rows: error: {error}", file=sys.stderr)
        return 1
    text = (f"<!-- generated by scripts/datasheet_rows.py from {args.run}; do not edit by hand -->\n"
            f"Every row of the specification's limits, from {args.run}.\n\n" + text)
    if not args.doc:
        print(text)
        return 0
    doc = open(args.doc).read()
    if doc.count(BEGIN) != 1 or doc.count(END) != 1 or doc.index(BEGIN) > doc.index(END):
        print(f"datasheet_rows: error: {args.doc} must hold one '{BEGIN}' and one '{END}', in that order",
              file=sys.stderr)
        return 1
    head, rest = doc.split(BEGIN)
    _, tail = rest.split(END)
    with open(args.doc, "w") as handle:
        handle.write(head + BEGIN + "\n" + text + "\n" + END + tail)
    return 0


if __name__ == "__main__":
    sys.exit(main())
