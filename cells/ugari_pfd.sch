v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ugari_pfd: tristate phase-frequency detector, one set / reset state cell per input.
TOPOLOGY: per input (REF -> UP side, FB -> DN side) an arming node A (MPA1, MPA2 charge it
while the input and RST are low; MNA clears it on RST) and a state node B (low = active):
the input's rising edge pulls B low through MNN1, MNN2 once A is armed, and only the
cleared A pulls it high again (MPN1); a weak keeper (MPK, MNK, driven by its own inverter
IK) holds B in between, so UP (DN) lasts from its input's edge to the reset whatever the
input's duty cycle: full frequency detection.  After a reset with the input still high, A
stays low: no second pulse.  A is dynamic for at most one input high phase (5 ns at
100 MHz).  Reset: NOR of the two state nodes (MPR1, MPR2, MNR1, MNR2) and two inverters
D1, D2 (the deliberate delay); the reset loop keeps both outputs high together for
0.38 ns at tt (0.48 ns ss, 0.34 ns ff) at zero phase error, so the CP's switches settle
and there is no dead zone.  Outputs, two stages each: B -> I1 -> I2 -> UPB and
B -> transmission gate (MNT, MPT) -> I3 -> UP; the complements cross within 10 ps.
SIZES: logic W 0.42..1 um (N) / 1 um (P), L 0.15 um: the only loads are the next gates.
Keeper W 0.42 L 1: a tenth of the drive of MPN1 and MNN1, which overpower it; its own
inverter keeps its load off I1, which would skew UPB against UP.  Output inverters 1 / 2
um: each output drives four CP switch gates (W 1 um, about 8 fF with wiring) with edges
near 50 ps.  Transmission gate 0.5 / 1 um copies the delay of I1.  D1 0.42 / 0.84 um
minimum length (a longer channel made the overlap 1.2 ns: failure notes); D2 1 / 2 um
drives the four RST gates.} -600 -1400 0 0 0.3 0.3 {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=REF}
C {ipin.sym} -600 -370 0 0 {name=p2 lab=FB}
C {opin.sym} -600 -340 0 0 {name=p3 lab=UP}
C {opin.sym} -600 -310 0 0 {name=p4 lab=UPB}
C {opin.sym} -600 -280 0 0 {name=p5 lab=DN}
C {opin.sym} -600 -250 0 0 {name=p6 lab=DNB}
C {iopin.sym} -600 -220 0 0 {name=p7 lab=VDD}
C {iopin.sym} -600 -190 0 0 {name=p8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=MPA1U L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -370 0 0 {name=l1 lab=AUN}
C {lab_pin.sym} -20 -400 0 0 {name=l2 lab=REF}
C {lab_pin.sym} 20 -430 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -400 0 0 {name=l4 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 -250 0 0 {name=MPA2U L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -220 0 0 {name=l5 lab=AU}
C {lab_pin.sym} -20 -250 0 0 {name=l6 lab=RST}
C {lab_pin.sym} 20 -280 0 0 {name=l7 lab=AUN}
C {lab_pin.sym} 20 -250 0 0 {name=l8 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=MNAU L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -130 0 0 {name=l9 lab=AU}
C {lab_pin.sym} -20 -100 0 0 {name=l10 lab=RST}
C {lab_pin.sym} 20 -70 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 20 -100 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 -400 0 0 {name=MPN1U L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -370 0 0 {name=l13 lab=BU}
C {lab_pin.sym} 180 -400 0 0 {name=l14 lab=AU}
C {lab_pin.sym} 220 -430 0 0 {name=l15 lab=VDD}
C {lab_pin.sym} 220 -400 0 0 {name=l16 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 -250 0 0 {name=MNN1U L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -280 0 0 {name=l17 lab=BU}
C {lab_pin.sym} 180 -250 0 0 {name=l18 lab=REF}
C {lab_pin.sym} 220 -220 0 0 {name=l19 lab=BUN}
C {lab_pin.sym} 220 -250 0 0 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 -100 0 0 {name=MNN2U L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -130 0 0 {name=l21 lab=BUN}
C {lab_pin.sym} 180 -100 0 0 {name=l22 lab=AU}
C {lab_pin.sym} 220 -70 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 220 -100 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 -400 0 0 {name=MPKU L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -370 0 0 {name=l25 lab=BU}
C {lab_pin.sym} 380 -400 0 0 {name=l26 lab=BKU}
C {lab_pin.sym} 420 -430 0 0 {name=l27 lab=VDD}
C {lab_pin.sym} 420 -400 0 0 {name=l28 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 -250 0 0 {name=MNKU L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -280 0 0 {name=l29 lab=BU}
C {lab_pin.sym} 380 -250 0 0 {name=l30 lab=BKU}
C {lab_pin.sym} 420 -220 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 420 -250 0 0 {name=l32 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MPIKU L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 30 0 0 {name=l33 lab=BKU}
C {lab_pin.sym} 380 0 0 0 {name=l34 lab=BU}
C {lab_pin.sym} 420 -30 0 0 {name=l35 lab=VDD}
C {lab_pin.sym} 420 0 0 0 {name=l36 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 150 0 0 {name=MNIKU L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 120 0 0 {name=l37 lab=BKU}
C {lab_pin.sym} 380 150 0 0 {name=l38 lab=BU}
C {lab_pin.sym} 420 180 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 420 150 0 0 {name=l40 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 -400 0 0 {name=MPI1U L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -370 0 0 {name=l41 lab=B1U}
C {lab_pin.sym} 580 -400 0 0 {name=l42 lab=BU}
C {lab_pin.sym} 620 -430 0 0 {name=l43 lab=VDD}
C {lab_pin.sym} 620 -400 0 0 {name=l44 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 -250 0 0 {name=MNI1U L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -280 0 0 {name=l45 lab=B1U}
C {lab_pin.sym} 580 -250 0 0 {name=l46 lab=BU}
C {lab_pin.sym} 620 -220 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 620 -250 0 0 {name=l48 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 -400 0 0 {name=MPI2U L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -370 0 0 {name=l49 lab=UPB}
C {lab_pin.sym} 780 -400 0 0 {name=l50 lab=B1U}
C {lab_pin.sym} 820 -430 0 0 {name=l51 lab=VDD}
C {lab_pin.sym} 820 -400 0 0 {name=l52 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 -250 0 0 {name=MNI2U L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -280 0 0 {name=l53 lab=UPB}
C {lab_pin.sym} 780 -250 0 0 {name=l54 lab=B1U}
C {lab_pin.sym} 820 -220 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 820 -250 0 0 {name=l56 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MNTU L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l57 lab=BU}
C {lab_pin.sym} 580 0 0 0 {name=l58 lab=VDD}
C {lab_pin.sym} 620 30 0 0 {name=l59 lab=BTU}
C {lab_pin.sym} 620 0 0 0 {name=l60 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 150 0 0 {name=MPTU L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 180 0 0 {name=l61 lab=BTU}
C {lab_pin.sym} 580 150 0 0 {name=l62 lab=VSS}
C {lab_pin.sym} 620 120 0 0 {name=l63 lab=BU}
C {lab_pin.sym} 620 150 0 0 {name=l64 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MPI3U L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 30 0 0 {name=l65 lab=UP}
C {lab_pin.sym} 780 0 0 0 {name=l66 lab=BTU}
C {lab_pin.sym} 820 -30 0 0 {name=l67 lab=VDD}
C {lab_pin.sym} 820 0 0 0 {name=l68 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 150 0 0 {name=MNI3U L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 120 0 0 {name=l69 lab=UP}
C {lab_pin.sym} 780 150 0 0 {name=l70 lab=BTU}
C {lab_pin.sym} 820 180 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 820 150 0 0 {name=l72 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -400 0 0 {name=MPA1D L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -370 0 0 {name=l73 lab=ADN}
C {lab_pin.sym} 1180 -400 0 0 {name=l74 lab=FB}
C {lab_pin.sym} 1220 -430 0 0 {name=l75 lab=VDD}
C {lab_pin.sym} 1220 -400 0 0 {name=l76 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -250 0 0 {name=MPA2D L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -220 0 0 {name=l77 lab=AD}
C {lab_pin.sym} 1180 -250 0 0 {name=l78 lab=RST}
C {lab_pin.sym} 1220 -280 0 0 {name=l79 lab=ADN}
C {lab_pin.sym} 1220 -250 0 0 {name=l80 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -100 0 0 {name=MNAD L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -130 0 0 {name=l81 lab=AD}
C {lab_pin.sym} 1180 -100 0 0 {name=l82 lab=RST}
C {lab_pin.sym} 1220 -70 0 0 {name=l83 lab=VSS}
C {lab_pin.sym} 1220 -100 0 0 {name=l84 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -400 0 0 {name=MPN1D L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -370 0 0 {name=l85 lab=BD}
C {lab_pin.sym} 1380 -400 0 0 {name=l86 lab=AD}
C {lab_pin.sym} 1420 -430 0 0 {name=l87 lab=VDD}
C {lab_pin.sym} 1420 -400 0 0 {name=l88 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -250 0 0 {name=MNN1D L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -280 0 0 {name=l89 lab=BD}
C {lab_pin.sym} 1380 -250 0 0 {name=l90 lab=FB}
C {lab_pin.sym} 1420 -220 0 0 {name=l91 lab=BDN}
C {lab_pin.sym} 1420 -250 0 0 {name=l92 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -100 0 0 {name=MNN2D L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -130 0 0 {name=l93 lab=BDN}
C {lab_pin.sym} 1380 -100 0 0 {name=l94 lab=AD}
C {lab_pin.sym} 1420 -70 0 0 {name=l95 lab=VSS}
C {lab_pin.sym} 1420 -100 0 0 {name=l96 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -400 0 0 {name=MPKD L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -370 0 0 {name=l97 lab=BD}
C {lab_pin.sym} 1580 -400 0 0 {name=l98 lab=BKD}
C {lab_pin.sym} 1620 -430 0 0 {name=l99 lab=VDD}
C {lab_pin.sym} 1620 -400 0 0 {name=l100 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -250 0 0 {name=MNKD L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -280 0 0 {name=l101 lab=BD}
C {lab_pin.sym} 1580 -250 0 0 {name=l102 lab=BKD}
C {lab_pin.sym} 1620 -220 0 0 {name=l103 lab=VSS}
C {lab_pin.sym} 1620 -250 0 0 {name=l104 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=MPIKD L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 30 0 0 {name=l105 lab=BKD}
C {lab_pin.sym} 1580 0 0 0 {name=l106 lab=BD}
C {lab_pin.sym} 1620 -30 0 0 {name=l107 lab=VDD}
C {lab_pin.sym} 1620 0 0 0 {name=l108 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1600 150 0 0 {name=MNIKD L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 120 0 0 {name=l109 lab=BKD}
C {lab_pin.sym} 1580 150 0 0 {name=l110 lab=BD}
C {lab_pin.sym} 1620 180 0 0 {name=l111 lab=VSS}
C {lab_pin.sym} 1620 150 0 0 {name=l112 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -400 0 0 {name=MPI1D L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -370 0 0 {name=l113 lab=B1D}
C {lab_pin.sym} 1780 -400 0 0 {name=l114 lab=BD}
C {lab_pin.sym} 1820 -430 0 0 {name=l115 lab=VDD}
C {lab_pin.sym} 1820 -400 0 0 {name=l116 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -250 0 0 {name=MNI1D L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -280 0 0 {name=l117 lab=B1D}
C {lab_pin.sym} 1780 -250 0 0 {name=l118 lab=BD}
C {lab_pin.sym} 1820 -220 0 0 {name=l119 lab=VSS}
C {lab_pin.sym} 1820 -250 0 0 {name=l120 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -400 0 0 {name=MPI2D L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -370 0 0 {name=l121 lab=DNB}
C {lab_pin.sym} 1980 -400 0 0 {name=l122 lab=B1D}
C {lab_pin.sym} 2020 -430 0 0 {name=l123 lab=VDD}
C {lab_pin.sym} 2020 -400 0 0 {name=l124 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -250 0 0 {name=MNI2D L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -280 0 0 {name=l125 lab=DNB}
C {lab_pin.sym} 1980 -250 0 0 {name=l126 lab=B1D}
C {lab_pin.sym} 2020 -220 0 0 {name=l127 lab=VSS}
C {lab_pin.sym} 2020 -250 0 0 {name=l128 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=MNTD L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l129 lab=BD}
C {lab_pin.sym} 1780 0 0 0 {name=l130 lab=VDD}
C {lab_pin.sym} 1820 30 0 0 {name=l131 lab=BTD}
C {lab_pin.sym} 1820 0 0 0 {name=l132 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1800 150 0 0 {name=MPTD L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 180 0 0 {name=l133 lab=BTD}
C {lab_pin.sym} 1780 150 0 0 {name=l134 lab=VSS}
C {lab_pin.sym} 1820 120 0 0 {name=l135 lab=BD}
C {lab_pin.sym} 1820 150 0 0 {name=l136 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=MPI3D L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 30 0 0 {name=l137 lab=DN}
C {lab_pin.sym} 1980 0 0 0 {name=l138 lab=BTD}
C {lab_pin.sym} 2020 -30 0 0 {name=l139 lab=VDD}
C {lab_pin.sym} 2020 0 0 0 {name=l140 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2000 150 0 0 {name=MNI3D L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 120 0 0 {name=l141 lab=DN}
C {lab_pin.sym} 1980 150 0 0 {name=l142 lab=BTD}
C {lab_pin.sym} 2020 180 0 0 {name=l143 lab=VSS}
C {lab_pin.sym} 2020 150 0 0 {name=l144 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -400 0 0 {name=MPR1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 -370 0 0 {name=l145 lab=RN}
C {lab_pin.sym} 2580 -400 0 0 {name=l146 lab=BU}
C {lab_pin.sym} 2620 -430 0 0 {name=l147 lab=VDD}
C {lab_pin.sym} 2620 -400 0 0 {name=l148 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -250 0 0 {name=MPR2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 -220 0 0 {name=l149 lab=RST0}
C {lab_pin.sym} 2580 -250 0 0 {name=l150 lab=BD}
C {lab_pin.sym} 2620 -280 0 0 {name=l151 lab=RN}
C {lab_pin.sym} 2620 -250 0 0 {name=l152 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2800 -400 0 0 {name=MNR1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 -430 0 0 {name=l153 lab=RST0}
C {lab_pin.sym} 2780 -400 0 0 {name=l154 lab=BU}
C {lab_pin.sym} 2820 -370 0 0 {name=l155 lab=VSS}
C {lab_pin.sym} 2820 -400 0 0 {name=l156 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2800 -250 0 0 {name=MNR2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 -280 0 0 {name=l157 lab=RST0}
C {lab_pin.sym} 2780 -250 0 0 {name=l158 lab=BD}
C {lab_pin.sym} 2820 -220 0 0 {name=l159 lab=VSS}
C {lab_pin.sym} 2820 -250 0 0 {name=l160 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3000 -400 0 0 {name=MPD1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 -370 0 0 {name=l161 lab=RST1}
C {lab_pin.sym} 2980 -400 0 0 {name=l162 lab=RST0}
C {lab_pin.sym} 3020 -430 0 0 {name=l163 lab=VDD}
C {lab_pin.sym} 3020 -400 0 0 {name=l164 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3000 -250 0 0 {name=MND1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 -280 0 0 {name=l165 lab=RST1}
C {lab_pin.sym} 2980 -250 0 0 {name=l166 lab=RST0}
C {lab_pin.sym} 3020 -220 0 0 {name=l167 lab=VSS}
C {lab_pin.sym} 3020 -250 0 0 {name=l168 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3200 -400 0 0 {name=MPD2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 -370 0 0 {name=l169 lab=RST}
C {lab_pin.sym} 3180 -400 0 0 {name=l170 lab=RST1}
C {lab_pin.sym} 3220 -430 0 0 {name=l171 lab=VDD}
C {lab_pin.sym} 3220 -400 0 0 {name=l172 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3200 -250 0 0 {name=MND2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 -280 0 0 {name=l173 lab=RST}
C {lab_pin.sym} 3180 -250 0 0 {name=l174 lab=RST1}
C {lab_pin.sym} 3220 -220 0 0 {name=l175 lab=VSS}
C {lab_pin.sym} 3220 -250 0 0 {name=l176 lab=VSS}
