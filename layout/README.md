# Layout of ugari_rings

**This layout draws the stage before the sink-fed rings**: ugari_delay with its own starve and
band devices in every stage (docs/failures, note 118), and the injection switch of that stage,
MNSW 2/0.15 and MPSW 4/0.15 um (the script's own device list; the present ugari_injsw is
4/0.15 and 8/0.15 um, nf 2). The present ugari_delay, ugari_sink with the main ring's trim and
the present switch are not drawn, so `make layout`'s LVS against spice/ugari_rings.spice no
longer matches; everything below describes the drawing of the earlier stage and the runs made
on it. Its measured wire loads (about 33.8 fF a tap, P-N coupling counted twice) are what the
present schematic's wire estimate is scaled from (docs/ring.md).

The layout of `ugari_rings` (spice/ugari_rings.spice): the main ring and the replica ring, each
four `ugari_delay` stages with one crossed connection and one `ugari_injsw` across stage 3's
outputs; the replica's switch has its gate tied to VSS. One Magic Tcl script,
`layout/ugari_rings.tcl`, draws the whole block on SKY130 (sky130A):

- **Leaf cells.** `ugari_delay` and `ugari_injsw` are drawn by one proc from their device lists
  (the schematics' sizes): devices from the kit's generators
  (`sky130::sky130_fd_pr__{n,p}fet_01v8_draw`, no guard rings), a PMOS row over an NMOS row, a
  shorted dummy at both ends of every row, horizontal metal2 track channels (PMOS gates, PMOS
  S/D, NMOS S/D, NMOS gates), one metal1 vertical per terminal, short metal3 joins between a
  net's channels, li tap strips. Every port net gets a pin (via2 + via3 stack and a metal4 pad)
  at an x of its own; the delay stage's INP, INN, OUTP and OUTN have one pin on their top and
  one on their bottom track. L = 0.3 um devices are one multi-finger device; L = 0.15 um units
  are single devices (the kit's generator alternates the gate contacts of multi-finger devices
  below L = 0.26 um).
- **Floorplan.** Two columns 3 um apart, main ring left, replica right; the replica column is a
  pure translation of the main one, so stage k of the main ring sits beside stage k of the
  replica in the same orientation, and every tap wire, the switch and its wires are drawn the
  same in both. The only difference is one metal4 jumper that ties the replica's PULSE line to
  its VSS line. Top to bottom in a column: the strip of ten shared lines (BAND0..3, VBNF, VBPF,
  VBNC, VBPC, VDD, VSS, metal3, across both columns), stage 0, gap g1, stage 1, gap g2 (with the
  switch and its VDD, VSS, PULSE lines), stage 3, gap g3, stage 2.
- **Wiring.** metal4 runs vertically only, metal3 horizontally only (outside the cells). The
  shared nets are metal4 straps down each column, through one pin of every stage. In the order
  0, 1, 3, 2 each stage is reached from the gap next to it: P0/N0 (stage 0 to 1) and P2/N2
  (2 to 3) cross one gap (short taps); P1/N1 (1 to 2) and P3/N3 (3 to 0, crossed) cross g2 and
  pass over one stage (long taps). So every pair of successive stages drives one short and one
  long tap: I (stage 0) to Q (stage 2) runs through stages 1 and 2, Q to IB through stages 3
  and 0, and the wiring keeps the two halves alike except for the switch's own wiring on P3/N3.
  A straight stack 0-1-2-3 would put all of the return's length on P3/N3.
- **Ports.** All 27 ports of `ugari_rings` are labelled on metal3 in the top cell (`label` +
  `port make`, in the subcircuit's order): the tap ports on the tap lines in the gaps, PULSE on
  the main column's PULSE line, the shared nets on the top strip.

No router, no schematic writer: every wire is drawn at coordinates the script computes.

## Running it

    make netlists                      # build/ugari_delay.spice, build/ugari_injsw.spice (xschem)
    sh layout/check.sh                 # draw, both DRCs, extraction, LVS, tap capacitances
    $PYTHON_EXE layout/render.py       # docs/img/ugari_rings_layout.png

The script alone:
`magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/ugari_rings.tcl`.
Everything it and the checks write goes to `build/layout/` (`ugari_rings.mag`, `ugari_rings.gds`,
the cells' `.mag`, `.ext`, netlists, reports); only the picture goes to `docs/img/`.

`layout/check.sh` does, one tool at a time:
1. the script (`draw.log`);
2. Magic on the saved `.mag`: `drc style drc(full)`, `drc check`, the count of all errors
   (`magic_drc.txt` lists them by rule); `extract all` (no resistance) and `ext2spice lvs` of the
   cells as drawn for LVS; then the same of a flattened copy with `ext2spice cthresh 0` (every
   capacitance kept) for the capacitances;
3. netgen LVS with the kit's `sky130A_setup.tcl` against spice/ugari_rings.spice,
   spice/ugari_ring.spice and the xschem leaves, with the delay stage's two estimated wire loads
   CWP/CWN left out (the drawn wires replace them). netgen keeps shorted dummies (every terminal
   on one net) as devices, so they are dropped from the extracted netlist before the comparison;
4. the kit's KLayout deck `sky130A_mr.drc` with feol, beol and offgrid on the GDS;
5. per tap net of each ring, the sum of every capacitance on the net in the capacitance-only
   netlist (to ground and coupling to every other net), main against replica (`tap_caps.txt`).

It ends with one `SUMMARY` line per check, and exits non-zero unless both DRC counts are 0 and LVS
matches uniquely (a count that is missing fails too). The whole run took about 25 s on a free core.

## Results

All figures below come from one run of `sh layout/check.sh` on 2026-12-20 (working tree on commit
ad2f7dd) and are from the **extracted layout**; none comes from a simulation.

| check | result |
|---|---|
| bounding box | (0, -114.90) to (119.04, 8.37) um: 119.04 x 123.27 um, 14674 um2 |
| leaf cells | `ugari_delay` 58.02 x 20.84 um, `ugari_injsw` (2/4 um) 9.52 x 16.34 um |
| Magic DRC, drc(full) | 0 errors |
| KLayout, sky130A_mr.drc (feol, beol, offgrid) | 0 items |
| netgen LVS | Circuits match uniquely: 328 devices and 141 nets on both sides after netgen's parallel merging (752 extracted transistors, 40 of them the shorted dummies dropped before the comparison: four in each stage and each switch) |

Wiring capacitance of each tap net (fF; every capacitance on the net summed, the stage's own
wiring on that net included; flat capacitance-only extraction):

| tap | main | replica | replica / main - 1 |
|---|---|---|---|
| P0 | 20.68 | 20.68 | -0.00 % |
| N0 | 23.66 | 23.66 | +0.00 % |
| P1 | 30.27 | 30.27 | -0.00 % |
| N1 | 31.76 | 31.76 | +0.00 % |
| P2 | 21.99 | 21.99 | -0.01 % |
| N2 | 23.51 | 23.51 | +0.00 % |
| P3 | 35.60 | 35.65 | +0.15 % |
| N3 | 39.24 | 39.23 | -0.00 % |

Main and replica taps match within 0.15 %. The largest difference, P3 (+0.05 fF), lies wholly in
P3's coupling to VSS and PULSE (main 8.06 + 0.18 fF, replica 8.30 fF to VSS): the replica's
PULSE-to-VSS jumper, the one drawn difference.

What the figures say beyond the match:

- The drawn wiring is far above the schematic's estimate of that stage: its CWP/CWN were 3 fF
  (the present stage's estimate is 10 fF and 2 fF of P-N coupling, 14 fF effective a tap,
  scaled from this drawing; docs/ring.md), the drawn taps carry 20.7 to 39.2 fF (this sum
  counts the coupling between a tap pair, e.g. P0 to N0, once). The bands were set on the schematic with the lighter estimate; the drawn
  rings' frequencies are still to be measured on the extracted block.
- Within a ring, N taps carry 1.5 to 3.6 fF more than their P twins: the delay stage's rows are
  not mirror-symmetric about OUTP/OUTN (the cell's own tracks differ).
- Long taps carry about 8 to 10 fF more than short ones, and P3/N3 another 5 to 7.5 fF for the
  switch's wiring (its junctions are in the schematic already). The halves of the period:
  stages 1 + 2 drive 52.3 fF (P) / 55.3 fF (N), stages 3 + 0 drive 56.3 / 62.9 fF.
- Magic's hierarchical extraction of the same cells (the same run's `.mag` files, extracted
  without flattening, cthresh 0) gives main/replica differences up to 1.23 % (P2: 22.00 against
  21.72 fF) that the flat extraction does not show; check.sh therefore reads the capacitances
  from the flattened copy.

![ugari_rings layout](../docs/img/ugari_rings_layout.png)

The layout (KLayout, the kit's layer colours; `layout/render.py` from the same run's GDS): main
ring left, replica right, the shared-net strip on top, the switches in the gaps under stage 1.

## First look at the extracted block's speed

A scratch ngspice deck (not a bench of the project): the block with ugari_bias from VCTRL =
0.9 V, band 2, injection off, a ugari_buf on each of its eight tap pairs and 50 fF on the main
ring's I, IB, Q, QB, at tt_025C_1v80, read on tap 0 from 40 ns, once on the netlist that
`signoff extract` wrote from this layout (over 5 periods; a configuration of the block written
for that run and not kept; capacitance only; `signoff extract` runs its match before it writes
the netlist) and once on the schematic (over 20 periods). The schematic rings ran at 795.6 MHz, the extracted ones at
400.5 MHz (main) and 400.5 MHz (replica, within 0.01 %): **0.50 of the schematic's speed**,
inside the 0.45 to 0.8 that the project's notes give, and far enough that the band plan must be
re-centred (the drawn taps' 20.7-39.2 fF against that stage's 3 fF estimate).

## Not done

- No bench of the project runs the extracted block yet (the scratch runs above only); the
  configuration of kind analog (`signoff/rings.toml`) is not written, and `signoff/ugari.toml`
  has no `layout` key for this block yet.
- The taps are reachable on their metal3 lines inside the gaps; no route to the block's edge for
  the tap buffers is drawn.
- The delay stage's rows are not mirrored about OUTP/OUTN (the P/N difference above).
