"""Run environment of the sanquadclock benches.

Inside `signoff run` / `signoff sim` a command bench gets the corner's model header
($SIGNOFF_HEADER), the listed cells ($SIGNOFF_NETLIST) and a run folder ($SIGNOFF_DIR).
Run by hand (make loop, a designer at one corner), the same script builds the
header for the corner named in $SQC_CORNER (tt, ss, ff: the corners of the
specification; or one of the crossings below) and concatenates spice/<cell>.spice itself.  Every ngspice run is
single-threaded, in its own folder.
"""
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"

# The specification's corners: process, supply, temperature, resistor and capacitor sets.
CORNERS = {
    "tt": ("tt", 1.80, 27, "nom", "nom"),
    "ss": ("ss", 1.71, 125, "high", "high"),
    "ff": ("ff", 1.89, -40, "low", "low"),
}

# Crossings of the specification's ranges (1.8 V +-5 %, -40 to 125 C, res and cap sets) that
# the three corners do not hold: ss cold, ff hot at the low supply, and the passives against
# the transistors. By hand only (SQC_CORNER=ss_cold ...; benches/crossings.py runs them all);
# the sign-off run's corners stay tt, ss and ff.
CROSSINGS = {
    "ss_cold": ("ss", 1.71, -40, "high", "high"),
    "ff_hot": ("ff", 1.71, 125, "low", "low"),
    "ff_rchigh": ("ff", 1.89, -40, "high", "high"),
    "ss_rclow": ("ss", 1.71, 125, "low", "low"),
}

SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\nset numdgt=10\n"


def corner():
    return os.environ.get("SIGNOFF_CORNER") or os.environ.get("SQC_CORNER", "tt")


def corner_set(c=None):
    """(process, vdd, temperature, res, cap) of a corner or a crossing, by name."""
    c = c or corner()
    if c in CORNERS:
        return CORNERS[c]
    if c in CROSSINGS and not os.environ.get("SIGNOFF_CORNER"):
        return CROSSINGS[c]
    raise KeyError(f"no corner named {c} (corners: {', '.join(CORNERS)}; by hand also {', '.join(CROSSINGS)})")


def vdd():
    if os.environ.get("SIGNOFF_VDD"):
        return float(os.environ["SIGNOFF_VDD"])
    return corner_set()[1]


def temp():
    if os.environ.get("SIGNOFF_TEMP"):
        return float(os.environ["SIGNOFF_TEMP"])
    return corner_set()[2]


def run_dir(name):
    """The folder a run works in: $SIGNOFF_DIR under signoff, else build/run/<name>/<corner>."""
    d = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else ROOT / "build" / "run" / name / corner()
    d.mkdir(parents=True, exist_ok=True)
    (d / ".spiceinit").write_text(SPICEINIT)
    return d


def subdir(d, name):
    """A sub-folder of run folder d for one step of a bench, with its own .spiceinit."""
    p = Path(d) / name
    p.mkdir(parents=True, exist_ok=True)
    (p / ".spiceinit").write_text(SPICEINIT)
    return p


def unit_bias():
    """The stand-in's unit current as a SPICE value: 50 uA (the project's bias convention), or
    by hand $SQC_IBIAS_UA (the current sqc_bias gives at a crossing: benches/crossings.py)."""
    if os.environ.get("SQC_IBIAS_UA") and not os.environ.get("SIGNOFF_CORNER"):
        return f"{float(os.environ['SQC_IBIAS_UA']):.4g}u"
    return "50u"


def bias_standin(supply="vdds"):
    """Deck lines standing in for sqc_bias: the unit current (unit_bias) from its own supply into
    the diode-connected unit nfet (the project's bias convention), on node vbn."""
    return "\n".join([f"Vdd2 {supply} 0 {vdd()}", f"Ib {supply} vbn {unit_bias()}",
                      "XMB vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5"])


def quad_sources(cm, amp, q_phase):
    """Ideal differential 4 GHz sources on ip/in and qp/qn: common mode cm, amplitude amp a
    side, ramped in over 1 ns; q_phase (radians, a number or an expression of time) is added
    to Q's phase."""
    ramp = "min(1, time/1n)"
    return "\n".join([
        f"Bip ip 0 V = {cm} + {amp}*{ramp}*sin(2*pi*4e9*time)",
        f"Bin in 0 V = {cm} - {amp}*{ramp}*sin(2*pi*4e9*time)",
        f"Bqp qp 0 V = {cm} + {amp}*{ramp}*sin(2*pi*4e9*time + {q_phase})",
        f"Bqn qn 0 V = {cm} - {amp}*{ramp}*sin(2*pi*4e9*time + {q_phase})"])


def _own_header(c, seed=None):
    proc, v, t, res, cap = corner_set(c)
    rc = {"nom": "typical", "high": "high", "low": "low"}
    mm = 0 if seed is None else 1
    lines = [f"* corner {c}: {proc}, {v} V, {t} C, res {res}, cap {cap}" + ("" if seed is None else f", mismatch seed {seed}"),
             f".param MC_MM_SWITCH={mm}", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    inc = [f"continuous/parameters_fet_{proc}.spice", f"continuous/parameters_res_{res}.spice",
           f"continuous/parameters_cap_{cap}.spice"]
    inc += [f"continuous/models_{m}.spice" for m in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    inc += [f"corners/{proc}.spice", f"corners/{proc}/specialized_cells.spice",
            f"rescap/res_{rc[res]}__cap_{rc[cap]}.spice", f"rescap/res_{rc[res]}__cap_{rc[cap]}__lin.spice"]
    lines += [f".include {KIT / i}" for i in inc]
    if seed is not None:
        lines.append(f".option seed={int(seed)}")
    lines += [f".temp {t}", f".param vdd={v}"]
    return "\n".join(lines) + "\n"


def header(d, seed=None):
    """Path of the corner's model header, for `.include`.  Under signoff its own header
    (with its sample's mismatch and seed); by hand, seed=N turns on the kit's device
    mismatch with that fixed seed (a project bench's own mismatch sample)."""
    if os.environ.get("SIGNOFF_HEADER"):
        return Path(os.environ["SIGNOFF_HEADER"])
    p = Path(d) / ("header.spice" if seed is None else f"header_mm{int(seed)}.spice")
    p.write_text(_own_header(corner(), seed))
    return p


PARENTS = ("sqc_qvco", "sqc_divider", "sqc_top")


def netlist(d, cells):
    """Path of a file holding the cells' subcircuits, for `.include`.
    Under signoff the leaf cells come from $SIGNOFF_NETLIST (the bench's listed cells, as the
    sign-off run has them, extracted where drawn); the parents (sqc_qvco, sqc_divider, sqc_top)
    are the project's own files, never listed.  A leaf that the bench does not list is an error."""
    p = Path(d) / "bench_cells.spice"          # never the sign-off run's own cells.spice
    text, have = "", set()
    if os.environ.get("SIGNOFF_NETLIST"):
        sn = Path(os.environ["SIGNOFF_NETLIST"])
        have = {m.group(1).lower() for m in re.finditer(r"^\s*\.subckt\s+(\S+)", sn.read_text(), re.M | re.I)}
        text = f".include {sn}\n"
    for c in cells:
        if c.lower() in have:
            continue
        if have and c not in PARENTS:
            raise RuntimeError(f"cell {c} is not in the bench's cell list")
        text += (ROOT / "spice" / f"{c}.spice").read_text() + "\n"
    p.write_text(text)
    return p


def ngspice(d, deck_name, text, timeout=1800):
    """Write a deck into folder d, run ngspice in batch mode there, return its stdout.
    A failed run (exit code, time-out, 'Error' in the log) raises: it is never a figure."""
    d = Path(d)
    (d / deck_name).write_text(text)
    try:
        p = subprocess.run(["ngspice", "-b", deck_name], cwd=d, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise RuntimeError(f"ngspice {deck_name}: time-out after {timeout} s")
    log = p.stdout + p.stderr
    (d / (deck_name + ".log")).write_text(log)
    # A singular matrix met inside gmin or source stepping is no failure when the operating
    # point is then found; a run that stops is (aborted, time step too small, an error line).
    bad = [l for l in log.splitlines()
           if re.search(r"\berror\b|no such vector|timestep too small|aborted|iteration limit", l, re.I)
           and "no error" not in l.lower()]
    if re.search(r"singular matrix", log, re.I) and not re.search(
            r"stepping completed|op finished successfully|Transient op finished", log, re.I):
        bad.append("singular matrix, no operating point")
    if p.returncode != 0 or bad:
        raise RuntimeError(f"ngspice {deck_name} failed (exit {p.returncode}): " + "; ".join(bad[:5]))
    return log


def values(log):
    """'name = number' lines of an ngspice log, as floats; a name printed twice keeps the last."""
    out = {}
    for l in log.splitlines():
        m = re.match(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)\s*$", l)
        if m:
            try:
                out[m.group(1)] = float(m.group(2))
            except ValueError:
                pass
    return out


def fail(msg):
    print(f"error: {msg}", file=sys.stderr)
    sys.exit(1)


# Plain decks: benches/<name>.sp holds the circuit and its analyses, with its parameters as
# `.param NAME=default` lines and two includes resolved in the run folder:
#   .include bench_header.spice   (the corner's models, written by write_includes)
#   .include bench_cells.spice    (the listed cells, written by netlist)
# The driver copies the deck with some defaults changed and runs it there.
BENCH_DIR = ROOT / "benches"


def write_includes(d, cells, seed=None):
    """bench_header.spice (an include of the corner's header) and bench_cells.spice in folder d."""
    d = Path(d)
    (d / "bench_header.spice").write_text(f".include {header(d, seed)}\n")
    netlist(d, cells)


def set_params(text, params):
    """The deck's text with the defaults of the named `.param` entries replaced; a name that
    the deck does not define is an error (a typo is never a silent default)."""
    lines = text.splitlines()
    for name, value in params.items():
        pat = re.compile(rf"(?i)(\b{re.escape(name)}\s*=\s*)(\{{[^}}]*\}}|\S+)")
        for i, l in enumerate(lines):
            if l.lstrip().lower().startswith(".param") and pat.search(l):
                lines[i] = pat.sub(lambda m: m.group(1) + (f"{value:.6g}" if isinstance(value, float) else str(value)), l, count=1)
                break
        else:
            raise KeyError(f"the deck defines no .param {name}")
    return "\n".join(lines) + "\n"


def run_deck(d, name, cells=None, timeout=1800, out=None, extra="", **params):
    """Copy benches/<name>.sp into folder d (as `out`, default <name>.sp) with the given
    parameters, add `extra` deck lines before .end (a driver's own measures or sources), write
    the includes when `cells` is given, run it, return its log."""
    d = Path(d)
    if cells is not None:
        write_includes(d, cells)
    text = set_params((BENCH_DIR / f"{name}.sp").read_text(), params)
    if extra:
        text = re.sub(r"(?im)^\.end\s*$", extra.rstrip() + "\n.end", text, count=1)
    return ngspice(d, out or f"{name}.sp", text, timeout)
