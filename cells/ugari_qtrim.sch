v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ugari_qtrim: five-bit binary-weighted switched-capacitor trim on a differential node pair (A, B).
TOPOLOGY: for each bit k (QT0 the least significant) and each node, 2^k unit cells in parallel,
a unit being one kit MIM capacitor (sky130_fd_pr__cap_mim_m3_1, 1.25 x 1.25 um, about 3.9 fF)
from the node to its own plate node NAk / NBk and one NMOS switch (nfet_01v8 0.42/0.15) from
that plate node to VSS, gated by QTk. A bit high grounds its capacitors' far plates and adds
2^k units to both A and B; a bit low leaves them floating behind the switches' off-state
drain junctions (about 0.3 fF a unit in series with the MIM), so a unit switches about 3.6 fF.
A higher code adds capacitance on both nodes: on the Q buffer it makes Q later (e falls as the
code falls). Binary weights are whole unit cells (capacitor, switch and its junction together),
so each bit is exactly 2^k units, off-state junctions included. VDD: no device needs it; it is
a port of the quadrature stage's shared interface.
NODE: the buffer's outputs OUT/OUTB (Q/QB on the Q buffer, I/IB on the I buffer), both nodes
of the pair alike. The outputs are where the detector and the distribution read the edges, so
the trim moves exactly the edges that are judged; it loads neither the ring taps (which would
move the main ring's frequency and its match to the replica) nor the buffer's inner latches;
and the driver's rising and falling edges slow alike (Wp/Wn 2.87 centres its duty cycle), so
the duty cycle holds: from code 0 to 31 the rising edge moved 1.1 ps less than the falling
one (0.09 % of a period at 800 MHz; scratch deck of the buffer alone from a 0.36 V
differential sine, tt_025C_1v80, schematic). No inner node needs bringing out, so ugari_buf
keeps its ports. The inner pairs were measured too: YA/YB (the drivers' gates) moves about
4 ps a fF, so the smallest kit MIM (1 x 1 um, 2.6 fF) alone would step over 3 degrees and the
LSB would need series capacitors or MOS capacitors; the outputs move about 0.7 ps a fF, where
a kit MIM near its minimum size is the LSB.
SIZES: the unit at 1.25 x 1.25 um sets the step: 0.7 ps a fF x about 3.6 fF switched is about
2.2 ps, 0.65 degree at 800 MHz (1 degree = 3.47 ps) at tt; the same scratch decks read 0.65 /
0.88 / 0.44 degree a step and 20.0 / 27.4 / 13.5 degrees over the 31 steps at tt_025C_1v80 /
ss_105C_1v71 / ff_n40C_1v89, against an untrimmed error of a few degrees (the drawn taps'
unequal wire, the buffers' mismatch). 1.25 um is the largest square unit whose step stays
under 1 degree at ss with margin, and so gives the widest range at ff, the narrowest corner;
1.1 x 1.1 um read 0.51 degree a step at tt. The switch, 0.42/0.15 a unit (its on-resistance about 1 kohm, 4 ps with
the unit's 3.9 fF, against output edges of about 100 ps), scales with its capacitors, so the
RC is the same for every bit and the weights stay binary at speed. Minimum length for the
least junction. At code 16 each output carries about 63 fF (16 units on) beside its 50 fF
distribution load; the I buffer carries the same cell at code 16, so I and Q match at mid-code.
OFF STATE: a floating plate follows its node's full swing through the MIM and is clamped
near VSS by its switch's junction and channel; its capacitance in series with the MIM is what
an off bit adds, and it is the same for every code of that bit.} -200 -1100 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -200 0 0 {name=CA0 model=cap_mim_m3_1 W=1.25 L=1.25 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -230 0 0 {name=l1 lab=A}
C {lab_pin.sym} 0 -170 0 0 {name=l2 lab=NA0}
C {sky130_fd_pr/nfet_01v8.sym} 0 -50 0 0 {name=MNA0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -80 0 0 {name=l3 lab=NA0}
C {lab_pin.sym} -20 -50 0 0 {name=l4 lab=QT0}
C {lab_pin.sym} 20 -20 0 0 {name=l5 lab=VSS}
C {lab_pin.sym} 20 -50 0 0 {name=l6 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -200 0 0 {name=CA1 model=cap_mim_m3_1 W=1.25 L=1.25 MF=2 spiceprefix=X}
C {lab_pin.sym} 300 -230 0 0 {name=l7 lab=A}
C {lab_pin.sym} 300 -170 0 0 {name=l8 lab=NA1}
C {sky130_fd_pr/nfet_01v8.sym} 300 -50 0 0 {name=MNA1 L=0.15 W=0.42 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -80 0 0 {name=l9 lab=NA1}
C {lab_pin.sym} 280 -50 0 0 {name=l10 lab=QT1}
C {lab_pin.sym} 320 -20 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 320 -50 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -200 0 0 {name=CA2 model=cap_mim_m3_1 W=1.25 L=1.25 MF=4 spiceprefix=X}
C {lab_pin.sym} 600 -230 0 0 {name=l13 lab=A}
C {lab_pin.sym} 600 -170 0 0 {name=l14 lab=NA2}
C {sky130_fd_pr/nfet_01v8.sym} 600 -50 0 0 {name=MNA2 L=0.15 W=0.42 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -80 0 0 {name=l15 lab=NA2}
C {lab_pin.sym} 580 -50 0 0 {name=l16 lab=QT2}
C {lab_pin.sym} 620 -20 0 0 {name=l17 lab=VSS}
C {lab_pin.sym} 620 -50 0 0 {name=l18 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 -200 0 0 {name=CA3 model=cap_mim_m3_1 W=1.25 L=1.25 MF=8 spiceprefix=X}
C {lab_pin.sym} 900 -230 0 0 {name=l19 lab=A}
C {lab_pin.sym} 900 -170 0 0 {name=l20 lab=NA3}
C {sky130_fd_pr/nfet_01v8.sym} 900 -50 0 0 {name=MNA3 L=0.15 W=0.42 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -80 0 0 {name=l21 lab=NA3}
C {lab_pin.sym} 880 -50 0 0 {name=l22 lab=QT3}
C {lab_pin.sym} 920 -20 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 920 -50 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 -200 0 0 {name=CA4 model=cap_mim_m3_1 W=1.25 L=1.25 MF=16 spiceprefix=X}
C {lab_pin.sym} 1200 -230 0 0 {name=l25 lab=A}
C {lab_pin.sym} 1200 -170 0 0 {name=l26 lab=NA4}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -50 0 0 {name=MNA4 L=0.15 W=0.42 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -80 0 0 {name=l27 lab=NA4}
C {lab_pin.sym} 1180 -50 0 0 {name=l28 lab=QT4}
C {lab_pin.sym} 1220 -20 0 0 {name=l29 lab=VSS}
C {lab_pin.sym} 1220 -50 0 0 {name=l30 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 300 0 0 {name=CB0 model=cap_mim_m3_1 W=1.25 L=1.25 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 270 0 0 {name=l31 lab=B}
C {lab_pin.sym} 0 330 0 0 {name=l32 lab=NB0}
C {sky130_fd_pr/nfet_01v8.sym} 0 450 0 0 {name=MNB0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 420 0 0 {name=l33 lab=NB0}
C {lab_pin.sym} -20 450 0 0 {name=l34 lab=QT0}
C {lab_pin.sym} 20 480 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 20 450 0 0 {name=l36 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 300 0 0 {name=CB1 model=cap_mim_m3_1 W=1.25 L=1.25 MF=2 spiceprefix=X}
C {lab_pin.sym} 300 270 0 0 {name=l37 lab=B}
C {lab_pin.sym} 300 330 0 0 {name=l38 lab=NB1}
C {sky130_fd_pr/nfet_01v8.sym} 300 450 0 0 {name=MNB1 L=0.15 W=0.42 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 420 0 0 {name=l39 lab=NB1}
C {lab_pin.sym} 280 450 0 0 {name=l40 lab=QT1}
C {lab_pin.sym} 320 480 0 0 {name=l41 lab=VSS}
C {lab_pin.sym} 320 450 0 0 {name=l42 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 300 0 0 {name=CB2 model=cap_mim_m3_1 W=1.25 L=1.25 MF=4 spiceprefix=X}
C {lab_pin.sym} 600 270 0 0 {name=l43 lab=B}
C {lab_pin.sym} 600 330 0 0 {name=l44 lab=NB2}
C {sky130_fd_pr/nfet_01v8.sym} 600 450 0 0 {name=MNB2 L=0.15 W=0.42 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 420 0 0 {name=l45 lab=NB2}
C {lab_pin.sym} 580 450 0 0 {name=l46 lab=QT2}
C {lab_pin.sym} 620 480 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 620 450 0 0 {name=l48 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 300 0 0 {name=CB3 model=cap_mim_m3_1 W=1.25 L=1.25 MF=8 spiceprefix=X}
C {lab_pin.sym} 900 270 0 0 {name=l49 lab=B}
C {lab_pin.sym} 900 330 0 0 {name=l50 lab=NB3}
C {sky130_fd_pr/nfet_01v8.sym} 900 450 0 0 {name=MNB3 L=0.15 W=0.42 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 420 0 0 {name=l51 lab=NB3}
C {lab_pin.sym} 880 450 0 0 {name=l52 lab=QT3}
C {lab_pin.sym} 920 480 0 0 {name=l53 lab=VSS}
C {lab_pin.sym} 920 450 0 0 {name=l54 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 300 0 0 {name=CB4 model=cap_mim_m3_1 W=1.25 L=1.25 MF=16 spiceprefix=X}
C {lab_pin.sym} 1200 270 0 0 {name=l55 lab=B}
C {lab_pin.sym} 1200 330 0 0 {name=l56 lab=NB4}
C {sky130_fd_pr/nfet_01v8.sym} 1200 450 0 0 {name=MNB4 L=0.15 W=0.42 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 420 0 0 {name=l57 lab=NB4}
C {lab_pin.sym} 1180 450 0 0 {name=l58 lab=QT4}
C {lab_pin.sym} 1220 480 0 0 {name=l59 lab=VSS}
C {lab_pin.sym} 1220 450 0 0 {name=l60 lab=VSS}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=A}
C {iopin.sym} -400 -570 0 0 {name=p2 lab=B}
C {ipin.sym} -400 -540 0 0 {name=p3 lab=QT0}
C {ipin.sym} -400 -510 0 0 {name=p4 lab=QT1}
C {ipin.sym} -400 -480 0 0 {name=p5 lab=QT2}
C {ipin.sym} -400 -450 0 0 {name=p6 lab=QT3}
C {ipin.sym} -400 -420 0 0 {name=p7 lab=QT4}
C {iopin.sym} -400 -390 0 0 {name=p8 lab=VDD}
C {iopin.sym} -400 -360 0 0 {name=p9 lab=VSS}
