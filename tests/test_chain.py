"""Tests of the chained transient's own code (benches/chain.py, benches/harness.py) and of the
time average of model/measure.py: known answers, unequal values in both orders, and missing or
garbled inputs, which must fail. The raw files are written by the tests themselves, in ngspice's
binary raw layout."""
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))),
                                "benches"))
import chain  # noqa: E402
import harness  # noqa: E402
from model import measure as m  # noqa: E402


def write_raw(path, names, rows, nvar=None, binary=True):
    nvar = len(names) if nvar is None else nvar
    head = ["Title: test", "Plotname: Transient Analysis", "Flags: real",
            f"No. Variables: {nvar}", f"No. Points: {len(rows)}", "Variables:"]
    head += [f"\t{k}\t{n}\t{'time' if k == 0 else 'voltage'}" for k, n in enumerate(names)]
    blob = ("\n".join(head) + "\n" + ("Binary:\n" if binary else "Values:\n")).encode()
    blob += np.asarray(rows, dtype="<f8").tobytes()
    with open(path, "wb") as f:
        f.write(blob)


def test_raw_last_row(tmp_path):
    p = tmp_path / "a.raw"
    write_raw(p, ["time", "v(a)", "v(xdut.b)", "i(vsup)"], [[0, 1, 2, 3], [1e-6, 0.6, -0.25, 4]])
    state, t = chain.read_raw_last(str(p))
    assert t == 1e-6
    assert state["v(a)"] == 0.6 and state["v(xdut.b)"] == -0.25


def test_raw_cut_short_keeps_whole_rows(tmp_path):
    # a run that stopped mid-write: the part row is dropped, the last whole row is the state
    p = tmp_path / "a.raw"
    write_raw(p, ["time", "v(a)"], [[0, 1], [2e-6, 0.5]])
    with open(p, "ab") as f:
        f.write(b"\x00\x01\x02")
    state, t = chain.read_raw_last(str(p))
    assert t == 2e-6 and state["v(a)"] == 0.5


@pytest.mark.parametrize("kind", ["missing", "ascii", "count", "nan", "empty"])
def test_raw_refused(tmp_path, kind):
    p = tmp_path / "a.raw"
    if kind == "ascii":
        write_raw(p, ["time", "v(a)"], [[0, 1]], binary=False)
    elif kind == "count":
        write_raw(p, ["time", "v(a)"], [[0, 1]], nvar=3)
    elif kind == "nan":
        write_raw(p, ["time", "v(a)"], [[0, 1], [1e-6, np.nan]])
    elif kind == "empty":
        write_raw(p, ["time", "v(a)"], [])
    with pytest.raises(chain.ChainError):
        chain.read_raw_last(str(p))


def test_ic_lines_keep_circuit_nodes_only():
    state = {"time": 1e-6, "v(xdut.x1p)": 0.61, "v(vsup)": 1.2, "vsup#branch": -1e-4,
             "v(xdut.xi1.xm1.n#di)": 0.3, "x2": 0.5}
    text = " ".join(chain.ic_lines(state, harness.DRIVEN))
    assert "v(xdut.x1p)=0.61" in text and "v(x2)=0.5" in text
    assert "vsup" not in text and "#" not in text


def test_ic_lines_refuse_an_empty_state():
    with pytest.raises(chain.ChainError):
        chain.ic_lines({"time": 0.0, "vsup#branch": 1.0}, harness.DRIVEN)


def test_join_drops_the_repeated_start():
    a = (0.0, np.array([0.0, 1e-6, 2e-6]), {"x": np.array([0.0, 1.0, 2.0])})
    b = (2e-6, np.array([0.0, 1e-6]), {"x": np.array([2.0, 3.0])})
    t, v = chain.join([a, b])
    assert np.allclose(t, [0, 1e-6, 2e-6, 3e-6]) and np.allclose(v["x"], [0, 1, 2, 3])


def test_pwl_retimed_to_the_piece():
    pts = [(0.0, 0.0), (1e-6, 1.2)]
    assert harness.pwl_from(pts, 0.0) == "PWL(0 0 1e-06 1.2)"
    # half-way up the ramp: starts at 0.6 and reaches 1.2 after the remaining 0.5 us
    assert harness.pwl_from(pts, 0.5e-6) == "PWL(0 0.6 5e-07 1.2)"
    assert harness.pwl_from(pts, 3e-6) == "DC 1.2"


def test_clock_edges_cover_the_piece():
    t0, t1 = 30e-6, 50e-6
    pts = harness.clock_points(1.2, t0, t1)
    rises = [t for (t, v), (_, v0) in zip(pts[1:], pts[:-1]) if v == 1.2 and v0 == 0.0]
    assert rises[0] <= t0 and rises[-1] >= t1
    assert np.allclose(np.diff(rises), harness.T_S)
    # a rising edge ends 5 ns after it starts, at cycle k's start
    k = round((rises[3] - harness.T_EDGE - harness.TCLK0) / harness.T_S)
    assert rises[3] == pytest.approx(harness.TCLK0 + k * harness.T_S + harness.T_EDGE)


@pytest.mark.parametrize("code,bits", [(0, [0, 0, 0, 0, 0]), (-16, [1, 0, 0, 0, 0]),
                                       (15, [0, 1, 1, 1, 1]), (-1, [1, 1, 1, 1, 1]),
                                       (5, [0, 0, 1, 0, 1])])
def test_code_bits_twos_complement(code, bits):
    assert harness.code_bits(code) == bits


def test_code_out_of_range():
    with pytest.raises(ValueError):
        harness.code_bits(16)


def test_average_known_answer():
    t = np.linspace(0, 4e-6, 401)
    v = np.where(t < 2e-6, 1.0, 3.0)
    assert m.average(t, v, 0, 4e-6) == pytest.approx(2.0, abs=0.01)
    assert m.average(t, v, 2.5e-6, 4e-6) == pytest.approx(3.0)
    assert m.average(t, t, 1e-6, 3e-6) == pytest.approx(2e-6)


def test_average_refuses_a_bad_interval():
    t = np.linspace(0, 1e-6, 11)
    with pytest.raises(m.StreamError):
        m.average(t, t, 0.5e-6, 0.5e-6)
    with pytest.raises(m.StreamError):
        m.average(t, t, 0, 2e-6)



def test_power_bench_names_the_harness_sources():
    # every source the power bench reads is a source of the harness, on the node it names
    import loop
    text = "\n".join(harness.lines(dict(vdd=1.2, code=0, idark=5e-9, istep=0.0, tstep=1.0),
                                   0.0, 10e-6)).lower()
    for source, node in loop.POWER_SOURCES:
        assert f"{source} {node} 0 " in text


def test_raw_row_at_a_time(tmp_path):
    # the last row at or before the time asked for, not the nearest one
    p = tmp_path / "a.raw"
    write_raw(p, ["time", "v(a)"], [[0, 1.0], [1e-6, 2.0], [3e-6, 3.0]])
    state, t = chain.read_raw_at(str(p), 2.9e-6)
    assert t == 1e-6 and state["v(a)"] == 2.0
    state, t = chain.read_raw_at(str(p), 3e-6)
    assert t == 3e-6 and state["v(a)"] == 3.0
    with pytest.raises(chain.ChainError):
        chain.read_raw_at(str(p), -1e-9)


def test_trim_keeps_up_to_the_time():
    pieces = [(0.0, np.array([0.0, 1e-6, 2e-6]), {"a": np.array([1.0, 2.0, 3.0])}),
              (2e-6, np.array([0.0, 1e-6]), {"a": np.array([3.0, 4.0])})]
    out = chain._trim(pieces, 1.5e-6)
    assert len(out) == 1 and list(out[0][2]["a"]) == [1.0, 2.0]
    out = chain._trim(pieces, 3e-6)
    assert [list(p[2]["a"]) for p in out] == [[1.0, 2.0, 3.0], [3.0, 4.0]]


def _loop_waves(vdd, bits, x2s, flip_late=None, kick=None):
    """Waveforms for cycles 0..len(bits)-1 of the harness's clock, 200 points a cycle: the strobe
    phic high from 20 ns after edge k to mid-cycle (from cycle 4, as after rst); bs holds bits[k]
    from 25 ns after edge k (flipped from 3/4 of the cycle in cycle flip_late); the comparator's
    gates hold x2s[k] from mid-cycle k-1 to 40 ns after edge k, then kick[k] (kickback) if given;
    x2p/x2n (INT2's output before the comparator's resistors) hold +0.5 V, which the check must
    not read."""
    T, T0 = harness.T_S, harness.TCLK0
    t = T0 - T / 2 + np.arange(int((len(bits) + 0.5) * 200)) * T / 200
    k = np.floor((t - T0) / T).astype(int)
    ph = t - T0 - k * T
    kk = np.clip(k, 0, len(bits) - 1)
    phic = np.where((k >= 4) & (ph > 20e-9) & (ph < T / 2), vdd, 0.0)
    level = np.array(bits)[kk]
    if flip_late is not None:
        level = np.where((k == flip_late) & (ph > 0.75 * T), 1 - level, level)
    after = ph > 25e-9
    bs = vdd * np.where(after, level, np.array(bits)[np.clip(k - 1, 0, len(bits) - 1)])
    bs = np.where(t < T0 + 25e-9, 0.0, bs)
    nxt = np.clip(np.where(ph >= T / 2, k + 1, k), 0, len(bits) - 1)
    g2 = np.array(x2s)[nxt]
    if kick is not None:
        kicked = (ph > 40e-9) & (ph < T / 2)
        g2 = np.where(kicked, np.array(kick)[kk], g2)
    return t, {"bs": bs, "g2p": g2 / 2, "g2n": -g2 / 2, "phic": phic,
               "x2p": np.full_like(t, 0.25), "x2n": np.full_like(t, -0.25)}


def test_decision_check_finds_the_first_wrong_cycle():
    import loop
    vdd = 1.2
    bits = [0, 0, 0, 0, 1, 0, 1, 0, 1, 1]
    x2s = [0.0, 0.0, 0.0, 0.0, 0.2, -0.2, 0.1, -0.1, 0.1, 0.02]
    check = loop.decision_check(vdd)
    t, v = _loop_waves(vdd, bits, x2s)
    assert check(t, v, 0.0) is None
    # cycle 7 decided 1 against -0.1 V: back to 50 ns before the clock edge of cycle 6
    bad = list(bits)
    bad[7] = 1
    t, v = _loop_waves(vdd, bad, x2s)
    assert check(t, v, 0.0) == pytest.approx(harness.TCLK0 + 6 * harness.T_S - 50e-9)
    # the same cycle, once the chain is past it, is not looked at again
    assert check(t, v, harness.TCLK0 + 8.5 * harness.T_S) is None
    # a latch that flips late in cycle 5 counts, though its bit agreed with x2
    t, v = _loop_waves(vdd, bits, x2s, flip_late=5)
    assert check(t, v, 0.0) == pytest.approx(harness.TCLK0 + 4 * harness.T_S - 50e-9)
    # cycles before the first strobe after rst are not decisions (bs held at 0)
    early = [1, 0, 0, 0] + bits[4:]
    t, v = _loop_waves(vdd, early, [-0.2, 0.0, 0.0, 0.0] + x2s[4:])
    assert check(t, v, 0.0) is None


def test_decision_check_reads_the_gates_at_the_strobe():
    import loop
    vdd = 1.2
    bits = [0, 0, 0, 0, 1, 0, 1, 0, 1, 1]
    x2s = [0.0, 0.0, 0.0, 0.0, 0.2, -0.2, 0.1, -0.1, 0.1, 0.02]
    # after each strobe the gates kick to the opposite sign (0.3 V): a reading later than the
    # strobe, at mid-phi1, would call every decision wrong
    kick = [-0.3 if x > 0 else 0.3 for x in x2s]
    t, v = _loop_waves(vdd, bits, x2s, kick=kick)
    assert loop.decision_check(vdd)(t, v, 0.0) is None
    x2, got, late = loop.decisions(t, v, vdd, [4, 5, 6])
    assert np.allclose(x2, [0.2, -0.2, 0.1])
    assert list(got) == [1, 0, 1] and list(late) == [1, 0, 1]
    # x2p - x2n (+0.5 V everywhere) is not what the check reads: cycle 5 decided 0 on -0.2 V
    # at the gates is right
    assert not loop.m.decision_error_mask(*loop.decisions(t, v, vdd, [5]))[0]
    # the strobe found on phic: 20 ns after each edge, at vdd/2
    st = loop.strobes(t, v, vdd, [4, 7])
    assert np.allclose(st, [harness.TCLK0 + k * harness.T_S + 20e-9 for k in (4, 7)],
                       atol=harness.T_S / 200)
    # no strobe (phic held low, as during rst) fails
    with pytest.raises(loop.m.StreamError):
        loop.strobes(t, v, vdd, [2])
    # the refusal names the cycle without a strobe, not the first one asked for
    with pytest.raises(loop.m.StreamError, match="cycle 2: no strobe"):
        loop.strobes(t, v, vdd, [4, 2])


def test_checked_cycles():
    import loop
    T, T0 = harness.T_S, harness.TCLK0
    # the late read of cycle k is 50 ns before edge k+1: cycle 9 is in once the wave reaches it
    assert loop.checked_cycles(np.array([0.0, T0 + 10 * T - 50e-9])) == list(range(4, 10))
    assert loop.checked_cycles(np.array([0.0, T0 + 10 * T - 60e-9])) == list(range(4, 9))
