# 14 Top band below 1.2 GHz at ss, -40 C

**Seen.** benches/tuning.sp at ss, 1.71 V, -40 C: band 15 tops out at 999 MHz (3 fine units),
against 1286 MHz at ss_105C_1v71 and 1699 MHz at tt_025C_1v80. The specification's 800 MHz is
covered (band 9/10), but the design target of >= 1.2 GHz in every corner, and the margin for an
extracted ring at 0.45-0.8 of the schematic, are not met at ss, -40 C. The goal set since is
1.33 GHz at ss, -40 C on the schematic, so that 800 MHz survives 0.6 of the schematic's speed.

**Cause.** At -40 C the thresholds rise: the reference current (VDD - Vgs)/R falls and the
inverters' drive at 1.71 V falls with it, and at the top bands the ring runs at the speed of its
own devices: the main inverters, and, found while fixing this, the band switches in series with
the starve units (1 um NMOS / 2 um PMOS per unit at L = 0.15, with little gate overdrive at
1.71 V and -40 C).

**Attempt (not kept).** Three changes to ugari_delay, each measured at ss, 1.71 V, -40 C, band 15 / VCTRL 1.4 V
(scratch copies of benches/injection.sp, one 15 ns segment, injection off, schematic):

| stage | band 15 at 1.4 V |
|---|---:|
| as drawn before | 987 MHz |
| lvt NMOS in the main inverters only | 1213 MHz |
| lvt NMOS in the main inverters, pair and diodes | 1261 MHz |
| the same, main PMOS 5 um | 1292 MHz |
| the same, main PMOS 6.5 um (self-load) | 1234 MHz |
| the same with main NMOS 2.5 / PMOS 6 um | 1264 MHz |
| lvt main NMOS only, PMOS 5 um, band switches 3x | 1233 MHz |
| lvt NMOS in main inverters, pair and diodes, PMOS 5 um, band switches 2x | 1348 MHz |
| **the same, band switches 3x (drawn)** | **1367 MHz** |

Tried: sky130_fd_pr__nfet_01v8_lvt for MN1..MN6 (sizes unchanged), main PMOS 5 um, band switches
3 um NMOS / 6 um PMOS per unit (x 2^k). The band and fine weights and the starve units' L (2x
minimum, flicker noise) are unchanged; the offset unit became 0.85 (a 1-unit offset put the
lowest band at ff_n40C_1v89, -40 C at 671 MHz, over the specification's 640 MHz).
Result, `signoff sim signoff/ugari.toml tuning`, temp = -40 at ss_105C_1v71 (schematic): f_high
1367.2 MHz with the 1-unit offset and ugari_buf's earlier input bias (a resistor divider);
1284.4 MHz with the 0.85-unit offset and ugari_buf's latest input (its first stage
self-biased through a 140 um resistor); a scratch segment of the 0.7-unit offset with an
intermediate buffer (diode-connected bias) gave 1349.6 MHz. So the 1.33 GHz goal is met with the earlier buffer and not with
the latest one: the buffer's input load moves the top band by about 6 %, and the goal is open
until the buffer's input is settled. Every band row was met at every corner and temperature
with that stage. Cost: the stage common mode falls by about 40 mV
(0.824 to 0.782 V at tt, band 2, scratch run), since lvt NMOS diodes pull it down.

**Run.** Scratch copies of benches/injection.sp as above (ss, 1.71 V, -40 C); benches/tuning.sp
through signoff at ss_105C_1v71, ff_n40C_1v89 and tt_025C_1v80, each at -40, 25 and 105 C
(schematic).

**Why the lvt stage was not kept.** In the loop bench (`signoff sim signoff/ugari.toml loop`,
all three corners) its frequency at a fixed VCTRL kept creeping up long after start: the
search deck's ring at tt_025C_1v80 ran 804.7 MHz over 40-80 ns and 813.7 MHz over 200-240 ns
(+1.1 %), at ff_n40C_1v89 799.6 and 821.1 MHz (+2.7 %), while ss_105C_1v71 held 799.4 to 800.5
MHz; the core's main ring rose from 776 to 798 MHz over 20-70 ns at tt. A ring that drifts
this far at a fixed VCTRL walks out of the main ring's narrow injection lock range before the
loop holds it, and the loop bench's lock-point run (the ring injection-locked at its preset,
benches/loop.py) found no lock at tt (102.7 degrees of phase movement over 4 reference
cycles) and at ff (218.9 degrees). Its K_VCO (427 MHz/V at 800 MHz at tt, band 1; 968 at ff)
also moved the loop away from the pump and filter designed on the stage before (failure note
50). With the time left the loop could not be designed again for it, so the stage as drawn
before is kept (standard NMOS, main PMOS 4 um, 1-unit offset), and this goal stays open. The
slow drift itself is not explained yet; the common-mode pattern of note 81 decays more slowly
in the lvt stage and is the first suspect.

**Run (lvt stage in the loop).** build/signoff/ugari.sim.loop/spec/loop/*/lock_point.search.dat
and open_loop_preset.ring.dat of that run (schematic), read with ugari_meas.waveform.
