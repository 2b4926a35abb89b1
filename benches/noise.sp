noise: INT1 input-referred current noise at 1 kHz, .noise plus the switched-capacitor terms
* An ESTIMATE, as architecture section 3 states it: .noise cannot see a clocked circuit's
* sampled noise, so the switched-capacitor terms are added in the control block.
*   in_sim (printed as ota_capacitive_pa_rthz): .noise of the phi2 network, OTA1 in INT1 with the
*     10 pF detector, input-referred to a differential current source across inp-inn; it holds
*     OTA1's noise on the input capacitance and every resistor's noise.
*   vn_ota_uv_rthz: OTA1's differential input noise voltage at 1 kHz, from a second .noise
*     referred to a source in series with OTA1's inp.
*   ota_sampled_pa_rthz = C_sw f_s v_d / 2 (OTA noise sampled by the switched caps every cycle).
*   ktc_dac_pa_rthz = sqrt(4 k T C_dac f_s) a side, ktc_trim_pa_rthz with 31 C_u (all units
*     switch every cycle); a side's noise counts half in the differential current, so each is
*     divided by sqrt(2).
*   in_pa_rthz = the root sum of squares (locked row noise.in_pa_rthz <= 0.3).
* C_dac and C_u are measured on kit cap_cmim instances at the corner (cap corner 0.9x / 1.1x);
* T is measured from a bench resistor's thermal noise at the corner's temperature.
* Default sparse solver (KLU breaks .noise).

* supply and levels (references through 100 Ohm)
Vdd vdd 0 {vdd}
Vcmo_s vcmo_s 0 {vdd/2}
Rcmo vcmo_s vcmo 100
Vcmi_s vcmi_s 0 0.30
Rcmi vcmi_s vcmi 100
Vrefn_s vrefn_s 0 {vdd/2-0.3}
Rrefn vrefn_s vrefn 100
Vtrn_s vtrn_s 0 0.15
Rtrn vtrn_s vtrimn 100
* bias: 5 uA into ib from vdd, 10 MOhm in parallel
Iib vdd ib 5u
Rib vdd ib 10Meg
* static enables through 200 Ohm
Vhi hi_s 0 {vdd}
Rhi hi_s hi 200
Vlo lo_s 0 0
Rlo lo_s lo 200

* OTA1, CMFB in phi1 with rst high (cmc at vbn, see benches/pm1.sp); Vser: series test source
Vser sump inpo dc 0 ac 0
XOTA inpo sumn outp outn vcmo ib hi lo lo hi hi vdd 0 cmc cmc ota1

* C_int1 a side, 4 x 1.625 pF
XCI1 sump outn cap_cmim w=32.86u l=32.86u
XCI2 sump outn cap_cmim w=32.86u l=32.86u
XCI3 sump outn cap_cmim w=32.86u l=32.86u
XCI4 sump outn cap_cmim w=32.86u l=32.86u
XCI5 sumn outp cap_cmim w=32.86u l=32.86u
XCI6 sumn outp cap_cmim w=32.86u l=32.86u
XCI7 sumn outp cap_cmim w=32.86u l=32.86u
XCI8 sumn outp cap_cmim w=32.86u l=32.86u
* detector: 10 pF, 1 GOhm shunt, and the test current source (I enters inp, leaves inn)
Cdet sump sumn 10p
Rdet sump sumn 1G
Iin sumn sump dc 0 ac 1
* phi2: DAC1 caps and the lumped trim (31 x 13.02 fF) on the summing nodes through on NMOS switches
XTDtp sump dtp hi 0 nsw w=0.7u
XCDp dtp dbp cap_cmim w=19.71u l=19.71u
XTDbp dbp vrefn hi 0 nsw
XTDtn sumn dtn hi 0 nsw w=0.7u
XCDn dtn dbn cap_cmim w=19.71u l=19.71u
XTDbn dbn vrefn hi 0 nsw
XTTtp sump ttp hi 0 nsw w=0.7u
XCTp ttp tbp cap_cmim w=16.35u l=16.35u
XTTbp tbp vtrimn hi 0 nsw
XTTtn sumn ttn hi 0 nsw w=0.7u
XCTn ttn tbn cap_cmim w=16.35u l=16.35u
XTTbn tbn vtrimn hi 0 nsw
* estimated wire loads of the summing nodes
Cwsp sump 0 20f
Cwsn sumn 0 20f
* DC stand-ins (as in pm1; 1e12 H is open at 1 kHz)
Vpin pin 0 {vdd/2}
Lpp outp pin 1e12
Lpn outn pin 1e12
Lsp sump vcmi 1e12
Lsn sumn vcmi 1e12

* side circuits: the corner's capacitors and temperature
Vcm cm 0 dc 0 ac 1
XCMD cm 0 cap_cmim w=19.71u l=19.71u
Vcu cu 0 dc 0 ac 1
XCMU cu 0 cap_cmim w=2.893u l=2.893u
Itn 0 tn dc 0 ac 0
Rtn tn 0 1Meg

.control
set num_threads=1
let ok = 1
let fs = 256e3
let kb = 1.380649e-23
* corner capacitors at 1 kHz
ac lin 1 1e3 1e3
let cdac = mag(i(vcm)) / (2 * pi * 1e3)
let cu = mag(i(vcu)) / (2 * pi * 1e3)
let csw = cdac + 31 * cu
* temperature from the 1 MOhm resistor's noise
noise v(tn) Itn lin 1 1e3 1e3
let tk = onoise_spectrum^2 / (4 * kb * 1e6)
* phi2 network: input-referred differential current
noise v(outp, outn) Iin lin 1 1e3 1e3
let insim = inoise_spectrum
* OTA1's input noise voltage: referred to the series source
noise v(outp, outn) Vser lin 1 1e3 1e3
let vd = inoise_spectrum
let sampled = ac1.csw * 256e3 * vd / 2
let ktcdac = sqrt(4 * 1.380649e-23 * noise1.tk * ac1.cdac * 256e3) / sqrt(2)
let ktctrim = sqrt(4 * 1.380649e-23 * noise1.tk * 31 * ac1.cu * 256e3) / sqrt(2)
let total = sqrt(noise2.insim^2 + sampled^2 + ktcdac^2 + ktctrim^2)
let p_cap = noise2.insim * 1e12
let p_smp = sampled * 1e12
let p_dac = ktcdac * 1e12
let p_trm = ktctrim * 1e12
let p_tot = total * 1e12
let v_uv = vd * 1e6
let c_sw_ff = ac1.csw * 1e15
let t_c = noise1.tk - 273.15
echo "c_sw_ff = $&c_sw_ff"
echo "temp_c = $&t_c"
echo "vn_ota_uv_rthz = $&v_uv"
echo "ota_capacitive_pa_rthz = $&p_cap"
echo "ota_sampled_pa_rthz = $&p_smp"
echo "ktc_dac_pa_rthz = $&p_dac"
echo "ktc_trim_pa_rthz = $&p_trm"
echo "in_pa_rthz = $&p_tot"
shell date
.endc
.end
