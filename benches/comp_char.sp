comp_char: StrongARM comparator, decision time, sign, kickback and supply current
* Inputs stand in for INT2's output: each through 1 kOhm with 1 pF to vss, at vcmo = vdd/2,
* +1 mV / -1 mV / +1 mV / -1 mV of difference in four strobes at 256 kHz (the value changes
* while phic is low). phic comes through 200 Ohm with 5 ns edges and is high 1.98 us a cycle
* (the non-overlap gap plus phi1), as from clkgen. Load on q and qb: two dacdrv instances and an
* inverter for the top level's rst gate, on their own supply so that idd is the comparator's.
* Figures: t_decide_ns (phic rising through vdd/2 to q through vdd/2, worst of the four),
* ok_pos and ok_neg (q after each +1 mV and -1 mV strobe), kickback_mv (largest excursion of
* either input from its source), kickback_dm_mv (of the difference), idd_ua (average over 3 cycles).
.include cells/comp.spice
.include cells/nand2.spice
.include cells/inv.spice
.include cells/dacdrv.spice
.param ts=3.90625u vd=1m
Vdd vdd 0 {vdd}
Vddl vddl 0 {vdd}
* input sources: vcmo +/- vd/2, sign changing at 3.4 us into each cycle (phic low)
Vsp sp 0 PWL(0 {vdd/2+vd/2} 3.40u {vdd/2+vd/2} 3.41u {vdd/2-vd/2} 7.31u {vdd/2-vd/2}
+ 7.32u {vdd/2+vd/2} 11.21u {vdd/2+vd/2} 11.22u {vdd/2-vd/2})
Vsn sn 0 PWL(0 {vdd/2-vd/2} 3.40u {vdd/2-vd/2} 3.41u {vdd/2+vd/2} 7.31u {vdd/2+vd/2}
+ 7.32u {vdd/2-vd/2} 11.21u {vdd/2-vd/2} 11.22u {vdd/2+vd/2})
Rsp sp inp 1k
Rsn sn inn 1k
Cinp inp 0 1p
Cinn inn 0 1p
* strobe: 200 Ohm, 5 ns edges, first rise at 0.5 us
Vphc phcs 0 PULSE(0 {vdd} 0.5u 5n 5n 1.98u {ts})
Rphc phcs phic 200
XC inp inn phic q qb vdd 0 comp
* load: two dacdrv (bs = q, bsb = qb) and the rst gate's input (an inverter), clocks parked low
XL1 q qb 0 0 ea1 eab1 eb1 ebb1 vddl 0 dacdrv
XL2 q qb 0 0 ea2 eab2 eb2 ebb2 vddl 0 dacdrv
XL3 q qr vddl 0 inv
Cwq q 0 5f
Cwqb qb 0 5f
* start the SR latch from a defined state (q = 0)
.ic v(q)=0 v(qb)={vdd}
.option method=gear reltol=1e-4
.control
save v(vdd) v(inp) v(inn) v(sp) v(sn) v(phic) v(q) v(qb) i(Vdd)
tran 0.2n 15.7u 0 1n
let vdv = 0
meas tran vdv find v(vdd) at=10n
let hv = vdv/2
* decision time of each strobe (q rises after +1 mV, falls after -1 mV)
let t1 = -1
let t2 = -1
let t3 = -1
let t4 = -1
meas tran t1 trig v(phic) val=hv rise=1 targ v(q) val=hv rise=1
meas tran t2 trig v(phic) val=hv rise=2 targ v(q) val=hv fall=1
meas tran t3 trig v(phic) val=hv rise=3 targ v(q) val=hv rise=2
meas tran t4 trig v(phic) val=hv rise=4 targ v(q) val=hv fall=2
let meas_ok = (t1 gt 0) & (t2 gt 0) & (t3 gt 0) & (t4 gt 0)
let tdec = t1
if t2 gt tdec
  let tdec = t2
end
if t3 gt tdec
  let tdec = t3
end
if t4 gt tdec
  let tdec = t4
end
let t_decide_ns = tdec * 1e9
* sign: q sampled 1 us after each strobe
let q1 = -1
let q2 = -1
let q3 = -1
let q4 = -1
meas tran q1 find v(q) at=1.5u
meas tran q2 find v(q) at=5.40625u
meas tran q3 find v(q) at=9.3125u
meas tran q4 find v(q) at=13.21875u
let ok_pos = (q1 gt hv) & (q3 gt hv)
let ok_neg = (q2 lt hv) & (q4 lt hv) & (q2 gt -0.5) & (q4 gt -0.5)
* kickback: excursion of each input from its source, and of the difference
let kp1 = 1
let kp2 = 1
let kn1 = 1
let kn2 = 1
let kd1 = 1
let kd2 = 1
let dpk = v(inp) - v(sp)
let dnk = v(inn) - v(sn)
meas tran kp1 max dpk from=0.3u to=15.7u
meas tran kp2 min dpk from=0.3u to=15.7u
meas tran kn1 max dnk from=0.3u to=15.7u
meas tran kn2 min dnk from=0.3u to=15.7u
let vdif = v(inp) - v(inn) - v(sp) + v(sn)
meas tran kd1 max vdif from=0.3u to=15.7u
meas tran kd2 min vdif from=0.3u to=15.7u
let kk = abs(kp1)
if abs(kp2) gt kk
  let kk = abs(kp2)
end
if abs(kn1) gt kk
  let kk = abs(kn1)
end
if abs(kn2) gt kk
  let kk = abs(kn2)
end
let kickback_mv = kk * 1e3
let kd = abs(kd1)
if abs(kd2) gt kd
  let kd = abs(kd2)
end
let kickback_dm_mv = kd * 1e3
* average supply current over cycles 2 to 4 (three strobes)
let ia = 0
meas tran ia avg i(Vdd) from=3.90625u to=15.625u
let idd_ua = -ia * 1e6
if meas_ok
  echo "t_decide_ns = $&t_decide_ns"
else
  echo "a decision-time measure failed (q did not cross vdd/2 after a strobe)"
  echo "t_decide_ns = 1000"
end
echo "ok_pos = $&ok_pos"
echo "ok_neg = $&ok_neg"
echo "kickback_mv = $&kickback_mv"
echo "kickback_dm_mv = $&kickback_dm_mv"
echo "idd_ua = $&idd_ua"
shell date
.endc
.end
