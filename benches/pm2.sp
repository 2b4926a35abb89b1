pm2: OTA2 differential and common-mode loop gains in INT2's phi2 network
* Two copies of INT2's network (int2net: C_int2, C_s2, DAC2, their switches, reset switches; drawn,
* so its own wires come with its extraction) held statically in phi2 (phi2 = phi2d = vdd, phi1 = phi1d = 0, bs = 0, rst = 0), each
* loaded by the comparator (cells/comp.spice) as it is in phi2: its strobe phic low (clkgen
* holds it low from the fall of phi1d to the end of phi2d), driven through 200 Ohm as the other
* clocks, so its pair's drains are precharged to vdd; its outputs q/qb drive the next stage of
* the top level, a dacdrv (cells/dacdrv.spice) with its enable lines' wire (15 fF each):
*  A: ota2 with its DM loop broken at its inputs: each summing node reaches its OTA input through
*     1 GH (DC closed), and the OTA inputs are driven through 1 F by +/-0.5 V AC.
*     T_dm = -(v(sump) - v(sumn)) / (v(ip) - v(in)). The OTA's input gates (about 20 fF) are
*     left off the network side, 1-2 % of the 1.6 pF on each summing node.
*  B: ota2 with its CM loop broken between the output CM sense (cms) and the error
*     amplifier's gate (cmi) the same way; T_cm = -v(cms) / v(cmi). The DM loop is closed.
* Both: analysis aids give the summing nodes a DC level: 100 MOhm across each C_int2 closes the
* DC loop, and 10 MOhm to vcmo holds the OTA's input common mode, as rst does in INT2 (without it
* ngspice may settle in the all-off state of an OTA whose inputs follow its outputs). Their corner
* is near 10 kHz; at the crossover they move the loop gain by under 0.2 % and 0.1 deg.
* idd_ua: current of copy A's OTA (its supply pin and the 5 uA bias pin, with
* the 10 MOhm shunt). a0_db: OTA2 differential gain at 1 Hz in copy A. ugb_mhz: DM loop gain
* crossover.
* int2net and ota2 are cells of both configurations that run this deck (signoff/stiloop.toml,
* signoff/int2.toml), which supply their extractions. The comparator and its next stage, with
* the unit gates they place: under signoff/stiloop.toml cells of the configuration, which
* supplies them; signoff/int2.toml, which signs off INT2 alone, takes them from these files
* (schematics with their estimated wire loads)
.include cells/comp.spice
.include cells/dacdrv.spice
.include cells/inv.spice
.include cells/nand2.spice
.option method=gear reltol=1e-4

Vdd vdd 0 {vdd}
Vdda vdda 0 {vdd}
Vddb vddb 0 {vdd}
* references through 100 Ohm
Vcm vcms 0 {vdd/2}
Rcm vcms vcmo 100
Vrp vrps 0 {vdd/2+0.3}
Rrp vrps vrefp 100
Vrn vrns 0 {vdd/2-0.3}
Rrn vrns vrefn 100
* static phi2 levels through 200 Ohm, as the clock drivers would hold them
Vp1 p1s 0 0
Rp1 p1s phi1 200
Vp1b p1bs 0 {vdd}
Rp1b p1bs phi1b 200
Vp1d p1ds 0 0
Rp1d p1ds phi1d 200
Vp1db p1dbs 0 {vdd}
Rp1db p1dbs phi1db 200
Vp2 p2s 0 {vdd}
Rp2 p2s phi2 200
Vp2b p2bs 0 0
Rp2b p2bs phi2b 200
Vp2d p2ds 0 {vdd}
Rp2d p2ds phi2d 200
Vp2db p2dbs 0 0
Rp2db p2dbs phi2db 200
* DAC2 enables as the top level's driver holds them in phi2 with bs = 0: ea = phi2d.bsb = 1
Vea eas 0 {vdd}
Rea eas ea 200
Veab eabs 0 0
Reab eabs eab 200
Veb ebs 0 0
Reb ebs eb 200
Vebb ebbs 0 {vdd}
Rebb ebbs ebb 200
Vrst rsts 0 0
Rrst rsts rst 200
* comparator strobe, low through phi2
Vphc phcs 0 0
Rphc phcs phic 200
* x1 held at vcmo through 1 kOhm, standing in for OTA1's outputs
Rx1pa vcmo x1pa 1k
Rx1na vcmo x1na 1k
Rx1pb vcmo x1pb 1k
Rx1nb vcmo x1nb 1k

* ---- copy A: DM loop broken at the OTA inputs
XNA x1pa x1na sumpa sumna x2pa x2na vrefp vrefn vcmo ea eab eb ebb phi1 phi1b phi1d phi1db phi2
+ phi2b phi2d phi2db rst vdd 0 int2net
Iba vdda iba 5u
Rba vdda iba 10Meg
XOA ipa ina x2pa x2na vcmo iba cmsa cmsa vdda 0 ota2
Lbpa sumpa ipa 1G
Lbna sumna ina 1G
Cjpa ipa injpa 1
Cjna ina injna 1
Vjpa injpa 0 dc 0 ac 0.5
Vjna injna 0 dc 0 ac 0.5 180
Rdpa sumpa x2na 100Meg
Rdna sumna x2pa 100Meg
Rcpa sumpa vcmo 10Meg
Rcna sumna vcmo 10Meg
* the comparator and its next stage
XKA x2pa x2na phic qa qba vdd 0 comp
XQA qa qba phi1d phi2d qeaa qeaba qeba qebba vdd 0 dacdrv
Cqeaa qeaa 0 15f
Cqeaba qeaba 0 15f
Cqeba qeba 0 15f
Cqebba qebba 0 15f

* ---- copy B: CM loop broken at the CMFB error amplifier's input
XNB x1pb x1nb sumpb sumnb x2pb x2nb vrefp vrefn vcmo ea eab eb ebb phi1 phi1b phi1d phi1db phi2
+ phi2b phi2d phi2db rst vdd 0 int2net
Ibb vddb ibb 5u
Rbb vddb ibb 10Meg
XOB sumpb sumnb x2pb x2nb vcmo ibb cmsb cmib vddb 0 ota2
Lbcm cmsb cmib 1G
Cjcm cmib injcm 1
Vjcm injcm 0 dc 0 ac 1
Rdpb sumpb x2nb 100Meg
Rdnb sumnb x2pb 100Meg
Rcpb sumpb vcmo 10Meg
Rcnb sumnb vcmo 10Meg
XKB x2pb x2nb phic qb_ qbb vdd 0 comp
XQB qb_ qbb phi1d phi2d qeab qeabb qebb qebbb vdd 0 dacdrv
Cqeab qeab 0 15f
Cqeabb qeabb 0 15f
Cqebb qebb 0 15f
Cqebbb qebbb 0 15f

* an aid to the operating point: 100 GOhm from every node to ground (at most 10 pA a node, a
* thousandth of the 10 MOhm shunts' current below). At ss_1p08V_m40C, with the comparators and
* the 14 kOhm nulling resistors, Newton and its steppings failed and ngspice's transient start
* left the op command in the all-off state (outputs at 0.33 V, the OTA inputs apart from the
* summing nodes across the 1 GH inductors, which that start does not charge; the ac's own
* operating point was right); 1 TOhm fixed it on the first drawn INT2, 100 GOhm on the compacted
* one (docs/design-notes/int2-layout.md, Failures)
.option rshunt=1e11
* a start for the operating point: every loop node at the common mode (Newton alone may miss it)
.nodeset v(sumpa)={vdd/2} v(sumna)={vdd/2} v(ipa)={vdd/2} v(ina)={vdd/2} v(x2pa)={vdd/2} v(x2na)={vdd/2}
.nodeset v(sumpb)={vdd/2} v(sumnb)={vdd/2} v(x2pb)={vdd/2} v(x2nb)={vdd/2} v(cmsb)={vdd/2} v(cmib)={vdd/2}

.control
op
let idd = -i(vdda)*1e6
echo "idd_ua = $&idd"
let vop = v(x2pa)
let von = v(x2na)
let vcmb = v(cmsb)
echo "op_x2p = $&vop"
echo "op_x2n = $&von"
echo "op_cms_b = $&vcmb"
ac dec 40 1 1G
let tdm = -(v(sumpa)-v(sumna))/(v(ipa)-v(ina))
let adm = (v(x2pa)-v(x2na))/(v(ipa)-v(ina))
let tcm = -v(cmsb)/v(cmib)
let tdmdb = db(tdm)
let tdmph = 180/pi*ph(tdm)
let tcmdb = db(tcm)
let tcmph = 180/pi*ph(tcm)
let admdb = db(adm)
* each measure starts from a sentinel: a failed measure leaves it in place
let m_a0 = -999
let m_fdm = -1
let m_phdm = -999
let m_fcm = -1
let m_phcm = -999
let m_tcm0 = -999
meas ac m_a0 find admdb at=1
meas ac m_fdm when tdmdb=0 fall=1
meas ac m_phdm find tdmph when tdmdb=0 fall=1
meas ac m_fcm when tcmdb=0 fall=1
meas ac m_phcm find tcmph when tcmdb=0 fall=1
meas ac m_tcm0 find tcmdb at=1
if m_a0 > -999 & m_fdm > 0 & m_phdm > -999 & m_fcm > 0 & m_phcm > -999 & m_tcm0 > -999
* phase margin from the wrapped phase at the crossover, in (-180, 180]
  let pmdm = 180 + m_phdm
  let pmcm = 180 + m_phcm
  if pmdm > 180
    let pmdm = pmdm - 360
  end
  if pmcm > 180
    let pmcm = pmcm - 360
  end
  let ugb = m_fdm/1e6
  let ugbcm = m_fcm/1e6
  echo "pm_dm_deg = $&pmdm"
  echo "pm_cm_deg = $&pmcm"
  echo "ugb_mhz = $&ugb"
  echo "cm_ugb_mhz = $&ugbcm"
  echo "a0_db = $&m_a0"
  echo "cm_loop_dc_db = $&m_tcm0"
else
  echo "pm2: a measure failed"
end
.endc
.end
