"""One ngspice batch run of a deck, as every bench script of the project runs it.

run_deck(folder, name, text, files) writes the deck FOLDER/NAME.sp (or takes the one already
there when text is None), removes stale copies of the data files it will write, runs
`ngspice -b` on it in FOLDER with its output in NAME.log, and fails (MeasureError) when ngspice
exits non-zero, when its log has a line starting with "error" or "fatal", or when a data file
is not written. Each data file is then renamed so that every run's data stays in the folder:
to NAME.FILE, or to the name that `kept` gives it. It returns {file: kept path}.

Each run's CPU time (user and system, from the kernel's account of the finished process,
os.wait4) is added to the line "cpu seconds of this run (ngspice, user + system): X" at the
end of its log. cpu_minutes() gives the CPU minutes of this process and of every child it has
waited for (os.times): what a bench's command has cost, all its ngspice runs included.

The thread count is ngspice's own setting (the decks and signoff's .spiceinit set one thread).
pwl(levels, ...) and set_params(text, values, deck) write a deck's stepped sources and its
`.param` entries.

side_by_side(calls, workers) runs independent runs at once, each on its own thread. Runs
side by side in one folder must write data files of different names (own_data renames a deck's
one data file after the run): a run that would write a file that another running deck of this
process is writing fails at once (MeasureError).

Priority. signoff starts one bench run a core, and the benches run decks side by side inside
their runs, so the machine holds more ngspice runs than cores; the sign-off ends when the
loop bench's chain of runs ends (its tuning points, open-loop and lock-point runs, then its
one closed-loop run; failure note on the loop bench's chain waiting behind thirty runs). Every
other run yields to that chain: a bench that is not on it calls yield_priority() first, which lowers its own priority
(and so its children's) by BACKGROUND_NICE; the loop bench names its chain with
urgent_only(names), and every other deck that it runs is lowered by BACKGROUND_NICE as it
starts. Priority moves only the order in which the kernel serves runnable processes: no run's
result depends on it.
"""
import os
import re
import subprocess
import threading

from . import MeasureError

_WRITING = set()          # data files that running decks of this process are writing
_WRITING_LOCK = threading.Lock()

# Nice increment of the runs that are not on the loop bench's chain: at 10 a runnable process
# gets about a tenth of the CPU share of one at 0 when the two share a core, so the chain's
# runs (at most one each per loop bench) keep a core each while any are free.
BACKGROUND_NICE = 10
_URGENT = None            # None: every deck at this process's priority; else the urgent names


def yield_priority():
    """Lower this process's priority (and that of every child it starts) by BACKGROUND_NICE:
    for a bench whose runs are not on the loop bench's chain. Returns the new niceness."""
    return os.nice(BACKGROUND_NICE)


def urgent_only(names):
    """From now on the decks of this process named in `names` run at its own priority and
    every other deck is lowered by BACKGROUND_NICE as it starts. An empty `names` fails: it
    would lower every run, the chain's too."""
    global _URGENT
    names = frozenset(names)
    if not names:
        raise MeasureError("urgent_only needs the names of the decks on the chain")
    _URGENT = names


def deck_nice(name):
    """The nice increment that run_deck gives the deck `name` as it starts (0 or BACKGROUND_NICE)."""
    return 0 if _URGENT is None or name in _URGENT else BACKGROUND_NICE


def own_data(text, file, name):
    """The deck text with its one line `wrdata FILE ...` writing NAME.FILE instead, and that
    name: runs side by side in one folder then write files of their own. A deck without
    exactly one such line fails (MeasureError)."""
    own = f"{name}.{file}"
    text, count = re.subn(rf"(?m)^wrdata {re.escape(file)} ", f"wrdata {own} ", text)
    if count != 1:
        raise MeasureError(f"{name}.sp has {count} lines 'wrdata {file} ...', expected one")
    return text, own


def pwl(levels, start_ns, seg_ns, edge_ns=0.1):
    """A PWL source's value text for stepped levels: levels[0] until start_ns, then levels[k]
    from start_ns + k * seg_ns on, each step an edge of edge_ns (times in ns)."""
    points = [(0.0, levels[0])]
    for k in range(1, len(levels)):
        t = start_ns + k * seg_ns
        points += [(t, levels[k - 1]), (t + edge_ns, levels[k])]
    return "PWL(" + " ".join(f"{t:.4f}n {v:.4f}" for t, v in points) + ")"


def set_params(text, values, deck):
    """The deck text with each entry NAME=... of its `.param` lines named in `values` set to
    its value; MeasureError where a name is not on exactly one `.param` line (`deck` names the
    deck, such as benches/injection.sp, in the message)."""
    for name, value in values.items():
        text, count = re.subn(rf"(?m)^(\.param .*\b{name}=)\S+", rf"\g<1>{value}", text)
        if count != 1:
            raise MeasureError(f"{deck} has {count} .param entries {name}=..., expected one")
    return text


def run_deck(folder, name, text, files, kept=None):
    paths = {os.path.abspath(os.path.join(folder, data_name)) for data_name in files}
    with _WRITING_LOCK:
        if paths & _WRITING:
            raise MeasureError(f"{name}.sp would write {sorted(paths & _WRITING)}, which another "
                               "running deck is writing: runs side by side need data files of their own")
        _WRITING.update(paths)
    try:
        return _run_deck(folder, name, text, files, kept)
    finally:
        with _WRITING_LOCK:
            _WRITING.difference_update(paths)


def _run_deck(folder, name, text, files, kept=None):
    deck = os.path.join(folder, f"{name}.sp")
    if text is not None:
        with open(deck, "w") as handle:
            handle.write(text)
    elif not os.path.isfile(deck):
        raise MeasureError(f"there is no deck {deck}")
    kept = dict(kept or {})
    for data_name in files:
        stale = os.path.join(folder, data_name)
        if os.path.exists(stale):
            os.remove(stale)
    log_path = os.path.join(folder, f"{name}.log")
    with open(log_path, "w") as log:
        try:
            proc = subprocess.Popen(["ngspice", "-b", deck], cwd=folder, stdout=log,
                                    stderr=subprocess.STDOUT)
        except FileNotFoundError:
            raise MeasureError("ngspice is not on the PATH") from None
        lower = deck_nice(name)
        if lower:
            try:
                os.setpriority(os.PRIO_PROCESS, proc.pid,
                               os.getpriority(os.PRIO_PROCESS, 0) + lower)
            except ProcessLookupError:
                pass      # it has ended already; wait_cpu reads its status
        returncode, cpu_s = wait_cpu(proc)
    with open(log_path, "a") as log:
        log.write(f"\ncpu seconds of this run (ngspice, user + system): {cpu_s:.2f}\n")
    log_text = open(log_path, errors="replace").read()
    bad = [line for line in log_text.splitlines() if line.lower().startswith(("error", "fatal"))]
    if returncode != 0 or bad:
        raise MeasureError(f"ngspice failed on {name}.sp (exit {returncode}): {bad[:2]}; "
                           f"see {log_path}")
    out = {}
    for data_name in files:
        src = os.path.join(folder, data_name)
        if not os.path.isfile(src):
            raise MeasureError(f"{name}.sp wrote no {data_name}; see {log_path}")
        dst = os.path.join(folder, kept.get(data_name, f"{name}.{data_name}"))
        os.replace(src, dst)
        out[data_name] = dst
    return out


def wait_cpu(proc):
    """Wait for a started process; (its exit code, its CPU seconds, user + system)."""
    _, status, usage = os.wait4(proc.pid, 0)
    proc.returncode = os.waitstatus_to_exitcode(status)
    return proc.returncode, usage.ru_utime + usage.ru_stime


def cpu_minutes():
    """CPU minutes (user + system) of this process and of every child process it has waited
    for: a bench command's whole cost, its ngspice runs included."""
    t = os.times()
    return (t.user + t.system + t.children_user + t.children_system) / 60.0


def side_by_side(calls, workers=4):
    """Each zero-argument callable of `calls` (typically one ngspice run each, on one thread)
    in a thread of its own, at most `workers` at once; their results in the order given. The
    first error is raised once every call has ended, so no run is left behind its bench."""
    from concurrent.futures import ThreadPoolExecutor

    calls = list(calls)
    with ThreadPoolExecutor(max(1, min(workers, len(calls) or 1))) as pool:
        futures = [pool.submit(call) for call in calls]
    return [future.result() for future in futures]
