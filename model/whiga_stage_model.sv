`timescale 1ns/1ps

module whiga_stage_model
  import whiga_model_pkg::*;
#(
  parameter int STAGE = 1
) (
  input  logic [10:0] phases,
  input  wave_t       source,
  output wave_t       residue,
  output logic        high,
  output logic        low,
  output real         sampled_teff
);

  logic [10:0] previous = '0;
  bit   [63:0] state;
  bit          seeded = 0;
  real         vheld = 0.0;
  real         deficit_a = 0.0;
  real         deficit_b = 0.0;

  initial begin
    residue = steady_wave(0.0);
    high = 1'b0;
    low = 1'b0;
    sampled_teff = -1.0;
  end

  // The stream is seeded at its first draw, after the parameter file is
  // read. The state is updated here, not through a task's inout argument,
  // which Verilator 5.046 left at zero after the first draw.
  task automatic draw(output real g);
    real u1, u2;
    if (!seeded) begin
      state = first_state(seed, STAGE);
      seeded = 1;
    end
    state = next_state(state);
    u1 = unit_interval(state);
    state = next_state(state);
    u2 = unit_interval(state);
    g = box_muller(u1, u2);
  endtask

  // Every phase edge falls on a clock edge. The residue's value jumps only at
  // rising clock edges (phiA or phiB falling, phi2 falling) and at the start
  // of phi2, never at the falling edges where the other stage's strobe and
  // phi1e read it, and the reader evaluates the waveform at its own edge, so
  // the order of the two processes within a time step does not matter.
  always @(phases) begin
    logic [10:0] current, rose, fell;
    real         t, v, g;
    int          digit;

    current = phases;
    rose = current & ~previous;
    fell = previous & ~current;
    previous = current;
    t = seconds($realtime);

    // sampling
    if (fell[PHI1E]) begin
      vheld = value_at(source, t);
      if (ktc_noise) begin
        draw(g);
        vheld = vheld + g * ktc_rms(cs[STAGE], cf[STAGE]);
      end
      if (source.subphase == SUB_C)
        sampled_teff = effective_loop_gain(deficit_at(source, t));
    end

    // comparators
    if (rose[STROBE]) begin
      v = value_at(source, t);
      high = v > vth_hi[STAGE];
      low = v > vth_lo[STAGE];
    end

    // residue amplifier; outputs shorted outside phi2
    if (fell[PHI2])
      residue = steady_wave(0.0);

    if (rose[PHI2]) begin
      digit = current[DACP] ? 1 : (current[DACN] ? -1 : 0);
      draw(g);
      residue = held(steady_wave(desired_output(vheld, cs[STAGE], cf[STAGE], digit)), 1.0, t);
      residue.noise = $realtobits(g * opamp_noise_v);
    end

    if (current[PHI2]) begin
      if (current[PHIA] && (rose[PHIA] || rose[PHI2])) begin
        residue = settling(residue, 1.0, loop_gain(ta_db), ugf_a_hz, t);
        residue.subphase = SUB_A;
      end
      if (fell[PHIA]) begin
        deficit_a = deficit_at(residue, t) - hold_a;
        residue = held(residue, deficit_a, t);
      end

      // phiB and phiC settle only once phiR has released the first stage
      if (rose[PHIB])
        residue.subphase = SUB_B;
      if (current[PHIB] && !current[PHIR] && (rose[PHIB] || fell[PHIR]))
        residue = settling(residue, deficit_a, loop_gain(tb_db), ugf_b_hz, t);
      if (fell[PHIB]) begin
        deficit_b = deficit_at(residue, t) - hold_b * deficit_a;
        residue = held(residue, deficit_b, t);
      end

      if (rose[PHIC])
        residue.subphase = SUB_C;
      if (current[PHIC] && !current[PHIR] && (rose[PHIC] || fell[PHIR]))
        residue = settling(residue, deficit_b, loop_gain(tc_db), ugf_c_hz, t);
    end
  end

endmodule
