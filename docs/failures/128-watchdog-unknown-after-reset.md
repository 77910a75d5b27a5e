# 128 The REF watchdog's flag was unknown after a reset with no edge

**Seen.** The reset test (Icarus, rst_n low from the first instant, FB still while EN is low):
reset_unknowns = 1, bit 5 of FLAGS (the watchdog's flag, synchronised) unknown in the first
REF cycles after reset.

**Cause.** ugari_refwd is clocked by FB's falling edge and reset by rst_n asynchronously.
With rst_n low from time zero there is no falling edge of rst_n, and FB does not run until EN
rises, so its flops keep their unknown start value; the REF-domain synchroniser then carried
the unknown into FLAGS.

**Fix.** ugari_ctrl uses the flag only while the REF domain arms the watchdog (wd_arm, a
REF-domain flop, low from reset until CLOSE): the flag ANDed with it gates CP_EN, INJ_EN and
locked and feeds the synchroniser. By the time the watchdog is armed FB has run for the whole
band search with the watchdog disarmed, which clears its flops. Reset test after the fix:
reset_unknowns = 0 (31 output bits over 3276 REF cycles).
