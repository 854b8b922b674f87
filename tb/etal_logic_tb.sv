//------------------------------------------------------------------------------
// etal_logic_tb.sv   etal_ctrl around the channel model, self-checking
//------------------------------------------------------------------------------
`timescale 1ns / 1ps

module etal_logic_tb;

  //----------------------------------------------------------------------------
  // clock, frame and design
  //----------------------------------------------------------------------------
  // High and low phases of 39.062 and 39.063 ns keep the 78.125 ns period exact on the 1 ps grid.
  localparam real TCLK    = 78.125;
  localparam real T_HIGH  = 39.062;
  localparam real T_LOW   = 39.063;
  localparam int  FRAME   = 1280;
  localparam int  SMP_END = 200;
  localparam int  RST_END = 216;
  localparam int  CNT_BEG = 236;
  localparam int  CNT_END = 1260;

  // A crossing this close to a clock edge may be sampled on either side of it.
  localparam real EDGE_GUARD = 0.005;

  logic       clk = 1'b0, rst_n = 1'b0, tst = 1'b0;
  logic [3:0] trim = 4'd7;
  real        vin = 1.0;
  logic       cmp, smp, rrst, tst_o, eoc;
  logic [3:0] trim_o;
  logic [9:0] code;

  etal_ctrl dut (
      .clk, .rst_n, .tst, .trim, .cmp, .smp, .rrst, .tst_o, .trim_o, .code, .eoc
  );

  etal_model model (
      .vin, .smp, .rrst, .tst_o, .trim_o, .cmp
  );

  always begin
    #T_LOW clk = 1'b1;
    #T_HIGH clk = 1'b0;
  end

  //----------------------------------------------------------------------------
  // check counts
  //----------------------------------------------------------------------------
  int failures = 0;
  int checks   = 0;

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      if (failures <= 50) $display("FAIL at %.3f us: %s", $realtime / 1000.0, what);
    end
  endtask

  //----------------------------------------------------------------------------
  // model tables
  //----------------------------------------------------------------------------
  int  tab_trim;
  real t_release, t_decide, v_divider, ramp_dt, noise_max;
  real ramp[], levels[], offsets[], delays[];

  function automatic string word(input int fd);
    string text;
    if ($fscanf(fd, "%s", text) != 1) $fatal(1, "etal_logic_tb: the table file ends early");
    return text;
  endfunction

  function automatic real number(input int fd);
    real value;
    if ($fscanf(fd, "%g", value) != 1) $fatal(1, "etal_logic_tb: a number is garbled");
    return value;
  endfunction

  function automatic real keyword(input int fd, input string name);
    string got;
    got = word(fd);
    if (got != name)
      $fatal(1, "etal_logic_tb: '%s' expected in the table file, '%s' found", name, got);
    return number(fd);
  endfunction

  task automatic read_tables();
    string path;
    int    fd, count;
    if (!$value$plusargs("tables=%s", path)) $fatal(1, "etal_logic_tb: no +tables=PATH");
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "etal_logic_tb: cannot open %s", path);

    if (keyword(fd, "etal_model_tables") != 2.0) $fatal(1, "etal_logic_tb: table version is not 2");
    tab_trim  = int'(keyword(fd, "trim"));
    t_release = keyword(fd, "t_release");
    t_decide  = keyword(fd, "t_decide");
    v_divider = keyword(fd, "v_divider");

    count   = int'(keyword(fd, "ramp"));
    ramp_dt = number(fd);
    ramp    = new[count];
    foreach (ramp[i]) ramp[i] = number(fd);

    count   = int'(keyword(fd, "levels"));
    levels  = new[count];
    offsets = new[count];
    delays  = new[count];
    noise_max = 0.0;
    foreach (levels[i]) begin
      real noise;
      levels[i]  = number(fd);
      offsets[i] = number(fd);
      delays[i]  = number(fd);
      noise      = number(fd);
      if (noise > noise_max) noise_max = noise;
    end
    $fclose(fd);

    // The expected codes hold for a noiseless model only.
    if (noise_max != 0.0)
      $fatal(1, "etal_logic_tb: noise up to %g in the tables, 0 needed", noise_max);
    if (ramp.size() < 2 || levels.size() < 2 || ramp_dt <= 0.0)
      $fatal(1, "etal_logic_tb: tables too short");
    $display("tables %s: trim %0d, %0d ramp points of %g s, %0d levels, divider %g V",
             path, tab_trim, ramp.size(), ramp_dt, levels.size(), v_divider);
  endtask

  //----------------------------------------------------------------------------
  // the tables' equations
  //----------------------------------------------------------------------------
  function automatic real trim_ratio(input int k);
    return (71.0 + 2.0 * k) / (150.0 - 3.0 * k);
  endfunction

  // offset (column 0) or delay (column 1) at v, linear between levels, held beyond the ends
  function automatic real at_level(input int column, input real v);
    int i;
    real frac, lo, hi;
    if (v <= levels[0]) return column == 0 ? offsets[0] : delays[0];
    i = 1;
    while (i < levels.size() - 1 && levels[i] < v) i++;
    if (v >= levels[i]) return column == 0 ? offsets[i] : delays[i];
    frac = (v - levels[i-1]) / (levels[i] - levels[i-1]);
    lo   = column == 0 ? offsets[i-1] : delays[i-1];
    hi   = column == 0 ? offsets[i] : delays[i];
    return lo + frac * (hi - lo);
  endfunction

  // time on the table's axis at which the ramp first reaches v, s; -1 when it never does
  function automatic real ramp_time(input real v);
    if (ramp[0] >= v) return 0.0;
    for (int i = 1; i < ramp.size(); i++)
      if (ramp[i] >= v) return ramp_dt * (i - 1 + (v - ramp[i-1]) / (ramp[i] - ramp[i-1]));
    return -1.0;
  endfunction

  // cmp's rise after the edge that begins clock 0, ns; -1 for no crossing
  function automatic real rise_ns(input real v, input int trim_code);
    real crossing;
    crossing = ramp_time(v + at_level(0, v));
    if (crossing < 0.0) return -1.0;
    crossing = crossing * trim_ratio(tab_trim) / trim_ratio(trim_code);
    return RST_END * TCLK + 1e9 * (t_release + crossing + at_level(1, v) + t_decide);
  endfunction

  // the code of a rise in clock j: two synchroniser edges, then the count of clock j + 2
  function automatic int code_of_clock(input int j);
    if (j + 2 <= CNT_BEG) return 0;
    if (j + 2 >= CNT_END) return 1023;
    return j + 2 - CNT_BEG;
  endfunction

  // the input whose cmp rises at `clocks` after clock 0's edge (trim of the tables, no offset)
  function automatic real level_at(input real clocks);
    real t, position;
    int  i;
    t = (clocks - RST_END) * TCLK * 1e-9 - t_release - at_level(1, 1.0) - t_decide;
    position = t / ramp_dt;
    i = int'($floor(position));
    if (i < 0) return ramp[0];
    if (i >= ramp.size() - 1) return ramp[ramp.size() - 1];
    return ramp[i] + (position - i) * (ramp[i+1] - ramp[i]);
  endfunction

  //----------------------------------------------------------------------------
  // the bench's frame count
  //----------------------------------------------------------------------------
  // Clock 0 of frame 1 begins at the third edge after rst_n rises (two-flop reset synchroniser).
  int         k      = -1;
  int         frame  = 0;
  int         edges  = 0;
  logic       tst_frame;
  logic [3:0] trim_frame;
  real        v_held;
  int         code_lo, code_hi;
  int         code_now = 0;
  int         eoc_expected = 0, eoc_seen = 0, conversions = 0;

  task automatic expect_code();
    real rise, frac;
    int  j;
    v_held = tst_frame ? v_divider : vin;
    rise   = rise_ns(v_held, trim_frame);
    if (rise < 0.0) begin
      code_lo = 1023;
      code_hi = 1023;
      return;
    end
    j       = int'($floor(rise / TCLK));
    frac    = rise - j * TCLK;
    code_lo = code_of_clock(frac < EDGE_GUARD ? j - 1 : j);
    code_hi = code_of_clock(TCLK - frac < EDGE_GUARD ? j + 1 : j);
  endtask

  always @(negedge rst_n) begin
    k        = -1;
    frame    = 0;
    edges    = 0;
    code_now = 0;
  end

  always @(posedge clk) begin
    if (!rst_n) begin
      k     = -1;
      edges = 0;
    end else if (k < 0) begin
      edges++;
      if (edges == 3) k = 0;
    end else k = (k == FRAME - 1) ? 0 : k + 1;

    if (k == 0) begin
      frame++;
      tst_frame  = tst;
      trim_frame = trim;
    end
    if (k == SMP_END) expect_code();
  end

  //----------------------------------------------------------------------------
  // checks at mid-period
  //----------------------------------------------------------------------------
  always @(negedge clk) begin
    check((^{smp, rrst, tst_o, trim_o, code, eoc}) !== 1'bx, "an output is X or Z");
    if (k < 0) begin
      check(smp === 1'b0 && rrst === 1'b1 && tst_o === 1'b0 && trim_o === 4'd0 && code === 10'd0
            && eoc === 1'b0, $sformatf("reset values held before clock 0: %b %b %b %0d %0d %b",
                                       smp, rrst, tst_o, trim_o, code, eoc));
    end else begin
      check(smp === (k < SMP_END), $sformatf("frame %0d clock %0d: smp %b", frame, k, smp));
      check(rrst === (k < RST_END || k >= CNT_END),
            $sformatf("frame %0d clock %0d: rrst %b", frame, k, rrst));
      check(tst_o === tst_frame,
            $sformatf("frame %0d clock %0d: tst_o %b, %b at clock 0", frame, k, tst_o, tst_frame));
      check(trim_o === trim_frame, $sformatf("frame %0d clock %0d: trim_o %0d, %0d at clock 0",
                                             frame, k, trim_o, trim_frame));
      check(eoc === (k == CNT_END && frame > 1),
            $sformatf("frame %0d clock %0d: eoc %b", frame, k, eoc));
      if (eoc === 1'b1) eoc_seen++;

      if (k == CNT_END && frame > 1) begin
        eoc_expected++;
        conversions++;
        check(code >= code_lo && code <= code_hi,
              $sformatf("frame %0d: code %0d, expected %0d..%0d (%.4f V, tst %b, trim %0d)",
                        frame, code, code_lo, code_hi, v_held, tst_frame, trim_frame));
        $display("frame %0d: %.4f V, tst %b, trim %0d, code %0d (expected %0d..%0d)", frame, v_held,
                 tst_frame, trim_frame, code, code_lo, code_hi);
        code_now = code;
      end else if (k == CNT_END) begin
        // The first frame raises no eoc. Its code may update or hold.
        check(code == code_now || (code >= code_lo && code <= code_hi),
              $sformatf("frame 1: code %0d, expected %0d..%0d or %0d held", code, code_lo, code_hi,
                        code_now));
        code_now = code;
      end else begin
        check(code === 10'(code_now),
              $sformatf("frame %0d clock %0d: code moved to %0d from %0d", frame, k, code,
                        code_now));
      end
    end
  end

  //----------------------------------------------------------------------------
  // stimulus steps
  //----------------------------------------------------------------------------
  // returns 10 ns after the edge that begins clock n
  task automatic to_clock(input int n);
    do begin
      @(posedge clk);
      #1;
    end while (k != n);
    #9;
  endtask

  task automatic reset_now();
    rst_n = 1'b0;
    #0.001;
    check(smp === 1'b0 && rrst === 1'b1 && tst_o === 1'b0 && trim_o === 4'd0 && code === 10'd0
          && eoc === 1'b0, $sformatf("reset values at once: %b %b %b %0d %0d %b",
                                     smp, rrst, tst_o, trim_o, code, eoc));
  endtask

  // release at `phase` ns from a clock edge: negative before it, positive after it
  task automatic release_at(input real phase);
    @(posedge clk);
    if (phase < 0) #(TCLK + phase);
    else #(phase);
    rst_n = 1'b1;
  endtask

  // one frame at v: set during tracking, converted, result checked at clock 1260
  task automatic convert(input real v);
    to_clock(50);
    vin = v;
    to_clock(CNT_END + 1);
  endtask

  //----------------------------------------------------------------------------
  // cases
  //----------------------------------------------------------------------------
  real release_phases[6] = '{-0.001, 0.001, -0.5, 0.5, -39.0, 20.0};
  real range_levels[17] = '{0.0, 0.05, 0.1, 0.2, 0.5, 0.8, 1.0, 1.3, 1.6, 1.65, 1.9, 2.2, 2.4,
                            2.5, 2.6, 2.8, 3.0};
  // clocks of cmp's rise: the ends of the count window, and 60 ps inside a clock's edges
  real edge_clocks[7] = '{234.5, 235.5, 1256.5, 1257.5, 1258.5, 700.0008, 700.9992};

  initial begin
    read_tables();

    // release near a clock edge: frame timing, then two frames
    foreach (release_phases[i]) begin
      if (i > 0) reset_now();
      vin = 0.6 + 0.3 * i;
      repeat (3) @(posedge clk);
      #20;
      release_at(release_phases[i]);
      to_clock(CNT_END + 1);
      convert(0.3 + 0.35 * i);
    end

    // levels across the range, under and over range included
    foreach (range_levels[i]) convert(range_levels[i]);
    foreach (edge_clocks[i]) convert(level_at(edge_clocks[i]));

    // the held input: vin moves after the sampler opens
    to_clock(50);
    vin = 1.2;
    to_clock(600);
    vin = 2.0;
    to_clock(CNT_END + 1);

    // test mode: raised mid-frame, effective from the next clock 0, left mid-frame
    to_clock(50);
    vin = 0.5;
    to_clock(700);
    tst = 1'b1;
    to_clock(CNT_END + 1);
    to_clock(300);
    tst = 1'b0;
    to_clock(CNT_END + 1);

    // a tst pulse inside one frame is never seen; tst raised in the last clock is
    to_clock(100);
    tst = 1'b1;
    to_clock(1000);
    tst = 1'b0;
    to_clock(FRAME - 1);
    tst = 1'b1;
    to_clock(CNT_END + 1);
    to_clock(FRAME - 1);
    tst = 1'b0;
    to_clock(CNT_END + 1);

    // trim written at count 500 of a 2.4 V frame: the frame keeps the old trim
    to_clock(50);
    vin = 2.4;
    to_clock(CNT_BEG + 500);
    trim = 4'd10;
    to_clock(CNT_END + 1);
    convert(2.4);
    to_clock(100);
    trim = 4'd4;
    to_clock(CNT_END + 1);
    convert(2.4);
    convert(1.3);
    to_clock(FRAME - 1);
    trim = 4'd7;
    convert(1.3);

    // reset mid-count, at eoc, and a 5 ns pulse during tracking
    to_clock(700);
    reset_now();
    #(2.5 * TCLK);
    release_at(30.0);
    to_clock(CNT_END + 1);
    convert(1.9);
    to_clock(CNT_END);
    reset_now();
    release_at(-10.0);
    to_clock(CNT_END + 1);
    convert(0.7);
    to_clock(120);
    reset_now();
    #5;
    rst_n = 1'b1;
    to_clock(CNT_END + 1);
    convert(2.2);

    check(eoc_seen == eoc_expected,
          $sformatf("eoc pulses %0d, expected %0d", eoc_seen, eoc_expected));
    $display("conversions = %0d", conversions);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    if (failures != 0) $fatal(1, "etal_logic_tb: %0d failed checks", failures);
    $finish;
  end

  initial begin
    #(120 * 100_000.0);
    $fatal(1, "etal_logic_tb: time-out");
  end

endmodule
