// ---------------------------------------------------------------------------
// blare_lock_detect.sv   Lock and sticky loss-of-lock flags
// ---------------------------------------------------------------------------
`timescale 1ps/1ps

module blare_lock_detect (
  input  logic              clock,
  input  logic              reset_n,
  input  logic              run,
  input  logic              take,
  input  logic signed [7:0] code,
  input  logic [1:0]        capture_class,
  input  logic [9:0]        lock_cycles,
  input  logic [5:0]        lock_bound,
  input  logic [5:0]        loss_bound,
  input  logic [4:0]        missed_limit,
  output logic              lock,
  output logic              loss_of_lock,
  output logic [9:0]        near_count
);

  localparam logic [1:0] CLASS_VALID     = 2'd0;
  localparam logic [1:0] CLASS_SATURATED = 2'd1;
  localparam int         WINDOW          = 16;

  logic [7:0]        magnitude;
  logic              valid;
  logic              saturated;
  logic              near_zero;
  logic              beyond_loss;
  logic [9:0]        count;
  logic [9:0]        count_next;
  logic [WINDOW-2:0] missed;
  logic [WINDOW-1:0] missed_next;
  logic [4:0]        missed_count;
  logic              lost;

  assign near_count  = count;
  assign magnitude   = code[7] ? 8'(-code) : 8'(code);
  assign valid       = capture_class == CLASS_VALID;
  assign saturated   = capture_class == CLASS_SATURATED;
  assign near_zero   = valid && magnitude <= {2'b00, lock_bound};
  assign beyond_loss = saturated || (valid && magnitude > {2'b00, loss_bound});

  // consecutive captures inside the lock bound
  always_comb begin
    if (!near_zero)
      count_next = '0;
    else if (count == '1)
      count_next = count;
    else
      count_next = count + 10'd1;
  end

  // missed conversions, no conversion or corrupt, in the last sixteen
  assign missed_next  = {missed, !valid && !saturated};
  assign missed_count = 5'($countones(missed_next));
  assign lost         = lock && (beyond_loss || missed_count >= missed_limit);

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
    end else if (take) begin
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
