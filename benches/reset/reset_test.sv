// ---------------------------------------------------------------------------
// reset_test.sv   Reset of the logic from unknown inputs
// ---------------------------------------------------------------------------
`timescale 1ps/1ps

`define CHECK(k, name) if ($isunknown(name)) flag(k, `"name`", when);

module reset_test;

  localparam int ROUNDS        = 16;
  localparam int RESET_EDGES   = 4;
  localparam int RELEASE_EDGES = 4;
  localparam int OUTPUTS       = 32;

  // ---------------------------------------------------------------------------
  // Logic and wrapper
  // ---------------------------------------------------------------------------
  logic               ckr;
  logic               reset_n;
  logic               sign;
  logic [15:0]        samples;
  logic [3:0]         laps;
  logic               done;
  logic [4:0]         phase;
  logic [3:0]         wrap;
  logic               register_clock;
  logic               register_reset_n;
  logic               register_write;
  logic [4:0]         register_address;
  logic [31:0]        register_write_data;

  logic [31:0]        register_read_data;
  logic               enable;
  logic [4:0]         coarse_code;
  logic [7:0]         medium_code;
  logic [63:0]        fine_thermometer;
  logic [2:0]         select;
  logic               divider_reset_n;
  logic [5:0]         trim_thermometer;
  logic signed [7:0]  code;
  logic [1:0]         capture_class;
  logic [6:0]         fine_code;
  logic               rail;
  logic               lock;
  logic               loss_of_lock;
  logic [3:0]         state;
  logic [2:0]         failure;
  logic [11:0]        g_measured;
  logic [21:0]        r_measured;
  logic [17:0]        kp_used;
  logic [17:0]        ki_used;
  logic [5:0]         offset_used;
  logic               trimmed;
  logic [6:0]         trim_level;
  logic [2:0]         trim_units;
  logic [15:0]        count_valid;
  logic [15:0]        count_saturated;
  logic [15:0]        count_none;
  logic [15:0]        count_corrupt;

  logic [31:0]        sense;
  logic               reset_sense;
  logic [26:0]        drive_0;
  logic [26:0]        drive_1;
  logic [26:0]        drive_2;
  logic [26:0]        drive_3;

  blare_logic logic_top (.*);

  blare_cosim wrapper (
    .sense       (sense),
    .reset_sense (reset_sense),
    .drive_0 (drive_0),
    .drive_1 (drive_1),
    .drive_2 (drive_2),
    .drive_3 (drive_3)
  );

  // ---------------------------------------------------------------------------
  // Levels
  // ---------------------------------------------------------------------------
  integer seed = 1;
  bit     unknown [OUTPUTS];
  int     unknown_count = 0;

  // each input is unknown or a random level, half the time each
  function automatic logic [31:0] level(input bit allow_unknown);
    logic [31:0] value;
    value = $random(seed);
    if (allow_unknown && value[31])
      return 'x;
    return $random(seed);
  endfunction

  task automatic scramble(input bit allow_unknown);
    sign                = level(allow_unknown);
    samples             = level(allow_unknown);
    laps                = level(allow_unknown);
    done                = level(allow_unknown);
    phase               = level(allow_unknown);
    wrap                = level(allow_unknown);
    register_address    = level(allow_unknown);
    register_write_data = level(allow_unknown);
    register_write      = allow_unknown ? level(1) : 1'b0;
    sense               = level(allow_unknown);
    reset_sense         = reset_n;
  endtask

  task automatic flag(input int k, input string name, input string when);
    if (!unknown[k]) begin
      unknown[k] = 1'b1;
      unknown_count++;
      $display("reset_test: unknown %s %s", name, when);
    end
  endtask

  task automatic check(input string when);
    `CHECK(0, register_read_data)
    `CHECK(1, enable)
    `CHECK(2, coarse_code)
    `CHECK(3, medium_code)
    `CHECK(4, fine_thermometer)
    `CHECK(5, select)
    `CHECK(6, divider_reset_n)
    `CHECK(7, code)
    `CHECK(8, capture_class)
    `CHECK(9, fine_code)
    `CHECK(10, rail)
    `CHECK(11, lock)
    `CHECK(12, loss_of_lock)
    `CHECK(13, state)
    `CHECK(14, failure)
    `CHECK(15, g_measured)
    `CHECK(16, r_measured)
    `CHECK(17, kp_used)
    `CHECK(18, ki_used)
    `CHECK(19, offset_used)
    `CHECK(20, trimmed)
    `CHECK(21, count_valid)
    `CHECK(22, count_saturated)
    `CHECK(23, count_none)
    `CHECK(24, count_corrupt)
    `CHECK(25, drive_0)
    `CHECK(26, drive_1)
    `CHECK(27, drive_2)
    `CHECK(28, drive_3)
    `CHECK(29, trim_thermometer)
    `CHECK(30, trim_level)
    `CHECK(31, trim_units)
  endtask

  // ---------------------------------------------------------------------------
  // Rounds
  // ---------------------------------------------------------------------------
  // Each round holds both resets low while every other input, the clocks
  // included, takes unknown or random levels, then releases them with known
  // random inputs and checks every output at release and after four CKR
  // edges with the register port idle.
  initial begin
    string when;
    if (!$value$plusargs("seed=%d", seed))
      seed = 1;
    for (int round = 0; round < ROUNDS; round++) begin
      reset_n          = 1'b0;
      register_reset_n = 1'b0;
      for (int k = 0; k < RESET_EDGES; k++) begin
        scramble(1);
        ckr            = (k == 0) ? 1'bx : 1'(k);
        register_clock = (k == 1) ? 1'bx : 1'(k + 1);
        #400;
      end

      scramble(0);
      ckr            = 1'b0;
      register_clock = 1'b0;
      #400;
      register_reset_n = 1'b1;
      #100;
      reset_n = 1'b1;
      reset_sense = 1'b1;
      #400;
      when = $sformatf("at release in round %0d", round);
      check(when);

      for (int k = 0; k < RELEASE_EDGES; k++) begin
        scramble(0);
        ckr = 1'b1;
        sense[31] = 1'b0;
        #1600;
        ckr = 1'b0;
        sense[31] = 1'b1;
        #1600;
        when = $sformatf("after %0d CKR edges in round %0d", k + 1, round);
        check(when);
      end
    end
    $display("reset_test: outputs %0d unknown %0d", OUTPUTS, unknown_count);
    $finish;
  end

endmodule
