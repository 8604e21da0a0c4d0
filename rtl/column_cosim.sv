// ============================================================================
// column_cosim.sv     column_ctrl for ngspice d_cosim (Icarus)
// ============================================================================
//
// d_cosim maps the instance's bits to ports by declaration order, and within
// a port the first bit listed is the leftmost, so ascending ranges make the
// deck's order the index order here. The outputs take two ports: Icarus's
// shim in ngspice keeps a port's value in one 32-bit word, and a wider port
// hangs the run.
// An adc_bridge gives 'x' between in_low and in_high; 0 -> x -> 1 would be two
// rising edges, so each input holds its last 0 or 1 instead.
// The column's drivers are kit inverters, half the transistors of a buffer in
// the column transient, so every output bit crosses its bridge inverted.

`timescale 1ns / 1ps

module column_cosim #(
  parameter int N_PIX    = 8,
  parameter int N_WDR    = 4,
  parameter int T_CYCLES = 2560,
  // A short bench starts the frame late: the release stands for checkpoint
  // k's (SKIP_CYCLES = T_CYCLES - T_CYCLES/2^k) and every pixel starts with
  // exponent START_EXPONENT. Both are 0 in the product.
  parameter int SKIP_CYCLES    = 0,
  parameter int START_EXPONENT = 0,
  // Simulated time printed to the run's log every PROGRESS_US, 0 for none
  parameter int PROGRESS_US    = 20,
  localparam int PIX_W = $clog2(N_PIX),
  localparam int EXP_W = $clog2(N_WDR + 1)
) (
  input  logic [0:3]                 digital_in,
  output logic [0:3*N_PIX+7]         drive,
  output logic [0:EXP_W+PIX_W]       readout
);

  logic [0:3]       held;
  logic [N_PIX-1:0] sel, wr, fr_n;
  logic             rst_n_pix, sh_n, dec, cmp_clk, shs, shr, en_sink, en_amp;
  logic [EXP_W-1:0] exp;
  logic [PIX_W-1:0] pix;
  logic             valid;

  always @(digital_in)
    for (int b = 0; b < 4; b++)
      if (digital_in[b] === 1'b0 || digital_in[b] === 1'b1)
        held[b] = digital_in[b];

  column_ctrl #(
    .N_PIX(N_PIX), .N_WDR(N_WDR), .T_CYCLES(T_CYCLES),
    .SKIP_CYCLES(SKIP_CYCLES), .START_EXPONENT(START_EXPONENT)
  ) u_ctrl (
    .clk(held[0]), .rst_n(held[1]), .start(held[2]), .cmp(held[3]),
    .sel, .wr, .fr_n, .rst_n_pix, .sh_n, .dec, .cmp_clk, .shs, .shr,
    .en_sink, .en_amp, .exp, .pix, .valid
  );

  // Index order: bit 0 of each bus first
  always_comb begin
    for (int i = 0; i < N_PIX; i++) begin
      drive[i]           = !sel[i];
      drive[N_PIX + i]   = !wr[i];
      drive[2*N_PIX + i] = !fr_n[i];
    end
    drive[3*N_PIX + 0] = !rst_n_pix;
    drive[3*N_PIX + 1] = !sh_n;
    drive[3*N_PIX + 2] = !dec;
    drive[3*N_PIX + 3] = !cmp_clk;
    drive[3*N_PIX + 4] = !shs;
    drive[3*N_PIX + 5] = !shr;
    drive[3*N_PIX + 6] = !en_sink;
    drive[3*N_PIX + 7] = !en_amp;
    for (int i = 0; i < EXP_W; i++) readout[i] = !exp[i];
    for (int i = 0; i < PIX_W; i++) readout[EXP_W + i] = !pix[i];
    readout[EXP_W + PIX_W] = !valid;
  end

  // Progress of a long run, flushed so that a log being written shows it
  initial
    if (PROGRESS_US > 0)
      forever begin
        #(PROGRESS_US * 1000);
        $display("column: %0d us", $time / 1000);
        $fflush;
      end

endmodule
