# 228 ABC's carry chains and stacked cells left the logic short of setup at the slow corner

**Seen.** With ABC's own adders (failure note 227) the logic still missed setup at the slow
corner (ss, 1.60 V, 100 C): a scratch run of the logic of commit 8891318 read -1.88 ns after
global routing; the merged logic with ugari_qcal (commit 8f21820), synthesised on the slow
Liberty, read -1.25 ns once the clock tree was built (before its repair) and -1.45 ns after global routing (its
5_global_route.rpt; the run was stopped in detailed routing). Its worst paths were the window
differences of ugari_fcmp (u_mrcmp.d, u_mfcmp.d, u_fcmp.d) and the sequencer's next state
(u_seq.settle, lock_ok, the *_p controls): the MFB count's Gray decode in xor3 and xnor3 cells,
then a carry chain of eight to nine maj3_4 cells at 0.69 ns each; elsewhere or4, nor4, mux4 and
or3 cells of 0.7 to 1.4 ns each.

**Cause.** ABC rebuilds Yosys's carry lookahead into a ripple of majority cells, and picks
cells with three or four PMOS in series and compound cells whose delay is moderate at the
typical corner but rises most at 1.60 V and 100 C. A 10 ns REF cycle holds about 20 of them
after a flop's 0.9 ns clock-to-output; these paths hold 20 to 25. The RTL (not this note's to
change) computes each window difference from the decoded count in one cycle.

**Fix.** flow/config.mk: synthesis on the slow Liberty (LIB_FILES), the slowest cells left out
of synthesis and repair (DONT_USE_CELLS: maj3, xor3, xnor3, mux4, nor3, or3, nor4, or4 and
their inverted-input forms, o41a/ai, a2111o/oi, o2111a/ai), and repair free to change a cell's
footprint (MATCH_CELL_FOOTPRINT = 0). Timed alone at the slow corner (OpenSTA on the netlist,
ideal clocks, no wires, scratch runs) the synthesised logic went from -1.98 ns to -0.14 ns with
maj3, xor3, xnor3, mux4, or4 and nor4 left out (its flow: -0.49 ns once the tree was built, before its repair, and -0.45 ns
after global routing) and to +0.31 ns with the whole list. `make flow` on the tree of commit
4ddd3cf: setup slack +0.250 ns at the slow corner and +2.586 ns at the fast one, hold +0.224
and +0.071 ns, 0 route DRC and 0 antenna violations (RCX of the routed design), 4870 cells
against 3724 in failure note 227's run, die 94769 um2. The margin is a quarter of a
nanosecond: a register between the Gray decode and the subtractions in ugari_fcmp would give
the flow room to spare.
