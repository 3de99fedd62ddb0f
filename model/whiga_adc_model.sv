`timescale 1ns/1ps

module whiga_adc_model
  import whiga_model_pkg::*;
(
  input  logic        clk,
  input  logic        pd,
  input  logic        start,
  input  real         vin,
  output logic [10:0] phases_s1,
  output logic [10:0] phases_s2,
  output logic [3:0]  cmp,
  output logic        sela,
  output logic        pd_a,
  output logic        ready,
  output logic [9:0]  code,
  output logic        valid,
  output real         teff_s1
);

  // vin and teff_s1 are real ports, which Icarus and Verilator both take;
  // residues go as packed waveforms (whiga_model_pkg::wave_t)
  wave_t input_s1, residue_s1, residue_s2;

  initial load_parameters();

  whiga_ctrl controller (
    .clk(clk), .pd(pd), .start(start), .cmp(cmp),
    .phases_s1(phases_s1), .phases_s2(phases_s2), .sela(sela),
    .pd_a(pd_a), .ready(ready), .code(code), .valid(valid)
  );

  // input multiplexer
  assign input_s1 = sela ? steady_wave(vin) : residue_s2;

  whiga_stage_model #(.STAGE(1)) stage1 (
    .phases(phases_s1), .source(input_s1), .residue(residue_s1),
    .high(cmp[1]), .low(cmp[0]), .sampled_teff()
  );

  // stage 2 samples only stage 1's residue, so its record is stage 1's Teff
  whiga_stage_model #(.STAGE(2)) stage2 (
    .phases(phases_s2), .source(residue_s1), .residue(residue_s2),
    .high(cmp[3]), .low(cmp[2]), .sampled_teff(teff_s1)
  );

endmodule
