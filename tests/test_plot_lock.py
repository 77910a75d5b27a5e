from ugari_meas.script import load_script

plot = load_script("scripts/plot_lock.py")

CELLS = ("* The cells of bench loop\n* ugari_rings, extracted by the project\n* ugari_rings\n"
         ".subckt ugari_rings A B VDD VSS\nM1 A B VSS VSS nfet\n.ends\n* ugari_pfd\n"
         ".subckt ugari_pfd REF FB UP DN VDD VSS\nR1 UP DN 1k\n.ends\n")


def test_the_title_names_corner_run_and_view(tmp_path):
    folder = tmp_path / "ff_n40C_1v89"
    folder.mkdir()
    (folder / "cells.spice").write_text(CELLS)
    lines = plot.title(str(folder) + "/", "the CI run of abc").split("\n")
    assert lines[0] == "Ugari lock transient at ff, -40 C, 1.89 V, up to REF's step"
    assert lines[1] == "the CI run of abc, loop bench; transistors: ugari_rings extracted, other blocks schematic"


def test_missing_inputs_fail(tmp_path):
    folder = tmp_path / "tt_025C_1v80"
    folder.mkdir()
    out = tmp_path / "l.png"
    assert plot.main([str(folder), str(out)]) == 1            # no cells.spice
    (folder / "cells.spice").write_text(CELLS)
    assert plot.main([str(folder), str(out)]) == 1            # no command.log
    (folder / "command.log").write_text("t_step_ns = 1031.21\n")
    assert plot.main([str(folder), str(out)]) == 1            # no loop.loop.dat
    other = tmp_path / "loop_tt"
    other.mkdir()
    (other / "cells.spice").write_text(CELLS)
    assert plot.main([str(other), str(out)]) == 1             # not a corner
    assert not out.exists()
