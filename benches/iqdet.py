#!/usr/bin/env python3
# ==========================================================================
# iqdet.py: the I/Q detector's null with ideal sources
# ==========================================================================
import os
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
COARSE = [80.0, 88.0, 92.0, 100.0]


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
        name = f"{self.tag}_o{'lag' if self.order > 0 else 'lead'}_c{self.chop}_p{p:.2f}"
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

    def flip(self):
        c = [self.eval(p) for p in COARSE]
        changes = [k for k in range(3) if c[k] != c[k + 1]]
        if len(changes) != 1:
            raise RuntimeError(f"{self.tag} order {self.order} chop {self.chop}: decisions {c} at {COARSE}, "
                               "not one flip in the sweep")
        lo, hi = COARSE[changes[0]], COARSE[changes[0] + 1]
        dlo = c[changes[0]]
        while hi - lo > STEP + 1e-9:
            mid = lo + STEP * round((hi - lo) / STEP / 2)
            if self.eval(mid) == dlo:
                lo = mid
            else:
                hi = mid
        return 0.5 * (lo + hi)


def run_pair(d, hdr, cells, order, tag):
    """Both chop phases for one order, two ngspice processes at a time."""
    ss = [Search(d, hdr, cells, order, c, tag) for c in (0, 1)]
    with ThreadPoolExecutor(max_workers=int(os.environ.get("SQC_WORKERS", "2"))) as ex:
        f = list(ex.map(lambda s: s.flip(), ss))
    return ss, f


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
        seeds = (1, 2, 3)
        if "--mm" in sys.argv:
            seeds = tuple(range(1, int(sys.argv[sys.argv.index("--mm") + 1]) + 1))
        mm_run = (env.corner() == "tt" or "--mm" in sys.argv) and not os.environ.get("SIGNOFF_HEADER")
        if mm_run:
            worst = 0.0
            for seed in seeds:
                hs = env.header(d, seed=seed)
                ss, f = run_pair(d, hs, cells, 1, f"mm{seed}")
                m = 0.5 * (f[0] + f[1]) - 90
                out[f"mm{seed}_flip_c0_deg"] = f[0]
                out[f"mm{seed}_flip_c1_deg"] = f[1]
                out[f"mm{seed}_mid_err_deg"] = m
                out[f"mm{seed}_offset_deg"] = 0.5 * (f[0] - f[1])
                worst = m if abs(m) > abs(worst) else worst
            out["mm_mid_err_deg"] = worst
    except RuntimeError as e:
        env.fail(str(e))
    for k, v in out.items():
        print(f"{k} = {v:.4f}")
    ru = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {ru.ru_utime + ru.ru_stime:.1f}")


if __name__ == "__main__":
    main()
