int1_packet: INT1 alone, packet per side, trim steps, common mode after reset, OTA1 current
* 4 cycles of rst, then 19 free cycles with bs alternating (1 in odd cycles), the detector (10 pF,
* 1 GOhm, 0 dark current) on inp-inn, INT2's sampling stand-in (0.5 pF a side, sampled in phi1
* and emptied to vcmo in phi2) on x1p/x1n. Clocks, bs and rst from bench PULSE sources through
* 200 Ohm with 5 ns edges: clk high -> phi1, 30 ns non-overlap gaps, phi1d/phi2d fall 6 ns after
* phi1/phi2; bs moves in the gap before phi1.
* x1p/x1n are read at the end of every phi1 (x1 is still there: DAC1 and the trim act in phi2).
*   packet_p_fc / packet_n_fc: C_int1 (nominal 6.5 pF) x half the difference of a side's step with
*     bs = 1 and bs = 0, mean over cycles 6-21 (nominal 351.6 fC; it moves with the cap corner)
*   trim: one run per code (00000 and each single bit); I = C_int1 dx1 / (2 N T_s) over the
*     16 cycles 6-22 (bs alternating nets zero); step_tK_na = I(bit K) - I(00000); code0_na is
*     the code-00000 reading (offset of the DAC and the switches, no dark current)
*   cm_err_mv: largest |(x1p + x1n)/2 - vcmo| at the phi1 ends of cycles 5-22 (after rst release)
*   sum_cm_err_mv: the same for the summing nodes against vcmi
*   ota1_idd_ua: int1's mean current from vdd over cycle 20 (OTA1 plus a few nA of logic), the
*     5 uA of ib1 comes from the bench's source on top
.param tper=3.90625u hper=1.953125u g=15n e=5n dd=6n

* supply and levels (references through 100 Ohm)
Vdd vdd 0 {vdd}
Vmeas vdd vddi 0
Vcmo_s vcmo_s 0 {vdd/2}
Rcmo vcmo_s vcmo 100
Vrefp_s vrefp_s 0 {vdd/2+0.3}
Rrefp vrefp_s vrefp 100
Vrefn_s vrefn_s 0 {vdd/2-0.3}
Rrefn vrefn_s vrefn 100
Vcmi_s vcmi_s 0 0.30
Rcmi vcmi_s vcmi 100
Vtrp_s vtrp_s 0 0.45
Rtrp vtrp_s vtrimp 100
Vtrn_s vtrn_s 0 0.15
Rtrn vtrn_s vtrimn 100
* bias: 5 uA into ib1 from vdd, 10 MOhm in parallel
Iib vdd ib1 5u
Rib vdd ib1 10Meg

* clocks through 200 Ohm, 5 ns edges (phi1 high at t = 0)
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
* bs = 1 in odd cycles, edges 3 ns before the cycle starts
Vbs bss 0 PULSE(0 {vdd} {tper-3n} {e} {e} {tper-e} {2*tper})
Rbs bss bs 200
Vbsb bsbs 0 PULSE({vdd} 0 {tper-3n} {e} {e} {tper-e} {2*tper})
Rbsb bsbs bsb 200
* rst high for 4 cycles, released at the start of cycle 4 (before phi1 rises)
Vrst rsts 0 PWL(0 {vdd} {4*tper-3n} {vdd} {4*tper+2n} 0)
Rrst rsts rst 200
* trim code pins (static), through 200 Ohm; the control block sets them
Vt4 t4s 0 0
Rt4 t4s t4 200
Vt3 t3s 0 0
Rt3 t3s t3 200
Vt2 t2s 0 0
Rt2 t2s t2 200
Vt1 t1s 0 0
Rt1 t1s t1 200
Vt0 t0s 0 0
Rt0 t0s t0 200

* detector: 10 pF, 1 GOhm shunt, 0 dark current (an external part)
Cdet inp inn 10p
Rdet inp inn 1G
Idark inp inn 0

* INT1 is expanded first in every deck (design review N2): the kit draws each device's mismatch
* as ngspice expands the subcircuits, in netlist order, so with INT1 first its devices draw the
* same numbers here as in the whole circuit and the block runs at the same corner and sample
XI1 inp inn x1p x1n vrefp vrefn vtrimp vtrimn vcmi vcmo ib1 ea eab eb ebb t4 t3 t2 t1 t0 phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db rst vddi 0 int1
* DAC1's reference enables from the product's driver, as at the top level (cells/stiloop.spice),
* with the enable lines' wire (15 fF each)
XDD bs bsb phi1d phi2d ea eab eb ebb vddi 0 dacdrv
Cwea ea 0 15f
Cweab eab 0 15f
Cweb eb 0 15f
Cwebb ebb 0 15f

* INT2's sampling stand-in: C_s2 = 0.5 pF a side onto x1 in phi1, emptied to vcmo in phi2
XS2Ap x1p s2p phi1 phi1b vdd 0 tgate
XS2Bp s2p vcmo phi2 phi2b vdd 0 tgate
XCS2p s2p vcmo cap_cmim w=18.2u l=18.2u
XS2An x1n s2n phi1 phi1b vdd 0 tgate
XS2Bn s2n vcmo phi2 phi2b vdd 0 tgate
XCS2n s2n vcmo cap_cmim w=18.2u l=18.2u

.include ../cells/int1.spice

.option method=gear reltol=1e-4
.control
set num_threads=1
save vdd x1p x1n inp inn vcmo vcmi i(vmeas)
* constants, in the const plot so that every run's plot sees them
let tper = 3.90625e-6
let hper = 1.953125e-6
let cint = 6.5e-12
op
let vddv = v(vdd)
set vdds = "$&vddv"
set nfail = 0
* code runs: 0 = 00000, then t0..t4 alone
foreach run 0 1 2 3 4 5
  if $run = 1
    alter vt0 dc = $vdds
  end
  if $run = 2
    alter vt0 dc = 0
    alter vt1 dc = $vdds
  end
  if $run = 3
    alter vt1 dc = 0
    alter vt2 dc = $vdds
  end
  if $run = 4
    alter vt2 dc = 0
    alter vt3 dc = $vdds
  end
  if $run = 5
    alter vt3 dc = 0
    alter vt4 dc = $vdds
  end
  tran 2n 89.84375u 0 20n
  * x1 at the end of phi1 of cycles 5..22; the step from cycle k-1 to k carries bs[k-1]
  let k = 5
  let cme = 0
  let scme = 0
  let sp = 0
  let sn = 0
  let sg = 1
  let prevp = 0
  let prevn = 0
  let x6 = 0
  let x22 = 0
  let nm = 0
  while k < 23
    let ts = k * tper + hper - 60e-9
    meas tran mxp find v(x1p) at = $&ts
    meas tran mxn find v(x1n) at = $&ts
    meas tran msp find v(inp) at = $&ts
    meas tran msn find v(inn) at = $&ts
    meas tran mcm find v(vcmo) at = $&ts
    meas tran mci find v(vcmi) at = $&ts
    let nm = nm + 1
    let e1 = abs((mxp + mxn) / 2 - mcm)
    let e2 = abs((msp + msn) / 2 - mci)
    if e1 > cme
      let cme = e1
    end
    if e2 > scme
      let scme = e2
    end
    if k > 5
      if k < 22
        * bs[k-1] = 1 for k = 6, 8, ...: sg = +1 there
        let sp = sp + sg * (mxn - prevn)
        let sn = sn - sg * (mxp - prevp)
        let sg = -sg
      end
    end
    if k = 6
      let x6 = mxp - mxn
    end
    if k = 22
      let x22 = mxp - mxn
    end
    let prevp = mxp
    let prevn = mxn
    let k = k + 1
  end
  if nm < 18
    echo "int1_packet: a measure failed in run $run"
    set nfail = 1
  end
  * trim reading over cycles 6..22 (16 cycles; bs alternating nets zero)
  let itr = 1e9 * cint * (x22 - x6) / (2 * 16 * tper)
  if $run = 0
    let pkp = 1e15 * cint * sp / 16
    let pkn = 1e15 * cint * sn / 16
    echo "packet_p_fc = $&pkp"
    echo "packet_n_fc = $&pkn"
    let cmmv = 1000 * cme
    let scmmv = 1000 * scme
    echo "cm_err_mv = $&cmmv"
    echo "sum_cm_err_mv = $&scmmv"
    meas tran iavg avg i(vmeas) from = 78.125u to = 82.03125u
    let iua = 1e6 * iavg
    echo "ota1_idd_ua = $&iua"
    set i0s = "$&itr"
    echo "code0_na = $&itr"
  else
    let stp = itr - $i0s
    if $run = 1
      echo "step_t0_na = $&stp"
    end
    if $run = 2
      echo "step_t1_na = $&stp"
    end
    if $run = 3
      echo "step_t2_na = $&stp"
    end
    if $run = 4
      echo "step_t3_na = $&stp"
    end
    if $run = 5
      echo "step_t4_na = $&stp"
    end
  end
end
shell date
.endc
.end
