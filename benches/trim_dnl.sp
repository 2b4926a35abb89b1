trim_dnl: the trim's DNL on INT1's top cell (design review M3), every code's carry
* INT1 (the int1 subcircuit: a configuration that lists int1 simulates its top cell's flat
* extraction, the three cells and the wires between them) runs open loop for 51 cycles with a
* fixed DAC1 pattern and the trim code held for six cycles at a time; the current of each code
* is x1's change over four of those cycles, read where no code edge falls inside (a code pin's
* edge couples a one-time charge that the held code, the trim's use, never sees).
* Row trim_dnl of signoff/int1.toml: dnl_lsb, the largest |DNL| over the codes -16 ... +15,
* at most 0.1 LSB (the architecture's budget for the trim, section 3).
*
* Sources as in char_int (INT1's block run for the model): clocks, rst, the DAC enables and the
* code pins through 200 Ohm with 5 ns edges; phi1 high in the first half of each cycle, 15 ns
* non-overlap gaps, phi1d/phi2d fall 6 ns after phi1/phi2; levels and references through
* 100 Ohm, the DAC references through the top level's lines (rhigh 0.5u x 7.35u); 5 uA of bias.
* Detector: 10 pF and 1 GOhm across inp-inn, no current. Load: INT2's input a side as
* cells/int2.spice draws it (C_s2 0.5 pF on x1 through a unit tgate's devices and the 37-square
* rhigh in phi1d, to vcmo in phi2d; its top plate on vcmo in phi1 and on a stand-in of INT2's
* summing node, vcmo through 100 Ohm, in phi2), and 6 fF of wire on each output.
* Cycle k runs from k T. rst holds cycles 0-1. DAC1 takes bs = 1 in even cycles, 0 in odd (as a
* dacdrv: ea = phi1d & bs | phi2d & bsb, eb = phi1d & bsb | phi2d & bs), so every window of
* four cycles from an even cycle has the same packets. Code j (0, 8, -16, 4, -1, 1, 2, 0 for
* j = 0..7) is set 3 ns before cycle 3 + 6 j and held six cycles; x1 = x1p - x1n is read at
* the end of phi1 (60 ns before phi1 falls) of cycles a = 4 + 6 j and a + 4: the charges of
* phi2 of cycles a ... a + 3, all of code j, its edge before the first read.
* Each code's current i(c) = (x1(a + 4) - x1(a)) / 4 / 1.2019 mV (one nA-cycle, 3.906 fC, on the
* nominal 6.5 pF of C_int1 a side); code 0 is the mean of windows 0 and 7. The steps t0 .. t4
* are i(2^k) - i(0) and i(-16) - i(0); the LSB is the mean step (t0 + t1 + t2 + t3 - t4) / 31.
* The step from code c to c + 1 with m trailing ones is t_m - (t_0 + ... + t_(m-1)) for
* m = 0 .. 3, and from -1 to 0 it is i(0) - i(-1), read directly (dnl_carry_lsb) and as
* -(t0 + ... + t4) (dnl_carry_sum_lsb); DNL = step / LSB - 1. dnl_lsb is the largest |DNL| of
* these six (the carry read both ways), which covers every one of the 31 steps of the code.
* Also printed: each step and code 0 in nA, each step's error from its weight's share in LSB
* (err_tk_lsb), code 0's drift between its two windows, and how far i(-1) is from the sum of
* the bits' steps (superposition_na).
.param tper=3.90625u hper=1.953125u g=15n e=5n dd=6n

* supply, levels and references through 100 Ohm; the DAC references through the top level's lines
Vdd vdd 0 {vdd}
Vcmo_s vcmo_s 0 {vdd/2}
Rcmo vcmo_s vcmo 100
Vrefp_s vrefp_s 0 {vdd/2+0.3}
Rrefp vrefp_s vrefp 100
Vrefn_s vrefn_s 0 {vdd/2-0.3}
Rrefn vrefn_s vrefn 100
XRLP vrefp vrefpl 0 rhigh w=0.5u l=7.35u
XRLN vrefn vrefnl 0 rhigh w=0.5u l=7.35u
Cwvrefpl vrefpl 0 10f
Cwvrefnl vrefnl 0 10f
Vcmi_s vcmi_s 0 0.30
Rcmi vcmi_s vcmi 100
Vtrp_s vtrp_s 0 0.45
Rtrp vtrp_s vtrimp 100
Vtrn_s vtrn_s 0 0.15
Rtrn vtrn_s vtrimn 100
* bias: 5 uA into ib1 from vdd, 10 MOhm in parallel
Iib1 vdd ib1 5u
Rib1 vdd ib1 10Meg

* clocks through 200 Ohm, 5 ns edges (phi1 high at t = 0), as in char_int
Vp1 p1s 0 PULSE({vdd} 0 {hper-g-e} {e} {e} {hper+2*g} {tper})
Rp1 p1s phi1 200
Vp1b p1bs 0 PULSE(0 {vdd} {hper-g-e} {e} {e} {hper+2*g} {tper})
Rp1b p1bs phi1b 200
Vp1d p1ds 0 PULSE({vdd} 0 {hper-g-e+dd} {e} {e} {hper+2*g-dd} {tper})
Rp1d p1ds phi1d 200
Vp1db p1dbs 0 PULSE(0 {vdd} {hper-g-e+dd} {e} {e} {hper+2*g-dd} {tper})
Rp1db p1dbs phi1db 200
Vp2 p2s 0 PULSE(0 {vdd} {hper+g} {e} {e} {hper-2*g-2*e} {tper})
Rp2 p2s phi2 200
Vp2b p2bs 0 PULSE({vdd} 0 {hper+g} {e} {e} {hper-2*g-2*e} {tper})
Rp2b p2bs phi2b 200
Vp2d p2ds 0 PULSE(0 {vdd} {hper+g} {e} {e} {hper-2*g-2*e+dd} {tper})
Rp2d p2ds phi2d 200
Vp2db p2dbs 0 PULSE({vdd} 0 {hper+g} {e} {e} {hper-2*g-2*e+dd} {tper})
Rp2db p2dbs phi2db 200
* rst high for cycles 0-1
Vrst rsts 0 PWL(0 {vdd} {2*tper-3n} {vdd} {2*tper+2n} 0)
Rrst rsts rst 200
* DAC1's enables for bs = 1 in even cycles: ea high in phi1d of even cycles and in phi2d of odd
* ones, eb the other way round (each the sum of two pulse trains of period 2 T, which never
* overlap; eab and ebb their complements), through 200 Ohm
Vea1 ea1 0 PULSE(0 {vdd} {g} {e} {e} {hper-2*g-2*e+dd} {2*tper})
Vea2 eas ea1 PULSE(0 {vdd} {tper+hper+g} {e} {e} {hper-2*g-2*e+dd} {2*tper})
Rea eas ea 200
Veab0 eab0 0 {vdd}
Veab1 eab1 eab0 PULSE(0 {-vdd} {g} {e} {e} {hper-2*g-2*e+dd} {2*tper})
Veab2 eabs eab1 PULSE(0 {-vdd} {tper+hper+g} {e} {e} {hper-2*g-2*e+dd} {2*tper})
Reab eabs eab 200
Veb1 eb1 0 PULSE(0 {vdd} {hper+g} {e} {e} {hper-2*g-2*e+dd} {2*tper})
Veb2 ebs eb1 PULSE(0 {vdd} {tper+g} {e} {e} {hper-2*g-2*e+dd} {2*tper})
Reb ebs eb 200
Vebb0 ebb0 0 {vdd}
Vebb1 ebb1 ebb0 PULSE(0 {-vdd} {hper+g} {e} {e} {hper-2*g-2*e+dd} {2*tper})
Vebb2 ebbs ebb1 PULSE(0 {-vdd} {tper+g} {e} {e} {hper-2*g-2*e+dd} {2*tper})
Rebb ebbs ebb 200
* the code pins through 200 Ohm: each window's code from 3 ns before cycle 3 + 6 j for six
* cycles, in the order 0, 8, -16, 4, -1, 1, 2, 0 (so that x1 stays within about half a packet
* of where it starts: DAC1's packets, read at different levels of x1, would differ by OTA1's gain
* over its swing): t0 in windows 4 and 5, t1 in 4 and 6, t2 in 3 and 4, t3 in 1 and 4, t4 in
* 2 and 4
Vt0 t0s 0 PWL(0 0 {27*tper-3n} 0 {27*tper+2n} {vdd} {39*tper-3n} {vdd} {39*tper+2n} 0)
Rt0 t0s t0 200
Vt1 t1s 0 PWL(0 0 {27*tper-3n} 0 {27*tper+2n} {vdd} {33*tper-3n} {vdd} {33*tper+2n} 0
+ {39*tper-3n} 0 {39*tper+2n} {vdd} {45*tper-3n} {vdd} {45*tper+2n} 0)
Rt1 t1s t1 200
Vt2 t2s 0 PWL(0 0 {21*tper-3n} 0 {21*tper+2n} {vdd} {33*tper-3n} {vdd} {33*tper+2n} 0)
Rt2 t2s t2 200
Vt3 t3s 0 PWL(0 0 {9*tper-3n} 0 {9*tper+2n} {vdd} {15*tper-3n} {vdd} {15*tper+2n} 0
+ {27*tper-3n} 0 {27*tper+2n} {vdd} {33*tper-3n} {vdd} {33*tper+2n} 0)
Rt3 t3s t3 200
Vt4 t4s 0 PWL(0 0 {15*tper-3n} 0 {15*tper+2n} {vdd} {21*tper-3n} {vdd} {21*tper+2n} 0
+ {27*tper-3n} 0 {27*tper+2n} {vdd} {33*tper-3n} {vdd} {33*tper+2n} 0)
Rt4 t4s t4 200

* detector: 10 pF, 1 GOhm shunt (an external part), no current
Cdet inp inn 10p
Rdet inp inn 1G

* INT1 after its sources, unlike the other decks (design review N2 puts INT1 first so that a
* mismatch sample is the same INT1 everywhere): this row runs without mismatch, and with INT1
* first ngspice's matrix order stopped the run on the merged extraction at three corners
* ('Timestep too small', node vcmo; docs/design-notes/benches.md, section 11)
XI1 inp inn x1p x1n vrefpl vrefnl vtrimp vtrimn vcmi vcmo ib1 ea eab eb ebb t4 t3 t2 t1 t0
+ phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db rst vdd 0 int1
* x1's wires as at the top level
Cwx1p x1p 0 6f
Cwx1n x1n 0 6f
* INT2's input, a side (see the header): C_s2 0.5 pF (18.2u square), its bottom plate on x1
* through a unit tgate's devices and the bottom-plate rhigh in phi1d and on vcmo in phi2d, its
* top plate on vcmo in phi1 and on the stand-in of INT2's summing node (s2g) in phi2
Vs2g s2gs 0 {vdd/2}
Rs2g s2gs s2g 100
XL1pn x1p phi1d bsp 0 sg13_lv_nmos w=1u l=0.13u ng=1
XL1pp x1p phi1db bsp vdd sg13_lv_pmos w=3u l=0.13u ng=1
XL2pn vcmo phi2d bsp 0 sg13_lv_nmos w=1u l=0.13u ng=1
XL2pp vcmo phi2db bsp vdd sg13_lv_pmos w=3u l=0.13u ng=1
XLRp bsp bp 0 rhigh w=0.5u l=18.5u
XLCp tsp bp cap_cmim w=18.2u l=18.2u
XL3pn vcmo phi1 tsp 0 sg13_lv_nmos w=1u l=0.13u ng=1
XL3pp vcmo phi1b tsp vdd sg13_lv_pmos w=3u l=0.13u ng=1
XL4pn s2g phi2 tsp 0 sg13_lv_nmos w=1u l=0.13u ng=1
XL4pp s2g phi2b tsp vdd sg13_lv_pmos w=3u l=0.13u ng=1
XL1nn x1n phi1d bsn 0 sg13_lv_nmos w=1u l=0.13u ng=1
XL1np x1n phi1db bsn vdd sg13_lv_pmos w=3u l=0.13u ng=1
XL2nn vcmo phi2d bsn 0 sg13_lv_nmos w=1u l=0.13u ng=1
XL2np vcmo phi2db bsn vdd sg13_lv_pmos w=3u l=0.13u ng=1
XLRn bsn bn 0 rhigh w=0.5u l=18.5u
XLCn tsn bn cap_cmim w=18.2u l=18.2u
XL3nn vcmo phi1 tsn 0 sg13_lv_nmos w=1u l=0.13u ng=1
XL3np vcmo phi1b tsn vdd sg13_lv_pmos w=3u l=0.13u ng=1
XL4nn s2g phi2 tsn 0 sg13_lv_nmos w=1u l=0.13u ng=1
XL4np s2g phi2b tsn vdd sg13_lv_pmos w=3u l=0.13u ng=1
* an aid to the operating point, as in char_int (1 TOhm from every node to ground)
.option rshunt=1e12
* as in char_int: trapezoidal with KLU, a 200 ns largest step, abstol 1e-10, reltol 1e-4
.option method=trap klu abstol=1e-10 reltol=1e-4
.control
set num_threads=1
save x1p x1n vcmo
tran 2n 197.3u 0 200n
let xd = v(x1p) - v(x1n)
meas tran r4 find xd at=1.751812500e-05
meas tran r8 find xd at=3.314312500e-05
meas tran r10 find xd at=4.095562500e-05
meas tran r14 find xd at=5.658062500e-05
meas tran r16 find xd at=6.439312500e-05
meas tran r20 find xd at=8.001812500e-05
meas tran r22 find xd at=8.783062500e-05
meas tran r26 find xd at=1.034556250e-04
meas tran r28 find xd at=1.112681250e-04
meas tran r32 find xd at=1.268931250e-04
meas tran r34 find xd at=1.347056250e-04
meas tran r38 find xd at=1.503306250e-04
meas tran r40 find xd at=1.581431250e-04
meas tran r44 find xd at=1.737681250e-04
meas tran r46 find xd at=1.815806250e-04
meas tran r50 find xd at=1.972056250e-04
* each window's current in nA (one nA-cycle: 1.2019 mV of x1 on the nominal C_int1)
let kna = 1.2019231e-3
let i0 = (r8 - r4) / 4 / kna
let i8 = (r14 - r10) / 4 / kna
let im16 = (r20 - r16) / 4 / kna
let i4 = (r26 - r22) / 4 / kna
let im1 = (r32 - r28) / 4 / kna
let i1 = (r38 - r34) / 4 / kna
let i2 = (r44 - r40) / 4 / kna
let i0b = (r50 - r46) / 4 / kna
let code0 = (i0 + i0b) / 2
let drift = i0b - i0
let st0 = i1 - code0
let st1 = i2 - code0
let st2 = i4 - code0
let st3 = i8 - code0
let st4 = im16 - code0
let stm1 = im1 - code0
let lsb = (st0 + st1 + st2 + st3 - st4) / 31
let sup = stm1 - (st0 + st1 + st2 + st3 + st4)
let d0 = st0 / lsb - 1
let d1 = (st1 - st0) / lsb - 1
let d2 = (st2 - st1 - st0) / lsb - 1
let d3 = (st3 - st2 - st1 - st0) / lsb - 1
let dc = -stm1 / lsb - 1
let dcs = -(st0 + st1 + st2 + st3 + st4) / lsb - 1
let e0 = st0 / lsb - 1
let e1 = st1 / lsb - 2
let e2 = st2 / lsb - 4
let e3 = st3 / lsb - 8
let e4 = st4 / lsb + 16
let dv = vector(6)
let dv[0] = abs(d0)
let dv[1] = abs(d1)
let dv[2] = abs(d2)
let dv[3] = abs(d3)
let dv[4] = abs(dc)
let dv[5] = abs(dcs)
let dnl = vecmax(dv)
echo "code0_na = $&code0"
echo "code0_drift_na = $&drift"
echo "step_t0_na = $&st0"
echo "step_t1_na = $&st1"
echo "step_t2_na = $&st2"
echo "step_t3_na = $&st3"
echo "step_t4_na = $&st4"
echo "code_m1_na = $&stm1"
echo "lsb_na = $&lsb"
echo "superposition_na = $&sup"
echo "err_t0_lsb = $&e0"
echo "err_t1_lsb = $&e1"
echo "err_t2_lsb = $&e2"
echo "err_t3_lsb = $&e3"
echo "err_t4_lsb = $&e4"
echo "dnl_b0_lsb = $&d0"
echo "dnl_b1_lsb = $&d1"
echo "dnl_b2_lsb = $&d2"
echo "dnl_b3_lsb = $&d3"
echo "dnl_carry_lsb = $&dc"
echo "dnl_carry_sum_lsb = $&dcs"
echo "dnl_lsb = $&dnl"
.endc
.end
