// ============================================================================
// timebase.sv         frame, window and readout counters
// ============================================================================
//
// Counts clock cycles of one frame from the start of its preamble. The frame
// release (t = 0) is cycle PREAMBLE, checkpoint k is cycle
// PREAMBLE + T_CYCLES - T_CYCLES / 2^k and the transfer is cycle
// PREAMBLE + T_CYCLES. The outputs describe the cycle that the next rising
// edge begins, so that the controller can register its outputs on that edge.

module timebase #(
  parameter int N_PIX    = 8,
  parameter int N_WDR    = 4,
  parameter int T_CYCLES = 2560,
  parameter int PREAMBLE = 90,
  parameter int SKIP_CYCLES = 0,     // short benches only: 0 in the product
  localparam int WINDOW_LAST = 4 * N_PIX + 4,                   // checkpoint cycle
  localparam int READOUT_LAST = 16 * N_PIX + 3,
  localparam int FRAME = PREAMBLE + T_CYCLES + READOUT_LAST + 1,
  localparam int FRAME_W = $clog2(FRAME),
  localparam int WINDOW_W = $clog2(WINDOW_LAST + 1),
  localparam int READOUT_W = $clog2(READOUT_LAST + 1),
  localparam int K_W = $clog2(N_WDR + 1)
) (
  input  logic                 clk,
  input  logic                 rst_n,
  input  logic                 start,        // synchronised level
  output logic                 next_run,
  output logic [FRAME_W-1:0]   next_cycle,   // cycles since preamble start
  output logic                 next_window,
  output logic [K_W-1:0]       next_k,       // window number, 1..N_WDR
  output logic [WINDOW_W-1:0]  next_phase,   // cycles since t_k - 9 us
  output logic                 next_readout,
  output logic [READOUT_W-1:0] next_count    // cycles since T
);

  localparam int TRANSFER = PREAMBLE + T_CYCLES;

  // Cycle at which window k opens: 9 us (36 cycles) before its checkpoint
  function automatic int window_open(int k);
    return PREAMBLE + T_CYCLES - (T_CYCLES >> k) - WINDOW_LAST;
  endfunction

  // Windows that a short bench's skip passes over
  function automatic int windows_skipped();
    int count = 0;
    for (int j = 1; j <= N_WDR; j++)
      if (SKIP_CYCLES != 0 && window_open(j) <= PREAMBLE + SKIP_CYCLES)
        count++;
    return count;
  endfunction

  localparam int SKIPPED_WINDOWS = windows_skipped();

  logic                 run;
  logic [FRAME_W-1:0]   cycle;
  logic                 window;
  logic [K_W-1:0]       k;
  logic [WINDOW_W-1:0]  phase;
  logic                 readout;
  logic [READOUT_W-1:0] count;
  logic                 opening;
  logic                 skipping;

  // Frame counter; frames run back to back while start is high. A short
  // bench skips SKIP_CYCLES after the frame's release, so that the release
  // stands for checkpoint k's. SKIP_CYCLES must be T_CYCLES - T_CYCLES/2^k:
  // any other value puts the release off a checkpoint and may end the skip
  // inside a window.
  always_comb begin
    next_run   = run;
    next_cycle = cycle + 1'b1;
    skipping   = 1'b0;
    if (!run) begin
      next_run   = start;
      next_cycle = '0;
    end else if (cycle == FRAME_W'(FRAME - 1)) begin
      next_run   = start;
      next_cycle = '0;
    end else if (SKIP_CYCLES != 0 && cycle == FRAME_W'(PREAMBLE)) begin
      next_cycle = FRAME_W'(PREAMBLE + 1 + SKIP_CYCLES);
      skipping   = 1'b1;
    end
  end

  // Windows
  always_comb begin
    opening = 1'b0;
    for (int j = 1; j <= N_WDR; j++)
      if (next_cycle == FRAME_W'(window_open(j)))
        opening = 1'b1;
    opening = opening && next_run;

    next_window = window;
    next_k      = k;
    next_phase  = phase + 1'b1;
    if (!next_run || next_cycle == '0) begin
      next_window = 1'b0;
      next_k      = '0;
      next_phase  = '0;
    end else if (opening) begin
      next_window = 1'b1;
      next_k      = k + 1'b1;
      next_phase  = '0;
    end else if (skipping) begin
      next_window = 1'b0;
      next_k      = K_W'(SKIPPED_WINDOWS);
      next_phase  = '0;
    end else if (!window || phase == WINDOW_W'(WINDOW_LAST)) begin
      next_window = 1'b0;
      next_phase  = '0;
    end
  end

  // Transfer and readout
  always_comb begin
    next_readout = readout;
    next_count   = count + 1'b1;
    if (!next_run || next_cycle == '0) begin
      next_readout = 1'b0;
      next_count   = '0;
    end else if (next_cycle == FRAME_W'(TRANSFER)) begin
      next_readout = 1'b1;
      next_count   = '0;
    end else if (!readout) begin
      next_count   = '0;
    end
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      run     <= 1'b0;
      cycle   <= '0;
      window  <= 1'b0;
      k       <= '0;
      phase   <= '0;
      readout <= 1'b0;
      count   <= '0;
    end else begin
      run     <= next_run;
      cycle   <= next_cycle;
      window  <= next_window;
      k       <= next_k;
      phase   <= next_phase;
      readout <= next_readout;
      count   <= next_count;
    end

endmodule
