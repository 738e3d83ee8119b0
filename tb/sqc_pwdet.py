# ==========================================================================
# sqc_pwdet.py: the pulse-width cell beside the PFD, as the logic's benches see it
# ==========================================================================
"""Behavioural stand-in for spice/sqc_pwdet (`.subckt sqc_pwdet up dn wtog vbn vdd vss`).

The cell watches x = up XOR dn, the PFD's phase error alone (in lock both up and dn carry the
reset pulse, which the XOR cancels), and toggles wtog once for every x pulse wider than its
lock window W (50-150 ps over corners); wtog holds between pulses and its power-up level is
arbitrary. Here, on the plant's up and dn edges (model/sqc_plant.py: up set by ref, dn by fb
with its jitter, both cleared by the PFD's reset):

    x rises at t_r;  x still high at t_r + W  ->  wtog toggles at t_r + W + t_d

t_d the cell's own delay to wtog. A pulse exactly W wide is not wide. Edges that share a time
are taken together, so the PFD's reset clearing up and dn at once makes no x glitch. Only the
testbench uses this model; the product's window is the transistor cell's.
"""


class PwdetCell:
    """Takes each reference period's plant edges, keeps its own up, dn and wtog, and returns
    the same edges with up and dn replaced by wtog's toggles."""

    def __init__(self, window_ps, level=0, delay_ps=0.0):
        self.window = window_ps * 1e-12
        self.delay = delay_ps * 1e-12
        self.level = int(level)   # wtog: power-up level (either is possible)
        self.up = self.dn = 0
        self.t_rise = None        # when x rose, while it is high
        self.judged = False       # this x pulse has already toggled wtog
        self.toggles = []         # times of every toggle (plant time, s)
        self.widths = []          # every x pulse's width (s), for the benches' reports

    def _judge(self, t, out):
        """x has stayed high up to t (exclusive): toggle if it outlasted the window."""
        if self.t_rise is not None and not self.judged and t > self.t_rise + self.window:
            self.judged = True
            self.level ^= 1
            tt = self.t_rise + self.window + self.delay
            self.toggles.append(tt)
            out.append((tt, "wtog", self.level))

    def feed(self, events, t_end):
        """events: one period's (time_s, signal, value) from the plant, in any order; t_end:
        the period's end. Returns the events other than up and dn, plus wtog's toggles."""
        out = [e for e in events if e[1] not in ("up", "dn")]
        pfd = sorted((e for e in events if e[1] in ("up", "dn")), key=lambda e: e[0])
        i = 0
        while i < len(pfd):
            t = pfd[i][0]
            self._judge(t, out)
            x0 = self.up ^ self.dn
            while i < len(pfd) and pfd[i][0] == t:  # edges at one time together
                _, name, v = pfd[i]
                setattr(self, name, int(v))
                i += 1
            x1 = self.up ^ self.dn
            if x1 and not x0:
                self.t_rise, self.judged = t, False
            elif x0 and not x1:
                self.widths.append(t - self.t_rise)
                self.t_rise = None
        self._judge(t_end, out)
        return out
