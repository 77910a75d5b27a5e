v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ugari_lf: passive second-order loop filter with preset.
TOPOLOGY: R1 (high-sheet poly 0.35 x 15.5 um, 16.4 kohm) from VCTRL to VC1, C1 (MIM 8 x
30 x 30 um, 14.6 pF) from VC1 to VSS, C2 (MIM 30 x 23 um, 1.40 pF) from VCTRL to VSS.
LF_PRE high: a divider of two equal poly resistors RT, RB (0.35 x 21 um, 22 kohm each)
switched at both ends (MPD, MND) gives VMID = VDD / 2, and transmission gates MNT1/MPT1,
MNT2/MPT2 connect VMID to VCTRL and VC1; LF_PRE low: the divider draws no current and the
gates are open.  Inverter MPI/MNI gives PREB.
SIZES: R1, C1, C2 from the loop design for all corners at 640 and 800 MHz. C1 8 squares and
C2 30 x 23 um (b = 1 + C1 / C2 = 11.4 for phase margin) as first designed with model/loop_design.py
(docs/loopctl.md). On the sink-fed rings with the (2 + 0.75 BAND) pump, R1 from 18.4 to 15.5 um
centres the bandwidth: the loopgain bench (signoff sim at each corner, schematic) gave 2.05-2.64 MHz
at 800 MHz and 1.69-2.13 MHz at 640 MHz with 18.4 um on the first sink-fed stage, and 2.38-2.57 /
1.86-2.14 MHz with 17.1 um on the kept stage (half-size diode loads); 15.5 um scales them by about
0.91 (failure note 120).
Divider 44 kohm: 41 uA
while presetting, 11 kohm source: VCTRL and VC1 reach 1 % of VDD / 2 in 1.2 us at tt, 1.6 us at ss.
Gates N 2 / P 4 um: a few hundred ohm, small against the divider; their junction leakage
on VCTRL at 105 C is far below the CP's current.} -600 -1400 0 0 0.3 0.3 {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=VCTRL}
C {ipin.sym} -600 -370 0 0 {name=p2 lab=LF_PRE}
C {iopin.sym} -600 -340 0 0 {name=p3 lab=VDD}
C {iopin.sym} -600 -310 0 0 {name=p4 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 -250 0 0 {name=R1 L=15.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 -280 0 0 {name=l1 lab=VCTRL}
C {lab_pin.sym} 0 -220 0 0 {name=l2 lab=VC1}
C {lab_pin.sym} -20 -250 0 0 {name=l3 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=8 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l4 lab=VC1}
C {lab_pin.sym} 0 30 0 0 {name=l5 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 0 0 0 {name=C2 model=cap_mim_m3_1 W=30 L=23 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 -30 0 0 {name=l6 lab=VCTRL}
C {lab_pin.sym} 200 30 0 0 {name=l7 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 500 -400 0 0 {name=MPI L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -370 0 0 {name=l8 lab=PREB}
C {lab_pin.sym} 480 -400 0 0 {name=l9 lab=LF_PRE}
C {lab_pin.sym} 520 -430 0 0 {name=l10 lab=VDD}
C {lab_pin.sym} 520 -400 0 0 {name=l11 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 500 -250 0 0 {name=MNI L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -280 0 0 {name=l12 lab=PREB}
C {lab_pin.sym} 480 -250 0 0 {name=l13 lab=LF_PRE}
C {lab_pin.sym} 520 -220 0 0 {name=l14 lab=VSS}
C {lab_pin.sym} 520 -250 0 0 {name=l15 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 -400 0 0 {name=MPD L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -370 0 0 {name=l16 lab=DT}
C {lab_pin.sym} 780 -400 0 0 {name=l17 lab=PREB}
C {lab_pin.sym} 820 -430 0 0 {name=l18 lab=VDD}
C {lab_pin.sym} 820 -400 0 0 {name=l19 lab=VDD}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 -250 0 0 {name=RT L=21 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 800 -280 0 0 {name=l20 lab=DT}
C {lab_pin.sym} 800 -220 0 0 {name=l21 lab=VMID}
C {lab_pin.sym} 780 -250 0 0 {name=l22 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 -50 0 0 {name=RB L=21 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 800 -80 0 0 {name=l23 lab=VMID}
C {lab_pin.sym} 800 -20 0 0 {name=l24 lab=DB}
C {lab_pin.sym} 780 -50 0 0 {name=l25 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 100 0 0 {name=MND L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 70 0 0 {name=l26 lab=DB}
C {lab_pin.sym} 780 100 0 0 {name=l27 lab=LF_PRE}
C {lab_pin.sym} 820 130 0 0 {name=l28 lab=VSS}
C {lab_pin.sym} 820 100 0 0 {name=l29 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -400 0 0 {name=MNT1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -430 0 0 {name=l30 lab=VMID}
C {lab_pin.sym} 1080 -400 0 0 {name=l31 lab=LF_PRE}
C {lab_pin.sym} 1120 -370 0 0 {name=l32 lab=VCTRL}
C {lab_pin.sym} 1120 -400 0 0 {name=l33 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -250 0 0 {name=MPT1 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -220 0 0 {name=l34 lab=VCTRL}
C {lab_pin.sym} 1080 -250 0 0 {name=l35 lab=PREB}
C {lab_pin.sym} 1120 -280 0 0 {name=l36 lab=VMID}
C {lab_pin.sym} 1120 -250 0 0 {name=l37 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -400 0 0 {name=MNT2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -430 0 0 {name=l38 lab=VMID}
C {lab_pin.sym} 1280 -400 0 0 {name=l39 lab=LF_PRE}
C {lab_pin.sym} 1320 -370 0 0 {name=l40 lab=VC1}
C {lab_pin.sym} 1320 -400 0 0 {name=l41 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -250 0 0 {name=MPT2 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -220 0 0 {name=l42 lab=VC1}
C {lab_pin.sym} 1280 -250 0 0 {name=l43 lab=PREB}
C {lab_pin.sym} 1320 -280 0 0 {name=l44 lab=VMID}
C {lab_pin.sym} 1320 -250 0 0 {name=l45 lab=VDD}
