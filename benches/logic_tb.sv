`timescale 1ns / 1ps

module cal_lane #(
    parameter real F_REF   = 2.0e6,
    parameter real R_FIXED = 120.0,
    parameter real I_SPEC  = 7.0e-4,
    parameter real RAIL    = 0.74
) ();

  localparam real PULSE_NS = 116_000.0;
  localparam int  COUNT_MIN = 32;
  localparam int  COUNT_MAX = 511;

  // DUT AND OSCILLATOR
  real        vdd = 2.3;
  real        temp = 27.0;
  logic       RSTN;
  logic       EN;
  logic       CAL;
  logic       CLK;
  logic [7:0] TRIM;
  logic       DONE;

  tagclock_osc #(
      .F_REF(F_REF),
      .R_FIXED(R_FIXED),
      .I_SPEC(I_SPEC),
      .RAIL(RAIL)
  ) osc (
      .VDD (vdd),
      .TEMP(temp),
      .TRIM(TRIM),
      .EN  (EN),
      .CLK (CLK)
  );

  tagclock_cal dut (.*);

  // The inputs leave X at 1 ns, so that reset_async_n sees a falling edge.
  initial #1 {RSTN, EN, CAL} = 3'b000;

  // REFERENCE STATE
  string      case_name;
  int         errors = 0;
  logic [7:0] expect_trim;
  int         expect_bit;  // bit under test
  logic       expect_done;
  int         count_events = 0;
  int         last_count = 0;

  always @(negedge dut.counting) begin
    count_events++;
    last_count = dut.count;
  end

  task automatic check(input bit ok, input string what);
    if (!ok) begin
      errors++;
      $display("  %s: %s", case_name, what);
    end
  endtask

  task automatic reset_reference();
    expect_trim = 8'b1000_0000;
    expect_bit  = 7;
    expect_done = 1'b0;
  endtask

  // LAW
  function automatic real frequency(input logic [7:0] code);
    return osc.frequency(code, vdd, temp);
  endfunction

  function automatic real periods(input logic [7:0] code, input real width_ns);
    return frequency(code) * width_ns * 1.0e-9;
  endfunction

  // The count is floor(x) - 1 or floor(x) for x periods in the pulse, so a bit is kept for
  // certain below 256 periods and cleared for certain from 257. Either outcome is right in
  // between, so threshold 256 gives the lowest legal final code and 257 the highest.
  function automatic logic [7:0] law_code(input real threshold);
    logic [7:0] code;
    logic [7:0] trial;
    code = 8'd0;
    for (int b = 7; b >= 0; b--) begin
      trial = code | (8'd1 << b);
      if (periods(trial, PULSE_NS) < threshold) code = trial;
    end
    return code;
  endfunction

  function automatic string law_text();
    logic [7:0] low;
    logic [7:0] high;
    low  = law_code(256.0);
    high = law_code(257.0);
    if (low == high) return $sformatf("%0d", low);
    return $sformatf("%0d to %0d", low, high);
  endfunction

  function automatic string outcome();
    return $sformatf("TRIM %0d DONE %b, law %s", TRIM, DONE, law_text());
  endfunction

  // STIMULUS
  task automatic enable(input logic cal_level);
    CAL  = cal_level;
    RSTN = 1'b0;
    EN   = 1'b0;
    reset_reference();
    #1000;
    EN = 1'b1;
  endtask

  task automatic power_up(input logic cal_level, input real release_ns);
    enable(cal_level);
    #(release_ns);
    RSTN = 1'b1;
  endtask

  task automatic power_down();
    CAL  = 1'b0;
    RSTN = 1'b0;
    EN   = 1'b0;
    #1000;
  endtask

  // CHECKS
  // After a mismatch the reference takes the outputs over, so each later decision is judged
  // on its own rather than failing in a cascade.
  task automatic check_state(input string when);
    check(TRIM === expect_trim && DONE === expect_done,
          $sformatf("%s TRIM %b DONE %b, expected %b %b", when, TRIM, DONE, expect_trim, expect_done));
    expect_trim = TRIM;
    expect_done = DONE;
  endtask

  task automatic check_no_count(input int events_before, input string what);
    check(count_events == events_before || last_count < COUNT_MIN,
          $sformatf("%s counted %0d periods", what, last_count));
  endtask

  task automatic check_final();
    logic [7:0] low;
    logic [7:0] high;
    low  = law_code(256.0);
    high = law_code(257.0);
    check(DONE === 1'b1, "DONE low after the burst");
    check(TRIM >= low && TRIM <= high, $sformatf("final TRIM %0d, law %s", TRIM, law_text()));
  endtask

  // PULSES
  // A pulse that the search must use. It holds floor(x) or floor(x) + 1 CLK edges for x
  // periods, and the edge that starts the count adds nothing, so the count is floor(x) - 1 or
  // floor(x). The 0.01 count covers the model's half periods, which are rounded to 1 ps.
  task automatic used_pulse(input real width_ns, input real gap_ns);
    logic [7:0] code;
    int         events;
    real        x;
    bit         in_window;
    logic       keep;

    code   = TRIM;
    x      = periods(code, width_ns);
    events = count_events;

    CAL = 1'b1;
    #(width_ns);
    CAL = 1'b0;
    #(gap_ns);

    if (x >= COUNT_MAX + 1) in_window = last_count == COUNT_MAX;
    else in_window = last_count > x - 2.01 && last_count <= x + 0.01;
    check(count_events == events + 1, $sformatf("bit %0d pulse ran the count %0d times", expect_bit,
                                                count_events - events));
    check(in_window, $sformatf("bit %0d at TRIM %0d counted %0d for %.2f periods", expect_bit, code,
                               last_count, x));

    if (x < 256.0) keep = 1'b1;
    else if (x >= 257.0) keep = 1'b0;
    else keep = (TRIM[expect_bit] === 1'b0) ? 1'b0 : 1'b1;

    expect_trim[expect_bit] = keep;
    if (expect_bit == 0) begin
      expect_done = 1'b1;
    end else begin
      expect_bit = expect_bit - 1;
      expect_trim[expect_bit] = 1'b1;
    end
    check_state($sformatf("after the pulse at TRIM %0d (%.2f periods)", code, x));
  endtask

  task automatic burst(input int pulses, input real gap_ns);
    for (int i = 0; i < pulses; i++) used_pulse(PULSE_NS, gap_ns);
  endtask

  // A pulse that the search must not use.
  task automatic ignored_pulse(input real width_ns, input real gap_ns);
    int events;
    events = count_events;
    CAL = 1'b1;
    #(width_ns);
    CAL = 1'b0;
    #(gap_ns);
    check_no_count(events, "ignored pulse");
    check_state("after an ignored pulse");
  endtask

endmodule


module logic_tb;

  // FREQUENCY LAWS
  // Each law passes through three figures of the extracted core: f at TRIM 128 and 27 C (drift
  // bench), the highest f at TRIM 0 and the lowest f at TRIM 255 over temperature (trim bench). In
  // MHz, slow (ss, ss_cold) 1.587, 0.965, 3.718, typical (tt) 1.896, 1.130, 4.489 and fast (ff,
  // ff_hot) 2.293, 1.339, 5.470. RAIL is 0.74, the rail's share of the swing that the trim search
  // fits at tt, and R_FIXED and I_SPEC solve the two end ratios.
  cal_lane #(.F_REF(1.587e6), .R_FIXED(120.60), .I_SPEC(4.3261e-4)) slow ();
  cal_lane #(.F_REF(1.896e6), .R_FIXED(119.76), .I_SPEC(3.5850e-4)) typical ();
  cal_lane #(.F_REF(2.293e6), .R_FIXED(119.02), .I_SPEC(2.6190e-4)) fast ();

  localparam real GAP_NS = 20_000.0;
  localparam real GLITCH_NS = 100.0;

  int    failures = 0;
  int    errors_before;
  int    events;
  real   period_ns;

  // CASE BOOKKEEPING
  function automatic int lane_errors();
    return slow.errors + typical.errors + fast.errors;
  endfunction

  task automatic begin_case(input string name);
    slow.case_name = name;
    typical.case_name = name;
    fast.case_name = name;
    errors_before = lane_errors();
  endtask

  task automatic end_case(input string name, input string outcome);
    int errors;
    errors = lane_errors() - errors_before;
    failures += errors;
    if (errors == 0) $display("case %s: pass, %s", name, outcome);
    else $display("case %s: FAIL in %0d checks, %s", name, errors, outcome);
  endtask

  initial begin
    #10;

    // NORMAL BURSTS
    begin_case("burst_slow");
    slow.power_up(1'b0, 10_000);
    #30_000;
    slow.burst(8, GAP_NS);
    slow.check_final();
    end_case("burst_slow", slow.outcome());
    slow.power_down();

    begin_case("burst_typical");
    typical.power_up(1'b0, 10_000);
    #30_000;
    typical.burst(8, GAP_NS);
    typical.check_final();
    end_case("burst_typical", typical.outcome());
    typical.power_down();

    begin_case("burst_fast");
    fast.power_up(1'b0, 10_000);
    #30_000;
    fast.burst(8, GAP_NS);
    fast.check_final();
    end_case("burst_fast", fast.outcome());
    fast.power_down();

    // PULSE CUT BY RSTN RELEASE
    begin_case("rstn_release_in_pulse");
    typical.enable(1'b0);
    #40_000;
    events = typical.count_events;
    typical.CAL = 1'b1;
    #20_000;
    typical.RSTN = 1'b1;
    #96_000;
    typical.CAL = 1'b0;
    #GAP_NS;
    typical.check_no_count(events, "pulse cut by RSTN release");
    typical.check_state("after the cut pulse");
    typical.burst(8, GAP_NS);
    typical.check_final();
    end_case("rstn_release_in_pulse", typical.outcome());
    typical.power_down();

    // GLITCH BEFORE THE BURST
    // The first glitch spans a CLK rising edge, so the synchroniser is sure to pass it on.
    begin_case("cal_glitch");
    typical.power_up(1'b0, 10_000);
    #10_000;
    period_ns = 1.0e9 / typical.frequency(typical.TRIM);
    events = typical.count_events;
    @(posedge typical.CLK);
    #(period_ns - GLITCH_NS / 2);
    typical.CAL = 1'b1;
    #GLITCH_NS;
    typical.CAL = 1'b0;
    #10_000;
    typical.check(typical.count_events == events + 1 && typical.last_count < typical.COUNT_MIN,
                  "glitch across a CLK edge not seen as a short pulse");
    typical.check_state("after the glitch across an edge");
    @(posedge typical.CLK);
    #(GLITCH_NS / 2);
    typical.ignored_pulse(GLITCH_NS, 10_000);
    typical.burst(8, GAP_NS);
    typical.check_final();
    end_case("cal_glitch", typical.outcome());
    typical.power_down();

    // SHORT PULSES
    // About 28 periods must be ignored and about 40 must be used, as the first decision.
    begin_case("short_pulses");
    typical.power_up(1'b0, 10_000);
    #30_000;
    typical.ignored_pulse(14_000, GAP_NS);
    typical.used_pulse(20_000, GAP_NS);
    typical.burst(7, GAP_NS);
    typical.check_final();
    end_case("short_pulses", typical.outcome());
    typical.power_down();

    // MISSING PULSE
    begin_case("missing_pulse");
    typical.power_up(1'b0, 10_000);
    #30_000;
    typical.burst(7, GAP_NS);
    #200_000;
    typical.check_state("after seven pulses");
    end_case("missing_pulse", typical.outcome());
    typical.power_down();

    // NINTH PULSE
    begin_case("ninth_pulse");
    typical.power_up(1'b0, 10_000);
    #30_000;
    typical.burst(8, GAP_NS);
    typical.check_final();
    typical.ignored_pulse(typical.PULSE_NS, GAP_NS);
    end_case("ninth_pulse", typical.outcome());
    typical.power_down();

    // CAL STUCK HIGH
    begin_case("cal_stuck_high_from_reset");
    typical.power_up(1'b1, 10_000);
    events = typical.count_events;
    #1_000_000;
    typical.check(typical.count_events == events && typical.dut.counting === 1'b0,
                  "count started on CAL high from reset");
    typical.check_state("after 1 ms of CAL high");
    end_case("cal_stuck_high_from_reset", typical.outcome());
    typical.power_down();

    begin_case("cal_stuck_high");
    typical.power_up(1'b0, 10_000);
    #30_000;
    events = typical.count_events;
    typical.CAL = 1'b1;
    #1_000_000;
    typical.check(typical.count_events == events && typical.dut.count === 9'd511,
                  $sformatf("count at %0d after 1 ms of CAL high", typical.dut.count));
    typical.check_state("after 1 ms of CAL high");
    end_case("cal_stuck_high", typical.outcome());
    typical.power_down();

    // EN DROP DURING THE SEARCH
    // EN falls halfway through the fifth pulse, and the pulse ends while EN is low.
    begin_case("en_drop");
    typical.power_up(1'b0, 10_000);
    #30_000;
    typical.burst(4, GAP_NS);
    typical.CAL = 1'b1;
    #50_000;
    typical.EN = 1'b0;
    #10;
    typical.reset_reference();
    typical.check_state("with EN low");
    #66_000;
    typical.CAL = 1'b0;
    #20_000;
    typical.check_state("with EN low");
    typical.EN = 1'b1;
    #40_000;
    typical.burst(8, GAP_NS);
    typical.check_final();
    end_case("en_drop", typical.outcome());
    typical.power_down();

    // COUNT ABOVE 511
    // A 250 us first pulse holds about 570 periods under the fast law. A wrapping counter
    // would keep bit 7 with about 60.
    begin_case("count_saturation");
    fast.power_up(1'b0, 10_000);
    #30_000;
    fast.used_pulse(250_000, GAP_NS);
    fast.burst(7, GAP_NS);
    fast.check_final();
    end_case("count_saturation", fast.outcome());
    fast.power_down();

    // CAL 10 US AFTER RSTN
    begin_case("cal_10us_after_rstn");
    typical.power_up(1'b0, 30_000);
    #10_000;
    typical.burst(8, GAP_NS);
    typical.check_final();
    end_case("cal_10us_after_rstn", typical.outcome());
    typical.power_down();

    // GAPS OF 10 US
    // The slow law gives the fewest CLK edges in a gap.
    begin_case("gaps_10us");
    slow.power_up(1'b0, 10_000);
    #30_000;
    slow.burst(8, 10_000);
    slow.check_final();
    end_case("gaps_10us", slow.outcome());
    slow.power_down();

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
