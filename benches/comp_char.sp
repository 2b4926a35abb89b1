comp_char: StrongARM comparator, decision time, sign, kickback and supply current
* Inputs stand in for INT2's output: each through 1 kOhm with 1 pF to vss, at vcmo = vdd/2,
* +1 mV / -1 mV / +1 mV / -1 mV of difference in four strobes (the value changes
* while phic is low). phic comes from a unit inverter (clkgen's last stage), whose input is a
* 5 ns-edged source through 200 Ohm and a second unit inverter; it is high 1.98 us a cycle (the
* non-overlap gap plus phi1), as from clkgen. Under signoff/comp.toml the comparator is its
* extraction (the drawn cell); under benches/blocks.toml its schematic. Load on q and qb: two dacdrv instances and an
* inverter for the top level's rst gate, on their own supply so that idd is the comparator's.
* The offset is measured first; the four decision strobes then have 1 mV of overdrive either
* side of it (with the kit's mismatch the offset is several mV).
* Figures: t_decide_ns (phic rising through vdd/2 to q through vdd/2, worst of the four),
* ok_pos and ok_neg (q after each +1 mV and -1 mV strobe), kickback_mv (largest excursion of
* either input from its source), kickback_dm_mv (of the difference), idd_ua (average over 3 cycles),
* offset_mv (input difference at which q flips: a 12-step binary search over +/-50 mV, one
* strobe a step; the kit's mismatch draws it under signoff sim --samples N).
.include cells/comp.spice
.include cells/nand2.spice
.include cells/inv.spice
.include cells/dacdrv.spice
.param ts=3.90625u vd=1m
Vdd vdd 0 {vdd}
Vddl vddl 0 {vdd}
* input sources: vcmo +/- vd/2; the sign changes at 100, 200 and 300 ns (phic low)
Vsp sp 0 PWL(0 {vdd/2+vd/2} 100n {vdd/2+vd/2} 101n {vdd/2-vd/2} 200n {vdd/2-vd/2}
+ 201n {vdd/2+vd/2} 300n {vdd/2+vd/2} 301n {vdd/2-vd/2})
Vsn sn 0 PWL(0 {vdd/2-vd/2} 100n {vdd/2-vd/2} 101n {vdd/2+vd/2} 200n {vdd/2+vd/2}
+ 201n {vdd/2-vd/2} 300n {vdd/2-vd/2} 301n {vdd/2+vd/2})
* Vos: a DC step in series with the p input, for the offset search (0 elsewhere)
Vos sp1 sp 0
Rsp sp1 inp 1k
Rsn sn inn 1k
Cinp inp 0 1p
Cinn inn 0 1p
* strobe: 200 Ohm, 5 ns edges, through the two inverters. First run: four strobes 100 ns apart (40 ns high), each 50 ns
* after an input change, on a 10 ps time step (a 1 mV decision needs it: on a 1 ns step the
* solver's error decided the sign). Second run: the same strobe at 256 kHz, high 1.98 us a
* cycle (the non-overlap gap plus phi1, as from clkgen), for the supply current.
Vphc phcs 0 PULSE(0 {vdd} 50n 5n 5n 40n 100n)
Rphc phcs phcd 200
* phic's edge is a real gate's: the strobe source drives two unit inverters (cells/inv.spice),
* the second as clkgen's last stage (XIPC) drives phic, on the loads' supply so that idd stays
* the comparator's
XIP1 phcd phcb vddl 0 inv
XIP2 phcb phic vddl 0 inv
XC inp inn phic q qb vdd 0 comp
* load: two dacdrv (bs = q, bsb = qb) and the rst gate's input (an inverter), clocks parked low
XL1 q qb 0 0 ea1 eab1 eb1 ebb1 vddl 0 dacdrv
XL2 q qb 0 0 ea2 eab2 eb2 ebb2 vddl 0 dacdrv
XL3 q qr vddl 0 inv
Cwq q 0 5f
Cwqb qb 0 5f
* start the SR latch from a defined state (q = 0)
.ic v(q)=0 v(qb)={vdd}
.csparam vddc={vdd}
.option method=gear reltol=1e-4
.control
save v(vdd) v(inp) v(inn) v(sp) v(sn) v(phic) v(q) v(qb) i(Vdd)
let vdv = vddc
let hv = vdv/2
set vddv = "$&vdv"
* offset: binary search on the input difference vd + Vos, one strobe (at 5 ns) a step; the
* search state lives in shell variables, since each tran opens a new plot
set vlo = -0.05
set vhi = 0.05
set vhalf = "$&hv"
let kstep = 0
alter @Vphc[pulse] = [ 0 $vddv 5n 5n 5n 40n 100n ]
repeat 12
  let mid = ($vlo + $vhi)/2
  set vmid = "$&mid"
  alter Vos dc = $vmid
  tran 5p 20n 0 10p
  let qs = -1
  meas tran qs find v(q) at=19n
  if qs gt $vhalf
    set vhi = $vmid
  else
    set vlo = $vmid
  end
end
let vth = ($vlo + $vhi)/2 + 1m
set vthr = "$&vth"
let offset_mv = vth*1e3
echo "offset_mv = $&offset_mv"
* decision runs: 1 mV of overdrive either side of the measured threshold (Vos = threshold, on
* top of the PWL's own +/-1 mV, so the inputs' difference is threshold +/- 1 mV)
let vosd = vth
set vosv = "$&vosd"
alter Vos dc = $vosv
alter @Vphc[pulse] = [ 0 $vddv 50n 5n 5n 40n 100n ]
tran 5p 400n 0 10p
let hv = $vhalf
* decision time of each strobe (q rises after +1 mV, falls after -1 mV)
let t1 = -1
let t2 = -1
let t3 = -1
let t4 = -1
meas tran t1 trig v(phic) val=hv rise=1 targ v(q) val=hv rise=1
meas tran t2 trig v(phic) val=hv rise=2 targ v(q) val=hv fall=1
meas tran t3 trig v(phic) val=hv rise=3 targ v(q) val=hv rise=2
meas tran t4 trig v(phic) val=hv rise=4 targ v(q) val=hv fall=2
let meas_ok = (t1 gt 0) & (t2 gt 0) & (t3 gt 0) & (t4 gt 0) & (t1 lt 40n) & (t2 lt 40n) & (t3 lt 40n) & (t4 lt 40n)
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
* sign: q sampled 30 ns after each strobe
let q1 = -1
let q2 = -1
let q3 = -1
let q4 = -1
meas tran q1 find v(q) at=85n
meas tran q2 find v(q) at=185n
meas tran q3 find v(q) at=285n
meas tran q4 find v(q) at=385n
let ok_pos = (q1 gt hv) & (q3 gt hv)
let ok_neg = (q2 lt hv) & (q4 lt hv) & (q2 gt -0.5) & (q4 gt -0.5)
* kickback: excursion of each input from its source, and of the difference
let dpk = v(inp) - v(sp) - $vosv
let dnk = v(inn) - v(sn)
let vdif = v(inp) - v(inn) - v(sp) + v(sn) - $vosv
let kp1 = 1
let kp2 = 1
let kn1 = 1
let kn2 = 1
let kd1 = 1
let kd2 = 1
meas tran kp1 max dpk from=20n to=400n
meas tran kp2 min dpk from=20n to=400n
meas tran kn1 max dnk from=20n to=400n
meas tran kn2 min dnk from=20n to=400n
meas tran kd1 max vdif from=20n to=400n
meas tran kd2 min vdif from=20n to=400n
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
if meas_ok
  echo "t_decide_ns = $&t_decide_ns"
else
  echo "a decision-time measure failed (q did not cross vdd/2 within 40 ns of a strobe)"
  echo "t_decide_ns = 1000"
end
echo "ok_pos = $&ok_pos"
echo "ok_neg = $&ok_neg"
echo "kickback_mv = $&kickback_mv"
echo "kickback_dm_mv = $&kickback_dm_mv"
alter Vos dc = 0
* second run: strobe at 256 kHz, average supply current over cycles 2 to 4
alter @Vphc[pulse] = [ 0 $vddv 0.5u 5n 5n 1.98u 3.90625u ]
tran 1n 15.7u 0 5n
let ia = 0
meas tran ia avg i(Vdd) from=3.90625u to=15.625u
let idd_ua = -ia * 1e6
echo "idd_ua = $&idd_ua"
shell date
.endc
.end
