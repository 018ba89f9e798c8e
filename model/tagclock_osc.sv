// Real-number model of the trimmed oscillator, fitted per corner to the extracted core.
`timescale 1ns / 1ps

module tagclock_osc #(
    // Resistor in string steps: R = R_FIXED (1 + TC_FIXED dT) + (255 - TRIM)
    parameter real R_FIXED   = 110.0,   // rsil section and closed switches, at TEMP_REF
    parameter real TC_FIXED  = 2.9e-3,  // 1/K, relative to the rppd step
    // Frequency: f = F_REF (R / R(128) at TEMP_REF)^-EXPONENT (1 + VDD_COEFF dV) (1 + TC_RING dT + TC2_RING dT^2)
    parameter real F_REF     = 2.0e6,   // Hz at TRIM 128, VDD_REF and TEMP_REF
    parameter real EXPONENT  = 1.3,     // the reference's exponent k times the ring's current exponent
    parameter real VDD_COEFF = 0.0,     // 1/V
    parameter real TC_RING   = 0.0,     // 1/K
    parameter real TC2_RING  = 0.0,     // 1/K^2
    parameter real VDD_REF   = 2.3,     // V
    parameter real TEMP_REF  = 27.0,    // C
    parameter real START_NS  = 4000.0   // first CLK edge after EN rises
) (
    input  real        VDD,   // V
    input  real        TEMP,  // C
    input  logic [7:0] TRIM,
    input  logic       EN,
    output logic       CLK
);

  // EQUATIONS
  function automatic real resistance(input logic [7:0] code, input real temp);
    return R_FIXED * (1.0 + TC_FIXED * (temp - TEMP_REF)) + (255.0 - real'(code));
  endfunction

  function automatic real frequency(input logic [7:0] code, input real vdd, input real temp);
    real ratio, dt;
    ratio = resistance(code, temp) / resistance(8'd128, TEMP_REF);
    dt = temp - TEMP_REF;
    return F_REF * ratio ** (-EXPONENT) * (1.0 + VDD_COEFF * (vdd - VDD_REF))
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
