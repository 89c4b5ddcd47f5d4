# Sizing problem file tests

import copy
import json
import math
import subprocess
import tomllib
from pathlib import Path

import pytest

from dhovel import kit
from dhovel.sizer import problem
from dhovel.sizer.problem import Figure, Parameter, ProblemError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "sizer_problems"
LIMITS = ROOT / "signoff" / "lif_neuron.limits.toml"
BASE = tomllib.loads((CASES / "base.toml").read_text())


@pytest.fixture(autouse=True)
def no_runs(monkeypatch):
    """Fail any test that starts a process, because loading a problem runs nothing."""
    def refuse(*args, **kwargs):
        raise AssertionError(f"a process was started: {args[:1]}")

    monkeypatch.setattr(subprocess, "run", refuse)
    monkeypatch.setattr(subprocess, "Popen", refuse)


def literal(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, str):
        return json.dumps(value)
    if isinstance(value, list):
        return "[" + ", ".join(literal(item) for item in value) + "]"
    return repr(value)


def dump(data):
    tables = {key: value for key, value in data.items()
              if isinstance(value, list) and value and all(isinstance(item, dict) for item in value)}
    lines = [f"{key} = {literal(value)}" for key, value in data.items() if key not in tables]
    for key, entries in tables.items():
        for entry in entries:
            lines += ["", f"[[{key}]]"] + [f"{name} = {literal(value)}" for name, value in entry.items()]
    return "\n".join(lines) + "\n"


def write(folder, data, name="problem.toml"):
    """A variant of base.toml in a folder of its own, with the template and limits given by full path."""
    data = copy.deepcopy(data)
    if "template" in data and not Path(data["template"]).is_absolute():
        data["template"] = str(CASES / data["template"])
    if "limits" in data and not Path(data["limits"]).is_absolute():
        data["limits"] = str(LIMITS)
    path = folder / name
    path.write_text(dump(data))
    return path


def variant(**changes):
    data = copy.deepcopy(BASE)
    for key, value in changes.items():
        if value is None:
            data.pop(key, None)
        else:
            data[key] = value
    return data


def entry(kind, which, **changes):
    """A copy of base.toml with one parameter or figure changed; a value of None removes the key."""
    data = copy.deepcopy(BASE)
    table = next(item for item in data[kind] if item["name"] == which)
    for key, value in changes.items():
        if value is None:
            table.pop(key, None)
        else:
            table[key] = value
    return data


def refused(folder, data, *words):
    path = write(folder, data)
    with pytest.raises(ProblemError) as caught:
        problem.load(path)
    message = str(caught.value)
    print("refused:", message)
    for word in words:
        assert word in message, f"{message!r} does not name {word!r}"
    return message


# Files that load

def test_base_loads(tmp_path):
    loaded = problem.load(write(tmp_path, BASE))
    print("parameters:", [parameter.name for parameter in loaded.parameters])
    assert [parameter.type for parameter in loaded.parameters] == list(problem.TYPES)
    assert [corner.name for corner in loaded.corners] == ["tt", "ss_hot"]
    assert loaded.corners[1].res == "high" and loaded.corners[1].cap == "high"


def test_toy_loads():
    loaded = problem.load(ROOT / "tests" / "cases" / "sizer_toy" / "toy.toml")
    assert [corner.process for corner in loaded.corners] == ["tt", "ss", "ff"]


def test_no_limits_means_nominal_tt(tmp_path):
    loaded = problem.load(write(tmp_path, variant(limits=None, corners=None)))
    assert [(corner.name, corner.vdd, corner.temp) for corner in loaded.corners] == [("tt", 3.3, 27)]


# Missing and unknown keys

@pytest.mark.parametrize("data, key", [
    (variant(template=None), "'template'"),
    (entry("parameter", "wn", bias=None), "'bias'"),
    (entry("figure", "gain_db", bound=None), "'bound'"),
], ids=["template", "bias", "bound"])
def test_missing_key(tmp_path, data, key):
    refused(tmp_path, data, "missing key", key)


@pytest.mark.parametrize("data, where, key", [
    (variant(sizes=3), "problem", "'sizes'"),
    (entry("parameter", "lg", step=0.1), "parameter lg:", "'step'"),
    (entry("parameter", "lg", default=1.0), "parameter lg:", "'default'"),
    (entry("figure", "idd_ua", target=10), "figure idd_ua:", "'target'"),
], ids=["problem", "parameter", "parameter_default", "figure"])
def test_unknown_key(tmp_path, data, where, key):
    refused(tmp_path, data, "unknown key", where, key)


# A table without a usable name is named by its position
@pytest.mark.parametrize("data, where, key", [
    (entry("parameter", "lg", name=None, step=0.1), "parameter 4:", "'step'"),
    (entry("parameter", "lg", name="Lg", step=0.1), "parameter 4:", "'step'"),
    (entry("parameter", "lg", name=7, step=0.1), "parameter 4:", "'step'"),
    (entry("figure", "idd_ua", name="", target=10), "figure 2:", "'target'"),
], ids=["parameter_without_name", "parameter_upper_case", "parameter_number", "figure_empty_name"])
def test_unknown_key_without_name(tmp_path, data, where, key):
    refused(tmp_path, data, "unknown key", where, key)


@pytest.mark.parametrize("kind, which, key", [
    ("parameter", "wn", "type"), ("parameter", "cc", "min"), ("figure", "gain_db", "sense"),
])
def test_missing_key_names_the_table(tmp_path, kind, which, key):
    refused(tmp_path, entry(kind, which, **{key: None}), f"{kind} {which}:", f"missing key '{key}'")


def test_limits_corner_named_in_refusal(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 3.3\ntemp = 27\n\n'
                      '[[corner]]\nprocess = "ss"\nvdd = 3.0\ntemp = 125\nhumidity = 40\n')
    refused(tmp_path, variant(limits=str(limits), corners=["tt"]), "limits.toml: corner 2:", "'humidity'")


def test_unknown_key_in_limits_corner(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 3.3\ntemp = 27\nhumidity = 40\n')
    refused(tmp_path, variant(limits=str(limits), corners=["tt"]), "unknown key", "'humidity'")


def test_limits_corner_without_temp(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 3.3\n')
    refused(tmp_path, variant(limits=str(limits), corners=["tt"]), "'temp'")


# Ranges against the model bins

EDGES = [
    ("wn", "width", kit.MOS_W_MIN, kit.MOS_W_MAX),
    ("lg", "length", kit.MOS_L_MIN, kit.MOS_L_MAX),
    ("rz", "resistor", kit.MOS_L_MIN, kit.MOS_L_MAX),
    ("cc", "capacitor", kit.MIM_SIDE_MIN, kit.MIM_SIDE_MAX),
]


@pytest.mark.parametrize("name, kind, first, last", EDGES, ids=[edge[1] for edge in EDGES])
def test_range_on_bin_edges_loads(tmp_path, name, kind, first, last):
    loaded = problem.load(write(tmp_path, entry("parameter", name, min=first, max=last)))
    parameter = next(item for item in loaded.parameters if item.name == name)
    assert (parameter.low, parameter.high) == (first, last)


@pytest.mark.parametrize("side", ["min", "max"])
@pytest.mark.parametrize("name, kind, first, last", EDGES, ids=[edge[1] for edge in EDGES])
def test_range_just_past_bin_edge(tmp_path, name, kind, first, last, side):
    if side == "min":
        changes = {"min": math.nextafter(first, 0), "max": last}
    else:
        changes = {"min": first, "max": math.nextafter(last, math.inf)}
    refused(tmp_path, entry("parameter", name, **changes), f"parameter {name}", "'min' and 'max'", kind)


@pytest.mark.parametrize("low, high", [(2, 2), (3, 2)], ids=["equal", "reversed"])
def test_min_not_below_max(tmp_path, low, high):
    refused(tmp_path, entry("parameter", "wn", min=low, max=high), "parameter wn", "'min' and 'max'")


# Figures

def test_bound_without_sense(tmp_path):
    refused(tmp_path, entry("figure", "gain_db", sense=None), "figure gain_db", "missing key 'sense'",
            "a reported figure has neither")


def test_sense_without_bound(tmp_path):
    refused(tmp_path, entry("figure", "idd_ua", bound=None), "figure idd_ua", "missing key 'bound'",
            "a reported figure has neither")


def test_reported_figure_loads_and_is_carried(tmp_path):
    loaded = problem.load(write(tmp_path, entry("figure", "idd_ua", sense=None, bound=None)))
    print("scored:", [figure.name for figure in loaded.scored])
    assert [figure.reported for figure in loaded.figures] == [False, True]
    assert loaded.figures[1] == Figure("idd_ua", unit="uA")
    corners = [{"gain_db": 65.0, "idd_ua": 12.0}, {"gain_db": 61.0, "idd_ua": 18.0}]
    assert loaded.worst(corners) == {"gain_db": 61.0, "idd_ua": 12.0}


def test_only_reported_figures_refused(tmp_path):
    data = entry("figure", "idd_ua", sense=None, bound=None)
    data["figure"] = data["figure"][1:]
    refused(tmp_path, data, "'figure'", "at least one figure with a sense and a bound")


def test_reported_figure_without_print_line(tmp_path):
    data = copy.deepcopy(BASE)
    data["figure"].append({"name": "vout_v", "unit": "V"})
    refused(tmp_path, data, "figure vout_v", "base.sp", "print vout_v")


@pytest.mark.parametrize("sense", ["at least", "MIN", "minimum"])
def test_sense_not_min_or_max(tmp_path, sense):
    refused(tmp_path, entry("figure", "gain_db", sense=sense), "figure gain_db", "'sense'")


@pytest.mark.parametrize("bound", [0, 0.0, -0.0])
def test_zero_bound(tmp_path, bound):
    refused(tmp_path, entry("figure", "idd_ua", bound=bound), "figure idd_ua", "'bound'")


# Names

@pytest.mark.parametrize("name", ["ln", "vdd"])
def test_reserved_parameter_name(tmp_path, name):
    data = entry("parameter", "wn", name=name)
    refused(tmp_path, data, f"parameter {name}", "'name'", repr(name))


def test_duplicate_parameter_name(tmp_path):
    refused(tmp_path, entry("parameter", "lg", name="wn"), "parameter wn:", "'name'", "twice", "parameters 3 and 4")


def test_duplicate_figure_name(tmp_path):
    refused(tmp_path, entry("figure", "idd_ua", name="gain_db"), "figure gain_db:", "'name'", "twice",
            "figures 1 and 2")


# Corners

def test_corner_not_in_limits(tmp_path):
    refused(tmp_path, variant(corners=["tt", "ss_cold"]), "'corners'", "'ss_cold'")


def test_corners_without_limits(tmp_path):
    refused(tmp_path, variant(limits=None), "'corners'", "'limits'")


# Template and file

def test_template_without_control(tmp_path):
    refused(tmp_path, variant(template="no_control.sp"), "'template'", "no_control.sp", ".control")


def test_parameter_without_param_line(tmp_path):
    refused(tmp_path, variant(template="no_param.sp"), "parameter cc", "no_param.sp", ".param")


def test_figure_without_print_line(tmp_path):
    refused(tmp_path, variant(template="no_print.sp"), "figure idd_ua", "no_print.sp", "print idd_ua")


def test_missing_template(tmp_path):
    refused(tmp_path, variant(template=str(tmp_path / "absent.sp")), "'template'", "absent.sp")


def test_missing_file(tmp_path):
    with pytest.raises(ProblemError, match="absent.toml.*does not exist"):
        problem.load(tmp_path / "absent.toml")


def test_not_toml():
    with pytest.raises(ProblemError, match="not_toml.toml is not TOML"):
        problem.load(CASES / "not_toml.toml")


# Template lines that the engine cannot repeat or that load models

PARAMS = ".param ib=1 vb=1.2 wn=2 lg=1 rz=2 cc=10"

def template_with(folder, lines, after="op", name="edited.sp"):
    """base.sp with lines inserted after its line `after`; returns the path and the first inserted line number."""
    original = (CASES / "base.sp").read_text().split("\n")
    position = original.index(after) + 1
    path = folder / name
    path.write_text("\n".join(original[:position] + lines + original[position:]))
    return path, position + 1


@pytest.mark.parametrize("line", ["quit", "set filetype=ascii", "write out.raw", "plot v(g)", "destroy all",
                                  "alterparam wn = 3", "reset", "  Reset", "SET units=degrees"])
def test_forbidden_control_command(tmp_path, line):
    template, number = template_with(tmp_path, ["let spare = 1", line])
    word = line.split()[0].lower()
    refused(tmp_path, variant(template=str(template)), "template edited.sp", f"line {number + 1}:",
            f"must not contain {word},")


def test_every_forbidden_command_is_tested():
    tested = {"quit", "set", "write", "plot", "destroy", "alterparam", "reset"}
    assert set(problem.FORBIDDEN) == tested


@pytest.mark.parametrize("line", ["let reset_count = 1", "let setting = 2", "meas op reset_level find v(g)",
                                  "* reset the plot before each point", "echo set write plot quit",
                                  "let total = reset_count + setting", "print reset_count"])
def test_forbidden_word_inside_a_line_loads(tmp_path, line):
    lines = ["let reset_count = 1", "let setting = 2", line]
    template, _ = template_with(tmp_path, lines)
    loaded = problem.load(write(tmp_path, variant(template=str(template))))
    print("loaded with:", line)
    assert loaded.template == template


# A resistor named reset, which is a circuit line and no command
def test_forbidden_word_outside_control_loads(tmp_path):
    template, _ = template_with(tmp_path, ["reset spare 0 1k"], after=PARAMS)
    problem.load(write(tmp_path, variant(template=str(template))))


@pytest.mark.parametrize("line", [
    ".lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt",
    ".LIB sky130.lib.spice ss",
    "  .lib \"models.lib\" tt",
])
def test_lib_line_refused(tmp_path, line):
    template, number = template_with(tmp_path, [line], after=PARAMS)
    refused(tmp_path, variant(template=str(template)), "template edited.sp", f"line {number}:", ".lib",
            "engine supplies", "each corner")


@pytest.mark.parametrize("line", [
    ".include /opt/pdk/sky130A/libs.tech/combined/continuous/models_fet.spice",
    ".inc /opt/pdk/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__nfet_g5v0d10v5.pm3.spice",
])
def test_kit_include_refused(tmp_path, line):
    template, number = template_with(tmp_path, [line], after=PARAMS)
    refused(tmp_path, variant(template=str(template)), "template edited.sp", f"line {number}:",
            line.split()[1], "kit's models", "engine supplies")


def test_own_include_loads(tmp_path):
    template, _ = template_with(tmp_path, [".include load_network.sp"], after=PARAMS)
    problem.load(write(tmp_path, variant(template=str(template))))


# Defaults of the template's .param lines

@pytest.mark.parametrize("text, value", [
    ("4u", 4e-6), ("0.5p", 0.5e-12), ("2meg", 2e6), ("3k", 3e3), ("10pF", 10e-12), ("1e-6", 1e-6), ("1.5E3", 1.5e3),
    (".5", 0.5), ("-2m", -2e-3), ("7n", 7e-9), ("1f", 1e-15), ("1g", 1e9), ("1t", 1e12), ("1mil", 25.4e-6),
    ("{2.5}", 2.5), ("'3u'", 3e-6), ("1", 1.0),
])
def test_spice_number(text, value):
    assert problem.spice_number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["2*wn", "{wn/2}", "abc", "", "u4", "1e999", "nan", "1..2"])
def test_spice_number_refuses(text):
    assert problem.spice_number(text) is None


def test_defaults_read_with_suffixes(tmp_path):
    template = tmp_path / "defaults.sp"
    text = (CASES / "base.sp").read_text().replace(PARAMS, ".param ib=4u vb = 1.2 wn={2}\n"
                                                        ".PARAM lg=500n rz='2' cc=10")
    template.write_text(text)
    loaded = problem.load(write(tmp_path, variant(template=str(template))))
    defaults = loaded.defaults()
    print("defaults:", defaults)
    assert defaults == pytest.approx({"ib": 4e-6, "vb": 1.2, "wn": 2.0, "lg": 0.5e-6, "rz": 2.0, "cc": 10.0})


def test_expression_default_refused(tmp_path):
    template = tmp_path / "expression.sp"
    template.write_text((CASES / "base.sp").read_text().replace("cc=10", "cc={2*wn + 1}"))
    loaded = problem.load(write(tmp_path, variant(template=str(template))))
    with pytest.raises(ProblemError) as caught:
        loaded.defaults()
    message = str(caught.value)
    print("refused:", message)
    for word in ("parameter cc", "expression.sp", "line 2", "{2*wn + 1}", "not a number"):
        assert word in message


# Shortfall and ratio either side of a bound

@pytest.mark.parametrize("sense, bound", [("min", 60.0), ("max", 20.0)])
def test_shortfall_and_ratio_at_bound(sense, bound):
    figure = Figure("f", sense, bound)
    inside, outside = (bound * 1.001, bound * 0.999) if sense == "min" else (bound * 0.999, bound * 1.001)
    print(sense, "inside", figure.shortfall(inside), figure.ratio(inside),
          "outside", figure.shortfall(outside), figure.ratio(outside))
    assert figure.shortfall(bound) == 0 and figure.ratio(bound) == 1
    assert figure.shortfall(inside) == 0 and figure.ratio(inside) > 1
    assert figure.shortfall(outside) == pytest.approx(0.001) and figure.ratio(outside) < 1


@pytest.mark.parametrize("sense, bound, inside, outside", [
    ("min", -10.0, -9.0, -11.0),
    ("max", -40.0, -41.0, -39.0),
], ids=["min", "max"])
def test_ratio_agrees_with_shortfall_for_negative_bound(sense, bound, inside, outside):
    figure = Figure("f", sense, bound)
    print(sense, bound, "inside", figure.shortfall(inside), figure.ratio(inside),
          "outside", figure.shortfall(outside), figure.ratio(outside))
    assert figure.shortfall(inside) == 0 and figure.shortfall(outside) > 0
    assert figure.ratio(inside) >= 1, "a met bound must give a ratio of 1 or more"
    assert figure.ratio(outside) < 1, "a missed bound must give a ratio under 1"


# Worst over corners

@pytest.fixture
def two_figures(tmp_path):
    return problem.load(write(tmp_path, BASE))


@pytest.mark.parametrize("order", [0, 1])
def test_worst_picks_each_figure_in_both_orders(two_figures, order):
    corners = [{"gain_db": 65.0, "idd_ua": 12.0}, {"gain_db": 61.0, "idd_ua": 18.0}]
    if order:
        corners.reverse()
    assert two_figures.worst(corners) == {"gain_db": 61.0, "idd_ua": 18.0}


def test_worst_mixed_corners(two_figures):
    corners = [{"gain_db": 61.0, "idd_ua": 12.0}, {"gain_db": 65.0, "idd_ua": 18.0}, {"gain_db": 70.0, "idd_ua": 5.0}]
    assert two_figures.worst(corners) == {"gain_db": 61.0, "idd_ua": 18.0}
    assert two_figures.worst(corners[::-1]) == {"gain_db": 61.0, "idd_ua": 18.0}


@pytest.mark.parametrize("position", [0, 1, 2])
def test_worst_none_at_one_corner(two_figures, position):
    corners = [{"gain_db": 65.0, "idd_ua": 12.0}, {"gain_db": 61.0, "idd_ua": 18.0}]
    corners.insert(position, None)
    assert two_figures.worst(corners) is None


def test_distance_and_ratio_of_none(two_figures):
    assert two_figures.distance(None) == math.inf
    assert two_figures.ratio(None) == -math.inf


@pytest.mark.parametrize("first", [True, False], ids=["reported_first", "reported_last"])
@pytest.mark.parametrize("value", [-1e12, 0.0, 1e12])
def test_reported_figure_changes_no_distance_or_ratio(tmp_path, first, value):
    alone = copy.deepcopy(BASE)
    alone["figure"] = alone["figure"][:1]
    both = copy.deepcopy(BASE)
    both["figure"][1] = {"name": "idd_ua", "unit": "uA"}
    if first:
        both["figure"].reverse()
    without = problem.load(write(tmp_path, alone, "alone.toml"))
    with_reported = problem.load(write(tmp_path, both, "both.toml"))
    figures = {"gain_db": 54.0, "idd_ua": value}
    print("order:", [figure.name for figure in with_reported.figures], "distance", with_reported.distance(figures))
    assert with_reported.distance(figures) == without.distance({"gain_db": 54.0}) == pytest.approx(0.1)
    assert with_reported.ratio(figures) == without.ratio({"gain_db": 54.0}) == pytest.approx(0.9)


def test_reported_figure_has_no_shortfall_or_ratio():
    figure = Figure("ubw_mhz", unit="MHz")
    with pytest.raises(ValueError, match="ubw_mhz"):
        figure.shortfall(1.0)
    with pytest.raises(ValueError, match="ubw_mhz"):
        figure.ratio(1.0)


def test_distance_sums_shortfalls(two_figures):
    assert two_figures.distance({"gain_db": 60.0, "idd_ua": 20.0}) == 0
    assert two_figures.distance({"gain_db": 54.0, "idd_ua": 22.0}) == pytest.approx(0.1 + 0.1)


# Normalized coordinates

@pytest.mark.parametrize("u", [0.0, 0.25, 0.5, 0.9, 1.0])
def test_value_round_trip(u):
    parameter = Parameter("lg", "length", 0.5, 20.0, False)
    value = parameter.value(u)
    assert 0.5 <= value <= 20.0
    assert parameter.unit_of(value) == pytest.approx(u, abs=1e-12)


def test_value_log_midpoint():
    parameter = Parameter("wn", "width", 1.0, 100.0, False)
    assert parameter.value(0.5) == pytest.approx(10.0, rel=1e-12)


@pytest.mark.parametrize("u, expected", [(-0.2, 0.5), (-1e-9, 0.5), (1 + 1e-9, 20.0), (1.3, 20.0)])
def test_value_clipped_outside_unit_range(u, expected):
    parameter = Parameter("lg", "length", 0.5, 20.0, False)
    assert parameter.value(u) == pytest.approx(expected, rel=1e-15)


def test_point_round_trip(two_figures):
    point = [0.1, 0.3, 0.5, 0.7, 0.9, 0.0]
    back = two_figures.point(two_figures.values(point))
    assert back == pytest.approx(point, abs=1e-12)
