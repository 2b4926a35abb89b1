char_comp: the comparator's threshold after a decision of each sign (offset and hysteresis)
* The model's block run of the comparator (model/modulator.py: y = sgn(x2 - v_os + h y_last)).
* Two copies of the comparator (cells/comp.spice), each loaded as at the top level (the bs gate
* and a dacdrv with its lines' wire), inputs at vcmo through 1 kOhm with 1 pF to vss as for INT2's
* output (comp_char's source). Each run strobes twice (phic through 200 Ohm, 1 ns edges, high
* 2-11 ns and 202-211 ns): the first strobe decides +60 mV in copy A (a 1) and -60 mV in copy B
* (a 0); the inputs then move to the test difference (Vosa, Vosb) at 100 ns and the second strobe
* decides it; q is read at 214 ns. A binary search of 9 runs over +/-32 mV (0.125 mV at the end),
* one search a copy in the same runs, finds each copy's threshold: thr_after1_mv (A), after0_mv
* (B). The model takes v_os = their mean and h = (after0 - after1) / 2.
* The precharge between the strobes is 190 ns: with 10 ns the comparator kept +/-3.0 mV of its
* last decision (tt_1p20V_27C), with 48, 98 and 190 ns none (under the search's 0.125 mV); in the
* loop it precharges through phi2, about 1.9 us. Largest time step 1 ns: the same thresholds as
* at 20 ps (190 ns precharge, tt_1p20V_27C) in 7 s of CPU against 108 s; the gear solver's
* truncation error shortens the steps through each regeneration
* (docs/design-notes/model.md).
.param vd=60m
Vdd vdd 0 {vdd}
Vddl vddl 0 {vdd}
* copy A: +vd (60 mV, about nine offset sigmas of the comparator) before 100 ns, then Vosa
Vpa pa 0 PWL(0 {vdd/2+vd/2} 100n {vdd/2+vd/2} 101n {vdd/2})
Vna na 0 PWL(0 {vdd/2-vd/2} 100n {vdd/2-vd/2} 101n {vdd/2})
Vosa pa1 pa 0
Rpa pa1 ina_p 1k
Rna na ina_n 1k
Cpa ina_p 0 1p
Cna ina_n 0 1p
* copy B: -vd before 100 ns, then Vosb
Vpb pb 0 PWL(0 {vdd/2-vd/2} 100n {vdd/2-vd/2} 101n {vdd/2})
Vnb nb 0 PWL(0 {vdd/2+vd/2} 100n {vdd/2+vd/2} 101n {vdd/2})
Vosb pb1 pb 0
Rpb pb1 inb_p 1k
Rnb nb inb_n 1k
Cpb inb_p 0 1p
Cnb inb_n 0 1p
* strobe
Vphc phcs 0 PULSE(0 {vdd} 2n 1n 1n 8n 200n)
Rphc phcs phic 200
XCA ina_p ina_n phic qa qba vdd 0 comp
XCB inb_p inb_n phic qb qbb vdd 0 comp
* loads: the bs gate's input (a nand2 with its other input high) and a dacdrv with 15 fF a line
XGA qa vddl bsba vddl 0 nand2
XDA qa qba 0 0 ea1 eab1 eb1 ebb1 vddl 0 dacdrv
XGB qb vddl bsbb vddl 0 nand2
XDB qb qbb 0 0 ea2 eab2 eb2 ebb2 vddl 0 dacdrv
Cwla ea1 0 15f
Cwlb ea2 0 15f
Cwqa qa 0 2f
Cwqb qb 0 2f
* start the SR latches from a defined state
.ic v(qa)=0 v(qba)={vdd} v(qb)=0 v(qbb)={vdd}
.csparam vddc={vdd}
.option method=gear reltol=1e-4
.control
set num_threads=1
save qa qb phic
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
  alter Vosa dc = $amid
  alter Vosb dc = $bmid
  tran 5p 215n 0 1n
  let qas = -1
  let qbs = -1
  meas tran qas find v(qa) at = 214n
  meas tran qbs find v(qb) at = 214n
  let qa1 = -1
  let qb1 = -1
  meas tran qa1 find v(qa) at = 13n
  meas tran qb1 find v(qb) at = 13n
  if qa1 lt $vhalf
    let pre_bad = pre_bad + 1
  end
  if qb1 gt $vhalf
    let pre_bad = pre_bad + 1
  end
  if qas gt $vhalf
    set ahi = $amid
  else
    set alo = $amid
  end
  if qbs gt $vhalf
    set bhi = $bmid
  else
    set blo = $bmid
  end
end
let tha = 1000 * ($alo + $ahi) / 2
let thb = 1000 * ($blo + $bhi) / 2
echo "thr_after1_mv = $&tha"
echo "thr_after0_mv = $&thb"
* the first strobes that did not decide their +/-60 mV as set (must be 0)
echo "pre_wrong = $&pre_bad"
.endc
.end
