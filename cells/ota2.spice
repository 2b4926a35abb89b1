* ota2: OTA of the second integrator (INT2). Two-stage Miller OTA, fully differential.
* Ports: inp inn outp outn vcmo ib vdd vss. outp - outn = A (inp - inn); output common mode held
* at vcmo by a continuous-time CMFB; ib = 5 uA into the pin, sunk in an NMOS diode of its own.
* Stage 1: NMOS pair (the input common mode vcmo = vdd/2 is 0.54 V at 1.08 V: a PMOS pair would
* leave its tail no headroom, while sg13_lv NMOS need only 0.3-0.4 V of Vgs at 2.5 uA) with PMOS
* current-source loads. Stage 2: PMOS common source with fixed NMOS sinks. CMFB: resistive sense
* of outp/outn (rhigh with a cap across), NMOS-pair error amplifier against vcmo whose diode sets
* the stage-1 loads, so the CM loop runs through both stages and the Miller caps compensate it.
* Miller caps cap_cmim 1 pF a side with rppd nulling resistors.
* Figures (schematic; signoff sim signoff/stiloop.toml pm2 at the four corners, in INT2's phi2
* network loaded by the comparator): 28.5-31.7 uA in all, A0 53.9-59.8 dB, DM loop crossover
* 4.2-9.0 MHz with 89.9-108.6 deg, CM loop crossover 2.2-4.1 MHz with 78.9-84.8 deg; gain within
* 6 dB of its peak over +/-0.36 V a side or more (scratch DC sweep, ss corners). Details:
* docs/design-notes/int2.md.
*
* Drawn (layout/int2.py, build/gds/ota2.gds; signoff/int2.toml): the benches simulate its
* extraction, so the cell carries no estimated wire loads. cms (mid-point of the output CM
* sense) and cmi (gate of the CMFB error amplifier's sense input) are two ports that INT2 joins
* (cells/int2.spice), as INT1 joins OTA1's cmc and cmcg, so that the pm2 bench can break the
* common-mode loop there in the drawn cell.
.subckt ota2 inp inn outp outn vcmo ib cms cmi vdd vss
* ---- bias. Every NMOS mirror device is L = 2u in 2u-wide fingers, as the diode: exact ratios by
* finger count, and sg13_lv NMOS output resistance (poor: VA about 1 V at L = 1u) as high as the
* headroom allows
XMB ib ib vss vss sg13_lv_nmos w=8u l=2u ng=4
* stage-1 tail, 5 uA (1:1); its drain sits near 0.2 V at ss_1p08V_m40C (0.54 V common mode less
* the pair's Vgs), above its weak-inversion Vdsat
XMT tail ib vss vss sg13_lv_nmos w=8u l=2u ng=4
* ---- stage 1: NMOS pair, 2.5 uA a side, W/L = 16/2 in weak inversion (gm about 57 uS at 85 C,
* low Vgs); L = 2u for output resistance, the first stage's weak point. Drawn as four single
* 4u fingers a side, ABBAABBA about a centre tap, a shorted dummy at each end (LVS merges the
* fingers and drops the dummies)
XM1 o1n inp tail vss sg13_lv_nmos w=16u l=2u ng=4
XM2 o1p inn tail vss sg13_lv_nmos w=16u l=2u ng=4
* PMOS loads, 2.5 uA a side, gates from the CMFB diode XMC3 (two of its 2u fingers each)
XM3 o1n g3 vdd vdd sg13_lv_pmos w=4u l=1u ng=2
XM4 o1p g3 vdd vdd sg13_lv_pmos w=4u l=1u ng=2
* ---- stage 2: PMOS common source, 7.5 uA a side, the loads' current density (6 fingers of 2u
* against their 2), so that o1 sits at the loads' own Vsg and the CMFB needs no offset to hold
* them; o1n falls with inp, so M5 (gate o1n) drives outp up: outp - outn = A (inp - inn)
XM5 outp o1n vdd vdd sg13_lv_pmos w=12u l=1u ng=6
XM6 outn o1p vdd vdd sg13_lv_pmos w=12u l=1u ng=6
* NMOS sinks, 1.5 x the bias diode (7.5 uA): 6 fingers against its 4
XM7 outp ib vss vss sg13_lv_nmos w=12u l=2u ng=6
XM8 outn ib vss vss sg13_lv_nmos w=12u l=2u ng=6
* ---- Miller compensation: 1 pF a side (cap_cmim 25.77u square: gm1/Cc puts the DM crossover at
* 4-9 MHz with feedback factor 0.6) in series with a rppd nulling resistor of about 14 kOhm
* (54 squares at 260 Ohm/sq), above 1/gm5 (gm5 about 100-110 uS: 9-10 kOhm), so that the zero
* sits in the LHP; the first cut's 7 kOhm (28 squares) was below 1/gm5 and put it in the RHP,
* costing 12-22 deg of DM margin in pm2 (design review of the first landing, L7)
XCCA o1n zca cap_cmim w=25.77u l=25.77u
XRZA zca outp vss rppd w=0.5u l=27u
XCCB o1p zcb cap_cmim w=25.77u l=25.77u
XRZB zcb outn vss rppd w=0.5u l=27u
* ---- CMFB sense: 2 x 2 MOhm rhigh (0.5u wide, 676u long at about 1360 Ohm/sq), so that the
* outputs' DM load stays above ro5 || ro7 (each drawn as a meander of 40 bars of 16.9u, which
* LVS merges in series); 100 fF across each (8.1u square) swamps the resistors'
* own capacitance, keeping the sense flat to well past the CM crossover
XRSA outp cms vss rhigh w=0.5u l=676u
XRSB outn cms vss rhigh w=0.5u l=676u
XCSA outp cms cap_cmim w=8.1u l=8.1u
XCSB outn cms cap_cmim w=8.1u l=8.1u
* ---- error amplifier: NMOS pair (inputs near vcmo, as stage 1), tail 2.5 uA (half the diode)
XMC0 ctail ib vss vss sg13_lv_nmos w=4u l=2u ng=2
* pair at W/L = 2: a lower gm than stage 1's pair puts the CM crossover near half the DM one,
* clear of the diode's pole (a wider pair gave 64 deg)
XMC1 g3 cmi ctail vss sg13_lv_nmos w=2u l=1u ng=1
XMC2 dc2 vcmo ctail vss sg13_lv_nmos w=2u l=1u ng=1
* PMOS diodes, 1.25 uA each at balance: XMC3 sets the stage-1 loads (1:2). Output CM up -> more
* current in XMC1 -> g3 falls -> more load current -> o1 rises -> less current in M5/M6 -> output
* CM down. Small devices keep the g3 node's pole far above the CM crossover.
XMC3 g3 g3 vdd vdd sg13_lv_pmos w=2u l=1u ng=1
XMC4 dc2 dc2 vdd vdd sg13_lv_pmos w=2u l=1u ng=1
.ends ota2
