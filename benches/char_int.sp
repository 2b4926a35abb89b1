char_int: INT1 and INT2 in series, open loop, for the model's packets, trim steps and INT2 gains
* The model's block run of the integrators (model/modulator.py; benches/blockchar.py runs it at
* the run's corner and sample and fits the figures, model/characterise.py). INT1 (cells/int1.spice)
* drives INT2 (cells/int2.spice) as in the top level, INT2 drives the comparator (its strobe
* held low) and the comparator a dacdrv; one dacdrv drives both DACs' reference switches from a
* fixed bit pattern, through the top level's reference lines (rhigh 0.5u x 7.35u). Clocks, bs, rst and the code
* pins from bench sources through 200 Ohm with 5 ns edges, as in int1_packet: phi1 high in the
* first half of each cycle, 15 ns non-overlap gaps (20 ns with the edges), phi1d/phi2d fall 6 ns
* after phi1/phi2; bs and the code pins change 3 ns before each cycle (in the gap, where the
* comparator's latch changes bs and after the trim's p side has left its select node at phi2d).
* Detector: 10 pF and 1 GOhm across inp-inn, and a known test current into inp: 22.5 nA (a
* quarter of the nominal full scale) from the middle of cycle 5 on (100 ns rise, after INT2 has
* sampled x1), so that the fit reads the input's gain on x1 (C_int1 as built over nominal) from
* two code-00000 windows, one before it and one with it. Cycle 5, where it rises (and the 10 pF
* take their share of the summing nodes' step), is left out of the fit.
* Cycle k runs from k T; rst holds cycles 0-1; cycle 2 settles; cycles 3-4 and 6-17 are measured:
*   bs (1 = y = +1, a packet removed from x1) in cycles 2-17: 0 1 0 1 1 0 1 0 1 1 0 1 1 0 1 1,
*   chosen (among all 2^16) so that x1 stays within 1.2 packets and x2 within 1.5 state units a
*   side, and x1 does not follow y, for the fits of INT1's packet and INT2's two gains (least
*   squares, condition numbers 18 and 4);
*   trim code: 00000 in cycles 2-7, then one bit alone for two cycles each: t0 (8-9), t1
*   (10-11), t2 (12-13), t3 (14-15), t4 (16-17).
* Written (wrdata, char_int.wave): x1p x1n x2p x2n vcmo; the fit reads x1 at the end of phi1 of
* cycles 3-18 (60 ns before phi1 falls) and x2 at the end of phi2 of cycles 2-17 (40 ns before
* phi2 falls). Prints cap_area (the corner's cap_cmim capacitance per um^2) and the largest
* common-mode errors after rst, for the log.
.param tper=3.90625u hper=1.953125u g=15n e=5n dd=6n

* supply, levels and references through 100 Ohm; the DAC references then through the top level's
* lines to both DACs
Vdd vdd 0 {vdd}
Vcmo_s vcmo_s 0 {vdd/2}
Rcmo vcmo_s vcmo 100
Vrefp_s vrefp_s 0 {vdd/2+0.3}
Rrefp vrefp_s vrefp 100
Vrefn_s vrefn_s 0 {vdd/2-0.3}
Rrefn vrefn_s vrefn 100
* INT1 is expanded first in every deck (design review N2): the kit draws each device's mismatch
* as ngspice expands the subcircuits, in netlist order, so with INT1 first its devices draw the
* same numbers here as in the whole circuit and the block runs at the same corner and sample
XI1 inp inn x1p x1n vrefpl vrefnl vtrimp vtrimn vcmi vcmo ib1 ea eab eb ebb t4 t3 t2 t1 t0
+ phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db rst vdd 0 int1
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
* bias: 5 uA into ib1 and ib2 from vdd, 10 MOhm in parallel
Iib1 vdd ib1 5u
Rib1 vdd ib1 10Meg
Iib2 vdd ib2 5u
Rib2 vdd ib2 10Meg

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
* comparator strobe held low (the StrongARM precharged), as in pm2: the comparator loads x2 as
* it does through phi2, when x2 is read; its decisions would not be used (bs comes from the
* pattern below), and its regeneration would cost the run many short time steps
Vphc phcs 0 0
Rphc phcs phic 200
* rst high for cycles 0-1
Vrst rsts 0 PWL(0 {vdd} {2*tper-3n} {vdd} {2*tper+2n} 0)
Rrst rsts rst 200
* bs = 1 in cycles 3, 5, 6, 8, 10, 11, 13, 14, 16, 17 (and bsb its complement)
Vbs bss 0 PWL(0 0 {3*tper-3n} 0 {3*tper+2n} {vdd} {4*tper-3n} {vdd} {4*tper+2n} 0 {5*tper-3n} 0 {5*tper+2n} {vdd} {7*tper-3n} {vdd} {7*tper+2n} 0
+ {8*tper-3n} 0 {8*tper+2n} {vdd} {9*tper-3n} {vdd} {9*tper+2n} 0 {10*tper-3n} 0 {10*tper+2n} {vdd} {12*tper-3n} {vdd} {12*tper+2n} 0
+ {13*tper-3n} 0 {13*tper+2n} {vdd} {15*tper-3n} {vdd} {15*tper+2n} 0 {16*tper-3n} 0 {16*tper+2n} {vdd} {18*tper-3n} {vdd} {18*tper+2n} 0)
Rbs bss bs 200
Vbsb bsbs 0 PWL(0 {vdd} {3*tper-3n} {vdd} {3*tper+2n} 0 {4*tper-3n} 0 {4*tper+2n} {vdd} {5*tper-3n} {vdd} {5*tper+2n} 0 {7*tper-3n} 0 {7*tper+2n} {vdd}
+ {8*tper-3n} {vdd} {8*tper+2n} 0 {9*tper-3n} 0 {9*tper+2n} {vdd} {10*tper-3n} {vdd} {10*tper+2n} 0 {12*tper-3n} 0 {12*tper+2n} {vdd}
+ {13*tper-3n} {vdd} {13*tper+2n} 0 {15*tper-3n} 0 {15*tper+2n} {vdd} {16*tper-3n} {vdd} {16*tper+2n} 0 {18*tper-3n} 0 {18*tper+2n} {vdd})
Rbsb bsbs bsb 200
* trim code pins: each bit alone for two cycles (t0 in 8-9, t1 in 10-11, t2 in 12-13, t3 in
* 14-15, t4 in 16-17), through 200 Ohm
Vt0 t0s 0 PWL(0 0 {8*tper-3n} 0 {8*tper+2n} {vdd} {10*tper-3n} {vdd} {10*tper+2n} 0)
Rt0 t0s t0 200
Vt1 t1s 0 PWL(0 0 {10*tper-3n} 0 {10*tper+2n} {vdd} {12*tper-3n} {vdd} {12*tper+2n} 0)
Rt1 t1s t1 200
Vt2 t2s 0 PWL(0 0 {12*tper-3n} 0 {12*tper+2n} {vdd} {14*tper-3n} {vdd} {14*tper+2n} 0)
Rt2 t2s t2 200
Vt3 t3s 0 PWL(0 0 {14*tper-3n} 0 {14*tper+2n} {vdd} {16*tper-3n} {vdd} {16*tper+2n} 0)
Rt3 t3s t3 200
Vt4 t4s 0 PWL(0 0 {16*tper-3n} 0 {16*tper+2n} {vdd} {18*tper-3n} {vdd} {18*tper+2n} 0)
Rt4 t4s t4 200

* detector: 10 pF, 1 GOhm shunt (an external part), and the test current from the middle of
* cycle 5 (see the header)
Cdet inp inn 10p
Rdet inp inn 1G
Isig inn inp PWL(0 0 {5*tper+hper+20n} 0 {5*tper+hper+120n} 22.5n)

* the DACs' reference enables, one driver for both as at the top level, with the lines' wire
XDD bs bsb phi1d phi2d ea eab eb ebb vdd 0 dacdrv
Cwea ea 0 15f
Cweab eab 0 15f
Cweb eb 0 15f
Cwebb ebb 0 15f
XI2 x1p x1n x2p x2n vrefpl vrefnl vcmo ib2 ea eab eb ebb
+ phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db rst vdd 0 int2
* x1 and x2 wires as at the top level
Cwx1p x1p 0 6f
Cwx1n x1n 0 6f
Cwx2p x2p 0 2f
Cwx2n x2n 0 2f
* INT2's load: the comparator and its next stage (a dacdrv with its lines' wire); its decisions
* are not used (bs comes from the pattern above)
XK x2p x2n phic q qb vdd 0 comp
XQ q qb phi1d phi2d qea qeab qeb qebb vdd 0 dacdrv
Cqea qea 0 15f
Cqeab qeab 0 15f
Cqeb qeb 0 15f
Cqebb qebb 0 15f
.nodeset v(q)=0 v(qb)={vdd} v(xk.on)={vdd} v(xk.op)={vdd} v(xk.dn)={vdd} v(xk.dp)={vdd}
* the corner's MIM capacitance per area (a probe, not connected to the circuit): the model's
* input gain is 1 / (C_int1 over typical)
Vcap_probe cap_probe 0 {cap_carea}
* an aid to the operating point, as in int2_step (1 TOhm from every node to ground)
.option rshunt=1e12

.include cells/int1.spice
.include cells/int2.spice
* trapezoidal with KLU and a 200 ns largest step, abstol 1e-10 as in the whole-circuit chain
* (benches/chain.py: the reference sources' pA currents would hold the Newton test for whole
* phases), and reltol 1e-4: a trim unit moves x1 by 0.6 mV a cycle, the default reltol's node
* tolerance on a 0.6 V node. 26 s of CPU at tt_1p20V_27C (INT1's cells extracted) against 50 s on
* gear with a 20 ns largest step, the same fit to 4 digits. benches/blockchar.py runs the deck
* again on gear at reltol 1e-4 if this one stops or its fit is not clean (the schematic INT1
* stopped at 45 us here; docs/design-notes/model.md)
.option method=trap klu abstol=1e-10 reltol=1e-4
.control
set num_threads=1
save x1p x1n x2p x2n vcmo cap_probe
tran 2n 72.4u 0 200n
meas tran cap_area find v(cap_probe) at = 1u
let tp = 3.90625e-6
let cm1 = abs((v(x1p) + v(x1n)) / 2 - v(vcmo))
let cm2 = abs((v(x2p) + v(x2n)) / 2 - v(vcmo))
meas tran cm1_max max cm1 from = 11.7e-6 to = 72e-6
meas tran cm2_max max cm2 from = 11.7e-6 to = 72e-6
let cm1_mv = cm1_max * 1000
let cm2_mv = cm2_max * 1000
echo "int1_cm_peak_mv = $&cm1_mv"
echo "int2_cm_peak_mv = $&cm2_mv"
echo "cap_area = $&cap_area"
wrdata char_int.wave v(x1p) v(x1n) v(x2p) v(x2n) v(vcmo)
.endc
.end
