// ---------------------------------------------------------------------------
// behavioural_divider.v   Behavioural feedback divider with phase capture
// ---------------------------------------------------------------------------
`timescale 1ps/1fs

module behavioural_divider (
  input  wire [2:0] sense,
  output reg  [5:0] drive
);

  // ---------------------------------------------------------------------------
  // Parameters
  // ---------------------------------------------------------------------------
  // The settle bench writes RATIO, TC_RISE_DELAY, TC_FALL_DELAY, PH_DELAY and
  // PHASE_CODES into the header at each corner. PHASE_CODES holds the PH
  // code of count c in bits 5c + 4 down to 5c, from the transistor divider's
  // state map at the same swallow count.
  `include "divider_fit.vh"

  // ---------------------------------------------------------------------------
  // Inputs
  // ---------------------------------------------------------------------------
  // Element k of each list is bit (width - 1 - k) of its port.
  wire clock     = sense[2];
  wire reference = sense[1];
  wire rstb      = sense[0];

  // ---------------------------------------------------------------------------
  // Counter and terminal count
  // ---------------------------------------------------------------------------
  // RSTB low holds the count at 0 with TC low, as the transistor divider
  // holds it. After RSTB rises, the first falling clock edge that finds REF
  // high releases it, the next rising edge is count 1, and retime launches
  // FB on the edge that returns the count to 0, RATIO edges later.
  integer count = 0;
  reg     held = 1'b1;
  reg     armed = 1'b0;
  reg     terminal = 1'b0;
  reg     wanted;

  always @(negedge clock)
    if (rstb && held && reference)
      armed = 1'b1;

  always @(posedge clock) begin
    if (!rstb) begin
      held  = 1'b1;
      armed = 1'b0;
      count = 0;
    end else if (held) begin
      if (armed) begin
        held  = 1'b0;
        count = 1;
      end
    end else
      count = (count + 1) % RATIO;
    wanted = !held && (count == RATIO - 1);
    if (wanted != terminal) begin
      if (wanted)
        #(TC_RISE_DELAY) terminal = 1'b1;
      else
        #(TC_FALL_DELAY) terminal = 1'b0;
    end
  end

  // ---------------------------------------------------------------------------
  // Phase capture
  // ---------------------------------------------------------------------------
  // PH takes the count left by the last rising edge on the first falling
  // clock edge after REF rises, and the hold code while the count is held.
  reg       pending = 1'b0;
  reg [4:0] phase   = 5'd0;
  reg [4:0] captured;

  initial
    phase = HOLD_CODE;

  always @(posedge reference)
    pending = 1'b1;

  always @(negedge clock) begin
    if (pending) begin
      pending = 1'b0;
      captured = held ? HOLD_CODE : PHASE_CODES[5 * count +: 5];
      #(PH_DELAY) phase = captured;
    end
  end

  // ---------------------------------------------------------------------------
  // Outputs
  // ---------------------------------------------------------------------------
  integer i;
  always @* begin
    drive[5] = terminal;
    for (i = 0; i < 5; i = i + 1)
      drive[4 - i] = phase[i];
  end

endmodule
