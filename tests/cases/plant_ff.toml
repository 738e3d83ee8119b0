# ==========================================================================
# plant_ff.toml: the logic benches' plant at ff, and its sources
# ==========================================================================
# Figures of the transistor benches at ff, read by model/sqc_plant.py: the README's table of
# results and its other figures (the sign-off run in CI of commit b460b66), and the review
# table's rows R1, R2, R6 and P2. Each line names its script; plan and bench values say so.
# The oscillator's figures in [osc] come from the drawn core's extraction: the osc bench at ff
# (signoff sim signoff/sanquadclock.toml osc --corner ff, branch xbench at 7eb13fd).
corner = "ff"

[osc]
f_target_ghz = 4.0        # 125 MHz x 32 (specification)
range_low_ghz = 3.712     # band 15 at the window's low end (benches/osc.py, row range_low; extraction)
range_high_ghz = 4.542    # band 0 at the window's high end (benches/osc.py, row range_high; extraction)
lock_band = 9             # the band whose mid-window frequency is nearest 4.0 GHz (benches/osc.py, drift_band; extraction)
lock_vc = 0.80            # its vc at 4.0 GHz, on its six-point curve (benches/osc.py; extraction)
# local K_VCO at the lock band, window low / middle / high end, MHz/V (benches/osc.py; review R1; extraction)
kvco_mhz_per_v = [188.9, 149.0, 118.1]

[window]
# the pump's 2 %-match window at current code 4, volts (benches/pfdcp.py; review R2)
vc_lo = 0.233
vc_hi = 1.581
near_v = 0.05             # bench value (the plan names sqc_lpf's near_lo / near_hi, not their trip points)

[loop]
icp_r1_v = 3.156          # I_cp x R1 (benches/pfdcp.py; review R1)
icp_ua = 150.0            # plan value: I_cp 100-200 uA (plan: Frequency plan and loop)
c1_over_c2 = 20.0         # plan value: b = C1 / C2
fc_mhz = 2.6              # plan value: the loop's unity-gain frequency, sets C1 = 4.6 / (2 pi f_c R1)
pfd_reset_ps = 111       # the PFD's reset pulse on up and dn (benches/pfdcp.py; review R6)

[iq]
# The segmented trim (architecture, section "Trim, second cut: the reach of the measured
# coupling"): code {c, f}, a 4-bit coarse code c and the 6-bit fine code f, both adding C to core
# I's tank as they rise; the phase term is e = k (m + s_c (c - 8) + s_f (f - 32)) (model/sqc_plant.py).
# I/Q error per 1 % of main-tank C difference, deg (benches/osc.py at ff, row iq_per_pct_tank_c,
# extraction; the CI rehearsal of 54e8027)
coupling_deg_per_pct = 5.178
coarse_step_pct = 0.40    # plan value: the coarse step, % of C_m of I-Q difference a code (the lead's interface: about 0.35-0.45 %)
fine_step_pct = 0.0175    # plan value: the fine step, % of C_m a code (5.178 x 0.0175 = 0.091 deg; row trim_step_flip read 0.093 in the same run)
coarse_mid = 8            # the reset and untrimmed code {8, 32}
fine_mid = 32
untrimmed_deg = -1.18     # benches/p2_dummy.py at tt (review P2), used at every corner
det_offset_deg = 1.0      # plan value: the detector's 3-sigma phase offset (I/Q error budget)
dec_noise_deg = 0.17      # plan value: drift and noise 0.5 deg at 3 sigma, as one sigma a decision

[amp]
# The core's differential peak swing against the core-current DAC's code (5 bits, current rising
# with the code), the band at its mid code, and the peak detector's target: plan values
# (sanquadclock: architecture, section Oscillator, second cut, the amplitude code; the issue's
# candidate (b)) until the DAC and the detector are measured on transistors.
# More swing a code than tt; the target lies 52 mV above code 14 and 16 mV below code 15.
swing_v = [0.60, 2.70]    # plan value: code 0 and code 31, linear between (32 values: one a code)
target_v = 1.60           # plan value: the detector's threshold from the bandgap (pk = 1 above it)
settle_ns = 10.0          # assumed: the detector's time constant after a code change
pk_noise_mv = 3.0         # assumed: the detector's comparator noise, one sigma a decision
