# Drawn device cells

import re

import klayout.db as kdb
import pytest

from conftest import ROOT, SIZES
from drylay import build, devices, drawn, pair, sizing, tech

LINE = re.compile(r"^drawn: (?P<title>.+?) \| (?P<group>\w+) \| (?P<detail>.*) \| (?P<verdict>same|DIFFERENT)$")
DONE = re.compile(r"^drawn: done, (?P<devices>\d+) devices, (?P<differ>\d+) groups differ$")
GROUPS = {"device", "implant", "well", "resistor", "other", "labels", "cell"}
CONTROL = "control nmosHV w=2 l=2 against drawn l=2.005"
KIT_CELLS = {"sg13_hv_nmos": "nmosHV", "sg13_hv_pmos": "pmosHV", "rppd": "rppd"}


def device_title(device):
    """The title of one device of the sizing table, as the comparison script prints it."""
    last = "b=0" if device.kind == "rppd" else "ng=1"
    return f"{device.name} {KIT_CELLS[device.kind]} w={device.unit_w:g} l={device.unit_l:g} {last}"


def table_titles():
    """One title for each device of the sizing table, and the extras."""
    titles = [device_title(device) for device in sizing.read(SIZES).values()]
    return titles + ["extra pmosHV w=0.5 l=1 ng=1", "extra ptap1 w=0.78 l=0.78", "extra ntap1 w=1 l=1"]


def read_report(stdout):
    """Sort the script's lines by device and group; any other line fails."""
    groups = {}
    done = None
    for line in stdout.splitlines():
        if not line.strip():
            continue
        match = LINE.match(line)
        if match:
            groups.setdefault(match["title"], {})[match["group"]] = (match["detail"], match["verdict"])
            continue
        match = DONE.match(line)
        assert match and done is None, f"unexpected line from the comparison: {line!r}"
        done = (int(match["devices"]), int(match["differ"]))
    assert done is not None, "the comparison did not finish"
    return groups, done


def boxes(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return []
    return sorted((shape.bbox().left, shape.bbox().bottom, shape.bbox().right, shape.bbox().top)
                  for shape in cell.shapes(index).each() if not shape.is_text())


def merged(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return kdb.Region()
    return kdb.Region(cell.begin_shapes_rec(index)).merged()


def texts(layout, cell):
    found = []
    for index in layout.layer_indexes():
        for shape in cell.shapes(index).each():
            if shape.is_text():
                text = shape.text
                found.append((text.string, text.trans.rot, text.trans.disp.x, text.trans.disp.y))
    return sorted(found)


@pytest.fixture
def layout():
    assert kdb.Library.library_by_name(devices.LIBRARY) is None, "the PCell library is loaded in plain Python"
    return kdb.Layout()


def test_drawn_cells_match_pcells(run_klayout):
    result = run_klayout("tests/drawn_against_pcell.py", sizes=SIZES)
    print(result.stdout + result.stderr)
    assert result.returncode == 0
    groups, (count, differ) = read_report(result.stdout)

    # the control has a drawn gate 5 nm longer, so the XOR is one 5 nm strip a layer:
    # Activ 5 x 2000 = 10000, GatPoly 5 x (2000 + 2 x 180) = 11800,
    # Cont 2 edges x 6 contacts x 5 x 160 = 9600, Metal1 2 edges x 5 x 2000 = 20000,
    # ThickGateOx 5 x (2000 + 2 x 520) = 15200 nm2
    control = groups.pop(CONTROL)
    assert control["device"] == ("Activ 10000 GatPoly 11800 Cont 9600 Metal1 20000", "DIFFERENT")
    assert control["well"] == ("NWell 0 nBuLay 0 ThickGateOx 15200", "DIFFERENT")
    assert control["cell"][1] == "DIFFERENT"

    # every device of the table, the extras and the sweep match on every group
    table = table_titles()
    assert set(table) <= set(groups)
    assert count == len(groups) > len(table)
    for title, found in groups.items():
        assert set(found) == GROUPS, title
        assert all(verdict == "same" for _, verdict in found.values()), title
    assert differ == 0

    # the other layers seen include the kit's marker layers
    sizes = sizing.read(SIZES)
    assert "Substrate" in groups[device_title(sizes["M7"])]["other"][0]
    assert "HeatRes" in groups[device_title(sizes["RB"])]["other"][0]
    assert "NWell.pin" in groups["extra ntap1 w=1 l=1"]["other"][0]


def test_report_reader_refuses_garbled_lines():
    with pytest.raises(AssertionError, match="unexpected line"):
        read_report("drawn: M1 nmosHV | device | Activ 0 | maybe\n")
    with pytest.raises(AssertionError, match="did not finish"):
        read_report("drawn: M1 nmosHV | device | Activ 0 | same\n")


def test_nmos_by_hand(layout):
    cell = drawn.draw(layout, "nmosHV", w=2.0, l=2.0, ng=1)
    print(f"drawn: nmosHV 2/2 bbox {cell.bbox()}")

    # Activ 0.07 + 0.16 + 0.11 + 2 + 0.11 + 0.16 + 0.07 = 2.68 um
    assert boxes(layout, cell, tech.ACTIV) == [(0, 0, 2680, 2000)]
    assert boxes(layout, cell, tech.GATPOLY) == [(340, -180, 2340, 2180)]
    assert boxes(layout, cell, tech.METAL1) == [(70, 0, 230, 2000), (2450, 0, 2610, 2000)]

    # floor((2 - 0.14 + 0.18) / 0.34) = 6 contacts; (2 - 0.14 - 6 x 0.16) / 5 = 0.18 apart
    contacts = boxes(layout, cell, tech.CONT)
    assert [box[1] for box in contacts if box[0] == 70] == [70, 410, 750, 1090, 1430, 1770]
    assert len(contacts) == 12

    # ThickGateOx 0.27 past Activ across the gate, 0.18 + 0.34 = 0.52 along it
    assert boxes(layout, cell, tech.THICKGATEOX) == [(-270, -520, 2950, 2520)]
    assert boxes(layout, cell, tech.NWELL) == boxes(layout, cell, tech.PSD) == []


def test_pmos_by_hand(layout):
    cell = drawn.draw(layout, "pmosHV", w=1.0, l=1.0, ng=1)

    # three contacts, (1 - 0.14 - 3 x 0.16) / 2 = 0.19 apart
    contacts = boxes(layout, cell, tech.CONT)
    assert [box[1] for box in contacts if box[0] == 70] == [70, 420, 770]

    # Activ 1.68 um long; NWell 0.62 past it, and the oxide on the well
    assert boxes(layout, cell, tech.NWELL) == [(-620, -620, 2300, 1620)]
    assert boxes(layout, cell, tech.THICKGATEOX) == [(-620, -620, 2300, 1620)]
    assert boxes(layout, cell, tech.PSD) == [(-180, -400, 1860, 1400)]
    assert boxes(layout, cell, tech.SUBSTRATE) == [(1380, 0, 1680, 300)]

    # one contact in 0.5 um, at (0.5 - 0.16) / 2 = 0.17
    narrow = drawn.draw(layout, "pmosHV", w=0.5, l=1.0, ng=1)
    print(f"drawn: pmosHV cells {cell.name}, {narrow.name}")
    assert [box[1] for box in boxes(layout, narrow, tech.CONT)] == [170, 170]


# sides, um; the array widens to 0.20 um spaces only with four contacts each way
TAP_CASES = [
    # floor((0.78 - 0.14 + 0.18) / 0.34) = 2 a side, 0.64 um wide, left (0.78 - 0.64) / 2 + 0.07
    ("ptap1", 0.78, 0.78, [140, 480], [140, 480]),
    # 3 a side, 0.84 um, (1.315 - 0.84) / 2 = 0.2375 floored to 0.235
    ("ptap1", 1.315, 1.315, [235, 575, 915], [235, 575, 915]),
    # 4 a side at 0.18, so 0.20 spaces: floor((1.32 - 0.14 + 0.2) / 0.36) = 3, 0.88 um, left 0.22
    ("ptap1", 1.32, 1.32, [220, 580, 940], [220, 580, 940]),
    # 4 across but 3 along keeps 0.18 spaces, in both orders
    ("ntap1", 1.5, 1.0, [160, 500, 840, 1180], [80, 420, 760]),
    ("ntap1", 1.0, 1.5, [80, 420, 760], [160, 500, 840, 1180]),
]


@pytest.mark.parametrize("name, w, l, columns, rows", TAP_CASES)
def test_tap_arrays_by_hand(layout, name, w, l, columns, rows):
    cell = drawn.draw(layout, name, w=w, l=l)
    contacts = boxes(layout, cell, tech.CONT)
    print(f"drawn: {name} {w} x {l} um, {len(contacts)} contacts")
    assert sorted({box[0] for box in contacts}) == columns
    assert sorted({box[1] for box in contacts}) == rows
    assert len(contacts) == len(columns) * len(rows)

    # Metal1 over the array with 0.05 um end caps
    assert boxes(layout, cell, tech.METAL1) == [(columns[0], rows[0] - 50, columns[-1] + 160, rows[-1] + 160 + 50)]


def test_taps_by_hand(layout):
    ptap = drawn.draw(layout, "ptap1", w=0.78, l=0.78)
    ntap = drawn.draw(layout, "ntap1", w=1.0, l=1.0)
    assert boxes(layout, ptap, tech.PSD) == [(-30, -30, 810, 810)]
    assert boxes(layout, ptap, tech.NWELL) == []
    assert boxes(layout, ntap, tech.NWELL) == boxes(layout, ntap, tech.NBULAY) == [(-240, -240, 1240, 1240)]
    assert boxes(layout, ntap, tech.PSD) == []
    assert texts(layout, ptap) == [("sub!", 0, 390, 10)] * 2


def test_rppd_by_hand(layout):
    cell = drawn.draw(layout, "rppd", w=0.5, l=32.0, b=0)

    # contact bars 0.2 um from the strip ends, 0.07 um in from the sides
    assert boxes(layout, cell, tech.CONT) == [(70, -360, 430, -200), (70, 32200, 430, 32360)]
    assert boxes(layout, cell, tech.METAL1) == [(20, -430, 480, -130), (20, 32130, 480, 32430)]
    assert merged(layout, cell, tech.GATPOLY).area() == 2 * 500 * 430
    assert boxes(layout, cell, tech.SALBLOCK) == [(-200, 0, 700, 32000)]
    assert merged(layout, cell, tech.PSD).bbox() == kdb.Box(-180, -610, 680, 32610)

    # EXTBlock: body 0.9 x 32 = 28.8 um2, heads 2 x 0.86 x 0.61 = 1.0492 um2
    assert merged(layout, cell, tech.EXTBLOCK).area() == 28_800_000 + 1_049_200

    # 32 / (0.5 + 0.006) x 260 = 16442.688, plus 2 x 35 / 0.5 = 140 ohm
    assert drawn.rppd_resistance(0.5, 32.0) == pytest.approx(16582.688, abs=5e-4)
    assert ("rppd r=16582.688", 1, 250, 16000) in texts(layout, cell)


@pytest.mark.parametrize("w, l, rotation", [(2.0, 1.0, 0), (1.0, 2.0, 1), (1.0, 1.0, 1)])
def test_rppd_label_turns_along_the_strip(layout, w, l, rotation):
    cell = drawn.draw(layout, "rppd", w=w, l=l, b=0)
    label = [text for text in texts(layout, cell) if text[0].startswith("rppd r=")]
    assert [text[1] for text in label] == [rotation]


@pytest.mark.parametrize("name, params", [
    ("nmosHV", {"w": 0.30, "l": 0.45}),
    ("pmosHV", {"w": 0.30, "l": 0.40}),
    ("ptap1", {"w": 0.78, "l": 0.78}),
    ("ntap1", {"w": 0.78, "l": 0.78}),
    ("rppd", {"w": 0.5, "l": 0.5, "b": 0}),
])
def test_least_sizes_draw(layout, name, params):
    cell = drawn.draw(layout, name, **params)
    print(f"drawn: {name} {params} bbox {cell.bbox()}")
    assert not cell.bbox().empty()


@pytest.mark.parametrize("name, params, message", [
    ("nmosHV", {"w": 0.295, "l": 2.0}, r"w = 0.295 um is below the kit's least 0.3 um"),
    ("nmosHV", {"w": 2.0, "l": 0.445}, r"l = 0.445 um is below the kit's least 0.45 um"),
    ("pmosHV", {"w": 1.0, "l": 0.395}, r"l = 0.395 um is below the kit's least 0.4 um"),
    ("ptap1", {"w": 0.775, "l": 1.0}, r"w = 0.775 um is below"),
    ("ptap1", {"w": 1.0, "l": 0.775}, r"l = 0.775 um is below"),
    ("ntap1", {"w": 0.775, "l": 1.0}, r"w = 0.775 um is below"),
    ("rppd", {"w": 0.495, "l": 32.0, "b": 0}, r"w = 0.495 um is below the kit's least 0.5 um"),
    ("rppd", {"w": 0.5, "l": 0.495, "b": 0}, r"l = 0.495 um is below the kit's least 0.5 um"),
    ("nmosHV", {"w": 2.0, "l": 2.0, "ng": 2}, r"takes only ng = 1, not 2"),
    ("rppd", {"w": 0.5, "l": 32.0, "b": 1}, r"takes only b = 0, not 1"),
    ("nmosHV", {"w": 2.002, "l": 2.0}, r"w = 2.002 um is not on the 5 nm grid"),
    ("nmosHV", {"w": "2um", "l": 2.0}, r"w = '2um' is not a length"),
    ("nmosHV", {"w": float("nan"), "l": 2.0}, r"is not a length"),
    ("nmosHV", {"w": None, "l": 2.0}, r"w = None is not a length"),
    ("nmosHV", {"w": 2.0}, r"nmosHV takes w, l, ng, not w"),
    ("rppd", {"w": 0.5, "l": 32.0, "ps": 0.2}, r"rppd takes w, l, b, not l, ps, w"),
    ("nmos", {"w": 2.0, "l": 2.0}, r"there is no drawn 'nmos'"),
])
def test_sizes_outside_the_drawing_are_refused(layout, name, params, message):
    with pytest.raises(drawn.DrawnError, match=message):
        drawn.draw(layout, name, **params)
    assert layout.cells() == 0


def test_other_database_units_are_refused(layout):
    layout.dbu = 0.005
    with pytest.raises(drawn.DrawnError, match="database unit of 1 nm"):
        drawn.draw(layout, "nmosHV", w=2.0, l=2.0)


def test_same_sizes_share_one_cell(layout):
    first = drawn.draw(layout, "nmosHV", w=2.0, l=2.0, ng=1)
    again = drawn.draw(layout, "nmosHV", w=2, l=2)
    other = drawn.draw(layout, "nmosHV", w=2.0, l=1.0)
    print(f"drawn: cells {first.name}, {again.name}, {other.name}")
    assert again.cell_index() == first.cell_index()
    assert (first.name, other.name) == ("nmosHV", "nmosHV$1")
    assert drawn.is_drawn(first) and not drawn.is_drawn(layout.create_cell("plain"))


def test_devices_refuse_through_the_fallback(layout):
    with pytest.raises(devices.DeviceError, match=r"not loaded, and the drawn fallback refuses .* b = 0"):
        devices.rppd(layout, 0.5, 32.0, bends=1)


@pytest.mark.parametrize("name", ["cc_pair", "cc_pair_plain"])
def test_generators_build_the_same_gds_from_drawn_cells(kit_environment, layout, name):
    built = kdb.Layout()
    built.read(str(ROOT / "build" / "gds" / f"{name}.gds"))
    top = {"cc_pair": pair.cc_pair, "cc_pair_plain": pair.cc_pair_plain}[name](layout, sizing.read(SIZES), name)

    # the same array pass as make runs before it writes
    build.compact(layout, top)

    # every layer of either layout, flat
    infos = {(info.layer, info.datatype) for source in (layout, built)
             for info in (source.get_info(index) for index in source.layer_indexes())}
    for info in sorted(infos):
        xor = merged(layout, top, info) ^ merged(built, built.top_cell(), info)
        print(f"drawn: {name} layer {info[0]}/{info[1]} xor {xor.area()} nm2")
        assert xor.is_empty(), info
    assert texts(layout, top) == texts(built, built.top_cell())
    assert sorted(cell.name for cell in layout.each_cell()) == sorted(cell.name for cell in built.each_cell())
