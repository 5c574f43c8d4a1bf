// ---------------------------------------------------------------------------
// blare_loop_filter.sv   PI loop filter with medium-bank carry
// ---------------------------------------------------------------------------
`timescale 1ps/1ps

module blare_loop_filter (
  input  logic              clock,
  input  logic              reset_n,
  input  logic              run,
  input  logic              update,
  input  logic              hold,
  input  logic signed [23:0] hold_fraction,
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
  wide_t       level;
  logic [15:0] accumulator;

  wide_t code_wide;
  wide_t sum;
  wide_t held;
  wide_t step_wide;
  logic  carry_up;
  logic  carry_down;
  wide_t level_next;
  wide_t modulator_in;
  logic [16:0] modulator_sum;
  wide_t fine_whole;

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

  function automatic logic [6:0] clip_fine(input wide_t whole);
    if (whole < 0)
      return '0;
    else if (whole > wide_t'(FINE_MAX))
      return 7'(FINE_MAX);
    else
      return whole[6:0];
  endfunction

  // truncate toward minus infinity and clip
  function automatic logic [6:0] fine_of(input wide_t value);
    return clip_fine(value >>> FRACTION);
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

  assign level_next = !update   ? level :
                      carry_up   ? control - step_wide :
                      carry_down ? control + step_wide : control;

  // First-order sigma-delta of u onto the fine bank, every edge. The clip
  // comes after it, outside its feedback, so a u far beyond either end of
  // the bank, as PH drives in the close step, stores nothing. The
  // measurements drive it from the integrator and the sequencer's step.
  assign modulator_in  = hold ? wide_t'({1'b0, integral}) + wide_t'(hold_fraction) : level_next;
  assign modulator_sum = {1'b0, accumulator} + {1'b0, modulator_in[15:0]};
  assign fine_whole    = (modulator_in >>> FRACTION) + wide_t'({1'b0, modulator_sum[16]});

  // Captures of no conversion or corrupt ones leave every state in place
  // but the modulator.
  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      integral     <= 23'(32) << FRACTION;
      medium_state <= 8'd128;
      fine_state   <= 7'd32;
      level        <= wide_t'(32) <<< FRACTION;
      accumulator  <= '0;
    end else if (!run) begin
      integral     <= clip_integral(wide_t'({1'b0, fine_start}));
      medium_state <= medium_start;
      fine_state   <= fine_of(wide_t'({1'b0, fine_start}));
      level        <= wide_t'({1'b0, clip_integral(wide_t'({1'b0, fine_start}))});
      accumulator  <= '0;
    end else begin
      if (update) begin
        if (carry_up) begin
          integral     <= clip_integral(held - step_wide);
          medium_state <= medium_state + 8'd1;
        end else if (carry_down) begin
          integral     <= clip_integral(held + step_wide);
          medium_state <= medium_state - 8'd1;
        end else begin
          integral     <= held[22:0];
        end
      end
      level       <= level_next;
      accumulator <= modulator_sum[15:0];
      fine_state  <= clip_fine(fine_whole);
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
