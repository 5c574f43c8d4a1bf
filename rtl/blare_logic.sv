// ---------------------------------------------------------------------------
// blare_logic.sv   Loop logic top: registers, sequencer, loop
// ---------------------------------------------------------------------------
`timescale 1ps/1ps

module blare_logic (
  input  logic               ckr,
  input  logic               reset_n,

  // TDC and divider
  input  logic               sign,
  input  logic [15:0]        samples,
  input  logic [3:0]         laps,
  input  logic               done,
  input  logic [4:0]         phase,
  input  logic [3:0]         wrap,

  // register port
  input  logic               register_clock,
  input  logic               register_reset_n,
  input  logic               register_write,
  input  logic [4:0]         register_address,
  input  logic [31:0]        register_write_data,
  output logic [31:0]        register_read_data,

  // DCO and divider
  output logic               enable,
  output logic [4:0]         coarse_code,
  output logic [7:0]         medium_code,
  output logic [63:0]        fine_thermometer,
  output logic [2:0]         select,
  output logic               divider_reset_n,
  output logic [5:0]         trim_thermometer,

  // observation
  output logic signed [7:0]  code,
  output logic [1:0]         capture_class,
  output logic [6:0]         fine_code,
  output logic               rail,
  output logic               lock,
  output logic               loss_of_lock,
  output logic [3:0]         state,
  output logic [2:0]         failure,
  output logic [11:0]        g_measured,
  output logic [21:0]        r_measured,
  output logic [17:0]        kp_used,
  output logic [17:0]        ki_used,
  output logic [5:0]         offset_used,
  output logic               trimmed,
  output logic [6:0]         trim_level,
  output logic [2:0]         trim_units,

  // capture counts
  output logic [15:0]        count_valid,
  output logic [15:0]        count_saturated,
  output logic [15:0]        count_none,
  output logic [15:0]        count_corrupt
);

  localparam logic [1:0] CLASS_VALID     = 2'd0;
  localparam logic [1:0] CLASS_SATURATED = 2'd1;
  localparam logic [1:0] CLASS_NONE      = 2'd2;
  localparam logic [1:0] CLASS_CORRUPT   = 2'd3;

  localparam logic [1:0] MODE_SEQUENCER  = 2'd0;
  localparam logic [1:0] MODE_CLOSED     = 2'd1;

  localparam logic [3:0] STATE_IDLE      = 4'd0;
  localparam logic [3:0] STATE_CLOSE     = 4'd6;
  localparam logic [3:0] STATE_ACQUIRE   = 4'd10;
  localparam logic [3:0] STATE_PRESETS   = 4'd12;
  localparam logic [3:0] STATE_OPEN      = 4'd13;

  localparam logic [22:0] FINE_MID       = 23'd2097152;

  // ---------------------------------------------------------------------------
  // Registers
  // ---------------------------------------------------------------------------
  logic        start;
  logic [1:0]  mode;
  logic        dco_enable;
  logic        divider_release;
  logic        trim_enable;
  logic        crossing_enable;
  logic [2:0]  divider_select;
  logic [4:0]  coarse_preset;
  logic [7:0]  medium_preset;
  logic [22:0] fine_start;
  logic [17:0] kp;
  logic [17:0] ki;
  logic [21:0] medium_step;
  logic [5:0]  offset;
  logic [9:0]  lock_cycles;
  logic [5:0]  lock_bound;
  logic [5:0]  loss_bound;
  logic [4:0]  missed_limit;
  logic [9:0]  start_delay;
  logic [17:0] kp_start;
  logic [17:0] ki_start;
  logic [21:0] step_bound;
  logic [6:0]  trim_level_preset;
  logic [6:0]  units_per_lsb;
  logic [16:0] crossing_step_preset;

  blare_registers registers (
    .clock           (register_clock),
    .reset_n         (register_reset_n),
    .write           (register_write),
    .address         (register_address),
    .write_data      (register_write_data),
    .read_data       (register_read_data),
    .start           (start),
    .mode            (mode),
    .dco_enable      (dco_enable),
    .divider_release (divider_release),
    .trim_enable     (trim_enable),
    .crossing_enable (crossing_enable),
    .divider_select  (divider_select),
    .coarse_preset   (coarse_preset),
    .medium_preset   (medium_preset),
    .fine_start      (fine_start),
    .kp              (kp),
    .ki              (ki),
    .medium_step     (medium_step),
    .offset          (offset),
    .lock_cycles     (lock_cycles),
    .lock_bound      (lock_bound),
    .loss_bound      (loss_bound),
    .missed_limit    (missed_limit),
    .start_delay     (start_delay),
    .kp_start        (kp_start),
    .ki_start        (ki_start),
    .step_bound      (step_bound),
    .trim_level      (trim_level_preset),
    .units_per_lsb   (units_per_lsb),
    .crossing_step   (crossing_step_preset),
    .state           (state),
    .failure         (failure),
    .lock            (lock),
    .loss_of_lock    (loss_of_lock),
    .rail            (rail),
    .trimmed         (trimmed),
    .g_measured      (g_measured),
    .r_measured      (r_measured),
    .kp_used         (kp_used),
    .ki_used         (ki_used),
    .offset_used     (offset_used),
    .count_valid     (count_valid),
    .count_saturated (count_saturated),
    .count_none      (count_none),
    .count_corrupt   (count_corrupt),
    .trim_level_used (trim_level)
  );

  // ---------------------------------------------------------------------------
  // Input register and start
  // ---------------------------------------------------------------------------
  // Loop latency. REF rises at t = 0 and starts a conversion. CKR rises at
  // 0.5 Tref and the input register below takes SIGN, Q, LAP, DONE, PH and
  // the wrap count. The code is decoded and filtered within the cycle, and
  // the new medium and fine codes are registered on the next CKR edge, at
  // 1.5 Tref. The first CKR edge of a closed loop only starts it, and the
  // capture it takes is ignored, so the first update comes two edges later.
  logic              sign_held;
  logic [15:0]       samples_held;
  logic [3:0]        laps_held;
  logic              done_held;
  logic [4:0]        phase_held;
  logic [3:0]        wrap_held;
  logic [1:0]        start_sync;
  logic [9:0]        delay_count;
  logic              running;
  logic              primed;

  logic              go;
  logic              closing;
  logic              take;
  logic              update;
  logic              converted;
  logic [6:0]        raw;
  logic [1:0]        class_now;
  logic signed [7:0] code_now;
  logic signed [9:0] filter_code;
  logic              calibrating;
  logic [6:0]        subtrahend;
  logic [5:0]        decode_offset;

  // start comes from the register clock, so it is synchronised to CKR
  assign go = start_sync[1] && delay_count == start_delay;

  always_ff @(posedge ckr or negedge reset_n) begin
    if (!reset_n) begin
      sign_held    <= 1'b0;
      samples_held <= '0;
      laps_held    <= '0;
      done_held    <= 1'b0;
      phase_held   <= '0;
      wrap_held    <= '0;
      start_sync   <= '0;
      delay_count  <= '0;
      running      <= 1'b0;
      primed       <= 1'b0;
    end else begin
      sign_held    <= sign;
      samples_held <= samples;
      laps_held    <= laps;
      done_held    <= done;
      phase_held   <= phase;
      wrap_held    <= wrap;
      start_sync   <= {start_sync[0], start};
      if (delay_count < start_delay)
        delay_count <= delay_count + 10'd1;
      running      <= closing;
      primed       <= running;
    end
  end

  // No TDC reset precedes the capture taken on the edge that closes the
  // loop. The filter, the lock detector and the counts all skip it.
  assign take = running && primed;

  blare_tdc_decode decode (
    .sign          (sign_held),
    .samples       (samples_held),
    .laps          (laps_held),
    .done          (done_held),
    .offset        (decode_offset),
    .calibrate     (calibrating),
    .minimum       (subtrahend),
    .capture_class (class_now),
    .code          (code_now),
    .converted     (converted),
    .raw           (raw)
  );

  // ---------------------------------------------------------------------------
  // Sequencer
  // ---------------------------------------------------------------------------
  logic              sequenced;
  logic [3:0]        sequencer_state;
  logic              sequencer_enable;
  logic              sequencer_release;
  logic [4:0]        search_coarse;
  logic [7:0]        search_medium;
  logic              sequencer_closed;
  logic              use_phase;
  logic              hold;
  logic              detect_enable;
  logic              phase_usable;
  logic signed [9:0] phase_code;
  logic signed [6:0] fine_offset;
  logic signed [1:0] medium_offset;
  logic [17:0]       sequencer_kp;
  logic [17:0]       sequencer_ki;
  logic              step_load;
  logic [21:0]       step_value;
  logic [6:0]        integral_fine;
  logic [16:0]       sequencer_crossing_step;

  assign sequenced = mode == MODE_SEQUENCER;

  blare_sequencer sequencer (
    .clock           (ckr),
    .reset_n         (reset_n),
    .go              (go && sequenced),
    .divider_select  (divider_select),
    .phase           (phase_held),
    .wrap            (wrap_held),
    .take            (take),
    .capture_class   (class_now),
    .code            (code_now),
    .lock            (lock),
    .medium_whole    (medium_step[21:16]),
    .integral_fine   (integral_fine),
    .kp_start        (kp_start),
    .ki_start        (ki_start),
    .trim_ready      (trimmed || !trim_enable),
    .state           (sequencer_state),
    .failure         (failure),
    .enable          (sequencer_enable),
    .divider_release (sequencer_release),
    .coarse_code     (search_coarse),
    .medium_code     (search_medium),
    .closed          (sequencer_closed),
    .use_phase       (use_phase),
    .hold            (hold),
    .detect          (detect_enable),
    .phase_usable    (phase_usable),
    .phase_code      (phase_code),
    .fine_offset     (fine_offset),
    .medium_offset   (medium_offset),
    .kp              (sequencer_kp),
    .ki              (sequencer_ki),
    .step_load       (step_load),
    .step_value      (step_value),
    .g_measured      (g_measured),
    .crossing_step   (sequencer_crossing_step)
  );

  // ---------------------------------------------------------------------------
  // Loop
  // ---------------------------------------------------------------------------
  logic               sequence_codes;
  logic               detecting;
  logic               tracking;
  logic [7:0]         filter_medium;
  logic [6:0]         filter_fine;
  logic signed [29:0] control;
  logic               carried_up;
  logic               carried_down;
  logic               holding;
  logic signed [1:0]  medium_shift;
  logic               crossing_hold;
  logic signed [17:0] crossing_fraction;
  logic               crossing_first;
  logic [9:0]         near_count;
  logic               step_up;
  logic               step_down;
  logic [16:0]        crossing_step;
  logic signed [23:0] hold_fraction;

  // The search codes drive the DCO from enable to the close step, and the
  // filter passes them on while it is stopped.
  assign sequence_codes = sequenced && sequencer_state != STATE_IDLE;
  assign closing   = sequenced ? sequencer_closed : (mode == MODE_CLOSED && go);
  assign detecting = running && (!sequenced || detect_enable);
  assign tracking  = running && (!sequenced || detect_enable);
  assign holding   = sequenced && hold;
  assign kp_used   = sequenced ? sequencer_kp : kp;
  assign ki_used   = sequenced ? sequencer_ki : ki;

  // While captures are not valid during the close step, the filter is
  // driven from PH, which spans the whole reference period.
  always_comb begin
    update      = 1'b0;
    filter_code = 10'(code_now);
    if (take && !holding && !crossing_hold) begin
      if (class_now == CLASS_VALID) begin
        update = 1'b1;
      end else if (sequenced && use_phase && phase_usable) begin
        update      = 1'b1;
        filter_code = phase_code;
      end else if (class_now == CLASS_SATURATED) begin
        update = 1'b1;
      end
    end
  end

  blare_medium_step step (
    .clock        (ckr),
    .reset_n      (reset_n),
    .load         (!running || step_load),
    .load_step    (step_load ? step_value : medium_step),
    .track        (tracking),
    .update       (update),
    .carried_up   (carried_up),
    .carried_down (carried_down),
    .control      (control),
    .bound        (step_bound),
    .medium_step  (r_measured)
  );

  blare_loop_filter filter (
    .clock        (ckr),
    .reset_n      (reset_n),
    .run          (running),
    .update       (update),
    .hold         (holding || crossing_hold),
    .hold_fraction (hold_fraction),
    .code         (filter_code),
    .kp           (kp_used),
    .ki           (ki_used),
    .medium_step  (r_measured),
    .fine_start   (sequence_codes ? FINE_MID : fine_start),
    .medium_start (sequence_codes ? search_medium : medium_preset),
    .medium_code  (filter_medium),
    .fine_code    (filter_fine),
    .integral_code (integral_fine),
    .rail         (rail),
    .control      (control),
    .carried_up   (carried_up),
    .carried_down (carried_down)
  );

  blare_lock_detect detect (
    .clock         (ckr),
    .reset_n       (reset_n),
    .run           (detecting),
    .take          (take),
    .code          (code_now),
    .capture_class (class_now),
    .lock_cycles   (lock_cycles),
    .lock_bound    (lock_bound),
    .loss_bound    (loss_bound),
    .missed_limit  (missed_limit),
    .lock          (lock),
    .loss_of_lock  (loss_of_lock),
    .near_count    (near_count)
  );

  blare_offset_trim trim (
    .clock           (ckr),
    .reset_n         (reset_n),
    .run             (running),
    .enable          (trim_enable),
    .calibrate       (sequenced && sequencer_state == STATE_CLOSE),
    .follow          (sequenced && sequencer_state >= STATE_CLOSE && sequencer_state <= STATE_ACQUIRE && !crossing_hold),
    .take            (take),
    .lock            (lock),
    .converted       (converted),
    .raw             (raw),
    .sign            (sign_held),
    .offset_register (offset),
    .step_up         (step_up),
    .step_down       (step_down),
    .crossing        (crossing_hold),
    .offset          (offset_used),
    .trimmed         (trimmed),
    .calibrating     (calibrating),
    .subtrahend      (subtrahend),
    .decode_offset   (decode_offset)
  );

  // ---------------------------------------------------------------------------
  // Fractional trim
  // ---------------------------------------------------------------------------
  // The first crossing of code 0 starts once the lock count reaches 32, so it
  // runs inside the lock detector's window, and later ones in lock.
  assign crossing_step  = sequenced ? sequencer_crossing_step : crossing_step_preset;
  assign crossing_first = detecting && (lock || near_count == 10'd32);
  assign hold_fraction  = holding ? 24'(fine_offset) <<< 16 : 24'(crossing_fraction);

  blare_trim_level level_trim (
    .clock         (ckr),
    .reset_n       (reset_n),
    .run           (running),
    .enable        (trim_enable && crossing_enable),
    .preset_level  (trim_level_preset),
    .units_per_lsb (units_per_lsb),
    .crossing_step (crossing_step),
    .first         (crossing_first),
    .lock          (lock),
    .take          (take),
    .capture_class (class_now),
    .code          (code_now),
    .level         (trim_level),
    .units         (trim_units),
    .thermometer   (trim_thermometer),
    .hold          (crossing_hold),
    .hold_fraction (crossing_fraction),
    .step_up       (step_up),
    .step_down     (step_down)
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

  // ---------------------------------------------------------------------------
  // DCO and divider codes
  // ---------------------------------------------------------------------------
  logic signed [9:0] medium_sum;

  // The measurement steps sit on the held integrator, without the last
  // proportional term, so the DCO holds the frequency the loop had found.
  // The filter registers the fine step, so the medium step is registered
  // here to land on the same edge.
  always_ff @(posedge ckr or negedge reset_n) begin
    if (!reset_n)
      medium_shift <= '0;
    else
      medium_shift <= holding ? medium_offset : 2'sd0;
  end

  assign medium_sum  = $signed({2'b00, filter_medium}) + 10'(medium_shift);
  assign medium_code = (medium_sum < 0) ? 8'd0 : (medium_sum > 10'sd255) ? 8'd255 : medium_sum[7:0];
  assign fine_code   = filter_fine;

  for (genvar i = 0; i < 64; i++) begin : g_thermometer
    assign fine_thermometer[i] = 7'(i) < fine_code;
  end

  // Reset stops the DCO and holds the divider, so the loop always starts
  // from a stopped ring and a cleared divider when reset is released.
  assign coarse_code     = sequence_codes ? search_coarse : coarse_preset;
  assign enable          = reset_n && (sequenced ? sequencer_enable : dco_enable);
  assign divider_reset_n = reset_n && (sequenced ? sequencer_release : divider_release);
  assign select          = divider_select;

  // state, with the two modes that skip the sequencer
  assign state = sequenced ? sequencer_state :
                 (mode == MODE_CLOSED) ? (running ? STATE_PRESETS : STATE_IDLE) : STATE_OPEN;

endmodule
