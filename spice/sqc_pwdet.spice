* ==========================================================================
* sqc_pwdet: the lock detector's pulse-width check, beside the PFD
* ==========================================================================
* In lock both up and dn carry the PFD's reset pulse (100-200 ps), so up XOR dn is as wide as the
* phase error alone (design review R6). Here that XOR is a node: r = up XNOR dn, held at vdd by
* pull-up pairs whenever up = dn, and pulled down, while they differ, by six unit nfets on vbn
* (6 I_unit, ~300 uA at tt) through a series pair of switches that the late edge opens. When r
* falls through the trip inverter's threshold, xa rises, a keeper snaps r down, and the rising
* clock toggles a static flip-flop: wtog changes. The late edge ends the ramp at once (the pair
* opens, a pull-up pair closes), so the clock can rise only while up and dn have differed for the
* whole ramp: the clock edge itself is the test that the pulse outlasted the window, and a
* narrower pulse gives no edge at all (design note: the lock window as a transistor cell).
* Window ~ C_r (vdd - V_trip) / (6 I_unit) + the gate delays' difference (small: the ramp starts
* and stops two matched stages after its edges). I_unit moves as 1/R (res_high_po); C_r is mostly
* a thin-oxide gate (about -3.5 % at ss, +3.6 % at ff, the other way from R; a MIM capacitor
* would add its own +-11.5 % in R's direction), and vdd - V_trip rises with vdd: the three
* partly cancel. Measured (`SQC_CORNER=<c> python3 benches/pwdet.py`, fb late / fb early):
* 93.8 / 98.4 ps at tt, 107.8 / 111.3 at ss, 78.5 / 85.0 at ff.
* No static current: the ramp draws only while up and dn differ; vbn sees gates only. Supply
* power 41-49 uW with a toggle every cycle, 23-27 uW in lock (the inputs follow the PFD's edges).
* Every node is driven or held by a keeper between pulses: no reset is needed (the logic reads
* wtog's changes only).
.subckt sqc_pwdet up dn wtog vbn vdd vss

* --- inputs: each output of the PFD into one small inverter (~4 fF beside the pump's ~20 fF),
*     then a complementary pair of matched delay for the ramp's switches, an inverter and a
*     transmission gate held on (the PFD's own up/upb pair): ut = up, ub = not up, one stage after
*     un each, so that the ramp starts and stops after the same two stages on both sides
XIu1 un up vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ; un = not up: ~4 fF on the PFD's output (beside ~20 fF of pump gates and 3 fF of wire)
XIu2 un up vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ; un = not up: ~14 fF (ut's inverter, ub through the gate)
XIu3 ut un vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ; ut = up: a switch and two pull-up gates (~8 fF)
XIu4 ut un vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ; ut = up
XTu1 ub vss un vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ; ub = not up through a gate held on: ut's delay, ut's load
XTu2 ub vdd un vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ; transmission gate held on
XId1 dnn dn vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ; as the up side
XId2 dnn dn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ; as the up side
XId3 dt dnn vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ; as the up side
XId4 dt dnn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ; as the up side
XTd1 db vss dnn vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ; as the up side
XTd2 db vdd dnn vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ; as the up side

* --- ramp: r = up XNOR dn, its pull-down starved. While up and dn differ, one series pair of
*     switches (the early output and the late one's complement) joins r to rs, which six unit
*     nfets on vbn sink (6 I_unit, ~300 uA at tt); the late edge opens the pair. The switches sit
*     in the sink's drain, never its source: the sink is an exact mirror of the unit, and its
*     drain's own capacitance (on rs, held at 0 V between pulses) takes a fixed share of r's
*     charge at the start. The pull-up pairs hold r at vdd whenever up = dn (idle, and the
*     reset pulse): r is driven in every state but the ramp itself
XRn1 r ut rn1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ; up early: up and not dn; in the sink's drain: ~0.5 kOhm a device, ~0.3 V of its headroom at 300 uA
XRn2 rn1 db rs vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ; series pair
XRn3 r dt rn2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ; dn early: dn and not up
XRn4 rn2 ub rs vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ; series pair
XRb rs vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 mult=6 m=6 ad=0.58 pd=0.58 ; six unit nfets (the unit's own w and l: the bias' mirror), 6 I_unit (~300 uA at tt); fingers in pairs share their drains
* pull-ups: each series pair twice, in both orders, so that up and dn meet r alike (fb late and fb early see one circuit)
XRp1 r ut rp1 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 pd=1.58 ; idle pull-up (both low), half a: small, little channel charge thrown onto r as it opens
XRp2 rp1 dt vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ; series pair
XRp3 r dt rp2 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 pd=1.58 ; idle pull-up, half b: the other order
XRp4 rp2 ut vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ; series pair
XRp5 r ub rp3 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 pd=3.58 ; pull-up while both are high, half a: restores r within ~50 ps once the late edge is in (a clear stop at the trip)
XRp6 rp3 db vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ; series pair
XRp7 r db rp4 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 pd=3.58 ; pull-up while both are high, half b: the other order
XRp8 rp4 ub vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ; series pair
XRc vss r vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ; the ramp's capacitor: thin-oxide gate (~17 fF, most of r's), inverted over r's swing from vdd down to the trip
Cw_r r vss 1f ; estimated wire: 8 um of met1 on r

* --- trip and clock: xa = not r rises as r falls through ~0.8 V; the keeper Kf, on xa, then
*     sinks more current from rs beside the unit nfets (positive feedback over one stage): r
*     snaps down while the switches are closed. It acts through the same switches, so the late
*     edge cuts it off with the ramp and the pull-up restores r unopposed. xab = not xa, then ck
*     and ckb one stage after it each (inverter and transmission gate, matched) for the
*     flip-flop's transmission gates
XK1 xa r vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ; trip inverter: small gate on r (~2 fF), light load (~5 fF): fast on r's slow ramp
XK2 xa r vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ; trip inverter
XKf rs xa vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ; keeper: ~0.1 mA at full gate, a third of the ramp's current, through the ramp's switches only
XK3 xab xa vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ; xab = not xa: the clock pair's driver
XK4 xab xa vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ; xab = not xa
XK5 ck xab vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ; ck = not xab: four gates of the flip-flop
XK6 ck xab vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ; ck = not xab
XK7 ckb vss xab vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ; ckb = xab through a gate held on: ck's delay
XK8 ckb vdd xab vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ; transmission gate held on

* --- static toggle flip-flop (transmission-gate master-slave, rising edge of ck), D = wtog:
*     the master follows wtog while ck is low; on ck's rise the slave takes not wtog
XF1 m ckb wtog vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ; master input gate: on while ck is low
XF2 m ck wtog vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ; master input gate
XF3 mb m vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ; mb = not m
XF4 mb m vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ; mb = not m
XF5 mf mb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ; master keeper, weak
XF6 mf mb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ; master keeper
XF7 m ck mf vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ; keeper's gate: closes the loop while ck is high
XF8 m ckb mf vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ; keeper's gate
XF9 s ck mb vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ; slave input gate: on while ck is high
XF10 s ckb mb vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ; slave input gate
XF11 sb s vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ; sb = not s
XF12 sb s vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ; sb = not s
XF13 sf sb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ; slave keeper, weak
XF14 sf sb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ; slave keeper
XF15 s ckb sf vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ; keeper's gate: closes the loop while ck is low
XF16 s ck sf vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ; keeper's gate
XO1 wtog sb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ; wtog = s: drives the synchroniser's flop and its wire (~5 fF)
XO2 wtog sb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ; wtog = s
Cw_wtog wtog vss 3f ; estimated wire: 20 um of met1 to the logic's synchroniser
.ends sqc_pwdet
