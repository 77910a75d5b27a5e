"""Reader of the OpenROAD flow's reports of ugari_ctrl, and the command of the bench `flow`.

`make flow` (flow/run.sh) takes the logic through the kit's stock ORFS flow into build/flow/;
this module reads what that run left, and fails where it can't:

- the figures of flow/final_figures.tcl (REPORTS/ugari_figures.rpt), written in the final
  report's OpenROAD run on the routed design with its RCX parasitics: one line
  `setup_slack_ns CORNER VALUE` and `hold_slack_ns CORNER VALUE` for each Liberty corner,
  `antenna_violations N`, `cells N`, `die_area_um2 A`, `core_area_um2 A`, `cell_area_um2 A`,
  `die_size_um W H`, comments (`#`), and the closing line `# end of figures`;
- the detailed router's DRC report (REPORTS/5_route_drc.rpt), one record a violation, each
  opening with a line `violation type: NAME`; an empty report is a clean route, a missing one
  fails;
- the detailed router's log (LOGS/5_2_route.log): the count of its last iteration
  (`Number of violations = N`), which must equal the report's count;
- the final stage's log (LOGS/6_report.log), which must exist: the flow ran to its end.

Every report must be newer than every rtl/*.sv and flow/ file, so that a flow of an older
tree never passes (a stale report fails, as a missing one does).

As a bench (`python3 -m ugari_meas.flow`, no corner: the flow times its own Liberty corners)
it prints setup_slack_ns and hold_slack_ns (the worst of the corners, a negative slack as
negative), route_drc_violations, antenna_violations, cells and die_area_um2, and exits
non-zero with no figure when a report is missing, stale, unparsed or incomplete.
"""
import glob
import math
import os
import re
import sys

from ugari_meas import MeasureError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CORNERS = ("slow", "fast")
FLOW_DIR = os.path.join("build", "flow")
REPORTS = os.path.join("reports", "sky130hd", "ugari_ctrl", "base")
LOGS = os.path.join("logs", "sky130hd", "ugari_ctrl", "base")
END = "# end of figures"

_NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
_CORNER_LINE = re.compile(r"^(setup_slack_ns|hold_slack_ns) (\S+) (%s)$" % _NUM)
_INT_LINE = re.compile(r"^(antenna_violations|cells) (\d+)$")
_AREA_LINE = re.compile(r"^(die_area_um2|core_area_um2|cell_area_um2) (%s)$" % _NUM)
_SIZE_LINE = re.compile(r"^die_size_um (%s) (%s)$" % (_NUM, _NUM))
SINGLE = ("antenna_violations", "cells", "die_area_um2", "core_area_um2", "cell_area_um2",
          "die_size_um")


def _number(text):
    value = float(text)
    if not math.isfinite(value):
        raise MeasureError("not a finite number: %r" % text)
    return value


def parse_figures(text, corners=CORNERS):
    """Read flow/final_figures.tcl's report. Returns a dict: 'setup' and 'hold' map each corner
    to its worst slack (ns); antenna_violations and cells (int); the areas (um2); die_size_um
    (w, h). Raises MeasureError on any line it can't read, a figure given twice, a corner
    missing or unknown, a missing figure or a missing closing line (a report cut short)."""
    out = {"setup": {}, "hold": {}}
    ended = False
    for n, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line:
            continue
        if ended:
            raise MeasureError("line %d after the closing line: %r" % (n, line))
        if line == END:
            ended = True
            continue
        if line.startswith("#"):
            continue
        m = _CORNER_LINE.match(line)
        if m:
            kind = "setup" if m.group(1) == "setup_slack_ns" else "hold"
            corner = m.group(2)
            if corner not in corners:
                raise MeasureError("line %d: unknown corner %r" % (n, corner))
            if corner in out[kind]:
                raise MeasureError("line %d: %s of corner %s given twice" % (n, m.group(1), corner))
            out[kind][corner] = _number(m.group(3))
            continue
        m = _INT_LINE.match(line) or _AREA_LINE.match(line)
        if m:
            name = m.group(1)
            if name in out:
                raise MeasureError("line %d: %s given twice" % (n, name))
            out[name] = int(m.group(2)) if name in ("antenna_violations", "cells") \
                else _number(m.group(2))
            continue
        m = _SIZE_LINE.match(line)
        if m:
            if "die_size_um" in out:
                raise MeasureError("line %d: die_size_um given twice" % n)
            out["die_size_um"] = (_number(m.group(1)), _number(m.group(2)))
            continue
        raise MeasureError("line %d can't be read: %r" % (n, line))
    if not ended:
        raise MeasureError("no closing line %r: the report was cut short" % END)
    for kind in ("setup", "hold"):
        missing = [c for c in corners if c not in out[kind]]
        if missing:
            raise MeasureError("no %s slack for corner(s) %s" % (kind, ", ".join(missing)))
    missing = [name for name in SINGLE if name not in out]
    if missing:
        raise MeasureError("figures missing: %s" % ", ".join(missing))
    if out["cells"] <= 0 or out["die_area_um2"] <= 0 or out["core_area_um2"] <= 0:
        raise MeasureError("an empty design: %d cells, die %g um2, core %g um2"
                           % (out["cells"], out["die_area_um2"], out["core_area_um2"]))
    w, h = out["die_size_um"]
    if abs(w * h - out["die_area_um2"]) > 1e-3 * out["die_area_um2"]:
        raise MeasureError("die size %g x %g um does not give the die area %g um2"
                           % (w, h, out["die_area_um2"]))
    return out


def worst(slacks, corners=CORNERS):
    """The worst (least) slack over the corners, each of which must be there."""
    missing = [c for c in corners if c not in slacks]
    if missing:
        raise MeasureError("no slack for corner(s) %s" % ", ".join(missing))
    return min(slacks[c] for c in corners)


_DRC_RECORD = re.compile(r"^\s*violation type:\s*(\S.*)$")


def parse_drc(text):
    """Count the detailed router's DRC violations: one record a violation, each opening with a
    line `violation type: NAME` followed by its `srcs:` and `bbox` lines. An empty report is
    zero violations. A non-empty report with a line that belongs to no record, or a record
    without its bbox, raises MeasureError."""
    count = 0
    open_record = False
    for n, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line:
            continue
        if _DRC_RECORD.match(line):
            if open_record:
                raise MeasureError("DRC record before line %d has no bbox" % n)
            count += 1
            open_record = True
        elif count == 0:
            raise MeasureError("DRC report line %d outside any record: %r" % (n, line))
        elif line.startswith("bbox"):
            open_record = False
        elif not (line.startswith("srcs:") or line.startswith("layer") or
                  line.startswith("comment")):
            raise MeasureError("DRC report line %d can't be read: %r" % (n, line))
    if open_record:
        raise MeasureError("the last DRC record has no bbox")
    return count


_ROUTE_COUNT = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$")


def parse_route_log(text):
    """The DRC count of the detailed router's last iteration, from its log. Raises
    MeasureError if the log holds no such line (the router did not run or end)."""
    counts = [int(m.group(1)) for m in map(_ROUTE_COUNT.match, text.splitlines()) if m]
    if not counts:
        raise MeasureError("the detailed router's log holds no 'Number of violations' line")
    return counts[-1]


def sources(root=ROOT):
    """The files a flow run depends on: rtl/*.sv (not rtl/tb) and every file under flow/."""
    files = sorted(glob.glob(os.path.join(root, "rtl", "*.sv")))
    for base, _dirs, names in os.walk(os.path.join(root, "flow")):
        files += [os.path.join(base, name) for name in names]
    if not any(f.endswith(".sv") for f in files):
        raise MeasureError("no rtl/*.sv under %s" % root)
    return files


def check_fresh(reports, deps):
    """Raise MeasureError if a report is missing or older than any of the dependencies."""
    newest = max(os.path.getmtime(d) for d in deps)
    for r in reports:
        if not os.path.isfile(r):
            raise MeasureError("missing report %s (run `make flow`)" % r)
        if os.path.getmtime(r) < newest:
            stale = max(deps, key=os.path.getmtime)
            raise MeasureError("report %s is older than %s: the flow is stale (run `make flow`)"
                               % (r, os.path.relpath(stale, ROOT)))


def paths(flow_dir):
    reports = os.path.join(flow_dir, REPORTS)
    return {"figures": os.path.join(reports, "ugari_figures.rpt"),
            "drc": os.path.join(reports, "5_route_drc.rpt"),
            "route_log": os.path.join(flow_dir, LOGS, "5_2_route.log"),
            "final_log": os.path.join(flow_dir, LOGS, "6_report.log")}


def read_flow(flow_dir=None, root=ROOT):
    """Read a finished, fresh flow run under flow_dir (default build/flow): the figures' dict
    of parse_figures with 'setup_slack_ns' and 'hold_slack_ns' (worst of the corners) and
    'route_drc_violations' added."""
    flow_dir = flow_dir or os.path.join(root, FLOW_DIR)
    p = paths(flow_dir)
    check_fresh(list(p.values()), sources(root))
    with open(p["figures"]) as f:
        fig = parse_figures(f.read())
    with open(p["drc"]) as f:
        fig["route_drc_violations"] = parse_drc(f.read())
    with open(p["route_log"]) as f:
        logged = parse_route_log(f.read())
    if logged != fig["route_drc_violations"]:
        raise MeasureError("the DRC report lists %d violations, the router's log %d"
                           % (fig["route_drc_violations"], logged))
    fig["setup_slack_ns"] = worst(fig["setup"])
    fig["hold_slack_ns"] = worst(fig["hold"])
    return fig


def main():
    from ugari_meas.spice import cpu_minutes
    try:
        fig = read_flow()
    except (MeasureError, OSError) as e:
        # no '=' may reach the output: signoff would read such a line as a figure
        print("flow bench failed: %s" % str(e).replace("=", ":"), file=sys.stderr)
        return 1
    for kind in ("setup", "hold"):
        print("%s slack by corner: %s" % (kind, ", ".join(
            "%s %.4f ns" % (c, fig[kind][c]) for c in CORNERS)))
    print("setup_slack_ns = %.4f" % fig["setup_slack_ns"])
    print("hold_slack_ns = %.4f" % fig["hold_slack_ns"])
    print("route_drc_violations = %d" % fig["route_drc_violations"])
    print("antenna_violations = %d" % fig["antenna_violations"])
    print("cells = %d" % fig["cells"])
    print("die_area_um2 = %.1f" % fig["die_area_um2"])
    print("core_area_um2 = %.1f" % fig["core_area_um2"])
    print("cpu_minutes = %.6g" % cpu_minutes())
    return 0


if __name__ == "__main__":
    sys.exit(main())
