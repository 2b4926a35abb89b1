int2_step: INT2 alone, per-cycle step of x2 for x1 = +/-0.1 V and bs alternating
* 4 cycles of rst, then 16 cycles. Clocks and bs from PULSE sources through 200 Ohm with 5 ns
* edges: phi1 from 20 ns to T/2 - 20 ns, phi2 from T/2 + 20 ns to T - 20 ns (a 35 ns gap from the
* end of one fall to the start of the next rise), phi1d/phi2d rise and fall 5 ns after them, bs
* changes 8 ns before each cycle (in the gap where the comparator would decide). bs = 0 in rst and
* in cycle 5, then alternates (bs = 1 in even cycles). x1 = x1p - x1n = +0.1 V in cycles 1-8 and
* 13-16, -0.1 V in 9-12 and 17-20 (changed in mid phi2, as OTA1's output would), from sources
* through 1 kOhm standing in for OTA1; references through 100 Ohm; ib2 5 uA with 10 MOhm. x2 is
* loaded by the comparator (cells/comp.spice), strobed as clkgen strobes it: phic rises 1 ns
* after phi2d has fallen (in the gap before phi1) and falls with phi1d, 1 ns edges through
* 200 Ohm, low through rst; its outputs drive their next stage, a dacdrv with its enable lines'
* wire (bs itself stays on the sources above, so that the pattern is fixed). Cycle k spans
* (k-1)T..kT.
* Figures (x2 = x2p - x2n, differential; step d_k = x2 at the end of phi2 of cycle k less that
* of cycle k-1, cycles 5-20):
*   gain_s2      least-squares coefficient of x1 in d_k (ideal C_s2/C_int2 = 0.5)
*   g_mv         DAC2 step a side: -(1/2) mean(d_k y_k), y = +1 for bs = 1 (ideal 54 mV)
*   step_bs0_mv, step_bs1_mv   mean d_k for x1 = +0.1 V with bs = 0 and bs = 1 (ideal 158, -58)
*   settle_err_mv  largest |x2(end of the next phi1) - x2(end of phi2)|, cycles 8-19: what x2
*                still moves after phi2 opens (incomplete settling plus switch charge)
*   cm_err_mv    largest |(x2p + x2n)/2 - vcmo| from cycle 8 on, over the whole waveform (its
*                peak is a glitch of about 30 ns at the phi2d edge, when C_s2 and C_r2 dump)
*   cm_err_end_mv  the same at the ends of phi2 only (where the comparator reads x2)
*   cm_err_strobe_mv  the largest of it over the 40 ns after each strobe's rise, cycles 8-19
*                (the comparator's kickback)
*   x2_peak_mv   largest |x2p - vcmo| or |x2n - vcmo| at the ends of phi2 (a side)
.include cells/int2.spice
* the comparator, its next stage and their unit gates: cells of the configurations that list
* them (benches/blocks.toml), from these files under signoff/int2.toml, which signs off INT2 alone
.include cells/comp.spice
.include cells/dacdrv.spice
.include cells/inv.spice
.include cells/nand2.spice
.option method=gear reltol=1e-4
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
* rst high for cycles 1-4, released 8 ns before cycle 5
Vrst rsts 0 PWL(0 {vdd} {4*T-8n} {vdd} {4*T-3n} 0)
Rrst rsts rst 200
* bs: 0 until cycle 6, then 1 in even cycles
Vbs bss 0 PULSE(0 {vdd} {5*T-8n} 5n 5n {T-5n} {2*T})
Rbs bss bs 200
Vbsb bsbs 0 PULSE({vdd} 0 {5*T-8n} 5n 5n {T-5n} {2*T})
Rbsb bsbs bsb 200
* x1 = +/-0.1 V, sign changed in mid phi2 of cycles 8, 12, 16
Vx1p x1ps 0 PULSE({vdd/2+0.05} {vdd/2-0.05} {7.75*T} 5n 5n {4*T-5n} {8*T})
Rx1p x1ps x1p 1k
Vx1n x1ns 0 PULSE({vdd/2-0.05} {vdd/2+0.05} {7.75*T} 5n 5n {4*T-5n} {8*T})
Rx1n x1ns x1n 1k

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
* 5T - 9n)
Vphc phcs 0 PULSE(0 {vdd} {5*T-9n} 1n 1n {T/2-7n} {T})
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
save v(x2p) v(x2n) v(vcmo)
tran 2n 78.125u 0 10n
* uniform 2 ns samples, so that a time is an index (no measure lines in the log)
linearize v(x2p) v(x2n) v(vcmo)
let tp = 3.90625e-6
let dt = 2e-9
let vx2 = v(x2p) - v(x2n)
let vcme = (v(x2p) + v(x2n))/2 - v(vcmo)
let vpa = abs(v(x2p) - v(vcmo))
let vna = abs(v(x2n) - v(vcmo))
let npts = length(vx2)
* x2 at the end of phi2 of cycles 4..20 (index k-4), and at the end of the phi1 after it
let x2e = vector(17)
let x2h = vector(17)
let cme = 0
let cmk = 0
let pke = 0
let k = 4
while k <= 20
  let ie = floor((k*tp - 25e-9)/dt + 0.5)
  let ih = floor((k*tp + tp/2 - 25e-9)/dt + 0.5)
  if ih > npts - 1
    let ih = ie
  end
  let x2e[k-4] = vx2[ie]
  let x2h[k-4] = vx2[ih]
  if k >= 8 & k <= 19
    * the comparator's kickback: the CM error over the 40 ns after the strobe rises (kT - 9n)
    let is1 = floor((k*tp - 9e-9)/dt + 0.5)
    let is2 = is1 + 20
    let kwin = abs(vcme[is1,is2])
    if vecmax(kwin) > cmk
      let cmk = vecmax(kwin)
    end
  end
  if k >= 8
    if abs(vcme[ie]) > cme
      let cme = abs(vcme[ie])
    end
    if vpa[ie] > pke
      let pke = vpa[ie]
    end
    if vna[ie] > pke
      let pke = vna[ie]
    end
  end
  let k = k + 1
end
* steps of cycles 5..20; x1 and y of each cycle
let sxd = 0
let sxx = 0
let syd = 0
let s0 = 0
let s1 = 0
let n0 = 0
let n1 = 0
let serr = 0
let k = 5
while k <= 20
  let d = x2e[k-4] - x2e[k-5]
  let grp = floor((k-1)/4)
  let x1k = 0.1
  if grp = 2
    let x1k = -0.1
  end
  if grp = 4
    let x1k = -0.1
  end
  let yk = -1
  if k - 2*floor(k/2) = 0
    let yk = 1
  end
  let sxd = sxd + d*x1k
  let sxx = sxx + x1k*x1k
  let syd = syd + d*yk
  if x1k > 0
    if yk < 0
      let s0 = s0 + d
      let n0 = n0 + 1
    else
      let s1 = s1 + d
      let n1 = n1 + 1
    end
  end
  if k >= 8 & k <= 19
    let e = abs(x2h[k-4] - x2e[k-4])
    if e > serr
      let serr = e
    end
  end
  let k = k + 1
end
let i8 = floor(7*tp/dt)
let iend = npts - 1
let cmw = vcme[i8,iend]
let cmx = vecmax(cmw)
let cmn = vecmin(cmw)
let cm_err_mv = 1000*cmx
if -cmn > cmx
  let cm_err_mv = -1000*cmn
end
let cm_err_end_mv = 1000*cme
let cm_err_strobe_mv = 1000*cmk
let x2_peak_mv = 1000*pke
let gain_s2 = sxd/sxx
let g_mv = -syd/16/2*1000
let step_bs0_mv = s0/n0*1000
let step_bs1_mv = s1/n1*1000
let settle_err_mv = serr*1000
* a run that stopped early leaves too few samples
if npts > floor(20*tp/dt) - 2
  echo "gain_s2 = $&gain_s2"
  echo "g_mv = $&g_mv"
  echo "step_bs0_mv = $&step_bs0_mv"
  echo "step_bs1_mv = $&step_bs1_mv"
  echo "settle_err_mv = $&settle_err_mv"
  echo "cm_err_mv = $&cm_err_mv"
  echo "cm_err_end_mv = $&cm_err_end_mv"
  echo "cm_err_strobe_mv = $&cm_err_strobe_mv"
  echo "x2_peak_mv = $&x2_peak_mv"
else
  echo "int2_step: the transient stopped early"
end
.endc
.end
