// Bench-only wrapper: wake_seq whose flops come back in the state that enables soonest.
`timescale 1ns/100ps

module wake_seq_worst (
    input  logic clk,
    input  logic pd,
    input  logic rdy,
    input  logic alive,             // the core supply has just come back
    output logic en
);

  // the RTL's own HOLD (rtl/wake_seq.sv), read through the instance
  wake_seq seq (.clk(clk), .pd(pd), .rdy(rdy), .en(en));

  // Real flops return from a lost core in any state; the worst is en = 1 with the count one
  // short of HOLD. An asserted clear holds them cleared, so nothing is set while it is active.
  always @(posedge alive) begin
    if (!(pd | ~rdy)) begin
      force seq.sync  = 2'b11;
      force seq.count = seq.HOLD - 1;   // truncated to the counter's width
      force seq.en    = 1'b1;
      #0.1;
      release seq.sync;
      release seq.count;
      release seq.en;
    end
  end

endmodule
