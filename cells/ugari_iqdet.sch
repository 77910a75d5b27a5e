v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ugari_iqdet: XOR-averaged I/Q detector, differential (DP - DN = G x e about e = 0; e > 0: Q late).
TOPOLOGY: each of I, IB, Q, QB drives one inverter (MPI*/MNI*: A = not I, AB = not IB, C = not
Q, CB = not QB), so that every input sees one equal gate load whatever the gates behind it do.
The DP gate is a static CMOS XOR of the four buffered signals: pull-down A.C | AB.CB (stacks
MNP1/MNP2, MNP3/MNP4), pull-up AB.C | A.CB (MPP1/MPP2, MPP3/MPP4): XP = XOR(I, Q), high for (90
+ e) / 180 of a period. The DN gate is the same network with C and CB exchanged: XN = XNOR(I,
Q), high for (90 - e) / 180. Each output is averaged by a two-pole ladder of the kit's poly
resistors and MIM capacitors: X -> R1 (res_high_po) -> A, C1 (MIM) to VSS -> R2 (res_xhigh_po)
-> D, C2 (MIM) to VSS; DP and DN are the C2 nodes.
WHY THE OFFSET CANCELS: the A pair (from I) sits next to the output in every stack of the XOR,
the C pair (from Q) next to the output in every stack of the XNOR. XP rises on an edge of the I
pair and falls on an edge of the Q pair; XN rises on the Q pair and falls on the I pair. With
the stacks swapped that way, each gate rises through a PMOS next to its output turned on by the
falling signal of a pair and falls through the NMOS at the rail turned on by the rising one:
shifting time by a quarter period maps I -> Q, Q -> IB, and the XOR with the I pair on top onto
the XNOR with the Q pair on top, device for device. Both outputs therefore carry the same rise
and fall delays, the same input-order (top or bottom of a stack) delay and the same pull-up /
pull-down resistance: these move the common mode, not DP - DN, and DP = DN at e = 0. The
inverters' own rise/fall skew is the same on all four signals (each pair's two members pass
through equal inverters, one rising while the other falls), so it cancels as well. Each buffered
signal drives one top and one bottom NMOS and PMOS (one of each in each gate): equal loads.
SIZES (L = 0.15 um): inverters Wn 1 / Wp 2 um: about 4 fF on each of I, IB, Q, QB (small against
their 50 fF); narrower ones gave the detector about twice the offset in mismatch. Gate stacks Wn
1.5 / Wp 3 um: the stacks' resistance (about 1.2 and 3.2 kohm at tt) is a part of R1's path and
only moves the common mode and the gain (DP - DN stays symmetric); stronger gates would load the
inverters more. R1 high_po 0.35 x 1.8 um (about 2.75 kohm), C1 MIM 18 x 18 um (0.66 pF); R2
xhigh_po 0.35 x 2.7 um (19.7 kohm), C2 MIM 10 x 10 um (0.21 pF): the second stage at a higher
impedance than the first (its load on C1 small, R1 x C2 short): the ripple at 2 x 800 MHz about
3 mV peak-to-peak in DP - DN, the settling after a 3-degree step within 0.2 degree in about 25
ns at tt and 31 ns at ss (the bench iqcells). C2 holds the comparator's kickback; a larger C2
with the same R2 settles more slowly (R1 x C2 couples the two poles).
CW*: estimated wire loads, plain capacitors by intent.
No enable: with the rings stopped the inputs are static and the cell draws leakage only.} -600 -1600 0 0 0.3 0.3 {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=I}
C {ipin.sym} -600 -370 0 0 {name=p2 lab=IB}
C {ipin.sym} -600 -340 0 0 {name=p3 lab=Q}
C {ipin.sym} -600 -310 0 0 {name=p4 lab=QB}
C {opin.sym} -600 -280 0 0 {name=p5 lab=DP}
C {opin.sym} -600 -250 0 0 {name=p6 lab=DN}
C {iopin.sym} -600 -220 0 0 {name=p7 lab=VDD}
C {iopin.sym} -600 -190 0 0 {name=p8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -800 0 0 {name=MPII L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -770 0 0 {name=l1 lab=A}
C {lab_pin.sym} 20 -830 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} -20 -800 0 0 {name=l3 lab=I}
C {lab_pin.sym} 20 -800 0 0 {name=l4 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 -650 0 0 {name=MNII L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -680 0 0 {name=l5 lab=A}
C {lab_pin.sym} 20 -620 0 0 {name=l6 lab=VSS}
C {lab_pin.sym} -20 -650 0 0 {name=l7 lab=I}
C {lab_pin.sym} 20 -650 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 -800 0 0 {name=MPIIB L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -770 0 0 {name=l9 lab=AB}
C {lab_pin.sym} 220 -830 0 0 {name=l10 lab=VDD}
C {lab_pin.sym} 180 -800 0 0 {name=l11 lab=IB}
C {lab_pin.sym} 220 -800 0 0 {name=l12 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 -650 0 0 {name=MNIIB L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -680 0 0 {name=l13 lab=AB}
C {lab_pin.sym} 220 -620 0 0 {name=l14 lab=VSS}
C {lab_pin.sym} 180 -650 0 0 {name=l15 lab=IB}
C {lab_pin.sym} 220 -650 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 -800 0 0 {name=MPIQ L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -770 0 0 {name=l17 lab=C}
C {lab_pin.sym} 420 -830 0 0 {name=l18 lab=VDD}
C {lab_pin.sym} 380 -800 0 0 {name=l19 lab=Q}
C {lab_pin.sym} 420 -800 0 0 {name=l20 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 -650 0 0 {name=MNIQ L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -680 0 0 {name=l21 lab=C}
C {lab_pin.sym} 420 -620 0 0 {name=l22 lab=VSS}
C {lab_pin.sym} 380 -650 0 0 {name=l23 lab=Q}
C {lab_pin.sym} 420 -650 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 -800 0 0 {name=MPIQB L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -770 0 0 {name=l25 lab=CB}
C {lab_pin.sym} 620 -830 0 0 {name=l26 lab=VDD}
C {lab_pin.sym} 580 -800 0 0 {name=l27 lab=QB}
C {lab_pin.sym} 620 -800 0 0 {name=l28 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 -650 0 0 {name=MNIQB L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -680 0 0 {name=l29 lab=CB}
C {lab_pin.sym} 620 -620 0 0 {name=l30 lab=VSS}
C {lab_pin.sym} 580 -650 0 0 {name=l31 lab=QB}
C {lab_pin.sym} 620 -650 0 0 {name=l32 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 -400 0 0 {name=MNP1 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -430 0 0 {name=l33 lab=XP}
C {lab_pin.sym} 20 -370 0 0 {name=l34 lab=SP1}
C {lab_pin.sym} -20 -400 0 0 {name=l35 lab=A}
C {lab_pin.sym} 20 -400 0 0 {name=l36 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 -400 0 0 {name=MNP2 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -430 0 0 {name=l37 lab=SP1}
C {lab_pin.sym} 220 -370 0 0 {name=l38 lab=VSS}
C {lab_pin.sym} 180 -400 0 0 {name=l39 lab=C}
C {lab_pin.sym} 220 -400 0 0 {name=l40 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 -400 0 0 {name=MNP3 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -430 0 0 {name=l41 lab=XP}
C {lab_pin.sym} 420 -370 0 0 {name=l42 lab=SP2}
C {lab_pin.sym} 380 -400 0 0 {name=l43 lab=AB}
C {lab_pin.sym} 420 -400 0 0 {name=l44 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 -400 0 0 {name=MNP4 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -430 0 0 {name=l45 lab=SP2}
C {lab_pin.sym} 620 -370 0 0 {name=l46 lab=VSS}
C {lab_pin.sym} 580 -400 0 0 {name=l47 lab=CB}
C {lab_pin.sym} 620 -400 0 0 {name=l48 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -250 0 0 {name=MPP1 L=0.15 W=3.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -220 0 0 {name=l49 lab=XP}
C {lab_pin.sym} 20 -280 0 0 {name=l50 lab=TP1}
C {lab_pin.sym} -20 -250 0 0 {name=l51 lab=AB}
C {lab_pin.sym} 20 -250 0 0 {name=l52 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 -250 0 0 {name=MPP2 L=0.15 W=3.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -220 0 0 {name=l53 lab=TP1}
C {lab_pin.sym} 220 -280 0 0 {name=l54 lab=VDD}
C {lab_pin.sym} 180 -250 0 0 {name=l55 lab=C}
C {lab_pin.sym} 220 -250 0 0 {name=l56 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 -250 0 0 {name=MPP3 L=0.15 W=3.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -220 0 0 {name=l57 lab=XP}
C {lab_pin.sym} 420 -280 0 0 {name=l58 lab=TP2}
C {lab_pin.sym} 380 -250 0 0 {name=l59 lab=A}
C {lab_pin.sym} 420 -250 0 0 {name=l60 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 -250 0 0 {name=MPP4 L=0.15 W=3.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -220 0 0 {name=l61 lab=TP2}
C {lab_pin.sym} 620 -280 0 0 {name=l62 lab=VDD}
C {lab_pin.sym} 580 -250 0 0 {name=l63 lab=CB}
C {lab_pin.sym} 620 -250 0 0 {name=l64 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MNN1 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l65 lab=XN}
C {lab_pin.sym} 20 30 0 0 {name=l66 lab=SN1}
C {lab_pin.sym} -20 0 0 0 {name=l67 lab=CB}
C {lab_pin.sym} 20 0 0 0 {name=l68 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MNN2 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l69 lab=SN1}
C {lab_pin.sym} 220 30 0 0 {name=l70 lab=VSS}
C {lab_pin.sym} 180 0 0 0 {name=l71 lab=A}
C {lab_pin.sym} 220 0 0 0 {name=l72 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MNN3 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l73 lab=XN}
C {lab_pin.sym} 420 30 0 0 {name=l74 lab=SN2}
C {lab_pin.sym} 380 0 0 0 {name=l75 lab=C}
C {lab_pin.sym} 420 0 0 0 {name=l76 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MNN4 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l77 lab=SN2}
C {lab_pin.sym} 620 30 0 0 {name=l78 lab=VSS}
C {lab_pin.sym} 580 0 0 0 {name=l79 lab=AB}
C {lab_pin.sym} 620 0 0 0 {name=l80 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 150 0 0 {name=MPN1 L=0.15 W=3.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 180 0 0 {name=l81 lab=XN}
C {lab_pin.sym} 20 120 0 0 {name=l82 lab=TN1}
C {lab_pin.sym} -20 150 0 0 {name=l83 lab=CB}
C {lab_pin.sym} 20 150 0 0 {name=l84 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 150 0 0 {name=MPN2 L=0.15 W=3.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 180 0 0 {name=l85 lab=TN1}
C {lab_pin.sym} 220 120 0 0 {name=l86 lab=VDD}
C {lab_pin.sym} 180 150 0 0 {name=l87 lab=AB}
C {lab_pin.sym} 220 150 0 0 {name=l88 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 150 0 0 {name=MPN3 L=0.15 W=3.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 180 0 0 {name=l89 lab=XN}
C {lab_pin.sym} 420 120 0 0 {name=l90 lab=TN2}
C {lab_pin.sym} 380 150 0 0 {name=l91 lab=C}
C {lab_pin.sym} 420 150 0 0 {name=l92 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 150 0 0 {name=MPN4 L=0.15 W=3.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 180 0 0 {name=l93 lab=TN2}
C {lab_pin.sym} 620 120 0 0 {name=l94 lab=VDD}
C {lab_pin.sym} 580 150 0 0 {name=l95 lab=A}
C {lab_pin.sym} 620 150 0 0 {name=l96 lab=VDD}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 400 0 0 {name=R1P L=1.8 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 370 0 0 {name=l97 lab=XP}
C {lab_pin.sym} 0 430 0 0 {name=l98 lab=AP}
C {lab_pin.sym} -20 400 0 0 {name=l99 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 400 0 0 {name=C1P model=cap_mim_m3_1 W=18 L=18 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 370 0 0 {name=l100 lab=AP}
C {lab_pin.sym} 200 430 0 0 {name=l101 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 400 400 0 0 {name=R2P L=2.7 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 400 370 0 0 {name=l102 lab=AP}
C {lab_pin.sym} 400 430 0 0 {name=l103 lab=DP}
C {lab_pin.sym} 380 400 0 0 {name=l104 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 400 0 0 {name=C2P model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 370 0 0 {name=l105 lab=DP}
C {lab_pin.sym} 600 430 0 0 {name=l106 lab=VSS}
C {capa.sym} 0 600 0 0 {name=CWXP m=1 value=1f footprint=1206 device="estimated wire load: estimated wire load"}
C {lab_pin.sym} 0 570 0 0 {name=l107 lab=XP}
C {lab_pin.sym} 0 630 0 0 {name=l108 lab=VSS}
C {capa.sym} 200 600 0 0 {name=CWAP m=1 value=0.5f footprint=1206 device="estimated wire load: estimated wire load"}
C {lab_pin.sym} 200 570 0 0 {name=l109 lab=AP}
C {lab_pin.sym} 200 630 0 0 {name=l110 lab=VSS}
C {capa.sym} 400 600 0 0 {name=CWDP m=1 value=2f footprint=1206 device="estimated wire load: estimated wire load"}
C {lab_pin.sym} 400 570 0 0 {name=l111 lab=DP}
C {lab_pin.sym} 400 630 0 0 {name=l112 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 400 0 0 {name=R1N L=1.8 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 800 370 0 0 {name=l113 lab=XN}
C {lab_pin.sym} 800 430 0 0 {name=l114 lab=AN}
C {lab_pin.sym} 780 400 0 0 {name=l115 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 400 0 0 {name=C1N model=cap_mim_m3_1 W=18 L=18 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 370 0 0 {name=l116 lab=AN}
C {lab_pin.sym} 1000 430 0 0 {name=l117 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1200 400 0 0 {name=R2N L=2.7 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1200 370 0 0 {name=l118 lab=AN}
C {lab_pin.sym} 1200 430 0 0 {name=l119 lab=DN}
C {lab_pin.sym} 1180 400 0 0 {name=l120 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 400 0 0 {name=C2N model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 370 0 0 {name=l121 lab=DN}
C {lab_pin.sym} 1400 430 0 0 {name=l122 lab=VSS}
C {capa.sym} 800 600 0 0 {name=CWXN m=1 value=1f footprint=1206 device="estimated wire load: estimated wire load"}
C {lab_pin.sym} 800 570 0 0 {name=l123 lab=XN}
C {lab_pin.sym} 800 630 0 0 {name=l124 lab=VSS}
C {capa.sym} 1000 600 0 0 {name=CWAN m=1 value=0.5f footprint=1206 device="estimated wire load: estimated wire load"}
C {lab_pin.sym} 1000 570 0 0 {name=l125 lab=AN}
C {lab_pin.sym} 1000 630 0 0 {name=l126 lab=VSS}
C {capa.sym} 1200 600 0 0 {name=CWDN m=1 value=2f footprint=1206 device="estimated wire load: estimated wire load"}
C {lab_pin.sym} 1200 570 0 0 {name=l127 lab=DN}
C {lab_pin.sym} 1200 630 0 0 {name=l128 lab=VSS}
C {capa.sym} 1600 600 0 0 {name=CWA m=1 value=1f footprint=1206 device="estimated wire load: estimated wire load"}
C {lab_pin.sym} 1600 570 0 0 {name=l129 lab=A}
C {lab_pin.sym} 1600 630 0 0 {name=l130 lab=VSS}
C {capa.sym} 1800 600 0 0 {name=CWAB m=1 value=1f footprint=1206 device="estimated wire load: estimated wire load"}
C {lab_pin.sym} 1800 570 0 0 {name=l131 lab=AB}
C {lab_pin.sym} 1800 630 0 0 {name=l132 lab=VSS}
C {capa.sym} 2000 600 0 0 {name=CWC m=1 value=1f footprint=1206 device="estimated wire load: estimated wire load"}
C {lab_pin.sym} 2000 570 0 0 {name=l133 lab=C}
C {lab_pin.sym} 2000 630 0 0 {name=l134 lab=VSS}
C {capa.sym} 2200 600 0 0 {name=CWCB m=1 value=1f footprint=1206 device="estimated wire load: estimated wire load"}
C {lab_pin.sym} 2200 570 0 0 {name=l135 lab=CB}
C {lab_pin.sym} 2200 630 0 0 {name=l136 lab=VSS}
