// Calibration burst on the fitted model, reporting the code that the search ends on.
`timescale 1ns / 1ps

module search_tb;

  parameter real VDD = 2.3;    // V
  parameter real TEMP = 27.0;  // C

  // Written by the fit, one localparam for each model parameter
  `include "tagclock_osc_fit.svh"

  localparam integer PULSES = 8;
  localparam integer PULSE_NS = 116000;
  localparam integer GAP_NS = 10000;
  localparam integer FIRST_NS = 42000;  // after EN rises

  logic       clk;
  logic       rstn;
  logic       en;
  logic       cal;
  logic [7:0] trim;
  logic       done;

  tagclock_osc #(
      .R_FIXED(FIT_R_FIXED),
      .TC_FIXED(FIT_TC_FIXED),
      .TC_STEP(FIT_TC_STEP),
      .I_SPEC(FIT_I_SPEC),
      .MOBILITY_EXP(FIT_MOBILITY_EXP),
      .K(FIT_K),
      .VDD_PAIR(FIT_VDD_PAIR),
      .F_REF(FIT_F_REF),
      .RAIL(FIT_RAIL),
      .VDD_RING(FIT_VDD_RING),
      .TC_RING(FIT_TC_RING),
      .TC2_RING(FIT_TC2_RING),
      .VDD_REF(FIT_VDD_REF),
      .TEMP_REF(FIT_TEMP_REF),
      .START_NS(FIT_START_NS)
  ) osc (
      .VDD (VDD),
      .TEMP(TEMP),
      .TRIM(trim),
      .EN  (en),
      .CLK (clk)
  );

  tagclock_cal search (
      .CLK (clk),
      .RSTN(rstn),
      .EN  (en),
      .CAL (cal),
      .TRIM(trim),
      .DONE(done)
  );

  // BURST
  // The inputs leave X at 1 ns, so that the reset sees a falling edge.
  initial begin
    #1 {rstn, en, cal} = 3'b000;
    #999 en = 1'b1;
    #1000 rstn = 1'b1;
    #(FIRST_NS - 1000);
    repeat (PULSES) begin
      cal = 1'b1;
      #(PULSE_NS) cal = 1'b0;
      #(GAP_NS);
    end
    if (done !== 1'b1) $display("search_tb: no DONE after %0d pulses, TRIM %b", PULSES, trim);
    else $display("search_tb: DONE TRIM %0d frequency %.9e Hz", trim, osc.frequency(trim, VDD, TEMP));
    $finish;
  end

endmodule
