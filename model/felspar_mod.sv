// real-number model of the felspar-loop modulator, one update a clock
module felspar_mod #(
  // loop coefficients
  parameter real b1 = 1.0 / 6.0,
  parameter real a1 = 1.0 / 6.0,
  parameter real c1 = 0.75,
  parameter real a2 = 0.25,
  parameter real g1c = 8.0e-4 / 0.75,

  // first integrator: capacitors, OTA gain against output, clipping, offset
  parameter real ci1 = 12.0e-12,
  parameter real cs1 = 2.0e-12,
  parameter real cp1 = 0.0,
  parameter real inv_gain1_0 = 0.0,
  parameter real inv_gain1_2 = 0.0,
  parameter real inv_gain1_4 = 0.0,
  parameter real inv_gain1_6 = 0.0,
  parameter real inv_gain1_8 = 0.0,
  parameter real clip1 = 1.0e3,
  parameter real offset1 = 0.0,

  // first integrator: settling over the integrating phase
  parameter real t_integrate = 0.0,
  parameter real tau1 = 0.0,
  parameter real slew1 = 1.0e30,
  parameter real jump1 = 0.0,

  // input gate: sampled input against input level
  parameter real sample_gain = 1.0,
  parameter real sample_k2 = 0.0,
  parameter real sample_k3 = 0.0,

  // second integrator
  parameter real ci2 = 0.5e-12,
  parameter real cp2 = 0.0,
  parameter real inv_gain2 = 0.0,
  parameter real clip2 = 1.0e3,
  parameter real offset2 = 0.0,

  // comparator
  parameter real offset_comp = 0.0,

  // white noise a clock, V rms at each integrator output
  parameter real noise1 = 0.0,
  parameter real noise2 = 0.0,

  // flicker of each OTA at its input, square root of k in k/f (V^2/Hz)
  parameter real flicker1 = 0.0,
  parameter real flicker2 = 0.0
) (
  input  logic clk,
  input  logic rst,
  input  int unsigned seed,
  input  real  u,
  output logic dout,
  output real  x1,
  output real  x2
);

  localparam real cs2 = c1 * ci2;
  localparam real cd2 = a2 * ci2;
  localparam real cg1 = g1c * ci1;

  // summing-node voltage that holds the first OTA's output at x, inverse gain even in x
  function automatic real error1(input real x);
    real square;
    square = x * x;
    return offset1 + x * (inv_gain1_0 + square * (inv_gain1_2 + square * (inv_gain1_4 + square * (inv_gain1_6
                          + square * inv_gain1_8))));
  endfunction

  function automatic real error2(input real x);
    return offset2 + x * inv_gain2;
  endfunction

  function automatic real clip(input real x, input real level);
    if (x > level) return level;
    if (x < -level) return -level;
    return x;
  endfunction

  // output left short of its final value at the end of the integrating phase: the output first
  // jumps the wrong way by jump1 of the step, slews, then settles with tau1
  function automatic real settled(input real start, input real final_value);
    real travel, slew_time, residue;
    if (tau1 <= 0.0 || t_integrate <= 0.0) return final_value;
    travel = (final_value > start ? final_value - start : start - final_value) * (1.0 + jump1);
    if (travel <= slew1 * tau1) begin
      residue = travel * $exp(-t_integrate / tau1);
    end else begin
      slew_time = (travel - slew1 * tau1) / slew1;
      if (slew_time >= t_integrate) residue = travel - slew1 * t_integrate;
      else residue = slew1 * tau1 * $exp(-(t_integrate - slew_time) / tau1);
    end
    return final_value > start ? final_value - residue : final_value + residue;
  endfunction

  // seeded gaussian source, xorshift64* and box-muller, seeded at reset
  localparam longint unsigned SEED_MIX = 64'h9E3779B97F4A7C15;
  longint unsigned state;

  function automatic real uniform_draw();
    state = state ^ (state >> 12);
    state = state ^ (state << 25);
    state = state ^ (state >> 27);
    return (real'((state * 64'h2545F4914F6CDD1D) >> 11) + 0.5) / 9007199254740992.0;
  endfunction

  function automatic real gaussian_draw();
    real r, angle;
    r = $sqrt(-2.0 * $ln(uniform_draw()));
    angle = 6.283185307179586 * uniform_draw();
    return r * $cos(angle);
  endfunction

  // 1/f sequences as sums of first-order lowpass processes with their poles an octave apart, from
  // fs/8 down below the record's first bin. A variance of ln 2 each gives a one-sided density within
  // 2.5% of 1/f over the noise bins, f in cycles a clock, so the sequence is flicker times it
  localparam int POLES = 18;
  localparam real POLE_VARIANCE = 0.6931471805599453;
  real pole_gain[POLES];
  real pole_drive[POLES];
  real flicker_state[2][POLES];

  // the comparator's latch holds d low through reset, so the first clock after it feeds back -1
  logic released;

  initial begin
    x1 = 0.0;
    x2 = 0.0;
    dout = 1'b0;
    released = 1'b0;
    state = SEED_MIX;
    for (int k = 0; k < POLES; k++) begin
      pole_gain[k] = $exp(-6.283185307179586 * 0.125 / real'(1 << k));
      pole_drive[k] = $sqrt(POLE_VARIANCE * (1.0 - pole_gain[k] * pole_gain[k]));
      flicker_state[0][k] = 0.0;
      flicker_state[1][k] = 0.0;
    end
  end

  // each pole starts from its stationary spread, so the record carries no start-up drift
  function automatic void restart(input int unsigned seed_value);
    state = SEED_MIX ^ longint'(seed_value);
    for (int k = 0; k < POLES; k++) begin
      flicker_state[0][k] = $sqrt(POLE_VARIANCE) * gaussian_draw();
      flicker_state[1][k] = $sqrt(POLE_VARIANCE) * gaussian_draw();
    end
  endfunction

  // sum of the poles, then one step of each
  function automatic real flicker_step(input bit ota);
    real sum;
    sum = 0.0;
    for (int k = 0; k < POLES; k++) begin
      sum += flicker_state[ota][k];
      flicker_state[ota][k] = pole_gain[k] * flicker_state[ota][k] + pole_drive[k] * gaussian_draw();
    end
    return sum;
  endfunction

  always @(posedge clk) begin
    if (rst) begin
      x1 <= 0.0;
      x2 <= 0.0;
      dout <= 1'b0;
      released <= 1'b0;
      restart(seed);
    end else begin : update
      real v, u_sampled, x1_next, x2_next, rhs1, rhs2, slow1, slow2;

      // phi1: comparator decides, cs1 samples u, cs2 samples x1, the t network samples x2
      v = !released ? -1.0 : ((x2 + offset_comp >= 0.0) ? 1.0 : -1.0);
      u_sampled = sample_gain * u + sample_k2 * u * u + sample_k3 * u * u * u;

      // flicker acts as a slowly moving offset at each OTA input
      slow1 = flicker1 * flicker_step(1'b0);
      slow2 = flicker2 * flicker_step(1'b1);

      // phi2: charge into ci1 against the first OTA's summing-node error
      rhs1 = x1 + b1 * u_sampled - a1 * v - g1c * x2 + (1.0 + cp1 / ci1) * error1(x1) - (cs1 + cg1) / ci1 * slow1;
      x1_next = rhs1;
      for (int k = 0; k < 6; k++)
        x1_next = rhs1 - (1.0 + (cp1 + cs1 + cg1) / ci1) * error1(x1_next);
      if (noise1 > 0.0) x1_next += noise1 * gaussian_draw();
      x1_next = clip(settled(x1, x1_next), clip1);

      // phi2: second integrator
      rhs2 = x2 + c1 * x1 - a2 * v + (1.0 + cp2 / ci2) * error2(x2) - (cs2 + cd2) / ci2 * slow2;
      x2_next = rhs2;
      for (int k = 0; k < 6; k++)
        x2_next = rhs2 - (1.0 + (cp2 + cs2 + cd2) / ci2) * error2(x2_next);
      if (noise2 > 0.0) x2_next += noise2 * gaussian_draw();
      x2_next = clip(x2_next, clip2);

      dout <= (v > 0.0);
      released <= 1'b1;
      x1 <= x1_next;
      x2 <= x2_next;
    end
  end

endmodule
