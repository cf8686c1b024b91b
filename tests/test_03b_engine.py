"""3b. The engine's stages on their own: placement objectives and the search (deterministic,
density where asked), the spectral start, the axis shield primitive (its clearances from
the rule table, none where the channel has no room), what keeps a mirrored cell's halves
apart (no dynamic node beside the axis, none on Metal2, the shared supply straps on the
axis through the row bands), and the cross nets of a mirrored cell whose input rails feed
both halves (routed whole, every other net as mirror images)."""
import subprocess
import sys

import pytest

from cellsynth import cdl, devices, netlist, place
from cellsynth.geom import Shapes
from cellsynth.tech import tech
from conftest import ROOT


@pytest.fixture(scope="module")
def chain(tmp_path_factory):
    """The benchmark's synthetic 32-transistor chain (bench/engine/synth.py), as columns."""
    d = tmp_path_factory.mktemp("chain")
    p = d / "synth_chain32.cdl"
    subprocess.run([sys.executable, str(ROOT / "bench" / "engine" / "synth.py"), "32", str(p)], check=True,
                   capture_output=True)
    sub = cdl.load("synth_chain32", p)
    bands = place.row_bands(0)
    return place.columns(netlist.fingers(sub, {r: bands[r][1] for r in bands}))


def density(order, path):
    return place.score(order)[1][2][0]


def test_density_objective_never_worse_in_density(chain):
    w = place.order_columns(chain, objective="width")
    d = place.order_columns(chain, objective="density")
    sw, sd = place.score(w[0]), place.score(d[0])
    assert sd[1][2] <= sw[1][2]                 # (most nets over a point, points at it)
    assert sd[1][2][0] <= 3                     # a chain: the stage's nets and B
    assert sw[0] <= sd[0]                       # width: no more breaks than density's


def test_search_is_deterministic(chain):
    a = place.order_columns(chain, objective="density")
    b = place.order_columns(list(reversed(chain)), objective="density")
    assert [repr(c) for c in a[0]] == [repr(c) for c in b[0]] and a[1] == b[1]


def test_spectral_start_keeps_a_chain_local(chain):
    o = place._spectral(sorted(chain, key=lambda c: tuple(c.f[r].name if c.f[r] else "" for r in place.ROWS)))
    assert sorted(map(id, o)) == sorted(map(id, chain))
    # columns of one stage (the same output net) stand within a few places of each other
    pos = {}
    for i, c in enumerate(o):
        for r in place.ROWS:
            f = c.f[r]
            if f is not None:
                for net in (f.d, f.s):
                    if net.startswith("N"):
                        pos.setdefault(net, []).append(i)
    assert max(max(v) - min(v) for v in pos.values()) <= 6


def test_key_orders(chain):
    sc = (2, (1, 40, (3, 5)), ())
    assert place.key(sc, "width") == (2, 1, 40, (3, 5))
    assert place.key(sc, "density") == ((3, 5), 2, 1, 40)


# ------------------------------------------------------------------ the axis shield

def rows(s, axis, gap):
    """An NMOS and a PMOS Activ on each side of the axis, gap apart across it."""
    t = tech()
    for y0, y1 in ((480, 980), (2500, 3300)):
        s.add("Activ", axis - gap // 2 - 400, y0, axis - gap // 2, y1, "A")
        s.add("Activ", axis + gap // 2, y0, axis + gap // 2 + 400, y1, "B")
    s.add("Activ", 0, -150, 2 * axis, 150, "VSS")
    s.add("Activ", 0, t.r("height") - 150, 2 * axis, t.r("height") + 150, "VDD")


def test_shield_keeps_its_clearances():
    t = tech()
    s = Shapes()
    axis = 1920
    rows(s, axis, t("Act.b"))
    # a gate end cap Gat.b - 5 nm from where the shield stands, in the NMOS row
    cap_x1 = axis - t("Gat.a") // 2 - t("Gat.b") + 5
    s.add("GatPoly", cap_x1 - t("Gat.a"), 300, cap_x1, 1160, "G")
    out = devices.axis_shields(s, axis, "CK")
    assert len(out) == 1
    net, r = out[0]
    assert net == "CK" and r.cx == axis and r.w == t("Gat.a")
    assert r.y0 >= 1160 + t("Gat.b")            # past the cap by Gat.b
    assert r.y1 <= 2500 - t("Gat.d")            # Gat.d below the PMOS Activ
    assert r.h >= t("Cnt.a") + 2 * t("Cnt.d")


def test_no_shield_without_room():
    t = tech()
    s = Shapes()
    axis = 1920
    rows(s, axis, t("Act.b"))
    # a poly across the channel right beside the axis: no stretch is long enough
    s.add("GatPoly", axis - 300, 980, axis - 170, 2500, "G")
    for y in range(1100, 2500, 400):
        s.add("GatPoly", axis - 300, y, axis + 300, y + 130, "G")
    assert devices.axis_shields(s, axis, "CK") == []


# ------------------------------------------------------------------ hints beside a CDL

def _copy(tmp_path, cell):
    src = ROOT / "tests" / "cases" / "gen" / f"{cell}.cdl"
    dst = tmp_path / f"{cell}.cdl"
    dst.write_text(src.read_text())
    return dst


def test_first_try_hint_starts_there_and_is_never_required(tmp_path):
    from cellsynth import layout
    p = _copy(tmp_path, "gen_mux2")
    plain = layout.build("gen_mux2", p)                 # no hint: from the first try
    assert plain.tries > 1
    (tmp_path / "gen_mux2.yaml").write_text(f"first_try: {plain.tries}\n")
    hinted = layout.build("gen_mux2", p)
    assert hinted.tries == plain.tries
    a, b = layout.to_gds(plain, tmp_path / "a.gds"), layout.to_gds(hinted, tmp_path / "b.gds")
    assert a.read_bytes() == b.read_bytes()            # the same try gives the same bytes
    assert layout.build("gen_mux2", p, use_hints=False).tries == plain.tries


def test_stale_hint_still_gives_a_clean_layout(tmp_path):
    from cellsynth import layout
    p = _copy(tmp_path, "gen_stack4")
    (tmp_path / "gen_stack4.yaml").write_text("first_try: 2\n")
    c = layout.build("gen_stack4", p)
    assert c.tries >= 2 and layout.own_check(c) == {}


@pytest.mark.parametrize("text", ["first_try: 0\n", "first_try: 100000\n", "start: 3\n"])
def test_bad_hint_stops(tmp_path, text):
    from cellsynth import layout
    from cellsynth.netlist import LayoutError
    p = _copy(tmp_path, "gen_stack4")
    (tmp_path / "gen_stack4.yaml").write_text(text)
    with pytest.raises(LayoutError):
        layout.build("gen_stack4", p)


# ------------------------------------------------------------------ halves kept apart

MIRRORED = ["ddpl_buf_x1", "ddpl_buf_x2"]


@pytest.fixture(scope="module")
def built():
    from cellsynth import layout
    return {c: layout.build(c) for c in MIRRORED}


def _dynamic(c):
    return {n for n, m in c.netmap.items() if n != m and n not in c.subckt.pins}


@pytest.mark.parametrize("cell", MIRRORED)
def test_no_dynamic_node_beside_the_axis(built, cell):
    """Half A's last slots: neither the diffusion at the axis nor, where the halves share it,
    the gate beside it carries a dynamic node (XA would face XAN across one contact)."""
    c = built[cell]
    dyn = _dynamic(c)
    assert dyn == {"XA", "XAN"}
    half = c.placement.slots[:c.placement.n_half]
    end, gate = half[-1], next(s for s in reversed(half) if isinstance(s, place.GSlot))
    assert not {end.net[r] for r in place.ROWS} & dyn
    shared = all(end.net[r] in (None, "VDD", "VSS", "CK") for r in place.ROWS)
    assert not shared or not {gate.col.gate(r) for r in place.ROWS} & dyn


def test_facing_costs_more_than_a_break():
    """ddpl_buf_x2's half A: its only break-free orientations put an XA gate beside the shared
    VDD/VSS (or XA on the axis); with the dynamic nodes to avoid, the placer pays a break
    instead and puts the precharge column at the axis."""
    sub = cdl.load("ddpl_buf_x2")
    m = netlist.mirror(sub)
    bands = place.row_bands(0)
    fs = [f for f in netlist.fingers(sub, {r: bands[r][1] for r in bands}) if f.dev.name in set(m.half)]
    cols = place.columns(fs)
    pre = next(c for c in cols if c.gate("p") == "CK")
    outs = [c for c in cols if c is not pre]
    axis_nets = m.axis_nets()
    avoid = {n for n, k in m.net.items() if n != k and n not in sub.pins}
    facing = [pre] + outs
    assert place.score(facing, axis_nets)[0] == 0          # XA gate beside the shared supply
    assert place.score(facing, axis_nets, avoid)[0] == 1   # the same columns, a break instead
    best, _ = place.order_columns(cols, axis_nets, avoid)
    assert place.score(best, axis_nets, avoid)[0] == 1
    assert best[-1] is pre                    # the precharge column (CK / A) at the axis


@pytest.mark.parametrize("cell", MIRRORED)
def test_dynamic_nodes_take_no_metal2(built, cell):
    c = built[cell]
    assert not [r for r in c.shapes.rects if r.layer in ("Metal2", "Via1") and r.net in ("XA", "XAN")]


def test_shared_supply_straps_run_through_the_bands(built):
    """ddpl_buf_x2's halves share VDD and VSS on the axis: each strap reaches its row band's
    channel edge (devices.axis_straps)."""
    c = built["ddpl_buf_x2"]
    pl = c.placement
    m1 = [r for r in c.shapes.rects if r.layer == "Metal1" and r.x0 < pl.axis < r.x1]
    (pe, pw), (ne, nw) = pl.bands["p"], pl.bands["n"]
    assert any(r.net == "VDD" and r.y0 <= pe - pw and r.y1 >= pe - pw for r in m1)
    assert any(r.net == "VSS" and r.y0 <= ne + nw and r.y1 >= ne + nw for r in m1)


# ------------------------------------------------------------------ cross nets

CROSS = ROOT / "tests" / "cases" / "case_cross_nets.cdl"


@pytest.fixture(scope="module")
def cross():
    from cellsynth import layout
    return layout.build("case_cross_nets", CROSS)


def test_cross_nets_are_the_moved_nets_on_both_halves():
    """The XOR network's halves are images under Y<->Y_N, A<->A_N (B, B_N fixed): A and A_N,
    moved by the map, reach devices of both halves; nothing else does."""
    m = netlist.mirror(cdl.load("case_cross_nets", CROSS))
    assert m.swapped == ("Y", "A") and m.routed is False and m.cross == ("A", "A_N")


def test_cross_nets_routed_whole_the_rest_as_images(cross):
    """Every shape of a net other than the cross nets has its mirror image with the image net
    (the halves' own nets, the shared ones symmetric in themselves); A and A_N each cross the
    axis, and their shapes are not images of each other; the own check is clean."""
    from cellsynth.layout import own_check
    c = cross
    assert c.mirror is not None and own_check(c) == {}
    shapes = {(r.layer, r.x0, r.y0, r.x1, r.y1, r.net) for r in c.shapes.rects}
    free = set(c.mirror.cross)
    for r in c.shapes.rects:
        if r.layer in ("GatPoly", "Cont", "Metal1", "Via1", "Metal2") and r.net and r.net not in free:
            m = r.mirrored(c.axis2)
            assert (m.layer, m.x0, m.y0, m.x1, m.y1, c.netmap.get(r.net, r.net)) in shapes, r
    for n in free:
        rs = [r for r in c.shapes.rects if r.net == n and r.layer in ("Metal1", "Metal2")]
        assert min(r.x0 for r in rs) < c.placement.axis < max(r.x1 for r in rs), n
    routes = {n: {(r.layer, r.x0, r.y0, r.x1, r.y1) for r in c.shapes.rects if r.net == n
                  and r.layer in ("Metal1", "Metal2", "Via1")} for n in free}
    images = {(r.layer, *(lambda m: (m.x0, m.y0, m.x1, m.y1))(r.mirrored(c.axis2)))
              for r in c.shapes.rects if r.net == "A" and r.layer in ("Metal1", "Metal2", "Via1")}
    assert images != routes["A_N"]
