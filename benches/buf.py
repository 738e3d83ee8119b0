#!/usr/bin/env python3
# ==========================================================================
# buf.py: the I and Q buffers with ideal quadrature sources
# ==========================================================================
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import sqc_env as env  # noqa: E402
import sqc_measure as sm  # noqa: E402

F = 4.0e9
T = 1.0 / F
TSTEP = T / 200          # 1.25 ps: phase and duty
TSTOP = 40 * T           # 10 ns
TMEAS = 16 * T           # measure over the last 24 cycles (AC coupling settled: 4 ns)
CL_OUT = 50e-15          # serialiser clock input and its wire (datasheet assumption)
CL_DET = 8e-15           # I/Q detector input stand-in
CL_DIV = 15e-15          # divider input (I) or its dummy (Q)

CASES = {
    "nom_lag": (0.9, 1.0, +1, 0),
    "nom_lead": (0.9, 1.0, -1, 1),
    "low": (0.7, 0.8, +1, 0),
    "high": (1.1, 1.2, -1, 1),
}
SEEDS = range(1, 9)
NODES = ["ip", "in", "qp", "qn", "iop", "ion", "ipp", "ipn", "qop", "qon", "qpp", "qpn"]


def deck(hdr, cells, cm, swing, order, sel, name):
    """order +1: Q lags I by 90 deg at the tanks; -1: Q leads."""
    a = swing / 4.0  # each side's amplitude (differential peak = swing)
    ph_q = -90.0 * order
    vdd = env.vdd()
    env_ramp = "min(1, time/1n)"  # 1 ns amplitude ramp: the AC coupling starts balanced
    src = []
    for n, ph, sgn in (("ip", 0.0, 1), ("in", 0.0, -1), ("qp", ph_q, 1), ("qn", ph_q, -1)):
        src.append(f"B{n} {n} 0 V = {cm} + {sgn}*{a}*{env_ramp}*sin(2*pi*{F}*time + {np.radians(ph):.12f})")
    return f"""* buf bench: {name}
.include {hdr}
.include {cells}
.options method=trap
Vdd vdd 0 {vdd}
VddI vddi 0 {vdd}
VddQ vddq 0 {vdd}
* stand-in for sqc_bias: its unit current at the corner (sqc_env.unit_bias) into the diode-connected unit device
Ib vdd vbn {env.unit_bias()}
XMB vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5
Vsel qsel 0 {vdd * sel}
{chr(10).join(src)}
XI ip in iop ion ipp ipn 0 vbn vddi 0 sqc_buf
XQ qp qn qop qon qpp qpn qsel vbn vddq 0 sqc_buf
CLio iop 0 {CL_OUT + CL_DET}
CLin ion 0 {CL_OUT + CL_DET}
CLqo qop 0 {CL_OUT + CL_DET}
CLqn qon 0 {CL_OUT + CL_DET}
CDip ipp 0 {CL_DIV}
CDin ipn 0 {CL_DIV}
CDqp qpp 0 {CL_DIV}
CDqn qpn 0 {CL_DIV}
.tran {TSTEP} {TSTOP} 0 {TSTEP}
.control
run
meas tran ii avg i(VddI) from={TMEAS} to={TSTOP}
meas tran iq avg i(VddQ) from={TMEAS} to={TSTOP}
print ii iq
wrdata {name}.dat {' '.join(f'v({n})' for n in NODES)}
.endc
.end
"""


def cin_deck(hdr, cells, sel=0):
    vdd = env.vdd()
    return f"""* buf bench: tank-side input admittance at the balanced point, sel = {sel}
.include {hdr}
.include {cells}
Vdd vdd 0 {vdd}
Ib vdd vbn {env.unit_bias()}
XMB vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5
Vip ip 0 dc 0.9 ac 0.5
Vin in 0 dc 0.9 ac 0.5 180
Vsel sel 0 {vdd * sel}
X1 ip in op on pp pn sel vbn vdd 0 sqc_buf
Cop op 0 {CL_OUT + CL_DET}
Con on 0 {CL_OUT + CL_DET}
Cpp pp 0 {CL_DIV}
Cpn pn 0 {CL_DIV}
.ac lin 1 {F} {F}
.control
run
let cin = -imag(i(Vip))/(2*pi*{F}*0.5)
let gin = -real(i(Vip))/0.5
print cin gin
.endc
.end
"""


def crossing_delay(t, xin, xout):
    """Mean delay (s) from each differential crossing of xin to the next one of xout, same edge."""
    out = []
    for edge in ("rise", "fall"):
        ci = sm.crossings(t, xin, edge)
        co = sm.crossings(t, xout, edge)
        ci = ci[ci > TMEAS]
        d = []
        for c in ci[:-1]:
            nxt = co[co > c]
            if nxt.size == 0:
                break
            d.append(nxt[0] - c)
        if len(d) < 8:
            raise sm.MeasureError(f"too few {edge} crossings for a delay")
        out.append(np.mean(d))
    return float(np.mean(out))


def measure(d, name, log, sel, order):
    w = sm.read_wrdata(d / f"{name}.dat", NODES)
    k = w["time"] >= TMEAS
    t = w["time"][k]
    v = {n: w[n][k] for n in NODES}
    r = {}
    di = v["iop"] - v["ion"]
    dq = v["qop"] - v["qon"]
    duties = [sm.duty(t, di), sm.duty(t, dq)]  # Ib and Qb are 1 - these
    r["duty_dev"] = max(abs(x - 0.5) for x in duties) * 100
    r["duty_far"] = max((x for x in duties), key=lambda x: abs(x - 0.5)) * 100
    lag, ordr, err = sm.iq_phase(t, v["iop"], v["ion"], v["qop"], v["qon"])
    r["order"] = ordr
    r["iq_err"] = err
    # delays: each buffer from its own tank to its output, polarity by sel
    r["delay_i"] = crossing_delay(t, v["ip"] - v["in"], di)
    qin = (v["qp"] - v["qn"]) * (1 if sel == 0 else -1)
    r["delay_q"] = crossing_delay(t, qin, dq)
    r["swing"] = min(0.5 * (x.max() - x.min()) for x in (di, dq)) * 1e3
    r["out_cm"] = float(np.mean([v[n].mean() for n in ("iop", "ion", "qop", "qon")]))
    pi, pq = v["ipp"] - v["ipn"], v["qpp"] - v["qpn"]
    r["pre_swing"] = min(0.5 * (x.max() - x.min()) for x in (pi, pq)) * 1e3
    r["pre_cm"] = float(np.mean([v[n].mean() for n in ("ipp", "ipn", "qpp", "qpn")]))
    # predriver polarity: pp must follow the selected tank side
    c_pre = np.corrcoef(pq, qin)[0, 1]
    r["pre_pol_ok"] = c_pre > 0.5
    vals = env.values(log)
    if "ii" not in vals or "iq" not in vals:
        raise sm.MeasureError("supply current not measured")
    r["power"] = -(vals["ii"] + vals["iq"]) * env.vdd() * 1e3
    return r


def main():
    d = env.run_dir("buf")
    # --nominal: the four cases and the admittance without the mismatch samples (the
    # crossings' short form); the mismatch figures are then not printed
    seeds = () if "--nominal" in sys.argv else SEEDS
    cells = env.netlist(d, ["sqc_buf"])
    hdr = env.header(d)
    res = {}
    try:
        for name, (cm, sw, order, sel) in CASES.items():
            log = env.ngspice(d, f"{name}.sp", deck(hdr, cells, cm, sw, order, sel, name))
            res[name] = measure(d, name, log, sel, order)
        mm = []
        for s in seeds:
            cm, sw, order, sel = CASES["nom_lag" if s % 2 else "nom_lead"]
            name = f"mm{s}"
            hs = env.header(d, seed=s)
            log = env.ngspice(d, f"{name}.sp", deck(hs, cells, cm, sw, order, sel, name))
            mm.append(measure(d, name, log, sel, order))
        yin = {}
        for sel in (0, 1):
            log = env.ngspice(d, f"cin_sel{sel}.sp", cin_deck(hdr, cells, sel))
            cv = env.values(log)
            if "cin" not in cv or "gin" not in cv:
                raise sm.MeasureError("input admittance not measured")
            yin[sel] = (cv["cin"], cv["gin"])
        dy = []
        for s in seeds:
            hs = env.header(d, seed=s)
            y = []
            for sel in (0, 1):
                cv = env.values(env.ngspice(d, f"cin_mm{s}_sel{sel}.sp", cin_deck(hs, cells, sel)))
                if "cin" not in cv or "gin" not in cv:
                    raise sm.MeasureError("input admittance not measured")
                y.append((cv["cin"], cv["gin"]))
            dy.append((y[1][0] - y[0][0], y[1][1] - y[0][1]))
    except (RuntimeError, sm.MeasureError) as e:
        env.fail(str(e))

    nom = res["nom_lag"]
    far = max((r["duty_far"] for r in res.values()), key=lambda x: abs(x - 50))
    print(f"duty_pct = {far:.4f}")
    print(f"duty_err_pct = {max(r['duty_dev'] for r in res.values()):.4f}")
    print(f"delay_ps = {nom['delay_i'] * 1e12:.3f}")
    print(f"delay_match_ps = {max(abs(r['delay_i'] - r['delay_q']) for r in res.values()) * 1e12:.4f}")
    print(f"iq_err_deg = {max((r['iq_err'] for r in res.values()), key=abs):.4f}")
    print(f"swing_mv = {min(r['swing'] for r in res.values()):.1f}")
    print(f"out_cm_v = {nom['out_cm']:.4f}")
    print(f"pre_swing_mv = {min(r['pre_swing'] for r in res.values()):.1f}")
    print(f"pre_cm_v = {nom['pre_cm']:.4f}")
    print(f"power_mw = {nom['power']:.3f}")
    ok = all(r["order"] == 1 and r["pre_pol_ok"] for r in list(res.values()) + mm)
    print(f"swap_ok = {1 if ok else 0}")
    print(f"cin_ff = {yin[0][0] * 1e15:.2f}")
    for sel in (0, 1):
        print(f"cin_sel{sel}_ff = {yin[sel][0] * 1e15:.3f}")
        print(f"gin_sel{sel}_us = {yin[sel][1] * 1e6:.3f}")
    print(f"cin_step_ff = {(yin[1][0] - yin[0][0]) * 1e15:.4f}")
    if mm:
        print(f"cin_step_mm_ff = {max((x[0] for x in dy), key=abs) * 1e15:.4f}")
        print(f"gin_step_mm_us = {max((x[1] for x in dy), key=abs) * 1e6:.4f}")
        dev = np.array([r["duty_far"] - 50 for r in mm])
        print(f"duty_mm_err_pct = {np.max(np.abs(dev)):.4f}")
        print(f"duty_mm_sigma_pct = {np.sqrt(np.mean(dev ** 2)):.4f}")
        print(f"delay_match_mm_ps = {max(abs(r['delay_i'] - r['delay_q']) for r in mm) * 1e12:.4f}")
    ru = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {ru.ru_utime + ru.ru_stime:.1f}")
    if not ok:
        env.fail("outputs do not run I, Q, Ib, Qb in some case (polarity select)")


if __name__ == "__main__":
    main()
