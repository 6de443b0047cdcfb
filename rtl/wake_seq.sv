// Holds the pad enable low for a fixed count of clock cycles after power-down is released.
`timescale 1ns/100ps

module wake_seq #(
    // bias_start, schematic: slowest settling 182.7 ns (ss_hot, PD release, both pre-drivers'
    // load); ss_cold 155.4 ns. 182.7 + 40 ns margin = 11.1 cycles of 20 ns.
    parameter int HOLD = 12
) (
    input  logic clk,
    input  logic pd,
    output logic en
);

  localparam int CW = (HOLD > 1) ? $clog2(HOLD) : 1;

  logic [1:0]    sync;
  logic [CW-1:0] count;

  // release synchroniser
  always_ff @(posedge clk or posedge pd) begin
    if (pd) sync <= 2'b00;
    else    sync <= {sync[0], 1'b1};
  end

  // hold counter, then enable
  always_ff @(posedge clk or posedge pd) begin
    if (pd) begin
      count <= '0;
      en    <= 1'b0;
    end else if (sync[1] && !en) begin
      if (count == CW'(HOLD - 1)) en <= 1'b1;
      else                        count <= count + 1'b1;
    end
  end

endmodule
