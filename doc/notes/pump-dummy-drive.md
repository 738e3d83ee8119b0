# pump: the dummy amplifier cannot hold the dummy node in a one-sided DC test

**What is seen.** In the pfdcp window sweep (up on and dn off, or the reverse, DC)
the slow corner shows I_up falling and I_dn rising by about 1 uA per volt of vc
(pfdcp bench, ss, code 4: +1.5 % at 0.4 V, -0.4 % at 1.2 V), which moves the
low end of the 2 %-match window from about 0.3 V to 0.37 V at code 0.

**Cause.** In that DC state the idle current source is steered to the dummy node,
which the unity-gain amplifier must then source or sink in full (80-235 uA); its
tail is one unit (I_cp/8), so the dummy node collapses to a rail and the open
transmission gate between out and the collapsed node leaks (lvt nfet and pfet at
125 C, about 1 uA at 1 V across it).  In lock both currents are steered to the
dummy node together and it carries only their difference, so the node stays at
vc and this path is absent; in a long one-sided pulse during acquisition it is
present.

**Status.** Not fixed: a class-AB dummy driver (output current >= I_cp at a small
quiescent current) would remove it; a class-A driver costs I_cp of static
current, which the 1 mW budget at ff does not hold.  The window reported is the
one-sided DC window, with this leakage included.
