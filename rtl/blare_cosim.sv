// ---------------------------------------------------------------------------
// blare_cosim.sv   ngspice d_cosim wrapper of the loop logic
// ---------------------------------------------------------------------------
`timescale 1ps/1ps

module blare_cosim (
  input  logic [31:0] sense,
  input  logic        reset_sense,

  // The 108 output elements leave through four ports of 27 bits. The
  // ngspice co-simulation shims cannot carry a port wider than 32 bits, and
  // under Verilator the declared order holds only within one width class.
  output logic [26:0] drive_0,
  output logic [26:0] drive_1,
  output logic [26:0] drive_2,
  output logic [26:0] drive_3
);

  localparam int IN_LAST  = 31;
  localparam int OUT_LAST = 107;

  // ---------------------------------------------------------------------------
  // Presets
  // ---------------------------------------------------------------------------
  // Defaults hold the loop open at mid codes with the DCO and divider running.
  // Each can be replaced from the d_cosim model line, sim_args=["blare_cosim.vvp"
  // "+medium=131" ...], as a decimal integer in the register's own units.
  logic [2:0]  divider_select  = 3'd2;
  logic [4:0]  coarse_preset   = 5'd16;
  logic [7:0]  medium_preset   = 8'd128;
  logic [22:0] fine_start      = 23'd2097152;
  logic [17:0] kp              = 18'd17920;
  logic [17:0] ki              = 18'd210;
  logic [21:0] medium_step     = 22'd1310720;
  logic [5:0]  offset          = 6'd6;
  logic [9:0]  lock_cycles     = 10'd64;
  logic [5:0]  lock_bound      = 6'd4;
  logic [5:0]  loss_bound      = 6'd24;
  logic [4:0]  missed_limit    = 5'd4;
  logic        loop_enable     = 1'b0;
  logic        dco_enable      = 1'b1;
  logic        divider_release = 1'b1;
  logic [9:0]  loop_start      = 10'd0;
  logic        sequencer       = 1'b0;
  logic        trim            = 1'b1;
  logic [17:0] kp_start        = 18'd10000;
  logic [17:0] ki_start        = 18'd320;
  logic [21:0] step_bound      = 22'd65536;
  logic [6:0]  trim_level      = 7'd48;
  logic [6:0]  units_per_lsb   = 7'd64;
  logic [16:0] crossing_step   = 17'd25600;
  logic        crossing        = 1'b1;

  int unsigned failures = 0;

  function automatic int unsigned preset(input string name, input int unsigned value,
                                         input int unsigned maximum);
    int unsigned given;
    if (!$value$plusargs({name, "=%d"}, given))
      return value;
    if (given > maximum) begin
      $display("blare_cosim: error: %s=%0d is above %0d", name, given, maximum);
      failures++;
      return value;
    end
    return given;
  endfunction

  // ---------------------------------------------------------------------------
  // Register loading
  // ---------------------------------------------------------------------------
  // The presets are written into the logic's registers at time zero, with
  // zero-delay pulses of the register clock, so the DCO sees the preset
  // codes before the first CKR edge, as it did when they were ports.
  localparam int WRITES = 20;

  logic        register_clock      = 1'b0;
  logic        register_reset_n    = 1'b1;
  logic        register_write      = 1'b0;
  logic [4:0]  register_address    = '0;
  logic [31:0] register_write_data = '0;
  logic [4:0]  addresses [WRITES];
  logic [31:0] values    [WRITES];
  logic [1:0]  mode;

  initial begin
    divider_select  = 3'(preset("divider_select", divider_select, 4));
    coarse_preset   = 5'(preset("coarse", coarse_preset, 31));
    medium_preset   = 8'(preset("medium", medium_preset, 255));
    fine_start      = 23'(preset("fine_start", fine_start, 64 << 16));
    kp              = 18'(preset("kp", kp, (1 << 18) - 1));
    ki              = 18'(preset("ki", ki, (1 << 18) - 1));
    medium_step     = 22'(preset("medium_step", medium_step, (1 << 22) - 1));
    offset          = 6'(preset("offset", offset, 63));
    lock_cycles     = 10'(preset("lock_cycles", lock_cycles, 1023));
    lock_bound      = 6'(preset("lock_bound", lock_bound, 63));
    loss_bound      = 6'(preset("loss_bound", loss_bound, 63));
    missed_limit    = 5'(preset("missed_limit", missed_limit, 16));
    loop_enable     = 1'(preset("loop_enable", loop_enable, 1));
    dco_enable      = 1'(preset("dco_enable", dco_enable, 1));
    divider_release = 1'(preset("divider_release", divider_release, 1));
    loop_start      = 10'(preset("loop_start", loop_start, 1023));
    sequencer       = 1'(preset("sequencer", sequencer, 1));
    trim            = 1'(preset("trim", trim, 1));
    kp_start        = 18'(preset("kp_start", kp_start, (1 << 18) - 1));
    ki_start        = 18'(preset("ki_start", ki_start, (1 << 18) - 1));
    step_bound      = 22'(preset("step_bound", step_bound, (1 << 22) - 1));
    trim_level      = 7'(preset("trim_level", trim_level, 96));
    units_per_lsb   = 7'(preset("units_per_lsb", units_per_lsb, 127));
    crossing_step   = 17'(preset("crossing_step", crossing_step, (1 << 17) - 1));
    crossing        = 1'(preset("crossing", crossing, 1));
    $display({"blare_cosim: presets divider_select=%0d coarse=%0d medium=%0d fine_start=%0d",
              " kp=%0d ki=%0d medium_step=%0d offset=%0d lock_cycles=%0d loop_enable=%0d",
              " dco_enable=%0d divider_release=%0d lock_bound=%0d loss_bound=%0d missed_limit=%0d",
              " loop_start=%0d sequencer=%0d trim=%0d kp_start=%0d ki_start=%0d step_bound=%0d",
              " trim_level=%0d units_per_lsb=%0d crossing_step=%0d crossing=%0d"},
             divider_select, coarse_preset, medium_preset, fine_start, kp, ki,
             medium_step, offset, lock_cycles, loop_enable, dco_enable, divider_release,
             lock_bound, loss_bound, missed_limit, loop_start, sequencer, trim, kp_start,
             ki_start, step_bound, trim_level, units_per_lsb, crossing_step, crossing);
    if (failures != 0)
      $fatal(1, "blare_cosim: %0d bad presets", failures);

    // sequencer, closed loop from the presets, or open loop
    mode = sequencer ? 2'd0 : loop_enable ? 2'd1 : 2'd2;

    addresses = '{5'd1, 5'd2, 5'd3, 5'd4, 5'd5, 5'd6, 5'd7, 5'd8, 5'd9, 5'd10, 5'd11, 5'd12,
                  5'd13, 5'd14, 5'd15, 5'd16, 5'd17, 5'd18, 5'd19, 5'd0};
    values    = '{32'(divider_select), 32'(coarse_preset), 32'(medium_preset), 32'(fine_start),
                  32'(kp), 32'(ki), 32'(medium_step), 32'(offset), 32'(lock_cycles),
                  32'(lock_bound), 32'(loss_bound), 32'(missed_limit), 32'(loop_start),
                  32'(kp_start), 32'(ki_start), 32'(step_bound), 32'(trim_level), 32'(units_per_lsb),
                  32'(crossing_step),
                  32'({crossing, trim, divider_release, dco_enable, mode, sequencer | loop_enable})};

    register_reset_n = 1'b0;
    #0 register_reset_n = 1'b1;
    for (int k = 0; k < WRITES; k++) begin
      register_address    = addresses[k];
      register_write_data = values[k];
      register_write      = 1'b1;
      #0 register_clock = 1'b1;
      #0 register_clock = 1'b0;
    end
    register_write = 1'b0;
  end

  // ---------------------------------------------------------------------------
  // Input vector
  // ---------------------------------------------------------------------------
  // Element k of the d_cosim input list is sense[31 - k] for k up to 31 and
  // element 32 is reset_sense, since the 33 elements do not fit one port.
  // Every element but the reset arrives through a kit inverter and is
  // inverted back here, so the logic clocks on the falling edge of element 0.
  logic        ckr;
  logic        reset_n;
  logic        sign;
  logic [15:0] samples;
  logic [3:0]  laps;
  logic        done;
  logic [4:0]  phase;
  logic [3:0]  wrap;

  assign ckr  = ~sense[IN_LAST - 0];
  assign sign = ~sense[IN_LAST - 1];
  for (genvar i = 0; i < 16; i++) begin : g_samples
    assign samples[i] = ~sense[IN_LAST - 2 - i];
  end
  for (genvar i = 0; i < 4; i++) begin : g_laps
    assign laps[i] = ~sense[IN_LAST - 18 - i];
  end
  assign done = ~sense[IN_LAST - 22];
  for (genvar i = 0; i < 5; i++) begin : g_phase
    assign phase[i] = ~sense[IN_LAST - 23 - i];
  end
  for (genvar i = 0; i < 4; i++) begin : g_wrap
    assign wrap[i] = ~sense[IN_LAST - 28 - i];
  end
  assign reset_n = reset_sense;

  // ---------------------------------------------------------------------------
  // Logic
  // ---------------------------------------------------------------------------
  logic              enable;
  logic [4:0]        coarse_code;
  logic [7:0]        medium_code;
  logic [63:0]       fine_thermometer;
  logic [2:0]        select;
  logic              divider_reset_n;
  logic [5:0]        trim_thermometer;
  logic signed [7:0] code;
  logic [1:0]        capture_class;
  logic [6:0]        fine_code;
  logic              rail;
  logic              lock;
  logic              loss_of_lock;

  // Status and counts are read through the register port, which no deck uses.
  /* verilator lint_off UNUSEDSIGNAL */
  logic [31:0]       register_read_data;
  logic [3:0]        state;
  logic [2:0]        failure;
  logic [11:0]       g_measured;
  logic [21:0]       r_measured;
  logic [17:0]       kp_used;
  logic [17:0]       ki_used;
  logic [5:0]        offset_used;
  logic              trimmed;
  logic [6:0]        trim_level_used;
  logic [2:0]        trim_units;
  logic [15:0]       count_valid;
  logic [15:0]       count_saturated;
  logic [15:0]       count_none;
  logic [15:0]       count_corrupt;
  /* verilator lint_on UNUSEDSIGNAL */

  blare_logic logic_top (
    .ckr                 (ckr),
    .reset_n             (reset_n),
    .sign                (sign),
    .samples             (samples),
    .laps                (laps),
    .done                (done),
    .phase               (phase),
    .wrap                (wrap),
    .register_clock      (register_clock),
    .register_reset_n    (register_reset_n),
    .register_write      (register_write),
    .register_address    (register_address),
    .register_write_data (register_write_data),
    .register_read_data  (register_read_data),
    .enable              (enable),
    .coarse_code         (coarse_code),
    .medium_code         (medium_code),
    .fine_thermometer    (fine_thermometer),
    .select              (select),
    .divider_reset_n     (divider_reset_n),
    .trim_thermometer    (trim_thermometer),
    .code                (code),
    .capture_class       (capture_class),
    .fine_code           (fine_code),
    .rail                (rail),
    .lock                (lock),
    .loss_of_lock        (loss_of_lock),
    .state               (state),
    .failure             (failure),
    .g_measured          (g_measured),
    .r_measured          (r_measured),
    .kp_used             (kp_used),
    .ki_used             (ki_used),
    .offset_used         (offset_used),
    .trimmed             (trimmed),
    .trim_level          (trim_level_used),
    .trim_units          (trim_units),
    .count_valid         (count_valid),
    .count_saturated     (count_saturated),
    .count_none          (count_none),
    .count_corrupt       (count_corrupt)
  );

  // ---------------------------------------------------------------------------
  // Output vector
  // ---------------------------------------------------------------------------
  // Element k of the d_cosim output list is drive[107 - k]. Elements 0 to
  // 87 drive kit inverters and carry complements, elements 88 to 107 are
  // observation bits in true polarity.
  logic [OUT_LAST:0] drive;

  assign drive[OUT_LAST - 0] = ~enable;
  for (genvar i = 0; i < 5; i++) begin : g_coarse
    assign drive[OUT_LAST - 1 - i] = ~coarse_code[i];
  end
  for (genvar i = 0; i < 8; i++) begin : g_medium
    assign drive[OUT_LAST - 6 - i] = ~medium_code[i];
  end
  for (genvar i = 0; i < 64; i++) begin : g_fine
    assign drive[OUT_LAST - 14 - i] = ~fine_thermometer[i];
  end
  for (genvar i = 0; i < 3; i++) begin : g_select
    assign drive[OUT_LAST - 78 - i] = ~select[i];
  end
  assign drive[OUT_LAST - 81] = ~divider_reset_n;
  for (genvar i = 0; i < 6; i++) begin : g_trim
    assign drive[OUT_LAST - 82 - i] = ~trim_thermometer[i];
  end
  assign drive[OUT_LAST - 88] = lock;
  assign drive[OUT_LAST - 89] = loss_of_lock;
  for (genvar i = 0; i < 8; i++) begin : g_code
    assign drive[OUT_LAST - 90 - i] = code[i];
  end
  for (genvar i = 0; i < 7; i++) begin : g_fine_code
    assign drive[OUT_LAST - 98 - i] = fine_code[i];
  end
  for (genvar i = 0; i < 2; i++) begin : g_class
    assign drive[OUT_LAST - 105 - i] = capture_class[i];
  end
  assign drive[OUT_LAST - 107] = rail;

  assign drive_0 = drive[107:81];
  assign drive_1 = drive[80:54];
  assign drive_2 = drive[53:27];
  assign drive_3 = drive[26:0];

endmodule
