// Real-number model of the blatap DAC, with odd and even tap steering and buffer dynamics for each speed.
`timescale 1ns / 1fs

module blatap (
  input  logic [7:0] code,
  input  logic       fast,
  input  logic       en,
  output real        vout,
  output real        ve,
  output real        vo
);

  localparam real PI = 3.14159265358979;
  localparam int PARAMETERS = 64;

  // PARAMETERS
  // Every per-speed array is indexed by FAST, so 0 is low-power mode and 1 is fast mode.
  real tap [0:1][0:16];                                   // coarse taps as the isolation buffers give them, V
  real segment [1:16];                                    // fine-string segment fractions
  real offset [0:1];                                      // output buffer, V
  real iso_sr_rise [0:1], iso_sr_fall [0:1], iso_bw [0:1]; // V/s, V/s, Hz
  real out_sr_rise [0:1], out_sr_fall [0:1], out_bw [0:1];

  // Stores one parameter by its name in the parameter file, and returns 0 for a name that the model lacks.
  // Nothing returns from inside a loop, because vvp 13 crashes on a return from a loop in a function.
  function automatic bit load(input string name, input real value);
    string speed_name;
    bit known = 0;

    for (int speed = 0; speed < 2; speed++) begin
      speed_name = speed ? "fast" : "lp";
      for (int index = 0; index <= 16; index++)
        if (name == $sformatf("tap_%s_%0d", speed_name, index)) begin
          tap[speed][index] = value;
          known = 1;
        end
      if (name == {"offset_", speed_name})      begin offset[speed] = value;      known = 1; end
      if (name == {"iso_sr_rise_", speed_name}) begin iso_sr_rise[speed] = value; known = 1; end
      if (name == {"iso_sr_fall_", speed_name}) begin iso_sr_fall[speed] = value; known = 1; end
      if (name == {"iso_bw_", speed_name})      begin iso_bw[speed] = value;      known = 1; end
      if (name == {"out_sr_rise_", speed_name}) begin out_sr_rise[speed] = value; known = 1; end
      if (name == {"out_sr_fall_", speed_name}) begin out_sr_fall[speed] = value; known = 1; end
      if (name == {"out_bw_", speed_name})      begin out_bw[speed] = value;      known = 1; end
    end

    for (int index = 1; index <= 16; index++)
      if (name == $sformatf("seg_%0d", index)) begin
        segment[index] = value;
        known = 1;
      end
    return known;
  endfunction

  // STATIC TRANSFER
  // Segment k lies between Tk and Tk+1. Even taps reach only VE and odd taps only VO.
  function automatic real even_target(input logic [7:0] code, input logic speed);
    int k;
    k = code[7:4];
    return k % 2 ? tap[speed][k + 1] : tap[speed][k];
  endfunction

  function automatic real odd_target(input logic [7:0] code, input logic speed);
    int k;
    k = code[7:4];
    return k % 2 ? tap[speed][k] : tap[speed][k + 1];
  endfunction

  // phi(t), the share of the fine string from VE to the selected tap F(t)
  function automatic real fine_fraction(input logic [7:0] code);
    int t;
    real phi;

    t = code[4] ? 16 - code[3:0] : code[3:0];
    phi = 0.0;
    for (int index = 1; index <= t; index++)
      phi += segment[index];
    return phi;
  endfunction

  function automatic real output_level(input real even, input real odd, input real phi, input logic speed);
    return even + (odd - even) * phi + offset[speed];
  endfunction

  function automatic real settled(input logic [7:0] code, input logic speed);
    return output_level(even_target(code, speed), odd_target(code, speed), fine_fraction(code), speed);
  endfunction

  // DYNAMICS
  // A buffer slews while |error| 2 pi bw exceeds the slew rate of its direction, and otherwise takes the exact
  // first-order step, gain = 1 - exp(-2 pi bw dt). The two meet at |error| = SR / (2 pi bw), so the path is
  // continuous.
  real step_ns = 1.0;
  real iso_gain [0:1], out_gain [0:1];

  function automatic real follow(input real now, input real target, input real sr_rise, input real sr_fall,
                                 input real bw, input real gain);
    real error, omega;

    error = target - now;
    omega = 2.0 * PI * bw;
    if (error * omega > sr_rise) return now + sr_rise * step_ns * 1e-9;
    if (-error * omega > sr_fall) return now - sr_fall * step_ns * 1e-9;
    return now + error * gain;
  endfunction

  // TARGETS
  // EN low takes every target to 0 V. The enable transient itself (bias start-up, VOUT pull-down) is not
  // modelled.
  real even, odd, phi;

  task retarget;
    even = en ? even_target(code, fast) : 0.0;
    odd = en ? odd_target(code, fast) : 0.0;
    phi = fine_fraction(code);
  endtask

  always @(code, fast, en) retarget();

  // The step is 1 ns unless the testbench sets +step_ns. The fastest time constant is about 20 ns (ff_cold, fast
  // mode) and the exponential step is exact in the linear region, so only the hand-over from slewing is
  // approximate and settling times of about 1 us are resolved to 1 ns.
  bit running = 0;

  always begin
    wait (running);
    #(step_ns);
    advance();
  end

  task advance;
    real out;

    out = en ? output_level(ve, vo, phi, fast) : 0.0;
    ve = follow(ve, even, iso_sr_rise[fast], iso_sr_fall[fast], iso_bw[fast], iso_gain[fast]);
    vo = follow(vo, odd, iso_sr_rise[fast], iso_sr_fall[fast], iso_bw[fast], iso_gain[fast]);
    vout = follow(vout, out, out_sr_rise[fast], out_sr_fall[fast], out_bw[fast], out_gain[fast]);
  endtask

  // Starts the model settled on its inputs, once every parameter is loaded. The targets are set here as well,
  // because the first change of the inputs can come before the always block waits for it.
  task start(input real step);
    step_ns = step;
    for (int speed = 0; speed < 2; speed++) begin
      iso_gain[speed] = 1.0 - $exp(-2.0 * PI * iso_bw[speed] * step_ns * 1e-9);
      out_gain[speed] = 1.0 - $exp(-2.0 * PI * out_bw[speed] * step_ns * 1e-9);
    end
    retarget();
    ve = even;
    vo = odd;
    vout = en ? output_level(even, odd, phi, fast) : 0.0;
    running = 1;
  endtask

endmodule
