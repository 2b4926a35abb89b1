pm1: OTA1 differential loop gain in the INT1 network, loop broken at the OTA outputs, and its
* common-mode loop gain, loop broken at the CMFB control node cmc
* Loop gain by double injection at the OTA outputs (Middlebrook's voltage and current tests,
* combined as T = (Tv Ti - 1) / (Tv + Ti + 2), exact for any impedances at the break):
* run 1 drives an antiphase voltage pair Vtp/Vtn in series with the outputs, run 2 an
* antiphase current pair Itp/Itn into the network side. Prints pm_deg (locked row pm1.pm_deg
* >= 55), ugb_mhz, a0_db (OTA1's gain at 1 Hz at the balanced output) and a0_swing_db (at
* +/-0.25 V a side).
*
* Network: INT1's own cells on the network side of the break, int1sc (C_int1 6.5 pF a side, sump
* to outn and sumn to outp; DAC1; the reset switches) and trim, so that a configuration that
* draws them simulates them extracted; the 10 pF detector with 1 GOhm across inp-inn; the wires
* between INT1's cells with cells/int1.spice's loads, couplings to rst and the clocks among them,
* in a block that layout/wireloads.py generates with them (make wireloads; design review N5,
* where this bench's hand-typed loads had missed the couplings). The network is held in phi2, rst
* low: DAC1's top plates on the summing nodes and its bottom plates on vrefn (ea, eab, eb, ebb
* all high), the trim's top plates on the summing nodes and every bottom plate on vtrimn (code
* 00000, phi2d high). INT2's 0.5 pF sampling cap on each output through an on switch of the unit
* tgate's devices (phi1's load: the worst case of both phases together).
* Static state: OTA1's CMFB in phi1 (refresh caps on vcmo and vbn, sense caps on the outputs)
* with rst high, so that its control node cmc sits at vbn, the charge state that the preset and
* the refresh give it in operation (with rst low it would rest on leakage alone). DC stand-ins,
* open at every analysed frequency (1e12 H is 6e12 Ohm at 1 Hz): the summing nodes tied to vcmi
* and the network side of the outputs to vcmo +/- sw, the state that the integrator's charge and
* the CMFB hold. cm_standin_ua is the common-mode current that the stand-in then carries a side:
* what the CMFB would still have to correct through cmc (the mirrors alone set it within it).
* The preset switch only loads the common-mode node cmc, so the differential loop is the one of
* operation.
*
* Common-mode loop (design review, first landing, L3): OTA1 (cells/ota1.spice) has its CMFB
* control node as two ports, here cmcs (sense and refresh caps, preset switch) and cmcg (the
* CMFB sinks' gates), joined by the test source Vtcm; run 3 drives
* Vtcm, run 4 the current Itcm into the gate side, combined as above. rst is low in these runs
* (the preset switch off, as in operation), and the CMFB clocks are static in one phase at a
* time: phi1 (sense caps from the outputs to cmc, refresh caps on vcmo and vbn) and phi2 (the
* refresh caps joined in parallel to the sense caps, outputs to cmc). The sense side of cmc then
* has no DC path; a stand-in of 1e12 H to vbn (ib) holds it at the charge state of operation
* (the same operating point as the differential runs), open at every analysed frequency. The
* differential loop stays closed and the outputs' DC stand-ins stay, as in the runs above.
* Prints pm_cm_p1_deg, ugb_cm_p1_mhz, pm_cm_p2_deg, ugb_cm_p2_mhz, pm_cm_deg (the worse phase,
* the project's row pm1.pm_cm_deg >= 55) and ugb_cm_mhz (its crossover), cm_dc_db (the
* common-mode loop gain at 1 Hz, phi1), and cmc_gate_ff (the CMFB sinks' gate capacitance, from
* run 3 at 100 kHz).

.param sw=0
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
* static switch enables of the network, through 200 Ohm
Vhi hi_s 0 {vdd}
Rhi hi_s hi 200
Vlo lo_s 0 0
Rlo lo_s lo 200
* OTA1's CMFB clocks and rst, each through 200 Ohm: phi1 high and rst high to start with
Vc1 c1_s 0 {vdd}
Rc1 c1_s c1 200
Vc1b c1b_s 0 0
Rc1b c1b_s c1b 200
Vc2 c2_s 0 0
Rc2 c2_s c2 200
Vc2b c2b_s 0 {vdd}
Rc2b c2b_s c2b 200
Vrst rst_s 0 {vdd}
Rrst rst_s crst 200

* OTA1 (its side of the break: op, on); its CMFB control node in two halves, cmcs and cmcg
XOTA sump sumn op on vcmo ib c1 c1b c2 c2b crst vdd 0 cmcs cmcg ota1

* the common-mode break at cmc: voltage test in series, current test into the gate side
Vtcm cmcg cmcs dc 0 ac 0
Itcm 0 cmcg dc 0 ac 0
* the sense side's DC stand-in (see the header)
Lcm cmcs ib 1e12

* the break: voltage tests in series, current tests into the network side (np, nn)
Vtp np op dc 0 ac 0
Vtn nn on dc 0 ac 0
Itp 0 np dc 0 ac 0
Itn 0 nn dc 0 ac 0

* INT1's network (see the header): int1sc in phi2 with rst low, the trim in phi2 at code 00000
XSC sump sumn np nn vrefp vrefn vcmi vcmo hi hi hi hi lo hi lo vdd 0 int1sc
XTR sump sumn vtrimp vtrimn vcmi lo lo lo lo lo lo lo hi hi hi lo vdd 0 trim
* detector: 10 pF photodiode capacitance and its 1 GOhm shunt (an external part, not the IP's)
Cdet sump sumn 10p
Rdet sump sumn 1G
* INT2's sampling load, 0.5 pF a side through an on switch of the unit tgate's devices, other
* plate on vcmo
XS2pn np hi s2p 0 sg13_lv_nmos w=1u l=0.13u ng=1
XS2pp np lo s2p vdd sg13_lv_pmos w=3u l=0.13u ng=1
XCS2p s2p vcmo cap_cmim w=18.2u l=18.2u
XS2nn nn hi s2n 0 sg13_lv_nmos w=1u l=0.13u ng=1
XS2np nn lo s2n vdd sg13_lv_pmos w=3u l=0.13u ng=1
XCS2n s2n vcmo cap_cmim w=18.2u l=18.2u
* ---- BEGIN: GENERATED by layout/wireloads.py (make wireloads); do not edit
* The wires between INT1's cells: cells/int1.spice's wire loads (the same values,
* written by the same run), each on the bench net that stands for int1's net here
* (PM1_NETS in layout/wireloads.py); each capacitor is named after int1's nets.
* Source: build/extracted/int1.spice less build/extracted/ota1.spice,
* build/extracted/int1sc.spice, build/extracted/trim.spice (signoff extract layout/extract.toml
* int1 ota1 int1sc trim), on build/gds from layout/int1.py of commit c34e887.
Cw_phi1_phi2 c1 c2 8.79f
Cw_x1n_x1p nn np 4.41f
Cw_inn_inp sumn sump 4.39f
Cw_rst_x1p crst np 4.37f
Cw_phi2_rst c2 crst 1.85f
Cw_phi2_phi2d c2 hi 1.79f
Cw_phi1_phi1d c1 lo 1.78f
Cw_phi1d_phi2 lo c2 0.63f
Cw_rst_x1n crst nn 0.22f
Cw_inn_phi1 sumn c1 0.21f
Cw_inn_phi2 sumn c2 0.17f
Cw_phi2_x1p c2 np 0.16f
Cw_phi2_x1n c2 nn 0.15f
Cw_phi1_x1n c1 nn 0.14f
Cw_inp_phi1 sump c1 0.14f
Cw_phi1_x1p c1 np 0.14f
Cw_phi1_rst c1 crst 0.13f
Cw_inp_phi2 sump c2 0.13f
Cw_cmc_phi1 cmcs c1 0.11f
Cw_cmc_phi2 cmcs c2 0.11f
Cw_cmc cmcs 0 4.80f
Cw_ib1 ib 0 3.10f
Cw_inn sumn 0 4.43f
Cw_inp sump 0 4.54f
Cw_phi1 c1 0 16.08f
Cw_phi1db hi 0 0.13f
Cw_phi2 c2 0 12.40f
Cw_phi2db lo 0 0.15f
Cw_rst crst 0 12.74f
Cw_t0 lo 0 1.87f
Cw_t1 lo 0 0.10f
Cw_t2 lo 0 0.07f
Cw_t3 lo 0 0.08f
Cw_t4 lo 0 2.41f
Cw_vcmi vcmi 0 17.06f
Cw_vcmo vcmo 0 22.05f
Cw_vtrimn vtrimn 0 0.93f
Cw_vtrimp vtrimp 0 0.20f
Cw_x1n nn 0 7.57f
Cw_x1p np 0 3.14f
* ---- END of the lines generated by layout/wireloads.py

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
* the DC current of the sense side's stand-in (leakage only: rst holds cmc at vbn here)
let icmc = 1e9 * i(lcm)
echo "cmc_standin_na = $&icmc"
let iota = -i(vdd)*1e6
echo "supply_ua = $&iota"
* the stand-in's common-mode current, a side: what the CMFB must still correct through cmc
let icm = 1e6 * (i(lpp) + i(lpn)) / 2
echo "cm_standin_ua = $&icm"
let vph = v(vdd)/2 + 0.25
let vpl = v(vdd)/2 - 0.25
set vphs = "$&vph"
set vpls = "$&vpl"
let vcmv = v(vdd)/2
set vcms = "$&vcmv"
let vddv = v(vdd)
set vdds = "$&vddv"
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
* ---- common-mode loop, rst low, CMFB in phi1 and then in phi2 ----
alter vpinp dc = $vcms
alter vpinn dc = $vcms
alter vtp acmag = 0
alter vtn acmag = 0
alter vrst dc = 0
* phi1, run 3: voltage test (plot ac4)
alter itcm acmag = 0
alter vtcm acmag = 1
ac dec 20 1 1e9
let tvc = -v(cmcs) / v(cmcg)
let tdc = db(tvc[0])
echo "cm_dc_db = $&tdc"
let ygate = -i(vtcm) / v(cmcg)
let ygim = imag(ygate)
meas ac yim find ygim at = 1e5
let cgate = yim / (2 * pi * 1e5) * 1e15
echo "cmc_gate_ff = $&cgate"
* phi1, run 4: current test (plot ac5)
alter vtcm acmag = 0
alter itcm acmag = 1
ac dec 20 1 1e9
let tic = i(vtcm) / (1 - i(vtcm))
let tcm = (ac4.tvc * tic - 1) / (ac4.tvc + tic + 2)
let tcmag = mag(tcm)
let tcph = 180 / pi * cph(tcm)
meas ac fuc when tcmag = 1 fall = 1
if fuc > 0
  meas ac phuc find tcph at = fuc
  let pmc = 180 + phuc
  let ugbc = fuc / 1e6
  echo "pm_cm_p1_deg = $&pmc"
  echo "ugb_cm_p1_mhz = $&ugbc"
  set pmc1 = "$&pmc"
  set ugbc1 = "$&ugbc"
else
  echo "pm1: no common-mode unity-gain crossing found in phi1"
  let ok = 0
end
* phi2: the refresh caps joined to the sense caps
alter vc1 dc = 0
alter vc1b dc = $vdds
alter vc2 dc = $vdds
alter vc2b dc = 0
* phi2, run 3: voltage test (plot ac6)
alter itcm acmag = 0
alter vtcm acmag = 1
ac dec 20 1 1e9
let tvc = -v(cmcs) / v(cmcg)
* phi2, run 4: current test (plot ac7)
alter vtcm acmag = 0
alter itcm acmag = 1
ac dec 20 1 1e9
let tic = i(vtcm) / (1 - i(vtcm))
let tcm = (ac6.tvc * tic - 1) / (ac6.tvc + tic + 2)
let tcmag = mag(tcm)
let tcph = 180 / pi * cph(tcm)
meas ac fuc when tcmag = 1 fall = 1
if fuc > 0
  meas ac phuc find tcph at = fuc
  let pmc = 180 + phuc
  let ugbc = fuc / 1e6
  echo "pm_cm_p2_deg = $&pmc"
  echo "ugb_cm_p2_mhz = $&ugbc"
  set pmc2 = "$&pmc"
  set ugbc2 = "$&ugbc"
else
  echo "pm1: no common-mode unity-gain crossing found in phi2"
  let ok = 0
end
if ok = 1
  let pmc1v = $pmc1
  let pmc2v = $pmc2
  if pmc1v < pmc2v
    echo "pm_cm_deg = $pmc1"
    echo "ugb_cm_mhz = $ugbc1"
  else
    echo "pm_cm_deg = $pmc2"
    echo "ugb_cm_mhz = $ugbc2"
  end
end
if ok = 0
  echo "pm1: a measurement failed"
end
shell date
.endc
.end
