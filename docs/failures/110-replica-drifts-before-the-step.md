# 110 The replica was still moving when the reference step came

**Seen.** Agreement bench, transistor loop run cut short (a scratch copy of the bench's loop
deck with 120 and then 200 ns between the loop's closing and REF's step, and 8 cycles after
it; tt_025C_1v80, schematic, block parameters of an earlier model-bench run): the bench
stopped with "not locked before the step". With 120 ns and the VCTRL preset 0.24 % off in
frequency (one correction from a stale starting VCTRL) the main ring moved 10.1 output degrees
over the ten cycles before the step. With 200 ns and a second correction (the replica open-loop
within 0.011 % of 8 x REF) the main ring held, but the divided replica moved 10.1 degrees
over those cycles: from 1 degree at the loop's closing it crept to 27 degrees ahead of REF
and was still moving 200 ns later.

**Cause.** Two. A preset a quarter of a per cent off is a frequency error that the loop
integrates out over its settling time (about 0.5 us). And the replica's lock point is not
FB's edge on REF's: the pump's zero-offset charge Q0 (1.40 fC a cycle at tt in the model
bench's pump deck, with I_CP 18.9 uA) is cancelled only with FB leading REF by Q0 / I_CP,
74 ps or 21 output degrees; REF placed on FB's free-running edge therefore started the
replica 21 degrees from lock, and the loop took it there at its own slow pace.

**Fix.** The open-loop run at the preset is repeated with a corrected VCTRL while the
replica runs further than 0.03 % from 8 x REF (at most three runs); REF's edges are placed
Q0 / I_CP behind FB's free-running edges (from this bench's own pump deck at the corner, the
lock point that the model uses too), and the loop closes 250 ns before the step. In the
bench's runs at tt_025C_1v80, ss_105C_1v71 and ff_n40C_1v89 (signoff sim, schematic) the
rings then held within 0.69, 0.10 and 0.89 degrees (main ring) and 0.84, 1.66 and 1.74
degrees (replica) peak to peak over the ten cycles before the step. At ff the replica
still settled about 9 degrees from its start (Q0 / I_CP = 11.4 degrees) in the first 150 ns
after the loop closed; whether the fall of the transistors' replica to 92.9 % of the step
at the end of the window is the tail of that settling or the loop's own was not separated.

**Run.** Scratch driver of benches/agreement.py in a run folder outside the project (decks
agree_open_loop*.sp, agree_lock_point.sp, agree_loop.sp; tt_025C_1v80; schematic); then
`signoff sim signoff/ugari.toml agreement --corner C` at the three corners (schematic).
