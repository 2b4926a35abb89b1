# Design notes: comparator, clock generator, switch cells

Failures met while designing cells/comp.spice, cells/clkgen.spice and their benches, each with
its cause and fix. Every figure is from the schematic, with the command named beside it
(configuration benches/blocks.toml).

## comp: hysteresis from the SR latch's load

The first comp had its NAND SR latch straight on the StrongARM outputs. With 1 mV either side of
the threshold, q stayed where it was. Its nominal offset read 3.65 mV, and it should be zero
for a symmetric circuit (ngspice on a copy of the comp_char deck with the old wiring,
tt_1p20V_27C, 10 ps step). Cause: a NAND input's capacitance depends on the other input,
which is the latch's state, so the two StrongARM outputs had different loads, and the
difference always favoured the last decision. Fix: one kit inverter on each StrongARM output
(equal loads whatever the latch holds), and a second inverter before the NAND latch. The
nominal offset is now 0.011 mV, and all four strobes decide correctly at +/-1 mV
(`signoff sim benches/blocks.toml comp_char --corner tt_1p20V_27C`).

## comp_char: the time step decided the sign

At first the bench strobed at 256 kHz with a 1 ns maximum time step. There, +/-1 mV gave the
wrong sign while 5 mV and 20 mV gave the right one (tt_1p20V_27C). On a 50 ps step the same
circuit decided correctly. Cause: the solver's error over the first hundred picoseconds of
regeneration is larger than a 1 mV imbalance. Fix: the decision strobes run on their own
400 ns transient with a 10 ps maximum step. The 256 kHz run only measures the supply current.

## comp_char: under mismatch, 1 mV is not an overdrive

With `--samples 8`, 6 of 8 runs failed, because q did not follow +/-1 mV. Cause: the sampled
offset is several mV (8 samples at tt: -8.7 to +6.3 mV). Fix: the bench first finds the
threshold (a 12-step binary search, one strobe a step), then applies 1 mV either side of it.
At ss_1p08V_85C with 8 samples: offset sigma 5.1 mV (3 sigma 15 mV, budget 30 mV) and t_decide
1.42-1.57 ns (budget 10 ns)
(`signoff sim benches/blocks.toml comp_char --corner ss_1p08V_85C --samples 8`). Eight samples
give only a rough sigma. The Pelgrom estimate agrees: A_vt = 3.9 mV um on a 1 um^2 pair gives
5.5 mV.

## clkgen: the strobe rose while phi2d was still falling

In the first cut, phic rose 0.35 ns after phi2d crossed vdd/2, and phi2d's 10-90% edge takes
about 1 ns (clkgen_char, tt_1p20V_27C). Cause: phic rose one NAND and one inverter after n1,
and n1 falls as soon as phi2db crosses the NAND's threshold. Fix: n1's falling edge is delayed
about 2 ns (a PMOS of 0.3u x 2u into 14 fF) before the strobe's NAND. Its rising edge, and so
phic's fall, is not delayed. phic now rises 1.97 ns (ff_1p32V_m40C) to 5.31 ns
(ss_1p08V_85C) after phi2d, and 14.5-41 ns before phi1.

## clkgen: phiXd delay close to its 3 ns floor at the fast corner

With the phiXd delay set by rppd 0.5u x 100u into 97 fF, d1_ns read 3.54 at ff_1p32V_m40C
(limit 3-10 ns), with 6.79 at ss_1p08V_m40C. Cause: the RC was centred on typical, not on
the middle of the window. Fix: rppd lengthened to 110u, giving 3.86 ns at ff_1p32V_m40C,
5.02 at tt_1p20V_27C, 6.70 at ss_1p08V_85C and 7.36 at ss_1p08V_m40C (clkgen_char at each
corner).

## clkgen: rst released the strobe at once (design review L6)

- Seen: in the restart check (benches.md section 5) two chains of the same run agreed within
  0.08 mV up to rst release and parted at the first decision after it. The strobe was
  phic = pc AND NOT rst, and pc is high through phi1; the bench's rst falls in the middle of a
  phi1, so the comparator decided the moment rst fell, on an INT2 just released and balanced:
  a metastable latch and a random first bit.
- Fix: rst reaches the strobe gate through a master-slave pair of tgate latches in clkgen (the
  master open in phi1, the slave in phi2; 16 devices in place of one inverter). The strobe is
  released only at the start of a phi2, after rst has been seen low through a phi1, so the first
  strobe follows a whole phi2 in which INT2 has taken x1 and a DAC2 packet.
- Result (clkgen_char, tt_1p20V_27C, schematic; rst falls at 7.5 us in the middle of a phi2):
  first strobe at 12.73 us, 8.2 ns after the end of the first whole phi2 that follows
  (first_strobe_us, strobe_after_phi2_ns); the other clkgen figures unchanged (gaps 32.2 ns,
  phiXd delay 5.02 ns, 0.70 uA).
- Then, with the clock lines of L5 (below), the same bench at tt_1p20V_27C read phic_rst_mv
  1217: a strobe during rst. At power-up the two latches may hold either state, and rst reached
  the strobe only through them, a phi1 and a phi2 later. Fix: the slave's output stage is a NOR
  of its state and rst (rst asserts at once, release still waits for the phases). Result at the
  four corners: phic during rst at most 0.43 mV; first strobe 5.8 / 8.2 / 12.0 / 11.8 ns after
  the end of the first whole phi2 at ff_1p32V_m40C / tt_1p20V_27C / ss_1p08V_85C /
  ss_1p08V_m40C.

## clkgen: a time step over phi2's edge flipped the release latch's master

- Seen: the clean-clone CI run of e05b72c failed the offset bench at ff_1p32V_m40C, mismatch
  sample 5: the decision check found no strobe in cycle 4. Read from that run's raw file
  (schematic, trtol 2, 200 ns largest step): rst fell in cycle 3's phi1 and the master took it
  (ma 0), but at phi2's rising edge ma went from 0 to 1.38 V in a single 2.5 ns time step; the
  release waited one more cycle and the first strobe came in cycle 5.
- Cause: the slave sampled the master at mab, a node inside the master's feedback loop. At phi2's
  edge the slave's sampling tgate (to mab, high) and its feedback tgate (to rsb, low) are both
  half on, so mab dips. The same deck rerun with breakpoints every 0.05 ns across the edge
  (benches' models and seed as in that run, 16.2 us) kept the master at 0 with mab dipping to
  1.23 V: the circuit holds, but the fight left a bistable loop whose next state a long time step
  could settle either way.
- Fix: the slave samples the master through an inverter of its own (XIM3, mao), outside the
  master's loop, so nothing the slave does reaches the master's state. Rerun of the same deck at
  the same sample with the fix (the inverter appended at the end of the subcircuit, so that the
  devices before it keep their mismatch draws), on the main setting to 20 us: ma stays 0 through
  phi2, the slave releases in cycle 3's phi2 and the first strobe comes in cycle 4. The same deck with the extra
  inverter loading ma but the slave still on mab did not flip either, so that run alone does not
  tell the load from the fix; the fix stands on taking the fight off the loop.
- clkgen_char with the fix (`signoff sim benches/blocks.toml clkgen_char`, schematic,
  ff_1p32V_m40C / tt_1p20V_27C): first strobe 5.81 / 8.17 ns after the end of the first whole
  phi2, phic during rst 0.43 / 0.34 mV, 0.95 / 0.84 uA, gaps 20.3 / 32.3 ns: as before.
- With the cell as committed (a621525; the inverter listed before the slave's tgate, so the
  devices after it draw other mismatch values): `signoff sim signoff/stiloop.toml offset --corner
  ff_1p32V_m40C` read 5.41-5.71 nA over its 8 samples with every strobe found, 40 cycles checked
  and none refused in each; the clean-clone CI run of a621525 the same at all 32 samples.
- Not changed: the decision check (benches/loop.py) still refuses a run with a missing strobe, as
  it did here; a late strobe is a circuit fault, not a figure.

## clkgen: clock lines with their wire (design review L5)

- Change: in cells/stiloop.spice each phase runs from clkgen's buffer through 200 Ohm (about
  2,000 squares of 0.3 um Metal2 at the kit's 0.088-0.103 Ohm/sq, lumped at the driver) into
  50 fF (phi1, phi2 and complements, about 500 um at 0.1 fF/um) or 60 fF (the delayed phases,
  which also reach every trim bottom plate); clkgen_char has the same lines before its 150 fF
  switch-gate stand-ins and reads every figure at the lines' far end.
- Result (clkgen_char, four corners, schematic, ff_1p32V_m40C / tt_1p20V_27C / ss_1p08V_85C /
  ss_1p08V_m40C): non-overlap gap 20.3 / 32.3 / 53.3 / 43.8 ns (15-100), phiXd delay 3.89 /
  5.05 / 6.74 / 7.40 ns (3-10), phiXd to the next phase 16.4 / 27.3 / 46.5 / 36.4 ns, strobe
  1.9 / 3.1 / 5.3 / 4.4 ns after phi2d falls, slowest loaded edge 0.79 / 1.26 / 2.18 / 1.92 ns,
  0.95 / 0.84 / 0.75 / 0.71 uA.

## tgate: checked, no size changed

Results of benches/tgate_char.sp at the four corners
(`signoff sim benches/blocks.toml tgate_char --corner ...`, schematic). R_on over 0.15-1.0 V:
worst 4.1 kOhm (tt_1p20V_27C, at 0.55 V), 12.6 kOhm (ss_1p08V_85C, 0.5 V), 91 kOhm
(ss_1p08V_m40C, 0.55 V, the dead zone where Vth_n + Vth_p nears vdd) and 1.9 kOhm
(ff_1p32V_m40C). At 0.3 V (vcmi) R_on is 0.9-3.1 kOhm. Only the switches at vcmo meet the
dead zone (0.54 V at 1.08 V): C_s2 at 0.5 pF through its two switches in series gives 91 ns,
settled to 0.1% in 0.63 us of a 1.9 us phase. The architecture's budget of R_on <= 5 kOhm
over swing and corners is missed there (91 kOhm at 0.55 V, 12.6 kOhm at ss_1p08V_85C), first
listed in signoff/pending as tgate_ron_budget, and closed on the drawn INT2 by settling (C_s2's
phi2 switches three units, every plate within 0.1% in half a phase at every corner and crossing:
INT2 layout note, "The tgate's on-resistance"). The DAC and trim switches work at 0.24/0.84 V and 0.15/0.45 V. Opening onto 1 pF
at 0.3 V, a tgate injects +0.75 to +0.85 fC (the PMOS part dominates; budget 1 fC). dacdrv's
ea/eb, driven by clkgen, never overlap: the highest min(ea, eb) is 0.45 mV.

## tgate: leakage at 85 C misses its budget; injection into the summing node (design review of the first landing, L10)

benches/tgate_char.sp now measures an open unit tgate's leakage and its charge injection into a
summing node held by OTA1 (tests 4 and 5 of its header). Runs of 2026-12-23, schematic,
`signoff sim benches/blocks.toml tgate_char --corner CORNER --out build/l10/tgate_CORNER`:

| corner | leak_pa | leak_worst_pa (at V) | q_sum_fc | q_inj_fc (1 pF) | ron_max_kohm | ron_0p3_kohm |
|---|---|---|---|---|---|---|
| tt_1p20V_27C | -1.49 | -86.2 (1.2) | 0.734 | 0.802 | 4.11 | 1.39 |
| ss_1p08V_85C | -12.2 | -22.8 (1.0) | 0.619 | 0.749 | 12.6 | 2.73 |
| ss_1p08V_m40C | -0.17 | -0.17 (1.0) | 0.702 | 0.765 | 91.1 | 3.12 |
| ff_1p32V_m40C | -3.76 | -18.2 (1.3) | 0.775 | 0.852 | 1.90 | 0.89 |

- leak_pa: both sides at vcmi (0.3 V), as every summing-node switch of INT1 sits when open
  (negative: current delivered into the summing node, the PMOS diffusion's leakage from the
  n-well at vdd outweighing the NMOS's to the substrate). At ss_1p08V_85C it is 12.2 pA against
  the 10 pA budget (architecture section 3): **missed**, listed in signoff/pending
  (tgate_leak_85c). Each summing node has three such switches (DAC1 top plate, trim top plate,
  reset), about 37 pA a side; the offset budget's leakage term (0.1 nA, a side's difference) still
  holds while the two sides match within a few times that. Not mended: the budget is per switch;
  a smaller PMOS (wp = 3u now) would cut it, at the cost of R_on at the upper levels; the trim
  and DAC1 switches see 0.15-0.45 V and 0.24 V at their bottom plates only.
- leak_worst_pa: the far side swept 0 to vdd, a bound (the channel's subthreshold current at
  large Vds), not a state the summing-node switches meet.
- q_sum_fc: the DAC1 top-plate switch opening on a summing node that OTA1 holds in INT1's
  network (C_int1, detector, DAC1, trim), read from x1 as C_int1 dx1: 0.62-0.78 fC into the node,
  under the 1 fC budget, against the charge that the same switch puts onto 1 pF from
  100 Ohm (q_inj_fc), 0.83-0.92 of it. x1 did not move before the edge (under 1 uV over 0.2 us).

## Summing-node and reference switches: one device where the level allows (tgate_leak_85c mended)

- Seen: above, an open unit tgate delivered 12.2 pA into a summing node at ss_1p08V_85C (budget
  10 pA), from its PMOS diffusion's junction to the n-well at vdd.
- Cause: a tgate where no PMOS was needed. Every switch that touches a summing node sits at vcmi
  (0.3 V) and every switch at vrefn (vdd/2 - 0.3) or vtrimn (0.15 V) is low in the supply, where
  an NMOS alone is on with 0.5-0.9 V of overdrive; the switches at vrefp (vdd/2 + 0.3) are high,
  where a PMOS alone is on.
- Fix: cells/nsw.spice (one NMOS, gate en) and cells/psw.spice (one PMOS, gate enb): INT1's DAC1
  and trim top-plate switches and its summing-node reset are nsw of 0.7 um (less charge than
  1 um: q_sum_fc was -0.98 fC at tt with 1 um); the DAC1 and DAC2 bottom-plate switches, psw
  at vrefp and nsw at vrefn; the trim's vtrimn switches nsw. The tgates stay where a level sits
  mid-rail (vtrimp 0.45 V selection, vcmo). 33 MOSFETs fewer in the modulator (about 358 to
  325), and no n-well diode on either summing node. A whole-circuit step at tt costs 650.6 s of
  CPU for 956 us (0.68 s a simulated us; `signoff sim signoff/stiloop.toml step --corner
  tt_1p20V_27C`, 59.937 nA, schematic), against about 0.9-1.1 s a us before.
- Runs of 2026-12-23, schematic, `signoff sim benches/blocks.toml tgate_char --corner
  tt_1p20V_27C,ss_1p08V_85C,ss_1p08V_m40C,ff_1p32V_m40C -j 2` (after the deck's vdd35 change,
  which left every figure at these corners as it was):

| corner | leak_pa (nsw 0.7u) | leak_tgate_pa | q_sum_fc | ron_nsw_0p3_kohm | ron_nsw_vrefn_kohm | ron_psw_vrefp_kohm | dacdrv_overlap_mv |
|---|---|---|---|---|---|---|---|
| tt_1p20V_27C | 0.011 | -1.49 | -0.67 | 1.39 | 1.39 | 1.17 | 1.10 |
| ss_1p08V_85C | 0.020 | -12.2 | -0.51 | 2.73 | 2.03 | 1.72 | 0.73 |
| ss_1p08V_m40C | 0.001 | -0.17 | -0.48 | 3.12 | 2.13 | 1.74 | 0.59 |
| ff_1p32V_m40C | 0.023 | -3.76 | -0.93 | 0.89 | 1.03 | 0.79 | 1.50 |

  The open nsw's leakage is under the 0.3 pA that gmin resolves at every corner, against the
  10 pA budget; its injection into the held summing node (q_sum_fc, now signed as charge
  delivered: the NMOS takes electrons into the node) is 0.48-0.93 fC, inside 1 fC; the single
  devices meet the 5 kOhm on-resistance budget at their levels (0.79-3.12 kOhm).
  int1_packet at tt_1p20V_27C (`signoff sim benches/blocks.toml int1_packet --corner
  tt_1p20V_27C`): packets 349.51 / 350.46 fC, code 0 -0.006 nA, trim steps 0.994 / 1.988 /
  3.975 / 7.949 / -15.897 nA, the same as before the change.

