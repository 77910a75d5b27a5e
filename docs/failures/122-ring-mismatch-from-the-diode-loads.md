# 122 Main against replica: the diode loads' static current set the rings' mismatch

**Seen.** The first sink-fed stage (failure note 118: diode loads 0.7 x the main inverter,
2.8/5.6 um) in ten fixed-seed mismatch samples at tt_025C_1v80 (scratch two-ring deck: bias cell,
ugari_rings, the IP's tap loads, injection off, both trims at the middle code, about 800 MHz):
main against replica -1.92, -2.21, -4.89, +2.85, -1.61, +0.03, +3.08, +0.36, -4.87, +2.87 %,
sigma 2.99 %, against the specification's 1.5 % and a trim then of +/-1.9 %.

**Cause.** Sensitivity of the ring's frequency to each device's threshold times the kit's
threshold sigma of that device (single-device runs in 100 seeds), root-sum-square 3.03 %
(docs/ring.md, its mismatch budget): the diode NMOS 2.11 % (48 % of the variance), the pair's
NMOS 1.73 % (33 %), the diode and pair PMOS 0.91 and 0.75 %, the inverters 0.49 and 0.25 %,
the sinks only 0.22 %. The diode-connected inverters draw a static current from the ring's fixed
sink current; their thresholds move the current that is left for switching.

**Attempts** (scratch runs; sigma over the same ten seeds, top band at ss, 1.71 V, -40 C, start
from the forced common-mode latched pattern at band 0, VCTRL 0.4 V):

| variant | sigma | top band, ss -40 C | latched pattern at ss_105C / ff -40 C |
|---|---:|---:|---|
| as first drawn (diodes 0.7 x, lvt NMOS) | 2.98 % | 965.4 MHz | starts / starts |
| A: pair and diode NMOS standard-threshold | 0.77 % | 881.8 MHz | **held** / starts |
| **B: diodes half size (1.4/2.8), lvt** | **1.02 %** | 911.9 MHz | starts / starts |
| C: A and B | 0.55 % | 959.3 MHz | **held** / starts |
| D: pair and diodes at L 0.3 | 0.66 % | 864.6 MHz | **held** / **held** |
| E: B with standard-threshold pair NMOS | 0.60 % | 963.0 MHz | oscillates in a mixed state (alternate taps at 1.08 / 1.53 V common mode) for 150 ns / held in that state for 200 ns |
| C with main inverters 5/10 | 0.55 % | 983.9 MHz | **held** / mixed state |

The standard-threshold, long or small NMOS loads stop conducting at the low common mode of the
latched pattern and no longer pull it apart; lvt diodes of 1.4 um do.

**Fix (kept).** B: diode loads 1.4/2.8 um (lvt NMOS), sigma 1.02 % (worst sample +2.05 %), and
the main ring's trim widened to seven bits of 0.15 % of the ring's current (about -9.6 % to
+9.5 % of current, -6 to +6 % of frequency), over +/-4 sigma. The rings bench measures the trimmed
figure in every sample (README).
