`timescale 1ns/1ps
// ugari_fb_gray: free-running counter of FB rising edges in FB's own clock domain, given out
// as a registered Gray code, so that a sample taken at any instant from another clock domain
// (ugari_sync, clocked by REF) is either the count before or the count after an FB edge:
// exactly one bit changes at each FB edge. FB is never sampled as data by REF.
//
// The count wraps at 2^WIDTH; only differences of samples are used (ugari_fcmp), modulo
// 2^WIDTH. WIDTH = 16 holds the FB edges of the longest window (2^10 REF cycles) with FB up
// to 64 times REF.
//
// Reset: rst_n clears the counter asynchronously. Its release needs no synchroniser in this
// domain: from the reset value only bit 0 changes at the first FB edge (in the binary and in
// the Gray register alike), so an FB edge close to the release can only delay the count by one
// edge, which the count differences do not see. While EN is low the ring, and so FB, stops and
// the counter holds. clr (from the REF domain, high while the sequencer's EN state lets the
// ring start, before any window) passes two FB-clocked flops and then clears the counter
// synchronously: the count is known even where the reset's falling edge was never seen (a
// simulation that starts with rst_n already low) and whatever FB did before.
module ugari_fb_gray #(
  parameter int WIDTH = 16
) (
  input  logic             fb,
  input  logic             rst_n,
  input  logic             clr,     // asynchronous to fb, held for many FB cycles
  output logic [WIDTH-1:0] gray
);
  logic [WIDTH-1:0] bin;
  logic [WIDTH-1:0] bin_next;
  logic [1:0]       clr_s;   // clr synchronised to fb

  assign bin_next = bin + 1'b1;

  always_ff @(posedge fb or negedge rst_n) begin
    if (!rst_n) begin
      clr_s <= 2'b00;
      bin   <= '0;
      gray  <= '0;
    end else begin
      clr_s <= {clr_s[0], clr};
      if (clr_s[1]) begin
        bin  <= '0;
        gray <= '0;
      end else begin
        bin  <= bin_next;
        gray <= bin_next ^ (bin_next >> 1);
      end
    end
  end
endmodule
