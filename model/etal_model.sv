//------------------------------------------------------------------------------
// etal_model.sv   real-number model of the analog channel
//------------------------------------------------------------------------------
`timescale 1ns / 1ps

module etal_model (
    input  real        vin,
    input  logic       smp,
    input  logic       rrst,
    input  logic       tst_o,
    input  logic [3:0] trim_o,
    output logic       cmp
);

  //----------------------------------------------------------------------------
  // tables (etal/model_tables.py), SI units
  //----------------------------------------------------------------------------
  int  table_trim;
  real t_release;
  real t_decide;
  real v_divider;
  real ramp_dt;
  real ramp[];
  real ramp_envelope[];
  real level[];
  real offset[];
  real delay[];
  real noise_sigma[];

  int  seed = 1;
  bit  noiseless = 1'b0;

  // The table reader is static: in Icarus, $fscanf into an automatic task's variables and
  // loop indices of automatic tasks failed (lost values, a crash).
  string scan_word;
  real   scan_value;

  function bit finite(input real x);
    return (x == x) && (x < 1.0e30) && (x > -1.0e30);
  endfunction

  task table_error(input string path, input string what);
    $fatal(1, "etal_model: table file %s: %s", path, what);
  endtask

  task expect_word(input int fd, input string path, input string name);
    if ($fscanf(fd, "%s", scan_word) != 1) table_error(path, {"ends before '", name, "'"});
    if (scan_word != name) table_error(path, {"'", name, "' expected, '", scan_word, "' found"});
  endtask

  task read_real(input int fd, input string path, input string name, output real value);
    if ($fscanf(fd, "%g", scan_value) != 1) table_error(path, {name, ": not a number"});
    if (!finite(scan_value)) table_error(path, {name, ": not finite"});
    value = scan_value;
  endtask

  task read_count(input int fd, input string path, input string name, output int value);
    real number;
    read_real(fd, path, name, number);
    value = int'(number);
    if (real'(value) != number || value < 0) table_error(path, {name, ": not a count"});
  endtask

  task load_tables(input string path);
    int    fd;
    int    n_ramp;
    int    n_level;
    real   version;

    fd = $fopen(path, "r");
    if (fd == 0) table_error(path, "cannot be opened");

    expect_word(fd, path, "etal_model_tables");
    read_real(fd, path, "version", version);
    if (version != 2.0) table_error(path, "version is not 2");
    expect_word(fd, path, "trim");
    read_count(fd, path, "trim", table_trim);
    if (table_trim > 15) table_error(path, "trim is not a 4-bit code");
    expect_word(fd, path, "t_release");
    read_real(fd, path, "t_release", t_release);
    expect_word(fd, path, "t_decide");
    read_real(fd, path, "t_decide", t_decide);
    expect_word(fd, path, "v_divider");
    read_real(fd, path, "v_divider", v_divider);

    expect_word(fd, path, "ramp");
    read_count(fd, path, "ramp points", n_ramp);
    read_real(fd, path, "ramp step", ramp_dt);
    if (n_ramp < 16) table_error(path, "ramp has fewer than 16 points");
    if (ramp_dt <= 0.0) table_error(path, "ramp step is not positive");
    ramp = new[n_ramp];
    ramp_envelope = new[n_ramp];
    for (int k = 0; k < n_ramp; k++) begin
      read_real(fd, path, "ramp", ramp[k]);
      ramp_envelope[k] = (k == 0 || ramp[k] > ramp_envelope[k-1]) ? ramp[k] : ramp_envelope[k-1];
    end

    expect_word(fd, path, "levels");
    read_count(fd, path, "level rows", n_level);
    if (n_level < 2) table_error(path, "fewer than two levels");
    level  = new[n_level];
    offset = new[n_level];
    delay  = new[n_level];
    noise_sigma = new[n_level];
    for (int k = 0; k < n_level; k++) begin
      read_real(fd, path, "level", level[k]);
      read_real(fd, path, "offset", offset[k]);
      read_real(fd, path, "delay", delay[k]);
      read_real(fd, path, "noise", noise_sigma[k]);
      if (noise_sigma[k] < 0.0) table_error(path, "noise is negative");
      if (k > 0 && level[k] <= level[k-1]) table_error(path, "levels do not rise strictly");
    end

    if ($fscanf(fd, "%s", scan_word) == 1)
      table_error(path, {"'", scan_word, "' after the last table"});
    $fclose(fd);
  endtask

  initial begin
    string path;
    if (!$value$plusargs("tables=%s", path)) $fatal(1, "etal_model: no +tables=PATH");
    void'($value$plusargs("seed=%d", seed));
    noiseless = $test$plusargs("noiseless");
    load_tables(path);
  end

  //----------------------------------------------------------------------------
  // equations
  //----------------------------------------------------------------------------
  // I_R / ib of etal_ramp at a trim code
  function real trim_ratio(input int code);
    return real'(71 + 2 * code) / real'(150 - 3 * code);
  endfunction

  // linear in the level, held at the end values outside the table
  function real at_level(input real table_value[], input real v);
    int n;
    n = level.size();
    if (v <= level[0]) return table_value[0];
    if (v >= level[n-1]) return table_value[n-1];
    for (int k = 1; k < n; k++)
      if (v <= level[k])
        return table_value[k-1] + (table_value[k] - table_value[k-1]) * (v - level[k-1])
               / (level[k] - level[k-1]);
    return table_value[n-1];
  endfunction

  // first time (s, table trim) where the ramp reaches v; -1 when it never does
  function real crossing(input real v);
    int lo;
    int hi;
    int mid;
    lo = 0;
    hi = ramp.size() - 1;
    if (ramp_envelope[hi] < v) return -1.0;
    if (ramp[0] >= v) return 0.0;
    while (hi - lo > 1) begin
      mid = (lo + hi) / 2;
      if (ramp_envelope[mid] >= v) hi = mid;
      else lo = mid;
    end
    return ramp_dt * (real'(lo) + (v - ramp[lo]) / (ramp[hi] - ramp[lo]));
  endfunction

  // standard normal draw, resolution 1e-6
  function real gauss();
    return real'($dist_normal(seed, 0, 1000000)) * 1.0e-6;
  endfunction

  //----------------------------------------------------------------------------
  // hold
  //----------------------------------------------------------------------------
  real v_held;

  always @(negedge smp) v_held = tst_o ? v_divider : vin;

  //----------------------------------------------------------------------------
  // ramp, comparator and lsd
  //----------------------------------------------------------------------------
  // Each change of cmp is a time (ns) kept in a module variable; the process that waits for
  // it changes cmp only if that time still stands, so a later rrst edge cancels it. Waits are
  // 1 ps at least, since the Verilator build assumes no zero delay. A wake-up within 1 ps of
  // its time counts: Icarus rounds the wait to its 1 ps grid (doc/failures/810).
  localparam real PS = 1.0e-3;

  real fall_at;
  real rise_at;
  real high_at;

  function real later(input real delay_s);
    return $realtime + ((delay_s * 1.0e9 > PS) ? delay_s * 1.0e9 : PS);
  endfunction

  function bit due(input real at);
    return (at >= 0.0) && ($realtime > at - PS) && ($realtime < at + PS);
  endfunction

  initial begin
    fall_at = -1.0;
    rise_at = -1.0;
    high_at = -1.0;
    cmp     = 1'b1;
  end

  always @(negedge rrst) begin
    real v_hold_eff;
    real t_cross;

    if ($isunknown(trim_o)) $fatal(1, "etal_model: trim_o is unknown at the ramp release");
    v_hold_eff = v_held + at_level(offset, v_held)
               + (noiseless ? 0.0 : at_level(noise_sigma, v_held) * gauss());
    t_cross = crossing(v_hold_eff);
    if (t_cross > 0.0) t_cross = t_cross * trim_ratio(table_trim) / trim_ratio(int'(trim_o));

    // the balanced comparator reads high until the release; under-range keeps it high
    high_at = -1.0;
    fall_at = later(t_release + t_decide);
    rise_at = (t_cross < 0.0) ? -1.0
            : later(t_release + t_cross + at_level(delay, v_held) + t_decide);
    if (t_cross == 0.0 || (rise_at >= 0.0 && rise_at <= fall_at)) begin
      fall_at = -1.0;
      rise_at = -1.0;
    end
    fork
      if (fall_at >= 0.0) begin
        #(fall_at - $realtime);
        if (due(fall_at)) cmp = 1'b0;
      end
      if (rise_at >= 0.0) begin
        #(rise_at - $realtime);
        if (due(rise_at)) cmp = 1'b1;
      end
    join_none
  end

  always @(posedge rrst) begin
    fall_at = -1.0;
    rise_at = -1.0;
    high_at = later(t_release + t_decide);
    fork
      begin
        #(high_at - $realtime);
        if (due(high_at)) cmp = 1'b1;
      end
    join_none
  end

endmodule
