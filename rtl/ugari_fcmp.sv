`timescale 1ns/1ps
// ugari_fcmp: frequency comparison of FB against REF over windows of 2^k REF cycles.
//
// fb_gray is ugari_fb_gray's count after the two-flop synchroniser (REF domain). While run is
// high, windows follow each other with no gap: at each window boundary the synchronised FB
// count is sampled once, and serves as the end of one window and the start of the next, so the
// differences of consecutive windows add up to the difference over their whole span. k is read
// at the start of each window (2 <= k <= 10; the register block clamps it). At the end of a
// window, done is high for one cycle with
//     d = (FB edges counted in the window) - 2^k     (signed: > 0 means FB faster than REF).
// Each sample is the count before or after an FB edge (Gray code), so d carries at most one
// count of uncertainty from each end: equal frequencies with offset first edges give d = -1, 0
// or +1 (the metastable range of a counter comparison); the sequencer treats |d| <= 1 as
// undecided. run low stops the comparison at once (no done).
module ugari_fcmp #(
  parameter int WIDTH = 16
) (
  input  logic                    clk,
  input  logic                    rst_n,
  input  logic                    run,
  input  logic [3:0]              k,
  input  logic [WIDTH-1:0]        fb_gray,
  output logic                    done,
  output logic signed [WIDTH:0]   d
);
  logic [WIDTH-1:0] fb_bin;
  logic [WIDTH-1:0] snap;
  logic [WIDTH-1:0] edges;
  logic [10:0]      span_q;    // 2^k of the running window
  logic [9:0]       cnt;       // REF cycles left in the running window, minus one
  logic             busy;
  logic [10:0]      span_k;    // 2^k for the window about to start

  // Gray to binary: each binary bit is the XOR of the Gray bits at and above it.
  for (genvar i = 0; i < WIDTH; i++) begin : g_bin
    assign fb_bin[i] = ^fb_gray[WIDTH-1:i];
  end

  assign edges  = fb_bin - snap;                       // modulo 2^WIDTH
  assign span_k = 11'd1 << k;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      busy   <= 1'b0;
      done   <= 1'b0;
      d      <= '0;
      snap   <= '0;
      span_q <= 11'd0;
      cnt    <= 10'd0;
    end else if (!run) begin
      busy <= 1'b0;
      done <= 1'b0;
    end else if (!busy || cnt == 10'd0) begin
      // window boundary: end the running window (if any) and start the next one
      if (busy) begin
        done <= 1'b1;
        d    <= $signed({1'b0, edges}) - $signed({{(WIDTH-10){1'b0}}, span_q});
      end else begin
        done <= 1'b0;
      end
      busy   <= 1'b1;
      snap   <= fb_bin;
      span_q <= span_k;
      cnt    <= 10'(span_k - 11'd1);
    end else begin
      done <= 1'b0;
      cnt  <= cnt - 10'd1;
    end
  end
endmodule
