"""The bench around the whole modulator (architecture section 6, bench rules), written for one
piece of a chained transient (benches/chain.py): every source is re-timed to the piece's start.

Absolute times: the supply and every level ramp from zero over TRAMP; the first rising clock edge
is at TCLK0; cycle k runs from TCLK0 + k T_S, phi1 in its first half. rst is high from power-up
to the middle of phi1 of cycle 3, so the loop runs from cycle 3's phi2 on: the first packets move
x2 off zero before the first strobe, which a perfectly balanced comparator would otherwise meet in
a simulation without mismatch.

    lines(p, t0, t1)    the source lines for the piece from t0 to t1 (absolute, s)
    DRIVEN              the nodes that an ideal source holds alone: no .ic on them (KLU refuses a
                        node with no diagonal entry)

p holds vdd, idark (dark current, A), istep (signal step, A), tstep (its time, s) and code
(the trim code, -16..15, two's complement on t4..t0).
"""

T_S = 1.0 / 256e3      # clock period, s
TRAMP = 1e-6           # supply and level ramp
TCLK0 = 2e-6           # first rising clock edge
TRST = TCLK0 + 3.25 * T_S
T_EDGE = 5e-9          # clock and reset edges
T_SIG = 100e-9         # rise of the signal step

DRIVEN = ["vsup", "vrefp_s", "vrefn_s", "vcmo_s", "vcmi_s", "vtrimp_s", "vtrimn_s", "clk_s",
          "rst_s", "t4_s", "t3_s", "t2_s", "t1_s", "t0_s", "cap_probe"]


def pwl_from(points, t0):
    """A PWL source's text for local time (t - t0), from absolute (time, value) points.

    The value at t0 is interpolated; points at or before t0 drop out; a source that no longer
    moves is written as its settled value.
    """
    pts = sorted(points)
    if t0 <= pts[0][0]:
        v0 = pts[0][1]
    elif t0 >= pts[-1][0]:
        return f"DC {pts[-1][1]:.9g}"
    else:
        for (ta, va), (tb, vb) in zip(pts[:-1], pts[1:]):
            if ta <= t0 <= tb:
                v0 = va + (vb - va) * (t0 - ta) / (tb - ta) if tb > ta else vb
                break
    local = [(0.0, v0)] + [(t - t0, v) for t, v in pts if t > t0]
    return "PWL(" + " ".join(f"{t:.12g} {v:.9g}" for t, v in local) + ")"


def clock_points(vdd, t0, t1):
    """Absolute PWL points of the 256 kHz clock (50% duty, 5 ns edges) covering t0..t1."""
    pts = [(0.0, 0.0)]
    k = max(0, int((t0 - TCLK0) // T_S) - 1)
    while TCLK0 + k * T_S <= t1 + T_S:
        tk = TCLK0 + k * T_S
        pts += [(tk, 0.0), (tk + T_EDGE, vdd), (tk + T_S / 2, vdd), (tk + T_S / 2 + T_EDGE, 0.0)]
        k += 1
    return pts


def code_bits(code):
    """Two's-complement bits t4..t0 of a trim code from -16 to 15."""
    if not -16 <= code <= 15:
        raise ValueError(f"trim code {code} outside -16..15")
    return [(code >> k) & 1 for k in (4, 3, 2, 1, 0)]


def ramp(value):
    return [(0.0, 0.0), (TRAMP, value)]


def lines(p, t0, t1):
    vdd = p["vdd"]
    w = lambda pts: pwl_from(pts, t0)  # noqa: E731
    out = [
        "* supply: 1 Ohm of package and wiring and 1 nF of board decoupling, ramped from zero",
        f"Vsup vsup 0 {w(ramp(vdd))}",
        "Rsup vsup vdd 1",
        "Cdec vdd 0 1n",
        "* references and common-mode levels, each through 100 Ohm, ramped with the supply",
    ]
    for name, level in (("vrefp", vdd / 2 + 0.3), ("vrefn", vdd / 2 - 0.3), ("vcmo", vdd / 2),
                        ("vcmi", 0.3), ("vtrimp", 0.45), ("vtrimn", 0.15)):
        out += [f"V{name}_s {name}_s 0 {w(ramp(level))}", f"R{name} {name}_s {name} 100"]
    out += [
        "* bias currents: 5 uA into each bias pin from the supply, 10 MOhm in parallel",
        f"Iib1 vdd ib1 {w(ramp(5e-6))}",
        "Rib1 vdd ib1 10meg",
        f"Iib2 vdd ib2 {w(ramp(5e-6))}",
        "Rib2 vdd ib2 10meg",
        "* clock: 256 kHz, 50% duty, 5 ns edges, through 200 Ohm",
        f"Vclk_s clk_s 0 {w(clock_points(vdd, t0, t1))}",
        "Rclk clk_s clk 200",
        "* reset, active high until the middle of phi1 of cycle 3, through 200 Ohm, 5 ns edge",
        f"Vrst_s rst_s 0 {w([(0.0, 0.0), (TRAMP, vdd), (TRST, vdd), (TRST + T_EDGE, 0.0)])}",
        "Rrst rst_s rst 200",
        "* trim code pins, static, through 1 kOhm",
    ]
    for k, bit in zip((4, 3, 2, 1, 0), code_bits(p["code"])):
        out += [f"Vt{k}_s t{k}_s 0 {w(ramp(bit * vdd))}", f"Rt{k} t{k}_s t{k} 1k"]
    tstep = p["tstep"]
    out += [
        "* detector: 10 pF photodiode, 1 GOhm shunt; dark current (ramped with the supply, so",
        "* that it does not forward-bias the switch junctions of an unpowered circuit) and the",
        "* signal step, both into inp",
        "Cdet inp inn 10p",
        "Rdet inp inn 1g",
        f"Idark inn inp {w(ramp(p['idark']))}",
        f"Isig inn inp {w([(0.0, 0.0), (tstep, 0.0), (tstep + T_SIG, p['istep'])])}",
        "* the modulator, its bitstream pin loaded by the controller's input and a wire",
        "Xdut vdd 0 inp inn clk rst t4 t3 t2 t1 t0 vrefp vrefn vtrimp vtrimn vcmi vcmo ib1 ib2 bs"
        " stiloop",
        "Cbs bs 0 10f",
        "* probe of the corner's MIM capacitance per area (not connected to the circuit)",
        "Vcap_probe cap_probe 0 {cap_carea}",
    ]
    return out
