module klaxon_hold #(
  parameter real SAMPLING_CAP,
  parameter real RON_P_0,
  parameter real RON_P_1,
  parameter real RON_P_2,
  parameter real RON_P_3,
  parameter real RON_P_4,
  parameter real RON_N_0,
  parameter real RON_N_1,
  parameter real RON_N_2,
  parameter real RON_N_3,
  parameter real RON_N_4,
  parameter real OFFSET,
  parameter real INVERSE_GAIN_0,
  parameter real INVERSE_GAIN_1,
  parameter real INVERSE_GAIN_2,
  parameter real INVERSE_GAIN_3,
  parameter real INVERSE_GAIN_4,
  parameter real CROSSOVER,
  parameter real SECOND_POLE,
  parameter real SLEW_RATE,
  parameter real RESET_TAU,
  parameter real NOISE_RMS,
  parameter int unsigned NOISE_SEED,
  parameter real SUPPLY_GAIN,
  parameter real SUPPLY_NOMINAL /*verilator public*/,
  parameter real STEP /*verilator public*/ = 10e-12
) (
  input  real  vdd,
  /* verilator lint_off UNUSEDSIGNAL */
  input  real  vss,
  input  logic p1b,
  input  logic p1eb,
  input  logic p2b,
  /* verilator lint_on UNUSEDSIGNAL */
  input  real  vinp,
  input  real  vinn,
  input  real  vcm,
  input  logic p1,
  input  logic p1e,
  input  logic p2,
  input  logic tick,
  input  logic reset,
  input  logic noise_on,
  output real  voutp,
  output real  voutn
);

  real vcp, vcn, vs, vo, noise, vo_total;
  logic p1e_last, opened;

  // input switches and sampling capacitors
  klaxon_hold_track #(
    .SAMPLING_CAP(SAMPLING_CAP), .STEP(STEP),
    .RON_0(RON_P_0), .RON_1(RON_P_1), .RON_2(RON_P_2), .RON_3(RON_P_3), .RON_4(RON_P_4)
  ) track_p (.tick, .reset, .track(p1), .vin(vinp), .vc(vcp));

  klaxon_hold_track #(
    .SAMPLING_CAP(SAMPLING_CAP), .STEP(STEP),
    .RON_0(RON_N_0), .RON_1(RON_N_1), .RON_2(RON_N_2), .RON_3(RON_N_3), .RON_4(RON_N_4)
  ) track_n (.tick, .reset, .track(p1), .vin(vinn), .vc(vcn));

  // sample frozen as the summing nodes open. The capacitor voltages are taken one
  // tick after p1e falls, when they hold their value at the edge, so the sample
  // instant does not move with the step.
  always_ff @(posedge tick) begin
    if (reset) vs <= 0.0;
    else if (opened) vs <= vcp - vcn;
    opened <= p1e_last && !p1e;
    p1e_last <= p1e;
  end

  // flip-around loop
  klaxon_hold_loop #(
    .INVERSE_GAIN_0(INVERSE_GAIN_0), .INVERSE_GAIN_1(INVERSE_GAIN_1), .INVERSE_GAIN_2(INVERSE_GAIN_2),
    .INVERSE_GAIN_3(INVERSE_GAIN_3), .INVERSE_GAIN_4(INVERSE_GAIN_4),
    .CROSSOVER(CROSSOVER), .SECOND_POLE(SECOND_POLE), .SLEW_RATE(SLEW_RATE),
    .RESET_TAU(RESET_TAU), .STEP(STEP)
  ) loop (.tick, .reset, .short_outputs(p1e), .hold(p2), .vs, .vo);

  klaxon_hold_noise #(.NOISE_RMS(NOISE_RMS), .NOISE_SEED(NOISE_SEED))
    source (.tick, .reset, .draw(p2), .value(noise));

  // outputs
  always_comb begin
    vo_total = vo + SUPPLY_GAIN * (vdd - SUPPLY_NOMINAL);
    if (p2) vo_total = vo_total + OFFSET + (noise_on ? noise : 0.0);
  end

  assign voutp = vcm + vo_total / 2.0;
  assign voutn = vcm - vo_total / 2.0;

endmodule
