"""The decks that the bench scripts write around the ring pair: the loop bench's search deck
(both rings kicked, both rings' taps written, the levels over the leaves), the model bench's
trim deck (the main ring's seven trim sources replaced by its code sequence, bit by bit; a deck
without them fails) and the injection bench's deck (the levels the netlist does not supply)."""
import importlib.util
import os

import numpy as np
import pytest

from ugari_meas import MeasureError

_ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def _load(name):
    spec = importlib.util.spec_from_file_location(f"pair_{name}", os.path.join(_ROOT, "benches", f"{name}.py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


loop = _load("loop")
model = _load("model")
injection = _load("injection")

LEAVES = ".subckt ugari_delay INP INN OUTP OUTN NS VDD VSS\n.ends\n"


@pytest.fixture
def leaves(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(LEAVES)
    return str(path)


@pytest.fixture
def pair_listed(tmp_path):
    path = tmp_path / "pair.spice"
    path.write_text(LEAVES + ".subckt ugari_rings MP0 MN0\n.ends\n")
    return str(path)


def includes(text):
    return [os.path.basename(line.split()[-1].strip('"')) for line in text.splitlines()
            if line.startswith(".include") and "/spice/" in line]


def test_search_deck_holds_the_pair_kicks_both_rings_and_writes_both_taps(leaves):
    text = loop.search_deck("tt", 1.8, "/h/header.spice", leaves, [(7, 0.9)], 24.0, name="s")
    lines = text.splitlines()
    assert includes(text) == ["ugari_ring.spice", "ugari_rings.spice"]
    assert sum(line.startswith("XRINGS ") for line in lines) == 1
    assert not any(line.split()[-1:] == ["ugari_ring"] for line in lines if line.startswith("X"))
    assert ".ic v(RP0)=1.100 v(RN0)=0.700 v(MP0)=1.100 v(MN0)=0.700" in lines
    assert "wrdata s.search.dat v(RP0) v(RN0) v(MP0) v(MN0) v(REF)" in lines
    assert loop.SEARCH_COLUMNS == ["rp0", "rn0", "mp0", "mn0", "ref"]
    # as in ugari_core: four whole buffers (main ring taps 0-2, replica tap 0), four dummies
    kinds = [line.split()[-1] for line in lines if line.startswith("XB")]
    assert kinds.count("ugari_buf") == 4 and kinds.count("ugari_bufdum") == 4


def test_search_deck_leaves_out_a_listed_pair(pair_listed):
    text = loop.search_deck("tt", 1.8, "/h/header.spice", pair_listed, [(7, 0.9)], 24.0, name="s")
    assert includes(text) == []
    text = loop.loop_deck("tt", 1.8, "/h/header.spice", pair_listed, 7, 0.83,
                          {"tdel_ref": "1", "t_cp": "1", "t_inj": "1", "tstop": "3n"})
    assert includes(text) == ["ugari_core.spice"]


def level_at(line, t_ns):
    words = line[line.index("PWL(") + 4:-1].split()
    ts = [float(w[:-1]) for w in words[0::2]]
    vs = [float(w) for w in words[1::2]]
    return float(np.interp(t_ns, ts, vs))


def test_trim_deck_drives_the_main_ring_s_trim_code_by_code(leaves):
    text = model.trim_deck("tt", 1.8, "/h/header.spice", leaves, 7, 0.83, "t")
    lines = text.splitlines()
    assert not [line for line in lines if line.startswith("VMT")]
    sources = {int(line.split()[0][len("VTRIM"):]): line for line in lines if line.startswith("VTRIM")}
    assert sorted(sources) == list(range(7))
    for k in range(7):
        assert f"RTRIM{k} TRIMS{k} MT{k} 1k" in lines
    for seg, code in enumerate(model.TRIM_CODES):
        mid = loop.SEARCH_START_NS + (seg + 0.5) * model.VCTRL_SEG_NS
        got = sum(int(round(level_at(sources[k], mid) / 1.8)) << k for k in range(7))
        assert got == code


def test_trim_deck_fails_without_the_trim_sources(leaves, monkeypatch):
    real = model.LOOP.search_deck
    monkeypatch.setattr(model.LOOP, "search_deck",
                        lambda *a, **k: real(*a, **k).replace("VMT3 MT3 0 0\n", ""))
    with pytest.raises(MeasureError, match="VMT3"):
        model.trim_deck("tt", 1.8, "/h/header.spice", leaves, 7, 0.83, "t")


def test_injection_deck_takes_the_levels_the_netlist_lacks(leaves, pair_listed):
    for netlist, want in ((leaves, ["ugari_ring.spice", "ugari_rings.spice"]), (pair_listed, [])):
        bench = injection.Bench("/tmp", "/h/header.spice", netlist, "tt", 1.8)
        text = injection.deck("tt", 1.8, "/h/header.spice", netlist, bench.levels,
                              injection.constant(1.8, 7, 0.83), {"tstop": "3n"})
        assert includes(text) == want
        assert ".ic v(MP0)=1.100 v(MN0)=0.700 v(RP0)=1.100 v(RN0)=0.700" in text.splitlines()
        assert "wrdata inj.dat v(MP0) v(MN0) v(REF)" in text.splitlines()


# model.settled_band: a band whose settled VCTRL points miss the target gives way to the next
# band towards it, read in one more deck; a band that reaches it is kept and nothing is run.
V_POINTS = [0.66, 0.78, 0.9, 1.02, 1.14]


def _curve(band):
    # each band 60 MHz higher than the one below, 100 MHz over the VCTRL points (Hz)
    return [(500 + 60 * band + 25 * k) * 1e6 for k in range(5)]


def test_settled_band_keeps_a_band_that_reaches_the_target(monkeypatch):
    monkeypatch.setattr(model.LOOP, "search", lambda *a, **k: pytest.fail("no deck expected"))
    band, f = model.settled_band("x", "n", "tt", 1.8, "h", "net", 3, V_POINTS, _curve(3), 720e6)
    assert band == 3 and f == _curve(3)


@pytest.mark.parametrize("start, target, expect", [(3, 640e6, 2), (3, 900e6, 4), (5, 700e6, 4)])
def test_settled_band_steps_towards_the_target(monkeypatch, start, target, expect):
    asked = []

    def search(folder, name, corner, vdd, header, netlist, segments, seg, read):
        asked.append({b for b, _ in segments})
        return [0.0] + _curve(segments[0][0])
    monkeypatch.setattr(model.LOOP, "search", search)
    band, f = model.settled_band("x", "n", "tt", 1.8, "h", "net", start, V_POINTS, _curve(start), target)
    assert band == expect and asked == [{expect}]
    assert f == _curve(expect)


def test_settled_band_fails_on_unread_points():
    with pytest.raises(MeasureError):
        model.settled_band("x", "n", "tt", 1.8, "h", "net", 3, V_POINTS, [float("nan")] * 5, 700e6)
