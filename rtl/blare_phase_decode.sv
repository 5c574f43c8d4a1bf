// ---------------------------------------------------------------------------
// blare_phase_decode.sv   Divider PH code to DCO-cycle count
// ---------------------------------------------------------------------------
`timescale 1ps/1ps

module blare_phase_decode (
  input  logic [4:0]        phase,
  input  logic [2:0]        divider_select,
  output logic [4:0]        count,
  output logic              known,
  output logic              usable,
  output logic signed [9:0] code
);

  // PH2..PH0 give the prescaler cycle k and PH4 PH3 the phase p within it,
  // and c = (L(0) + ... + L(k-1) + p - 2) mod N, as in the divider netlist.
  function automatic logic [5:0] cycle_length(input logic [2:0] k, input logic [2:0] ratio_select);
    logic s0, s1, s2;
    s0 = ratio_select == 3'd1 || ratio_select == 3'd3;
    s1 = ratio_select == 3'd2 || ratio_select == 3'd3;
    s2 = ratio_select == 3'd4;
    return 6'd2 + 6'(s0 && k == 3'd1) + 6'(s1 && (k == 3'd3 || k == 3'd6))
                + 6'(s2 && (k == 3'd1 || k == 3'd3 || k == 3'd4 || k == 3'd6));
  endfunction

  function automatic logic [5:0] phase_count(input logic [4:0] ph, input logic [2:0] ratio_select);
    logic [2:0] k;
    logic [1:0] p;
    logic       in_table;
    logic [5:0] total;
    logic [5:0] modulus;
    in_table = 1'b1;
    case (ph[2:0])
      3'd7:    k = 3'd0;
      3'd1:    k = 3'd1;
      3'd2:    k = 3'd2;
      3'd4:    k = 3'd3;
      3'd5:    k = 3'd4;
      3'd3:    k = 3'd5;
      3'd0:    k = 3'd6;
      default: begin k = 3'd0; in_table = 1'b0; end
    endcase
    case (ph[4:3])
      2'b00:   p = 2'd0;
      2'b11:   p = 2'd1;
      2'b01:   p = 2'd2;
      default: begin p = 2'd0; in_table = 1'b0; end
    endcase
    if (6'(p) >= cycle_length(k, ratio_select))
      in_table = 1'b0;
    total = 6'(p);
    for (int j = 0; j < 7; j++)
      if (3'(j) < k)
        total = total + cycle_length(3'(j), ratio_select);
    modulus = 6'd14 + 6'(ratio_select);
    total = (total >= 6'd2) ? total - 6'd2 : total + modulus - 6'd2;
    if (total >= modulus)
      total = total - modulus;
    return {in_table, total[4:0]};
  endfunction

  logic [5:0]        decoded;
  logic [5:0]        ratio;
  logic signed [6:0] cycles_late;

  assign decoded = phase_count(phase, divider_select);
  assign ratio   = 6'd14 + 6'(divider_select);
  assign count   = decoded[4:0];
  assign known   = decoded[5];

  // filter drive
  // A late FB has c near N and an early one c just above 0. One DCO cycle
  // counts 64 LSB, near the 80 LSB of a 5 GHz cycle, clipped to +-511.
  assign cycles_late = (6'(count) > (ratio >> 1)) ? 7'(ratio) - 7'(count) : -7'(count);
  assign usable      = known && count != 5'd0;
  assign code        = (cycles_late >= 7'sd8) ? 10'sd511 : (cycles_late <= -7'sd8) ? -10'sd511 :
                       10'(cycles_late) <<< 6;

endmodule
