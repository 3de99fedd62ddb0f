Crossings
=========

The five corners of the specification pair slow transistors with high
passives and fast transistors with low passives, each at its own supply. The
crossings below pair them the other way, or cross supply and temperature, so
that a block that only works because its corners move together shows up.
They run outside CI with ``make crossings`` (crossings/crossings.toml, which
includes signoff/whiga.toml and adds these corners).

.. list-table::
   :header-rows: 1

   * - Crossing
     - Transistors
     - Resistors and capacitors
     - Supply
     - Temperature
   * - ss_lowrc_cold
     - ss
     - low
     - 1.62 V
     - -40 C
   * - ff_hot_lowv
     - ff
     - typical
     - 1.62 V
     - 85 C
   * - ff_highrc_cold
     - ff
     - high
     - 1.98 V
     - -40 C
   * - sf
     - sf
     - typical
     - 1.8 V
     - 27 C
   * - fs
     - fs
     - typical
     - 1.8 V
     - 27 C

The limits are those of the specification's rows. Every run below is a
``signoff sim`` run with no mismatch samples.

Schematic, commit 0c98653
-------------------------

Run on 2026-12-21, before the op-amp was drawn: the op-amp schematic with its
estimated wire capacitors, the CMFB as first built, and the residue and loop
testbenches as they stood then.

.. list-table::
   :header-rows: 1

   * - Crossing
     - code error (LSB)
     - wake error (LSB)
     - power (mW)
     - Teff (dB)
     - TA (dB)
     - phase margin A / B / C (deg)
     - CM margin (deg)
   * - ss_lowrc_cold
     - 0.4677
     - 0
     - 0.690
     - 140.3
     - 56.92
     - 93.4 / 100.8 / 109.0
     - 50.9
   * - ff_hot_lowv
     - 0.5331
     - 0
     - 0.753
     - failed
     - failed
     - 86.0 / 88.3 / 91.9
     - 74.8
   * - ff_highrc_cold
     - 0.5329
     - 0
     - 0.562
     - 115.5
     - 57.70
     - 65.6 / 70.8 / 74.0
     - 51.2
   * - sf
     - 0.4684
     - 0
     - 0.746
     - 113.9
     - 57.25
     - 79.0 / 79.3 / 82.7
     - 67.1
   * - fs
     - 0.4681
     - 0
     - 0.773
     - 118.3
     - 55.19
     - 78.8 / 89.2 / 93.0
     - 67.1

At ff_hot_lowv the residue measurement refused the run: the summing-node
difference fell only 13.5 dB from the end of phiB (4.05 uV) to the phiC
sample (0.855 uV), against the 15 dB a step that whiga.residue requires to
accept an iteration. The run gave no Teff. Every other figure held its row.

Extracted core, commit 47336a5
------------------------------

Run on 2026-12-21 on the drawn op-amp core, extracted, with the CMFB connect
gates on phi2 and equal CMFB capacitors (doc/notes/cmfb_recovery_ff_hot.rst),
the residue testbench at its present tolerances and the loop testbench with
its held-point check by node voltages. The residue testbench at ff_hot_lowv
now accepts every iteration. Which of the changes since the first run made
the difference was not isolated.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Teff (dB)
     - T1 (dB)
     - TA (dB)
     - phiA settling (ns)
     - phase margin A / B / C (deg)
     - CM margin (deg)
   * - ss_lowrc_cold
     - 123.1
     - 94.6
     - 57.6
     - 59.6
     - 93.4 / 95.2 / 105.8
     - 46.4
   * - ff_hot_lowv
     - 109.8
     - 89.3
     - 54.54
     - 56.4
     - 86.1 / 86.8 / 91.7
     - 72.5
   * - ff_highrc_cold
     - 112.2
     - 89.7
     - 57.93
     - 88.7
     - 67.3 / 69.3 / 73.2
     - 53.1
   * - sf
     - 112.3
     - 89.6
     - 56.61
     - 53.9
     - 77.4 / 78.6 / 82.9
     - 63.7
   * - fs
     - 115.1
     - 91.0
     - 56.47
     - 53.0
     - 85.7 / 86.0 / 91.1
     - 71.0

Every figure holds its row. The common-mode margin at ss_lowrc_cold, 46.4 deg
against the limit of 45 deg, is the smallest margin of all crossings; it was
50.9 deg with the first CMFB.

Converter on the extracted core, commits ec194c8 and 92c0c64
------------------------------------------------------------

The convert testbench at the crossings on the drawn op-amp core, extracted,
with the CMFB as in the previous section. ss_lowrc_cold, ff_hot_lowv and
ff_highrc_cold ran at commit ec194c8 on signoff's extraction as it stands,
sf and fs at commit 92c0c64 on the extraction with merged fingers (the same
circuit, doc/notes/extracted_netlist_merge.rst), both on 2026-12-21.

.. list-table::
   :header-rows: 1

   * - Crossing
     - code error (LSB)
     - wake error (LSB)
     - power (mW)
   * - ss_lowrc_cold
     - 0.4675
     - 1
     - 0.714
   * - ff_hot_lowv
     - 0.934
     - 0
     - 0.777
   * - ff_highrc_cold
     - 0.8038
     - 0
     - 0.588
   * - sf
     - 0.4714
     - 0
     - 0.766
   * - fs
     - 0.9331
     - 1
     - 0.802

Every figure holds its row.

Re-spun op-amp on the extracted core, commit d54e9d0
----------------------------------------------------

``make crossings`` on the re-spun op-amp, drawn as a mirrored pair and
extracted (run on 2026-12-21). Teff is the least of the six cases of the
residue testbench, the drift the largest change of Teff 5 ns before the sample.

.. list-table::
   :header-rows: 1

   * - Crossing
     - code error (LSB)
     - wake error (LSB)
     - power (mW)
     - Teff (dB)
     - spread (dB)
     - drift (dB)
     - phase margin A / B / C (deg)
     - CM margin (deg)
   * - ss_lowrc_cold
     - 0.4689
     - 0
     - 0.794
     - 115.6
     - 0.56
     - 0.15
     - 73.3 / 64.8 / 77.8
     - 48.2
   * - ff_hot_lowv
     - 0.4658
     - 0
     - 0.866
     - 109.2
     - 0.70
     - 0.15
     - 78.2 / 72.4 / 82.5
     - 59.2
   * - ff_highrc_cold
     - 0.8019
     - 0
     - 0.655
     - 115.2
     - 0.94
     - 0.76
     - 76.5 / 71.6 / 81.5
     - 61.1
   * - sf
     - 0.4696
     - 0
     - 0.853
     - 112.9
     - 1.10
     - 0.03
     - 76.9 / 71.5 / 81.3
     - 58.6
   * - fs
     - 0.4684
     - 0
     - 0.894
     - 115.0
     - 0.29
     - 0.15
     - 77.5 / 70.9 / 81.5
     - 57.3

Every figure holds its row, the project row teff_drift included. The common-mode
margin at ss_lowrc_cold, 48.2 deg, is again the smallest margin of all
crossings (46.4 deg before the re-spin).

Op-amp resized for slew and noise
--------------------------------

``make crossings`` on the op-amp with PMOS output loads of 145/1, a doubled
VB3 replica and first-stage loads of 0.8/1.4 um (doc/notes/opamp_slew_ss_cold.rst,
doc/notes/noise_held_charge.rst), drawn and extracted, run on 2026-12-22 on the
working tree of the commit that adds this section. phiA settling is that of
the residue testbench, the worst of its nine amplifications.

.. list-table::
   :header-rows: 1

   * - Crossing
     - code error (LSB)
     - wake error (LSB)
     - power (mW)
     - Teff (dB)
     - spread (dB)
     - drift (dB)
     - phiA settled (ns)
     - phase margin A / B / C (deg)
     - CM margin (deg)
   * - ss_lowrc_cold
     - 0.4684
     - 0
     - 0.941
     - 106.0
     - 0.51
     - 0.03
     - 33.6
     - 82.3 / 66.9 / 78.7
     - 49.1
   * - ff_hot_lowv
     - 0.4685
     - 0
     - 1.027
     - 101.8
     - 0.58
     - 0.02
     - 47.2
     - 88.4 / 74.4 / 83.4
     - 59.9
   * - ff_highrc_cold
     - 0.8026
     - 0
     - 0.776
     - 106.4
     - 0.86
     - 0.25
     - 65.4
     - 89.1 / 73.7 / 82.4
     - 62.3
   * - sf
     - 0.4702
     - 0
     - 1.012
     - 104.9
     - 0.61
     - 0.11
     - 44.4
     - 87.6 / 73.5 / 82.2
     - 59.1
   * - fs
     - 0.4677
     - 0
     - 1.061
     - 106.2
     - 0.29
     - 0.07
     - 44.8
     - 87.8 / 72.8 / 82.4
     - 57.8

Every figure holds its row, the project row teff_drift included. The
common-mode margin at ss_lowrc_cold, 49.1 deg, is still the smallest margin of
all crossings (48.2 deg before). Power is higher by about 0.15 mW, the
current of the larger output loads.

Residue mismatch samples at the slow corners, commit d54e9d0
------------------------------------------------------------

CI runs the residue testbench's ten fixed-seed mismatch samples at tt only.
The same samples were run at ss_cold and ss_hot on the re-spun, drawn and
extracted core with ``signoff sim signoff/whiga.toml residue --corner
ss_cold,ss_hot --samples 10``. Each figure is the least, or for the drift the
largest, over the ten samples.

.. list-table::
   :header-rows: 1

   * - Corner
     - Teff, least of six (dB)
     - T1 (dB)
     - TA (dB)
     - drift (dB)
     - least fall phiB to phiC (dB)
     - failed samples
   * - ss_cold
     - 112.6
     - 87.3
     - 54.8
     - 10.54
     - 25.2
     - sample 5
   * - ss_hot
     - 112.2
     - 84.8
     - 51.7
     - 0.97
     - 27.3
     - none

Sample 5 at ss_cold failed the measurement. Its summing node holds an offset
of -3.65 mV, and at the ends of phiA vE still differs by up to 0.4 mV between
amplifications of the same residue, so phiA had not settled and one case gave
a negative feedback factor. The nominal run at ss_cold settles phiA to 1 mV
only 115 ns into its 187.5 ns, with an overshoot of 226 mV. At ss_cold the
drift of the nine other samples is 1.6 to 10.5 dB, so the teff_drift row,
missed there on the nominal run, is missed on every sample. At ss_hot every
sample holds every row, teff_drift included.

Largest residue steps at ss_cold, resized op-amp
------------------------------------------------

The convert_worst testbench is the convert testbench with its 16 inputs
replaced by six that give each op-amp its largest residue step in both signs.
It keeps the power-down release, the wake conversion, the wake input at the
end and the endpoints of the fit at +-0.57 V, so eight conversions take
34.2 us and whiga.convert reads them with ``--conversions 8``.
convert_worst/convert_worst.toml, which includes signoff/whiga.toml, holds it
with two rows at ss_cold, one nominal and one over three fixed-seed mismatch
samples, each at most 2 LSB after the endpoint fit. ``make convert-worst``
runs both.

An op-amp enters phi2 with the other stage's capacitors on its outputs. Their
top plates are on VCMI and their bottom plates still hold that stage's last
phi2, d Vref on CS and the residue on CF, whose mean is the voltage that stage
had sampled. The outputs are therefore pulled towards the op-amp's own
previous residue for r3 to r8, towards the input for r2, and towards zero for
r1, because stage 2 samples stage 1's shorted outputs in slot 9 and amplifies
them with d = 0 in slot 0. Nothing else passes from one amplification to the
next, since the op-amp outputs are shorted in phi1 and MB and MC sit at VB3.
With decisions at +-Vref/4 the largest step is 0.675 V, from a stored 0.375 V
through 0.15 V to -0.3 V. It needs a residue on a threshold, so the inputs
place the decision that reverses the residue 42 mV past it, about four
comparator offset sigmas, for a step of 0.612 V. The endpoints give the
largest residue of all, r1 = +-0.54 V from zero. No step in the converter
reaches the 1.0 V between the opposite 0.5 V residues of the slew testbench.

.. list-table::
   :header-rows: 1

   * - Input (V)
     - r1 / r2 / r3 / r4 (V)
     - Largest step
   * - -0.498047
     - -0.396 / -0.192 / +0.216 / -0.169
     - stage 1, r1 to r3, +0.612 V
   * - +0.396094
     - +0.192 / -0.216 / +0.169 / -0.263
     - stage 2, input to r2, -0.612 V
   * - -0.57
     - -0.540 / -0.480 / -0.360 / -0.120
     - stage 1, zero to r1, -0.540 V
   * - +0.498047
     - +0.396 / +0.192 / -0.216 / +0.169
     - stage 1, r1 to r3, -0.612 V
   * - -0.396094
     - -0.192 / +0.216 / -0.169 / +0.263
     - stage 2, input to r2, +0.612 V
   * - +0.57
     - +0.540 / +0.480 / +0.360 / +0.120
     - stage 1, zero to r1, +0.540 V

The inputs run in this order between two wake conversions at 0.2137 V. The
inner four lie on code centres (512 -+ 425 and 512 +- 338 LSB). Each endpoint
follows an input whose r7 is the opposite 0.3 V, so that the run would also
hold the largest step from one conversion to the next if anything outlasted
slot 0.

The runs below are ``signoff sim convert_worst/convert_worst.toml
convert_worst --corner ss_cold --samples 3 -j 3 --out build/convert_worst``
(the command of ``make convert-worst``), made on 2026-12-22 on the working
tree of the commit that adds this section, with the final op-amp (PMOS output
loads 145/1, first-stage loads 0.8/1.4), the core extracted. The ideal codes
are those of a rounding quantiser of the same sampled inputs.

.. list-table::
   :header-rows: 1

   * - Input (V)
     - ideal
     - ss_cold
     - sample 1
     - sample 2
     - sample 3
   * - +0.2137 (wake)
     - 694
     - 694
     - 704
     - 688
     - 694
   * - -0.498047
     - 87
     - 87
     - 96
     - 80
     - 87
   * - +0.396094
     - 850
     - 850
     - 860
     - 844
     - 850
   * - -0.57
     - 26
     - 25
     - 35
     - 19
     - 25
   * - +0.498047
     - 937
     - 937
     - 947
     - 931
     - 937
   * - -0.396094
     - 174
     - 174
     - 183
     - 167
     - 174
   * - +0.57
     - 998
     - 999
     - 1008
     - 992
     - 999
   * - +0.2137 (wake again)
     - 694
     - 695
     - 704
     - 688
     - 694

.. list-table::
   :header-rows: 1

   * - Run
     - code error after the fit (LSB)
     - wake error (LSB)
     - CPU (s)
   * - ss_cold
     - 0.5259
     - 1
     - 207
   * - ss_cold sample 1
     - 0.4327
     - 0
     - 211
   * - ss_cold sample 2
     - 0.4304
     - 0
     - 222
   * - ss_cold sample 3
     - 0.5233
     - 0
     - 235

Both rows hold and no run failed. Each run's codes follow the ideal ones up
to an offset and a gain: samples 1 and 2 are offset by about +10 and -6 LSB,
with every code of a run moved alike. The errors after the fit, 0.43 to
0.53 LSB, come from the endpoints, which lie 0.4 LSB from a code centre and
tilt the line.

The same runs on the core of the slew sizing alone (PMOS output loads
145/1, first-stage loads still 1.12/1) gave errors of 0.43 to 0.59 LSB and no
wake error, 148 to 158 CPU-s a run, with other mismatch draws, since sample k
of two netlists is not the same circuit.

On that earlier core a throw-away copy of the testbench that also saved
both stages' outputs and summing nodes, not kept, gave the same codes in all
four runs at ss_cold. In every run the six steps above took place with the signs given, r1 to r3
within 22 mV of the table, and stage 2's outputs stayed at zero through slot
0. In sample 3 the -0.396094 V input's r3 came out at -0.159 V and was
decided 0, not -1, which the redundancy corrects. phiA, counted from the rise
of phi2 to the last time the residue lay more than 1 mV from its value at the
end of phiA, took at most 54.8 ns nominal (stage 2, r2 = -0.215 V after the
input at +0.396 V) and 57.8, 56.4 and 63.1 ns in samples 1 to 3, each on an
endpoint input (stage 2's r2 = -0.485 V, stage 1's r1 = +0.541 V and
-0.539 V). The four reversing steps took 47.4 to 58.2 ns.

Residue mismatch samples at ss_cold, op-amp resized for slew and noise
----------------------------------------------------------------------

``signoff sim signoff/whiga.toml residue --corner ss_cold --samples 10 -j 3``
on the final op-amp, drawn and extracted, run on 2026-12-22 on the working
tree of the commit that adds this section. Every sample passed the residue
measurement, with every iteration's fall of at least 15 dB.

.. list-table::
   :header-rows: 1

   * - Sample
     - Teff, least of six (dB)
     - spread (dB)
     - drift (dB)
     - phiA settled (ns)
   * - 1
     - 108.4
     - 0.59
     - 0.40
     - 56.6
   * - 2
     - 105.4
     - 10.46
     - 0.74
     - 67.6
   * - 3
     - 107
     - 1.10
     - 0.37
     - 63.5
   * - 4
     - 106.5
     - 6.74
     - 0.67
     - 60.2
   * - 5
     - 108.1
     - 1.09
     - 0.42
     - 59.1
   * - 6
     - 107
     - 3.80
     - 0.39
     - 63.0
   * - 7
     - 107.4
     - 2.58
     - 0.44
     - 70.5
   * - 8
     - 106.6
     - 3.89
     - 0.35
     - 61.4
   * - 9
     - 108.7
     - 4.52
     - 0.42
     - 76.3
   * - 10
     - 103.4
     - 13.53
     - 0.75
     - 64.9

The nominal run gave 108.1 dB, a spread of 1.09 dB and a drift of 0.42 dB.
The drift, 1.6 to 10.5 dB in nine samples of the earlier core and a failed
measurement in the tenth, is now 0.35 to 0.75 dB in every sample, under the
1 dB of the project row teff_drift. The spread reaches 13.5 dB in sample 10,
where the two orders of the 0.3 V step read 103.4 and 116.9 dB (the other
four cases 109.4 to 110.2 dB). The cause was not probed, and the loop-gain
rows take the least.
