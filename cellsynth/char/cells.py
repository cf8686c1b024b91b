"""What the characteriser, the Liberty and the Verilog writers know about each DDPL cell.

A DDPL n-type cell has one clock (precharge while low: both output rails low), n dual-rail
input pairs and one output pair.  The cells are data (cells/ddpl.yaml: clock, pairs, outputs,
the Boolean function of the true output rail); which input rails close each output rail's
evaluation network is read from the schematic (cells/<cell>.cdl): the NMOS paths from the node
that gates the output's pull-up PMOS down to VSS, one product of input rails per path.  The
network is checked against the function before anything is simulated.

In a DDPL cycle every input rail rises once while the clock is high: for each pair the rail of
its datum first (the true rail for 1), the other delta later.  The legal rail orders of a cell
(`orders`) are every input word with every order of the pairs: the pairs' first rails in that
order, then their second rails in the same order (the skew between pairs stays under delta, so
the order of the second rails follows the order of the first).  For one pair these are the two
orders of the buffer (A first, A_N first); for two pairs, 4 words x 2 pair orders.

An evaluation arc (input rail -> output rail, the output rises) exists where, in some legal
order, that rail's rise is the one that closes the output's network (`events`, `arcs`).  The
characteriser measures every arc in every order that exercises it; an arc whose output does not
rise in simulation is an error (cellsynth.char.run).
"""
import ast
import itertools
from dataclasses import dataclass
from functools import lru_cache

import yaml

from .. import CELLS, cdl

DATA = CELLS / "ddpl.yaml"


class CellError(SystemExit):
    pass


@dataclass(frozen=True)
class DdplCell:
    name: str
    clock: str
    pairs: tuple          # ((true rail, complement rail), ...) of the inputs
    outputs: tuple        # (true output rail, complement output rail)
    function: str         # Boolean function of the pairs' bits carried by outputs[0]
    networks: tuple       # ((output, (frozenset of rails, ...)), ...): products that close it
    nodes: tuple = ()     # ((output, dynamic node), ...) of the schematic
    floating: tuple = ()  # outputs whose pull-down is not gated by their dynamic node: in
                          # evaluation they are held low only by their load until they rise

    @property
    def inputs(self):
        """Every input rail, pair by pair (A, A_N, B, B_N)."""
        return tuple(r for p in self.pairs for r in p)

    def network(self, out):
        return dict(self.networks)[out]

    def closes(self, out, state):
        """True when the input rails in `state` close the evaluation network of `out`."""
        return any(p <= set(state) for p in self.network(out))

    def rails_of(self, out):
        """The input rails of the output's network (those that close it in some legal order)."""
        return tuple(r for o, r in self.arcs() if o == out)

    def intermediate(self, state):
        """True when, with the input rails in `state` up, some output's network is still open
        while one of its rails is up: a dynamic node may share its charge with its network's
        internal nodes, and an output that floats low may creep up if the state is held (a
        DDPL gate has no keeper).  DDPL timing bounds how long a cell stays so (deck.point_plan)."""
        return any(not self.closes(o, state) and set(self.rails_of(o)) & set(state)
                   for o in self.outputs)

    def schedule(self, seq):
        """[(rail, closes, short, owner)] of a rising order: `closes` the outputs the rail's rise
        closes; `short` True when the cell is then in an intermediate state (the next rail
        follows after the DDPL gap: a burst); `owner` the Liberty group the rail's window's
        energy goes to: ('arc', output, rail) for a rail that closes an output; for a rail that
        closes nothing, the last arc closed earlier in the same burst (that output is still
        rising in the window: its energy is the arc's, not the rail's) or else ('hidden', rail)."""
        out, state, last = [], set(), None
        for rail, closes in self.events(seq):
            state.add(rail)
            short = self.intermediate(state)
            if closes:
                owner = ("arc", closes[0], rail)
                last = owner
            else:
                owner = last or ("hidden", rail)
            out.append((rail, closes, short, owner))
            if not short:
                last = None                 # the burst ends with this window
        return out

    def value(self, word):
        """The function's value (0/1) for a word (one bit per pair)."""
        return _eval(self.function, {p[0]: b for p, b in zip(self.pairs, word)}, self.name)

    def orders(self):
        """[(label, word, rails in rising order)] of the legal DDPL rail orders: every word
        (all-ones first) with every order of the pairs.  Label: the word's bits, then the pair
        order by true-rail names, e.g. '10 B>A'."""
        n = len(self.pairs)
        out = []
        for word in itertools.product((1, 0), repeat=n):
            for perm in itertools.permutations(range(n)):
                firsts = [self.pairs[i][0 if word[i] else 1] for i in perm]
                seconds = [self.pairs[i][1 if word[i] else 0] for i in perm]
                label = "".join(map(str, word)) + " " + ">".join(self.pairs[i][0] for i in perm)
                out.append((label, word, tuple(firsts + seconds)))
        return out

    def events(self, seq):
        """[(rail, (outputs whose network this rail's rise closes, ...))] along a rising order."""
        state, out = set(), []
        for r in seq:
            before = {o for o in self.outputs if self.closes(o, state)}
            state.add(r)
            out.append((r, tuple(o for o in self.outputs if self.closes(o, state) and o not in before)))
        return out

    @lru_cache(maxsize=None)
    def arcs(self):
        """Evaluation arcs [(output, input rail)] that some legal order exercises, by output
        then rail in pin order."""
        found = {(o, r) for _l, _w, seq in self.orders() for r, outs in self.events(seq) for o in outs}
        return sorted(found, key=lambda a: (self.outputs.index(a[0]), self.inputs.index(a[1])))


# ----------------------------------------------------------------------------------------
# the function (a small, safe evaluator) and the schematic's networks
# ----------------------------------------------------------------------------------------

def _eval(expr, bits, where):
    def ev(n):
        if isinstance(n, ast.Expression):
            return ev(n.body)
        if isinstance(n, ast.Name) and n.id in bits:
            return bits[n.id]
        if isinstance(n, ast.Constant) and n.value in (0, 1):
            return int(n.value)
        if isinstance(n, ast.UnaryOp) and isinstance(n.op, (ast.Invert, ast.Not)):
            return 1 - ev(n.operand)
        if isinstance(n, ast.BinOp) and isinstance(n.op, (ast.BitAnd, ast.BitOr, ast.BitXor)):
            a, b = ev(n.left), ev(n.right)
            return {ast.BitAnd: a & b, ast.BitOr: a | b, ast.BitXor: a ^ b}[type(n.op)]
        raise CellError(f"char: {where}: function '{expr}': cannot evaluate "
                        f"'{ast.dump(n)}' (names {sorted(bits)}, & | ^ ~, 0, 1)")
    try:
        tree = ast.parse(expr, mode="eval")
    except SyntaxError as e:
        raise CellError(f"char: {where}: function '{expr}': {e}") from None
    return ev(tree)


def schematic_networks(sub, clock, inputs, outputs):
    """({output: (products, ...)}, {output: X}) from a cdl.Subckt: for each output rail, the node X that
    gates its pull-up PMOS (the device between the output and VDD), then every simple NMOS path
    from X to VSS; a path's product is the set of input rails on its gates (a device gated by
    the clock is on in evaluation and adds nothing).  Minimal products only."""
    adj = {}
    nodes = {}
    for m in sub.devices:
        if m.kind == "n":
            adj.setdefault(m.d, []).append((m.s, m.g))
            adj.setdefault(m.s, []).append((m.d, m.g))
    out = {}
    for o in outputs:
        ups = [m for m in sub.devices if m.kind == "p" and {m.d, m.s} == {o, "VDD"}]
        gates = {m.g for m in ups}
        if len(gates) != 1:
            raise CellError(f"char: {sub.name}: output {o} has pull-ups gated by {sorted(gates)}: "
                            "expected one dynamic node")
        x = gates.pop()
        nodes[o] = x
        prods = set()

        def walk(net, seen, gs):
            for nxt, g in adj.get(net, []):
                if nxt in seen or nxt == "VDD":
                    continue
                if g != clock and g not in inputs:
                    raise CellError(f"char: {sub.name}: the network of {o} (node {x}) has a device "
                                    f"gated by {g}, neither an input rail nor {clock}")
                ng = gs | ({g} if g in inputs else set())
                if nxt == "VSS":
                    prods.add(frozenset(ng))
                else:
                    walk(nxt, seen | {nxt}, ng)
        walk(x, {x}, frozenset())
        if not prods:
            raise CellError(f"char: {sub.name}: no NMOS path from {x} (node of {o}) to VSS")
        out[o] = tuple(sorted((p for p in prods if not any(q < p for q in prods)),
                              key=lambda p: sorted(p)))
    return out, nodes


def check(cell):
    """The schematic's networks against the function: for every word the true output's network
    closes on the word's first rails exactly when the function is 1, the complement's exactly
    when it is 0; neither closes with no rail up, both once every rail is up.  Raises CellError."""
    y, yn = cell.outputs
    bad = []
    for o in cell.outputs:
        if cell.closes(o, ()):
            bad.append(f"{o} closes with no input rail up")
        if not cell.closes(o, cell.inputs):
            bad.append(f"{o} never closes")
    for word in itertools.product((0, 1), repeat=len(cell.pairs)):
        firsts = {p[0 if b else 1] for p, b in zip(cell.pairs, word)}
        f = cell.value(word)
        if cell.closes(y, firsts) != bool(f) or cell.closes(yn, firsts) != (not f):
            bad.append(f"word {word}: first rails {sorted(firsts)} close "
                       f"{y}={cell.closes(y, firsts)}, {yn}={cell.closes(yn, firsts)}; "
                       f"function '{cell.function}' = {f}")
    if bad:
        raise CellError(f"char: {cell.name}: the schematic's networks disagree with cells/ddpl.yaml:\n  "
                        + "\n  ".join(bad))
    return cell


@lru_cache(maxsize=None)
def _data():
    d = yaml.safe_load(DATA.read_text())
    return d["cells"]


def names():
    return sorted(_data())


@lru_cache(maxsize=None)
def ddpl_cell(name):
    """The checked description of a DDPL cell (cells/ddpl.yaml + its schematic)."""
    try:
        e = _data()[name]
    except KeyError:
        raise CellError(f"char: no DDPL description for cell '{name}' in {DATA.name} "
                        f"(known: {', '.join(names())})") from None
    pairs = tuple(tuple(p) for p in e["pairs"])
    outputs = tuple(e["outputs"])
    inputs = tuple(r for p in pairs for r in p)
    sub = cdl.load(name)
    want = set(inputs) | set(outputs) | {e["clock"], "VDD", "VSS"}
    if set(sub.pins) != want:
        raise CellError(f"char: {name}: schematic pins {sub.pins} are not {sorted(want)} ({DATA.name})")
    nets, nodes = schematic_networks(sub, e["clock"], inputs, outputs)
    floating = tuple(o for o in outputs
                     if {m.g for m in sub.devices if m.kind == "n" and {m.d, m.s} == {o, "VSS"}}
                     != {nodes[o]})
    return check(DdplCell(name, e["clock"], pairs, outputs, e["function"],
                          tuple((o, nets[o]) for o in outputs),
                          tuple((o, nodes[o]) for o in outputs), floating))
