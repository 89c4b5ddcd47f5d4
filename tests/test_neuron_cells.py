# Neuron cells against the sizing template

import subprocess
from pathlib import Path

import pytest

from dhovel.netlist import number, read_netlist
from dhovel.sizer import problem

ROOT = Path(__file__).resolve().parent.parent
NETLIST_SH = ROOT / "xschem" / "netlist.sh"
TEMPLATE = ROOT / "sizing" / "neuron_ota.sp"
CELLS = ("bias", "miller_ota", "membrane")


def evaluate(text, scope):
    try:
        return number(text)
    except ValueError:
        pass
    expression = text.strip().lower()
    if expression[0] + expression[-1] in ("{}", "''"):
        expression = expression[1:-1]
    return float(eval(expression, {"__builtins__": {}}, scope))


def template_defaults():
    return problem.load(ROOT / "sizing" / "neuron_ota.toml").defaults()


def kit_devices(netlist, name, nets, scope, path=""):
    cell = netlist.subckt(name)
    ports = dict(zip((port.lower() for port in cell.ports), nets))
    for inst in cell.instances:
        inner = tuple(ports.get(net.lower(), path + net.lower()) for net in inst.nets)
        params = {key.lower(): text for key, text in inst.params.items()}
        if inst.cell.lower() in netlist.subckts:
            child = netlist.subckt(inst.cell)
            child_scope = {key.lower(): evaluate(text, {}) for key, text in child.params.items()}
            child_scope.update({key: evaluate(text, scope) for key, text in params.items()})
            yield from kit_devices(netlist, inst.cell, inner, child_scope, f"{path}{inst.name.lower()}.")
        else:
            yield inst.cell.lower(), inner, {key: evaluate(params[key], scope) for key in ("w", "l", "m")}


def devices(path, cell, scope):
    """Kit devices of a cell by model, nets, W and L, with the m of parallel devices summed."""
    netlist = read_netlist(path)
    ports = [port.lower() for port in netlist.subckt(cell).ports]
    merged, dummies = {}, 0
    for model, nets, sizes in kit_devices(netlist, cell, ports, scope):
        # Skip dummies, which have every terminal on one net
        if len(set(nets)) == 1:
            dummies += 1
            continue
        key = (model, nets, round(sizes["w"], 6), round(sizes["l"], 6))
        merged[key] = merged.get(key, 0) + sizes["m"]
    return ports, merged, dummies


@pytest.fixture(scope="module")
def netlists(tmp_path_factory):
    folder = tmp_path_factory.mktemp("netlist")
    command = ["sh", str(NETLIST_SH), "-o", str(folder), *CELLS]
    print("running", " ".join(command))
    run = subprocess.run(command, capture_output=True, text=True, cwd=ROOT)
    print(run.stdout + run.stderr)
    return folder


@pytest.mark.parametrize("cell", CELLS)
def test_cell_matches_template(netlists, cell):
    path = netlists / f"{cell}.spice"
    assert path.is_file(), f"netlist.sh wrote no {path} from xschem/{cell}.sch"
    assert TEMPLATE.is_file(), f"the sizing template {TEMPLATE} is missing"
    scope = template_defaults()
    print(f"{cell}: template defaults", scope)

    ports, drawn, dummies = devices(path, cell, {})
    template_ports, sized, _ = devices(TEMPLATE, cell, scope)
    print(f"{cell}: ports {' '.join(ports)}, {dummies} dummy devices left out")
    for (model, nets, w, l), m in sorted(drawn.items()):
        print(f"  {model} {' '.join(nets)} W={w:g} L={l:g} m={m:g}, template m={sized.get((model, nets, w, l), 0):g}")
    assert ports == template_ports, f"{cell} has ports {ports}, the template {template_ports}"

    # Name each device that only one side holds or that differs in m
    def count(table, key):
        return f"m={table[key]:g}" if key in table else "none"

    faults = []
    for key in sorted(set(drawn) | set(sized)):
        model, nets, w, l = key
        if drawn.get(key) != sized.get(key):
            faults.append(f"{model} {' '.join(nets)} W={w:g} L={l:g}: "
                          f"{count(drawn, key)} in the schematic, {count(sized, key)} in the template")
    assert not faults, f"{cell} differs from {TEMPLATE.name}:\n" + "\n".join(faults)


# Edges of the kit's thick-oxide model bins, in um. A size on an edge can select either bin, and the two
# differ (the PMOS substrate current at L = 2 um, for example), so the schematic's netlist and an extracted
# netlist, which write the size differently, could simulate different devices.
LENGTH_EDGES = (0.6, 0.8, 1.0, 2.0, 4.0, 8.0)
WIDTH_EDGES = {"sky130_fd_pr__nfet_g5v0d10v5": (0.75, 1.0, 3.0, 5.0, 7.0, 15.0, 20.0),
               "sky130_fd_pr__pfet_g5v0d10v5": (0.75, 1.0, 3.0, 7.0, 15.0, 20.0)}


def off_edges(model, w, l, margin=0.01):
    """True when W and L each lie more than the margin, relative, from every bin edge of the model."""
    near = lambda size, edges: any(abs(size - edge) <= margin * edge for edge in edges)
    return not near(l, LENGTH_EDGES) and not near(w, WIDTH_EDGES[model])


@pytest.mark.parametrize("cell", CELLS)
def test_sizes_off_bin_edges(netlists, cell):
    path = netlists / f"{cell}.spice"
    assert path.is_file(), f"netlist.sh wrote no {path} from xschem/{cell}.sch"
    _, drawn, _ = devices(path, cell, {})
    on_edge = [f"{model} {' '.join(nets)} W={w:g} L={l:g}" for model, nets, w, l in drawn
               if model in WIDTH_EDGES and not off_edges(model, w, l)]
    print(f"{cell}: {len(drawn)} devices checked against the bin edges")
    assert not on_edge, f"{cell}: on a model bin edge: {'; '.join(on_edge)}"


def test_off_edges_limits():
    nfet, pfet = "sky130_fd_pr__nfet_g5v0d10v5", "sky130_fd_pr__pfet_g5v0d10v5"
    assert not off_edges(pfet, 4, 2.0) and not off_edges(pfet, 4, 2.019) and not off_edges(pfet, 4, 1.981)
    assert off_edges(pfet, 4, 2.021) and off_edges(pfet, 4, 1.979)
    assert not off_edges(nfet, 5.0, 3.3) and off_edges(pfet, 5.0, 3.3)
    assert not off_edges(nfet, 2, 0.6) and off_edges(nfet, 2, 0.5)
