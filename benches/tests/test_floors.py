"""The benches stand in floors: libraries, block benches, the loop's library, loop benches, tools.
A module imports only modules of its own floor or below, and no import circle closes, counting the
imports inside functions too (the circle pfdcp -> model -> pfdcp was one of those). Every module
of benches/ and model/ has its floor here, and imports."""
import ast
import importlib
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
DIRS = (ROOT / "benches", ROOT / "model")
for _d in DIRS:
    sys.path.insert(0, str(_d))

LIBRARY, BLOCK, LOOP_LIB, LOOP, TOOL = range(5)
FLOORS = {
    # libraries: run environment, shared helpers, the phase-domain model's arithmetic
    "sqc_env": LIBRARY, "qvco_lib": LIBRARY, "pfdcp_lib": LIBRARY,
    "sqc_measure": LIBRARY, "sqc_pll": LIBRARY, "sqc_jitter": LIBRARY, "sqc_lock": LIBRARY,
    "sqc_vco_noise": LIBRARY, "sqc_plant": LIBRARY,
    # block benches: one block or the oscillator with its loads, the logic, the flow
    "osc": BLOCK, "pfdcp": BLOCK, "divider": BLOCK, "quad": BLOCK, "ron": BLOCK, "iq": BLOCK,
    "p1_sense": BLOCK, "buf": BLOCK, "iqdet": BLOCK, "qsense": BLOCK, "bgr": BLOCK, "bias": BLOCK,
    "idac": BLOCK, "pkdet": BLOCK, "vref": BLOCK, "ledger": BLOCK, "rtl": BLOCK, "flow": BLOCK,
    "sqc_bringup": BLOCK, "trim_coarse": BLOCK,
    # the loop's library, then the loop benches
    "loop_lib": LOOP_LIB,
    "model": LOOP, "lock": LOOP, "settle": LOOP, "p2_dummy": LOOP,
    # tools over the benches and their runs
    "crossings": TOOL, "results_table": TOOL, "plot_qflip": TOOL, "plot_tuning": TOOL,
    "cpu_table": TOOL, "values_table": TOOL,
}


def modules():
    return {p.stem: p for d in DIRS for p in sorted(d.glob("*.py"))}


def imports(path, names):
    """The project modules (of names) that a file imports anywhere in it, functions included."""
    out = set()
    for n in ast.walk(ast.parse(path.read_text())):
        if isinstance(n, ast.Import):
            out |= {a.name.split(".")[0] for a in n.names}
        elif isinstance(n, ast.ImportFrom) and n.module and n.level == 0:
            out.add(n.module.split(".")[0])
    return out & set(names)


def circle(graph):
    """One import circle of graph {module: set of modules} as a list (first = last), or None."""
    state, stack = {}, []

    def visit(m):
        state[m] = 1
        stack.append(m)
        for x in sorted(graph.get(m, ())):
            if state.get(x) == 1:
                return stack[stack.index(x):] + [x]
            if x not in state:
                c = visit(x)
                if c:
                    return c
        stack.pop()
        state[m] = 2
        return None
    for m in sorted(graph):
        if m not in state:
            c = visit(m)
            if c:
                return c
    return None


def test_the_checker_finds_the_old_circle():
    assert circle({"pfdcp": {"model"}, "model": {"pfdcp", "loop_lib"}, "loop_lib": set()}) == ["model", "pfdcp", "model"]
    assert circle({"a": {"b"}, "b": {"c"}, "c": set()}) is None


def test_every_module_has_a_floor():
    missing = sorted(set(modules()) - set(FLOORS))
    assert not missing, f"modules with no floor in this test: {missing}"
    gone = sorted(set(FLOORS) - set(modules()))
    assert not gone, f"floors of modules that are gone: {gone}"


def test_imports_go_down_or_level():
    mods = modules()
    up = [f"{m} ({FLOORS[m]}) imports {x} ({FLOORS[x]})"
          for m, p in mods.items() for x in sorted(imports(p, mods)) if FLOORS[x] > FLOORS[m]]
    assert not up, "imports from a higher floor: " + "; ".join(up)


def test_no_import_circle():
    mods = modules()
    graph = {m: imports(p, mods) - {m} for m, p in mods.items()}
    c = circle(graph)
    assert c is None, "import circle: " + " -> ".join(c)


@pytest.mark.parametrize("name", sorted(modules()))
def test_module_imports(name):
    importlib.import_module(name)
