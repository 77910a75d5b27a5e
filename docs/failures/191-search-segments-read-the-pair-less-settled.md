# 191 The searches' short segments read the ring pair less settled than one ring

**Seen.** With the search decks on the pair ugari_rings (both rings' sinks on VBNR), three
readings moved by more than the pair's loading, in signoff sim of each bench at tt_025C_1v80
(schematic, --samples 0) on commit a45d915 against the same on commit f2f07f0 (one ring):
- the band search (6 ns a code counting up, read over the last 4.5 ns; the bands bench and the
  tuning points of the model, loopgain and loop benches) read band 7 at 779.14 MHz against
  801.77, every code from 1 on 1 to 8 % lower, while band 7 settled at 0.900 V in the same
  benches' 24 ns VCTRL points read 815.65 against 815.86 MHz: the stepped figure lay 4.5 %
  under the settled one, against 1.7 % before. The row band_order read 4.238 % against 4.151 %;
  the buffers bench's band search, counting down, read its codes 1 to 4 % higher;
- the trim step of the model bench (24 ns a code, read over the last 6 ns) read 0.09192 % a code
  against 0.09041 % (+1.7 %);
- the injection bench's VCTRL search (16 ns a point) put the main ring's free run at 800 MHz at
  801.57 MHz against 800.12.

**Cause.** VBNR carries 1.9 times the gate with both sinks on it and settles more slowly after
a step (failure note 190). A band step moves VBNR by the step's whole share; a
trim step of the main ring kicks it through its trim devices' gate capacitance, and the kick
moves both rings alike: over the last 6 ns of the code-80 segment the replica, whose code never
moves, read 800.290 MHz against its settled 800.125 MHz, and the main ring as much faster.
Taken as the main ring's ratio to the replica over the same window, the steps read 0.0903 % a
code, within 0.1 % of the one-ring figure.

**Fix.** None made in these benches' segments: each measurement is kept as it was. The band
searches only pick a band, and picked the same bands at tt (7 for 800 MHz and 5 for 640 in the
model, loopgain, loop and injection benches, 6 in the buffers bench); band_order compares
neighbouring codes read alike, and its least rise moved by 0.09 %. The trim step's 1.7 % is
0.4 codes of the model's cancelling code for a main ring 2 % off; read as the ratio of the main
ring to the replica over one window, as the rings bench reads the trim, it would lose the
shared kick at no cost in run time. The injection bench reads its lock range against the main
ring's own free-running frequency: its ranges moved by at most 0.021 % and the model bench's
800 MHz range by 0.029 %, the spread of the ramped run itself (with one ring the two benches
read +1.272 and +1.247 % at 800 MHz at VCTRLs 1.1 mV apart).
