# osc: the .ic start did not choose the rotation sense

**What failed.** The oscillator's two starts ("lag": n tail cm1 above cm2; "lead": cm1 below)
both ended with Q lagging I at band 8 (tt), so no bench could start it with Q leading
(design review P1: the sense flip-flop needs both).

**Cause.** Two. (1) The 2 f_o swing of the n tails has the same phase for either sense (the
tails swing anti-phase at 2 f_o whether Q is +90 or -90 deg from I), so it cannot select the
sense. (2) A tank's coil is a DC short: `.ic v(ip)=1.3 v(in)=0.5` puts 0.8 V across 11.9 Ohm
of coil, i.e. 67 mA of coil current at t = 0, so I started at its zero crossing with a huge
current and Q from rest, and the sense came from whatever asymmetry grew Q.

**Fix.** A kick (qvco_lib.ic_line): a 10 mA current source across each main tank carries its
current through the coil in the operating point and steps to zero, I's at t = 0 and Q's
62.5 ps (T/4 at 4 GHz) later, with the same sign for 'lag' and the opposite sign for 'lead'.
Each tank rings from its zero crossing, Q a quarter period after I (or after Ib). At tt,
vc 0.85 V, bands 0, 8, 15 in both senses: Q's phase 89.3-89.5 deg (lag) and 269.4-269.6 deg
(lead) from 5 ns to 20 ns, and 87.0/267.3 deg at 2 ns at band 15 (build/run/dev_s1/tt, the
deck of benches/osc.py's sense runs). The osc bench keeps these six starts as rows
(sense_b00_lag_deg ... sense_b15_lead_deg).
