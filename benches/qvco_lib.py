"""Helpers for benches that hold the oscillator (sqc_qvco and its leaves).

- CELLS: the leaf cells and the parent, in the order a deck includes them.
- tail_map(): the 16-entry main-to-tail code map (spice/sqc_tail_map.txt).
- qvco_block(...): a sqc_qvco instance with its code sources, the bias stand-in and the
  named tank loads, as deck text.
- ic_line(sense): initial conditions that start the oscillator in one rotation sense.
- freq_meas(...)/freq_from(...): frequency from the differential zero crossings of ip-in over
  a window of whole cycles after start-up.
- open_coils(text): the parent's text with every coil's inductance made an open circuit at
  RF (1 H, same series resistance), so that an AC run at the operating point reads the
  capacitance on a node, the coils' shunt capacitance included.
- run_parallel(jobs): runs deck jobs two at a time (the project's limit per helper).
"""
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import sqc_env as E  # noqa: E402

ROOT = E.ROOT
LEAVES = ["sqc_coil", "sqc_varactor", "sqc_tail_bank", "sqc_qvco_core"]
CELLS = LEAVES + ["sqc_qvco"]
PORTS = "ip in qp qn vc b3 b2 b1 b0 tb3 tb2 tb1 tb0 t5 t4 t3 t2 t1 t0 vbn vdd vss"
CLOAD = 25e-15          # per tank node: the buffer's and the rotation-sense flip-flop's inputs
TRIM_MID = 32           # the trim code at which the two tanks are nominally equal
MAP_FILE = ROOT / "spice" / "sqc_tail_map.txt"


def tail_map(path=MAP_FILE):
    """The fixed map: list of 16 tail codes indexed by the main band code."""
    m = {}
    for line in Path(path).read_text().splitlines():
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        a, b = line.split()
        m[int(a)] = int(b)
    if sorted(m) != list(range(16)) or not all(0 <= v <= 15 for v in m.values()):
        raise ValueError(f"{path}: the tail map needs 16 entries 0..15 -> 0..15")
    return [m[k] for k in range(16)]


def code_sources(pre, value, nbits, v, node_pre):
    """Ideal CMOS-level sources for a code's bits: nodes <node_pre><k>."""
    return "\n".join(f"V{pre}{k} {node_pre}{k} 0 {v if (value >> k) & 1 else 0}" for k in range(nbits))


def qvco_block(vdd, band, tail=None, trim=TRIM_MID, vc=None, inst="XQ", vss="0", loads=True):
    """Deck text for one sqc_qvco with codes, the vbn stand-in and the tank loads.
    Nodes: ip in qp qn vc vdd (vdd and vc are driven by the caller unless vc is a number)."""
    if tail is None:
        tail = tail_map()[band]
    s = [f"* sqc_qvco, band {band}, tail {tail}, trim {trim}",
         code_sources("b", band, 4, vdd, "b"),
         code_sources("tb", tail, 4, vdd, "tb"),
         code_sources("t", trim, 6, vdd, "t"),
         "* stand-in for sqc_bias: 50 uA into the diode-connected unit nfet",
         "Ibias 0 vbn 50u",
         f"XMbias vbn vbn {vss} {vss} sky130_fd_pr__nfet_01v8 w=4 l=0.5",
         f"{inst} ip in qp qn vc b3 b2 b1 b0 tb3 tb2 tb1 tb0 t5 t4 t3 t2 t1 t0 vbn vdd {vss} sqc_qvco"]
    if vc is not None:
        s.append(f"Vvc vc 0 {vc}")
    if loads:
        s += [f"Cload_{n} {n} {vss} {CLOAD:.3g}  ; buffer and rotation-sense inputs" for n in ("ip", "in", "qp", "qn")]
    return "\n".join(s) + "\n"


# Initial conditions. The sense follows the phase of the n tails' 2 f_o swing at the start:
# cm1 above cm2 starts Q lagging I by 90 deg, cm1 below cm2 starts Q leading (I at its
# positive peak, Q at its crossing in both). "near" starts I and Q nearly in phase with quiet
# tails: the tail network must pull it into quadrature (the in-phase mode is rejected).
# Found by the osc bench's sense runs (settled within ~5 ns at tt).
IC = {
    "lag": ".ic v(ip)=1.3 v(in)=0.5 v(qp)=0.9 v(qn)=0.9 v({i}.cm1)=0.4 v({i}.cm2)=0",
    "lead": ".ic v(ip)=1.3 v(in)=0.5 v(qp)=0.9 v(qn)=0.9 v({i}.cm1)=0 v({i}.cm2)=0.4",
    "near": ".ic v(ip)=1.1 v(in)=0.7 v(qp)=1.05 v(qn)=0.75",
}


def ic_line(sense, inst="xq"):
    """.ic line for a sqc_qvco instance `inst` whose tanks are the deck's ip in qp qn."""
    return IC[sense].format(i=inst.lower())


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


def run_parallel(jobs, workers=2):
    """jobs: list of callables; runs them at most two at a time, returns their results."""
    with ThreadPoolExecutor(max_workers=workers) as ex:
        futs = [ex.submit(j) for j in jobs]
        return [f.result() for f in futs]
