# ==========================================================================
# sqc_trim_coarse.tcl: layout of the I/Q trim's coarse segment
# ==========================================================================
# Run in Magic (sky130A rc file), batch, after the core and the tail bank (make gds). Writes
# sqc_trim_coarse.mag (with its device cells) and .gds into $LAYOUT_DIR, else build/layout. Every
# device is drawn by the kit's own generators, sized as in spice/sqc_trim_coarse.spice; the 1 um
# MIMs with the generator's lower bounds (wmin, lmin) set to the rule's 1 um (capm.1: its default
# bounds are 2 um); every net carries its schematic name (ports numbered in the .subckt's order).
#
# Floor plan (x to the right, y up, um): core I's bank left of x = 0, core Q's its mirror image;
# in each half the a side (ip, qp) above y = 0 and the b side (in, qn) its mirror image below,
# so the four tank nodes carry the same wiring. u = |x|.
#   |y| 0..2.2   the four switches (bit k at u_k), a plate up and b plate down on met3
#   |y| 3.2..5   m2 lines: above, the plate biases pi_k / pq_k; below, the gate codes c_k / cb_k
#   |y| 5.9      substrate tap rows on vss
#   |y| 6.8..29.5 each plate's bias resistor (res_xhigh_po 0.35 um, two 20 um legs) at u_k + 1.5
#   |y| 29.8     the tank bar (met5): ip, in (core I), qp, qn (core Q)
#   |y| 31..41.4 the C_m columns (bit 0, 1, 2, 3, 3 at u_0..u_4), top plates down to the bar
#   |y| 42.8..53.2 the pad columns C_p (top plates up to a vss bar on met4 at |y| 54.1); each
#                column's bottom plates (the plate) on its met4 strip, through the gap
# In the middle (|x| < 10): above, the eight plate-bias inverters (vpl / vpo) and the vpo divider;
# below, the four code inverters (cb_k, vdd / vss) under core Q's half.

set lib sky130
snap internal
drc off
set out [expr {[info exists ::env(LAYOUT_DIR)] ? $::env(LAYOUT_DIR) : "build/layout"}]
file mkdir $out
cellname create sqc_trim_coarse
load sqc_trim_coarse -silent

source [file join [file dirname [file normalize [info script]]] sqc_layout_lib.tcl]
set ports {ip in qp qn c3 c2 c1 c0 vpl vdd vss}

# --- floor plan (um) ----------------------------------------------------------------------
set UC 11.5           ;# column 0's centre, |x|
set P  4.3            ;# column pitch: a 2.86 um MIM cell and capm 1.34 um from the next column's met3
set colbit {0 1 2 3 3}
set colny  {1 2 4 4 4}
set yC0  31.0         ;# near end of the C_m columns (|y|)
set pitch 2.6         ;# the generator's 1 um MIM pitch along a column
# C_m's length by bit: the 1 um unit's, more where a plate's own wiring (which does not scale with
# the bit) takes a larger share of the step (spice/sqc_trim_coarse.spice); a cell's pitch is l + 1.6
set lcm {1.59 1.165 1.055 1.0}
set yP1 [expr {$yC0 + 4*($pitch + 0.06) + 1.4 + 4*$pitch}]   ;# far end of the pad columns
set ybar [expr {$yC0 - 1.2}]                        ;# tank bar (met5)
set yvb  [expr {$yP1 + 0.9}]                        ;# vss bar (met4)
set yRc  6.8          ;# the resistors' contact end (|y|)
set ytap 5.9          ;# tap rows (|y|)
set xtrunk [expr {$UC + 4*$P + 3.5}]                ;# outer vss trunks (met3), |x|
# switch widths: 0.42 um a unit, nf 1
set sww {0 0.42 1 0.84 2 1.68 3 3.36}

proc colu {j} { return [expr {$::UC + $j * $::P}] }
proc yP {k} { return [expr {3.2 + 0.6 * $k}] }      ;# plate-bias line of bit k (above)
proc yG {k} { return [expr {-(3.2 + 0.6 * $k)}] }   ;# gate-code line of bit k (below)
proc yR {k} { return [expr {-(6.6 + 0.6 * $k)}] }   ;# c_k to the code inverters (below the taps)

# a kit device with the generator's cell flipped left-right (fh > 0) and/or up-down (fv > 0)
proc devf {name type x y fh fv args} {
    box values 0 0 0 0
    magic::gencell ${::lib}::$type $name {*}$args
    set c [instance list celldef $name]
    select cell $name
    delete
    set o {}
    if {$fh > 0} { lappend o h }
    if {$fv > 0} { lappend o v }
    getcell $c {*}$o child 0 0 parent [i $x] [i $y]
    select clear
}

# --- one column's MIMs on side t (+1: a, above; -1: b, below) -----------------------------
proc column {j t} {
    global s yC0 pitch yP1 ybar yvb colbit colny
    set k [lindex $colbit $j]
    set n [lindex $colny $j]
    set u [colu $j]
    set nm [expr {$t > 0 ? "a" : "b"}]
    set lc [lindex $::lcm $k]
    set cp [expr {$lc + 1.6}]
    # C_m: near end at yC0, cells at yC0 + 1.3 + 2.6 i
    devf Cm${j}${nm} sky130_fd_pr__cap_mim_m3_1 [X $u] [expr {$t * ($yC0 + $n * $cp / 2.0)}] $s 0 \
        w 1 l $lc nx 1 ny $n wmin 1 lmin 1
    # C_p: far end at yP1
    devf Cp${j}${nm} sky130_fd_pr__cap_mim_m3_1 [X $u] [expr {$t * ($yP1 - $n * $pitch / 2.0)}] $s 0 \
        w 1 l 1 nx 1 ny $n wmin 1 lmin 1
    set yc1 [expr {$yC0 + $cp / 2.0}]
    set ycn [expr {$yC0 + $cp / 2.0 + ($n - 1) * $cp}]
    set yp1 [expr {$yP1 - 1.3}]
    set ypn [expr {$yP1 - 1.3 - ($n - 1) * $pitch}]
    # top plates: C_m's down to the tank bar (via4), C_p's up to the vss bar
    vline metal4 [X [expr {$u + 0.73}]] [expr {$t * $ybar}] [expr {$t * $yc1}] 0.52
    stack [X [expr {$u + 0.73}]] [expr {$t * $ybar}] 4 5
    vline metal4 [X [expr {$u + 0.73}]] [expr {$t * $yp1}] [expr {$t * $yvb}] 0.52
    # the plate: the bottom plates' met4 strip, from the last C_m cell across the gap to the
    # nearest C_p cell
    vline metal4 [X [expr {$u - 1.17}]] [expr {$t * $ycn}] [expr {$t * $ypn}] 0.52
}

# --- a switch at u_k, its plates on met3 (a up at u + 0.65, b down at u - 0.65) and its gate ---
proc swdev {k} {
    global s sww
    set w [dict get $sww $k]
    set u [colu $k]
    devf S$k sky130_fd_pr__nfet_01v8_lvt [X $u] 0 $s 0 guard 0 w $w l 0.15 nf 1
    set ys [expr {$w / 2.0 + 0.5}]
    foreach t {1 -1} {
        set xs [X [expr {$u + $t * 0.22}]]
        set xp [X [expr {$u + $t * 0.65}]]
        hline metal1 $xs $xp 0 0.23
        vline metal1 $xp 0 [expr {$t * $ys}] 0.23
        stack $xp [expr {$t * $ys}] 1 3
        vline metal3 $xp [expr {$t * $ys}] [expr {$t * ($::yC0 + 1.2)}] 0.3
    }
    # gate: the upper contact's pad grown to met1's minimum area; the lower one down to the code line
    rect metal1 [X [expr {$u - 0.145}]] [expr {$w / 2.0 + 0.16}] [X [expr {$u + 0.145}]] [expr {$w / 2.0 + 0.45}]
    vline metal1 [X $u] [expr {-($w / 2.0 + 0.25)}] [yG $k] 0.23
    stack [X $u] [yG $k] 1 2
}

# --- the two plate resistors of bit k (a above, b below), at u_k + 1.5 ------------------------
proc resistors {k} {
    global s yRc
    set u [colu $k]
    set ur [expr {$u + 1.5}]
    foreach t {1 -1} {
        set yc [expr {$t * ($yRc + 11.34)}]
        devf R${k}[expr {$t > 0 ? "a" : "b"}] sky130_fd_pr__res_xhigh_po_0p35 [X $ur] $yc $s [expr {$t < 0}] \
            guard 0 w 0.35 l 20 nx 2 snake 1
        set y0 [expr {$t * ($yRc + 1.08)}]
        foreach uc [list [expr {$ur - 0.415}] [expr {$ur + 0.415}]] {
            set xc [X $uc]
            rect locali [expr {$xc - 0.175}] [expr {$t * ($yRc + 0.1)}] [expr {$xc + 0.175}] [expr {$t * ($yRc + 2.06)}]
            box values [i [expr {$xc - 0.085}]] [i [expr {$y0 - 0.085}]] [i [expr {$xc + 0.085}]] [i [expr {$y0 + 0.085}]]
            sky130::mcon_draw vert
        }
        # inner contact to the plate's met3 line, outer one up (or down) on met3 to the bias line
        set xi [X [expr {$ur - 0.415}]]
        set xp [X [expr {$u + $t * 0.65}]]
        pad metal1 $xi $y0 0.18
        hline metal1 $xi $xp $y0 0.36
        stack $xp $y0 1 3
        stack [X [expr {$ur + 0.415}]] $y0 1 3
    }
    set xo [X [expr {$ur + 0.415}]]
    vline metal3 $xo [expr {-($yRc + 1.08)}] [expr {$yRc + 1.08}] 0.3
    stack $xo [yP $k] 2 3
}

# --- a half: s = -1 core I (left), +1 core Q (right) ----------------------------------------
proc half {TA TB} {
    global s ybar yvb xtrunk ytap
    for {set j 0} {$j < 5} {incr j} { column $j 1; column $j -1 }
    # bit 3's two columns: plates joined across the gap (met4), on each side
    set ug [expr {$::yC0 + 4*($::pitch + 0.06) + 0.7}]
    foreach t {1 -1} { hline metal4 [X [expr {[colu 3] - 1.17}]] [X [expr {[colu 4] - 1.17}]] [expr {$t * $ug}] 0.4 }
    for {set k 0} {$k < 4} {incr k} { swdev $k; resistors $k }
    # tank bars (met5) and vss bars (met4)
    foreach t {1 -1} T [list $TA $TB] {
        hline metal5 [X [expr {[colu 0] - 0.5}]] [X [expr {[colu 4] + 1.9}]] [expr {$t * $ybar}] 1.6
        label_at $T metal5 [X [colu 2]] [expr {$t * $ybar}]
        hline metal4 [X [expr {[colu 0] - 0.5}]] [X [expr {$xtrunk + 0.3}]] [expr {$t * $yvb}] 0.5
        stack [X $xtrunk] [expr {$t * $yvb}] 3 4
        stack [X $xtrunk] [expr {$t * $ytap}] 1 3
    }
    vline metal3 [X $xtrunk] [expr {-$yvb}] $yvb 0.5
}

# --- an inverter: nfet at yn, pfet at yp (above), gate column at x; input on met3 at x + 0.6
# from the gate's via down or up to yin, output on met3 at x - 0.24 from the drains to yout;
# nfet source on met1 down to the rail at yn - 1, pfet source to the ring's rail at yp + 1.25
# (psrc vdd) or on met2 up to yvpl (psrc vpl)
proc inverter {name x yn yp psrc yin yout} {
    dev ${name}n sky130_fd_pr__nfet_01v8 $x $yn -1 guard 0 w 0.42 l 0.15 nf 1
    dev ${name}p sky130_fd_pr__pfet_01v8 $x $yp -1 guard 1 viagt 100 w 0.84 l 0.15 nf 1
    vline metal1 $x [expr {$yn + 0.37}] [expr {$yp - 0.625}] 0.23
    rect metal1 [expr {$x - 0.145}] [expr {$yn - 0.66}] [expr {$x + 0.145}] [expr {$yn - 0.37}]
    rect metal1 [expr {$x - 0.145}] [expr {$yp + 0.625}] [expr {$x + 0.145}] [expr {$yp + 0.915}]
    set yj [expr {($yn + $yp) / 2.0 - 0.13}]
    hline metal1 $x [expr {$x + 0.6}] $yj 0.23
    stack [expr {$x + 0.6}] $yj 1 3
    vline metal3 [expr {$x + 0.6}] [expr {min($yj, $yin)}] [expr {max($yj, $yin)}] 0.3
    stack [expr {$x + 0.6}] $yin 2 3
    set xo [expr {$x - 0.24}]
    stack $xo $yn 1 3
    stack $xo [expr {$yp - 0.24}] 1 3
    vline metal3 $xo [expr {min($yn, $yout)}] [expr {max($yp - 0.24, $yout)}] 0.3
    stack $xo $yout 2 3
    hline metal1 [expr {$x + 0.24}] [expr {$x + 0.6}] $yn 0.23
    vline metal1 [expr {$x + 0.6}] [expr {$yn - 1.0}] $yn 0.23
    if {$psrc == "vdd"} {
        hline metal1 [expr {$x + 0.24}] [expr {$x + 0.6}] [expr {$yp + 0.24}] 0.23
        vline metal1 [expr {$x + 0.6}] [expr {$yp + 0.24}] [expr {$yp + 1.25}] 0.23
    } else {
        stack [expr {$x + 0.24}] [expr {$yp + 0.24}] 1 2
        vline metal2 [expr {$x + 0.24}] [expr {$yp + 0.24}] $::yvpl 0.3
    }
}

set s -1
half ip in
set s 1
half qp qn

# --- the middle: inverters and their lines ------------------------------------------------
set yAn 9.5
set yAp 11.9
set yvpl 14.0
set yBn -13.9
set yBp -11.5
set xinv {1.3 3.7 6.1 8.5}
for {set k 0} {$k < 4} {incr k} {
    set xk [lindex $xinv $k]
    # core I's plate bias pi_k = not c_k (row A, left): input from the c_k line, output to pi_k
    inverter Ii$k [expr {-$xk}] $yAn $yAp vpl [yR $k] [yP $k]
    stack [expr {-$xk + 0.6}] [yG $k] 2 3
    # core Q's plate bias pq_k = not cb_k (row A, right): input from the cb_k line, output to pq_k
    inverter Iq$k $xk $yAn $yAp vpl [yG $k] [yP $k]
    # the code inverter cb_k = not c_k (row B, right): input from c_k's route, output to cb_k
    inverter Ic$k $xk $yBn $yBp vdd [yR $k] [yG $k]
    # lines: c_k (gates of core I, left), its route to the code inverter, cb_k (gates of core Q,
    # right), pi_k and pq_k (plate biases)
    hline metal2 [expr {-[colu $k] - 0.12}] [expr {-$xk + 0.6}] [yG $k] 0.3
    label_at c$k metal2 [expr {-$xk + 0.6 - 0.5}] [yG $k]
    hline metal2 [expr {-$xk + 0.6}] [expr {$xk + 0.6}] [yR $k] 0.3
    hline metal2 [expr {$xk - 0.24}] [expr {[colu $k] + 0.12}] [yG $k] 0.3
    hline metal2 [expr {-[colu $k] - 1.915 - 0.15}] [expr {-$xk - 0.24}] [yP $k] 0.3
    hline metal2 [expr {$xk - 0.24}] [expr {[colu $k] + 1.915 + 0.15}] [yP $k] 0.3
}
# rails: row A's nfet sources on vpo (met1), its pfets' rings on vdd (met1), vpl (met2) above;
# row B's nfet sources on vss, rings on vdd
hline metal1 -10.1 10.1 [expr {$yAn - 1.0}] 0.3
hline metal1 -9.0 9.0 [expr {$yAp + 1.25}] 0.23
hline metal2 -9.0 9.0 $yvpl 0.3
label_at vpl metal2 0 $yvpl
rect nwell -9.7 [expr {$yAp - 1.515}] 9.7 [expr {$yAp + 1.515}]
hline metal1 0.0 10.1 [expr {$yBn - 1.0}] 0.3
hline metal1 0.0 9.0 [expr {$yBp + 1.25}] 0.23
rect nwell 0.2 [expr {$yBp - 1.515}] 9.7 [expr {$yBp + 1.515}]
# vdd: row A's ring rail down the middle (met3, x = 0.3) to row B's
stack 0.3 [expr {$yAp + 1.25}] 1 3
stack 0.3 [expr {$yBp + 1.25}] 1 3
vline metal3 0.3 [expr {$yBp + 1.25}] [expr {$yAp + 1.25}] 0.3
label_at vdd metal1 -5.0 [expr {$yAp + 1.25}]
# vss: tap rows across the cell, row B's rail up to the lower one (met3, x = 9.9)
foreach t {1 -1} {
    ptap 0 [expr {$t * $ytap}] [expr {2 * $xtrunk - 1.0}]
    hline metal1 [expr {-$xtrunk}] $xtrunk [expr {$t * $ytap}] 0.3
}
stack 9.9 [expr {$yBn - 1.0}] 1 3
stack 9.9 [expr {-$ytap}] 1 3
vline metal3 9.9 [expr {$yBn - 1.0}] [expr {-$ytap}] 0.3
label_at vss metal1 -5.0 $ytap

# --- vpo: the res_high_po divider above row A, contacts at the bottom (y = yR0 + 1) --------
set yR0 16.0
proc snake {name x l nx} {
    set w [expr {($nx - 1) * 0.83}]
    dev $name sky130_fd_pr__res_high_po_0p35 [expr {$x + $w/2.0}] [expr {$::yR0 + $l/2.0}] -1 \
        guard 0 w 0.35 l $l nx $nx snake 1
    foreach xc [list $x [expr {$x + $w}]] {
        rect locali [expr {$xc - 0.175}] [expr {$::yR0 + 0.1}] [expr {$xc + 0.175}] [expr {$::yR0 + 2.06}]
        box values [i [expr {$xc - 0.085}]] [i [expr {$::yR0 + 0.915}]] [i [expr {$xc + 0.085}]] [i [expr {$::yR0 + 1.085}]]
        sky130::mcon_draw vert
        pad metal1 $xc [expr {$::yR0 + 1.0}] 0.18
    }
}
set xpb -5.5
set xpt -3.0
set nxt 10
set yc [expr {$yR0 + 1.0}]
snake Rpb $xpb 21.0 2
snake Rpt $xpt 33.92 $nxt
set xpbo [expr {$xpb + 0.83}]
set xpto [expr {$xpt + ($nxt - 1) * 0.83}]
# vss: left on met1 to x = -9.9, down on met3 to the upper tap row
hline metal1 -9.9 $xpb $yc 0.3
stack -9.9 $yc 1 3
stack -9.9 $ytap 1 3
vline metal3 -9.9 $ytap $yc 0.3
# vdd: down on met1 to row A's ring rail
vline metal1 $xpt [expr {$yAp + 1.25}] $yc 0.3
# vpo: met2 along the contacts to x = 9.9, down on met3 to row A's vpo rail
foreach x [list $xpbo $xpto] { stack $x $yc 1 2 }
stack 9.9 $yc 2 3
hline metal2 $xpbo 9.9 $yc 0.3
vline metal3 9.9 [expr {$yAn - 1.0}] $yc 0.3
stack 9.9 [expr {$yAn - 1.0}] 1 3

cd $out
writeall force
gds write sqc_trim_coarse.gds
puts "layout: wrote $out/sqc_trim_coarse.mag and .gds"
quit -noprompt
