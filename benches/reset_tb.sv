`timescale 1ns / 1ps

module reset_tb;

  localparam real PERIOD_NS = 450.0;  // about 2.2 MHz
  localparam int  RESET_EDGES = 400;
  localparam int  RUN_EDGES = 20_000;

  logic       CLK;
  logic       RSTN;
  logic       EN;
  logic       CAL;
  logic [7:0] TRIM;
  logic       DONE;

  tagclock_cal dut (.*);

  integer     seed = 7;
  logic [8:0] unknown = '0;  // DONE, TRIM[7:0]; set once seen X or Z
  int         unknown_outputs;
  int         hold;

  // One of 0, 1 and X.
  function automatic logic random_level();
    case ($unsigned($random(seed)) % 3)
      0: return 1'b0;
      1: return 1'b1;
      default: return 1'bx;
    endcase
  endfunction

  task automatic sample();
    for (int i = 0; i < 8; i++) if ($isunknown(TRIM[i])) unknown[i] = 1'b1;
    if ($isunknown(DONE)) unknown[8] = 1'b1;
  endtask

  task automatic report(input string when);
    $display("%s: TRIM %b DONE %b", when, TRIM, DONE);
  endtask

  initial begin
    {CLK, RSTN, EN, CAL} = 4'bxxxx;
    #100;

    // ASSERTION WITHOUT A CLOCK
    RSTN = 1'b0;
    #10;
    sample();
    report("RSTN low, no CLK edge");

    // RESET HELD, INPUTS RANDOM
    // EN and CAL take 0, 1 or X at every CLK edge, and CLK itself is X for a while.
    for (int i = 0; i < RESET_EDGES; i++) begin
      CLK = (i % 50 < 5) ? 1'bx : i[0];
      EN  = random_level();
      CAL = random_level();
      #(PERIOD_NS / 2);
      sample();
    end
    report("RSTN low, inputs random");

    // RUN AFTER RELEASE
    // EN must be a defined level after release, because an unknown EN is an unknown reset.
    // CAL holds each random level for 1 to 400 CLK periods, so some pulses are measured.
    CLK = 1'b0;
    EN  = 1'b1;
    CAL = 1'b0;
    #(PERIOD_NS / 2);
    RSTN = 1'b1;
    hold = 0;
    for (int i = 0; i < RUN_EDGES; i++) begin
      if (hold == 0) begin
        CAL  = $random(seed);
        hold = 1 + $unsigned($random(seed)) % 400;
      end
      hold = hold - 1;
      #(PERIOD_NS / 2) CLK = 1'b1;
      #(PERIOD_NS / 2) CLK = 1'b0;
      sample();
    end
    report("after release, CAL random");

    // EN DROP WITHOUT A CLOCK
    CLK = 1'bx;
    CAL = 1'bx;
    EN  = 1'b0;
    #10;
    sample();
    report("EN low, CLK unknown");

    unknown_outputs = $countones(unknown);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
