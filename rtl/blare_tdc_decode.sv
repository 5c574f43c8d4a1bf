// ---------------------------------------------------------------------------
// blare_tdc_decode.sv   TDC capture to class and signed code
// ---------------------------------------------------------------------------
`timescale 1ps/1ps

module blare_tdc_decode #(
  parameter int FULL_SCALE = 48
) (
  input  logic              sign,
  input  logic [15:0]       samples,
  input  logic [2:0]        lap,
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

  logic [15:0]       hot;
  logic              one_group;
  logic [3:0]        position;
  logic              below_offset;
  logic signed [7:0] difference;
  logic signed [7:0] full_scale;
  logic [6:0]        smallest;
  logic [6:0]        above_smallest;
  logic signed [7:0] provisional;

  // one-of-N, end of each group of set samplers
  for (genvar i = 0; i < 16; i++) begin : g_hot
    assign hot[i] = samples[i] & ~samples[(i + 1) % 16];
  end

  // Exactly one group ends. No sampler set and all sixteen set both give no
  // end, and two or more groups give several.
  assign one_group = (hot != '0) && ((hot & (hot - 16'd1)) == '0);

  // fat-tree encoder
  assign position[0] = |(hot & 16'hAAAA);
  assign position[1] = |(hot & 16'hCCCC);
  assign position[2] = |(hot & 16'hF0F0);
  assign position[3] = |(hot & 16'hFF00);

  assign raw          = {lap[2:0], position};

  // one group in the first three laps, whatever the offset
  assign converted    = one_group && lap <= 3'd2 && done;

  assign below_offset = raw < {1'b0, offset};
  assign difference   = $signed({1'b0, raw}) - $signed({2'b00, offset});
  assign full_scale   = sign ? 8'(FULL_SCALE) : -8'(FULL_SCALE);

  // Before the trim the code is sign max(raw - m, 1), m the smallest raw
  // code so far, so the phase keeps crossing zero whatever the register.
  assign smallest       = (raw < minimum) ? raw : minimum;
  assign above_smallest = (raw - smallest == 7'd0) ? 7'd1 : raw - smallest;
  assign provisional    = sign ? $signed({1'b0, above_smallest}) : -$signed({1'b0, above_smallest});

  // capture classes
  // A ring latched past full scale stops the line and leaves every sampler
  // clear with DONE set, so that word is saturated, never a small code.
  always_comb begin
    capture_class = CLASS_CORRUPT;
    code          = '0;
    if (lap == 3'd7) begin
      capture_class = CLASS_NONE;
    end else if (done != (lap <= 3'd2)) begin
      capture_class = CLASS_CORRUPT;
    end else if (lap == 3'd3 || lap == 3'd4) begin
      capture_class = CLASS_SATURATED;
      code          = full_scale;
    end else if (lap > 3'd2) begin
      capture_class = CLASS_CORRUPT;
    end else if (samples == '0) begin
      capture_class = CLASS_SATURATED;
      code          = full_scale;
    end else if (one_group && calibrate) begin
      capture_class = CLASS_VALID;
      code          = provisional;
    end else if (one_group && !below_offset) begin
      capture_class = CLASS_VALID;
      code          = sign ? difference : -difference;
    end
  end

endmodule
