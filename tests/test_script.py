"""ugari_meas.script: the start and end of the post scripts and command benches (figures
printed, errors on stderr with exit code 1, signoff's settings), and the script loader."""
import pytest

from ugari_meas import MeasureError
from ugari_meas import script


def test_run_post_prints_the_figures_between_the_script_s_own_lines(capsys):
    code = script.run_post("demo", lambda: {"b_mhz": 2.5, "a_pct": -1e-7},
                           before=lambda v: print(f"demo: {len(v)} figures"),
                           after=lambda v: print("demo: done"))
    assert code == 0
    assert capsys.readouterr().out.splitlines() == [
        "demo: 2 figures", "b_mhz = 2.5", "a_pct = -1e-07", "demo: done"]


def test_run_post_fails_on_a_measure_error_with_no_figure(capsys):
    def measure():
        raise MeasureError("x.dat: no such file")
    assert script.run_post("demo", measure, before=lambda v: print("never")) == 1
    out = capsys.readouterr()
    assert out.out == "" and out.err == "demo: error: x.dat: no such file\n"


def test_run_post_passes_other_errors_on_unless_named(capsys):
    def measure():
        raise ValueError("not a number")
    with pytest.raises(ValueError):
        script.run_post("demo", measure)
    assert script.run_post("demo", measure, errors=(MeasureError, ValueError)) == 1
    assert "demo: error: not a number" in capsys.readouterr().err


def test_run_folder_and_vdd(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert script.run_folder() == "."
    monkeypatch.setenv("SIGNOFF_DIR", "")
    assert script.run_folder() == "."
    monkeypatch.setenv("SIGNOFF_DIR", "/run/tt")
    assert script.run_folder() == "/run/tt"
    monkeypatch.setenv("SIGNOFF_VDD", "1.71")
    assert script.signoff_vdd() == 1.71
    for text in ("", "1.8V"):
        monkeypatch.setenv("SIGNOFF_VDD", text)
        with pytest.raises(MeasureError):
            script.signoff_vdd()


def test_signoff_env_in_order_with_numbers(monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "ss_105C_1v71")
    monkeypatch.setenv("SIGNOFF_VDD", "1.71")
    monkeypatch.setenv("SIGNOFF_TEMP", "-40")
    monkeypatch.setenv("SIGNOFF_DIR", "/run")
    assert script.signoff_env("demo", "temp", "dir", "vdd", "corner") == (-40.0, "/run", 1.71, "ss_105C_1v71")


@pytest.mark.parametrize("name, value, words", [("SIGNOFF_HEADER", None, "$SIGNOFF_HEADER is not set"),
                                                ("SIGNOFF_HEADER", "", "$SIGNOFF_HEADER is not set"),
                                                ("SIGNOFF_VDD", "x", "$SIGNOFF_VDD is not a number")])
def test_signoff_env_ends_the_bench_on_a_missing_or_garbled_setting(monkeypatch, name, value, words):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    if value is None:
        monkeypatch.delenv(name, raising=False)
    else:
        monkeypatch.setenv(name, value)
    with pytest.raises(SystemExit) as exit_:
        script.signoff_env("demo", "vdd", "header")
    assert str(exit_.value.code).startswith(f"demo: error: {words}")
    with pytest.raises(ValueError):
        script.signoff_env("demo", "voltage")


def test_run_command_bench_adds_its_cost_after_the_figures(capsys):
    assert script.run_command_bench("demo", lambda: {"f_mhz": 800.0}, before=lambda: print("demo: end")) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == "demo: end" and lines[1] == "f_mhz = 800"
    assert [line.split(" = ")[0] for line in lines[2:]] == ["sim_minutes", "cpu_minutes"]
    assert all(float(line.split(" = ")[1]) >= 0 for line in lines[2:])
    assert script.run_command_bench("demo", lambda: {"f_mhz": 800.0}, sim_minutes=False) == 0
    assert [line.split(" = ")[0] for line in capsys.readouterr().out.splitlines()] == ["f_mhz", "cpu_minutes"]


def test_run_command_bench_fails_with_no_figure(capsys):
    def measure():
        raise MeasureError("ngspice failed")
    assert script.run_command_bench("demo", measure) == 1
    out = capsys.readouterr()
    assert out.out == "" and out.err == "demo: error: ngspice failed\n"


def test_load_script_and_bench():
    tapcap = script.load_script("layout/tapcap.py")
    assert tapcap.value_ff("1.5p") == pytest.approx(1500.0)
    assert script.load_bench("logic").parse_output("failures = 0\n", "failures") == (0, [])
    assert script.load_bench("no_such_bench", missing_ok=True) is None
    with pytest.raises(FileNotFoundError):
        script.load_bench("no_such_bench")
    with pytest.raises(FileNotFoundError):
        script.load_script("layout/no_such_script.py")
