char_comp: the comparator's threshold after a decision of each sign (offset and hysteresis)
* The model's block run of the comparator (model/modulator.py: y = sgn(x2 - v_os + h y_last)).
* One comparator (cells/comp.spice), loaded as at the top level (the bs gate and a dacdrv with
* its lines' wire), its inputs at vcmo through 1 kOhm with 1 pF to vss as for INT2's output
* (comp_char's source). Both thresholds on the one instance, so that under mismatch the offset
* and the hysteresis are one comparator's (design review M2: two copies made the hysteresis of
* their offsets' difference). Each run strobes four times (phic through 200 Ohm, 1 ns edges,
* high 8 ns from 2, 202, 232 and 432 ns):
*   2 ns    set-up: +60 mV (about nine offset sigmas of the comparator) decides a 1
*   202 ns  test: the difference Vos = amid (from 100 ns) decides; q read at 214 ns
*   232 ns  set-up: -60 mV decides a 0
*   432 ns  test: Vos = bmid (from 330 ns) decides; q read at 444 ns
* Vos is a PWL source in series with the p input, rewritten by alter each run. A binary search
* of 9 runs over +/-32 mV (0.125 mV at the end) on each test, both in the same runs, finds
* thr_after1_mv (after the 1) and thr_after0_mv (after the 0). The model takes v_os = their
* mean and h = (after0 - after1) / 2, printed beside them as offset_mv and hyst_mv.
* The precharge between a set-up strobe and its test strobe is 190 ns: with 10 ns the
* comparator kept +/-3.0 mV of its last decision (tt_1p20V_27C), with 48, 98 and 190 ns none
* (under the search's 0.125 mV); in the loop it precharges through phi2, about 1.9 us. The 20 ns
* before the second set-up strobe need not clear the test strobe's decision: 60 mV overrides
* 3 mV, and pre_wrong counts a set-up strobe that did not decide as set. Each test input moves
* 88 ns after its set-up strobe ends. Largest time step 1 ns: the same thresholds as at 20 ps
* (190 ns precharge, tt_1p20V_27C) in 7 s of CPU against 108 s; the gear solver's truncation
* error shortens the steps through each regeneration (docs/design-notes/model.md).
.param vd=60m
Vdd vdd 0 {vdd}
Vddl vddl 0 {vdd}
* +vd before 100 ns, 0 until 215 ns, -vd until 330 ns, then 0 (the tests' Vos on top)
Vp p 0 PWL(0 {vdd/2+vd/2} 100n {vdd/2+vd/2} 101n {vdd/2} 215n {vdd/2} 216n {vdd/2-vd/2}
+ 330n {vdd/2-vd/2} 331n {vdd/2})
Vn n 0 PWL(0 {vdd/2-vd/2} 100n {vdd/2-vd/2} 101n {vdd/2} 215n {vdd/2} 216n {vdd/2+vd/2}
+ 330n {vdd/2+vd/2} 331n {vdd/2})
Vos p1 p PWL(0 0 100n 0 101n 0 215n 0 216n 0 330n 0 331n 0)
Rp p1 in_p 1k
Rn n in_n 1k
Cp in_p 0 1p
Cn in_n 0 1p
* strobe
Vphc phcs 0 PWL(0 0 2n 0 3n {vdd} 11n {vdd} 12n 0 202n 0 203n {vdd} 211n {vdd} 212n 0
+ 232n 0 233n {vdd} 241n {vdd} 242n 0 432n 0 433n {vdd} 441n {vdd} 442n 0)
Rphc phcs phic 200
XC in_p in_n phic q qb vdd 0 comp
* loads: the bs gate's input (a nand2 with its other input high) and a dacdrv with 15 fF a line
XG q vddl bsb vddl 0 nand2
XD q qb 0 0 e1 eb1 e2 eb2 vddl 0 dacdrv
Cwl e1 0 15f
Cwq q 0 2f
* start the SR latch from a defined state
.ic v(q)=0 v(qb)={vdd}
.csparam vddc={vdd}
.option method=gear reltol=1e-4
.control
set num_threads=1
save q phic
let hv = vddc / 2
set vhalf = "$&hv"
set alo = -0.032
set ahi = 0.032
set blo = -0.032
set bhi = 0.032
let pre_bad = 0
repeat 9
  let am = ($alo + $ahi) / 2
  let bm = ($blo + $bhi) / 2
  set amid = "$&am"
  set bmid = "$&bm"
  alter @Vos[pwl] = [ 0 0 100e-9 0 101e-9 $amid 215e-9 $amid 216e-9 0 330e-9 0 331e-9 $bmid ]
  tran 5p 445n 0 1n
  let q1 = -1
  let qa = -1
  let q0 = -1
  let qb = -1
  meas tran q1 find v(q) at = 13n
  meas tran qa find v(q) at = 214n
  meas tran q0 find v(q) at = 244n
  meas tran qb find v(q) at = 444n
  if q1 lt $vhalf
    let pre_bad = pre_bad + 1
  end
  if q0 gt $vhalf
    let pre_bad = pre_bad + 1
  end
  if qa gt $vhalf
    set ahi = $amid
  else
    set alo = $amid
  end
  if qb gt $vhalf
    set bhi = $bmid
  else
    set blo = $bmid
  end
end
let tha = 1000 * ($alo + $ahi) / 2
let thb = 1000 * ($blo + $bhi) / 2
let off = (tha + thb) / 2
let hys = (thb - tha) / 2
echo "thr_after1_mv = $&tha"
echo "thr_after0_mv = $&thb"
echo "offset_mv = $&off"
echo "hyst_mv = $&hys"
* the set-up strobes that did not decide their +/-60 mV as set (must be 0)
echo "pre_wrong = $&pre_bad"
.endc
.end
