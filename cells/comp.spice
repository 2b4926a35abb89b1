* comp: StrongARM latch comparator with a NAND SR latch, Stiloop's quantiser after INT2.
* Ports: inp inn   INT2 outputs x2p, x2n (common mode vcmo = vdd/2, 0.54-0.66 V)
*        phic      strobe from clkgen: evaluate while high, precharge while low
*        q qb      latched decision: q = 1 when inp > inn at the rising edge of phic; q and qb
*                  hold through the precharge (the SR latch sees both StrongARM outputs high)
*        vdd vss
* No static current: the tail is off while phic is low, and once the StrongARM has regenerated
* there is no path from vdd to vss. Main figures (benches/comp_char.sp, schematic, signoff sim
* benches/blocks.toml comp_char, runs of 2026-12-23 in docs/design-notes/cm-peak.md): 1 mV decided
* in 0.56-2.30 ns over the four corners, the longest at ss_1p08V_m40C (budget 10 ns), kickback at
* most 1.24 mV per input onto 1 kOhm and 1 pF (ff_1p32V_m40C; 1.3 mV differential), offset sigma
* 7.0 mV over 32 mismatch samples at ss_1p08V_85C (3 sigma 21 mV, budget 30 mV; 5.7 mV without
* the dummies and input resistors), 0.009-0.042 uA of supply current at 256 kHz.
* Common-mode kickback (design review L4, docs/design-notes/cm-peak.md): each strobe edge kicks
* some 2-4 fC a side into the inputs (comp_char without the dummies and resistors: 2.3-3.9 mV
* onto 1 pF). Straight onto INT2's outputs that was a common-mode glitch of 12.8-31.7 mV within
* 40 ns of the strobe (int2_step cm_err_strobe_mv); a dummy device a side gives most of the
* charge back, and 120 kOhm in each input keeps the rest off x2: 6.5-8.3 mV in int2_step.
.subckt comp inp inn phic q qb vdd vss
* tail switch: 2 um so that it does not starve the pair at ss_1p08V_85C (gate at vdd, source at vss)
XMT tail phic vss vss sg13_lv_nmos w=2u l=0.13u ng=1
* input pair: W*L = 4u x 0.25u = 1 um^2 for sigma(dVth) = 3.9 mV * sqrt(2) = 5.5 mV (3 sigma
* 16.5 mV with the latch's share, under 30 mV); two fingers keep the drain (kickback) small
XM1 dn ginp tail vss sg13_lv_nmos w=4u l=0.25u ng=2
XM2 dp ginn tail vss sg13_lv_nmos w=4u l=0.25u ng=2
* kickback dummies: a copy of each input device with its drain and source on the strobe. While
* phic is low a dummy holds the channel that its pair device holds while phic is high (gate at
* the input, channel at 0 V), so each strobe edge takes gate charge out of the dummy as it puts
* charge into the pair, and the other way. The two do not move at quite the same instant: alone
* (no input resistors) the dummies left a 21.2 mV glitch on x2 at ff_1p32V_m40C (int2_step,
* against 31.7 mV without them); hence the input resistors below. Load on the strobe: 15-16 fF a
* dummy while phic is low, 5.5 fF while high (scratch AC run at tt_1p20V_27C and ff_1p32V_m40C).
XMD1 phic ginp phic vss sg13_lv_nmos w=4u l=0.25u ng=2
XMD2 phic ginn phic vss sg13_lv_nmos w=4u l=0.25u ng=2
* input resistors: rhigh 0.5u x 37u (74 squares: 105-175 kOhm over the corners, 120 kOhm at
* typical; scratch op run of the kit's rhigh) between x2 and the gates. The dummy's and the pair's
* charges then meet on the gate node (an estimated 20 fF: one device's gate with its channel, the
* other's without) and only their small difference reaches x2, spread over 2-4 ns. The decision
* is taken on inputs settled since the middle of phi2 (about 1 us against a few ns); the
* resistors' kT/C noise on 20 fF is 0.45-0.5 mV rms, against the offset sigma of 7 mV. Alone
* (no dummies) they left a 13.4 mV glitch on x2 at ff_1p32V_m40C (int2_step).
XRIP inp ginp vss rhigh w=0.5u l=37u
XRIN inn ginn vss rhigh w=0.5u l=37u
* cross-coupled NMOS: 1 um, minimum length for regeneration speed; their mismatch is divided by
* the pair's gain during the integration phase
XM3 on op dn vss sg13_lv_nmos w=1u l=0.13u ng=1
XM4 op on dp vss sg13_lv_nmos w=1u l=0.13u ng=1
* cross-coupled PMOS: 1 um, completes the latch to vdd so the outputs reach full rails
XM5 on op vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XM6 op on vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
* precharge of the outputs and of the pair's drains to vdd while phic is low: 0.5 um each
* charges a few fF in well under a nanosecond; resetting dn and dp too removes the memory of
* the last decision (no hysteresis)
XM7 on phic vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XM8 op phic vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XM9 dn phic vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XM10 dp phic vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
* output buffers: one unit inverter (the devices of cells/inv.spice) on each StrongARM output,
* so that both outputs see the same load whatever the latch holds (the NAND inputs' capacitance
* depends on the latch state, and loaded directly they gave the comparator a hysteresis of more
* than 1 mV toward its last decision: docs/design-notes/comp-clkgen.md); the second inverter
* restores active-low drive. Written out device by device (as are the NANDs below) since the
* comparator is drawn (layout/comp.py) and its layout is held to this file by LVS; the unit
* cells' typed 1 fF wire loads are left out, the extraction gives the drawn wires instead.
* PMOS twice the NMOS, as in the unit inverter
XBN1P son on vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XBN1N son on vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XBP1P sop op vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XBP1N sop op vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XBN2P onb son vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XBN2N onb son vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XBP2P opb sop vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XBP2N opb sop vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
* NAND SR latch: onb falls when inp > inn and sets q; opb falls otherwise and resets it.
* The devices of the kit-sized nand2 cell (parallel PMOS 1 um, series NMOS 1 um): q drives the
* rst gate of the top level and two dacdrv instances (about 20 fF) in well under 1 ns.
* q = NAND(onb, qb)
XNQPA q onb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XNQPB q qb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XNQNA q onb nq vss sg13_lv_nmos w=1u l=0.13u ng=1
XNQNB nq qb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
* qb = NAND(opb, q)
XNQBPA qb opb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XNQBPB qb q vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XNQBNA qb opb nqb vss sg13_lv_nmos w=1u l=0.13u ng=1
XNQBNB nqb q vss vss sg13_lv_nmos w=1u l=0.13u ng=1
* no typed wire loads: the cell is drawn, and every bench that simulates it through signoff
* takes its extraction (signoff/comp.toml, signoff/stiloop.toml)
.ends comp
