"""Cost of a sign-off run: wall minutes and single-core CPU minutes of each bench and fault.

Usage, from the project's root:

    python3 scripts/ci_cost.py build/signoff/ugari [--whole build/ci_time.txt]

It reads the folder that `signoff run` (build/signoff/NAME/) or `signoff sim`
(build/signoff/NAME.sim.BENCH/) leaves:

- spec/BENCH/POINT/: one run of the spec stage a folder. POINT is the folder signoff names after
  the corner, its changed conditions and its mismatch sample (tt_025C_1v80, tt_025C_1v80_temp_-40,
  tt_025C_1v80_sample_3); every folder under spec/BENCH/ is one run.
- faults/NAME/run/spec/BENCH/POINT/: the fault NAME's reruns, grouped by NAME (a clean rerun that
  signoff makes for comparison, faults/clean-CHECK/run/, is a group of its own).

How a run is counted:

- Wall time: the modification time of the run's last log minus that of the .cmd file that signoff
  writes just before it starts the tool (command.log.cmd, run.log.cmd). For a deck with a post
  script, the run ends with post.log, so the post's time is in its wall time.
- CPU time, command bench (command.log): the last line `cpu_minutes = X` that the command
  printed (user + system minutes of the command and every child it waited for).
- CPU time, deck bench (run.log): ngspice's own statistics (`rusage all` at the end of the
  deck's control section), the last "Total analysis time (seconds) = X" plus the last
  "Netlist loading time = Y", in seconds. ngspice reads that as elapsed time, so on a shared
  machine it is more than the run's CPU time (a loop run of ugari_core at tt_025C_1v80 beside
  other runs: 2702 s of analysis against 2154 s of CPU by the kernel's account); a note says
  so. They add up over the analyses of one circuit, but a
  reset (or source, remcirc, setcirc) starts them afresh. A deck whose control section (run.sp,
  as signoff ran it) restarts them after an analysis prints them (`rusage`) right before each
  restart, and the pieces are added up; one that restarts them without a `rusage` just before,
  or in a loop, would show its last analyses alone, so such a run is not counted, and the
  reason gives ngspice's elapsed time. A post
  script's CPU is added where post.log prints `cpu_minutes = X`; otherwise it is left out, and a
  note says how many runs lack it.
- A run whose CPU or wall time can't be read (no log, no .cmd, no figure, a garbled number) is
  counted in no sum: it is listed by its path, and the script exits 1 once it has printed
  everything. A count that can't be made is never a zero.

For each bench and each fault it prints the number of runs, those not counted, the summed wall
minutes, the longest run's wall minutes, the summed CPU minutes and the span (first start to
last end) of the counted runs; then the totals of the spec stage, the fault stage and all runs.

--whole FILE reads what GNU time wrote for the whole run,
`/usr/bin/time -f "%e %U %S" -o FILE make test`: wall, user and system seconds of make and all
the children it waited for; it prints the whole run's wall and CPU (user + system) minutes and
the share of that CPU that the counted runs explain. A missing or garbled file, or one that
reads no CPU time at all, exits 1.

Exit status: 0 when every run was counted, 1 otherwise or on a missing or empty tree.
Standard library only.
"""
import argparse
import math
import os
import re
import sys

NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
CPU_MINUTES = re.compile(r"(?m)^[ \t]*cpu_minutes[ \t]*=[ \t]*(\S*)")
ANALYSIS = re.compile(r"(?m)^[ \t]*Total analysis time \(seconds\)[ \t]*=[ \t]*(\S*)")
LOADING = re.compile(r"(?m)^[ \t]*Netlist loading time[ \t]*=[ \t]*(\S*)")
ELAPSED = re.compile(r"(?m)^[ \t]*Total elapsed time \(seconds\)[ \t]*=[ \t]*(\S*)")
# Control-section commands that start ngspice's statistics afresh (a new or rebuilt circuit), the
# analyses, and the blocks that a control section nests.
RESTARTS = ("reset", "source", "remcirc", "setcirc")
ANALYSES = ("tran", "ac", "dc", "op", "noise", "pz", "sens", "disto", "tf", "pss", "sp", "run")
LOOPS = ("while", "repeat", "dowhile", "foreach")
TIME_STATUS = re.compile(r"Command (exited with non-zero status \d+|terminated by signal \d+)")


class Unread(Exception):
    """A run's cost can't be read; the text says why."""


class Run:
    """One run folder: its wall and CPU seconds, or the reason they can't be read."""

    def __init__(self, path, bench):
        self.path, self.bench = path, bench
        self.start = self.end = self.cpu = None
        self.problem = ""
        self.post_cpu_missing = False
        self.deck = False

    @property
    def counted(self):
        return not self.problem

    @property
    def wall(self):
        return self.end - self.start


def number(text, what):
    """A finite, non-negative number written in full, or Unread."""
    if not NUMBER.fullmatch(text):
        raise Unread(f"{what} is not a number ({text!r})")
    value = float(text)
    if not math.isfinite(value) or value < 0:
        raise Unread(f"{what} is not a usable figure ({text!r})")
    return value


def last_figure(pattern, text, log, name):
    found = pattern.findall(text)
    if not found:
        raise Unread(f"{log} has no {name!r} line")
    return number(found[-1], f"{log}: the last {name!r}")


def read_text(folder, log):
    path = os.path.join(folder, log)
    if not os.path.isfile(path):
        raise Unread(f"{log} is missing")
    with open(path, errors="replace") as stream:
        return stream.read()


def mtime(folder, name, why):
    path = os.path.join(folder, name)
    if not os.path.isfile(path):
        raise Unread(f"{name} is missing, so {why} is unknown")
    return os.stat(path).st_mtime


def restart_after_analysis(deck):
    """(line number, line) of the first control command that restarts ngspice's statistics after an
    analysis has run, or may have run (in a loop), without a `rusage` command just before it; None
    where the statistics that the log prints cover every analysis: the last of them where nothing
    restarts them, the sum of them where each restart comes right after a `rusage` (each then
    prints the statistics of the analyses since the one before)."""
    inside, analysed, blocks, previous = False, False, [], ""
    for index, line in enumerate(deck.split("\n"), 1):
        words = line.strip().lower().split()
        if not words:
            continue
        if words[0] in (".control", ".endc"):
            inside, blocks = words[0] == ".control", []
        elif not inside or words[0].startswith(("*", "$")):
            continue
        elif words[0] in ("if", *LOOPS):
            blocks.append(words[0])
        elif words[0] == "end":
            blocks = blocks[:-1]
        elif words[0] in ANALYSES:
            analysed = True
        elif words[0] in RESTARTS and (analysed or any(block in LOOPS for block in blocks)):
            if previous != "rusage" or any(block in LOOPS for block in blocks):
                return index, line.strip()
        if inside and not words[0].startswith(("*", "$")):
            previous = words[0]
    return None


def restarts(deck):
    """Whether the deck's control section restarts ngspice's statistics after an analysis."""
    return any(words and words[0] in RESTARTS for words in
               (line.strip().lower().split() for line in _control(deck)))


def _control(deck):
    inside = False
    for line in deck.split("\n"):
        word = line.strip().lower().split()[:1]
        if word and word[0] in (".control", ".endc"):
            inside = word[0] == ".control"
        elif inside:
            yield line


def read_run(path, bench):
    run = Run(path, bench)
    try:
        if any(os.path.exists(os.path.join(path, name)) for name in ("command.log", "command.log.cmd")):
            text = read_text(path, "command.log")
            run.cpu = 60.0 * last_figure(CPU_MINUTES, text, "command.log", "cpu_minutes")
            run.start = mtime(path, "command.log.cmd", "the start")
            run.end = mtime(path, "command.log", "the end")
        elif any(os.path.exists(os.path.join(path, name)) for name in ("run.log", "run.log.cmd")):
            run.deck = True
            text = read_text(path, "run.log")
            deck = read_text(path, "run.sp")
            analysis = last_figure(ANALYSIS, text, "run.log", "Total analysis time (seconds)")
            if restarts(deck):
                # each restart follows a rusage (checked below): the pieces add up
                analysis = math.fsum(number(x, "run.log: a 'Total analysis time (seconds)'")
                                     for x in ANALYSIS.findall(text))
            run.cpu = analysis + last_figure(LOADING, text, "run.log", "Netlist loading time")
            if restart := restart_after_analysis(deck):
                elapsed = ELAPSED.findall(text)
                ran = f"; ngspice ran {elapsed[-1]} s in all (Total elapsed time)" if elapsed else ""
                raise Unread(f"run.sp restarts ngspice's statistics after an analysis (line {restart[0]}: {restart[1]!r}),"
                             f" so the last 'Total analysis time' ({analysis:g} s) covers only the analyses after that{ran}")
            run.start = mtime(path, "run.log.cmd", "the start")
            run.end = mtime(path, "run.log", "the end")
            if os.path.exists(os.path.join(path, "post.log")):
                run.end = max(run.end, mtime(path, "post.log", "the end"))
                post = read_text(path, "post.log")
                if CPU_MINUTES.search(post):
                    run.cpu += 60.0 * last_figure(CPU_MINUTES, post, "post.log", "cpu_minutes")
                else:
                    run.post_cpu_missing = True
        else:
            raise Unread("holds neither command.log nor run.log")
        if run.end < run.start:
            raise Unread("its log is older than its .cmd file")
    except Unread as error:
        run.problem = str(error)
    except OSError as error:
        run.problem = f"can't be read: {error}"
    return run


def subfolders(path):
    try:
        return sorted(name for name in os.listdir(path) if os.path.isdir(os.path.join(path, name)))
    except OSError:
        return []


def read_spec(spec):
    """Every run under a spec/ folder, by bench and point, in name order."""
    return [read_run(os.path.join(spec, bench, point), bench)
            for bench in subfolders(spec) for point in subfolders(os.path.join(spec, bench))]


def read_tree(root):
    """(spec runs, {fault: its reruns}) of a signoff output folder."""
    spec = read_spec(os.path.join(root, "spec"))
    faults = {}
    for name in subfolders(os.path.join(root, "faults")):
        reruns = read_spec(os.path.join(root, "faults", name, "run", "spec"))
        if reruns:
            faults[name] = reruns
    return spec, faults


class Sums:
    """The figures of a group of runs, in seconds; fsum makes them independent of order."""

    def __init__(self, runs):
        counted = [run for run in runs if run.counted]
        self.runs, self.unread = len(runs), len(runs) - len(counted)
        self.wall = math.fsum(run.wall for run in counted)
        self.longest = max((run.wall for run in counted), default=0.0)
        self.cpu = math.fsum(run.cpu for run in counted)
        self.span = (max(run.end for run in counted) - min(run.start for run in counted)) if counted else 0.0


HEADER = ("runs", "unread", "wall", "longest", "cpu", "span")
FAULT_TITLE = "fault stage, by fault"


def row(label, sums, width):
    """A table line; with no run counted, the figures read '-' (no count), never 0."""
    counted = sums.runs > sums.unread
    minutes = [f"{value / 60:10.2f}" if counted else f"{'-':>10}" for value in (sums.wall, sums.longest, sums.cpu, sums.span)]
    return f"  {label:<{width}} {sums.runs:6d} {sums.unread:6d}" + "".join(minutes)


def title(text, width):
    return f"{text:<{width + 2}}" + f"{HEADER[0]:>6} {HEADER[1]:>6}" + "".join(f"{word:>10}" for word in HEADER[2:])


def read_whole(path):
    """(wall, user, system) seconds and a status note from GNU time's "%e %U %S" file; ValueError says why not."""
    try:
        with open(path, errors="replace") as stream:
            lines = [line.strip() for line in stream if line.strip()]
    except OSError as error:
        raise ValueError(f"can't read {path}: {error.strerror}") from None
    if not lines:
        raise ValueError(f"{path} is empty")
    for line in lines[:-1]:
        if not TIME_STATUS.fullmatch(line):
            raise ValueError(f"{path} holds a line that GNU time's \"%e %U %S\" does not write: {line[:80]!r}")
    words = lines[-1].split()
    if len(words) != 3:
        raise ValueError(f"{path}: the last line should be \"wall user system\" in seconds, not {lines[-1][:80]!r}")
    try:
        wall, user, system = (number(word, f"{path}: {name}") for word, name in zip(words, ("wall", "user", "system")))
    except Unread as error:
        raise ValueError(str(error)) from None
    if user + system <= 0 or wall <= 0:
        raise ValueError(f"{path} reads {wall:g} s wall and {user + system:g} s CPU: that counted nothing, so it is no figure")
    return wall, user, system, "; ".join(lines[:-1])


def count_runs(count):
    return f"{count} run" + "s" * (count != 1)


def report(root, spec, faults, whole, out):
    """Print the tables; return the exit status."""
    everything = spec + [run for reruns in faults.values() for run in reruns]
    benches = sorted({run.bench for run in spec})
    fault_labels = {name: f"{name} [{', '.join(sorted({run.bench for run in reruns}))}]" for name, reruns in faults.items()}
    labels = [*benches, *fault_labels.values(), "all runs"]
    width = max(max(map(len, labels)), len(FAULT_TITLE) - 2)
    print(f"Cost of the runs under {root} (minutes; CPU minutes are single-core minutes)", file=out)
    print("wall: summed over the runs; longest: the longest run; span: first start to last end", file=out)
    print(file=out)
    print(title("spec stage", width), file=out)
    for bench in benches:
        print(row(bench, Sums([run for run in spec if run.bench == bench]), width), file=out)
    if not benches:
        print("  (no run)", file=out)
    print(file=out)
    print(title(FAULT_TITLE, width), file=out)
    for name in sorted(faults):
        print(row(fault_labels[name], Sums(faults[name]), width), file=out)
    if not faults:
        print("  (no fault reruns)", file=out)
    if bare := [name for name in subfolders(os.path.join(root, "faults")) if name not in faults]:
        print(f"  (no rerun folder: {', '.join(bare)})", file=out)
    print(file=out)
    print(title("totals", width), file=out)
    fault_runs = [run for name in sorted(faults) for run in faults[name]]
    total = Sums(everything)
    for label, runs in (("spec stage", spec), ("fault stage", fault_runs)):
        print(row(label, Sums(runs), width), file=out)
    print(row("all runs", total, width), file=out)

    status = 0
    if whole:
        print(file=out)
        try:
            wall, user, system, note = read_whole(whole)
        except ValueError as error:
            print(f"whole run: not counted: {error}", file=out)
            print(f"ci_cost: error: {error}", file=sys.stderr)
            status = 1
        else:
            cpu = user + system
            print(f"whole run ({whole}{', ' + note if note else ''}):", file=out)
            print(f"  wall {wall / 60:.2f} min, CPU {cpu / 60:.2f} min (user {user / 60:.2f} + system {system / 60:.2f}),"
                  f" {cpu / wall:.2f} cores busy on average", file=out)
            bound = "at least " if total.unread else ""
            print(f"  the counted runs explain {bound}{100 * total.cpu / cpu:.1f} % of that CPU"
                  f" ({total.cpu / 60:.2f} of {cpu / 60:.2f} min)", file=out)
            if total.cpu > cpu * 1.01:
                print("  note: the counted runs exceed the whole run's CPU, so the whole figure missed some children",
                      file=out)

    decks = [run for run in everything if run.counted and run.deck]
    if decks:
        print(file=out)
        print(f"note: the CPU of {count_runs(len(decks)).replace('run', 'deck run')} is ngspice's own analysis and"
              " loading time, which ngspice reads as elapsed time: on a shared machine it is more than the CPU"
              " time (a loop run at tt read 2702 s of analysis against 2154 s of CPU from the kernel)", file=out)
    lacking = [run for run in everything if run.counted and run.post_cpu_missing]
    if lacking:
        print(file=out)
        print(f"note: in {count_runs(len(lacking)).replace('run', 'deck run')} the post script printed no cpu_minutes,"
              " so the post's CPU is not in the figures (its wall time is)", file=out)
    unread = [run for run in everything if not run.counted]
    if unread:
        print(file=out)
        print(f"not counted ({count_runs(len(unread))}, in no sum above):", file=out)
        for run in unread:
            print(f"  {run.path}: {run.problem}", file=out)
        print(f"ci_cost: error: {count_runs(len(unread))} could not be counted (listed above)", file=sys.stderr)
        status = 1
    return status


def main(argv=None):
    parser = argparse.ArgumentParser(description="Wall and CPU minutes of a signoff run, by bench and by fault.")
    parser.add_argument("root", help="signoff's output folder, such as build/signoff/ugari")
    parser.add_argument("--whole", metavar="FILE", help='GNU time\'s "%%e %%U %%S" file of the whole run')
    args = parser.parse_args(argv)
    if not os.path.isdir(args.root):
        print(f"ci_cost: error: {args.root} is not a folder (no signoff output there)", file=sys.stderr)
        return 1
    args.root = os.path.normpath(args.root)
    spec, faults = read_tree(args.root)
    if not spec and not faults:
        print(f"ci_cost: error: {args.root} holds no run folder (spec/BENCH/POINT/ or faults/NAME/run/spec/BENCH/POINT/)",
              file=sys.stderr)
        return 1
    return report(args.root, spec, faults, args.whole, sys.stdout)


if __name__ == "__main__":
    sys.exit(main())
