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
* C_int2 from sump to x2n and from sumn to x2p (top plates, Metal3, on the summing nodes).
* rst: summing nodes to vcmo and each C_int2 shorted (sump-x2n, sumn-x2p), so that OTA2 holds
*      its outputs at its input level (vcmo) in unity feedback instead of fighting a switch.
* Figures (schematic; signoff sim benches/blocks.toml int2_step, four corners): C_s2/C_int2
* 0.498-0.499, g 53.7-53.9 mV a side, x2 settled to within 6 uV at the end of phi2, output CM
* within 1.9-4.1 mV of vcmo at the ends of phi2 and within 6.5-8.3 mV at every instant (the
* bottom-plate resistors below and the comparator's kickback dummies; 25.6-37.1 mV without them).
* See docs/design-notes/int2.md and docs/design-notes/cm-peak.md.
*
* int2 = int2net (the switched-capacitor network, DAC2 and reset switches) + ota2. int2net
* has the summing nodes as ports only so that the pm2 bench can break OTA2's loop in this very
* network.
.subckt int2 x1p x1n x2p x2n vrefp vrefn vcmo ib2 ea eab eb ebb phi1 phi1b phi1d phi1db phi2 phi2b
+ phi2d phi2db rst vdd vss
XNET x1p x1n sump sumn x2p x2n vrefp vrefn vcmo ea eab eb ebb phi1 phi1b phi1d phi1db phi2 phi2b
+ phi2d phi2db rst vdd vss int2net
XOTA sump sumn x2p x2n vcmo ib2 vdd vss ota2
.ends int2

.subckt int2net x1p x1n sump sumn x2p x2n vrefp vrefn vcmo ea eab eb ebb phi1 phi1b phi1d phi1db
+ phi2 phi2b phi2d phi2db rst vdd vss
* ---- integrating capacitors, 1 pF a side (25.77u square: 1.5 fF/um^2 x 664 + 0.04 x 103)
XCIA sump x2n cap_cmim w=25.77u l=25.77u
XCIB sumn x2p cap_cmim w=25.77u l=25.77u
* ---- C_s2, 0.5 pF a side (18.2u square: 497 + 2.9 fF); a = into sump (samples x1n), b = into sumn
XCSA tsa bsa cap_cmim w=18.2u l=18.2u
XCSB tsb bsb2 cap_cmim w=18.2u l=18.2u
* bottom plates: x1 in phi1d (0.5 pF through two unit tgates in series, 2 x 91 kOhm at worst in
* the mid-rail dead zone at ss_1p08V_m40C (tgate_char), and the bottom-plate resistor below),
* vcmo in phi2d; unit tgates suffice, though above the 5 kOhm R_on budget
XS1A x1n bsas phi1d phi1db vdd vss tgate
XS1B x1p bsbs phi1d phi1db vdd vss tgate
XS2A vcmo bsas phi2d phi2db vdd vss tgate
XS2B vcmo bsbs phi2d phi2db vdd vss tgate
* bottom-plate resistors (rhigh 0.5u x 18.5u, 37 squares: 53-88 kOhm over the corners, 60 kOhm
* at typical): the switches meet at bsas/bsbs and reach the plate through them, so that C_s2
* takes x1 in phi1d and dumps into the summing node in phi2d over tens of ns (0.5 pF x 53-88 kOhm
* = 26-44 ns from the resistor alone) instead of a few ns. Without these and DAC2's resistors
* the summing nodes moved by up to 0.12 V a side from vcmo (14 mV with both; a scratch copy of
* int2_step at ss_1p08V_m40C); beside DAC2's resistors these take INT2's common-mode glitch from
* 6.5-9.4 to 6.5-8.3 mV (int2_step, docs/design-notes/cm-peak.md). Settling at worst
* (ss_1p08V_m40C, both switches in the tgate's dead zone): tau = 0.5 pF x (88k + 2 x 91k) =
* 0.14 us, 0.1% in about 0.95 us of the 1.95 us phase (0.63 us without the resistor);
* int2_step's gain_s2 and settle_err_mv do not move with them
XRSA bsas bsa vss rhigh w=0.5u l=18.5u
XRSB bsbs bsb2 vss rhigh w=0.5u l=18.5u
* top plates: vcmo in phi1, the summing node in phi2 (opened first: bottom-plate sampling)
XS3A vcmo tsa phi1 phi1b vdd vss tgate
XS3B vcmo tsb phi1 phi1b vdd vss tgate
XS4A tsa sump phi2 phi2b vdd vss tgate
XS4B tsb sumn phi2 phi2b vdd vss tgate
* ---- DAC2: C_r2 = 90 fF a side (7.69u square: 88.7 + 1.2 fF); double swap on the top level's enables
* a side (into sump): vrefp on ea, vrefn on eb -> bs = 1 (ea in phi1d, eb in phi2d) drops its
* bottom plate by V_ref and takes 54 fC from sump: x2 falls. b side (into sumn) the other way.
XCRA tra bra cap_cmim w=7.69u l=7.69u
XCRB trb brb cap_cmim w=7.69u l=7.69u
* vrefp (0.84-0.96 V) through a PMOS switch, vrefn (0.24-0.36 V) through an NMOS switch
* (cells/psw.spice, cells/nsw.spice): each on with 0.78 V or more of drive, where a tgate's other
* device is close to off; the bottom plates' injection does not reach the summing node
XR1A vrefp bras eab vdd vss psw
XR2A vrefn bras eb vss nsw
XR1B vrefn brbs ea vss nsw
XR2B vrefp brbs ebb vdd vss psw
* DAC2's bottom-plate resistors: rhigh 0.5u x 73.5u (147 squares, 208-347 kOhm over the corners,
* 238 kOhm at typical): 90 fF x 238 kOhm = 21 ns. At phi2d one side's plate rises to vrefp through
* a PMOS switch and the other's falls to vrefn through an NMOS one; at unequal speeds the two put
* a common-mode charge on the summing nodes that reached x2 as a glitch of up to 37 mV
* (int2_step, ss_1p08V_m40C, 6.5 mV with the resistors). Through them both sides move with about
* the same time constant, whichever switch carries them
XRRA bras bra vss rhigh w=0.5u l=73.5u
XRRB brbs brb vss rhigh w=0.5u l=73.5u
XR3A vcmo tra phi1 phi1b vdd vss tgate
XR3B vcmo trb phi1 phi1b vdd vss tgate
XR4A tra sump phi2 phi2b vdd vss tgate
XR4B trb sumn phi2 phi2b vdd vss tgate
* ---- reset: an inverter of its own for rstb; summing nodes to vcmo, C_int2 shorted
XIRST rst rstb vdd vss inv
XT1A sump vcmo rst rstb vdd vss tgate
XT1B sumn vcmo rst rstb vdd vss tgate
XT2A sump x2n rst rstb vdd vss tgate
XT2B sumn x2p rst rstb vdd vss tgate
* ---- estimated wire loads
* summing nodes: about 60 um of Metal3 each from the OTA input to five switches and two caps
Cwsump sump vss 6f
Cwsumn sumn vss 6f
* MIM bottom plates (Metal2 under the cap, a fraction of the plate area to substrate) and their runs
Cwbsa bsa vss 8f
Cwbsb bsb2 vss 8f
Cwbra bra vss 3f
Cwbrb brb vss 3f
* switch sides of the bottom-plate resistors, about 10 um each
Cwbsas bsas vss 1f
Cwbsbs bsbs vss 1f
Cwbras bras vss 1f
Cwbrbs brbs vss 1f
* top-plate nodes between their two switches, about 20 um each
Cwtsa tsa vss 2f
Cwtsb tsb vss 2f
Cwtra tra vss 2f
Cwtrb trb vss 2f
* outputs: about 100 um to the comparator, plus C_int2's bottom plate parasitic
Cwx2p x2p vss 15f
Cwx2n x2n vss 15f
.ends int2net
