// ---------------------------------------------------------------------------
// blare_offset_trim.sv   Offset from the smallest raw code in lock
// ---------------------------------------------------------------------------
`timescale 1ps/1ps

module blare_offset_trim (
  input  logic       clock,
  input  logic       reset_n,
  input  logic       run,
  input  logic       enable,
  input  logic       take,
  input  logic       lock,
  input  logic       converted,
  input  logic [6:0] raw,
  input  logic [5:0] offset_register,
  output logic [5:0] offset,
  output logic       trimmed
);

  localparam int CYCLES = 256;

  logic [7:0] locked_count;
  logic [6:0] smallest;
  logic [6:0] smallest_next;
  logic [5:0] offset_trimmed;

  // Every raw code is at least the whole part of the offset pulse, so the
  // smallest one seen while the phase dithers about zero is the offset.
  assign smallest_next = (converted && raw < smallest) ? raw : smallest;

  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      locked_count   <= '0;
      smallest       <= '1;
      offset_trimmed <= '0;
      trimmed        <= 1'b0;
    end else if (!run || !enable) begin
      locked_count   <= '0;
      smallest       <= '1;
      offset_trimmed <= '0;
      trimmed        <= 1'b0;
    end else if (!trimmed && take) begin
      if (!lock) begin
        locked_count <= '0;
        smallest     <= '1;
      end else begin
        locked_count <= locked_count + 8'd1;
        smallest     <= smallest_next;
        if (locked_count == 8'(CYCLES - 1) && smallest_next <= 7'd63) begin
          offset_trimmed <= smallest_next[5:0];
          trimmed        <= 1'b1;
        end
      end
    end
  end

  assign offset = trimmed ? offset_trimmed : offset_register;

endmodule
