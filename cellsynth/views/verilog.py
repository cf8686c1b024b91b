"""Verilog view: views/verilog/udpl_cellsynth.v, behavioural DDPL models with specify delays.

    python3 -m cellsynth.views.verilog [--lib views/lib/udpl_cellsynth_typ.lib] [--out FILE]

Each DDPL cell is modelled rail by rail, as its transistors work: while CK is low the
precharged node holds the output rail at 0; while CK is high the output rail goes to 1 when its
evaluation network closes (the sum of products of input rails read from the schematic,
cellsynth.char.cells: `A` for the buffer's Y, `(A & B) | (B & B_N)` for the AND's Y) and then
keeps 1 (the discharged dynamic node holds) until CK falls.  A network that is X while CK is
high makes a low output X; a CK that is X makes every output X.  An output is X until CK has
been seen low (the precharge defines the state, as in silicon).

The specify block's path delays are the typ Liberty's figures at one stated table point,
TABLE_POINT = (index_1, index_2) positions: evaluation rise delays rail -> output (one path per
evaluation arc of the Liberty: the output takes the delay of the rail that changed last, the
one that closed its network) and precharge fall delays CK -> output (an edge-sensitive path on
negedge CK: the Liberty's precharge arc is a falling_edge arc).  A path has two slots (rise,
fall); the slot that the cell never uses (a rail never makes its output fall, CK never makes it
rise in a legal DDPL sequence) carries another figure of the same output (a rail path's fall
slot the precharge delay, the CK path's rise slot the first evaluation arc's delay), so that
every transition of the model has a delay.  Ports are in the schematic's pin order (cells/<cell>.cdl) without
VDD/VSS, which come under USE_POWER_PINS.  Delays apply with `iverilog -gspecify`; without it
the model is zero-delay.
"""
import argparse
import sys
from pathlib import Path

from .. import ROOT, cdl, paths
from ..char import cells as ddpl
from . import liberty

TABLE_POINT = (2, 2)          # index_1[2] = 0.174 ns input transition, index_2[2] = 0.039 pF (kit 7x7 axes)
CONS_POINT = (0, 0)           # constraint tables (kit CONSTRAINT_4x4): 0.0186 ns rail and CK
                              # transitions, the nearest point to a DDPL block's edges
SUPPLIES = ("VDD", "VSS")
CORNER = "typ"


def _ns(x):
    return f"{x:.3f}"                    # 1 ps resolution: `timescale 1ns/1ps


def _timing(cell_group, out, related):
    pin = cell_group.one("pin", out)
    tm = [t for t in pin.find("timing") if t.attrs.get("related_pin") == related]
    if len(tm) != 1:
        raise SystemExit(f"verilog: {cell_group.name}: {len(tm)} timing groups {related} -> {out}")
    return tm[0]


def arc_delay(cell_group, out, related, kind):
    """cell_rise/cell_fall of the arc related -> out at TABLE_POINT, with its axis values."""
    tab = _timing(cell_group, out, related).one(kind)
    vals = tab.floats("values")
    i1 = tab.floats("index_1")[0]
    i2 = tab.floats("index_2")[0]
    i, j = TABLE_POINT
    return vals[i][j], i1[i], i2[j]


def path_head(cell_group, out, related):
    """The specify path of an arc, from the Liberty's timing_type: a combinational arc is a
    simple path (related => out); an edge arc (rising_edge / falling_edge) is an
    edge-sensitive path ((posedge|negedge related => (out : data))).  The data source of the
    DDPL precharge (falling_edge, the output falls) is the constant 0."""
    tt = _timing(cell_group, out, related).attrs.get("timing_type", "combinational")
    if tt == "combinational":
        return f"({related} => {out})"
    edge = {"falling_edge": "negedge", "rising_edge": "posedge"}.get(tt)
    if edge is None:
        raise SystemExit(f"verilog: {cell_group.name}: timing_type {tt} of {related} -> {out} "
                         "has no specify form here")
    return f"({edge} {related} => ({out} : 1'b0))"


def constraint(cell_group, rail, clock, timing_type):
    """(value, constrained transition, related transition) of the rail's constraint arc at
    CONS_POINT, or None when the Liberty has none."""
    pin = cell_group.one("pin", rail)
    tm = [t for t in pin.find("timing") if t.attrs.get("related_pin") == clock
          and t.attrs.get("timing_type") == timing_type]
    if not tm:
        return None
    kind = {"setup_rising": "fall_constraint", "hold_rising": "rise_constraint"}[timing_type]
    tab = tm[0].one(kind)
    i, j = CONS_POINT
    return tab.floats("values")[i][j], tab.floats("index_1")[0][i], tab.floats("index_2")[0][j]


def checks_text(cell_group, d):
    """(module lines, specify lines) of the rails' constraint checks, empty without them.
    Behavioural (every simulator, Icarus too, which ignores timing checks): at CK's rise a rail
    that fell less than its setup before, or is high and rose earlier than its hold allows (a
    negative hold: that long before CK), and a rail that rises less than a positive hold after
    CK's rise, is a violation: `notifier` toggles, a line `UDPL VIOLATION <kind> <cell> <rail>`
    is printed and every output of the cell is X until CK falls.  The specify block has the
    same limits as $setup / $hold (a $hold only where the hold is positive) on `notifier`."""
    lim = {}
    for rail in d.inputs:
        su = constraint(cell_group, rail, d.clock, "setup_rising")
        hd = constraint(cell_group, rail, d.clock, "hold_rising")
        if su is None and hd is None:
            continue
        if su is None or hd is None:
            raise SystemExit(f"verilog: {cell_group.name} {rail}: setup and hold arcs come together")
        if su[0] <= 0:
            raise SystemExit(f"verilog: {cell_group.name} {rail}: setup {su[0]} ns <= 0 has no check here")
        lim[rail] = (su, hd)
    if not lim:
        return [], []
    ck = d.clock
    L = ["  // constraint arcs (the Liberty's setup_rising / hold_rising at the point below)",
         "  reg notifier;",
         "  reg viol = 1'b0;     // a violation in this cycle: every output X until CK falls",
         "  real t_ck = -1.0e9;"]
    for rail, (su, hd) in lim.items():
        r = rail.lower()
        L += [f"  localparam real TSU_{rail} = {_ns(su[0])};  // setup_rising fall_constraint at {su[1]:g} ns, {su[2]:g} ns",
              f"  localparam real THD_{rail} = {_ns(hd[0])};  // hold_rising rise_constraint at {hd[1]:g} ns, {hd[2]:g} ns",
              f"  real t_rise_{r} = -1.0e9, t_fall_{r} = -1.0e9;"]
    L += ["  task violation(input [8*8-1:0] kind, input [8*8-1:0] rail);",
          "    begin",
          "      notifier = (notifier === 1'b0) ? 1'b1 : 1'b0;",
          f'      $display("UDPL VIOLATION %0s {cell_group.name} %0s %0.3f %m", kind, rail, $realtime);',
          "    end",
          "  endtask",
          "  always @(notifier) viol = 1'b1;",
          f"  always @(negedge {ck}) viol = 1'b0;",
          f"  always @(posedge {ck}) begin",
          "    t_ck = $realtime;"]
    for rail in lim:
        r = rail.lower()
        L += [f'    if (t_fall_{r} > $realtime - TSU_{rail}) violation("setup", "{rail}");',
              f"    if ({rail} === 1'b1 && t_rise_{r} < $realtime + THD_{rail}) "
              f'violation("hold", "{rail}");']
    L.append("  end")
    for rail in lim:
        r = rail.lower()
        L += [f"  always @(negedge {rail}) t_fall_{r} = $realtime;",
              f"  always @(posedge {rail}) begin",
              f"    t_rise_{r} = $realtime;",
              f"    if ({ck} === 1'b1 && THD_{rail} > 0.0 && $realtime - t_ck < THD_{rail}) "
              f'violation("hold", "{rail}");',
              "  end"]
    S = []
    for rail, (su, hd) in lim.items():
        S.append(f"    $setup(negedge {rail}, posedge {ck}, {_ns(su[0])}, notifier);")
        if hd[0] > 0:
            S.append(f"    $hold(posedge {ck}, posedge {rail}, {_ns(hd[0])}, notifier);")
    return L, S


def network_expr(cell, out):
    """The output's evaluation network as a Verilog expression of its input rails."""
    prods = [sorted(p, key=cell.inputs.index) for p in cell.network(out)]
    if len(prods) == 1:
        return " & ".join(prods[0])
    return " | ".join("(" + " & ".join(p) + ")" if len(p) > 1 else p[0] for p in prods)


def module_text(cell_group, lib_path):
    name = cell_group.name
    d = ddpl.ddpl_cell(name)
    pins = [p for p in cdl.load(name).pins if p not in SUPPLIES]
    ins = [p for p in pins if p in d.inputs or p == d.clock]
    outs = [p for p in pins if p in d.outputs]
    L = [f"// {name}: DDPL cell, behavioural (see the header of this file)",
         "`celldefine",
         f"module {name} ({', '.join(pins)}",
         "`ifdef USE_POWER_PINS",
         f"  , {', '.join(SUPPLIES)}",
         "`endif",
         ");",
         f"  input {', '.join(ins)};",
         f"  output {', '.join(outs)};",
         "`ifdef USE_POWER_PINS",
         f"  inout {', '.join(SUPPLIES)};",
         "`endif"]
    chk, spec_chk = checks_text(cell_group, d)
    L += chk
    for out in d.outputs:
        r = f"{out.lower()}_q"
        net = network_expr(d, out)
        rails = sorted({x for p in d.network(out) for x in p}, key=d.inputs.index)
        if len(rails) == 1:
            cond, comment = net, f"{net} has risen"
        else:
            L.append(f"  wire {out.lower()}_net = {net};   // the evaluation network of {out}")
            cond, comment = f"{out.lower()}_net", "its network has closed"
        L += [f"  reg {r};           // {out}: 1 once {comment} in evaluation",
              f"  initial #0 if ({d.clock} === 1'b0) {r} = 1'b0;   // unknown until CK is seen low",
              f"  always @({' or '.join([d.clock] + [cond] if len(rails) > 1 else [d.clock] + rails)})",
              f"    if ({d.clock} === 1'b0) {r} = 1'b0;",
              f"    else if ({d.clock} === 1'b1) begin",
              f"      if ({cond} === 1'b1) {r} = 1'b1;",
              f"      else if ({cond} !== 1'b0 && {r} !== 1'b1) {r} = 1'bx;",
              "    end",
              f"    else {r} = 1'bx;"]
        if chk:
            L += [f"  wire {r}v = viol ? 1'bx : {r};",
                  f"  buf g_{out.lower()} ({out}, {r}v);"]
        else:
            L.append(f"  buf g_{out.lower()} ({out}, {r});")
    L.append("  specify")
    paths_ = []
    for out in d.outputs:
        fall, tr2, cl2 = arc_delay(cell_group, out, d.clock, "cell_fall")
        sp_f = f"tpd_{d.clock}_{out}_fall"
        arcs = [a for a in d.arcs() if a[0] == out]
        specs = []
        for _o, inp in arcs:
            rise, tr, cl = arc_delay(cell_group, out, inp, "cell_rise")
            sp_r = f"tpd_{inp}_{out}_rise"
            specs.append(f"    specparam {sp_r} = {_ns(rise)};  // cell_rise {inp} -> {out} at {tr:g} ns, {cl:g} pF")
            paths_.append(f"    {path_head(cell_group, out, inp)} = ({sp_r}, {sp_f});")
        L += specs + [f"    specparam {sp_f} = {_ns(fall)};  // cell_fall {d.clock} -> {out} at {tr2:g} ns, {cl2:g} pF"]
        first_rise = f"tpd_{arcs[0][1]}_{out}_rise"
        paths_.append(f"    {path_head(cell_group, out, d.clock)} = ({first_rise}, {sp_f});")
    L += paths_ + spec_chk + ["  endspecify", "endmodule", "`endcelldefine", ""]
    return "\n".join(L)


def file_text(lib_path):
    lib = liberty.read(Path(lib_path))
    cells = sorted((c for c in lib.find("cell") if c.name in ddpl.names()), key=lambda c: c.name)
    if not cells:
        raise SystemExit(f"verilog: no DDPL cell in {lib_path}")
    i, j = TABLE_POINT
    try:
        rel = Path(lib_path).resolve().relative_to(ROOT)
    except ValueError:
        rel = Path(lib_path).name
    head = ["// udpl_cellsynth: behavioural Verilog models of the udpl-cellsynth DDPL cells.",
            f"// Generated by `make verilog` (python3 -m cellsynth.views.verilog) from {rel}:",
            "// do not edit.  Path delays: the Liberty's cell_rise (rail -> output) and",
            f"// cell_fall (CK -> output) at table point index_1[{i}], index_2[{j}].",
            "// DDPL: CK low precharges (every output 0); CK high evaluates (an output rises",
            "// when its evaluation network closes and holds 1 until CK falls).",
            *([f"// Constraint checks (cells with setup_rising / hold_rising arcs): the Liberty's",
               f"// fall_constraint / rise_constraint at constraint point index_1[{CONS_POINT[0]}], "
               f"index_2[{CONS_POINT[1]}];",
               "// a violation prints 'UDPL VIOLATION', toggles the cell's notifier and makes its",
               "// outputs X until CK falls ($setup / $hold in specify carry the same limits)."]
              if any(c.find("pin") and _has_cons(c) for c in cells) else []),
            "`timescale 1ns/1ps",
            ""]
    return "\n".join(head) + "\n".join(module_text(c, lib_path) for c in cells)


def _has_cons(cell_group):
    return any(t.attrs.get("timing_type") in ("setup_rising", "hold_rising")
               for p in cell_group.find("pin") for t in p.find("timing"))


def write(lib_path=None, out=None):
    lib_path = Path(lib_path) if lib_path else paths.liberty(CORNER)
    out = Path(out) if out else paths.verilog()
    if not lib_path.is_file():
        raise SystemExit(f"verilog: {lib_path} is missing: run `make liberty` first")
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(file_text(lib_path))
    return out


def main(argv=None):
    from cellsynth import kit
    kit.kit_root()          # an unknown kit is nokit: nothing is read or written
    ap = argparse.ArgumentParser(prog="python3 -m cellsynth.views.verilog")
    ap.add_argument("--lib", type=Path, default=None, help="default: views/lib/udpl_cellsynth_typ.lib")
    ap.add_argument("--out", type=Path, default=None, help="default: views/verilog/udpl_cellsynth.v")
    a = ap.parse_args(argv)
    print(f"verilog: wrote {write(a.lib, a.out)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
