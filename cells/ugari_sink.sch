v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ugari_sink: the current sink of one Ugari ring, with the main ring's trim (schematic sizes in um).
TOPOLOGY
- MNS: one large NMOS (24 x 20/1, gate VBNR from the bias cell, source VSS) sinks the whole current of the ring's four stages from
  their common node NS. The bias cell's diode MNR (8 x 20/1) sets VBNR, so the ring's current is 3 x the diode's (band and fine
  currents summed in the bias cell, shared by both rings: a band or VCTRL offset moves both rings alike).
- Trim: seven binary bits MNT0..MNT6 (2^k x 0.8/1 on VBNR), each switched at its drain by MNTS0..MNTS6 (2^k x 0.42/0.15, gate
  T0..T6). A code adds 0.8/480 of the fixed sink's current: 0.15 % of the ring's current at the middle code, 0 to 127 codes, so that
  the main ring's current moves by about -9.6 % to +9.5 % around the replica's fixed code 64 (about 0.6-0.7 of that in frequency:
  the diodes' static current does not scale with the code). Sized for the rings' mismatch: sigma 1.0 % of frequency (10 samples at
  tt, docs/ring.md), so +/-4 sigma needs +/-4 %. Bit k is 2^k copies of the LSB device, so the steps stay monotonic.
  A share of the ring's whole current at every band and VCTRL (the trim devices mirror the same VBNR), so the step in frequency
  is the same share at every band. The replica ring carries the same cell with T6 high and T0..T5 low (code 64).
SIZES AND WHY
- MNS 24 x 20/1 (480 um2): its area sets the rings' match (a threshold offset moves the current by about 2 dVt / Vov). L = 1 for low
  flicker noise and a high output resistance. W/L 480 keeps its saturation voltage low where the ring leaves least room.
  HEADROOM at ss, 1.71 V, -40 C (scratch transients of one ring with its bias cell and tap loads, 40 ns, averages over the last
  20 ns; vdsat from the kit's BSIM4 model): NS sits at 0.38-0.56 V; MNS vds - vdsat = 0.505 V (band 0, VCTRL 0.4 V), 0.433 V
  (band 7, 0.4 V), 0.318 V (band 15, 0.4 V) and 0.281 V (band 15, VCTRL 1.4 V, 966 uA, 933 MHz), the least; MNT6 within 4 mV of it.
  At least 100 mV to spare at every band.
- Trim LSB 0.8/1: the same L and current density as MNS, so its share follows MNS over the corners.
- Switches 0.42/0.15 per LSB: their drop at the trim devices' current stays under 10 mV, within the trim devices' saturation margin.
} -1400 -1450 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MNS L=1 W=20 nf=4 mult=24 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=NS}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=VBNR}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MNT0 L=1 W=0.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=TD0}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=VBNR}
C {lab_pin.sym} 220 30 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MNTS0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l9 lab=NS}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=T0}
C {lab_pin.sym} 420 30 0 0 {name=l11 lab=TD0}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MNT1 L=1 W=0.8 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l13 lab=TD1}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=VBNR}
C {lab_pin.sym} 620 30 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 620 0 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MNTS1 L=0.15 W=0.42 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l17 lab=NS}
C {lab_pin.sym} 780 0 0 0 {name=l18 lab=T1}
C {lab_pin.sym} 820 30 0 0 {name=l19 lab=TD1}
C {lab_pin.sym} 820 0 0 0 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=MNT2 L=1 W=0.8 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l21 lab=TD2}
C {lab_pin.sym} 980 0 0 0 {name=l22 lab=VBNR}
C {lab_pin.sym} 1020 30 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 1020 0 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MNTS2 L=0.15 W=0.42 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l25 lab=NS}
C {lab_pin.sym} 1180 0 0 0 {name=l26 lab=T2}
C {lab_pin.sym} 1220 30 0 0 {name=l27 lab=TD2}
C {lab_pin.sym} 1220 0 0 0 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=MNT3 L=1 W=0.8 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 0 {name=l29 lab=TD3}
C {lab_pin.sym} 1380 0 0 0 {name=l30 lab=VBNR}
C {lab_pin.sym} 1420 30 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 1420 0 0 0 {name=l32 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 250 0 0 {name=MNTS3 L=0.15 W=0.42 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 220 0 0 {name=l33 lab=NS}
C {lab_pin.sym} -20 250 0 0 {name=l34 lab=T3}
C {lab_pin.sym} 20 280 0 0 {name=l35 lab=TD3}
C {lab_pin.sym} 20 250 0 0 {name=l36 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 250 0 0 {name=MNT4 L=1 W=0.8 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 220 0 0 {name=l37 lab=TD4}
C {lab_pin.sym} 180 250 0 0 {name=l38 lab=VBNR}
C {lab_pin.sym} 220 280 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 220 250 0 0 {name=l40 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 250 0 0 {name=MNTS4 L=0.15 W=0.42 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 220 0 0 {name=l41 lab=NS}
C {lab_pin.sym} 380 250 0 0 {name=l42 lab=T4}
C {lab_pin.sym} 420 280 0 0 {name=l43 lab=TD4}
C {lab_pin.sym} 420 250 0 0 {name=l44 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 250 0 0 {name=MNT5 L=1 W=0.8 nf=1 mult=32 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 220 0 0 {name=l45 lab=TD5}
C {lab_pin.sym} 580 250 0 0 {name=l46 lab=VBNR}
C {lab_pin.sym} 620 280 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 620 250 0 0 {name=l48 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 250 0 0 {name=MNTS5 L=0.15 W=0.42 nf=1 mult=32 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 220 0 0 {name=l49 lab=NS}
C {lab_pin.sym} 780 250 0 0 {name=l50 lab=T5}
C {lab_pin.sym} 820 280 0 0 {name=l51 lab=TD5}
C {lab_pin.sym} 820 250 0 0 {name=l52 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 250 0 0 {name=MNT6 L=1 W=0.8 nf=1 mult=64 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 220 0 0 {name=l53 lab=TD6}
C {lab_pin.sym} 980 250 0 0 {name=l54 lab=VBNR}
C {lab_pin.sym} 1020 280 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 1020 250 0 0 {name=l56 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 250 0 0 {name=MNTS6 L=0.15 W=0.42 nf=1 mult=64 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 220 0 0 {name=l57 lab=NS}
C {lab_pin.sym} 1180 250 0 0 {name=l58 lab=T6}
C {lab_pin.sym} 1220 280 0 0 {name=l59 lab=TD6}
C {lab_pin.sym} 1220 250 0 0 {name=l60 lab=VSS}
C {iopin.sym} -700 -800 0 0 {name=p1 lab=NS}
C {ipin.sym} -700 -760 0 0 {name=p2 lab=VBNR}
C {ipin.sym} -700 -720 0 0 {name=p3 lab=T0}
C {ipin.sym} -700 -680 0 0 {name=p4 lab=T1}
C {ipin.sym} -700 -640 0 0 {name=p5 lab=T2}
C {ipin.sym} -700 -600 0 0 {name=p6 lab=T3}
C {ipin.sym} -700 -560 0 0 {name=p7 lab=T4}
C {ipin.sym} -700 -520 0 0 {name=p8 lab=T5}
C {ipin.sym} -700 -480 0 0 {name=p9 lab=T6}
C {iopin.sym} -700 -440 0 0 {name=p10 lab=VSS}
