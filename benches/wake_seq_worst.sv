// Bench-only wrapper: wake_seq whose flops come back in the state that enables soonest.
`timescale 1ns/100ps

module wake_seq_worst #(
    parameter int HOLD = 14
) (
    input  logic clk,
    input  logic pd,
    input  logic rdy,
    input  logic alive,             // the core supply has just come back
    output logic en
);

  wake_seq #(.HOLD(HOLD)) seq (.clk(clk), .pd(pd), .rdy(rdy), .en(en));

  // Real flops return from a lost core in any state; the worst is en = 1 with the count one
  // short of HOLD. An asserted clear holds them cleared, so nothing is set while it is active.
  localparam int CW = (HOLD > 1) ? $clog2(HOLD) : 1;
  always @(posedge alive) begin
    if (!(pd | ~rdy)) begin
      force seq.sync  = 2'b11;
      force seq.count = CW'(HOLD - 1);
      force seq.en    = 1'b1;
      #0.1;
      release seq.sync;
      release seq.count;
      release seq.en;
    end
  end

endmodule
