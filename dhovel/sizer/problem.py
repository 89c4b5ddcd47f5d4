# Sizing problem files

import math
import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from dhovel import kit, netlist

TYPES = ("current", "voltage", "width", "length", "resistor", "capacitor")
SENSES = ("min", "max")

# Parameter ranges that the kit's models allow, um
# The nulling resistor is a triode thick-oxide device, so its length obeys the length bins.
BINS = {
    "width": (kit.MOS_W_MIN, kit.MOS_W_MAX),
    "length": (kit.MOS_L_MIN, kit.MOS_L_MAX),
    "resistor": (kit.MOS_L_MIN, kit.MOS_L_MAX),
    "capacitor": (kit.MIM_SIDE_MIN, kit.MIM_SIDE_MAX),
}

# Names that ngspice reads as functions or that the engine sets itself
RESERVED = {
    "vdd", "temper", "ln", "log", "log10", "exp", "sqrt", "sin", "cos", "tan", "asin", "acos", "atan",
    "sinh", "cosh", "tanh", "abs", "sgn", "int", "nint", "floor", "ceil", "min", "max", "pow", "pwr",
    "u", "u2", "uramp", "gauss", "agauss", "unif", "aunif", "limit", "ternary_fcn", "db", "mag", "ph",
    "real", "imag", "pi", "e", "boltz", "echarge", "kelvin", "planck", "vt",
}

PROBLEM_KEYS = {"name", "template", "limits", "corners", "parameter", "figure"}
PARAMETER_KEYS = {"name", "type", "min", "max", "bias", "unit", "about"}
FIGURE_KEYS = {"name", "sense", "bound", "unit", "about"}
CORNER_KEYS = {"name", "process", "vdd", "temp", "res", "cap", "params"}

# Nominal corner of a problem that names no limits file
NOMINAL = {"name": "tt", "process": "tt", "vdd": 3.3, "temp": 27}

NAME = r"[a-z][a-z0-9_]*"

# Control commands that would break the block's repetition for every point
FORBIDDEN = ("quit", "set", "write", "plot", "destroy", "alterparam", "reset")

# A number as the netlist reader reads it, with any unit letters after its scale factor (10pF)
SPICE_NUMBER = re.compile(netlist.NUMBER.pattern + r"[a-z]*", re.I)

# One name = value of a .param line, the value running to the next name = or the end
ASSIGNMENT = re.compile(r"([A-Za-z_]\w*)\s*=\s*(\{[^}]*\}|'[^']*'|.*?)(?=\s+[A-Za-z_]\w*\s*=|\s*$)")


class ProblemError(ValueError):
    """A problem file that cannot be run."""


@dataclass(frozen=True)
class Parameter:
    name: str
    type: str
    low: float
    high: float
    bias: bool
    unit: str = ""

    def value(self, u):
        """Physical value of a normalized logarithmic coordinate."""
        return self.low * (self.high / self.low) ** min(max(u, 0.0), 1.0)

    def unit_of(self, value):
        return math.log(value / self.low) / math.log(self.high / self.low)


@dataclass(frozen=True)
class Figure:
    """A figure scored against its sense and bound, or a reported one with neither."""
    name: str
    sense: str | None = None
    bound: float | None = None
    unit: str = ""

    @property
    def reported(self):
        return self.sense is None

    def shortfall(self, value):
        """Normalized shortfall, zero when the bound is met."""
        if self.reported:
            raise ValueError(f"figure {self.name}: a reported figure has no shortfall")
        gap = self.bound - value if self.sense == "min" else value - self.bound
        return max(gap, 0.0) / abs(self.bound)

    def ratio(self, value):
        """Value over bound, inverted for an upper bound, so 1 or more meets it."""
        if self.reported:
            raise ValueError(f"figure {self.name}: a reported figure has no ratio")
        if self.bound < 0:
            return 1.0 - self.shortfall(value)
        if self.sense == "min":
            return value / self.bound
        return self.bound / value if value > 0 else math.inf

    def worse(self, first, second):
        if self.sense == "min":
            return min(first, second)
        return max(first, second)


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typical"
    cap: str = "typical"
    params: tuple = ()


@dataclass
class Problem:
    name: str
    path: Path
    template: Path
    parameters: list
    figures: list
    corners: list = field(default_factory=list)

    @property
    def size(self):
        return len(self.parameters)

    @property
    def scored(self):
        """Figures with a sense and a bound, the only ones that enter a distance or a ratio."""
        return [figure for figure in self.figures if not figure.reported]

    def values(self, point):
        """Parameter values of a normalized point, by name."""
        return {parameter.name: parameter.value(u) for parameter, u in zip(self.parameters, point)}

    def point(self, values):
        return [parameter.unit_of(values[parameter.name]) for parameter in self.parameters]

    def defaults(self, names=None):
        """Default values from the template's .param lines, of the named parameters or of every one."""
        found = {name: (number, value) for number, name, value in _params(self.template.read_text())}
        values = {}
        for parameter in self.parameters:
            if names is not None and parameter.name not in names:
                continue
            number, text = found[parameter.name]
            value = spice_number(text)
            if value is None:
                raise ProblemError(f"parameter {parameter.name}: the template {self.template.name}, line {number}, "
                                   f"gives the default {text!r}, which is not a number that the sizer can read, "
                                   f"so give its value as {parameter.name}=VALUE")
            values[parameter.name] = value
        return values

    def distance(self, figures):
        """Sum of normalized shortfalls; a point without figures is infinitely far."""
        if figures is None:
            return math.inf
        return sum(figure.shortfall(figures[figure.name]) for figure in self.scored)

    def ratio(self, figures):
        """Worst ratio of a figure to its bound."""
        if figures is None:
            return -math.inf
        return min(figure.ratio(figures[figure.name]) for figure in self.scored)

    def worst(self, by_corner):
        """Each figure's worst value over the corners, or None when any corner has none.

        A reported figure has no worse side, so it keeps its value at the first corner.
        """
        if any(figures is None for figures in by_corner):
            return None
        worst = {}
        for figure in self.figures:
            values = [figures[figure.name] for figures in by_corner]
            if figure.reported:
                worst[figure.name] = values[0]
                continue
            best = values[0]
            for value in values[1:]:
                best = figure.worse(best, value)
            worst[figure.name] = best
        return worst


def spice_number(text):
    """A number with an optional SPICE scale factor (4u, 0.5p, 2meg), or None for anything else."""
    match = SPICE_NUMBER.fullmatch(text.strip().strip("{}'").strip())
    if not match:
        return None
    value = float(match[1]) * netlist.SCALE.get((match[2] or "").lower(), 1.0)
    return value if math.isfinite(value) else None


def _number(table, key, where):
    value = table.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ProblemError(f"{where}: key '{key}' must be a number")
    return float(value)


def _text(table, key, where):
    value = table.get(key)
    if not isinstance(value, str) or not value:
        raise ProblemError(f"{where}: key '{key}' must be a non-empty string")
    return value


def _known(table, keys, where):
    for key in table:
        if key not in keys:
            raise ProblemError(f"{where}: unknown key '{key}'")


def _required(table, keys, where):
    for key in keys:
        if key not in table:
            raise ProblemError(f"{where}: missing key '{key}'")


def _where(kind, table, index):
    """A table named by its name when that can be read, or else by its position."""
    name = table.get("name") if isinstance(table, dict) else None
    if isinstance(name, str) and re.fullmatch(NAME, name):
        return f"{kind} {name}"
    return f"{kind} {index + 1}"


def _name(table, where, seen, kind, index):
    name = _text(table, "name", where)
    if not re.fullmatch(NAME, name):
        raise ProblemError(f"{where}: key 'name' = {name!r} must be lower case letters, digits and _")
    if name in seen:
        raise ProblemError(f"{where}: key 'name' = {name!r} is used twice, by {kind}s {seen[name] + 1} and {index + 1}")
    seen[name] = index
    return name


def _parameter(table, index, seen):
    where = _where("parameter", table, index)
    if not isinstance(table, dict):
        raise ProblemError(f"{where}: must be a table")
    _known(table, PARAMETER_KEYS, where)
    _required(table, ("name", "type", "min", "max", "bias"), where)
    name = _name(table, where, seen, "parameter", index)
    if name in RESERVED:
        raise ProblemError(f"{where}: key 'name' = {name!r} is an ngspice function or a name the engine sets")
    kind = _text(table, "type", where)
    if kind not in TYPES:
        raise ProblemError(f"{where}: key 'type' = {kind!r} is not one of {', '.join(TYPES)}")
    low, high = _number(table, "min", where), _number(table, "max", where)
    if not 0 < low < high:
        raise ProblemError(f"{where}: keys 'min' and 'max' must satisfy 0 < min < max")
    if kind in BINS:
        first, last = BINS[kind]
        if low < first or high > last:
            raise ProblemError(f"{where}: keys 'min' and 'max' ({low:g} to {high:g} um) leave the kit's "
                               f"model bins for a {kind} ({first:g} to {last:g} um)")
    if not isinstance(table["bias"], bool):
        raise ProblemError(f"{where}: key 'bias' must be true or false")
    return Parameter(name, kind, low, high, table["bias"], str(table.get("unit", "")))


def _figure(table, index, seen):
    where = _where("figure", table, index)
    if not isinstance(table, dict):
        raise ProblemError(f"{where}: must be a table")
    _known(table, FIGURE_KEYS, where)
    _required(table, ("name",), where)
    name = _name(table, where, seen, "figure", index)
    unit = str(table.get("unit", ""))

    # read a figure with neither sense nor bound as reported
    present = [key for key in ("sense", "bound") if key in table]
    if not present:
        return Figure(name, unit=unit)
    if len(present) == 1:
        missing = "bound" if present[0] == "sense" else "sense"
        raise ProblemError(f"{where}: missing key '{missing}' beside key '{present[0]}', "
                           f"and a reported figure has neither")
    sense = table["sense"]
    if sense not in SENSES:
        raise ProblemError(f"{where}: key 'sense' = {sense!r} must be 'min' (at least) or 'max' (at most)")
    bound = _number(table, "bound", where)
    if bound == 0:
        raise ProblemError(f"{where}: key 'bound' must not be zero, because shortfalls are divided by it")
    return Figure(name, sense, bound, unit)


def _corners(data, path):
    names = data.get("corners", ["tt"])
    if not isinstance(names, list) or not names or not all(isinstance(name, str) for name in names):
        raise ProblemError("problem: key 'corners' must be a non-empty list of corner names")
    if len(set(names)) != len(names):
        raise ProblemError("problem: key 'corners' names a corner twice")
    if "limits" not in data:
        if names != ["tt"]:
            raise ProblemError("problem: key 'corners' needs key 'limits', the locked limits file that defines them")
        return [Corner(**NOMINAL)]
    limits = (path.parent / _text(data, "limits", "problem")).resolve()
    if not limits.is_file():
        raise ProblemError(f"problem: key 'limits' names {limits}, which does not exist")
    try:
        table = tomllib.loads(limits.read_text())
    except tomllib.TOMLDecodeError as error:
        raise ProblemError(f"problem: key 'limits' names {limits}, which is not TOML: {error}") from None
    defined = {}
    for index, entry in enumerate(table.get("corner", [])):
        name = entry.get("name")
        where = f"{limits.name}: corner {name if isinstance(name, str) and name else index + 1}"
        _known(entry, CORNER_KEYS, where)
        if "name" not in entry:
            raise ProblemError(f"{where}: missing key 'name'")
        defined[entry["name"]] = entry
    corners = []
    for name in names:
        if name not in defined:
            raise ProblemError(f"problem: key 'corners' names {name!r}, which {limits.name} does not define")
        entry = defined[name]
        for key in ("process", "vdd", "temp"):
            if key not in entry:
                raise ProblemError(f"{limits.name}: corner {name}: missing key '{key}'")
        params = tuple(sorted((entry.get("params") or {}).items()))
        corners.append(Corner(name, entry["process"], float(entry["vdd"]), float(entry["temp"]),
                              entry.get("res", "typical"), entry.get("cap", "typical"), params))
    return corners


def _params(text):
    """Line number, name and value text of every assignment on the template's .param lines."""
    for number, line in enumerate(text.split("\n"), 1):
        match = re.match(r"\s*\.param\s+(.*)$", line, re.I)
        if match:
            for name, value in ASSIGNMENT.findall(match[1]):
                yield number, name.lower(), value


def _check_lines(template, text):
    """Refuse model cards anywhere and the forbidden commands inside the .control block."""
    inside = False
    for number, line in enumerate(text.split("\n")[1:], 2):
        words = line.split()
        word = words[0].lower() if words else ""
        where = f"template {template.name}, line {number}"
        if word == ".lib":
            raise ProblemError(f"{where}: .lib loads models, which the engine supplies from the kit for each "
                               f"corner, so the template must not load any")
        kit_file = len(words) > 1 and re.search(r"libs\.tech|libs\.ref|sky130_fd_pr", words[1])
        if word in (".include", ".inc") and kit_file:
            raise ProblemError(f"{where}: {words[0]} {words[1]} loads the kit's models, which the engine supplies "
                               f"for each corner, so the template must not load any")
        if word.startswith(".control"):
            inside = True
        elif word.startswith(".endc"):
            inside = False
        elif inside and word in FORBIDDEN:
            raise ProblemError(f"{where}: the .control block must not contain {word}, because the sizer runs "
                               f"the block again for every point in one ngspice process")


def _check_template(template, parameters, figures):
    text = template.read_text()
    control = re.search(r"^\s*\.control\b(.*?)^\s*\.endc\b", text, re.M | re.I | re.S)
    if not control:
        raise ProblemError(f"problem: key 'template' names {template.name}, which has no .control block")
    _check_lines(template, text)
    defined = {name for _, name, _ in _params(text)}
    for parameter in parameters:
        if parameter.name not in defined:
            raise ProblemError(f"parameter {parameter.name}: the template {template.name} has no .param for it")
    printed = {name.lower() for name in re.findall(r"^\s*print\s+(\w+)\s*$", control[1], re.M | re.I)}
    for figure in figures:
        if figure.name not in printed:
            raise ProblemError(f"figure {figure.name}: the template {template.name} has no line "
                               f"'print {figure.name}' in its .control block")


def load(path):
    """Read and check a problem file; nothing is run."""
    path = Path(path)
    if not path.is_file():
        raise ProblemError(f"problem: {path} does not exist")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise ProblemError(f"problem: {path} is not TOML: {error}") from None
    _known(data, PROBLEM_KEYS, "problem")
    _required(data, ("name", "template", "parameter", "figure"), "problem")
    name = _text(data, "name", "problem")
    template = path.parent / _text(data, "template", "problem")
    if not template.is_file():
        raise ProblemError(f"problem: key 'template' names {template}, which does not exist")
    for key in ("parameter", "figure"):
        if not isinstance(data[key], list) or not data[key]:
            raise ProblemError(f"problem: key '{key}' must be a non-empty array of tables ([[{key}]])")
    seen = {}
    parameters = [_parameter(table, index, seen) for index, table in enumerate(data["parameter"])]
    named = {}
    figures = [_figure(table, index, named) for index, table in enumerate(data["figure"])]
    if all(figure.reported for figure in figures):
        raise ProblemError("problem: key 'figure' needs at least one figure with a sense and a bound, "
                           "because reported figures are not sized for")
    corners = _corners(data, path)
    _check_template(template, parameters, figures)
    return Problem(name, path, template, parameters, figures, corners)
