clkgen_char: clock generator gaps, delayed phases, strobe timing, edges and supply current
* clk at 256 kHz, 50% duty, through 200 Ohm with 5 ns edges; rst through 200 Ohm, high for the
* first 1.7 cycles (phic must stay low), then low. Each phase output drives its clock line
* (below) and, at its end, a stand-in for the switch gates of INT1, INT2 and the trim: 150 fF
* (MIM 10u x 10u, the kit device nearest a gate load that does not depend on the level), 20 fF
* on phic (comparator strobe).
* Figures, in the cycle after reset (all at vdd/2 crossings unless stated):
*   first_strobe_us, strobe_after_phi2_ns  the first strobe after rst falls (mid-phi2) and its
*             time after the end of the first whole phi2 that follows (design review L6)
*   gap12_ns  phi2 rise - phi1 fall      gap21_ns  phi1 rise - phi2 fall
*   d1_ns     phi1d fall - phi1 fall     d2_ns     phi2d fall - phi2 fall
*   nov12_ns  phi2 rise - phi1d fall     nov21_ns  phi1 rise - phi2d fall (delayed phases apart)
*   phic_after_phi2d_ns  phic rise - phi2d fall   phic_before_phi1_ns  phi1 rise - phic rise
*   phic_fall_ns  phic fall - phi1d fall          phic_rst_mv  highest phic during rst
*   skew_ns   worst |phiX - phiXb| crossing difference (both edges, all four pairs)
*   edge_max_ns  slowest 10-90% edge of the eight loaded phase outputs, edge_phic_ns of phic
*   idd_ua    average supply current over two cycles
.include cells/clkgen.spice
.include cells/inv.spice
.include cells/nand2.spice
.param ts=3.90625u
* supply ramped from zero over 0.5 us (a power-up, with no operating point: at ss_1p32V_m40C the
* operating-point solve of the latches and the delay stages failed with NaN iterates)
Vdd vdd 0 PWL(0 0 0.5u {vdd})
Vclk clks 0 PULSE(0 {vdd} 1u 5n 5n {ts/2-5n} {ts})
Rclk clks clk 200
Vrst rsts 0 PWL(0 0 0.5u {vdd} 7.5u {vdd} 7.505u 0)
Rrst rsts rst 200
XG clk rst phi1o phi1bo phi1do phi1dbo phi2o phi2bo phi2do phi2dbo phic vdd 0 clkgen
* the clock lines of the top level (cells/stiloop.spice, design review L5): 200 Ohm and 50 fF
* (phases), 60 fF (delayed phases); the figures are read at the lines' far end, where the
* switches are
Rlphi1 phi1o phi1 200
Rlphi1b phi1bo phi1b 200
Rlphi2 phi2o phi2 200
Rlphi2b phi2bo phi2b 200
Rlphi1d phi1do phi1d 200
Rlphi1db phi1dbo phi1db 200
Rlphi2d phi2do phi2d 200
Rlphi2db phi2dbo phi2db 200
Clphi1 phi1 0 50f
Clphi1b phi1b 0 50f
Clphi2 phi2 0 50f
Clphi2b phi2b 0 50f
Clphi1d phi1d 0 60f
Clphi1db phi1db 0 60f
Clphi2d phi2d 0 60f
Clphi2db phi2db 0 60f
* switch-gate loads: 150 fF each (MIM 10u x 10u), phic 20 fF (MIM 3.5u x 3.5u)
XL1 phi1 0 cap_cmim w=10u l=10u
XL2 phi1b 0 cap_cmim w=10u l=10u
XL3 phi1d 0 cap_cmim w=10u l=10u
XL4 phi1db 0 cap_cmim w=10u l=10u
XL5 phi2 0 cap_cmim w=10u l=10u
XL6 phi2b 0 cap_cmim w=10u l=10u
XL7 phi2d 0 cap_cmim w=10u l=10u
XL8 phi2db 0 cap_cmim w=10u l=10u
XL9 phic 0 cap_cmim w=3.5u l=3.5u
.option method=gear reltol=1e-4
.control
save v(vdd) v(clk) v(rst) v(phi1) v(phi1b) v(phi1d) v(phi1db) v(phi2) v(phi2b) v(phi2d) v(phi2db) v(phic) i(Vdd)
tran 0.05n 17u 0 0.2n uic
let vdv = 0
meas tran vdv find v(vdd) at=0.9u
let hv = vdv/2
let lo = 0.1*vdv
let hi = 0.9*vdv
* the cycle after reset: clk rises at 1u + 2 ts = 8.8125 us and falls ts/2 later
let tw = 7.5u
let ok = 1
* gaps and delays
let a1 = -1
let a2 = -1
let b1 = -1
let b2 = -1
let c1 = -1
let c2 = -1
let e1 = -1
let e2 = -1
meas tran a1 when v(phi1)=hv fall=1 from=9u
meas tran a2 when v(phi2)=hv rise=1 from=9u
meas tran b1 when v(phi2)=hv fall=1 from=12u
meas tran b2 when v(phi1)=hv rise=1 from=12u
meas tran c1 when v(phi1d)=hv fall=1 from=9u
meas tran c2 when v(phi2d)=hv fall=1 from=12u
meas tran e1 when v(phic)=hv rise=1 from=12u
meas tran e2 when v(phic)=hv fall=1 from=12u
let ok = ok & (a1 gt 0) & (a2 gt 0) & (b1 gt 0) & (b2 gt 0) & (c1 gt 0) & (c2 gt 0) & (e1 gt 0) & (e2 gt 0)
let gap12_ns = (a2 - a1)*1e9
let gap21_ns = (b2 - b1)*1e9
let d1_ns = (c1 - a1)*1e9
let d2_ns = (c2 - b1)*1e9
let nov12_ns = (a2 - c1)*1e9
let nov21_ns = (b2 - c2)*1e9
let phic_after_phi2d_ns = (e1 - c2)*1e9
let phic_before_phi1_ns = (b2 - e1)*1e9
* phic falls after the next phi1d fall (from 12u: phi1 rises at b2 and its phi1d falls later)
let c3 = -1
meas tran c3 when v(phi1d)=hv fall=1 from=14u
let ok = ok & (c3 gt 0)
let phic_fall_ns = (e2 - c3)*1e9
* phic during rst: must stay low though the phases run
let pr = 1
meas tran pr max v(phic) from=0.5u to=7.4u
let phic_rst_mv = pr*1e3
* complement skew at both edges of each pair
let sk = 0
let s1 = -1
let s2 = -1
meas tran s1 when v(phi1)=hv fall=1 from=9u
meas tran s2 when v(phi1b)=hv rise=1 from=9u
let ok = ok & (s1 gt 0) & (s2 gt 0)
let sk = abs(s1 - s2)
meas tran s1 when v(phi1)=hv rise=1 from=12u
meas tran s2 when v(phi1b)=hv fall=1 from=12u
if abs(s1 - s2) gt sk
  let sk = abs(s1 - s2)
end
meas tran s1 when v(phi2)=hv rise=1 from=9u
meas tran s2 when v(phi2b)=hv fall=1 from=9u
if abs(s1 - s2) gt sk
  let sk = abs(s1 - s2)
end
meas tran s1 when v(phi2)=hv fall=1 from=12u
meas tran s2 when v(phi2b)=hv rise=1 from=12u
if abs(s1 - s2) gt sk
  let sk = abs(s1 - s2)
end
meas tran s1 when v(phi1d)=hv fall=1 from=9u
meas tran s2 when v(phi1db)=hv rise=1 from=9u
if abs(s1 - s2) gt sk
  let sk = abs(s1 - s2)
end
meas tran s1 when v(phi1d)=hv rise=1 from=12u
meas tran s2 when v(phi1db)=hv fall=1 from=12u
if abs(s1 - s2) gt sk
  let sk = abs(s1 - s2)
end
meas tran s1 when v(phi2d)=hv rise=1 from=9u
meas tran s2 when v(phi2db)=hv fall=1 from=9u
if abs(s1 - s2) gt sk
  let sk = abs(s1 - s2)
end
meas tran s1 when v(phi2d)=hv fall=1 from=12u
meas tran s2 when v(phi2db)=hv rise=1 from=12u
if abs(s1 - s2) gt sk
  let sk = abs(s1 - s2)
end
let skew_ns = sk*1e9
* 10-90% edges of every loaded output, both directions, in the cycle after reset
let em = 0
let r1 = -1
let r2 = -1
foreach nd phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db
  meas tran r1 when v($nd)=lo rise=1 from=9u
  meas tran r2 when v($nd)=hi rise=1 from=9u
  if (r2 - r1) gt em
    let em = r2 - r1
  end
  let ok = ok & (r2 gt r1)
  meas tran r1 when v($nd)=hi fall=1 from=9u
  meas tran r2 when v($nd)=lo fall=1 from=9u
  if (r2 - r1) gt em
    let em = r2 - r1
  end
  let ok = ok & (r2 gt r1)
end
let edge_max_ns = em*1e9
meas tran r1 when v(phic)=lo rise=1 from=12u
meas tran r2 when v(phic)=hi rise=1 from=12u
let ep = r2 - r1
meas tran r1 when v(phic)=hi fall=1 from=12u
meas tran r2 when v(phic)=lo fall=1 from=12u
if (r2 - r1) gt ep
  let ep = r2 - r1
end
let edge_phic_ns = ep*1e9
* strobe release (design review L6): rst falls at 7.5 us, in the middle of a phi2. The first phic
* rise after it must follow a whole phi2: g1/g2 are the first phi2 rise after 7.5 us and the fall
* that ends it (the phi2 in progress at 7.5 us falls first, fall=1), f1 the first phic rise
let f1 = -1
let g1 = -1
let g2 = -1
meas tran f1 when v(phic)=hv rise=1 from=7.5u
meas tran g1 when v(phi2)=hv rise=1 from=7.5u
meas tran g2 when v(phi2)=hv fall=2 from=7.5u
let ok = ok & (f1 gt 0) & (g1 gt 0) & (g2 gt 0)
* first_strobe_us: the first strobe's time; strobe_after_phi2_ns: from the end of that whole phi2
* to the strobe (negative if the strobe came before it ended)
let first_strobe_us = f1*1e6
let strobe_after_phi2_ns = (f1 - g2)*1e9
* average supply current over two cycles after reset
let ia = 0
meas tran ia avg i(Vdd) from=8.8125u to=16.625u
let idd_ua = -ia*1e6
if ok
  echo "gap12_ns = $&gap12_ns"
  echo "gap21_ns = $&gap21_ns"
  echo "d1_ns = $&d1_ns"
  echo "d2_ns = $&d2_ns"
  echo "nov12_ns = $&nov12_ns"
  echo "nov21_ns = $&nov21_ns"
  echo "phic_after_phi2d_ns = $&phic_after_phi2d_ns"
  echo "phic_before_phi1_ns = $&phic_before_phi1_ns"
  echo "phic_fall_ns = $&phic_fall_ns"
  echo "skew_ns = $&skew_ns"
  echo "edge_max_ns = $&edge_max_ns"
  echo "edge_phic_ns = $&edge_phic_ns"
  echo "first_strobe_us = $&first_strobe_us"
  echo "strobe_after_phi2_ns = $&strobe_after_phi2_ns"
else
  echo "a timing measure failed: an output did not switch in the cycle after reset"
  echo "clkgen_ok = 0"
end
echo "phic_rst_mv = $&phic_rst_mv"
echo "idd_ua = $&idd_ua"
shell date
.endc
.end
