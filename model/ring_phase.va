// Ugari ring, behavioural: the phase of a ring that integrates its frequency.
//
//   f_free(band, VCTRL, code) = FB_band * r(VCTRL) * (1 + MOFF + TSTEP * (code - TMID))   [Hz]
//   f_run = max(f_free - DF_W, 0)
//   d(theta + N * phi_ref)/dt = en * (f_run - FNOM - inj * g(x)) - (1 - en) * F_OFF
//   x = LOCKS (theta - THETA0), wrapped into [w - 1, w),   w = K_HIGH / (K_LOW + K_HIGH)
//   g(x) = K_HIGH sin(pi x / w)         for x >= 0   (ahead of the lock point)
//   g(x) = K_LOW  sin(pi x / (1 - w))   for x <  0   (behind it)
//
// theta (node TH, volts = output cycles) is the ring's phase against the grid FNOM * t, FNOM
// being N times the reference: theta stays small and constant once the ring is locked.
// FB_band is the measured frequency of each band at mid-range VCTRL (parameters F0..F15), r
// the measured tuning curve of one band normalised to its value at VMID (five points
// V1..V5, R1..R5, piecewise linear, end pieces extended).  The band code is read from four
// inputs against half the supply (VDD).  en (input EN, 0..1) is the enable: while it is low
// the ring is stopped, and theta moves at -F_OFF against the grid.  A stopped ring restarts at
// no particular phase; F_OFF lets a bench set where (F_OFF = 0: it restarts where it stopped).
//
// Trim: the code (0..127) is read from seven inputs t0..t6 against half the supply, as the
// band bits; TSTEP is the measured relative frequency step a code, TMID the code at which the
// ring runs at its band's frequency but for MOFF, the ring's own relative free-running offset
// (a mismatch that the trim corrects).  The replica has its trim inputs at code TMID and
// MOFF = 0.
//
// Reference phase: phi_ref (input PHR, volts = reference cycles) is REF's phase against the
// grid FREF * t.  theta is held against REF's actual grid, N (FNOM / FREF) times that phase
// ahead of FNOM * t, so a move of REF (a phase jump, a frequency step as a ramp of phi_ref)
// moves theta by -N * phi_ref and the lock points follow REF.  phi_ref = 0 leaves the grid
// FNOM * t.
//
// Injection (main ring only): Adler's equation with the ring's asymmetric pull.  A
// free-running offset f_free - FNOM in (-K_LOW, +K_HIGH) locks; K_LOW and K_HIGH (Hz) are the
// measured lock range below and above N x REF.  The switch shorts one differential stage, so
// the ring locks at either zero crossing: LOCKS = 2 lock points an output cycle (THETA0 and
// THETA0 + 1/2).  Over one lock period the pull g is a half sine on each side of the lock
// point, each reaching its side's strength, the two meeting at the lock point with one slope
// (pi (K_LOW + K_HIGH) per lock period): the unstable point then lies w of a lock period
// ahead of the lock point, not midway, as the pulse-injected ring's does (a short advances
// the ring by up to about a stage delay and retards it only while it holds the stage: "Study
// on Phase Locked Loop using Injection-Locked Ring Oscillator", J. Han, sections 3.2-3.3).
// g is continuous (zero at x = 0, w and w - 1), so the wrap does not jump.  inj (input INJ,
// 0..1) is the injection enable.  The replica ring has INJ tied to 0.
//
// Wake: DF_W (input WK, volts = MHz) is the ring's frequency deficit while the bias cell comes
// back after EN rises (model/model_run.py wake_lines, from the bias cell's wake measured on
// transistors); 0 when steady.  A ring runs no slower than standing still (f_run >= 0).
//
// Output DF (volts = Hz / 1e6): the free-running offset f_run - FNOM, for the lock point's
// reading (against N x REF's nominal frequency: a bench that ramps phi_ref subtracts
// N * d(phi_ref)/dt itself).
//
// Continuous time only (no cross, timer, transition, idtmod or absdelay).
`include "constants.vams"
`include "disciplines.vams"

module ugari_ring_phase(vctrl, b0, b1, b2, b3, t0, t1, t2, t3, t4, t5, t6, en, inj, phr, wk, th, df);
    input vctrl, b0, b1, b2, b3, t0, t1, t2, t3, t4, t5, t6, en, inj, phr, wk;
    output th, df;
    electrical vctrl, b0, b1, b2, b3, t0, t1, t2, t3, t4, t5, t6, en, inj, phr, wk, th, df;

    parameter real FNOM = 800e6;
    parameter real VDD = 1.8;
    parameter real VMID = 0.9;
    parameter real F0 = 800e6;
    parameter real F1 = 800e6;
    parameter real F2 = 800e6;
    parameter real F3 = 800e6;
    parameter real F4 = 800e6;
    parameter real F5 = 800e6;
    parameter real F6 = 800e6;
    parameter real F7 = 800e6;
    parameter real F8 = 800e6;
    parameter real F9 = 800e6;
    parameter real F10 = 800e6;
    parameter real F11 = 800e6;
    parameter real F12 = 800e6;
    parameter real F13 = 800e6;
    parameter real F14 = 800e6;
    parameter real F15 = 800e6;
    parameter real V1 = 0.66;
    parameter real V2 = 0.78;
    parameter real V3 = 0.90;
    parameter real V4 = 1.02;
    parameter real V5 = 1.14;
    parameter real R1 = 0.8;
    parameter real R2 = 0.9;
    parameter real R3 = 1.0;
    parameter real R4 = 1.1;
    parameter real R5 = 1.2;
    parameter real K_LOW = 0.0;
    parameter real K_HIGH = 0.0;
    parameter real LOCKS = 2.0;
    parameter real THETA0 = 0.0;
    parameter real F_OFF = 0.0;
    parameter real TSTEP = 0.0;
    parameter real TMID = 64.0;
    parameter real MOFF = 0.0;
    parameter real N = 8.0;

    real code, tcode, fb, v, r, ffree, frun, w, x, g, pull;

    analog begin
        code = 0.0;
        if (V(b0) > 0.5 * VDD) code = code + 1.0;
        if (V(b1) > 0.5 * VDD) code = code + 2.0;
        if (V(b2) > 0.5 * VDD) code = code + 4.0;
        if (V(b3) > 0.5 * VDD) code = code + 8.0;
        if (code < 0.5) fb = F0;
        else if (code < 1.5) fb = F1;
        else if (code < 2.5) fb = F2;
        else if (code < 3.5) fb = F3;
        else if (code < 4.5) fb = F4;
        else if (code < 5.5) fb = F5;
        else if (code < 6.5) fb = F6;
        else if (code < 7.5) fb = F7;
        else if (code < 8.5) fb = F8;
        else if (code < 9.5) fb = F9;
        else if (code < 10.5) fb = F10;
        else if (code < 11.5) fb = F11;
        else if (code < 12.5) fb = F12;
        else if (code < 13.5) fb = F13;
        else if (code < 14.5) fb = F14;
        else fb = F15;

        v = V(vctrl);
        if (v < V2) r = R1 + (R2 - R1) * (v - V1) / (V2 - V1);
        else if (v < V3) r = R2 + (R3 - R2) * (v - V2) / (V3 - V2);
        else if (v < V4) r = R3 + (R4 - R3) * (v - V3) / (V4 - V3);
        else r = R4 + (R5 - R4) * (v - V4) / (V5 - V4);
        if (r < 0.05) r = 0.05;

        tcode = 0.0;
        if (V(t0) > 0.5 * VDD) tcode = tcode + 1.0;
        if (V(t1) > 0.5 * VDD) tcode = tcode + 2.0;
        if (V(t2) > 0.5 * VDD) tcode = tcode + 4.0;
        if (V(t3) > 0.5 * VDD) tcode = tcode + 8.0;
        if (V(t4) > 0.5 * VDD) tcode = tcode + 16.0;
        if (V(t5) > 0.5 * VDD) tcode = tcode + 32.0;
        if (V(t6) > 0.5 * VDD) tcode = tcode + 64.0;

        ffree = fb * r * (1.0 + MOFF + TSTEP * (tcode - TMID));
        frun = ffree - V(wk) * 1e6;
        if (frun < 0.0) frun = 0.0;
        // the half-sine pull; with a side of zero strength its half is zero (w = 0 or 1)
        if (K_LOW + K_HIGH > 0.0) w = K_HIGH / (K_LOW + K_HIGH);
        else w = 0.5;
        x = LOCKS * (V(th) - THETA0);
        x = x - floor(x - w) - 1.0;
        if (x >= 0.0) begin
            if (w > 0.0) g = K_HIGH * sin(`M_PI * x / w);
            else g = 0.0;
        end else begin
            if (w < 1.0) g = K_LOW * sin(`M_PI * x / (1.0 - w));
            else g = 0.0;
        end
        pull = V(inj) * g;

        // theta' as a 1 F capacitor charged by that current; theta + N phi_ref is the phase
        // against the grid FNOM * t
        I(th) <+ ddt(V(th) + N * V(phr));
        I(th) <+ -(V(en) * (frun - FNOM - pull) - (1.0 - V(en)) * F_OFF);
        V(df) <+ (frun - FNOM) * 1e-6;
    end
endmodule
