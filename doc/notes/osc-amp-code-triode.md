# osc: the amplitude code drove the core's DAC out of saturation at ss

**What failed.** With the amplitude code chosen as the largest whose device stress keeps 1.90 V,
ss took the top code (31, 86 units, 1.887 V of stress): the DAC's base units' drain sat 0.128 V
under their saturation voltage (row core_source_saturated), and the I/Q coupling was the weakest
of the three corners, 29.2 deg per 1 % of tank C (tt 17.7, ff 22.7; `SQC_CORNER=ss python3
benches/osc.py` at commit 53af368).

**Cause.** At ss, 125 C the tank's swing stays under the stress margin up to the DAC's top, so
the stress rule never stops the code; past the edge of triode the DAC no longer sets the
current, and the extra units only pull the n centre tap down.

**Fix.** The amplitude code is the largest that keeps both the stress margin and the DAC's
saturation (osc.py --amp-search, qvco_lib.AMP_CODE; row amplitude_code_largest checks the next
code up misses one of them).
