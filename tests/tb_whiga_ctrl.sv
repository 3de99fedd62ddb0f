`timescale 1ns/1ps

module tb_whiga_ctrl;
  import whiga_model_pkg::*;

  localparam real HALF = 12.5;

  localparam int OFF = 0, WAKE = 1, RUN = 2;

  logic        clk = 1'b0;
  logic        clock_on = 1'b1;
  logic        pd = 1'b0;
  logic        start = 1'b0;
  logic [3:0]  cmp;
  logic [10:0] phases_s1, phases_s2;
  logic        sela, pd_a, ready, valid;
  logic [9:0]  code;

  whiga_ctrl dut (
    .clk(clk), .pd(pd), .start(start), .cmp(cmp),
    .phases_s1(phases_s1), .phases_s2(phases_s2), .sela(sela),
    .pd_a(pd_a), .ready(ready), .code(code), .valid(valid)
  );

  int failures = 0;
  int reset_unknowns = 0;
  int checked_halves = 0;
  int codes_seen = 0;
  int restarts_seen = 0;

  task automatic fail(input string what);
    failures++;
    if (failures <= 40)
      $display("FAIL at %0.3f ns: %s", $realtime, what);
  endtask

  always begin
    #HALF;
    if (clock_on)
      clk = ~clk;
  end

  // reference sequencer, written from the timing table in half cycles

  int  ref_mode = OFF;
  int  edges_since_release = 0;
  int  ref_wake = 0;
  int  ref_slot = 9, ref_cycle = 0, ref_previous = -1;
  bit  ref_conversion = 0, ref_restart = 0, ref_valid = 0;
  bit  start_history[2] = '{0, 0};
  int  ref_decision = 0, ref_select = 0;
  int  digits[9];
  int  ref_code = 0;
  bit  code_may_change = 0;

  function automatic bit samples(input int stage, input int n);
    if (stage == 1) return n == 8 || n == 9 || n == 0 || n == 2 || n == 4 || n == 6;
    return n == 1 || n == 3 || n == 5 || n == 7 || n == 9;
  endfunction

  function automatic bit amplifies(input int stage, input int n);
    if (stage == 1) return n == 1 || n == 3 || n == 5 || n == 7;
    return n == 0 || n == 2 || n == 4 || n == 6 || n == 8;
  endfunction

  function automatic bit decides(input int stage, input int n);
    if (n > 8) return 0;
    return (stage == 1) == (n % 2 == 0);
  endfunction

  function automatic int following_slot();
    if (ref_slot == 8 || ref_restart) return 9;
    if (ref_slot == 9) return 0;
    return ref_slot + 1;
  endfunction

  always @(posedge clk or posedge pd) begin
    if (pd) begin
      ref_mode = OFF;
      edges_since_release = 0;
      ref_valid = 0;
      ref_restart = 0;
      ref_conversion = 0;
      ref_decision = 0;
      start_history = '{0, 0};
    end else begin
      bit seen;
      seen = start_history[1];
      start_history[1] = start_history[0];
      start_history[0] = start;
      edges_since_release++;

      if (edges_since_release < 2) begin
        ref_mode = OFF;
      end else if (edges_since_release < 78) begin
        ref_mode = WAKE;
        ref_wake = edges_since_release - 2;
      end else if (edges_since_release == 78) begin
        ref_mode = RUN;
        ref_slot = 9;
        ref_cycle = 0;
        ref_previous = -1;
        ref_conversion = seen;
        ref_select = 0;
      end else begin
        if (ref_cycle == 15) begin
          ref_valid = ref_slot == 8 && ref_conversion;
          ref_previous = ref_slot;
          ref_slot = following_slot();
          ref_select = ref_decision;
          if (ref_slot == 9) begin
            if (ref_restart) restarts_seen++;
            ref_conversion = ref_restart || seen;
          end
          ref_restart = 0;
          ref_cycle = 0;
        end else begin
          ref_cycle++;
          if (ref_cycle == 15)
            ref_restart = !ref_conversion && seen;
        end
      end
    end
  end

  // reference decisions and code at the falling edge of cycle 15
  always @(negedge clk) begin
    code_may_change = 0;
    if (!pd && ref_mode == RUN && ref_cycle == 15) begin
      bit hi, lo;
      int d;
      hi = 0; lo = 0;
      if (decides(1, ref_slot)) begin hi = cmp[1]; lo = cmp[0]; end
      if (decides(2, ref_slot)) begin hi = cmp[3]; lo = cmp[2]; end
      d = hi ? 1 : (lo ? 0 : -1);
      ref_decision = ref_slot <= 8 ? d : 0;
      if (ref_slot <= 8)
        digits[ref_slot] = d;
      if (ref_slot == 8 && ref_conversion) begin
        ref_code = 512;
        for (int i = 1; i <= 9; i++)
          ref_code += digits[i - 1] * (1 << (9 - i));
        code_may_change = 1;
      end
    end
  end

  function automatic logic [10:0] expected_stage(input int stage, input bit second_half);
    logic [10:0] p;
    bit first_half_of_slot, amp, phi1;
    p = '0;
    if (ref_mode == WAKE) begin
      p[PHI1]  = ref_wake % 2 == 0 && second_half;
      p[PHI1E] = p[PHI1];
      p[PHI2]  = ref_wake % 2 == 1 && second_half;
      p[PHIA]  = !(ref_wake == 0 && !second_half);
      p[PHIR]  = p[PHI1];
      p[DACZ]  = p[PHI2];
    end else if (ref_mode == RUN) begin
      first_half_of_slot = ref_cycle == 0 && !second_half;
      amp = amplifies(stage, ref_slot) && !first_half_of_slot;
      phi1 = samples(stage, ref_slot) &&
             !(first_half_of_slot && !(ref_previous >= 0 && samples(stage, ref_previous)));
      p[PHI1]  = phi1;
      p[PHI1E] = phi1 && !(ref_cycle == 15 && second_half && !samples(stage, following_slot()));
      p[PHI2]  = amp;
      p[PHIA]  = phi1 || (amp && ref_cycle < 8);
      p[PHIB]  = amp && ((ref_cycle == 8 && second_half) || (ref_cycle > 8 && ref_cycle < 12));
      p[PHIC]  = amp && ((ref_cycle == 12 && second_half) || ref_cycle > 12);
      p[PHIR]  = phi1 || (amp && second_half && (ref_cycle == 8 || ref_cycle == 12));
      p[DACP]  = amp && ref_select == 1;
      p[DACN]  = amp && ref_select == -1;
      p[DACZ]  = amp && ref_select == 0;
      p[STROBE] = decides(stage, ref_slot) &&
                  ((ref_cycle == 12 && second_half) || ref_cycle == 13 || ref_cycle == 14);
    end
    return p;
  endfunction

  function automatic bit expected_sela(input bit second_half);
    if (ref_mode != RUN) return 0;
    if (ref_slot != 9 && ref_slot != 0) return 0;
    if (ref_cycle == 0 && !second_half)
      return ref_previous == 9 || ref_previous == 0;
    return 1;
  endfunction

  task automatic compare(input bit second_half);
    logic [10:0] e1, e2;
    if (pd) return;
    checked_halves++;
    e1 = expected_stage(1, second_half);
    e2 = expected_stage(2, second_half);
    if (phases_s1 !== e1)
      fail($sformatf("stage 1 phases %b, expected %b (mode %0d slot %0d cycle %0d half %0d)",
                     phases_s1, e1, ref_mode, ref_slot, ref_cycle, second_half));
    if (phases_s2 !== e2)
      fail($sformatf("stage 2 phases %b, expected %b (mode %0d slot %0d cycle %0d half %0d)",
                     phases_s2, e2, ref_mode, ref_slot, ref_cycle, second_half));
    if (sela !== expected_sela(second_half))
      fail($sformatf("sela %b in slot %0d cycle %0d", sela, ref_slot, ref_cycle));
    if (pd_a !== (ref_mode == OFF))
      fail($sformatf("pd_a %b in mode %0d", pd_a, ref_mode));
    if (ready !== (ref_mode == RUN))
      fail($sformatf("ready %b in mode %0d", ready, ref_mode));
    if (valid !== (ref_mode == RUN && ref_valid))
      fail($sformatf("valid %b in slot %0d", valid, ref_slot));
  endtask

  always @(posedge clk) begin
    #(HALF / 2);
    compare(0);
  end

  always @(negedge clk) begin
    #(HALF / 2);
    compare(1);
  end

  // code, checked where valid rises and held everywhere else
  always @(code) begin
    if (!pd && !code_may_change)
      fail($sformatf("code moved to %0d outside the end of a conversion", code));
  end

  // reduction instead of $isunknown, which misreads concatenations in Icarus
  function automatic bit unknown_output();
    return (^{phases_s1, phases_s2, sela, pd_a, ready, valid, code}) === 1'bx;
  endfunction

  // no unknown output once pd has been asserted
  bit pd_seen = 0;
  always @(posedge pd) pd_seen = 1;
  always @(phases_s1 or phases_s2 or sela or pd_a or ready or valid or code) begin
    #0.001;
    if (pd_seen && unknown_output()) begin
      reset_unknowns++;
      fail("unknown output");
    end
  end

  // ready on the 78th rising edge after pd falls, pd_a low from the 2nd
  int edges_after_pd = 0;
  always @(posedge clk or posedge pd)
    if (pd) edges_after_pd = 0;
    else edges_after_pd++;
  always @(posedge ready)
    if (edges_after_pd != 78)
      fail($sformatf("ready after %0d rising edges", edges_after_pd));
  always @(negedge pd_a)
    if (edges_after_pd != 2)
      fail($sformatf("pd_a fell after %0d rising edges", edges_after_pd));

  // widths and non-overlap, measured in time
  realtime rise_time[2][11];
  realtime fall_time[2][11];
  initial
    for (int s = 0; s < 2; s++)
      for (int b = 0; b < 11; b++) begin
        rise_time[s][b] = -1e9;
        fall_time[s][b] = -1e9;
      end

  realtime ready_time = 1e9;
  always @(posedge ready) ready_time = $realtime;

  function automatic bit near(input realtime a, input realtime b);
    return a > b - 0.001 && a < b + 0.001;
  endfunction

  task automatic measure(input int s, input logic [10:0] now, input logic [10:0] was);
    realtime t;
    t = $realtime;
    for (int b = 0; b < 11; b++) begin
      if (now[b] && !was[b]) rise_time[s][b] = t;
      if (!now[b] && was[b]) fall_time[s][b] = t;
    end
    if (now[PHI1] && now[PHI2])
      fail($sformatf("stage %0d phi1 and phi2 overlap", s + 1));
    if (now[PHI1] && !was[PHI1] && t - fall_time[s][PHI2] < HALF - 0.001)
      fail($sformatf("stage %0d phi1 rose %0.3f ns after phi2 fell", s + 1, t - fall_time[s][PHI2]));
    if (now[PHI2] && !was[PHI2] && t - fall_time[s][PHI1] < HALF - 0.001)
      fail($sformatf("stage %0d phi2 rose %0.3f ns after phi1 fell", s + 1, t - fall_time[s][PHI1]));
    if ((now[DACP] || now[DACN] || now[DACZ]) && !now[PHI2])
      fail($sformatf("stage %0d DAC select outside phi2", s + 1));
    if (now[PHI2] && (now[DACP] + now[DACN] + now[DACZ] != 1))
      fail($sformatf("stage %0d phi2 without exactly one DAC select", s + 1));
    if (!pd && ready && t > ready_time + 1.0) begin
      if (!now[PHI2] && was[PHI2] && !near(t - rise_time[s][PHI2], 387.5))
        fail($sformatf("stage %0d phi2 %0.3f ns wide", s + 1, t - rise_time[s][PHI2]));
      if (!now[PHIB] && was[PHIB] && !near(t - rise_time[s][PHIB], 87.5))
        fail($sformatf("stage %0d phiB %0.3f ns wide", s + 1, t - rise_time[s][PHIB]));
      if (!now[PHIC] && was[PHIC] && !near(t - rise_time[s][PHIC], 87.5))
        fail($sformatf("stage %0d phiC %0.3f ns wide", s + 1, t - rise_time[s][PHIC]));
      if (!now[PHIA] && was[PHIA] && was[PHI2] && !near(t - rise_time[s][PHIA], 187.5))
        fail($sformatf("stage %0d phiA %0.3f ns wide", s + 1, t - rise_time[s][PHIA]));
      if (!now[PHIR] && was[PHIR] && was[PHI2] && !near(t - rise_time[s][PHIR], 12.5))
        fail($sformatf("stage %0d phiR pulse %0.3f ns wide", s + 1, t - rise_time[s][PHIR]));
      if (now[PHIR] && !was[PHIR] && now[PHI2] &&
          !(now[PHIB] && !was[PHIB]) && !(now[PHIC] && !was[PHIC]))
        fail($sformatf("stage %0d phiR pulse not at the start of phiB or phiC", s + 1));
      if (!now[STROBE] && was[STROBE] && !near(t - rise_time[s][STROBE], 62.5))
        fail($sformatf("stage %0d strobe %0.3f ns wide", s + 1, t - rise_time[s][STROBE]));
      if (!now[PHI1] && was[PHI1] && !near(t - fall_time[s][PHI1E], HALF))
        fail($sformatf("stage %0d phi1e fell %0.3f ns before phi1", s + 1, t - fall_time[s][PHI1E]));
    end
  endtask

  logic [10:0] last_s1 = '0, last_s2 = '0;
  always @(phases_s1) begin measure(0, phases_s1, last_s1); last_s1 = phases_s1; end
  always @(phases_s2) begin measure(1, phases_s2, last_s2); last_s2 = phases_s2; end

  // stages and comparators of the model, or digit patterns on cmp

  bit     use_model = 1;
  real    vin = 0.0;
  int     expected_code = -1;
  int     expected_digits = -1;
  real    expected_input = 0.0;
  bit     expected_offsets = 0;
  bit     offsets_on = 0;
  int     pattern[9];
  logic [3:0] model_cmp;
  logic [3:0] pattern_cmp = 4'b0000;
  wave_t  input_s1, residue_s1, residue_s2;

  initial load_parameters();

  assign input_s1 = sela ? steady_wave(vin) : residue_s2;

  whiga_stage_model #(.STAGE(1)) stage1 (
    .phases(phases_s1), .source(input_s1), .residue(residue_s1),
    .high(model_cmp[1]), .low(model_cmp[0]), .sampled_teff()
  );
  whiga_stage_model #(.STAGE(2)) stage2 (
    .phases(phases_s2), .source(residue_s1), .residue(residue_s2),
    .high(model_cmp[3]), .low(model_cmp[2]), .sampled_teff()
  );

  assign cmp = use_model ? model_cmp : pattern_cmp;

  // the ideal converter: gain 2, thresholds at +-vref/4, digits d1 to d9
  // packed in base 3 so that they can be compared with the controller's
  function automatic int ideal_digits(input real v);
    real r;
    int  word, d;
    r = v;
    word = 0;
    for (int i = 0; i < 9; i++) begin
      d = r > vref / 4 ? 1 : (r > -vref / 4 ? 0 : -1);
      word = 3 * word + d + 1;
      r = 2.0 * r - d * vref;
    end
    return word;
  endfunction

  function automatic int digits_code(input int word);
    int c;
    c = 512;
    for (int i = 9; i >= 1; i--) begin
      c += (word % 3 - 1) * (1 << (9 - i));
      word = word / 3;
    end
    return c;
  endfunction

  function automatic int ideal_code(input real v);
    return digits_code(ideal_digits(v));
  endfunction

  function automatic int decided_digits();
    int word;
    word = 0;
    for (int i = 0; i < 9; i++)
      word = 3 * word + digits[i] + 1;
    return word;
  endfunction

  always @(negedge phases_s1[PHI1E]) begin
    if (sela) begin
      expected_input = vin;
      expected_digits = ideal_digits(vin);
      expected_code = digits_code(expected_digits);
      expected_offsets = offsets_on;
    end
  end

  function automatic logic [1:0] thermometer(input int d);
    return d > 0 ? 2'b11 : (d == 0 ? 2'b01 : 2'b00);
  endfunction

  // in pattern mode the other stage's bits are driven to the opposite digit,
  // so that a decision taken from the wrong stage shows in the code
  always @(posedge phases_s1[STROBE]) begin
    pattern_cmp[1:0] = thermometer(pattern[ref_slot]);
    pattern_cmp[3:2] = thermometer(-pattern[ref_slot]);
  end
  always @(posedge phases_s2[STROBE]) begin
    pattern_cmp[3:2] = thermometer(pattern[ref_slot]);
    pattern_cmp[1:0] = thermometer(-pattern[ref_slot]);
  end

  // comparator offsets in the order s1_hi, s1_lo, s2_hi, s2_lo, each +-100 mV
  localparam real OFFSET = 0.1;
  localparam int  OFFSET_SETS = 6;
  real nominal_hi[1:2], nominal_lo[1:2];

  function automatic logic [3:0] offset_signs(input int set);
    case (set)
      0: return 4'b1111;
      1: return 4'b0000;
      2: return 4'b1001;
      3: return 4'b0110;
      4: return 4'b1100;
      default: return 4'b0011;
    endcase
  endfunction

  task automatic apply_offsets(input int set);
    logic [3:0] signs;
    signs = offset_signs(set);
    vth_hi[1] = nominal_hi[1] + (signs[3] ? OFFSET : -OFFSET);
    vth_lo[1] = nominal_lo[1] + (signs[2] ? OFFSET : -OFFSET);
    vth_hi[2] = nominal_hi[2] + (signs[1] ? OFFSET : -OFFSET);
    vth_lo[2] = nominal_lo[2] + (signs[0] ? OFFSET : -OFFSET);
    offsets_on = 1;
  endtask

  task automatic remove_offsets();
    for (int s = 1; s <= 2; s++) begin
      vth_hi[s] = nominal_hi[s];
      vth_lo[s] = nominal_lo[s];
    end
    offsets_on = 0;
  endtask

  // The last digit has no later correction, so an offset moves the last
  // transitions by offset/256 at the input; inputs sit at code centres.
  function automatic real code_centre(input int c);
    return (c - 512) * 2.0 * vref / 1024;
  endfunction

  function automatic int centre_code(input int set, input int i);
    if (i == 0) return set % 2 == 0 ? 1 : 1023;
    if (i == 1) return 512;
    return 1 + (i * 131 + set * 37 + 5) % 1023;
  endfunction

  // inputs across the range and a little beyond, from the golden ratio
  function automatic real spread_input(input int i);
    real f;
    f = (i + 1) * 0.6180339887498949;
    f = f - $floor(f);
    return -1.02 * vref + 2.04 * vref * f;
  endfunction

  int model_codes = 0, offset_codes = 0, corrected_codes = 0;

  function automatic int pattern_code();
    int c;
    c = 512;
    for (int i = 1; i <= 9; i++)
      c += pattern[i - 1] * (1 << (9 - i));
    return c;
  endfunction

  always @(posedge valid) begin
    codes_seen++;
    if (code !== ref_code[9:0])
      fail($sformatf("code %0d, digits give %0d", code, ref_code));
    if (use_model) begin
      model_codes++;
      if (code !== expected_code[9:0])
        fail($sformatf("code %0d for %0.6f V, ideal %0d", code, expected_input, expected_code));
      if (expected_offsets) begin
        offset_codes++;
        if (decided_digits() != expected_digits) corrected_codes++;
      end
    end
    if (!use_model && code !== pattern_code())
      fail($sformatf("code %0d, pattern gives %0d", code, pattern_code()));
  end

  // stimulus helpers

  task automatic wait_slot(input int n, input int k);
    do begin
      @(posedge clk);
      #1;
    end while (!(ref_mode == RUN && ref_slot == n && ref_cycle == k));
  endtask

  task automatic wait_valid();
    @(posedge valid);
  endtask

  task automatic set_pattern(input int a0, a1, a2, a3, a4, a5, a6, a7, a8);
    pattern = '{a0, a1, a2, a3, a4, a5, a6, a7, a8};
  endtask

  real inputs[6] = '{0.3137, -0.4421, 0.0813, -0.0702, 0.5893, -0.5911};
  int  count;
  realtime t_mark;

  initial begin
    // power-down before the first clock edge, outputs known at once
    #1 pd = 1;
    for (int s = 1; s <= 2; s++) begin
      nominal_hi[s] = vth_hi[s];
      nominal_lo[s] = vth_lo[s];
    end
    #0.01;
    if (unknown_output()) begin
      reset_unknowns++;
      fail("unknown output right after pd");
    end
    repeat (4) @(posedge clk);
    #3 start = 1;
    vin = inputs[0];

    // released between edges with start already high
    @(negedge clk);
    #5 pd = 0;
    @(posedge ready);

    // back-to-back conversions while start stays high
    for (int i = 0; i < 4; i++) begin
      wait_valid();
      if (i == 3) #3 start = 0;
      vin = inputs[(i + 1) % 6];
    end

    // idle frames, then start raised early in slot 4 of an idle frame
    count = codes_seen;
    wait_slot(9, 0);
    wait_slot(9, 0);
    if (codes_seen != count + 1)
      fail("an idle frame gave a code");
    wait_slot(4, 3);
    #2 start = 1;
    t_mark = $realtime;
    vin = inputs[4];
    @(posedge sela);
    if (!near($realtime - t_mark, 13 * 25.0 - 3 + HALF))
      fail($sformatf("restart from slot 4 took %0.3f ns", $realtime - t_mark));
    #100 start = 0;
    wait_valid();

    // start raised in the last cycles of slot 5 waits for the end of slot 6
    wait_slot(9, 0);
    wait_slot(5, 14);
    #2 start = 1;
    t_mark = $realtime;
    vin = inputs[5];
    @(posedge sela);
    if (!near($realtime - t_mark, 18 * 25.0 - 3 + HALF))
      fail($sformatf("late restart took %0.3f ns", $realtime - t_mark));
    #100 start = 0;
    wait_valid();

    // start raised during slot 9 of an idle frame restarts slot 9
    wait_slot(9, 4);
    #2 start = 1;
    vin = inputs[1];
    wait_valid();
    #3 start = 0;

    // known comparator patterns
    use_model = 0;
    wait_slot(9, 0);
    #2 start = 1;
    set_pattern(1, 1, 1, 1, 1, 1, 1, 1, 1);
    wait_valid();
    if (code !== 10'd1023) fail("all plus must give 1023");
    set_pattern(-1, -1, -1, -1, -1, -1, -1, -1, -1);
    wait_valid();
    if (code !== 10'd1) fail("all minus must give 1");
    set_pattern(0, 0, 0, 0, 0, 0, 0, 0, 0);
    wait_valid();
    if (code !== 10'd512) fail("all zero must give 512");
    set_pattern(1, -1, 1, -1, 1, -1, 1, -1, 1);
    wait_valid();
    if (code !== 10'd683) fail("alternating digits must give 683");
    set_pattern(0, 1, 0, -1, 0, 0, 1, 1, -1);
    wait_valid();
    if (code !== 10'd613) fail("mixed digits must give 613");
    set_pattern(-1, 0, 0, 0, 0, 0, 0, 0, 1);
    wait_valid();
    if (code !== 10'd257) fail("last digit must weigh one");

    // model stages with the file's thresholds, inputs across the range
    use_model = 1;
    for (int i = 0; i < 24; i++) begin
      vin = spread_input(i);
      wait_valid();
    end

    // comparator offsets inside the redundancy, inputs at code centres
    for (int set = 0; set < OFFSET_SETS; set++) begin
      apply_offsets(set);
      for (int i = 0; i < 16; i++) begin
        vin = code_centre(centre_code(set, i));
        wait_valid();
      end
    end
    remove_offsets();

    // power-down in the middle of a conversion with the clock stopped
    vin = inputs[2];
    wait_slot(4, 6);
    #5 clock_on = 0;
    #40 pd = 1;
    #0.001;
    if (phases_s1 !== '0 || phases_s2 !== '0 || sela !== 0 || pd_a !== 1 ||
        ready !== 0 || valid !== 0)
      fail("power-down with the clock stopped did not clear the outputs");
    #200 start = 0;
    #200 pd = 0;
    #100 clock_on = 1;

    // idle after this release: frames run, no code
    @(posedge ready);
    count = codes_seen;
    wait_slot(9, 0);
    wait_slot(9, 0);
    if (codes_seen != count)
      fail("a code appeared without start");

    // pd pulse during the wake sequence restarts it
    #3 pd = 1;
    #60 pd = 0;
    repeat (30) @(posedge clk);
    #7 pd = 1;
    #30 pd = 0;
    start = 1;
    vin = inputs[3];
    @(posedge ready);
    wait_valid();
    wait_valid();

    if (restarts_seen < 3)
      fail($sformatf("only %0d restarts seen", restarts_seen));
    if (codes_seen < 14)
      fail($sformatf("only %0d codes seen", codes_seen));
    if (offset_codes < OFFSET_SETS * 16)
      fail($sformatf("only %0d codes with comparator offsets", offset_codes));
    if (corrected_codes == 0)
      fail("no comparator offset changed a digit, so the offsets did not reach the comparators");

    $display("checked %0d half cycles and %0d codes", checked_halves, codes_seen);
    $display("model codes %0d, %0d of them with comparator offsets, %0d of those with other digits than the ideal converter's",
             model_codes, offset_codes, corrected_codes);
    $display("failures = %0d", failures);
    $display("reset_unknowns = %0d", reset_unknowns);
    if (failures == 0)
      $display("PASS");
    else
      $display("FAIL");
    $finish;
  end

  initial begin
    #6ms;
    fail("time-out");
    $display("failures = %0d", failures);
    $display("FAIL");
    $finish;
  end

endmodule
