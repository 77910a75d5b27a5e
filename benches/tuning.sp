Ugari tuning bench: one ring with its tap loads as the main ring's, every band over the control range
* What it does
*   One ugari_ring (four ugari_delay stages, its ugari_injsw held off), loaded as the
*   main ring in ugari_core: a ugari_buf on tap pairs 0 and 2 (each buffer output with the
*   50 fF distribution load) and the dummy tap load ugari_bufdum on taps 1 and 3, biased
*   by ugari_bias from VCTRL. One transient steps the band
*   code 0..15 (binary-weighted pulse sources, 100 ps edges) and, inside each band,
*   VCTRL over 0.40 .. 1.40 V in 0.20 V steps (6 points, both ends included); VCTRL is
*   driven through 10 kohm, the order of the loop filter's resistor.
*   Frequency: 2 periods of the P0-N0 zero crossings after a settling time in each
*   step (1 period where 2 do not fit the window); freq_mhz = 0 where the P0-N0 peak-to-peak stays under 0.3 V (no
*   oscillation).
*   Output: tuning.dat in the run folder, one line per point "band vctrl_v freq_mhz".
*   The deck prints no figure itself. benches/tuning.py (the bench's command) runs it as
*   four decks of four bands side by side, rewriting the band sources BAND2/BAND3, the
*   transient, the band loop and the data file's name, and joins their tables for
*   ugari_meas.tuning: keep those lines as they are written here.
* Timing: 30 ns start-up, then 16 x 6 steps of 10 ns each (3 ns settling, 7 ns
*   window: 2 periods measured down to 430 MHz, 1 period down to 290 MHz, half a
*   period below); the ring is never restarted, so start-up is paid once. Time
*   step at most 25 ps: 50 to 62 steps a cycle in the 640-800 MHz output range that
*   the overlap is judged in, more below it (above 800 MHz the points only show
*   coverage: 23 steps a cycle at 1.7 GHz, where the frequency reads about 0.3 % low:
*   1722 against 1727 MHz at 15 ps, tt, 25 C).
*   Settling: 3 ns after a step is short where the fine bias is nearly off (failure
*   note 68); the judged figures are close, the inner points are not.
* Supply {vdd} and the temperature come from the sign-off header of each corner.

.include $ROOT/spice/ugari_ring.spice

.param tstart=30n tseg=10n nv=6
.param tband={nv*tseg}

* supplies: ring, bias and buffers on separate sources so that each can be read
VDDR VDDR 0 {vdd}
VDDB VDDB 0 {vdd}
VDDO VDDO 0 {vdd}
VEN EN 0 {vdd}

* VCTRL staircase 0.40 .. 1.40 V in 6 steps of 10 ns from 30 ns on, up in even bands
* and down in odd bands (VCTRL never jumps by 1 V, so the fine bias settles within
* the 3 ns allowed; steps 100 ps long); 10 kohm source resistance (the loop
* filter's R)
VCS VCS 0 PWL(0 0.4 40n 0.4 40.1n 0.6 50n 0.6 50.1n 0.8 60n 0.8 60.1n 1.0
+ 70n 1.0 70.1n 1.2 80n 1.2 80.1n 1.4 100n 1.4 100.1n 1.2 110n 1.2 110.1n 1.0
+ 120n 1.0 120.1n 0.8 130n 0.8 130.1n 0.6 140n 0.6 140.1n 0.4 160n 0.4 160.1n 0.6
+ 170n 0.6 170.1n 0.8 180n 0.8 180.1n 1.0 190n 1.0 190.1n 1.2 200n 1.2 200.1n 1.4
+ 220n 1.4 220.1n 1.2 230n 1.2 230.1n 1.0 240n 1.0 240.1n 0.8 250n 0.8 250.1n 0.6
+ 260n 0.6 260.1n 0.4 280n 0.4 280.1n 0.6 290n 0.6 290.1n 0.8 300n 0.8 300.1n 1.0
+ 310n 1.0 310.1n 1.2 320n 1.2 320.1n 1.4 340n 1.4 340.1n 1.2 350n 1.2 350.1n 1.0
+ 360n 1.0 360.1n 0.8 370n 0.8 370.1n 0.6 380n 0.6 380.1n 0.4 400n 0.4 400.1n 0.6
+ 410n 0.6 410.1n 0.8 420n 0.8 420.1n 1.0 430n 1.0 430.1n 1.2 440n 1.2 440.1n 1.4
+ 460n 1.4 460.1n 1.2 470n 1.2 470.1n 1.0 480n 1.0 480.1n 0.8 490n 0.8 490.1n 0.6
+ 500n 0.6 500.1n 0.4 520n 0.4 520.1n 0.6 530n 0.6 530.1n 0.8 540n 0.8 540.1n 1.0
+ 550n 1.0 550.1n 1.2 560n 1.2 560.1n 1.4 580n 1.4 580.1n 1.2 590n 1.2 590.1n 1.0
+ 600n 1.0 600.1n 0.8 610n 0.8 610.1n 0.6 620n 0.6 620.1n 0.4 640n 0.4 640.1n 0.6
+ 650n 0.6 650.1n 0.8 660n 0.8 660.1n 1.0 670n 1.0 670.1n 1.2 680n 1.2 680.1n 1.4
+ 700n 1.4 700.1n 1.2 710n 1.2 710.1n 1.0 720n 1.0 720.1n 0.8 730n 0.8 730.1n 0.6
+ 740n 0.6 740.1n 0.4 760n 0.4 760.1n 0.6 770n 0.6 770.1n 0.8 780n 0.8 780.1n 1.0
+ 790n 1.0 790.1n 1.2 800n 1.2 800.1n 1.4 820n 1.4 820.1n 1.2 830n 1.2 830.1n 1.0
+ 840n 1.0 840.1n 0.8 850n 0.8 850.1n 0.6 860n 0.6 860.1n 0.4 880n 0.4 880.1n 0.6
+ 890n 0.6 890.1n 0.8 900n 0.8 900.1n 1.0 910n 1.0 910.1n 1.2 920n 1.2 920.1n 1.4
+ 940n 1.4 940.1n 1.2 950n 1.2 950.1n 1.0 960n 1.0 960.1n 0.8 970n 0.8 970.1n 0.6
+ 980n 0.6 980.1n 0.4)
RVC VCS VCTRL 10k

* band code: BAND0 (LSB) toggles every band, BAND3 every 8 bands (a binary count);
* edges 0.5 ns after the VCTRL step, inside the settling time
VB0 BAND0 0 PULSE(0 {vdd} {tstart+tband+450p} 100p 100p {tband-100p} {2*tband})
VB1 BAND1 0 PULSE(0 {vdd} {tstart+2*tband+450p} 100p 100p {2*tband-100p} {4*tband})
VB2 BAND2 0 PULSE(0 {vdd} {tstart+4*tband+450p} 100p 100p {4*tband-100p} {8*tband})
VB3 BAND3 0 PULSE(0 {vdd} {tstart+8*tband+450p} 100p 100p {8*tband-100p} {16*tband})

XBIAS VCTRL EN BAND0 BAND1 BAND2 BAND3 VBNR CPB VDDB 0 ugari_bias
* CPB loaded by nothing here (the charge pump's mirror gate only)

* the ring, injection switch off (PULSE at VSS)
XRING P0 N0 P1 N1 P2 N2 P3 N3 0 VBNR 0 0 0 0 0 0 VDDR VDDR 0 ugari_ring

* as the main ring in ugari_core: a buffer on taps 0 and 2, each output with the 50 fF
* distribution load, and the dummy tap load ugari_bufdum on taps 1 and 3
XB0 P0 N0 O0 OB0 VDDO VDDO 0 ugari_buf
XB1 P1 N1 VDDO VDDO 0 ugari_bufdum
XB2 P2 N2 O2 OB2 VDDO VDDO 0 ugari_buf
XB3 P3 N3 VDDO VDDO 0 ugari_bufdum
CL0 O0 0 50f
CLB0 OB0 0 50f
CL2 O2 0 50f
CLB2 OB2 0 50f

.options method=trap
.control
set num_threads=1
shell rm -f tuning.dat
save P0 N0
* 16 bands x 6 steps x 10 ns after 30 ns start-up, 8 ns after the last step
tran 25p 998n 0 25p
let d = v(p0) - v(n0)
let fprev = 0
let b = 0
while b < 16
  let j = 0
  while j < 6
    let odd = b - 2*floor(b/2)
    let vc = 0.4 + 0.2*j + odd*(1.0 - 0.4*j)
    let ts = 30n + (b*6 + j)*10n + 3n
    let te = 30n + (b*6 + j + 1)*10n
    meas tran dmax max d from=$&ts to=$&te > /dev/null
    meas tran dmin min d from=$&ts to=$&te > /dev/null
    let f = 0
    if dmax - dmin > 0.3
* number of periods to time: as many as surely fit the 7 ns window at 0.8 x the
* previous point's frequency (neighbouring points differ by less than that), at
* most 3; none known or none fits: half a period (rising to falling crossing of
* the symmetric differential signal). So no measure is asked for an edge that
* the window does not hold.
      let np = floor(7n*fprev*0.8) - 1
      if np > 3
        let np = 3
      end
      if np >= 1
        let nr = np + 1
        let tp = 0
        meas tran tp trig d val=0 rise=1 td=$&ts targ d val=0 rise=$&nr td=$&ts > /dev/null
        if tp > 0
          let f = np/tp/1e6
        end
      else
        let th = 0
        meas tran tf1 when d=0 fall=1 td=$&ts > /dev/null
        meas tran tr1 when d=0 rise=1 td=$&ts > /dev/null
        if tf1 > tr1
          let th = tf1 - tr1
        else
          meas tran tr0 when d=0 rise=1 td=$&tf1 > /dev/null
          meas tran tf2 when d=0 fall=1 td=$&tr0 > /dev/null
          let th = tf2 - tr0
        end
        if th > 0
          let f = 0.5/th/1e6
        end
      end
    end
    let fprev = f*1e6
    echo "$&b $&vc $&f" >> tuning.dat
    let j = j + 1
  end
  let b = b + 1
end
.endc
.end
