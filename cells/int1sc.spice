* int1sc: the switched-capacitor network of INT1 around OTA1 and the trim: C_int1, DAC1 with its
* switches, and the reset switches of the summing nodes and outputs (cells/int1.spice places it
* beside ota1 and trim).
* Ports: sump sumn x1p x1n vrefp vrefn vcmi vcmo ea eab eb ebb phi1 phi2 rst vdd vss
*   sump/sumn summing nodes (virtual ground at vcmi = 0.30 V); C_int1 from sump to x1n and from
*             sumn to x1p, 54 mV a packet a side
*   x1p/x1n   OTA1's outputs
*   ea..ebb   DAC1's reference enables from dacdrv (cells/dacdrv.spice): with bs = 1 one packet
*             Q_FS = 586 fF x 0.6 V = 351.6 fC leaves the p side (and enters the n side) in phi2
*   rst       holds sump/sumn at vcmi and x1p/x1n at vcmo (C_int1 charged to vcmo - vcmi, not
*             shorted)
.subckt int1sc sump sumn x1p x1n vrefp vrefn vcmi vcmo ea eab eb ebb phi1 phi2 rst vdd vss

* C_int1, 6.5 pF a side as four 1.625 pF units (32.86u square), top plate on the summing node:
* k1 = Q_FS / C_int1 = 54 mV a packet
XCI1 sump x1n cap_cmim w=32.86u l=32.86u
XCI2 sump x1n cap_cmim w=32.86u l=32.86u
XCI3 sump x1n cap_cmim w=32.86u l=32.86u
XCI4 sump x1n cap_cmim w=32.86u l=32.86u
XCI5 sumn x1p cap_cmim w=32.86u l=32.86u
XCI6 sumn x1p cap_cmim w=32.86u l=32.86u
XCI7 sumn x1p cap_cmim w=32.86u l=32.86u
XCI8 sumn x1p cap_cmim w=32.86u l=32.86u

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
XTDBp dtp sump phi2 vss nsw w=0.7u
XCDp dtp dbp cap_cmim w=19.71u l=19.71u
XTDCp dbp vrefp eab vdd vss psw
XTDDp dbp vrefn eb vss nsw
XTDAn dtn vcmi phi1 vss nsw w=0.7u
XTDBn dtn sumn phi2 vss nsw w=0.7u
XCDn dtn dbn cap_cmim w=19.71u l=19.71u
XTDCn dbn vrefn ea vss nsw
XTDDn dbn vrefp ebb vdd vss psw

* reset: summing nodes to vcmi, outputs to vcmo; an inverter of its own for rstb
XIR rst rstb vdd vss inv
* summing nodes: NMOS switches (both sides at vcmi), 0.7 um as DAC1's top-plate switches
XTRSp sump vcmi rst vss nsw w=0.7u
XTRSn sumn vcmi rst vss nsw w=0.7u
* outputs: a switch of eight unit tgates' width a side, in eight fingers (about 11 kOhm where
* vcmo sits in the tgate's dead zone, 0.54 V at ss_1p08V_m40C, against 91 kOhm for one unit,
* tgate_char):
* OTA1's common-mode current during rst (up to 0.6 uA) then moves the held outputs by a few mV,
* not by 45 mV. One eight-finger device, not eight instances: the same silicon, an eighth of the
* model evaluations in every whole-circuit transient.
XTROp x1p vcmo rst rstb vdd vss tgate wn=8u wp=24u nf=8
XTROn x1n vcmo rst rstb vdd vss tgate wn=8u wp=24u nf=8

* ---- estimated wire loads ----
* DAC1 top and bottom plate nodes, about 30 um each
Cwdtp dtp vss 3f
Cwdtn dtn vss 3f
Cwdbp dbp vss 4f
Cwdbn dbn vss 4f
.ends int1sc
