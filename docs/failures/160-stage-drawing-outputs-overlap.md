# 160 The first drawing of the sink-fed stage carried 19.4 fF a tap against the 14 fF estimate

**Seen.** The first drawing of the sink-fed ugari_delay alone (layout/ugari_rings.tcl, the
schematic's 12 devices as multi-finger kit devices, rows dummy, MP6, MP4, MP1 | MP2, MP3, MP5,
dummy and the same for the NMOS; `sh layout/check.sh` on the working tree of d7732db with the new
script, extracted layout, flat capacitance-only extraction): DRC clean and LVS matched, but each
tap (stage output and the next stage's input) carried 19.4 fF effective (ground + neighbouring
taps + 2 x the pair's coupling), against the schematic's estimate of 14 fF for the whole tap and
the 22 fF limit of Known here (Rings, loops and noise), before any wire between stages. The pair's coupling OUTP-OUTN alone was
2.96 fF (counted twice), and 20.0 x 15.0 um.

**Cause.** The cross-coupled pair sat between the diode loads and the inverters, so the gate tap
of MP4 (gate OUTP, left half) and of MP3 (gate OUTN, right half) lay a quarter of the row from
the middle: OUTN's track in the middle channel ran from the left half to MP3, OUTP's from MP4 to
the right half, and the two ran side by side over 6.8 um (under the PMOS row) and 4.7 um (over
the NMOS row). A second part came from the generator's S/D columns: each column's mcon and
metal1 covered the whole finger, so every drain's metal1 ran beside its neighbouring source's
(about 0.3 fF for each pair of 2 um columns, read on one device alone), most of OUTP's 3.8 fF to
VDD.

**Fix.** The cross-coupled pair at the middle of each row (dummy, MP6, MP1, MP4 | MP3, MP2, MP5,
dummy), with MP4's and MP3's gate taps on their inner ends: OUTP's and OUTN's tracks meet only
there; 14.9 fF effective, OUTP-OUTN 1.57 fF, 20.0 x 13.0 um (the same run on the working tree).
Then the generator's S/D vias over half of each column only, on its track's side (viadrn and
viasrc -50 / +50): 13.43 fF effective, 15.54 fF with the neighbouring taps weighted by their
phase (`sh layout/check.sh` on commit 87fbf60; Layout of the Ugari rings, Results). Of the 14 fF estimate that
leaves 0.6 fF for the wires between stages, so the drawn block will be above the estimate, and
8.6 fF to the 22 fF limit; the block's floorplan has to keep every inter-stage wire short.
