# 229 Wrapped arithmetic operators: slower logic around them, and a hierarchical flow

**Seen.** A scratch synthesis of the logic (after the merge of ugari_qcal) with
SYNTH_WRAPPED_OPERATORS = 1, which makes each adder a module with Han-Carlson, Kogge-Stone,
Sklansky and Brent-Kung versions: the synthesised netlist timed alone at the slow corner
(OpenSTA, ideal clocks, no wires) read -9.29 ns of setup slack (u_seq.lock_ok) against -1.98 ns
for the same logic synthesised with ABC's own adders, and the flow stopped at its next step:
"SYNTH_WRAPPED_OPERATORS or SWAP_ARITH_OPERATORS require OPENROAD_HIERARCHICAL to be set".

**Cause.** With wrapped operators, ORFS maps the whole design with abc_new (ABC9's script
without the flow's delay target), which mapped the sequencer's logic into far deeper paths;
the adders are no longer the long paths there. The choice between the adder versions is made
later by replace_arith_modules, on a hierarchical database only.

**Fix.** Not taken: a hierarchical flow for a block of a few thousand cells, and a mapping
slower everywhere else. The flat flow with ABC's adders and the cells slowest at the slow
corner left out (failure note 228) is used instead.
