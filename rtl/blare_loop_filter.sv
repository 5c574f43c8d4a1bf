// ---------------------------------------------------------------------------
// blare_loop_filter.sv   PI loop filter with medium-bank carry
// ---------------------------------------------------------------------------
`timescale 1ps/1ps

module blare_loop_filter (
  input  logic              clock,
  input  logic              reset_n,
  input  logic              run,
  input  logic              update,
  input  logic signed [9:0] code,
  input  logic [17:0]       kp,
  input  logic [17:0]       ki,
  input  logic [21:0]       medium_step,
  input  logic [22:0]       fine_start,
  input  logic [7:0]        medium_start,
  output logic [7:0]        medium_code,
  output logic [6:0]        fine_code,
  output logic [6:0]        integral_code,
  output logic              rail,
  output logic signed [29:0] control,
  output logic              carried_up,
  output logic              carried_down
);

  localparam int FRACTION   = 16;
  localparam int WIDTH      = 30;
  localparam int FINE_MAX   = 64;
  localparam int BAND_LOW   = 8;
  localparam int BAND_HIGH  = 56;
  localparam int MEDIUM_MAX = 255;

  typedef logic signed [WIDTH-1:0] wide_t;

  localparam wide_t INTEGRAL_MAX = wide_t'(FINE_MAX) <<< FRACTION;

  logic [22:0] integral;
  logic [7:0]  medium_state;
  logic [6:0]  fine_state;

  wide_t code_wide;
  wide_t sum;
  wide_t held;
  wide_t step_wide;
  logic  carry_up;
  logic  carry_down;

  // The integrator is held within the fine bank, 0 to 64 codes, so it cannot
  // wind up while the medium bank sits at either end.
  function automatic logic [22:0] clip_integral(input wide_t value);
    if (value < 0)
      return '0;
    else if (value > INTEGRAL_MAX)
      return INTEGRAL_MAX[22:0];
    else
      return value[22:0];
  endfunction

  // truncate toward minus infinity and clip
  function automatic logic [6:0] fine_of(input wide_t value);
    wide_t whole;
    whole = value >>> FRACTION;
    if (whole < 0)
      return '0;
    else if (whole > wide_t'(FINE_MAX))
      return 7'(FINE_MAX);
    else
      return whole[6:0];
  endfunction

  // proportional and integral paths
  assign code_wide = wide_t'(code);
  assign step_wide = wide_t'({1'b0, medium_step});
  assign sum       = wide_t'({1'b0, integral}) + wide_t'({1'b0, ki}) * code_wide;
  assign held      = wide_t'({1'b0, clip_integral(sum)});
  assign control   = held + wide_t'({1'b0, kp}) * code_wide;  // u, before any carry

  // The medium carry is decided on the integrator alone, so a large code
  // of alternating sign cannot move the medium code on every cycle through
  // the proportional path.
  assign carry_up   = (fine_of(held) > 7'(BAND_HIGH)) && (medium_state != 8'(MEDIUM_MAX));
  assign carry_down = (fine_of(held) < 7'(BAND_LOW)) && (medium_state != 8'd0);

  // Captures of no conversion or corrupt ones leave every state in place.
  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      integral     <= 23'(32) << FRACTION;
      medium_state <= 8'd128;
      fine_state   <= 7'd32;
    end else if (!run) begin
      integral     <= clip_integral(wide_t'({1'b0, fine_start}));
      medium_state <= medium_start;
      fine_state   <= fine_of(wide_t'({1'b0, fine_start}));
    end else if (update) begin
      if (carry_up) begin
        integral     <= clip_integral(held - step_wide);
        medium_state <= medium_state + 8'd1;
        fine_state   <= fine_of(control - step_wide);
      end else if (carry_down) begin
        integral     <= clip_integral(held + step_wide);
        medium_state <= medium_state - 8'd1;
        fine_state   <= fine_of(control + step_wide);
      end else begin
        integral     <= held[22:0];
        fine_state   <= fine_of(control);
      end
    end
  end

  // The presets pass straight through while the loop is stopped, so the DCO
  // holds its preset codes from time zero, before the first CKR edge.
  // carry events for the medium-step tracker
  assign carried_up   = run && update && carry_up;
  assign carried_down = run && update && !carry_up && carry_down;

  assign medium_code   = run ? medium_state : medium_start;
  assign integral_code = fine_of(wide_t'({1'b0, integral}));
  assign fine_code   = run ? fine_state : fine_of(wide_t'({1'b0, fine_start}));

  // both banks at the same end
  assign rail = (medium_code == 8'(MEDIUM_MAX) && fine_code == 7'(FINE_MAX)) ||
                (medium_code == 8'd0 && fine_code == 7'd0);

endmodule
