stiloop cm: output common modes of both integrators after power-up
* The whole circuit from a supply ramp (benches/harness.spice: 1 us ramp, first clock edge at
* 2 us, rst for 4 cycles), 32 cycles with 5 nA of dark current. Each integrator's output common
* mode is read against vcmo at the end of each phase (30 ns before the clock edge, where the
* switched-capacitor networks have settled) from cycle 16 to cycle 32; the worst is printed.
.include cells/int1.spice
.include cells/int2.spice
.include cells/stiloop.spice
.param idark=5n istep=0 tstep=1 code4=0 code3=0 code2=0 code1=0 code0=0
.include benches/harness.spice
* gear at reltol 1e-4 with KLU: looser settings (trapezoidal, or reltol 1e-3) stopped the whole
* circuit with 'timestep too small' at internal clock edges or in the supply ramp
* (docs/design-notes/benches.md)
.option method=gear reltol=1e-4 klu
.save v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(vcmo) v(bs) v(inp) v(inn) v(vcmi)
.control
let t_start = 2e-6
let tsamp = 3.90625e-6
tran 2n 128e-6 0 40n
* the waveforms for benches/plot_cm.py (the start-up plot of the datasheet; design review R6)
wrdata cm.wave v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(vcmo) v(inp) v(inn) v(vcmi)
let cm1 = (v(xdut.x1p) + v(xdut.x1n)) / 2 - v(vcmo)
let cm2 = (v(xdut.x2p) + v(xdut.x2n)) / 2 - v(vcmo)
let worst1 = 0
let worst2 = 0
let k = 16
let nread = 0
while k < 32
  let ta = t_start + k * tsamp + tsamp / 2 - 30e-9
  let tb = t_start + (k + 1) * tsamp - 30e-9
  meas tran e1a find cm1 at=$&ta
  meas tran e1b find cm1 at=$&tb
  meas tran e2a find cm2 at=$&ta
  meas tran e2b find cm2 at=$&tb
  if abs(e1a) > worst1
    let worst1 = abs(e1a)
  end
  if abs(e1b) > worst1
    let worst1 = abs(e1b)
  end
  if abs(e2a) > worst2
    let worst2 = abs(e2a)
  end
  if abs(e2b) > worst2
    let worst2 = abs(e2b)
  end
  let nread = nread + 1
  let k = k + 1
end
let int1_mv = worst1 * 1000
let int2_mv = worst2 * 1000
echo "cm_reads = $&nread"
echo "int1_cm_err_mv = $&int1_mv"
echo "int2_cm_err_mv = $&int2_mv"
.endc
.end
