# Ugari ring: main and replica ring, delay stage, injection switch, bias cell

All figures below come from the schematic (transistor-level simulation of the xschem cells with
their junction areas and estimated wire loads, ngspice 45, method=trap, one thread). Each one
names its run: deck and corner. The tuning tables come from `benches/tuning.sp`; start-up,
injection, lock range and power come from `benches/ring_startup.sp` (both run with plain ngspice
and the corner's models, `.param vdd` and `.temp` put in front of the deck).

## Topology

- `ugari_ring` (`spice/ugari_ring.spice`): four `ugari_delay` stages in a loop. Each stage is
  differentially non-inverting (INP drives OUTN and INN drives OUTP through inverters), so the
  loop closes with one crossed connection (stage 3's P/N into stage 0's INN/INP). Each stage
  delays by one eighth of a period: taps P0/N0 .. P3/N3 are 45 degrees apart; I is stage 0,
  Q is stage 2. One `ugari_injsw` shorts P3 to N3 while PULSE is high: stage 3 is not an I or Q
  tap, so the shorted waveform does not reach the I/Q buffers directly, and the corrected edge
  reaches the I tap one stage (45 degrees) later.
- `ugari_rings` (`spice/ugari_rings.spice`): main ring (switch on PULSE) and replica ring (the
  same switch on the same stage, gate tied to VSS) on the same bias nets and band code. The tap
  buffers are outside it (one `ugari_buf` per tap pair of each ring).
- `ugari_delay` (`cells/ugari_delay.sch`): two current-starved inverters, a cross-coupled pair
  and a diode-connected inverter on each output, all between the starve nodes PS and NS. Starve
  current (NMOS into NS, PMOS out of PS, equal by construction) = offset (1 unit) + band
  (binary 1, 2, 4, 8 units switched by BAND0..3, BAND0 the LSB, complements made locally) +
  fine (3 units of the fine gates from VCTRL). Offset and band units take VBNC/VBPC. CWP/CWN:
  3 fF estimated wire load on each output.
- `ugari_injsw` (`cells/ugari_injsw.sch`): transmission gate between P and N with a local
  inverter, so it conducts at the ring's common mode (about 0.8 V) at every corner.
- `ugari_bias` (`cells/ugari_bias.sch`): resistor-referenced mirror (kit xhigh poly resistor
  from VDD into an NMOS diode) for VBNC, a PMOS diode copy for VBPC, a PMOS copy into the
  charge pump's NMOS diode CPB (W 2 L 1, 10.0 uA at tt), and a source-degenerated V-to-I
  (NMOS 8/1 with a kit resistor in its source, gate VCTRL) for VBPF/VBNF. EN low opens the
  reference and V-to-I branches and pulls VBN* to VSS, VBP* to VDD and CPB to VSS. A
  resistor-referenced mirror rather than a beta multiplier: no start-up circuit and no second
  operating point, and its current rises with VDD, which cancels part of the ring's fall of
  frequency with supply; its process spread is covered by the bands.

## Sizes and why (um; L = 0.15 unless given)

| device | size | why |
|---|---|---|
| main inverters MN1/MN2, MP1/MP2 | 2 / 4 | minimum L for speed, 2:1 for equal edges; large against the buffer input and the 3 fF wire estimate; no lvt needed (top band 1.29 GHz at ss_105C_1v71) |
| cross-coupled pair MN3/MN4, MP3/MP4 | 0.7 / 1.4 | keeps P/N complementary; weak, a stronger pair fights every edge and cuts the top band |
| diode inverters MN5/MN6, MP5/MP6 | 1.4 / 2.8 | common-mode load: pair + diodes (2.1/4.2) exceed the main inverter, so the four-stage common-mode loop has gain below 1 and no latched state (failure notes 01, 06) |
| starve units MNO/MNB*/MNF, MPO/MPB*/MPF | 1/0.3 NMOS, 2/0.3 PMOS | 2x minimum L: lower flicker noise, better matching; same unit as the bias diodes, ratios by device count |
| offset / band / fine | 1 / 1,2,4,8 / 3 units | lowest band below 600 MHz at ff_n40C_1v89; fine range (about 1.9 units over 0.4-1.4 V at tt) well above the band step, >= 5 % overlap also at ss, -40 C (2 units gave 2.8 %, note 12) |
| band switches MNS*/MPS* | 1 / 2 (x 2^k) | full gate drive, small drop |
| injection switch MNSW/MPSW | 2 / 4 | on-resistance far below the stage's: P3-N3 falls to 3 mV within the 150 ps pulse; a wider switch (6/12) did not widen the lock range (note 13), it only adds junction load to stage 3 of both rings |
| RREF, RVI | xhigh poly 0.35 wide, L 2.85 / 5.9 | 17.9 uA per NMOS band unit, 11.5 uA per fine diode at VCTRL 1.4 V (tt) |
| MNVI | 8/1 | long and wide: low flicker noise in the VCTRL path, Vgs near threshold |
| MPCP / MNCPB | 0.86/0.3 / 2/1 | CPB diode current 10.0 uA at tt (8.0 uA ss_105C_1v71, 13.0 uA ff_n40C_1v89, scratch DC run of the bias cell) |

Swing: the common-mode load costs differential swing; each ring output swings about 0.4 V
peak-to-peak around 0.82 V at tt, 843 MHz (P0-N0 0.84 V peak-to-peak, `benches/ring_startup.sp`,
tt_025C_1v80), less in the lowest band at ff. The stage common modes agree within 10 mV (scratch
start-up runs, tt/ss/ff), so all four buffers see the same level.

## Measured tuning (schematic)

Run: `benches/tuning.sp` (ring + four `ugari_buf` loads with 50 fF outputs, `ugari_bias`,
VCTRL through 10 kohm), one transient per corner, plain ngspice in a scratch folder with the
corner's models, `.param vdd` and `.temp` in front of the deck. freq in MHz. Run time of one
corner: 5.0 min (ss, -40 C) to 8.5 min (tt) on the shared machine with 3-4 other simulations
running.

### tt_025C_1v80 (cells as committed: 3 fine units)

| band | 0.4 V | 0.6 V | 0.8 V | 1.0 V | 1.2 V | 1.4 V |
|---:|---:|---:|---:|---:|---:|---:|
| 0 | 355.9 | 356.0 | 414.9 | 606.5 | 699.5 | 768.4 |
| 1 | 576.5 | 599.7 | 668.3 | 749.6 | 825.8 | 884.8 |
| 2 | 710.6 | 712.0 | 784.0 | 866.3 | 933.0 | 983.4 |
| 3 | 842.8 | 860.9 | 910.8 | 972.1 | 1030.0 | 1074.2 |
| 4 | 940.8 | 942.5 | 997.9 | 1061.7 | 1114.5 | 1154.2 |
| 5 | 1044.2 | 1059.4 | 1098.5 | 1146.9 | 1193.4 | 1228.5 |
| 6 | 1120.5 | 1122.0 | 1167.1 | 1220.2 | 1263.2 | 1295.8 |
| 7 | 1205.9 | 1217.7 | 1251.0 | 1290.8 | 1329.7 | 1358.0 |
| 8 | 1268.3 | 1269.5 | 1308.1 | 1352.6 | 1388.5 | 1415.2 |
| 9 | 1340.6 | 1350.3 | 1378.6 | 1413.1 | 1445.7 | 1469.4 |
| 10 | 1393.3 | 1394.1 | 1424.2 | 1465.9 | 1496.7 | 1519.8 |
| 11 | 1455.3 | 1464.8 | 1489.0 | 1518.5 | 1546.5 | 1566.3 |
| 12 | 1500.9 | 1501.8 | 1528.5 | 1564.5 | 1590.8 | 1610.2 |
| 13 | 1555.3 | 1564.0 | 1585.2 | 1610.7 | 1634.4 | 1651.4 |
| 14 | 1594.7 | 1595.5 | 1618.8 | 1650.9 | 1673.7 | 1690.5 |
| 15 | 1643.1 | 1650.2 | 1669.2 | 1691.7 | 1712.4 | 1726.9 |

### ss, 1.71 V, -40 C (cells as committed)

| band | 0.4 V | 0.6 V | 0.8 V | 1.0 V | 1.2 V | 1.4 V |
|---:|---:|---:|---:|---:|---:|---:|
| 0 | 203.7 | 203.6 | 228.5 | 350.7 | 403.9 | 422.1 |
| 1 | 314.6 | 331.9 | 370.7 | 427.1 | 475.2 | 489.4 |
| 2 | 389.4 | 388.0 | 421.2 | 490.3 | 531.0 | 540.0 |
| 3 | 464.3 | 477.1 | 508.0 | 550.1 | 587.6 | 598.4 |
| 4 | 518.4 | 517.3 | 534.0 | 599.7 | 632.6 | 642.0 |
| 5 | 576.3 | 584.4 | 612.7 | 648.3 | 680.6 | 687.0 |
| 6 | 620.7 | 619.8 | 640.3 | 687.4 | 714.5 | 722.4 |
| 7 | 668.9 | 677.1 | 699.5 | 728.1 | 754.4 | 760.9 |
| 8 | 704.7 | 704.0 | 721.1 | 762.0 | 785.4 | 791.4 |
| 9 | 744.9 | 750.4 | 771.7 | 797.2 | 821.2 | 826.9 |
| 10 | 775.3 | 774.6 | 789.3 | 827.3 | 850.2 | 858.3 |
| 11 | 810.6 | 820.3 | 839.9 | 867.0 | 886.5 | 891.9 |
| 12 | 838.1 | 837.3 | 848.4 | 888.4 | 910.1 | 916.3 |
| 13 | 874.6 | 881.9 | 901.2 | 922.7 | 943.3 | 947.1 |
| 14 | 898.9 | 898.1 | 910.5 | 946.2 | 966.6 | 971.9 |
| 15 | 933.0 | 942.9 | 959.2 | 978.9 | 995.7 | 999.2 |

### ss_105C_1v71 (cells as committed)

| band | 0.4 V | 0.6 V | 0.8 V | 1.0 V | 1.2 V | 1.4 V |
|---:|---:|---:|---:|---:|---:|---:|
| 0 | 249.1 | 253.7 | 361.0 | 436.1 | 504.3 | 551.7 |
| 1 | 395.1 | 418.9 | 474.1 | 537.2 | 596.7 | 639.4 |
| 2 | 491.5 | 493.1 | 559.9 | 625.4 | 678.0 | 714.5 |
| 3 | 596.9 | 615.9 | 656.7 | 706.0 | 752.9 | 785.4 |
| 4 | 668.6 | 671.2 | 725.7 | 775.8 | 818.7 | 847.7 |
| 5 | 751.7 | 768.5 | 803.0 | 842.9 | 881.2 | 907.2 |
| 6 | 811.2 | 813.3 | 859.8 | 900.5 | 936.2 | 960.7 |
| 7 | 882.1 | 896.1 | 924.5 | 958.6 | 989.9 | 1011.3 |
| 8 | 930.5 | 932.3 | 971.2 | 1007.5 | 1037.3 | 1057.2 |
| 9 | 991.9 | 1004.1 | 1028.3 | 1056.7 | 1083.7 | 1101.4 |
| 10 | 1032.6 | 1034.8 | 1066.8 | 1099.2 | 1124.7 | 1141.5 |
| 11 | 1085.1 | 1095.7 | 1118.4 | 1142.6 | 1165.9 | 1180.2 |
| 12 | 1121.1 | 1122.9 | 1151.2 | 1179.5 | 1201.1 | 1215.2 |
| 13 | 1168.1 | 1176.7 | 1195.8 | 1217.7 | 1237.2 | 1249.6 |
| 14 | 1198.5 | 1199.8 | 1224.7 | 1249.3 | 1268.6 | 1281.1 |
| 15 | 1240.1 | 1248.2 | 1265.1 | 1283.2 | 1300.2 | 1310.8 |
### ff_n40C_1v89 (2 fine units: the stage before note 12; not re-run with 3 units)

| band | 0.4 V | 0.6 V | 0.8 V | 1.0 V | 1.2 V | 1.4 V |
|---:|---:|---:|---:|---:|---:|---:|
| 0 | 547.0 | 548.1 | 629.0 | 783.3 | 881.8 | 966.3 |
| 1 | 854.2 | 865.3 | 928.9 | 1008.5 | 1085.6 | 1151.9 |
| 2 | 1052.4 | 1055.3 | 1115.8 | 1186.6 | 1251.2 | 1308.1 |
| 3 | 1232.6 | 1241.3 | 1283.4 | 1339.3 | 1394.6 | 1441.5 |
| 4 | 1370.0 | 1372.0 | 1418.1 | 1469.5 | 1518.1 | 1560.9 |
| 5 | 1503.6 | 1510.5 | 1543.2 | 1586.4 | 1629.2 | 1664.8 |
| 6 | 1609.4 | 1611.4 | 1645.6 | 1689.0 | 1727.5 | 1761.1 |
| 7 | 1716.2 | 1722.0 | 1748.2 | 1783.2 | 1817.8 | 1845.8 |
| 8 | 1801.7 | 1803.4 | 1831.0 | 1867.5 | 1899.0 | 1926.5 |
| 9 | 1890.0 | 1895.2 | 1916.6 | 1945.9 | 1974.5 | 1997.3 |
| 10 | 1960.8 | 1962.6 | 1987.3 | 2016.7 | 2043.2 | 2065.8 |
| 11 | 2035.7 | 2039.8 | 2058.5 | 2083.6 | 2107.6 | 2126.4 |
| 12 | 2095.8 | 2097.5 | 2117.4 | 2144.2 | 2166.6 | 2185.6 |
| 13 | 2160.2 | 2164.3 | 2180.4 | 2201.8 | 2222.2 | 2238.0 |
| 14 | 2211.2 | 2213.7 | 2231.8 | 2254.4 | 2273.6 | 2289.8 |
| 15 | 2268.0 | 2271.6 | 2285.9 | 2304.5 | 2322.1 | 2335.7 |

### Summary per corner (benches/tuning.sp)

| corner | fine units | f_low (band 0, MHz) | f_high (band 15, MHz) | least overlap of adjacent bands in 640-800 MHz | monotonic |
|---|---:|---:|---:|---|---|
| tt_025C_1v80 | 3 | 355.9 | 1726.9 | 24.5 % (bands 1/2) | yes |
| ss_105C_1v71 | 3 | 249.1 | 1310.8 | 12.8 % (bands 4/5) | yes |
| ss, 1.71 V, -40 C | 3 | 203.6 | 999.2 | 6.2 % (bands 8/9) | yes |
| ss_105C_1v71 | 2 | 248.2 | 1286.4 | 6.0 % (bands 4/5) | yes |
| ss, 1.71 V, -40 C | 2 | 203.8 | 975.0 | 2.8 % (bands 8/9): the reason for 3 units (note 12) | yes |
| ff_n40C_1v89 | 2 | 547.0 | 2335.7 | no band edge in 640-800 MHz: band 0 alone covers 547-966 MHz | yes |

Overlap = (upper edge of band b - lower edge of band b+1) / lower edge of band b+1, for pairs
whose shared range touches 640-800 MHz. f_low sits at VCTRL = 0.4 V where the fine current is
near zero, so it does not depend on the number of fine units; more fine units only widen each
band (higher f_high, more overlap), so the 2-unit ff figures bound the 3-unit ones.
Not run: tt at -40/105 C, ff at 25/105 C, ss at 25 C, ff with 3 fine units.

Margin for extraction: the extracted ring will run at 0.45 to 0.8 of these frequencies. The top
band at ss, -40 C (999 MHz) times 0.8 still reaches 800 MHz, times 0.45 does not; the design
target of >= 1.2 GHz in every corner is met at tt and ss_105C_1v71 but not at ss, -40 C (note 14).

### K_VCO at 800 MHz (schematic)

| corner | fine units | band holding 800 MHz | VCTRL at 800 MHz | K_VCO (MHz/V) | from |
|---|---:|---:|---:|---:|---|
| tt_025C_1v80 | 3 | 1 | 1.13 V | 381 | secant 1.0-1.2 V, tuning table |
| tt_025C_1v80 | 3 | 2 | 0.84 V | 411 | secant 0.8-1.0 V, tuning table |
| ss, 1.71 V, -40 C | 3 | 9 | 1.02 V | 120 | secant 1.0-1.2 V, tuning table |
| ss, 1.71 V, -40 C | 3 | 10 | 0.86 V | 190 | secant 0.8-1.0 V, tuning table |
| ss_105C_1v71 | 3 | 4 | 1.11 V | 214 | secant 1.0-1.2 V, tuning table |
| ss_105C_1v71 | 3 | 5 | 0.78 V | 172 | secant 0.6-0.8 V, tuning table |
| tt_025C_1v80 | 2 | 2 | 0.93 V | 246 | local, static points 0.88/0.98 V (scratch run) |
| ss_105C_1v71 | 2 | 5 | 0.92 V | 142 | local, static points 0.87/0.97 V (scratch run) |
| ff_n40C_1v89 | 2 | 0 | 1.03 V | 506 | local, static points 0.99/1.09 V (scratch run) |

With 3 fine units K_VCO is about 1.5 to 1.7 times the 2-unit value at the same point. At tt
the band that holds 800 MHz nearest the middle of the range is band 2 (0.84 V). Below about
0.55 V the V-to-I transistor is in weak inversion and the fine current is near zero: K_VCO
falls towards 0 at the bottom of the range in every band.

## Power (schematic)

`benches/ring_startup.sp`, tt_025C_1v80, band 2, VCTRL 0.93 V (842.8 MHz with the committed
3-unit stage): one ring 0.379 mW, bias cell 0.178 mW; both rings + bias = 2 x 0.379 + 0.178 =
0.94 mW. With the 2-unit stage at 800.9 MHz: one ring 0.348 mW; a scratch run of `ugari_rings`
(both rings on one bias cell, each tap pair with its buffer) gave 0.696 mW for the two rings and
0.178 mW for the bias, main 800.5 MHz, replica 800.5 MHz.

## Start-up and injection (schematic)

`benches/ring_startup.sp`, tt_025C_1v80, band 2, VCTRL 0.93 V, all supplies and EN ramped from 0
in 2 ns, transient from zero volts (uic, no initial condition on any node):

- Without injection the ring starts by itself: P0-N0 swings 0.68 V peak-to-peak at 20-40 ns and
  0.84 V at 180-200 ns, 842.8 MHz; it does not stop or latch over the 200 ns.
- With injection pulses from t = 0 (150 ps, every 8 ring periods): 0.68 V at 20-40 ns, 0.84 V at
  180-200 ns, ring frequency / (8 x fref) = 1.00003.
- The common-mode latched state of the earlier stage (note 01) was checked separately: forced by
  an initial condition (P0 = N0 = 0.3 V, P1 = N1 = vdd - 0.3 V, ...), the committed sizing leaves
  it and oscillates (scratch start-up runs at tt, ss and ff, bands 0, 4 and 15; note 01, 06).
  Stage common modes agree within 10 mV.

Injection lock range (same deck, reference offset against f_free/8, locked when the ring's
frequency over both 130-180 ns and 190-240 ns equals 8 x fref):

| reference offset | ring vs 8 x fref, 130-180 ns | 190-240 ns | locked |
|---:|---:|---:|---|
| -2 % | +2.06 % | +2.28 % | no |
| -1 % | +1.13 % | +1.11 % | no |
| -0.5 % | +0.040 % | +0.029 % | yes (still settling: the error falls) |
| +0.5 % | +0.003 % | +0.0001 % | yes |
| +1 % | -0.003 % | +0.0001 % | yes |
| +2 % | -1.35 % | -1.41 % | no |

The lock range is asymmetric: it reaches at least +1 % (reference above the free-running frequency) but less than -1 % (between -0.5 % and -1 %), well below the +/-2 % aimed at (note 13): the main ring's free-running
frequency must then match the replica's to better than that by matching alone, and the
injection corrects only phase drift within its narrow range. This is the open item of this
block.

## Runs not made

- The tables above are plain ngspice runs of the same deck; the deck has since run through
  `signoff sim signoff/ugari.toml tuning` at every corner and temperature (figures in the
  README's results section).
- The injection lock range at ss and ff, and with the ugari_pulse cell's own pulse.
- Temperatures other than those in the tables (tt at -40/105 C, ff at 25/105 C, ss at 25 C)
  were not run.
- No mismatch run of the two rings.

## Injection lock range (schematic)

Bench `injection` (benches/injection.py with benches/injection.sp, lock judged by
ugari_meas.injection): the main ring with its four buffers (50 fF on each output) and the bias
cell, the real ugari_pulse driven by REF through 50 ohm with 100 ps edges, INJ_EN high. It finds
the band and VCTRL for 640 and 800 MHz in its own runs at the corner (band search at vdd/2,
VCTRL search of five points, then a 100 ns free run read over its last 30 ns), then puts REF at
(1 + offset) x f_free / 8 and judges lock over the last 12 of 24 reference periods (phase at
each REF edge within 30 degrees peak-to-peak, drift under 10 degrees); two lock runs on each
side of each frequency (1 %, then 2 % or 0.5 %, then one more bisection step, to 0.25 % near
0). Figures: inj_low_pct / inj_high_pct (the worse
of 640 and 800 MHz; "low" is REF x 8 below the free-running ring), each frequency's pair, and an
edge-phase spur estimate of the locked runs (it follows the offset: 2 pi x 8 x offset radians of
correction a reference period). The bench now searches four steps on each side (to 0.125 % near
0) and runs through `make injection` (signoff sim at every corner); `signoff run` no longer runs
it: its stretch rows read the model bench's same search at 800 MHz.

Earlier runs of the bench (schematic, tt_025C_1v80):
- stage as drawn (standard NMOS), a scratch copy of the bench stopped after the 640 MHz search:
  640 MHz -1 % not locked, -0.5 %, +1 % locked, +2 % not locked; 800 MHz -1 % not locked;
- a stage with lvt NMOS (failure note 14, not kept), `signoff sim ... injection --corner
  tt_025C_1v80`: 640 and 800 MHz both -1 % and -0.5 % not locked, +1 % and +2 % locked
  (11.6 minutes on one core beside other runs).

In the clean-clone CI run of dda3bcb (three steps a side) the ring locked from -0.25 % to +1.5 %
at 640 and 800 MHz at every corner (-0.5 % and +2 % do not lock). With four steps a side: at 640
MHz from -0.25 % to +1.75 % at tt and to +1.5 % at ss and ff (the injection bench in the CI run
of a41ddd9), and at 800 MHz from -0.375 % to +1.5 % at tt and ss and to +1.75 % at ff (the model
bench's search in the CI runs of ad2f7dd and 823d9ac, and in the README's named run, the CI run
of bb352fd, with ugari_bufdum on taps 1 and 3); all schematic.

The range is narrow on the slow side: the short advances the ring by up to about one stage delay
(30-50 ring degrees measured) and retards it only as long as it holds the stage (failure
note 13), and +/-2 % needs 57.6 degrees of correction at every reference edge.

## Mismatch budget

All figures in this section come from the schematic (the xschem cells' netlists in `build/`, with
their junction areas and estimated wire loads; the sink-fed stage: lvt NMOS 4/0.15 and PMOS 8/0.15
inverters, pair and diode loads, one `ugari_sink` a ring) at tt_025C_1v80, kit combined models,
plain ngspice 45, one thread, method=trap. The decks are scratch decks outside the repository:

- **Two-ring deck**: `ugari_bias` + `ugari_rings` with the tap loads of `ugari_core` (main taps 0
  and 2: `ugari_buf` with 50 fF on each output; main tap 1: `ugari_buf` -> `ugari_div8`, 5 fF on
  the divider's output; main tap 3: `ugari_bufdum`; replica tap 0: `ugari_buf` -> `ugari_div8`,
  5 fF on the divider's output;
  replica taps 1-3: `ugari_bufdum`), PULSE at VSS (injection off), EN high through 1 kohm, band
  8 (band bits through 1 kohm), VCTRL 1.01 V through 14.9 kohm, both trims at code 32, both rings
  started by an .ic kick (tap 0 at vdd/2 +/- 0.2 V), max step 20 ps, 160 ns. Each ring's
  frequency comes from the interpolated rising zero crossings of its tap 0 (P0 - N0) over
  40-100 ns and over 100-160 ns; the figures are the 100-160 ns ones, and the two windows agree
  within 0.008 % of f_main/f_replica in every run (settled).
- **Band**: at VCTRL 0.9 V the replica ran at 426.8, 487.1, 543.7, 786.9, 830.2, 872.3 and
  954.0 MHz in bands 1, 2, 3, 8, 9, 10 and 12 (two-ring deck, mismatch off); band 8 at
  0.95 V 792.7 MHz, at 1.01 V 799.82 MHz, the point used here. These band figures belong to the
  bias cell as it was for these runs (offset 3 units, fine 3 units, VBNR diode 8 x 20/1); the
  cell has since changed (2 offset units, 4 fine units, a 6 x 20/1 diode), so band 8 at 1.01 V is
  no longer the 800 MHz point. The budget depends on the bias cell only through VBNR, common to
  both rings; `ugari_delay`, `ugari_sink`, `ugari_injsw`, the buffers and the ring netlists are
  the ones run.
- **Mismatch runs**: the two-ring deck with `MC_MM_SWITCH=1`, `.option seed=1` .. `10`, one
  ngspice run a seed. Error = f_main / f_replica - 1.
- **Sensitivity runs**: the two-ring deck with mismatch off and a copy of the cells in the main
  ring only, where a DC source in series with one device's gate shifts that device's threshold
  by +/-5 mV (stage 0 of the main ring for the stage devices, stage 2 as well for the inverters;
  the main ring's sink, trim and switch; the tap-0 `ugari_buf` and the tap-3 `ugari_bufdum` for
  the buffer inputs); for the coupling capacitor its width +/-2 %, for the feedback resistor its
  length +/-10 %, for the sink's current factor its width +/-1 %. Sensitivity = central
  difference of the error. The kit's FET mismatch is a threshold shift alone (`delvto`, no
  current-factor or oxide term), so the series source is the same shift.
- **Device runs**: each device alone at a DC point near its operating point in the ring, 100 seeds
  with `MC_MM_SWITCH=1` (one short run a seed), sigma(Vt) = sigma(Id) / gm with gm from +/-1 mV on
  the gate with mismatch off: the gate-voltage equivalent of each device's shift, which is what a
  sensitivity per mV of gate voltage multiplies. Against the kit's own law (A / sqrt(W L m), A =
  5.456 mV um for lvt NMOS and 5.856 mV um for PMOS; for the standard NMOS 3.356 mV um times the
  kit's size factor, 1.03 for the sink, 2.6 for a 0.84/0.15 device) the NMOS agree within 6 % (the
  sampling error of 100 seeds is +/-7 %), except where the table gives the law's figure; the PMOS
  come out 5-18 % below it. The table uses the measured figures.

### Total (mismatch runs, seeds 1-10)

| seed | f_main (MHz) | f_replica (MHz) | f_main / f_replica - 1 |
|---:|---:|---:|---:|
| 1 | 791.17 | 806.64 | -1.918 % |
| 2 | 765.68 | 782.97 | -2.208 % |
| 3 | 764.80 | 804.11 | -4.888 % |
| 4 | 825.39 | 802.53 | +2.849 % |
| 5 | 795.15 | 808.12 | -1.605 % |
| 6 | 796.81 | 796.54 | +0.034 % |
| 7 | 767.19 | 744.30 | +3.076 % |
| 8 | 830.20 | 827.25 | +0.357 % |
| 9 | 844.55 | 887.79 | -4.870 % |
| 10 | 831.67 | 808.47 | +2.869 % |

Mean -0.63 %, sigma 2.99 % (from 10 seeds: 90 % interval 2.2-4.9 %), rms 2.91 %, worst -4.89 %
(seed 3). With mismatch off the error is +0.0018 % (the two rings' different tap loads). Every
ring started and oscillated (P0 - N0 1.19-1.40 V peak-to-peak, tap common mode 1.09-1.12 V); no
common-mode latched state. Eight of ten seeds lie outside the specification's 1.5 % before trim.

### Budget (sensitivity runs and device runs; 1 sigma of the two rings' difference)

Contribution = |sensitivity| x device sigma x sqrt(devices per ring) x sqrt(2). Sensitivity: %
of the main ring's frequency per mV of threshold (a larger |Vt|, the device weaker), or per % of
the value for the capacitor and resistor.

| group | devices | devices per ring | device sigma | sensitivity | contribution | share of variance |
|---|---|---:|---:|---:|---:|---:|
| (a) sink | MNS, 24 x 20/1 (one instance, m = 24) | 1 | 0.151 mV | -1.04 %/mV | 0.222 % | 0.5 % |
| (a) trim at code 32 | MNT5, 32 x 0.5/1 | 1 | 1.27 mV (kit law 1.43) | -0.029 %/mV | 0.052 % | 0.03 % |
| (a) trim switch | MNTS5, 32 x 0.42/0.15 (on, triode) | 1 | 12.7 mV (kit law 9.8) | < 1e-5 %/mV | < 0.001 % | 0 |
| (b) inverter NMOS | MN1/MN2, lvt 4/0.15 | 8 | 6.95 mV | +0.0178 %/mV | 0.494 % | 2.7 % |
| (c) inverter PMOS | MP1/MP2, 8/0.15 | 8 | 5.06 mV | +0.0123 %/mV | 0.248 % | 0.7 % |
| (d) cross-coupled NMOS | MN3/MN4, lvt 1.4/0.15 | 8 | 11.5 mV | +0.0374 %/mV | 1.73 % | 32.5 % |
| (d) cross-coupled PMOS | MP3/MP4, 2.8/0.15 | 8 | 7.98 mV | +0.0234 %/mV | 0.748 % | 6.1 % |
| (e) diode NMOS | MN5/MN6, lvt 2.8/0.15 | 8 | 8.81 mV | -0.0598 %/mV | **2.11 %** | **48.4 %** |
| (e) diode PMOS | MP5/MP6, 5.6/0.15 | 8 | 5.96 mV | -0.0381 %/mV | 0.910 % | 9.0 % |
| (f) injection / dummy switch | MNSW 2/0.15, MPSW 4/0.15 (off) | 1 + 1 | 11.8 / 7.11 mV | < 1e-5 %/mV | < 0.001 % | 0 |
| (g) buffer / dummy input inverters | MN1A/MN1B 0.84/0.15 | 8 | 26.7 mV (kit law 24.3) | +0.00064 %/mV | 0.068 % | 0.1 % |
| (g) | MP1A/MP1B 2.4/0.15 | 8 | 7.99 mV | +0.00062 %/mV | 0.020 % | 0.004 % |
| (g) coupling MIM | CCA/CCB 4.5 x 4.5 (43 fF) | 8 | 0.090 % | -0.0011 %/% | < 0.001 % | 0 |
| (g) feedback resistors | RBA1/2, RBB1/2, xhigh 0.35 x 70 (0.52 Mohm) | 16 | 0.99 % | +0.0002 %/% | 0.001 % | 0 |
| root-sum-square | | | | | **3.03 %** | |
| total, mismatch runs | seeds 1-10 | | | | **2.99 %** | |

- The root-sum-square of the groups (3.03 %) agrees with the ten seeds' sigma (2.99 %). A per-seed
  check: each device's `delvto` read back from the same seed (an operating-point run of the same
  deck) times its group's sensitivity, summed over both rings (replica with the opposite sign),
  predicts each seed's error with correlation 0.991 and slope 0.875; residual 0.31 % rms over the
  nine seeds other than seed 9. Seed 9 is the far one: -6.55 % predicted, -4.87 % run, its diode
  NMOS term alone -4.5 %: the response compresses at large shifts (in the sensitivity runs, MN1 at
  +/-20 mV gave the same slope as at +/-5 mV within 1 %, and an even part of -0.016 %).
- (h) Nothing else shows: the devices that were not perturbed (buffers' second stages and latches,
  dividers, enable switches) can account for no more than about the 0.3 % residual of the per-seed
  check; the bias cell is common to both rings and cancels in the ratio (it moves both: the
  replica ran at 744-888 MHz over the seeds).
- Current factor of the sink: +0.677 % of frequency per % of MNS's current factor (width +/-1 %; at
  gm/Id = 15.9 the threshold figure, -1.04 %/mV, is 0.65 % per % of current). The kit's mismatch
  model has no current-factor term, so the runs above carry none; every 0.1 % of current-factor
  mismatch between the two sinks would add 0.068 %.
- Stage position: the inverters' sensitivity in stage 2 is 6-10 % above stage 0's (NMOS 0.0183
  against 0.0173 %/mV, PMOS 0.0128 against 0.0117); the table uses their mean. The pair and
  diodes were perturbed in stage 0 only, and the P and N halves of a stage are taken as equal.
- The largest part, the diode NMOS MN5/MN6 (with the cross-coupled NMOS MN3/MN4, 81 % of the
  variance): these devices share each stage's NS current with the inverters, so at the sink's
  fixed current their thresholds move the stage's delay (a reading of the sensitivities, not
  analysed further); they are the stage's smallest lvt devices and run near weak inversion
  (gm/Id 19-24 in the device runs). Halving that part takes four times their gate area
  (sigma(Vt) follows 1/sqrt(W L); for instance 5.6/0.3 at the same W/L) or half their
  sensitivity at the same area; either changes the stage's load and tuning and was not run.
  Halving it alone leaves 2.42 %; halving every stage group (b)-(e) leaves 1.53 %.

### Trim range against the spread (two-ring deck, mismatch off)

Main trim at code 0: -1.891 %, code 63: +1.816 % (code 32: +0.0018 %): 0.059 % of frequency a
code, +/-1.85 % in all. Seven of the ten seeds (1, 2, 3, 4, 7, 9, 10) lie outside that range;
adding the nominal trim range to each seed's error (an estimate, not run with mismatch) leaves
seeds 3 and 9 at about -3.1 % at code 63, outside the specification's 1.5 %; seeds 1 and 2 at
-0.10 and -0.39 % at code 63 and seeds 4, 7 and 10 at +0.96 to +1.18 % at code 0.

### Runs not made

Other corners and temperatures; more than ten seeds of the two rings; the pair and diode
devices in other stages and the P/N halves separately; the trim range in the mismatch seeds;
any extracted layout.
