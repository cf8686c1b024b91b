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
