//------------------------------------------------------------------------------
// etal_reset_tb.sv   etal_ctrl outputs known from an unknown start
//------------------------------------------------------------------------------
`timescale 1ns / 1ps

module etal_reset_tb;

  //----------------------------------------------------------------------------
  // clock and design
  //----------------------------------------------------------------------------
  // High and low phases of 39.062 and 39.063 ns keep the 78.125 ns period exact on the 1 ps grid.
  localparam real TCLK   = 78.125;
  localparam real T_HIGH = 39.062;
  localparam real T_LOW  = 39.063;
  localparam int  FRAME  = 1280;
  localparam int  NBITS  = 18;

  // no initial values: every input is X until the bench drives it
  logic       clk, rst_n, tst, cmp;
  logic [3:0] trim;
  logic       smp, rrst, tst_o, eoc;
  logic [3:0] trim_o;
  logic [9:0] code;

  etal_ctrl dut (.*);

  initial begin
    #20;
    forever begin
      clk = 1'b0;
      #T_LOW clk = 1'b1;
      #T_HIGH;
    end
  end

  //----------------------------------------------------------------------------
  // comparator stand-in
  //----------------------------------------------------------------------------
  // cmp is X while rrst is not low (a balanced comparator may sit near mid-rail), then 0 and 1
  // from cross_clocks clocks after the release; never with cross_clocks < 0.
  int cross_clocks = 300;
  int low_clocks   = 0;

  always @(negedge clk) begin
    if (rrst !== 1'b0) begin
      low_clocks = 0;
      cmp        = 1'bx;
    end else begin
      low_clocks++;
      cmp = (cross_clocks >= 0 && low_clocks > cross_clocks);
    end
  end

  //----------------------------------------------------------------------------
  // unknown output bits
  //----------------------------------------------------------------------------
  int x_outputs = 0;
  int samples   = 0;
  bit watching  = 1'b0;

  task automatic sample();
    logic [NBITS-1:0] outputs;
    outputs = {smp, rrst, tst_o, trim_o, code, eoc};
    samples++;
    for (int i = 0; i < NBITS; i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) begin
        x_outputs++;
        $display("X at %.3f us: bit %0d of {smp rrst tst_o trim_o code eoc}, %b",
                 $realtime / 1000.0, i, outputs);
      end
  endtask

  // mid-period, just after each edge, and 1 ps after any output moves
  always @(negedge clk) if (watching) sample();

  always @(posedge clk) begin
    #0.01;
    if (watching) sample();
  end

  always @(smp, rrst, tst_o, trim_o, code, eoc) begin
    #0.001;
    if (watching) sample();
  end

  //----------------------------------------------------------------------------
  // reset and release
  //----------------------------------------------------------------------------
  // Inputs go X with rst_n low and are driven again at the release.
  task automatic assert_reset();
    rst_n = 1'b0;
    tst   = 1'bx;
    trim  = 4'bx;
    #0.001;
    watching = 1'b1;
    sample();
  endtask

  // release at `phase` ns from a clock edge: negative before it, positive after it
  task automatic release_at(input real phase, input logic tst_value, input logic [3:0] trim_value);
    @(posedge clk);
    if (phase < 0) #(TCLK + phase);
    else #(phase);
    rst_n = 1'b1;
    tst   = tst_value;
    trim  = trim_value;
  endtask

  task automatic run_frames(input int frames, input int crossing);
    cross_clocks = crossing;
    repeat (frames * FRAME) @(posedge clk);
  endtask

  initial begin
    #45;
    assert_reset();
    repeat (4) @(posedge clk);
    release_at(-0.001, 1'b0, 4'd5);
    run_frames(1, 300);
    run_frames(1, 0);
    run_frames(1, -1);
    tst = 1'b1;
    run_frames(1, 1000);

    // mid-count, released 1 ps after an edge
    @(negedge rrst);
    repeat (484) @(posedge clk);
    #20;
    assert_reset();
    #(1.5 * TCLK);
    release_at(0.001, 1'b0, 4'd9);
    run_frames(2, 500);

    // a 5 ns pulse between edges, during tracking
    @(posedge smp);
    repeat (100) @(posedge clk);
    #30;
    assert_reset();
    #5;
    rst_n = 1'b1;
    tst   = 1'b1;
    trim  = 4'd3;
    run_frames(2, 100);

    // at eoc, released mid-period
    @(posedge eoc);
    #10;
    assert_reset();
    release_at(39.0, 1'b0, 4'd7);
    run_frames(2, 800);

    $display("samples = %0d", samples);
    $display("x_outputs = %0d", x_outputs);
    if (x_outputs != 0) $fatal(1, "etal_reset_tb: %0d unknown output bits", x_outputs);
    $finish;
  end

  initial begin
    #(20 * 100_000.0);
    $fatal(1, "etal_reset_tb: time-out");
  end

endmodule
