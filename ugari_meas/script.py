"""The start and end of the project's bench scripts, as signoff runs them.

A deck's post script (`python3 -m ugari_meas.NAME`) reads the run folder that $SIGNOFF_DIR
names (run_folder: the current folder where it is unset or empty); run_post(name, measure)
measures and prints the figures as `name = number` lines, or, on input it cannot judge,
prints `NAME: error: ...` on stderr and no figure, and returns exit code 1.

A command bench (`python3 benches/NAME.py`) takes the corner's settings from signoff's
environment (signoff_env: a missing one ends the bench with exit code 1) and ends through
run_command_bench(name, measure), which adds the bench's cost, sim_minutes (wall time) and
cpu_minutes (ugari_meas.spice.cpu_minutes: the command and every ngspice run it waited for),
after the measured figures.

load_script(path) loads one of the project's scripts (benches/NAME.py, layout/NAME.py,
scripts/NAME.py: files outside a package) as a module, for the tests and the layout scripts;
load_bench(name) a bench's, for a bench that uses another bench's measurements or decks.
"""
import importlib.util
import os
import sys
import time

from . import MeasureError, print_figures
from .spice import cpu_minutes

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def load_script(path, name=None):
    """The project's script at `path` (relative to the project, such as "benches/model.py")
    loaded as a new module named `name` (default: ugari_script_STEM); each call loads it anew.
    A missing file fails (FileNotFoundError)."""
    full = os.path.join(ROOT, path)
    if not os.path.isfile(full):
        raise FileNotFoundError(f"{full}: no such script")
    name = name or "ugari_script_" + os.path.splitext(os.path.basename(path))[0]
    spec = importlib.util.spec_from_file_location(name, full)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def load_bench(name, missing_ok=False):
    """The bench script benches/NAME.py as a new module (ugari_bench_NAME): another bench's
    measurements and decks. Where the script is not there: None with missing_ok, else
    FileNotFoundError."""
    path = os.path.join("benches", f"{name}.py")
    if missing_ok and not os.path.isfile(os.path.join(ROOT, path)):
        return None
    return load_script(path, f"ugari_bench_{name}")


def run_folder():
    """The run folder: $SIGNOFF_DIR, or "." where it is unset or empty."""
    return os.environ.get("SIGNOFF_DIR") or "."


def signoff_vdd():
    """$SIGNOFF_VDD as a number (volts); MeasureError where it is unset, empty or no number."""
    text = os.environ.get("SIGNOFF_VDD")
    if not text:
        raise MeasureError("$SIGNOFF_VDD is not set")
    try:
        return float(text)
    except ValueError:
        raise MeasureError(f"$SIGNOFF_VDD is not a number: {text!r}") from None


# signoff_env's names: the variable each one reads, and whether it is a number
_SETTINGS = {"corner": ("SIGNOFF_CORNER", False), "vdd": ("SIGNOFF_VDD", True),
             "temp": ("SIGNOFF_TEMP", True), "dir": ("SIGNOFF_DIR", False),
             "header": ("SIGNOFF_HEADER", False), "netlist": ("SIGNOFF_NETLIST", False)}


def signoff_env(bench, *names):
    """A command bench's settings from signoff's environment, in the order named: "corner",
    "vdd" (a float), "temp" (a float), "dir" (the run folder), "header" (the corner's kit
    header), "netlist" (the listed cells' netlist). A variable that is unset or empty, or a
    vdd or temp that is no number, ends the bench: SystemExit with `BENCH: error: ...`, which
    Python prints on stderr with exit code 1."""
    values = []
    for name in names:
        if name not in _SETTINGS:
            raise ValueError(f"signoff_env: no setting {name!r}; known: {', '.join(_SETTINGS)}")
        variable, number = _SETTINGS[name]
        text = os.environ.get(variable)
        if not text:
            raise SystemExit(f"{bench}: error: ${variable} is not set (run this through signoff)")
        if number:
            try:
                values.append(float(text))
            except ValueError:
                raise SystemExit(f"{bench}: error: ${variable} is not a number: {text!r}") from None
        else:
            values.append(text)
    return tuple(values)


def _measured(name, measure, errors):
    """(figures, None) from measure(), or (None, 1) after printing `NAME: error: ...` on
    stderr for an error of the kinds in `errors`."""
    try:
        return measure(), None
    except errors as error:
        print(f"{name}: error: {error}", file=sys.stderr)
        return None, 1


def run_post(name, measure, before=None, after=None, errors=(MeasureError,)):
    """A post script's end: call measure() for its figures {name: number} and print them;
    return the exit code. before(values) and after(values), where given, print the script's
    own lines ahead of the figures and after them. An error of the kinds in `errors` prints
    `NAME: error: ...` on stderr, no figure, and returns 1; otherwise it returns 0."""
    values, failed = _measured(name, measure, errors)
    if failed:
        return failed
    if before is not None:
        before(values)
    print_figures(values)
    if after is not None:
        after(values)
    return 0


def run_command_bench(name, measure, errors=(MeasureError,), sim_minutes=True, before=None):
    """A command bench's run and end: call measure() for its figures, add sim_minutes (the
    wall time of measure, where `sim_minutes`) and cpu_minutes, and print them all as
    `name = number` lines, flushed; return the exit code. before(), where given, prints the
    bench's own closing lines ahead of the figures. An error of the kinds in `errors` prints
    `NAME: error: ...` on stderr, no figure, and returns 1; otherwise it returns 0."""
    start = time.monotonic()
    figures, failed = _measured(name, measure, errors)
    if failed:
        return failed
    if sim_minutes:
        figures["sim_minutes"] = (time.monotonic() - start) / 60.0
    figures["cpu_minutes"] = cpu_minutes()
    if before is not None:
        before()
    print_figures(figures)
    sys.stdout.flush()
    return 0
