# ==========================================================================
# sqc_tail_bank.tcl: layout of the tail tanks' differential bank
# ==========================================================================
# Run in Magic (sky130A rc file), batch, after the core (make gds). Writes sqc_tail_bank.mag
# (with its device cells) and .gds into $LAYOUT_DIR, else build/layout. Every device is drawn
# by the kit's own generators, sized as in spice/sqc_tail_bank.spice; every net carries its
# schematic name (ports numbered in the .subckt's order).
#
# Floor plan (x to the right, y up, um; the a side left of x = 0, the b side its mirror image,
# so both tail nodes carry the same wiring and the bank loads them alike):
#   y  0..1.2  met4 bars: a (left) and b (right), the tail nodes, each under its own columns
#   y  1.2..18 five MIM columns a side (bit 0, 1, 2, 3, 3 from the centre out), top plates
#              down to the bar, bottom plates (the floating plates) up on met3
#   y 19       substrate tap row on vss
#   y 22..44   the four switches (bit k in row k) on the centre line, plates on met2 out to
#              their columns' met3 lines, gates to the tb_k pins on their left
#   y 47       substrate tap row on vss; vpb (met2), the resistors' far ends
#   y 48..83   one res_high_po snake a floating plate, over its column
# The tail nodes see only the MIM top plates and their bar: no other net runs along them.

set lib sky130
snap internal
drc off
set out [expr {[info exists ::env(LAYOUT_DIR)] ? $::env(LAYOUT_DIR) : "build/layout"}]
file mkdir $out
cellname create sqc_tail_bank
load sqc_tail_bank -silent

source [file join [file dirname [file normalize [info script]]] sqc_layout_lib.tcl]
set ports {a b tb3 tb2 tb1 tb0 vpb vss}

# --- floor plan (um) ----------------------------------------------------------------------
set ybar 0.6          ;# met4 tail bars, via-free: the top plates' strips come down onto them
set yb0  1.75         ;# bottom of the MIM columns
set u0   2.85         ;# inner column's centre, |x|
set pitch 5.52        ;# column pitch: 4.33 um cell, and capm 1.19 um from the next cell
set mw   2.47         ;# MIM unit 2.47 x 2.47 um (14 fF), as the schematic
set upitch [expr {$mw + 1.6}]   ;# the generator's unit pitch along a column
set colbit {0 1 2 3 3}
set colny  {1 2 4 4 4}
set ytapl [expr {$yb0 + 4*$upitch + 1.0}]   ;# tap row between the columns and the switches
set ys0  [expr {$ytapl + 4.2}]              ;# switch k at ys0 + 6.5 k
set ytaph [expr {$ys0 + 3*6.5 + 4.0}]        ;# tap row over the switches
set yR0  [expr {$ytaph + 1.3}]               ;# bottom of the resistors
set wall 28.0         ;# half width of the cell
# switches: nfet_01v8, 4.2 um a unit, odd fingers (equal junctions on both plates): w a finger
set sw {0 {4.2 1} 1 {2.8 3} 2 {3.36 5} 3 {3.735 9}}

proc colu {j} { return [expr {$::u0 + $j * $::pitch}] }

# --- one side (s = -1: a, left; s = +1: b, right) -------------------------------------------
proc side {T X_} {
    global ybar yb0 mw upitch colbit colny yR0 ytaph s
    # the tail bar under the columns (met4), from the innermost column out past the last
    hline metal4 [X [expr {[colu 0] - 1.2}]] [X [expr {[colu 4] + 1.2}]] $ybar 0.5
    label_at $T metal4 [X [colu 2]] $ybar
    for {set j 0} {$j < 5} {incr j} {
        set b [lindex $colbit $j]
        set ny [lindex $colny $j]
        set H [expr {$ny * $upitch}]
        set u [colu $j]
        set ::ptop($j) [expr {$yb0 + $H - 0.6}]
        # bottom plates face the centre line (the switches), top-plate strip on the outer side
        dev C${b}_${j}_$T sky130_fd_pr__cap_mim_m3_1 [X $u] [expr {$yb0 + $H/2.0}] $s w $mw l $mw nx 1 ny $ny
        vline metal4 [X [expr {$u + 0.73}]] $ybar [expr {$yb0 + 1.2}] 0.52
    }
    # bit 3's two columns: bottom plates joined on met3 at their tops
    hline metal3 [X [colu 3]] [X [colu 4]] [expr {$::ptop(3) - 0.4}] 0.8
    # floating plates: met3 from each bit's (inner) column up to its resistor
    for {set k 0} {$k < 4} {incr k} {
        set xv [X [colu $k]]
        vline metal3 $xv [expr {$::ptop($k) - 0.5}] [expr {$yR0 + 1.0}] 0.5
        label_at ${X_}${k}[expr {$s < 0 ? "a" : "b"}] metal3 $xv [expr {$ytaph - 1.5}]
    }
    # bias resistors (res_high_po 0.35 um, a snake of six, 200 um): inner contact on the plate's
    # met3 line, outer one down to the vpb rail (met2) just under the resistors
    for {set k 0} {$k < 4} {incr k} {
        set uv [colu $k]
        set xv [X $uv]
        dev R${k}_$T sky130_fd_pr__res_high_po_0p35 [X [expr {$uv + 2.075}]] [expr {$yR0 + 33.92/2}] $s \
            guard 0 w 0.35 l 33.92 nx 6 snake 1
        set xo [X [expr {$uv + 4.15}]]
        # the snake's contacts carry no metal: li, mcon and met1 on both (design note: The bias
        # resistors' contacts carried no metal)
        foreach xc [list $xv $xo] {
            rect locali [expr {$xc - 0.175}] [expr {$yR0 + 0.1}] [expr {$xc + 0.175}] [expr {$yR0 + 2.06}]
            box values [i [expr {$xc - 0.085}]] [i [expr {$yR0 + 0.915}]] [i [expr {$xc + 0.085}]] [i [expr {$yR0 + 1.085}]]
            sky130::mcon_draw vert
        }
        stack $xv [expr {$yR0 + 1.0}] 1 3
        vline metal1 $xo [expr {$yR0 - 0.55}] [expr {$yR0 + 1.0}] 0.3
        stack $xo [expr {$yR0 - 0.55}] 1 2
    }
}

set s -1
side a x
set s 1
side b x
# the plates' bias (vpb, met2) under the resistors, across both sides
hline metal2 [expr {-([colu 3] + 4.3)}] [expr {[colu 3] + 4.3}] [expr {$yR0 - 0.55}] 0.3
label_at vpb metal2 0 [expr {$yR0 - 0.55}]

# --- switches on the centre line: a plates on odd strips (upper met2 bar, out to the left),
# b plates on even strips (lower bar, out to the right); gate column on the left, its pin tb_k
# on met2 beside it
set s -1
for {set k 0} {$k < 4} {incr k} {
    lassign [dict get $sw $k] w nf
    set y [expr {$ys0 + 6.5*$k}]
    dev S$k sky130_fd_pr__nfet_01v8 0 $y -1 guard 0 viasrc 100 viadrn 100 w $w l 0.15 nf $nf
    gates 0 $y $w $nf -1 0.275
    sdbar 0 $nf 1 [expr {$y + 0.25}] 0.26
    sdbar 0 $nf 0 [expr {$y - 0.25}] 0.26
    set hw [expr {$nf * 0.24 + 0.145}]
    foreach {sg yy} [list -1 [expr {$y + 0.25}] 1 [expr {$y - 0.25}]] {
        set xv [expr {$sg * [colu $k]}]
        hline metal2 $xv [expr {-$sg * ($hw - 0.145)}] $yy 0.36
        stack $xv $yy 2 3
    }
    set yg [expr {$y + $w/2.0 + 0.275}]
    set xe [expr {-($hw + 0.255)}]
    stack $xe $yg 1 2
    hline metal2 [expr {$xe - 1.2}] $xe $yg 0.3
    label_at tb$k metal2 [expr {$xe - 0.8}] $yg
}

# --- vss: two tap rows (every n diffusion within 15 um of one) on met1 rails, joined at the
# cell's sides
foreach y [list $ytapl $ytaph] {
    ptap 0 $y [expr {2*$wall - 2.0}]
    hline metal1 [expr {-$wall + 0.5}] [expr {$wall - 0.5}] $y 0.3
}
foreach sg {-1 1} { vline metal1 [expr {$sg * ($wall - 0.5)}] $ytapl $ytaph 0.3 }
label_at vss metal1 [expr {-$wall + 2.0}] $ytapl

cd $out
writeall force
gds write sqc_tail_bank.gds
puts "layout: wrote $out/sqc_tail_bank.mag and .gds"
quit -noprompt
