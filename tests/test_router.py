# Metal1/Metal2 router

import json
import os
import shutil
import subprocess

import klayout.db as kdb
import pytest

from conftest import ROOT
from drylay import tech
from drylay.geometry import Canvas
from drylay.router import METAL1_METAL2, METAL3_METAL4, PITCH, RULES, Router, RoutingError

M1, M2, V1 = tech.METAL1, tech.METAL2, tech.VIA1

# terminal strips along their layer's direction, long enough for M1.d and Mn.d
LENGTH = {M1: 600, M2: 720, tech.METAL3: 720, tech.METAL4: 720}


def new_canvas(name="routed"):
    layout = kdb.Layout()
    layout.dbu = 0.001
    return Canvas(layout, name)


def strip(canvas, layer, x, y, width=None, length=None):
    """A strip centred on a point, running along its layer's direction."""
    width = width or RULES[layer].width
    length = length or LENGTH[layer]
    if layer in (M1, tech.METAL3):
        return canvas.centred(layer, x, y, length, width)
    return canvas.centred(layer, x, y, width, length)


def terminal(canvas, router, net, layer, x, y, width=None):
    """A drawn and labelled terminal strip of a net."""
    box = strip(canvas, layer, x, y, width)
    router.terminal(net, layer, box)
    canvas.label(layer, net, x, y)
    return box


def snapshot(layout):
    return sorted((cell.name, str(layout.get_info(index)), str(shape))
                  for cell in layout.each_cell() for index in layout.layer_indexes() for shape in cell.shapes(index).each())


def metal(canvas, layer):
    return kdb.Region(canvas.cell.begin_shapes_rec(canvas.layer(layer))).merged()


def least_space(region):
    return min(pair.distance() for pair in region.space_check(5000).each())


def extract(canvas, pins, stack=METAL1_METAL2):
    """Nets of the stack's two metals and via named by their labels, and the net found under each pin."""
    layout, cell = canvas.layout, canvas.cell
    netlist = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, cell, []))
    lower, upper, via = stack.layers
    layers = {spec: netlist.make_layer(layout.layer(*spec), name)
              for spec, name in ((lower, "lower"), (via, "via"), (upper, "upper"))}
    for spec, layer in layers.items():
        netlist.connect(layer)
    netlist.connect(layers[lower], layers[via])
    netlist.connect(layers[via], layers[upper])
    for spec in layers:
        if spec in tech.PIN_LAYERS:
            text = tech.PIN_LAYERS[spec][1]
            netlist.connect(layers[spec], netlist.make_text_layer(layout.layer(*text), f"text{spec[0]}"))
    netlist.extract_netlist()
    circuit = netlist.netlist().circuit_by_name(cell.name)
    names = sorted(net.name for net in circuit.each_net())
    found = [netlist.probe_net(layers[layer], kdb.Point(x, y)).name for layer, x, y in pins]
    return names, found


# crossing nets

@pytest.mark.parametrize("stack, pitch_y", [(METAL1_METAL2, 470), (METAL3_METAL4, 500)])
def test_crossing_nets_change_layer_and_extract_as_two_nets(stack, pitch_y):
    canvas = new_canvas("crossing")
    router = Router(canvas.layout, canvas.cell, stack=stack)
    lower, upper, _ = stack.layers
    pitch_x = 410
    assert stack.pitch == (pitch_x, pitch_y)
    pins = []
    for net, points in (("A", ((0, 2 * pitch_y), (8 * pitch_x, 2 * pitch_y))),
                        ("B", ((4 * pitch_x, 0), (4 * pitch_x, 4 * pitch_y)))):
        for x, y in points:
            terminal(canvas, router, net, lower, x, y)
            pins.append((lower, x, y))
    routes = router.route(["A", "B"])
    for route in routes:
        print(f"router: {stack.names} {route.net} {route.vias} vias, {route.length} nm")

    # A straight along its lower track, 8 x 410 = 3280 nm; B up one upper track, 4 pitches, with a via at each end
    assert [(route.net, route.vias, route.length) for route in routes] == [("A", 0, 3280), ("B", 2, 4 * pitch_y)]
    assert not (metal(canvas, lower) & metal(canvas, upper)).is_empty()
    assert not metal(canvas, stack.via).is_empty()

    names, found = extract(canvas, pins, stack)
    print(f"router: extracted nets {names}, pins on {found}")
    assert names == ["A", "B"]
    assert found == ["A", "A", "B", "B"]


# refusals

@pytest.mark.parametrize("order", [["A", "B"], ["B", "A"]])
def test_path_through_another_net_is_refused_and_nothing_drawn(order):
    # one Metal1 track; B's terminals sit between A's, 220 nm clear of them
    canvas = new_canvas("blocked_path")
    pitch = PITCH[0]
    router = Router(canvas.layout, canvas.cell, area=kdb.Box(-pitch, -10, 7 * pitch, 10))
    for net, columns in (("A", (0, 6)), ("B", (2, 4))):
        for column in columns:
            terminal(canvas, router, net, M1, column * pitch, 0)
    before = snapshot(canvas.layout)
    with pytest.raises(RoutingError) as error:
        router.route(order)
    print(f"router: {order} refused: {error.value}")
    assert error.value.net == "A"
    assert str(error.value).startswith("net A: no path joins terminal")
    assert snapshot(canvas.layout) == before

    # B alone still routes afterwards
    router.route(["B"])
    assert snapshot(canvas.layout) != before


# parallel nets at the minimum space

PARALLEL = [
    # Metal2 tracks 410 nm apart hold 200 nm wires 410 - 2 x 100 = 210 nm apart (Mn.b)
    pytest.param(M2, (410, 470), 210, id="metal2_at_space"),
    pytest.param(M2, (405, 470), None, id="metal2_5nm_closer"),
    # Metal1 tracks 340 nm apart hold 160 nm wires 340 - 2 x 80 = 180 nm apart (M1.b)
    pytest.param(M1, (410, 340), 180, id="metal1_at_space"),
    pytest.param(M1, (410, 335), None, id="metal1_5nm_closer"),
]


@pytest.mark.parametrize("layer, pitch, space", PARALLEL)
def test_parallel_nets_keep_the_minimum_space(layer, pitch, space):
    # two tracks; each net's terminals are staggered so that each wire runs past the other net's terminal
    canvas = new_canvas("parallel")
    along, across = (0, 1) if layer == M1 else (1, 0)

    def point(position, track):
        spot = [0, 0]
        spot[along] = position * pitch[along]
        spot[across] = track * pitch[across]
        return spot

    area = kdb.Box(*point(-1, 0), *point(11, 1))
    router = Router(canvas.layout, canvas.cell, pitch=pitch, area=area)
    for net, track, positions in (("A", 0, (0, 8)), ("B", 1, (2, 10))):
        for position in positions:
            terminal(canvas, router, net, layer, *point(position, track))
    before = snapshot(canvas.layout)
    if space is None:
        with pytest.raises(RoutingError, match="net A: no path") as error:
            router.route(["A", "B"])
        print(f"router: {pitch} refused: {error.value}")
        assert snapshot(canvas.layout) == before
        return
    router.route(["A", "B"])
    wires = metal(canvas, layer)
    print(f"router: {pitch} gives {wires.count()} wires {least_space(wires)} nm apart")
    assert wires.count() == 2
    assert least_space(wires) == space


# wide metal

WIDE = [
    # wire width, shape width and length, gap, routed
    pytest.param(M1, 160, 160, 3000, 180, True, id="M1.b"),
    pytest.param(M1, 160, 160, 3000, 175, False, id="M1.b_5nm_closer"),
    # a 310 nm wire is wider than 300 nm, so M1.e keeps 220 nm over its run
    pytest.param(M1, 310, 160, 3000, 220, True, id="M1.e_wire"),
    pytest.param(M1, 310, 160, 3000, 215, False, id="M1.e_wire_5nm_closer"),
    pytest.param(M1, 300, 160, 3000, 180, True, id="M1.e_wire_300nm_is_not_wide"),
    pytest.param(M1, 160, 310, 3000, 220, True, id="M1.e_shape"),
    pytest.param(M1, 160, 310, 3000, 215, False, id="M1.e_shape_5nm_closer"),
    # a wide shape 1.0 um long has no parallel run above 1 um, one of 1.005 um has
    pytest.param(M1, 160, 310, 1000, 180, True, id="M1.e_shape_run_1000"),
    pytest.param(M1, 160, 310, 1005, 180, False, id="M1.e_shape_run_1005"),
    # 10 um rule: 10.01 um wide over 12 um
    pytest.param(M1, 160, 10010, 12000, 600, True, id="M1.f"),
    pytest.param(M1, 160, 10010, 12000, 595, False, id="M1.f_5nm_closer"),
    pytest.param(M1, 160, 10000, 12000, 220, True, id="M1.f_10um_is_M1.e"),
    pytest.param(M2, 200, 200, 3000, 210, True, id="M2.b"),
    pytest.param(M2, 200, 200, 3000, 205, False, id="M2.b_5nm_closer"),
    # a 400 nm wire is wider than 390 nm, so Mn.e keeps 240 nm
    pytest.param(M2, 400, 200, 3000, 240, True, id="M2.e_wire"),
    pytest.param(M2, 400, 200, 3000, 235, False, id="M2.e_wire_5nm_closer"),
    pytest.param(M2, 390, 200, 3000, 210, True, id="M2.e_wire_390nm_is_not_wide"),
    pytest.param(M2, 200, 400, 3000, 240, True, id="M2.e_shape"),
    pytest.param(M2, 200, 400, 3000, 235, False, id="M2.e_shape_5nm_closer"),
    pytest.param(M2, 200, 10010, 12000, 600, True, id="M2.f"),
    pytest.param(M2, 200, 10010, 12000, 595, False, id="M2.f_5nm_closer"),
]


@pytest.mark.parametrize("layer, width, shape_width, shape_length, gap, routed", WIDE)
def test_wires_keep_the_space_of_their_width(layer, width, shape_width, shape_length, gap, routed):
    # one track; a shape of no net runs beside its middle, gap nm from where the wire's edge will be
    canvas = new_canvas("wide")
    pitch = PITCH[0] if layer == M1 else PITCH[1]
    steps = 2 * (-(-(shape_length + 3000) // (2 * pitch)))
    reach = steps * pitch
    start = tech.grid_nm((reach - shape_length) // 2)
    near = width // 2 + gap
    if layer == M1:
        canvas.box(M1, start, near, start + shape_length, near + shape_width)
        area, ends = kdb.Box(-pitch, -10, reach + pitch, 10), ((0, 0), (reach, 0))
    else:
        canvas.box(M2, near, start, near + shape_width, start + shape_length)
        area, ends = kdb.Box(-10, -pitch, 10, reach + pitch), ((0, 0), (0, reach))
    router = Router(canvas.layout, canvas.cell, area=area)
    router.set_width("A", layer, width)
    for x, y in ends:
        terminal(canvas, router, "A", layer, x, y, width)
    before = snapshot(canvas.layout)
    if not routed:
        with pytest.raises(RoutingError, match="net A: no path") as error:
            router.route(["A"])
        print(f"router: {width} nm wire {gap} nm from a {shape_width} nm shape refused: {error.value}")
        assert snapshot(canvas.layout) == before
        return
    router.route(["A"])
    found = least_space(metal(canvas, layer))
    print(f"router: {width} nm wire {found} nm from a {shape_width} x {shape_length} nm shape")
    assert found == gap


# drawing details

def test_vias_one_track_apart_have_their_metal1_notch_filled():
    # Metal2 up, one Metal1 step across, Metal2 up again: the 290 nm pads 410 nm apart
    # leave a 120 nm notch over the 160 nm wire, so the piece is drawn whole, 410 + 290 = 700 nm by 290 nm
    canvas = new_canvas("jog")
    router = Router(canvas.layout, canvas.cell, area=kdb.Box(-10, -500, 420, 2400))
    terminal(canvas, router, "A", M2, 0, 0)
    terminal(canvas, router, "A", M2, 410, 4 * 470)
    route, = router.route(["A"])
    pieces = list(metal(canvas, M1).each())
    print(f"router: {route.vias} vias, Metal1 {[str(piece) for piece in pieces]}")
    assert route.vias == 2
    assert len(pieces) == 1 and pieces[0].is_box()
    assert (pieces[0].bbox().width(), pieces[0].bbox().height()) == (700, 290)


def test_short_metal2_piece_grows_to_the_minimum_area():
    # with 410 nm rows, Metal2 between two vias one row apart is 200 x (410 + 290) = 140000 nm2,
    # under Mn.d (144000 nm2), so 4000 / (2 x 200) = 10 nm are added at each end: 200 x 720 nm
    canvas = new_canvas("short")
    router = Router(canvas.layout, canvas.cell, pitch=(410, 410), area=kdb.Box(-500, -10, 2200, 500))
    terminal(canvas, router, "A", M1, 0, 0)
    terminal(canvas, router, "A", M1, 1640, 410)
    route, = router.route(["A"])
    pieces = list(metal(canvas, M2).each())
    print(f"router: {route.vias} vias, Metal2 {[str(piece) for piece in pieces]}")
    assert len(pieces) == 1 and pieces[0].is_box()
    assert (pieces[0].bbox().width(), pieces[0].bbox().height()) == (200, 720)
    assert pieces[0].area() == 144000


def test_vias_keep_their_space_along_a_track():
    # with 340 nm rows two vias on neighbouring rows would be 340 - 190 = 150 nm apart (V1.b is 220),
    # so the change of row takes Metal2 runs of two rows
    canvas = new_canvas("rows")
    router = Router(canvas.layout, canvas.cell, pitch=(410, 340), area=kdb.Box(-500, -10, 2000, 1100))
    terminal(canvas, router, "A", M1, 0, 0)
    terminal(canvas, router, "A", M1, 1230, 340)
    route, = router.route(["A"])
    vias = kdb.Region(canvas.cell.begin_shapes_rec(canvas.layer(V1)))
    print(f"router: {route.vias} vias, least via space {least_space(vias)} nm")
    assert route.vias >= 2
    assert least_space(vias) >= tech.dbu(tech.V1_B)


def test_route_that_can_only_break_via_space_is_refused():
    # the same change of row with only rows 0 and 1 in the area: every way puts two vias 150 nm apart
    canvas = new_canvas("rows")
    router = Router(canvas.layout, canvas.cell, pitch=(410, 340), area=kdb.Box(-500, -10, 2000, 400))
    terminal(canvas, router, "A", M1, 0, 0)
    terminal(canvas, router, "A", M1, 1230, 340)
    before = snapshot(canvas.layout)
    with pytest.raises(RoutingError) as error:
        router.route(["A"])
    print(f"router: {error.value}")
    assert str(error.value).startswith("net A: no path joins terminal")
    assert snapshot(canvas.layout) == before


def test_route_that_only_breaks_a_rule_on_its_own_net_is_refused():
    # 290 nm square terminals are 84100 nm2, under M1.d (90000 nm2); with one Metal2 track
    # the only route puts a via on each and adds no Metal1, so the check after drawing refuses it
    canvas = new_canvas("small")
    router = Router(canvas.layout, canvas.cell, area=kdb.Box(-10, -500, 10, 2400))
    for y in (0, 4 * 470):
        router.terminal("A", M1, canvas.centred(M1, 0, y, 290, 290))
    before = snapshot(canvas.layout)
    with pytest.raises(RoutingError) as error:
        router.route(["A"])
    print(f"router: {error.value}")
    assert str(error.value).startswith("net A: no path joins terminal")
    assert str(error.value).endswith("without breaking M1.d")
    assert snapshot(canvas.layout) == before


def test_route_joins_drawn_metal_of_its_own_net():
    # an existing Metal1 bar touches A's left terminal, so reaching the bar joins the net
    canvas = new_canvas("own")
    canvas.box(M1, 0, -80, 2460, 80)
    router = Router(canvas.layout, canvas.cell, area=kdb.Box(-500, -10, 3000, 10))
    terminal(canvas, router, "A", M1, 0, 0)
    terminal(canvas, router, "A", M1, 2870, 0)
    route, = router.route(["A"])
    print(f"router: {route.vias} vias, {route.length} nm")
    # the gap from the bar's node at 2460 to the terminal at 2870 is one 410 nm step
    assert (route.vias, route.length) == (0, 410)


# bad input

def test_blocked_terminal_is_named():
    canvas = new_canvas("walled")
    # another shape 180 nm beyond each end of A's strip and a Metal2 plate over it
    canvas.box(M1, 480, -500, 1000, 500)
    canvas.box(M1, -1000, -500, -480, 500)
    canvas.box(M2, -1000, -1000, 1000, 1000)
    router = Router(canvas.layout, canvas.cell)
    terminal(canvas, router, "A", M1, 0, 0)
    terminal(canvas, router, "A", M1, 4100, 0)
    before = snapshot(canvas.layout)
    with pytest.raises(RoutingError) as error:
        router.route(["A"])
    print(f"router: {error.value}")
    assert str(error.value) == "net A: terminal (-300,-80;300,80) on Metal1 is blocked: no track leaves it clear of the spacing of other shapes"
    assert snapshot(canvas.layout) == before


def test_unknown_net_is_named():
    canvas = new_canvas()
    router = Router(canvas.layout, canvas.cell)
    terminal(canvas, router, "A", M1, 0, 0)
    terminal(canvas, router, "A", M1, 820, 0)
    with pytest.raises(RoutingError) as error:
        router.route(["A", "nowhere"])
    print(f"router: {error.value}")
    assert error.value.net == "nowhere"
    assert str(error.value) == "net nowhere: unknown net; nets with terminals: A"


@pytest.mark.parametrize("box, message", [
    ((0, 0, 162, 160), r"net A: terminal \(0,0;162,160\) on Metal1 is off the 5 nm grid"),
    ((0, 0, 0, 160), r"net A: terminal \(0,0;0,160\) on Metal1 is empty"),
])
def test_terminal_off_the_manufacturing_grid_is_refused(box, message):
    canvas = new_canvas()
    router = Router(canvas.layout, canvas.cell)
    with pytest.raises(RoutingError, match=message):
        router.terminal("A", M1, box)


def test_terminal_between_tracks_is_refused():
    # x from 100 to 300 nm lies between the Metal2 tracks at 0 and 410 nm
    canvas = new_canvas()
    router = Router(canvas.layout, canvas.cell)
    router.terminal("A", M1, canvas.box(M1, 100, -80, 300, 80))
    terminal(canvas, router, "A", M1, 1640, 0)
    with pytest.raises(RoutingError) as error:
        router.route(["A"])
    print(f"router: {error.value}")
    assert str(error.value).startswith("net A: terminal (100,-80;300,80) on Metal1 holds no track crossing")


def test_nets_joined_by_drawn_metal_are_refused():
    canvas = new_canvas()
    canvas.box(M1, 0, -80, 820, 80)
    router = Router(canvas.layout, canvas.cell)
    terminal(canvas, router, "A", M1, 0, 0)
    terminal(canvas, router, "A", M1, 0, 2 * 470)
    terminal(canvas, router, "B", M1, 820, 0)
    with pytest.raises(RoutingError, match=r"net A: drawn metal already joins it to net B at \(520,-80;1120,80\)"):
        router.route(["A"])


@pytest.mark.parametrize("call, message", [
    (lambda router: router.terminal("A", V1, (0, 0, 190, 190)), "terminals are on Metal1 or Metal2"),
    (lambda router: router.set_width("A", M1, 150), "Metal1 width 150 nm is below 160 nm"),
    (lambda router: router.set_width("A", M2, 205), "not a multiple of 10 nm"),
    (lambda router: router.set_width("A", V1, 190), "wires are on Metal1 or Metal2"),
])
def test_garbled_input_is_refused(call, message):
    canvas = new_canvas()
    with pytest.raises(RoutingError, match=message):
        call(Router(canvas.layout, canvas.cell))


@pytest.mark.parametrize("origin, pitch", [((2, 0), PITCH), ((0, 0), (412, 470)), ((0, 0), (0, 470))])
def test_grid_off_the_manufacturing_grid_is_refused(origin, pitch):
    canvas = new_canvas()
    with pytest.raises(ValueError, match="must be on the 5 nm grid"):
        Router(canvas.layout, canvas.cell, origin=origin, pitch=pitch)


# kit DRC through sign-off

def test_routed_pmos_row_passes_drc(run_klayout):
    result = run_klayout("tests/router/router_cell.py", out="build/router")
    print(result.stdout + result.stderr)
    assert result.returncode == 0
    signoff = shutil.which("signoff")
    assert signoff, "signoff is not installed"
    run = subprocess.run([signoff, "run", "tests/router/router.toml", "--only", "drc", "-v"], cwd=ROOT,
                         capture_output=True, text=True, timeout=900, env=dict(os.environ, PDK="ihp-sg13g2"))
    print(run.stdout + run.stderr)
    assert run.returncode == 0
    assert run.stdout.strip().splitlines()[-1].startswith("SIGNOFF PARTIAL")
    report = json.loads((ROOT / "build" / "signoff" / "router" / "report.json").read_text())
    drc = report["checks"]["drc"]
    assert drc["status"] == "pass"
    assert [(item["name"], item["status"]) for item in drc["items"]] == [("router_cell", "pass")]


@pytest.mark.parametrize("side", [1, -1])
def test_detour_takes_the_nearer_free_track(side):
    # a Metal1 shape of no net across the middle blocks the Metal1 tracks from one row
    # below to one row above on the side given and two rows on the other; the free rows
    # are 2 rows away on that side and 3 on the other, so the route goes 2 x 470 nm up
    # and down there: 8 x 410 + 4 x 470 = 5160 nm with 4 vias
    canvas = new_canvas("detour")
    near, far = 600, -1100
    canvas.box(M1, 1230, min(side * near, side * far), 2050, max(side * near, side * far))
    router = Router(canvas.layout, canvas.cell)
    terminal(canvas, router, "A", M1, 0, 0)
    terminal(canvas, router, "A", M1, 3280, 0)
    route, = router.route(["A"])
    crossing = [piece.bbox() for piece in metal(canvas, M1).each() if piece.bbox().left < 1230 and piece.bbox().right > 2050]
    print(f"router: detour {route.vias} vias, {route.length} nm, Metal1 over the shape at y = {[box.center().y for box in crossing]}")
    assert (route.vias, route.length) == (4, 5160)
    assert [box.center().y for box in crossing] == [side * 2 * 470]


@pytest.mark.parametrize("side", [1, -1])
def test_keep_out_box_is_passed_round_like_drawn_metal(side):
    # a keep-out box of net A where the detour test has its Metal1 shape: with nothing drawn
    # there, A still takes the nearer free row, 2 rows away on the side given, while net B,
    # which has no keep-out, runs straight through the box 2 rows away on the other side
    canvas = new_canvas("kept_out")
    near, far = 600, -1100
    box = kdb.Box(1230, min(side * near, side * far), 2050, max(side * near, side * far))
    router = Router(canvas.layout, canvas.cell, area=kdb.Box(-500, -2500, 3800, 2500))
    terminal(canvas, router, "A", M1, 0, 0)
    terminal(canvas, router, "A", M1, 3280, 0)
    terminal(canvas, router, "B", M1, 0, -side * 940)
    terminal(canvas, router, "B", M1, 3280, -side * 940)
    router.keep_out("A", box)
    routes = router.route(["A", "B"])
    print(f"router: A {routes[0].vias} vias, {routes[0].length} nm; B {routes[1].vias} vias, {routes[1].length} nm")
    assert (routes[0].vias, routes[0].length) == (4, 5160)
    assert (routes[1].vias, routes[1].length) == (0, 3280)
    assert metal(canvas, M1).interacting(kdb.Region(box)).count() == 1


def test_net_that_can_only_cross_its_keep_out_is_refused():
    canvas = new_canvas("fenced")
    router = Router(canvas.layout, canvas.cell, area=kdb.Box(-500, -1000, 3800, 1000))
    terminal(canvas, router, "A", M1, 0, 0)
    terminal(canvas, router, "A", M1, 3280, 0)
    router.keep_out("A", kdb.Box(1230, -2000, 2050, 2000))
    before = snapshot(canvas.layout)
    with pytest.raises(RoutingError) as error:
        router.route(["A"])
    print(f"router: {error.value}")
    assert error.value.net == "A"
    assert snapshot(canvas.layout) == before


def test_empty_keep_out_box_is_refused():
    router = Router(new_canvas().layout, new_canvas().cell)
    with pytest.raises(RoutingError, match="keep-out box .* is empty"):
        router.keep_out("A", kdb.Box())
