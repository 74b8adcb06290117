# gain_stage layout

# Device sizes, as in spice/gain_stage.spice. Finger widths are per finger.
# The tunable sizes can be set within the range given, and the drawing follows them.
# deg_n must be even, because each of the two triode rows holds half of the units, and
# tail_n a multiple of four, because each tail row alternates its drains between the sides.
set pair_w 5.0          ;# nfet_01v8_lvt, 16 fingers a side in two islands of 8 (tunable, 5 to 6 um)
set pair_l 0.15
set tail_n 60           ;# nfet_01v8 fingers a side, over two rows
set tail_w 4.0
set tail_l 1.0
set deg_n 32            ;# nfet_01v8_lvt triode units from sa to sb (tunable, 28 to 36, even)
set deg_w 2.45
set deg_l 0.5
set dio_w 2.0           ;# nfet_01v8 triode gate diodes, four to sa and four to sb (tunable, 1.5 to 2.5 um)
set dio_l 0.5
set src_w 8.0           ;# pfet_01v8 triode gate sources, four a side
set src_l 1.0
set load_w 4.25         ;# nfet_01v8_lvt, 4 fingers
set load_l 0.5
set gate_n 5            ;# pfet_01v8 gate resistor units a side, drawn as the fingers of one device
set gatemos_w 1.6
set gatemos_l 0.5
set bleed_w 5.5         ;# pfet_01v8 bleed units, 4 fingers, four a side
set bleed_l 1.0
set source_l 2.2        ;# res_high_po_0p69 bleed source resistors

set out_dir build/layout

if {$deg_n % 2 != 0} {
    error "gain_stage: deg_n is $deg_n, and it must be even"
}
if {$tail_n % 4 != 0} {
    error "gain_stage: tail_n is $tail_n, and it must be a multiple of four"
}

# round to the 5 nm grid
proc grid {v} { expr {round($v * 200.0) / 200.0} }
proc um {v} { format %.3fum [grid $v] }
proc ceil5 {v} { expr {ceil($v / 0.005 - 1e-6) * 0.005} }
proc round5 {v} { expr {round($v / 0.005) * 0.005} }

proc setbox {x1 y1 x2 y2} {
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    box [um $x1] [um $y1] [um $x2] [um $y2]
}

proc rect {layer x1 y1 x2 y2} {
    setbox $x1 $y1 $x2 $y2
    paint $layer
}

# draw wires by their centre lines
proc hwire {layer x1 x2 y width} {
    set h [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $h}] $x2 [expr {$y + $h}]
}
proc vwire {layer x y1 y2 width} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] $y1 [expr {$x + $h}] $y2
}

# draw vias; a box larger than one cut becomes an array
proc mcon {x1 y1 x2 y2} { setbox $x1 $y1 $x2 $y2; sky130::mcon_draw }
proc via1box {x1 y1 x2 y2} { setbox $x1 $y1 $x2 $y2; sky130::via1_draw }
proc via2box {x1 y1 x2 y2} { setbox $x1 $y1 $x2 $y2; sky130::via2_draw }
proc via3box {x1 y1 x2 y2} { setbox $x1 $y1 $x2 $y2; sky130::via3_draw }
proc via1 {x y} { via1box [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}] }
proc via2 {x y} { via2box [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}] }
proc via3 {x y} { via3box [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}] }

# stack vias from metal lo up to metal hi
# A stack that passes through metal 3 gets a pad there of the layer's minimum area.
proc stack {x y lo hi} {
    for {set level $lo} {$level < $hi} {incr level} {
        via$level $x $y
    }
    if {$lo < 3 && $hi > 3} { rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}] }
}

# draw a p or n tap bar with local interconnect over its contacts
proc tapbar {kind x1 x2 y} {
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$kind eq "p"} { set diff psd; set cont psc } else { set diff nsd; set cont nsc }
    rect $diff [expr {$x1 - 0.12}] [expr {$y - 0.205}] [expr {$x2 + 0.12}] [expr {$y + 0.205}]
    rect $cont $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    rect li [expr {$x1 - 0.08}] [expr {$y - 0.085}] [expr {$x2 + 0.08}] [expr {$y + 0.085}]
}

# connect a stretch of a tap bar to metal 1
proc tapmetal {x1 x2 y} {
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    mcon $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
}

# place a kit device with its own origin at x y, turned by orient (Magic's 90 is clockwise)
proc place {name type x y params {orient {}}} {
    box 0 0 0 0
    magic::gencell sky130::$type $name {*}$params
    set cell [instance list celldef $name]
    select cell $name
    delete
    box 0 0 0 0
    getcell $cell {*}$orient child 0 0 parent [um $x] [um $y]
    identify $name
    select clear
}

# contact pitch and half width of a generated MOSFET
# The generator stretches the finger pitch of short multi-finger devices to a 0.185 um gate.
proc pitch {l nf} {
    set he [expr {$l / 2.0}]
    if {$nf > 1 && $he < 0.0925} { set he 0.0925 }
    expr {2 * [ceil5 $he] + 0.29}
}
proc halfwidth {l nf} { expr {($nf * [pitch $l $nf] + 0.29) / 2.0} }

# contact strips and gate centres of a generated MOSFET centred at c
proc positions {c l nf} {
    set pitch [pitch $l $nf]
    set strips {}
    set fingers {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend strips [grid [expr {$c + ($k - $nf / 2.0) * $pitch}]]
    }
    for {set k 0} {$k < $nf} {incr k} {
        lappend fingers [grid [expr {$c + ($k + 0.5 - $nf / 2.0) * $pitch}]]
    }
    list $strips $fingers
}

# gate pad offset beyond the diffusion, and the half length of a pad's metal 1
proc gatepad {kind} { expr {$kind eq "p" ? 0.32 : 0.275} }
proc padhalf {l} { expr {($l - 0.04 > 0.29 ? $l - 0.04 : 0.29) / 2.0} }

# place a MOSFET and record where its contacts are
# pads is top, bottom or both. Strips are the source and drain contacts from
# left to right, fingers the gate centres, ylo and yhi the diffusion's edges.
proc mos {name type x y w l nf pads {extra {}}} {
    global geom
    set kind [expr {[string match *pfet* $type] ? "p" : "n"}]
    set params [list w $w l $l nf $nf guard 0 {*}$extra]
    switch $pads {
        top    { lappend params topc 1 botc 0 }
        bottom { lappend params topc 0 botc 1 }
        both   { lappend params topc 1 botc 1 }
    }
    place $name $type $x $y $params

    lassign [positions $x $l $nf] strips fingers
    set half [round5 [expr {$w / 2.0}]]
    set gtp [gatepad $kind]
    set off [ceil5 [expr {($gtp + 0.035) / 2.0}]]
    switch $pads {
        top    { set dy [expr {-$off}] }
        bottom { set dy $off }
        both   { set dy 0.0 }
    }
    set ylo [grid [expr {$y + $dy - $half}]]
    set yhi [grid [expr {$y + $dy + $half}]]
    set geom($name) [dict create strips $strips fingers $fingers ylo $ylo yhi $yhi \
        padtop [grid [expr {$yhi + $gtp}]] padbot [grid [expr {$ylo - $gtp}]] \
        padhalf [padhalf $l]]
}

# place a MOSFET turned a quarter, its gate pads towards the axis on side s
# Its strips and fingers then run along x and are listed by y, bottom first. pad is the x
# of the gate pads, xin and xout are the diffusion's inner and outer ends.
proc mosturned {name type x y w l nf s} {
    global geom
    set kind [expr {[string match *pfet* $type] ? "p" : "n"}]
    place $name $type $x $y [list w $w l $l nf $nf guard 0 topc 1 botc 0] [expr {$s > 0 ? 270 : 90}]
    lassign [positions $y $l $nf] strips fingers
    set half [round5 [expr {$w / 2.0}]]
    set gtp [gatepad $kind]
    set off [ceil5 [expr {($gtp + 0.035) / 2.0}]]
    set geom($name) [dict create strips $strips fingers $fingers \
        xin [grid [expr {$x + $s * ($off - $half)}]] xout [grid [expr {$x + $s * ($off + $half)}]] \
        pad [grid [expr {$x - $s * ($half - $off + $gtp)}]] padhalf [padhalf $l]]
}

proc g {name key} {
    global geom
    dict get $geom($name) $key
}
proc strip {name k} { lindex [g $name strips] $k }
proc finger {name k} { lindex [g $name fingers] $k }

# place a high-resistance poly resistor centred at x y, its heads at the top and bottom
# The drawn body is 0.16 um shorter than l; each head reaches 2.16 um beyond it.
proc polyres {name type x y l} {
    place $name $type $x $y [list l $l guard 0]
}
proc resbody {l} { expr {($l - 0.16) / 2.0} }

# start the cell
puts "gain_stage: drawing"
cellname rename (UNNAMED) gain_stage
units internal
snap internal
file mkdir $out_dir
cd $out_dir

# lay out the floor plan: x = 0 is the axis of symmetry, y = 0 the bottom edge
# The tail rows set the width, with a vss column and the rails' margin beyond each end.
set tail_nf [expr {$tail_n + 2}]
set tail_end [halfwidth $tail_l $tail_nf]
set tail_vss_u [grid [expr {$tail_end + 0.745}]]
set half_width [grid [expr {$tail_end + 1.445}]]
set rail_height 2.0
set nbias_x 0.0
set vbleed_x -12.4
set out_x 7.6            ;# pair drain columns, outn left and outp right
set source_x 8.6         ;# source columns, sa left and sb right
set inp_x -9.6           ;# gate columns, both on the input side
set inn_x -11.0
set side_out_u 14.2      ;# load and bleed output columns
set edge_vdd_u 37.6
set well_u0 12.4          ;# inner edge of the load wells
set strap_width 0.8

# sink the tails
puts "gain_stage: tail sinks"
set tail_half [round5 [expr {$tail_w / 2.0}]]
set tail1_lo 1.7
set tail1_pad [expr {$tail1_lo + 2 * $tail_half + 0.275}]
set tail2_pad [expr {$tail1_pad + 0.625}]
set tail2_lo [expr {$tail2_pad + 0.275}]
set tail2_hi [expr {$tail2_lo + 2 * $tail_half}]
set tail1_bar 1.0
set tail2_bar [expr {$tail2_hi + 0.7}]
mos taila sky130_fd_pr__nfet_01v8 0 [expr {$tail1_lo + 0.155 + $tail_half}] $tail_w $tail_l $tail_nf top
mos tailb sky130_fd_pr__nfet_01v8 0 [expr {$tail2_lo - 0.155 + $tail_half}] $tail_w $tail_l $tail_nf bottom

set span [expr {$half_width - 0.4}]
foreach bar [list $tail1_bar $tail2_bar] {
    tapbar p -$span $span $bar
    tapmetal -$span $span $bar
    hwire m1 -$span $span $bar 0.8
}

# alternate the drains between the sides, take the sources to the tap bars
# Side a takes the strap beside the tap bar in the lower row and the one beside the gate
# pads in the upper row, so that sa and sb see the same wiring.
foreach row {taila tailb} flip {0 1} {
    set lo [g $row ylo]
    set hi [g $row yhi]
    if {$row eq "taila"} {
        set ya [expr {$lo + 0.3 * $tail_w}]
        set yb [expr {$lo + 0.7 * $tail_w}]
        set bar_edge [expr {$tail1_bar + 0.4}]
    } else {
        set ya [expr {$hi - 0.7 * $tail_w}]
        set yb [expr {$hi - 0.3 * $tail_w}]
        set bar_edge [expr {$tail2_bar - 0.4}]
    }
    set xs [g $row strips]
    hwire m2 -$span $span $ya 0.5
    hwire m2 -$span $span $yb 0.5
    for {set k 0} {$k <= $tail_nf} {incr k} {
        set x [lindex $xs $k]
        if {$k % 2 == 1 || $k == 0 || $k == $tail_nf} {
            if {$row eq "taila"} { vwire m1 $x $bar_edge $lo 0.23 } else { vwire m1 $x $hi $bar_edge 0.23 }
        } else {
            set side [expr {(($k - 2) / 2 + $flip) % 2}]
            via1 $x [expr {$side == 0 ? $ya : $yb}]
        }
    }
}

# bring pbias in over a vss strip of the tails, between an sa and an sb drain
set pbias_x [strip taila [expr {$tail_nf / 2 + 2 * round(12.4 / (2 * [pitch $tail_l $tail_nf]))}]]
set pbias_y $tail2_bar

# strap nbias over both pad rows and tie the dummy end fingers to vss
set padhalf [g taila padhalf]
set nbias_lo [expr {$tail1_pad - 0.115}]
set nbias_hi [expr {$tail2_pad + 0.115}]
rect m1 [expr {[finger taila 1] - $padhalf}] $nbias_lo [expr {[finger taila [expr {$tail_nf - 2}]] + $padhalf}] $nbias_hi
foreach k [list 0 [expr {$tail_nf - 1}]] outer [list 0 $tail_nf] {
    set xf [finger taila $k]
    set xo [strip taila $outer]
    set dir [expr {$xf > $xo ? 1 : -1}]
    vwire m1 $xo [g taila yhi] [g tailb ylo] 0.23
    rect m1 [expr {$xo - $dir * 0.115}] $nbias_lo [expr {$xf + $dir * $padhalf}] [expr {$tail1_pad + 0.115}]
    rect m1 [expr {$xo - $dir * 0.115}] [expr {$tail2_pad - 0.115}] [expr {$xf + $dir * $padhalf}] $nbias_hi
}
set nbias_y [expr {($nbias_lo + $nbias_hi) / 2.0}]
stack $nbias_x $nbias_y 1 3
vwire m3 $nbias_x 0 $nbias_y 0.4

# run the vss rail over the first tap bar and tie the tail ends down to it
puts "gain_stage: supply rails"
hwire m2 -$span $span $tail1_bar 0.8
via1box -$span [expr {$tail1_bar - 0.13}] $span [expr {$tail1_bar + 0.13}]
set segments [list -$span]
foreach x [lsort -real [list $vbleed_x $nbias_x $pbias_x]] {
    lappend segments [expr {$x - 0.6}] [expr {$x + 0.6}]
}
lappend segments $span
foreach {x1 x2} $segments {
    hwire m3 $x1 $x2 $tail1_bar 0.8
    via2box $x1 [expr {$tail1_bar - 0.14}] $x2 [expr {$tail1_bar + 0.14}]
    via3box $x1 [expr {$tail1_bar - 0.16}] $x2 [expr {$tail1_bar + 0.16}]
}
rect m4 -$half_width 0 $half_width $rail_height
foreach s {-1 1} {
    set x [expr {$s * $tail_vss_u}]
    stack $x $tail2_bar 1 3
    vwire m3 $x $tail1_bar $tail2_bar 0.4
}

# degenerate the pair: two triode rows and a diode row between the source columns
# Row B is row A turned half a turn about the centre of the diode row, with sa and sb
# exchanged, so sa and sb see the same wiring. The half turn also applies to the diode row.
# Each triode row ends in a dummy finger shorted to the strip beside it.
puts "gain_stage: degeneration"
set deg_nf [expr {$deg_n / 2 + 2}]
set deg_h [expr {2 * [round5 [expr {$deg_w / 2.0}]]}]
set dio_h [expr {2 * [round5 [expr {$dio_w / 2.0}]]}]
set dio_gap 1.25         ;# keeps the implant windows of the pads 0.27 um apart
set dega_lo [grid [expr {$tail2_bar + 0.65}]]
set dio_lo [grid [expr {$dega_lo + $deg_h + $dio_gap}]]
set degb_lo [grid [expr {$dio_lo + $dio_h + $dio_gap}]]
set dio_y [grid [expr {$dio_lo + $dio_h / 2.0}]]
mos dega sky130_fd_pr__nfet_01v8_lvt 0 [expr {$dega_lo + 0.155 + $deg_h / 2.0}] $deg_w $deg_l $deg_nf top
mos degb sky130_fd_pr__nfet_01v8_lvt 0 [expr {$degb_lo - 0.155 + $deg_h / 2.0}] $deg_w $deg_l $deg_nf bottom
mos degdio sky130_fd_pr__nfet_01v8 0 $dio_y $dio_w $dio_l 8 both

# assign the strips' nets
proc swap {net} { expr {$net eq "sa" ? "sb" : "sa"} }
set nets_a {}
for {set k 0} {$k <= $deg_nf} {incr k} {
    set j [expr {min(max($k, 1), $deg_nf - 1) - 1}]
    lappend nets_a [expr {$j % 2 == 0 ? "sa" : "sb"}]
}
set nets_b [lmap net [lreverse $nets_a] { swap $net }]

# strap each row, sa nearer the diodes in row A and sb in row B
set deg_q [round5 [expr {$deg_h / 4.0}]]
set ya [expr {$dega_lo + $deg_h / 2.0}]
set yb [expr {$degb_lo + $deg_h / 2.0}]
set deg_straps [dict create dega [list sa [expr {$ya + $deg_q}] sb [expr {$ya - $deg_q}]] \
    degb [list sb [expr {$yb - $deg_q}] sa [expr {$yb + $deg_q}]]]
foreach row {dega degb} nets [list $nets_a $nets_b] {
    set straps [dict get $deg_straps $row]
    foreach net {sa sb} {
        set y [dict get $straps $net]
        set xs {}
        for {set k 0} {$k <= $deg_nf} {incr k} {
            if {[lindex $nets $k] eq $net} {
                via1 [strip $row $k] $y
                lappend xs [strip $row $k]
            }
        }
        if {$net eq "sa"} {
            set far [expr {[tcl::mathfunc::max {*}$xs] + 0.13}]
            hwire m2 -$source_x $far $y 0.4
            via2 -$source_x $y
        } else {
            set far [expr {[tcl::mathfunc::min {*}$xs] - 0.13}]
            hwire m2 $far $source_x $y 0.4
            via2 $source_x $y
        }
    }

    # short each dummy's gate pad to its outer strip
    set ph [g $row padhalf]
    set top [expr {$row eq "dega"}]
    set pad [g $row [expr {$top ? "padtop" : "padbot"}]]
    set edge [g $row [expr {$top ? "yhi" : "ylo"}]]
    set dir [expr {$top ? 1 : -1}]
    foreach k [list 0 [expr {$deg_nf - 1}]] outer [list 0 $deg_nf] {
        set xf [finger $row $k]
        set xo [strip $row $outer]
        set sx [expr {$xf > $xo ? 1 : -1}]
        rect m1 [expr {$xo - $sx * 0.115}] [expr {$edge - $dir * 0.3}] [expr {$xo + $sx * 0.115}] [expr {$pad + $dir * 0.115}]
        rect m1 [expr {$xo - $sx * 0.115}] [expr {$pad - 0.115}] [expr {$xf + $sx * $ph}] [expr {$pad + 0.115}]
    }
}

# tie the diodes to the near straps and to degate
set dio_nets {degate sa degate sb degate sa degate sb degate}
foreach net $dio_nets k {0 1 2 3 4 5 6 7 8} {
    set x [strip degdio $k]
    switch $net {
        sa { via1 $x $dio_y; vwire m2 $x [dict get $deg_straps dega sa] $dio_y 0.26 }
        sb { via1 $x $dio_y; vwire m2 $x $dio_y [dict get $deg_straps degb sb] 0.26 }
        default { vwire m1 $x [expr {[g degdio padbot] + 0.1}] [expr {[g degdio padtop] - 0.1}] 0.23 }
    }
}

# join the triode gates to the diode pads
# Only the diode's pad row reaches its end strips, because the triode row's dummy pads
# lie 0.05 um beyond them.
set dio_ph [g degdio padhalf]
set dio_x1 [expr {[strip degdio 0] - 0.115}]
set dio_x2 [expr {[strip degdio 8] + 0.115}]
foreach row {dega degb} dio_pad {padbot padtop} row_pad {padtop padbot} {
    set ph [g $row padhalf]
    set x1 [expr {min([finger $row 1] - $ph, [finger degdio 0] - $dio_ph)}]
    set x2 [expr {max([finger $row [expr {$deg_nf - 2}]] + $ph, [finger degdio 7] + $dio_ph)}]
    set yd [g degdio $dio_pad]
    set yr [g $row $row_pad]
    set dir [expr {$yd > $yr ? 1 : -1}]
    rect m1 $x1 [expr {$yr - $dir * 0.115}] $x2 [expr {$yd + $dir * 0.115}]
    rect m1 $dio_x1 [expr {$yd - 0.115}] $dio_x2 [expr {$yd + 0.115}]
}

# take degate up to metal 4
stack 0 $dio_y 1 4
set deg_top [g degb yhi]

# amplify the input: four p-well islands, A and B above, B and A below
# Each island holds a ten-finger device whose end fingers are shorted dummies, in a
# p-tap ring at the side's source. The islands sit in one deep n-well with the loads.
puts "gain_stage: input pair"
set pair_nf 10
set well_strip 1.0       ;# n-well between the islands
set hole_margin 0.1      ;# hole in the n-well beyond the device's own box
set well_enclosure 1.03
set ring_reach 0.425     ;# ring centre beyond the diffusion's side

# space the islands by the generator's box, 0.69 um beyond the diffusion at the sides and 1.05 um above and below
set island_hw [expr {[halfwidth $pair_l $pair_nf] + 0.69 + $hole_margin}]
set island_hh [expr {[round5 [expr {$pair_w / 2.0}]] + 1.05 + $hole_margin}]
set island_x [grid [expr {$well_strip / 2.0 + $island_hw}]]
set pair_well_lo [grid [expr {$deg_top + 0.85}]]
set pair_row2 [grid [expr {$pair_well_lo + $well_enclosure + $island_hh}]]
set pair_row1 [grid [expr {$pair_row2 + 2 * $island_hh + $well_strip}]]
set strap_out [expr {0.21 * $pair_w}]
set strap_src [expr {0.07 * $pair_w}]
set track_step 0.51      ;# a far track runs over the ring, beside the near one

# place the m4 straps across the lower islands
# Each output sits at the height of the input it drives, so two stages abut.
set inp_y [grid [expr {$pair_row2 - 2.515}]]
set inn_y [grid [expr {$pair_row2 + 0.485}]]
set outp_y $inp_y
set outn_y $inn_y
set outn_link_y [grid [expr {$pair_row2 + 3.485}]]

set tracks {}
set holes {}
foreach {name row side s} {pair1a 1 a -1 pair1b 1 b 1 pair2b 2 b -1 pair2a 2 a 1} {
    set x [expr {$s * $island_x}]
    set yc [set pair_row$row]
    mos $name sky130_fd_pr__nfet_01v8_lvt $x $yc $pair_w $pair_l $pair_nf both {guard 1 viadrn 60 viagl 100 viagr 100}
    select cell $name
    lassign [box values] bx1 by1 bx2 by2
    select clear
    lappend holes [list [expr {$bx1 / 200.0 - $hole_margin}] [expr {$by1 / 200.0 - $hole_margin}] \
        [expr {$bx2 / 200.0 + $hole_margin}] [expr {$by2 / 200.0 + $hole_margin}]]

    # tie the sources and drains to the side's straps
    if {$side eq "a"} { set ys [expr {$yc + $strap_src}]; set yd [expr {$yc + $strap_out}] } else { set ys [expr {$yc - $strap_src}]; set yd [expr {$yc - $strap_out}] }
    foreach k {1 3 5 7 9} { via1 [strip $name $k] $ys }
    foreach k {2 4 6 8} { via1 [strip $name $k] $yd }
    set ring_half [expr {[halfwidth $pair_l $pair_nf] + $ring_reach}]
    foreach ring [list [expr {$x - $ring_half}] [expr {$x + $ring_half}]] { via1 $ring $ys }

    # run the straps from the side's columns to the island's far end
    set dir [expr {$side eq "a" ? 1 : -1}]
    set far_ring [expr {$x + $dir * $ring_half + $dir * 0.13}]
    set far_drain [expr {[strip $name [expr {$side eq "a" ? 8 : 2}]] + $dir * 0.13}]
    hwire m2 [expr {-$dir * $source_x}] $far_ring $ys 0.4
    hwire m2 [expr {-$dir * $out_x}] $far_drain $yd 0.4
    via2 [expr {-$dir * $source_x}] $ys
    via2 [expr {-$dir * $out_x}] $yd

    # join the gate pads above and below
    set ph [g $name padhalf]
    set top [g $name padtop]
    set bot [g $name padbot]
    hwire m1 [expr {[finger $name 1] - $ph}] [expr {[finger $name 7] + $ph}] $top 0.23
    hwire m1 [expr {[finger $name 2] - $ph}] [expr {[finger $name 8] + $ph}] $bot 0.23

    # short each end finger to its neighbouring source strip
    rect m1 [expr {[strip $name 0] - 0.115}] [expr {$bot - 0.115}] [expr {[strip $name 1] + 0.115}] [expr {[g $name ylo] + 1.2}]
    rect m1 [expr {[strip $name 9] - 0.115}] [expr {[g $name yhi] - 1.2}] [expr {[strip $name 10] + 0.115}] [expr {$top + 0.115}]

    # take the gates to a track on the bar itself, or over the ring for the island away from the columns
    set net [expr {$side eq "a" ? "inp" : "inn"}]
    set xtop [finger $name 4]
    set xbot [finger $name 5]
    if {$s < 0} {
        set ytop $top
        set ybot $bot
    } else {
        set ytop [expr {$top + $track_step}]
        set ybot [expr {$bot - $track_step}]
        vwire m1 $xtop $top $ytop 0.26
        vwire m1 $xbot $ybot $bot 0.26
    }
    via1 $xtop $ytop
    via1 $xbot $ybot
    lappend tracks $net $ytop $xtop $net $ybot $xbot
}

# run each input track from its column to its island
set track_ys {}
foreach {net y x} $tracks {
    hwire m2 [set ${net}_x] [expr {$x + 0.13}] $y 0.36
    via2 [set ${net}_x] $y
    lappend track_ys $y
}
set track_ys [lsort -real $track_ys]
set pair_bottom [expr {[lindex $track_ys 0] - 0.2}]
set pair_top [expr {[lindex $track_ys end] + 0.2}]

# isolate the islands in a deep n-well that reaches the loads' own
set hole_lo [lindex [lsort -real [lmap hole $holes { lindex $hole 1 }]] 0]
set hole_hi [lindex [lsort -real [lmap hole $holes { lindex $hole 3 }]] end]
set hole_edge [lindex [lsort -real [lmap hole $holes { lindex $hole 2 }]] end]
set pair_well_hi [expr {$hole_hi + $well_enclosure}]
rect dnwell -$well_u0 $pair_well_lo $well_u0 $pair_well_hi
rect nwell [expr {-$well_u0 - 0.4}] [expr {$pair_well_lo - 0.4}] [expr {$well_u0 + 0.4}] [expr {$pair_well_hi + 0.4}]
foreach hole $holes {
    setbox {*}$hole
    erase nwell
}
lassign [lindex $holes 0] hx1 hy1 hx2 hy2
puts [format "gain_stage: pair p-well %.3f x %.3f um, four of them" [expr {$hx2 - $hx1}] [expr {$hy2 - $hy1}]]

# tap the n-well above and below the islands, on the centre column
foreach y [list [expr {$hole_lo - 0.485}] [expr {$hole_hi + 0.485}]] {
    tapbar n -$hole_edge $hole_edge $y
    tapmetal -0.3 0.3 $y
    stack 0 $y 1 3
}

# join the rows and the tails on the core columns, which the degeneration straps reach too
puts "gain_stage: core columns"
foreach s {-1 1} {
    set ytail1 [expr {$s < 0 ? [g taila ylo] + 0.3 * $tail_w : [g taila ylo] + 0.7 * $tail_w}]
    set ytail2 [expr {$s < 0 ? [g tailb yhi] - 0.7 * $tail_w : [g tailb yhi] - 0.3 * $tail_w}]
    set x [expr {$s * $source_x}]
    foreach y [list $ytail1 $ytail2] { via2 $x $y }
    vwire m3 $x $ytail1 [expr {$pair_row1 - $s * $strap_src}] 0.4
    set ys [lsort -real [list [expr {$pair_row2 - $s * $strap_out}] [expr {$pair_row1 - $s * $strap_out}] \
        [expr {$s < 0 ? $outn_y : $outp_y}] [expr {$s < 0 ? $outn_link_y : $outp_y}]]]
    vwire m3 [expr {$s * $out_x}] [expr {[lindex $ys 0] - 0.2}] [expr {[lindex $ys end] + 0.2}] 0.4
}

foreach x [list $inp_x $inn_x] {
    vwire m3 $x $pair_bottom $pair_top 0.4
}

# take the pair's n-well taps to vdd through the centre column
set top_y [grid [expr {$pair_well_hi + 0.45}]]
set vdd_rail [expr {$top_y - $rail_height}]
vwire m3 0 [expr {$hole_lo - 0.685}] $top_y 0.4

# load each side, drawn for side b and mirrored for side a
puts "gain_stage: loads, gate resistors and bleeds"
set well_y0 [expr {$tail2_bar + 1.225}]
set bleed_half [halfwidth $bleed_l 4]
set bleed_pitch [expr {2 * $bleed_half + 0.6}]
set bleed_u0 [expr {13.2 + $bleed_half}]
set well_u1 [expr {$bleed_u0 + 3 * $bleed_pitch + $bleed_half + 1.2}]

foreach s {1 -1} side {b a} out {outp outn} {
    # place the load so that its p-well lies over 1.03 um inside the deep n-well
    # Its guard ring taps the p-well, and the hole in the n-well clears the ring by 0.28 um.
    # The diffusion's lower edge stays 2.305 um above the deep n-well's for every width.
    set ul [expr {$well_u0 + 3.7}]
    set yl [expr {$well_y0 + 2.15 + [round5 [expr {$load_w / 2.0}]]}]
    mos load$side sky130_fd_pr__nfet_01v8_lvt [expr {$s * $ul}] $yl $load_w $load_l 4 bottom {guard 1 viagt 100}
    select cell load$side
    lassign [box values] bx1 by1 bx2 by2
    select clear
    set hole [list [expr {$bx1 / 200.0 - 0.1}] [expr {$by1 / 200.0 - 0.1}] [expr {$bx2 / 200.0 + 0.1}] [expr {$by2 / 200.0 + 0.1}]]
    set ring_top [expr {$by2 / 200.0 - 0.265}]

    # place the bleed units above
    set pad_bleed [expr {[lindex $hole 3] + 0.455}]
    set bleed_y [expr {$pad_bleed + 0.32 - 0.18 + [round5 [expr {$bleed_w / 2.0}]]}]
    for {set n 1} {$n <= 4} {incr n} {
        set u [expr {$bleed_u0 + ($n - 1) * $bleed_pitch}]
        mos bleed$side$n sky130_fd_pr__pfet_01v8 [expr {$s * $u}] $bleed_y $bleed_w $bleed_l 4 bottom {viasrc 60}
    }
    set bleed_lo [g bleed${side}1 ylo]
    set bleed_hi [g bleed${side}1 yhi]
    set well_y1 [expr {$bleed_hi + 0.7}]

    # isolate the load's p-well in a deep n-well, its n-well and taps at vdd
    set well [list [expr {$s * $well_u0}] $well_y0 [expr {$s * $well_u1}] $well_y1]
    rect dnwell {*}$well
    rect nwell [expr {$s * ($well_u0 - 0.4)}] [expr {$well_y0 - 0.4}] [expr {$s * ($well_u1 + 0.4)}] [expr {$well_y1 + 0.4}]
    setbox {*}$hole
    erase nwell
    if {$s > 0} {
        lassign $hole hx1 hy1 hx2 hy2
        puts [format "gain_stage: load p-well %.3f x %.3f um, two of them" [expr {$hx2 - $hx1}] [expr {$hy2 - $hy1}]]
    }
    set tap_lo [expr {$well_y0 + 0.5}]
    set tap_hi [expr {$bleed_hi + 0.6}]
    foreach y [list $tap_lo $tap_hi] {
        tapbar n [expr {$s * $well_u0}] [expr {$s * $well_u1}] $y
        tapmetal [expr {$s * ($edge_vdd_u - 0.2)}] [expr {$s * ($edge_vdd_u + 0.2)}] $y
        stack [expr {$s * $edge_vdd_u}] $y 1 3
    }

    # bias the load gate with gate_n triode fingers
    # Six units side by side would reach the pads of the turned sources, so they share their
    # diffusion as the fingers of one device. Counted from the axis, the odd strips carry the
    # load gate and the even ones vdd.
    set pad_load [g load$side padbot]
    set gate_y [expr {$pad_load + 0.4 - 0.18}]
    set gate_half [halfwidth $gatemos_l $gate_n]
    set gate_u [expr {abs([lindex $hole [expr {$s > 0 ? 2 : 0}]]) + 0.8 + $gate_half}]
    set side_vdd_u [grid [expr {$gate_u + $gate_half + 0.96}]]
    mos gate$side sky130_fd_pr__pfet_01v8 [expr {$s * $gate_u}] $gate_y $gatemos_w $gatemos_l $gate_n bottom
    set gate_strips {}
    for {set k 0} {$k <= $gate_n} {incr k} {
        set j [expr {$s > 0 ? $k : $gate_n - $k}]
        if {$j % 2 == 1} {
            via1 [strip gate$side $k] $pad_load
            lappend gate_strips [strip gate$side $k]
        } else {
            via1 [strip gate$side $k] [expr {$pad_load + 0.8}]
        }
    }
    set gate_far [expr {$s > 0 ? [lindex $gate_strips end] : [lindex $gate_strips 0]}]
    set gate_pad [g gate$side padbot]
    set gh [g gate$side padhalf]
    hwire m1 [expr {[finger gate$side 0] - $gh}] [expr {[finger gate$side [expr {$gate_n - 1}]] + $gh}] $gate_pad 0.23
    vwire m1 [finger gate$side [expr {$s > 0 ? 0 : $gate_n - 1}]] $tail2_bar $gate_pad 0.3

    # feed degate from four pfet sources
    # The sources are turned a quarter to fit the 7 um of height beside the gate fingers.
    # Strips 1 and 3 carry degate, the others vdd.
    set src_half [round5 [expr {$src_w / 2.0}]]
    set src_y [grid [expr {$tap_lo + 0.205 + 0.4 + [halfwidth $src_l 4]}]]
    set src_x [expr {$s * ($well_u1 - 0.9 - 0.18 - $src_half)}]
    mosturned src$side sky130_fd_pr__pfet_01v8 $src_x $src_y $src_w $src_l 4 $s

    # take the pads down to pbias, the drains over to degate, the sources to the edge column
    set pad [g src$side pad]
    set sh [g src$side padhalf]
    vwire m1 $pad [expr {[finger src$side 0] - $sh}] [expr {[finger src$side 3] + $sh}] 0.23
    via1 $pad [finger src$side 0]
    vwire m2 $pad $pbias_y [finger src$side 0] 0.26
    stack $pad $pbias_y 2 4
    set xd [expr {[g src$side xin] + $s * 0.6}]
    foreach k {1 3} { via1 $xd [strip src$side $k] }
    vwire m2 $xd [expr {min([strip src$side 1], $dio_y)}] [expr {max([strip src$side 3], $dio_y)}] 0.26
    stack $xd $dio_y 2 4
    set xe [expr {$s * $edge_vdd_u}]
    foreach k {0 2 4} { hwire m1 [g src$side xout] $xe [strip src$side $k] 0.23 }
    vwire m1 $xe [strip src$side 0] [strip src$side 4] 0.23
    stack $xe $src_y 1 3
    set src_pad_u [expr {abs($pad)}]
    set src_dg_u [expr {abs($xd)}]

    # take the load's sources up to its ring, drains to vdd, gates to the triode units
    foreach k {0 2 4} { vwire m1 [strip load$side $k] [g load$side yhi] $ring_top 0.23 }
    foreach k {1 3} { via1 [strip load$side $k] [expr {$pad_load + 0.8}] }
    set lh [g load$side padhalf]
    hwire m1 [expr {[finger load$side 0] - $lh}] [expr {[finger load$side 3] + $lh}] $pad_load 0.23
    set gate_via [expr {$s > 0 ? [finger load$side 3] : [finger load$side 0]}]
    via1 $gate_via $pad_load
    hwire m2 $gate_via $gate_far $pad_load 0.36
    hwire m2 [expr {$s > 0 ? [strip load$side 1] : [strip load$side 3]}] [expr {$s * $side_vdd_u}] [expr {$pad_load + 0.8}] 0.36
    stack [expr {$s * $side_vdd_u}] [expr {$pad_load + 0.8}] 2 3

    # bleed the output: drains on the output strap, gates on vbleed, sources to their resistors
    set out_y [expr {($bleed_lo + $bleed_hi) / 2.0}]
    set last [expr {$s > 0 ? [strip bleed${side}4 3] : [strip bleed${side}4 1]}]
    hwire m2 [expr {$s * $side_out_u}] $last $out_y 0.4
    set bh [g bleed${side}1 padhalf]
    set pad [g bleed${side}1 padbot]
    hwire m1 [expr {$s * (abs($vbleed_x) - 0.3)}] [expr {[finger bleed${side}4 [expr {$s > 0 ? 3 : 0}]] + $s * $bh}] $pad 0.23
    set source_body [resbody $source_l]
    set res_y [grid [expr {$well_y1 + 0.4 + 0.6 + $source_body + 2.16}]]
    for {set n 1} {$n <= 4} {incr n} {
        set name bleed$side$n
        foreach k {1 3} { via1 [strip $name $k] $out_y }
        foreach k {0 2 4} { vwire m1 [strip $name $k] [g $name yhi] [expr {$bleed_hi + 0.53}] 0.23 }
        set xc [lindex [g $name strips] 2]
        hwire m1 [strip $name 0] [strip $name 4] [expr {$bleed_hi + 0.38}] 0.3
        polyres source$side$n sky130_fd_pr__res_high_po_0p69 $xc $res_y $source_l
        vwire m1 $xc [expr {$bleed_hi + 0.38}] [expr {$res_y - $source_body - 1.0}] 0.3
        set head [expr {$res_y + $source_body + 2.13 - 0.4}]
        via1box [expr {$xc - 0.2}] [expr {$head - 0.13}] [expr {$xc + 0.2}] [expr {$head + 0.13}]
    }
    set vdd_bar [expr {$res_y + $source_body + 2.13 - 0.4}]
    hwire m2 [expr {$s * ($bleed_u0 - 0.3)}] [expr {$s * $edge_vdd_u}] $vdd_bar 0.4
    foreach u [list $side_vdd_u $edge_vdd_u] {
        via2 [expr {$s * $u}] $vdd_bar
        vwire m3 [expr {$s * $u}] [expr {$u == $side_vdd_u ? $pad_load + 0.8 : $tap_lo}] $top_y 0.4
    }

    # join the load's ring, the bleed drains and the output strap on one column
    set xo [expr {$s * $side_out_u}]
    # keep the via's metal 1 flush with the bottom of the ring's metal 1
    stack $xo [expr {$ring_top + 0.015}] 1 3
    via2 $xo $out_y
    set strap_y [expr {$s < 0 ? $outn_link_y : $outp_y}]
    vwire m3 $xo $ring_top [expr {max($strap_y, $out_y) + 0.2}] 0.4
    stack [expr {$s * abs($vbleed_x)}] $pad 1 4
    vwire m3 [expr {$s * abs($vbleed_x)}] [expr {$pad - 0.4}] [expr {$pad + 0.4}] 0.4
}
set vbleed_y [g bleedb1 padbot]

# strap on m4: supplies, inputs from the left, outputs to the right
puts "gain_stage: straps and ports"
rect m4 -$half_width $vdd_rail $half_width $top_y
foreach x [list 0 -$side_vdd_u $side_vdd_u -$edge_vdd_u $edge_vdd_u] {
    via3box [expr {$x - 0.16}] [expr {$vdd_rail + 0.3}] [expr {$x + 0.16}] [expr {$top_y - 0.3}]
}
vwire m3 $vbleed_x 0 $vbleed_y 0.4
hwire m4 $vbleed_x [expr {abs($vbleed_x)}] $vbleed_y 0.6

# run pbias and degate across on metal 4
vwire m3 $pbias_x 0 $pbias_y 0.4
via3 $pbias_x $pbias_y
hwire m4 -$src_pad_u $src_pad_u $pbias_y 0.4
hwire m4 -$src_dg_u $src_dg_u $dio_y 0.4

hwire m4 -$half_width $inp_x $inp_y $strap_width
hwire m4 -$half_width $inn_x $inn_y $strap_width
via3 $inp_x $inp_y
via3 $inn_x $inn_y
hwire m4 [expr {-$side_out_u - 0.4}] [expr {-$out_x + 0.4}] $outn_link_y $strap_width
hwire m4 [expr {-$out_x - 0.4}] $half_width $outn_y $strap_width
hwire m4 [expr {$out_x - 0.4}] $half_width $outp_y $strap_width
via3 -$side_out_u $outn_link_y
via3 -$out_x $outn_link_y
via3 -$out_x $outn_y
via3 $out_x $outp_y
via3 $side_out_u $outp_y

# label the ports in the schematic's order
# sa and sb are the pair's sources, on which the level above places the pair wells' junctions.
set edge [expr {$half_width - 0.5}]
set ports [list \
    vdd    m4 -$half_width $vdd_rail -$edge $top_y \
    vss    m4 -$half_width 0 -$edge $rail_height \
    inp    m4 -$half_width [expr {$inp_y - 0.4}] -$edge [expr {$inp_y + 0.4}] \
    inn    m4 -$half_width [expr {$inn_y - 0.4}] -$edge [expr {$inn_y + 0.4}] \
    outp   m4 $edge [expr {$outp_y - 0.4}] $half_width [expr {$outp_y + 0.4}] \
    outn   m4 $edge [expr {$outn_y - 0.4}] $half_width [expr {$outn_y + 0.4}] \
    nbias  m3 [expr {$nbias_x - 0.2}] 0 [expr {$nbias_x + 0.2}] 0.5 \
    pbias  m3 [expr {$pbias_x - 0.2}] 0 [expr {$pbias_x + 0.2}] 0.5 \
    vbleed m3 [expr {$vbleed_x - 0.2}] 0 [expr {$vbleed_x + 0.2}] 0.5 \
    sa     m3 [expr {-$source_x - 0.2}] [expr {$pair_row2 - 0.2}] [expr {-$source_x + 0.2}] [expr {$pair_row2 + 0.2}] \
    sb     m3 [expr {$source_x - 0.2}] [expr {$pair_row2 - 0.2}] [expr {$source_x + 0.2}] [expr {$pair_row2 + 0.2}]]
set index 1
foreach {name layer x1 y1 x2 y2} $ports {
    setbox $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
    incr index
}

# write the cell, its devices and the GDS
select top cell
lassign [box values] bx1 by1 bx2 by2
puts [format "gain_stage: cell %.3f x %.3f um" [expr {($bx2 - $bx1) / 200.0}] [expr {($by2 - $by1) / 200.0}]]
puts "gain_stage: writing [pwd]"
writeall force
gds write gain_stage.gds
puts "gain_stage: done"
quit -noprompt
