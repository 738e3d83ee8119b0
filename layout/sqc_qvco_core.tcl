# ==========================================================================
# sqc_qvco_core.tcl: layout of the quadrature VCO's drawn core
# ==========================================================================
# Run in Magic (sky130A rc file), batch: magic -dnull -noconsole -rcfile ... this.tcl
# (make gds). Writes sqc_qvco_core.mag (with its device cells) and .gds into $LAYOUT_DIR,
# else build/layout. Every device is drawn by the kit's own generators (sky130::*_draw through
# magic::gencell), sized as in spice/sqc_qvco_core.spice; the wiring is straight metal drawn
# here; every net carries its schematic name (ports numbered in the .subckt's order).
#
# Floor plan (x to the right, y up, um; core I left of x = 0, core Q its mirror image):
#   y -28..-2  bottom strip: the trim nodes' bias resistors and the code lines' decoupling
#              MIMs (proc bottom), vpl brought down the centre line on met4
#   y  0..6    n pairs (Mn1 under ip, Mn2 under in; sources on cm1), vss rail below
#   y  7..14   p pairs, each in its guard ring (Mp1 under ip, Mp2 under in; sources on
#              cm3); on the centre line between the halves, the six trim inverters; C_s of
#              in below the in trim row's inner end
#   y 14..21   trim bank on its tapped nodes: in-row, the six code lines (tb on I, t on Q),
#              ip-row; C_s of ip beyond the rows' outer end, under the met4 bar
#   y 21..41   main bank: five MIM columns a side, top plates down to a met4 bar under the
#              columns, bottom plates up on met3
#   y 42..60   the four bank switches (bit k in row k) on the core's centre line, b_k lines
#              straight across both cores
#   y 60..68   the band inverters on the cell's centre line (vpo line under their nfets),
#              vpl, bb_k lines across
#   y 69..103  one res_high_po snake a floating plate; on the centre line, the two snakes of
#              the vpo divider (the on plates' bias)
# Tank buses: met5, vertical, one over each pair device (ip over Mn1/Mp1, in over Mn2/Mp2);
# every tank connection is a met4 stub at its own height and a via4 under the bus.
# Layers: met1 inside devices, met2 horizontal lines, met3 vertical lines, met4/met5 tank.
# Coil pads (pi models outside the cell), all on met5, which the cell leaves free elsewhere:
# the main coil of core I lands on the tank buses ip and in at their top ends (y ~ 22, the
# leads come in over the MIM columns), core Q's on qp and qn; the tail coils land on the pads
# cm1 (I) and cm2 (Q) between the n-pair devices, cm3 and cm4 between the p-pair devices, so
# each tail node is one short met2 bar across its pair and one via stack.

set lib sky130
snap internal
drc off
set out [expr {[info exists ::env(LAYOUT_DIR)] ? $::env(LAYOUT_DIR) : "build/layout"}]
file mkdir $out
cellname create sqc_qvco_core
load sqc_qvco_core -silent

source [file join [file dirname [file normalize [info script]]] sqc_layout_lib.tcl]
set s -1                                 ;# -1 draws core I (left), +1 core Q (mirror image)
set ports {ip in qp qn cm1 cm2 cm3 cm4 b3 b2 b1 b0 t5 t4 t3 t2 t1 t0 vpl vdd vss}

# --- floor plan (um) ----------------------------------------------------------------------
set uc  32.0          ;# each core's centre line, |x|
set dp   6.5          ;# pair devices and tank buses at uc +- dp (ip/qp outer, in/qn inner)
set yn   3.0          ;# n pairs
set yp  10.3          ;# p pairs
set wp   5.2          ;# p pairs' finger width (um), 20 fingers; their rings' vdd rail at yp - wp/2 - 0.825
set nfp 20
set yti 15.0          ;# trim row on in/qn
set yL0 16.2          ;# trim code line k at yL0 + 0.6 k
set ytp 20.4          ;# trim row on ip/qp
set ybar 21.15        ;# met4 tank bars under the MIM columns, via4 to the buses here
set yb0 22.3          ;# bottom of the MIM columns (their met4 ends)
set ys0 43.8          ;# bank switch k at ys0 + 4.6 k
set yin  9.2          ;# trim inverters: nfets
set yip 11.6          ;#                 pfets
set ybn 61.0          ;# band inverters: nfets
set ybp 63.4          ;#                 pfets
set yvpl 65.4         ;# vpl rail (met2)
set yvpo 60.5         ;# vpo line (met2) under the band inverters' nfets
set yB0 66.1          ;# bb_k line at yB0 + 0.6 k
set yR0 68.8          ;# bottom of the bias resistors
set pitch 6.05        ;# MIM column pitch: 4.86 um plate, and capm 1.34 um from the next plate
# MIM units a bit: w, l, units a column; grid-exact sizes, the same as the schematic (a unit
# 19.8 fF + the bit's correction, design note: The main bank's carries); bit 3 takes two columns
set mim {0 {2.97 3.47 1} 1 {3.00 3.22 2} 2 {3.00 3.11 4} 3 {2.90 3.16 4}}
set wall 62.0         ;# half width of the cell

# a core's columns: bit of column j (j = 0 inner .. 4 outer); bit 3 takes two
set colbit {0 1 2 3 3}
proc colu {j m} { return [expr {$::uc + $m * (2.85 + $j * $::pitch)}] }

# --- one core (the global s picks the half) -------------------------------------------------
proc core {P N CMN CMP XI TL XTP XTN} {
    global wp nfp uc dp yn yp yti yL0 ytp ybar yb0 ys0 yR0 pitch mim colbit s
    # ---- switching pairs: n (nfet_01v8_lvt 12 x 3 um) and p (pfet_01v8 20 x 5.2 um), each
    # device one interdigitated generator cell with even nf, so both end strips are sources
    # and every inner source strip is shared by two fingers. Drain strips (odd) go to a met2
    # bar just above the centre, sources (even) to one just below that runs on across the
    # pair: the tail node sits between the two devices, so cm is one short bar. Each drain
    # rises to its tank bus (met5) over the device centre; the cross-coupled gate leaves at
    # the bar end facing the other device and crosses on met4 to that device's centre.
    # Contact metal on the middle part of each strip only (cov %, li beyond): the strips'
    # side-by-side met1 is most of the tank-to-tail wiring capacitance (design note: Wiring
    # capacitance of the drawn core); the bars sit within it, yb above and below the centre.
    foreach {row type w nf go yc tag cov yb} [list n sky130_fd_pr__nfet_01v8_lvt 3 12 0.275 $yn Mn 30 0.25 \
                                                 p sky130_fd_pr__pfet_01v8 $wp $nfp 0.32 $yp Mp 20 0.25] {
        set hw [expr {$nf * 0.24 + 0.145}]
        set yd [expr {$yc + $yb}]
        set ysrc [expr {$yc - $yb}]
        foreach {m D G} [list 1 $P $N -1 $N $P] {
            set u [expr {$uc + $m * $dp}]
            set x [X $u]
            dev ${tag}_$D $type $x $yc $s guard 1 viagb 100 viasrc $cov viadrn $cov w $w l 0.15 nf $nf
            gates $x $yc $w $nf [expr {$s * $m}] $go
            sdbar $x $nf 1 $yd 0.26
            sdbar $x $nf 0 $ysrc 0.26
            stack $x $yd 2 4
            vline metal4 $x [expr {$yc - $w/2.0 - $go - 0.15}] [expr {$yc + $w/2.0 + $go + 0.15}] 0.5
            stack $x $yc 4 5
            # gate exit: top bar for the outer device, bottom bar for the inner one
            set yg [expr {$yc + $m * ($w/2.0 + $go)}]
            set xe [X [expr {$u - $m * ($nf * 0.24 + 0.55)}]]
            hline metal1 $xe $x [expr {$yg + $m*0.045}] 0.14
            stack $xe $yg 1 4
            hline metal4 $xe [X [expr {$uc - $m * $dp}]] $yg 0.3
        }
        # shared sources: the tail node between the devices
        hline metal2 [X [expr {$uc - $dp + $nf*0.24}]] [X [expr {$uc + $dp - $nf*0.24}]] $ysrc 0.26
        # the tail coil's pad: met5 (2 x 2 um, its minimum area) over the tail bar, between
        # the two tank buses
        stack [X $uc] $ysrc 2 5
        pad metal5 [X $uc] $ysrc 1.0
        if {$row == "n"} { set cm $CMN } else { set cm $CMP }
        label_at $cm metal5 [X $uc] $ysrc
    }
    # ---- tank buses (met5) over the pair devices, from the n pair to the MIM bars
    foreach {m T} [list 1 $P -1 $N] {
        vline metal5 [X [expr {$uc + $m*$dp}]] [expr {$yn - 0.9}] [expr {$ybar + 0.9}] 1.6
        label_at $T metal5 [X [expr {$uc + $m*$dp}]] [expr {$ybar + 0.4}]
    }
    # ---- trim rows: nfet_01v8 0.42 x 0.15 um units as MOS capacitors, bit k = 2^k fingers
    # sharing their source/drain strips (all on the code line); gate bars along the row
    foreach {yr T par} [list $ytp $P ip $yti $N in] {
        set u0 [expr {$uc - 18.25}]
        set us {}
        for {set k 0} {$k < 6} {incr k} {
            set nf [expr {1 << $k}]
            set wk [expr {$nf * 0.48 + 0.23}]
            set u [expr {$u0 + $wk/2.0}]
            lappend us $u
            dev T${par}${k}_$T sky130_fd_pr__nfet_01v8 [X $u] $yr $s guard 0 w 0.42 l 0.15 nf $nf
            sdbar [X $u] $nf 0 $yr 0.26
            sdbar [X $u] $nf 1 $yr 0.26
            set u0 [expr {$u0 + $wk + 0.8}]
        }
        set ua [expr {$uc - 18.25 - 0.3}]
        set ub [expr {$u0 - 0.8 + 0.3}]
        foreach sg {1 -1} { hline metal1 [X $ua] [X $ub] [expr {$yr + $sg*0.53}] 0.14 }
        foreach u [list $ua $ub] { vline metal1 [X $u] [expr {$yr - 0.6}] [expr {$yr + 0.6}] 0.23 }
        set ::trim_ua($s) $ua
        set ::trim_ub($s) $ub
    }
    # code line stubs (met3), one a bit, through both rows
    for {set k 0} {$k < 6} {incr k} {
        set x [X [lindex $us $k]]
        set yl [expr {$yL0 + 0.6*$k}]
        vline metal3 $x $yti $ytp 0.3
        stack $x $yti 2 3
        stack $x $ytp 2 3
        stack $x $yl 2 3
    }
    set ::lineend($s) [X [expr {[lindex $us 5] + 0.3}]]
    # ---- tapped trim nodes: each row's gates are its trim node, coupled to its tank by C_s
    # (cap_mim_m3_1 5.4 x 5.4 um, top plate on the tank) and biased from vpl through a resistor
    # in the bottom strip. C_s of P beyond the rows' far end, its top plate up to the tank bar;
    # C_s of N below the in row's near end, its top plate across on met4 to the N device's riser.
    set ucs [expr {$uc + 24.5}]
    dev Cs_$P sky130_fd_pr__cap_mim_m3_1 [X $ucs] 17.4 $s w 5.4 l 5.4 nx 1 ny 1
    vline metal4 [X [expr {$ucs + 0.73}]] [expr {17.4 + 2.9 - 1.2}] $ybar 0.52
    set ub $::trim_ub($s)
    stack [X [expr {$ub + 0.25}]] [expr {$ytp - 0.45}] 1 3
    hline metal3 [X [expr {$ub + 0.25}]] [X $ucs] [expr {$ytp - 0.45}] 0.5
    label_at $XTP metal3 [X [expr {$ub + 1.0}]] [expr {$ytp - 0.45}]
    # down to the bottom strip (its resistor), on met3 from the plate's centre
    vline metal3 [X $ucs] -1.4 15.0 0.5
    set ucn [expr {$uc - 18.0}]
    dev Cs_$N sky130_fd_pr__cap_mim_m3_1 [X $ucn] 10.6 $s w 5.4 l 5.4 nx 1 ny 1
    hline metal4 [X [expr {$ucn + 0.73}]] [X [expr {$uc - $dp}]] 10.6 0.5
    set ua $::trim_ua($s)
    vline metal1 [X $ua] 13.67 [expr {$yti - 0.55}] 0.23
    stack [X $ua] 13.85 1 3
    vline metal3 [X $ua] 13.2 13.85 0.5
    label_at $XTN metal3 [X $ua] 13.4
    vline metal3 [X [expr {$ucn + 2.0}]] -1.4 8.2 0.5
    # ---- main bank: five MIM columns a side (bit 0, 1, 2, 3, 3 from the core's centre
    # out), top plates (the tank) down to a met4 bar, bottom plates (the floating plates)
    # up on met3 to their switch and resistor. Bottom-plate sides face the core's centre.
    foreach {m T side} [list 1 $P a -1 $N b] {
        hline metal4 [X [expr {$uc + $m*0.3}]] [X [expr {$uc + $m*(2.85 + 4*$pitch + 1.0)}]] $ybar 0.5
        stack [X [expr {$uc + $m*$dp}]] $ybar 4 5
        for {set j 0} {$j < 5} {incr j} {
            set b [lindex $colbit $j]
            lassign [dict get $mim $b] mw ml ny
            set H [expr {$ny * ($ml + 1.6)}]
            set u [colu $j $m]
            set ::ptop($b) [expr {$yb0 + $H - 0.6}]
            set mir [expr {$s * $m}]
            dev C${side}${b}_${j}_$T sky130_fd_pr__cap_mim_m3_1 [X $u] [expr {$yb0 + $H/2.0}] $mir w $mw l $ml nx 1 ny $ny
            # top plate strip (0.73 um off the column centre, away from the core's centre), up
            # into the first unit's top plate: a one-unit cell (bit 0) has no met4 exit of its own
            vline metal4 [X [expr {$u + $m*0.73}]] [expr {$ybar}] [expr {$yb0 + 1.2}] 0.52
            if {$j == 4} {
                hline metal3 [X [colu 3 $m]] [X $u] [expr {$::ptop(3) - 0.4}] 0.8
            }
        }
    }
    # ---- bank switches (nfet_01v8_lvt, 3 um fingers, bit k 2^(k+1) fingers) on the core's
    # centre line, row k; a plates on odd strips (upper bar), b plates on even (lower bar);
    # contact metal on the middle 30 % of the strips (their side-by-side coupling would
    # bridge the open switch); the gate leaves toward the cell centre on the b_k line
    for {set k 0} {$k < 4} {incr k} {
        set nf [expr {2 << $k}]
        set hw [expr {$nf * 0.24 + 0.145}]
        set y [expr {$ys0 + 4.6*$k}]
        set x [X $uc]
        dev S${k}_$P sky130_fd_pr__nfet_01v8_lvt $x $y $s guard 0 viasrc 30 viadrn 30 w 3 l 0.15 nf $nf
        gates $x $y 3 $nf $s 0.275
        sdbar $x $nf 1 [expr {$y + 0.25}] 0.26
        sdbar $x $nf 0 [expr {$y - 0.25}] 0.26
        set j [expr {min($k,3)}]
        foreach {m yy} [list 1 [expr {$y + 0.25}] -1 [expr {$y - 0.25}]] {
            set xv [X [colu $j $m]]
            hline metal2 $xv $x $yy 0.36
            stack $xv $yy 2 3
        }
        set xe [X [expr {$uc - $nf * 0.24 - 0.55}]]
        hline metal1 $xe $x [expr {$y + 1.82}] 0.14
        stack $xe [expr {$y + 1.775}] 1 2
        hline metal2 $xe 0 [expr {$y + 1.775}] 0.3
    }
    # ---- bias resistors (res_high_po 0.35 um, one snake of six a floating plate) above
    # the switches; inner contact on the plate's met3 line, outer one down to bb_k
    for {set k 0} {$k < 4} {incr k} {
        set j [expr {min($k,3)}]
        foreach {m side} {1 a -1 b} {
            set uv [colu $j $m]
            set xv [X $uv]
            vline metal3 $xv [expr {$::ptop($k) - 0.5}] [expr {$yR0 + 1.0}] 0.5
            label_at ${XI}${k}${side} metal3 $xv [expr {$yR0 - 4.0}]
            dev R${k}${side}_$P sky130_fd_pr__res_high_po_0p35 [X [expr {$uv + $m*2.075}]] [expr {$yR0 + 33.92/2}] $s \
                guard 0 w 0.35 l 33.92 nx 6 snake 1
            set xo [X [expr {$uv + $m*4.15}]]
            # the snake's contacts carry no metal: li, mcon and met1 on both
            foreach xc [list $xv $xo] {
                rect locali [expr {$xc - 0.175}] [expr {$yR0 + 0.1}] [expr {$xc + 0.175}] [expr {$yR0 + 2.06}]
                box values [i [expr {$xc - 0.085}]] [i [expr {$yR0 + 0.915}]] [i [expr {$xc + 0.085}]] [i [expr {$yR0 + 1.085}]]
                sky130::mcon_draw vert
            }
            stack $xv [expr {$yR0 + 1.0}] 1 3
            vline metal1 $xo [expr {$::yB0 + 0.6*$k}] [expr {$yR0 + 1.0}] 0.3
            stack $xo [expr {$::yB0 + 0.6*$k}] 1 2
        }
    }
}

# --- the cell ------------------------------------------------------------------------------
# Core Q is core I's mirror image about x = 0, so both tanks, both tails and both banks carry
# the same wiring (the I/Q error is set by their match); what they share (band and trim
# inverters, vss/vdd trunks) sits on the centre line, joined to both by straight lines.
set s -1
core ip in cm1 cm3 xi tb xtip xtin
set s 1
core qp qn cm2 cm4 xq t xtqp xtqn

# rails: vss on the n pairs' guard rings (met1), vdd on the p pairs' rings (met1)
hline metal1 -$wall $wall [expr {$yn - 2.285}] 0.3
hline metal1 -44.5 44.5 [expr {$yp - $wp/2.0 - 0.825}] 0.3
# substrate taps (latch-up: every n diffusion within 15 um of one), each on a vss rail:
# between the trim rows (rail down to the n pairs' rail at the cell's sides), under the
# switch rows and above them (with the band inverters), under the trim inverters
foreach sg {-1 1} {
    ptap [expr {$sg * 32.5}] 17.8 38.0
    hline metal1 [expr {$sg * 13.4}] [expr {$sg * 52.0}] 17.8 0.3
    vline metal1 [expr {$sg * 52.0}] [expr {$yn - 2.285}] 17.8 0.3
}
ptap 0 41.6 [expr {2*$wall - 4.0}]
hline metal1 [expr {-$wall + 1.5}] [expr {$wall - 1.5}] 41.6 0.3
stack -0.6 41.6 1 3
ptap 0 [expr {$ybn - 1.0}] [expr {2*$wall - 4.0}]
ptap 0 [expr {$yin - 1.0}] 15.6
# code lines: tb_k (core I, inverter outputs) and t_k (core Q, the code) on met2
set xinv {-7.4 -5.0 -2.6 2.6 5.0 7.4}
for {set k 0} {$k < 6} {incr k} {
    set xk [lindex $xinv $k]
    set yl [expr {$yL0 + 0.6*$k}]
    hline metal2 $lineend(-1) [expr {$xk + 0.01}] $yl 0.3
    hline metal2 [expr {$xk + 0.35}] $lineend(1) $yl 0.3
    label_at tb$k metal2 [expr {$xk - 1.0}] $yl
    label_at t$k metal2 [expr {$xk + 1.0}] $yl
}
# bb_k lines across both cores
for {set k 0} {$k < 4} {incr k} {
    set yl [expr {$yB0 + 0.6*$k}]
    hline metal2 [expr {-$wall + 3.5}] [expr {$wall - 3.5}] $yl 0.3
    label_at bb$k metal2 0 $yl
}

# --- inverters on the cell's centre line: nfet 0.42 / pfet 0.84 um, drains on the left strip
# (met3 output stub), sources on the right strip, gate column between the devices
proc inverter {name x yn yp nsrc psrc yout yin} {
    dev ${name}n sky130_fd_pr__nfet_01v8 $x $yn -1 guard 0 w 0.42 l 0.15 nf 1
    dev ${name}p sky130_fd_pr__pfet_01v8 $x $yp -1 guard 1 viagt 100 w 0.84 l 0.15 nf 1
    # gate; the unused pads (nfet bottom, pfet top) grown to met1's minimum area
    vline metal1 $x [expr {$yn + 0.37}] [expr {$yp - 0.625}] 0.23
    rect metal1 [expr {$x - 0.145}] [expr {$yn - 0.66}] [expr {$x + 0.145}] [expr {$yn - 0.37}]
    rect metal1 [expr {$x - 0.145}] [expr {$yp + 0.625}] [expr {$x + 0.145}] [expr {$yp + 0.915}]
    set yj [expr {($yn + $yp) / 2.0 - 0.13}]
    hline metal1 $x [expr {$x + 0.6}] $yj 0.23
    stack [expr {$x + 0.6}] $yj 1 3
    vline metal3 [expr {$x + 0.6}] $yj $yin 0.3
    stack [expr {$x + 0.6}] $yin 2 3
    # output
    stack [expr {$x - 0.24}] $yn 1 3
    stack [expr {$x - 0.24}] [expr {$yp - 0.24}] 1 3
    vline metal3 [expr {$x - 0.24}] $yn $yout 0.3
    stack [expr {$x - 0.24}] $yout 2 3
    # nfet source: right strip, right and down to the vss rail (trim), or to a via onto the
    # vpo line (met2) half-way to the rail (band)
    hline metal1 [expr {$x + 0.24}] [expr {$x + 0.6}] $yn 0.23
    if {$nsrc == "vss"} {
        vline metal1 [expr {$x + 0.6}] [expr {$yn - 1.0}] $yn 0.23
    } else {
        vline metal1 [expr {$x + 0.6}] $::yvpo $yn 0.23
        hline metal1 [expr {$x + 0.6}] [expr {$x + 0.78}] $::yvpo 0.23
        stack [expr {$x + 0.78}] $::yvpo 1 2
    }
    # pfet source: to vdd (the ring's met1, trim) or up on met2 to vpl (band)
    if {$psrc == "vdd"} {
        hline metal1 [expr {$x + 0.24}] [expr {$x + 0.6}] [expr {$yp + 0.24}] 0.23
        vline metal1 [expr {$x + 0.6}] [expr {$yp + 0.24}] [expr {$yp + 1.25}] 0.23
    } else {
        stack [expr {$x + 0.24}] [expr {$yp + 0.24}] 1 2
        vline metal2 [expr {$x + 0.24}] [expr {$yp + 0.24}] $::yvpl 0.3
    }
}
set s -1
for {set k 0} {$k < 6} {incr k} {
    set xk [lindex $xinv $k]
    inverter It$k $xk $yin $yip vss vdd [expr {$yL0 + 0.6*$k}] [expr {$yL0 + 0.6*$k}]
}
set xbinv {-5.0 -2.6 2.6 5.0}
for {set k 0} {$k < 4} {incr k} {
    set xk [lindex $xbinv $k]
    inverter Ib$k $xk $ybn $ybp vpo vpl [expr {$yB0 + 0.6*$k}] [expr {$ys0 + 4.6*$k + 1.775}]
    label_at b$k metal2 [expr {$xk + 1.2}] [expr {$ys0 + 4.6*$k + 1.775}]
}
# inverter rails (met1): vss under the nfets, vdd on the pfets' rings, vpl (met2) above
hline metal1 -8.0 8.0 [expr {$yin - 1.0}] 0.3
# one n-well under each inverter row's pfets
rect nwell -8.5 [expr {$yip - 1.515}] 8.5 [expr {$yip + 1.515}]
rect nwell -6.1 [expr {$ybp - 1.515}] 6.1 [expr {$ybp + 1.515}]
hline metal1 -8.0 8.0 [expr {$yip + 1.25}] 0.23
hline metal1 [expr {-$wall + 1.5}] [expr {$wall - 1.5}] [expr {$ybn - 1.0}] 0.3
hline metal1 -5.8 5.8 [expr {$ybp + 1.25}] 0.23
hline metal2 -5.8 5.8 $yvpl 0.3
label_at vpl metal2 0 $yvpl
# trunks on met3 up the centre line: vss at x = -0.6, vdd at x = +0.6
foreach y [list [expr {$yn - 2.285}] [expr {$yin - 1.0}] [expr {$ybn - 1.0}]] { stack -0.6 $y 1 3 }
vline metal3 -0.6 [expr {$yn - 2.285}] [expr {$ybn - 1.0}] 0.3
foreach y [list [expr {$yp - $wp/2.0 - 0.825}] [expr {$yip + 1.25}] [expr {$ybp + 1.25}]] { stack 0.6 $y 1 3 }
vline metal3 0.6 [expr {$yp - $wp/2.0 - 0.825}] [expr {$ybp + 1.25}] 0.3
label_at vss metal1 -20.0 [expr {$yn - 2.285}]

# --- vpo, the on plates' bias: a res_high_po divider from vdd in the free column on the centre
# line above the band inverters, both snakes' contacts at the bottom (y = yR0 + 1): the bottom
# resistor (vss, vpo ends) at the left, the top one (vdd, vpo ends) to its right. vss comes up
# on met1 at x = -6.3 from the inverters' vss rail, vdd on met1 from their vdd rail, vpo goes
# along met2 over the top resistor's contacts and down on met1 at x = +6.3 to the vpo line.
proc snake {name x l nx} {
    # a res_high_po_0p35 snake whose left contact is at x, both contacts at yR0 + 1, with li,
    # a contact and met1 on each (design note: The bias resistors' contacts carried no metal)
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
set xpb -5.5                             ;# the bottom resistor's vss contact
set xpt -3.0                             ;# the top resistor's vdd contact
set nxt 10
set yc [expr {$yR0 + 1.0}]
snake Rpb $xpb 3.88 2
snake Rpt $xpt 33.92 $nxt
set xpbo [expr {$xpb + 0.83}]
set xpto [expr {$xpt + ($nxt - 1) * 0.83}]
# vss: left to x = -6.3, down to the rail
hline metal1 -6.3 $xpb $yc 0.3
vline metal1 -6.3 [expr {$ybn - 1.0}] $yc 0.3
# vdd: down to the band inverters' vdd rail
vline metal1 $xpt [expr {$ybp + 1.25}] $yc 0.3
# vpo: met2 along the contacts' row from the bottom resistor's vpo end to x = +6.3, down on met1
# to the vpo line, which runs under the four band inverters' nfets
foreach x [list $xpbo $xpto 6.3] { stack $x $yc 1 2 }
hline metal2 $xpbo 6.3 $yc 0.3
vline metal1 6.3 $yvpo $yc 0.3
stack 6.3 $yvpo 1 2
hline metal2 -4.4 6.48 $yvpo 0.3
label_at vdd metal1 -20.0 [expr {$yp - $wp/2.0 - 0.825}]

# --- bottom strip, one half a side of the centre line (mirror images): the two trim nodes'
# bias resistors and the code lines' decoupling MIMs (bottom plates on vss). u is |x|.
#   y  0 .. -0.6   top channel (met2): the codes of the upper caps
#   y -1.9 .. -12.8  upper row: xtin's resistor (u 9.5-19), tb caps A and B (10 x 10 um), xtip's
#                  resistor (u 57.9-67.4); vpl on met2 at y -3.5 under them
#   y -13.45       vss rail (met4) between the rows, each cap's bottom plate on it
#   y -14.1 .. -24.5 lower row: t caps A1, A2 and T3 (5 x 5 um), tb cap C (10 x 10 um)
#   y -26.0 .. -27.8 bottom channel (met2): the codes of the lower caps, 1.34 um clear of capm
# The code lines come down from the inverters' stubs on met3 in the centre column (|x| < 9),
# where no cap lies. vpl comes down the centre line on met4 from its rail.
proc resv {name x ytop} {
    # a res_high_po_0p35 of 200 um (twelve 16.895 um segments), contacts at the top, li and
    # metal drawn on both (design note: The bias resistors' contacts carried no metal)
    box values 0 0 0 0
    magic::gencell ${::lib}::sky130_fd_pr__res_high_po_0p35 $name w 0.35 l 16.895 nx 12 snake 1 guard 0
    set c [instance list celldef $name]
    select cell $name
    delete
    getcell $c v child 0 0 parent [i $x] [i [expr {$ytop - 8.4475}]]
    select clear
    foreach xc [list [expr {$x - 4.565}] [expr {$x + 4.565}]] {
        rect locali [expr {$xc - 0.175}] [expr {$ytop - 2.06}] [expr {$xc + 0.175}] [expr {$ytop - 0.1}]
        box values [i [expr {$xc - 0.085}]] [i [expr {$ytop - 1.085}]] [i [expr {$xc + 0.085}]] [i [expr {$ytop - 0.915}]]
        sky130::mcon_draw vert
    }
}
proc mimcap {name u y w} {
    # a one-unit cap_mim_m3_1 w x w centred at X(u), y; the top plate's centre is at X(u + 0.73)
    dev $name sky130_fd_pr__cap_mim_m3_1 [X $u] $y $::s w $w l $w nx 1 ny 1
}
proc bottom {XTP XTN tb t} {
    # tb, t: this half's code nets from the outermost inverter in (i = 0, 1, 2); stubs at
    # |x| = xtb(i) (tb, inverter output) and xt(i) (t, its input)
    global s xinv
    set ks [expr {$s < 0 ? {0 1 2} : {5 4 3}}]
    foreach i {0 1 2} {
        set xk [lindex $xinv [lindex $ks $i]]
        lappend xtb [expr {abs($xk - 0.24)}]
        lappend xt [expr {abs($xk + 0.6)}]
    }
    # the trim nodes' resistors: xtin at u 14.24, xtip at u 62.65 (vpl on the inner contact)
    resv Rt_$XTN [X 14.24] -1.9
    resv Rt_$XTP [X 62.65] -1.9
    foreach {uc uv XT} [list 18.805 9.675 $XTN 67.215 58.085 $XTP] {
        stack [X $uc] -2.9 1 3
        vline metal1 [X $uv] -3.5 -2.9 0.3
        stack [X $uv] -3.5 1 2
    }
    hline metal3 [X 16.0] [X 19.055] -1.4 0.5
    vline metal3 [X 18.805] -2.9 -1.15 0.5
    hline metal3 [X 56.5] [X 67.465] -1.4 0.5
    vline metal3 [X 67.215] -2.9 -1.15 0.5
    hline metal2 0 [X 58.085] -3.5 0.3
    # decoupling caps: name, u, y centre, w, net, channel y, its stub's u, stub's lower end
    set caps [list \
        A  26.21 -7.6  10 [lindex $tb 1] -0.6  [lindex $xtb 1] 9.2 \
        B  42.53 -7.6  10 [lindex $tb 0] 0.0   [lindex $xtb 0] 9.2 \
        C  42.53 -19.3 10 [lindex $tb 2] -26.0 [lindex $xtb 2] 9.2 \
        T3 53.69 -16.8 5  [lindex $t 0]  -26.6 [lindex $xt 0] 10.27 \
        A1 23.71 -16.8 5  [lindex $t 1]  -27.2 [lindex $xt 1] 10.27 \
        A2 31.87 -16.8 5  [lindex $t 2]  -27.8 [lindex $xt 2] 10.27]
    foreach {nm u y w net yc ustub ystub} $caps {
        mimcap Cd${nm}_$net $u $y $w
        set half [expr {$w/2.0 + 0.2}]
        set utp [expr {$u + 0.73}]
        # the code: its stub down (met3) to the channel, across (met2), up or down (met4) into
        # the top plate
        vline metal3 [X $ustub] $yc $ystub 0.3
        stack [X $ustub] $yc 2 3
        hline metal2 [X $ustub] [X $utp] $yc 0.3
        stack [X $utp] $yc 2 4
        if {$yc > $y} {
            vline metal4 [X $utp] [expr {$y + $half - 1.2}] $yc 0.52
        } else {
            vline metal4 [X $utp] $yc [expr {$y - $half + 1.2}] 0.52
        }
        # the bottom plate (vss): the cell's own met4 strip over its bottom-plate contacts (the
        # side facing the centre line), out into the gap between the rows, to a met4 rail there:
        # no met3 may lie between the rows, within 1.34 um of both rows' capm
        set ub [expr {$u - ($w/2.0 + 0.67)}]
        if {$y > -13.45} {
            vline metal4 [X $ub] -13.45 [expr {$y - $half + 0.5}] 0.48
        } else {
            vline metal4 [X $ub] [expr {$y + $half - 0.5}] -13.45 0.48
        }
    }
    hline metal4 [X 20.29] [X 50.8] -13.45 0.5
    stack [X 50.1] -13.45 1 4
    vline metal1 [X 50.1] -13.45 [expr {$::yn - 2.285}] 0.3
}
set s -1
bottom xtip xtin {tb0 tb1 tb2} {t0 t1 t2}
set s 1
bottom xtqp xtqn {tb5 tb4 tb3} {t5 t4 t3}
# vpl down the centre line (met4) from its rail to the strip's vpl line
vline metal4 -1.0 -3.5 $yvpl 0.3
stack -1.0 -3.5 2 4
stack -1.0 $yvpl 2 4
# the vss rail reaches the strip's outer vss verticals
hline metal1 [expr {-$wall}] $wall [expr {$yn - 2.285}] 0.3

cd $out
writeall force
gds write sqc_qvco_core.gds
puts "layout: wrote $out/sqc_qvco_core.mag and .gds"
quit -noprompt
