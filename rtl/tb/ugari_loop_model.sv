`timescale 1ns/1ps
// ugari_loop_model: behavioural model of Ugari's analog replica loop, for the logic's
// self-checking bench only (not synthesisable, not part of the IP). It stands for the bias
// cell, the replica ring, the divide-by-8, the PFD, the charge pump and the loop filter:
//
//   ring:    frequency f(band, VCTRL) = scale * (tuning table), the shape of the measured
//            tuning curves of one ring at tt_025C_1v80 (schematic, benches/tuning.sp, as
//            tabulated in docs/ring.md: 16 bands at VCTRL 0.4 to 1.4 V in 0.2 V steps),
//            interpolated linearly in VCTRL and held flat outside 0.4..1.4 V. scale stands for
//            a corner or a drift (1.0: the table as measured).
//   divider: divide-by-8 of the ring: FB's phase phi (in FB cycles) integrates f/8 in steps of
//            DT_NS; FB is high in the first half of each cycle. When EN rises the divider
//            starts at phase phi0 (its start phase, set by the bench).
//   PFD:     tristate (UP from a REF rising edge, DN from an FB rising edge, reset at once when
//            both are high), running while EN is high.
//   pump and filter: while CP_EN is high, UP or DN steers ICP into the filter: C1 (with C2
//            lumped in) integrates, and R1 adds ICP * R1 to VCTRL while a pulse lasts (the
//            filter's zero). ICP 17.1 uA, R1 14.9 kohm, C1 + C2 21.6 pF: the committed pump and
//            filter (docs/loopctl.md), about a 2 MHz loop with the table's K_VCO.
//   preset:  LF_PRE high pulls C1 and VCTRL to VPRE through 11 kohm (240 ns time constant).
//   standby: EN low stops the ring (FB holds its level) and the PFD; CP_EN low leaves the
//            filter holding VCTRL (no leakage is modelled).
module ugari_loop_model (
  input  logic       ref_clk,
  input  logic       en,
  input  logic       cp_en,
  input  logic       lf_pre,
  input  logic [3:0] band,
  output logic       fb
);
  localparam real DT_NS   = 0.02;      // time step of the ring's phase, ns
  localparam real ICP     = 17.1e-6;   // A
  localparam real R1      = 14.9e3;    // ohm
  localparam real CF      = 21.6e-12;  // F (C1 + C2)
  localparam real VPRE    = 0.9;       // V, VDD / 2
  localparam real TAU_PRE = 240.0;     // ns

  real tbl [0:95];                     // MHz, [band * 6 + point], VCTRL 0.4 + 0.2 * point

  // set by the bench
  real scale;                          // multiplies the table
  real phi0;                           // divider start phase at EN rise, FB cycles
  // state, read by the bench
  real vint;                           // VCTRL on C1, V
  real phi;                            // FB phase, FB cycles
  real t_ref_rise, t_fb_rise;          // last rising edges, ns
  real perr_ns;                        // last PFD pulse: + when FB came after REF
  real fb_period_ns;                   // last FB period
  logic up, dn;
  logic en_d;

  function automatic real fring(input logic [3:0] b, input real v);
    real x, w;
    int  i;
    x = (v - 0.4) / 0.2;
    if (x < 0.0) x = 0.0;
    if (x > 5.0) x = 5.0;
    i = $rtoi(x);
    if (i > 4) i = 4;
    w = x - i;
    fring = tbl[b * 6 + i] * (1.0 - w) + tbl[b * 6 + i + 1] * w;
  endfunction

  // FB frequency in MHz at the band and VCTRL given (the bench's expectations use it)
  function automatic real f_fb_mhz(input logic [3:0] b, input real v);
    f_fb_mhz = scale * fring(b, v) / 8.0;
  endfunction

  initial begin
    // tt_025C_1v80, MHz, VCTRL 0.4 0.6 0.8 1.0 1.2 1.4 V (docs/ring.md, measured tuning)
    tbl[ 0]= 355.9; tbl[ 1]= 356.0; tbl[ 2]= 414.9; tbl[ 3]= 606.5; tbl[ 4]= 699.5; tbl[ 5]= 768.4;
    tbl[ 6]= 576.5; tbl[ 7]= 599.7; tbl[ 8]= 668.3; tbl[ 9]= 749.6; tbl[10]= 825.8; tbl[11]= 884.8;
    tbl[12]= 710.6; tbl[13]= 712.0; tbl[14]= 784.0; tbl[15]= 866.3; tbl[16]= 933.0; tbl[17]= 983.4;
    tbl[18]= 842.8; tbl[19]= 860.9; tbl[20]= 910.8; tbl[21]= 972.1; tbl[22]=1030.0; tbl[23]=1074.2;
    tbl[24]= 940.8; tbl[25]= 942.5; tbl[26]= 997.9; tbl[27]=1061.7; tbl[28]=1114.5; tbl[29]=1154.2;
    tbl[30]=1044.2; tbl[31]=1059.4; tbl[32]=1098.5; tbl[33]=1146.9; tbl[34]=1193.4; tbl[35]=1228.5;
    tbl[36]=1120.5; tbl[37]=1122.0; tbl[38]=1167.1; tbl[39]=1220.2; tbl[40]=1263.2; tbl[41]=1295.8;
    tbl[42]=1205.9; tbl[43]=1217.7; tbl[44]=1251.0; tbl[45]=1290.8; tbl[46]=1329.7; tbl[47]=1358.0;
    tbl[48]=1268.3; tbl[49]=1269.5; tbl[50]=1308.1; tbl[51]=1352.6; tbl[52]=1388.5; tbl[53]=1415.2;
    tbl[54]=1340.6; tbl[55]=1350.3; tbl[56]=1378.6; tbl[57]=1413.1; tbl[58]=1445.7; tbl[59]=1469.4;
    tbl[60]=1393.3; tbl[61]=1394.1; tbl[62]=1424.2; tbl[63]=1465.9; tbl[64]=1496.7; tbl[65]=1519.8;
    tbl[66]=1455.3; tbl[67]=1464.8; tbl[68]=1489.0; tbl[69]=1518.5; tbl[70]=1546.5; tbl[71]=1566.3;
    tbl[72]=1500.9; tbl[73]=1501.8; tbl[74]=1528.5; tbl[75]=1564.5; tbl[76]=1590.8; tbl[77]=1610.2;
    tbl[78]=1555.3; tbl[79]=1564.0; tbl[80]=1585.2; tbl[81]=1610.7; tbl[82]=1634.4; tbl[83]=1651.4;
    tbl[84]=1594.7; tbl[85]=1595.5; tbl[86]=1618.8; tbl[87]=1650.9; tbl[88]=1673.7; tbl[89]=1690.5;
    tbl[90]=1643.1; tbl[91]=1650.2; tbl[92]=1669.2; tbl[93]=1691.7; tbl[94]=1712.4; tbl[95]=1726.9;
    scale = 1.0;
    phi0 = 0.0;
    init(0.0);
  end

  // the bench's reset of the model: filter at v0, divider stopped at its start phase
  task automatic init(input real v0);
    vint = v0;
    phi = phi0;
    fb = 1'b0;
    up = 1'b0;
    dn = 1'b0;
    en_d = 1'b0;
    t_ref_rise = 0.0;
    t_fb_rise = 0.0;
    perr_ns = 1.0e9;
    fb_period_ns = 1.0e9;
  endtask

  // PFD: REF side
  always @(posedge ref_clk) begin
    t_ref_rise = $realtime;
    if (en) begin
      if (dn) begin
        dn = 1'b0;
        perr_ns = -($realtime - t_fb_rise);
      end else begin
        up = 1'b1;
      end
    end
  end

  // ring, divider, PFD's FB side, pump and filter, in steps of DT_NS
  initial begin
    forever begin
      #(DT_NS);
      step();
    end
  end

  task automatic step();
    real veff, inc, fr;
    logic fb_new;
    if (en && !en_d) phi = phi0;                 // the divider starts at its start phase
    en_d = en;
    if (!en) begin
      up = 1'b0;
      dn = 1'b0;
    end
    if (lf_pre) vint = vint + (VPRE - vint) * DT_NS / TAU_PRE;
    veff = vint;
    if (en && cp_en && !lf_pre) begin
      if (up && !dn) begin
        vint = vint + ICP * DT_NS * 1.0e-9 / CF;
        veff = vint + ICP * R1;
      end else if (dn && !up) begin
        vint = vint - ICP * DT_NS * 1.0e-9 / CF;
        veff = vint - ICP * R1;
      end
    end
    if (vint < 0.0) vint = 0.0;
    if (vint > 1.8) vint = 1.8;
    if (en) begin
      fr  = scale * fring(band, veff);          // MHz, ring
      inc = fr * 1.0e-3 * DT_NS / 8.0;          // FB cycles in one step
      phi = phi + inc;
      if (phi > 1.0e6) phi = phi - 1.0e6;
      fb_new = ((phi - $floor(phi)) < 0.5);
      if (fb_new && !fb) begin
        fb_period_ns = $realtime - t_fb_rise;
        t_fb_rise = $realtime;
        if (up) begin
          up = 1'b0;
          perr_ns = $realtime - t_ref_rise;
        end else begin
          dn = 1'b1;
        end
      end
      fb = fb_new;
    end
  endtask
endmodule
