# 174 The drawn sink's MNS draws 4.9 % less current than its schematic at the same VBNR

**Seen.** The op runs of check.sh's step 7 (tt, 25 C, VBNR 0.7 V, NS 0.45 V, code 64; the flat
extraction of ugari_sink against build/ugari_sink.spice): with MNS drawn as 48 fingers of 10/1
(the drawing of commit b5b793e), the extraction's sink current was 1.6 % above the schematic's
(968.3 against 952.6 uA at code 0, a scratch run of those decks); redrawn with the schematic's
5 um fingers (96 of 5/1), 4.9 % below it (906.1 against 952.6 uA at code 0; 976.14 against
1022.52 uA at code 64, `sh layout/check.sh` on commit 7f0a204). The trim's share was the same in
every run (70.0 uA at code 64).

**Cause.** Not the drawing: the project's ngspice runs (the kit's spinit, ngbehavior hsa, no
wnflag) choose a binned model's bin by the instance's whole W, so the schematic's MNS, W = 20
nf = 4 (four 5 um fingers), is simulated with the W = 20 bin, and each extracted finger, W = 5
nf = 1, with the W = 5 bin. A scratch deck of the one device (tt, VBNR 0.7 V, drain 0.45 V):
24 x (W 20, nf 4) 966.7 uA, 96 x (W 5) 917.7 uA; with `.option wnflag=1` (bins by W / nf)
915.6 and 917.7 uA. The 10 um fingers fell in a bin close to the W = 20 one.

**Fix.** MNS is drawn with the schematic's finger, 5/1, so the layout is the device the schematic
describes (23.88 x 117.31 um, both DRCs 0, a unique LVS match). What the schematic simulates is
its W = 20 bin: every nf > 1 device of the schematics (the stage's, the pump's, MNR's) is binned
that way, and an extracted simulation of the rings will see MNS's current about 5 % lower at the
same VBNR. MNR (6 x 20/1 nf 4) drawn with 5 um fingers as well keeps the mirror's ratio in the
extraction; whether the benches should bin by W / nf is for the bias cell's and the benches'
owners (not changed here).
