// ============================================================================
// reset_test.sv       logic outputs known after reset from unknown inputs
// ============================================================================

`timescale 1ns / 1ps

module reset_test;

  localparam int N_PIX = 8;
  localparam int N_WDR = 4;
  localparam int EXP_W = $clog2(N_WDR + 1);
  localparam int PIX_W = $clog2(N_PIX);
  localparam int N_BITS = 3 * N_PIX + 8 + EXP_W + PIX_W + 1;

  localparam real HALF_NS = 125.0;

  // RST_N passes a two-flop synchroniser: the logic leaves reset on the
  // second rising edge after the release, its registered outputs load on the
  // third, and the outputs that change on both edges on the falling edge
  // after that. Outputs are judged from the fourth rising edge on.
  localparam int SYNC_DEPTH = 2;
  localparam int SETTLE     = SYNC_DEPTH + 2;

  // A whole frame: 22.5 us of frame start, T = 640 us and 33 us of readout,
  // with margin, started 10 cycles after the release; its own release comes
  // within 25 us of START
  localparam int START_AFTER = 10;
  localparam int SPAN        = 2900;
  localparam real RELEASE_WITHIN_NS = 25_000.0;
  // From the end of a span to the next frame's second window
  localparam int TO_WINDOW_2 = 1875;

  logic             clk, rst_n, start, cmp;
  logic [N_PIX-1:0] sel, wr, fr_n;
  logic             rst_n_pix, sh_n, dec, cmp_clk, shs, shr, en_sink, en_amp, valid;
  logic [EXP_W-1:0] exp;
  logic [PIX_W-1:0] pix;

  column_ctrl #(.N_PIX(N_PIX), .N_WDR(N_WDR)) dut (
    .clk, .rst_n, .start, .cmp,
    .sel, .wr, .fr_n, .rst_n_pix, .sh_n, .dec, .cmp_clk, .shs, .shr,
    .en_sink, .en_amp, .exp, .pix, .valid
  );

  logic [N_BITS-1:0] outputs, ever_unknown = '0;
  logic [15:0]       lfsr = 16'hACE1;
  bit                clock_on = 1'b0, judging = 1'b0;
  int                unknown_outputs;
  realtime           started, released;

  assign outputs = {valid, pix, exp, en_amp, en_sink, shr, shs, cmp_clk, dec, sh_n,
                    rst_n_pix, fr_n, wr, sel};

  function automatic string bit_name(input int b);
    if (b < N_PIX)     return $sformatf("sel[%0d]", b);
    if (b < 2 * N_PIX) return $sformatf("wr[%0d]", b - N_PIX);
    if (b < 3 * N_PIX) return $sformatf("fr_n[%0d]", b - 2 * N_PIX);
    case (b - 3 * N_PIX)
      0: return "rst_n_pix";
      1: return "sh_n";
      2: return "dec";
      3: return "cmp_clk";
      4: return "shs";
      5: return "shr";
      6: return "en_sink";
      7: return "en_amp";
      default: ;
    endcase
    if (b < 3 * N_PIX + 8 + EXP_W) return $sformatf("exp[%0d]", b - 3 * N_PIX - 8);
    if (b < N_BITS - 1) return $sformatf("pix[%0d]", b - 3 * N_PIX - 8 - EXP_W);
    return "valid";
  endfunction

  // Clock while enabled, unknown otherwise
  always begin
    wait (clock_on);
    clk = 1'b0;
    while (clock_on) begin
      #(HALF_NS) clk = !clk;
    end
    clk = 1'bx;
  end

  // A known but irregular comparator, changed on falling edges
  always @(negedge clk)
    if (clock_on) begin
      lfsr = {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
      cmp  = lfsr[0];
    end

  // Every output bit in the middle of each half cycle, each counted once,
  // and the first frame's release (stores cleared, RST_N and SH_N low)
  always @(clk) begin
    #(HALF_NS / 2);
    if (judging && released == 0.0 && wr === '1 && dec === 1'b0 &&
        rst_n_pix === 1'b0 && sh_n === 1'b0)
      released = $realtime;
    if (judging)
      for (int b = 0; b < N_BITS; b++)
        if (outputs[b] !== 1'b0 && outputs[b] !== 1'b1 && !ever_unknown[b]) begin
          ever_unknown[b] = 1'b1;
          $display("unknown after release: %0s at %.3f us", bit_name(b), $realtime / 1000.0);
        end
  end

  // An x-optimistic branch can leave the logic idle with known outputs (a
  // frame counter without reset starts its first frame only once it wraps),
  // so a span with no unknown output whose frame did not release within
  // RELEASE_WITHIN_NS of START has judged nothing, and fails
  task automatic release_and_run(input int span);
    released = 0.0;
    #(HALF_NS * 4);
    start = 1'b0;
    cmp   = 1'b0;
    clock_on = 1'b1;
    repeat (4) @(posedge clk);
    #10 rst_n = 1'b1;
    repeat (SETTLE) @(posedge clk);
    judging = 1'b1;
    repeat (START_AFTER - SETTLE) @(posedge clk);
    #10 start = 1'b1;
    started = $realtime;
    repeat (SPAN) @(posedge clk);
    judging = 1'b0;
    if (ever_unknown == '0 && (released == 0.0 || released - started > RELEASE_WITHIN_NS))
      $fatal(1, "reset_test: no frame released within %.0f us of START after release %0d",
             RELEASE_WITHIN_NS / 1000.0, span);
  endtask

  initial begin
    // Power-up: everything unknown, then reset with the other inputs unknown
    clk   = 1'bx;
    rst_n = 1'bx;
    start = 1'bx;
    cmp   = 1'bx;
    #100 rst_n = 1'b0;
    #1000;
    release_and_run(1);

    // Reset inside the next frame's second window, inputs unknown while it
    // is held
    repeat (TO_WINDOW_2) @(posedge clk);
    if (!dut.u_timebase.window || dut.u_timebase.k != 2)
      $fatal(1, "reset_test: the second reset came at frame cycle %0d, outside window 2",
             dut.u_timebase.cycle);
    #10 rst_n = 1'b0;
    #20;
    clock_on = 1'b0;
    start    = 1'bx;
    cmp      = 1'bx;
    #1000;
    release_and_run(2);

    unknown_outputs = 0;
    for (int b = 0; b < N_BITS; b++) unknown_outputs += ever_unknown[b];
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
