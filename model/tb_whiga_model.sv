`timescale 1ns/1ps

module tb_whiga_model;
  import whiga_model_pkg::*;

  localparam real HALF_PERIOD = 12.5;
  localparam int  FRAME_CYCLES = 160;
  localparam int  BITS = 10;

  // ramp: conversions a code, two over the 16 that the histogram needs so
  // that noise leaves at least 16 on average, and codes of overdrive past
  // each end
  localparam int  RAMP_HITS = 18;
  localparam int  RAMP_OVERDRIVE = 4;

  // sine: coherent, an odd prime number of cycles just under Nyquist
  localparam int  SINE_SAMPLES = 4096;
  localparam int  SINE_CYCLES = 2039;
  localparam real SINE_DBFS = -1.0;

  logic        clk = 1'b0;
  logic        pd = 1'b1;
  logic        start = 1'b1;
  real         vin = 0.0;
  logic [10:0] phases_s1, phases_s2;
  logic [3:0]  cmp;
  logic        sela, pd_a, ready, valid;
  logic [9:0]  code;
  real         teff_s1;

  whiga_adc_model adc (
    .clk(clk), .pd(pd), .start(start), .vin(vin),
    .phases_s1(phases_s1), .phases_s2(phases_s2), .cmp(cmp), .sela(sela),
    .pd_a(pd_a), .ready(ready), .code(code), .valid(valid), .teff_s1(teff_s1)
  );

  string   record, out;
  bit      ramp;
  int      conversions, file;
  real     frame_s, lsb, ramp_low, ramp_slope, amplitude, frequency;
  real     ramp_origin = -1.0;

  function automatic real input_at(real t);
    if (ramp)
      return ramp_origin < 0.0 ? ramp_low : ramp_low + ramp_slope * (t - ramp_origin);
    return amplitude * $sin(2.0 * PI * frequency * t);
  endfunction

  // vin is brought up to date before each clock edge, and every read of it
  // happens at a phase edge, so every read sees vin at its own instant
  always begin
    #(HALF_PERIOD);
    vin = input_at(seconds($realtime));
    clk = ~clk;
  end

  always @(posedge ready)
    if (ramp_origin < 0.0) ramp_origin = seconds($realtime);

  // sampling instants of the converter input, paired with codes in order
  localparam int PENDING = 8;
  real     sample_time[PENDING];
  real     sample_vin[PENDING];
  int      samples = 0, codes = 0;
  real     latency = -1.0;

  always @(negedge phases_s1[PHI1E]) begin
    if (sela === 1'b1) begin
      if (samples - codes >= PENDING)
        $fatal(1, "more than %0d conversions sampled without a code", PENDING);
      sample_time[samples % PENDING] = seconds($realtime);
      sample_vin[samples % PENDING] = vin;
      samples++;
    end
  end

  always @(posedge valid) begin
    real t, delay;
    t = seconds($realtime);
    if (codes >= samples)
      $fatal(1, "code %0d came without a sampled input", codes);
    delay = t - sample_time[codes % PENDING];
    if (latency < 0.0) latency = delay;
    if (delay < latency - 1e-12 || delay > latency + 1e-12)
      $fatal(1, "code %0d came %.3f ns after its sample, the first %.3f ns", codes,
             delay * 1e9, latency * 1e9);
    if (codes < conversions)
      $fdisplay(file, "%0d %.12e %.12e %0d", codes, sample_time[codes % PENDING],
                sample_vin[codes % PENDING], code);
    codes++;
  end

  // Teff of stage 1's first full amplification; the stage reads -1 before it
  real first_teff = -1.0;
  always @(teff_s1)
    if (first_teff < 0.0 && teff_s1 >= 0.0) first_teff = teff_s1;

  initial begin
    if (!$value$plusargs("record=%s", record) || (record != "ramp" && record != "sine"))
      $fatal(1, "give +record=ramp or +record=sine");
    if (!$value$plusargs("out=%s", out))
      $fatal(1, "give +out=FILE");
    file = $fopen(out, "w");
    if (file == 0)
      $fatal(1, "cannot write %s", out);

    // the converter model reads the parameter file at time 0
    #1;
    frame_s = FRAME_CYCLES * 2.0 * seconds(HALF_PERIOD);
    lsb = 2.0 * vref / 2.0 ** BITS;
    ramp = record == "ramp";
    if (ramp) begin
      conversions = (2 ** BITS + 2 * RAMP_OVERDRIVE) * RAMP_HITS;
      ramp_low = -vref - RAMP_OVERDRIVE * lsb;
      ramp_slope = lsb / RAMP_HITS / frame_s;
    end else begin
      conversions = SINE_SAMPLES;
      amplitude = vref * 10.0 ** (SINE_DBFS / 20.0);
      frequency = SINE_CYCLES / (SINE_SAMPLES * frame_s);
    end

    #(104) pd = 1'b0;
    wait (codes == conversions);
    $fclose(file);
    if (first_teff < 0.0)
      $fatal(1, "no amplification of stage 1 was sampled");
    $display("conversions = %0d", conversions);
    $display("teff_db = %.3f", 20.0 * $log10(first_teff));
    $finish;
  end

  // bounded by the number of frames the record needs
  initial begin
    #2;
    #((conversions + 4) * FRAME_CYCLES * 2.0 * HALF_PERIOD + 5000.0);
    $fatal(1, "time-out after %0d of %0d codes", codes, conversions);
  end

endmodule
