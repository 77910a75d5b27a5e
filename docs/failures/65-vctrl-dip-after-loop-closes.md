# 65 VCTRL dips for five cycles after the loop closes

**Seen.** Loop bench at tt_025C_1v80 (signoff run, 0.8 us version): with VCTRL preset at its
lock value (0.811 V) and REF's edges put on the free-running FB edges, VCTRL fell 4 mV when
CP_EN rose and then about 2 mV a reference cycle for five cycles (to 0.800 V at 110 ns)
before it turned; replica_wander_deg read 30 over a hold window of 0.3 to 0.8 us. A bench of
ugari_bias + ugari_pfd + ugari_cp + ugari_lf alone (REF and FB from pulse sources, FB on REF
and +-50 ps, VCTRL = VC1 = 0.81 V by .ic, CP_EN rising at 50 ns) shows the same: -7 fC of net
charge a cycle for cycles 1 to 5 whatever the offset, VCTRL 11 to 15 mV low at 100 ns at tt,
ss_105C_1v71 and ff_n40C_1v89, then the normal charge from about 115 ns on. (The 43 fC a cycle
first estimated took the VCTRL slope for the charge on C1 + C2; most of it was charge still
on C2, which R1 moves to C1 in about 21 ns.)

**Cause.** The charge pump, not the PFD (UP and DN widths were 375 / 390 ps at tt from the
first cycle on, as in the steady state). CP_EN switched the pump's mirrors and cascode
biases: NB pulled to VSS, VBP pulled to VDD, VNC and VBPC off. After CP_EN rose, VNC, VBPC
and NB settled in about 5 ns, but VBP (gates of the PMOS diode and both up units, W 24 L 2
nf 4 each, about 1.3 pF) slewed down on the 10 uA reference: 1.75 V at 54 ns, 1.23 V at
75 ns, 0.77 V at 95 ns, 0.64 V (its operating point) only after about 110 ns. Until then
the up current was near zero and each cycle's reset overlap (about 0.39 ns) gave the down
current alone: 17 uA x 0.39 ns = 7 fC.

**Fix.** ugari_cp: the mirror gates sit on CPB (transmission gate MNT/MPT, the NB pull-down
MNO and the VBP pull-up MPO removed); the reference's replica switches MNRS, MPRS are held on
(gates VDD, VSS); the cascode-bias branches are enabled by CPB (MNBS gate CPB, W 2) and by
the foot of RP (MPBS gate NPB) instead of CP_EN, so all of it runs whenever EN is high and
nothing runs in standby. CP_EN now gates only the four switch gates, through transmission
gates (MNGD/MPGD, MNGDB/MPGDB, MNGU/MPGU, MNGUB/MPGUB), with holds (MNHD, MNHU, MPHDB, MPHUB)
that send both directions to their dump branches while CP_EN is low. Same bench after the
change: no step at CP_EN and no dip (VBP within 0.1 mV of 0.641 V throughout at tt), the
first cycle already at the steady charge; up and down DC currents, charge gain and
zero-offset charge within the figures of docs/loopctl.md ("Start-up from CP_EN").

**Run.** Bench (schematic netlists from make netlists, scratch decks not kept):
/tmp/work/cp/b_{tt,ss,ff}.sp (before), /tmp/work/cp/a_{tt,ss,ff}.sp (after), written by
/tmp/work/cp/gen.py, figures from /tmp/work/cp/summ.py and ana.py; DC currents
/tmp/work/cp/dc_{tt,ss,ff}_{orig,new}.sp (gen_dc.py). The loop bench of the Seen paragraph
has not been rerun with the fixed pump.

**Rechecked** after the pump was made band-weighted (failure note 50): benches/cp_gain.sp
(ugari_meas/pump.py) at tt_025C_1v80 band 2, ss_105C_1v71 band 5 and ff_n40C_1v89 band 0, each
at its 800 MHz VCTRL: no dip after CP_EN (docs/loopctl.md, "Start-up after CP_EN"; schematic).
