// ---------------------------------------------------------------------------
// blare_tdc_decode.sv   TDC samplers to signed mid-tread code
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
  output logic signed [7:0] code
);

  logic [15:0]       hot;
  logic [3:0]        position;
  logic [6:0]        raw;
  logic signed [7:0] difference;
  logic              saturated;

  // one-of-N, furthest sampler set
  for (genvar i = 0; i < 16; i++) begin : g_hot
    assign hot[i] = samples[i] & ~samples[(i + 1) % 16];
  end

  // fat-tree encoder
  assign position[0] = |(hot & 16'hAAAA);
  assign position[1] = |(hot & 16'hCCCC);
  assign position[2] = |(hot & 16'hF0F0);
  assign position[3] = |(hot & 16'hFF00);

  assign raw        = {lap, position};
  assign difference = $signed({1'b0, raw}) - $signed({2'b00, offset});

  // A set DONE with LAP at 3 or more cannot occur in a good conversion. It is
  // treated as out of range, so a corrupt lap count never yields a small code.
  assign saturated = !done || (lap >= 3'd3);

  always_comb begin
    if (saturated)
      code = sign ? 8'(FULL_SCALE) : -8'(FULL_SCALE);
    else
      code = sign ? difference : -difference;
  end

endmodule
