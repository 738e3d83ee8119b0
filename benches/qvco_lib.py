# ==========================================================================
# qvco_lib.py: shared helpers of the benches that hold the QVCO
# ==========================================================================
import os
import re
import sys
import numpy as np
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import sqc_env as E  # noqa: E402

ROOT = E.ROOT
LEAVES = ["sqc_coil", "sqc_vref", "sqc_varactor", "sqc_tail_bank", "sqc_trim_coarse", "sqc_idac", "sqc_qvco_core"]
CELLS = LEAVES + ["sqc_qvco"]
PORTS = "ip in qp qn vc b3 b2 b1 b0 tb3 tb2 tb1 tb0 c3 c2 c1 c0 t5 t4 t3 t2 t1 t0 a4 a3 a2 a1 a0 vbn vdd vss"
CLOAD = 25e-15          # per tank node: the buffer's and the rotation-sense flip-flop's inputs
TRIM_MID = 32           # the fine trim code at which the two tanks are nominally equal
COARSE_MID = 8          # the coarse trim code held where nothing searches it (reset code {8, 32})
MAP_FILE = ROOT / "spice" / "sqc_tail_map.txt"
# The amplitude code (sqc_idac: 24 + 2 x code units of the bias cell's unit current) that the
# logic's amplitude step reaches at each corner on transistors: the logic's binary search
# (sqc_amp_cal) over sqc_pkdet's readings on the tanks at band 8, mid-window (osc.py --pk-search;
# the osc bench's row amplitude_code_largest reads the detector again at the code and the next).
AMP_CODE = {"tt": 9, "ss": 17, "ff": 4, "ss_cold": 5, "ff_hot": 11, "ff_rchigh": 10, "ss_rclow": 8}
STRESS_TARGET = 1.90   # the plan's margin under the 1.95 V rating (design review T2)


def amp_code(c=None):
    """The corner's amplitude code (AMP_CODE); $SQC_AMP overrides it (a bench's own search)."""
    if os.environ.get("SQC_AMP"):
        return int(os.environ["SQC_AMP"])
    return AMP_CODE[c or E.corner()]


def tail_map(path=MAP_FILE):
    """The fixed map: list of 16 tail codes indexed by the main band code."""
    m = {}
    for line in Path(path).read_text().splitlines():
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        a, b = (int(x) for x in line.split())
        if a in m:
            raise ValueError(f"{path}: main code {a} given twice")
        m[a] = b
    if sorted(m) != list(range(16)) or not all(0 <= v <= 15 for v in m.values()):
        raise ValueError(f"{path}: the tail map needs 16 entries 0..15 -> 0..15")
    return [m[k] for k in range(16)]


def code_sources(pre, value, nbits, v, node_pre):
    """Ideal CMOS-level sources for a code's bits: nodes <node_pre><k>."""
    return "\n".join(f"V{pre}{k} {node_pre}{k} 0 {v if (value >> k) & 1 else 0}" for k in range(nbits))


def qvco_block(vdd, band, tail=None, trim=TRIM_MID, vc=None, inst="XQ", vss="0", loads=True, amp=None,
               coarse=COARSE_MID):
    """Deck text for one sqc_qvco with codes, the vbn stand-in and the tank loads.
    Nodes: ip in qp qn vc vdd (vdd and vc are driven by the caller unless vc is a number)."""
    if tail is None:
        tail = tail_map()[band]
    if amp is None:
        amp = amp_code()
    s = [f"* sqc_qvco, band {band}, tail {tail}, trim {coarse}/{trim}, amplitude {amp}",
         code_sources("b", band, 4, vdd, "b"),
         code_sources("tb", tail, 4, vdd, "tb"),
         code_sources("c", coarse, 4, vdd, "c"),
         code_sources("t", trim, 6, vdd, "t"),
         code_sources("a", amp, 5, vdd, "a"),
         "* stand-in for sqc_bias: its unit current at the corner (sqc_env.unit_bias) into the diode-connected unit nfet",
         f"Ibias 0 vbn {E.unit_bias()}",
         f"XMbias vbn vbn {vss} {vss} sky130_fd_pr__nfet_01v8 w=4 l=0.5",
         f"{inst} ip in qp qn vc b3 b2 b1 b0 tb3 tb2 tb1 tb0 c3 c2 c1 c0 t5 t4 t3 t2 t1 t0 a4 a3 a2 a1 a0 vbn vdd {vss} sqc_qvco"]
    if vc is not None:
        s.append(f"Vvc vc 0 {vc}")
    if loads:
        s += [f"Cload_{n} {n} {vss} {CLOAD:.3g}  ; buffer and rotation-sense inputs" for n in ("ip", "in", "qp", "qn")]
    return "\n".join(s) + "\n"


# Start in a chosen rotation sense. A tank's coil is a DC short, so an .ic line can only start a
# tank near its zero crossing (v = i_L R, i.e. 5 deg from it); it cannot set one tank at its peak
# and the other at its crossing. The start therefore is a kick: a current source across each main
# tank carries KICK_I through the coil in the operating point and steps to zero, I's at t = 0 and
# Q's a quarter period (T_KICK) later. Each tank then rings from its zero crossing with the coil's
# current, so Q starts a quarter period behind I ('lag': same sign) or ahead of it ('lead':
# opposite sign, i.e. a quarter period behind Ib). The coupling pulls the small error of T_KICK
# (62.5 ps = T/4 at 4 GHz; 53-71 ps over the bands and corners, +-15 deg) into quadrature.
# The sources are open circuits after T_KICK + 2 ps; a bench keeps them (harmless) or leaves them
# out with kick=False. "near" starts I and Q nearly in phase (both kicks at t = 0): the tail
# network must pull it into quadrature (the in-phase mode is rejected).
# Sense convention: Q's rising zero crossing a quarter period after I's = 'lag' (ph = 90).
KICK_I = 10e-3          # ~0.7 of the coil's steady-state peak current: the start is near full swing
T_KICK = 62.5e-12
IC = {"lag": (1, T_KICK), "lead": (-1, T_KICK), "near": (1, 0.0)}


def ic_line(sense, inst="xq", tanks=("ip", "in", "qp", "qn"), kick=True):
    """Deck lines that start a sqc_qvco instance in rotation sense `sense`: the two kick sources
    across the tanks `tanks` (ip in qp qn as the deck names them). No .ic: a node held by .ic
    would take the kick's current away from the coil. `inst` is kept for the callers; the start
    needs no node inside the instance. Tank nodes inside a hierarchy are named as ngspice
    flattens them (a top-level source reaches them), e.g. tanks=("xtop.tip", "xtop.tin",
    "xtop.tqp", "xtop.tqn")."""
    sq, tq = IC[sense]
    ip, in_, qp, qn = tanks
    lines = [f"* start of the oscillator in the '{sense}' sense (qvco_lib.ic_line)"]
    if kick:
        a, b = (in_, ip), ((qn, qp) if sq > 0 else (qp, qn))
        lines += [f"Ikick_i {a[0]} {a[1]} pwl(0 {KICK_I:.4g} 2p 0)  ; start: I's coil current, released at t = 0",
                  f"Ikick_q {b[0]} {b[1]} pwl(0 {KICK_I:.4g} {tq:.4g} {KICK_I:.4g} {tq + 2e-12:.4g} 0)"
                  f"  ; start: Q's, released {tq * 1e12:.1f} ps later ('{sense}')"]
    return "\n".join(lines)


def freq_meas(tag, t_start, ncyc):
    """ngspice control lines: measure the frequency of v(ip)-v(in) over ncyc whole cycles
    from the first rising crossing after t_start, and the phase of Q against I there.
    Prints f_<tag> (Hz) and ph_<tag> (deg, Q's rising crossing after I's, as lag in
    0..360: ~90 when Q lags, ~270 when Q leads)."""
    return f"""let vi_{tag} = v(ip)-v(in)
let vq_{tag} = v(qp)-v(qn)
meas tran ta_{tag} when vi_{tag}=0 rise=1 td={t_start:.4g}
meas tran tb_{tag} when vi_{tag}=0 rise={ncyc + 1} td={t_start:.4g}
meas tran tq_{tag} when vq_{tag}=0 rise=1 td=$&ta_{tag}
let f_{tag} = {ncyc}/(tb_{tag}-ta_{tag})
let ph_{tag} = (tq_{tag}-ta_{tag})*f_{tag}*360
print f_{tag}
print ph_{tag}
"""


def open_coils(text):
    """Every sqc_coil instance with l -> 1 H and q scaled to keep its series resistance."""
    def si(x):
        mult = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "g": 1e9}
        m = re.match(r"^([-+0-9.eE]+)([a-zA-Z]?)", x)
        return float(m.group(1)) * mult.get(m.group(2).lower(), 1.0)

    out = []
    for line in text.splitlines():
        if re.match(r"^\s*X\S+\s.*\bsqc_coil\b", line):
            l = si(re.search(r"\bl=(\S+)", line).group(1))
            q = si(re.search(r"\bq=(\S+)", line).group(1))
            line = re.sub(r"\bl=\S+", "l=1", line)
            line = re.sub(r"\bq=\S+", f"q={q / l:.6g}", line)
        out.append(line)
    return "\n".join(out) + "\n"


def netlist_open_coils(d):
    """A cells file like sqc_env.netlist, but with the parent's coils opened at RF."""
    base = Path(E.netlist(d, CELLS)).read_text()
    p = Path(d) / "cells_open.spice"
    p.write_text(open_coils(base))
    return p


def max_workers(workers):
    """A bench's count of parallel ngspice runs, capped by $SQC_WORKERS where it is set."""
    return max(1, min(workers, int(os.environ.get("SQC_WORKERS", workers))))


def run_parallel(jobs, workers=2):
    """jobs: list of callables; runs them at most `workers` at a time (fewer where $SQC_WORKERS
    says so: a shared machine), returns their results."""
    with ThreadPoolExecutor(max_workers=max_workers(workers)) as ex:
        futs = [ex.submit(j) for j in jobs]
        return [f.result() for f in futs]


# Device stress (design review L2): every kit device inside sqc_qvco, with its terminals as
# ngspice names them once flattened under instance `inst`. The kit's 1.8 V devices are valid
# up to 1.95 V between any two terminals (SKY130 device details, 1.8V NMOS FET, operating
# voltages); MOS have d g s b, MIM capacitors their two plates, res_high_po its ends and body.
STRESS_LIMIT = 1.95
# Devices with a rating of their own, checked against it (figure stress_hv_v, not stress_v): the
# native nfet_03v3_nvt is a 3.3 V device (SKY130 device details, 3.3V native NMOS FET, operating
# voltages: 3.3 V between any two terminals).
RATED = {"sky130_fd_pr__nfet_03v3_nvt": 3.3}


def _expand_includes(text, depth=0):
    """The text with each `.include FILE` line replaced by that file's text (the sign-off run's
    cells come in through an include)."""
    out = []
    for line in text.splitlines():
        m = re.match(r"^\s*\.include\s+(\S+)", line, re.I)
        if m and depth < 4:
            out.append(_expand_includes(Path(m.group(1).strip("'\"")).read_text(), depth + 1))
        else:
            out.append(line)
    return "\n".join(out)


def _subckts(text):
    subs, cur = {}, None
    lines = []
    for raw in _expand_includes(text).splitlines():  # join continuation lines
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    for line in lines:
        s = line.split(";", 1)[0].strip()
        if not s or s.startswith("*"):
            continue
        tok = s.split()
        if tok[0].lower() == ".subckt":
            cur = tok[1].lower()
            subs[cur] = {"ports": [t.lower() for t in tok[2:] if "=" not in t], "body": []}
        elif tok[0].lower() == ".ends":
            cur = None
        elif cur is not None and tok[0][0] in "xX":
            nodes = [t.lower() for t in tok[1:] if "=" not in t]
            subs[cur]["body"].append((tok[0].lower(), nodes[:-1], nodes[-1]))
    return subs


def stress_devices(cells_text, top="sqc_qvco", inst="xq", port_map=None):
    """[(device path, [terminal node names], model)] of every kit device under the instance."""
    subs = _subckts(cells_text)
    out = []

    def walk(name, prefix, nmap):
        for dev, nodes, model in subs[name]["body"]:
            mapped = [nmap.get(n, f"{prefix}.{n}") for n in nodes]
            if model in subs:
                walk(model, f"{prefix}.{dev}", dict(zip(subs[model]["ports"], mapped)))
            elif model.startswith("sky130_fd_pr__"):
                out.append((f"{prefix}.{dev}", mapped, model))

    ports = subs[top]["ports"]
    nmap = port_map or {p: p for p in ports}
    walk(top, inst, nmap)
    missing = {m for s in subs.values() for _, _, m in s["body"] if m.startswith("sqc_") and m not in subs}
    if missing:
        raise RuntimeError(f"stress: cells {sorted(missing)} not found in the netlist")
    return out


def pair_devices(devices, gate, ends, model):
    """Of stress_devices' list, the MOS devices of kit model `model` whose gate is node `gate`
    and whose drain and source are the two nodes `ends`, either way round: one drawn device's
    fingers, found by their terminals, since extraction renames and splits devices."""
    ends = set(ends)
    return [p for p, n, m in devices if m == model and len(n) == 4 and n[1] == gate and {n[0], n[2]} == ends]


def gm_expr(paths, model):
    """ngspice expression: the sum of gm over the devices at `paths` (instances of the kit's
    subcircuit `model`, whose own device is m<model>)."""
    if not paths:
        raise RuntimeError(f"no {model} devices found for a gm sum")
    return " + ".join(f"@m.{p}.m{model}[gm]" for p in paths)


def stress_worst(devices, t, wave):
    """Worst terminal-pair voltage over the samples: (volts, device, pair). `wave` maps a node
    name to its samples ('0' is ground)."""
    worst = (0.0, "", "")
    for dev, nodes, _ in devices:
        vs = [(n, np.zeros_like(t) if n in ("0", "gnd") else wave[n]) for n in dict.fromkeys(nodes)]
        for i in range(len(vs)):
            for j in range(i + 1, len(vs)):
                m = float(np.max(np.abs(vs[i][1] - vs[j][1])))
                if m > worst[0]:
                    worst = (m, dev, f"{vs[i][0]}-{vs[j][0]}")
    return worst


def body_forward(devices, t, wave):
    """Worst forward bias of a MOS body against its source or drain over the samples (design
    review S1): (volts, device, pair); an n body above its source, a p body below it."""
    worst = (0.0, "", "")
    z = np.zeros_like(t)
    for dev, nodes, model in devices:
        if len(nodes) != 4 or "fet" not in model:
            continue
        sgn = 1.0 if "nfet" in model else -1.0
        vb = z if nodes[3] in ("0", "gnd") else wave[nodes[3]]
        for k in (0, 2):
            vx = z if nodes[k] in ("0", "gnd") else wave[nodes[k]]
            f = float(np.max(sgn * (vb - vx)))
            if f > worst[0]:
                worst = (f, dev, f"{nodes[3]}-{nodes[k]}")
    return worst


def stress_split(devices):
    """(devices held to STRESS_LIMIT, devices with a rating of their own in RATED)."""
    return [d for d in devices if d[2] not in RATED], [d for d in devices if d[2] in RATED]


def scale_tail_coils(text, s):
    """The parent's text with both tail coils' inductance times s (same Q): a detuning of the
    tail tanks by 1/sqrt(s) in frequency, for the window over which quadrature holds."""
    out = []
    for line in text.splitlines():
        m = re.match(r"^(Xlt[np]\s.*\bl=)([0-9.]+)n\b(.*)$", line)
        if m:
            line = f"{m.group(1)}{float(m.group(2)) * s:.5g}n{m.group(3)}"
        out.append(line)
    return "\n".join(out) + "\n"


def seeded_noise(seed, amp, t_end, dt, share):
    """Deck lines: a balanced start with small seeded noise, no kick. One seeded sequence of
    current steps (amp rms, every dt until t_end, then 0) drives both main tanks alike, so the
    start is in phase; an independent sequence of `share` times that size on each tank breaks
    the symmetry as real noise would."""
    rng = np.random.default_rng(seed)
    n = int(round(t_end / dt))
    common, a, b = rng.standard_normal(n), rng.standard_normal(n), rng.standard_normal(n)
    t = np.arange(n) * dt

    def pwl(x):
        pts = " ".join(f"{tt:.5g} {amp * v:.4g}" for tt, v in zip(t, x))
        return f"pwl({pts} {t_end:.5g} 0)"

    return "\n".join([f"* balanced start: seeded noise (seed {seed}, {amp * 1e6:.0f} uA rms, {share:g} independent)",
                      f"Inz_i in ip {pwl(common + share * a)}",
                      f"Inz_q qn qp {pwl(common + share * b)}"])
