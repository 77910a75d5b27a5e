"""The jitter bench's kick plan and decks (benches/jitter.py): the kicks' charge and phases."""
import importlib.util
import math
import os
import re

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def load():
    spec = importlib.util.spec_from_file_location("bench_jitter", os.path.join(ROOT, "benches", "jitter.py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_kick_charges_and_phases():
    jb = load()
    period = 1 / 800e6
    kicks, tstop = jb.kick_plan(period)
    assert len(kicks) == jb.KICKS_MAIN + len(jb.KICKS_CHECK)
    line = jb.kick_source(kicks)
    pts = re.findall(r"(\S+)n (\S+)", line.split("PWL(", 1)[1].rstrip(")") + " ")
    t = np.array([0.0] + [float(a) * 1e-9 for a, _ in pts])
    i = np.array([0.0] + [float(b) for _, b in pts])
    assert np.all(np.diff(t) >= 0)
    # each trapezoid carries its kick's charge (a factor of 2 or a sign would show)
    for a, b, q in kicks:
        on = (t >= a - 1e-15) & (t <= b + 1e-15)
        assert np.trapezoid(i[on], t[on]) == pytest.approx(q, rel=1e-6)
    # the main kicks fall on KICKS_MAIN distinct phases, evenly spread
    ph = sorted(((a - kicks[0][0]) / period) % 1.0 for a, _, _ in kicks[:jb.KICKS_MAIN])
    assert np.allclose(np.diff(ph), 1.0 / jb.KICKS_MAIN, atol=1e-9)
    assert tstop > kicks[-1][1] + 2 * period


def test_fets_of_reads_the_stage(tmp_path):
    jb = load()
    net = tmp_path / "cells.spice"
    net.write_text(".subckt ugari_delay INP INN OUTP OUTN NS VDD VSS\n"
                   "XMP1 OUTN INP VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=8\n"
                   "XMN1 OUTN INP NS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15\n+ W=4\n"
                   "CWP OUTP VSS 10f\n.ends\n")
    assert jb.fets_of(str(net), "ugari_delay") == [("xmp1", "sky130_fd_pr__pfet_01v8"),
                                                   ("xmn1", "sky130_fd_pr__nfet_01v8_lvt")]
    with pytest.raises(jb.MeasureError):
        jb.fets_of(str(net), "ugari_bias")


CASES = os.path.join(ROOT, "tests", "cases", "jitter")


def test_ns_probe_follows_the_view_of_the_rings():
    jb = load()
    assert jb.ns_probe(os.path.join(CASES, "rings_schematic.spice")) == "xrings.xrepl.ns"
    assert jb.ns_probe(os.path.join(CASES, "rings_extracted.spice")) == "xrings.nsr"


def test_ns_probe_fails_without_the_replica_s_ns():
    jb = load()
    with pytest.raises(jb.MeasureError):
        jb.ns_probe(os.path.join(CASES, "rings_unlabelled.spice"))
    with pytest.raises(jb.MeasureError):
        jb.ns_probe(os.path.join(CASES, "isf_garbled.dat"))
    with pytest.raises(jb.MeasureError):
        jb.ns_probe(os.path.join(CASES, "no_such_netlist.spice"))
