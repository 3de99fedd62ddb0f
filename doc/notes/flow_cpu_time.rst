Controller flow CPU time
========================

The flow of whiga_ctrl runs once in CI. bench/flow.sh prints the user and
system time of every process of the run (cpu_s), which the shell reads from
its own children once the flow has ended. More than half of it goes to the
router's pin access, which the stock flow runs once before global routing and
again inside detailed routing, each time for the 113 distinct placed cells.

Runs
----

All on this machine on 2026-12-21, with two threads unless noted. The first
run had the machine to itself. The others ran beside three single-threaded
ngspice runs, and their CPU time is higher by about a quarter for the same
work.

.. list-table::
   :header-rows: 1

   * - Run
     - Elapsed
     - CPU-seconds
     - Pin access, global and detailed route
   * - flow/run.sh on the files first committed (3322ac7), whose post-tree step also estimated parasitics
     - 226 s
     - 382
     - 101 and 115
   * - ``signoff sim signoff/whiga.toml flow`` at 36dfebc
     - 302 s
     - 491
     - 153 and 144
   * - pin access alone on the placed tree of the first run, one thread
     - 227 s
     - 183
     - 183
   * - the flow of 36dfebc with ADDER_MAP_FILE empty
     - 446 s
     - 556
     - not read

The placed tree, the routed layout and every figure of the first two runs are
the same (the databases of every stage have the same checksums).

Attempts
--------

* One thread for pin access instead of two: 183 CPU-seconds under load,
  against 153 and 144 for each pin access of the signoff run at two threads
  under the same load. Dropped, two threads kept.
* No full or half adders from Yosys (ADDER_MAP_FILE empty): 696 cells instead
  of 672, setup slack at the slow corner 2.616 ns instead of 1.542 ns, every
  other slack within 4 ps, and 556 CPU-seconds against 491. Pin access does
  not depend on the adder cells. Dropped, the platform's adder map kept.
