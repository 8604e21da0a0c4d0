// ============================================================================
// model_run.sv        one frame of the model, as the column bench
// ============================================================================

`timescale 1ns / 1ps

module model_run;

  localparam int N_PIX = 8;

  // Bench timing of the transistor column
  localparam real HALF_PERIOD = 125.0;
  localparam real RESET_UNTIL = 3000.0;
  localparam real START_AT    = 4100.0;
  // A frame of 2782 cycles (695.5 us) from its first cycle to its last
  // read, with margin
  localparam real READ_BY     = 725_000.0;

  logic       clk = 1'b0, rst_n = 1'b0, start = 1'b0;
  logic [N_PIX-1:0] sel, wr, fr_n;
  logic       rst_n_pix, sh_n, dec, cmp_clk, shs, shr, en_sink, en_amp, valid, cmp;
  logic [2:0] exp, pix;
  int         reads = 0;

  column_model #(.N_PIX(N_PIX)) dut (
    .clk, .rst_n, .start, .sel, .wr, .fr_n, .rst_n_pix, .sh_n, .dec, .cmp_clk,
    .shs, .shr, .en_sink, .en_amp, .exp, .pix, .valid, .cmp
  );

  initial begin
    #0.5;
    forever #(HALF_PERIOD) clk = !clk;
  end

  initial begin
    for (int i = 0; i < N_PIX; i++) begin
      string name;
      real   current;
      name = $sformatf("iph%0d=%%f", i);
      if (!$value$plusargs(name, current)) $fatal(1, "model_run: no +iph%0d given", i);
      dut.iph[i] = current;
    end
    #(RESET_UNTIL) rst_n = 1'b1;
    #(START_AT - RESET_UNTIL) start = 1'b1;
    #(READ_BY);
    $fatal(1, "model_run: %0d of %0d pixels read by %0t", reads, N_PIX, $realtime);
  end

  // One line a pixel, read while VALID is high
  always @(posedge valid) begin
    #10;
    $display("read pixel=%0d exp=%0d vs=%.9f vr=%.9f fd_held=%.9f", pix, exp, dut.vs, dut.vr, dut.fd_held[pix]);
    reads++;
    if (reads == N_PIX) begin
      #1000;
      $finish;
    end
  end

endmodule
