// ---------------------------------------------------------------------------
// blare_tdc_decode.sv   TDC capture to class and signed code
// ---------------------------------------------------------------------------
`timescale 1ps/1ps

module blare_tdc_decode #(
  parameter int FULL_SCALE = 48
) (
  input  logic              sign,
  input  logic [15:0]       samples,
  input  logic [3:0]        laps,
  input  logic              done,
  input  logic [5:0]        offset,
  input  logic              calibrate,
  input  logic [6:0]        minimum,
  output logic [1:0]        capture_class,
  output logic signed [7:0] code,
  output logic              converted,
  output logic [6:0]        raw
);

  localparam logic [1:0] CLASS_VALID     = 2'd0;
  localparam logic [1:0] CLASS_SATURATED = 2'd1;
  localparam logic [1:0] CLASS_NONE      = 2'd2;
  localparam logic [1:0] CLASS_CORRUPT   = 2'd3;

  logic [15:0]       passed;
  logic              thermometer;
  logic [15:0]       edge_at;
  logic [3:0]        last;
  logic              near_zero;
  logic [2:0]        lap_a;
  logic [2:0]        lap_b;
  logic [2:0]        lap;
  logic              outlived;
  logic              below_offset;
  logic signed [7:0] difference;
  logic signed [7:0] full_scale;
  logic [6:0]        smallest;
  logic [6:0]        above_smallest;
  logic signed [7:0] provisional;

  // front of the toggle word
  // Flops 0 to last equal flop 0 and the rest differ. Relative to flop 0 the
  // word is then zeros up to last and ones above, so no zero lies above a one.
  assign passed      = samples ^ {16{samples[0]}};
  assign thermometer = ((passed << 1) & ~passed) == '0;

  for (genvar i = 0; i < 15; i++) begin : g_edge
    assign edge_at[i] = ~passed[i] & passed[i + 1];
  end
  assign edge_at[15] = passed == '0;

  // fat-tree encoder
  assign last[0] = |(edge_at & 16'hAAAA);
  assign last[1] = |(edge_at & 16'hCCCC);
  assign last[2] = |(edge_at & 16'hF0F0);
  assign last[3] = |(edge_at & 16'hFF00);

  // lap from the counter whose first flop lies at least four stages from the front
  assign lap_a     = {laps[1:0], samples[0]};
  assign lap_b     = {laps[3:2], samples[8]};
  assign near_zero = last >= 4'd3 && last <= 4'd11;
  assign lap       = near_zero ? lap_a : lap_b + {2'b00, ~last[3]};
  assign outlived  = (lap_a >= 3'd3 && lap_a <= 3'd6) || (lap_b >= 3'd3 && lap_b <= 3'd6 && lap_a != 3'd7);

  assign raw       = {lap, last};
  assign converted = done && thermometer && lap <= 3'd2;

  assign below_offset = raw < {1'b0, offset};
  assign difference   = $signed({1'b0, raw}) - $signed({2'b00, offset});
  assign full_scale   = sign ? 8'(FULL_SCALE) : -8'(FULL_SCALE);

  // Before the trim the code is sign max(raw - m, 1), m the smallest raw
  // code so far, so the phase keeps crossing zero whatever the register.
  assign smallest       = (raw < minimum) ? raw : minimum;
  assign above_smallest = (raw - smallest == 7'd0) ? 7'd1 : raw - smallest;
  assign provisional    = sign ? $signed({1'b0, above_smallest}) : -$signed({1'b0, above_smallest});

  // capture classes
  // DONE low means a pulse still on the line or a ring latched past full
  // scale, which is saturated whatever the flops hold. A pulse near the
  // lap's length leaves some one-shots too short a gap to rearm, so its word
  // is no thermometer, and a counter at 3 to 6 then marks it saturated.
  always_comb begin
    capture_class = CLASS_CORRUPT;
    code          = '0;
    if (!done) begin
      capture_class = CLASS_SATURATED;
      code          = full_scale;
    end else if (!thermometer) begin
      capture_class = outlived ? CLASS_SATURATED : CLASS_CORRUPT;
      code          = outlived ? full_scale : '0;
    end else if (lap == 3'd7) begin
      capture_class = (samples == '1) ? CLASS_NONE : CLASS_CORRUPT;
    end else if (lap > 3'd2) begin
      capture_class = CLASS_SATURATED;
      code          = full_scale;
    end else if (calibrate) begin
      capture_class = CLASS_VALID;
      code          = provisional;
    end else if (!below_offset) begin
      capture_class = CLASS_VALID;
      code          = sign ? difference : -difference;
    end
  end

endmodule
