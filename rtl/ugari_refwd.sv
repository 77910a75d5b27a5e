`timescale 1ns/1ps
// ugari_refwd: watchdog of the reference, clocked by FB (the replica's divided clock, which
// runs on at about REF's rate when REF stops: CP_EN falls, the filter holds VCTRL).
//
// ref_tgl toggles at every rising REF edge (a flop in the REF domain). It passes a two-flop
// synchroniser clocked by FB's falling edge: in lock FB's rising edge sits on REF's rising
// edge, so its falling edge samples ref_tgl half a cycle away from the toggle's change. With
// FB and REF at one rate every FB cycle sees one change; while the loop pulls in, FB and REF
// beat slowly and an FB cycle may see none, never two FB cycles in a row while FB runs below
// 1.5 x REF. So N_MISS = 2 FB cycles in a row without a change is a lost reference: lost
// rises (about 4 FB cycles after REF's last edge, with the synchroniser), and ugari_ctrl
// gates CP_EN, INJ_EN and locked with it at once (while the REF domain arms the watchdog). REF's return is seen by ugari_seq through
// its own synchroniser (the REF domain is stopped meanwhile); lost falls only when ugari_seq
// acknowledges (ack, from its state REFWAIT) and the watchdog has seen N_BACK changes in a
// row, so that the REF domain always sees the flag before it falls.
// arm low (the band search, an end band with the loop closed, standby) holds the watchdog
// clear: there FB may run at twice REF or more, or not at all.
module ugari_refwd #(
  parameter int N_MISS = 2,
  parameter int N_BACK = 4
) (
  input  logic fb,
  input  logic rst_n,      // asynchronous, active low
  input  logic ref_tgl,    // REF domain: toggles at every rising REF edge
  input  logic arm,        // REF domain
  input  logic ack,        // REF domain
  output logic lost
);
  logic [1:0] tgl_s, arm_s, ack_s;
  logic       tgl_d;
  logic [2:0] miss, back;
  logic       chg;

  assign chg = tgl_s[1] ^ tgl_d;

  always_ff @(negedge fb or negedge rst_n) begin
    if (!rst_n) begin
      tgl_s <= 2'b00;
      arm_s <= 2'b00;
      ack_s <= 2'b00;
      tgl_d <= 1'b0;
      miss  <= 3'd0;
      back  <= 3'd0;
      lost  <= 1'b0;
    end else begin
      tgl_s <= {tgl_s[0], ref_tgl};
      arm_s <= {arm_s[0], arm};
      ack_s <= {ack_s[0], ack};
      tgl_d <= tgl_s[1];
      if (!arm_s[1]) begin
        lost <= 1'b0;
        miss <= 3'd0;
        back <= 3'd0;
      end else if (!lost) begin
        back <= 3'd0;
        if (chg) begin
          miss <= 3'd0;
        end else if (miss == 3'(N_MISS - 1)) begin
          lost <= 1'b1;
          miss <= 3'd0;
        end else begin
          miss <= miss + 3'd1;
        end
      end else begin
        if (!chg)                    back <= 3'd0;
        else if (back != 3'(N_BACK)) back <= back + 3'd1;
        if (ack_s[1] && back == 3'(N_BACK)) lost <= 1'b0;
      end
    end
  end
endmodule
