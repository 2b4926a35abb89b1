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

* DAC1: 586 fF a side (I_FS = C_dac x 0.6 V x 256 kHz = 90 nA) as two 13.92u squares (292.9 fF
* each, 585.8 fF a side; one 19.71u square was 585.9 fF), so that the two sides share a centroid
* in the array with C_int1 (layout/int1.py); double swap.
* Top plate: vcmi in phi1, summing node in phi2 (these open first: bottom-plate sampling), NMOS
* switches (the devices of cells/nsw.spice, written out because this cell is drawn): both sides at
* 0.3 V, where a tgate's PMOS only adds n-well leakage.
* 0.7 um wide: about 1 fC of injection at 1 um (tgate_char q_sum_fc, tt_1p20V_27C), so 0.7 um
* for the 1 fC budget, at about 4 kOhm (586 fF settles in a few ns).
* Bottom plate: p side vrefp while ea, vrefn while eb; n side the other way (bs = 1: p side
* falls 0.6 V from phi1d to phi2d and removes one packet from sump). ea/eb come from the top level.
* vrefp (0.84-0.96 V) through a PMOS switch, vrefn (0.24-0.36 V) through an NMOS switch
* (the devices of cells/psw.spice, 3u, and cells/nsw.spice, 1u): each on with 0.78 V or more of
* drive, where a tgate's other device is close to off.
XTDAp dtp phi1 vcmi vss sg13_lv_nmos w=0.7u l=0.13u ng=1
XTDBp dtp phi2 sump vss sg13_lv_nmos w=0.7u l=0.13u ng=1
XCDp1 dtp dbp cap_cmim w=13.92u l=13.92u
XCDp2 dtp dbp cap_cmim w=13.92u l=13.92u
XTDCp dbp eab vrefp vdd sg13_lv_pmos w=3u l=0.13u ng=1
XTDDp dbp eb vrefn vss sg13_lv_nmos w=1u l=0.13u ng=1
XTDAn dtn phi1 vcmi vss sg13_lv_nmos w=0.7u l=0.13u ng=1
XTDBn dtn phi2 sumn vss sg13_lv_nmos w=0.7u l=0.13u ng=1
XCDn1 dtn dbn cap_cmim w=13.92u l=13.92u
XCDn2 dtn dbn cap_cmim w=13.92u l=13.92u
XTDCn dbn ea vrefn vss sg13_lv_nmos w=1u l=0.13u ng=1
XTDDn dbn ebb vrefp vdd sg13_lv_pmos w=3u l=0.13u ng=1

* reset: summing nodes to vcmi, outputs to vcmo; an inverter of its own for rstb (the unit inv's
* devices, cells/inv.spice)
XIRp rstb rst vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XIRn rstb rst vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
* summing nodes: NMOS switches (both sides at vcmi), 0.7 um as DAC1's top-plate switches
XTRSp sump rst vcmi vss sg13_lv_nmos w=0.7u l=0.13u ng=1
XTRSn sumn rst vcmi vss sg13_lv_nmos w=0.7u l=0.13u ng=1
* outputs: a transmission gate of eight unit tgates' width a side (cells/tgate.spice: NMOS 1u,
* PMOS 3u), in two fingers (NMOS 4u, PMOS 12u a finger, the output on the middle stripe):
* about 11 kOhm where vcmo sits in the tgate's dead zone, 0.54 V at ss_1p08V_m40C, against
* 91 kOhm for one unit (tgate_char);
* OTA1's common-mode current during rst (up to 0.6 uA) then moves the held outputs by a few mV,
* not by 45 mV. One two-finger device, not eight instances or eight fingers: Magic extracts each
* finger as a device, and each is a model evaluation in every whole-circuit transient.
XTROpn x1p rst vcmo vss sg13_lv_nmos w=8u l=0.13u ng=2
XTROpp x1p rstb vcmo vdd sg13_lv_pmos w=24u l=0.13u ng=2
XTROnn x1n rst vcmo vss sg13_lv_nmos w=8u l=0.13u ng=2
XTROnp x1n rstb vcmo vdd sg13_lv_pmos w=24u l=0.13u ng=2

* No estimated wire loads: the cell is drawn (layout/int1.py), and the benches simulate its
* extracted netlist.
.ends int1sc
