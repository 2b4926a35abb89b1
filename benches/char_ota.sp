char_ota: OTA1 and OTA2 DC gain over the output level a side, for the model's leak and clipping
* The model's block run of the two OTAs (model/modulator.py: leak p = 1 - C_sw / (A C_int) at
* each output level, clipping where the gain has fallen 20 dB). Each OTA sits in a DC feedback
* loop: each output reaches the other side's input through 1e12 H (a DC stand-in for the
* integrator's charge, open at 1 Hz: 6e12 Ohm) and a source, so that the outputs settle at
* vcmo +/- lvl (to 1 / A) and the input difference takes whatever the OTA needs, its own offset
* included; the AC test (+/-0.5 V) enters each input through 1 F. The gain is read at 1 Hz,
* where the integrators' capacitors and the next stages' loads are open, so they are left out.
* Prints ota1_gain_db and ota2_gain_db at the levels 0, 0.1, 0.2, 0.25, 0.3, 0.35, 0.4 and
* 0.45 V a side, in that order (eight lines of each), and ota1_level_err_mv, the largest
* distance of OTA1's outputs from vcmo +/- lvl over the levels (for the log).
* OTA1 (its inputs at vcmi = 0.30 V, its outputs at vcmo = vdd/2): a level shift of
* vcmo - vcmi in each feedback source. Its CMFB in phi1 with rst high, so that the sense side
* of its control node (cmc) sits at vbn, as in pm1 and noise. The common mode of a folded
* cascode with no common-mode loop has no DC level of its own, so the bench closes one at DC on
* the CMFB sinks' gates (cmcg): 10 MOhm from each input senses the inputs' common mode (the
* outputs' less the shift), and cmcg follows it, less Vcs, through 1e12 H; 1 F holds cmcg at
* vbn above DC, as cmc is held. Vcs is corrected at each level from an operating point so that
* the outputs' common mode lands on vcmo (Vcs set once, with a 1 GOhm sense, left it 1-11 mV
* off: the sinks' gate current, 8.5 pA, through the sense, and their balance moving with the
* level). (Outputs held by sources through 1e12 H and inputs at 0.30 V, as this deck held OTA1
* before, put the input offset times the gain into the holding sources: with mismatch the gain
* was read at an operating point that the loop never has; docs/design-notes/model.md.)
* OTA2: the same loop without a shift, under OTA2's own CMFB. (Held outputs break OTA2's
* common-mode loop, which runs through both stages: its first stage's outputs then sit at a rail
* and the gain read 31-53 dB against pm2's 54-58 dB.)
* Each level is set with alter, not alterparam and reset, so the circuit is parsed once.
Vdd vdd 0 {vdd}
Vcmo_s vcmo_s 0 {vdd/2}
Rcmo vcmo_s vcmo 100
* bias: 5 uA into each bias pin from vdd, 10 MOhm in parallel
Iib1 vdd ib1 5u
Rib1 vdd ib1 10Meg
Iib2 vdd ib2 5u
Rib2 vdd ib2 10Meg
* OTA1's CMFB clocks and rst, static, through 200 Ohm: phi1 and rst high
Vhi hi_s 0 {vdd}
Rhi hi_s hi 200
Vlo lo_s 0 0
Rlo lo_s lo 200

* OTA1: the AC test through 1 F; each output to the other side's input through 1e12 H and a
* source of lvl + (vcmo - vcmi) (Vf1n) or lvl - (vcmo - vcmi) (Vf1p), set by alter below
Vi1p a1p 0 dc 0 ac 0.5
Vi1n a1n 0 dc 0 ac 0.5 180
C1p a1p i1p 1
C1n a1n i1n 1
XO1 i1p i1n o1p o1n vcmo ib1 hi lo lo hi hi vdd 0 cmc1 cmg1 ota1
L1p o1p f1n 1e12
Vf1n f1n i1n {vdd/2-0.30}
L1n o1n f1p 1e12
Vf1p i1p f1p {0.30-vdd/2}
* OTA1's common mode at DC on cmcg (see the header); Vcs set by alter below
R1sp i1p m1 10Meg
R1sn i1n m1 10Meg
Vcs m1 k1 0.1
Lcs k1 cmg1 1e12
Cg1 cmg1 ib1 1

* OTA2: a DC feedback loop through 1e12 H from each output to the other side's input, with a
* source of lvl in each; the AC test through 1 F
Vi2p a2p 0 dc 0 ac 0.5
Vi2n a2n 0 dc 0 ac 0.5 180
C2p a2p i2p 1
C2n a2n i2n 1
XO2 i2p i2n o2p o2n vcmo ib2 cms2 cms2 vdd 0 ota2
L2p o2p f2n 1e12
Vf2n f2n i2n 0
L2n o2n f2p 1e12
Vf2p i2p f2p 0

.csparam vddc={vdd}
* Newton from zero does not reach the operating point of these DC loops, and gmin stepping fails
* on them (both ways, about 2 s of CPU an operating point); source stepping does: gmin stepping
* off, the same gains to 1e-4 dB in a quarter of the time
.option gminsteps=0
.control
set num_threads=1
let sh = vddc / 2 - 0.30
let errmax = 0
set vcsv = 0.1
foreach lv 0 0.1 0.2 0.25 0.3 0.35 0.4 0.45
  let f1n = $lv + sh
  let f1p = $lv - sh
  alter Vf1n dc = f1n
  alter Vf1p dc = f1p
  alter Vf2n dc = $lv
  alter Vf2p dc = $lv
* Vcs moved by OTA1's output common-mode error at this level (cmcg, set by the CMFB sinks'
* balance, hardly moves with it), so that the outputs' common mode lands on vcmo
  op
  let vcs = $vcsv - ((v(o1p) + v(o1n)) / 2 - v(vcmo))
  set vcsv = "$&vcs"
  alter Vcs dc = $vcsv
  op
  let e1 = abs(v(o1p) - v(vcmo) - $lv)
  let e2 = abs(v(o1n) - v(vcmo) + $lv)
  if e1 gt errmax
    let errmax = e1
  end
  if e2 gt errmax
    let errmax = e2
  end
  ac lin 1 1 1
  let g1 = db((v(o1p) - v(o1n)) / (v(i1p) - v(i1n)))
  let g2 = db((v(o2p) - v(o2n)) / (v(i2p) - v(i2n)))
  let g1r = real(g1)
  let g2r = real(g2)
  echo "ota1_gain_db = $&g1r"
  echo "ota2_gain_db = $&g2r"
end
let errmv = errmax * 1000
echo "ota1_level_err_mv = $&errmv"
.endc
.end
