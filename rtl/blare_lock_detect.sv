// ---------------------------------------------------------------------------
// blare_lock_detect.sv   Lock and sticky loss-of-lock flags
// ---------------------------------------------------------------------------
`timescale 1ps/1ps

module blare_lock_detect (
  input  logic              clock,
  input  logic              reset_n,
  input  logic              run,
  input  logic signed [7:0] code,
  input  logic              done,
  input  logic [9:0]        lock_cycles,
  output logic              lock,
  output logic              loss_of_lock
);

  localparam int LOCK_BOUND   = 4;
  localparam int LOSS_BOUND   = 24;
  localparam int WINDOW       = 16;
  localparam int MISSED_LIMIT = 4;

  logic [7:0]        magnitude;
  logic              near_zero;
  logic [9:0]        count;
  logic [9:0]        count_next;
  logic [WINDOW-2:0] missed;
  logic [WINDOW-1:0] missed_next;
  logic              lost;

  assign magnitude = code[7] ? 8'(-code) : 8'(code);
  assign near_zero = magnitude <= 8'(LOCK_BOUND);

  // consecutive cycles inside the lock bound
  always_comb begin
    if (!near_zero)
      count_next = '0;
    else if (count == '1)
      count_next = count;
    else
      count_next = count + 10'd1;
  end

  // Cycles with DONE low carry a full-scale code, so they count only in the
  // missed-conversion window and never as a large error.
  assign missed_next = {missed[WINDOW-2:0], !done};
  assign lost = lock && ((done && magnitude > 8'(LOSS_BOUND)) ||
                         ($countones(missed_next) >= MISSED_LIMIT));

  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      count        <= '0;
      missed       <= '0;
      lock         <= 1'b0;
      loss_of_lock <= 1'b0;
    end else if (!run) begin
      count        <= '0;
      missed       <= '0;
      lock         <= 1'b0;
      loss_of_lock <= 1'b0;
    end else begin
      count  <= count_next;
      missed <= missed_next[WINDOW-2:0];
      if (lost) begin
        lock         <= 1'b0;
        loss_of_lock <= 1'b1;
      end else if (near_zero && count_next >= lock_cycles) begin
        lock <= 1'b1;
      end
    end
  end

endmodule
