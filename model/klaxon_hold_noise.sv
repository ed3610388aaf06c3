module klaxon_hold_noise #(
  parameter real NOISE_RMS,
  parameter int unsigned NOISE_SEED
) (
  input  logic tick,
  input  logic reset,
  input  logic draw,
  output real  value
);

  localparam real PI = 3.14159265358979323846;

  // xorshift32 stays at zero from a zero seed
  if (NOISE_SEED == 0) begin : g_zero_seed
    $error("NOISE_SEED must not be zero");
  end

  logic [31:0] state;
  logic draw_last;

  function automatic logic [31:0] xorshift(input logic [31:0] x);
    logic [31:0] y;
    y = x ^ (x << 13);
    y = y ^ (y >> 17);
    return y ^ (y << 5);
  endfunction

  function automatic real uniform(input logic [31:0] x);
    return (real'(x) + 0.5) / 4294967296.0;
  endfunction

  // box-muller on two successive draws
  always_ff @(posedge tick) begin
    logic [31:0] first, second;
    if (reset) begin
      state <= NOISE_SEED;
      value <= 0.0;
    end else if (draw && !draw_last) begin
      first = xorshift(state);
      second = xorshift(first);
      state <= second;
      value <= NOISE_RMS * $sqrt(-2.0 * $ln(uniform(first))) * $cos(2.0 * PI * uniform(second));
    end
    draw_last <= draw;
  end

endmodule
