// Successive-approximation search for the oscillator trim code, timed by CAL pulses.
`timescale 1ns / 1ps

module tagclock_cal (
    input  logic       CLK,
    input  logic       RSTN,
    input  logic       EN,
    input  logic       CAL,
    output logic [7:0] TRIM,
    output logic       DONE
);

  localparam logic [8:0] COUNT_MAX = 9'd511;
  localparam logic [8:0] COUNT_MIN = 9'd32;

  // RESET SYNCHRONISER
  // EN low resets the search as RSTN does. CLK stops while EN is low, so the
  // reset must assert without a clock edge and is released on two edges.
  logic       reset_async_n;
  logic [1:0] reset_sync;
  logic       reset_n;

  assign reset_async_n = RSTN & EN;

  always_ff @(posedge CLK or negedge reset_async_n) begin
    if (!reset_async_n) reset_sync <= 2'b00;
    else reset_sync <= {reset_sync[0], 1'b1};
  end

  assign reset_n = reset_sync[1];

  // CAL SYNCHRONISER
  // The stages reset high so that only a real low level of CAL can arm the
  // counter, and a pulse already running at release is never measured.
  logic cal_meta;
  logic cal_sync;
  logic cal_last;
  logic armed;
  logic cal_rise;
  logic cal_fall;

  always_ff @(posedge CLK or negedge reset_n) begin
    if (!reset_n) begin
      cal_meta <= 1'b1;
      cal_sync <= 1'b1;
      cal_last <= 1'b1;
      armed    <= 1'b0;
    end else begin
      cal_meta <= CAL;
      cal_sync <= cal_meta;
      cal_last <= cal_sync;
      if (!cal_sync) armed <= 1'b1;
    end
  end

  assign cal_rise = cal_sync & ~cal_last;
  assign cal_fall = ~cal_sync & cal_last;

  // PERIOD COUNTER
  // The edge that sees the synchronised rise only clears the count, so each
  // later edge inside the pulse adds one whole period.
  logic       counting;
  logic [8:0] count;

  always_ff @(posedge CLK or negedge reset_n) begin
    if (!reset_n) begin
      counting <= 1'b0;
      count    <= '0;
    end else if (cal_rise && armed && !DONE) begin
      counting <= 1'b1;
      count    <= '0;
    end else if (counting && cal_sync) begin
      if (count != COUNT_MAX) count <= count + 9'd1;
    end else if (cal_fall) begin
      counting <= 1'b0;
    end
  end

  // SAR
  logic [2:0] trial;  // bit under test
  logic       decide;

  assign decide = counting && cal_fall && count >= COUNT_MIN;

  always_ff @(posedge CLK or negedge reset_n) begin
    if (!reset_n) begin
      TRIM  <= 8'b1000_0000;
      trial <= 3'd7;
      DONE  <= 1'b0;
    end else if (decide) begin
      if (count[8]) TRIM[trial] <= 1'b0;
      if (trial == 3'd0) begin
        DONE <= 1'b1;
      end else begin
        TRIM[trial-3'd1] <= 1'b1;
        trial <= trial - 3'd1;
      end
    end
  end

endmodule
