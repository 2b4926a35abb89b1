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

## 2. 'Timestep too small' at internal clock edges and in the supply ramp

- Runs (first landing): the step, cm and offset decks, every solver setting tried on the same
  deck, stopped at random points with 'timestep too small' (at 0.45-0.7 us in the supply ramp,
  14.7 us at rst release, 17.7, 21.6, 25.4, 27.4, 45, 70, 125, 141 and 232 us); the cm deck ran
  through at three corners, the step and offset decks nowhere.
- Cause (measured with a diagnostic build of ngspice, as the notes on whole-circuit transients
  record): when a Newton solve fails, ngspice 45 cuts the step and retries from the failed
  iterate, not from the last accepted solution; the kit's compiled PSP model reads that wild
  iterate as it is (no voltage limiting), so every retry fails down to 5e-20 s. The NaN found in
  gdb was one such iterate. No solver option cures it.
- Fix (design review L1): every whole-circuit bench runs as a chain of pieces
  (benches/chain.py). Each piece saves every node and writes a raw file; the next starts with
  .ic on every circuit node (without uic, so the operating point solves the model-internal
  nodes), its sources re-timed to its start (benches/harness.py, which replaces the harness
  deck). A piece that stops is restarted from its own last accepted point; a run fails, with
  no figure, after 8 restarts in a row that advance less than 0.1 us each, or after more
  restarts than one for each 5 us plus 8. Each bench prints its piece and restart counts and
  its CPU seconds, and the chain prints the cycle it has reached after every piece.
- Result: every whole-circuit run since has completed (for example the cm bench at
  tt_1p20V_27C: 5 pieces, 1 restart; the step at ss_1p08V_m40C: 153 pieces, 122 restarts, all
  before the solver setting of section 4).

## 3. Restarts on backward Euler crawled

- Runs: step and offset chains at ff_1p32V_m40C and ss_1p08V_m40C, first rotation (a stopped
  trapezoidal piece restarted for two cycles on backward Euler, gear of order 1, with KLU).
- Seen: two restart pieces of 7.8 us still running after 8 and 10 minutes; the same two states
  restarted on the trapezoidal solver ran through in 4.4 s and 3.4 s (the second stopped again
  after 1.9 us, and went on from there). A restart on trapezoidal with reltol=3e-4 crawled too
  on another state: 3,000 accepted points for 5.5 us in 219 s (about 22 Newton iterations a
  point).
- Cause: not found; a restart state is not a numerical fault of the circuit (the same state
  passes under another setting).
- Fix: backward Euler left out of the rotation (a stopped piece restarts on the main setting
  first, then on a finer largest step, a tighter reltol, and gear with the sparse solver), and
  each piece bounded by its count of accepted points (ngspice's 'stop after': 10,000 for a main
  piece, 3,000 for a restart), after which the chain goes on from the last point as after a
  stop.

## 4. The solver crossed the comparator's regeneration in one step

- Runs: the step at the four corners on the trapezoidal solver at its default tolerances
  (benches/loop.py step; 59.94 nA at tt_1p20V_27C, 60.40 nA at ss_1p08V_85C, 54.39 nA at
  ss_1p08V_m40C, schematic), and a restart check (section 5).
- Seen: 50-cycle parts of one 200-cycle window read 56.2 to 63.6 nA at ss_1p08V_85C, where the
  charge-corrected reading is exact to a fraction of a nA; x1 skipped packets. Read against
  INT2's output at each strobe, 37 of 264 cycles at tt_1p20V_27C and 51 at ss_1p08V_85C had a
  decision that no working comparator takes: bs against an input of 100-740 mV, or bs changing
  at the end of phi1, where the StrongARM precharges and the SR latch should hold, so that the
  DACs saw two decisions in one cycle. The readings above are therefore not valid and are not
  entered anywhere as results.
- Cause: a simulation artefact. With the comparator's nodes printed (a debugging copy of one
  piece at tt_1p20V_27C, cycle 33, 167 mV at the inputs), the StrongARM sat at 0.6 V on both
  outputs through all of phi1, alternating by a few mV from step to step (the trapezoidal rule
  at a step far longer than a regeneration time constant maps the latch's growing mode onto
  one that barely grows), and the whole regeneration fell inside one step of 0.7 ns, where the
  Newton solve may land on either state of a bistable circuit. The comparator's own nodes hold
  a few fC, far under the solver's charge tolerance (chgtol 1e-14 C), so the local truncation
  error never cut the step. The same comparator with ideal inputs (a bench of its own) decided
  167 mV right at the same trapezoidal setting.
- Tried on that piece (10.5 us): largest step 2 ns (right at cycle 32, wrong at 33);
  chgtol=1e-16 (wrong at cycle 32); gear (a hang at cycle 32); trtol=1 (both right, 2.3 times
  the run time); gear with chgtol=1e-16 (right, 3.1 times); on 40-cycle chains at tt_1p20V_27C:
  trtol=2 and trtol=3 (5 and 7 bad cycles of 35); breakpoints placed around every strobe edge
  from the measured strobe delay (1 to 8 bad cycles of 35 at the four corners: not kept).
- Fix: every solver setting of the chain has trtol=1 (0 bad cycles of 35 at each of the four
  corners), and every window reading checks each cycle's decision against the sign of INT2's
  output at the clock edge (beyond a 50 mV margin, ten times the comparator's offset sigma) and
  that bs holds from mid-phi1 to the end of phi2 (model/measure.py decision_errors): a window
  with such a cycle is refused, and the bench prints no figure. Cost: 1.3 s of CPU a simulated
  us at tt_1p20V_27C, 2.0 at ss_1p08V_m40C, 3.8 at ss_1p08V_85C and 3.9 at ff_1p32V_m40C, against
  0.5-1 before (see the review table's R9 and L2 for what CI costs).

## 5. Restart check (design review L1)

- Run: `signoff sim benches/blocks.toml restart --corner tt_1p20V_27C` (benches/loop.py restart:
  cycles 0-12 in pieces of up to 40 us, and the same broken every 3.3 us), schematic, on the
  default trapezoidal setting before section 4's fix.
- Result: x1 and x2 of the two chains agreed within 0.02-0.08 mV at the instants compared (5,
  10, 14 and 15 us), up to rst release (14.7 us); the first decision after release differed, and the chains parted
  from there (largest difference 215 mV, 4 of 8 bits). That first decision is taken on a
  balanced comparator the moment rst falls (design review L6, open): it is random in any run,
  so the check does not pass as the review asks (x1 and x2 within 0.1 mV over the same
  cycles) until L6 is mended; it stays open.
