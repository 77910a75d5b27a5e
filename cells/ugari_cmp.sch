v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ugari_cmp: clocked comparator, StrongARM latch with an SR latch output. OUT = 1 when INP > INN,
decided at CLK's rising edge and held through CLK's low phase.
TOPOLOGY: CLK low (reset): MR1..MR4 precharge ON, OP, XA, XB to VDD, the tail MT is off: no path
from VDD to VSS, leakage only. CLK high: MT pulls TS down, the input pair M1 (INP) / M2 (INN)
discharges XA / XB, the cross-coupled NMOS M3 / M4 (sources on XA / XB) and PMOS M5 / M6
regenerate ON / OP to the rails: INP > INN discharges XA, and so ON, faster, so ON falls and OP
stays high. ON and OP each drive one equal inverter (SX = not ON, RX = not OP: the latch nodes
see a load that does not depend on the stored state; a NAND SR latch on ON / OP directly would
load them by its state, a hysteresis: failure note 210), skewed low (Wn 1 / Wp 0.42: threshold
about 0.65 V) so that the common dip of ON and OP before they part does not raise both SX and RX
(failure note 212). SR latch of two NOR2 (QS = NOR(RX, QR), QR = NOR(SX, QS)): SX high sets QS,
RX high resets it, both low in reset hold it. OUT = not QR (= QS) through an inverter; QD, an
equal inverter on QS, balances the latch's two outputs.
SIZES: input pair W 8 um (2 fingers) L 1 um: the kit's Vth mismatch (3.36 mV um / sqrt(W L) a
device) gives about 1.7 mV sigma for the pair, against the aim of 6 mV at three sigma with the
latch devices' share; L 1 um gives that area at 8 um of width. Latch M3 / M4 nfet 2 / 0.5 um and
M5 / M6 pfet 2 / 0.5 um: W L 1 um2, their mismatch divided by the pair's gain before they
regenerate. Tail MT 4 / 0.15 um: strong against the pair, so the integration starts with the
edge. Reset PMOS 1 / 0.15 um: ON, OP, XA, XB back at VDD well within the low phase. Inverters,
NOR2 and output 0.42-1.68 um minimum-length logic: OUT drives the logic's synchroniser input and
its wire (about 5 fF).
CW*: estimated wire loads, plain capacitors by intent.} -600 -1600 0 0 0.3 0.3 {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=INP}
C {ipin.sym} -600 -370 0 0 {name=p2 lab=INN}
C {ipin.sym} -600 -340 0 0 {name=p3 lab=CLK}
C {opin.sym} -600 -310 0 0 {name=p4 lab=OUT}
C {iopin.sym} -600 -280 0 0 {name=p5 lab=VDD}
C {iopin.sym} -600 -250 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=MT L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 270 0 0 {name=l1 lab=TS}
C {lab_pin.sym} 420 330 0 0 {name=l2 lab=VSS}
C {lab_pin.sym} 380 300 0 0 {name=l3 lab=CLK}
C {lab_pin.sym} 420 300 0 0 {name=l4 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 150 0 0 {name=M1 L=1 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 120 0 0 {name=l5 lab=XA}
C {lab_pin.sym} 220 180 0 0 {name=l6 lab=TS}
C {lab_pin.sym} 180 150 0 0 {name=l7 lab=INP}
C {lab_pin.sym} 220 150 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 150 0 0 {name=M2 L=1 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 120 0 0 {name=l9 lab=XB}
C {lab_pin.sym} 620 180 0 0 {name=l10 lab=TS}
C {lab_pin.sym} 580 150 0 0 {name=l11 lab=INN}
C {lab_pin.sym} 620 150 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=M3 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l13 lab=ON}
C {lab_pin.sym} 220 30 0 0 {name=l14 lab=XA}
C {lab_pin.sym} 180 0 0 0 {name=l15 lab=OP}
C {lab_pin.sym} 220 0 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M4 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l17 lab=OP}
C {lab_pin.sym} 620 30 0 0 {name=l18 lab=XB}
C {lab_pin.sym} 580 0 0 0 {name=l19 lab=ON}
C {lab_pin.sym} 620 0 0 0 {name=l20 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 -150 0 0 {name=M5 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -120 0 0 {name=l21 lab=ON}
C {lab_pin.sym} 220 -180 0 0 {name=l22 lab=VDD}
C {lab_pin.sym} 180 -150 0 0 {name=l23 lab=OP}
C {lab_pin.sym} 220 -150 0 0 {name=l24 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 -150 0 0 {name=M6 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -120 0 0 {name=l25 lab=OP}
C {lab_pin.sym} 620 -180 0 0 {name=l26 lab=VDD}
C {lab_pin.sym} 580 -150 0 0 {name=l27 lab=ON}
C {lab_pin.sym} 620 -150 0 0 {name=l28 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 -150 0 0 {name=MR1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -120 0 0 {name=l29 lab=ON}
C {lab_pin.sym} 20 -180 0 0 {name=l30 lab=VDD}
C {lab_pin.sym} -20 -150 0 0 {name=l31 lab=CLK}
C {lab_pin.sym} 20 -150 0 0 {name=l32 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 800 -150 0 0 {name=MR2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -120 0 0 {name=l33 lab=OP}
C {lab_pin.sym} 820 -180 0 0 {name=l34 lab=VDD}
C {lab_pin.sym} 780 -150 0 0 {name=l35 lab=CLK}
C {lab_pin.sym} 820 -150 0 0 {name=l36 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MR3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l37 lab=XA}
C {lab_pin.sym} 20 -30 0 0 {name=l38 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l39 lab=CLK}
C {lab_pin.sym} 20 0 0 0 {name=l40 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MR4 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 30 0 0 {name=l41 lab=XB}
C {lab_pin.sym} 820 -30 0 0 {name=l42 lab=VDD}
C {lab_pin.sym} 780 0 0 0 {name=l43 lab=CLK}
C {lab_pin.sym} 820 0 0 0 {name=l44 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -450 0 0 {name=MPBS L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -420 0 0 {name=l45 lab=SX}
C {lab_pin.sym} 1020 -480 0 0 {name=l46 lab=VDD}
C {lab_pin.sym} 980 -450 0 0 {name=l47 lab=ON}
C {lab_pin.sym} 1020 -450 0 0 {name=l48 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -300 0 0 {name=MNBS L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -330 0 0 {name=l49 lab=SX}
C {lab_pin.sym} 1020 -270 0 0 {name=l50 lab=VSS}
C {lab_pin.sym} 980 -300 0 0 {name=l51 lab=ON}
C {lab_pin.sym} 1020 -300 0 0 {name=l52 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -450 0 0 {name=MPBR L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -420 0 0 {name=l53 lab=RX}
C {lab_pin.sym} 1220 -480 0 0 {name=l54 lab=VDD}
C {lab_pin.sym} 1180 -450 0 0 {name=l55 lab=OP}
C {lab_pin.sym} 1220 -450 0 0 {name=l56 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -300 0 0 {name=MNBR L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -330 0 0 {name=l57 lab=RX}
C {lab_pin.sym} 1220 -270 0 0 {name=l58 lab=VSS}
C {lab_pin.sym} 1180 -300 0 0 {name=l59 lab=OP}
C {lab_pin.sym} 1220 -300 0 0 {name=l60 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -150 0 0 {name=MPS1 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -120 0 0 {name=l61 lab=PS1}
C {lab_pin.sym} 1020 -180 0 0 {name=l62 lab=VDD}
C {lab_pin.sym} 980 -150 0 0 {name=l63 lab=RX}
C {lab_pin.sym} 1020 -150 0 0 {name=l64 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=MPS2 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 30 0 0 {name=l65 lab=QS}
C {lab_pin.sym} 1020 -30 0 0 {name=l66 lab=PS1}
C {lab_pin.sym} 980 0 0 0 {name=l67 lab=QR}
C {lab_pin.sym} 1020 0 0 0 {name=l68 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 150 0 0 {name=MNS1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 120 0 0 {name=l69 lab=QS}
C {lab_pin.sym} 1020 180 0 0 {name=l70 lab=VSS}
C {lab_pin.sym} 980 150 0 0 {name=l71 lab=RX}
C {lab_pin.sym} 1020 150 0 0 {name=l72 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 150 0 0 {name=MNS2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 120 0 0 {name=l73 lab=QS}
C {lab_pin.sym} 1220 180 0 0 {name=l74 lab=VSS}
C {lab_pin.sym} 1180 150 0 0 {name=l75 lab=QR}
C {lab_pin.sym} 1220 150 0 0 {name=l76 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -150 0 0 {name=MPR1 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -120 0 0 {name=l77 lab=PR1}
C {lab_pin.sym} 1420 -180 0 0 {name=l78 lab=VDD}
C {lab_pin.sym} 1380 -150 0 0 {name=l79 lab=SX}
C {lab_pin.sym} 1420 -150 0 0 {name=l80 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1400 0 0 0 {name=MPR2 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 30 0 0 {name=l81 lab=QR}
C {lab_pin.sym} 1420 -30 0 0 {name=l82 lab=PR1}
C {lab_pin.sym} 1380 0 0 0 {name=l83 lab=QS}
C {lab_pin.sym} 1420 0 0 0 {name=l84 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1400 150 0 0 {name=MNR1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 120 0 0 {name=l85 lab=QR}
C {lab_pin.sym} 1420 180 0 0 {name=l86 lab=VSS}
C {lab_pin.sym} 1380 150 0 0 {name=l87 lab=SX}
C {lab_pin.sym} 1420 150 0 0 {name=l88 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 150 0 0 {name=MNR2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 120 0 0 {name=l89 lab=QR}
C {lab_pin.sym} 1620 180 0 0 {name=l90 lab=VSS}
C {lab_pin.sym} 1580 150 0 0 {name=l91 lab=QS}
C {lab_pin.sym} 1620 150 0 0 {name=l92 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -150 0 0 {name=MPO L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -120 0 0 {name=l93 lab=OUT}
C {lab_pin.sym} 1820 -180 0 0 {name=l94 lab=VDD}
C {lab_pin.sym} 1780 -150 0 0 {name=l95 lab=QR}
C {lab_pin.sym} 1820 -150 0 0 {name=l96 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=MNO L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l97 lab=OUT}
C {lab_pin.sym} 1820 30 0 0 {name=l98 lab=VSS}
C {lab_pin.sym} 1780 0 0 0 {name=l99 lab=QR}
C {lab_pin.sym} 1820 0 0 0 {name=l100 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -150 0 0 {name=MPD L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -120 0 0 {name=l101 lab=QD}
C {lab_pin.sym} 2020 -180 0 0 {name=l102 lab=VDD}
C {lab_pin.sym} 1980 -150 0 0 {name=l103 lab=QS}
C {lab_pin.sym} 2020 -150 0 0 {name=l104 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=MND L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l105 lab=QD}
C {lab_pin.sym} 2020 30 0 0 {name=l106 lab=VSS}
C {lab_pin.sym} 1980 0 0 0 {name=l107 lab=QS}
C {lab_pin.sym} 2020 0 0 0 {name=l108 lab=VSS}
C {capa.sym} 0 500 0 0 {name=CWXA m=1 value=0.5f footprint=1206 device="estimated wire load: estimated wire load"}
C {lab_pin.sym} 0 470 0 0 {name=l109 lab=XA}
C {lab_pin.sym} 0 530 0 0 {name=l110 lab=VSS}
C {capa.sym} 200 500 0 0 {name=CWXB m=1 value=0.5f footprint=1206 device="estimated wire load: estimated wire load"}
C {lab_pin.sym} 200 470 0 0 {name=l111 lab=XB}
C {lab_pin.sym} 200 530 0 0 {name=l112 lab=VSS}
C {capa.sym} 400 500 0 0 {name=CWON m=1 value=0.5f footprint=1206 device="estimated wire load: estimated wire load"}
C {lab_pin.sym} 400 470 0 0 {name=l113 lab=ON}
C {lab_pin.sym} 400 530 0 0 {name=l114 lab=VSS}
C {capa.sym} 600 500 0 0 {name=CWOP m=1 value=0.5f footprint=1206 device="estimated wire load: estimated wire load"}
C {lab_pin.sym} 600 470 0 0 {name=l115 lab=OP}
C {lab_pin.sym} 600 530 0 0 {name=l116 lab=VSS}
C {capa.sym} 800 500 0 0 {name=CWTS m=1 value=0.5f footprint=1206 device="estimated wire load: estimated wire load"}
C {lab_pin.sym} 800 470 0 0 {name=l117 lab=TS}
C {lab_pin.sym} 800 530 0 0 {name=l118 lab=VSS}
C {capa.sym} 1000 500 0 0 {name=CWSX m=1 value=0.5f footprint=1206 device="estimated wire load: estimated wire load"}
C {lab_pin.sym} 1000 470 0 0 {name=l119 lab=SX}
C {lab_pin.sym} 1000 530 0 0 {name=l120 lab=VSS}
C {capa.sym} 1200 500 0 0 {name=CWRX m=1 value=0.5f footprint=1206 device="estimated wire load: estimated wire load"}
C {lab_pin.sym} 1200 470 0 0 {name=l121 lab=RX}
C {lab_pin.sym} 1200 530 0 0 {name=l122 lab=VSS}
C {capa.sym} 1400 500 0 0 {name=CWQS m=1 value=0.5f footprint=1206 device="estimated wire load: estimated wire load"}
C {lab_pin.sym} 1400 470 0 0 {name=l123 lab=QS}
C {lab_pin.sym} 1400 530 0 0 {name=l124 lab=VSS}
C {capa.sym} 1600 500 0 0 {name=CWQR m=1 value=0.5f footprint=1206 device="estimated wire load: estimated wire load"}
C {lab_pin.sym} 1600 470 0 0 {name=l125 lab=QR}
C {lab_pin.sym} 1600 530 0 0 {name=l126 lab=VSS}
C {capa.sym} 1800 500 0 0 {name=CWQD m=1 value=0.5f footprint=1206 device="estimated wire load: estimated wire load"}
C {lab_pin.sym} 1800 470 0 0 {name=l127 lab=QD}
C {lab_pin.sym} 1800 530 0 0 {name=l128 lab=VSS}
