# Common-centroid check

import importlib.util
import subprocess
import sys

import klayout.db as kdb
import pytest

from conftest import CASES, ROOT
from drylay.checks import centroid

NETLIST = CASES / "centroid_abba.spice"

# built cells and their matched groups; a cell is listed here once make builds it
BUILT = {
    "tail_mirror": ["MTD,MT"],
    "load_array": ["M3,M4", "M5,M6", "M3+M5,M4+M6"],
    "cc_pair": ["M1,M2"],
    "out_pair": ["M7,M8"],
    "out_mirror": ["M9,M10"],
    "bias_mirror": ["MB4,MB3+MB5"],
}


def _load_drawing():
    spec = importlib.util.spec_from_file_location("centroid_abba", CASES / "centroid_abba.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


drawing = _load_drawing()


def draw(tmp_path, cell="abba", moves=None, labels=True):
    return str(drawing.draw(tmp_path / f"{cell}.gds", cell, moves, labels))


def netlist_variant(tmp_path, cell, changed=(), added=()):
    """The case netlist with text changed in the lines of one cell and device lines added to it."""
    lines, inside = [], False
    for line in NETLIST.read_text().splitlines():
        words = line.split()
        if words[:1] == [".subckt"]:
            inside = words[1] == cell
        if inside:
            for old, new in changed:
                line = line.replace(old, new)
            if words == [".ends"]:
                lines += added
        lines.append(line)
    path = tmp_path / f"{cell}.spice"
    path.write_text("\n".join(lines) + "\n")
    return str(path)


def run(capsys, gds, cell, groups, netlist=NETLIST):
    netlists = netlist if isinstance(netlist, (list, tuple)) else [netlist]
    arguments = [gds, cell, "--netlist"] + [str(path) for path in netlists]
    for group in groups:
        arguments += ["--group", group]
    code = centroid.main(arguments)
    captured = capsys.readouterr()
    print(captured.out + captured.err)
    return code, captured.out, captured.err


def near(centre, x_um, y_um):
    """Centre within 1 nm of a hand-computed point on both axes."""
    return abs(centre.x - x_um) * 1000 <= 1 and abs(centre.y - y_um) * 1000 <= 1


def test_abba_centres_match_hand_arithmetic(tmp_path):
    result = centroid.check(draw(tmp_path), "abba", str(NETLIST), ["M1,M2"])
    centres = result.centres
    # Each unit's gate region is the GatPoly stripe over the Activ: 0.5 um long (x) by
    # 1.0 um wide (y), 0.5 um2, centred on the unit.  Units sit at x = 0 and 3.0 um,
    # rows at y = +1.5 and -1.5 um; the upper row is M1 M2, the lower row M2 M1.
    #   M1: (0, 1.5) and (3.0, -1.5)
    #       x = (0.5 * 0 + 0.5 * 3.0) / (0.5 + 0.5) = 1.5 um
    #       y = (0.5 * 1.5 + 0.5 * -1.5) / 1.0 = 0 um, area 1.0 um2
    #   M2: (3.0, 1.5) and (0, -1.5)
    #       x = (0.5 * 3.0 + 0.5 * 0) / 1.0 = 1.5 um, y = 0 um, area 1.0 um2
    assert near(centres["M1"], 1.5, 0.0) and near(centres["M2"], 1.5, 0.0)
    assert centres["M1"].area == pytest.approx(1.0) and centres["M2"].area == pytest.approx(1.0)
    assert centres["M1"].regions == centres["M2"].regions == 2
    # the four dummy units on VSS at x = -3.0 and 6.0 um are left out, the ring has no gate
    assert sorted((round(centre.x, 4), round(centre.y, 4)) for net, centre in result.measurement.dummies) == [
        (-3.0, -1.5), (-3.0, 1.5), (6.0, -1.5), (6.0, 1.5)]
    assert {net for net, _ in result.measurement.dummies} == {"VSS"}
    assert result.passed and result.worst == 0


def test_joined_members_are_area_weighted(tmp_path):
    gds = draw(tmp_path, "abba_two")
    result = centroid.check(gds, "abba_two", str(NETLIST), ["M1+M3,M2+M4"])
    # abba_two is M1 M2 M3 M4 over M2 M1 M4 M3 at x = 0, 3, 6, 9 um; M3 and M4 have
    # 1.0 um long gates, so 1.0 um2 a unit against 0.5 um2 for M1 and M2.
    #   M1+M3: x = (0.5 * 0 + 0.5 * 3 + 1.0 * 6 + 1.0 * 9) / 3.0 = 16.5 / 3.0 = 5.5 um
    #   M2+M4: x = (0.5 * 3 + 0.5 * 0 + 1.0 * 9 + 1.0 * 6) / 3.0 = 5.5 um
    #   y = 0 for both, as each device has one unit in each row; unweighted, x would be 4.5 um
    group = result.groups[0]
    assert near(group.centres["M1+M3"], 5.5, 0.0) and near(group.centres["M2+M4"], 5.5, 0.0)
    assert group.centres["M1+M3"].area == pytest.approx(3.0)
    assert near(result.centres["M3"], 7.5, 0.0) and result.centres["M3"].area == pytest.approx(2.0)
    assert result.passed


@pytest.mark.parametrize("move, code, offset", [
    ((0, 10), 1, "(+0.0, +10.0)"),
    ((10, 0), 1, "(+10.0, +0.0)"),
    ((3, 0), 0, "(+3.0, +0.0)"),
    ((0, -3), 0, "(+0.0, -3.0)"),
])
def test_moved_device(tmp_path, capsys, move, code, offset):
    gds = draw(tmp_path, moves={"M2": move})
    status, out, _ = run(capsys, gds, "abba", ["M1,M2"])
    assert status == code
    verdict = "pass" if code == 0 else "FAIL"
    assert f"group M1,M2 {verdict}: M2 off by {offset} nm from M1" in out
    assert out.splitlines()[-1] == f"centroid: {'PASS' if code == 0 else 'FAIL'}"
    assert f"worst offset {max(abs(value) for value in move):.1f} nm" in out


@pytest.mark.parametrize("groups", [["M1,M2", "M3,M4"], ["M3,M4", "M1,M2"]])
@pytest.mark.parametrize("moves, worst, group, code", [
    ({"M2": (4, 0), "M4": (0, -8)}, 8.0, "M3,M4", 1),
    ({"M2": (8, 0), "M4": (0, -4)}, 8.0, "M1,M2", 1),
    ({"M2": (2, 0), "M4": (0, 4)}, 4.0, "M3,M4", 0),
])
def test_worse_group_decides(tmp_path, capsys, groups, moves, worst, group, code):
    gds = draw(tmp_path, "abba_two", moves)
    result = centroid.check(gds, "abba_two", str(NETLIST), groups)
    assert result.worst == pytest.approx(worst)
    assert result.worst_group.text == group
    assert result.passed == (code == 0)
    status, out, _ = run(capsys, gds, "abba_two", groups)
    assert status == code
    assert f"centroid: worst offset {worst:.1f} nm ({group.split(',')[1]} in group {group})" in out


def test_pmos_load_in_nwell(tmp_path, capsys):
    gds = draw(tmp_path, "pmos_quad")
    status, out, _ = run(capsys, gds, "pmos_quad", ["M3+M5,M4+M6", "M3,M4", "M5,M6"])
    assert status == 0
    # M3 M4 M5 M6 over M6 M5 M4 M3 at x = 0, 3, 6, 9 um: every device centres at (4.5, 0)
    for name in ("M3", "M4", "M5", "M6"):
        assert f"centroid: {name} centre (4.5000, 0.0000) um, gate area 1.0000 um2 in 2 regions" in out
    assert out.count(" on VDD") == 4
    gds = draw(tmp_path, "pmos_quad", {"M6": (0, 12)})
    status, out, _ = run(capsys, gds, "pmos_quad", ["M3+M5,M4+M6"])
    # M6 is half of M4+M6: 6 nm
    assert status == 1 and "M4+M6 off by (+0.0, +6.0) nm" in out


def expect_error(capsys, gds, cell, message, netlist=NETLIST, groups=("M1,M2",)):
    status, out, err = run(capsys, gds, cell, groups, netlist)
    assert status == 2
    assert out == ""
    assert err.startswith("centroid: error: ") and message in err
    return err


def test_missing_gds(tmp_path, capsys):
    expect_error(capsys, str(tmp_path / "absent.gds"), "abba", "absent.gds: no such file")


def test_garbled_gds(tmp_path, capsys):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"not a stream file" * 8)
    expect_error(capsys, str(path), "abba", "garbled.gds: unreadable GDS")


def test_cell_without_labels(tmp_path, capsys):
    expect_error(capsys, draw(tmp_path, labels=False), "abba", "cell 'abba' has no labels on Metal1 (8/25) or Metal2 (10/25)")


def test_missing_cell(tmp_path, capsys):
    netlist = tmp_path / "other.spice"
    netlist.write_text(NETLIST.read_text().replace(".subckt abba ", ".subckt other "))
    expect_error(capsys, draw(tmp_path), "other", "no cell 'other' (top cells: abba)", netlist)


def test_gate_without_device(tmp_path, capsys):
    # the schematic M2 has another gate net, so the layout's G2 gates match no device
    netlist = netlist_variant(tmp_path, "abba", changed=[(" D2 G2 S ", " D2 G9 S ")])
    err = expect_error(capsys, draw(tmp_path), "abba", "matches no device", netlist)
    assert "gate region at (3.0000, 1.5000) um (gate 'G2', diffusions 'D2' and 'S')" in err


def test_gate_with_two_devices(tmp_path, capsys):
    netlist = netlist_variant(tmp_path, "abba", added=["XM5_1 S G2 D2 VSS sg13_hv_nmos w=1u l=0.5u ng=1"])
    err = expect_error(capsys, draw(tmp_path), "abba", "matches more than one device", netlist)
    assert "gate region at (0.0000, -1.5000) um" in err and ": M2, M5" in err


def test_gate_with_one_diffusion_side(tmp_path, capsys):
    gds = draw(tmp_path)
    layout = kdb.Layout()
    layout.read(gds)
    # GatPoly over the right end of the upper left unit's Activ
    layout.top_cell().shapes(layout.layer(5, 0)).insert(kdb.Box(900, 1000, 1100, 2000))
    layout.write(gds)
    expect_error(capsys, gds, "abba", "gate region at (0.9500, 1.5000) um is not a transistor")


def test_unlabelled_gate_net(tmp_path, capsys):
    gds = draw(tmp_path)
    layout = kdb.Layout()
    layout.read(gds)
    texts = layout.top_cell().shapes(layout.layer(10, 25))
    for shape in list(texts.each()):
        if shape.text_string == "G2":
            texts.erase(shape)
    layout.write(gds)
    err = expect_error(capsys, gds, "abba", "matches no device")
    assert "(no label)" in err


@pytest.mark.parametrize("group, message", [
    ("M1,M9", "group 'M1,M9': no device M9 in the netlist (devices: M1, M2)"),
    ("M1", "group 'M1': name two or more members"),
    ("M1,M2+", "group 'M1,M2+': empty device name"),
    ("M1,M1", "device M1 is named twice"),
])
def test_bad_group(tmp_path, capsys, group, message):
    expect_error(capsys, draw(tmp_path), "abba", message, groups=[group])


def test_group_device_without_gates(tmp_path, capsys):
    netlist = netlist_variant(tmp_path, "abba", added=["XM5_1 D5 G5 S VSS sg13_hv_nmos w=1u l=0.5u ng=1"])
    expect_error(capsys, draw(tmp_path), "abba", "group 'M1,M5': device M5 has no gate region in cell 'abba'",
                 netlist, ["M1,M5"])


def test_missing_netlist(tmp_path, capsys):
    expect_error(capsys, draw(tmp_path), "abba", "absent.spice: no such netlist", tmp_path / "absent.spice")


@pytest.mark.parametrize("text, message", [
    (b"\x00\x01\x02garbage\xff\xfe", "unreadable netlist"),
    (b"* nothing here\n", "no '.subckt abba'"),
    (b".subckt abba D1 G1 S VSS\nXM1_1 D1 G1 S VSS sg13_hv_nmos w=1u\n", "'.subckt abba' has no '.ends'"),
    (b".subckt abba D1 G1 S VSS\nXM1_1 D1 G1 sg13_hv_nmos w=1u\n.ends\n", ":2: a MOS line needs name, drain"),
    (b".subckt abba D1 G1 S VSS\nXR1 D1 S rppd w=1u\n.ends\n", "'.subckt abba' has no MOS device"),
    (b".subckt abba D1 G1 S VSS\nXM1_1 D1 G1 S VSS sg13_hv_nmos\nXM1_2 D1 G2 S VSS sg13_hv_nmos\n.ends\n",
     ":3: XM1_2 is on other nets than XM1_1"),
], ids=["binary", "no-subckt", "no-ends", "short-line", "no-mos", "units-differ"])
def test_garbled_netlist(tmp_path, capsys, text, message):
    path = tmp_path / "garbled.spice"
    path.write_bytes(text)
    expect_error(capsys, draw(tmp_path), "abba", message, path)


def test_netlist_units_and_continuations(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text("* units of one device, a continuation line and a resistor\n"
                    ".subckt other A\nXM9 A A A A sg13_hv_nmos\n.ends\n"
                    ".SUBCKT cell D G S B\nXM1_1 D G S B sg13_hv_pmos w=1u\nXM1_2 S G\n+ D B sg13_hv_pmos w=1u\n"
                    "XR1 D S B rppd w=1u\nM7 D S G B nmos\n.ENDS\n")
    devices = centroid.read_netlist(str(path), "cell")
    assert sorted(devices) == ["M1", "M7"]
    assert devices["M1"].units == ("XM1_1", "XM1_2")
    assert (devices["M7"].drain, devices["M7"].gate, devices["M7"].source) == ("D", "S", "G")


def test_command_line(tmp_path):
    gds = draw(tmp_path, moves={"M2": (0, 10)})
    command = [sys.executable, "-m", "drylay.checks.centroid", gds, "abba", "--netlist", str(NETLIST)]
    failed = subprocess.run(command + ["--group", "M1,M2"], cwd=ROOT, capture_output=True, text=True)
    print(failed.stdout + failed.stderr)
    assert failed.returncode == 1 and "centroid: M2 centre (1.5000, 0.0100) um" in failed.stdout
    unknown = subprocess.run(command + ["--group", "M1,M3"], cwd=ROOT, capture_output=True, text=True)
    assert unknown.returncode == 2 and "no device M3" in unknown.stderr


@pytest.mark.parametrize("cell, groups", sorted(BUILT.items()))
def test_built_cell(capsys, cell, groups):
    gds = ROOT / "build" / "gds" / f"{cell}.gds"
    netlist = ROOT / "netlists" / f"{cell}.spice"
    assert gds.is_file(), f"{gds.relative_to(ROOT)} is missing; run make first"
    assert netlist.is_file(), f"{netlist.relative_to(ROOT)} is missing; run make update-netlists and commit it"
    status, out, err = run(capsys, str(gds), cell, groups, netlist)
    assert err == ""
    for group in groups:
        for name in group.replace("+", ",").split(","):
            assert f"centroid: {name} centre (" in out
        assert f"centroid: group {group} pass" in out
    assert status == 0


# ---------------------------------------------------------------- blocks

NETLISTS = ROOT / "netlists"
BLOCK_NETLISTS = [NETLISTS / f"{name}.spice" for name in ("comparator", "cc_pair", "tail_mirror", "load_array", "res_array")]
PLACED = CASES / "placed_pair.spice"
CHAIN = CASES / "centroid_chain.spice"


def _case_module(name):
    spec = importlib.util.spec_from_file_location(name, CASES / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


placed = _case_module("placed")
chain = _case_module("centroid_chain")


def placed_pair(tmp_path, capsys, name="placed_pair", **options):
    """cc_pair placed in a top cell; the script's progress line is printed again after capture."""
    path = str(placed.placed_pair(name, **options).write(tmp_path / f"{name}.gds"))
    progress = capsys.readouterr().out
    with capsys.disabled():
        print(progress, end="")
    return path


def test_placed_pair_with_top_labels_passes(tmp_path, capsys):
    gds = placed_pair(tmp_path, capsys)
    status, out, err = run(capsys, gds, "placed_pair", ["M1,M2"], [PLACED, NETLISTS / "cc_pair.spice"])
    assert (status, err) == (0, "")
    assert "centroid: group M1,M2 pass" in out


def test_placed_centre_moves_with_the_placement(tmp_path, capsys):
    # cc_pair alone, then placed with its box's lower left corner at (5, 7) um
    alone = tmp_path / "cc_pair.gds"
    layout = kdb.Layout()
    layout.dbu = 0.001
    cell = placed.build.GENERATORS["cc_pair"](layout, placed.sizing.read(placed.SIZES), "cc_pair")
    layout.write(str(alone))
    box = cell.bbox()
    first = centroid.measure(str(alone), "cc_pair", str(NETLISTS / "cc_pair.spice")).centres["M1"]
    moved = centroid.measure(placed_pair(tmp_path, capsys), "placed_pair", [PLACED, NETLISTS / "cc_pair.spice"]).centres["M1"]
    # the placement shifts every shape by (5 um - left, 7 um - bottom) of the pair's own box
    shift_x, shift_y = 5.0 - box.left / 1000, 7.0 - box.bottom / 1000
    print(f"centroid: M1 alone {first.text()}, placed {moved.text()}, shift ({shift_x:.3f}, {shift_y:.3f}) um")
    assert near(moved, first.x + shift_x, first.y + shift_y)
    assert moved.area == pytest.approx(first.area)


def test_top_label_over_a_child_label_names_the_net(tmp_path, capsys):
    # the top cell labels N3 where cc_pair labels D1, and so on for every port of the pair
    extraction = centroid.extract_gates(placed_pair(tmp_path, capsys), "placed_pair")
    names = {gate.gate for gate in extraction.gates} | {side for gate in extraction.gates for side in gate.sides}
    print(f"centroid: nets of the placed pair's gate regions: {sorted(names)}")
    assert names == {"N3", "N4", "INP", "INN", "TAIL", "VSS"}


def test_net_named_only_by_a_child_label_fails_by_name(tmp_path, capsys):
    gds = placed_pair(tmp_path, capsys, "placed_pair_no_tail", leave_out=("S",))
    status, out, err = run(capsys, gds, "placed_pair_no_tail", ["M1,M2"], [PLACED, NETLISTS / "cc_pair.spice"])
    assert (status, out) == (2, "")
    assert "(no label in the cell itself; cc_pair labels it S)" in err and "matches no device" in err


def test_two_labels_on_one_net_are_named(tmp_path, capsys):
    gds = draw(tmp_path)
    layout = kdb.Layout()
    layout.read(gds)
    texts = layout.top_cell().shapes(layout.layer(10, 25))
    d1 = next(shape.text for shape in texts.each() if shape.text_string == "D1")
    texts.insert(kdb.Text("N3", kdb.Trans(d1.x - 1000, d1.y)))
    layout.write(gds)
    expect_error(capsys, gds, "abba", "one net carries the labels D1 and N3")


def test_subcircuit_ports_name_the_nets_inside():
    devices = centroid.read_netlist([str(path) for path in BLOCK_NETLISTS], "comparator")
    # Xcc_pair N3 N4 INP INN TAIL VSS cc_pair against .subckt cc_pair D1 D2 G1 G2 S VSS,
    # and XM1_k D1 G1 S VSS inside: drain D1 is N3, gate G1 is INP, source S is TAIL
    m1 = devices["M1"]
    print(f"centroid: M1 on {m1.drain}, {m1.gate}, {m1.source} from {', '.join(m1.units)}")
    assert (m1.drain, m1.gate, m1.source) == ("N3", "INP", "TAIL")
    assert m1.units == tuple(f"Xcc_pair.XM1_{unit}" for unit in range(1, 5))
    assert (devices["MT"].drain, devices["MT"].gate, devices["MT"].source) == ("TAIL", "IREF", "VSS")


@pytest.mark.parametrize("groups", sorted(sum(BUILT.values(), [])))
def test_groups_of_the_primitives_name_block_devices(groups):
    devices = centroid.read_netlist(BLOCK_NETLISTS, "comparator")
    assert centroid.parse_group(groups, devices)


def test_series_chain_of_the_block_is_read():
    ms1 = centroid.read_netlist(BLOCK_NETLISTS, "comparator")["MS1"]
    assert (ms1.drain, ms1.gate, ms1.source, ms1.series) == ("START", "A", "VDD", 4)
    assert ms1.inner == {"MS1_S1", "MS1_S2", "MS1_S3"}


def test_missing_subcircuit_fails(tmp_path, capsys):
    expect_error(capsys, draw(tmp_path), "comparator",
                 "Xcc_pair is an instance of 'cc_pair', which no netlist given defines", NETLISTS / "comparator.spice")


def test_kit_device_is_never_expanded(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(".subckt sg13_hv_nmos D G S B\nXR1 D S B rppd w=1u l=1u\n.ends\n"
                    ".subckt cell D G S B\nXM1_1 D G S B sg13_hv_nmos w=1u l=1u\nXR2 D S B rppd w=1u l=1u\n.ends\n")
    devices = centroid.read_netlist(str(path), "cell")
    assert sorted(devices) == ["M1"] and devices["M1"].units == ("XM1_1",)


def test_name_held_by_two_instances_is_refused(tmp_path):
    path = tmp_path / "twins.spice"
    path.write_text(".subckt twins A B C\nXleft A B VSS tail_mirror\nXright A C VSS tail_mirror\n.ends\n")
    devices = centroid.read_netlist([str(path), str(NETLISTS / "tail_mirror.spice")], "twins")
    assert sorted(devices) == ["Xleft.MT", "Xleft.MTD", "Xright.MT", "Xright.MTD"]
    with pytest.raises(centroid.CentroidError, match=r"device MTD; name one of Xleft\.MTD, Xright\.MTD"):
        centroid.parse_group("MTD,MT", devices)
    assert centroid.parse_group("Xleft.MTD,Xleft.MT", devices)


@pytest.mark.parametrize("cell", ["chain", "chain_placed"])
def test_series_chain_is_assigned_along_its_links(tmp_path, cell):
    gds = str(chain.draw(tmp_path / f"{cell}.gds", cell))
    measurement = centroid.measure(gds, cell, str(CHAIN))
    print("\n".join(measurement.notes))
    assert "MS1 is a series chain of 4 units from START to VDD; its 4 gate regions are assigned along the chain" \
        in measurement.notes
    # gates 1 um square at x = 1.5, 3.0, 4.5 and 6.0 um, y = 0.5 um: centre (3.75, 0.5), area 4 um2
    ms1 = measurement.centres["MS1"]
    assert near(ms1, 3.75, 0.5) and ms1.area == pytest.approx(4.0) and ms1.regions == 4


def test_chain_with_a_missing_link_fails(tmp_path):
    gds = str(chain.draw(tmp_path / "chain_five.gds", "chain_five"))
    with pytest.raises(centroid.CentroidError) as error:
        centroid.measure(gds, "chain_five", str(CHAIN))
    print(f"centroid: error: {error.value}")
    assert "the 4 gate regions with gate 'A' beside unlabelled nets do not make the 5 links of MS1" in str(error.value)


def test_command_line_takes_several_netlists(tmp_path, capsys):
    gds = placed_pair(tmp_path, capsys)
    command = [sys.executable, "-m", "drylay.checks.centroid", gds, "placed_pair",
               "--netlist", str(PLACED), str(NETLISTS / "cc_pair.spice"), "--group", "M1,M2"]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    print(result.stdout + result.stderr)
    assert result.returncode == 0 and "centroid: PASS" in result.stdout
