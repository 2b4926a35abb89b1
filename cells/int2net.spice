* int2net: the switched-capacitor network of INT2 around OTA2: C_int2, C_s2, DAC2 with their
* switches and bottom-plate resistors, and the reset switches (cells/int2.spice places it beside
* ota2). A leaf cell of its own, drawn (layout/int2.py, build/gds/int2net.gds; signoff/int2.toml):
* the benches simulate its extraction, so it carries no estimated wire loads, and it writes its
* switches and inverter out as the kit's devices with the unit cells' sizes (tgate: NMOS 1u,
* PMOS 3u; psw 3u; nsw 1u; inv 1u/0.5u), but for C_s2's phi2 switches (S2, S4: three times the
* unit tgate, below). The summing nodes are ports so that the pm2 bench can
* break OTA2's loop in this very network.
* Ports: x1p x1n sump sumn x2p x2n vrefp vrefn vcmo ea eab eb ebb phi1 phi1b phi1d phi1db phi2
*        phi2b phi2d phi2db rst vdd vss (see cells/int2.spice for the phases and the figures)
.subckt int2net x1p x1n sump sumn x2p x2n vrefp vrefn vcmo ea eab eb ebb phi1 phi1b phi1d phi1db
+ phi2 phi2b phi2d phi2db rst vdd vss
* ---- capacitors: 250.1 fF units (12.86u square: 1.5 fF/um^2 x 165.4 + 0.04 x 51.4), common
* centroid in one array with DAC2 and a dummy ring (layout/int2.py); C_s2/C_int2 is then a ratio
* of unit counts (2/4 = 0.5 exactly; the first cut's single 18.2u and 25.77u squares gave 0.4998)
* integrating capacitors, 4 units = 1000.5 fF a side, top plates on the summing nodes
XCIA1 sump x2n cap_cmim w=12.86u l=12.86u
XCIA2 sump x2n cap_cmim w=12.86u l=12.86u
XCIA3 sump x2n cap_cmim w=12.86u l=12.86u
XCIA4 sump x2n cap_cmim w=12.86u l=12.86u
XCIB1 sumn x2p cap_cmim w=12.86u l=12.86u
XCIB2 sumn x2p cap_cmim w=12.86u l=12.86u
XCIB3 sumn x2p cap_cmim w=12.86u l=12.86u
XCIB4 sumn x2p cap_cmim w=12.86u l=12.86u
* C_s2, 2 units = 500.3 fF a side; a = into sump (samples x1n), b = into sumn
XCSA1 tsa bsa cap_cmim w=12.86u l=12.86u
XCSA2 tsa bsa cap_cmim w=12.86u l=12.86u
XCSB1 tsb bsb2 cap_cmim w=12.86u l=12.86u
XCSB2 tsb bsb2 cap_cmim w=12.86u l=12.86u
* bottom plates: x1 in phi1d (0.5 pF through two unit tgates in series, 2 x 91 kOhm at worst in
* the mid-rail dead zone at ss_1p08V_m40C (tgate_char), and the bottom-plate resistor below),
* vcmo in phi2d. S1 a unit tgate (cells/tgate.spice: NMOS 1u, PMOS 3u), above the 5 kOhm R_on
* budget; S2 (and S4 at the top plate) three units, NMOS 3u and PMOS 3 x 3u: phi2d's path has
* two switches in the dead zone in series, phi1d's one (S1 at x1, 0.16 V off mid-rail, and S3).
* With unit tgates phi2d's plates settled to 0.1% in 1.264 us at ss_1p08V_m40C, past half a
* phase (0.977 us), phi1d's in 0.76 us; with S2 and S4 three units, 0.86 us (a scratch copy of
* int2_settle on the extraction; docs/design-notes/int2-layout.md)
XS1An x1n phi1d bsas vss sg13_lv_nmos w=1u l=0.13u ng=1
XS1Ap x1n phi1db bsas vdd sg13_lv_pmos w=3u l=0.13u ng=1
XS1Bn x1p phi1d bsbs vss sg13_lv_nmos w=1u l=0.13u ng=1
XS1Bp x1p phi1db bsbs vdd sg13_lv_pmos w=3u l=0.13u ng=1
XS2An vcmo phi2d bsas vss sg13_lv_nmos w=3u l=0.13u ng=1
XS2Ap vcmo phi2db bsas vdd sg13_lv_pmos w=9u l=0.13u ng=3
XS2Bn vcmo phi2d bsbs vss sg13_lv_nmos w=3u l=0.13u ng=1
XS2Bp vcmo phi2db bsbs vdd sg13_lv_pmos w=9u l=0.13u ng=3
* bottom-plate resistors (rhigh 0.5u x 18.5u, 37 squares: 53-88 kOhm over the corners, 60 kOhm
* at typical; drawn as two bars of 9.25u in series): the switches meet at bsas/bsbs and reach
* the plate through them, so that C_s2
* takes x1 in phi1d and dumps into the summing node in phi2d over tens of ns (0.5 pF x 53-88 kOhm
* = 26-44 ns from the resistor alone) instead of a few ns. Without these and DAC2's resistors
* the summing nodes moved by up to 0.12 V a side from vcmo (14 mV with both; a scratch copy of
* int2_step at ss_1p08V_m40C); beside DAC2's resistors these take INT2's common-mode glitch from
* 6.5-9.4 to 6.5-8.3 mV (int2_step, docs/design-notes/cm-peak.md). Settling at worst
* (ss_1p08V_m40C, phi2d: S2 and S4 in the tgate's dead zone): tau = 0.5 pF x (88k + 2 x 30k) =
* 74 ns with three-unit S2 and S4 (0.14 us with unit ones), 0.1% within half a phase at every
* corner (int2_settle; a scratch run with this resistor halved and unit switches read 1.074 us);
* int2_step's gain_s2 and settle_err_mv do not move with them
XRSA bsas bsa vss rhigh w=0.5u l=18.5u
XRSB bsbs bsb2 vss rhigh w=0.5u l=18.5u
* top plates: vcmo in phi1, the summing node in phi2 (opened first: bottom-plate sampling)
XS3An vcmo phi1 tsa vss sg13_lv_nmos w=1u l=0.13u ng=1
XS3Ap vcmo phi1b tsa vdd sg13_lv_pmos w=3u l=0.13u ng=1
XS3Bn vcmo phi1 tsb vss sg13_lv_nmos w=1u l=0.13u ng=1
XS3Bp vcmo phi1b tsb vdd sg13_lv_pmos w=3u l=0.13u ng=1
* S4 three units as S2 (phi2d's path); S3 a unit (phi1d's path settles in 0.76 us with it)
XS4An tsa phi2 sump vss sg13_lv_nmos w=3u l=0.13u ng=1
XS4Ap tsa phi2b sump vdd sg13_lv_pmos w=9u l=0.13u ng=3
XS4Bn tsb phi2 sumn vss sg13_lv_nmos w=3u l=0.13u ng=1
XS4Bp tsb phi2b sumn vdd sg13_lv_pmos w=9u l=0.13u ng=3
* ---- DAC2: C_r2 = 90 fF a side (7.69u square: 88.7 + 1.2 fF), one unit a side in the middle
* column of the array; double swap on the top level's enables
* a side (into sump): vrefp on ea, vrefn on eb -> bs = 1 (ea in phi1d, eb in phi2d) drops its
* bottom plate by V_ref and takes 54 fC from sump: x2 falls. b side (into sumn) the other way.
XCRA tra bra cap_cmim w=7.69u l=7.69u
XCRB trb brb cap_cmim w=7.69u l=7.69u
* vrefp (0.84-0.96 V) through a PMOS switch, vrefn (0.24-0.36 V) through an NMOS switch
* (the devices of cells/psw.spice, 3u, and cells/nsw.spice, 1u): each on with 0.78 V or more of
* drive, where a tgate's other device is close to off; the bottom plates' injection does not
* reach the summing node
XR1A vrefp eab bras vdd sg13_lv_pmos w=3u l=0.13u ng=1
XR2A vrefn eb bras vss sg13_lv_nmos w=1u l=0.13u ng=1
XR1B vrefn ea brbs vss sg13_lv_nmos w=1u l=0.13u ng=1
XR2B vrefp ebb brbs vdd sg13_lv_pmos w=3u l=0.13u ng=1
* DAC2's bottom-plate resistors: rhigh 0.5u x 73.5u (147 squares, 208-347 kOhm over the corners,
* 238 kOhm at typical; drawn as ten bars of 7.3u in series): 90 fF x 238 kOhm = 21 ns. At phi2d
* one side's plate rises to vrefp through
* a PMOS switch and the other's falls to vrefn through an NMOS one; at unequal speeds the two put
* a common-mode charge on the summing nodes that reached x2 as a glitch of up to 37 mV
* (int2_step, ss_1p08V_m40C, 6.5 mV with the resistors). Through them both sides move with about
* the same time constant, whichever switch carries them
XRRA bras bra vss rhigh w=0.5u l=73.5u
XRRB brbs brb vss rhigh w=0.5u l=73.5u
XR3An vcmo phi1 tra vss sg13_lv_nmos w=1u l=0.13u ng=1
XR3Ap vcmo phi1b tra vdd sg13_lv_pmos w=3u l=0.13u ng=1
XR3Bn vcmo phi1 trb vss sg13_lv_nmos w=1u l=0.13u ng=1
XR3Bp vcmo phi1b trb vdd sg13_lv_pmos w=3u l=0.13u ng=1
XR4An tra phi2 sump vss sg13_lv_nmos w=1u l=0.13u ng=1
XR4Ap tra phi2b sump vdd sg13_lv_pmos w=3u l=0.13u ng=1
XR4Bn trb phi2 sumn vss sg13_lv_nmos w=1u l=0.13u ng=1
XR4Bp trb phi2b sumn vdd sg13_lv_pmos w=3u l=0.13u ng=1
* ---- reset: an inverter of its own for rstb (cells/inv.spice's devices); summing nodes to
* vcmo, C_int2 shorted
XIRSTp rstb rst vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XIRSTn rstb rst vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XT1An sump rst vcmo vss sg13_lv_nmos w=1u l=0.13u ng=1
XT1Ap sump rstb vcmo vdd sg13_lv_pmos w=3u l=0.13u ng=1
XT1Bn sumn rst vcmo vss sg13_lv_nmos w=1u l=0.13u ng=1
XT1Bp sumn rstb vcmo vdd sg13_lv_pmos w=3u l=0.13u ng=1
XT2An sump rst x2n vss sg13_lv_nmos w=1u l=0.13u ng=1
XT2Ap sump rstb x2n vdd sg13_lv_pmos w=3u l=0.13u ng=1
XT2Bn sumn rst x2p vss sg13_lv_nmos w=1u l=0.13u ng=1
XT2Bp sumn rstb x2p vdd sg13_lv_pmos w=3u l=0.13u ng=1
.ends int2net
