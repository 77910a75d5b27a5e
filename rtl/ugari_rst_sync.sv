`timescale 1ns/1ps
// ugari_rst_sync: reset synchroniser for the clk (REF) domain. rst_n_in low resets at once
// (asynchronously); its release reaches rst_n_out two clk edges later, on a clk edge, so that
// no flop of the REF domain leaves reset in a different cycle from the others.
module ugari_rst_sync (
  input  logic clk,
  input  logic rst_n_in,
  output logic rst_n_out
);
  logic stage;

  always_ff @(posedge clk or negedge rst_n_in) begin
    if (!rst_n_in) begin
      stage     <= 1'b0;
      rst_n_out <= 1'b0;
    end else begin
      stage     <= 1'b1;
      rst_n_out <= stage;
    end
  end
endmodule
