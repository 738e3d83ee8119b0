#!/usr/bin/env python3
"""Bench of sqc_qsense: the rotation sense from ideal 4 GHz quadrature sinusoids at the tank.

Cases (tank common mode, differential peak): nominal (0.9 V, 1.0 V), low (0.7 V, 0.8 V),
high (1.1 V, 1.2 V). In each, one transient of 12 ns (5 ps steps, 50 a cycle): the amplitude
ramps in over 1 ns; Q lags I by 90 deg until 6 ns, then leads it (the order reversed, as a
re-read after a band change may find). sense must read 1 while Q lags and 0 while Q leads.

Prints: sense_lag and sense_lead (the worst case's level: 1 and 0 expected, read 2 ns after
each start), settle_cycles (worst number of 4 GHz cycles from the end of the ramp, or from the
reversal, until sense stays at its final level), power_uw, cpu_s.
"""
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import sqc_env as env  # noqa: E402
import sqc_measure as sm  # noqa: E402

F = 4.0e9
TSTEP = 5e-12
T_REV = 6e-9
TSTOP = 12e-9
CASES = {"nom": (0.9, 1.0), "low": (0.7, 0.8), "high": (1.1, 1.2)}


def deck(hdr, cells, cm, swing, name):
    vdd = env.vdd()
    a = swing / 4
    ph = f"(time < {T_REV} ? -pi/2 : pi/2)"
    return f"""* qsense bench: {name}
.include {hdr}
.include {cells}
.options method=trap
Vdd vdd 0 {vdd}
{env.bias_standin()}
{env.quad_sources(cm, a, ph)}
X1 ip in qp qn sense vbn vdd 0 sqc_qsense
Cs sense 0 5f
.tran {TSTEP} {TSTOP} 0 {TSTEP}
.control
run
meas tran idd avg i(Vdd) from=1n to={T_REV}
print idd
wrdata {name}.dat v(sense)
.endc
.end
"""


def settle(t, s, t0, t1, level, vdd):
    """Time from t0 until s stays on the side of `level` (1 high, 0 low) through t1; None if never."""
    k = (t >= t0) & (t <= t1)
    tt, ss = t[k], s[k]
    good = ss > 0.5 * vdd if level else ss < 0.5 * vdd
    if not good[-1]:
        return None
    bad = np.nonzero(~good)[0]
    return 0.0 if bad.size == 0 else tt[bad[-1] + 1] - t0


def main():
    d = env.run_dir("qsense")
    cells = env.netlist(d, ["sqc_qsense"])
    hdr = env.header(d)
    vdd = env.vdd()
    lag_lv, lead_lv, cyc, pw = [], [], [], []
    try:
        for name, (cm, sw) in CASES.items():
            log = env.ngspice(d, f"{name}.sp", deck(hdr, cells, cm, sw, name))
            v = env.values(log)
            if "idd" not in v:
                raise RuntimeError(f"{name}: supply current not measured")
            pw.append(-v["idd"] * vdd * 1e6)
            w = sm.read_wrdata(d / f"{name}.dat", ["sense"])
            t, s = w["time"], w["sense"]
            lag_lv.append(float(np.interp(T_REV - 0.1e-9, t, s)) / vdd)
            lead_lv.append(float(np.interp(TSTOP - 0.1e-9, t, s)) / vdd)
            a = settle(t, s, 1e-9, T_REV, 1, vdd)
            b = settle(t, s, T_REV, TSTOP, 0, vdd)
            if a is None or b is None:
                raise RuntimeError(f"{name}: sense does not settle to 1 (Q lagging) and 0 (Q leading)")
            cyc.append(max(a, b) * F)
    except (RuntimeError, sm.MeasureError) as e:
        env.fail(str(e))
    print(f"sense_lag = {1 if min(lag_lv) > 0.9 else 0}")
    print(f"sense_lead = {0 if max(lead_lv) < 0.1 else 1}")
    print(f"settle_cycles = {max(cyc):.2f}")
    print(f"power_uw = {max(pw):.1f}")
    ru = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {ru.ru_utime + ru.ru_stime:.1f}")


if __name__ == "__main__":
    main()
