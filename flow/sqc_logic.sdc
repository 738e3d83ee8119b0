# sqc_logic.sdc: constraints of the calibration logic (flow/config.mk, ORFS sky130hd).
# Times in ns, loads in pF (the kit's Liberty units).

# ---- clocks --------------------------------------------------------------------------------
# The reference, 125 MHz; also APB's pclk.
set ref_period 8.0
create_clock -name clk_ref -period $ref_period [get_ports clk_ref]

# The divide-by-16 tap clocks the band search's counter. The issue bounds it at 250 MHz * 1.05
# (3.81 ns), but a band search visits the top band, which reaches 4.589 GHz at ff: the tap is
# held to 4.75 GHz / 16 = 296.9 MHz.
create_clock -name d16 -period 3.368 [get_ports d16]

# The feedback divider's output clocks the lock detector's counter: 4.75 GHz / 32 = 148.4 MHz.
create_clock -name fb -period 6.736 [get_ports fb]

# The pulse-width detector (sqc_pwdet) clocks one flip-flop by up XOR dn through sqc_dly, a
# wire until the delay chain is drawn; up and dn carry the PFD's pulses, one each a reference
# cycle. Declared as a clock of its own so that its tree is built and its crossings bounded.
create_clock -name pfd -period $ref_period [get_ports {up dn}]

# Jitter and margin on every clock: 0.2 ns against setup, 0.05 ns against hold.
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# ---- derates -------------------------------------------------------------------------------
# 5 % on cells and nets, late paths slower and early paths faster, at both corners.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ---- crossings -----------------------------------------------------------------------------
# Every crossing between clk_ref and d16, fb or pfd passes a two-flop synchroniser on a level,
# a Gray word (fb's count, sampled on clk_ref's falling edge) or a word held still under a
# four-phase handshake (the tap's count) (sqc_logic.sv, header). No clock is related to
# another, so no hold check holds across; the data path of each crossing is bounded by the
# faster clock's period so that a Gray word's bits arrive within one of its counts and a
# synchroniser's first stage sees the whole period to settle.
proc sqc_bound_crossing {a b bound} {
  set_max_delay -ignore_clock_latency -from [get_clocks $a] -to [get_clocks $b] $bound
  set_max_delay -ignore_clock_latency -from [get_clocks $b] -to [get_clocks $a] $bound
  set_false_path -hold -from [get_clocks $a] -to [get_clocks $b]
  set_false_path -hold -from [get_clocks $b] -to [get_clocks $a]
}
sqc_bound_crossing clk_ref d16 3.368
sqc_bound_crossing clk_ref fb  6.736
sqc_bound_crossing clk_ref pfd $ref_period

# The detector's flip-flop samples up XOR dn with that same XOR, delayed, as its clock: the
# delay it compares against is sqc_dly's chain, judged on transistors, not a path for the timer.
set_false_path -to [all_registers -clock pfd -data_pins]

# ---- ports ---------------------------------------------------------------------------------
set apb_in  [get_ports {psel penable pwrite paddr[*] pwdata[*]}]
set apb_out [get_ports {prdata[*] pready pslverr}]
set ana_in  [get_ports {sense dec near_lo near_hi pk}]
set ana_out [get_ports {band[*] tband[*] trim[*] qflip force_vc cp_en icp[*] chop det_en amp_code[*] ready}]

# The APB master runs on clk_ref: its clock-to-output and wiring take up to 30 % of the period
# (2.4 ns), at least 5 % (0.4 ns); its inputs need up to 30 % before the next edge. The reset is
# released by the same master.
set_input_delay  -clock clk_ref -max [expr {0.30 * $ref_period}] [concat $apb_in [get_ports rst_n]]
set_input_delay  -clock clk_ref -min [expr {0.05 * $ref_period}] [concat $apb_in [get_ports rst_n]]
set_output_delay -clock clk_ref -max [expr {0.30 * $ref_period}] $apb_out
set_output_delay -clock clk_ref -min 0.0 $apb_out

# A read decodes paddr combinationally into prdata and pslverr (sqc_regs.sv). The master drives
# psel, pwrite and paddr in the setup phase and holds them through the access phase, at whose
# end it samples prdata and pslverr (AMBA APB Protocol Specification, Transfers, read transfer
# with no wait states; pready is always 1): two reference periods from those inputs to these
# outputs. Their hold checks stay at the launching edge. penable, which rises at the access
# phase, keeps its single period into pslverr (design note: flow, the APB read path across two
# port budgets).
set apb_addr [get_ports {psel pwrite paddr[*]}]
set apb_read [get_ports {prdata[*] pslverr}]
set_multicycle_path -setup 2 -from $apb_addr -to $apb_read
set_multicycle_path -hold 1 -from $apb_addr -to $apb_read

# The analog inputs are comparator levels, each read through a synchroniser: half the period
# for their wiring. The analog outputs set switches and codes that settle over reference
# cycles: half the period for their wiring into the analog top.
set_input_delay  -clock clk_ref -max [expr {0.50 * $ref_period}] $ana_in
set_input_delay  -clock clk_ref -min 0.0 $ana_in
set_output_delay -clock clk_ref -max [expr {0.50 * $ref_period}] $ana_out
set_output_delay -clock clk_ref -min 0.0 $ana_out

# Each input driven as by the kit's buf_4 (clocks too); each output loaded by 10 fF of gates
# and wiring in the analog top.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# Fanout bound for the repair (the Liberty sets none).
set_max_fanout 16 [current_design]
