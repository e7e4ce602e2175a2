// Viodeg first stage, real-number model

module viodeg_stage #(
  parameter real    sigma_n = 0.0,
  parameter real    e_hi = 0.0,
  parameter real    e_lo = 0.0,
  parameter real    V_DAC = 0.25,
  parameter real    G = 1.9,
  parameter real    a2 = 0.0,
  parameter real    a3 = 0.0,
  parameter real    v_os = 0.0,
  parameter integer seed = 1
) (
  input  logic              clk,
  input  real               v_in,
  output logic signed [1:0] D,
  output real               res
);

  localparam real V_TH = 0.125;
  localparam real TWO_PI = 6.283185307179586;
  localparam real TWO_TO_32 = 4294967296.0;

  integer state = seed;
  real u1, u2, n_s, v_s, x;
  logic signed [1:0] decision;

  always @(posedge clk) begin
    // draw n_s from two seeded uniforms in (0, 1), Box-Muller
    u1 = ($unsigned($random(state)) + 0.5) / TWO_TO_32;
    u2 = ($unsigned($random(state)) + 0.5) / TWO_TO_32;
    n_s = sigma_n * $sqrt(-2.0 * $ln(u1)) * $cos(TWO_PI * u2);

    // sample and decide
    v_s = v_in + n_s;
    if (v_s > V_TH + e_hi)
      decision = 2'sd1;
    else if (v_s < -V_TH + e_lo)
      decision = -2'sd1;
    else
      decision = 2'sd0;

    // subtract the DAC step and amplify
    x = v_s - decision * V_DAC;
    D <= decision;
    res <= G * (x + a2 * x * x + a3 * x * x * x) + v_os;
  end

endmodule
