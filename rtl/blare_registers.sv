// ---------------------------------------------------------------------------
// blare_registers.sv   Control registers and status read-back
// ---------------------------------------------------------------------------
`timescale 1ps/1ps

module blare_registers (
  input  logic        clock,
  input  logic        reset_n,
  input  logic        write,
  input  logic [4:0]  address,
  // No register is wider than 23 bits, and the bus bits above are ignored.
  /* verilator lint_off UNUSEDSIGNAL */
  input  logic [31:0] write_data,
  /* verilator lint_on UNUSEDSIGNAL */
  output logic [31:0] read_data,

  // control
  output logic        start,
  output logic [1:0]  mode,
  output logic        dco_enable,
  output logic        divider_release,
  output logic        trim_enable,
  output logic        crossing_enable,
  output logic [2:0]  divider_select,
  output logic [4:0]  coarse_preset,
  output logic [7:0]  medium_preset,
  output logic [22:0] fine_start,
  output logic [17:0] kp,
  output logic [17:0] ki,
  output logic [21:0] medium_step,
  output logic [5:0]  offset,
  output logic [9:0]  lock_cycles,
  output logic [5:0]  lock_bound,
  output logic [5:0]  loss_bound,
  output logic [4:0]  missed_limit,
  output logic [9:0]  start_delay,
  output logic [17:0] kp_start,
  output logic [17:0] ki_start,
  output logic [21:0] step_bound,
  output logic [6:0]  trim_level,
  output logic [6:0]  units_per_lsb,
  output logic [16:0] crossing_step,

  // status
  input  logic [3:0]  state,
  input  logic [2:0]  failure,
  input  logic        lock,
  input  logic        loss_of_lock,
  input  logic        rail,
  input  logic        trimmed,
  input  logic [11:0] g_measured,
  input  logic [21:0] r_measured,
  input  logic [17:0] kp_used,
  input  logic [17:0] ki_used,
  input  logic [5:0]  offset_used,
  input  logic [15:0] count_valid,
  input  logic [15:0] count_saturated,
  input  logic [15:0] count_none,
  input  logic [15:0] count_corrupt,
  input  logic [6:0]  trim_level_used
);

  // ---------------------------------------------------------------------------
  // Address map
  // ---------------------------------------------------------------------------
  localparam logic [4:0] CONTROL         = 5'd0;
  localparam logic [4:0] DIVIDER_SELECT  = 5'd1;
  localparam logic [4:0] COARSE          = 5'd2;
  localparam logic [4:0] MEDIUM          = 5'd3;
  localparam logic [4:0] FINE_START      = 5'd4;
  localparam logic [4:0] KP              = 5'd5;
  localparam logic [4:0] KI              = 5'd6;
  localparam logic [4:0] MEDIUM_STEP     = 5'd7;
  localparam logic [4:0] OFFSET          = 5'd8;
  localparam logic [4:0] LOCK_CYCLES     = 5'd9;
  localparam logic [4:0] LOCK_BOUND      = 5'd10;
  localparam logic [4:0] LOSS_BOUND      = 5'd11;
  localparam logic [4:0] MISSED_LIMIT    = 5'd12;
  localparam logic [4:0] START_DELAY     = 5'd13;
  localparam logic [4:0] KP_START        = 5'd14;
  localparam logic [4:0] KI_START        = 5'd15;
  localparam logic [4:0] STEP_BOUND      = 5'd16;
  localparam logic [4:0] TRIM_LEVEL      = 5'd17;
  localparam logic [4:0] UNITS_PER_LSB   = 5'd18;
  localparam logic [4:0] CROSSING_STEP   = 5'd19;
  localparam logic [4:0] STATUS          = 5'd20;
  localparam logic [4:0] G_MEASURED      = 5'd21;
  localparam logic [4:0] R_MEASURED      = 5'd22;
  localparam logic [4:0] KP_USED         = 5'd23;
  localparam logic [4:0] KI_USED         = 5'd24;
  localparam logic [4:0] OFFSET_USED     = 5'd25;
  localparam logic [4:0] COUNT_VALID     = 5'd26;
  localparam logic [4:0] COUNT_SATURATED = 5'd27;
  localparam logic [4:0] COUNT_NONE      = 5'd28;
  localparam logic [4:0] COUNT_CORRUPT   = 5'd29;
  localparam logic [4:0] TRIM_LEVEL_USED = 5'd30;

  // ---------------------------------------------------------------------------
  // Writable registers
  // ---------------------------------------------------------------------------
  // Reset leaves the loop stopped, the DCO off and the divider held, with
  // mid codes and the default gains ready for a start.
  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      start           <= 1'b0;
      mode            <= 2'd0;
      dco_enable      <= 1'b0;
      divider_release <= 1'b0;
      trim_enable     <= 1'b1;
      crossing_enable <= 1'b1;
      divider_select  <= 3'd2;
      coarse_preset   <= 5'd16;
      medium_preset   <= 8'd128;
      fine_start      <= 23'd2097152;
      kp              <= 18'd17920;
      ki              <= 18'd210;
      medium_step     <= 22'd1310720;
      offset          <= 6'd6;
      lock_cycles     <= 10'd64;
      lock_bound      <= 6'd4;
      loss_bound      <= 6'd24;
      missed_limit    <= 5'd4;
      start_delay     <= 10'd0;
      kp_start        <= 18'd10000;
      ki_start        <= 18'd320;
      step_bound      <= 22'd65536;
      trim_level      <= 7'd48;
      units_per_lsb   <= 7'd64;
      crossing_step   <= 17'd25600;
    end else if (write) begin
      case (address)
        CONTROL: begin
          start           <= write_data[0];
          mode            <= write_data[2:1];
          dco_enable      <= write_data[3];
          divider_release <= write_data[4];
          trim_enable     <= write_data[5];
          crossing_enable <= write_data[6];
        end
        DIVIDER_SELECT: divider_select <= write_data[2:0];
        COARSE:         coarse_preset  <= write_data[4:0];
        MEDIUM:         medium_preset  <= write_data[7:0];
        FINE_START:     fine_start     <= write_data[22:0];
        KP:             kp             <= write_data[17:0];
        KI:             ki             <= write_data[17:0];
        MEDIUM_STEP:    medium_step    <= write_data[21:0];
        OFFSET:         offset         <= write_data[5:0];
        LOCK_CYCLES:    lock_cycles    <= write_data[9:0];
        LOCK_BOUND:     lock_bound     <= write_data[5:0];
        LOSS_BOUND:     loss_bound     <= write_data[5:0];
        MISSED_LIMIT:   missed_limit   <= write_data[4:0];
        START_DELAY:    start_delay    <= write_data[9:0];
        KP_START:       kp_start       <= write_data[17:0];
        KI_START:       ki_start       <= write_data[17:0];
        STEP_BOUND:     step_bound     <= write_data[21:0];
        TRIM_LEVEL:     trim_level     <= write_data[6:0];
        UNITS_PER_LSB:  units_per_lsb  <= write_data[6:0];
        CROSSING_STEP:  crossing_step  <= write_data[16:0];
        default: ;
      endcase
    end
  end

  // ---------------------------------------------------------------------------
  // Read-back
  // ---------------------------------------------------------------------------
  always_comb begin
    case (address)
      CONTROL:         read_data = 32'({crossing_enable, trim_enable, divider_release, dco_enable, mode, start});
      DIVIDER_SELECT:  read_data = 32'(divider_select);
      COARSE:          read_data = 32'(coarse_preset);
      MEDIUM:          read_data = 32'(medium_preset);
      FINE_START:      read_data = 32'(fine_start);
      KP:              read_data = 32'(kp);
      KI:              read_data = 32'(ki);
      MEDIUM_STEP:     read_data = 32'(medium_step);
      OFFSET:          read_data = 32'(offset);
      LOCK_CYCLES:     read_data = 32'(lock_cycles);
      LOCK_BOUND:      read_data = 32'(lock_bound);
      LOSS_BOUND:      read_data = 32'(loss_bound);
      MISSED_LIMIT:    read_data = 32'(missed_limit);
      START_DELAY:     read_data = 32'(start_delay);
      KP_START:        read_data = 32'(kp_start);
      KI_START:        read_data = 32'(ki_start);
      STEP_BOUND:      read_data = 32'(step_bound);
      TRIM_LEVEL:      read_data = 32'(trim_level);
      UNITS_PER_LSB:   read_data = 32'(units_per_lsb);
      CROSSING_STEP:   read_data = 32'(crossing_step);
      STATUS:          read_data = 32'({trimmed, rail, loss_of_lock, lock, 1'b0, failure, state});
      G_MEASURED:      read_data = 32'(g_measured);
      R_MEASURED:      read_data = 32'(r_measured);
      KP_USED:         read_data = 32'(kp_used);
      KI_USED:         read_data = 32'(ki_used);
      OFFSET_USED:     read_data = 32'(offset_used);
      COUNT_VALID:     read_data = 32'(count_valid);
      COUNT_SATURATED: read_data = 32'(count_saturated);
      COUNT_NONE:      read_data = 32'(count_none);
      COUNT_CORRUPT:   read_data = 32'(count_corrupt);
      TRIM_LEVEL_USED: read_data = 32'(trim_level_used);
      default:         read_data = '0;
    endcase
  end

endmodule
