noise: INT1 input-referred current noise at 1 kHz, .noise plus the switched-capacitor terms
* An ESTIMATE, as architecture section 3 states it: .noise cannot see a clocked circuit's
* sampled noise, so the switched-capacitor terms are added in the control block.
*
* Circuit: INT1's own three cells, as the configuration gives them (under signoff/stiloop.toml
* the drawn ota1, int1sc and trim, extracted), held in phi2 (design review N3): int1sc with rst
* low, DAC1's top plates on the summing nodes and its bottom plates on vrefn (ea, eab, eb, ebb
* high), the trim's top plates on the summing nodes and every bottom plate on vtrimn (code
* 00000, phi2d high), OTA1's SC CMFB in phi2 (refresh caps joined to the sense caps) with rst
* low. Every clock and enable input is driven by a unit inverter (cells/inv.spice, as clkgen's
* and dacdrv's last stages) whose input is tied to a supply, so that each sees a real driver's
* output resistance and noise. The 10 pF detector with 1 GOhm across inp-inn, and INT2's
* sampling load on each output as in phi2 (0.5 pF through the unit tgate's devices, off).
* INT1's wire loads between its cells (cells/int1.spice: about 9 fF on each summing node, 4.4 fF
* between them, 3-13 fF on the outputs) are left out: they add under 0.2% to the summing nodes'
* 10 pF and switch with nothing.
* DC stand-ins, open at every analysed frequency (1e12 H is 6e12 Ohm at 1 Hz): the summing nodes
* to vcmi, the outputs to vcmo, and OTA1's CMFB node cmc to vbn (ib), the charge state that the
* preset and the refresh give it in operation (in phi2 it has no DC path), as benches/pm1.sp.
*
* Terms (pA/rtHz at 1 kHz, input-referred to a differential current across inp-inn):
*   ota_capacitive_pa_rthz: .noise of the phi2 network from the test current source; it holds
*     OTA1's noise on the input capacitance and every resistor's and switch's noise.
*   vn_ota_uv_rthz: OTA1's differential input noise voltage v_d at 1 kHz, from a second .noise
*     referred to a source in series with OTA1's inp.
*   ota_sampled_pa_rthz = C_sw f_s v_d / 2: OTA1's low-frequency noise on the summing nodes,
*     sampled by the switched capacitors every cycle.
*   ota_folded_pa_rthz (design review N3): OTA1's wideband thermal noise, which the switched
*     capacitors sample each cycle as they do kT/C. The summing nodes carry OTA1's noise over its
*     closed-loop bandwidth; each cycle C_sw takes a sample of it, and the samples' variance
*     sigma^2 folds into the baseband as a white density 2 sigma^2 / f_s (one-sided, 0 to f_s/2):
*         sigma^2 = integral from f_s/2 to 1 GHz of S_v(f) df
*         ota_folded = (C_sw f_s / 2) sqrt(2 sigma^2 / f_s)
*     with S_v the differential noise density of the summing nodes from OTA1's devices alone
*     (.noise of v(sump, sumn), each device's share, flicker left out, summed over OTA1's by
*     benches/noisefold.py), and the same 1/2 as ota_sampled (the band below f_s/2 is that
*     term's). ota_wideband_uv prints sigma, sum_wideband_uv the summing nodes' whole noise
*     over the same band (every device), ota_devices the count of OTA1's devices found.
*   ktc_dac_pa_rthz = sqrt(4 k T C_dac f_s) a side, ktc_trim_pa_rthz with 31 C_u (all units
*     switch every cycle); a side's noise counts half in the differential current, so each is
*     divided by sqrt(2).
*   in_pa_rthz = the root sum of squares of the five terms (locked row noise.in_pa_rthz <= 0.3).
* C_dac and C_u are measured on kit cap_cmim instances of the drawn sizes at the corner (DAC1:
* two 13.92 um squares a side; a trim unit: 2.895 um square; cap corner 0.9x / 1.1x); T from a
* bench resistor's thermal noise at the corner's temperature.
* Default sparse solver (KLU breaks .noise).
.include cells/ota1.spice
.include cells/int1sc.spice
.include cells/trim.spice
.include cells/inv.spice

* supply and levels (references through 100 Ohm)
Vdd vdd 0 {vdd}
Vcmo_s vcmo_s 0 {vdd/2}
Rcmo vcmo_s vcmo 100
Vcmi_s vcmi_s 0 0.30
Rcmi vcmi_s vcmi 100
Vrefp_s vrefp_s 0 {vdd/2+0.3}
Rrefp vrefp_s vrefp 100
Vrefn_s vrefn_s 0 {vdd/2-0.3}
Rrefn vrefn_s vrefn 100
Vtrp_s vtrp_s 0 0.45
Rtrp vtrp_s vtrimp 100
Vtrn_s vtrn_s 0 0.15
Rtrn vtrn_s vtrimn 100
* bias: 5 uA into ib from vdd, 10 MOhm in parallel
Iib vdd ib 5u
Rib vdd ib 10Meg

* the phi2 state's levels, each from a unit inverter: hi for phi2, phi2d, phi1b, phi1db, the DAC
* enables and INT2's sampling PMOS gate; lo for phi1, phi1d, phi2b, phi2db, rst, the trim code
* and INT2's sampling NMOS gate. One driver for INT1's two cells, one for OTA1's CMFB clocks and
* rst, one for INT2's switches, as the top level splits them
XDH1 0 hi vdd 0 inv
XDL1 vdd lo vdd 0 inv
XDH2 0 chi vdd 0 inv
XDL2 vdd clo vdd 0 inv
XDH3 0 s2hi vdd 0 inv
XDL3 vdd s2lo vdd 0 inv

* OTA1 in phi2 (phi1 lo, phi1b hi, phi2 hi, phi2b lo, rst lo); Vser: series test source
Vser sump inpo dc 0 ac 0
XOTA inpo sumn outp outn vcmo ib clo chi chi clo clo vdd 0 cmc cmc ota1
* the CMFB node's DC stand-in (see the header)
Lcm cmc ib 1e12

* INT1's network: int1sc in phi2 with rst low (C_int1 from sump to outn and from sumn to outp,
* DAC1, the resets), the trim in phi2 at code 00000
XSC sump sumn outp outn vrefp vrefn vcmi vcmo hi hi hi hi lo hi lo vdd 0 int1sc
XTR sump sumn vtrimp vtrimn vcmi lo lo lo lo lo lo lo hi hi hi lo vdd 0 trim
* detector: 10 pF, 1 GOhm shunt, and the test current source (I enters inp, leaves inn)
Cdet sump sumn 10p
Rdet sump sumn 1G
Iin sumn sump dc 0 ac 1
* INT2's sampling load, 0.5 pF a side through the unit tgate's devices, off in phi2
XS2pn outp s2lo s2p 0 sg13_lv_nmos w=1u l=0.13u ng=1
XS2pp outp s2hi s2p vdd sg13_lv_pmos w=3u l=0.13u ng=1
XCS2p s2p vcmo cap_cmim w=18.2u l=18.2u
XS2nn outn s2lo s2n 0 sg13_lv_nmos w=1u l=0.13u ng=1
XS2np outn s2hi s2n vdd sg13_lv_pmos w=3u l=0.13u ng=1
XCS2n s2n vcmo cap_cmim w=18.2u l=18.2u
* DC stand-ins (see the header)
Vpin pin 0 {vdd/2}
Lpp outp pin 1e12
Lpn outn pin 1e12
Lsp sump vcmi 1e12
Lsn sumn vcmi 1e12
Ls2p s2p vcmo 1e12
Ls2n s2n vcmo 1e12

* side circuits: the corner's capacitors (drawn sizes) and temperature
Vcm cm 0 dc 0 ac 1
XCMD1 cm 0 cap_cmim w=13.92u l=13.92u
XCMD2 cm 0 cap_cmim w=13.92u l=13.92u
Vcu cu 0 dc 0 ac 1
XCMU cu 0 cap_cmim w=2.895u l=2.895u
Itn 0 tn dc 0 ac 0
Rtn tn 0 1Meg

.control
set num_threads=1
let fs = 256e3
let kb = 1.380649e-23
* corner capacitors at 1 kHz (plot ac1)
ac lin 1 1e3 1e3
let cdac = mag(i(vcm)) / (2 * pi * 1e3)
let cu = mag(i(vcu)) / (2 * pi * 1e3)
let csw = cdac + 31 * cu
* temperature from the 1 MOhm resistor's noise (noise1)
noise v(tn) Itn lin 1 1e3 1e3
let tk = onoise_spectrum^2 / (4 * kb * 1e6)
* phi2 network: input-referred differential current (noise2)
noise v(outp, outn) Iin lin 1 1e3 1e3
let insim = inoise_spectrum
* OTA1's input noise voltage: referred to the series source (noise3)
noise v(outp, outn) Vser lin 1 1e3 1e3
let vd = inoise_spectrum
* the summing nodes' noise from f_s/2 to 1 GHz with each device's share (the last argument: a
* summary at every point); the integrated plot (noise5) to a file in the run's folder, OTA1's
* devices' thermal share summed by benches/noisefold.py, read back with load
noise v(sump, sumn) Iin dec 10 128e3 1e9 1
let sig_all = onoise_total
set filetype=ascii
write fold_in.raw
shell python3 $ROOT/benches/noisefold.py fold_in.raw xota fold_out.raw
load fold_out.raw
let sig2 = sig2_block
let ndev = n_devices
let sampled = ac1.csw * 256e3 * noise3.vd / 2
let folded = (ac1.csw * 256e3 / 2) * sqrt(2 * sig2 / 256e3)
let ktcdac = sqrt(4 * 1.380649e-23 * noise1.tk * ac1.cdac * 256e3) / sqrt(2)
let ktctrim = sqrt(4 * 1.380649e-23 * noise1.tk * 31 * ac1.cu * 256e3) / sqrt(2)
let total = sqrt(noise2.insim^2 + sampled^2 + folded^2 + ktcdac^2 + ktctrim^2)
let p_cap = noise2.insim * 1e12
let p_smp = sampled * 1e12
let p_fld = folded * 1e12
let p_dac = ktcdac * 1e12
let p_trm = ktctrim * 1e12
let p_tot = total * 1e12
let v_uv = noise3.vd * 1e6
let s_uv = sqrt(sig2) * 1e6
let a_uv = noise5.sig_all * 1e6
let c_sw_ff = ac1.csw * 1e15
let t_c = noise1.tk - 273.15
echo "c_sw_ff = $&c_sw_ff"
echo "temp_c = $&t_c"
echo "vn_ota_uv_rthz = $&v_uv"
echo "ota_wideband_uv = $&s_uv"
echo "sum_wideband_uv = $&a_uv"
echo "ota_devices = $&ndev"
echo "ota_capacitive_pa_rthz = $&p_cap"
echo "ota_sampled_pa_rthz = $&p_smp"
echo "ota_folded_pa_rthz = $&p_fld"
echo "ktc_dac_pa_rthz = $&p_dac"
echo "ktc_trim_pa_rthz = $&p_trm"
echo "in_pa_rthz = $&p_tot"
shell date
.endc
.end
