# Hand analysis of the comparator core

import math
import re
from dataclasses import dataclass
from pathlib import Path

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
ZERO_CELSIUS = 273.15

# a sweep whose trips lie closer than this shows no window, mV
NO_WINDOW_MV = 1.0

# the trips of the core without feedback must lie this close to INN, mV
NO_FEEDBACK_LIMIT_MV = 1.0

# a form is off when its width misses the swept one by more than this fraction
OFF_FRACTION = 0.20

# deep weak inversion for the slope factor: this fraction of the unit's share of the tail
PROBE_FRACTION = 1e-3


class AnalysisError(ValueError):
    pass


def _finite(**values):
    for name, value in values.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise AnalysisError(f"{name} = {value!r} is not a finite number")


def _positive(**values):
    _finite(**values)
    for name, value in values.items():
        if value <= 0:
            raise AnalysisError(f"{name} = {value} must be positive")


def thermal_voltage(celsius):
    _finite(celsius=celsius)
    return BOLTZMANN * (celsius + ZERO_CELSIUS) / CHARGE


# Equations of the reference laboratory, section 1.2

def equation_1(inn, k12, k34, vo_plus, vo_minus):
    """INP of the core without M5 and M6 at outputs vo+ and vo- (equation (1))."""
    _finite(inn=inn, vo_plus=vo_plus, vo_minus=vo_minus)
    _positive(k12=k12, k34=k34)
    return inn + math.sqrt(k34 / k12) * (vo_plus - vo_minus)


def switching_point(inn, k12, k34):
    """Equation (1) where the outputs are equal, which is INN."""
    return equation_1(inn, k12, k34, 0.0, 0.0)


def equation_3(ratio, k12, k34, dvo):
    """Shift of each trip point from INN, (I_D5,6 / I_D3,4) sqrt(k3,4 / k1,2) dvo, or None below a latch."""
    _positive(k12=k12, k34=k34)
    _finite(ratio=ratio, dvo=dvo)
    if dvo < 0:
        raise AnalysisError(f"dvo = {dvo} must not be negative")
    if ratio <= 1:
        return None
    return ratio * math.sqrt(k34 / k12) * dvo


# Inversion-level forms of the half-width

def strong_half_width(alpha, tail, beta1):
    """sqrt(2 I_T / beta_1) (sqrt(alpha) - 1) / sqrt(1 + alpha), or None when M5/M6 cannot latch."""
    _finite(alpha=alpha)
    _positive(tail=tail, beta1=beta1)
    if alpha <= 1:
        return None
    return math.sqrt(2 * tail / beta1) * (math.sqrt(alpha) - 1) / math.sqrt(1 + alpha)


def weak_half_width(alpha, n, celsius):
    """n V_T ln(alpha), or None when M5/M6 cannot latch."""
    _finite(alpha=alpha)
    _positive(n=n)
    if alpha <= 1:
        return None
    return n * thermal_voltage(celsius) * math.log(alpha)


@dataclass(frozen=True)
class Window:
    upper: float
    lower: float

    @property
    def width(self):
        return self.upper - self.lower

    @property
    def centre(self):
        return (self.upper + self.lower) / 2


def window(inn, half_width):
    """Trip points at INN +- the half-width; both at INN when there is no window."""
    half_width = 0.0 if half_width is None else half_width
    return Window(inn + half_width, inn - half_width)


# Comparisons with the sweep

@dataclass(frozen=True)
class Error:
    width_mv: float
    width_percent: float
    trip_mv: float
    swept_window: bool

    @property
    def off(self):
        """More than OFF_FRACTION of the swept width, or a window where the sweep has none, or none where it has one."""
        if self.swept_window:
            return abs(self.width_percent) > 100 * OFF_FRACTION
        return abs(self.width_mv) > NO_WINDOW_MV


def largest(errors):
    """The error of largest magnitude, with its sign."""
    if not errors:
        raise AnalysisError("no errors to compare")
    return max(errors, key=abs)


def compare(predicted, swept):
    """Width error, in mV and in percent of the swept width, and the larger trip error, in mV."""
    width_mv = (predicted.width - swept.width) * 1e3
    swept_window = swept.width * 1e3 >= NO_WINDOW_MV
    width_percent = 100 * (predicted.width - swept.width) / swept.width if swept_window else math.nan
    trip_mv = abs(largest([(predicted.upper - swept.upper) * 1e3, (predicted.lower - swept.lower) * 1e3]))
    return Error(width_mv, width_percent, trip_mv, swept_window)


def best_form(errors):
    """The form whose largest width error, in percent, is least; errors maps a form to its percentages."""
    scored = {form: abs(largest(values)) for form, values in errors.items() if values}
    if not scored:
        raise AnalysisError("no form has an error to compare")
    return min(scored, key=scored.get)


def check_no_feedback(swept, inn, tolerance_mv=NO_FEEDBACK_LIMIT_MV):
    """Both trips of the core without feedback lie within the tolerance of INN."""
    for name, trip in (("upper", swept.upper), ("lower", swept.lower)):
        miss = (trip - inn) * 1e3
        if abs(miss) > tolerance_mv:
            raise AnalysisError(f"no-feedback {name} trip {trip:.5f} V misses INN by {miss:+.2f} mV "
                                f"(limit {tolerance_mv} mV)")


# Decks

@dataclass(frozen=True)
class Bench:
    section: str
    celsius: float
    vdd: float
    inn: float = 1.65
    iref: float = 1e-6
    span: float = 0.2
    step: float = 1e-4


def unit_names(netlist, device):
    """Instance names of every unit of a device in a generated netlist."""
    return re.findall(rf"^(X{device}_\d+)\s", netlist, re.M)


def _unit_line(netlist, device):
    found = re.search(rf"^X{device}_1\s+\S+\s+\S+\s+\S+\s+\S+\s+(\S+)\s+(.*)$", netlist, re.M)
    if not found:
        raise AnalysisError(f"no unit of {device} in the netlist")
    return found.group(1), found.group(2)


def _core(bench, netlists, inp):
    """Header, sources and the three generated cells of the core, with INP's source value."""
    pair, loads, mirror = (Path(path).resolve() for path in netlists)
    load_cell = re.search(r"^\.subckt\s+(\S+)", Path(loads).read_text(), re.M)
    if not load_cell:
        raise AnalysisError(f"{loads}: no subcircuit")
    return [
        f".lib cornerMOShv.lib {bench.section}",
        f".include {pair}",
        f".include {loads}",
        f".include {mirror}",
        f".temp {bench.celsius:g}",
        "",
        "* bench sources",
        f"vdd vdd 0 {bench.vdd:g}",
        f"vinn inn 0 {bench.inn:g}",
        f"vinp inp 0 {inp}",
        f"iref vdd iref {bench.iref:g}",
        "",
        "* core from the generated cells",
        "xpair n3 n4 inp inn tail 0 cc_pair",
        f"xload n3 n4 vdd {load_cell.group(1)}",
        "xmirror iref tail 0 tail_mirror",
    ]


def _sum(netlist, device, instance, quantity):
    """ngspice expression of a quantity summed over the units; the kit's subcircuit holds one device N<model>."""
    model, _ = _unit_line(netlist, device)
    return " + ".join(f"@n.{instance}.{name.lower()}.n{model.lower()}[{quantity}]"
                      for name in unit_names(netlist, device))


def core_deck(bench, netlists, balance=False):
    """INP swept up and then down over INN +- span; with balance, the operating point at INP = INN first."""
    lines = [f"* Comparator core sweep at {bench.section}, {bench.celsius:g} C, {bench.vdd:g} V"]
    lines += _core(bench, netlists, f"{bench.inn:g}")
    pair_text, load_text, mirror_text = (Path(path).read_text() for path in netlists)

    # add a unit of M1 in deep weak inversion, its source on the tail, for the slope factor
    if balance:
        model, sizes = _unit_line(pair_text, "M1")
        ratio = len(unit_names(mirror_text, "MT")) / len(unit_names(mirror_text, "MTD"))
        probe = PROBE_FRACTION * bench.iref * ratio / (2 * len(unit_names(pair_text, "M1")))
        lines += ["", "* probe of the slope factor",
                  f"iprobe vdd probe {probe:.6g}",
                  "eprobe probe_source 0 tail 0 1",
                  f"xprobe probe probe probe_source 0 {model} {sizes}"]

    lines += ["", ".control", "set num_threads=1"]
    if balance:
        lines += ["", "* operating point at INP = INN", "op"]
        for device, instance, text in (("M1", "xpair", pair_text), ("M2", "xpair", pair_text),
                                       ("M3", "xload", load_text), ("M4", "xload", load_text)):
            for quantity in ("ids", "gm"):
                lines.append(f"let {quantity}_{device.lower()} = {_sum(text, device, instance, quantity)}")
        lines += [f"let ids_probe = @n.xprobe.n{model.lower()}[ids]",
                  f"let gm_probe = @n.xprobe.n{model.lower()}[gm]",
                  "print ids_m1 gm_m1 ids_m2 gm_m2 ids_m3 gm_m3 ids_m4 gm_m4 ids_probe gm_probe"]

    low, high = bench.inn - bench.span, bench.inn + bench.span
    lines += ["", "* sweep INP up",
              f"dc vinp {low:.6g} {high:.6g} {bench.step:g}",
              "let d = v(n3) - v(n4)",
              "meas dc up when d=0 fall=1",
              "meas dc up_extra when d=0 cross=2",
              f"meas dc dvo_up find d at={bench.inn:g}",
              "", "* sweep INP down",
              f"dc vinp {high:.6g} {low:.6g} -{bench.step:g}",
              "let d = v(n3) - v(n4)",
              "meas dc dn when d=0 rise=1",
              "meas dc dn_extra when d=0 cross=2",
              f"meas dc dvo_dn find d at={bench.inn:g}",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def ramp_deck(bench, netlists, ramp_time, max_step):
    """INP ramped up over INN +- span in ramp_time and down again, as a transient."""
    low, high = bench.inn - bench.span, bench.inn + bench.span
    lines = [f"* Comparator core ramp at {bench.section}, {bench.celsius:g} C, {bench.vdd:g} V"]
    lines += _core(bench, netlists, f"pwl(0 {low:.6g} {ramp_time:g} {high:.6g} {2 * ramp_time:g} {low:.6g})")
    lines += ["", ".control", "set num_threads=1",
              f"tran {max_step:g} {2 * ramp_time:g} 0 {max_step:g}",
              "let d = v(n3) - v(n4)",
              "meas tran t_up when d=0 fall=1",
              "meas tran t_dn when d=0 rise=1",
              "meas tran t_extra when d=0 cross=3",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


# Reading ngspice output

@dataclass(frozen=True)
class Sweep:
    upper: float
    lower: float
    dvo: float

    @property
    def window(self):
        return Window(self.upper, self.lower)


@dataclass(frozen=True)
class Balance:
    """The core without feedback at INP = INN, each figure of a whole device (all its units)."""
    ids: dict
    gm: dict
    probe_ids: float
    probe_gm: float
    celsius: float

    def k(self, device):
        """Square-law k = gm^2 / (4 I_D) of a device in saturation."""
        return self.gm[device] ** 2 / (4 * self.ids[device])

    @property
    def k12(self):
        return (self.k("M1") + self.k("M2")) / 2

    @property
    def k34(self):
        return (self.k("M3") + self.k("M4")) / 2

    @property
    def tail(self):
        return self.ids["M1"] + self.ids["M2"]

    @property
    def beta1(self):
        return 2 * self.k("M1")

    @property
    def n(self):
        """Slope factor of an M1 unit in deep weak inversion, I_D / (gm V_T)."""
        return self.probe_ids / (self.probe_gm * thermal_voltage(self.celsius))

    @property
    def n_at_bias(self):
        """I_D / (gm V_T) of M1 at its own bias, which equals n only in weak inversion."""
        return self.ids["M1"] / (self.gm["M1"] * thermal_voltage(self.celsius))


def read_values(output, names, label):
    """Named values of 'name = value' lines; a missing or unreadable one fails."""
    if not output or not output.strip():
        raise AnalysisError(f"{label}: no ngspice output")
    found = {}
    for name, text in re.findall(r"^\s*(\w+)\s*=\s*(\S+)", output, re.M):
        found.setdefault(name.lower(), text)
    values = {}
    for name in names:
        if name not in found:
            raise AnalysisError(f"{label}: no value of {name}")
        try:
            values[name] = float(found[name])
        except ValueError:
            raise AnalysisError(f"{label}: unreadable value {name} = {found[name]}") from None
        if not math.isfinite(values[name]):
            raise AnalysisError(f"{label}: {name} = {found[name]} is not finite")
    return values


def _no_second(output, names, label):
    for name in names:
        if re.search(rf"^\s*{name}\s*=", output, re.M | re.I):
            raise AnalysisError(f"{label}: a second crossing ({name})")


def read_sweep(output, label):
    """Upper and lower trip points and the held output at INP = INN, from one sweep run."""
    if not output or not output.strip():
        raise AnalysisError(f"{label}: no ngspice output")
    _no_second(output, ("up_extra", "dn_extra"), label)
    for name, direction in (("up", "up"), ("dn", "down")):
        if not re.search(rf"^\s*{name}\s*=", output, re.M):
            raise AnalysisError(f"{label}: no crossing on the way {direction}")
    values = read_values(output, ("up", "dn", "dvo_up", "dvo_dn"), label)
    dvo = (abs(values["dvo_up"]) + abs(values["dvo_dn"])) / 4
    return Sweep(values["up"], values["dn"], dvo)


def read_balance(output, celsius, label):
    names = [f"{quantity}_{device}" for device in ("m1", "m2", "m3", "m4") for quantity in ("ids", "gm")]
    values = read_values(output, names + ["ids_probe", "gm_probe"], label)
    for name, value in values.items():
        if abs(value) == 0:
            raise AnalysisError(f"{label}: {name} is zero")
    devices = ("M1", "M2", "M3", "M4")
    return Balance(ids={device: abs(values[f"ids_{device.lower()}"]) for device in devices},
                   gm={device: abs(values[f"gm_{device.lower()}"]) for device in devices},
                   probe_ids=abs(values["ids_probe"]), probe_gm=abs(values["gm_probe"]), celsius=celsius)


def read_ramp(output, bench, ramp_time, label):
    """Trip points of the ramp, INP at the falling and the rising crossing."""
    if not output or not output.strip():
        raise AnalysisError(f"{label}: no ngspice output")
    _no_second(output, ("t_extra",), label)
    for name, direction in (("t_up", "up"), ("t_dn", "down")):
        if not re.search(rf"^\s*{name}\s*=", output, re.M):
            raise AnalysisError(f"{label}: no crossing on the way {direction}")
    times = read_values(output, ("t_up", "t_dn"), label)
    if not 0 < times["t_up"] < ramp_time < times["t_dn"] < 2 * ramp_time:
        raise AnalysisError(f"{label}: crossings at {times['t_up']} s and {times['t_dn']} s "
                            f"are not one in each half of the ramp")
    slope = 2 * bench.span / ramp_time
    upper = bench.inn - bench.span + slope * times["t_up"]
    lower = bench.inn + bench.span - slope * (times["t_dn"] - ramp_time)
    return Window(upper, lower)
