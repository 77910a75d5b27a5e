Ugari rings bench: the main ring free-running under the replica's control, and its trim search
* What it does (sign-off bench "rings"; post script ugari_meas.rings; the specification's rows
* main_free_run and main_free_run_mismatch: the main ring free-running, injection off, under the
* replica's control and band, within 1.5 % of N x REF, at every corner and in the mismatch run)
*   Circuit: as ugari_core without its loop. ugari_bias feeding ugari_rings (the main ring and
*   the replica, one VBNR; the replica's trim at code 64 inside), every tap loaded as in
*   ugari_core: main ring tap 0 -> ugari_buf (I/IB, 50 fF each), tap 1 -> ugari_buf ->
*   ugari_div8 (MFB, 5 fF), tap 2 -> ugari_buf (Q/QB, 50 fF each), tap 3 -> ugari_bufdum;
*   replica tap 0 -> ugari_buf -> ugari_div8 (FB, 5 fF), taps 1-3 -> ugari_bufdum. No
*   ugari_pulse: PULSE is held at VSS, so that the main ring's switch never conducts
*   (injection off), as the replica's dummy switch. VCTRL from a source through 14.9 kohm (the
*   loop filter's resistor), the band bits BAND0..3 and the main ring's trim bits MT0..MT6
*   through 1 kohm each (the logic's outputs), EN high through 1 kohm. Every level change of
*   these sources is a 100 ps edge. REF is 100 MHz and not simulated: nothing in this circuit
*   takes it (injection off), and the search compares the main ring with 8 x 100 MHz.
*   One transient, started from a kick on tap 0 of each ring (0.2 V either side of vdd/2), in
*   segments: at the end of each the run is stopped (`stop when time > ...`), the deck reads
*   the taps, sets the next levels (`alter` of the sources' PWL lists, each edge in the
*   future) and resumes. The rings run on from their settled state, so that no segment pays
*   for a start-up (a deck of alterparam runs would restart the rings for each of its ten or
*   more readings, each start-up about 25 ns). The run keeps its mismatch sample throughout.
*   1. Band search on the replica, VCTRL at vdd/2, counted down as in the buffers and
*      dummy-load benches, with shorter codes: band 15
*      from the kick to 10 ns (read over 7-10 ns), then the band code counts down, one
*      code a segment, each read as one period of the replica's tap 0 (zero crossings of RP0 -
*      RN0) over the segment's last 3 ns: 3 ns a code while the band above read over 1 GHz
*      (a quarter above 800 MHz: those codes only bring the ring down, never starting it at
*      a low band; failure note on the band search that read a ring not started at band 0),
*      6 ns a code below (a 3 ns code's figure lags the falling ring by up to 6 %: in a run of
*      mismatch sample 5 at tt_025C_1v80 with the stage as netlisted then, band 7 read 845 MHz
*      after a 3 ns code at 888 MHz, and band 6 settled at 757 MHz at vdd/2). The count stops at the first code that reads under 800 MHz (or
*      reads no period, which is slower still) or at code 0, and keeps the nearer to 800 MHz
*      of that code and the one above. The stepped figures only rank the bands (they lag the
*      settled ring by about 1 % when falling); a band held 6 ns that reads above the band
*      above it refuses the run.
*   2. VCTRL search on the replica in that band: each point held 12 ns + 40 ns/V x its VCTRL
*      step (14 ns for the first, after the band step), then read as 3 periods of the
*      replica's tap 0 from its second rising crossing after the hold (the main ring likewise,
*      3 periods of MP0 - MN0; about +-0.006 % from one reading to the next in a settled run,
*      a tenth of a trim step). After a VCTRL step the rings settle with a tail of about 4 ns:
*      after 0.09 V (2.4 %) at tt_025C_1v80 they read 321 ppm low at 10 ns, 69 ppm at 16 ns;
*      a secant on points read too early takes more points (six at ff_n40C_1v89 with 9 ns).
*      First point vdd/2, the second one step of (800 MHz - f) / (250 MHz/V) (clipped to
*      0.3 V; about 216 MHz/V at tt_025C_1v80 and 450 at ff_n40C_1v89 near 800 MHz), then
*      the secant of the last two points, VCTRL kept within 0.4-1.4 V (the
*      tuning bench's control range); it ends at the first point whose replica lies within
*      0.05 % of 800 MHz. A search that has not ended within eight points, whose frequency
*      does not rise with VCTRL, or that stops at the end of the control range refuses the run.
*   3. The main ring, at code 64 during the VCTRL search, runs free at the replica's VBNR and
*      band: the reading at the search's last point is the untrimmed figure. Trim search as
*      the logic does it on its counts: binary, MSB first, the code starting at 0; for bit 6..0
*      the bit is set and, if the main ring then runs faster than 8 x REF (the sign of
*      f_main / 8 - f_ref, the sign of the count difference the logic sees), cleared again.
*      Bit 6's reading is the code-64 reading above; each later bit k is held 6 + 1.2 k ns
*      after its code step (12 ns for bit 5, 6 ns for bit 0) and read as 3 periods of the main
*      ring's tap 0. A trim step moves the replica as much as the main ring for several ns
*      (through the sinks' shared gate VBNR): with a trim of 0.5/1 um a code, 6 ns after a step
*      of 16 codes both rings read up to 0.08 % off their figures 16 ns later, about 45 ppm a
*      code, falling with a time constant of about 2 ns; hence the holds that grow with the
*      step (the trim's unit of 1.15/2.5 um moves more charge a code).
*   4. The trim's range and carries: code 0, then for each carry of the segmented trim
*      (ugari_sink: four binary bits below seven segments of 16 codes; a carry at each
*      multiple of 16) the code below it and the carry's code, 15, 16, 31, 32, .. 111, 112 (63
*      and 64 among them), then 127, each held 12 ns and read the same way (read at once where
*      the code is already set). Each carry's step is read so that a trim going backwards
*      anywhere between segments shows; the steps inside the four binary bits compare 8 units
*      with 7 at most and are not read. After code 0 every step is of 15 codes or of one: with
*      the carries read after a step from 63 down to 15, the carry into 16 read about half the
*      others' at every corner with mismatch off (a run of this deck with that order). The
*      trim's figures are ratios of the main ring to the replica in the same reading, from
*      which most of the shared VBNR's disturbance drops out (8 ns after a step of 63 codes of
*      0.5/1 um the rings read 562 and 598 ppm off, their ratio 36 ppm), but not all: in a
*      mismatch sample the ratio at code 31 of the 6-bit trim read 450 ppm apart 6 and 11.6 ns
*      after the step. Code 64 is read again here, next to 63: the VCTRL search's reading at 64
*      came about 100 ns earlier, and at ff_n40C_1v89 (mismatch off) its ratio lay 0.04 %
*      above the line through 63 and 65.
*   The final code's frequency is the reading at that code (a search reading, or the code-0
*   reading, the first of the range's, where every bit was cleared): the binary search
*   always reads its final code.
*   Output: rings.dat (the taps MP0, MN0, RP0, RN0 and the control inputs VCTRL, BAND0..3,
*   MT0..MT6) and rings_seg.txt, one line per reading (its kind, levels, window, periods and
*   the deck's figures and decisions). The deck prints no figure; ugari_meas.rings recomputes
*   every reading from rings.dat, checks the band choice, the VCTRL search's end and every
*   trim decision against the rule, and prints the figures.
* Time step at most 25 ps (about 50 steps a cycle at 800 MHz), trap; crossings interpolated.
* Supply {vdd} and the temperature come from the sign-off header of each corner.
* ngspice's statistics (rusage) are printed at the end: the one transient is never reset, so
*   they cover the whole run (scripts/ci_cost.py, the cost of a run).

.include $ROOT/spice/ugari_ring.spice
.include $ROOT/spice/ugari_rings.spice

.csparam vddc={vdd}

VDDA VDD 0 {vdd}
VENS ENS 0 {vdd}
REN ENS EN 1k

* VCTRL, band bits (band 15) and trim bits (code 64) at their start levels; the deck moves
* them by altering these PWL lists while the run is stopped
VCS VCS 0 PWL(0 {vdd/2} 1n {vdd/2})
RVC VCS VCTRL 14.9k
VB0 B0S 0 PWL(0 {vdd} 1n {vdd})
VB1 B1S 0 PWL(0 {vdd} 1n {vdd})
VB2 B2S 0 PWL(0 {vdd} 1n {vdd})
VB3 B3S 0 PWL(0 {vdd} 1n {vdd})
RB0 B0S BAND0 1k
RB1 B1S BAND1 1k
RB2 B2S BAND2 1k
RB3 B3S BAND3 1k
VT0 T0S 0 PWL(0 0 1n 0)
VT1 T1S 0 PWL(0 0 1n 0)
VT2 T2S 0 PWL(0 0 1n 0)
VT3 T3S 0 PWL(0 0 1n 0)
VT4 T4S 0 PWL(0 0 1n 0)
VT5 T5S 0 PWL(0 0 1n 0)
VT6 T6S 0 PWL(0 {vdd} 1n {vdd})
RT0 T0S MT0 1k
RT1 T1S MT1 1k
RT2 T2S MT2 1k
RT3 T3S MT3 1k
RT4 T4S MT4 1k
RT5 T5S MT5 1k
RT6 T6S MT6 1k
* injection off: PULSE held at VSS (no ugari_pulse)
VPUL PULSE 0 0

XBIAS VCTRL EN BAND0 BAND1 BAND2 BAND3 VBNR CPB VDD 0 ugari_bias
XRINGS MP0 MN0 MP1 MN1 MP2 MN2 MP3 MN3 RP0 RN0 RP1 RN1 RP2 RN2 RP3 RN3 PULSE VBNR
+ MT0 MT1 MT2 MT3 MT4 MT5 MT6 VDD 0 ugari_rings

* main ring: I/IB and Q/QB buffers into 50 fF each, the divided clock MFB from tap 1, a dummy
* on tap 3
XBI MP0 MN0 I IB EN VDD 0 ugari_buf
CLI I 0 50f
CLIB IB 0 50f
XBM1 MP1 MN1 MCK MCKB EN VDD 0 ugari_buf
XMDIV MCK MFB VDD 0 ugari_div8
CMFB MFB 0 5f
XBQ MP2 MN2 Q QB EN VDD 0 ugari_buf
CLQ Q 0 50f
CLQB QB 0 50f
XBM3 MP3 MN3 EN VDD 0 ugari_bufdum
* replica: buffer and divider (FB), dummies on taps 1-3
XBR0 RP0 RN0 RCK RCKB EN VDD 0 ugari_buf
XRDIV RCK FB VDD 0 ugari_div8
CFB FB 0 5f
XBR1 RP1 RN1 EN VDD 0 ugari_bufdum
XBR2 RP2 RN2 EN VDD 0 ugari_bufdum
XBR3 RP3 RN3 EN VDD 0 ugari_bufdum

.ic v(MP0)={vdd/2+0.2} v(MN0)={vdd/2-0.2} v(RP0)={vdd/2+0.2} v(RN0)={vdd/2-0.2}

.control
set num_threads=1
shell rm -f rings.dat rings_seg.txt
save MP0 MN0 RP0 RN0 VCTRL BAND0 BAND1 BAND2 BAND3 MT0 MT1 MT2 MT3 MT4 MT5 MT6
let fref = 100e6
let ftarget = 8*fref
* a precise reading: kp periods from the second rising crossing after its start (ngspice's
* measure places a first crossing that lies between the first two samples after its delay on
* the line through the next pair of samples: 1.5 ps early in a band reading of 1.5 GHz at
* ff_n40C_1v89; the second crossing is placed exactly)
let kp = 3
let kpp = kp + 2
set kppv = "$&kpp"
* the trim: bits, the replica's code (the middle), the top code
let nbits = 7
let cmid = 2^(nbits - 1)
let ctop = 2^nbits - 1
* the trim's segment (ugari_sink: four binary bits below seven equal segments of 16 codes) and
* the number of carries between segments
let cseg = 16
let ncarry = 2^nbits/cseg - 1
* levels now: band code, trim code, VCTRL
let band = 15
let code = cmid
let vc = vddc/2
* phase: 0 band count-down, 1 VCTRL search, 2 trim search, 3 trim range, 4 done
let phase = 0
* the next segment: band, code, VCTRL, hold before the reading, reading kind (0 one period
* over the window, 1 precise), window of a one-period reading
let nband = 15
let ncode = cmid
let nvc = vc
let hold = 0
let kind = 0
let wband = 3n
* the last figures of each ring (estimates for the next window)
let fr_est = 0
let fm_est = 0
* band search: the previous code's figure; the choice
let fprev = 0
let pick = -1
* VCTRL search: points so far, the previous point
let npt = 0
let vprev = 0
let frprev = 0
* trim search: the bit being decided; the final code; the trim-range readings so far
let tbit = nbits - 1
let fcode = -1
let nchar = 0

* ---- band 15 from the kick until 10 ns, read over 7-10 ns ----
stop when time > 10n
tran 25p 2u 0 25p
delete all
let tend = time[length(time)-1]
let d = v(rp0) - v(rn0)
let bs_p = 0
meas tran bs_p trig d val=0 td=7n rise=1 targ d val=0 td=7n rise=2 > /dev/null
let fb = 0
if bs_p > 0
  let fb = 1/bs_p
end
echo "band 15 7.0e-9 $&tend $&fb" >> rings_seg.txt
echo "rings: band search: band 15 at vdd/2 reads $&fb Hz"
if fb eq 0
  echo "rings: error: band search: no period at band 15 over 7-10 ns: the ring is not running"
  quit 1
end
let fprev = fb
let fr_est = fb
let fm_est = fb
let nband = 14
let hold = 0
if fb < 1.25*ftarget
  let hold = 3n
end

while phase < 4
* ---- set the next segment's levels: each changed source gets a 100 ps edge from tc ----
  let tnow = time[length(time)-1]
  let tc = (ceil(tnow/0.1n) + 1)*0.1n
  let te1 = tc + 100p
  set tcv = "$&tc"
  set tev = "$&te1"
  let k = 0
  while k < 4
    let ob = floor(band/(2^k)) - 2*floor(band/(2^(k+1)))
    let nb = floor(nband/(2^k)) - 2*floor(nband/(2^(k+1)))
    if ob ne nb
      let lo = ob*vddc
      let ln = nb*vddc
      set lov = "$&lo"
      set lnv = "$&ln"
      set kv = "$&k"
      alter vb$kv pwl = [ 0 $lov $tcv $lov $tev $lnv ]
    end
    let k = k + 1
  end
  let k = 0
  while k < nbits
    let ob = floor(code/(2^k)) - 2*floor(code/(2^(k+1)))
    let nb = floor(ncode/(2^k)) - 2*floor(ncode/(2^(k+1)))
    if ob ne nb
      let lo = ob*vddc
      let ln = nb*vddc
      set lov = "$&lo"
      set lnv = "$&ln"
      set kv = "$&k"
      alter vt$kv pwl = [ 0 $lov $tcv $lov $tev $lnv ]
    end
    let k = k + 1
  end
  if nvc ne vc
    set lov = "$&vc"
    set lnv = "$&nvc"
    alter vcs pwl = [ 0 $lov $tcv $lov $tev $lnv ]
  end
  let band = nband
  let code = ncode
  let vc = nvc
* ---- run to the end of the window and read it ----
  let ts = tc + hold
  set tsv = "$&ts"
  if kind eq 0
    let tw = ts + wband
    set twv = "$&tw"
    stop when time > $twv
    resume
    delete all
    let tend = time[length(time)-1]
    let d = v(rp0) - v(rn0)
    let bs_p = 0
    meas tran bs_p trig d val=0 td=$tsv rise=1 targ d val=0 td=$tsv rise=2 > /dev/null
    let fb = 0
    if bs_p > 0
      let fb = 1/bs_p
    end
    echo "band $&band $tsv $&tend $&fb" >> rings_seg.txt
    echo "rings: band search: band $&band at vdd/2 reads $&fb Hz"
  else
* kp periods of each ring from its second rising crossing after ts; the window allows 10 %
* below the slower ring's last figure, and is lengthened once by two periods if short
    let fmin = fr_est
    if fm_est < fmin
      let fmin = fm_est
    end
    let tw = ts + (2 + 1.1*kp)/fmin
    let ntry = 0
    let ok = 0
    while ntry < 2
      set twv = "$&tw"
      stop when time > $twv
      resume
      delete all
      let dr = v(rp0) - v(rn0)
      let dm = v(mp0) - v(mn0)
      let rd_pr = 0
      let rd_pm = 0
      meas tran rd_pr trig dr val=0 td=$tsv rise=2 targ dr val=0 td=$tsv rise=$kppv > /dev/null
      meas tran rd_pm trig dm val=0 td=$tsv rise=2 targ dm val=0 td=$tsv rise=$kppv > /dev/null
      let ntry = ntry + 1
      if (rd_pr > 0) and (rd_pm > 0)
        let ok = 1
        let ntry = 2
      else
        let tw = tw + 2/fmin
      end
    end
    if ok eq 0
      echo "rings: error: a reading from $tsv s holds fewer than $&kpp rising crossings of a ring's tap 0: a ring has stopped or runs far slower than expected"
      quit 1
    end
    let fr = kp/rd_pr
    let fm = kp/rd_pm
    let fr_est = fr
    let fm_est = fm
  end
* ---- the phase's decision and the next segment ----
  if phase eq 0
* band count-down: the figures must fall with the code where the code was held 6 ns (a 3 ns
* code's figure lags the ring, and at the top bands the ring's own start-up creeps up by more
* than a band step: 1624 and 1625 MHz at bands 15 and 14 at ff_n40C_1v89); stop at the first
* code under 800 MHz
    if fb > 0
      if fprev < 1.25*ftarget
        if fb >= fprev
          echo "rings: error: band search: band $&band reads $&fb Hz, not below the $&fprev Hz of the band above"
          quit 1
        end
      end
    end
    let stopcount = 0
    if fb < ftarget
      let stopcount = 1
      let pick = band + 1
      if fb > 0
        if abs(fb - ftarget) < abs(fprev - ftarget)
          let pick = band
        end
      end
    end
    if stopcount eq 0
      if band eq 0
        let stopcount = 1
        let pick = 0
      end
    end
    if stopcount eq 0
      let nband = band - 1
      let hold = 0
      if fb < 1.25*ftarget
        let hold = 3n
      end
      let fprev = fb
      let fr_est = fb
    else
      echo "pick $&pick" >> rings_seg.txt
      echo "rings: band search: band $&pick kept (nearest 800 MHz of the codes read)"
      let phase = 1
      let nband = pick
      let hold = 14n
      let kind = 1
      let fr_est = fb
      if fprev > fb
        let fr_est = fprev
      end
      if fr_est < ftarget
        let fr_est = ftarget
      end
      let fm_est = 0.95*fr_est
    end
  else
    if phase eq 1
* VCTRL search on the replica
      let npt = npt + 1
      echo "vctrl $&npt $&band $&code $&vc $tsv $&kp $&fr $&fm" >> rings_seg.txt
      echo "rings: VCTRL search: point $&npt at $&vc V: replica $&fr Hz, main ring $&fm Hz (code $&code)"
      let err = fr/ftarget - 1
      if abs(err) <= 5e-4
        let phase = 2
      else
        if npt >= 8
          echo "rings: error: VCTRL search: the replica is not within 0.05 % of 800 MHz after 8 points"
          quit 1
        end
        if npt eq 1
          let dv = (ftarget - fr)/250e6
        else
          let slope = (fr - frprev)/(vc - vprev)
          if slope <= 0
            echo "rings: error: VCTRL search: the replica's frequency does not rise with VCTRL ($&frprev Hz at $&vprev V, $&fr Hz at $&vc V)"
            quit 1
          end
          let dv = (ftarget - fr)/slope
        end
        if dv > 0.3
          let dv = 0.3
        end
        if dv < -0.3
          let dv = -0.3
        end
        let nvc = vc + dv
        if nvc > 1.4
          let nvc = 1.4
        end
        if nvc < 0.4
          let nvc = 0.4
        end
* to 0.1 mV, so that the source's level is the figure logged
        let nvc = floor(nvc*1e4 + 0.5)/1e4
        if abs(nvc - vc) < 1e-6
          echo "rings: error: VCTRL search: the replica reads $&fr Hz at $&vc V, the end of the control range, in band $&band: 800 MHz is out of its reach"
          quit 1
        end
        let vprev = vc
        let frprev = fr
        let hold = 12n + 40n*abs(nvc - vc)
      end
    end
    if phase eq 2
* trim search on the main ring: bit tbit was set for this reading; cleared where faster
      let keep = 1
      if fm/8 > fref
        let keep = 0
      end
      echo "trim $&tbit $&band $&code $&vc $tsv $&kp $&fr $&fm $&keep" >> rings_seg.txt
      if keep eq 1
        echo "rings: trim search: bit $&tbit, code $&code: main ring $&fm Hz, not faster than 8 x REF: the bit is kept"
        let ncode = code
      else
        echo "rings: trim search: bit $&tbit, code $&code: main ring $&fm Hz, faster than 8 x REF: the bit is cleared"
        let ncode = code - 2^tbit
      end
      if tbit > 0
        let tbit = tbit - 1
        let ncode = ncode + 2^tbit
        let hold = 6n + tbit*1.2n
      else
        let fcode = ncode
        echo "final $&fcode" >> rings_seg.txt
        echo "rings: trim search: final code $&fcode"
        let phase = 3
* the range's codes: 0, then each carry of the segmented trim (the code one below each
* multiple of the segment, 16, and that multiple: 15, 16, 31, 32, .. 111, 112, cmid - 1 and
* cmid among them), then ctop: every step after the first is of 15 codes or of one (a step of
* many codes disturbs the shared VBNR for longer; in a run with the carries read after a step
* from code 63 to 15, the carry into 16 read half the others' at every corner with mismatch
* off); 0 is read at once where the search ended there
        let ncode = 0
        let hold = 12n
        if ncode eq code
          let hold = 0
        end
      end
    else
      if phase eq 3
* the trim's range and steps
        echo "char $&band $&code $&vc $tsv $&kp $&fr $&fm" >> rings_seg.txt
        echo "rings: trim range: code $&code: main ring $&fm Hz, replica $&fr Hz"
        let nchar = nchar + 1
* the next code: reading nchar + 1 of the sequence (nchar readings made: 0 and nchar - 1 codes
* of the carries)
        let ichar = nchar - 1
        if ichar < 2*ncarry
          let ncode = cseg*(floor(ichar/2) + 1) - 1 + (ichar - 2*floor(ichar/2))
        end
        if ichar eq 2*ncarry
          let ncode = ctop
        end
        if nchar eq 2*ncarry + 2
          let phase = 4
        end
        let hold = 12n
        if ncode eq code
          let hold = 0
        end
      end
    end
  end
end
let tnow = time[length(time)-1]
echo "end $&tnow" >> rings_seg.txt
wrdata rings.dat v(MP0) v(MN0) v(RP0) v(RN0) v(VCTRL) v(BAND0) v(BAND1) v(BAND2) v(BAND3) v(MT0) v(MT1) v(MT2) v(MT3) v(MT4) v(MT5) v(MT6)
rusage all
.endc
.end
