v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ugari_cp: current-steering charge pump with cascoded, always-on mirrors.
TOPOLOGY: CPB (gate of the 10 uA NMOS diode in the bias cell, nfet W 2 L 1) reaches
NB through a transmission gate (MNT, MPT) opened by CP_EN; NB is pulled to VSS and VBP to
VDD while CP_EN is low, so no current flows either way.  Down: mirror MNCS (x2) -> node
NC -> switch MNSO (DN) -> cascode MNCO -> VCTRL, or switch MNSD (DNB) -> cascode MNCD -> VDD
(dump).  Up: mirror MPCS (x2) -> PC -> switch MPSO (UPB) -> cascode MPCO -> VCTRL, or switch
MPSD (UP) -> cascode MPCD -> VSS (dump).  The mirrors never switch and the two paths from
NC (PC) are equal, so the mirror drain and gate nodes stay still; the switches sit below
the cascodes, which shield VCTRL from their charge.  PMOS reference: unit NMOS copy MNR,
with the same switch (MNRS) and cascode (MNRC) as the down path, feeds a cascoded PMOS
diode MPD, MPRS, MPRC, equal to one up unit, so up and down see equal drain voltages.
Cascode gates: VNC from RN (xhigh poly, 8 um) into MNCB, VBPC from MPCB into RP (8 um),
both switched off with CP_EN.  A source-switched first version was dropped: its mirror
gates were kicked by the source node (failure notes).
SIZES: unit = 10 uA.  M = 2 units per direction (I_CP about 18.3 uA DC and 17.7 uA
effective charge gain at tt, half of the 4-unit figures measured before), the loop
design's choice for the ring's K_VCO of 411 MHz/V.  N mirror units equal to the bias
cell's CPB diode (W 2 L 1, mult 2 for the output), so the ratio holds; P mirror W 24 L 2 nf 4:
overdrive about 0.15 V for headroom, matching and flicker noise.  Cascodes L 0.5 (N W 4, P W 8): small source capacitance (the
charge they share at each switching event sets the CP's gain loss) at about 0.1 V
overdrive; wider P for the top of the range at ss.  Switches W 1 L 0.15: a few mV drop,
little charge.  Bias diodes W 1 L 2 set the mirrors' drain voltages (NC near 0.3 V,
PC near VDD - 0.37 V at tt).} -600 -1400 0 0 0.3 0.3 {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=UP}
C {ipin.sym} -600 -370 0 0 {name=p2 lab=UPB}
C {ipin.sym} -600 -340 0 0 {name=p3 lab=DN}
C {ipin.sym} -600 -310 0 0 {name=p4 lab=DNB}
C {iopin.sym} -600 -280 0 0 {name=p5 lab=VCTRL}
C {ipin.sym} -600 -250 0 0 {name=p6 lab=CP_EN}
C {ipin.sym} -600 -220 0 0 {name=p7 lab=CPB}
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
C {sky130_fd_pr/nfet_01v8.sym} 200 -400 0 0 {name=MNT L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -430 0 0 {name=l9 lab=CPB}
C {lab_pin.sym} 180 -400 0 0 {name=l10 lab=CP_EN}
C {lab_pin.sym} 220 -370 0 0 {name=l11 lab=NB}
C {lab_pin.sym} 220 -400 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 -250 0 0 {name=MPT L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -220 0 0 {name=l13 lab=NB}
C {lab_pin.sym} 180 -250 0 0 {name=l14 lab=ENB}
C {lab_pin.sym} 220 -280 0 0 {name=l15 lab=CPB}
C {lab_pin.sym} 220 -250 0 0 {name=l16 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 -100 0 0 {name=MNO L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -130 0 0 {name=l17 lab=NB}
C {lab_pin.sym} 180 -100 0 0 {name=l18 lab=ENB}
C {lab_pin.sym} 220 -70 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 220 -100 0 0 {name=l20 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 -400 0 0 {name=MPO L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -370 0 0 {name=l21 lab=VBP}
C {lab_pin.sym} 380 -400 0 0 {name=l22 lab=CP_EN}
C {lab_pin.sym} 420 -430 0 0 {name=l23 lab=VDD}
C {lab_pin.sym} 420 -400 0 0 {name=l24 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 -700 0 0 {name=MPD L=2 W=24 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -670 0 0 {name=l25 lab=PR}
C {lab_pin.sym} 580 -700 0 0 {name=l26 lab=VBP}
C {lab_pin.sym} 620 -730 0 0 {name=l27 lab=VDD}
C {lab_pin.sym} 620 -700 0 0 {name=l28 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 -550 0 0 {name=MPRS L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -520 0 0 {name=l29 lab=PRS}
C {lab_pin.sym} 580 -550 0 0 {name=l30 lab=ENB}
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
C {lab_pin.sym} 580 -100 0 0 {name=l42 lab=CP_EN}
C {lab_pin.sym} 620 -70 0 0 {name=l43 lab=NRC}
C {lab_pin.sym} 620 -100 0 0 {name=l44 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 50 0 0 {name=MNR L=1.0 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 20 0 0 {name=l45 lab=NRC}
C {lab_pin.sym} 580 50 0 0 {name=l46 lab=NB}
C {lab_pin.sym} 620 80 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 620 50 0 0 {name=l48 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 -400 0 0 {name=MPBS L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -370 0 0 {name=l49 lab=NRB}
C {lab_pin.sym} 780 -400 0 0 {name=l50 lab=ENB}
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
C {sky130_fd_pr/nfet_01v8.sym} 1000 -100 0 0 {name=MNBS L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -130 0 0 {name=l67 lab=NPB}
C {lab_pin.sym} 980 -100 0 0 {name=l68 lab=CP_EN}
C {lab_pin.sym} 1020 -70 0 0 {name=l69 lab=VSS}
C {lab_pin.sym} 1020 -100 0 0 {name=l70 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -400 0 0 {name=MPCS L=2 W=24 nf=4 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -370 0 0 {name=l71 lab=PC}
C {lab_pin.sym} 1380 -400 0 0 {name=l72 lab=VBP}
C {lab_pin.sym} 1420 -430 0 0 {name=l73 lab=VDD}
C {lab_pin.sym} 1420 -400 0 0 {name=l74 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -250 0 0 {name=MPSO L=0.15 W=1.0 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -220 0 0 {name=l75 lab=PSO}
C {lab_pin.sym} 1380 -250 0 0 {name=l76 lab=UPB}
C {lab_pin.sym} 1420 -280 0 0 {name=l77 lab=PC}
C {lab_pin.sym} 1420 -250 0 0 {name=l78 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -100 0 0 {name=MPCO L=0.5 W=8.0 nf=2 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -70 0 0 {name=l79 lab=VCTRL}
C {lab_pin.sym} 1380 -100 0 0 {name=l80 lab=VBPC}
C {lab_pin.sym} 1420 -130 0 0 {name=l81 lab=PSO}
C {lab_pin.sym} 1420 -100 0 0 {name=l82 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -250 0 0 {name=MPSD L=0.15 W=1.0 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -220 0 0 {name=l83 lab=PSD}
C {lab_pin.sym} 1580 -250 0 0 {name=l84 lab=UP}
C {lab_pin.sym} 1620 -280 0 0 {name=l85 lab=PC}
C {lab_pin.sym} 1620 -250 0 0 {name=l86 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -100 0 0 {name=MPCD L=0.5 W=8.0 nf=2 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -70 0 0 {name=l87 lab=VSS}
C {lab_pin.sym} 1580 -100 0 0 {name=l88 lab=VBPC}
C {lab_pin.sym} 1620 -130 0 0 {name=l89 lab=PSD}
C {lab_pin.sym} 1620 -100 0 0 {name=l90 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1400 100 0 0 {name=MNCO L=0.5 W=4.0 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 70 0 0 {name=l91 lab=VCTRL}
C {lab_pin.sym} 1380 100 0 0 {name=l92 lab=VNC}
C {lab_pin.sym} 1420 130 0 0 {name=l93 lab=NSO}
C {lab_pin.sym} 1420 100 0 0 {name=l94 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 250 0 0 {name=MNSO L=0.15 W=1.0 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 220 0 0 {name=l95 lab=NSO}
C {lab_pin.sym} 1380 250 0 0 {name=l96 lab=DN}
C {lab_pin.sym} 1420 280 0 0 {name=l97 lab=NC}
C {lab_pin.sym} 1420 250 0 0 {name=l98 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 100 0 0 {name=MNCD L=0.5 W=4.0 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 70 0 0 {name=l99 lab=VDD}
C {lab_pin.sym} 1580 100 0 0 {name=l100 lab=VNC}
C {lab_pin.sym} 1620 130 0 0 {name=l101 lab=NSD}
C {lab_pin.sym} 1620 100 0 0 {name=l102 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 250 0 0 {name=MNSD L=0.15 W=1.0 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 220 0 0 {name=l103 lab=NSD}
C {lab_pin.sym} 1580 250 0 0 {name=l104 lab=DNB}
C {lab_pin.sym} 1620 280 0 0 {name=l105 lab=NC}
C {lab_pin.sym} 1620 250 0 0 {name=l106 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 400 0 0 {name=MNCS L=1.0 W=2.0 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 370 0 0 {name=l107 lab=NC}
C {lab_pin.sym} 1380 400 0 0 {name=l108 lab=NB}
C {lab_pin.sym} 1420 430 0 0 {name=l109 lab=VSS}
C {lab_pin.sym} 1420 400 0 0 {name=l110 lab=VSS}
