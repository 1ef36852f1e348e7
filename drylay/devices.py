# Device cells

from dataclasses import dataclass

import klayout.db as kdb

from drylay import drawn, tech

LIBRARY = "SG13_dev"


class DeviceError(RuntimeError):
    pass


@dataclass
class Terminals:
    """Shapes of a unit device in its own coordinates, nm."""
    activ: kdb.Box
    gates: list
    columns: list


def _um(value):
    return f"{tech.snap(value):g}u"


def _cell(layout, name, **params):
    """Place the kit's PCell, or draw the same cell where the library is not loaded."""
    if kdb.Library.library_by_name(LIBRARY) is None:
        try:
            return drawn.draw(layout, name, **params)
        except drawn.DrawnError as error:
            raise DeviceError(f"the {LIBRARY} PCell library is not loaded, and the drawn fallback "
                              f"refuses this size: {error}") from None

    layout.technology_name = "sg13g2"
    strings = {key: _um(value) if key in ("w", "l") else str(value) for key, value in params.items()}
    cell = layout.create_cell(name, LIBRARY, strings)
    if cell is None or cell.bbox().empty():
        raise DeviceError(f"{LIBRARY} drew no {name} for {strings}")
    return cell


def nmos_hv(layout, w, l, ng=1):
    return _cell(layout, "nmosHV", w=w, l=l, ng=ng)


def pmos_hv(layout, w, l, ng=1):
    return _cell(layout, "pmosHV", w=w, l=l, ng=ng)


def ptap(layout, w, l):
    return _cell(layout, "ptap1", w=w, l=l)


def ntap(layout, w, l):
    return _cell(layout, "ntap1", w=w, l=l)


def rppd(layout, w, l, bends=0):
    return _cell(layout, "rppd", w=w, l=l, b=bends)


def mos_unit(layout, device):
    """One unit of a sizing table MOS entry, with its terminal shapes."""
    draw = {"sg13_hv_nmos": nmos_hv, "sg13_hv_pmos": pmos_hv}.get(device.kind)
    if draw is None:
        raise DeviceError(f"device {device.name} is a {device.kind}, not a MOS")
    cell = draw(layout, device.unit_w, device.unit_l)
    return cell, terminals(layout, cell)


def terminals(layout, cell):
    """Read the active area, gate stripes and contact columns of a MOS cell."""
    def boxes(layer):
        index = layout.find_layer(*layer)
        if index is None:
            return []
        return sorted((shape.bbox() for shape in cell.shapes(index).each()), key=lambda box: box.left)

    region = kdb.Region()
    for box in boxes(tech.ACTIV):
        region.insert(box)
    gates = boxes(tech.GATPOLY)
    columns = boxes(tech.METAL1)
    if region.is_empty() or not gates or len(columns) != len(gates) + 1:
        raise DeviceError(f"{cell.name}: unexpected device shapes ({len(gates)} gates, {len(columns)} columns)")
    return Terminals(region.bbox(), gates, columns)
