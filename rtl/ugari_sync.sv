`timescale 1ns/1ps
// ugari_sync: two-flop synchroniser into the clk (REF) domain, WIDTH bits side by side.
// Each bit is synchronised on its own; a multi-bit value may only pass through it when at most
// one bit changes between two clk edges (a Gray code, as from ugari_fb_gray), so that every
// sample is either the old or the new value.
module ugari_sync #(
  parameter int          WIDTH = 1,
  parameter logic [WIDTH-1:0] RESET_VALUE = '0
) (
  input  logic             clk,
  input  logic             rst_n,   // asynchronous assert, released in the clk domain
  input  logic [WIDTH-1:0] d,       // asynchronous to clk
  output logic [WIDTH-1:0] q
);
  logic [WIDTH-1:0] meta;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      meta <= RESET_VALUE;
      q    <= RESET_VALUE;
    end else begin
      meta <= d;
      q    <= meta;
    end
  end
endmodule
