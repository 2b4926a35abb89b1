tgate_char: switch on-resistance, leakage and charge injection; dacdrv enables never overlapping
* 1. R_on of one tgate, fully on (en at vdd, enb at 0 through 100 Ohm), for signal levels 0.15 to
*    1.0 V in 50 mV steps with 10 mV across it: ron_max_kohm (worst level, at ron_max_at_v),
*    ron_0p3_kohm (vcmi). The single-device switches at their levels, 10 mV across each: the NMOS
*    switch (cells/nsw.spice) at vcmi and at vrefn (ron_nsw_0p3_kohm, ron_nsw_vrefn_kohm), the
*    PMOS switch (cells/psw.spice) at vrefp (ron_psw_vrefp_kohm).
* 2. Charge injection: one tgate from a 0.3 V reference (100 Ohm) onto 1 pF (the 1 pF is the
*    stated test load) opens; en and enb come from kit inverters driven by a clock through
*    200 Ohm with 5 ns edges (en falls one inverter ahead of enb rising, as in clkgen).
*    q_inj_fc = 1 pF x (v after opening - v before), signed: charge delivered to the 1 pF.
* 3. dacdrv driven by clkgen (from clk through 200 Ohm, 5 ns edges), bs toggling every cycle in
*    the gap before phi1, as the comparator does; ea/eb each load two tgates (the DAC switches).
*    dacdrv_overlap_mv: highest min(ea, eb) and min(vdd - eab, vdd - ebb) over two cycles
*    (0 means the two references' switches are never on together).
* 4. Leakage of one NMOS switch (cells/nsw.spice, 0.7 um) held open (en at 0 through 100 Ohm),
*    the way every summing-node switch of INT1 is held (the DAC1 and trim top-plate switches and
*    the reset switch), and of one unit tgate held open alike (leak_tgate_pa, for comparison):
*    one side on the summing node's level vcmi = 0.3 V, the other side at 0.3 V too, since each
*    of those switches has vcmi or the summing node on its far side. leak_pa: the
*    current that the switch draws from (negative: delivers into) the summing-node side.
*    leak_worst_pa: the NMOS switch's largest magnitude with the far side swept 0 to vdd in 0.1 V
*    steps (a bound, at leak_worst_at_v). Read at every corner; the budget (10 pA at 85 C,
*    architecture section 3) is judged at ss_1p08V_85C. Operating points, so gmin (1e-12 S,
*    0.3 pA at 0.3 V across a junction) bounds the resolution.
* 5. Charge injection into a summing node held by OTA1 (cells/ota1.spice), as in INT1: C_int1
*    (four kit units of 1.625 pF a side) from each summing node to the opposite output, the
*    10 pF detector with 1 GOhm, DAC1's 586 fF cap on each summing node through an NMOS switch
*    (bottom plate on vrefn through another), the lumped trim (403.6 fF a side through an NMOS
*    switch, bottom plate on vtrimn), the summing nodes' 20 fF wire. INT1's reset switches (as in
*    cells/int1.spice: NMOS switches on the summing nodes, eight units' tgates on the outputs)
*    and OTA1's CMFB preset hold sump/sumn at vcmi and the outputs at vcmo until 1 us; OTA1's
*    CMFB is clocked at 256 kHz (phi1 and phi2 from sources through 200 Ohm, 5 ns edges). At
*    4.3 us, 0.3 us into the second cycle's phi1, the p side's DAC1 switch opens (en from a kit
*    inverter from a clock through 200 Ohm, 5 ns edges, as in test 2); the n side's stays on.
*    q_sum_fc = C_int1 (nominal 6.5 pF) x the change of x1 = x1p - x1n from 4.2 us to 5.7 us
*    (both in that phi1): the charge delivered into sump, signed (budget 1 fC). x1_drift_uv:
*    x1's change from 4.0 to 4.2 us scaled to 1.5 us, with nothing switching: the reading's
*    uncertainty (20 uV is 0.13 fC).
.include cells/tgate.spice
.include cells/inv.spice
.include cells/nand2.spice
.include cells/dacdrv.spice
.include cells/clkgen.spice
.include cells/ota1.spice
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
* --- 1: the single-device switches, on ---
Vna nra 0 0.3
Vnb nrb 0 0.29
XRN nra nrb enr 0 nsw
Vna2 nra2 0 {vdd/2-0.3}
Vnb2 nrb2 0 {vdd/2-0.31}
XRN2 nra2 nrb2 enr 0 nsw
Vpa pra 0 {vdd/2+0.3}
Vpb prb 0 {vdd/2+0.29}
XRP pra prb enbr vdd 0 psw
* --- 4: leakage of an open NMOS switch, and of an open tgate ---
Vlen lens 0 0
Rlen lens len 100
Vlenb lenbs 0 {vdd}
Rlenb lenbs lenb 100
Vla la 0 0.3
Vlb lb 0 0.3
XLK la lb len 0 nsw w=0.7u
Vta ta 0 0.3
Vtb tb 0 0.3
XLT ta tb len lenb vdd 0 tgate
* Tests 3 and 5 (clkgen, dacdrv, OTA1 and their inverters) run on vdd35, which ramps from zero
* over the first 0.3 us: the operating points of tests 1 and 4 then hold them unpowered, since at
* ss_1p32V_m40C the kit's PSP model found no operating point of OTA1 and clkgen's latches at full
* supply (the power-up of the whole-circuit harness); test 2 starts at 100 ns on vdd itself.
Vdd35 vdd35 0 PWL(0 0 0.3u {vdd})
* --- 5: charge injection into a summing node held by OTA1 ---
Vcmi5 cmi5s 0 0.3
Rcmi5 cmi5s vcmi5 100
Vcmo5 cmo5s 0 {vdd/2}
Rcmo5 cmo5s vcmo5 100
Vrfn5 rfn5s 0 {vdd/2-0.3}
Rrfn5 rfn5s vrefn5 100
Vtrn5 trn5s 0 0.15
Rtrn5 trn5s vtrimn5 100
Iib5 vdd35 ib5 5u
Rib5 vdd35 ib5 10Meg
* static levels through 200 Ohm for the switches that stay on
Vhi5 hi5s 0 {vdd}
Rhi5 hi5s hi5 200
Vlo5 lo5s 0 0
Rlo5 lo5s lo5 200
* OTA1's CMFB clocks at 256 kHz, through 200 Ohm with 5 ns edges: phi1 from 20 ns to T/2 - 20 ns
* of each cycle, phi2 from T/2 + 20 ns to T - 20 ns; its preset on rst, as in INT1
Vc51 c51s 0 PULSE(0 {vdd} 20n 5n 5n {ts/2-45n} {ts})
Rc51 c51s c51 200
Vc51b c51bs 0 PULSE({vdd} 0 20n 5n 5n {ts/2-45n} {ts})
Rc51b c51bs c51b 200
Vc52 c52s 0 PULSE(0 {vdd} {ts/2+20n} 5n 5n {ts/2-45n} {ts})
Rc52 c52s c52 200
Vc52b c52bs 0 PULSE({vdd} 0 {ts/2+20n} 5n 5n {ts/2-45n} {ts})
Rc52b c52bs c52b 200
XOTA5 sump5 sumn5 x1p5 x1n5 vcmo5 ib5 c51 c51b c52 c52b rst5 vdd35 0 cmc5 cmc5 ota1
XC51 sump5 x1n5 cap_cmim w=32.86u l=32.86u
XC52 sump5 x1n5 cap_cmim w=32.86u l=32.86u
XC53 sump5 x1n5 cap_cmim w=32.86u l=32.86u
XC54 sump5 x1n5 cap_cmim w=32.86u l=32.86u
XC55 sumn5 x1p5 cap_cmim w=32.86u l=32.86u
XC56 sumn5 x1p5 cap_cmim w=32.86u l=32.86u
XC57 sumn5 x1p5 cap_cmim w=32.86u l=32.86u
XC58 sumn5 x1p5 cap_cmim w=32.86u l=32.86u
Cdet5 sump5 sumn5 10p
Rdet5 sump5 sumn5 1G
Cws5p sump5 0 20f
Cws5n sumn5 0 20f
* DAC1 caps: the p side's top-plate switch is the one under test
Vck5 ck5s 0 PULSE(0 {vdd} 4.3u 5n 5n 10u 20u)
Rck5 ck5s ck5 200
XIE51 ck5 en5 vdd35 0 inv
XIE52 en5 enb5 vdd35 0 inv
XTD5p sump5 dt5p en5 0 nsw w=0.7u
XCD5p dt5p db5p cap_cmim w=19.71u l=19.71u
XTB5p db5p vrefn5 hi5 0 nsw
XTD5n sumn5 dt5n hi5 0 nsw w=0.7u
XCD5n dt5n db5n cap_cmim w=19.71u l=19.71u
XTB5n db5n vrefn5 hi5 0 nsw
* trim, lumped: 31 units of 13.02 fF a side
XTT5p sump5 tt5p hi5 0 nsw w=0.7u
XCT5p tt5p tb5p cap_cmim w=16.35u l=16.35u
XTTB5p tb5p vtrimn5 hi5 0 nsw
XTT5n sumn5 tt5n hi5 0 nsw w=0.7u
XCT5n tt5n tb5n cap_cmim w=16.35u l=16.35u
XTTB5n tb5n vtrimn5 hi5 0 nsw
* INT1's reset switches, released at 1 us (rst through 200 Ohm, 5 ns edge; rstb from a kit inverter)
Vrs5 rs5s 0 PWL(0 {vdd} 1u {vdd} 1.005u 0)
Rrs5 rs5s rst5 200
XIR5 rst5 rstb5 vdd35 0 inv
XTRS5p sump5 vcmi5 rst5 0 nsw w=0.7u
XTRS5n sumn5 vcmi5 rst5 0 nsw w=0.7u
XTRO5p x1p5 vcmo5 rst5 rstb5 vdd35 0 tgate wn=8u wp=24u nf=8
XTRO5n x1n5 vcmo5 rst5 rstb5 vdd35 0 tgate wn=8u wp=24u nf=8
* --- 3: dacdrv with clkgen ---
Vclk clks 0 PULSE(0 {vdd} 0.5u 5n 5n {ts/2-5n} {ts})
Rclk clks clk 200
Vrst rst 0 0
XG clk rst phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db phic vdd35 0 clkgen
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
XIB1 bsr bsb vdd35 0 inv
XIB2 bsb bs vdd35 0 inv
XD bs bsb phi1d phi2d ea eab eb ebb vdd35 0 dacdrv
* the DAC switches that the enables drive, a side's reference to its cap, as in DAC1 and DAC2:
* vrefp through a PMOS switch, vrefn through an NMOS switch
Vrp vrps 0 {vdd/2+0.3}
Rrp vrps vrefp 100
Vrn vrns 0 {vdd/2-0.3}
Rrn vrns vrefn 100
XSA1 vrefp bpp eab vdd35 0 psw
XSB1 vrefn bpp eb 0 nsw
XSA2 vrefn bpn ea 0 nsw
XSB2 vrefp bpn ebb vdd35 0 psw
XCP bpp 0 cap_cmim w=19.7u l=19.7u
XCN bpn 0 cap_cmim w=19.7u l=19.7u
.option method=gear reltol=1e-4
.control
* an aid to the operating points: at ss_1p08V_m40C the first op failed in Newton, in both gmin
* steppings, in source stepping and in ngspice's own transient start ("timestep too small"),
* and again with optran's 1 ns step tried after them; every op goes straight to a transient of
* its own with a 1 ns step over 10 us, sources held, which reaches the point (about 9 minutes
* of run at that corner, outside CI)
optran 0 0 0 1n 10u 0
* vectors made before the first analysis live in the const plot, which every later plot sees
let vsup = 0
let lkw = 0
let lkwv = 0
let vl = 0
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
op
let ron_nsw_0p3_kohm = 0.01/(-i(Vna))/1e3
let ron_nsw_vrefn_kohm = 0.01/(-i(Vna2))/1e3
let ron_psw_vrefp_kohm = 0.01/(-i(Vpa))/1e3
echo "ron_nsw_0p3_kohm = $&ron_nsw_0p3_kohm"
echo "ron_nsw_vrefn_kohm = $&ron_nsw_vrefn_kohm"
echo "ron_psw_vrefp_kohm = $&ron_psw_vrefp_kohm"
* 4: leakage of the open tgate, far side at 0.3 V, then swept to vdd (the vectors kept in
* the const plot, which every analysis's plot sees)
let const.vsup = v(vdd)
while vl lt vsup + 0.001
  alter Vlb dc = vl
  op
  let il = -i(Vla)
  if abs(il) gt abs(lkw)
    let const.lkw = il
    let const.lkwv = vl
  end
  let const.vl = vl + 0.1
end
alter Vlb dc = 0.3
op
let leak_pa = -i(Vla)*1e12
let leak_tgate_pa = -i(Vta)*1e12
let leak_worst_pa = lkw*1e12
echo "leak_pa = $&leak_pa"
echo "leak_tgate_pa = $&leak_tgate_pa"
echo "leak_worst_pa = $&leak_worst_pa"
echo "leak_worst_at_v = $&lkwv"
* 2, 3 and 5: one transient of two clock cycles
save v(vdd) v(cq) v(ck) v(ea) v(eab) v(eb) v(ebb) v(phi1d) v(phi2d) v(x1p5) v(x1n5)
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
* 5: x1 before the switch opens, after, and later still
let xa = 9
let xb = 9
let xc = 9
let vx1 = v(x1p5) - v(x1n5)
meas tran xa find vx1 at=4.2u
meas tran xb find vx1 at=5.7u
meas tran xc find vx1 at=4.0u
let ok = ok & (xa lt 9) & (xb lt 9) & (xc lt 9)
let q_sum_fc = 6.5e-12*(xb - xa)*1e15
let x1_drift_uv = (xa - xc)*1e6*7.5
if ok
  echo "q_inj_fc = $&q_inj_fc"
  echo "dacdrv_overlap_mv = $&dacdrv_overlap_mv"
  echo "q_sum_fc = $&q_sum_fc"
  echo "x1_drift_uv = $&x1_drift_uv"
else
  echo "a measure failed (the injection node or an enable did not switch)"
  echo "tgate_ok = 0"
end
shell date
.endc
.end
