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
