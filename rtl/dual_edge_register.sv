// ============================================================================
// dual_edge_register.sv   outputs that change on both clock edges
// ============================================================================
//
// A rising-edge register and a falling-edge register whose exclusive-or is
// the output: the first half of each cycle shows `high_half`, the second half
// `low_half`, both given before the rising edge. The two registers never
// change together, so the gate sees one input move at a time and the output
// has no glitch. The clock is not in the data path.

module dual_edge_register #(
  parameter int W = 1
) (
  input  logic         clk,
  input  logic         rst_n,
  input  logic [W-1:0] high_half,
  input  logic [W-1:0] low_half,
  output logic [W-1:0] q
);

  logic [W-1:0] rise, held, fall;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      rise <= '0;
      held <= '0;
    end else begin
      rise <= high_half ^ fall;
      held <= low_half;
    end

  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) fall <= '0;
    else        fall <= held ^ rise;

  assign q = rise ^ fall;

endmodule
