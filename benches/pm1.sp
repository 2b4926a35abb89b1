pm1: OTA1 differential loop gain in the INT1 network, loop broken at the OTA outputs
* Loop gain by double injection at the OTA outputs (Middlebrook's voltage and current tests,
* combined as T = (Tv Ti - 1) / (Tv + Ti + 2), exact for any impedances at the break):
* run 1 drives an antiphase voltage pair Vtp/Vtn in series with the outputs, run 2 an
* antiphase current pair Itp/Itn into the network side. Prints pm_deg (locked row pm1.pm_deg
* >= 55), ugb_mhz, a0_db (OTA1's gain at 1 Hz at the balanced output) and a0_swing_db (at
* +/-0.25 V a side).
*
* Network (every capacitor a kit cap_cmim, top plate on the summing node): C_int1 6.5 pF a side
* (sump to outn, sumn to outp); the 10 pF detector with 1 GOhm across inp-inn; the DAC1 cap
* (586 fF) and the lumped trim (31 x 13.02 fF) on each summing node through on tgates as in
* phi2, bottom plates on vrefn / vtrimn through on tgates; INT2's 0.5 pF sampling cap on each
* output through an on tgate (phi1's load: the worst case of both phases together).
* Static state: OTA1's CMFB in phi1 (refresh caps on vcmo and vbn, sense caps on the outputs)
* with rst high, so that its control node cmc sits at vbn, the charge state that the preset and
* the refresh give it in operation (with rst low it would rest on leakage alone). DC stand-ins,
* open at every analysed frequency (1e12 H is 6e12 Ohm at 1 Hz): the summing nodes tied to vcmi
* and the network side of the outputs to vcmo +/- sw, the state that the integrator's charge and
* the CMFB hold. cm_standin_ua is the common-mode current that the stand-in then carries a side:
* what the CMFB would still have to correct through cmc (the mirrors alone set it within it).
* The CMFB loop stays inside OTA1 (its sense caps sit on the OTA side of the break) and is not
* broken here; int1_packet shows it settling in transient. The preset switch only loads the
* common-mode node cmc, so the differential loop is the one of operation.

.param sw=0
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
* static clocks for the OTA's CMFB (phi1 high) and the switch enables, through 200 Ohm
Vhi hi_s 0 {vdd}
Rhi hi_s hi 200
Vlo lo_s 0 0
Rlo lo_s lo 200

* OTA1 (its side of the break: op, on)
XOTA sump sumn op on vcmo ib hi lo lo hi hi vdd 0 ota1

* the break: voltage tests in series, current tests into the network side (np, nn)
Vtp np op dc 0 ac 0
Vtn nn on dc 0 ac 0
Itp 0 np dc 0 ac 0
Itn 0 nn dc 0 ac 0

* C_int1 a side, 4 x 1.625 pF (C_int1 is drawn as four units)
XCI1 sump nn cap_cmim w=32.86u l=32.86u
XCI2 sump nn cap_cmim w=32.86u l=32.86u
XCI3 sump nn cap_cmim w=32.86u l=32.86u
XCI4 sump nn cap_cmim w=32.86u l=32.86u
XCI5 sumn np cap_cmim w=32.86u l=32.86u
XCI6 sumn np cap_cmim w=32.86u l=32.86u
XCI7 sumn np cap_cmim w=32.86u l=32.86u
XCI8 sumn np cap_cmim w=32.86u l=32.86u
* detector: 10 pF photodiode capacitance and its 1 GOhm shunt (an external part, not the IP's)
Cdet sump sumn 10p
Rdet sump sumn 1G
* DAC1 caps in phi2: top on the summing node, bottom on vrefn
XTDtp sump dtp hi lo vdd 0 tgate
XCDp dtp dbp cap_cmim w=19.71u l=19.71u
XTDbp dbp vrefn hi lo vdd 0 tgate
XTDtn sumn dtn hi lo vdd 0 tgate
XCDn dtn dbn cap_cmim w=19.71u l=19.71u
XTDbn dbn vrefn hi lo vdd 0 tgate
* trim, lumped: 31 units of 13.02 fF = 403.6 fF a side
XTTtp sump ttp hi lo vdd 0 tgate
XCTp ttp tbp cap_cmim w=16.35u l=16.35u
XTTbp tbp vtrimn hi lo vdd 0 tgate
XTTtn sumn ttn hi lo vdd 0 tgate
XCTn ttn tbn cap_cmim w=16.35u l=16.35u
XTTbn tbn vtrimn hi lo vdd 0 tgate
* INT2's sampling load, 0.5 pF a side through its tgate, other plate on vcmo
XTS2p np s2p hi lo vdd 0 tgate
XCS2p s2p vcmo cap_cmim w=18.2u l=18.2u
XTS2n nn s2n hi lo vdd 0 tgate
XCS2n s2n vcmo cap_cmim w=18.2u l=18.2u
* estimated wire loads of the summing nodes (about 150 um of shielded Metal2 each)
Cwsp sump 0 20f
Cwsn sumn 0 20f

* DC stand-ins (see the header)
Vpinp pinp 0 {vdd/2+sw}
Vpinn pinn 0 {vdd/2-sw}
Lpp np pinp 1e12
Lpn nn pinn 1e12
Lsp sump vcmi 1e12
Lsn sumn vcmi 1e12

.control
set num_threads=1
let ok = 1
op
let cmcerr = 1000*(v(xota.cmc) - v(ib))
echo "cmc_minus_vbn_mv = $&cmcerr"
let iota = -i(vdd)*1e6
echo "supply_ua = $&iota"
* the stand-in's common-mode current, a side: what the CMFB must still correct through cmc
let icm = 1e6 * (i(lpp) + i(lpn)) / 2
echo "cm_standin_ua = $&icm"
let vph = v(vdd)/2 + 0.25
let vpl = v(vdd)/2 - 0.25
set vphs = "$&vph"
set vpls = "$&vpl"
* ---- differential: run 1, voltage test ----
alter vtp acmag = 0.5
alter vtn acmag = 0.5
alter vtn acphase = 180
ac dec 20 1 1e9
let tv = -(v(op) - v(on)) / (v(np) - v(nn))
let aota = (v(op) - v(on)) / (v(sump) - v(sumn))
let a0 = db(aota[0])
echo "a0_db = $&a0"
* ---- run 2, current test ----
alter vtp acmag = 0
alter vtn acmag = 0
alter itp acmag = 0.5
alter itn acmag = 0.5
alter itn acphase = 180
ac dec 20 1 1e9
let ti = (i(vtp) - i(vtn)) / ((0.5 - i(vtp)) - (-0.5 - i(vtn)))
let tt = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
let tmag = mag(tt)
let tph = 180 / pi * cph(tt)
meas ac fu when tmag = 1 fall = 1
if fu > 0
  meas ac phu find tph at = fu
  let pm = 180 + phu
  let ugb = fu / 1e6
  echo "pm_deg = $&pm"
  echo "ugb_mhz = $&ugb"
else
  echo "pm1: no unity-gain crossing found"
  let ok = 0
end
* ---- gain at the edge of the swing: outputs pinned at vcmo +/- 0.25 V ----
alter itp acmag = 0
alter itn acmag = 0
alter vtp acmag = 0.5
alter vtn acmag = 0.5
alter vpinp dc = $vphs
alter vpinn dc = $vpls
ac dec 20 1 10
let aotas = (v(op) - v(on)) / (v(sump) - v(sumn))
let a0s = db(aotas[0])
echo "a0_swing_db = $&a0s"
if ok = 0
  echo "pm1: a measurement failed"
end
shell date
.endc
.end
