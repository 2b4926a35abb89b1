* int1 as drawn (layout/int1.py writes build/gds/int1.gds): the top cell's three leaf cells and
* the wires between them, with no wire loads. This is the schematic that signoff/int1.toml holds
* int1's top cell to (LVS, and the extraction its trim_dnl row simulates); cells/int1.spice,
* which the benches include, is this subcircuit with the top cell's wire loads, written by
* layout/wireloads.py (make wireloads).
*
* int1: first integrator of Stiloop, current input, continuous-time integration on C_int1 with a
* switched-capacitor double-swap DAC and the signed 5-bit trim on the same summing nodes.
* Ports: inp inn x1p x1n vrefp vrefn vtrimp vtrimn vcmi vcmo ib1 ea eab eb ebb t4 t3 t2 t1 t0 phi1 phi1b
*        phi1d phi1db phi2 phi2b phi2d phi2db rst vdd vss
*   inp/inn   detector pins = summing nodes sump/sumn (virtual ground at vcmi = 0.30 V)
*   x1p/x1n   OTA1 outputs; x1 = x1p - x1n rises with positive input current (C_int1 from sump
*             to x1n and from sumn to x1p), 54 mV a packet a side
*   ea..ebb   DAC1's reference enables from the top level's dacdrv (cells/dacdrv.spice), which
*             also drives DAC2: with bs = 1 one packet Q_FS = 586 fF x 0.6 V = 351.6 fC leaves the
*             p side (and enters the n side) in phi2
*   t4..t0    trim code (two's complement), t x 1 nA of positive input current
*   rst       holds sump/sumn at vcmi and x1p/x1n at vcmo (C_int1 charged to vcmo - vcmi, not
*             shorted), and presets OTA1's CMFB
* Main figures (schematic): see docs/design-notes/int1.md (benches pm1, noise, int1_packet).
.subckt int1 inp inn x1p x1n vrefp vrefn vtrimp vtrimn vcmi vcmo ib1 ea eab eb ebb t4 t3 t2 t1 t0 phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db rst vdd vss

* OTA1: folded cascode, PMOS pair at vcmi, SC CMFB refreshed in phi1
XOTA inp inn x1p x1n vcmo ib1 phi1 phi1b phi2 phi2b rst vdd vss cmc cmc ota1

* C_int1, DAC1 and the reset switches (cells/int1sc.spice)
XSC inp inn x1p x1n vrefp vrefn vcmi vcmo ea eab eb ebb phi1 phi2 rst vdd vss int1sc

* trim: 31 units a side, its own top-plate switches on the summing nodes
XTRIM inp inn vtrimp vtrimn vcmi t4 t3 t2 t1 t0 phi1 phi1d phi1db phi2 phi2d phi2db vdd vss trim
.ends int1
