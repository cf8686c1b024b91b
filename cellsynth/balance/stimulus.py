"""Input waveforms for the post-layout and power-balance simulations, from the spec.

One clock cycle k spans [k*T, (k+1)*T), T = block_reg4.clock_period_ns:
  * precharge: CK low for the first half (duty block_reg4.clock_duty); DDPL inputs low;
  * CK rises at k*T + T*(1-duty); the first DDPL rail rises block_reg4.input_delay_ns later,
    the second ddpl.delta_ps after the first: bit 1 = A first, bit 0 = A_N first
    (reference 000, section II);
  * both rails fall one edge time before CK falls, so the inputs are low for the whole
    precharge (the evaluation NMOS of this cell has no footer).
Every edge is a linear ramp whose 20-80 % time is block_reg4.input_transition_ns (the kit's
slew measure), i.e. 0-100 % in input_transition_ns / 0.6.
A CMOS data input (the kit-cell reference) changes once per cycle, at the instant the first
DDPL rail rises, to the cycle's bit.

BITS: cycle 0 starts from the DC operating point and is not measured; cycles 1..4 cover
the four transitions 0->0, 0->1, 1->1, 1->0 between consecutive data bits.
"""
from dataclasses import dataclass

from ..spec import spec

BITS = (0, 0, 1, 1, 0)
SLEW_FRACTION = 0.6          # 20-80 % of a linear 0-100 % ramp


@dataclass(frozen=True)
class Timing:
    period: float            # s
    duty: float
    ramp: float              # s, 0-100 % edge
    in_delay: float          # s, CK rise (start) to first rail (start)
    delta: float             # s, first rail to second rail
    vdd: float

    def start(self, k):
        return k * self.period

    def ck_rise(self, k):
        return self.start(k) + self.period * (1 - self.duty)

    def first_rise(self, k):
        return self.ck_rise(k) + self.in_delay

    def second_rise(self, k):
        return self.first_rise(k) + self.delta

    def inputs_fall(self, k):
        return self.start(k + 1) - self.ramp

    def ck_fall(self, k):
        """The CK fall that ends cycle k (= start of cycle k+1)."""
        return self.start(k + 1)

    def precharge_sample(self, k):
        """Late in the precharge: outputs settled low, just before CK rises."""
        return self.ck_rise(k) - self.period / 20

    def eval_sample(self, k):
        """Late in the evaluation: both rails settled high, before the inputs fall."""
        return self.inputs_fall(k) - self.period / 20

    def mid(self, t):
        """50 % point of an edge that starts at t."""
        return t + self.ramp / 2

    def tstop(self, ncycles):
        return self.start(ncycles)


def timing(vdd):
    b = spec()["block_reg4"]
    return Timing(period=b["clock_period_ns"] * 1e-9,
                  duty=b["clock_duty"],
                  ramp=b["input_transition_ns"] * 1e-9 / SLEW_FRACTION,
                  in_delay=b["input_delay_ns"] * 1e-9,
                  delta=spec()["ddpl"]["delta_ps"] * 1e-12,
                  vdd=vdd)


def transitions(bits=BITS):
    """[(cycle, 'p->c')] for the measured cycles 1..n-1."""
    return [(k, f"{bits[k - 1]}->{bits[k]}") for k in range(1, len(bits))]


def _edges_to_pwl(edges, ramp, v0=0.0):
    """edges: sorted [(t_start, v_new)] -> PWL point list starting at v0."""
    pts, v = [(0.0, v0)], v0
    for t, vn in edges:
        if vn == v:
            continue
        pts.append((t, v))
        pts.append((t + ramp, vn))
        v = vn
    return pts


def ddpl_edges(tm, bits=BITS):
    """{'CK': edges, 'A': edges, 'A_N': edges} for the DDPL stimulus."""
    ck, a, an = [], [], []
    for k, b in enumerate(bits):
        ck += [(tm.ck_rise(k), tm.vdd), (tm.ck_fall(k), 0.0)]
        first, second = (a, an) if b else (an, a)
        first.append((tm.first_rise(k), tm.vdd))
        second.append((tm.second_rise(k), tm.vdd))
        a.append((tm.inputs_fall(k), 0.0))
        an.append((tm.inputs_fall(k), 0.0))
    ck = [e for e in ck if e[0] < tm.tstop(len(bits))]
    return {"CK": ck, "A": sorted(a), "A_N": sorted(an)}


def cmos_edges(tm, bits=BITS):
    """{'A': edges}: the data bit of cycle k from the first-rail instant of cycle k."""
    return {"A": [(tm.first_rise(k), tm.vdd if b else 0.0) for k, b in enumerate(bits)]}


def pwl_points(edges, tm):
    return _edges_to_pwl(edges, tm.ramp)


def pwl(points):
    return "PWL(" + " ".join(f"{t:.9g} {v:.6g}" for t, v in points) + ")"


def expected_first(bit):
    """The rail that rises first for a data bit (Y follows A, Y_N follows A_N)."""
    return "Y" if bit else "Y_N"


# ---- the power-balance bench (cellsynth.balance): repeated transitions, whole-cycle windows ----
#
# Each dual-rail input pair carries one bit per cycle; the cycle's data word is one symbol of
# 2**n_pairs.  BALANCE_PATTERN(n) is a de Bruijn sequence of order 2 over those symbols: read
# cyclically, every ordered pair of words (every input transition: 0->0, 0->1, 1->1, 1->0 for
# one pair, all 16 for two pairs) occurs exactly once.  The bench plays WARMUP_CYCLES + 1
# leading words (the pattern's last ones, so that the transition into the first measured word
# is also one of the pattern's) and then the pattern BALANCE_REPEATS times, every cycle of which
# is measured.  The leading cycles settle the cell and the drivers (cycle 0 starts from the DC
# operating point; every internal node of a DDPL cell is discharged at the end of each
# evaluation, so one cycle already reaches the steady state) and are not measured.  For one
# pair (the buffer) the leading words are one whole pass of the pattern plus one word, as
# before; for two pairs (16-word pattern) the last 5 words, not a whole pass.
WARMUP_CYCLES = 4
BALANCE_REPEATS = 2


def de_bruijn2(k):
    """De Bruijn sequence of order 2 over symbols 0..k-1 (length k*k), starting 0 1 ... for k=2:
    [0, 1, 1, 0] (cyclic pairs 01 11 10 00)."""
    if k == 1:
        return [0]
    a = [0] * (2 * k)
    seq = []

    def db(t, p):
        if t > 2:
            if 2 % p == 0:
                seq.extend(a[1:p + 1])
        else:
            a[t] = a[t - p]
            db(t + 1, p)
            for j in range(a[t - p] + 1, k):
                a[t] = j
                db(t + 1, t)
    db(1, 1)
    # rotate so that the sequence starts with 0 followed by 1 (0 0 last)
    i = next(i for i in range(len(seq)) if seq[i] == 0 and seq[(i + 1) % len(seq)] != 0)
    return seq[i:] + seq[:i]


def word(sym, n_pairs):
    """Bits of a data word, first input pair first: 2 -> (1, 0) for two pairs; an int for one."""
    if n_pairs == 1:
        return sym
    return tuple((sym >> (n_pairs - 1 - i)) & 1 for i in range(n_pairs))


def word_label(w):
    return str(w) if isinstance(w, int) else "".join(map(str, w))


def balance_bits(n_pairs=1, repeats=BALANCE_REPEATS, warmup=WARMUP_CYCLES):
    """(bits, measured cycles): the data word of every cycle and the cycles that are measured."""
    pat = [word(s, n_pairs) for s in de_bruijn2(2 ** n_pairs)]
    lead = (pat * (2 + (warmup + 1) // len(pat)))[-(warmup + 1):]
    bits = lead + pat * repeats
    return tuple(bits), list(range(len(lead), len(bits)))


def label(bits, k):
    return f"{word_label(bits[k - 1])}->{word_label(bits[k])}"


def quiet_offset(tm):
    """A point in the quiet part of the precharge, from the cycle start: midway between the CK
    fall that opens the precharge (at the cycle start) and the CK rise.  No input or CK edge
    lies within a quarter period of it."""
    return tm.period * (1 - tm.duty) / 2


def window(tm, k):
    """Cycle k's energy window: the quiet point of its precharge to the same point one period
    later.  It holds CK rise, both rails' rise and fall (evaluation of word k) and the next CK
    fall with the precharge it starts; it ends on no edge."""
    q = quiet_offset(tm)
    return tm.start(k) + q, tm.start(k + 1) + q


def ddpl_edges_pairs(tm, bits, pairs, tstop, skew=None):
    """{pin: edges} of CK and every input rail (pairs: [(P, P_N)]), up to tstop.  For each pair
    the rail of the pair's bit (P for 1, P_N for 0) rises first, the other delta later.
    skew: {P: seconds} a pair's rails rise that much later than the bench's instants (its rail
    order against the other pairs; none: every pair's first rail rises at the same instant)."""
    skew = skew or {}
    ed = {"CK": []}
    for p, pn in pairs:
        ed[p], ed[pn] = [], []
    k = 0
    while tm.start(k) < tstop:
        ed["CK"] += [(tm.ck_rise(k), tm.vdd), (tm.ck_fall(k), 0.0)]
        if k < len(bits):
            w = bits[k]
            ws = (w,) if isinstance(w, int) else w
            for (p, pn), b in zip(pairs, ws):
                first, second = (p, pn) if b else (pn, p)
                s = skew.get(p, 0.0)
                ed[first].append((tm.first_rise(k) + s, tm.vdd))
                ed[second].append((tm.second_rise(k) + s, tm.vdd))
                ed[p].append((tm.inputs_fall(k), 0.0))
                ed[pn].append((tm.inputs_fall(k), 0.0))
        k += 1
    return {pin: sorted(e for e in es if e[0] < tstop) for pin, es in ed.items()}


def cmos_edges_until(tm, bits, tstop):
    return {"A": [(tm.first_rise(k), tm.vdd if b else 0.0) for k, b in enumerate(bits)
                  if tm.first_rise(k) < tstop]}


# The logic function of each DDPL cell, for the rail-order check (which output rail rises
# first): output bit from the input word (one int per input pair, in pin order).
LOGIC = {
    "ddpl_buf": lambda w: w[0],
    "ddpl_inv": lambda w: 1 - w[0],
    "ddpl_and2": lambda w: w[0] & w[1],
    "ddpl_xor2": lambda w: w[0] ^ w[1],
}


def logic_of(cell):
    for k, f in LOGIC.items():
        if cell.startswith(k + "_"):
            return f
    return None
