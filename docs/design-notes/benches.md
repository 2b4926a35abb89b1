# Whole-circuit benches: design notes

Failures met while the whole-loop benches (benches/loop.py, benches/cm.sp, benches/power.sp
around benches/harness.spice) were brought up on the schematic, each with cause and fix.

## 1. The first comparator strobe met a perfectly balanced INT2

- Run: `signoff sim signoff/stiloop.toml step --corner tt_1p20V_27C`, trapezoidal solver, rst
  released in the middle of phi2 of cycle 3: 'timestep too small' at 17.63 us, the first strobe
  after reset.
- Cause: with no mismatch and INT2 held at vcmo through rst, the comparator's two inputs were
  equal to the last digit at its first decision, a balance that no real part has.
- Fix: rst now falls in the middle of phi1 of cycle 3, so that the phi2 that follows moves both
  integrators by a packet before the first strobe (benches/harness.spice). The same run then
  passed that point.

## 2. 'Timestep too small' at internal clock edges and in the supply ramp (open)

- Runs: copies of the step, cm and offset decks in a scratch folder, not committed
  (tt_1p20V_27C, and ss_1p08V_m40C with mismatch samples 1 and 2), each solver setting on the
  same deck:
  - trapezoidal, reltol 1e-3, with or without KLU: stopped at 0.45-0.7 us (in the supply ramp,
    as vdd passed about 0.5 V), at 14.7 us (rst release), 17.7 and 21.6 us (phi1 rising),
    27.4 us, 125 us and 232 us;
  - gear at reltol 1e-3 or 3e-4 (KLU or not), with a tighter trtol, a larger itl4, a larger
    gmin, rshunt, a 10 ns largest step, a slower ramp, without the supply's decoupling or with
    0.01 Ohm of supply resistance: stopped in the same kind of places;
  - gear at reltol 1e-4 with KLU, and backward Euler (gear of order 1) at reltol 1e-3: passed
    some of those cases and stopped elsewhere: the step at tt_1p20V_27C at 25.4 us (gear 1e-4),
    the offset deck with 17 nA at ss_1p08V_m40C at 45 and 141 us (gear 1e-4), the step at
    ss_1p08V_85C, ss_1p08V_m40C and ff_1p32V_m40C (backward Euler), the cm deck at
    ss_1p08V_m40C at 70 us (gear 1e-4). The cm deck ran through at tt_1p20V_27C,
    ss_1p08V_85C and ff_1p32V_m40C, and the power deck at tt_1p20V_27C (gear 1e-4, KLU).
- Cause, as far as found (a debugging run with ngspice's ngdebug and a floating-point trap in
  gdb, on the ss_1p08V_m40C sample 2 deck, trapezoidal): the failure is a NaN, not a tolerance.
  One Newton iterate at a fast internal edge (here the falling clock edge at 15.68 us) took the
  PMOS of the tgate between vcmo and INT2's DAC2 top plate (int2 XR3A, on a node that floats in
  the non-overlap gap) to a bias where the kit's PSP model takes the square root of a negative
  number. ngspice then retries smaller steps from that last iterate, which the compiled models
  read directly, so every retry fails down to 5e-20 s; 'trouble with node vdd' only names the
  first node that the convergence test reads. Tighter settings pass where their smaller steps
  happen not to make the first NaN. Not found yet: the bias behind the square root, and
  whether every failing point starts at such a floating node.
- Also found in those runs: with all supplies at zero at t = 0, the 5-17 nA of dark current
  pushes inp/inn to about +/-0.3 V through the 1 GOhm shunt into forward-biased switch
  junctions, and the t = 0 operating point holds a NaN that ngspice repairs by stepping;
  ramping the dark current with the supply removes it (a harness change tried on a copy: it
  moved the sample 2 failure from 27.4 to 15.7 us, so it is not the fix on its own).
- Tried and dropped (each on a copy of a failing deck): plain resistors in place of the kit's
  rppd/rhigh; a cap_cmim without its series resistor; 1 MOhm from every DAC, trim and C_s2 plate
  to its DC level (floating islands in the non-overlap gap); 2 pF on every reference and
  common-mode pin; nine breakpoint sources 3-65 ns after each clock edge, to hold the time step
  small where the internal edges fall; a clock generator with a starved-inverter delay in place
  of its rppd RC (that one made the cm deck stop at all four corners at 35-45 us, and was
  reverted). A single PMOS with its drain junction driven 9 V into forward bias in a transient
  gave no NaN, so the square root is not the junction's alone.
- Next: print the failing PMOS's terminal voltages at that iterate; keep the floating top plates
  of the DACs from floating in the gap (or bound their excursion) if that is the node; ramp the
  dark current with the supply.
- Until then: every whole-circuit deck runs gear at reltol 1e-4 with KLU (about 1.4 s of CPU a
  microsecond of simulated time at tt_1p20V_27C); the step and offset benches stay out of the
  configuration and their rows stand in signoff/pending.
