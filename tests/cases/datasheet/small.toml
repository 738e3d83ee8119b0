# A small configuration for the datasheet generator's tests (doc/gen_datasheet.py): three rows
# of the forms a sign-off run gives: one at every corner, one with mismatch samples and two
# limits, a stretch row with no bench, and one at tt alone.
[[corner]]
name = "tt"
process = "tt"
vdd = 1.80
temp = 27

[[corner]]
name = "ss"
process = "ss"
vdd = 1.71
temp = 125
res = "high"
cap = "high"

[[corner]]
name = "ff"
process = "ff"
vdd = 1.89
temp = -40
res = "low"
cap = "low"

[[cell]]
name = "sqc_qvco_core"
layout = "build/layout/sqc_qvco_core.gds"

[[bench]]
name = "osc"
cell = ["sqc_qvco_core", "sqc_coil"]
command = "python3 benches/osc.py"

[[bench]]
name = "iq"
cell = ["sqc_qvco_core", "sqc_buf"]
command = "python3 benches/iq.py"

[[bench]]
name = "model"
cell = ["sqc_qvco_core", "sqc_cp"]
command = "python3 benches/model.py"

[[spec]]
name = "range_low"
figure = "osc.fmin_ghz"
max = 3.9
unit = "GHz"
about = "lowest output frequency | over all bands"

[[spec]]
name = "duty"
figure = "iq.duty_pct"
min = 47.5
max = 52.5
unit = "%"
samples = 3
about = "duty cycle at the crossings"

[[spec]]
name = "flow_setup"
figure = "flow.setup_slack_ns"
min = 0
unit = "ns"
stretch = true
corners = ["tt"]
reason = "the flow times its own corners"
about = "worst setup slack"

[[spec]]
name = "lock_time"
figure = "model.lock_us"
max = 20
unit = "us"
about = "cold start to lock"
