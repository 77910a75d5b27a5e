v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ugari_delay: one differential stage of the Ugari ring (schematic sizes in um), fed from the ring's own current sink.
TOPOLOGY
- Two CMOS inverters: MP1/MN1 (INP -> OUTN) and MP2/MN2 (INN -> OUTP); PMOS sources on VDD, NMOS sources on NS, the ring's common
  sink node (ugari_sink, one per ring). OUTP-OUTN follows INP-INN: the stage is differentially non-inverting, the ring closes with one
  crossed connection.
- Cross-coupled pair MP3/MN3 (OUTN -> OUTP), MP4/MN4 (OUTP -> OUTN): keeps OUTP and OUTN complementary.
- Diode-connected inverters MP5/MN5 (on OUTP), MP6/MN6 (on OUTN): the COMMON-MODE load. For the common mode the pair and the diodes
  are both diodes (together 0.7 x the main inverter); for the differential mode the pair cancels half of the diodes.
- No current-setting device in the stage. The ring's frequency is set by the current of its sink (ugari_sink): one large saturated
  NMOS a ring, mirrored from the bias cell, so that the two rings' currents match to the sink's area and not to the small starve
  devices of every stage (those sat in triode and made the rings differ by 2-7 % in mismatch). With a fixed current I the stage's
  supply span VDD - NS settles where the ring draws I, so a threshold offset of a stage device moves the frequency by about
  dVt / (VDD - NS), three times less than a stage fed from a fixed voltage.
- No wire load in the schematic: the drawn stage's wires replace the estimate it carried (10 fF from each output to VSS and 2 fF
  between OUTP and OUTN, 14 fF effective a tap). The stage is drawn as part of the block ugari_rings (layout/ugari_rings.tcl), whose
  extracted netlist signoff simulates (signoff/rings.toml); the drawn stage's taps carry 13.43 fF of effective wire with the P-N
  coupling counted twice (sh layout/check.sh on commit 87fbf60, extracted layout), against the 22 fF at which the top band at ss,
  1.71 V, -40 C would fall under 800 MHz. LVS compares the drawing with this schematic, which may hold no ideal element.
SIZES AND WHY (L = 0.15: the switching devices need the speed; twice the minimum length (0.3) gave 517 against 955 MHz at 1 mA, ss, 1.71 V, -40 C, in scratch runs of one ring)
- Main inverters NMOS 4/0.15 (nfet_01v8_lvt, nf 2), PMOS 8/0.15 (nf 4): the top band must reach 880 MHz at ss, 1.71 V, -40 C with the
  sink still saturated with 100 mV to spare. The ring's span VDD - NS at a given frequency is set by the standard-threshold PMOS and
  the NMOS threshold at ss, cold: with standard-threshold NMOS (3/6) NS fell to 0.15 V at 880 MHz (scratch runs, ss, -40 C), with lvt
  NMOS 3/6 to 0.21 V, with lvt 4/8 to 0.235 V (ring-current sources from ideal references); with the bias cell and ugari_sink
  (diodes 0.35 x) NS stays at 0.38 V or more at every band and the top band reaches 933 MHz there (ugari_sink's headroom). Low-threshold NMOS here only, where the ring needs the speed.
- Cross-coupled pair 1.4/2.8 (0.35 x the main inverter) and diodes 1.4/2.8 (0.35 x). The diodes draw a static current from the
  ring's fixed sink current, so their thresholds move the current left for switching: with diodes of 0.7 x (2.8/5.6) the two rings
  differed by 2.99 % (sigma of 10 mismatch samples at tt), 48 % of it from the diode NMOS and 33 % from the pair's NMOS (sensitivity
  times the kit's threshold sigma, docs/ring.md); with diodes of 0.35 x, 1.0 % (scratch runs, same samples). Pair + diodes are
  0.7 x the main inverter, under the rule of the stage before (failure note 06); the common-mode latched pattern still starts at
  band 0 at ss_105C_1v71 and ff_n40C_1v89 (scratch runs; docs/ring.md). Standard-threshold NMOS in the pair and diodes (sigma 0.7 %)
  held the latched pattern at ss_105C_1v71, band 0: not used.
} -1400 -1450 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP1 L=0.15 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=INP}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=OUTN}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 0 0 0 {name=MN1 L=0.15 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=OUTN}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=INP}
C {lab_pin.sym} 220 30 0 0 {name=l7 lab=NS}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MP2 L=0.15 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=INN}
C {lab_pin.sym} 420 30 0 0 {name=l11 lab=OUTP}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 0 0 0 {name=MN2 L=0.15 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l13 lab=OUTP}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=INN}
C {lab_pin.sym} 620 30 0 0 {name=l15 lab=NS}
C {lab_pin.sym} 620 0 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MP3 L=0.15 W=2.8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 780 0 0 0 {name=l18 lab=OUTN}
C {lab_pin.sym} 820 30 0 0 {name=l19 lab=OUTP}
C {lab_pin.sym} 820 0 0 0 {name=l20 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 0 0 0 {name=MN3 L=0.15 W=1.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l21 lab=OUTP}
C {lab_pin.sym} 980 0 0 0 {name=l22 lab=OUTN}
C {lab_pin.sym} 1020 30 0 0 {name=l23 lab=NS}
C {lab_pin.sym} 1020 0 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MP4 L=0.15 W=2.8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} 1180 0 0 0 {name=l26 lab=OUTP}
C {lab_pin.sym} 1220 30 0 0 {name=l27 lab=OUTN}
C {lab_pin.sym} 1220 0 0 0 {name=l28 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 0 0 0 {name=MN4 L=0.15 W=1.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 0 {name=l29 lab=OUTN}
C {lab_pin.sym} 1380 0 0 0 {name=l30 lab=OUTP}
C {lab_pin.sym} 1420 30 0 0 {name=l31 lab=NS}
C {lab_pin.sym} 1420 0 0 0 {name=l32 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 250 0 0 {name=MP5 L=0.15 W=2.8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 220 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} -20 250 0 0 {name=l34 lab=OUTP}
C {lab_pin.sym} 20 280 0 0 {name=l35 lab=OUTP}
C {lab_pin.sym} 20 250 0 0 {name=l36 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 250 0 0 {name=MN5 L=0.15 W=1.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 220 0 0 {name=l37 lab=OUTP}
C {lab_pin.sym} 180 250 0 0 {name=l38 lab=OUTP}
C {lab_pin.sym} 220 280 0 0 {name=l39 lab=NS}
C {lab_pin.sym} 220 250 0 0 {name=l40 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 250 0 0 {name=MP6 L=0.15 W=2.8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 220 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} 380 250 0 0 {name=l42 lab=OUTN}
C {lab_pin.sym} 420 280 0 0 {name=l43 lab=OUTN}
C {lab_pin.sym} 420 250 0 0 {name=l44 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 250 0 0 {name=MN6 L=0.15 W=1.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 220 0 0 {name=l45 lab=OUTN}
C {lab_pin.sym} 580 250 0 0 {name=l46 lab=OUTN}
C {lab_pin.sym} 620 280 0 0 {name=l47 lab=NS}
C {lab_pin.sym} 620 250 0 0 {name=l48 lab=VSS}
C {ipin.sym} -700 -800 0 0 {name=p1 lab=INP}
C {ipin.sym} -700 -760 0 0 {name=p2 lab=INN}
C {opin.sym} -700 -720 0 0 {name=p3 lab=OUTP}
C {opin.sym} -700 -680 0 0 {name=p4 lab=OUTN}
C {iopin.sym} -700 -640 0 0 {name=p5 lab=NS}
C {iopin.sym} -700 -600 0 0 {name=p6 lab=VDD}
C {iopin.sym} -700 -560 0 0 {name=p7 lab=VSS}
