* harness: the bench around the whole modulator (architecture section 6, bench rules).
* The including deck sets .param idark (dark current, A), istep (signal step, A), tstep (its
* time), code4..code0 (trim pins, 0 or 1). Times: tclk0 is the first rising clock edge, after the
* supply ramp; cycle k runs from tclk0 + k*tsamp, phi1 in its first half. rst is high from
* power-up to the middle of phi1 of cycle 3, so the loop runs from cycle 3's phi2 on: the first
* packets then move x2 off zero before the first strobe, which a perfectly balanced comparator
* would otherwise meet in a simulation without mismatch (the trapezoidal solver stalled there).
.param tsamp = 3.90625u
.param tramp = 1u
.param tclk0 = 2u
.param trst = {tclk0 + 3.25 * tsamp}

* supply: 1 Ohm of package and wiring and 1 nF of board decoupling, ramped from zero (no
* operating point to guess)
Vsup vsup 0 PWL(0 0 {tramp} {vdd})
Rsup vsup vdd 1
Cdec vdd 0 1n

* references and common-mode levels, each through 100 Ohm, ramped with the supply
Vrefp_s vrefp_s 0 PWL(0 0 {tramp} {vdd / 2 + 0.3})
Rrefp vrefp_s vrefp 100
Vrefn_s vrefn_s 0 PWL(0 0 {tramp} {vdd / 2 - 0.3})
Rrefn vrefn_s vrefn 100
Vcmo_s vcmo_s 0 PWL(0 0 {tramp} {vdd / 2})
Rcmo vcmo_s vcmo 100
Vcmi_s vcmi_s 0 PWL(0 0 {tramp} 0.3)
Rcmi vcmi_s vcmi 100
Vtrimp_s vtrimp_s 0 PWL(0 0 {tramp} 0.45)
Rtrimp vtrimp_s vtrimp 100
Vtrimn_s vtrimn_s 0 PWL(0 0 {tramp} 0.15)
Rtrimn vtrimn_s vtrimn 100

* bias currents: 5 uA into each bias pin from the supply, 10 MOhm in parallel
Iib1 vdd ib1 PWL(0 0 {tramp} 5u)
Rib1 vdd ib1 10meg
Iib2 vdd ib2 PWL(0 0 {tramp} 5u)
Rib2 vdd ib2 10meg

* clock: 256 kHz, 50% duty, 5 ns edges, through 200 Ohm
Vclk_s clk_s 0 PULSE(0 {vdd} {tclk0} 5n 5n {tsamp / 2 - 5n} {tsamp})
Rclk clk_s clk 200
* reset, active high, through 200 Ohm with a 5 ns edge
Vrst_s rst_s 0 PWL(0 0 {tramp} {vdd} {trst} {vdd} {trst + 5n} 0)
Rrst rst_s rst 200

* trim code pins, static, through 1 kOhm
Vt4_s t4_s 0 PWL(0 0 {tramp} {code4 * vdd})
Rt4 t4_s t4 1k
Vt3_s t3_s 0 PWL(0 0 {tramp} {code3 * vdd})
Rt3 t3_s t3 1k
Vt2_s t2_s 0 PWL(0 0 {tramp} {code2 * vdd})
Rt2 t2_s t2 1k
Vt1_s t1_s 0 PWL(0 0 {tramp} {code1 * vdd})
Rt1 t1_s t1 1k
Vt0_s t0_s 0 PWL(0 0 {tramp} {code0 * vdd})
Rt0 t0_s t0 1k

* detector: 10 pF photodiode, 1 GOhm shunt, dark current and the signal, both into inp
Cdet inp inn 10p
Rdet inp inn 1g
Idark inn inp {idark}
Isig inn inp PWL(0 0 {tstep} 0 {tstep + 100n} {istep})

* the modulator, and its bitstream pin loaded by the controller's input and a wire
Xdut vdd 0 inp inn clk rst t4 t3 t2 t1 t0 vrefp vrefn vtrimp vtrimn vcmi vcmo ib1 ib2 bs stiloop
Cbs bs 0 10f
