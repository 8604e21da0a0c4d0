// ============================================================================
// column_logic_tb.sv  self-checking bench of the logic around the model
// ============================================================================
//
// The reference is the architecture's table "Timing", with the slot's edges
// where the design review moved them (review of the plan, findings 3 and 2.1),
// the readout 1 us after the transfer (finding 2.3) and the frame start of
// the architecture's step 5: every store set, every pixel read at its reset
// level, and the release at least 20 us after any read. The exponents are
// the reference's own count of the model's decisions, never the logic's.

`timescale 1ns / 1ps

module column_logic_tb;

  localparam int N_PIX  = 8;
  localparam int N_WDR  = 4;
  localparam int FRAMES = 2;

  // Timing table, in cycles of 250 ns from the frame's release (t = 0)
  localparam real HALF_NS   = 125.0;
  localparam int  T         = 2560;                   // 640 us
  localparam int  WINDOW    = 32;                     // [t_k - 8 us, t_k]
  localparam int  ENABLED   = 36;                     // sink and preamp from t_k - 9 us
  localparam int  SLOT      = 4;                      // 1 us a pixel
  localparam int  READ_FROM = T + 4;                  // 1 us after the transfer
  localparam int  READ      = 16;                     // 4 us a pixel
  localparam int  FRAME_END = READ_FROM + N_PIX * READ;

  // Frame start, from its first cycle to the release: stores set, then a
  // reset-level read of every pixel at once
  localparam int  PREAMBLE       = 90;
  localparam int  SET_FROM       = 1 - PREAMBLE;      // DEC over 3 cycles, WR the middle one
  localparam int  SINK_FROM      = 4 - PREAMBLE;
  localparam int  READ_ALL_FROM  = 5 - PREAMBLE;
  localparam int  READ_ALL_END   = 9 - PREAMBLE;      // SEL falls as this cycle begins
  localparam int  QUIET          = 80;                // 20 us from any SEL's fall to a release

  // Bench stimulus
  localparam real RELEASE_RESET_NS = 1_010.0;
  localparam real START_NS         = 2_010.0;
  localparam real STOP_NS          = 1_000_000.0;     // inside the second frame
  localparam real END_NS           = 1_400_000.0;
  localparam int  MOST_SAMPLES     = 16384;

  // Recorded bits, low to high
  localparam int SEL       = 0;
  localparam int WR        = N_PIX;
  localparam int FR_N      = 2 * N_PIX;
  localparam int RST_N_PIX = 3 * N_PIX;
  localparam int SH_N      = RST_N_PIX + 1;
  localparam int DEC       = RST_N_PIX + 2;
  localparam int CMP_CLK   = RST_N_PIX + 3;
  localparam int SHS       = RST_N_PIX + 4;
  localparam int SHR       = RST_N_PIX + 5;
  localparam int EN_SINK   = RST_N_PIX + 6;
  localparam int EN_AMP    = RST_N_PIX + 7;
  localparam int VALID     = RST_N_PIX + 8;
  localparam int N_BITS    = RST_N_PIX + 9;

  // Pixel cases: where each reaches its threshold
  localparam int DARK      = 0;
  localparam int DIM       = 1;   // 0.3 of threshold at window 1
  localparam int NEVER     = 2;   // 0.8 at window 1; 1.2 had window 2 read it
  localparam int ONCE      = 3;   // marked in window 1 only
  localparam int TWICE     = 4;
  localparam int THRICE    = 5;
  localparam int SATURATED = 6;   // twice the threshold at window 4
  localparam int CLIPPED   = 7;   // eight times at window 4; clipped by T

  logic             clk = 1'b0, rst_n = 1'b0, start = 1'b0;
  logic [N_PIX-1:0] sel, wr, fr_n;
  logic             rst_n_pix, sh_n, dec, cmp_clk, shs, shr, en_sink, en_amp;
  logic [2:0]       exp, pix;
  logic             valid, cmp;

  column_model #(.N_PIX(N_PIX), .N_WDR(N_WDR), .T_CYCLES(T)) dut (
    .clk, .rst_n, .start, .sel, .wr, .fr_n, .rst_n_pix, .sh_n, .dec, .cmp_clk,
    .shs, .shr, .en_sink, .en_amp, .exp, .pix, .valid, .cmp
  );

  // --------------------------------------------------------------------------
  // Plan
  // --------------------------------------------------------------------------
  function automatic int checkpoint(input int k);    // 320, 480, 560, 600 us
    return (k == 0) ? 0 : T - (T >> k);
  endfunction

  function automatic int case_of(input int frame, input int pixel);
    int frame1 [N_PIX], frame2 [N_PIX];
    frame1 = '{SATURATED, DARK, TWICE, NEVER, ONCE, THRICE, DIM, CLIPPED};
    frame2 = '{ONCE, THRICE, DARK, CLIPPED, NEVER, TWICE, SATURATED, DIM};
    return (frame == 1) ? frame1[pixel] : frame2[pixel];
  endfunction

  function automatic int planned_exp(input int kind);
    case (kind)
      ONCE:               return 1;
      TWICE:              return 2;
      THRICE:             return 3;
      SATURATED, CLIPPED: return 4;
      default:            return 0;
    endcase
  endfunction

  // Microseconds from the last release to the strobe of window k, slot i
  // (c1's falling edge, 0.375 us into the slot)
  function automatic real strobe_us(input int k, input int slot);
    return (checkpoint(k) - WINDOW + SLOT * slot - checkpoint(k - 1)) / 4.0 + 0.375;
  endfunction

  // Integration rate in thresholds a microsecond, halfway (in ratio)
  // between the rates that would mark one window fewer or one more
  function automatic real rate(input int kind, input int slot);
    int e;
    e = planned_exp(kind);
    case (kind)
      DARK:      return 0.0;
      DIM:       return 0.3 / strobe_us(1, slot);
      NEVER:     return 0.8 / strobe_us(1, slot);
      SATURATED: return 2.0 / strobe_us(4, slot);
      CLIPPED:   return 8.0 / strobe_us(4, slot);
      default:   return 1.0 / $sqrt(strobe_us(e, slot) * strobe_us(e + 1, slot));
    endcase
  endfunction

  // Charge that takes PD and FD from their release to the model's threshold.
  // The model's capacitance bends with the level; at the threshold's small
  // drop that is well inside the rates' margin of 1.4 either way.
  real threshold_charge;

  task automatic set_photocurrents(input int frame);
    for (int i = 0; i < N_PIX; i++) begin
      dut.iph[i] = rate(case_of(frame, i), i) * threshold_charge / 1e-6;
      $display("frame %0d pixel %0d: %8.3f pA, planned EXP %0d", frame, i,
               dut.iph[i] * 1e12, planned_exp(case_of(frame, i)));
    end
  endtask

  // --------------------------------------------------------------------------
  // Stimulus
  // --------------------------------------------------------------------------
  always #(HALF_NS) clk = !clk;

  initial begin
    #1;
    threshold_charge = dut.c_shared * (dut.vdd + dut.ped_release - dut.th_fd);
    if (!(threshold_charge > 0.0))
      $fatal(1, "column_logic_tb: the model's threshold is not below its release level");
    set_photocurrents(1);
    #(RELEASE_RESET_NS - 1) rst_n = 1'b1;
    #(START_NS - RELEASE_RESET_NS) start = 1'b1;
    #(STOP_NS - START_NS) start = 1'b0;
  end

  // The second frame's light, once the first has been transferred
  initial begin
    @(posedge sh_n);
    set_photocurrents(2);
  end

  // --------------------------------------------------------------------------
  // Samples, in the middle of each half cycle
  // --------------------------------------------------------------------------
  logic [N_BITS-1:0] seen      [MOST_SAMPLES];
  logic [2:0]        seen_exp  [MOST_SAMPLES];
  logic [2:0]        seen_pix  [MOST_SAMPLES];
  logic              seen_cmp  [MOST_SAMPLES];
  logic              seen_high [MOST_SAMPLES];   // first half of a cycle
  logic [N_PIX-1:0]  seen_store [MOST_SAMPLES];  // the model's pixel stores
  int                samples = 0;
  int                started_at = -1;

  always @(clk) begin
    #(HALF_NS / 2);
    if (samples < MOST_SAMPLES) begin
      seen[samples] = {valid, en_amp, en_sink, shr, shs, cmp_clk, dec, sh_n,
                       rst_n_pix, fr_n, wr, sel};
      seen_exp[samples]  = exp;
      seen_pix[samples]  = pix;
      seen_cmp[samples]  = cmp;
      seen_high[samples] = clk;
      seen_store[samples] = dut.store;
      if (start && started_at < 0) started_at = samples;
      samples++;
    end
  end

  // --------------------------------------------------------------------------
  // Reference and comparison
  // --------------------------------------------------------------------------
  // A run of equal mismatches on one bit is one failure.
  int   failures = 0;
  int   ref_exp  [N_PIX];
  logic decision [N_PIX];
  logic decided  [N_PIX];
  int   open_from     [N_BITS];
  logic open_value    [N_BITS];
  logic open_expected [N_BITS];

  function automatic string bit_name(input int b);
    if (b < WR)   return $sformatf("sel[%0d]", b - SEL);
    if (b < FR_N) return $sformatf("wr[%0d]", b - WR);
    if (b < RST_N_PIX) return $sformatf("fr_n[%0d]", b - FR_N);
    case (b)
      RST_N_PIX: return "rst_n_pix";
      SH_N:      return "sh_n";
      DEC:       return "dec";
      CMP_CLK:   return "cmp_clk";
      SHS:       return "shs";
      SHR:       return "shr";
      EN_SINK:   return "en_sink";
      EN_AMP:    return "en_amp";
      default:   return "valid";
    endcase
  endfunction

  task automatic fail(input int frame, input string text);
    $display("failure: frame %0d: %s", frame, text);
    failures++;
  endtask

  // Half cycles from the release, in microseconds
  function automatic real us(input int half);
    return half * HALF_NS / 1000.0;
  endfunction

  task automatic close(input int frame, input int b, input int half);
    if (open_from[b] != -1_000_000) begin
      fail(frame, $sformatf("%0s is %b over %.3f to %.3f us, expected %b", bit_name(b),
                            open_value[b], us(open_from[b]), us(half), open_expected[b]));
      open_from[b] = -1_000_000;
    end
  endtask

  // One frame from its first cycle to its last read (or, for the last
  // frame, to the end of the run)
  task automatic check_frame(input int frame, input int release_at, input bit last);
    logic [N_BITS-1:0] want, care, got;
    int                n_end, s, k, c, slot, step, p, read_checked [N_PIX];

    n_end = last ? (samples - release_at) / 2 : FRAME_END;
    for (int i = 0; i < N_PIX; i++) begin
      ref_exp[i]      = 0;
      decided[i]      = 1'b0;
      read_checked[i] = 0;
    end
    for (int b = 0; b < N_BITS; b++) open_from[b] = -1_000_000;

    for (int n = -PREAMBLE; n < n_end; n++)
      for (int half = 0; half < 2; half++) begin
        s = release_at + 2 * n + half;
        if (s < 0) begin
          fail(frame, "the run began after the frame's first cycle");
          return;
        end
        if (s >= samples) begin
          fail(frame, $sformatf("the run ended %.3f us after the release", us(2 * n + half)));
          return;
        end
        got  = seen[s];
        want = '0;
        care = '1;
        want[FR_N +: N_PIX] = '1;

        // Resets: the whole frame start, each checkpoint over
        // [t_k - 250 ns, t_k + 250 ns], and from T + 250 ns on
        want[RST_N_PIX] = !(n <= 0 || n > T);
        for (k = 1; k <= N_WDR; k++)
          if (n == checkpoint(k) - 1 || n == checkpoint(k)) want[RST_N_PIX] = 1'b0;
        want[SH_N] = (n >= T);

        // Stores set at the frame start and after the transfer: WR over one
        // cycle, DEC from a cycle before to a cycle after
        if (n == SET_FROM + 1 || n == T + 2) want[WR +: N_PIX] = '1;
        if ((n >= SET_FROM && n <= SET_FROM + 2) || (n >= T + 1 && n <= T + 3)) want[DEC] = 1'b1;

        // Reset-level read of every pixel, the sink on from a cycle ahead
        // of it to the release
        if (n >= SINK_FROM && n < 0) want[EN_SINK] = 1'b1;
        if (n >= READ_ALL_FROM && n < READ_ALL_END) want[SEL +: N_PIX] = '1;

        // Stores cleared at the release and at each checkpoint
        if (half == 0 && n == 0) want[WR +: N_PIX] = '1;
        for (k = 1; k <= N_WDR; k++)
          if (half == 0 && n == checkpoint(k)) want[WR +: N_PIX] = '1;

        // Windows: slot i for pixel i if its exponent is k - 1
        for (k = 1; k <= N_WDR; k++) begin
          c = checkpoint(k);
          if (n >= c - ENABLED && n < c) begin
            want[EN_SINK] = 1'b1;
            want[EN_AMP]  = 1'b1;
          end
          if (n >= c - WINDOW && n < c) begin
            slot = (n - c + WINDOW) / SLOT;
            step = (n - c + WINDOW) % SLOT;
            if (ref_exp[slot] == k - 1)
              case (step)
                0: want[SEL + slot] = 1'b1;
                1: begin
                  want[SEL + slot] = 1'b1;
                  want[CMP_CLK]    = half;
                  // The logic takes the comparator at the next rising edge
                  if (half == 1) begin
                    decision[slot] = seen_cmp[s];
                    decided[slot]  = 1'b1;
                    if (decision[slot] !== (planned_exp(case_of(frame, slot)) >= k))
                      fail(frame, $sformatf("pixel %0d decided %b in window %0d, planned %b",
                                            slot, decision[slot], k,
                                            planned_exp(case_of(frame, slot)) >= k));
                  end
                end
                2: begin
                  want[CMP_CLK]   = 1'b1;
                  want[DEC]       = decision[slot];
                  want[WR + slot] = half;
                end
                default: want[DEC] = decision[slot] && half == 0;
              endcase
          end
        end

        // Transfer and readout
        if (n >= T && n < FRAME_END) want[EN_SINK] = 1'b1;
        if (n >= READ_FROM && n < FRAME_END) begin
          p    = (n - READ_FROM) / READ;
          step = (n - READ_FROM) % READ;
          want[SEL + p]  = 1'b1;
          want[SHS]      = (step < 6);              // opens at 1.5 us
          want[FR_N + p] = (step != 7);             // FD reset, 250 ns
          want[SHR]      = (step >= 8 && step < 14); // opens at 3.5 us
          want[VALID]    = (step >= 14);            // [3.5, 4.0] us
          if (want[VALID] && got[VALID] === 1'b1 && !read_checked[p]) begin
            read_checked[p] = 1;
            if (seen_exp[s] !== 3'(ref_exp[p]) || seen_pix[s] !== 3'(p))
              fail(frame, $sformatf("pixel %0d read as pixel %0d with EXP %0d, expected EXP %0d",
                                    p, seen_pix[s], seen_exp[s], ref_exp[p]));
          end
        end

        for (int b = 0; b < N_BITS; b++) begin
          if (care[b] && got[b] !== want[b]) begin
            if (open_from[b] != -1_000_000 &&
                (open_value[b] !== got[b] || open_expected[b] !== want[b]))
              close(frame, b, 2 * n + half);
            if (open_from[b] == -1_000_000) begin
              open_from[b]     = 2 * n + half;
              open_value[b]    = got[b];
              open_expected[b] = want[b];
            end
          end else
            close(frame, b, 2 * n + half);
        end

        // Checkpoint k: EXP_i rises by one for each pixel marked in window k
        for (k = 1; k <= N_WDR; k++)
          if (n == checkpoint(k) && half == 1)
            for (int i = 0; i < N_PIX; i++) begin
              if (decided[i] && decision[i] === 1'b1) ref_exp[i]++;
              decided[i] = 1'b0;
            end
      end

    for (int b = 0; b < N_BITS; b++) close(frame, b, 2 * n_end);
    for (int i = 0; i < N_PIX; i++) begin
      if (!read_checked[i])
        fail(frame, $sformatf("pixel %0d was not read with VALID", i));
      if (ref_exp[i] != planned_exp(case_of(frame, i)))
        fail(frame, $sformatf("pixel %0d ends at EXP %0d by its decisions, planned %0d",
                              i, ref_exp[i], planned_exp(case_of(frame, i))));
    end
  endtask

  // The reset-level read of the frame start, apart from the reference: each
  // pixel selected with its store set and RST_N low, the sink enabled
  task automatic check_reset_read(input int frame, input int release_at);
    int s, wrong [N_PIX];
    for (int i = 0; i < N_PIX; i++) wrong[i] = 0;
    for (int n = READ_ALL_FROM; n < READ_ALL_END; n++)
      for (int half = 0; half < 2; half++) begin
        s = release_at + 2 * n + half;
        if (s < 0 || s >= samples) begin
          fail(frame, "the reset-level read lies outside the run");
          return;
        end
        for (int i = 0; i < N_PIX; i++)
          if (seen[s][SEL + i] !== 1'b1 || seen_store[s][i] !== 1'b1 ||
              seen[s][RST_N_PIX] !== 1'b0 || seen[s][EN_SINK] !== 1'b1)
            wrong[i]++;
      end
    for (int i = 0; i < N_PIX; i++)
      if (wrong[i] > 0)
        fail(frame, $sformatf("pixel %0d: %0d half cycles of the reset-level read without SEL, its store set, RST_N low or the sink",
                              i, wrong[i]));
  endtask

  // The release at least QUIET cycles after the last fall of any SEL; an
  // unknown SEL counts as selected
  task automatic check_quiet(input int frame, input int release_at);
    int last;
    last = -1;
    for (int s = release_at - 1; s >= 0 && last < 0; s--)
      if (seen[s][SEL +: N_PIX] !== '0) last = s;
    if (last < 0)
      fail(frame, "no pixel was read before the release");
    else if (release_at - (last + 1) < 2 * QUIET)
      fail(frame, $sformatf("the release came %.3f us after a SEL fell, under %.3f us",
                            us(release_at - (last + 1)), us(2 * QUIET)));
    else
      $display("frame %0d: released %.3f us after the last SEL fell", frame,
               us(release_at - (last + 1)));
  endtask

  // Release: every store cleared with RST_N and SH_N low, on a rising edge
  function automatic int find_release(input int from);
    for (int s = (from < 0 ? 0 : from); s < samples; s++)
      if (seen_high[s] && seen[s][WR +: N_PIX] === '1 && seen[s][DEC] === 1'b0 &&
          seen[s][RST_N_PIX] === 1'b0 && seen[s][SH_N] === 1'b0)
        return s;
    return -1;
  endfunction

  initial begin
    int release_at, from;
    #(END_NS);
    from = started_at;
    for (int frame = 1; frame <= FRAMES; frame++) begin
      release_at = (from < 0) ? -1 : find_release(from);
      if (release_at < 0 || release_at < 8) begin
        fail(frame, "no release seen");
        break;
      end
      $display("frame %0d: released %.3f us after start", frame,
               us(release_at - started_at));
      check_frame(frame, release_at, frame == FRAMES);
      check_reset_read(frame, release_at);
      check_quiet(frame, release_at);
      from = release_at + 2 * FRAME_END;
    end
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
