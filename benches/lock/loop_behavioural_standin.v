// ---------------------------------------------------------------------------
// loop_behavioural_standin.v   Behavioural DCO, divider and TDC stand-ins
// ---------------------------------------------------------------------------
`timescale 1ps/1fs

module loop_behavioural_standin (
  input  wire [20:0] bank_0,
  input  wire [20:0] bank_1,
  input  wire [19:0] bank_2,
  input  wire [19:0] bank_3,
  output reg  [26:0] sense
);

  // ---------------------------------------------------------------------------
  // Parameters
  // ---------------------------------------------------------------------------
  parameter real REF_PERIOD    = 3200.0;
  parameter real FIRST_REF     = 800.0;
  parameter real PHASE_ERROR   = 40.0;
  parameter real LSB           = 2.5;
  parameter real OFFSET_PULSE  = 16.25;
  parameter real CONVERT_TIME  = 1000.0;
  parameter real RESET_START   = 1750.0;
  parameter real ARM_TIME      = 2500.0;
  parameter real CENTRE_HZ     = 4.9996e9;
  parameter real COARSE_HZ     = 250.0e6;
  parameter real MEDIUM_HZ     = 20.0e6;
  parameter real FINE_HZ       = 1.0e6;
  parameter integer FULL_LAPS  = 3;

  // ---------------------------------------------------------------------------
  // Codes from the logic
  // ---------------------------------------------------------------------------
  // The four ports read as one word from its top bit hold the logic's output
  // elements 0 to 81. They are complements meant for kit inverters, so they
  // are inverted back here.
  wire [81:0] bank = ~{bank_0, bank_1, bank_2, bank_3};

  function integer field;
    input integer first;
    input integer width;
    integer i;
    begin
      field = 0;
      for (i = 0; i < width; i = i + 1)
        if (bank[81 - first - i])
          field = field + (1 << i);
    end
  endfunction

  wire        enable     = bank[81];
  wire        rstb       = bank[0];
  wire [2:0]  s          = {bank[1], bank[2], bank[3]};
  wire [31:0] last_count = 32'd13 + {29'd0, s};

  function real frequency;
    input integer dummy;
    integer coarse_code, medium_code, fine_code, j;
    begin
      coarse_code = field(1, 5);
      medium_code = field(6, 8);
      fine_code = 0;
      for (j = 0; j < 64; j = j + 1)
        fine_code = fine_code + bank[81 - 14 - j];
      frequency = CENTRE_HZ + (coarse_code - 16) * COARSE_HZ + (medium_code - 128) * MEDIUM_HZ
                + (fine_code - 32) * FINE_HZ;
    end
  endfunction

  // ---------------------------------------------------------------------------
  // Event schedule
  // ---------------------------------------------------------------------------
  // One process steps from event to event. Edge times are kept as exact reals
  // and each delay is only the gap to the next one, so the femtosecond rounding
  // of the delays never accumulates.
  //
  // REF and CKR are PULSE sources in the deck, and only their schedule is kept
  // here. d_cosim drops an output change that another change follows within
  // its delay, so FB must be the only clock that leaves this model.
  localparam real NEVER = 1.0e30;

  reg        dco = 1'b0;
  reg        fb = 1'b0;
  reg        fb_seen = 1'b0;
  reg        phase_pending = 1'b0;
  reg        sign = 1'b0;
  reg [15:0] samples = 16'd0;
  reg [2:0]  lap = 3'd0;
  reg        done = 1'b0;
  reg [4:0]  phase = 5'd0;
  integer    count = 99;
  integer    phase_count = 0;
  integer    raw, position;
  real       ref_time, fb_time, interval, width, now;
  real       next_ref, next_dco, publish, clear, arm;

  // The DCO starts on the rising edge that gives the first FB, PHASE_ERROR
  // after the first REF edge.
  initial begin
    next_ref = FIRST_REF;
    next_dco = FIRST_REF + PHASE_ERROR;
    publish  = NEVER;
    clear    = NEVER;
    arm      = NEVER;
    ref_time = 0.0;
    fb_time  = 0.0;
    now      = 0.0;
    forever begin
      now = next_ref;
      if (next_dco < now) now = next_dco;
      if (publish < now) now = publish;
      if (clear < now) now = clear;
      if (arm < now) now = arm;
      #(now - $realtime);

      // reference
      if (now == next_ref) begin
        ref_time = now;
        phase_pending = 1'b1;
        publish = now + CONVERT_TIME;
        clear = now + RESET_START;
        arm = now + ARM_TIME;
        next_ref = now + REF_PERIOD;
      end

      // DCO, divider and retime
      if (now == next_dco) begin
        if (dco) begin
          dco = 1'b0;
          next_dco = now + 0.5e12 / frequency(0);
        end else if (!enable) begin
          next_dco = now + 0.5e12 / frequency(0);
        end else begin
          dco = 1'b1;
          next_dco = now + 0.5e12 / frequency(0);
          if (!rstb) begin
            count = 0;
            fb = 1'b0;
          end else begin
            count = (count >= last_count) ? 0 : count + 1;
            fb = (count == 0);
          end
          if (fb && !fb_seen) begin
            fb_seen = 1'b1;
            fb_time = now;
          end
          if (phase_pending) begin
            phase_count = count;
            phase_pending = 1'b0;
          end
        end
      end

      // TDC result, RST and re-arm
      if (now == publish) begin
        interval = fb_time - ref_time;
        if (fb_seen) begin
          sign = interval > 0.0;
          width = (interval > 0.0 ? interval : -interval) + OFFSET_PULSE;
          raw = $rtoi(width / LSB) - 1;
        end else begin
          sign = 1'b1;
          raw = 16 * FULL_LAPS;
        end
        position = raw % 16;
        samples = 16'd1 << position;
        if (raw > 0)
          samples = samples | (16'd1 << ((position + 15) % 16));
        lap = (raw >= 16 * FULL_LAPS) ? 3'(FULL_LAPS) : 3'(raw / 16);
        done = raw < 16 * FULL_LAPS;
        phase = phase_count[4:0];
        publish = NEVER;
      end
      if (now == clear) begin
        sign = 1'b0;
        samples = 16'd0;
        lap = 3'd0;
        done = 1'b0;
        clear = NEVER;
      end
      if (now == arm) begin
        fb_seen = 1'b0;
        arm = NEVER;
      end
    end
  end

  // ---------------------------------------------------------------------------
  // Output vector
  // ---------------------------------------------------------------------------
  // Element k of the output list is sense[26 - k]. Elements 0 to 25 are the
  // logic's input elements 1 to 26, complemented as kit inverters would
  // deliver them, and element 26 is FB.
  integer i;
  always @* begin
    sense[26] = ~sign;
    for (i = 0; i < 16; i = i + 1)
      sense[25 - i] = ~samples[i];
    for (i = 0; i < 3; i = i + 1)
      sense[9 - i] = ~lap[i];
    sense[6] = ~done;
    for (i = 0; i < 5; i = i + 1)
      sense[5 - i] = ~phase[i];
    sense[0] = fb;
  end

endmodule
