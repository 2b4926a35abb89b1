stiloop power: average power drawn from every input of the modulator
* The whole circuit (benches/harness.spice), 32 cycles with 5 nA of dark current; the power of
* the supply (which also feeds both bias currents), the references, the common-mode and trim
* levels, the clock, reset and code pins, averaged over cycles 16 to 32. The detector's own
* currents are the signal and are left out.
.include cells/int1.spice
.include cells/int2.spice
.include cells/stiloop.spice
.param idark=5n istep=0 tstep=1 code4=0 code3=0 code2=0 code1=0 code0=0
.include benches/harness.spice
* gear at reltol 1e-4 with KLU: looser settings (trapezoidal, or reltol 1e-3) stopped the whole
* circuit with 'timestep too small' at internal clock edges or in the supply ramp
* (docs/design-notes/benches.md)
.option method=gear reltol=1e-4 klu
.save v(vsup) i(Vsup) v(vrefp_s) i(Vrefp_s) v(vrefn_s) i(Vrefn_s) v(vcmo_s) i(Vcmo_s) v(vcmi_s) i(Vcmi_s)
+ v(vtrimp_s) i(Vtrimp_s) v(vtrimn_s) i(Vtrimn_s) v(clk_s) i(Vclk_s) v(rst_s) i(Vrst_s)
+ v(t4_s) i(Vt4_s) v(t3_s) i(Vt3_s) v(t2_s) i(Vt2_s) v(t1_s) i(Vt1_s) v(t0_s) i(Vt0_s)
.control
let t_start = 2e-6
let tsamp = 3.90625e-6
tran 2n 128e-6 0 40n
let psup = -v(vsup) * i(Vsup)
let pref = -(v(vrefp_s) * i(Vrefp_s) + v(vrefn_s) * i(Vrefn_s) + v(vcmo_s) * i(Vcmo_s) + v(vcmi_s) * i(Vcmi_s) + v(vtrimp_s) * i(Vtrimp_s) + v(vtrimn_s) * i(Vtrimn_s))
let pdig = -(v(clk_s) * i(Vclk_s) + v(rst_s) * i(Vrst_s) + v(t4_s) * i(Vt4_s) + v(t3_s) * i(Vt3_s) + v(t2_s) * i(Vt2_s) + v(t1_s) * i(Vt1_s) + v(t0_s) * i(Vt0_s))
let ptot = psup + pref + pdig
let ta = t_start + 16 * tsamp
let tb = t_start + 32 * tsamp
meas tran p_sup avg psup from=$&ta to=$&tb
meas tran p_ref avg pref from=$&ta to=$&tb
meas tran p_dig avg pdig from=$&ta to=$&tb
meas tran p_tot avg ptot from=$&ta to=$&tb
let sup_uw = p_sup * 1e6
let ref_uw = p_ref * 1e6
let dig_uw = p_dig * 1e6
let power_mw = p_tot * 1e3
echo "supply_uw = $&sup_uw"
echo "references_uw = $&ref_uw"
echo "pins_uw = $&dig_uw"
echo "power_mw = $&power_mw"
.endc
.end
