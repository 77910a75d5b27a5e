v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ugari_cp: current-steering charge pump with cascoded mirrors that stay on while EN is high.
TOPOLOGY: the NMOS mirror gates sit on CPB itself (the gate of the bias cell's CPB diode,
nfet W 2 L 1, about 6.2 uA at tt in a DC operating point of ugari_bias), so the mirrors, the PMOS reference and the cascode biases run whenever the
bias cell does (EN high) and carry no current when EN is low (the bias cell pulls CPB to
VSS).  CP_EN gates only the steering: each of the four switch gates is driven from the
PFD through a transmission gate (MNGD/MPGD DN -> DNS, MNGDB/MPGDB DNB -> DNBS, MNGU/MPGU
UP -> UPS, MNGUB/MPGUB UPB -> UPBS) that CP_EN opens; with CP_EN low the gates are held
(MNHD, MNHU to VSS; MPHDB, MPHUB to VDD) so both directions run into their dump branches
and VCTRL sees no current, while the mirror and cascode nodes stay at their operating
point.  Down: mirrors MNCS, MNCS1..8 -> NC -> switch MNSO (DNS) -> cascode MNCO -> VCTRL, or switch
MNSD (DNBS) -> cascode MNCD -> VDD (dump).  Up: mirrors MPCS, MPCS1..8 -> PC -> switch MPSO (UPBS)
-> cascode MPCO -> VCTRL, or switch MPSD (UPS) -> cascode MPCD -> VSS (dump).  The mirrors
never switch and the two paths from NC (PC) are equal, so the mirror drain and gate nodes
stay still; the switches sit below the cascodes, which shield VCTRL from their charge.
PMOS reference: unit NMOS copy MNR, with a switch equal to the down path's held on (MNRS,
gate VDD) and the same cascode (MNRC), feeds a cascoded PMOS diode MPD, MPRS (gate VSS),
MPRC, equal to one up unit, so up and down see equal drain voltages.  Cascode gates: VBPC
from MPCB into RP (8 um) and MNBS (gate CPB), VNC from MPBS (gate NPB, the foot of RP)
through RN (xhigh poly, 8 um) into MNCB: a chain fed forward from CPB, no loop (failure
note 22), off when CPB is at VSS.  Before, CP_EN switched NB, VBP and the cascode biases
off: after CP_EN rose, the PMOS mirror gate VBP (1.3 pF of gate) slewed from VDD on the
10 uA reference for about 100 ns while the NMOS side was up in 5 ns, so the pump gave
about 7 fC of net down charge a cycle for five cycles (failure note 65).
BAND WEIGHTS: the current per direction follows the band code, I_CP = (2 + 0.75 BAND) units:
two whole units always on (MNCS and MNCSH, W 2 L 1 each, the CPB diode's own size; MPCS and MPCSH,
W 24 L 2 nf 4 each, the P unit), and 0.75, 1.5, 3, 6 units (MNCS1, MNCS2, MNCS4, MNCS8 on CPB; MPCS1..8 on VBP) switched
into NC and PC by MNSB1..8 (gate BAND0..3) and MPSB1..8 (gate B0B..B3B, local inverters
MPI/MNI).  The 0.75-unit weights (x1 for BAND0, x2 for BAND1): P W 18 nf 3, three of the P
unit's four 6 um fingers; N W 1.54 L 1, since a W 1.5 copy of the W 2 unit gives only 0.727 ..
0.735 of its current over the corners (narrow-width effect) and W 1.54 gives 0.747 .. 0.756
(DC, drain at 0.3 V, schematic); the 3 and 6 unit weights are whole units (x3, x6).  In the
sink-fed rings the current is (2 + BAND) units of the bias cell plus the fine current, and at a
given frequency K_VCO is lower by nearly the factor that the band raises that current, so a
pump current in proportion to (2 + BAND) holds I_CP K_VCO nearly constant over the corners and
bands. Measured (loopgain bench, signoff sim at each corner, schematic, with the earlier R1 of 18.4 um): with the
earlier (1 + 0.75 BAND) pump the loop bandwidth spread 1.49 .. 3.08 MHz over the 640 and 800 MHz
points of the three corners (ff at band 0 lowest), with 1.5 + 0.75 BAND 1.59 .. 2.80 MHz, with
2 + 0.75 BAND 1.69 .. 2.64 MHz (docs/loopctl.md). The band
switches sit in the mirrors' drains (no change of the mirror's current, failure note 21); a
unit that is switched off has its drain pulled to its own rail and carries no current.  The
band code is static while the loop runs (the band search runs with CP_EN low).
SIZES: unit = one copy of the bias cell's CPB diode (nfet W 2 L 1): about 5.4 uA of charge gain
per unit at tt (loopgain bench, 31.2 uA at band 5).  N mirror units equal to the CPB diode, so the
ratio holds (failure note 26); P mirror units W 24 L 2 nf 4: overdrive about 0.15 V for headroom,
matching and flicker noise.  Band switches N W 1, P W 2 per unit (L 0.15): a few mV.  Output
cascodes L 0.5 (N W 4, P W 8 nf 2) and steering switches W 1 L 0.15, each mult 3: with mult 2
(sized for 2 units) the output cascode's Vgs at ss band 5 (4.75 units) put NC 63 mV below the
reference branch's NRC and the down current 3.8 % below up at 0.9 V (5.1 % at 0.4 V); mult 3
brings the up/down match within 2.5 % in the bands in use (DC, 0.4 .. 1.4 V, tt, ss_105C_1v71,
ff_n40C_1v89); more would share more charge at each switching event (failure note 23) and
lift the 2-unit band 0 further above its reference.  Gate transmission
gates N 1 / P 2 um: a few kohm into the few fF of a switch pair, a few ps, equal in all
four paths so UP/UPB and DN/DNB still cross together; holds W 0.42 (they only hold a static
level).  MNBS W 2: on with CPB (0.78 V) at its gate, it drops a few mV of RP's 0.29 V.  Bias
diodes W 1 L 2 set the mirrors' drain voltages (NC near 0.26 V, PC near VDD - 0.3 V at tt,
2 units).  Band inverters P 1 / N 0.42 (static).} -600 -1400 0 0 0.3 0.3 {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=UP}
C {ipin.sym} -600 -370 0 0 {name=p2 lab=UPB}
C {ipin.sym} -600 -340 0 0 {name=p3 lab=DN}
C {ipin.sym} -600 -310 0 0 {name=p4 lab=DNB}
C {iopin.sym} -600 -280 0 0 {name=p5 lab=VCTRL}
C {ipin.sym} -600 -250 0 0 {name=p6 lab=CP_EN}
C {ipin.sym} -600 -220 0 0 {name=p7 lab=CPB}
C {ipin.sym} -700 -400 0 0 {name=pb0 lab=BAND0}
C {ipin.sym} -700 -370 0 0 {name=pb1 lab=BAND1}
C {ipin.sym} -700 -340 0 0 {name=pb2 lab=BAND2}
C {ipin.sym} -700 -310 0 0 {name=pb3 lab=BAND3}
C {iopin.sym} -600 -190 0 0 {name=p8 lab=VDD}
C {iopin.sym} -600 -160 0 0 {name=p9 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=MPE L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -370 0 0 {name=l1 lab=ENB}
C {lab_pin.sym} -20 -400 0 0 {name=l2 lab=CP_EN}
C {lab_pin.sym} 20 -430 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -400 0 0 {name=l4 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 -250 0 0 {name=MNE L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -280 0 0 {name=l5 lab=ENB}
C {lab_pin.sym} -20 -250 0 0 {name=l6 lab=CP_EN}
C {lab_pin.sym} 20 -220 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 20 -250 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 -700 0 0 {name=MPD L=2 W=24 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -670 0 0 {name=l25 lab=PR}
C {lab_pin.sym} 580 -700 0 0 {name=l26 lab=VBP}
C {lab_pin.sym} 620 -730 0 0 {name=l27 lab=VDD}
C {lab_pin.sym} 620 -700 0 0 {name=l28 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 -550 0 0 {name=MPRS L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -520 0 0 {name=l29 lab=PRS}
C {lab_pin.sym} 580 -550 0 0 {name=l30 lab=VSS}
C {lab_pin.sym} 620 -580 0 0 {name=l31 lab=PR}
C {lab_pin.sym} 620 -550 0 0 {name=l32 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 -400 0 0 {name=MPRC L=0.5 W=8.0 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -370 0 0 {name=l33 lab=VBP}
C {lab_pin.sym} 580 -400 0 0 {name=l34 lab=VBPC}
C {lab_pin.sym} 620 -430 0 0 {name=l35 lab=PRS}
C {lab_pin.sym} 620 -400 0 0 {name=l36 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 -250 0 0 {name=MNRC L=0.5 W=4.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -280 0 0 {name=l37 lab=VBP}
C {lab_pin.sym} 580 -250 0 0 {name=l38 lab=VNC}
C {lab_pin.sym} 620 -220 0 0 {name=l39 lab=NRS}
C {lab_pin.sym} 620 -250 0 0 {name=l40 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 -100 0 0 {name=MNRS L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -130 0 0 {name=l41 lab=NRS}
C {lab_pin.sym} 580 -100 0 0 {name=l42 lab=VDD}
C {lab_pin.sym} 620 -70 0 0 {name=l43 lab=NRC}
C {lab_pin.sym} 620 -100 0 0 {name=l44 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 50 0 0 {name=MNR L=1.0 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 20 0 0 {name=l45 lab=NRC}
C {lab_pin.sym} 580 50 0 0 {name=l46 lab=CPB}
C {lab_pin.sym} 620 80 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 620 50 0 0 {name=l48 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 -400 0 0 {name=MPBS L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -370 0 0 {name=l49 lab=NRB}
C {lab_pin.sym} 780 -400 0 0 {name=l50 lab=NPB}
C {lab_pin.sym} 820 -430 0 0 {name=l51 lab=VDD}
C {lab_pin.sym} 820 -400 0 0 {name=l52 lab=VDD}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 800 -250 0 0 {name=RN L=8.0 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 800 -280 0 0 {name=l53 lab=NRB}
C {lab_pin.sym} 800 -220 0 0 {name=l54 lab=VNC}
C {lab_pin.sym} 780 -250 0 0 {name=l55 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 -100 0 0 {name=MNCB L=2 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -130 0 0 {name=l56 lab=VNC}
C {lab_pin.sym} 780 -100 0 0 {name=l57 lab=VNC}
C {lab_pin.sym} 820 -70 0 0 {name=l58 lab=VSS}
C {lab_pin.sym} 820 -100 0 0 {name=l59 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -400 0 0 {name=MPCB L=2 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -370 0 0 {name=l60 lab=VBPC}
C {lab_pin.sym} 980 -400 0 0 {name=l61 lab=VBPC}
C {lab_pin.sym} 1020 -430 0 0 {name=l62 lab=VDD}
C {lab_pin.sym} 1020 -400 0 0 {name=l63 lab=VDD}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1000 -250 0 0 {name=RP L=8.0 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1000 -280 0 0 {name=l64 lab=VBPC}
C {lab_pin.sym} 1000 -220 0 0 {name=l65 lab=NPB}
C {lab_pin.sym} 980 -250 0 0 {name=l66 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -100 0 0 {name=MNBS L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -130 0 0 {name=l67 lab=NPB}
C {lab_pin.sym} 980 -100 0 0 {name=l68 lab=CPB}
C {lab_pin.sym} 1020 -70 0 0 {name=l69 lab=VSS}
C {lab_pin.sym} 1020 -100 0 0 {name=l70 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -400 0 0 {name=MPCS L=2 W=24 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -370 0 0 {name=l71 lab=PC}
C {lab_pin.sym} 1380 -400 0 0 {name=l72 lab=VBP}
C {lab_pin.sym} 1420 -430 0 0 {name=l73 lab=VDD}
C {lab_pin.sym} 1420 -400 0 0 {name=l74 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -250 0 0 {name=MPSO L=0.15 W=1.0 nf=1 mult=3 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -220 0 0 {name=l75 lab=PSO}
C {lab_pin.sym} 1380 -250 0 0 {name=l76 lab=UPBS}
C {lab_pin.sym} 1420 -280 0 0 {name=l77 lab=PC}
C {lab_pin.sym} 1420 -250 0 0 {name=l78 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -100 0 0 {name=MPCO L=0.5 W=8.0 nf=2 mult=3 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -70 0 0 {name=l79 lab=VCTRL}
C {lab_pin.sym} 1380 -100 0 0 {name=l80 lab=VBPC}
C {lab_pin.sym} 1420 -130 0 0 {name=l81 lab=PSO}
C {lab_pin.sym} 1420 -100 0 0 {name=l82 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -250 0 0 {name=MPSD L=0.15 W=1.0 nf=1 mult=3 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -220 0 0 {name=l83 lab=PSD}
C {lab_pin.sym} 1580 -250 0 0 {name=l84 lab=UPS}
C {lab_pin.sym} 1620 -280 0 0 {name=l85 lab=PC}
C {lab_pin.sym} 1620 -250 0 0 {name=l86 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -100 0 0 {name=MPCD L=0.5 W=8.0 nf=2 mult=3 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -70 0 0 {name=l87 lab=VSS}
C {lab_pin.sym} 1580 -100 0 0 {name=l88 lab=VBPC}
C {lab_pin.sym} 1620 -130 0 0 {name=l89 lab=PSD}
C {lab_pin.sym} 1620 -100 0 0 {name=l90 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1400 100 0 0 {name=MNCO L=0.5 W=4.0 nf=1 mult=3 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 70 0 0 {name=l91 lab=VCTRL}
C {lab_pin.sym} 1380 100 0 0 {name=l92 lab=VNC}
C {lab_pin.sym} 1420 130 0 0 {name=l93 lab=NSO}
C {lab_pin.sym} 1420 100 0 0 {name=l94 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 250 0 0 {name=MNSO L=0.15 W=1.0 nf=1 mult=3 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 220 0 0 {name=l95 lab=NSO}
C {lab_pin.sym} 1380 250 0 0 {name=l96 lab=DNS}
C {lab_pin.sym} 1420 280 0 0 {name=l97 lab=NC}
C {lab_pin.sym} 1420 250 0 0 {name=l98 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 100 0 0 {name=MNCD L=0.5 W=4.0 nf=1 mult=3 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 70 0 0 {name=l99 lab=VDD}
C {lab_pin.sym} 1580 100 0 0 {name=l100 lab=VNC}
C {lab_pin.sym} 1620 130 0 0 {name=l101 lab=NSD}
C {lab_pin.sym} 1620 100 0 0 {name=l102 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 250 0 0 {name=MNSD L=0.15 W=1.0 nf=1 mult=3 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 220 0 0 {name=l103 lab=NSD}
C {lab_pin.sym} 1580 250 0 0 {name=l104 lab=DNBS}
C {lab_pin.sym} 1620 280 0 0 {name=l105 lab=NC}
C {lab_pin.sym} 1620 250 0 0 {name=l106 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 400 0 0 {name=MNCS L=1.0 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 370 0 0 {name=l107 lab=NC}
C {lab_pin.sym} 1380 400 0 0 {name=l108 lab=CPB}
C {lab_pin.sym} 1420 430 0 0 {name=l109 lab=VSS}
C {lab_pin.sym} 1420 400 0 0 {name=l110 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 600 0 0 {name=MNGD L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 570 0 0 {name=l200 lab=DNS}
C {lab_pin.sym} 180 600 0 0 {name=l201 lab=CP_EN}
C {lab_pin.sym} 220 630 0 0 {name=l202 lab=DN}
C {lab_pin.sym} 220 600 0 0 {name=l203 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 750 0 0 {name=MPGD L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 780 0 0 {name=l204 lab=DNS}
C {lab_pin.sym} 180 750 0 0 {name=l205 lab=ENB}
C {lab_pin.sym} 220 720 0 0 {name=l206 lab=DN}
C {lab_pin.sym} 220 750 0 0 {name=l207 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=MNHD L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 570 0 0 {name=l208 lab=DNS}
C {lab_pin.sym} 380 600 0 0 {name=l209 lab=ENB}
C {lab_pin.sym} 420 630 0 0 {name=l210 lab=VSS}
C {lab_pin.sym} 420 600 0 0 {name=l211 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 600 0 0 {name=MNGDB L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 570 0 0 {name=l212 lab=DNBS}
C {lab_pin.sym} 580 600 0 0 {name=l213 lab=CP_EN}
C {lab_pin.sym} 620 630 0 0 {name=l214 lab=DNB}
C {lab_pin.sym} 620 600 0 0 {name=l215 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 750 0 0 {name=MPGDB L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 780 0 0 {name=l216 lab=DNBS}
C {lab_pin.sym} 580 750 0 0 {name=l217 lab=ENB}
C {lab_pin.sym} 620 720 0 0 {name=l218 lab=DNB}
C {lab_pin.sym} 620 750 0 0 {name=l219 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 800 600 0 0 {name=MPHDB L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 630 0 0 {name=l220 lab=DNBS}
C {lab_pin.sym} 780 600 0 0 {name=l221 lab=CP_EN}
C {lab_pin.sym} 820 570 0 0 {name=l222 lab=VDD}
C {lab_pin.sym} 820 600 0 0 {name=l223 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 600 0 0 {name=MNGU L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 570 0 0 {name=l224 lab=UPS}
C {lab_pin.sym} 980 600 0 0 {name=l225 lab=CP_EN}
C {lab_pin.sym} 1020 630 0 0 {name=l226 lab=UP}
C {lab_pin.sym} 1020 600 0 0 {name=l227 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 750 0 0 {name=MPGU L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 780 0 0 {name=l228 lab=UPS}
C {lab_pin.sym} 980 750 0 0 {name=l229 lab=ENB}
C {lab_pin.sym} 1020 720 0 0 {name=l230 lab=UP}
C {lab_pin.sym} 1020 750 0 0 {name=l231 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=MNHU L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 570 0 0 {name=l232 lab=UPS}
C {lab_pin.sym} 1180 600 0 0 {name=l233 lab=ENB}
C {lab_pin.sym} 1220 630 0 0 {name=l234 lab=VSS}
C {lab_pin.sym} 1220 600 0 0 {name=l235 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 600 0 0 {name=MNGUB L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 570 0 0 {name=l236 lab=UPBS}
C {lab_pin.sym} 1380 600 0 0 {name=l237 lab=CP_EN}
C {lab_pin.sym} 1420 630 0 0 {name=l238 lab=UPB}
C {lab_pin.sym} 1420 600 0 0 {name=l239 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1400 750 0 0 {name=MPGUB L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 780 0 0 {name=l240 lab=UPBS}
C {lab_pin.sym} 1380 750 0 0 {name=l241 lab=ENB}
C {lab_pin.sym} 1420 720 0 0 {name=l242 lab=UPB}
C {lab_pin.sym} 1420 750 0 0 {name=l243 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1600 600 0 0 {name=MPHUB L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 630 0 0 {name=l244 lab=UPBS}
C {lab_pin.sym} 1580 600 0 0 {name=l245 lab=CP_EN}
C {lab_pin.sym} 1620 570 0 0 {name=l246 lab=VDD}
C {lab_pin.sym} 1620 600 0 0 {name=l247 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -900 0 0 {name=MPI0 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -930 0 0 {name=lb1 lab=VDD}
C {lab_pin.sym} 1980 -900 0 0 {name=lb2 lab=BAND0}
C {lab_pin.sym} 2020 -870 0 0 {name=lb3 lab=B0B}
C {lab_pin.sym} 2020 -900 0 0 {name=lb4 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -780 0 0 {name=MNI0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -810 0 0 {name=lb5 lab=B0B}
C {lab_pin.sym} 1980 -780 0 0 {name=lb6 lab=BAND0}
C {lab_pin.sym} 2020 -750 0 0 {name=lb7 lab=VSS}
C {lab_pin.sym} 2020 -780 0 0 {name=lb8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -400 0 0 {name=MPCS1 L=2 W=18 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -430 0 0 {name=lb9 lab=VDD}
C {lab_pin.sym} 1980 -400 0 0 {name=lb10 lab=VBP}
C {lab_pin.sym} 2020 -370 0 0 {name=lb11 lab=PC1}
C {lab_pin.sym} 2020 -400 0 0 {name=lb12 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -250 0 0 {name=MPSB1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -280 0 0 {name=lb13 lab=PC1}
C {lab_pin.sym} 1980 -250 0 0 {name=lb14 lab=B0B}
C {lab_pin.sym} 2020 -220 0 0 {name=lb15 lab=PC}
C {lab_pin.sym} 2020 -250 0 0 {name=lb16 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2000 250 0 0 {name=MNSB1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 220 0 0 {name=lb17 lab=NC}
C {lab_pin.sym} 1980 250 0 0 {name=lb18 lab=BAND0}
C {lab_pin.sym} 2020 280 0 0 {name=lb19 lab=NC1}
C {lab_pin.sym} 2020 250 0 0 {name=lb20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2000 400 0 0 {name=MNCS1 L=1.0 W=1.54 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 370 0 0 {name=lb21 lab=NC1}
C {lab_pin.sym} 1980 400 0 0 {name=lb22 lab=CPB}
C {lab_pin.sym} 2020 430 0 0 {name=lb23 lab=VSS}
C {lab_pin.sym} 2020 400 0 0 {name=lb24 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -900 0 0 {name=MPI1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -930 0 0 {name=lb25 lab=VDD}
C {lab_pin.sym} 2380 -900 0 0 {name=lb26 lab=BAND1}
C {lab_pin.sym} 2420 -870 0 0 {name=lb27 lab=B1B}
C {lab_pin.sym} 2420 -900 0 0 {name=lb28 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -780 0 0 {name=MNI1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -810 0 0 {name=lb29 lab=B1B}
C {lab_pin.sym} 2380 -780 0 0 {name=lb30 lab=BAND1}
C {lab_pin.sym} 2420 -750 0 0 {name=lb31 lab=VSS}
C {lab_pin.sym} 2420 -780 0 0 {name=lb32 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -400 0 0 {name=MPCS2 L=2 W=18 nf=3 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -430 0 0 {name=lb33 lab=VDD}
C {lab_pin.sym} 2380 -400 0 0 {name=lb34 lab=VBP}
C {lab_pin.sym} 2420 -370 0 0 {name=lb35 lab=PC2}
C {lab_pin.sym} 2420 -400 0 0 {name=lb36 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -250 0 0 {name=MPSB2 L=0.15 W=2 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -280 0 0 {name=lb37 lab=PC2}
C {lab_pin.sym} 2380 -250 0 0 {name=lb38 lab=B1B}
C {lab_pin.sym} 2420 -220 0 0 {name=lb39 lab=PC}
C {lab_pin.sym} 2420 -250 0 0 {name=lb40 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2400 250 0 0 {name=MNSB2 L=0.15 W=1 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 220 0 0 {name=lb41 lab=NC}
C {lab_pin.sym} 2380 250 0 0 {name=lb42 lab=BAND1}
C {lab_pin.sym} 2420 280 0 0 {name=lb43 lab=NC2}
C {lab_pin.sym} 2420 250 0 0 {name=lb44 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2400 400 0 0 {name=MNCS2 L=1.0 W=1.54 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 370 0 0 {name=lb45 lab=NC2}
C {lab_pin.sym} 2380 400 0 0 {name=lb46 lab=CPB}
C {lab_pin.sym} 2420 430 0 0 {name=lb47 lab=VSS}
C {lab_pin.sym} 2420 400 0 0 {name=lb48 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2800 -900 0 0 {name=MPI2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 -930 0 0 {name=lb49 lab=VDD}
C {lab_pin.sym} 2780 -900 0 0 {name=lb50 lab=BAND2}
C {lab_pin.sym} 2820 -870 0 0 {name=lb51 lab=B2B}
C {lab_pin.sym} 2820 -900 0 0 {name=lb52 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2800 -780 0 0 {name=MNI2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 -810 0 0 {name=lb53 lab=B2B}
C {lab_pin.sym} 2780 -780 0 0 {name=lb54 lab=BAND2}
C {lab_pin.sym} 2820 -750 0 0 {name=lb55 lab=VSS}
C {lab_pin.sym} 2820 -780 0 0 {name=lb56 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2800 -400 0 0 {name=MPCS4 L=2 W=24 nf=4 mult=3 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 -430 0 0 {name=lb57 lab=VDD}
C {lab_pin.sym} 2780 -400 0 0 {name=lb58 lab=VBP}
C {lab_pin.sym} 2820 -370 0 0 {name=lb59 lab=PC4}
C {lab_pin.sym} 2820 -400 0 0 {name=lb60 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2800 -250 0 0 {name=MPSB4 L=0.15 W=2 nf=1 mult=3 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 -280 0 0 {name=lb61 lab=PC4}
C {lab_pin.sym} 2780 -250 0 0 {name=lb62 lab=B2B}
C {lab_pin.sym} 2820 -220 0 0 {name=lb63 lab=PC}
C {lab_pin.sym} 2820 -250 0 0 {name=lb64 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2800 250 0 0 {name=MNSB4 L=0.15 W=1 nf=1 mult=3 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 220 0 0 {name=lb65 lab=NC}
C {lab_pin.sym} 2780 250 0 0 {name=lb66 lab=BAND2}
C {lab_pin.sym} 2820 280 0 0 {name=lb67 lab=NC4}
C {lab_pin.sym} 2820 250 0 0 {name=lb68 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2800 400 0 0 {name=MNCS4 L=1.0 W=2.0 nf=1 mult=3 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 370 0 0 {name=lb69 lab=NC4}
C {lab_pin.sym} 2780 400 0 0 {name=lb70 lab=CPB}
C {lab_pin.sym} 2820 430 0 0 {name=lb71 lab=VSS}
C {lab_pin.sym} 2820 400 0 0 {name=lb72 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3200 -900 0 0 {name=MPI3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 -930 0 0 {name=lb73 lab=VDD}
C {lab_pin.sym} 3180 -900 0 0 {name=lb74 lab=BAND3}
C {lab_pin.sym} 3220 -870 0 0 {name=lb75 lab=B3B}
C {lab_pin.sym} 3220 -900 0 0 {name=lb76 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3200 -780 0 0 {name=MNI3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 -810 0 0 {name=lb77 lab=B3B}
C {lab_pin.sym} 3180 -780 0 0 {name=lb78 lab=BAND3}
C {lab_pin.sym} 3220 -750 0 0 {name=lb79 lab=VSS}
C {lab_pin.sym} 3220 -780 0 0 {name=lb80 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3200 -400 0 0 {name=MPCS8 L=2 W=24 nf=4 mult=6 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 -430 0 0 {name=lb81 lab=VDD}
C {lab_pin.sym} 3180 -400 0 0 {name=lb82 lab=VBP}
C {lab_pin.sym} 3220 -370 0 0 {name=lb83 lab=PC8}
C {lab_pin.sym} 3220 -400 0 0 {name=lb84 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3200 -250 0 0 {name=MPSB8 L=0.15 W=2 nf=1 mult=6 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 -280 0 0 {name=lb85 lab=PC8}
C {lab_pin.sym} 3180 -250 0 0 {name=lb86 lab=B3B}
C {lab_pin.sym} 3220 -220 0 0 {name=lb87 lab=PC}
C {lab_pin.sym} 3220 -250 0 0 {name=lb88 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3200 250 0 0 {name=MNSB8 L=0.15 W=1 nf=1 mult=6 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 220 0 0 {name=lb89 lab=NC}
C {lab_pin.sym} 3180 250 0 0 {name=lb90 lab=BAND3}
C {lab_pin.sym} 3220 280 0 0 {name=lb91 lab=NC8}
C {lab_pin.sym} 3220 250 0 0 {name=lb92 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3200 400 0 0 {name=MNCS8 L=1.0 W=2.0 nf=1 mult=6 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 370 0 0 {name=lb93 lab=NC8}
C {lab_pin.sym} 3180 400 0 0 {name=lb94 lab=CPB}
C {lab_pin.sym} 3220 430 0 0 {name=lb95 lab=VSS}
C {lab_pin.sym} 3220 400 0 0 {name=lb96 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 700 0 0 {name=MNCSH L=1.0 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 670 0 0 {name=lh1 lab=NC}
C {lab_pin.sym} 1380 700 0 0 {name=lh2 lab=CPB}
C {lab_pin.sym} 1420 730 0 0 {name=lh3 lab=VSS}
C {lab_pin.sym} 1420 700 0 0 {name=lh4 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -700 0 0 {name=MPCSH L=2 W=24 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -670 0 0 {name=lh5 lab=PC}
C {lab_pin.sym} 1380 -700 0 0 {name=lh6 lab=VBP}
C {lab_pin.sym} 1420 -730 0 0 {name=lh7 lab=VDD}
C {lab_pin.sym} 1420 -700 0 0 {name=lh8 lab=VDD}
