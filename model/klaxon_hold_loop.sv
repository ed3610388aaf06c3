module klaxon_hold_loop #(
  parameter real INVERSE_GAIN_0,
  parameter real INVERSE_GAIN_1,
  parameter real INVERSE_GAIN_2,
  parameter real INVERSE_GAIN_3,
  parameter real INVERSE_GAIN_4,
  parameter real CROSSOVER,
  parameter real SECOND_POLE,
  parameter real SLEW_RATE,
  parameter real RESET_TAU,
  parameter real STEP
) (
  input  logic tick,
  input  logic reset,
  input  logic short_outputs,
  input  logic hold,
  input  real  vs,
  output real  vo
);

  localparam real PI = 3.14159265358979323846;
  localparam real W2 = 2.0 * PI * SECOND_POLE;
  // first-stage rate that puts the loop's unity crossing at CROSSOVER despite the second pole
  localparam real WI = 2.0 * PI * CROSSOVER * $sqrt(1.0 + (CROSSOVER / SECOND_POLE) ** 2);
  localparam real OUTPUT_DECAY = $exp(-W2 * STEP);
  localparam real RESET_DECAY = $exp(-STEP / RESET_TAU);

  real u;

  function automatic real inverse_gain(input real v);
    return INVERSE_GAIN_0 + v * (INVERSE_GAIN_1 + v * (INVERSE_GAIN_2 + v * (INVERSE_GAIN_3 + v * INVERSE_GAIN_4)));
  endfunction

  function automatic real clamp(input real x, input real limit);
    return x > limit ? limit : (x < -limit ? -limit : x);
  endfunction

  always_ff @(posedge tick) begin
    if (reset) begin
      u <= 0.0;
      vo <= 0.0;
    end else if (short_outputs) begin
      u <= u * RESET_DECAY;
      vo <= vo * RESET_DECAY;
    end else if (hold) begin
      u <= u + clamp(WI * (vs - vo) - WI * inverse_gain(vo) * u, SLEW_RATE) * STEP;
      vo <= u + (vo - u) * OUTPUT_DECAY;
    end
  end

endmodule
