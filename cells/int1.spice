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

* C_int1, 6.5 pF a side as four 1.625 pF units (32.86u square), top plate on the summing node:
* k1 = Q_FS / C_int1 = 54 mV a packet
XCI1 inp x1n cap_cmim w=32.86u l=32.86u
XCI2 inp x1n cap_cmim w=32.86u l=32.86u
XCI3 inp x1n cap_cmim w=32.86u l=32.86u
XCI4 inp x1n cap_cmim w=32.86u l=32.86u
XCI5 inn x1p cap_cmim w=32.86u l=32.86u
XCI6 inn x1p cap_cmim w=32.86u l=32.86u
XCI7 inn x1p cap_cmim w=32.86u l=32.86u
XCI8 inn x1p cap_cmim w=32.86u l=32.86u

* DAC1: one 586 fF cap a side (19.71u square: I_FS = C_dac x 0.6 V x 256 kHz = 90 nA), double swap.
* Top plate: vcmi in phi1, summing node in phi2 (these open first: bottom-plate sampling), NMOS
* switches (cells/nsw.spice): both sides at 0.3 V, where a tgate's PMOS only adds n-well leakage.
* 0.7 um wide: about 1 fC of injection at 1 um (tgate_char q_sum_fc, tt_1p20V_27C), so 0.7 um
* for the 1 fC budget, at about 4 kOhm (586 fF settles in a few ns).
* Bottom plate: p side vrefp while ea, vrefn while eb; n side the other way (bs = 1: p side
* falls 0.6 V from phi1d to phi2d and removes one packet from sump). ea/eb come from the top level.
* vrefp (0.84-0.96 V) through a PMOS switch, vrefn (0.24-0.36 V) through an NMOS switch
* (cells/psw.spice, cells/nsw.spice): each on with 0.78 V or more of drive, where a tgate's other
* device is close to off.
XTDAp dtp vcmi phi1 vss nsw w=0.7u
XTDBp dtp inp phi2 vss nsw w=0.7u
XCDp dtp dbp cap_cmim w=19.71u l=19.71u
XTDCp dbp vrefp eab vdd vss psw
XTDDp dbp vrefn eb vss nsw
XTDAn dtn vcmi phi1 vss nsw w=0.7u
XTDBn dtn inn phi2 vss nsw w=0.7u
XCDn dtn dbn cap_cmim w=19.71u l=19.71u
XTDCn dbn vrefn ea vss nsw
XTDDn dbn vrefp ebb vdd vss psw

* trim: 31 units a side, its own top-plate switches on the summing nodes
XTRIM inp inn vtrimp vtrimn vcmi t4 t3 t2 t1 t0 phi1 phi1d phi1db phi2 phi2d phi2db vdd vss trim

* reset: summing nodes to vcmi, outputs to vcmo; an inverter of its own for rstb
XIR rst rstb vdd vss inv
* summing nodes: NMOS switches (both sides at vcmi), 0.7 um as DAC1's top-plate switches
XTRSp inp vcmi rst vss nsw w=0.7u
XTRSn inn vcmi rst vss nsw w=0.7u
* outputs: a switch of eight unit tgates' width a side, in eight fingers (about 11 kOhm where
* vcmo sits in the tgate's dead zone, 0.54 V at ss_1p08V_m40C, against 91 kOhm for one unit,
* tgate_char):
* OTA1's common-mode current during rst (up to 0.6 uA) then moves the held outputs by a few mV,
* not by 45 mV. One eight-finger device, not eight instances: the same silicon, an eighth of the
* model evaluations in every whole-circuit transient.
XTROp x1p vcmo rst rstb vdd vss tgate wn=8u wp=24u nf=8
XTROn x1n vcmo rst rstb vdd vss tgate wn=8u wp=24u nf=8

* ---- estimated wire loads ----
* summing nodes: the critical ones; pair gate, C_int1, DAC1 and trim top-plate switches and the
* reset switch, about 150 um of Metal2 shielded by grounded Metal1/Metal3 (0.13 fF/um)
Cwinp inp vss 20f
Cwinn inn vss 20f
* outputs: to C_int1, the CMFB, the reset switch and the pin to INT2, about 120 um
Cwx1p x1p vss 12f
Cwx1n x1n vss 12f
* DAC1 top and bottom plate nodes, about 30 um each
Cwdtp dtp vss 3f
Cwdtn dtn vss 3f
Cwdbp dbp vss 4f
Cwdbn dbn vss 4f
.ends int1
