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

* ---- wire loads of the top cell's wires between the three cells ----
* The three cells are drawn (layout/int1.py) and extracted one by one; the wires between them are
* drawn in int1's top cell, which no configuration lists, so the benches see them only here. Each
* figure is Magic's capacitance of the whole top cell (the three cells and the wires, extracted
* flat), less that of the three cells extracted alone, net by net (capacitance only; the
* design note on INT1's layout, section "Wires between the cells"). A coupling between two of
* these nets stays a coupling; one to another net (a level, a static code bit, a supply) goes to
* vss. Not written: vdd and vss.
* summing nodes: across the trim at its own tracks' height, 9.4 / 9.3 fF
Cwinp inp vss 5.0f
Cwinn inn vss 4.9f
Cwinpn inp inn 4.4f
* outputs: in the channel under the trim, between vcmo and rst, 12.6 / 12.7 fF
Cwx1p x1p vss 8.8f
Cwx1n x1n vss 9.0f
Cwx1pn x1p x1n 3.8f
* clocks: the channel and the trim's spines lengthened to it, 27.2 / 25.9 fF
Cwphi1 phi1 vss 18.6f
Cwphi2 phi2 vss 17.2f
Cwphi12 phi1 phi2 8.7f
* levels
Cwvcmo vcmo vss 21.7f
Cwvcmi vcmi vss 17.5f
Cwrst rst vss 18.9f
* OTA1's CMFB control node: the jumper between its halves, and ota1's vdd spine lengthened
* beside cmc's down to the channel (7.3 fF to vdd), 5.0 fF
Cwcmc cmc vss 5.0f
.ends int1
