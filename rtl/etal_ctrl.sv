// etal_ctrl: frame controller of the ETAL single-slope ADC channel (sg13g2_stdcell, VDDD 1.2 V).
//
// One frame is 1280 clocks of 12.8 MHz (100 us, 10 kS/s); architecture, section "Frame":
//   clocks    0-199   smp = 1, rrst = 1   track the input onto C_H; tst sampled at clock 0
//   clocks  200-215   smp = 0, rrst = 1   hold; sampler pedestal settles
//   clocks  216-235   smp = 0, rrst = 0   ramp lead
//   clocks  236-1259  smp = 0, rrst = 0   count 0..1023 (count = clock - 236)
//   clocks 1260-1279  smp = 0, rrst = 1   C_R reset; code and eoc update at clock 1260
//
// "Clock k" is the clock period in which the frame counter holds k. Every output is a flop
// output: it changes only on a rising clk edge, with the value decoded for the period that
// edge begins.
//
// cmp (comparator, through etal_lsd) is asynchronous to clk: two flops. The code is the count at
// the first synchronised sample with cmp = 1 in the count window (level-based, DR-1); the sample
// taken at the edge that ends clock 236 + n belongs to count n. cmp already 1 at count 0 gives
// code 0; no cmp = 1 by the end of clock 1259 gives 1023.
//
// Reset (rst_n low, asynchronous) puts the counter at clock 1279, the last clock of a frame
// (smp = 0, rrst = 1: C_R held reset, sampler open), so that the first edge after reset
// starts clock 0 of a frame and samples tst there. All outputs are known during and right after
// reset. The first frame after reset updates code but raises no eoc (DR-9: the bias may still be
// settling). trim, like tst, is loaded at the frame start only: a trim written mid-count would
// bend the ramp of the frame that is running.
`timescale 1ns / 1ps

module etal_ctrl (
    input  logic       clk,     // 12.8 MHz, VDDD
    input  logic       rst_n,   // asynchronous reset, active low
    input  logic       tst,     // test mode request, takes effect at the next frame start
    input  logic [3:0] trim,    // ramp trim, takes effect at the next frame start
    input  logic       cmp,     // comparator (through etal_lsd), asynchronous: 1 when vramp > vhold
    output logic       smp,     // 1 = track (to etal_lsu -> etal_smp)
    output logic       rrst,    // 1 = ramp reset (to etal_lsu -> etal_ramp)
    output logic       tst_o,   // test mode for the whole frame (to etal_lsu -> etal_tmux)
    output logic [3:0] trim_o,  // trim for the whole frame (to etal_lsu -> etal_ramp)
    output logic [9:0] code,    // result of the last frame, updated at clock 1260
    output logic       eoc      // one clock pulse at clock 1260, none in the first frame
);

  localparam int unsigned FRAME = 1280;  // clocks a frame
  localparam int unsigned SMP_END = 200;  // smp = 1 for clocks 0..199
  localparam int unsigned RST_END = 216;  // rrst = 1 for clocks 0..215
  localparam int unsigned CNT_BEG = 236;  // count 0 is clock 236
  localparam int unsigned CNT_END = 1260;  // first clock after the count window

  logic [10:0] fcnt;  // frame counter: the clock now running, 0..1279
  logic [10:0] fnext;  // the clock that the next edge begins
  logic        sync1, sync2;  // two-flop synchroniser of cmp
  logic        found;  // a synchronised cmp = 1 was seen in this frame's count window
  logic [ 9:0] cap;  // count at that first sample
  logic        first;  // the first frame after reset is running

  assign fnext = (fcnt == 11'(FRAME - 1)) ? 11'd0 : fcnt + 11'd1;

  // frame counter and the frame's control outputs, decoded for the period the edge begins
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      fcnt  <= 11'(FRAME - 1);
      smp   <= 1'b0;
      rrst  <= 1'b1;
      tst_o <= 1'b0;
    end else begin
      fcnt <= fnext;
      smp  <= (fnext < 11'(SMP_END));
      rrst <= (fnext < 11'(RST_END)) || (fnext >= 11'(CNT_END));
      if (fnext == 11'd0) tst_o <= tst;  // tst at frame start only
    end
  end

  // trim at frame start only
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) trim_o <= 4'd0;
    else if (fnext == 11'd0) trim_o <= trim;
  end

  // two-flop synchroniser of the asynchronous comparator output
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      sync1 <= 1'b0;
      sync2 <= 1'b0;
    end else begin
      sync1 <= cmp;
      sync2 <= sync1;
    end
  end

  // capture: the first synchronised cmp = 1 sampled at the end of clocks 236..1259
  logic in_window;
  logic hit;
  assign in_window = (fcnt >= 11'(CNT_BEG)) && (fcnt < 11'(CNT_END));
  assign hit       = in_window && sync2 && !found;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      found <= 1'b0;
      cap   <= 10'd0;
      code  <= 10'd0;
      eoc   <= 1'b0;
      first <= 1'b1;
    end else begin
      if (hit) begin
        found <= 1'b1;
        cap   <= 10'(fcnt - 11'(CNT_BEG));
      end
      eoc <= 1'b0;
      if (fnext == 11'(CNT_END)) begin
        // end of the count window: a hit on this very edge counts as 1023, as over-range does
        code  <= (found) ? cap : 10'd1023;
        eoc   <= !first;
        first <= 1'b0;
        found <= 1'b0;
      end
    end
  end

endmodule
