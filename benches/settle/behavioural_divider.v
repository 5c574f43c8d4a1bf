// ---------------------------------------------------------------------------
// behavioural_divider.v   Behavioural feedback divider with phase capture
// ---------------------------------------------------------------------------
`timescale 1ps/1fs

module behavioural_divider (
  input  wire [2:0] sense,
  output wire [5:0] drive
);

  // ---------------------------------------------------------------------------
  // Parameters
  // ---------------------------------------------------------------------------
  // The settle bench writes LAST_COUNT (the ratio less one), PHASE_CODES and
  // HOLD_CODE into the header at each corner. PHASE_CODES holds the PH code of count c in bits 5c + 4
  // down to 5c, from the transistor divider's state map at the same swallow
  // count. The model has no delays, because the co-simulation cannot roll
  // back a rejected time step. The deck adds the fitted TC and PH delays in
  // XSPICE buffers after it.
  `include "divider_fit.vh"

  // ---------------------------------------------------------------------------
  // Inputs
  // ---------------------------------------------------------------------------
  // Element k of each list is bit (width - 1 - k) of its port.
  wire clock     = sense[2];
  wire reference = sense[1];
  wire rstb      = sense[0];

  // ---------------------------------------------------------------------------
  // Restart
  // ---------------------------------------------------------------------------
  // RSTB low holds the count at 0 with TC low, as the transistor divider
  // holds it. After RSTB rises, the first falling clock edge that finds REF
  // high arms the release, the next rising edge is count 1, and retime
  // launches FB on the edge that returns the count to 0, a ratio later.
  reg       held  = 1'b1;
  reg       armed = 1'b0;
  reg [4:0] count = 5'd0;

  always @(negedge clock or negedge rstb)
    if (!rstb)
      armed <= 1'b0;
    else if (held && reference)
      armed <= 1'b1;

  // ---------------------------------------------------------------------------
  // Counter
  // ---------------------------------------------------------------------------
  always @(posedge clock or negedge rstb)
    if (!rstb) begin
      held  <= 1'b1;
      count <= 5'd0;
    end else if (held) begin
      if (armed) begin
        held  <= 1'b0;
        count <= 5'd1;
      end
    end else
      count <= (count == LAST_COUNT) ? 5'd0 : count + 5'd1;

  wire terminal = !held && (count == LAST_COUNT);

  // ---------------------------------------------------------------------------
  // Phase capture
  // ---------------------------------------------------------------------------
  // PH takes the count left by the last rising edge on the first falling
  // clock edge after REF rises, and the hold code while the count is held.
  reg       requested = 1'b0;
  reg       served    = 1'b0;
  reg [4:0] phase     = HOLD_CODE;

  always @(posedge reference)
    requested <= !requested;

  always @(negedge clock)
    if (requested != served) begin
      served <= requested;
      phase  <= held ? HOLD_CODE : PHASE_CODES[5 * count +: 5];
    end

  // ---------------------------------------------------------------------------
  // Outputs
  // ---------------------------------------------------------------------------
  assign drive = {terminal, phase[0], phase[1], phase[2], phase[3], phase[4]};

endmodule
