Loop and noise testbench CPU time
=================================

Both testbenches spend most of their time in one transient of 1590 ns, which
brings the stage from a railed start through the wake to the end of phiC. The
loop testbench then solves six operating points a sub-phase (two for the held
point and one for each of its four ac runs, since ngspice solves the operating
point again for every ac run). The noise testbench solves four for phiC. Both
print their CPU-seconds (cpu_s) at the end.

Attempts
--------

Runs on this machine on 2026-12-21, throw-away copies of the decks that
signoff wrote, on the schematic. CPU time moved by up to 25% with the load of
the machine, so the pairs below ran side by side or one right after the
other.

* Sparse against KLU, the transient alone at ff_hot with the step cap of
  0.1 ns: 80.6 s and 62.7 s, each with 19425 accepted time points and 48010
  iterations. Kept.
* Step cap 0.1 ns against 1 ns, the whole loop deck at ff_hot with KLU, side
  by side: 83 s and 41 s. Every phase margin moved by less than 0.002 deg and
  every loop gain by less than 0.001 dB. Kept.
* Holds of 1 kOhm with gmin stepping skipped (source stepping only): 41 s at
  ff_hot, but the operating point failed at ff_cold. Dropped, see the note on
  the loop testbench holds.

Result
------

Single runs through ``signoff sim`` on 2026-12-21, the landed deck (commit
58285fc, which holds the deck of commit a47d33f) against this one. The landed
deck prints no CPU time, so its column is the user time of the whole
``signoff sim`` call. Sums over the five corners: loop 572 s against 206 s.

.. list-table::
   :header-rows: 1

   * - testbench
     - corner
     - landed deck (CPU-s)
     - this deck (cpu_s)
   * - loop
     - tt
     - 104
     - 39
   * - loop
     - ss_cold
     - 124
     - 47
   * - loop
     - ss_hot
     - 91
     - 45
   * - loop
     - ff_hot
     - 91
     - 35
   * - loop
     - ff_cold
     - 162
     - 40
   * - noise
     - tt
     - 90
     - 36
   * - noise
     - ff_cold
     - 124
     - 41
   * - noise
     - ff_hot
     - not run
     - 33

The noise testbench gave the same input-referred noise as the landed deck at
tt (293.67 against 293.58 uV) and ff_cold (264.28 against 264.18 uV). At
ff_hot it gives 328.2 uV, where the landed deck's held point was wrong (346.06 uV in the clean-clone CI run of commit a47d33f).
