// ============================================================================
// column_model.sv     real-number model of the column
// ============================================================================

`timescale 1ns / 1ps

module column_model #(
  parameter int N_PIX          = 8,
  parameter int N_WDR          = 4,
  parameter int T_CYCLES       = 2560,
  parameter int SKIP_CYCLES    = 0,
  parameter int START_EXPONENT = 0,
  localparam int PIX_W = $clog2(N_PIX),
  localparam int EXP_W = $clog2(N_WDR + 1)
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic             start,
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
  output logic             valid,
  output logic             cmp
);

  localparam int  MOST_POINTS = 64;
  localparam real FIT_SPAN    = 0.2;    // V below the release

  // --------------------------------------------------------------------------
  // The logic, unchanged
  // --------------------------------------------------------------------------
  column_ctrl #(
    .N_PIX(N_PIX), .N_WDR(N_WDR), .T_CYCLES(T_CYCLES),
    .SKIP_CYCLES(SKIP_CYCLES), .START_EXPONENT(START_EXPONENT)
  ) u_ctrl (
    .clk, .rst_n, .start, .cmp,
    .sel, .wr, .fr_n, .rst_n_pix, .sh_n, .dec, .cmp_clk, .shs, .shr,
    .en_sink, .en_amp, .exp, .pix, .valid
  );

  // --------------------------------------------------------------------------
  // Parameters, from the block benches at one corner
  // --------------------------------------------------------------------------
  real vdd;              // supply, V
  real c_shared;         // PD and FD with the shutter open, at the release, F
  real c_slope;          // its change with the drop below the release, F/V
  real c_fd;             // FD alone, F
  real v_clip;           // photodiode clip level, V
  real ped_release;      // PD and FD at a conditional reset's release, less vdd, V
  real ped_fd_reset;     // FD after FR_N, less vdd, V
  real th_fd;            // FD level at which the comparator marks, V
  real sh_gain;          // sample-and-hold gain
  real sh_ped_signal;    // VS less sh_gain * BUS, V
  real sh_ped_reset;     // VR less sh_gain * BUS, V
  // Tables, piecewise linear: BUS against FD (the follower into the sink),
  // a held FD's step as its follower's source is pulled to the bus
  // (kick), and FD's step as the shutter closes
  // A window's read also leaves FD low by a step that fades with a time
  // constant, each against FD (history_step, history_tau)
  localparam int FOLLOWER = 0, KICK = 1, SHUTTER = 2, HISTORY_STEP = 3, HISTORY_TAU = 4;
  localparam int TABLES = 5;
  real table_x [TABLES][MOST_POINTS];
  // FD's drift after a release against the photocurrent and the time since,
  // the follower's source relaxing (relax), on a grid
  localparam int MOST_CURRENTS = 16, MOST_TIMES = 32;
  real relax_current [MOST_CURRENTS];
  real relax_time    [MOST_TIMES];
  real relax_shift   [MOST_CURRENTS][MOST_TIMES];
  int  relax_currents, relax_times, relax_column;
  real table_y [TABLES][MOST_POINTS];
  int  table_points [TABLES];

  // --------------------------------------------------------------------------
  // Nodes
  // --------------------------------------------------------------------------
  real              iph [N_PIX];    // photocurrent, A, set by the bench
  real              pd  [N_PIX];    // photodiode node, V
  real              fd  [N_PIX];    // floating diffusion, V
  real              bus;
  real              vs, vr;
  logic [N_PIX-1:0] store;

  real    start_level [N_PIX];      // integrating node at start_time
  real    start_time  [N_PIX];      // ns
  real    fd_held     [N_PIX];      // FD once the shutter is closed
  real    read_step   [N_PIX][N_WDR];   // each window's read since the release
  real    read_tau    [N_PIX][N_WDR];
  real    read_time   [N_PIX][N_WDR];
  int     reads_since [N_PIX];
  logic   pinned      [N_PIX];      // held at vdd by a reset

  // --------------------------------------------------------------------------
  // Parameter file: "name value" a line, "follower FD BUS", "kick FD STEP"
  // and "shutter FD STEP" for each point of a table; "# " starts a comment
  // --------------------------------------------------------------------------
  function automatic void load(input string path);
    int               file, which;
    real              third;
    reg [8*32-1:0]    name;
    reg [8*256-1:0]   rest;
    real              first, second;
    bit [10:0]        seen;

    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "model: cannot open parameter file %s", path);
    for (int which = 0; which < TABLES; which++) table_points[which] = 0;
    relax_currents = 0;
    relax_times = 0;
    relax_column = 0;
    seen = '0;
    forever begin
      name = '0;
      if ($fscanf(file, "%s", name) != 1) break;
      if (name == "#") begin
        void'($fgets(rest, file));
        continue;
      end
      if (name == "relax") begin
        if ($fscanf(file, "%f %f %f", first, second, third) != 3)
          $fatal(1, "model: a relax point needs a current, a time and a shift in %s", path);
        if (relax_currents == 0 || first != relax_current[relax_currents-1]) begin
          if (relax_currents > 0 && (first <= relax_current[relax_currents-1] ||
                                     relax_column != relax_times))
            $fatal(1, "model: relax rows must rise in current and share their times in %s", path);
          if (relax_currents == MOST_CURRENTS) $fatal(1, "model: over %0d relax currents", MOST_CURRENTS);
          relax_current[relax_currents] = first;
          relax_currents++;
          relax_column = 0;
        end
        if (relax_currents == 1) begin
          if (relax_times == MOST_TIMES) $fatal(1, "model: over %0d relax times", MOST_TIMES);
          if (relax_times > 0 && second <= relax_time[relax_times-1])
            $fatal(1, "model: relax times must rise in %s", path);
          relax_time[relax_times] = second;
          relax_times++;
        end else if (relax_column >= relax_times || second != relax_time[relax_column])
          $fatal(1, "model: relax rows must share their times in %s", path);
        relax_shift[relax_currents-1][relax_column] = third;
        relax_column++;
        continue;
      end
      if (name == "follower" || name == "kick" || name == "shutter" ||
          name == "history_step" || name == "history_tau") begin
        which = (name == "follower") ? FOLLOWER : (name == "kick") ? KICK :
                (name == "shutter") ? SHUTTER : (name == "history_step") ? HISTORY_STEP : HISTORY_TAU;
        if ($fscanf(file, "%f %f", first, second) != 2)
          $fatal(1, "model: a %0s point needs two numbers in %s", name, path);
        if (table_points[which] == MOST_POINTS)
          $fatal(1, "model: over %0d %0s points", MOST_POINTS, name);
        if (table_points[which] > 0 && first <= table_x[which][table_points[which]-1])
          $fatal(1, "model: %0s points must rise (%f) in %s", name, first, path);
        table_x[which][table_points[which]] = first;
        table_y[which][table_points[which]] = second;
        table_points[which]++;
        continue;
      end
      if ($fscanf(file, "%f", first) != 1)
        $fatal(1, "model: no number after %0s in %s", name, path);
      if      (name == "vdd")           begin vdd           = first; seen[0]  = 1; end
      else if (name == "c_shared")      begin c_shared      = first; seen[1]  = 1; end
      else if (name == "c_fd")          begin c_fd          = first; seen[2]  = 1; end
      else if (name == "v_clip")        begin v_clip        = first; seen[3]  = 1; end
      else if (name == "ped_release")   begin ped_release   = first; seen[4]  = 1; end
      else if (name == "ped_fd_reset")  begin ped_fd_reset  = first; seen[5]  = 1; end
      else if (name == "c_slope")       begin c_slope       = first; seen[6]  = 1; end
      else if (name == "th_fd")         begin th_fd         = first; seen[7]  = 1; end
      else if (name == "sh_gain")       begin sh_gain       = first; seen[8]  = 1; end
      else if (name == "sh_ped_signal") begin sh_ped_signal = first; seen[9]  = 1; end
      else if (name == "sh_ped_reset")  begin sh_ped_reset  = first; seen[10] = 1; end
      else $fatal(1, "model: unknown parameter %0s in %s", name, path);
    end
    $fclose(file);
    if (seen != '1) $fatal(1, "model: %s lacks parameters (found %b)", path, seen);
    if (relax_currents < 2 || relax_times < 2 || relax_column != relax_times)
      $fatal(1, "model: %s holds no full relax grid", path);
    for (int which = 0; which < TABLES; which++)
      if (table_points[which] < 2) $fatal(1, "model: %s has fewer than two points in table %0d", path, which);
    if (c_shared <= 0.0 || c_fd <= 0.0 || c_fd >= c_shared || c_shared + c_slope * FIT_SPAN <= 0.0)
      $fatal(1, "model: capacitances out of order in %s", path);
  endfunction

  // --------------------------------------------------------------------------
  // Tables
  // --------------------------------------------------------------------------
  function automatic real between(input int which, input real at);
    int i, last;
    last = table_points[which] - 1;
    if (at <= table_x[which][0]) i = 0;
    else if (at >= table_x[which][last]) i = last - 1;
    else begin
      i = 0;
      while (table_x[which][i+1] < at) i++;
    end
    return table_y[which][i] + (at - table_x[which][i]) *
           (table_y[which][i+1] - table_y[which][i]) / (table_x[which][i+1] - table_x[which][i]);
  endfunction

  function automatic real follower(input real gate);
    return between(FOLLOWER, gate);
  endfunction

  function automatic real kick(input real level);
    return between(KICK, level);
  endfunction

  // --------------------------------------------------------------------------
  // Photodiode: I on its node's capacitance, clipped like a junction
  // --------------------------------------------------------------------------
  // With the shutter open the charge Q taken from PD and FD drops them by d,
  // Q = c_shared d + c_slope d^2 / 2 up to the fitted span, then on at the
  // span's end capacitance; alone, PD drops by Q over its own.
  function automatic real drop(input real charge);
    real span_charge;
    span_charge = c_shared * FIT_SPAN + c_slope * FIT_SPAN * FIT_SPAN / 2.0;
    if (charge > span_charge)
      return FIT_SPAN + (charge - span_charge) / (c_shared + c_slope * FIT_SPAN);
    if (c_slope == 0.0) return charge / c_shared;
    return ($sqrt(c_shared * c_shared + 2.0 * c_slope * charge) - c_shared) / c_slope;
  endfunction

  // Linear in current between rows, in log time between columns, growing
  // from nothing at the release to the first column
  function automatic real relax(input real current, input real after);
    int  i, j;
    real share, first, second, along;
    if (after <= 0.0) return 0.0;
    i = 0;
    while (i < relax_currents - 2 && relax_current[i+1] < current) i++;
    share = (current - relax_current[i]) / (relax_current[i+1] - relax_current[i]);
    if (share < 0.0) share = 0.0;
    if (share > 1.0) share = 1.0;
    if (after <= relax_time[0]) begin
      along = after / relax_time[0];
      return along * ((1.0 - share) * relax_shift[i][0] + share * relax_shift[i+1][0]);
    end
    j = 0;
    while (j < relax_times - 2 && relax_time[j+1] < after) j++;
    along = $ln(after / relax_time[j]) / $ln(relax_time[j+1] / relax_time[j]);
    if (along > 1.0) along = 1.0;
    first  = (1.0 - share) * relax_shift[i][j]   + share * relax_shift[i+1][j];
    second = (1.0 - share) * relax_shift[i][j+1] + share * relax_shift[i+1][j+1];
    return first + along * (second - first);
  endfunction

  function automatic real integrated(input int i);
    real charge, level;
    if (pinned[i]) return vdd;
    charge = iph[i] * ($realtime - start_time[i]) * 1e-9;
    if (sh_n)
      level = start_level[i] - charge / (c_shared - c_fd);
    else
      level = start_level[i] - drop(charge) + relax(iph[i], ($realtime - start_time[i]) * 1e-9);
    return (level < v_clip) ? v_clip : level;
  endfunction

  function automatic real shutter(input real level);
    return between(SHUTTER, level);
  endfunction

  task automatic restart(input int i, input real level);
    start_level[i] = level;
    start_time[i]  = $realtime;
  endtask

  function automatic real history(input int i);
    real left;
    left = 0.0;
    for (int r = 0; r < reads_since[i]; r++)
      left += read_step[i][r] * $exp(-($realtime - read_time[i][r]) * 1e-9 / read_tau[i][r]);
    return left;
  endfunction

  function automatic real fd_now(input int i);
    return (sh_n ? fd_held[i] : integrated(i)) - history(i);
  endfunction

  // --------------------------------------------------------------------------
  // Start
  // --------------------------------------------------------------------------
  string parameter_file;

  initial begin
    if (!$value$plusargs("model_params=%s", parameter_file))
      $fatal(1, "model: no +model_params=FILE given");
    load(parameter_file);
    for (int i = 0; i < N_PIX; i++) begin
      pinned[i] = 1'b0;
      restart(i, vdd);
      fd_held[i] = vdd;
      reads_since[i] = 0;
      pd[i] = vdd;
      fd[i] = vdd;
    end
    store = '0;
    cmp = 1'b0;
    vs = 0.0;
    vr = 0.0;
    bus = 0.0;
  end

  // --------------------------------------------------------------------------
  // Pixels: store, conditional reset, shutter, FD reset
  // --------------------------------------------------------------------------
  // M2 conducts while RST_N is low and the store holds 1; its release
  // leaves the node ped_release from vdd. FR_N resets FD, and PD too while
  // the shutter is open.
  always @(wr or dec or rst_n_pix or fr_n or sh_n) begin
    for (int i = 0; i < N_PIX; i++) begin
      logic hold;
      if (wr[i]) store[i] = dec;
      hold = (!rst_n_pix && store[i]) || (!fr_n[i] && !sh_n);
      if (hold && !pinned[i]) begin
        pinned[i] = 1'b1;
      end else if (!hold && pinned[i]) begin
        pinned[i] = 1'b0;
        reads_since[i] = 0;
        restart(i, vdd + ped_release);
      end
    end
  end

  // Transfer: the shutter closes and FD keeps its level less the shutter's
  // charge; PD integrates on alone. The shutter opening shares the two.
  always @(posedge sh_n)
    for (int i = 0; i < N_PIX; i++) begin
      real level;
      level = start_level[i] - drop(iph[i] * ($realtime - start_time[i]) * 1e-9) +
              relax(iph[i], ($realtime - start_time[i]) * 1e-9);
      if (level < v_clip) level = v_clip;
      if (pinned[i]) level = vdd;
      fd_held[i] = level + shutter(level - history(i));
      restart(i, level);
    end

  always @(negedge sh_n)
    for (int i = 0; i < N_PIX; i++)
      restart(i, (c_fd * fd_held[i] + (c_shared - c_fd) * integrated(i)) / c_shared);

  logic [N_PIX-1:0] fr_n_last = '1;

  always @(fr_n) begin
    for (int i = 0; i < N_PIX; i++)
      if (sh_n && fr_n[i] !== fr_n_last[i]) begin
        fd_held[i] = fr_n[i] ? vdd + ped_fd_reset : vdd;
        reads_since[i] = 0;
      end
    fr_n_last = fr_n;
  end

  // --------------------------------------------------------------------------
  // Bus, comparator and sample-and-hold
  // --------------------------------------------------------------------------
  function automatic int selected();
    for (int i = 0; i < N_PIX; i++)
      if (sel[i]) return i;
    return -1;
  endfunction

  // A window's read ends as SEL lets go with the shutter open
  logic [N_PIX-1:0] sel_last = '0;

  always @(sel) begin
    for (int i = 0; i < N_PIX; i++)
      if (sel_last[i] && !sel[i] && !sh_n && !pinned[i] && reads_since[i] < N_WDR) begin
        real level;
        level = fd_now(i);
        read_step[i][reads_since[i]] = between(HISTORY_STEP, level);
        read_tau[i][reads_since[i]]  = between(HISTORY_TAU, level);
        read_time[i][reads_since[i]] = $realtime;
        reads_since[i]++;
      end
    sel_last = sel;
  end

  always @(posedge cmp_clk) begin
    int i;
    i = selected();
    cmp = (en_amp && i >= 0) ? (fd_now(i) < th_fd) : 1'b0;
  end

  always @(negedge shs) begin
    int i;
    i = selected();
    if (i >= 0 && en_sink) vs = sh_gain * follower(fd_now(i) + kick(fd_now(i))) + sh_ped_signal;
  end

  always @(negedge shr) begin
    int i;
    i = selected();
    if (i >= 0 && en_sink) vr = sh_gain * follower(fd_now(i)) + sh_ped_reset;
  end

  // Node values for a waveform or a bench, every 50 ns
  always #50 begin
    int i;
    for (int p = 0; p < N_PIX; p++) begin
      fd[p] = fd_now(p);
      pd[p] = integrated(p);
    end
    i = selected();
    bus = (i >= 0 && en_sink) ? follower(fd[i]) : 0.0;
  end

endmodule
