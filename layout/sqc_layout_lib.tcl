# ==========================================================================
# sqc_layout_lib.tcl: drawing helpers of the project's Magic layout scripts
# ==========================================================================
# Sourced by layout/sqc_qvco_core.tcl and layout/sqc_tail_bank.tcl. Sizes in um in, Magic's
# internal 5 nm grid out; every device comes from the kit's own generators (magic::gencell).
# Globals the caller sets: lib (the kit's generator namespace), s (-1 or +1: the mirror of the
# half being drawn, read by X), ports (the cell's ports in its schematic's order, for label_at).

proc i {v} { return [expr {int(round($v * 200.0))}] }
proc X {u} { return [expr {$::s * $u}] }
proc rect {layer x0 y0 x1 y1} {
    box values [i [expr {min($x0,$x1)}]] [i [expr {min($y0,$y1)}]] \
               [i [expr {max($x0,$x1)}]] [i [expr {max($y0,$y1)}]]
    paint $layer
}
# a square pad of half side h centred at x y
proc pad {layer x y h} { rect $layer [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}] }
# lines: horizontal (y centre, width) and vertical (x centre, width)
proc hline {layer x0 x1 y w} { rect $layer $x0 [expr {$y-$w/2.0}] $x1 [expr {$y+$w/2.0}] }
proc vline {layer x y0 y1 w} { rect $layer [expr {$x-$w/2.0}] $y0 [expr {$x+$w/2.0}] $y1 }
# a via stack at x y from metal a to metal b (1..5), with the kit's enclosures
proc stack {x y a b} {
    for {set m $a} {$m < $b} {incr m} {
        switch $m {
            1 { pad via1 $x $y 0.13; pad metal1 $x $y 0.18; pad metal2 $x $y 0.18 }
            2 { pad via2 $x $y 0.14; rect metal2 [expr {$x-0.19}] [expr {$y-0.18}] [expr {$x+0.19}] [expr {$y+0.18}]; pad metal3 $x $y 0.25 }
            3 { pad via3 $x $y 0.16; pad metal3 $x $y 0.25; pad metal4 $x $y 0.25 }
            4 { pad via4 $x $y 0.59; pad metal4 $x $y 0.80; pad metal5 $x $y 0.90 }
        }
    }
}
# a kit device, centre at (x, y), mirrored left-right when fl > 0
proc dev {name type x y fl args} {
    box values 0 0 0 0
    magic::gencell ${::lib}::$type $name {*}$args
    set c [instance list celldef $name]
    select cell $name
    delete
    if {$fl > 0} { getcell $c h child 0 0 parent [i $x] [i $y] } else { getcell $c child 0 0 parent [i $x] [i $y] }
    select clear
}
# MOS helpers: strip k (0..nf) of a device centred at cx, with 0.48 um finger pitch
proc strip {cx nf k} { return [expr {$cx + ($k - $nf/2.0) * 0.48}] }
# gate bars above and below the fingers (at l = 0.15 the kit alternates the contacts between
# the two ends), joined by a met1 column at one side (side = -1 or +1); go is the contacts'
# offset from the diffusion edge (0.275 nfet, 0.32 pfet). The bars are 0.14 um on the
# contacts' outer half, 0.25 um from the strips' ends (design note: Wiring capacitance of
# the drawn core).
proc gates {cx cy w nf side go} {
    set hw [expr {$nf * 0.24 + 0.145}]
    foreach sg {1 -1} {
        set y [expr {$cy + $sg * ($w/2.0 + $go + 0.045)}]
        hline metal1 [expr {$cx-$hw}] [expr {$cx+$hw}] $y 0.14
    }
    set xc [expr {$cx + $side * ($hw + 0.255)}]
    vline metal1 $xc [expr {$cy-$w/2.0-$go-0.115}] [expr {$cy+$w/2.0+$go+0.115}] 0.23
    hline metal1 $xc [expr {$cx + $side*$hw}] [expr {$cy+$w/2.0+$go}] 0.23
    hline metal1 $xc [expr {$cx + $side*$hw}] [expr {$cy-$w/2.0-$go}] 0.23
}
# via1 on the strips of one parity (0 even, 1 odd) at height y, and a met2 bar (bw) across
proc sdbar {cx nf par y {bw 0.36}} {
    for {set k $par} {$k <= $nf} {incr k 2} {
        set x [strip $cx $nf $k]
        pad via1 $x $y 0.13
        rect metal1 [expr {$x-0.13}] [expr {$y-0.18}] [expr {$x+0.13}] [expr {$y+0.18}]
    }
    set x0 [strip $cx $nf $par]
    set x1 [strip $cx $nf [expr {$nf - (($nf - $par) % 2)}]]
    hline metal2 [expr {min($x0,$x1) - 0.18}] [expr {max($x0,$x1) + 0.18}] $y $bw
}
# a substrate tap row (psd, li, mcon) centred at x y, length len; its met1 rail is drawn apart
proc ptap {x y len} {
    box values [i [expr {$x - $len/2.0}]] [i [expr {$y - 0.085}]] [i [expr {$x + $len/2.0}]] [i [expr {$y + 0.085}]]
    sky130::subconn_draw
    for {set t [expr {$x - $len/2.0 + 0.3}]} {$t < $x + $len/2.0 - 0.2} {set t [expr {$t + 1.0}]} {
        rect mcon [expr {$t - 0.085}] [expr {$y - 0.085}] [expr {$t + 0.085}] [expr {$y + 0.085}]
    }
}
# a label on metal; a port is numbered in the schematic's order
proc label_at {name layer x y} {
    box values [i [expr {$x-0.1}]] [i [expr {$y-0.1}]] [i [expr {$x+0.1}]] [i [expr {$y+0.1}]]
    label $name c $layer
    set n [lsearch $::ports $name]
    if {$n >= 0} { port make [expr {$n + 1}] }
}

