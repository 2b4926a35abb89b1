tgate_char: switch on-resistance and charge injection; dacdrv enables never overlapping
* 1. R_on of one tgate, fully on (en at vdd, enb at 0 through 100 Ohm), for signal levels 0.15 to
*    1.0 V in 50 mV steps with 10 mV across it: ron_max_kohm (worst level, at ron_max_at_v),
*    ron_0p3_kohm (vcmi).
* 2. Charge injection: one tgate from a 0.3 V reference (100 Ohm) onto 1 pF (the 1 pF is the
*    stated test load) opens; en and enb come from kit inverters driven by a clock through
*    200 Ohm with 5 ns edges (en falls one inverter ahead of enb rising, as in clkgen).
*    q_inj_fc = 1 pF x (v after opening - v before), signed: charge delivered to the 1 pF.
* 3. dacdrv driven by clkgen (from clk through 200 Ohm, 5 ns edges), bs toggling every cycle in
*    the gap before phi1, as the comparator does; ea/eb each load two tgates (the DAC switches).
*    dacdrv_overlap_mv: highest min(ea, eb) and min(vdd - eab, vdd - ebb) over two cycles
*    (0 means the two references' switches are never on together).
.include cells/tgate.spice
.include cells/inv.spice
.include cells/nand2.spice
.include cells/dacdrv.spice
.include cells/clkgen.spice
.param ts=3.90625u
Vdd vdd 0 {vdd}
* --- 1: on-resistance ---
Vens ens 0 {vdd}
Renr ens enr 100
Venbs enbs 0 0
Renbr enbs enbr 100
Va ra 0 0.6
Vb rb 0 0.59
XR ra rb enr enbr vdd 0 tgate
* --- 2: charge injection ---
Vck cks 0 PULSE(0 {vdd} 100n 5n 5n 400n 1u)
Rck cks ck 200
XIE1 ck enbq vdd 0 inv
XIE2 enbq enq vdd 0 inv
Vref refs 0 0.3
Rref refs ref 100
XQ ref cq enbq enq vdd 0 tgate
Cq cq 0 1p
* --- 3: dacdrv with clkgen ---
Vclk clks 0 PULSE(0 {vdd} 0.5u 5n 5n {ts/2-5n} {ts})
Rclk clks clk 200
Vrst rst 0 0
XG clk rst phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db phic vdd 0 clkgen
* clkgen outputs' other loads: 150 fF each (MIM 10u x 10u), phic 20 fF
XL1 phi1 0 cap_cmim w=10u l=10u
XL2 phi1b 0 cap_cmim w=10u l=10u
XL3 phi1d 0 cap_cmim w=10u l=10u
XL4 phi1db 0 cap_cmim w=10u l=10u
XL5 phi2 0 cap_cmim w=10u l=10u
XL6 phi2b 0 cap_cmim w=10u l=10u
XL7 phi2d 0 cap_cmim w=10u l=10u
XL8 phi2db 0 cap_cmim w=10u l=10u
XL9 phic 0 cap_cmim w=3.5u l=3.5u
* bs: toggles 12 ns after each clk rise (after phic rises, before phi1d), through 200 Ohm
Vbs bss 0 PULSE(0 {vdd} {0.5u+12n} 2n 2n {ts-2n} {2*ts})
Rbs bss bsr 200
XIB1 bsr bsb vdd 0 inv
XIB2 bsb bs vdd 0 inv
XD bs bsb phi1d phi2d ea eab eb ebb vdd 0 dacdrv
* the DAC switches that the enables drive: two tgates each, a side's reference to its cap
Vrp vrps 0 {vdd/2+0.3}
Rrp vrps vrefp 100
Vrn vrns 0 {vdd/2-0.3}
Rrn vrns vrefn 100
XSA1 vrefp bpp ea eab vdd 0 tgate
XSB1 vrefn bpp eb ebb vdd 0 tgate
XSA2 vrefn bpn ea eab vdd 0 tgate
XSB2 vrefp bpn eb ebb vdd 0 tgate
XCP bpp 0 cap_cmim w=19.7u l=19.7u
XCN bpn 0 cap_cmim w=19.7u l=19.7u
.option method=gear reltol=1e-4
.control
* 1: on-resistance sweep
let rmax = 0
let vmax = 0
let r03 = 0
let vv = 0.15
while vv lt 1.001
  alter Va dc = vv
  alter Vb dc = vv - 0.01
  op
  let r = 0.01/(-i(Va))
  if r gt rmax
    let rmax = r
    let vmax = vv
  end
  if abs(vv - 0.3) lt 0.001
    let r03 = r
  end
  let vv = vv + 0.05
end
let ron_max_kohm = rmax/1e3
let ron_0p3_kohm = r03/1e3
echo "ron_max_kohm = $&ron_max_kohm"
echo "ron_0p3_kohm = $&ron_0p3_kohm"
echo "ron_max_at_v = $&vmax"
* 2 and 3: one transient of two clock cycles
save v(vdd) v(cq) v(ck) v(ea) v(eab) v(eb) v(ebb) v(phi1d) v(phi2d)
tran 0.05n 8.4u 0 0.5n
let vdv = 0
meas tran vdv find v(vdd) at=10n
* the injection switch opens as ck rises (en falls) at 100 ns; read 50 ns before and 300 ns after
let vq0 = -1
let vq1 = -1
meas tran vq0 find v(cq) at=50n
meas tran vq1 find v(cq) at=400n
let q_inj_fc = (vq1 - vq0)*1e-12*1e15
let ok = (vq0 gt 0) & (vq1 gt 0)
* overlap of the enables over two clock cycles
let mn = (v(ea) + v(eb) - abs(v(ea) - v(eb)))/2
let mp = ((vdv - v(eab)) + (vdv - v(ebb)) - abs(v(eab) - v(ebb)))/2
let o1 = 1
let o2 = 1
meas tran o1 max mn from=0.4u to=8.4u
meas tran o2 max mp from=0.4u to=8.4u
let ov = o1
if o2 gt ov
  let ov = o2
end
let dacdrv_overlap_mv = ov*1e3
* and that the enables did switch: ea high at some time, eb high at another
let eah = 0
let ebh = 0
meas tran eah max v(ea) from=0.4u to=8.4u
meas tran ebh max v(eb) from=0.4u to=8.4u
let ok = ok & (eah gt 0.9*vdv) & (ebh gt 0.9*vdv)
if ok
  echo "q_inj_fc = $&q_inj_fc"
  echo "dacdrv_overlap_mv = $&dacdrv_overlap_mv"
else
  echo "a measure failed (the injection node or an enable did not switch)"
  echo "tgate_ok = 0"
end
shell date
.endc
.end
