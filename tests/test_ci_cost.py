"""Tests of the cost report of a sign-off run (scripts/ci_cost.py) on small made-up output trees.

Git keeps no modification times, so each test copies its tree from tests/cases/ci_cost/ and sets
the times of the logs and their .cmd files with os.utime.
"""
import importlib.util
import os
import re
import shutil

import pytest

from conftest import CASES

_PATH = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "scripts", "ci_cost.py")
_spec = importlib.util.spec_from_file_location("ci_cost", _PATH)
ci_cost = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(ci_cost)

HERE = os.path.join(CASES, "ci_cost")
LOGIC = "spec/logic/tt_025C_1v80"
BUF = "spec/buffers/tt_025C_1v80"
BUF_COLD = "spec/buffers/tt_025C_1v80_temp_-40"
FAULT = "faults/inj_en_before_lock/run/spec/logic/tt_025C_1v80"

# Seconds after an arbitrary origin. Wall times: buffers 330 s and 450 s (each with its post),
# logic 90 s, the fault's logic rerun 120 s.
KNOWN_TIMES = {
    f"{BUF}/run.log.cmd": 1000, f"{BUF}/run.log": 1300, f"{BUF}/post.log.cmd": 1300, f"{BUF}/post.log": 1330,
    f"{BUF_COLD}/run.log.cmd": 1000, f"{BUF_COLD}/run.log": 1420,
    f"{BUF_COLD}/post.log.cmd": 1420, f"{BUF_COLD}/post.log": 1450,
    f"{LOGIC}/command.log.cmd": 1100, f"{LOGIC}/command.log": 1190,
    f"{FAULT}/command.log.cmd": 2000, f"{FAULT}/command.log": 2120,
}
ORIGIN = 1.7e9


def tree(tmp_path, name, times=None, order=None):
    """A copy of the case tree NAME with its times set: a .cmd file at 0 s and a log at 60 s unless given.

    order, a list of bench names, copies those benches' folders in that order (the others after).
    """
    source, target = os.path.join(HERE, name), tmp_path / name
    if order:
        for bench in order:
            shutil.copytree(os.path.join(source, "spec", bench), target / "spec" / bench)
        shutil.copytree(source, target, dirs_exist_ok=True)
    else:
        shutil.copytree(source, target)
    for folder, _, files in os.walk(target):
        for file in files:
            path = os.path.join(folder, file)
            relative = os.path.relpath(path, target).replace(os.sep, "/")
            default = 0 if file.endswith(".cmd") else 60
            stamp = ORIGIN + (times or {}).get(relative, default)
            os.utime(path, (stamp, stamp))
    return str(target)


def run(capsys, *argv):
    status = ci_cost.main([*argv])
    out, err = capsys.readouterr()
    return status, out, err


def figures(out, label):
    """The numbers of the table line that starts with label: runs, unread, then minutes ('-' for none)."""
    line = next(line for line in out.split("\n") if re.match(rf"  {re.escape(label)}\s", line))
    words = line[2 + len(label):].split()
    return [int(words[0]), int(words[1])] + [None if word == "-" else float(word) for word in words[2:]]


def test_known_tree(tmp_path, capsys):
    root = tree(tmp_path, "known", KNOWN_TIMES)
    status, out, err = run(capsys, root, "--whole", os.path.join(HERE, "whole_known.txt"))
    assert status == 0, out + err
    # runs, unread, wall, longest, cpu, span (minutes)
    assert figures(out, "buffers") == [2, 0, 13.0, 7.5, 11.0, 7.5]
    assert figures(out, "logic") == [1, 0, 1.5, 1.5, 1.25, 1.5]
    assert figures(out, "inj_en_before_lock [logic]") == [1, 0, 2.0, 2.0, 1.75, 2.0]
    assert figures(out, "spec stage") == [3, 0, 14.5, 7.5, 12.25, 7.5]
    assert figures(out, "fault stage") == [1, 0, 2.0, 2.0, 1.75, 2.0]
    assert figures(out, "all runs") == [4, 0, 16.5, 7.5, 14.0, 18.67]
    assert "wall 25.00 min, CPU 28.00 min (user 25.00 + system 3.00)" in out
    assert "explain 50.0 % of that CPU" in out
    # The cold run's post printed no CPU figure: said, and not an error.
    assert "in 1 deck run the post script printed no cpu_minutes" in out
    assert "not counted" not in out


def test_last_analysis_time_is_taken(tmp_path):
    root = tree(tmp_path, "known", KNOWN_TIMES)
    deck = ci_cost.read_run(os.path.join(root, BUF), "buffers")
    # The last "Total analysis time" (232.8 s, not 101.4) and the last loading time (1.2 s),
    # plus the post's 0.1 minutes.
    assert deck.counted and deck.cpu == pytest.approx(232.8 + 1.2 + 6.0)
    assert deck.wall == pytest.approx(330.0)
    cold = ci_cost.read_run(os.path.join(root, BUF_COLD), "buffers")
    assert cold.cpu == pytest.approx(420.0) and cold.post_cpu_missing


def test_deck_that_resets_is_not_counted(tmp_path, capsys):
    # A reset starts ngspice's statistics afresh: the last figure would hold the last analysis only.
    root = tree(tmp_path, "reset")
    status, out, _ = run(capsys, root)
    assert status == 1
    assert re.search(r"buffers/tt_025C_1v80: run\.sp restarts ngspice's statistics after an analysis \(line 6: 'reset'\)"
                     r".*\(60\.865 s\).*ngspice ran 273\.020 s", out)
    assert figures(out, "loop") == [1, 0, 1.0, 1.0, 3.0, 1.0]  # its reset comes before its one analysis
    assert ci_cost.restart_after_analysis(".control\nrepeat 2\n  reset\n  tran 1n 1u\nend\nrusage all\n.endc\n") == (3, "reset")


def test_command_log_without_cpu_line(tmp_path, capsys):
    root = tree(tmp_path, "no_cpu_line")
    status, out, err = run(capsys, root)
    assert status == 1
    assert figures(out, "logic") == [1, 1, None, None, None, None]
    assert f"{os.path.join(root, LOGIC)}: command.log has no 'cpu_minutes' line" in out
    assert "could not be counted" in err


def test_garbled_number(tmp_path, capsys):
    root = tree(tmp_path, "garbled")
    status, out, _ = run(capsys, root)
    assert status == 1
    assert re.search(r"loopgain/tt_025C_1v80: command\.log: the last 'cpu_minutes' is not a number \('3\.2\.1'\)", out)
    # The readable run beside it is still counted.
    assert figures(out, "buffers") == [1, 0, 1.0, 1.0, 7.0, 1.0]
    assert figures(out, "all runs") == [2, 1, 1.0, 1.0, 7.0, 1.0]


def test_missing_and_empty_tree(tmp_path, capsys):
    status, out, err = run(capsys, str(tmp_path / "nothing"))
    assert status == 1 and "is not a folder" in err and out == ""
    (tmp_path / "empty" / "spec").mkdir(parents=True)
    status, out, err = run(capsys, str(tmp_path / "empty"))
    assert status == 1 and "holds no run folder" in err


@pytest.mark.parametrize("name, words", [("whole_garbled.txt", "is not a number"),
                                         ("whole_zero.txt", "counted nothing"),
                                         ("no_such_file.txt", "can't read")])
def test_whole_file_not_read(tmp_path, capsys, name, words):
    root = tree(tmp_path, "known", KNOWN_TIMES)
    status, out, err = run(capsys, root, "--whole", os.path.join(HERE, name))
    assert status == 1
    assert figures(out, "all runs")[4] == 14.0  # the tables are still printed
    assert words in err and "whole run: not counted" in out


def test_whole_file_of_a_failed_make(tmp_path, capsys):
    root = tree(tmp_path, "known", KNOWN_TIMES)
    status, out, _ = run(capsys, root, "--whole", os.path.join(HERE, "whole_status.txt"))
    assert status == 0
    assert "Command exited with non-zero status 2" in out and "explain 50.0 %" in out


def test_bench_order_does_not_matter(tmp_path, capsys):
    one = tree(tmp_path / "a", "known", KNOWN_TIMES, order=["logic", "buffers"])
    two = tree(tmp_path / "b", "known", KNOWN_TIMES, order=["buffers", "logic"])
    first, second = run(capsys, one)[1], run(capsys, two)[1]
    for label in ("buffers", "logic", "spec stage", "fault stage", "all runs"):
        assert figures(first, label) == figures(second, label)
    spec, _ = ci_cost.read_tree(one)
    forward, backward = ci_cost.Sums(spec), ci_cost.Sums(spec[::-1])
    assert vars(forward) == vars(backward)


def test_deck_that_prints_its_statistics_before_each_reset_is_summed(tmp_path, capsys):
    # 40.5 + 72.25 + 60.0 s of analysis and 1.25 s of loading: 174.0 s = 2.9 minutes
    root = tree(tmp_path, "reset_rusage")
    status, out, _ = run(capsys, root)
    assert status == 0
    assert figures(out, "buffers")[4] == pytest.approx(2.9)
    # a reset whose previous command is not a rusage is still refused
    assert ci_cost.restart_after_analysis(".control\ntran 1n 1u\nrusage time\nlet a = 1\nreset\n.endc\n") == (5, "reset")
    assert ci_cost.restart_after_analysis(".control\ntran 1n 1u\nrusage time\nreset\ntran 1n 1u\nrusage all\n.endc\n") is None
