"""Run environment of the sanquadclock benches.

Inside `signoff run` / `signoff sim` a command bench gets the corner's model header
($SIGNOFF_HEADER), the listed cells ($SIGNOFF_NETLIST) and a run folder ($SIGNOFF_DIR).
Run by hand (make loop, a designer at one corner), the same script builds the
header for the corner named in $SQC_CORNER (tt, ss, ff: the corners of the
specification; or one of the crossings below) and concatenates the cells itself: a drawn
cell's extraction (build/extracted/<cell>.spice) where it is built and fresh, else
spice/<cell>.spice (cell_source).  Every ngspice run is single-threaded, in its own folder,
and takes one of the machine's cores first (cpu_slot).
"""
import collections
import contextlib
import fcntl
import os
import re
import resource
import subprocess
import sys
import threading
import time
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


UNIT_BIAS_UA = 50.0   # the project's bias convention (sqc_bias's unit current at tt, 50.3 uA)
_unit_bias = {}
_unit_bias_lock = threading.Lock()


def unit_bias(d=None):
    """The stand-in's unit current as a SPICE value: the current sqc_bias gives at the corner,
    measured in this run (measure_unit_bias, once a process, in the run folder d or the bench's
    own); by hand at a crossing $SQC_IBIAS_UA overrides it (benches/crossings.py)."""
    if os.environ.get("SQC_IBIAS_UA") and not os.environ.get("SIGNOFF_CORNER"):
        return f"{float(os.environ['SQC_IBIAS_UA']):.4g}u"
    c = corner()
    corner_set(c)                    # a corner of the kit, or KeyError before any run
    with _unit_bias_lock:
        if c not in _unit_bias:
            _unit_bias[c] = measure_unit_bias(d)
    return f"{_unit_bias[c] * 1e6:.4g}u"


def measure_unit_bias(d=None):
    """The unit current (A) of sqc_bgr into sqc_bias at the corner, from an operating point in
    sub-folder unit_bias of run folder d (default: the running bench's own, run_dir of its script's
    name): a unit nfet (w=4 l=0.5) on vbn with its drain held at vbn, a copy of the bias cell's
    diode, as benches/bias.py probes it.  The bench's netlist must hold sqc_bgr and sqc_bias.  A
    point with the cell not started (under 10 % of the convention's 50 uA) is an error."""
    if d is None:
        d = run_dir(Path(sys.argv[0]).stem or "unit_bias")
    s = subdir(d, "unit_bias")
    (s / "bench_header.spice").write_text(f".include {header(s)}\n")
    deck = "\n".join([
        f"* the unit current of sqc_bgr into sqc_bias, corner {corner()}",
        ".include bench_header.spice", f".include {netlist(s, ['sqc_bgr', 'sqc_bias'])}",
        f"Vdd vdd 0 {vdd()}",
        "Xg vbg vdd 0 sqc_bgr", "Xb vbg vbn vbp vdd 0 sqc_bias",
        "Etn tn 0 vbn 0 1", "Vtn tn tnd 0", "XTn tnd vbn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5",
        ".control", "op", "let iunit = i(vtn)", "print iunit v(vbn) v(vbg)", ".endc", ".end"]) + "\n"
    v = values(ngspice(s, "unit_bias.sp", deck, timeout=300))
    if "iunit" not in v:
        raise RuntimeError("unit bias: the operating point printed no unit current")
    if v["iunit"] < 0.1 * UNIT_BIAS_UA * 1e-6:
        raise RuntimeError(f"unit bias: the bias cell did not start in the operating point ({v['iunit'] * 1e6:.3g} uA)")
    return v["iunit"]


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
EXTRACTED = ROOT / "build" / "extracted"   # `signoff extract` writes CELL.spice here
LAYOUT = ROOT / "layout"                   # a drawn cell's script: layout/CELL.tcl
_told = set()


def cell_source(c, schematic=False):
    """The file a leaf cell comes from by hand (no $SIGNOFF_NETLIST): its extraction,
    build/extracted/CELL.spice, when that file is newer than both the schematic spice/CELL.spice
    and the layout script layout/CELL.tcl (an extraction older than either is stale and is not
    used); otherwise the schematic. schematic=True, or SQC_SCHEMATIC=1 in the environment, takes
    the schematic whatever is built."""
    sch = ROOT / "spice" / f"{c}.spice"
    ext = EXTRACTED / f"{c}.spice"
    if schematic or os.environ.get("SQC_SCHEMATIC") == "1" or not ext.exists():
        return sch, "schematic"
    newer = [f for f in (sch, LAYOUT / f"{c}.tcl") if f.exists() and f.stat().st_mtime >= ext.stat().st_mtime]
    if newer:
        return sch, f"schematic (the extraction is older than {', '.join(_rel(f) for f in newer)})"
    return ext, "extraction"


def _rel(f):
    f = Path(f)
    return str(f.relative_to(ROOT)) if f.is_relative_to(ROOT) else str(f)


def _tell(c, what):
    """One comment line a process on stderr: which netlist a drawn cell came from."""
    if (c, what) not in _told:
        _told.add((c, what))
        print(f"# netlist {c}: {what}", file=sys.stderr)


# An extraction gives each finger of a multi-finger device, and each unit of an arrayed one, as a
# device of its own (4-5 times the schematic's device count in sqc_qvco_core, and 8 times its
# transient time). Devices of one kind in parallel, with the same terminals and sizes, are one
# device with m (the kit's subcircuits multiply by m); a MOS finger whose drain and source come
# swapped is the same device (the kit's 1.8 V models are symmetric) with ad/as and pd/ps swapped.
# Fingers that differ only in their diffusion (the outer fingers of a row have their own source or
# drain, the inner ones share theirs) are one device too, with the m-weighted mean of ad, as, pd
# and ps: m multiplies them back to the fingers' total junction area and perimeter, so the
# junction charge is the sum of the fingers', and w and l (which pick the model's bin) are
# unchanged. Tuning points at band 8 moved by under 1 ppm against the equal-diffusion merge, and
# the run took 22 % less CPU (design note: the extraction's CPU time). The merged line carries
# mult, the sum of its fingers' own: the kit's subcircuits draw one mismatch sample an instance
# and scale its sigma by 1/sqrt(area * mult), so m alone would give m fingers one finger's sigma
# (design note: mismatch of devices written with m).
_SWAP = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd", "nrd": "nrs", "nrs": "nrd"}
_DIFF = ("ad", "as", "pd", "ps")


def merge_parallel(text, cells):
    """The netlist text with the parallel devices of the subcircuits named in `cells` merged into
    one line with m: devices with the same model, terminals and parameters, junction areas and
    perimeters aside (averaged, weighted by m); capacitors, other elements, comments and other
    subcircuits kept as they are."""
    lines = []
    for raw in text.splitlines():                      # join continuation lines
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    out, group, order, inside = [], {}, [], False
    cells = {c.lower() for c in cells}

    def flush():
        for key in order:
            name, nodes, model, fixed, parts = group[key]
            m = sum(mi for mi, _, _ in parts)
            mult = sum(ui for _, _, ui in parts)
            diff = {k: sum(mi * float(d[k]) for mi, d, _ in parts) / m
                    for k in _DIFF if all(k in d for _, d, _ in parts)}
            params = sorted(list(fixed) + [(k, f"{v:.6g}") for k, v in diff.items()])
            ps = " ".join(f"{k}={v}" for k, v in params)
            ps += (f" mult={mult:g}" if mult != 1 else "") + (f" m={m:g}" if m != 1 else "")
            out.append(f"{name} {' '.join(nodes)} {model} {ps}".rstrip())
        group.clear()
        order.clear()

    for line in lines:
        tok = line.split()
        if tok and tok[0].lower() == ".subckt":
            inside = len(tok) > 1 and tok[1].lower() in cells
        if not inside or not tok or tok[0][0] not in "xX" or ";" in line:
            if tok and tok[0].lower() == ".ends":
                flush()
                inside = False
            out.append(line)
            continue
        nodes = [t for t in tok[1:] if "=" not in t]
        model = nodes.pop()
        kv = [t.split("=", 1) for t in tok[1:] if "=" in t]
        params = {k.lower(): v for k, v in kv}
        m = float(params.pop("m", "1"))
        mult = float(params.pop("mult", m))
        if len(nodes) == 4 and ("fet" in model.lower()) and nodes[0] > nodes[2]:
            nodes = [nodes[2], nodes[1], nodes[0], nodes[3]]
            params = {_SWAP.get(k, k): v for k, v in params.items()}
        diff = {k: params.pop(k) for k in _DIFF if k in params} if "fet" in model.lower() else {}
        fixed = tuple(sorted(params.items()))
        key = (model.lower(), tuple(n.lower() for n in nodes), fixed, tuple(sorted(diff)))
        if key in group:
            group[key][4].append((m, diff, mult))
        else:
            group[key] = [tok[0], nodes, model, fixed, [(m, diff, mult)]]
            order.append(key)
    flush()
    return "\n".join(out) + "\n"


def netlist(d, cells, schematic=False):
    """Path of a file holding the cells' subcircuits, for `.include`.
    Under signoff the leaf cells come from $SIGNOFF_NETLIST (the bench's listed cells, as the
    sign-off run has them, extracted where drawn); the parents (sqc_qvco, sqc_divider, sqc_top)
    are the project's own files, never listed.  A leaf that the bench does not list is an error.
    By hand each leaf comes from cell_source (its extraction where one is built and fresh).
    The file opens with a comment line a drawn cell saying which netlist it holds."""
    p = Path(d) / "bench_cells.spice"          # never the sign-off run's own cells.spice
    text, have, notes, drawn = "", set(), [], []
    if os.environ.get("SIGNOFF_NETLIST") and not schematic:
        sn = Path(os.environ["SIGNOFF_NETLIST"])
        st = sn.read_text()
        have = {m.group(1).lower() for m in re.finditer(r"^\s*\.subckt\s+(\S+)", st, re.M | re.I)}
        drawn = [c for c in cells if c.lower() in have and (LAYOUT / f"{c}.tcl").exists()]
        for c in drawn:
            kind = "extraction" if re.search(rf"^\*\s*{re.escape(c)}, extracted", st, re.M | re.I) else "schematic"
            what = f"{kind}, the sign-off run's {sn}"
            notes.append(f"* netlist {c}: {what}; parallel devices merged (sqc_env.merge_parallel)")
            _tell(c, what)
        # the drawn cells' parallel fingers merged: the file's text itself, not an include
        text = (merge_parallel(st, drawn) if drawn else f".include {sn}") + "\n"
    for c in cells:
        if c.lower() in have:
            continue
        if have and c not in PARENTS:
            raise RuntimeError(f"cell {c} is not in the bench's cell list")
        src, what = (ROOT / "spice" / f"{c}.spice", "schematic") if c in PARENTS else cell_source(c, schematic)
        body = src.read_text()
        if what == "extraction":
            body = merge_parallel(body, [c])
        if c not in PARENTS and (LAYOUT / f"{c}.tcl").exists() or what == "extraction":
            notes.append(f"* netlist {c}: {what}, {_rel(src)}"
                         + ("; parallel devices merged (sqc_env.merge_parallel)" if what == "extraction" else ""))
            _tell(c, f"{what}, {_rel(src)}")
        text += body + "\n"
    p.write_text("".join(n + "\n" for n in notes) + text)
    return p


# ---------------------------------------------------------------- the machine's cores
# `signoff run` starts benches side by side and a bench may start several ngspice runs at once
# (qvco_lib.run_parallel): unchecked, the CI ran 15-17 ngspice processes on 8 cores, and in the CI
# rehearsal of 84990b3 the longest single run met its time-out. So every ngspice start takes a slot first: one of N files (N = core_count()) in a
# folder every bench of the machine shares (slot_dir()), held by an exclusive flock for as long as
# the run lasts. The kernel drops a flock when its holder's file is closed or its process dies, so
# a slot frees itself on a time-out, an exception or a crash alike. Waiters queue as ticket files
# in slot_dir()/queue, each flocked by its waiter (a ticket whose lock can be taken is a dead
# waiter's, and is removed); the ticket's name sorts by priority (highest first), then by the time
# it was written, and only the queue's head takes a free slot: a free slot goes to the waiting run
# of highest priority, then the oldest. Waiting is no failure and counts in no time-out of ours.
SLOT_POLL_S = 0.1       # how often a waiter looks at the queue and the slots
SLOT_POLL_FRONT_S = 0.01  # the same for the first N in the queue: a slot passes on in ~10 ms
PRIORITY_MAX = 999


def core_count():
    """The slots: the machine's cores (os.cpu_count), or $SQC_CORES where it is lower."""
    n = os.cpu_count() or 1
    if os.environ.get("SQC_CORES"):
        n = min(n, int(os.environ["SQC_CORES"]))
    if n < 1:
        raise ValueError(f"SQC_CORES={os.environ['SQC_CORES']}: no slot to run in")
    return n


def slot_dir():
    """The folder of the slots and their queue: $SQC_SLOTS, else /tmp/sqc-slots-<uid> (outside
    the repository: every clone and every bench of the machine shares it)."""
    d = Path(os.environ.get("SQC_SLOTS") or f"/tmp/sqc-slots-{os.getuid()}")
    (d / "queue").mkdir(parents=True, exist_ok=True)
    return d


def _try_lock(path, create=True):
    """An fd holding an exclusive flock on path (created if missing and create), or None where
    another holder has it. Without create, a missing file raises FileNotFoundError."""
    fd = os.open(path, os.O_RDWR | (os.O_CREAT if create else 0), 0o644)
    try:
        fcntl.flock(fd, fcntl.LOCK_EX | fcntl.LOCK_NB)
        return fd
    except BlockingIOError:
        os.close(fd)
        return None


def _queue_ahead(q, mine):
    """How many live tickets stand before ticket `mine` in queue folder q (dead waiters' tickets
    on the way removed)."""
    ahead = 0
    for name in sorted(n for n in os.listdir(q) if not n.startswith(".")):
        if name >= mine:
            break
        try:
            fd = _try_lock(q / name, create=False)
        except FileNotFoundError:        # its waiter took a slot and removed it since the listing
            continue
        if fd is None:                   # its waiter holds it: live
            ahead += 1
            continue
        try:                             # nobody holds it: its waiter died; remove it
            (q / name).unlink(missing_ok=True)
        finally:
            os.close(fd)
    return ahead


Slot = collections.namedtuple("Slot", "waited fds")


@contextlib.contextmanager
def cpu_slot(priority=0, count=1, what="a run"):
    """Hold `count` of the machine's core_count() slots for the body of a with-statement (an
    ngspice run, or another heavy process): wait in the machine's queue, `priority` (0 to
    PRIORITY_MAX, higher first; the longest runs name one) then age, and take free slots at the
    queue's head. Yields a Slot: the seconds waited, and the slots' locked file descriptors (pass
    them to the process that runs, subprocess pass_fds: the slot is then held until both it and
    this process are gone). Says on stderr when the wait was over a second."""
    if not 0 <= int(priority) <= PRIORITY_MAX:
        raise ValueError(f"slot priority {priority} outside 0..{PRIORITY_MAX}")
    n = core_count()
    if not 1 <= count <= n:
        raise ValueError(f"{count} slots asked for, {n} on the machine")
    d = slot_dir()
    q = d / "queue"
    t0 = time.time()
    name = f"{PRIORITY_MAX - int(priority):04d}-{time.time_ns():020d}-{os.getpid()}-{threading.get_ident()}"
    tmp = q / ("." + name)
    ticket = os.open(tmp, os.O_RDWR | os.O_CREAT, 0o644)
    fcntl.flock(ticket, fcntl.LOCK_EX)   # locked before it is seen under its own name
    os.rename(tmp, q / name)
    held = []
    try:
        while True:
            ahead = _queue_ahead(q, name)
            if ahead == 0:
                for k in range(n):
                    if len(held) == count:
                        break
                    fd = _try_lock(d / f"slot{k}")   # fails on a slot this request holds too
                    if fd is not None:
                        held.append(fd)
                if len(held) == count:
                    break
            time.sleep(SLOT_POLL_FRONT_S if ahead < n else SLOT_POLL_S)
    except BaseException:
        for fd in held:
            os.close(fd)
        raise
    finally:
        (q / name).unlink(missing_ok=True)
        os.close(ticket)
    waited = time.time() - t0
    if waited > 1.0:
        print(f"# slot: {what} waited {waited:.1f} s for {count} of {n} cores (priority {priority})",
              file=sys.stderr)
    try:
        yield Slot(waited, tuple(held))
    finally:
        for fd in held:
            os.close(fd)


def cpu_s():
    """CPU seconds of this bench so far: its own process and every child it has waited for
    (ngspice runs, tools), user and system: the figure cpu_s every bench prints."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    ch = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + ch.ru_utime + ch.ru_stime


def ngspice(d, deck_name, text, timeout=1800, priority=0):
    """Write a deck into folder d, take a core (cpu_slot, with priority), run ngspice in batch
    mode there, return its stdout. The time-out counts the run alone, not the wait for a core.
    A failed run (exit code, time-out, 'Error' in the log) raises: it is never a figure."""
    d = Path(d)
    (d / deck_name).write_text(text)
    try:
        with cpu_slot(priority, what=f"ngspice {deck_name}") as slot:
            p = subprocess.run(["ngspice", "-b", deck_name], cwd=d, capture_output=True, text=True, timeout=timeout,
                               pass_fds=slot.fds)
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


def plot_run():
    """The run that draws a plot, in one line for its title and its PNG's metadata (key
    'sqc-run', read by doc/gen_datasheet.py): the command, the commit (with '+ local changes'
    when tracked files outside doc/ differ from it: doc/ holds no input of a run, and a plot
    just drawn there is one), the date, the corner, and the netlist the drawn core came from
    (the sign-off run's, or cell_source's by hand)."""
    def git(*a):
        r = subprocess.run(["git", *a], cwd=ROOT, capture_output=True, text=True)
        return r.stdout.strip() if r.returncode == 0 else ""
    rev = git("rev-parse", "--short", "HEAD") or "no commit"
    if subprocess.run(["git", "diff", "--quiet", "HEAD", "--", ".", ":(exclude)doc"], cwd=ROOT).returncode != 0:
        rev += " + local changes"
    if os.environ.get("SIGNOFF_NETLIST"):
        core = "the sign-off run's netlist"
    else:
        core = cell_source("sqc_qvco_core")[1].split(" ")[0]
    date = subprocess.run(["date", "+%Y-%m-%d"], capture_output=True, text=True).stdout.strip()
    cmd = " ".join(["python3", _rel(sys.argv[0]), *sys.argv[1:]])
    return f"{cmd}, corner {corner()}, core {core}, commit {rev}, {date}"


def plot_title(head, width=90):
    """A plot's title: head, then its run (plot_run) wrapped to lines of width characters."""
    import textwrap
    return "\n".join([head] + textwrap.wrap(plot_run(), width))


def save_plot(fig, png):
    """Write a figure as PNG with its run (plot_run) in the metadata."""
    fig.savefig(png, metadata={"sqc-run": plot_run()})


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


def run_deck(d, name, cells=None, timeout=1800, out=None, extra="", priority=0, **params):
    """Copy benches/<name>.sp into folder d (as `out`, default <name>.sp) with the given
    parameters, add `extra` deck lines before .end (a driver's own measures or sources), write
    the includes when `cells` is given, run it (ngspice, with its slot's priority), return its
    log."""
    d = Path(d)
    if cells is not None:
        write_includes(d, cells)
    text = set_params((BENCH_DIR / f"{name}.sp").read_text(), params)
    if extra:
        text = re.sub(r"(?im)^\.end\s*$", extra.rstrip() + "\n.end", text, count=1)
    return ngspice(d, out or f"{name}.sp", text, timeout, priority)
