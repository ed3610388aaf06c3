module klaxon_hold_track #(
  parameter real SAMPLING_CAP,
  parameter real RON_0,
  parameter real RON_1,
  parameter real RON_2,
  parameter real RON_3,
  parameter real RON_4,
  parameter real STEP
) (
  input  logic tick,
  input  logic reset,
  input  logic track,
  input  real  vin,
  output real  vc
);

  localparam real CENTRE = 0.9;

  real vin_last;

  function automatic real resistance(input real v);
    real x;
    x = v - CENTRE;
    return RON_0 * $exp(x * (RON_1 + x * (RON_2 + x * (RON_3 + x * RON_4))));
  endfunction

  // exact solution for an input that is a straight line across the step, so the
  // step length adds no distortion however it compares with Ron*Cs
  always_ff @(posedge tick) begin
    real slope, tau;
    if (reset) begin
      vc <= vin;
    end else if (track) begin
      slope = (vin - vin_last) / STEP;
      tau = resistance((vin + vin_last) / 2.0) * SAMPLING_CAP;
      if (tau <= 0.0) $fatal(1, "switch resistance %g ohm at %g V is not positive", tau / SAMPLING_CAP, vin);
      vc <= vin - slope * tau - (vin_last - vc - slope * tau) * $exp(-STEP / tau);
    end
    vin_last <= vin;
  end

endmodule
