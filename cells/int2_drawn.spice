* int2 as drawn (layout/int2.py writes build/gds/int2.gds): INT2's two leaf cells and the wires
* between them, with no wire loads. This is the schematic that signoff/int2.toml holds int2's
* top cell to (LVS); cells/int2.spice, which the benches include, is this subcircuit with the
* top cell's wire loads, written by layout/wireloads.py (make wireloads).
*
* int2: second integrator of Stiloop, a fully differential, non-inverting, delaying
* switched-capacitor integrator around ota2, with a double-swap DAC2 and reset switches.
* Ports: x1p x1n x2p x2n vrefp vrefn vcmo ib2 ea eab eb ebb phi1 phi1b phi1d phi1db phi2 phi2b
*        phi2d phi2db rst vdd vss
*   ea..ebb: DAC2's reference enables, from the top level's dacdrv (which drives DAC1 too)
* Per cycle (per side, volts about vcmo):  x2[n+1] = x2[n] + (C_s2/C_int2) x1[n] - y[n] C_r2 V_ref/C_int2
*   C_s2/C_int2 = 0.5, C_r2 V_ref / C_int2 = 90 fF x 0.6 V / 1 pF = 54 mV (g, one state unit),
*   y = +1 for bs = 1 (bs = 1 lowers x2). In differential terms (x = xp - xn): dx2 = 0.5 x1 -/+ 108 mV.
* phi1: C_s2 bottom plates sample x1 (crossed: the cap that dumps into sump samples x1n), top
*       plates at vcmo; DAC2 bottom plates at the reference that ea/eb choose, top plates at vcmo.
* phi2: C_s2 bottom plates to vcmo, DAC2 bottom plates swap reference, top plates to the summing
*       nodes. Bottom-plate sampling: top-plate switches on phi1/phi2 open 3-10 ns before the
*       bottom-plate switches on phi1d/phi2d.
* C_int2 from sump to x2n and from sumn to x2p (top plates on the summing nodes).
* rst: summing nodes to vcmo and each C_int2 shorted (sump-x2n, sumn-x2p), so that OTA2 holds
*      its outputs at its input level (vcmo) in unity feedback instead of fighting a switch.
* Figures (schematic, before the cells were drawn; signoff sim benches/blocks.toml int2_step, four
* corners): C_s2/C_int2 0.498-0.499, g 53.7-53.9 mV a side, x2 settled to within 6 uV at the end
* of phi2, output CM within 1.9-4.1 mV of vcmo at the ends of phi2 and within 6.5-8.3 mV at every
* instant (the bottom-plate resistors and the comparator's kickback dummies; 25.6-37.1 mV without
* them). See docs/design-notes/int2.md, int2-layout.md and cm-peak.md.
*
* int2 = int2net (cells/int2net.spice: the switched-capacitor network, DAC2 and reset switches)
* + ota2 (cells/ota2.spice), both drawn leaf cells (signoff/int2.toml).
.subckt int2 x1p x1n x2p x2n vrefp vrefn vcmo ib2 ea eab eb ebb phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db rst vdd vss

* C_int2, C_s2, DAC2, their switches and the resets
XNET x1p x1n sump sumn x2p x2n vrefp vrefn vcmo ea eab eb ebb phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db rst vdd vss int2net

* OTA2, its CM sense joined onto its error amplifier (two ports of the drawn cell, for pm2)
XOTA sump sumn x2p x2n vcmo ib2 cms2 cms2 vdd vss ota2
.ends int2
