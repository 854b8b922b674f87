//------------------------------------------------------------------------------
// etal_ctrl_tb.sv   short self-check of the frame controller
//------------------------------------------------------------------------------
`timescale 1ns / 1ps

module etal_ctrl_tb;
  localparam real TCLK = 78.125;  // 12.8 MHz

  logic clk = 1'b0, rst_n = 1'b0, tst = 1'b0, cmp = 1'b0;
  logic [3:0] trim = 4'd5;
  logic smp, rrst, tst_o, eoc;
  logic [3:0] trim_o;
  logic [9:0] code;

  etal_ctrl dut (.*);

  always #(TCLK / 2) clk = ~clk;

  int failures = 0, checks = 0;
  int k = -1;  // clock of the frame now running, as the bench counts it (-1: in reset)
  int frame = 0;  // frames started since reset (1 = the first)
  logic tst_at_start = 1'b0;
  logic [3:0] trim_at_start = 4'd0;
  int eoc_seen = 0;
  int released = 0;  // edges since rst_n rose, up to the reset synchroniser's two

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL frame %0d clock %0d: %s", frame, k, what);
    end
  endtask

  // the bench's own frame count, advanced on the same edges as the design's
  always @(posedge clk) begin
    if (!rst_n) released = 0;
    else if (released < 2) released++;
    else begin
      if (k == -1 || k == 1279) begin
        k = 0;
        frame++;
        tst_at_start = tst;
        trim_at_start = trim;
      end else k++;
    end
  end

  // mid-period checks
  always @(negedge clk) begin
    check((^{smp, rrst, tst_o, trim_o, code, eoc}) !== 1'bx,
          $sformatf("an output is X or Z: %b %b %b %b %b %b", smp, rrst, tst_o, trim_o, code, eoc));
    if (k >= 0) begin
      check(smp == (k < 200), $sformatf("smp = %b", smp));
      check(rrst == (k < 216 || k >= 1260), $sformatf("rrst = %b", rrst));
      check(tst_o == tst_at_start, $sformatf("tst_o = %b", tst_o));
      check(trim_o == trim_at_start, $sformatf("trim_o = %0d, loaded %0d", trim_o, trim_at_start));
      check(eoc == (k == 1260 && frame > 1), $sformatf("eoc = %b", eoc));
      if (eoc) eoc_seen++;
    end else begin
      check(smp == 1'b0 && rrst == 1'b1 && eoc == 1'b0 && code == 10'd0 && tst_o == 1'b0
            && trim_o == 4'd0, "reset values");
    end
  end

  // one frame: cmp rises in clock rise_at (or never when rise_at < 0); expect code at clock 1260
  task automatic run_frame(input int rise_at, input int expect_code, input bit t);
    // set tst a little before the frame starts: it is sampled at clock 0
    tst = t;
    trim = trim + 4'd3;
    wait (k == 1);
    cmp = (rise_at >= 0 && rise_at <= 1);
    while (k != 1260) begin
      @(posedge clk);
      #1;
      if (rise_at >= 0 && k == rise_at) begin
        #16 cmp = 1'b1;
      end
      // trim written mid-count: trim_o must keep the frame's value (checked mid-period)
      if (k == 736) #30 trim = trim + 4'd5;
    end
    #1;
    check(code == 10'(expect_code), $sformatf("code = %0d, expected %0d", code, expect_code));
    $display("frame %0d: cmp rises in clock %0d -> code %0d (expected %0d), eoc %b",
             frame, rise_at, code, expect_code, eoc);
    check(trim_o == trim_at_start && trim_o != trim, "trim_o moved within the frame");
    @(posedge clk);
    #1 cmp = 1'b0;
    // comparator output balanced near mid-rail during reset: let cmp toggle before the window
    fork
      begin
        repeat (10) begin
          @(posedge clk);
          #23 cmp = ~cmp;
        end
        cmp = 1'b0;
      end
    join
  endtask

  initial begin
    #(3.3 * TCLK) rst_n = 1'b1;  // released between edges
    // frame 1 (no eoc), then frames with known answers
    run_frame(234 + 502, 502, 1'b0);  // the ideal code of 1.3 V
    run_frame(234 + 17, 17, 1'b1);  // test mode frame
    run_frame(100, 0, 1'b0);  // under-range: cmp already 1 at count 0
    run_frame(-1, 1023, 1'b0);  // over-range: no cmp = 1 in the window
    run_frame(234 + 1023, 1023, 1'b1);  // the last count
    run_frame(234 + 1, 1, 1'b0);  // count 1
    // a reset in mid-frame returns every output to its reset value
    wait (k == 600);
    #5 rst_n = 1'b0;
    #1 check(smp == 1'b0 && rrst == 1'b1 && eoc == 1'b0 && code == 10'd0, "async reset");
    k = -1;
    frame = 0;
    #(2.2 * TCLK) rst_n = 1'b1;
    // released between edges: the synchroniser holds reset for two more edges
    repeat (2) @(negedge clk) check(smp == 1'b0 && rrst == 1'b1 && eoc == 1'b0, "reset held");
    run_frame(234 + 300, 300, 1'b0);  // first frame after reset again: no eoc
    check(eoc_seen == 5, $sformatf("eoc pulses = %0d, expected 5", eoc_seen));
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    if (failures != 0) $fatal(1, "etal_ctrl_tb: %0d failed checks", failures);
    $finish;
  end

  initial begin
    #(12 * 100_000.0) $fatal(1, "etal_ctrl_tb: time-out");
  end
endmodule
