// ============================================================================
// exp_regs.sv         per-pixel exponents and checkpoint marks
// ============================================================================

module exp_regs #(
  parameter int N_PIX = 8,
  parameter int N_WDR = 4,
  parameter int START_EXPONENT = 0,  // short benches only: 0 in the product
  localparam int PIX_W = $clog2(N_PIX),
  localparam int EXP_W = $clog2(N_WDR + 1)
) (
  input  logic                          clk,
  input  logic                          rst_n,
  input  logic                          clear,      // new frame
  input  logic                          mark,       // decision strobe
  input  logic [PIX_W-1:0]              pixel,
  input  logic                          decision,
  input  logic                          checkpoint, // exp += marked
  output logic [N_PIX-1:0][EXP_W-1:0]   exp_value,
  output logic [N_PIX-1:0]              marked
);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      exp_value <= '0;
      marked    <= '0;
    end else if (clear) begin
      exp_value <= {N_PIX{EXP_W'(START_EXPONENT)}};
      marked    <= '0;
    end else if (checkpoint) begin
      for (int i = 0; i < N_PIX; i++)
        exp_value[i] <= exp_value[i] + EXP_W'(marked[i]);
      marked <= '0;
    end else if (mark) begin
      marked[pixel] <= decision;
    end

endmodule
