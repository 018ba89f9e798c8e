// Real-number model of the trimmed oscillator, fitted per corner to the extracted core.
`timescale 1ns / 1ps

module tagclock_osc #(
    // Resistor in string steps: R = R_FIXED (1 + TC_FIXED dT) + (255 - TRIM) (1 + TC_STEP dT)
    parameter real R_FIXED      = 73.5,     // rsil section and closed switches, at TEMP_REF
    parameter real TC_FIXED     = 2.9e-3,   // 1/K
    parameter real TC_STEP      = 170e-6,   // 1/K
    // Pair: i I_SPEC R = v(i) - v(i/K) + VDD_PAIR dV / U_T, with I_spec as mu T^2 and mu as T^-MOBILITY_EXP
    parameter real I_SPEC       = 3.5e-4,   // XMN1's specific current in U_T per string step, at TEMP_REF
    parameter real MOBILITY_EXP = 1.5,
    parameter real K            = 2.0,      // XMN2 over XMN1
    parameter real VDD_PAIR     = 0.0,      // pair offset in V per V of VDD
    // Ring: f = F_REF x / (1 + RAIL (sqrt(x / mu) - 1)) (1 + VDD_RING dV) (1 + TC_RING dT + TC2_RING dT^2),
    // x the current and mu the mobility over their values at TRIM 128, VDD_REF and TEMP_REF
    parameter real F_REF        = 2.0e6,    // Hz
    parameter real RAIL         = 0.8,      // share of the swing that is the rail's overdrive
    parameter real VDD_RING     = 0.0,      // 1/V
    parameter real TC_RING      = 0.0,      // 1/K
    parameter real TC2_RING     = 0.0,      // 1/K^2
    parameter real VDD_REF      = 2.3,      // V
    parameter real TEMP_REF     = 27.0,     // C
    parameter real START_NS     = 4000.0    // first CLK edge after EN rises
) (
    input  real        VDD,   // V
    input  real        TEMP,  // C
    input  logic [7:0] TRIM,
    input  logic       EN,
    output logic       CLK
);

  localparam real KELVIN = 273.15;
  localparam real THERMAL_VOLTAGE_PER_KELVIN = 8.617333262e-5;  // V/K
  localparam int  NEWTON_STEPS = 6;

  // EQUATIONS
  // Same equations and step counts as siltagclock/fit.py, which the tests hold to 1e-9.
  function automatic real v(input real level);
    real root;
    root = $sqrt(level);
    return 2.0 * (root + $ln(1.0 - $exp(-root)));
  endfunction

  function automatic real v_slope(input real level);
    real root;
    root = $sqrt(level);
    return root / (1.0 - $exp(-root));
  endfunction

  function automatic real resistance(input real code, input real temp);
    real dt;
    dt = temp - TEMP_REF;
    return R_FIXED * (1.0 + TC_FIXED * dt) + (255.0 - code) * (1.0 + TC_STEP * dt);
  endfunction

  // Newton steps on ln i from the weak-inversion solution
  function automatic real inversion(input real code, input real vdd, input real temp);
    real ratio, load, offset, log_level, level, drop, slope;
    ratio = (temp + KELVIN) / (TEMP_REF + KELVIN);
    load = I_SPEC * ratio ** (1.0 - MOBILITY_EXP) * resistance(code, temp);
    offset = VDD_PAIR * (vdd - VDD_REF) / (THERMAL_VOLTAGE_PER_KELVIN * (temp + KELVIN));
    log_level = $ln(($ln(K) + offset) / load);
    for (int n = 0; n < NEWTON_STEPS; n++) begin
      level = $exp(log_level);
      drop = v(level) - v(level / K) + offset;
      slope = (v_slope(level) - v_slope(level / K)) / drop - 1.0;
      log_level = log_level - ($ln(drop) - log_level - $ln(load)) / slope;
    end
    return $exp(log_level);
  endfunction

  function automatic real current(input real code, input real vdd, input real temp);
    real ratio;
    ratio = (temp + KELVIN) / (TEMP_REF + KELVIN);
    return inversion(code, vdd, temp) * ratio ** (2.0 - MOBILITY_EXP);
  endfunction

  function automatic real frequency(input logic [7:0] code, input real vdd, input real temp);
    real x, ratio, overdrive, dv, dt;
    x = current(real'(code), vdd, temp) / current(128.0, VDD_REF, TEMP_REF);
    ratio = (temp + KELVIN) / (TEMP_REF + KELVIN);
    overdrive = ratio ** (MOBILITY_EXP / 2.0) * $sqrt(x);
    dv = vdd - VDD_REF;
    dt = temp - TEMP_REF;
    return F_REF * x / (1.0 + RAIL * (overdrive - 1.0)) * (1.0 + VDD_RING * dv)
           * (1.0 + TC_RING * dt + TC2_RING * dt * dt);
  endfunction

  // CLOCK
  // Each half period is taken at its start, so TRIM and the supply act from the next edge on, as the
  // ring's slow nodes do. Any EN edge ends the run, so a drop stops the clock at once and holds it
  // low, and a return waits the start-up delay again. An unknown TRIM gives an unknown CLK.
  real frequency_hz = 0.0;  // of the half period running

  initial CLK = 1'b0;

  always begin
    wait (EN === 1'b1);
    fork
      begin
        #(START_NS);
        forever begin
          if ($isunknown(TRIM)) begin
            CLK = 1'bx;
            wait (!$isunknown(TRIM));
            CLK = 1'b0;
          end
          CLK = ~CLK;
          frequency_hz = frequency(TRIM, VDD, TEMP);
          #(0.5e9 / frequency_hz);
        end
      end
      @(EN);
    join_any
    disable fork;
    CLK = 1'b0;
  end

endmodule
