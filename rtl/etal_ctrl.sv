//------------------------------------------------------------------------------
// etal_ctrl.sv   frame controller of the single-slope channel
//------------------------------------------------------------------------------
`timescale 1ns / 1ps

module etal_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       tst,
    input  logic [3:0] trim,
    input  logic       cmp,
    output logic       smp,
    output logic       rrst,
    output logic       tst_o,
    output logic [3:0] trim_o,
    output logic [9:0] code,
    output logic       eoc
);

  //----------------------------------------------------------------------------
  // frame table
  //----------------------------------------------------------------------------
  localparam int unsigned FRAME   = 1280;
  localparam int unsigned SMP_END = 200;
  localparam int unsigned RST_END = 216;
  localparam int unsigned CNT_BEG = 236;
  localparam int unsigned CNT_END = 1260;

  logic [10:0] fcnt;
  logic [10:0] fnext;
  logic        rst_meta, rst_sync_n;
  logic        sync1, sync2;
  logic        found;
  logic [ 9:0] cap;
  logic        first;
  logic        in_window;
  logic        hit;

  //----------------------------------------------------------------------------
  // reset synchroniser
  //----------------------------------------------------------------------------
  // Reset asserts at once and releases two edges after rst_n rises. A release near an edge
  // could otherwise reach some counter bits on that edge and others on the next.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      rst_meta   <= 1'b0;
      rst_sync_n <= 1'b0;
    end else begin
      rst_meta   <= 1'b1;
      rst_sync_n <= rst_meta;
    end
  end

  //----------------------------------------------------------------------------
  // frame counter and controls
  //----------------------------------------------------------------------------
  // Reset holds the counter at the last clock of a frame, so that the first edge after the
  // release starts clock 0. Outputs are decoded for the clock that the edge begins.
  assign fnext = (fcnt == 11'(FRAME - 1)) ? 11'd0 : fcnt + 11'd1;

  always_ff @(posedge clk or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      fcnt  <= 11'(FRAME - 1);
      smp   <= 1'b0;
      rrst  <= 1'b1;
      tst_o <= 1'b0;
    end else begin
      fcnt <= fnext;
      smp  <= (fnext < 11'(SMP_END));
      rrst <= (fnext < 11'(RST_END)) || (fnext >= 11'(CNT_END));
      if (fnext == 11'd0) tst_o <= tst;
    end
  end

  // trim loads at the frame start, since a change mid-count bends the running ramp
  always_ff @(posedge clk or negedge rst_sync_n) begin
    if (!rst_sync_n) trim_o <= 4'd0;
    else if (fnext == 11'd0) trim_o <= trim;
  end

  //----------------------------------------------------------------------------
  // comparator synchroniser
  //----------------------------------------------------------------------------
  always_ff @(posedge clk or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      sync1 <= 1'b0;
      sync2 <= 1'b0;
    end else begin
      sync1 <= cmp;
      sync2 <= sync1;
    end
  end

  //----------------------------------------------------------------------------
  // capture and result
  //----------------------------------------------------------------------------
  assign in_window = (fcnt >= 11'(CNT_BEG)) && (fcnt < 11'(CNT_END));
  assign hit       = in_window && sync2 && !found;

  // A hit on the edge that closes the window reads 1023, as over-range does. The first frame
  // after reset raises no eoc, because the bias may still be settling.
  always_ff @(posedge clk or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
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
        code  <= found ? cap : 10'd1023;
        eoc   <= !first;
        first <= 1'b0;
        found <= 1'b0;
      end
    end
  end

endmodule
