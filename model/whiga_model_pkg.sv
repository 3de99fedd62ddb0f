`timescale 1ns/1ps

package whiga_model_pkg;

  localparam real PI = 3.14159265358979323846;
  localparam real BOLTZMANN = 1.380649e-23;

  // $realtime counts nanoseconds under the model's timescale
  localparam real SECONDS_PER_UNIT = 1e-9;

  // bit positions in the phase vectors of rtl/whiga_ctrl.sv
  localparam int PHI1   = 0;
  localparam int PHI1E  = 1;
  localparam int PHI2   = 2;
  localparam int PHIA   = 3;
  localparam int PHIB   = 4;
  localparam int PHIC   = 5;
  localparam int PHIR   = 6;
  localparam int DACP   = 7;
  localparam int DACN   = 8;
  localparam int DACZ   = 9;
  localparam int STROBE = 10;

  // parameters, in SI units, indexed by stage where they belong to one
  real             vref;
  real             temp_k;
  real             cs[1:2];
  real             cf[1:2];
  real             vth_hi[1:2];
  real             vth_lo[1:2];
  real             ta_db, tb_db, tc_db;
  real             ugf_a_hz, ugf_b_hz, ugf_c_hz;
  real             hold_a, hold_b;
  real             opamp_noise_v;
  bit              ktc_noise;
  longint unsigned seed;

  localparam int PARAMETERS = 21;

  function automatic string parameter_name(int index);
    case (index)
      0:  return "vref";
      1:  return "temp_k";
      2:  return "s1_cs";
      3:  return "s1_cf";
      4:  return "s2_cs";
      5:  return "s2_cf";
      6:  return "s1_vth_hi";
      7:  return "s1_vth_lo";
      8:  return "s2_vth_hi";
      9:  return "s2_vth_lo";
      10: return "ta_db";
      11: return "tb_db";
      12: return "tc_db";
      13: return "ugf_a_hz";
      14: return "ugf_b_hz";
      15: return "ugf_c_hz";
      16: return "hold_a";
      17: return "hold_b";
      18: return "opamp_noise_v";
      19: return "ktc_noise";
      20: return "seed";
      default: return "";
    endcase
  endfunction

  function automatic void store(int index, real value);
    case (index)
      0:  vref = value;
      1:  temp_k = value;
      2:  cs[1] = value;
      3:  cf[1] = value;
      4:  cs[2] = value;
      5:  cf[2] = value;
      6:  vth_hi[1] = value;
      7:  vth_lo[1] = value;
      8:  vth_hi[2] = value;
      9:  vth_lo[2] = value;
      10: ta_db = value;
      11: tb_db = value;
      12: tc_db = value;
      13: ugf_a_hz = value;
      14: ugf_b_hz = value;
      15: ugf_c_hz = value;
      16: hold_a = value;
      17: hold_b = value;
      18: opamp_noise_v = value;
      19: ktc_noise = value != 0.0;
      20: seed = longint'(value);
      default: ;
    endcase
  endfunction

  // values that would make the equations meaningless
  function automatic string out_of_range(int index, real value);
    case (index)
      0, 1, 2, 3, 4, 5, 13, 14, 15:
        if (!(value > 0.0)) return "must be positive";
      18:
        if (!(value >= 0.0)) return "must not be negative";
      19:
        if (value != 0.0 && value != 1.0) return "must be 0 or 1";
      20:
        if (!(value >= 0.0) || value != $floor(value) || value >= 2.0 ** 53)
          return "must be a whole number from 0 to 2^53";
      default: ;
    endcase
    return "";
  endfunction

  // parsing

  // tab, line feed and carriage return by code, since Icarus reads "\r" as r
  function automatic bit is_space(byte c);
    return c == " " || c == 8'd9 || c == 8'd10 || c == 8'd13;
  endfunction

  function automatic bit is_digit(byte c);
    return c >= "0" && c <= "9";
  endfunction

  // a decimal number as C reads it, with nothing before or after it
  function automatic bit is_number(string text);
    int  i;
    int  digits;
    i = 0;
    digits = 0;
    if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
    while (i < text.len() && is_digit(text[i])) begin i++; digits++; end
    if (i < text.len() && text[i] == ".") begin
      i++;
      while (i < text.len() && is_digit(text[i])) begin i++; digits++; end
    end
    if (digits == 0) return 0;
    if (i < text.len() && (text[i] == "e" || text[i] == "E")) begin
      i++;
      digits = 0;
      if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
      while (i < text.len() && is_digit(text[i])) begin i++; digits++; end
      if (digits == 0) return 0;
    end
    return i == text.len();
  endfunction

  // Icarus has no string getc(), no case on strings and only input
  // arguments to functions, so characters are read by index, names compared
  // one by one, and a line is searched again for each word
  function automatic string word(string line, int wanted);
    int first, count;
    count = 0;
    first = -1;
    for (int i = 0; i <= line.len(); i++) begin
      if (i == line.len() || is_space(line[i]) || line[i] == "#") begin
        if (first >= 0) begin
          if (count == wanted) return line.substr(first, i - 1);
          count++;
          first = -1;
        end
        if (i < line.len() && line[i] == "#") break;
      end else if (first < 0) begin
        first = i;
      end
    end
    return "";
  endfunction

  // reads the file named by +params=FILE; any fault stops the run
  task automatic load_parameters();
    string path, line, name, text, problem;
    bit    given[PARAMETERS];
    int    file, number, index;
    real   value;

    if (!$value$plusargs("params=%s", path))
      $fatal(1, "no parameter file: give +params=FILE");
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "cannot open the parameter file %s", path);

    for (int i = 0; i < PARAMETERS; i++) given[i] = 0;
    number = 0;
    while ($fgets(line, file) != 0) begin
      number++;
      name = word(line, 0);
      text = word(line, 1);
      if (name == "") continue;
      if (text == "" || word(line, 2) != "")
        $fatal(1, "%s line %0d: expected 'name value'", path, number);
      index = -1;
      for (int i = 0; i < PARAMETERS; i++)
        if (name == parameter_name(i)) index = i;
      if (index < 0)
        $fatal(1, "%s line %0d: unknown parameter %s", path, number, name);
      if (given[index])
        $fatal(1, "%s line %0d: %s given twice", path, number, name);
      if (!is_number(text))
        $fatal(1, "%s line %0d: %s is not a number", path, number, text);
      value = text.atoreal();
      problem = out_of_range(index, value);
      if (problem != "")
        $fatal(1, "%s line %0d: %s %s", path, number, name, problem);
      store(index, value);
      given[index] = 1;
    end
    $fclose(file);

    for (int i = 0; i < PARAMETERS; i++)
      if (!given[i])
        $fatal(1, "%s: parameter %s missing", path, parameter_name(i));
    for (int stage = 1; stage <= 2; stage++)
      if (!(vth_lo[stage] < vth_hi[stage]))
        $fatal(1, "%s: s%0d_vth_lo must lie below s%0d_vth_hi", path, stage, stage);
  endtask

  // equations of "Iterative Gain Enhancement in an Algorithmic ADC",
  // sections II.A and II.B

  function automatic real seconds(realtime t);
    return t * SECONDS_PER_UNIT;
  endfunction

  function automatic real loop_gain(real db);
    return 10.0 ** (db / 20.0);
  endfunction

  // equation (1), with the sub-DAC's charge on CS
  function automatic real desired_output(real vheld, real sampling, real feedback, int digit);
    return (1.0 + sampling / feedback) * vheld - sampling / feedback * digit * vref;
  endfunction

  // equations (8) to (11): a sub-phase that starts from the relative deficit
  // d with loop gain T leaves d / (1 + T) once settled; gain 0 holds d
  function automatic real settled_deficit(real deficit, real gain, real ugf_hz, real t);
    return deficit * (1.0 / (1.0 + gain) + gain / (1.0 + gain) * $exp(-2.0 * PI * ugf_hz * t));
  endfunction

  // equation (7)
  function automatic real effective_loop_gain(real deficit);
    return 1.0 / (deficit < 0.0 ? -deficit : deficit) - 1.0;
  endfunction

  function automatic real ktc_rms(real sampling, real feedback);
    return $sqrt(2.0 * BOLTZMANN * temp_k / (sampling + feedback));
  endfunction

  // A residue passes between modules as its waveform,
  // vO(t) = desired (1 - e(t)) + noise, with e(t) settling in the current
  // segment. Reals go as 64-bit fields ($realtobits) of one packed struct,
  // so a reader evaluates the residue at its own edge and never sees half an
  // update.
  localparam logic [1:0] SETTLED = 2'd0;
  localparam logic [1:0] SUB_A   = 2'd1;
  localparam logic [1:0] SUB_B   = 2'd2;
  localparam logic [1:0] SUB_C   = 2'd3;

  typedef struct packed {
    logic [63:0] desired;
    logic [63:0] noise;
    logic [63:0] deficit;
    logic [63:0] gain;
    logic [63:0] ugf_hz;
    logic [63:0] start_s;
    logic [1:0]  subphase;
  } wave_t;

  function automatic wave_t steady_wave(real v);
    wave_t wave;
    wave.desired  = $realtobits(v);
    wave.noise    = $realtobits(0.0);
    wave.deficit  = $realtobits(0.0);
    wave.gain     = $realtobits(0.0);
    wave.ugf_hz   = $realtobits(0.0);
    wave.start_s  = $realtobits(0.0);
    wave.subphase = SETTLED;
    return wave;
  endfunction

  function automatic real deficit_at(wave_t wave, real t);
    real elapsed;
    elapsed = t - $bitstoreal(wave.start_s);
    if (elapsed < 0.0) elapsed = 0.0;
    return settled_deficit($bitstoreal(wave.deficit), $bitstoreal(wave.gain),
                           $bitstoreal(wave.ugf_hz), elapsed);
  endfunction

  function automatic real value_at(wave_t wave, real t);
    return $bitstoreal(wave.desired) * (1.0 - deficit_at(wave, t)) + $bitstoreal(wave.noise);
  endfunction

  function automatic wave_t settling(wave_t wave, real deficit, real gain, real ugf_hz, real t);
    wave.deficit = $realtobits(deficit);
    wave.gain    = $realtobits(gain);
    wave.ugf_hz  = $realtobits(ugf_hz);
    wave.start_s = $realtobits(t);
    return wave;
  endfunction

  function automatic wave_t held(wave_t wave, real deficit, real t);
    return settling(wave, deficit, 0.0, 0.0, t);
  endfunction

  // noise: xorshift64* and Box-Muller, in integer and libm arithmetic that
  // Icarus and Verilator share, so one seed gives one stream in both

  function automatic bit [63:0] first_state(longint unsigned base, int stream);
    bit [63:0] z;
    z = base + 64'h9E3779B97F4A7C15 * (longint'(stream) + 64'd1);
    z = (z ^ (z >> 30)) * 64'hBF58476D1CE4E5B9;
    z = (z ^ (z >> 27)) * 64'h94D049BB133111EB;
    z = z ^ (z >> 31);
    return z == 0 ? 64'd1 : z;
  endfunction

  function automatic bit [63:0] next_state(bit [63:0] state);
    state = state ^ (state << 13);
    state = state ^ (state >> 7);
    return state ^ (state << 17);
  endfunction

  // the top 53 bits of the scrambled state, in (0, 1]
  function automatic real unit_interval(bit [63:0] state);
    bit [63:0] scrambled;
    scrambled = state * 64'h2545F4914F6CDD1D;
    return (real'(scrambled >> 11) + 1.0) * 2.0 ** -53;
  endfunction

  function automatic real box_muller(real u1, real u2);
    return $sqrt(-2.0 * $ln(u1)) * $cos(2.0 * PI * u2);
  endfunction

endpackage
