# 92: on the ring's own swing the buffers' mismatch gave 4.5 to 11 points of duty-cycle error

**Seen.** `signoff sim signoff/ugari.toml buffers --corner tt_025C_1v80 -j 2` with ugari_buf
biased from a diode-connected replica of its input inverter (first latch L=0.3, drivers
Wp=11.4; schematic, ring cells as netlisted at 10:10 UTC): nominal 0.21 points, but mismatch
samples 1, 2 and 3 gave 7.42, 5.37 and 4.55 points (sample 1: I 46.0 %, IB 53.3 %, Q 54.0 %,
QB 42.6 %); the run was stopped there. A scratch run of sample 1 at the same presets showed
the tap pair's differential at 49.2 % after the coupling capacitors and the buffer's XB at
45.5 % about its own mean against 48.9 % for XA. Free-running scratch runs with the mismatch
models (seeds 1 to 3, band 1, VCTRL 0.925 V, tt) gave a worst output of 11.3 and 5.8 points
with that buffer, and 4.7 points (seed 1) with the buffer as it was before failure note 90
(latch L=0.15, VMID from a resistor divider).

**Cause.** The ring's taps swing only about 0.3 to 0.45 V peak-to-peak a side (0.25 V at ff).
With GA and GB biased from one fixed VMID, each input inverter slices its tap at VMID, and its
own threshold offset against VMID (and the replica's) is a timing offset of the order of
offset / (pi x amplitude) of a period: some 1.5 points for 10 mV at tt. The stand-in of 1.7 V
peak-to-peak a side that the buffer was first sized with hid this by a factor of about four
(failure note on input mismatch). The weaker first latch no longer averages XA and XB.

**Fix.** Each input inverter self-biased: RBA from XA to GA and RBB from XB to GB (xhigh_po
0.35 x 140 um, about 800 kOhm), no VMID. The DC feedback puts each inverter's input at its own
threshold, so its threshold offset hardly moves its slicing point. Same free-running scratch
runs: worst output 1.09 and 2.04 points (seeds 1 and 3; with 200 kOhm 1.32, 0.30 and 2.30 for
seeds 1 to 3). 200 kOhm was not kept: the inverted, delayed current through it cancelled part
of the inverter's Miller capacitance, and the ring ran 25 % faster (band 0, VCTRL 0.9 V, tt:
740 against 589 MHz); with 800 kOhm 586 MHz. The sign-off mismatch run is in "Ugari clock
cells", section "ugari_buf".

**Runs.** build/signoff/ugari.sim.buffers/spec/buffers/tt_025C_1v80_sample_{1,2,3}/ (the
failing run, replaced by later runs of the bench); /tmp/work/buf/mm1/mm1.sp (sample 1 with its
inner nodes); /tmp/work/buf/mmc/{fin,old,sb,sb8}_s{1,2,3}/quick.sp (mismatch models, seeds 1-3)
and /tmp/work/buf/mmc/nom_{fin,sb,sb8}/quick.sp (ring frequency); tt_025C_1v80, schematic.
