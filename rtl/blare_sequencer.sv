// ---------------------------------------------------------------------------
// blare_sequencer.sv   Start-up sequencer: band search to lock
// ---------------------------------------------------------------------------
`timescale 1ps/1ps

module blare_sequencer (
  input  logic              clock,
  input  logic              reset_n,
  input  logic              go,

  input  logic [2:0]        divider_select,
  input  logic [4:0]        phase,
  input  logic [3:0]        wrap,
  input  logic              take,
  input  logic [1:0]        capture_class,
  input  logic signed [7:0] code,
  input  logic              lock,
  input  logic [5:0]        medium_whole,
  input  logic [6:0]        integral_fine,
  input  logic [17:0]       kp_start,
  input  logic [17:0]       ki_start,
  input  logic              trim_ready,

  output logic [3:0]        state,
  output logic [2:0]        failure,
  output logic              enable,
  output logic              divider_release,
  output logic [4:0]        coarse_code,
  output logic [7:0]        medium_code,
  output logic              closed,
  output logic              use_phase,
  output logic              hold,
  output logic              detect,
  output logic              phase_usable,
  output logic signed [9:0] phase_code,
  output logic signed [6:0] fine_offset,
  output logic signed [1:0] medium_offset,
  output logic [17:0]       kp,
  output logic [17:0]       ki,
  output logic              step_load,
  output logic [21:0]       step_value,
  output logic [11:0]       g_measured,
  output logic [16:0]       crossing_step
);

  // ---------------------------------------------------------------------------
  // States and failure codes
  // ---------------------------------------------------------------------------
  localparam logic [3:0] IDLE      = 4'd0;
  localparam logic [3:0] ENABLE    = 4'd1;
  localparam logic [3:0] COARSE    = 4'd2;
  localparam logic [3:0] MEDIUM    = 4'd3;
  localparam logic [3:0] CHECK     = 4'd4;
  localparam logic [3:0] RESTART   = 4'd5;
  localparam logic [3:0] CLOSE     = 4'd6;
  localparam logic [3:0] MEASURE_G = 4'd7;
  localparam logic [3:0] MEASURE_R = 4'd8;
  localparam logic [3:0] GAINS     = 4'd9;
  localparam logic [3:0] ACQUIRE   = 4'd10;
  localparam logic [3:0] LOCKED    = 4'd11;
  localparam logic [3:0] FAILED    = 4'd15;

  localparam logic [2:0] TOO_SLOW      = 3'd1;
  localparam logic [2:0] TOO_FAST      = 3'd2;
  localparam logic [2:0] NO_CONVERSION = 3'd3;
  localparam logic [2:0] MEASUREMENT   = 3'd4;
  localparam logic [2:0] NO_LOCK       = 3'd5;
  localparam logic [2:0] PHASE_CODE    = 3'd6;
  localparam logic [2:0] NO_TRIM       = 3'd7;

  localparam logic [1:0] CLASS_VALID = 2'd0;

  // ---------------------------------------------------------------------------
  // Step lengths and bounds, in CKR edges
  // ---------------------------------------------------------------------------
  localparam int ENABLE_CYCLES  = 16;
  localparam int WINDOW_SKIP    = 4;
  localparam int COARSE_LAST    = 11;
  localparam int WINDOW_LAST    = 35;
  localparam int RESTART_CYCLES = 4;
  localparam int VALID_RUN      = 32;
  localparam int CENTRED        = 8;
  localparam int SETTLED        = 1;
  localparam int CLOSE_BOUND    = 1023;
  localparam int SEGMENT_START  = 3;
  localparam int SEGMENT_LAST   = 11;
  localparam int LEAD_LAST      = 63;
  localparam int LEAD_CODE      = 16;
  localparam int ATTEMPTS       = 3;
  localparam int DIVIDE_LAST    = 31;
  localparam int ACQUIRE_BOUND  = 1023;

  localparam logic [7:0] MEDIUM_LOW = 8'd96;
  localparam logic [6:0] FINE_STEP  = 7'd4;

  // Kp = 0.07 / g and Ki = Kp^2 g / 6, with g = G / 256 and 16 fractional
  // bits, as multiples of 2^30 / G.
  localparam logic [20:0] KP_NUMERATOR = 21'd1174405;
  localparam logic [20:0] KI_NUMERATOR = 21'd13701;

  // fine-code offset of a crossing of code 0, 0.1 LSB a cycle: 0.1 x 2^16 / g
  localparam logic [20:0] CROSSING_NUMERATOR = 21'd1677722;

  // ---------------------------------------------------------------------------
  // Frequency reading
  // ---------------------------------------------------------------------------
  logic [5:0]         ratio;
  logic [4:0]         count_now;
  logic [4:0]         count_before;
  logic [3:0]         wrap_before;
  logic [3:0]         wraps;
  logic               phase_known;
  logic signed [15:0] difference;
  logic signed [15:0] cycles;
  logic signed [15:0] frequency;
  logic signed [15:0] target;
  logic [9:0]         window_last;
  logic               slow;
  logic               too_slow;
  logic               too_fast;

  blare_phase_decode phase_decode (
    .phase          (phase),
    .divider_select (divider_select),
    .count          (count_now),
    .known          (phase_known),
    .usable         (phase_usable),
    .code           (phase_code)
  );

  assign ratio       = 6'd14 + 6'(divider_select);
  assign wraps       = wrap - wrap_before;
  assign difference  = 16'(wraps) * 16'(ratio) + 16'(count_now) - 16'(count_before);
  assign frequency   = cycles + difference;
  assign target      = (state == COARSE) ? 16'(ratio) <<< 3 : 16'(ratio) <<< 5;
  assign window_last = (state == COARSE) ? 10'(COARSE_LAST) : 10'(WINDOW_LAST);
  assign slow        = frequency < target;
  assign too_slow    = 32'(frequency) * 50 < 32'(target) * 49;
  assign too_fast    = 32'(frequency) * 50 > 32'(target) * 51;

  // ---------------------------------------------------------------------------
  // Sequencer registers
  // ---------------------------------------------------------------------------
  logic [9:0]         step_count;
  logic [2:0]         search_bit;
  logic [5:0]         search;
  logic [5:0]         medium_first;
  logic               second;
  logic [4:0]         valid_run;
  logic [5:0]         lead_edges;
  logic               measured_g;
  logic               lower_first;
  logic               leading;
  logic               returning;
  logic [1:0]         attempts;
  logic [1:0]         segment;
  logic signed [7:0]  code_start;
  logic signed [11:0] g_sum;
  logic signed [11:0] r_sum;
  logic [9:0]         remainder;
  logic [26:0]        quotient;

  logic               valid;
  logic               centred;
  logic               settled;
  logic               lead_done;
  logic               same_side;
  logic               segment_bad;
  logic               medium_up;
  logic               segment_sign;
  logic signed [11:0] slope;
  logic [5:0]         trial;
  logic [5:0]         kept;
  logic [5:0]         distance_first;
  logic [5:0]         distance_second;
  logic [10:0]        remainder_shifted;
  logic [5:0]         next_trial;
  logic signed [47:0] quotient_wide;
  logic signed [47:0] step_change;
  logic signed [23:0] step_correction;
  logic signed [23:0] step_whole;

  assign valid        = capture_class == CLASS_VALID;
  assign centred      = valid && code >= -8'(CENTRED) && code <= 8'(CENTRED) && trim_ready;
  assign settled      = centred && code >= -8'(SETTLED) && code <= 8'(SETTLED);
  assign lead_done    = (take && valid && (code >= 8'(LEAD_CODE) || code <= -8'(LEAD_CODE))) ||
                        step_count == 10'(LEAD_LAST);
  assign segment_sign = segment[0] ^ lower_first;
  assign slope        = 12'(code_start) - 12'(code);
  assign trial        = search | (6'd1 << search_bit);
  assign kept         = slow ? trial : search;

  // Both readings of a g segment must lie outside code 0 and on one side of
  // it, because the width of code 0 would otherwise enter the slope.
  assign same_side    = code_start != 0 && code != 0 && (code_start < 0) == (code < 0);
  assign segment_bad  = !returning &&
                        ((step_count >= 10'(SEGMENT_START) && !(take && valid)) ||
                         (state == MEASURE_G && !leading && step_count == 10'(SEGMENT_LAST) && !same_side));

  // The integrator may move by a code on the edge that starts the medium
  // measurement, hence the margin of two.
  assign medium_up    = 8'(integral_fine) >= 8'(medium_whole) + 8'd2;

  function automatic logic [5:0] from_mid(input logic [5:0] value);
    return (value >= 6'd32) ? value - 6'd32 : 6'd32 - value;
  endfunction

  assign distance_first    = from_mid(medium_first);
  assign distance_second   = from_mid(kept);
  assign remainder_shifted = {remainder, step_count == 10'd0};
  assign next_trial        = kept | (6'd1 << (search_bit - 3'd1));

  // r = D + 16 R / G in fine codes, from R = 16 g (r - D)
  assign quotient_wide   = {21'd0, quotient};
  assign step_change     = (48'(r_sum) * quotient_wide) >>> 10;
  assign step_correction = (step_change > 48'sd524288) ? 24'sd524288 :
                           (step_change < -48'sd524288) ? -24'sd524288 : 24'(step_change);
  assign step_whole      = 24'({medium_whole, 16'd0}) + step_correction;

  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      state           <= IDLE;
      failure         <= '0;
      enable          <= 1'b0;
      divider_release <= 1'b0;
      coarse_code     <= '0;
      medium_code     <= 8'd128;
      step_count      <= '0;
      search_bit      <= '0;
      search          <= '0;
      medium_first    <= '0;
      second          <= 1'b0;
      cycles          <= '0;
      count_before    <= '0;
      wrap_before     <= '0;
      valid_run       <= '0;
      lead_edges      <= '0;
      measured_g      <= 1'b0;
      attempts        <= '0;
      lower_first     <= 1'b0;
      leading         <= 1'b0;
      returning       <= 1'b0;
      segment         <= '0;
      code_start      <= '0;
      g_sum           <= '0;
      r_sum           <= '0;
      remainder       <= '0;
      quotient        <= '0;
      fine_offset     <= '0;
      medium_offset   <= '0;
      kp              <= '0;
      ki              <= '0;
      step_load       <= 1'b0;
      step_value      <= '0;
      g_measured      <= '0;
      crossing_step   <= '0;
    end else begin
      count_before <= count_now;
      wrap_before  <= wrap;
      step_load    <= 1'b0;
      step_count   <= step_count + 10'd1;

      if (!go) begin
        state           <= IDLE;
        failure         <= '0;
        enable          <= 1'b0;
        divider_release <= 1'b0;
        coarse_code     <= '0;
        medium_code     <= 8'd128;
        step_count      <= '0;
        fine_offset     <= '0;
        medium_offset   <= '0;
        leading         <= 1'b0;
        returning       <= 1'b0;
        kp              <= kp_start;
        ki              <= ki_start;
        g_measured      <= '0;
        crossing_step   <= '0;
      end else begin
        case (state)

          // DCO on at mid codes, divider held
          IDLE: begin
            state      <= ENABLE;
            enable     <= 1'b1;
            step_count <= '0;
          end

          ENABLE: begin
            if (step_count == 10'(ENABLE_CYCLES - 1)) begin
              state           <= COARSE;
              divider_release <= 1'b1;
              coarse_code     <= '0;
              step_count      <= '0;
            end
          end

          // Coarse codes one by one from 0 over 8-cycle windows, then a
          // binary search of the medium code over 32-cycle windows. The
          // coarse search stops at the first code that reads fast, so no
          // trial runs the DCO more than a coarse step and a medium half
          // range above the target, under the divider's limit.
          COARSE, MEDIUM, CHECK: begin
            if (step_count < 10'(WINDOW_SKIP))
              cycles <= '0;
            else
              cycles <= frequency;
            if (step_count >= 10'(WINDOW_SKIP - 1) && !phase_known) begin
              state   <= FAILED;
              failure <= PHASE_CODE;
            end else if (step_count == window_last) begin
              step_count <= '0;
              if (state == COARSE) begin
                if (slow && coarse_code != 5'd31) begin
                  coarse_code <= coarse_code + 5'd1;
                end else begin
                  state       <= MEDIUM;
                  coarse_code <= (slow || coarse_code == 5'd0) ? coarse_code : coarse_code - 5'd1;
                  search      <= '0;
                  search_bit  <= 3'd5;
                  medium_code <= MEDIUM_LOW + 8'd32;
                  second      <= 1'b0;
                end
              end else if (state == MEDIUM) begin
                search <= kept;
                if (search_bit != 3'd0) begin
                  search_bit  <= search_bit - 3'd1;
                  medium_code <= MEDIUM_LOW + 8'(next_trial);
                end else if (!second && coarse_code != 5'd31) begin
                  medium_first <= kept;
                  second       <= 1'b1;
                  coarse_code  <= coarse_code + 5'd1;
                  search       <= '0;
                  search_bit   <= 3'd5;
                  medium_code  <= MEDIUM_LOW + 8'd32;
                end else begin
                  state <= CHECK;
                  if (second && distance_first <= distance_second) begin
                    coarse_code <= coarse_code - 5'd1;
                    medium_code <= MEDIUM_LOW + 8'(medium_first);
                  end else begin
                    medium_code <= MEDIUM_LOW + 8'(kept);
                  end
                end
              end else if (too_slow) begin
                state   <= FAILED;
                failure <= TOO_SLOW;
              end else if (too_fast) begin
                state   <= FAILED;
                failure <= TOO_FAST;
              end else begin
                state           <= RESTART;
                divider_release <= 1'b0;
              end
            end
          end

          // The divider circuit retimes the release to REF.
          RESTART: begin
            if (step_count == 10'd1)
              divider_release <= 1'b1;
            if (step_count == 10'(RESTART_CYCLES - 1)) begin
              state      <= CLOSE;
              valid_run  <= '0;
              measured_g <= 1'b0;
              attempts   <= '0;
              step_count <= '0;
            end
          end

          // Closed at the start gains until the offset is trimmed and 32
          // captures in a row are valid and within 8 LSB of zero, the last
          // within 1 LSB, before each of the two measurements. A loop still
          // slewing by half an LSB a cycle leaves that band sooner, and would
          // carry the open-loop steps out of the TDC range. The measurements
          // hold the integrator without the proportional term, so a run that
          // ended far from zero would leave the phase drifting.
          CLOSE: begin
            if (take)
              valid_run <= !centred ? '0 : (valid_run == 5'(VALID_RUN - 1)) ? valid_run : valid_run + 5'd1;
            if (take && settled && valid_run == 5'(VALID_RUN - 1)) begin
              segment    <= '0;
              step_count <= '0;
              if (measured_g) begin
                state         <= MEASURE_R;
                r_sum         <= '0;
                lower_first   <= !medium_up;
                fine_offset   <= medium_up ? -7'(medium_whole) : 7'(medium_whole);
                medium_offset <= medium_up ? 2'sd1 : -2'sd1;
              end else begin
                lower_first <= code < 0;
                state       <= MEASURE_G;
                g_sum       <= '0;
                leading     <= 1'b1;
                fine_offset <= (code < 0) ? 7'(FINE_STEP) : -7'(FINE_STEP);
              end
            end else if (step_count == 10'(CLOSE_BOUND)) begin
              state   <= FAILED;
              failure <= trim_ready ? NO_CONVERSION : NO_TRIM;
            end
          end

          // A leading step away from zero until the code reaches 16 LSB, four
          // open-loop segments of a fine step of alternating sign, the first
          // towards zero code, and a return as long as the leading step, so the
          // code stays in range and on one side of code 0 whatever g, and
          // the loop closes again near zero. Then a medium step
          // offset by the fine step it should equal, every other segment, in
          // the direction that keeps the fine code inside its bank. A capture
          // that is not valid, or a g segment read across code 0, sends the
          // loop back to close, at most three times.
          MEASURE_G, MEASURE_R: begin
            if (segment_bad) begin
              fine_offset   <= '0;
              medium_offset <= '0;
              step_count    <= '0;
              leading       <= 1'b0;
              if (attempts == 2'(ATTEMPTS - 1)) begin
                state   <= FAILED;
                failure <= MEASUREMENT;
              end else begin
                state      <= CLOSE;
                valid_run  <= '0;
                measured_g <= 1'b0;
                attempts   <= attempts + 2'd1;
              end
            end else if (leading) begin
              if (lead_done) begin
                leading     <= 1'b0;
                step_count  <= '0;
                lead_edges  <= step_count[5:0];
                fine_offset <= -fine_offset;
              end
            end else if (returning) begin
              if (step_count == 10'(lead_edges)) begin
                state       <= CLOSE;
                returning   <= 1'b0;
                step_count  <= '0;
                valid_run   <= '0;
                measured_g  <= 1'b1;
                fine_offset <= '0;
              end
            end else if (step_count == 10'(SEGMENT_START)) begin
              code_start <= code;
            end else if (step_count == 10'(SEGMENT_LAST)) begin
              step_count <= '0;
              segment    <= segment + 2'd1;
              if (state == MEASURE_G)
                g_sum <= segment_sign ? g_sum - (slope <<< 1) : g_sum + (slope <<< 1);
              else
                r_sum <= segment_sign ? r_sum - slope : r_sum + slope;
              if (segment != 2'd3 && state == MEASURE_G) begin
                fine_offset <= -fine_offset;
              end else if (segment != 2'd3) begin
                fine_offset   <= !segment[0] ? '0 : lower_first ? 7'(medium_whole) : -7'(medium_whole);
                medium_offset <= !segment[0] ? '0 : lower_first ? -2'sd1 : 2'sd1;
              end else if (state == MEASURE_G) begin
                returning     <= 1'b1;
                fine_offset   <= -fine_offset;
              end else begin
                state         <= GAINS;
                fine_offset   <= '0;
                medium_offset <= '0;
                remainder     <= '0;
                quotient      <= '0;
              end
            end
          end

          // 2^30 / G, one quotient bit an edge
          GAINS: begin
            if (step_count == 10'd0 && (g_sum < 12'sd16 || g_sum > 12'sd1023)) begin
              state   <= FAILED;
              failure <= MEASUREMENT;
            end else if (step_count < 10'(DIVIDE_LAST)) begin
              if (remainder_shifted >= 11'(g_sum)) begin
                remainder <= 10'(remainder_shifted - 11'(g_sum));
                quotient  <= {quotient[25:0], 1'b1};
              end else begin
                remainder <= remainder_shifted[9:0];
                quotient  <= {quotient[25:0], 1'b0};
              end
            end else begin
              state      <= ACQUIRE;
              step_count <= '0;
              g_measured <= 12'(g_sum);
              kp         <= 18'((48'(quotient) * 48'(KP_NUMERATOR)) >> 30);
              ki         <= 18'((48'(quotient) * 48'(KI_NUMERATOR)) >> 30);
              crossing_step <= 17'((48'(quotient) * 48'(CROSSING_NUMERATOR)) >> 30);
              step_load  <= 1'b1;
              step_value <= (step_whole < 0) ? '0 : (step_whole > 24'sd4194303) ? '1 : 22'(step_whole);
            end
          end

          ACQUIRE: begin
            if (lock) begin
              state <= LOCKED;
            end else if (step_count == 10'(ACQUIRE_BOUND)) begin
              state   <= FAILED;
              failure <= NO_LOCK;
            end
          end

          default: ;
        endcase
      end
    end
  end

  // ---------------------------------------------------------------------------
  // Loop control by state
  // ---------------------------------------------------------------------------
  assign closed    = state == CLOSE || state == MEASURE_G || state == MEASURE_R || state == GAINS ||
                     state == ACQUIRE || state == LOCKED;
  assign use_phase = state == CLOSE;
  assign hold      = state == MEASURE_G || state == MEASURE_R || state == GAINS;
  assign detect    = state == ACQUIRE || state == LOCKED;

endmodule
