// ---------------------------------------------------------------------------
// blare_offset_trim.sv   Offset trim in the close step and in lock
// ---------------------------------------------------------------------------
`timescale 1ps/1ps

module blare_offset_trim (
  input  logic       clock,
  input  logic       reset_n,
  input  logic       run,
  input  logic       enable,
  input  logic       calibrate,
  input  logic       follow,
  input  logic       take,
  input  logic       lock,
  input  logic       converted,
  input  logic [6:0] raw,
  input  logic       sign,
  input  logic [5:0] offset_register,
  input  logic       step_up,
  input  logic       step_down,
  input  logic       crossing,
  output logic [5:0] offset,
  output logic       trimmed,
  output logic       calibrating,
  output logic [6:0] subtrahend,
  output logic [5:0] decode_offset
);

  localparam int HOLD   = 64;
  localparam int WINDOW = 256;
  localparam int BELOW  = 4;
  localparam int ABOVE  = 4;
  localparam int MARGIN = 8;

  localparam logic [6:0] RAW_NONE   = 7'd127;
  localparam logic [6:0] OFFSET_MAX = 7'd63;

  // ---------------------------------------------------------------------------
  // Close step: running minimum
  // ---------------------------------------------------------------------------
  logic [6:0] minimum;
  logic [5:0] held;
  logic [1:0] held_signs;
  logic [5:0] offset_trimmed;
  logic [1:0] sign_bit;

  assign sign_bit    = sign ? 2'b10 : 2'b01;
  assign calibrating = run && enable && calibrate && !trimmed;
  assign offset      = trimmed ? offset_trimmed : offset_register;

  // From the trim until lock, a raw code one below the trimmed offset steps
  // it down, and is decoded on the lower offset on the same edge. The close
  // step can trim one code high when the lowest code comes only within a
  // small fraction of an LSB of zero.
  logic       lowering;

  assign lowering      = follow && trimmed && converted && raw + 7'd1 == {1'b0, offset};
  assign decode_offset = lowering ? raw[5:0] : offset;

  // The decoder subtracts the smallest raw code so far, or the register
  // plus 8 while that is lower, so a first conversion far from zero does
  // not leave the loop to creep in on codes of one, and an offset up to 8
  // above the register still gives codes of one at zero.
  logic [6:0] ceiling;

  assign ceiling     = {1'b0, offset_register} + 7'(MARGIN);
  assign subtrahend  = (minimum < ceiling) ? minimum : ceiling;

  // ---------------------------------------------------------------------------
  // In lock: tracking window
  // ---------------------------------------------------------------------------
  logic [7:0] window_count;
  logic [2:0] below;
  logic [1:0] window_signs;
  logic [6:0] window_minimum;
  logic [1:0] above_windows;

  logic       lower;
  logic [2:0] below_next;
  logic [1:0] window_signs_next;
  logic [6:0] window_minimum_next;
  logic       above;

  assign lower               = converted && raw < {1'b0, offset};
  assign below_next          = (lower && below != 3'(BELOW)) ? below + 3'd1 : below;
  assign window_signs_next   = converted ? window_signs | sign_bit : window_signs;
  assign window_minimum_next = (converted && raw < window_minimum) ? raw : window_minimum;
  assign above               = window_minimum_next > {1'b0, offset} && window_minimum_next <= OFFSET_MAX;

  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      minimum        <= RAW_NONE;
      held           <= '0;
      held_signs     <= '0;
      offset_trimmed <= '0;
      trimmed        <= 1'b0;
      window_count   <= '0;
      below          <= '0;
      window_signs   <= '0;
      window_minimum <= RAW_NONE;
      above_windows  <= '0;
    end else if (!run || !enable) begin
      minimum        <= RAW_NONE;
      held           <= '0;
      held_signs     <= '0;
      offset_trimmed <= '0;
      trimmed        <= 1'b0;
      window_count   <= '0;
      below          <= '0;
      window_signs   <= '0;
      window_minimum <= RAW_NONE;
      above_windows  <= '0;
    end else if (step_up || step_down) begin
      // the fractional trim at either end of its range
      if (step_up)
        offset_trimmed <= (offset == 6'(OFFSET_MAX)) ? offset : offset + 6'd1;
      else
        offset_trimmed <= (offset == 6'd0) ? 6'd0 : offset - 6'd1;
      trimmed        <= 1'b1;
      window_count   <= '0;
      below          <= '0;
      window_signs   <= '0;
      window_minimum <= RAW_NONE;
      above_windows  <= '0;
    end else if (calibrating) begin
      // Trim once the minimum has held over 64 conversions with both signs
      // seen after it was set, so the phase has crossed zero since. A fast
      // sweep through zero can miss the lowest code.
      if (take && converted) begin
        if (raw < minimum) begin
          minimum    <= raw;
          held       <= '0;
          held_signs <= '0;
        end else if (held == 6'(HOLD - 1) && (held_signs | sign_bit) == 2'b11) begin
          offset_trimmed <= minimum[5:0];
          trimmed        <= 1'b1;
        end else begin
          held       <= (held == 6'(HOLD - 1)) ? held : held + 6'd1;
          held_signs <= held_signs | sign_bit;
        end
      end
    end else if (take && !crossing) begin
      // A step during a crossing of code 0 would leave its counts on two
      // offsets and move the level the wrong way, so the windows wait.
      // One code down on four lower codes in a window whose conversions
      // hold both signs, one code up after four windows in a row whose
      // minimum lies above. A single runt code therefore changes nothing.
      // The lower codes themselves may come from one side only, because the
      // late and early offset pulses differ by up to about one LSB.
      if (!lock) begin
        if (lowering)
          offset_trimmed <= raw[5:0];
        window_count   <= '0;
        below          <= '0;
        window_signs   <= '0;
        window_minimum <= RAW_NONE;
        above_windows  <= '0;
      end else if (below_next == 3'(BELOW) && window_signs_next == 2'b11) begin
        offset_trimmed <= (offset == 6'd0) ? 6'd0 : offset - 6'd1;
        trimmed        <= 1'b1;
        window_count   <= '0;
        below          <= '0;
        window_signs   <= '0;
        window_minimum <= RAW_NONE;
        above_windows  <= '0;
      end else if (window_count == 8'(WINDOW - 1)) begin
        if (above && above_windows == 2'(ABOVE - 1)) begin
          offset_trimmed <= (offset == 6'(OFFSET_MAX)) ? offset : offset + 6'd1;
          trimmed        <= 1'b1;
          above_windows  <= '0;
        end else begin
          above_windows  <= above ? above_windows + 2'd1 : '0;
        end
        window_count   <= '0;
        below          <= '0;
        window_signs   <= '0;
        window_minimum <= RAW_NONE;
      end else begin
        window_count   <= window_count + 8'd1;
        below          <= below_next;
        window_signs   <= window_signs_next;
        window_minimum <= window_minimum_next;
      end
    end
  end

endmodule
