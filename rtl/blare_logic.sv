// ---------------------------------------------------------------------------
// blare_logic.sv   Loop logic top: decode, filter, lock
// ---------------------------------------------------------------------------
`timescale 1ps/1ps

module blare_logic (
  input  logic              ckr,
  input  logic              reset_n,

  // TDC and divider
  input  logic              sign,
  input  logic [15:0]       samples,
  input  logic [2:0]        lap,
  input  logic              done,
  input  logic [4:0]        phase,

  // presets
  input  logic [2:0]        divider_select,
  input  logic [4:0]        coarse_preset,
  input  logic [7:0]        medium_preset,
  input  logic [22:0]       fine_start,
  input  logic [17:0]       kp,
  input  logic [17:0]       ki,
  input  logic [21:0]       medium_step,
  input  logic [5:0]        offset,
  input  logic [9:0]        lock_cycles,
  input  logic [5:0]        lock_bound,
  input  logic [5:0]        loss_bound,
  input  logic [4:0]        missed_limit,
  input  logic              loop_enable,
  input  logic              dco_enable,
  input  logic              divider_release,

  // DCO and divider
  output logic              enable,
  output logic [4:0]        coarse_code,
  output logic [7:0]        medium_code,
  output logic [63:0]       fine_thermometer,
  output logic [2:0]        select,
  output logic              divider_reset_n,

  // observation
  output logic signed [7:0] code,
  output logic [1:0]        capture_class,
  output logic [6:0]        fine_code,
  output logic              rail,
  output logic              lock,
  output logic              loss_of_lock,

  // capture counts
  output logic [15:0]       count_valid,
  output logic [15:0]       count_saturated,
  output logic [15:0]       count_none,
  output logic [15:0]       count_corrupt
);

  localparam logic [1:0] CLASS_VALID     = 2'd0;
  localparam logic [1:0] CLASS_SATURATED = 2'd1;
  localparam logic [1:0] CLASS_NONE      = 2'd2;
  localparam logic [1:0] CLASS_CORRUPT   = 2'd3;

  logic              sign_held;
  logic [15:0]       samples_held;
  logic [2:0]        lap_held;
  logic              done_held;
  // PH is registered for the band search, which this build does not yet hold.
  /* verilator lint_off UNUSEDSIGNAL */
  logic [4:0]        phase_held;
  /* verilator lint_on UNUSEDSIGNAL */
  logic              running;
  logic              primed;
  logic              take;
  logic              update;
  logic [1:0]        class_now;
  logic signed [7:0] code_now;

  // Loop latency. REF rises at t = 0 and starts a conversion. CKR rises at
  // 0.5 Tref and the input register below takes SIGN, Q, LAP, DONE and PH.
  // The code is decoded and filtered within the cycle, and the new medium
  // and fine codes are registered on the next CKR edge, at 1.5 Tref. A REF
  // edge therefore moves the DCO codes exactly 1.5 reference cycles later,
  // plus the clock-to-output delay. The first CKR edge with loop_enable high
  // only starts the loop, and the capture it takes is ignored, so the first
  // update comes two edges after it.

  // input register
  always_ff @(posedge ckr or negedge reset_n) begin
    if (!reset_n) begin
      sign_held    <= 1'b0;
      samples_held <= '0;
      lap_held     <= '0;
      done_held    <= 1'b0;
      phase_held   <= '0;
      running      <= 1'b0;
      primed       <= 1'b0;
    end else begin
      sign_held    <= sign;
      samples_held <= samples;
      lap_held     <= lap;
      done_held    <= done;
      phase_held   <= phase;
      running      <= loop_enable;
      primed       <= running;
    end
  end

  // No TDC reset precedes the capture taken on the edge that starts the
  // loop, after reset release or after loop_enable rises. The filter, the
  // lock detector and the counts all skip it.
  assign take   = running && primed;
  assign update = take && (class_now == CLASS_VALID || class_now == CLASS_SATURATED);

  blare_tdc_decode decode (
    .sign          (sign_held),
    .samples       (samples_held),
    .lap           (lap_held),
    .done          (done_held),
    .offset        (offset),
    .capture_class (class_now),
    .code          (code_now)
  );

  blare_loop_filter filter (
    .clock        (ckr),
    .reset_n      (reset_n),
    .run          (running),
    .update       (update),
    .code         (code_now),
    .kp           (kp),
    .ki           (ki),
    .medium_step  (medium_step),
    .fine_start   (fine_start),
    .medium_start (medium_preset),
    .medium_code  (medium_code),
    .fine_code    (fine_code),
    .rail         (rail)
  );

  blare_lock_detect detect (
    .clock         (ckr),
    .reset_n       (reset_n),
    .run           (running),
    .take          (take),
    .code          (code_now),
    .capture_class (class_now),
    .lock_cycles   (lock_cycles),
    .lock_bound    (lock_bound),
    .loss_bound    (loss_bound),
    .missed_limit  (missed_limit),
    .lock          (lock),
    .loss_of_lock  (loss_of_lock)
  );

  // observed code and class, aligned with the fine code they produced
  always_ff @(posedge ckr or negedge reset_n) begin
    if (!reset_n) begin
      code          <= '0;
      capture_class <= CLASS_NONE;
    end else if (!running) begin
      code          <= '0;
      capture_class <= CLASS_NONE;
    end else begin
      code          <= code_now;
      capture_class <= class_now;
    end
  end

  // saturating capture counts
  function automatic logic [15:0] counted(input logic [15:0] count, input logic hit);
    return (hit && count != '1) ? count + 16'd1 : count;
  endfunction

  always_ff @(posedge ckr or negedge reset_n) begin
    if (!reset_n) begin
      count_valid     <= '0;
      count_saturated <= '0;
      count_none      <= '0;
      count_corrupt   <= '0;
    end else if (take) begin
      count_valid     <= counted(count_valid, class_now == CLASS_VALID);
      count_saturated <= counted(count_saturated, class_now == CLASS_SATURATED);
      count_none      <= counted(count_none, class_now == CLASS_NONE);
      count_corrupt   <= counted(count_corrupt, class_now == CLASS_CORRUPT);
    end
  end

  // fine thermometer
  for (genvar i = 0; i < 64; i++) begin : g_thermometer
    assign fine_thermometer[i] = 7'(i) < fine_code;
  end

  // straight from the presets
  // Reset stops the DCO and holds the divider, so the loop always starts
  // from a stopped ring and a cleared divider when reset is released.
  assign coarse_code     = coarse_preset;
  assign enable          = dco_enable & reset_n;
  assign select          = divider_select;
  assign divider_reset_n = divider_release & reset_n;

endmodule
