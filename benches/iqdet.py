#!/usr/bin/env python3
# ==========================================================================
# iqdet.py: the I/Q detector's null with ideal sources, and its offset across the kit's mismatch
# ==========================================================================
import os
import re
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import sqc_env as env  # noqa: E402

F = 4.0e9
TSTEP = 1.25e-12     # 200 steps a cycle (phase)
T_DEC = 10e-9        # the decision read: clk rising edge at 10 ns
TSTOP = 10.6e-9
SWING = 0.55         # differential peak at the detector inputs
GRID0, GRID1, STEP = 80.0, 100.0, 0.25
MM_STEP = 0.125      # the mismatch samples' flips: an offset of half their difference, to 1/16 deg
COARSE = [80.0, 88.0, 92.0, 100.0]
# Device groups of sqc_iqdet by instance name, for the designer's study of where the offset after
# the multiplier comes from (--mm-keep): every device outside the kept groups gets mult=1e12, which
# the kit's models use only to scale the mismatch draw (sigma / sqrt(w l mult)); the draws are made
# in the same order, so a seed gives the kept devices the same values as in the full sample.
GROUPS = {"load": r"XRL", "filter": r"XRF|XCF|XCL", "comp": r"XMC", "pre": r"XMP|XRP",
          "mult": r"XM[12][a-h]", "quad": r"XM[12][e-h]", "lower": r"XM[12][a-d]", "tail": r"XMT",
          "chop": r"XMS|XMI", "bias": r"XRb|XCb|XR[iq]|XC[iq]", "latch": r"XMV|XMN"}


def deck(hdr, cells, p, order, chop, name):
    vdd = env.vdd()
    cm = vdd - 0.37
    a = SWING / 4
    ph = -order * p * 3.141592653589793 / 180.0
    return f"""* iqdet bench: {name}, phase {p} deg, order {order}, chop {chop}
.include {hdr}
.include {cells}
.options method=trap
Vdd vdd 0 {vdd}
{env.bias_standin()}
{env.quad_sources(cm, a, f"{ph:.12f}")}
Vchop chop 0 {vdd * chop}
Vclk clk 0 PULSE(0 {vdd} 2n 20p 20p 3.98n 8n)
X1 ip in qp qn chop clk dec vbn vdd 0 sqc_iqdet
Cdec dec 0 5f
.tran {TSTEP} {TSTOP} 0 {TSTEP}
.control
run
meas tran dec_v find v(dec) at={T_DEC + 0.5e-9}
let vdiff = v(x1.cp) - v(x1.cn)
meas tran avg_v find vdiff at={T_DEC - 0.01e-9}
meas tran idd avg i(Vdd) from=2n to={T_DEC}
print dec_v avg_v idd
.endc
.end
"""


class Search:
    def __init__(self, d, hdr, cells, order, chop, tag):
        self.d, self.hdr, self.cells, self.order, self.chop, self.tag = d, hdr, cells, order, chop, tag
        self.dec, self.avg, self.idd = {}, {}, []

    def eval(self, p):
        if p in self.dec:
            return self.dec[p]
        name = f"{self.tag}_o{'lag' if self.order > 0 else 'lead'}_c{self.chop}_p{p:.3f}"
        log = env.ngspice(self.d, name + ".sp", deck(self.hdr, self.cells, p, self.order, self.chop, name))
        v = env.values(log)
        for k in ("dec_v", "avg_v", "idd"):
            if k not in v:
                raise RuntimeError(f"{name}: {k} not measured")
        vd = env.vdd()
        if 0.2 * vd < v["dec_v"] < 0.8 * vd:
            raise RuntimeError(f"{name}: dec at {v['dec_v']:.3f} V is not a logic level")
        self.dec[p] = 1 if v["dec_v"] > 0.5 * vd else 0
        self.avg[p] = v["avg_v"]
        self.idd.append(v["idd"])
        return self.dec[p]

    def flip(self, step=STEP):
        c = [self.eval(p) for p in COARSE]
        changes = [k for k in range(3) if c[k] != c[k + 1]]
        if len(changes) != 1:
            raise RuntimeError(f"{self.tag} order {self.order} chop {self.chop}: decisions {c} at {COARSE}, "
                               "not one flip in the sweep")
        lo, hi = COARSE[changes[0]], COARSE[changes[0] + 1]
        dlo = c[changes[0]]
        while hi - lo > step + 1e-9:
            mid = lo + step * round((hi - lo) / step / 2)
            if self.eval(mid) == dlo:
                lo = mid
            else:
                hi = mid
        return 0.5 * (lo + hi)


def run_pair(d, hdr, cells, order, tag, step=STEP):
    """Both chop phases for one order, two ngspice processes at a time."""
    ss = [Search(d, hdr, cells, order, c, tag) for c in (0, 1)]
    with ThreadPoolExecutor(max_workers=int(os.environ.get("SQC_WORKERS", "2"))) as ex:
        f = list(ex.map(lambda s: s.flip(step), ss))
    return ss, f


def keep_only(cells, groups):
    """A copy of the cells' file in which sqc_iqdet's devices outside `groups` draw no mismatch."""
    pat = re.compile("|".join(GROUPS[g] for g in groups))
    out, inside = [], False
    for line in Path(cells).read_text().splitlines():
        if re.match(r"\s*\.subckt\s+sqc_iqdet\b", line, re.I):
            inside = True
        elif re.match(r"\s*\.ends", line, re.I):
            inside = False
        elif inside and re.match(r"X\w+", line) and not pat.match(line.split()[0]):
            body, _, comment = line.partition(";")
            body = re.sub(r"\s+mult=\S+", "", body).rstrip()
            line = f"{body} mult=1e12" + (f" ;{comment}" if comment else "")
        out.append(line)
    p = Path(cells).with_name("bench_cells_keep_" + "_".join(groups) + ".spice")
    p.write_text("\n".join(out) + "\n")
    return p


def stats(offs):
    """Mean, sample standard deviation and the 3-sigma bound |mean| + 3 sigma of the offsets."""
    n = len(offs)
    mean = sum(offs) / n
    sd = (sum((x - mean) ** 2 for x in offs) / (n - 1)) ** 0.5 if n > 1 else float("nan")
    return mean, sd, abs(mean) + 3 * sd


def arg(name, default=None):
    return sys.argv[sys.argv.index(name) + 1] if name in sys.argv else default


def mismatch(d, cells, out):
    """The mismatch mode: N samples (seeds first..first+N-1, the kit's mismatch switch on in the
    corner's own header), Q lagging, the flip in each chop phase to MM_STEP; each sample's null
    (the midpoint) and its offset after the multiplier (half the flips' difference), then the
    offsets' mean, sigma and 3-sigma bound. The nominal flips are not run with --mm-alone."""
    n = int(arg("--mm", "3"))
    first = int(arg("--mm-first", "1"))
    keep = arg("--mm-keep")
    if keep:
        groups = keep.split(",")
        bad = [g for g in groups if g not in GROUPS]
        if bad:
            raise RuntimeError(f"--mm-keep: no device group {bad}; groups are {sorted(GROUPS)}")
        cells = keep_only(cells, groups)
        print(f"# mismatch kept only in: {', '.join(groups)}", file=sys.stderr)
    worst, offs = 0.0, []
    for seed in range(first, first + n):
        hs = env.header(d, seed=seed)
        ss, f = run_pair(d, hs, cells, 1, f"mm{seed}" + (f"k{keep.replace(',', '')}" if keep else ""), MM_STEP)
        m = 0.5 * (f[0] + f[1]) - 90
        out[f"mm{seed}_flip_c0_deg"] = f[0]
        out[f"mm{seed}_flip_c1_deg"] = f[1]
        out[f"mm{seed}_mid_err_deg"] = m
        out[f"mm{seed}_offset_deg"] = 0.5 * (f[0] - f[1])
        offs.append(0.5 * (f[0] - f[1]))
        worst = m if abs(m) > abs(worst) else worst
        print(f"# seed {seed}: flips {f[0]:.3f} / {f[1]:.3f} deg, offset {offs[-1]:+.3f} deg", file=sys.stderr, flush=True)
    out["mm_mid_err_deg"] = worst
    out["mm_n"] = n
    mean, sd, bound = stats(offs)
    out["mm_offset_mean_deg"] = mean
    out["mm_offset_sigma_deg"] = sd
    out["mm_offset_3sigma_deg"] = bound
    out["mm_offset_max_deg"] = max(offs, key=abs)


def full_sweep(d, hdr, cells, workers=4):
    """The stepped sweep of design review R3: every 0.25 deg from 80 to 100 deg, both orders,
    both chop phases, ideal devices.  Each (order, chop) must flip exactly once; prints where,
    so the bisection's flips can be compared with it."""
    grid = [GRID0 + STEP * k for k in range(int(round((GRID1 - GRID0) / STEP)) + 1)]
    out = {}
    for order, oname in ((1, "lag"), (-1, "lead")):
        for chop in (0, 1):
            srch = Search(d, hdr, cells, order, chop, "sweep")
            with ThreadPoolExecutor(max_workers=workers) as ex:
                dec = list(ex.map(srch.eval, grid))
            changes = [k for k in range(len(grid) - 1) if dec[k] != dec[k + 1]]
            out[f"sweep_changes_{oname}_c{chop}"] = len(changes)
            if len(changes) != 1:
                raise RuntimeError(f"sweep {oname} chop {chop}: {len(changes)} decision changes over the grid")
            out[f"sweep_flip_{oname}_c{chop}_deg"] = 0.5 * (grid[changes[0]] + grid[changes[0] + 1])
        out[f"sweep_mid_{oname}_deg"] = 0.5 * (out[f"sweep_flip_{oname}_c0_deg"] + out[f"sweep_flip_{oname}_c1_deg"])
    return out



def report(out):
    """The bench's figures, one a line, then its CPU time (the decks it ran)."""
    for k, v in out.items():
        print(f"{k} = {v:.4f}")
    ru = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {ru.ru_utime + ru.ru_stime:.1f}")

def main():
    d = env.run_dir("iqdet")
    if "--sweep" in sys.argv:
        try:
            out = full_sweep(d, env.header(d), env.netlist(d, ["sqc_iqdet"]))
        except RuntimeError as e:
            env.fail(str(e))
        for k, v in out.items():
            print(f"{k} = {v:.4f}" if isinstance(v, float) else f"{k} = {v}")
        return
    cells = env.netlist(d, ["sqc_iqdet"])
    hdr = env.header(d)
    out = {}
    if "--mm-alone" in sys.argv:
        try:
            mismatch(d, cells, out)
        except RuntimeError as e:
            env.fail(str(e))
        report(out)
        return
    try:
        flips, mids, offs, powers = {}, {}, {}, []
        gain = None
        for order, oname in ((1, "lag"), (-1, "lead")):
            ss, f = run_pair(d, hdr, cells, order, "nom")
            for c in (0, 1):
                flips[(oname, c)] = f[c]
                out[f"flip_{oname}_c{c}_deg"] = f[c]
                powers += [-i * env.vdd() * 1e3 for i in ss[c].idd]
            mids[oname] = 0.5 * (f[0] + f[1])
            offs[oname] = 0.5 * (f[0] - f[1])
            out[f"mid_{oname}_deg"] = mids[oname]
            if oname == "lag":
                s0 = ss[0]
                for p in (88.0, 92.0):
                    s0.eval(p)
                gain = abs(s0.avg[92.0] - s0.avg[88.0]) / 4.0 * 1e3
        out["null_err_deg"] = max((m - 90 for m in mids.values()), key=abs)
        out["flip_err_deg"] = max((x - 90 for x in flips.values()), key=abs)
        out["offset_deg"] = max(offs.values(), key=abs)
        out["gain_mv_deg"] = gain
        out["power_mw"] = max(powers)
        mm_run = (env.corner() == "tt" or "--mm" in sys.argv) and not os.environ.get("SIGNOFF_HEADER")
        if mm_run:
            mismatch(d, cells, out)
    except RuntimeError as e:
        env.fail(str(e))
    report(out)


if __name__ == "__main__":
    main()
