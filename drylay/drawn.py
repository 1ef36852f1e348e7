# Drawn device cells

import inspect
import math
from fractions import Fraction

import klayout.db as kdb

from drylay import tech

# least sizes in the kit's PCell settings, um; smaller sizes are refused
MOS_MIN_W = 0.30
TAP_MIN = 0.78

# kit's rppd figures for the label: sheet resistance (ohm/sq), width bias (um)
# and head resistance (ohm um)
RPPD_SHEET = 260.0
RPPD_WIDTH_BIAS = 0.006
RPPD_HEAD = 35.0

# kit's rppd Metal1 run past the contact bar along the strip, um
RPPD_METAL_OVER_BAR = 0.07

# sizes of the labels that the kit places, um
LABEL_SIZE = 0.1
TAP_LABEL_SIZE = 0.15
HEAT_LABEL_SIZE = 0.001

# font number of the kit's labels
LABEL_FONT = 2

META = "drylay.drawn"


class DrawnError(ValueError):
    pass


def _nm(value):
    return tech.dbu(value)


def _length(device, key, value, least):
    """Check a length in um against the grid and the least size, and return it in nm."""
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise DrawnError(f"{device}: {key} = {value!r} is not a length in um") from None
    if isinstance(value, bool) or not math.isfinite(number):
        raise DrawnError(f"{device}: {key} = {value!r} is not a length in um")
    exact = number * 1000
    length = round(exact)
    if abs(exact - length) > 1e-6 or length % _nm(tech.GRID):
        raise DrawnError(f"{device}: {key} = {number:g} um is not on the {tech.GRID * 1000:g} nm grid")
    if length < _nm(least):
        raise DrawnError(f"{device}: {key} = {number:g} um is below the kit's least {least:g} um")
    return length


def _count(device, key, value, allowed):
    if isinstance(value, bool) or not isinstance(value, (int, str)) or str(value).strip() != str(allowed):
        raise DrawnError(f"{device}: the drawn cell takes only {key} = {allowed}, not {value!r}")


def _floor_to_grid(value):
    """Round a length in nm down to the grid, with the kit's tolerance of 0.001 grid step."""
    step = _nm(tech.GRID)
    return math.floor(Fraction(value) / step + Fraction(1, 1000)) * step


def _label_point(value):
    """Round half-nm label positions up; the kit's own rounding varies with float noise."""
    return math.floor(Fraction(value) + Fraction(1, 2))


class _Pen:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell

    def box(self, layer, left, bottom, right, top):
        self.cell.shapes(self.layout.layer(*layer)).insert(kdb.Box(left, bottom, right, top))

    def label(self, layer, string, x, y, size, upright=False):
        rotation = kdb.Trans.R90 if upright else kdb.Trans.R0
        text = kdb.Text(string, kdb.Trans(rotation, _label_point(x), _label_point(y)))
        text.size = _nm(size)
        text.font = LABEL_FONT
        text.halign = kdb.HAlign.HAlignCenter
        text.valign = kdb.VAlign.VAlignCenter
        self.cell.shapes(self.layout.layer(*layer)).insert(text)


def _column_contacts(width):
    """Place the contacts of one column across a width of Activ, and return their bottom edges."""
    size, space, enclosure = _nm(tech.CNT_A), _nm(tech.CNT_B), _nm(tech.CNT_C)
    count = (width - 2 * enclosure + space) // (size + space)
    if count == 1:
        return [_floor_to_grid(Fraction(width - size, 2))]

    # spread the spare length evenly over the spaces
    spare = width - 2 * enclosure - count * size
    return [_floor_to_grid(enclosure + index * size + Fraction(index * spare, count - 1))
            for index in range(count)]


def _array_contacts(width, height):
    """Place the contacts of a tap array, and return their corners and the box they fill."""
    size, space, enclosure = _nm(tech.CNT_A), _nm(tech.CNT_B), _nm(tech.CNT_C)
    across = (width - 2 * enclosure + space) // (size + space)
    along = (height - 2 * enclosure + space) // (size + space)

    # widen the space for four rows and four columns and up. Cnt.b1 asks for it
    # only above four, but the kit widens from four on, and the cells must match.
    if across >= 4 and along >= 4:
        space = _nm(tech.CNT_B1)
        across = (width - 2 * enclosure + space) // (size + space)
        along = (height - 2 * enclosure + space) // (size + space)

    # centre the array on the grid
    left = _floor_to_grid(Fraction(width - (across * (size + space) - space), 2))
    bottom = _floor_to_grid(Fraction(height - (along * (size + space) - space), 2))
    corners = [(left + column * (size + space), bottom + row * (size + space))
               for row in range(along) for column in range(across)]
    filled = kdb.Box(left, bottom, left + across * (size + space) - space, bottom + along * (size + space) - space)
    return corners, filled


def _mos(pen, name, w, l, pmos):
    size, enclosure, gap = _nm(tech.CNT_A), _nm(tech.CNT_C), _nm(tech.CNT_F)
    source = enclosure
    gate_left = source + size + gap
    gate_right = gate_left + l
    drain = gate_right + gap
    right = drain + size + enclosure
    pen.box(tech.ACTIV, 0, 0, right, w)

    # source and drain columns
    for column in (source, drain):
        pen.box(tech.METAL1, column, 0, column + size, w)
        pen.box(tech.METAL1_PIN, column, 0, column + size, w)
        for bottom in _column_contacts(w):
            pen.box(tech.CONT, column, bottom, column + size, bottom + size)

    # gate
    gate = (gate_left, -_nm(tech.GAT_C), gate_right, w + _nm(tech.GAT_C))
    for layer in (tech.GATPOLY, tech.GATPOLY_PIN, tech.HEATTRANS):
        pen.box(layer, *gate)
    centre = (Fraction(gate_left + gate_right, 2), Fraction(w, 2))
    pen.label(tech.TEXT, name, *centre, LABEL_SIZE, upright=True)
    pen.label(tech.HEATTRANS, "pmos" if pmos else name, *centre, HEAT_LABEL_SIZE)

    # oxide over the gate and Activ
    oxide_x = _nm(tech.TGO_A)
    oxide_y = _nm(tech.GAT_C + tech.TGO_C)
    if pmos:
        well = _nm(tech.NW_C1)
        pen.box(tech.PSD, -_nm(tech.PSD_C), -_nm(tech.PSD_I1), right + _nm(tech.PSD_C), w + _nm(tech.PSD_I1))
        pen.box(tech.NWELL, -well, -well, right + well, w + well)
        oxide_x = max(oxide_x, well)
        oxide_y = max(oxide_y, well)

        # the kit marks the body pin on the Substrate layer at the drain end
        pen.box(tech.SUBSTRATE, drain - enclosure, 0, right, size + 2 * enclosure)
    pen.box(tech.THICKGATEOX, -oxide_x, -oxide_y, right + oxide_x, w + oxide_y)


def _tap(pen, w, l, ntap):
    corners, filled = _array_contacts(w, l)
    size = _nm(tech.CNT_A)
    for x, y in corners:
        pen.box(tech.CONT, x, y, x + size, y + size)

    # cover the array with Metal1, capped at both ends
    endcap = _nm(tech.M1_C1)
    metal = (filled.left, filled.bottom - endcap, filled.right, filled.top + endcap)
    pen.box(tech.METAL1, *metal)
    pen.box(tech.ACTIV, 0, 0, w, l)

    # the Metal1 pin covers all the Metal1 in ntap1 but only the contacts in ptap1, as in the kit
    if ntap:
        well = _nm(tech.NW_E)
        pen.box(tech.METAL1_PIN, *metal)
        pen.box(tech.NWELL, -well, -well, w + well, l + well)
        pen.box(tech.NBULAY, -well, -well, w + well, l + well)
        pen.box(tech.NWELL_PIN, 0, 0, w, l)
        for layer in (tech.TEXT, tech.NWELL):
            pen.label(layer, "well", Fraction(w, 2), _nm(0.01), TAP_LABEL_SIZE)
    else:
        implant = _nm(tech.PSD_C1)
        pen.box(tech.METAL1_PIN, filled.left, filled.bottom, filled.right, filled.top)
        pen.box(tech.PSD, -implant, -implant, w + implant, l + implant)
        pen.box(tech.SUBSTRATE, 0, 0, w, l)
        for layer in (tech.TEXT, tech.SUBSTRATE):
            pen.label(layer, "sub!", Fraction(w, 2), _nm(0.01), TAP_LABEL_SIZE)


def _span(end, outward, near, far):
    """Return the bottom and top of a run from near to far beyond one end of a strip."""
    return sorted((end + outward * near, end + outward * far))


def rppd_resistance(w, l):
    """Return the resistance that the kit writes on a straight rppd strip, ohm, from w and l in um."""
    return l / (w + RPPD_WIDTH_BIAS) * RPPD_SHEET + 2 * RPPD_HEAD / w


def _rppd(pen, w, l):
    # strip body; EXTBlock follows SalBlock here and takes Rppd.d only at the heads, as in the kit
    pen.box(tech.POLYRES, 0, 0, w, l)
    pen.box(tech.HEATRES, 0, 0, w, l)
    pen.box(tech.SALBLOCK, -_nm(tech.SAL_C), 0, w + _nm(tech.SAL_C), l)
    pen.box(tech.EXTBLOCK, -_nm(tech.SAL_C), 0, w + _nm(tech.SAL_C), l)
    pen.box(tech.PSD, -_nm(tech.RPPD_B), 0, w + _nm(tech.RPPD_B), l)

    # heads at both ends, by distance from the end of the strip
    bar_near = _nm(tech.RPPD_C)
    bar_far = bar_near + _nm(tech.CNT_A)
    poly_far = bar_far + _nm(tech.CNT_D)
    metal_near = bar_near - _nm(RPPD_METAL_OVER_BAR)
    metal_far = bar_far + _nm(RPPD_METAL_OVER_BAR)
    bar_inset = _nm(tech.CNTB_D)
    metal_inset = bar_inset - _nm(tech.CNTB_H1)
    for end, outward in ((0, -1), (l, 1)):
        bottom, top = _span(end, outward, 0, poly_far)
        pen.box(tech.GATPOLY, 0, bottom, w, top)
        bottom, top = _span(end, outward, 0, poly_far + _nm(tech.RPPD_B))
        pen.box(tech.PSD, -_nm(tech.RPPD_B), bottom, w + _nm(tech.RPPD_B), top)
        bottom, top = _span(end, outward, 0, poly_far + _nm(tech.RPPD_D))
        pen.box(tech.EXTBLOCK, -_nm(tech.RPPD_D), bottom, w + _nm(tech.RPPD_D), top)
        bottom, top = _span(end, outward, bar_near, bar_far)
        pen.box(tech.CONT, bar_inset, bottom, w - bar_inset, top)
        bottom, top = _span(end, outward, metal_near, metal_far)
        pen.box(tech.METAL1, metal_inset, bottom, w - metal_inset, top)
        pen.box(tech.METAL1_PIN, metal_inset, bottom, w - metal_inset, top)

    # labels
    centre = (Fraction(w, 2), Fraction(l, 2))
    resistance = rppd_resistance(w / 1000, l / 1000)
    pen.label(tech.TEXT, f"rppd r={resistance:.3f}", *centre, LABEL_SIZE, upright=w <= l)
    pen.label(tech.HEATRES, "rppd", *centre, HEAT_LABEL_SIZE)


def _nmos_sizes(w, l, ng=1):
    _count("nmosHV", "ng", ng, 1)
    return {"w": _length("nmosHV", "w", w, MOS_MIN_W), "l": _length("nmosHV", "l", l, tech.GAT_A3)}


def _pmos_sizes(w, l, ng=1):
    _count("pmosHV", "ng", ng, 1)
    return {"w": _length("pmosHV", "w", w, MOS_MIN_W), "l": _length("pmosHV", "l", l, tech.GAT_A4)}


def _ptap_sizes(w, l):
    return {"w": _length("ptap1", "w", w, TAP_MIN), "l": _length("ptap1", "l", l, TAP_MIN)}


def _ntap_sizes(w, l):
    return {"w": _length("ntap1", "w", w, TAP_MIN), "l": _length("ntap1", "l", l, TAP_MIN)}


def _rppd_sizes(w, l, b=0):
    _count("rppd", "b", b, 0)
    return {"w": _length("rppd", "w", w, tech.RPPD_A), "l": _length("rppd", "l", l, tech.RPPD_E)}


# device: size check, drawing
DEVICES = {
    "nmosHV": (_nmos_sizes, lambda pen, w, l: _mos(pen, "nmosHV", w, l, False)),
    "pmosHV": (_pmos_sizes, lambda pen, w, l: _mos(pen, "pmosHV", w, l, True)),
    "ptap1": (_ptap_sizes, lambda pen, w, l: _tap(pen, w, l, False)),
    "ntap1": (_ntap_sizes, lambda pen, w, l: _tap(pen, w, l, True)),
    "rppd": (_rppd_sizes, _rppd),
}


def draw(layout, name, **params):
    """Draw a device cell as the kit's PCell does, or return the one drawn before."""
    if name not in DEVICES:
        raise DrawnError(f"there is no drawn {name!r}; drawn devices are {', '.join(DEVICES)}")
    check, device = DEVICES[name]
    if abs(layout.dbu - 0.001) > 1e-12:
        raise DrawnError(f"{name}: the drawn cells need a database unit of 1 nm, not {layout.dbu:g} um")
    signature = inspect.signature(check)
    try:
        signature.bind(**params)
    except TypeError:
        raise DrawnError(f"{name} takes {', '.join(signature.parameters)}, not {', '.join(sorted(params))}") from None
    sizes = check(**params)
    key = " ".join([name] + [f"{parameter}={value}" for parameter, value in sizes.items()])

    # reuse a cell drawn with the same sizes
    for cell in layout.each_cell():
        if cell.meta_info_value(META) == key:
            return cell

    cell = layout.create_cell(name)
    device(_Pen(layout, cell), **sizes)
    cell.add_meta_info(kdb.LayoutMetaInfo(META, key, None, False))
    return cell


def is_drawn(cell):
    return cell.meta_info_value(META) is not None
