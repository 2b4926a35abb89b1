int2_settle: settling of INT2's bottom-plate switches (design review L8, the tgate's on-resistance)
* INT2 (cells/int2.spice: int2net and ota2, extracted under signoff/int2.toml) clocked as in
* benches/int2_step.sp (clocks and bs from PULSE sources through 200 Ohm with 5 ns edges; x1 from
* a stand-in for OTA1's output, below; references through 100 Ohm; ib2 5 uA with 10 MOhm; x2
* loaded by the comparator and its next stage), 2 cycles of rst, then 8 cycles with bs
* alternating and x1 = +/-0.32 V (0.16 V a side about vcmo), its sign changed at phi2d's rise
* of every second cycle, where DAC1's packet moves it in the whole circuit. The switches of each
* bottom plate run at or near mid-rail (vcmo, x1 within 0.16 V of it), the unit tgate's dead
* zone at ss_1p08V_m40C.
* Each bottom plate's error to the level its phase drives it to, in each of the 16 phases of
* cycles 3-10: C_s2's (bsa, bsb2: x1n or x1p in phi1d, vcmo in phi2d; its charge passes the
* top-plate switch too, so the error closes only when both switches and the bottom-plate
* resistor have carried it) and DAC2's (bra, brb: vrefp or vrefn, whichever the phase's enable
* selects). The settling time of a phase is the time from phi1d's or phi2d's rise to the last
* 2 ns sample whose error exceeds 0.1% of the phase's step (the error at the rise), up to 2 ns
* before the top plate's switch starts to open, 1.909 us after the rise (half a period, 1.953 us,
* less the non-overlap and the bottom-plate switch's delay); a DAC2 plate whose enable keeps the
* phase before's reference (bs changed) takes no step and is not judged.
*   s2_settle_us    the largest settling time of C_s2's bottom plates (32 phase-plates)
*   dac2_settle_us  the same for DAC2's bottom plates
*   s2_end_err_ppm, dac2_end_err_ppm   the largest error at the phase's end, in ppm of the step
*   s2_step_min_mv, dac2_step_min_mv   the smallest step judged
*   dac2_phases     the number of DAC2 plate-phases judged (of 32)
* (int2 from cells/int2.spice; int2net, ota2, comp, dacdrv and their unit gates from the
* configuration, or from the files below where it does not list them)
.include cells/int2.spice
.include cells/comp.spice
.include cells/dacdrv.spice
.include cells/inv.spice
.include cells/nand2.spice
.option method=gear reltol=1e-5 vntol=1e-7
.param T=3.90625u

Vdd vdd 0 {vdd}
Vcm vcms 0 {vdd/2}
Rcm vcms vcmo 100
Vrp vrps 0 {vdd/2+0.3}
Rrp vrps vrefp 100
Vrn vrns 0 {vdd/2-0.3}
Rrn vrns vrefn 100
Ib vdd ib2 5u
Rb vdd ib2 10Meg
* clock phases (PULSE: V1 V2 TD TR TF PW PER), through 200 Ohm
Vp1 p1s 0 PULSE(0 {vdd} 20n 5n 5n {T/2-45n} {T})
Rp1 p1s phi1 200
Vp1b p1bs 0 PULSE({vdd} 0 20n 5n 5n {T/2-45n} {T})
Rp1b p1bs phi1b 200
Vp1d p1ds 0 PULSE(0 {vdd} 25n 5n 5n {T/2-45n} {T})
Rp1d p1ds phi1d 200
Vp1db p1dbs 0 PULSE({vdd} 0 25n 5n 5n {T/2-45n} {T})
Rp1db p1dbs phi1db 200
Vp2 p2s 0 PULSE(0 {vdd} {T/2+20n} 5n 5n {T/2-45n} {T})
Rp2 p2s phi2 200
Vp2b p2bs 0 PULSE({vdd} 0 {T/2+20n} 5n 5n {T/2-45n} {T})
Rp2b p2bs phi2b 200
Vp2d p2ds 0 PULSE(0 {vdd} {T/2+25n} 5n 5n {T/2-45n} {T})
Rp2d p2ds phi2d 200
Vp2db p2dbs 0 PULSE({vdd} 0 {T/2+25n} 5n 5n {T/2-45n} {T})
Rp2db p2dbs phi2db 200
* rst high for cycles 1-2, released 8 ns before cycle 3
Vrst rsts 0 PWL(0 {vdd} {2*T-8n} {vdd} {2*T-3n} 0)
Rrst rsts rst 200
* bs: 0 until cycle 4, then 1 in even cycles
Vbs bss 0 PULSE(0 {vdd} {3*T-8n} 5n 5n {T-5n} {2*T})
Rbs bss bs 200
Vbsb bsbs 0 PULSE({vdd} 0 {3*T-8n} 5n 5n {T-5n} {2*T})
Rbsb bsbs bsb 200
* x1 = +/-0.32 V (0.16 V a side about vcmo, INT1's largest swing in the step runs), its sign
* changed at phi2d's rise of every second cycle from cycle 4, as OTA1 moves it. Evidence: the
* whole circuit (benches/cost.toml's cost, 40 cycles at tt_1p20V_27C, every drawn leaf cell
* extracted; x1p/x1n and the phases read from its transient):
* - x1 moves once a cycle, at phi2d's rise: DAC1's bottom plates (and the trim's) swap
*   reference on ea/eb in phi2d while their top plates sit on the summing nodes (phi2). At
*   phi1d's rise the same plates swap with their top plates on vcmi, so nothing reaches x1.
*   The jump is 108 mV differential (54 mV a side) a packet; C_s2 then holds vcmo with its x1
*   switch open, and samples x1 a phase later, in phi1d.
* - its shape a side, averaged over 16 edges (ramp removed): flat for 25 ns after phi2d's rise,
*   then 24 / 51 / 69 / 81 / 93 / 98.6% at 60 / 90 / 120 / 150 / 210 / 300 ns; within 1% at
*   315 ns and 0.1% at 445 ns. A 30 ns edge 25 ns after phi2d's rise into a 66 ns RC fits it
*   (1.2% rms). OTA1's slowest unity gain (2.13 MHz at ss_1p08V_85C against 2.57 at typical,
*   pm1) makes that 80 ns: the stand-in's RC below.
* - at phi1d's rise C_s2's plates (at vcmo) join x1 and pull each side 4-8% of its level
*   towards vcmo within 5-60 ns; OTA1 restores it in 0.1-0.2 us. The stand-in's 6.5 pF takes
*   the same charge share (0.5 pF into 7 pF), and its RC restores it: that move lies inside
*   C_s2's sampling phase and counts in its settling time, as OTA1's does in the product.
* - between the edges x1 ramps with the input current, 1.5 mV/us differential at the offset's
*   5 nA (9 mV/us a side at the 60 nA full input). The plate follows a ramp a time constant
*   late (at most 0.14 us): it samples x1 as it was that much before phi1d falls, a shift of
*   the sampling instant on a continuous-time integrator's output, not a settling error. The
*   stand-in holds x1 flat between the edges so that the 0.1% reads the settling alone.
* Source impedance: 12 kOhm into 6.5 pF (78 ns), from PULSE sources with 30 ns edges starting
* 25 ns after phi2d's rise (phi2d from T/2 + 25n).
Vx1p x1ps 0 PULSE({vdd/2+0.16} {vdd/2-0.16} {3.5*T+50n} 30n 30n {2*T-30n} {4*T})
Rx1p x1ps x1p 12k
Cx1p x1p 0 6.5p
Vx1n x1ns 0 PULSE({vdd/2-0.16} {vdd/2+0.16} {3.5*T+50n} 30n 30n {2*T-30n} {4*T})
Rx1n x1ns x1n 12k
Cx1n x1n 0 6.5p

* DAC2's reference enables from the product's driver, as at the top level (cells/stiloop.spice),
* with the enable lines' wire (15 fF each)
XDD bs bsb phi1d phi2d ea eab eb ebb vdd 0 dacdrv
Cwea ea 0 15f
Cweab eab 0 15f
Cweb eb 0 15f
Cwebb ebb 0 15f
XI2 x1p x1n x2p x2n vrefp vrefn vcmo ib2 ea eab eb ebb phi1 phi1b phi1d phi1db phi2 phi2b phi2d
+ phi2db rst vdd 0 int2
* comparator strobe: rises at kT - 9n (phi2d has fallen by kT - 10n), falls at kT + T/2 - 15n
* with phi1d; held low through rst and the phi2 after it, as clkgen holds it (first strobe at
* 3T - 9n)
Vphc phcs 0 PULSE(0 {vdd} {3*T-9n} 1n 1n {T/2-7n} {T})
Rphc phcs phic 200
* the comparator and its next stage
XK x2p x2n phic q qb vdd 0 comp
XQ q qb phi1d phi2d qea qeab qeb qebb vdd 0 dacdrv
Cqea qea 0 15f
Cqeab qeab 0 15f
Cqeb qeb 0 15f
Cqebb qebb 0 15f
* the comparator's SR latch starts from a defined state (q low), its StrongARM precharged
.nodeset v(q)=0 v(qb)={vdd} v(xk.on)={vdd} v(xk.op)={vdd} v(xk.dn)={vdd} v(xk.dp)={vdd}
* an aid to the operating point: at t = 0 both phases are low, so the top plates of C_s2 and
* C_r2 float between open switches, as does the comparator's tail; at ss_1p08V_m40C Newton and
* its steppings failed (the stand-in deck reached a point only through ngspice's transient
* start, and with the comparator that failed too). 1 TOhm from every node to ground: at most
* 1 pA a node, 4 uV a cycle on 1 pF, against figures of 0.1 mV and up
.option rshunt=1e12


.control
save v(x1p) v(x1n) v(vcmo) v(vrefp) v(vrefn) v(xi2.xnet.bsa) v(xi2.xnet.bsb2) v(xi2.xnet.bra) v(xi2.xnet.brb)
* the transient's own start (its first step at tran's 2 ns) failed at tt_1p20V_27C with "timestep
* too small" on vcmo; optran reaches the point through a transient of its own with a 1 ns step
* over 10 us, all sources held at their t = 0 values
optran 0 0 0 1n 10u 0
tran 2n 39.0625u 0 10n
* uniform 2 ns samples, so that a time is an index
linearize v(x1p) v(x1n) v(vcmo) v(vrefp) v(vrefn) v(xi2.xnet.bsa) v(xi2.xnet.bsb2) v(xi2.xnet.bra) v(xi2.xnet.brb)
let tp = 3.90625e-6
let dt = 2e-9
let npts = length(v(vcmo))
let ea = v(xi2.xnet.bsa)
let eb = v(xi2.xnet.bsb2)
let da = v(xi2.xnet.bra)
let db = v(xi2.xnet.brb)
let s2t = 0
let s2e = 0
let s2m = 1
let drt = 0
let dre = 0
let drm = 1
let drn = 0
let k = 3
while k <= 10
  let ph = 0
  while ph <= 1
    * phi1d (ph 0) rises from (k-1)T + 25n and falls at (k-1)T + T/2 - 15n; phi2d T/2 later;
    * the window from 1 ns before the rise to 2 ns before the top plate's switch (phi1, phi2)
    * starts to open, whose charge then kicks the floating plate
    let i0 = floor(((k-1)*tp + ph*tp/2 + 24e-9)/dt + 0.5)
    let i1 = floor(((k-1)*tp + ph*tp/2 + tp/2 - 22e-9)/dt + 0.5)
    if i1 > npts - 1
      let i1 = npts - 1
    end
    let idx = vector(i1 - i0 + 1)
    let pl = 0
    while pl <= 3
      * the plate and its target in this phase
      if pl = 0
        let w = ea[i0,i1] - v(vcmo)[i0,i1]
        if ph = 0
          let w = ea[i0,i1] - v(x1n)[i0,i1]
        end
      end
      if pl = 1
        let w = eb[i0,i1] - v(vcmo)[i0,i1]
        if ph = 0
          let w = eb[i0,i1] - v(x1p)[i0,i1]
        end
      end
      if pl = 2
        let wp = da[i0,i1] - v(vrefp)[i0,i1]
        let wn = da[i0,i1] - v(vrefn)[i0,i1]
      end
      if pl = 3
        let wp = db[i0,i1] - v(vrefp)[i0,i1]
        let wn = db[i0,i1] - v(vrefn)[i0,i1]
      end
      if pl >= 2
        let w = wp
        if abs(wn[i1-i0]) < abs(wp[i1-i0])
          let w = wn
        end
      end
      * the step: the error 1 ns before the switch starts to close (phi1d/phi2d rise from 25 ns)
      let st = abs(w[0])
      let ov = abs(w) gt (1e-3*st)
      let tset = vecmax(ov*idx)*dt*1e6
      let eend = abs(w[i1-i0])/st*1e6
      if pl <= 1
        if tset > s2t
          let s2t = tset
        end
        if eend > s2e
          let s2e = eend
        end
        if st < s2m
          let s2m = st
        end
      else
        * a DAC2 plate whose enable keeps the reference of the phase before takes no step
        if st > 0.05
          let drn = drn + 1
          if tset > drt
            let drt = tset
          end
          if eend > dre
            let dre = eend
          end
          if st < drm
            let drm = st
          end
        end
      end
      let pl = pl + 1
    end
    let ph = ph + 1
  end
  let k = k + 1
end
let s2_settle_us = s2t
let dac2_settle_us = drt
let s2_end_err_ppm = s2e
let dac2_end_err_ppm = dre
let s2_step_min_mv = 1000*s2m
let dac2_step_min_mv = 1000*drm
let dac2_phases = drn
* a run that stopped early leaves too few samples
if npts > floor(10*tp/dt) - 2
  echo "s2_settle_us = $&s2_settle_us"
  echo "dac2_settle_us = $&dac2_settle_us"
  echo "s2_end_err_ppm = $&s2_end_err_ppm"
  echo "dac2_end_err_ppm = $&dac2_end_err_ppm"
  echo "s2_step_min_mv = $&s2_step_min_mv"
  echo "dac2_step_min_mv = $&dac2_step_min_mv"
  echo "dac2_phases = $&dac2_phases"
else
  echo "int2_settle: the transient stopped early"
end
.endc
.end
