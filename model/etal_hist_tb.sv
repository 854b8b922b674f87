//------------------------------------------------------------------------------
// etal_hist_tb.sv   controller and channel model over an input ramp
//------------------------------------------------------------------------------
`timescale 1ns / 100fs

module etal_hist_tb;

  localparam real T_CLK = 78.125;   // ns, 12.8 MHz

  logic       clk;
  logic       rst_n = 1'b0;
  logic       tst = 1'b0;
  logic [3:0] trim = 4'd7;
  real        vin;
  logic       cmp;
  logic       smp;
  logic       rrst;
  logic       tst_o;
  logic [3:0] trim_o;
  logic [9:0] code;
  logic       eoc;

  etal_ctrl u_ctrl (
      .clk(clk), .rst_n(rst_n), .tst(tst), .trim(trim), .cmp(cmp),
      .smp(smp), .rrst(rrst), .tst_o(tst_o), .trim_o(trim_o), .code(code), .eoc(eoc)
  );

  etal_model u_model (
      .vin(vin), .smp(smp), .rrst(rrst), .tst_o(tst_o), .trim_o(trim_o), .cmp(cmp)
  );

  initial begin
    clk = 1'b0;
    vin = 0.0;
  end

  always #(T_CLK / 2.0) clk = ~clk;

  //----------------------------------------------------------------------------
  // input: one value a frame, set at the frame start
  //----------------------------------------------------------------------------
  // +vin=V +conversions=N holds one input; +vstart=V +vstop=V +step=V steps it a frame at a time
  real v_start = 1.3;
  real v_stop = 1.3;
  real v_step = 0.0;
  int  conversions = 1;
  int  trim_code = 7;
  int  frame;
  int  fd;
  int  fd_times = 0;
  int  written;

  initial begin
    string path;
    if (!$value$plusargs("codes=%s", path)) $fatal(1, "etal_hist_tb: no +codes=PATH");
    if ($value$plusargs("vin=%g", v_start)) v_stop = v_start;
    void'($value$plusargs("vstart=%g", v_start));
    void'($value$plusargs("vstop=%g", v_stop));
    void'($value$plusargs("step=%g", v_step));
    void'($value$plusargs("conversions=%d", conversions));
    void'($value$plusargs("trim=%d", trim_code));
    tst = $test$plusargs("tst");
    if (trim_code < 0 || trim_code > 15)
      $fatal(1, "etal_hist_tb: +trim=%0d is not a 4-bit code", trim_code);
    if (v_step < 0.0 || (v_step == 0.0 && v_stop != v_start)) $fatal(1, "etal_hist_tb: bad ramp");
    if (v_step > 0.0) conversions = $rtoi((v_stop - v_start) / v_step + 1.0e-9) + 1;
    if (conversions < 1) $fatal(1, "etal_hist_tb: no conversion to run");
    trim = 4'(trim_code);
    frame = 0;
    written = 0;
    fd = $fopen(path, "w");
    if (fd == 0) $fatal(1, "etal_hist_tb: cannot write %s", path);
    if ($value$plusargs("times=%s", path)) begin
      fd_times = $fopen(path, "w");
      if (fd_times == 0) $fatal(1, "etal_hist_tb: cannot write %s", path);
    end

    // reset released off the clock edge; the first frame raises no eoc
    #(3.3 * T_CLK) rst_n = 1'b1;
  end

  always @(posedge smp) begin
    vin   = v_start + v_step * real'(frame > 0 ? frame - 1 : 0);
    frame = frame + 1;
  end

  //----------------------------------------------------------------------------
  // record: the code, and with +times=PATH the time from rrst's fall to cmp's rise
  //----------------------------------------------------------------------------
  // -1 stands for a frame in which cmp did not rise while rrst was low
  real t_release_edge;
  real t_cmp_rise;

  always @(negedge rrst) begin
    t_release_edge = $realtime;
    t_cmp_rise = -1.0;
  end

  always @(posedge cmp)
    if (!rrst && t_cmp_rise < 0.0) t_cmp_rise = $realtime - t_release_edge;

  always @(posedge clk)
    if (eoc) begin
      $fdisplay(fd, "%0d", code);
      if (fd_times != 0) $fdisplay(fd_times, "%.4f", t_cmp_rise);
      written = written + 1;
      if (written == conversions) begin
        $fclose(fd);
        if (fd_times != 0) $fclose(fd_times);
        $finish;
      end
    end

endmodule
