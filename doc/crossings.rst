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
