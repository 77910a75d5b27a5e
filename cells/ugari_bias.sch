v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ugari_bias: reference current, the rings' sink bias from the band code and VCTRL, charge-pump bias (schematic sizes in um).
TOPOLOGY
- Reference: VDD -> MPEN (EN switch) -> RREF (res_xhigh_po_0p35, L 2.85) -> MNREF (NMOS diode, 2 units of 1/0.3) = VBNC.
  A resistor-referenced mirror, not a beta multiplier: I = (VDD - Vgs)/R; it needs no start-up circuit and has no second operating
  point. CDN (MIM 20x20) filters VBNC.
- VBPD: MNMC (8 units of 1/0.3: 4 x MNREF's current) into the PMOS diode MPDC (8 units of 2/0.3). VBPC, the gate line of every PMOS
  mirror (offset, band, pump bias), is VBPD through the low-pass RF (res_xhigh_po_0p35, L 15) and CDP (MIM 50x50, to VDD): no DC
  current flows in RF, so
  VBPC = VBPD and every mirror ratio holds, while the noise of MNREF, MNMC and MPDC (the reference's flicker) reaches the mirrors
  only below the filter's pole, where the replica loop takes it out of both rings.
- Start-up of the filter: EN through RDLY (res_xhigh_po_0p35, L 50) into CDLY (MIM 20x20) = ENDL; the inverter MPSI/MNSI gives SUX,
  high while ENDL is low, and the NMOS MNSU (gate SUX) shorts RF then: after EN rises, VBPC follows VBPD at the diode's speed until
  ENDL crosses the inverter's threshold (about 0.2 us), then RF and CDP filter. ENDL rises slowly (RDLY) and falls at once: MNDR
  (NMOS, gate ENB) empties CDLY within 1.2 to 1.6 ns of EN's fall, so MNSU is on through every standby and, after every wake, for
  ENDL's whole delay, however short the standby was (one REF cycle or more: the logic holds EN low for whole REF cycles).
  MNSU is an NMOS because VBPC sits at 0.4 to 0.8 V, below a PMOS switch's threshold from either rail.
- The control path VCTRL -> MNVI -> MPDF -> MPF -> MNR -> VBNR has no filter: the loop sees only its own poles (above 40 MHz).
- CPB: MPCP (PMOS 0.52/0.3 on VBPC) feeds the NMOS diode MNCPB (2/1): the charge pump mirrors CPB. MPCP sets the loop's
  gain: 0.52 um puts the loop bandwidth of the 640 and 800 MHz points of every corner near 2 MHz (loopgain bench).
- Band and offset current: PMOS units 2/0.3 on VBPC (each about half the reference current), offset MPO (2 units, always on) and band
  MPB0..MPB3 (1, 2, 4, 8 units) switched at their drains by MPS0..MPS3 (gate BANDkB, local inverters MPIk/MNIk), BAND0 the LSB.
- Fine: source-degenerated V-to-I. MNVI (8/1, gate VCTRL) with RVI (res_xhigh_po_0p35, L 5.9) in its source, through MNENF into the
  PMOS diode MPDF (1 unit 2/0.3) = VBPF, copied by MPF (4 units) into the sum.
- The sum of offset, band and fine currents flows into the NMOS diode MNR (5 x 20/1) = VBNR, the gate of both rings' sinks
  (ugari_sink: 24 x 20/1 each, so each ring carries 4.8 x the sum). Band and VCTRL are summed here, once, for both rings: the band
  weights' mismatch moves both rings alike, and the rings differ only by their sinks and stages.
- EN low: ENB = VDD; MPEN and MNENF open the reference and V-to-I branches; MNOFFC, MNOFFR, MNOFFCP pull VBNC, VBNR, CPB to VSS;
  MPOFFC, MPOFFF pull VBPD, VBPF to VDD, and VBPC follows VBPD through RF and MNSU; MNDR pulls ENDL to VSS (RDLY to EN, low, as
  well), MPSI pulls SUX to VDD. No current flows in standby but leakage, and the rings stop with their sinks off.
SIZES AND WHY
- Units L 0.3 for matching; the reference's flicker is filtered by RF/CDP. Ratios by device count. Offset 2 units: the lowest band stays under 580 MHz at ff,
  1.89 V, 105 C. Fine 4 units (the fine diode carries about 11.5 uA at VCTRL 1.4 V at tt, a band unit about 18 uA): the fine range
  exceeds one band step, for the bands' overlap.
- Band switches 2/0.15 x 2^k (PMOS). HEADROOM at ss, 1.71 V, -40 C, band 15 (scratch operating points of the first sink-fed stage;
  the filter RF/CDP carries no DC current and MPDC carries the units' current density as before, so they hold: VBNR 0.7455 / 0.7496 /
  0.7553 V at VCTRL 0.4 / 0.9 / 1.4 V with both rings' sinks, scratch operating points of this cell): VBNR 0.74-0.75 V; MPB3
  vds - vdsat 0.315 V (the switch MPS3 in series takes 0.42 V and stays saturated itself), MPO 0.74 V, MPF 0.78 V, MNR 0.65 V.
  MNVI, the V-to-I, keeps 0.32 V at VCTRL 0.9 V but leaves saturation above about 1.2 V there (vds 0.02 V at 1.4 V: the PMOS diode
  MPDF takes 1.2 V at ss, cold), which ends the fine range near 1.2 V at that corner, as in the stage before.
- SUPPLY: the reference current (VDD - Vgs)/R follows VDD, and the rings, fed by current, follow the reference: at about 800 MHz
  the ring's frequency moves by 787 MHz/V (95 %/V) at tt_025C_1v80 (band 7, VCTRL 0.90 V), 758 MHz/V (95 %/V) at ss_105C_1v71
  (band 9, 0.91 V), 687 MHz/V (83 %/V) at ff_n40C_1v89 (band 4, 0.87 V); VDD +/-50 mV, scratch transients of one ring, schematic.
  The replica loop takes out what is slower than its bandwidth; faster supply noise reaches both rings' frequency.
- MNR 5 x 20/1: L 1 as the sinks, so the ratio 4.8 holds over the corners. 5 units, not 6: the drawn rings
  (extracted) ran 16-17 % slower than the schematic at one VBNR, and with 6 units (ratio 4) the top band reached
  only 800.6 MHz at ss_105C_1v71, -40 C, VCTRL 1.4 V (the tuning bench on the extraction; failure note 207); the
  ratio 4.8 gives every band 20 % more current and leaves the lowest band far under 640 MHz; VBNR's pole (the sinks' gates, about 8 pF, against MNR's
  transconductance) lies above 40 MHz by estimate, far above the 2 MHz loop bandwidth.
- MNVI 8/1: long and wide for low flicker noise (its noise is the VCTRL-referred noise of both rings) and a Vgs near threshold.
- RF 15 (about 110 kohm) and CDP 50x50 (about 5.1 pF, with the mirrors' gates about 5.2 pF): the pole from VBPD to VBNR lies near
  280 kHz at tt (a scratch ac run of the cell, band 15), a decade below the replica loop's 2 MHz bandwidth, so that the reference's noise is filtered in the 2 to 8 MHz gap
  between the loop's bandwidth and the main ring's injection tracking pole (about 8 MHz), where neither removes a noise common to
  both rings. A larger RC gains little: what is left is MNR's thermal noise (the sinks mirror it 4.8 x) and the mirrors' own units.
- CDP large against the band units' gates: a band unit switched on or off moves its channel charge onto VBPC, and the filter gives
  that charge back only with its time constant (about 0.6 us); with 5.1 pF a step of one code leaves under 0.2 % after 20 ns.
- MNMC and MPDC 4 x the reference (about 144 uA at tt; the cell draws 389 uA at tt, band 7, against
  274 uA with a 1:1 copy, a scratch operating point): at EN, MNMC alone pulls CDP down from
  VDD, and 4 x the current slews the 5.1 pF as fast as a 1:1 copy slewed 1.27 pF (about 50 ns); MPDC keeps the units' current density.
- MPOFFC pulls VBPD, not VBPC: at 105 C, ff, its off-state leakage into the filtered node would offset VBPC through RF.
- RDLY 50 (about 369 kohm) and CDLY 20x20 (about 0.81 pF): ENDL's time constant is 0.3 us, so MNSU opens about 0.2 us after EN,
  after VBPC has slewed and settled at every corner; MNSU 2/0.15 shorts RF against 5.1 pF within about 10 ns, and the slow fall of
  SUX keeps its charge injection into CDP small.
- MNDR 2/0.15: SUX high 1.2 to 1.6 ns after EN falls at tt, ss and ff at -40 and 105 C (0.42/0.15: 3.6 to 9 ns, and 1/0.15: 3.4 ns
  at ss, 105 C, where a standby of 3 ns then left the sink current 1 % low for over 1.4 us). A standby shorter than that moves VBPC
  by RF alone, a few mV. Without MNDR, RDLY alone emptied CDLY: a standby shorter than ENDL's fall to the inverter's threshold
  (173 to 288 ns over the corners) never turned MNSU on, VBPC rose through RF towards VDD and came back through RF alone, and the
  sink current was still 1 to 3 % low 1.5 us after EN (failure note 243). Off in operation, its leakage drops under 1 mV on RDLY.
- AFTER A STANDBY OF L (scratch transients of this cell with both rings' sinks on VBNR, NS held at 0.45 V, and the pump on CPB, at
  tt_025C_1v80, ss_105C_1v71, ff_n40C_1v89, ss 1.71 V -40 C and ff 1.89 V 105 C): for L of 3 ns to 500 ns the sink current is
  within 1 % 41 to 159 ns after EN rises and within 0.2 % after 51 to 191 ns; the bench model measures it at each corner (wake).
- SETTLING (scratch transients of this cell with both rings' sinks on VBNR, NS held, the sink current read, at tt, ss and ff at -40
  and 105 C and at the resistor and capacitor corners): after EN the sink current is within 1 % in
  93 to 165 ns and within 0.2 % in 102 to 191 ns at band 7, within 1 % in 125 to 214 ns at band 0 (126 to 187 ns without the filter
  at ff and ss, -40 C: VBNR's own slew at the lowest current); after a step of one code (7 to 8 and back, every switch toggles) within 1 % in 6 to 10 ns
  and within 0.2 % in 11 to 17 ns, as without the filter; a jump 0 to 15 (a register override; the band search steps one code)
  within 1 % in 11 to 15 ns, 0.6 to 0.7 % left after 80 ns, within 0.2 % after 0.6 to 0.9 us.
- The band search waits T_EN and T_PRE (at least 1.4 us) after EN. After standby the loop closes after T_EN (0.16 to 0.2 us): VBNR
  is then within 1 % at band 7; at band 0, ss, -40 C, res and cap high, 3.6 % off at 0.2 us (0.3 % without the filter) and within
  1 % 27 ns later than without it, which the loop pulls in before the lock windows that follow T_RELOCK.
- EN switches minimum size (0.42/0.84); MPEN 2/0.15 and MNENF 2/0.15 with a small drop.
} -1400 -1450 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPI L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=EN}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=ENB}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MNI L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=ENB}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=EN}
C {lab_pin.sym} 220 30 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MPEN L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=ENB}
C {lab_pin.sym} 420 30 0 0 {name=l11 lab=RTOP}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=VDD}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 600 0 0 0 {name=RREF L=2.85 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 600 -30 0 0 {name=l13 lab=RTOP}
C {lab_pin.sym} 600 30 0 0 {name=l14 lab=VBNC}
C {lab_pin.sym} 580 0 0 0 {name=l15 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MNREF L=0.3 W=1.0 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l16 lab=VBNC}
C {lab_pin.sym} 780 0 0 0 {name=l17 lab=VBNC}
C {lab_pin.sym} 820 30 0 0 {name=l18 lab=VSS}
C {lab_pin.sym} 820 0 0 0 {name=l19 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=MNOFFC L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l20 lab=VBNC}
C {lab_pin.sym} 980 0 0 0 {name=l21 lab=ENB}
C {lab_pin.sym} 1020 30 0 0 {name=l22 lab=VSS}
C {lab_pin.sym} 1020 0 0 0 {name=l23 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 0 0 0 {name=CDN model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 0 {name=l24 lab=VBNC}
C {lab_pin.sym} 1200 30 0 0 {name=l25 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=MNMC L=0.3 W=1.0 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 0 {name=l26 lab=VBPD}
C {lab_pin.sym} 1380 0 0 0 {name=l27 lab=VBNC}
C {lab_pin.sym} 1420 30 0 0 {name=l28 lab=VSS}
C {lab_pin.sym} 1420 0 0 0 {name=l29 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 250 0 0 {name=MPDC L=0.3 W=2.0 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 220 0 0 {name=l30 lab=VDD}
C {lab_pin.sym} -20 250 0 0 {name=l31 lab=VBPD}
C {lab_pin.sym} 20 280 0 0 {name=l32 lab=VBPD}
C {lab_pin.sym} 20 250 0 0 {name=l33 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 250 0 0 {name=MPOFFC L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 220 0 0 {name=l34 lab=VDD}
C {lab_pin.sym} 180 250 0 0 {name=l35 lab=EN}
C {lab_pin.sym} 220 280 0 0 {name=l36 lab=VBPD}
C {lab_pin.sym} 220 250 0 0 {name=l37 lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 250 0 0 {name=CDP model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 220 0 0 {name=l38 lab=VDD}
C {lab_pin.sym} 400 280 0 0 {name=l39 lab=VBPC}
C {sky130_fd_pr/pfet_01v8.sym} 600 250 0 0 {name=MPCP L=0.3 W=0.52 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 220 0 0 {name=l40 lab=VDD}
C {lab_pin.sym} 580 250 0 0 {name=l41 lab=VBPC}
C {lab_pin.sym} 620 280 0 0 {name=l42 lab=CPB}
C {lab_pin.sym} 620 250 0 0 {name=l43 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 250 0 0 {name=MNCPB L=1.0 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 220 0 0 {name=l44 lab=CPB}
C {lab_pin.sym} 780 250 0 0 {name=l45 lab=CPB}
C {lab_pin.sym} 820 280 0 0 {name=l46 lab=VSS}
C {lab_pin.sym} 820 250 0 0 {name=l47 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 250 0 0 {name=MNOFFCP L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 220 0 0 {name=l48 lab=CPB}
C {lab_pin.sym} 980 250 0 0 {name=l49 lab=ENB}
C {lab_pin.sym} 1020 280 0 0 {name=l50 lab=VSS}
C {lab_pin.sym} 1020 250 0 0 {name=l51 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 250 0 0 {name=MPO L=0.3 W=2.0 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 220 0 0 {name=l52 lab=VDD}
C {lab_pin.sym} 1180 250 0 0 {name=l53 lab=VBPC}
C {lab_pin.sym} 1220 280 0 0 {name=l54 lab=VBNR}
C {lab_pin.sym} 1220 250 0 0 {name=l55 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1400 250 0 0 {name=MPI0 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 220 0 0 {name=l56 lab=VDD}
C {lab_pin.sym} 1380 250 0 0 {name=l57 lab=BAND0}
C {lab_pin.sym} 1420 280 0 0 {name=l58 lab=BAND0B}
C {lab_pin.sym} 1420 250 0 0 {name=l59 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=MNI0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 470 0 0 {name=l60 lab=BAND0B}
C {lab_pin.sym} -20 500 0 0 {name=l61 lab=BAND0}
C {lab_pin.sym} 20 530 0 0 {name=l62 lab=VSS}
C {lab_pin.sym} 20 500 0 0 {name=l63 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 500 0 0 {name=MPB0 L=0.3 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 470 0 0 {name=l64 lab=VDD}
C {lab_pin.sym} 180 500 0 0 {name=l65 lab=VBPC}
C {lab_pin.sym} 220 530 0 0 {name=l66 lab=BD0}
C {lab_pin.sym} 220 500 0 0 {name=l67 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 500 0 0 {name=MPS0 L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 470 0 0 {name=l68 lab=BD0}
C {lab_pin.sym} 380 500 0 0 {name=l69 lab=BAND0B}
C {lab_pin.sym} 420 530 0 0 {name=l70 lab=VBNR}
C {lab_pin.sym} 420 500 0 0 {name=l71 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 500 0 0 {name=MPI1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 470 0 0 {name=l72 lab=VDD}
C {lab_pin.sym} 580 500 0 0 {name=l73 lab=BAND1}
C {lab_pin.sym} 620 530 0 0 {name=l74 lab=BAND1B}
C {lab_pin.sym} 620 500 0 0 {name=l75 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 500 0 0 {name=MNI1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 470 0 0 {name=l76 lab=BAND1B}
C {lab_pin.sym} 780 500 0 0 {name=l77 lab=BAND1}
C {lab_pin.sym} 820 530 0 0 {name=l78 lab=VSS}
C {lab_pin.sym} 820 500 0 0 {name=l79 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 500 0 0 {name=MPB1 L=0.3 W=2.0 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 470 0 0 {name=l80 lab=VDD}
C {lab_pin.sym} 980 500 0 0 {name=l81 lab=VBPC}
C {lab_pin.sym} 1020 530 0 0 {name=l82 lab=BD1}
C {lab_pin.sym} 1020 500 0 0 {name=l83 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1200 500 0 0 {name=MPS1 L=0.15 W=2.0 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 470 0 0 {name=l84 lab=BD1}
C {lab_pin.sym} 1180 500 0 0 {name=l85 lab=BAND1B}
C {lab_pin.sym} 1220 530 0 0 {name=l86 lab=VBNR}
C {lab_pin.sym} 1220 500 0 0 {name=l87 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1400 500 0 0 {name=MPI2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 470 0 0 {name=l88 lab=VDD}
C {lab_pin.sym} 1380 500 0 0 {name=l89 lab=BAND2}
C {lab_pin.sym} 1420 530 0 0 {name=l90 lab=BAND2B}
C {lab_pin.sym} 1420 500 0 0 {name=l91 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 750 0 0 {name=MNI2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 720 0 0 {name=l92 lab=BAND2B}
C {lab_pin.sym} -20 750 0 0 {name=l93 lab=BAND2}
C {lab_pin.sym} 20 780 0 0 {name=l94 lab=VSS}
C {lab_pin.sym} 20 750 0 0 {name=l95 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 750 0 0 {name=MPB2 L=0.3 W=2.0 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 720 0 0 {name=l96 lab=VDD}
C {lab_pin.sym} 180 750 0 0 {name=l97 lab=VBPC}
C {lab_pin.sym} 220 780 0 0 {name=l98 lab=BD2}
C {lab_pin.sym} 220 750 0 0 {name=l99 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 750 0 0 {name=MPS2 L=0.15 W=2.0 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 720 0 0 {name=l100 lab=BD2}
C {lab_pin.sym} 380 750 0 0 {name=l101 lab=BAND2B}
C {lab_pin.sym} 420 780 0 0 {name=l102 lab=VBNR}
C {lab_pin.sym} 420 750 0 0 {name=l103 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 750 0 0 {name=MPI3 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 720 0 0 {name=l104 lab=VDD}
C {lab_pin.sym} 580 750 0 0 {name=l105 lab=BAND3}
C {lab_pin.sym} 620 780 0 0 {name=l106 lab=BAND3B}
C {lab_pin.sym} 620 750 0 0 {name=l107 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 750 0 0 {name=MNI3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 720 0 0 {name=l108 lab=BAND3B}
C {lab_pin.sym} 780 750 0 0 {name=l109 lab=BAND3}
C {lab_pin.sym} 820 780 0 0 {name=l110 lab=VSS}
C {lab_pin.sym} 820 750 0 0 {name=l111 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 750 0 0 {name=MPB3 L=0.3 W=2.0 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 720 0 0 {name=l112 lab=VDD}
C {lab_pin.sym} 980 750 0 0 {name=l113 lab=VBPC}
C {lab_pin.sym} 1020 780 0 0 {name=l114 lab=BD3}
C {lab_pin.sym} 1020 750 0 0 {name=l115 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1200 750 0 0 {name=MPS3 L=0.15 W=2.0 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 720 0 0 {name=l116 lab=BD3}
C {lab_pin.sym} 1180 750 0 0 {name=l117 lab=BAND3B}
C {lab_pin.sym} 1220 780 0 0 {name=l118 lab=VBNR}
C {lab_pin.sym} 1220 750 0 0 {name=l119 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1400 750 0 0 {name=MPDF L=0.3 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 720 0 0 {name=l120 lab=VDD}
C {lab_pin.sym} 1380 750 0 0 {name=l121 lab=VBPF}
C {lab_pin.sym} 1420 780 0 0 {name=l122 lab=VBPF}
C {lab_pin.sym} 1420 750 0 0 {name=l123 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=MPOFFF L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=l124 lab=VDD}
C {lab_pin.sym} -20 1000 0 0 {name=l125 lab=EN}
C {lab_pin.sym} 20 1030 0 0 {name=l126 lab=VBPF}
C {lab_pin.sym} 20 1000 0 0 {name=l127 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 1000 0 0 {name=MNENF L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 970 0 0 {name=l128 lab=VBPF}
C {lab_pin.sym} 180 1000 0 0 {name=l129 lab=EN}
C {lab_pin.sym} 220 1030 0 0 {name=l130 lab=XVI}
C {lab_pin.sym} 220 1000 0 0 {name=l131 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 1000 0 0 {name=MNVI L=1.0 W=8.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 970 0 0 {name=l132 lab=XVI}
C {lab_pin.sym} 380 1000 0 0 {name=l133 lab=VCTRL}
C {lab_pin.sym} 420 1030 0 0 {name=l134 lab=SVI}
C {lab_pin.sym} 420 1000 0 0 {name=l135 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 600 1000 0 0 {name=RVI L=5.9 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 600 970 0 0 {name=l136 lab=SVI}
C {lab_pin.sym} 600 1030 0 0 {name=l137 lab=VSS}
C {lab_pin.sym} 580 1000 0 0 {name=l138 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 1000 0 0 {name=MPF L=0.3 W=2.0 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 970 0 0 {name=l139 lab=VDD}
C {lab_pin.sym} 780 1000 0 0 {name=l140 lab=VBPF}
C {lab_pin.sym} 820 1030 0 0 {name=l141 lab=VBNR}
C {lab_pin.sym} 820 1000 0 0 {name=l142 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1000 0 0 {name=MNR L=1 W=20 nf=4 mult=5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 970 0 0 {name=l143 lab=VBNR}
C {lab_pin.sym} 980 1000 0 0 {name=l144 lab=VBNR}
C {lab_pin.sym} 1020 1030 0 0 {name=l145 lab=VSS}
C {lab_pin.sym} 1020 1000 0 0 {name=l146 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1000 0 0 {name=MNOFFR L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 970 0 0 {name=l147 lab=VBNR}
C {lab_pin.sym} 1180 1000 0 0 {name=l148 lab=ENB}
C {lab_pin.sym} 1220 1030 0 0 {name=l149 lab=VSS}
C {lab_pin.sym} 1220 1000 0 0 {name=l150 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 1250 0 0 {name=RF L=15 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 1220 0 0 {name=l151 lab=VBPD}
C {lab_pin.sym} 0 1280 0 0 {name=l152 lab=VBPC}
C {lab_pin.sym} -20 1250 0 0 {name=l153 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 1250 0 0 {name=MNSU L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1220 0 0 {name=l154 lab=VBPC}
C {lab_pin.sym} 180 1250 0 0 {name=l155 lab=SUX}
C {lab_pin.sym} 220 1280 0 0 {name=l156 lab=VBPD}
C {lab_pin.sym} 220 1250 0 0 {name=l157 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 400 1250 0 0 {name=RDLY L=50 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 400 1220 0 0 {name=l158 lab=EN}
C {lab_pin.sym} 400 1280 0 0 {name=l159 lab=ENDL}
C {lab_pin.sym} 380 1250 0 0 {name=l160 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 1250 0 0 {name=CDLY model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 1220 0 0 {name=l161 lab=ENDL}
C {lab_pin.sym} 600 1280 0 0 {name=l162 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 1250 0 0 {name=MPSI L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1220 0 0 {name=l163 lab=VDD}
C {lab_pin.sym} 780 1250 0 0 {name=l164 lab=ENDL}
C {lab_pin.sym} 820 1280 0 0 {name=l165 lab=SUX}
C {lab_pin.sym} 820 1250 0 0 {name=l166 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1250 0 0 {name=MNSI L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1220 0 0 {name=l167 lab=SUX}
C {lab_pin.sym} 980 1250 0 0 {name=l168 lab=ENDL}
C {lab_pin.sym} 1020 1280 0 0 {name=l169 lab=VSS}
C {lab_pin.sym} 1020 1250 0 0 {name=l170 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1250 0 0 {name=MNDR L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1220 0 0 {name=l171 lab=ENDL}
C {lab_pin.sym} 1180 1250 0 0 {name=l172 lab=ENB}
C {lab_pin.sym} 1220 1280 0 0 {name=l173 lab=VSS}
C {lab_pin.sym} 1220 1250 0 0 {name=l174 lab=VSS}
C {ipin.sym} -700 -800 0 0 {name=p1 lab=VCTRL}
C {ipin.sym} -700 -760 0 0 {name=p2 lab=EN}
C {ipin.sym} -700 -720 0 0 {name=p3 lab=BAND0}
C {ipin.sym} -700 -680 0 0 {name=p4 lab=BAND1}
C {ipin.sym} -700 -640 0 0 {name=p5 lab=BAND2}
C {ipin.sym} -700 -600 0 0 {name=p6 lab=BAND3}
C {opin.sym} -700 -560 0 0 {name=p7 lab=VBNR}
C {opin.sym} -700 -520 0 0 {name=p8 lab=CPB}
C {iopin.sym} -700 -480 0 0 {name=p9 lab=VDD}
C {iopin.sym} -700 -440 0 0 {name=p10 lab=VSS}
