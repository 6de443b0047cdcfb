// Holds the pad enable low for a fixed count of clock cycles after power-down is released and
// the supplies are ready.
`timescale 1ns/100ps

module wake_seq #(
    // The slowest bias settling with its real load, on either line, is 269.8 ns (bias_start,
    // ss_cold, the drawn bias, slices and pull-ups extracted); 269.8 + 40 ns margin = 15.5
    // cycles of 20 ns, so 16; but with 16 the wake bench's margin at ff_cold was 35 ns, since
    // the data edges' kicks keep the lines outside 2 % of the started copy until then (bias_kick),
    // so 17. After a supply
    // event the count starts at RDY, which rises only once VDDIO_Q and the core are up, and
    // every power event keeps a positive hold margin with the flops in their worst state
    // (pe_* benches). At most 17, so that wake-up stays under 500 ns with RDY's 30 ns.
    parameter int HOLD = 17
) (
    input  logic clk,
    input  logic pd,
    input  logic rdy,
    output logic en
);

  localparam int CW = (HOLD > 1) ? $clog2(HOLD) : 1;

  // pd high or rdy low clears every flop at once
  logic clr;
  assign clr = pd | ~rdy;

  logic [1:0]    sync;
  logic [CW-1:0] count;

  // release synchroniser
  always_ff @(posedge clk or posedge clr) begin
    if (clr) sync <= 2'b00;
    else     sync <= {sync[0], 1'b1};
  end

  // hold counter, then enable
  always_ff @(posedge clk or posedge clr) begin
    if (clr) begin
      count <= '0;
      en    <= 1'b0;
    end else if (sync[1] && !en) begin
      if (count == CW'(HOLD - 1)) en <= 1'b1;
      else                        count <= count + 1'b1;
    end
  end

endmodule
