Op-amp phase inputs shorted to their buffers
============================================

whiga_opamp took PD, PHI1, PHIA, PHIB, PHIC and PHIR as ports and buffered each
through two inverters, whose outputs were named pd, phi1, phia, phib, phic and
phir. SPICE node names are case-blind (a throw-away ngspice deck with a port
``A`` and an inner ``a`` joined them), so every second inverter drove the
op-amp's own input. The two inverters formed a latch that the controller's
output had to overpower at each edge, and the switches saw the unbuffered
phase. Netgen would have merged the same nets in LVS.

The drivers moved into their own leaf, whiga_opdrv, which stays a schematic
beside the drawn core. Its buffered outputs have names of their own (PHIA_BUF
and so on), and whiga_opamp takes them as ports. The residue bench at tt gave
Teff 117.1 dB and TA 56.36 dB after the move, against 116.7 and 56.4 dB before
(signoff sim, residue at tt, commit 58194b5).
