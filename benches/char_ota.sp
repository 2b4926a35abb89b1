char_ota: OTA1 and OTA2 DC gain over the output level a side, for the model's leak and clipping
* The model's block run of the two OTAs (model/modulator.py: leak p = 1 - C_sw / (A C_int) at
* each output level, clipping where the gain has fallen 20 dB). OTA1: its inputs at vcmi from
* sources that carry the +/-0.5 V AC test, each output held at vcmo +/- lvl through 1e12 H (a DC
* stand-in for the integrator's charge, open at 1 Hz: 6e12 Ohm), as benches/pm1.sp holds it for
* a0_swing_db, with its CMFB in phi1 and rst high (its control node at vbn, as in pm1 and noise).
* OTA2: see below. The gain is
* read at 1 Hz, where the integrators' capacitors and the next stages' loads are open, so they
* are left out. Prints ota1_gain_db and ota2_gain_db at the levels 0, 0.1, 0.2, 0.25, 0.3, 0.35,
* 0.4 and 0.45 V a side, in that order (eight lines of each).
.param lvl=0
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

* OTA1: inputs at vcmi = 0.30 V with the AC test, outputs held at vcmo +/- lvl
Vi1p i1p 0 dc 0.30 ac 0.5
Vi1n i1n 0 dc 0.30 ac 0.5 180
XO1 i1p i1n o1p o1n vcmo ib1 hi lo lo hi hi vdd 0 cmc1 cmc1 ota1
Vh1p h1p 0 {vdd/2+lvl}
Vh1n h1n 0 {vdd/2-lvl}
L1p o1p h1p 1e12
L1n o1n h1n 1e12

* OTA2: a DC feedback loop through 1e12 H from each output to the other side's input, with a
* source of lvl in each, so that the outputs settle at vcmo +/- lvl (to 1 / A0) under OTA2's own
* CMFB; the AC test enters each input through 1 F. (Held outputs, as for OTA1, break OTA2's
* common-mode loop, which runs through both stages: its first stage's outputs then sit at a rail
* and the gain read 31-53 dB against pm2's 54-58 dB.)
Vi2p a2p 0 dc 0 ac 0.5
Vi2n a2n 0 dc 0 ac 0.5 180
C2p a2p i2p 1
C2n a2n i2n 1
XO2 i2p i2n o2p o2n vcmo ib2 vdd 0 ota2
L2p o2p f2n 1e12
Vf2n f2n i2n {lvl}
L2n o2n f2p 1e12
Vf2p i2p f2p {lvl}

.control
set num_threads=1
foreach lv 0 0.1 0.2 0.25 0.3 0.35 0.4 0.45
  alterparam lvl = $lv
  reset
  ac lin 1 1 1
  let g1 = db((v(o1p) - v(o1n)) / (v(i1p) - v(i1n)))
  let g2 = db((v(o2p) - v(o2n)) / (v(i2p) - v(i2n)))
  let g1r = real(g1)
  let g2r = real(g2)
  echo "ota1_gain_db = $&g1r"
  echo "ota2_gain_db = $&g2r"
end
.endc
.end
