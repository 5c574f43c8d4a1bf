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
  output logic [6:0]        fine_code,
  output logic              lock,
  output logic              loss_of_lock
);

  logic              sign_held;
  logic [15:0]       samples_held;
  logic [2:0]        lap_held;
  logic              done_held;
  // PH is registered for the band search, which this build does not yet hold.
  /* verilator lint_off UNUSEDSIGNAL */
  logic [4:0]        phase_held;
  /* verilator lint_on UNUSEDSIGNAL */
  logic              running;
  logic signed [7:0] code_now;

  // Loop latency. REF rises at t = 0 and starts a conversion. CKR rises at
  // 0.5 Tref and the input register below takes SIGN, Q, LAP, DONE and PH.
  // The code is decoded and filtered within the cycle, and the new medium
  // and fine codes are registered on the next CKR edge, at 1.5 Tref. A REF
  // edge therefore moves the DCO codes exactly 1.5 reference cycles later,
  // plus the clock-to-output delay. The first CKR edge with loop_enable high
  // only starts the loop, so the first update comes one edge after it.

  // input register
  always_ff @(posedge ckr or negedge reset_n) begin
    if (!reset_n) begin
      sign_held    <= 1'b0;
      samples_held <= '0;
      lap_held     <= '0;
      done_held    <= 1'b0;
      phase_held   <= '0;
      running      <= 1'b0;
    end else begin
      sign_held    <= sign;
      samples_held <= samples;
      lap_held     <= lap;
      done_held    <= done;
      phase_held   <= phase;
      running      <= loop_enable;
    end
  end

  blare_tdc_decode decode (
    .sign    (sign_held),
    .samples (samples_held),
    .lap     (lap_held),
    .done    (done_held),
    .offset  (offset),
    .code    (code_now)
  );

  blare_loop_filter filter (
    .clock        (ckr),
    .reset_n      (reset_n),
    .run          (running),
    .code         (code_now),
    .kp           (kp),
    .ki           (ki),
    .medium_step  (medium_step),
    .fine_start   (fine_start),
    .medium_start (medium_preset),
    .medium_code  (medium_code),
    .fine_code    (fine_code)
  );

  blare_lock_detect detect (
    .clock        (ckr),
    .reset_n      (reset_n),
    .run          (running),
    .code         (code_now),
    .done         (done_held),
    .lock_cycles  (lock_cycles),
    .lock         (lock),
    .loss_of_lock (loss_of_lock)
  );

  // observed code, aligned with the fine code it produced
  always_ff @(posedge ckr or negedge reset_n) begin
    if (!reset_n)
      code <= '0;
    else if (!running)
      code <= '0;
    else
      code <= code_now;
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
