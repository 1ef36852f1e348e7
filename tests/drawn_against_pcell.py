# Drawn cells against the kit's PCells

import klayout.db as kdb

from drylay import devices, drawn, sizing, tech

GROUPS = {
    "device": {tech.ACTIV: "Activ", tech.GATPOLY: "GatPoly", tech.CONT: "Cont", tech.METAL1: "Metal1"},
    "implant": {tech.PSD: "pSD", tech.NSD: "nSD"},
    "well": {tech.NWELL: "NWell", tech.NBULAY: "nBuLay", tech.THICKGATEOX: "ThickGateOx"},
    "resistor": {tech.SALBLOCK: "SalBlock", tech.POLYRES: "PolyRes", tech.EXTBLOCK: "EXTBlock"},
}
OTHER_NAMES = {tech.METAL1_PIN: "Metal1.pin", tech.GATPOLY_PIN: "GatPoly.pin", tech.NWELL_PIN: "NWell.pin",
               tech.SUBSTRATE: "Substrate", tech.HEATTRANS: "HeatTrans", tech.HEATRES: "HeatRes",
               tech.TEXT: "TEXT"}

# label positions may differ by 1 nm where the centre falls on half a nm
LABEL_TOLERANCE = 1

# sizes beyond the sizing table, at the edges of each contact count, with half-nm centres,
# long and wide
MOS_WIDTHS = [0.30, 0.305, 0.335, 0.64, 0.645, 0.98, 0.985, 1.0, 3.335, 12.005]
TAP_SIDES = [0.78, 0.785, 1.115, 1.12, 1.46, 1.5, 1.535, 1.54, 2.5, 4.005]
RPPD_WIDTHS = [0.5, 0.505, 0.525, 0.8, 1.0, 2.005, 5.0]
RPPD_LENGTHS = [0.5, 0.505, 1.0, 32.0, 50.005]


def sweep():
    cases = []
    for name, least in (("nmosHV", tech.GAT_A3), ("pmosHV", tech.GAT_A4)):
        for w in MOS_WIDTHS:
            for l in (least, least + 0.005, 1.005, 7.5):
                cases.append(("sweep", name, {"w": w, "l": l, "ng": 1}))
    for name in ("ptap1", "ntap1"):
        for w in TAP_SIDES:
            for l in TAP_SIDES:
                cases.append(("sweep", name, {"w": w, "l": l}))
    for w in RPPD_WIDTHS:
        for l in RPPD_LENGTHS:
            cases.append(("sweep", "rppd", {"w": w, "l": l, "b": 0}))
    return cases


def table_cases(path):
    cells = {"sg13_hv_nmos": "nmosHV", "sg13_hv_pmos": "pmosHV"}
    cases = []
    for device in sizing.read(path).values():
        if device.kind == "rppd":
            cases.append((device.name, "rppd", {"w": device.unit_w, "l": device.unit_l, "b": 0}))
        else:
            cases.append((device.name, cells[device.kind], {"w": device.unit_w, "l": device.unit_l, "ng": 1}))
    cases.append(("extra", "pmosHV", {"w": 0.5, "l": 1.0, "ng": 1}))
    cases.append(("extra", "ptap1", {"w": 0.78, "l": 0.78}))
    cases.append(("extra", "ntap1", {"w": 1.0, "l": 1.0}))
    return cases


def pcell(layout, name, params):
    place = {"nmosHV": devices.nmos_hv, "pmosHV": devices.pmos_hv, "ptap1": devices.ptap,
             "ntap1": devices.ntap, "rppd": devices.rppd}[name]
    arguments = dict(params)
    if "b" in arguments:
        arguments["bends"] = arguments.pop("b")
    cell = place(layout, **arguments)
    if drawn.is_drawn(cell) or not cell.is_library_cell():
        raise RuntimeError(f"{name}: devices drew its own cell, so there is no PCell to compare with")
    return cell


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return kdb.Region()
    return kdb.Region(cell.begin_shapes_rec(index))


def layers(layout, cell):
    found = set()
    for index in layout.layer_indexes():
        if not cell.shapes(index).is_empty():
            info = layout.get_info(index)
            found.add((info.layer, info.datatype))
    return found


def labels(layout, cell):
    found = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for shape in cell.shapes(index).each():
            if shape.is_text():
                text = shape.text
                found.append(((info.layer, info.datatype), text.string, text.trans.rot, text.size, text.font,
                              int(text.halign), int(text.valign), text.trans.disp.x, text.trans.disp.y))
    return sorted(found)


def same_labels(first, second):
    if len(first) != len(second):
        return False
    for one, other in zip(first, second):
        if one[:7] != other[:7]:
            return False
        if abs(one[7] - other[7]) > LABEL_TOLERANCE or abs(one[8] - other[8]) > LABEL_TOLERANCE:
            return False
    return True


def compare(title, kit_layout, kit_cell, drawn_layout, drawn_cell):
    """Print one line per layer group; return the number of groups that differ."""
    differ = 0

    def report(group, detail, same):
        nonlocal differ
        differ += 0 if same else 1
        print(f"drawn: {title} | {group} | {detail} | {'same' if same else 'DIFFERENT'}", flush=True)

    # compare the named layer groups by XOR area, nm2
    named = set()
    for group, members in GROUPS.items():
        parts = []
        for layer, name in members.items():
            named.add(layer)
            xor = region(kit_layout, kit_cell, layer) ^ region(drawn_layout, drawn_cell, layer)
            parts.append(f"{name} {xor.area()}")
        report(group, " ".join(parts), all(part.endswith(" 0") for part in parts))

    # compare every other layer that either cell draws
    parts = []
    for layer in sorted((layers(kit_layout, kit_cell) | layers(drawn_layout, drawn_cell)) - named):
        xor = region(kit_layout, kit_cell, layer) ^ region(drawn_layout, drawn_cell, layer)
        parts.append(f"{OTHER_NAMES.get(layer, '%d/%d' % layer)} {xor.area()}")
    report("other", " ".join(parts) or "none", all(part.endswith(" 0") for part in parts))

    # compare the labels on every layer
    kit_labels = labels(kit_layout, kit_cell)
    drawn_labels = labels(drawn_layout, drawn_cell)
    strings = ", ".join(f"{label[1]!r}" for label in kit_labels)
    report("labels", f"{len(kit_labels)} kit, {len(drawn_labels)} drawn: {strings}",
           same_labels(kit_labels, drawn_labels))

    # compare the cell name and the terminal shapes that the generators read
    detail = f"{kit_cell.name} / {drawn_cell.name}"
    same = kit_cell.name == drawn_cell.name and kit_cell.bbox() == drawn_cell.bbox()
    if kit_cell.name.startswith(("nmosHV", "pmosHV")):
        same = same and devices.terminals(kit_layout, kit_cell) == devices.terminals(drawn_layout, drawn_cell)
        detail += ", terminals"
    report("cell", detail, same)
    return differ


def title_of(label, name, params):
    return f"{label} {name} " + " ".join(f"{key}={value:g}" for key, value in params.items())


if kdb.Library.library_by_name(devices.LIBRARY) is None:
    raise RuntimeError(f"the {devices.LIBRARY} library is not loaded; nothing to compare with")

kit_layout = kdb.Layout()
drawn_layout = kdb.Layout()
cases = table_cases(globals()["sizes"]) + sweep()

# show that a drawn gate 5 nm longer than the PCell's is seen
control_kit_layout = kdb.Layout()
control_kit = pcell(control_kit_layout, "nmosHV", {"w": 2.0, "l": 2.0, "ng": 1})
control_layout = kdb.Layout()
control_drawn = drawn.draw(control_layout, "nmosHV", w=2.0, l=2.005, ng=1)
compare("control nmosHV w=2 l=2 against drawn l=2.005", control_kit_layout, control_kit,
        control_layout, control_drawn)

differ = 0
for label, name, params in cases:
    kit_cell = pcell(kit_layout, name, params)
    drawn_cell = drawn.draw(drawn_layout, name, **params)
    differ += compare(title_of(label, name, params), kit_layout, kit_cell, drawn_layout, drawn_cell)

print(f"drawn: done, {len(cases)} devices, {differ} groups differ", flush=True)
