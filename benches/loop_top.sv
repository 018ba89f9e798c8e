// Cosimulation top of the loop bench, reporting each step of the search in the log.
`timescale 1ns / 1ps

module loop_top (
    input  logic       CLK,
    input  logic       RSTN,
    input  logic       EN,
    input  logic       CAL,
    output logic [7:0] TRIM,
    output logic       DONE
);

  tagclock_cal search (.*);

  // No equals sign in the message, because the log is scanned for figures.
  always @(TRIM or DONE) $display("loop_top: %0.3f us TRIM %b DONE %b", $realtime / 1000.0, TRIM, DONE);

endmodule
