Real-number model
=================

The model is synthesis-free SystemVerilog with real numbers. It runs the controller's own RTL (whiga_ctrl) with two stage models and the input multiplexer, so every phase edge comes from the real sequence, and every duration in the equations is read from those edges with $realtime. It compiles in Verilator 5 (--binary --timing) and in Icarus (-g2012). The harness runs in Verilator, and the controller's testbench runs the stage models in Icarus.

.. list-table::
   :header-rows: 1

   * - File
     - Contents
   * - model/whiga_model_pkg.sv
     - parameters and their reader, the equations, residue waveforms, noise generator
   * - model/whiga_stage_model.sv
     - one stage: sampling, two comparators, residue amplifier
   * - model/whiga_adc_model.sv
     - the converter: whiga_ctrl, both stages, input multiplexer
   * - model/tb_whiga_model.sv
     - Verilator harness with the ramp and sine records
   * - model/lint.vlt
     - Verilator waiver for the width warnings of the controller's RTL
   * - whiga/model.py
     - runs both records and computes the figures

Converter
---------

whiga_adc_model has the controller's ports, with the differential input vin (real, volts) in place of the analog pins, the comparator outputs cmp[3:0] and teff_s1, the effective loop gain of stage 1's last full amplification. The stages pass the residue back and forth as in the two-stage converter of section III.A of "Iterative Gain Enhancement in an Algorithmic ADC". Stage 1 samples vin while sela is high and stage 2's residue otherwise, and stage 2 samples stage 1's residue. Stage 1 drives cmp[1] (high) and cmp[0] (low), stage 2 drives cmp[3] and cmp[2]. vin and teff_s1 are real ports. A residue passes from stage to stage as its waveform, six reals packed with $realtobits into one vector (whiga_model_pkg::wave_t), so the reader evaluates it at the instant of its own edge and never sees half an update.

Every phase edge falls on a clock edge. A residue changes its value only at rising clock edges and at the start of phi2, while the other stage reads it at falling edges (its strobe and the fall of its phi1e), so the result does not depend on the order in which the simulator runs the two processes. The harness updates vin just before each clock edge, so every read sees vin at its own instant.

Stage
-----

Sampling
  At the fall of PHI1E the stage holds its input plus kT/C noise of rms sqrt(2kT/(CS + CF)), differential over both sides (117 uV at 300.15 K with CS = CF = 0.3 pF).

Comparators
  At the rise of STROBE the comparators decide on the voltage the stage is sampling at that instant: high is v > vth_hi and low is v > vth_lo.

Residue amplifier
  In phi2 the digit d is +1 with DACP, -1 with DACN and 0 with DACZ. The desired output follows equation (1) of the same paper (section II.A), with the sub-DAC's charge on CS,

  vdes = (1 + CS/CF) vheld - (CS/CF) d Vref,

  and the output is vO = vdes (1 - e) + vn. The relative deficit e settles in each sub-phase as in equations (8) to (11) of section II.B, and the hold errors of the interstage switches enter where phiA and phiB end. vn is a Gaussian of rms opamp_noise_v, drawn once for each amplification. Outside phi2 the output is 0.

.. list-table::
   :header-rows: 1

   * - Interval or edge
     - Relative deficit e
   * - rise of phi2
     - 1
   * - phiA, t from the rise of PHIA
     - 1/(1 + TA) + TA/(1 + TA) exp(-2 pi fA t)
   * - fall of PHIA
     - D = eA - hold_a
   * - phiB while PHIR is high
     - D
   * - phiB, t from the fall of PHIR
     - D (1/(1 + TB) + TB/(1 + TB) exp(-2 pi fB t))
   * - fall of PHIB
     - D2 = eB - hold_b D
   * - phiC while PHIR is high
     - D2
   * - phiC, t from the fall of PHIR
     - D2 (1/(1 + TC) + TC/(1 + TC) exp(-2 pi fC t))

eA and eB are the deficits at the falls of PHIA and PHIB. TA, TB and TC are the loop gains of the sub-phases, and fA, fB and fC the unity-gain frequencies of those loops. With full settling and no hold error the residue reaches equation (11), e = 1/((1 + TA)(1 + TB)(1 + TC)).

The effective loop gain of an amplification is Teff = 1/|e| - 1 at the instant the next stage samples it, after equation (7). The reading stage keeps the figure of the last residue it sampled in phiC, and whiga_adc_model brings out stage 2's figure, which is stage 1's Teff. With the controller's timing phiA settles for 187.5 ns, phiB for 75 ns after phiR, and phiC for 62.5 ns after phiR up to the other stage's sampling edge.

Noise generator
  Each stage has its own stream, seeded from seed and the stage number (splitmix64), and draws xorshift64* pairs that Box-Muller turns into Gaussians. The arithmetic is 64-bit integer and libm, so Icarus and Verilator draw the same stream for one seed, which a pytest case checks.

Parameters
----------

The model reads the file named by +params=FILE at time 0, one ``name value`` a line in SI units, with # comments. A missing file, a missing or unknown name, a name given twice, a line that is not one name and one number, and a value outside its range stop the run with an error and a non-zero exit.

.. list-table::
   :header-rows: 1

   * - Name
     - Unit
     - Meaning
   * - vref
     - V
     - differential reference, full scale +-vref
   * - temp_k
     - K
     - temperature of the kT/C noise
   * - s1_cs, s1_cf, s2_cs, s2_cf
     - F
     - sampling and feedback capacitors of each stage, one side
   * - s1_vth_hi, s1_vth_lo, s2_vth_hi, s2_vth_lo
     - V
     - comparator thresholds, differential, offsets included
   * - ta_db, tb_db, tc_db
     - dB
     - loop gains TA, TB and TC (20 log10)
   * - ugf_a_hz, ugf_b_hz, ugf_c_hz
     - Hz
     - unity-gain frequencies of the three loops
   * - hold_a, hold_b
     -
     - relative hold errors at the ends of phiA and phiB, signed
   * - opamp_noise_v
     - V
     - rms op-amp noise at the output, once an amplification
   * - ktc_noise
     -
     - 1 adds kT/C noise when sampling, 0 leaves it out
   * - seed
     -
     - seed of both noise streams, a whole number

tests/cases/model_ideal.params is an ideal converter (300 dB loop gains, unity-gain frequencies of 1 THz, no hold error, no noise, CS = CF = 0.3 pF, thresholds at +-vref/4). tests/cases/model_tt_example.params holds figures in the range of the landed design at tt for the tests. It is an example and no result of the design.

Records
-------

model/tb_whiga_model.sv runs the converter on a 40 MHz clock. pd is released at 104 ns with start already high, so conversions run back to back from ready, one every 4 us (250 kS/s). +record= chooses the input:

.. list-table::
   :header-rows: 1

   * - Record
     - Input
     - Conversions
   * - ramp
     - linear from -vref - 4 LSB to +vref + 4 LSB, 18 conversions an LSB, starting at ready
     - 18576
   * - sine
     - coherent, 2039 cycles in 4096 samples (124.45 kHz), amplitude vref at -1 dBFS
     - 4096

The harness writes one line a conversion to +out=FILE, with the index, the sampling instant in seconds (the fall of stage 1's phi1e while sela is high), vin at that instant and the code. At the end it prints ``conversions = N`` and ``teff_db = X``, the Teff of stage 1's first full amplification in dB (20 log10). It refuses a code that arrives without a sampled input, a latency that changes, and a run that needs more frames than its record.

Figures
-------

``python3 -m whiga.model PARAMS FOLDER`` runs both records side by side in FOLDER and prints:

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
   * - sndr_db
     - SNDR of the sine's codes, no window, DC removed, every bin but the fundamental's counted as noise and distortion
   * - sfdr_db
     - fundamental over the largest other bin
   * - enob_bits
     - (SNDR - 1.76)/6.02 at the record's own level, not corrected to full scale
   * - inl_lsb
     - largest endpoint INL of the ramp's code histogram, taken at each code's lower transition, end codes 1 and 1023 excluded
   * - dnl_lsb
     - largest DNL magnitude of the same codes, a missing code reading -1
   * - teff_db
     - Teff printed by the harness, which must be the same in both records

The run fails when the harness exits non-zero or prints no figure, when a record has a line that is not four fields, an index out of order, a code out of range, uneven sampling instants or a count other than the harness printed, when the ramp does not reach both end codes or has fewer than 16 hits a code on average, and when the sine record is not 4096 samples. With --plots DIR it also writes model_inl_dnl.png (DNL and INL against code) and model_spectrum.png (the sine's spectrum in dBFS, 0 dBFS being a sine of 512 codes amplitude).

On the two parameter files of tests/cases (Verilator 5.046, each record run alone on this 8-core machine under a load of about 4, 2026-12-21):

.. list-table::
   :header-rows: 1

   * - Figure
     - model_ideal.params
     - model_tt_example.params
   * - sndr_db
     - 61.01
     - 59.77
   * - sfdr_db
     - 79.26
     - 80.58
   * - enob_bits
     - 9.84
     - 9.64
   * - inl_lsb
     - 0.000
     - 0.252
   * - dnl_lsb
     - 0.000
     - 0.333
   * - teff_db
     - 900.0
     - 125.29
   * - ramp, CPU time
     - 7.1 s
     - 7.5 s
   * - sine, CPU time
     - 1.8 s
     - 1.5 s

An ideal 10-bit quantiser gives 60.96 dB at -1 dBFS, and the ideal file's codes equal those of an ideal rounding quantiser at every point of both records. Its Teff of 900 dB is (1 + T)^3 with T = 300 dB and complete settling. With the example file, Teff follows the table above to 125.29 dB, the same figure that the equations give by hand, and the INL and DNL are the noise of an 18-hit histogram (kT/C and op-amp noise of about 0.15 LSB rms at the input).

Build and run
-------------

``make build`` builds the harness into build/model/tb_whiga_model with Verilator's own C++ flags (-Os, never -march=native), and ``make model-check`` runs it on model_ideal.params into build/model/ideal with the plots. The harness alone runs as::

    build/model/tb_whiga_model +params=FILE +record=ramp +out=ramp.txt

Parameters at sign-off
----------------------

The model testbench (bench ``model`` of signoff/whiga.toml, ``python3 -m whiga.model_bench``) is a command bench that lists the op-amp, its drivers, the MDAC, the comparator, the ladder and the bias as its cells. At each corner it runs these decks on $SIGNOFF_HEADER and $SIGNOFF_NETLIST, so the drawn op-amp is its extracted netlist, writes model.params and runs the model:

.. list-table::
   :header-rows: 1

   * - Deck
     - Parameters
   * - bench/model_blocks.sp
     - the loop testbench's transient and ac runs with the next stage's op-amp in its phi1 on the next summing nodes, then the noise testbench's .noise runs at the phiC point that they leave held, in one run: ta_db, tb_db, tc_db and ugf_a_hz, ugf_b_hz, ugf_c_hz from the ac runs in each sub-phase's configuration; hold_a and hold_b from MB's and MC's gate drives at the ends of phiB and phiC in the transient; opamp_noise_v, the noise of the charge that the next stage holds (the noise testbench's held figure) less that stage's own kT/C in power, which the model adds when it samples
   * - bench/comparator.sp
     - s1_vth_hi, s1_vth_lo, s2_vth_hi, s2_vth_lo, the thresholds of a comparator pair against the ladder, from decisions 2.5 mV apart
   * - bench/stage_caps.sp
     - s1_cs, s1_cf, s2_cs, s2_cf, from the ac currents of the sampling and feedback capacitors at the corner
   * - bench/residue.sp
     - none: the transistors' Teff, compared with the model's

vref is the system's 0.6 V and temp_k the corner's temperature. Both stages take the same figures, because they are one netlist. The bench prints sndr_db, inl_lsb, dnl_lsb, teff_error_db (the model's Teff against the residue testbench's) and the parameters that it derived. hold_a and hold_b are the deficits that phiB and phiC start from, less what the loop gains alone leave (doc/notes/model_dry_check.rst). At the slow corners the model's Teff stays apart from the transistors' (doc/notes/model_agreement.rst).

The planted fault mdac_cf_one_size_off draws both feedback capacitors 1 um narrow. The model testbench reads CF at 8% under CS, so the stage gain is 2.088, and the SNDR falls to 38.7 dB at ss_cold and ss_hot (clean-clone CI runs of 4d7bf5d and 7ec35ad).
