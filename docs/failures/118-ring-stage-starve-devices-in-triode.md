# 118 Ring stage: starve devices in triode, and where a ring's current source finds room

**Seen.** The two rings ran free at the same VCTRL and band in the kit's mismatch models (scratch
runs at tt_025C_1v80 with seeds 1-4, bias cell, ugari_rings, a ugari_buf on each tap pair, band 2,
VCTRL 0.91 V, injection off): main against replica -3.6, -6.2, -1.7 and +7.2 %, about 5 % rms,
against an injection lock range of -0.375/+1.5 % and the specification's 1.5 %. Read from DC
operating points: the stage's starve devices (1/0.3 and 2/0.3 um, one set in each of the eight
stages) sat in triode, with 12-22 mV across them at ss, 1.71 V, -40 C, band 10, and 0.08-0.14 V
at tt, so the current they set followed every threshold and the supply.

**Cause.** A current-starved stage with its own small starve devices: each stage's current is set
by devices of 0.3-0.6 um2 with little drain voltage; at ss, cold the CMOS stage needs nearly the
whole supply for its speed, so the starve devices get none.

**Attempts** (scratch runs of one ring, four ugari_bufdum tap loads, wire estimate 10 fF a tap to
VSS and 2 fF P-N, ideal reference current into a mirror; schematic):
1. One PMOS current source a ring feeding a common top rail PS (stage NMOS to VSS), standard
   devices, main inverters 2/4 um: at ss, 1.71 V, -40 C the rail rose to 1.53-1.59 V at 0.2-2 mA
   (389-960 MHz), leaving the source 0.12-0.18 V, in triode: no room for a saturated source. With
   the diode loads halved the rail fell to 1.41-1.48 V at 746-896 MHz, still 0.23-0.30 V for the
   source, and the stage's common-mode load below the rule of failure note 06.
2. One NMOS sink a ring under a common bottom node NS (stage PMOS to VDD): standard NMOS 2/4
   gave NS 0.19 V at 935 MHz (1 mA), lvt NMOS 2/4 0.22 V at 1015 MHz, lvt 3/6 with the full
   diode loads 0.20-0.21 V at 846-1025 MHz: about 0.1 V for the sink's saturation voltage.
3. **Kept:** the NMOS sink with lvt NMOS 4/0.15 and PMOS 8/0.15 in the main inverters (pair and
   diodes at 0.35x and 0.7x, the ratios of failure note 06): NS 0.235 V at 880 MHz from an ideal
   reference, and with the bias cell and ugari_sink (24 x 20/1) NS 0.27-0.29 V at every band at ss,
   1.71 V, -40 C, the sink 0.17 V past its saturation voltage at band 15, VCTRL 1.4 V (963 MHz).
   Twice the minimum length in the stage (0.3 um) gave 517 against 955 MHz at 1 mA, ss, -40 C:
   the switching devices keep 0.15 um.

**Fix.** ugari_delay holds no current-setting device: its NMOS sources share NS, and one
ugari_sink a ring (a large saturated NMOS mirrored from the bias cell's VBNR, with the main
ring's trim) sets the ring's current. The band code and VCTRL act once, in the bias cell, for
both rings. Ten mismatch samples at tt of an early version of this ring (sinks of 16 x 10/0.5 um,
80 um2, main inverters lvt 3/6) gave the main ring -1.55 to +0.78 % from the replica, 0.65 % rms,
the sinks' area the largest part; the kept sinks have six times that area (docs/ring.md has the
budget of the kept stage).

Found on the way: in scratch runs without signoff's start-up file the kit's lvt model stops at
ff, -40 C for W 4 nf 2 ("Fatal: Pclm = -0.0755 is not positive", a model-check of a bin); signoff's
`.spiceinit` sets `ng_nomodcheck`, and scratch runs need it too.
