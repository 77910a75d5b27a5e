# 227 The stock adder map gave the logic ripple-carry counts 6 ns too slow at the slow corner

**Seen.** The first run of flow/run.sh (the platform's adder map, synthesis on the typical
Liberty, the logic of commit 8891318, before ugari_qcal): on the routed design with its RCX
parasitics, setup slack -5.961 ns at the slow corner (ss, 1.60 V, 100 C) and +2.635 ns at the
fast one; hold +0.180 / +0.110 ns; 0 route DRC and 0 antenna violations; 3724 cells, die
79933 um2 (282.7 um square); 15.2 single-core CPU minutes (GNU time), 4.6 of them in global
routing, whose repair worked on 116 failing endpoints without closing them. The worst path ran
from the synchroniser of FB's Gray count (u_fbsync) through the Gray-to-binary XOR chain and
about 20 full- and half-adder cells (fa_2, ha_4) in a ripple chain into the window difference
u_fcmp.d[15]: 16.7 ns of arrival against 10.7 ns required (OpenSTA on the clock-tree stage's
database, slow corner).

**Cause.** sky130hd's ADDER_MAP_FILE maps every adder Yosys extracts into the kit's
full-adder cells in a ripple chain, and ugari_fcmp computes d = (fb_bin - snap) - 2^k in one
REF cycle from the decoded Gray count: two 16- and 17-bit subtractions in series, each cell
about 0.75 ns at the slow corner. The typical Liberty, which synthesis reads by default, hides
that the slow corner is about twice as slow.

**Fix.** ADDER_MAP_FILE left empty (flow/config.mk), so that ABC maps the adders from Yosys's
carry lookahead: the synthesised netlist timed alone at the slow corner (OpenSTA, ideal clocks,
no wires; a scratch run outside the tree) went from -8.85 to -2.39 ns, and a scratch run of the
whole flow reached -1.88 ns after global routing (its 5_global_route.rpt; stopped in detailed
routing). Not enough alone: failure note 228.
