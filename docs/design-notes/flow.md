# The calibration controller through the stock OpenROAD flow

The controller (rtl/stiloop_cal.sv, architecture section 4) goes through the unmodified
OpenROAD-flow-scripts (ORFS) flow of the kit's ihp-sg13g2 platform, from synthesis to a routed
and filled block, by one script; the routed block is then timed at the platform's slow and fast
Liberty with a 5% derate. The flow rows of the specification ("the logic ... goes through the
kit's stock OpenROAD flow by one short script: routed with no violation, and no negative slack at
slow and fast corners with a 5% derate") are the flow bench's figures.

    make flow                                   # flow/run.py --png docs/plots/stiloop_cal_layout.png
    signoff sim signoff/stiloop.toml flow       # the same script as the flow bench (no corners)

## The flow

- flow/run.py runs `make -f $FLOW_HOME/Makefile finish` with flow/config.mk, WORK_HOME
  build/flow (emptied first; nothing is written under $FLOW_HOME) and 2 threads (FLOW_CORES).
  Stages: Yosys (slang front end), floorplan with the platform's tap cells and power grid,
  global placement, resizing, detailed placement, clock tree, global and detailed route, fill
  cells, RCX extraction with the platform's rules, GDS merge.
- flow/config.mk: DESIGN_NAME stiloop_cal, PLATFORM ihp-sg13g2, CORNERS = slow fast (the flow's
  timing repair sees the same two Liberty files that sign-off times), a 140 um die with a
  100 um core (the platform's power ring wants a core of 100 um or more inside its 17.5 um
  margin; the controller's 160 cells, 2,903 um2 after synthesis, fill under a third of it),
  PLACE_DENSITY 0.60, OR_SEED 1. Nothing else departs from the platform's defaults.
- flow/sta.tcl, once a corner in openroad's OpenSTA: the flow's final database (6_final.odb)
  and its RCX parasitics (6_final.spef), flow/constraint.sdc, a propagated clock, and
  set_timing_derate late 1.05 and early 0.95 on every cell and wire delay (launch and capture
  clock paths too, with the clock's common part credited back). It prints check_setup, the
  worst setup and hold paths and the worst slack of each.
- Corners: the platform's SLOW_LIB_FILES and FAST_LIB_FILES, sg13g2_stdcell_slow_1p08V_125C
  and sg13g2_stdcell_fast_1p32V_m40C. The slow Liberty is at 125 C, beyond the specification's
  85 C, so it is the pessimistic side. The platform has one set of RCX rules, so both corners
  use the same extracted wires; the 5% derate covers them as it covers the cells.
- route_violations is the detailed router's final count: its DRC report (5_route_drc.rpt, one
  entry a violation, empty when clean) must agree with the route step's metric
  detailedroute__route__drc_errors.
- The script exits non-zero with no figure when a flow step fails, a report or log is missing or
  garbled, the two counts disagree, a driver lacks parasitics, check_setup reports anything (a
  port without a delay, an unclocked register, an unconstrained endpoint, a loop) or a slack is
  not a finite number. Its readings have their own tests (tests/test_flow.py, with report and
  log cases in tests/cases/flow_*).

## Constraints (flow/constraint.sdc)

- clk: 3,906 ns, the 256 kHz sample clock (architecture section 2). Clock uncertainty 1.0 ns for
  setup (jitter), 0.1 ns for hold (one edge against itself). Input transitions 1.0 ns: on-chip
  drivers, inside the Liberty tables' 2.5 ns.
- bs and rst_n: input delay 15 ns (min) to 200 ns (max) after clk rises. bs comes from the
  comparator's SR latch, which changes after phic in the non-overlap gap after phi2 falls, that
  is after clk rises: the gap is 15-100 ns over corners and the decision 10 ns, so the window
  bounds it with margin. rst_n is the controller's asynchronous reset; its recovery and removal
  are checked against the same window.
- trim, ready, emit_en, mod_rst: output delay half a period (they must settle within phi1),
  0 ns for hold, 20 fF load (static switch gates and the modulator's reset).
- The same 5% derate is in the SDC, so the flow's own repair works under it.

## Figures

Run of 2026-12-24, `make flow` (flow/run.py) on the controller as committed in 4d7c4f5
(rtl/stiloop_cal.sv); routed block with RCX parasitics:

| figure | slow (1.08 V, 125 C) | fast (1.32 V, -40 C) | row |
|---|---|---|---|
| setup slack, ns | 1950.746 | 1951.403 | >= 0: met |
| hold slack, ns | 0.330 | 0.080 | >= 0: met |
| route_violations | 0 (the router's 61, 22, 46, then 0 in its four passes) | | 0: met |

The worst setup path is an output (mod_rst, against half a period of output delay); the reset's
recovery has 3.7 us. The worst hold path at the fast corner is ob[4] into itself through one
a21o gate: 0.080 ns over the 0.1 ns hold uncertainty and the derate. The same figures came
from each of four runs that day: flow/run.py alone, `make flow`, and `signoff sim
signoff/stiloop.toml flow` twice (the flow bench, all five rows met; the last after the script's
final change). The flow repeats (OR_SEED 1).

CPU time: 144-158 s a run (cpu_seconds, the script and all its children), about 109 s of wall
time on 2 cores; the detailed router's pin access and search take most of it (about 42 s of
CPU in global route, 61-66 s in detailed route). The routed block: 3,083 um2 of cells, 33% of
the core. The block's picture, docs/plots/stiloop_cal_layout.png,
is the flow's GDS rendered by layout/render.py (`make flow` writes it).

## Not run

- The kit's KLayout DRC and LVS on the flow's GDS (ORFS's `make drc`, `make lvs`): the
  specification asks for the router's count, which is what route_violations is.
- Gate-level simulation of the routed netlist (6_final.v): the controller's bench runs on the RTL.

## Bring-up

The first run of the script (2026-12-24, 2 cores) routed clean and met all five rows; no flow
setting was changed after it. Warnings in the flow's log, each read and left: the core's lower
left corner snapped from (20, 20) to (20.16, 22.68) um to the site grid (IFP-0028); wire-load
models before placement (EST-0027); LEF58_ENCLOSURE rules without a cut class skipped by the
router (DRT-0349), a limit of the router with this platform's technology LEF.

## The controller of design review N6 (triangular counts and the final +/-1 code comparison)

`make flow` (2026-12-24, this tree; rtl/stiloop_cal.sv with the new search, flow/constraint.sdc
with bs's minimum input delay of 1.5 ns, docs/design-notes/pm1-loads-bs-delay.md):

| figure | slow (1.08 V, 125 C) | fast (1.32 V, -40 C) | row |
|---|---|---|---|
| setup slack, ns | 1950.527 | 1951.316 | >= 0: met |
| hold slack, ns | 0.338 | 0.084 | >= 0: met |
| route_violations | 0 (the router's 243, 38, then 0) | | 0: met |

Synthesis: 832 cells, 10,788 um2 (3,086 um2 of flip-flops), from 160 cells and 2,903 um2. The
worst hold path is tc[4] into itself (0.084 ns at fast); rst_n's removal check 1.270 ns at fast.

Two failures on the way, each mended in flow/config.mk:

1. Global placement stopped at once: "Utilization 131.047 % exceeds 100%" (GPL-0301) in the
   100 um core. Cause: the larger controller (12,364 um2 placed with the flow's buffers). Fix:
   a 200 um die with a 160 um core (under half filled).
2. The flow routed clean, then flow/run.py stopped: "1 unannotated drivers: parasitics
   missing". Cause: clock-tree synthesis had added a dummy load (clkload0) whose output drives
   no net, so the extraction has nothing to annotate on it (OpenSTA's
   report_parasitic_annotation -report_unannotated named clkload0/Y). Fix: CTS_ARGS with the
   platform's two clock-tree arguments and -dont_use_dummy_load, the one departure from the
   platform's defaults; at 256 kHz the leaves' balance buys nothing.

CPU time: 747 s of CPU (cpu_seconds) and 465 s of wall on 2 cores, from 144-181 s; the detailed
router took 300 s of it. CI's flow bench grows by about 9.5 CPU-minutes (not yet in the
ci_budget row of signoff/pending). docs/plots/stiloop_cal_layout.png is the new routed block.
