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
  cycles 0-12 in pieces of up to 40 us, and the same broken every 3.3 us), schematic.
- First result, on the default trapezoidal setting before section 4's fix: x1 and x2 of the two
  chains agreed within 0.02-0.08 mV at the instants compared (5, 10, 14 and 15 us), up to rst
  release (14.7 us); the first decision after release differed, and the chains parted from there
  (largest difference 215 mV, 4 of 8 bits). That first decision was taken on a balanced
  comparator the moment rst fell (design review L6): random in any run.
- After L6's fix (clkgen releases the strobe at the start of a phi2, so that the first strobe
  follows a whole phi2; comp-clkgen.md) and sections 6-8, same command: the same 8 bits in both
  chains, and x1 and x2 a side within 0.0044 mV at the end of every phase of cycles 4-12
  (state_diff_mv, against the 0.1 mV the review asks). Over every instant the largest difference
  is 1.14 mV (waveform_diff_mv), 3 ns after a clock edge, where the two chains' time points
  differ on a fast edge; the bench prints both. The broken chain took 16 pieces and 58 s of
  CPU, the unbroken one 2 pieces (1 restart) and 49 s.
- Again with the clock lines of design review L5 and rst asserting the strobe gate at once
  (comp-clkgen.md), same command: the same bits, 0.0065 mV at the phase ends, 0.47 mV at every
  instant.

## 6. Pieces crawled for whole phases at the slow-hot and fast corners

- Runs: 40-cycle step chains (a scratch script around benches/chain.py at trtol=1, not kept;
  the step at cycle 20) at the four corners, schematic; then
  the piece that crawled at ff_1p32V_m40C (from 120 us) and at ss_1p08V_85C (from 135.8 us)
  rerun alone with ngspice's `rusage all`, and a 4-cycle piece at tt_1p20V_27C for comparison.
- Seen: a normal piece takes about 340 accepted points a cycle at 5 Newton iterations a point
  (15.1 s of CPU for 4 cycles at tt_1p20V_27C, and the same at the other corners from a normal
  state). The crawling pieces took 1,000-1,500 points a cycle, about 1.4 ns apart over the
  whole of every phi2, at 29 iterations a point: 5,000 points in 300 s (ff_1p32V_m40C) and
  284 s (ss_1p08V_85C). That, not the circuit's speed, made those corners cost 3.8-3.9 s of
  CPU a simulated us against 1.3 at typical. A piece restarted from the middle of a crawl ran
  normally.
- Cause: the Newton test on the branch currents of the bench's voltage sources. In phi2 the
  reference and level sources (vrefp, vrefn, vtrimp, vtrimn, vcmi) carry tens to hundreds of pA,
  with a few pA of step-to-step noise from the PSP evaluations of the switches on their nodes
  (read from the crawling piece's raw file: 4-7 pA between points); ngspice holds a branch
  current to reltol x |i| + abstol, about 1.1 pA at the default abstol of 1 pA, so the solve
  kept iterating on noise. Tried on the crawling piece (4.5 us): gmin 1e-10 (no change: the
  compiled model ignores it), rshunt 1e12 (no change), cshunt, xmu 0.4, itl4 30, vntol 1e-4 and
  gear (all still crawling); rshunt 1e7 and reltol 1e-2 ran through but change the circuit or
  every tolerance; abstol 1e-9 and 1e-10 ran through (4.0 s and 7.0 s against 103 s), 1e-11
  only in part (26 s).
- Fix: abstol=1e-10 on every setting of the chain. Node voltages keep their own tests (vntol
  1 uV, reltol 1e-3), and charge is still read from node voltages; the only figures read from
  source currents are the power bench's, tens of uA. Check: the same 40-cycle chains with the
  fix, four corners: 0 decisions against the input in 35 cycles each (the decision check of
  section 4), 1.1-1.2 s of CPU a simulated us at every corner (four chains in parallel).

## 7. Whole-circuit runs over CI's time: fewer devices

- Run: section 6's chains and a 4-cycle piece with `rusage all` (tt_1p20V_27C), schematic.
- Seen: 92% of the CPU time is the device load (the PSP evaluations, about 1.5 ms a Newton
  iteration for 378 MOSFETs), so a run's cost follows the device count. Even at 1.1 s a
  simulated us, the rows' benches (four step runs of 244 cycles, 32 offset runs of 44 cycles,
  cm at four corners and power) are about 10,000 simulated us: 180 CPU-minutes, near the 220
  that CI's 110 minutes on 2 cores allow.
- Fix, two of the levers the notes on whole-circuit transients name (function unchanged):
  - one dacdrv at the top level (cells/stiloop.spice) drives both DACs' reference switches
    (the same logic function twice before); int1 and int2 take the four enables ea, eab, eb,
    ebb in place of bs and bsb, with 15 fF of wire on each enable line; 28 devices fewer.
  - the trim's static selection needs one node a bit, sel_k = (bit ? vtrimp : vtrimn), not two:
    the p side takes it in phi2d (vtrimn in phi1d), the n side in phi1d (vtrimn in phi2d), so a
    set bit still moves the p side by +0.3 V and the n side by -0.3 V in phi2 (t4 the other way
    round) and every unit still switches every cycle; 20 devices fewer (cells/trim.spice).
- Result: 358 MOSFETs; the 40-cycle chains of section 6 at 0.88-0.96 s of CPU a simulated us
  at the four corners (140-152 s each, four in parallel), 0 decisions against the input in
  35 cycles each.

## 8. A decided latch flipped at the next phase edge

- Run: `signoff sim benches/blocks.toml offset --corner ss_1p08V_85C --samples 2` (mismatch
  sample 1), schematic, with sections 6 and 7 in: the window was refused, 1 of 32 cycles with
  a decision against INT2's output (cycle 13: bs = 0 against x2 = +56.9 mV, while this part
  decided -3.8 mV as 1 and +10 mV as 1 in other cycles). The same sample was refused in the
  clean-clone CI run before these changes.
- Seen (the piece rerun alone with the comparator's nodes written, a scratch copy): the
  StrongARM decided right 16 ns after the clock edge (on fell, q and bs rose) and held for 35 ns;
  then, in one accepted step of 1.3 ns (51.1 to 52.5 ns after the edge, while clkgen's slow
  node crossed its threshold for the next phi1), on, op, the SR latch and bs all took the other
  state, with a dacdrv stack node at 1.65 V, above vdd; after it the latch nodes alternated by
  1 mV from step to step (trapezoidal ringing). No input moves a regenerated StrongARM and SR
  latch held at the rails: the Newton solve landed on the circuit's other stable state, and the
  truncation error did not reject the step because each node of the latch holds a few fC,
  under the charge tolerance (chgtol 10 fC).
- Tried on that piece (13 us): trap with a 20 ns largest step and trap at reltol 3e-4 stopped
  at 1.1 us; chgtol 1e-15 (1 fC) and 1e-16 both held the decision, at 1.5 and 1.8 times the CPU
  time (19.2 and 22.3 s against 12.7 s); gear at reltol 1e-4 held it.
- Fix: after each piece the chain runs the bench's decision check (benches/loop.py
  decision_check, on model/measure.py decision_error_mask) on every cycle that ended in it; at
  a decision against INT2's output, or a bit that changes within its cycle, it goes back to the
  last accepted point 50 ns before the clock edge of the cycle before that one (the raw files of
  the last two pieces are kept for it) and runs three cycles at chgtol 1 fC, then, if the check
  still fails, three on gear at reltol 1e-4, before going on at the main setting. The whole run
  does not pay chgtol's cost, only the cycles that need it. If no setting passes, the chain goes
  on and the window reading refuses the cycle as before. Each bench prints decision_retries.
- Why a cycle back (first version went back to the wrong cycle's own edge): in the first full
  `signoff run` with the fix, ss_1p08V_85C mismatch sample 8 was refused for cycle 27, bs = 1
  against x2 = -52 mV on all three settings. With clkgen's nodes written (a scratch copy of the
  piece), there was no strobe at all in cycle 27: the strobe release latch had flipped to
  'reset' (master and slave together, in one accepted step of 1.6 ns) at the phi1-to-phi2 edge
  of cycle 26, 13 ns after it, with rst low; the comparator then held the last bit. The same
  stretch from the same state on gear at reltol 1e-4, and on trap at chgtol 1e-15 or 1e-16,
  kept the latch: again the solver, not the circuit. Going back one cycle covers a latch that
  flips at the phase edge before the strobe.
- Replaced (section 10, design review M1): that rerun kept the first setting whose bit matched
  sign(x2), so a setting could be chosen by the answer expected of it.

## 9. CI over its time once INT1 is simulated from its extraction

- Run: `.ci/run` in a clean clone of commit d89df06 with an empty HOME, on 2026-12-23 (INT1's
  three drawn cells extracted, the rest schematic; the machine shared with writing, little other
  simulation): green, SIGNOFF OPEN, 58.8 minutes on 8 cores and 241 CPU-minutes (user 238.7,
  system 2.3). Whole-circuit benches, from each run's cpu_seconds: offset 127.1 CPU-minutes (32
  runs, 202-373 s each), step 97.5 (1,056 / 1,217 / 1,073 / 2,506 s at tt_1p20V_27C /
  ss_1p08V_85C / ss_1p08V_m40C / ff_1p32V_m40C), cm 11.0 (4 runs), power 2.5; all else about
  3. The 8-core time is set by the step at ff_1p32V_m40C, which started 16 minutes into the run
  and took 42 minutes.
- Cause 1, the extraction: Magic extracts every gate finger as a device of its own, and the
  extracted cells carry about 1,150 wiring capacitors. With one finger a unit (ota1 148 MOSFETs
  against 40 instances in its schematic) the whole circuit had 447 MOSFETs against 313, and a
  Newton iteration's device load rose from 1.26 to 2.42 ms (a 40 us offset piece with `rusage
  all`, tt_1p20V_27C, the two netlists side by side; the capacitors alone 0.47 ms of it, read by
  rerunning the piece without them). Mended in part by drawing fewer, wider fingers (ota1 90,
  int1sc 20 extracted MOSFETs, 365 in all): 1.50 ms a Newton iteration on a 15 us piece, and an
  offset run at tt_1p20V_27C 238 against 276 CPU-s (docs/design-notes/layout.md). The kit's PMOS
  model caps the finger width: above about 15 um its current per um falls (17-26% less at
  20 um), so PMOS fingers stay at 10-12.5 um.
- Cause 2, decision retries at ff_1p32V_m40C: the step there went back 32 times over a decision
  that no working comparator makes (section 8: a latch that the solver flipped), each a
  three-cycle piece at chgtol 1 fC, 2.4 times the CPU of the other corners' steps. The
  comparator's input resistors and kickback dummies of the common-mode mend (design review L4,
  docs/design-notes/cm-peak.md) raise the count but are not its only source: `signoff sim
  signoff/stiloop.toml step --corner ff_1p32V_m40C` on scratch copies of d89df06, stopped part
  way: main's comparator of before the mend 6 retries in the first 285 us, the mended one
  without its input resistors 4 in 321 us, against 13 in 326 us for the committed circuit in the
  CI run above (run alongside it, so their CPU times are not compared).
- Attempts on CI's time so far, each recorded: abstol 1e-10 (section 6), 48 devices fewer
  (section 7), single-device switches on the summing nodes and references
  (docs/design-notes/comp-clkgen.md), fewer, wider fingers in the drawn cells (above). CI still
  misses both of its limits (45 minutes on 8 cores, 220 CPU-minutes for 110 on 2): listed in
  signoff/pending (ci_budget). Levers not yet tried: the latch flips at ff_1p32V_m40C (a
  stiffer SR latch or clkgen node, so that the main setting holds the decision), and fewer
  devices in clkgen (80 MOSFETs) and the trim's selection (59).
- With the cal bench in (commit c605469, clean clone, empty HOME, 2026-12-24): 55.6 minutes on 8
  cores and 347 CPU-minutes. The cal bench's 32 runs cost 34 CPU-minutes (block runs 54-81 s a
  run, the loop with the controller's RTL 2-4 s); the rest grew against 39fd2e2's 225 with no
  change in the circuit or the chain: offset 154 CPU-minutes (127 before), step 130 (97.5), for
  56 decision retries in all, 32 of them in the step at ff_1p32V_m40C (the design review's CI
  run of the landed main, 75.5 minutes and 304 CPU-minutes, also counted 56). Signoff now
  starts the step runs first, so the four steps and four offset runs shared the 8 cores from
  the start, and each whole-circuit run took more CPU seconds for the same work (the step at
  tt_1p20V_27C 1,405 s against 1,056-1,217 s in d89df06's run, 26 pieces and 3 restarts in
  both); the wall time is that of the step at ff_1p32V_m40C. Not an attempt at the limits; the
  levers above stand. The next clean-clone run, of 96e3ccc (docs, plot labels and a test after
  c605469; every figure and retry count the same), took 46.5 minutes and 284 CPU-minutes: offset
  125, step 105 (the step at ff_1p32V_m40C 2,575 s against 3,088), cal 28. The same work costs
  some 20% more or less CPU from one run to the next on this machine.

## 10. The decision check's rerun and the main setting (design review M1)

- The fault: the chain reran a flagged stretch on chgtol 1 fC, then on gear, and kept the first
  result whose bit matched sign(x2) (section 8); decisions within 50 mV of zero were never
  compared, and x2 was INT2's output at the clock edge, not what the comparator sees.
- Now (benches/chain.py, benches/loop.py): a flagged stretch runs again, three cycles from the
  cycle before the flagged one, on one fixed setting, TIGHT (trap, trtol 1, chgtol 1 fC), and what
  TIGHT gives is kept; a decision still wrong there stays in the waveform, and a window that holds
  it is refused (the bench prints no figure). No other setting is tried. The comparator's input is
  read at its gates (behind its kickback resistors, cells/comp.spice), 1 ns before its strobe
  starts (phic's rising crossing of a tenth of vdd, found on the waveform). Each whole-circuit
  bench prints decision_retries, cycles_checked and cycles_refused.
- First cut, read at phic's crossing of vdd/2: there the regeneration has begun and kicks the
  gates back by 10-80 mV, by an amount that depends on the solver's steps through the edge (the
  same strobe read 61.8 mV on one setting and 76.5 mV on the other, with 54.0 mV at the gates just
  before). Fixed by reading before the edge: the two settings then agree within 0.01 mV at the
  first strobe of every rerun.
- First cut of the agreement run: each rerun started at the requested time from the state of the
  accepted point before it (up to 0.2 us earlier), which shifted the input's integral and showed
  a constant 0.3-3.7 mV in x1 that no setting made. Fixed: the rerun starts at that point's own
  time.
- The agreement run (`make agreement`, benches/agreement.toml, the circuit that CI simulates:
  OTA1, int1sc and trim extracted): the step's stimulus through cycle 120 on the chain as CI runs
  it, then 16 cycles drawn with numpy's default_rng(12) among those that the check did not flag
  and that the main setting alone made, each rerun on TIGHT from the main setting's state a
  quarter cycle before the strobe of the cycle before, for three strobes: 48 bits a corner.

| main setting (run) | corner | retries / refused in 116 cycles | bits differing of 48 (within 50 mV of zero) | largest x2 difference at a strobe | CPU, main chain |
|---|---|---|---|---|---|
| trtol 3, chgtol 1 fC (be0c9b1) | tt_1p20V_27C | 0 / 0 | 2 (11) | 0.005 mV | 455 s |
| trtol 3, chgtol 1 fC (be0c9b1) | ff_1p32V_m40C | 1 / 0 | 0 (12) | 0.033 mV | 440 s |
| trtol 2, chgtol 1 fC (scratch copy of 9c0b8a1) | tt_1p20V_27C | 0 / 0 | 0 (11) | 0.001 mV | 529 s |
| trtol 2, chgtol 1 fC (scratch copy of 9c0b8a1) | ff_1p32V_m40C | 0 / 0 | 0 (13) | 0.001 mV | 545 s |
| trtol 2, chgtol 1 fC (ed077b9, committed; recorded run) | tt_1p20V_27C | 0 / 0 | 0 (18) | 0.001 mV | 527 s |
| trtol 2, chgtol 1 fC (ed077b9, committed; recorded run) | ff_1p32V_m40C | 0 / 0 | 0 (13) | 0.001 mV | 528 s |

- At trtol 3 the two misses were at typical, in the zero-input part: cycles 19 and 31, -0.8 and
  -1.3 mV at the comparator's gates, decided 1 by the main setting and 0 by TIGHT (cycle 23, also
  -0.8 mV, decided 0 on both). Listed misses of trtol 3; they are why it is not the main setting.
  A bit decided wrongly near zero does not bias a window reading (the charge that its packet
  moved is in mean(y) and in v1), but the decisions would not be the circuit's.
- So MAIN is trap, trtol 2, chgtol 1 fC (commit ed077b9). The note on whole-circuit transients had
  measured trtol 3 against TIGHT on nine pieces with no difference; sixteen random cycles a
  corner found two near-zero decisions that nine pieces had not. Sixteen cycles a corner is a
  sample, not a proof.
- The recorded run on the committed main setting is the table's last two rows (`make agreement`
  on ed077b9, with OTA1's Cp and the trim's shields in, 2026-12-24; with no flagged cycle at
  either corner the same 16 cycles were drawn at both: 11 18 23 24 25 29 30 42 57 65 66 79 100
  102 109 116; the 16 reruns took 322-325 s of CPU a corner).
- The trtol 3 runs ran beside other simulations (two or three cores busy besides), the trtol 2
  runs with fewer; their CPU times compare roughly with each other, not with CI's.
- CI's time on this setting (the clean-clone `.ci/run` of a621525, empty HOME, 2026-12-24, INT1
  extracted): 34.8 minutes on 8 cores and 258 CPU-minutes. No whole-circuit run made a decision
  rerun or refused a cycle: step 240 cycles checked a corner, offset 40 a run over 32 runs, cm 28
  a corner, power 28. The step's chain took 1,158 / 1,143 / 1,226 / 1,142 s of CPU at
  tt_1p20V_27C / ss_1p08V_85C / ss_1p08V_m40C / ff_1p32V_m40C (3,088 s at ff_1p32V_m40C with 32
  reruns in the run of c605469), so the step at ff is no longer the critical path; the step at
  ss_1p08V_m40C is, at 1,297 s of wall time. CI is still over its 220 CPU-minutes (offset 114.8,
  step 81.9): trtol 3 would have cut the chain's CPU by about 14% (455 against 527 s in the
  agreement runs) and is refused for the two decisions it changed. Listed in signoff/pending as
  ci_budget. A second clean-clone run, of b99c80d (docs after a621525), gave every value the
  same in 41.3 minutes and 302 CPU-minutes.

## 11. The extracted cells' fingers merged (CI's budget)

- Cause: Magic extracts each finger as a device (section 9), so every drawn cell multiplies the
  PSP evaluations of every whole-circuit run: OTA1 is 90 extracted transistors against 44 in its
  schematic, int1sc 20 against 16, INT1's top cell 169. Each new drawn block (INT2, the
  comparator) would add its fingers to every whole-circuit run in the same way.
- Fix: `make extracted` extracts the drawn cells (`signoff extract layout/extract.toml`, every
  finger a device) and layout/merge_fingers.py writes each netlist again with each transistor's
  parallel fingers as one device of ng fingers (w and the junctions summed, by net), every other
  line as extracted; the configurations simulate that netlist (the cells' `extracted` key).
  Signoff's LVS matches it to the schematic and its pex takes all of Magic's capacitance from it
  (`signoff run build/int1m.toml --only lvs,pex`, 2026-12-24: lvs 4 of 4, pex ota1 1176 fF,
  int1sc 624.5 fF, trim 1276 fF, int1 3213 fF); the planted layout faults are still caught by
  LVS on the layout (trim_dummy_on_t0, int1_trim_sum_crossed: `--only faults`, both caught).
  Transistors: ota1 90 -> 43, int1sc 20 -> 16, trim 59 -> 59, int1 169 -> 118.
- The same device, modelled once with ng fingers or as separate fingers: `signoff sim
  signoff/int1.toml pm1 --corner tt_1p20V_27C` (extracted) read pm_deg 85.10 (fingers apart)
  and 85.23 (merged), ugb 2.458 / 2.467 MHz, the common-mode loop 74.76 / 74.16 deg, and the CMFB
  gate capacitance 878 / 846 fF (PSP's multi-finger geometry against single fingers).
- Cost: `signoff sim signoff/stiloop.toml offset --corner tt_1p20V_27C --samples 2 -j 2`
  (44 cycles, INT1 extracted, the rest schematic; run beside two helpers' simulations):
  5.63 and 5.83 CPU-s a simulated cycle with the fingers apart (build/n2/offset), 5.25 and 5.45
  merged (build/n2/offsetm): 7% less. Where the time goes (the raw file of a 40 us piece of the
  merged run): 463 accepted points a cycle, about 90% of them within 45 ns of a clock edge (the
  phase edges, the delayed phases and the strobe, at a median step of 52 ps: trtol 2 and
  chgtol 1 fC of section 10), so the count of devices that switch sets the cost, not the quiet
  parts of the phases.
- INT2's drawn cells: a first `make cost` (benches/cost.toml, 40 cycles of the offset's stimulus
  at tt_1p20V_27C, every drawn leaf cell extracted against INT2's and the comparator's cells from
  their schematics, side by side) read 6.99 against 5.61 CPU-s a cycle, 25% more for 4% more
  accepted points. Cause: OTA2's two resistors (27 um of rppd, 676 um of rhigh) and int2net's
  are drawn as meanders of straight bars, and Magic extracts each bar as a device: 84 resistors
  in ota2 and 24 in int2net, each an OSDI r3_cmc evaluation at every Newton iteration.
- Fix: layout/merge_fingers.py joins bars of one model, width and bulk that meet at a net which
  nothing else touches (no port, no transistor) into one device of their summed length (ota2 84
  -> 4 resistors, int2net 24 -> 4; the comparator's 2 stay), each joint's wiring capacitance
  split between the chain's ends by where it sat (ota2 505.1 fF in all before, 503.0 after: the
  couplings between two joints of one chain drop out). The joined device keeps the bars' summed
  length, as the schematic and LVS count it; the joints' heads, which the bar-by-bar extraction
  simulates, are dropped and written as a comment beside each joined device: 0.27 um of rppd body
  on OTA2's 27 um zero resistor (1.0% of its resistance), 4.2 um of rhigh on the 676 um CMFB
  sense resistors (0.6%), 0.97 um on int2net's 73.5 um (1.3%). A first version that added the
  heads' length was refused by signoff (the rppd's 27.27 um against the schematic's 27 um, over
  its 1% size match).
- Cost with the resistors joined (`make cost` on commit 89d0ae6's tree, this machine, one core
  each, beside other simulations): 11.07 CPU-s a cycle with every drawn cell extracted (4 pieces,
  no restart) against 9.94 with INT2's and the comparator's cells from their schematics (5
  pieces, one restart): at least 11% more. This machine is slower than the one of the figures
  above (9.94 against 5.61 for the same circuit), so the two runs of one `make cost` are compared
  only with each other.
- trim_dnl (signoff/int1.toml) with INT1 expanded first and the merged top cell stopped at three
  of four corners ('Timestep too small', node vcmo, at 9.27 us at tt_1p20V_27C); with INT1 after
  its sources, as before, the same merged netlist ran at all four (`signoff sim build/int1o.toml
  trimdnl`: 0.0189 LSB at tt_1p20V_27C, 0.0135-0.0249 at the other three). The row runs without
  mismatch samples, so the order that design review N2 asks for does not bear on it, and the
  deck keeps INT1 after its sources, with the reason beside it.

## 12. The offset on INT1 extracted (design review P5)

- The specification asks the offset before trim on the extracted first integrator, and the
  architecture lets the offset's 32 runs (most of CI's time) take INT2 and the comparator from
  their schematics, with INT2's generated wire loads, once a recorded run reads the same offset
  with them extracted. That arrangement was built (commit 89d0ae6: the offset bench listing only
  INT1's and the small cells, benches/loop.py taking the others from cells/NAME.spice) and
  withdrawn (commit 6ff4a59): signoff holds a row to the extracted netlists of the cells it
  simulates ("A row must hold at every corner, on the extracted netlists", `signoff help spec`),
  and counts a drawn cell taken from its schematic as a schematic run. CI's offset bench lists
  every cell, extracted where drawn, as the step, cm, power, sndr and cal benches do.
- The recorded equivalence stands beside it, so that the cheaper arrangement's reading is known:
  `make offset-extraction` runs the offset bench's 8 samples at tt_1p20V_27C with every drawn
  cell extracted, as CI runs it, and with INT2's and the comparator's cells from their
  schematics (benches/cost.toml, their layout keys blanked), and benches/extraction_offset.py
  compares the specification's row offset_before_trim sample by sample against the
  architecture's 0.05 nA.
- Run (2026-12-25, commit c021bb3's circuits: INT2 with three-unit phi2 switches; the two halves
  of the target side by side, two runs each at a time, beside four block runs; both halves are
  printed "met on the schematic" by signoff, since benches/cost.toml lists the small cells with
  schematics only): every difference within 0.05 nA, the worst 0.0130 nA (sample 8: 5.1702 nA
  with INT1 alone extracted, 5.1572 all drawn), then 0.0106 (sample 1), the other six at most
  0.0011 nA; the readings 4.7686-5.1702 nA. The runs cost 215-241 CPU-s (4.80-5.39 a cycle) with
  INT1 alone extracted and 230-273 CPU-s (5.14-6.08) with every drawn cell: 6-13% more.
- Failure met in this run: the script read the project's row offset_actual_capacitance, which
  benches/cost.toml does not hold (its rows are the locked file's), and stopped with "no value of
  row offset_actual_capacitance" after the 16 runs. Fix: it reads offset_before_trim, the row that CI's 32 runs
  gate (at tt_1p20V_27C the two readings are equal: cap_scale 1.0000).

## 13. CI with INT2 and the comparator extracted

- Failure met: the first clean-clone run on these circuits (commit 598d280) met all 26 rows of
  signoff/stiloop.toml but failed its faults: ota2_miller_decade_short and dac2_cap_digit_slip
  patch layout/int2.py and rebuilt the GDS (`build = "make gds"`), while the benches simulate
  build/merged/*.spice, the merged extraction that `make extracted` writes; signoff refused the
  unpatched netlist as "not an extraction of this cell". Cause: the faults were written when the
  benches took INT2 from its schematic. Fix: both build with `make extracted` (which makes the
  GDS first); run by hand on the patched tree beforehand: pm_ota2 6.39-13.15 deg against 55,
  sndr 50.92-53.26 dB against 66, both caught. The two other planted patches of that
  configuration no longer applied and were re-cut (docs/design-notes/cm-rows.md).
- Cost (the run of 598d280, whose benches are those of the green run): 329.5 CPU-minutes and
  51.4 minutes on 8 cores; offset 138.3 CPU-minutes (32 runs of 221-295 s, 4.92-6.57 CPU-s a
  simulated cycle), step 101.5 (1,407-1,499 s of chain, 5.75-6.12 a cycle, 61-69 s of block runs
  a corner), cal 32.6, cm 12.7 (5.69-6.22 a cycle), power 3.0 (5.46 a cycle), sndr 4.2, the
  faults 5.9 minutes of wall time. Against the run of a621525 (INT1 alone extracted: 258
  CPU-minutes, offset 114.8, step 81.9) the offset's runs cost 20% more and the step's 19%. The
  critical path stays the step at the slow corners (about 26 minutes with its block runs) after
  the three block configurations (about 7 minutes); ci_budget stays pending.

