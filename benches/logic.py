#!/usr/bin/env python3
"""Command of the signoff bench `logic`: lint, self-checking bench and reset test of ugari_ctrl.

No transistor corner bears on it: it simulates the RTL (rtl/*.sv) in Icarus, around the
behavioural loop model of rtl/tb/ugari_loop_model.sv. In order:
1. lint: `verilator --lint-only -Wall` on rtl/*.sv with top ugari_ctrl (any warning fails), and
   Yosys with read_slang: hierarchy -check, proc, check -assert, synth, check -assert (slang
   must report 0 errors and 0 warnings);
2. build with Icarus (`iverilog -g2012`): the self-checking bench rtl/tb/tb_ugari_ctrl.sv with
   the model, and the reset test rtl/tb/tb_ugari_reset.sv;
3. run both with vvp; each prints one figure line ("failures = N", "reset_unknowns = N") and
   words-only lines (one per case, one per failed check), which are passed on.

It prints `failures = N` and `reset_unknowns = N` only as read from the benches' own output,
and exits non-zero (printing no figure of its own) when a tool is missing, lint fails, a build
or a run fails, or an output line can't be parsed. It works in $SIGNOFF_DIR, or build/logic
when run by hand.
"""
import glob
import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from ugari_meas.spice import cpu_minutes, yield_priority  # noqa: E402
TOP = "ugari_ctrl"
TOOLS = ["verilator", "yosys", "iverilog", "vvp"]
RUN_TIMEOUT_S = 1800


class BenchError(Exception):
    """A step of the bench failed or its output could not be read."""


def parse_output(text, figure):
    """Read a bench's output: exactly one line `FIGURE = N` (N a whole number >= 0), and every
    other non-empty line free of '=' (words only). Returns (N, words lines). Raises BenchError
    on a missing, repeated or garbled figure line, or on any other line holding '='."""
    value = None
    words = []
    pattern = re.compile(r"^%s = (\d+)$" % re.escape(figure))
    for raw in text.splitlines():
        line = raw.strip()
        if not line:
            continue
        m = pattern.match(line)
        if m:
            if value is not None:
                raise BenchError("figure %s printed twice" % figure)
            value = int(m.group(1))
        elif "=" in line:
            raise BenchError("unparseable line in the bench output: %r" % line)
        else:
            words.append(line)
    if value is None:
        raise BenchError("no line '%s = N' in the bench output" % figure)
    return value, words


def run(cmd, log, env=None, timeout=600):
    """Run cmd, write its output to log; raise BenchError on a non-zero exit."""
    with open(log, "w") as f:
        p = subprocess.run(cmd, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                           text=True, env=env, timeout=timeout)
        f.write(p.stdout)
    if p.returncode != 0:
        tail = "\n".join(p.stdout.splitlines()[-20:])
        raise BenchError("%s exited %d (log %s):\n%s" % (cmd[0], p.returncode, log, tail))
    return p.stdout


def rtl_files():
    files = sorted(glob.glob(os.path.join(ROOT, "rtl", "*.sv")))
    if not files:
        raise BenchError("no rtl/*.sv")
    return [os.path.relpath(f, ROOT) for f in files]


def lint(work, env):
    files = rtl_files()
    out = run(["verilator", "--lint-only", "-Wall", "--top-module", TOP] + files,
              os.path.join(work, "lint_verilator.log"), env=env)
    if "%Warning" in out or "%Error" in out:
        raise BenchError("verilator lint printed warnings (lint_verilator.log)")
    script = ("read_slang %s --top %s; hierarchy -check -top %s; proc; check -assert; "
              "synth -top %s; check -assert" % (" ".join(files), TOP, TOP, TOP))
    out = run(["yosys", "-p", script], os.path.join(work, "lint_yosys.log"), env=env)
    if "0 errors, 0 warnings" not in out:
        raise BenchError("read_slang did not report 0 errors, 0 warnings (lint_yosys.log)")
    print("lint clean: verilator -Wall and yosys read_slang with check -assert, %d files"
          % len(files))


def build_and_run(work, env, name, tb_files, figure):
    exe = os.path.join(work, name + ".vvp")
    # -I rtl/tb: the loop model's generated parameters (rtl/tb/ugari_loop_params.svh)
    run(["iverilog", "-g2012", "-Wall", "-I", "rtl/tb", "-o", exe] + rtl_files() + tb_files,
        os.path.join(work, name + "_build.log"), env=env)
    out = run(["vvp", "-n", exe], os.path.join(work, name + ".log"), env=env,
              timeout=RUN_TIMEOUT_S)
    # vvp's own $finish note names the file and time, with no '='; drop it
    lines = [l for l in out.splitlines() if "$finish called" not in l]
    value, words = parse_output("\n".join(lines), figure)
    for w in words:
        print(w)
    return value


def main():
    missing = [t for t in TOOLS if shutil.which(t) is None]
    if missing:
        print("logic bench: missing tools: %s" % " ".join(missing), file=sys.stderr)
        return 2
    # not on the loop bench's chain of runs: its tools yield to it (ugari_meas.spice)
    yield_priority()
    work = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "logic")
    os.makedirs(work, exist_ok=True)
    env = dict(os.environ)
    env["TMPDIR"] = "/tmp"
    try:
        lint(work, env)
        failures = build_and_run(work, env, "tb_ugari_ctrl",
                                 ["rtl/tb/ugari_loop_model.sv", "rtl/tb/tb_ugari_ctrl.sv"],
                                 "failures")
        unknowns = build_and_run(work, env, "tb_ugari_reset", ["rtl/tb/tb_ugari_reset.sv"],
                                 "reset_unknowns")
    except (BenchError, subprocess.TimeoutExpired, OSError) as e:
        # no '=' may reach the output: signoff would read such a line as a figure
        print("logic bench failed: %s" % str(e).replace("=", ":"), file=sys.stderr)
        return 1
    print("failures = %d" % failures)
    print("reset_unknowns = %d" % unknowns)
    # the bench's cost: this process and every tool it ran (user + system CPU)
    print("cpu_minutes = %.6g" % cpu_minutes())
    return 0


if __name__ == "__main__":
    sys.exit(main())
