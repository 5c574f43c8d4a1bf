// ---------------------------------------------------------------------------
// blare_trim_level.sv   Fractional offset trim, dither and code-0 crossings
// ---------------------------------------------------------------------------
`timescale 1ps/1ps

module blare_trim_level (
  input  logic                clock,
  input  logic                reset_n,
  input  logic                run,
  input  logic                enable,
  input  logic [6:0]          preset_level,
  input  logic [6:0]          units_per_lsb,
  input  logic [16:0]         crossing_step,
  input  logic                first,
  input  logic                lock,
  input  logic                take,
  input  logic [1:0]          capture_class,
  input  logic signed [7:0]   code,
  output logic [6:0]          level,
  output logic [2:0]          units,
  output logic [5:0]          thermometer,
  output logic                hold,
  output logic signed [17:0]  hold_fraction,
  output logic                step_up,
  output logic                step_down
);

  localparam logic [1:0] CLASS_VALID     = 2'd0;
  localparam logic [1:0] CLASS_SATURATED = 2'd1;
  localparam int         LEVEL_MAX       = 96;
  localparam int         LEVEL_RESET     = 48;
  localparam int         TURN_CODE       = 3;
  localparam int         REFERENCE_CODE  = 2;
  localparam int         ABORT_CODE      = 5;
  localparam int         LEG_LAST        = 127;
  localparam int         SHIFT           = 7;
  localparam int         REFINE_LAST     = (1 << 8) - 1;
  localparam int         DRIFT_LAST      = (1 << 14) - 1;
  localparam int         SETTLED_STEP    = 1;

  logic [3:0]  accumulator;
  logic        active;
  logic [1:0]  leg;
  logic [6:0]  index;
  logic [6:0]  zero;
  logic [6:0]  plus;
  logic [6:0]  minus;
  logic        crossed;
  logic        settled;
  logic [13:0] wait_count;

  logic [4:0]         dither_sum;
  logic               valid;
  logic [7:0]         magnitude;
  logic               abort;
  logic               timeout;
  logic               turn_down;
  logic               turn_up;
  logic               finish;
  logic signed [8:0]  error;
  logic signed [16:0] scaled;
  logic signed [8:0]  change;
  logic signed [9:0]  moved;
  logic signed [9:0]  wrapped;
  logic [6:0]         level_next;
  logic               start;
  logic [13:0]        interval_last;
  logic [6:0]         preset_clipped;

  // ---------------------------------------------------------------------------
  // Dither
  // ---------------------------------------------------------------------------
  // First-order sigma-delta of the level's four fractional bits onto the
  // unit count, every CKR edge. The accumulator is cleared while the loop
  // is stopped, as the fine-code modulator's is, so a deck whose reset
  // never falls still drives known units.
  assign dither_sum = {1'b0, accumulator} + {1'b0, level[3:0]};

  for (genvar i = 0; i < 6; i++) begin : g_thermometer
    assign thermometer[i] = 3'(i) < units;
  end

  // ---------------------------------------------------------------------------
  // Crossing
  // ---------------------------------------------------------------------------
  // Up to code -3, down through code 0 to code +3 and up to code 0 again, on
  // the held integrator. Each leg ends on a code, so a loop that still
  // drifts by less than the crossing's own rate is crossed in full, and the
  // codes of the middle leg alone are counted. Codes +-2 give the rate,
  // since the rounded tip widens codes +-1 by up to 0.6 LSB. A loop that
  // drifts faster leaves the lock bound, and the crossing stops there.
  assign hold          = active;
  assign hold_fraction = (leg == 2'd1) ? -$signed({1'b0, crossing_step}) : $signed({1'b0, crossing_step});

  assign valid     = take && capture_class == CLASS_VALID;
  assign magnitude = code[7] ? 8'(-code) : 8'(code);
  assign abort     = active && ((take && capture_class == CLASS_SATURATED) ||
                                (valid && magnitude >= 8'(ABORT_CODE)));
  assign timeout   = index == 7'(LEG_LAST);
  assign turn_down = leg == 2'd0 && valid && code <= -8'(TURN_CODE);
  assign turn_up   = leg == 2'd1 && valid && code >= 8'(TURN_CODE);
  assign finish    = active && !abort && leg == 2'd2 && ((valid && code <= 8'sd0) || timeout);

  // Code 0 is 2 n0 / (n+2 + n-2) LSB wide, one LSB when the error is zero.
  // At 0.1 LSB a cycle n+2 + n-2 is about 20, so the offset moves by 0.16
  // of the width's error, and the rounded tip, where the width moves up to
  // six times as fast as the offset, does not overshoot.
  assign error  = $signed({1'b0, zero, 1'b0}) - $signed({2'b00, plus}) - $signed({2'b00, minus});
  assign scaled = 17'(error) * $signed({10'd0, units_per_lsb}) + 17'sd64;
  assign change = 9'(scaled >>> SHIFT);
  assign moved  = $signed({3'b000, level}) + 10'(change);

  // at either end the offset register steps and the level moves back one LSB
  assign step_down  = finish && moved > 10'sd96;
  assign step_up    = finish && moved < 10'sd0;
  assign wrapped    = step_down ? moved - $signed({3'b000, units_per_lsb}) :
                      step_up   ? moved + $signed({3'b000, units_per_lsb}) : moved;
  assign level_next = (wrapped < 10'sd0) ? 7'd0 : (wrapped > 10'sd96) ? 7'(LEVEL_MAX) : wrapped[6:0];

  assign interval_last  = settled ? 14'(DRIFT_LAST) : 14'(REFINE_LAST);
  assign start          = (!crossed && first) || (crossed && lock && wait_count == interval_last);
  assign preset_clipped = (preset_level > 7'(LEVEL_MAX)) ? 7'(LEVEL_MAX) : preset_level;

  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      level       <= 7'(LEVEL_RESET);
      accumulator <= '0;
      units       <= 3'(LEVEL_RESET >> 4);
      active      <= 1'b0;
      leg         <= '0;
      index       <= '0;
      zero        <= '0;
      plus        <= '0;
      minus       <= '0;
      crossed     <= 1'b0;
      settled     <= 1'b0;
      wait_count  <= '0;
    end else begin
      accumulator <= dither_sum[3:0];
      units       <= level[6:4] + 3'(dither_sum[4]);

      if (!run || !enable) begin
        if (!run)
          accumulator <= '0;
        level      <= preset_clipped;
        active     <= 1'b0;
        leg        <= '0;
        index      <= '0;
        zero       <= '0;
        plus       <= '0;
        minus      <= '0;
        crossed    <= 1'b0;
        settled    <= 1'b0;
        wait_count <= '0;
      end else if (active) begin
        if (abort || finish || (timeout && leg != 2'd2 && !turn_down && !turn_up)) begin
          if (finish)
            level <= level_next;
          active  <= 1'b0;
          leg     <= '0;
          index   <= '0;
          crossed <= 1'b1;
          settled <= finish && change >= -9'(SETTLED_STEP) && change <= 9'(SETTLED_STEP);
        end else if (turn_down || turn_up) begin
          leg   <= leg + 2'd1;
          index <= '0;
        end else begin
          index <= index + 7'd1;
          if (leg == 2'd1) begin
            zero  <= zero  + 7'(valid && code == 8'sd0);
            plus  <= plus  + 7'(valid && code == 8'(REFERENCE_CODE));
            minus <= minus + 7'(valid && code == -8'(REFERENCE_CODE));
          end
        end
      end else if (start) begin
        active     <= 1'b1;
        leg        <= '0;
        index      <= '0;
        wait_count <= '0;
        zero       <= '0;
        plus       <= '0;
        minus      <= '0;
      end else if (crossed && lock) begin
        wait_count <= wait_count + 14'd1;
      end else begin
        wait_count <= '0;
      end
    end
  end

endmodule
