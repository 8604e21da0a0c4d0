// ============================================================================
// column_ctrl.sv      column sequencing: frame, checkpoints, readout
// ============================================================================

// The decision is taken on the rising edge 125 ns after the comparator's
// strobe and written over the second half of that cycle; DEC falls a half
// cycle after WR, so a late DEC never reaches an open store.

module column_ctrl #(
  parameter int N_PIX    = 8,
  parameter int N_WDR    = 4,        // <= 4 with this window timing
  parameter int T_CYCLES = 2560,     // integration T in clock cycles
  parameter int SKIP_CYCLES    = 0,  // short benches only: 0 in the product
  parameter int START_EXPONENT = 0,  // short benches only: 0 in the product
  localparam int PIX_W = $clog2(N_PIX),
  localparam int EXP_W = $clog2(N_WDR + 1)
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic             start,
  input  logic             cmp,        // 1: pixel below threshold
  output logic [N_PIX-1:0] sel,
  output logic [N_PIX-1:0] wr,
  output logic [N_PIX-1:0] fr_n,
  output logic             rst_n_pix,
  output logic             sh_n,
  output logic             dec,
  output logic             cmp_clk,
  output logic             shs,
  output logic             shr,
  output logic             en_sink,
  output logic             en_amp,
  output logic [EXP_W-1:0] exp,
  output logic [PIX_W-1:0] pix,
  output logic             valid
);

  // Frame start, in cycles from the frame's first: every store set, a
  // reset-level read of every pixel at once, then the release. The read
  // leaves each follower's source at the bus level with FD held at VDDA,
  // so every frame releases from the same state of that node, whatever the
  // supply ramp or the last readout left there.
  localparam int STORE_SET_FROM     = 1;   // DEC over 1..3, WR over 2
  localparam int PRESET_SINK_FROM   = 4;   // sink on a cycle ahead of SEL, to the release
  localparam int PRESET_READ_FROM   = 5;
  localparam int PRESET_READ_CYCLES = 4;   // SEL falls as cycle 9 begins
  localparam int PRESET_READ_END    = PRESET_READ_FROM + PRESET_READ_CYCLES;
  // 20 us from any read to the release, where the read history budget
  // starts, and one cycle over it
  localparam int READ_TO_RELEASE    = 80;
  localparam int PREAMBLE     = PRESET_READ_END + READ_TO_RELEASE + 1;
  localparam int RELEASE      = PREAMBLE;
  localparam int TRANSFER     = PREAMBLE + T_CYCLES;
  localparam int WINDOW_LAST  = 4 * N_PIX + 4;
  localparam int READOUT_LAST = 16 * N_PIX + 3;
  localparam int FRAME_W      = $clog2(PREAMBLE + T_CYCLES + READOUT_LAST + 1);
  localparam int WINDOW_W     = $clog2(WINDOW_LAST + 1);
  localparam int READOUT_W    = $clog2(READOUT_LAST + 1);
  localparam int K_W          = $clog2(N_WDR + 1);

  // --------------------------------------------------------------------------
  // Reset release and start, synchronised to the rising edge
  // --------------------------------------------------------------------------
  logic [1:0] reset_sync, start_sync;
  logic       reset_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      reset_sync <= '0;
      start_sync <= '0;
    end else begin
      reset_sync <= {reset_sync[0], 1'b1};
      start_sync <= {start_sync[0], start};
    end

  assign reset_n = reset_sync[1];

  // --------------------------------------------------------------------------
  // Counters and exponents
  // --------------------------------------------------------------------------
  logic                       next_run, next_window, next_readout;
  logic [FRAME_W-1:0]         next_cycle;
  logic [K_W-1:0]             next_k;
  logic [WINDOW_W-1:0]        next_phase;
  logic [READOUT_W-1:0]       next_count;

  timebase #(
    .N_PIX(N_PIX), .N_WDR(N_WDR), .T_CYCLES(T_CYCLES), .PREAMBLE(PREAMBLE),
    .SKIP_CYCLES(SKIP_CYCLES)
  ) u_timebase (
    .clk, .rst_n(reset_n), .start(start_sync[1]),
    .next_run, .next_cycle, .next_window, .next_k, .next_phase,
    .next_readout, .next_count
  );

  logic                       clear, mark, checkpoint;
  logic [PIX_W-1:0]           mark_pixel;
  logic [N_PIX-1:0][EXP_W-1:0] exp_value;
  logic [N_PIX-1:0]           marked;

  exp_regs #(
    .N_PIX(N_PIX), .N_WDR(N_WDR), .START_EXPONENT(START_EXPONENT)
  ) u_exp_regs (
    .clk, .rst_n(reset_n), .clear, .mark, .pixel(mark_pixel),
    .decision(cmp), .checkpoint, .exp_value, .marked
  );

  // --------------------------------------------------------------------------
  // Decode of the cycle that the next rising edge begins
  // --------------------------------------------------------------------------
  logic [N_PIX-1:0] sel_d, fr_n_d, wr_high, wr_low;
  logic             rst_n_pix_d, sh_n_d, shs_d, shr_d, en_sink_d, en_amp_d;
  logic             dec_high, dec_low, strobe_high, strobe_low, valid_d;
  logic [EXP_W-1:0] exp_d;
  logic [PIX_W-1:0] pix_d, slot;
  logic [1:0]       step;
  logic [READOUT_W-1:0] readout_time;
  logic [3:0]       readout_step;

  always_comb begin
    sel_d        = '0;
    fr_n_d       = '1;
    wr_high      = '0;
    wr_low       = '0;
    dec_high     = 1'b0;
    dec_low      = 1'b0;
    strobe_high  = 1'b0;
    strobe_low   = 1'b0;
    shs_d        = 1'b0;
    shr_d        = 1'b0;
    en_sink_d    = 1'b0;
    en_amp_d     = 1'b0;
    exp_d        = '0;
    pix_d        = '0;
    valid_d      = 1'b0;
    rst_n_pix_d  = rst_n_pix;         // idle holds the last frame's state
    sh_n_d       = sh_n;
    clear        = 1'b0;
    mark         = 1'b0;
    checkpoint   = 1'b0;
    slot         = PIX_W'((next_phase >> 2) - 1'b1);
    step         = 2'(next_phase);
    mark_pixel   = slot;
    readout_time = next_count - READOUT_W'(4);
    readout_step = 4'(readout_time);

    if (next_run) begin
      clear       = (next_cycle == '0);
      sh_n_d      = (next_cycle >= FRAME_W'(TRANSFER));
      rst_n_pix_d = (next_cycle > FRAME_W'(RELEASE)) &&
                    (next_cycle <= FRAME_W'(TRANSFER));

      // Frame start: set every store, read every pixel at its reset
      // level, then the release
      if (next_cycle >= FRAME_W'(STORE_SET_FROM) &&
          next_cycle <= FRAME_W'(STORE_SET_FROM + 2)) begin
        dec_high = 1'b1;
        dec_low  = 1'b1;
      end
      if (next_cycle == FRAME_W'(STORE_SET_FROM + 1)) begin
        wr_high = '1;
        wr_low  = '1;
      end
      // The sink stays on until the release, as it does into a checkpoint's
      // release, so every release finds the idle followers at the same
      // current
      if (next_cycle >= FRAME_W'(PRESET_SINK_FROM) &&
          next_cycle < FRAME_W'(RELEASE))
        en_sink_d = 1'b1;
      if (next_cycle >= FRAME_W'(PRESET_READ_FROM) &&
          next_cycle < FRAME_W'(PRESET_READ_END))
        sel_d = '1;
      if (next_cycle == FRAME_W'(RELEASE))
        wr_high = '1;

      // Window k and checkpoint k
      if (next_window) begin
        en_sink_d = (next_phase < WINDOW_W'(WINDOW_LAST));
        en_amp_d  = en_sink_d;
        if (next_phase >= WINDOW_W'(WINDOW_LAST - 1))
          rst_n_pix_d = 1'b0;
        if (next_phase == WINDOW_W'(WINDOW_LAST)) begin
          wr_high    = '1;
          checkpoint = 1'b1;
        end else if (next_phase >= WINDOW_W'(4) &&
                     exp_value[slot] == EXP_W'(next_k - 1'b1)) begin
          case (step)
            2'd0: sel_d[slot] = 1'b1;
            2'd1: begin
              sel_d[slot] = 1'b1;
              strobe_low  = 1'b1;
            end
            // SEL lets go on the edge that takes the decision, so the bus
            // has fallen back before a checkpoint's reset pulse begins
            2'd2: begin
              strobe_high  = 1'b1;
              strobe_low   = 1'b1;
              dec_high     = cmp;
              dec_low      = cmp;
              wr_low[slot] = 1'b1;
              mark         = 1'b1;
            end
            default: dec_high = marked[slot];
          endcase
        end
      end

      // Transfer, every store set, then one slot a pixel
      if (next_readout) begin
        en_sink_d = 1'b1;
        if (next_count >= READOUT_W'(1) && next_count <= READOUT_W'(3)) begin
          dec_high = 1'b1;
          dec_low  = 1'b1;
        end
        if (next_count == READOUT_W'(2)) begin
          wr_high = '1;
          wr_low  = '1;
        end
        if (next_count >= READOUT_W'(4)) begin
          pix_d                = PIX_W'(readout_time >> 4);
          sel_d[pix_d]         = 1'b1;
          fr_n_d[pix_d]        = (readout_step != 4'd7);
          shs_d                = (readout_step < 4'd6);
          shr_d                = (readout_step >= 4'd8) && (readout_step < 4'd14);
          valid_d              = (readout_step >= 4'd14);
          exp_d                = valid_d ? exp_value[pix_d] : '0;
          if (!valid_d) pix_d  = '0;
        end
      end
    end
  end

  // --------------------------------------------------------------------------
  // Output registers
  // --------------------------------------------------------------------------
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      sel       <= '0;
      fr_n      <= '1;
      rst_n_pix <= 1'b1;
      sh_n      <= 1'b0;
      shs       <= 1'b0;
      shr       <= 1'b0;
      en_sink   <= 1'b0;
      en_amp    <= 1'b0;
      exp       <= '0;
      pix       <= '0;
      valid     <= 1'b0;
    end else begin
      sel       <= sel_d;
      fr_n      <= fr_n_d;
      rst_n_pix <= rst_n_pix_d;
      sh_n      <= sh_n_d;
      shs       <= shs_d;
      shr       <= shr_d;
      en_sink   <= en_sink_d;
      en_amp    <= en_amp_d;
      exp       <= exp_d;
      pix       <= pix_d;
      valid     <= valid_d;
    end

  // WR, DEC and the comparator strobe change on both edges
  dual_edge_register #(.W(N_PIX + 2)) u_both_edges (
    .clk, .rst_n(reset_n),
    .high_half({wr_high, dec_high, strobe_high}),
    .low_half ({wr_low,  dec_low,  strobe_low}),
    .q        ({wr,      dec,      cmp_clk})
  );

endmodule
