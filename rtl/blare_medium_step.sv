// ---------------------------------------------------------------------------
// blare_medium_step.sv   Medium step r, re-estimated after each carry
// ---------------------------------------------------------------------------
`timescale 1ps/1ps

module blare_medium_step (
  input  logic               clock,
  input  logic               reset_n,
  input  logic               load,
  input  logic [21:0]        load_step,
  input  logic               track,
  input  logic               update,
  input  logic               carried_up,
  input  logic               carried_down,
  input  logic signed [29:0] control,
  input  logic [21:0]        bound,
  output logic [21:0]        medium_step
);

  localparam int SETTLE = 32;
  localparam int WIDTH  = 30;

  typedef logic signed [WIDTH-1:0] wide_t;

  logic        armed;
  logic        upward;
  logic [4:0]  settled;
  wide_t       control_before;
  wide_t       jump;
  wide_t       change;
  wide_t       limit;
  wide_t       stepped;

  // The fine-code jump that a carry caused is read SETTLE updates after the
  // carry, once the proportional path has taken up the frequency error that
  // a wrong r leaves. r moves half way towards it, by at most the bound.
  assign jump    = upward ? control_before - control : control - control_before;
  assign limit   = wide_t'({1'b0, bound});
  assign change  = (jump - wide_t'({1'b0, medium_step})) >>> 1;
  assign stepped = wide_t'({1'b0, medium_step}) +
                   ((change > limit) ? limit : (change < -limit) ? -limit : change);

  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      medium_step    <= 22'(20) << 16;
      armed          <= 1'b0;
      upward         <= 1'b0;
      settled        <= '0;
      control_before <= '0;
    end else if (load || !track) begin
      if (load)
        medium_step <= load_step;
      armed          <= 1'b0;
      upward         <= 1'b0;
      settled        <= '0;
      control_before <= '0;
    end else if (carried_up || carried_down) begin
      armed          <= 1'b1;
      upward         <= carried_up;
      settled        <= '0;
      control_before <= control;
    end else if (update && armed) begin
      settled <= settled + 5'd1;
      if (settled == 5'(SETTLE - 1)) begin
        armed <= 1'b0;
        if (stepped < 0)
          medium_step <= '0;
        else if (stepped > wide_t'({1'b0, {22{1'b1}}}))
          medium_step <= '1;
        else
          medium_step <= stepped[21:0];
      end
    end
  end

endmodule
