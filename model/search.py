"""The calibration controller's power-up search (rtl/stiloop_cal.sv, architecture section 4),
cycle by cycle as the RTL makes it, for the controller's bench (tb/test_stiloop_cal.py checks
the RTL's trim word in every cycle against it) and for the sweep of the dark current on the
modulator's model (benches/cal_sweep.py, make cal-sweep).

After the modulator's reset (RST_CYC cycles, trim code 0) six slots of SETTLE + WIN cycles:

    slots 1-5  successive approximation of an offset-binary code ob, MSB first: at each trial
               code the weighted count A of the window's ones; the trial bit is cleared when
               A > THR (the net current above half an LSB);
    slot 6     the final +/-1 code comparison (design review N6): the neighbour of the LSB's
               trial code t on the side that its reading points to (t - 1 when t read above
               zero, else t + 1; t = 31 is read again), read in the same way; of the two codes
               the one whose reading lies nearer zero is held. For readings that rise with the
               code that is the lower code when the readings' sum is above zero and the higher
               when it is below (the threshold is their midpoint); a tie keeps the search's
               own result.

The weighted count is triangular (a sinc^2 filter): the window's j-th bit weighs
w_j = min(j + 1, WIN - j), 1 .. HALF, HALF .. 1. Over a window the loop's charge balance is

    sum(u + t) = sum(y) + x1_end - x1_start,

so a plain count misreads the net current by (x1_end - x1_start) / WIN of full scale (up to
2.3 packets / 448 x 90 nA = 0.46 nA). With triangular weights INT1's state enters only through
the difference of its averages over the two halves of the window, and the misread falls to a
few hundredths of a nA (the sweep's runs in docs/design-notes/calibration.md). In counts:

    A = sum_j w_j b_j,   A - W_HALF = W_HALF I / I_FS,   W_HALF = HALF (HALF + 1) / 2

(I the net input current, b_j = 1 for a packet removed), so half an LSB (1/180 of I_FS) is
W_HALF / 180 = 111.7 counts: THR = W_HALF + 111. Time: RST_CYC + 6 SLOT = 2,500 cycles
(limit 2,560).
"""

RST_CYC = 4                       # the modulator's reset (architecture, section 2)
SETTLE = 16                       # cycles at a code before its window
WIN = 400                         # window, cycles
HALF = WIN // 2
SLOT = SETTLE + WIN
SLOTS = 6                         # five bits and the final comparison
W_HALF = HALF * (HALF + 1) // 2   # half the window's total weight: 20,100
THR = W_HALF + 111                # half an LSB above balance is 111.7 counts
READY = RST_CYC + SLOTS * SLOT    # the cycle in which ready is first high: 2,500
ZERO = 0b10000                    # ob of code 0


def weight(j):
    """The weight of the window's j-th bit, j = 0 .. WIN - 1."""
    if not 0 <= j < WIN:
        raise ValueError(f"bit {j} outside the window of {WIN}")
    return j + 1 if j < HALF else WIN - j


def word(ob):
    """The trim port's word of an offset-binary code: {~ob[4], ob[3:0]}."""
    return ob ^ 0b10000


def read(bit, k0, ob):
    """One slot from cycle k0 at code ob: SETTLE cycles, then the window's weighted count.
    bit(k, word) is the bit of cycle k with the trim word applied."""
    a = 0
    for c in range(SLOT):
        b = bit(k0 + c, word(ob))
        if b not in (0, 1):
            raise ValueError(f"cycle {k0 + c}: bit {b!r}, not 0 or 1")
        if c >= SETTLE:
            a += b * weight(c - SETTLE)
    return a


def choose(lower, higher, mid, own):
    """The final comparison: of two neighbouring codes, the lower when the sum of their readings
    (twice their midpoint, counts above balance) is above zero, the higher when below, and the
    search's own result on a tie."""
    if mid > 0:
        return lower
    if mid < 0:
        return higher
    return own


def search(bit):
    """The search from the end of the reset (cycle RST_CYC) to the code held.

    bit(k, word): the bit that the loop gives in cycle k at that trim word (for k from RST_CYC
    on; the caller holds the loop in reset before). Returns (words, held): the trim word of
    every cycle 0 .. READY (the reset's cycles at code 0, the last the code held) and the
    word held."""
    words = [word(ZERO)] * RST_CYC
    k, ob = RST_CYC, 0
    for s in range(5):
        sel = 1 << (4 - s)
        t = ob | sel
        a = read(bit, k, t)
        words += [word(t)] * SLOT
        k += SLOT
        above = a > THR
        ob = t & ~sel if above else t
    r_t = a - W_HALF                                  # t: the LSB's trial code
    down = r_t > 0                                    # (above implies it)
    fin = t - 1 if down else min(t + 1, 31)
    r_f = read(bit, k, fin) - W_HALF
    words += [word(fin)] * SLOT
    lower, higher = (fin, t) if down else (t, fin)
    held = choose(lower, higher, r_t + r_f, fin if above else t)
    words.append(word(held))
    return words, word(held)
