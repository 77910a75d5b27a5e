# 143 Scratch runs without signoff's start-up file read the ring up to 1.4 % off

**Seen.** Scratch decks of the tuning bench's circuit (one ring, its tap loads as the main
ring's, ugari_bias; the header and cells.spice of a signoff sim run folder at tt_025C_1v80,
25 C; schematic), run as `ngspice -b` from a scratch folder: band 0 at VCTRL 0.4 V read
228.58 MHz and band 15 at 1.4 V 1357.45 MHz (DC-started, 200 ns), where the bench run by
signoff on the same circuit read 231.80 and 1345.82 MHz (-1.4 % and +0.9 %).

**Cause.** signoff starts ngspice with a start-up file of its own, which it writes into its run
folder (`spice/.spiceinit`: one thread, `ngbehavior=hsa` for the kit, the number format and
the source path); ngspice run by hand from another folder reads none, and the same deck
then reads the ring otherwise. Which of the file's lines moves the ring was not isolated.

**Fix.** Scratch runs take that file: `SPICE_USERINIT_DIR=build/signoff/NAME/spice` for a
signoff run folder NAME. With it the same DC-started points read 231.79 MHz and 1345.96 MHz
(60 ns), within 0.01 % of the bench. Every scratch figure in failure notes 141 and 142 comes
from runs with that file.

**Runs.** Scratch decks in build/scratch (not kept), tt_025C_1v80, 25 C, schematic.
