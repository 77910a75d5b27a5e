# 233 The extraction's capacitor order changed the ff figures from one clean clone to the next

**Seen.** Two clean-clone CI runs of the same benches and cells (the CI runs of d2104e2 and
e71ed8e) read every figure at tt_025C_1v80 and ss_105C_1v71 the same to the digits printed, but
at ff_n40C_1v89 differently: lock_replica 3.12 against 3.72 deg, cold_lock 20.16 against
23.29 us, and others within about 1 %. The seeds are fixed and each ngspice run has one thread.

**Cause.** The merged extraction build/layout/ugari_rings.pex.spice, which every ring bench
simulates, came out of Magic with its 1204 coupling capacitors in another order in each clone
(`ext2spice` writes them in hash order): the two clones' netlists held the same devices in the
same order and the same set of capacitors (the sorted lines equal), but the capacitor lines
differed from line 266 on. The order of a netlist's elements is the order in which the matrix's
entries are summed, so the two netlists give results that differ in the last bits, and a
transient that is sensitive to them carries that on: the ringpair bench at ff_n40C_1v89 on the
two clones' netlists (signoff sim of signoff/rings.toml, ringpair, extracted) read diff_low_pct
0.00066166 against 0.00066231 %, every other figure the same; the ff corner's closed-loop and
cold-lock runs, which pass through many more such steps, moved by up to 15 %.

**Fix.** layout/check.sh writes the merged netlist's capacitors sorted by their nodes and value
and renumbered, so that one drawing gives one netlist: the two clones' raw extractions give
the same file after it (md5 equal), and two `make gds` runs in one clone do too.
