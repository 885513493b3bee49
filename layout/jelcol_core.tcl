# jelcol_core layout: sampler, OTA and common-centroid MIM array from the kit's device generators

set out [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/layout"}]
file mkdir $out
cd $out

# unit counts: tail fingers, sink and cascode units per side, input pair cells of two fingers,
# mirror fingers per side
set tail_units 16
set sink_units 16
set cascode_units 7
set pair_cells 8
set mirror_units 2

# array
set unit 5.2
# The trim unit fills its slot, since the shields beside X add to the capacitance of A
set trim 5.2
# C_f at gain 4 is trimmed for the F2 to F coupling that the extraction adds to it
set feedback_unit 4.97
set pitch 7.0
# The centre pitch leaves room for a TopMetal1 shield on each side of the X strip
set pitch_centre 10.0
set x0 5.0
set y0 5.0

# drawing helpers, in um on the 5 nm grid
proc grid {v} { return [expr {round($v / 0.005) * 0.005}] }
proc um {v} { return "[format %.3f [grid $v]]um" }

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}
proc hline {layer y x1 x2 {w 0.4}} { rect $layer $x1 [expr {$y - $w / 2.0}] $x2 [expr {$y + $w / 2.0}] }
proc vline {layer x y1 y2 {w 0.4}} { rect $layer [expr {$x - $w / 2.0}] $y1 [expr {$x + $w / 2.0}] $y2 }

# One cut region with its two metal pads, 0.4 um across a strip and 0.5 um along it. TopMetal1
# must enclose TopVia1 by 0.42 um.
array set below {via1 metal1 via2 metal2 via3 metal3 via4 metal4 via5 metal5}
array set above {via1 metal2 via2 metal3 via3 metal4 via4 metal5 via5 metal6}
proc via {name x y} {
    global below above
    if {$name eq "via5"} {
        set h 0.31
        rect metal5 [expr {$x - $h - 0.1}] [expr {$y - $h - 0.1}] [expr {$x + $h + 0.1}] [expr {$y + $h + 0.1}]
        rect metal6 [expr {$x - $h - 0.42}] [expr {$y - $h - 0.42}] [expr {$x + $h + 0.42}] [expr {$y + $h + 0.42}]
    } else {
        set h 0.15
        foreach layer [list $below($name) $above($name)] {
            rect $layer [expr {$x - 0.2}] [expr {$y - 0.25}] [expr {$x + 0.2}] [expr {$y + 0.25}]
        }
    }
    rect $name [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}
proc stack {x y from to} {
    for {set n $from} {$n < $to} {incr n} { via via$n $x $y }
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make
}

load jelcol_core -force
box values 0 0 0 0

# ---------------------------------------------------------------- capacitor array
# Five columns of thirteen rows. Columns 0 and 4 and rows 0 and 12 are the dummy ring. A dummy has
# both plates on one net, so LVS drops it as a shorted device. Ring dummies sit on COL and add
# nothing to A, B or X; the dummy that X passes under the centre column sits on X. C_S fills
# rows 1 to 11 of columns 1 and 3. C_in and C_f alternate down the centre column with F in the
# middle, and every group has its centroid on the centre of the array. A and X leave the array at
# the bottom, where the trim unit sits under column 1.
set centre [list {} X B F2 B B F F2 F2 B B COL COL]
set column_x [list $x0 [expr {$x0 + $pitch}] [expr {$x0 + $pitch + $pitch_centre}] \
                  [expr {$x0 + $pitch + 2 * $pitch_centre}] [expr {$x0 + 2 * $pitch + 2 * $pitch_centre}]]
proc row_y {r} { global y0 pitch; return [expr {$y0 + $r * $pitch}] }
proc col_x {c} { global column_x; return [lindex $column_x $c] }

set half [expr {$unit / 2.0}]
set plate [expr {$half + 0.6}]
set contact [expr {$half - 0.2}]
set xc [col_x 2]
set top [row_y 12]
set bottom [row_y 0]
set count 0
for {set c 0} {$c < 5} {incr c} {
    for {set r 0} {$r < 13} {incr r} {
        if {$r == 0 && $c >= 1 && $c <= 3} { continue }
        set side $unit
        if {$c == 2 && [lindex $centre $r] eq "F"} { set side $feedback_unit }
        set edge [expr {$side / 2.0 + 0.6}]
        box values [um [expr {[col_x $c] - $edge}]] [um [expr {[row_y $r] - $edge}]] [um [expr {[col_x $c] - $edge}]] [um [expr {[row_y $r] - $edge}]]
        magic::gencell sg13g2::cap_cmim unit[incr count] w $side l $side
    }
}
set tx [col_x 1]
set trim_plate [expr {$trim / 2.0 + 0.6}]
box values [um [expr {$tx - $trim_plate}]] [um [expr {$bottom - $trim_plate}]] [um [expr {$tx - $trim_plate}]] [um [expr {$bottom - $trim_plate}]]
magic::gencell sg13g2::cap_cmim trim w $trim l $trim

# landings beyond the ring, where TopVia1 keeps 1.15 um from the plate contacts
set reach [expr {$contact + 1.15 + 0.31}]
set xl [expr {[col_x 0] - $reach}]
set xr [expr {[col_x 4] + $reach}]
set yt [expr {$top + $reach}]
set yb [expr {$bottom - $reach}]

# COL: the ring's plates, its top row and the dummy above the centre column
foreach c {0 4} {
    rect metal6 [expr {[col_x $c] - $contact}] [expr {$bottom - $contact}] [expr {[col_x $c] + $contact}] [expr {$top + $contact}]
    rect metal5 [expr {[col_x $c] - $plate}] [expr {$bottom - $plate}] [expr {[col_x $c] + $plate}] [expr {$top + $plate}]
}
rect metal6 [expr {[col_x 0] - $contact}] [expr {$top - $contact}] [expr {[col_x 4] + $contact}] [expr {$yt + 0.73}]
rect metal5 [col_x 0] [expr {$top - $plate}] [col_x 4] [expr {$yt + 0.41}]
rect metal6 [expr {$xc - $contact}] [expr {[row_y 11] - $contact}] [expr {$xc + $contact}] $top
rect metal5 [expr {$xc - $plate}] [expr {[row_y 11] - $plate}] [expr {$xc + $plate}] $top
foreach c {1 3} {
    rect metal5 [expr {[col_x $c] - $plate}] [expr {[row_y 1] - $plate}] [expr {[col_x $c] + $plate}] $top
}
rect metal6 [expr {$xl - 0.73}] [expr {$bottom - $contact}] [expr {[col_x 0] - $contact}] [expr {$top + $contact}]
rect metal5 [expr {$xl - 0.41}] [expr {$bottom - $plate}] [expr {[col_x 0] - $plate}] [expr {$top + $plate}]
rect metal6 [expr {[col_x 4] + $contact}] [expr {$bottom - $contact}] [expr {$xr + 0.73}] [expr {$top + $contact}]
rect metal5 [expr {[col_x 4] + $plate}] [expr {$bottom - $plate}] [expr {$xr + 0.41}] [expr {$top + $plate}]
for {set r 0} {$r <= 12} {incr r 2} {
    via via5 $xl [row_y $r]
    via via5 $xr [row_y $r]
}
foreach c {1 2 3} { via via5 [col_x $c] $yt }
rect metal5 [expr {$tx - 1.0}] [expr {$bottom + $trim_plate - 0.1}] [expr {$tx + 1.0}] [expr {[row_y 1] - $plate + 0.1}]
pin COL metal5 [expr {[col_x 1] + 1}] [expr {$top + $plate}] [expr {[col_x 1] + 2}] [expr {$top + $plate + 0.6}]

# A down columns 1 and 3, X down the centre, each to a landing below the ring
set x_landing [expr {$xc + 0.6}]
set y_x_via 3.0
foreach c {1 2 3} {
    set x [col_x $c]
    set last [expr {$c == 2 ? [row_y 10] : [row_y 11]}]
    rect metal6 [expr {$x - $contact}] [expr {$yb - 0.73}] [expr {$x + $contact}] [expr {$last + $contact}]
    via via5 [expr {$x - 0.9}] $yb
    via via4 [expr {$x + 0.6}] [expr {$c == 2 ? $y_x_via : $yb}]
    rect metal5 [expr {$x - 1.31}] [expr {$yb - 0.41}] [expr {$x + 0.8}] [expr {$yb + 0.41}]
}
rect metal5 [expr {$xc - 1.0}] $yb [expr {$xc + 1.0}] [expr {[row_y 1] - $plate + 0.1}]

# Plate tabs of the centre column. Via4 must stay 0.81 um from the MIM, so each tab reaches into the
# channel beside the column: B on the left next to the column, F on the left next to column 1, F2
# alone on the right.
set tab_b [expr {$xc - $half - 1.0}]
set tab_f [expr {[col_x 1] + $half + 1.1}]
set tab_f2 [expr {$xc + $half + 1.4}]
array set tab_x [list B $tab_b F2 $tab_f2 F $tab_f]
array set highest {B 0 F2 0 F 0}
array set lowest {B 1e9 F2 1e9 F 1e9}
for {set r 2} {$r <= 10} {incr r} {
    set net [lindex $centre $r]
    set y [row_y $r]
    set x $tab_x($net)
    set inner [expr {($net eq "F" ? $feedback_unit : $unit) / 2.0 + 0.5}]
    if {$x < $xc} {
        rect metal5 [expr {$x - 0.25}] [expr {$y - 0.4}] [expr {$xc - $inner}] [expr {$y + 0.4}]
    } else {
        rect metal5 [expr {$xc + $inner}] [expr {$y - 0.4}] [expr {$x + 0.25}] [expr {$y + 0.4}]
    }
    via via4 $x $y
    set highest($net) [expr {max($highest($net), $y)}]
    set lowest($net) [expr {min($lowest($net), $y)}]
}

# ---------------------------------------------------------------- devices
# Every transistor is a generator cell. Source and drain strips run on Metal2 into the channel beside
# their row, where Metal3 lines carry the nets across; gates of one row share a Metal1 line on their
# contacts. Switch gates go on Metal2 to the phase lines.
# The core is 1.2 um wider than the array on the right, so that the 16-finger tail and sinks keep
# clear of both supply spines.
set width [expr {$xr + 0.73 + 1.6}]
set x_units 21.0
set vssa_x 0.75
set vdda_x [expr {$width - 0.75}]

# a cell centred on x with its lower edge at y
proc fet {name kind w l nf x y {gate top} {gatevia 0}} {
    set tc [expr {$gate eq "top"}]
    set bc [expr {$gate eq "bottom"}]
    set fp [expr {$l + 0.38}]
    set half [expr {($nf * $fp + 0.3) / 2.0 + ($kind eq "pmos" ? 0.62 : 0.0)}]
    box values [um [expr {$x - $half}]] [um $y] [um [expr {$x - $half}]] [um $y]
    magic::gencell sg13g2::sg13_hv_$kind $name w $w l $l nf $nf topc $tc botc $bc viagate $gatevia
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set cx [expr {($x1 + $x2) / 2.0}]
    if {$kind eq "pmos"} {
        set dc [expr {($y1 + $y2) / 2.0}]
    } else {
        set dc [expr {$y1 + $w / 2.0 + ($bc ? 0.37 : 0.18)}]
    }
    set contacts {}
    for {set i 0} {$i <= $nf} {incr i} { lappend contacts [expr {$cx + ($i - $nf / 2.0) * $fp}] }
    set gy [expr {$tc ? $dc + $w / 2.0 + 0.22 : $dc - $w / 2.0 - ($bc ? 0.22 : 0.55)}]
    return [dict create contacts $contacts dc $dc gy $gy x1 $x1 x2 $x2 y1 $y1 y2 $y2]
}

# a source or drain strip into its channel line (via2) or its supply rail (via1)
proc to_line {x from y} { vline metal2 $x $from $y; via via2 $x $y }
proc to_rail {x from y} { vline metal2 $x $from $y; via via1 $x $y }

# substrate and well ties, with the rail across the whole strip
proc rail {kind y x1 x2} {
    global width vssa_x vdda_x
    if {$kind eq "p"} { set diff hvpsd; set cut hvpsc; set spine $vssa_x } else { set diff hvnsd; set cut hvnsc; set spine $vdda_x }
    rect $diff $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
    rect $cut [expr {$x1 + 0.12}] [expr {$y - 0.13}] [expr {$x2 - 0.12}] [expr {$y + 0.13}]
    hline metal1 $y 0 $width 0.4
    via via1 $spine $y
}

proc line {y x1 x2} { hline metal3 $y $x1 $x2 0.5 }

# supply spines
set core_top 91.6
vline metal2 $vssa_x 0.9 $core_top 0.5
vline metal2 $vdda_x 0.9 $core_top 0.5
pin VSSA metal2 [expr {$vssa_x - 0.25}] 0.9 [expr {$vssa_x + 0.25}] 1.6
pin VDDA metal2 [expr {$vdda_x - 0.25}] 0.9 [expr {$vdda_x + 0.25}] 1.6

# ---- switches: NMOS row with gates below, PMOS row with gates above, one channel between them
set y_rail1 1.3
rail p $y_rail1 2.0 [expr {$width - 2.0}]
set phase_n {CLAMP XFER G4B G4 AZ AZFBN AZF AMPF}
set y 2.2
foreach name $phase_n {
    set line_y($name) $y
    line $y 0 $width
    if {$name ne "AZFBN"} { pin $name metal3 0 [expr {$y - 0.25}] 0.4 [expr {$y + 0.25}] }
    set y [expr {$y + 0.8}]
}
# F2 and X sit at the bottom of the channel beside the quiet VAMP and VM lines. A bus beside X adds
# to C_in, and one beside F2 adds to C_f or to C_in at gain 4. F2 on the top line coupled more of
# CLAMPB into the gain-4 feedback node and raised the dark output by about 5 mV.
set y 13.8
foreach name {F2 VAMP X VM A B F OUT} {
    set bus_y($name) $y
    set y [expr {$y + 0.8}]
}
set y_rail2 26.3
set y 27.4
foreach name {CLAMPB XFERB G4P AZFB AMPFB} {
    set line_y($name) $y
    line $y 0 $width
    if {$name ne "G4P"} { pin $name metal3 0 [expr {$y - 0.25}] 0.4 [expr {$y + 0.25}] }
    set y [expr {$y + 0.8}]
}

# slot: NMOS w, PMOS w, drain, source, NMOS gate, PMOS gate
# The slots run towards X, so that no strip of F, OUT, A or B lies under the Metal4 of X or F2.
# Charge coupled into X or into F2 at gain 4 from any net that moves in amplify is a gain error.
# MG1 has its F2 strip towards MG4 and MAZ comes last, so that no F or OUT strip of a neighbouring
# slot runs beside a strip of F2 or X. Either adjacency adds to C_f at gain 4.
set slots {
    MX  1   2 B   A    XFER  XFERB
    MC  1   2 A   VM   CLAMP CLAMPB
    MF  1   1 F   VAMP AZF   AZFB
    MA  4   4 F   OUT  AMPF  AMPFB
    MAB 0   4 F   OUT  {}    AMPFB
    MG1 1   2 F   F2   G4B   G4P
    MG4 0.5 0 F2  X    G4    {}
    MAZD 0.75 0 X X    AZFBN {}
    MAZ 1.8 0 X   OUT  AZ    {}
}
set slot_pitch 2.0
set x 3.6
array set reach_lo {}
array set reach_hi {}
proc span {net x} {
    global reach_lo reach_hi
    if {![info exists reach_lo($net)]} { set reach_lo($net) $x; set reach_hi($net) $x }
    set reach_lo($net) [expr {min($reach_lo($net), $x)}]
    set reach_hi($net) [expr {max($reach_hi($net), $x)}]
}
foreach {name wn wp drain source gn gp} $slots {
    foreach {kind w gate} [list nmos $wn $gn pmos $wp $gp] {
        if {$w == 0} { continue }
        if {$kind eq "nmos"} {
            set cell [fet ${name}N nmos $w 0.45 1 $x 8.6 bottom 100]
        } else {
            set cell [fet ${name}P pmos $w 0.45 1 $x 20.2 top 100]
        }
        lassign [dict get $cell contacts] xd xs
        set dc [dict get $cell dc]
        to_line $xd $dc $bus_y($drain)
        to_line $xs $dc $bus_y($source)
        span $drain $xd
        span $source $xs
        vline metal2 $x [dict get $cell gy] $line_y($gate) 0.24
        via via2 $x $line_y($gate)
    }
    set x [expr {$x + $slot_pitch}]
}
rect nwell 1.9 20.2 16.4 [expr {$y_rail2 + 0.95}]
rail n $y_rail2 2.8 15.6

# G4 and AZFB reach the NMOS and the PMOS gate lines
set x_g4 38.5
vline metal4 $x_g4 $line_y(G4) $line_y(G4P)
via via3 $x_g4 $line_y(G4)
via via3 $x_g4 $line_y(G4P)
set x_azfb 39.5
vline metal4 $x_azfb $line_y(AZFBN) $line_y(AZFB)
via via3 $x_azfb $line_y(AZFBN)
via via3 $x_azfb $line_y(AZFB)

# array nets come down on Metal4 to the switch channel. B and F2 come straight down beside the
# centre column. F turns left just below the FL and FR risers and comes down beside the first slot,
# so that it runs beside B only from there to its tab. Each A landing comes down on its own, so
# that no A strip passes under the X landing.
set x_out 36.5
array set drop [list B $tab_b F 1.6 F2 $tab_f2 X $x_landing OUT $x_out A [expr {[col_x 3] + 0.6}]]
set turn 42.0
vline metal4 $tab_f $turn $highest(F)
hline metal4 $turn [expr {$drop(F) - 0.2}] [expr {$tab_f + 0.2}]
vline metal4 $drop(F) $bus_y(F) $turn
vline metal4 $tab_b $bus_y(B) $highest(B)
vline metal4 $tab_f2 $bus_y(F2) $highest(F2)

# VDDA shield between F2 and the sampling plates of column 3
set x_shield [expr {$tab_f2 + 1.0}]
vline metal4 $x_shield $y_rail2 [expr {$highest(F2) + $plate}]
stack $x_shield $y_rail2 1 4

# TopMetal1 shields on VSSA between the X strip and both A strips. Without them A coupled about
# 9 fF into X, which acts as a part of C_in.
foreach x [list [expr {2 * $xc - $x_shield}] $x_shield] {
    vline metal6 $x [expr {$yb - 0.73}] [expr {[row_y 11] + $contact}] 1.8
    stack $x $y_rail1 1 6
}

# A landings of columns 1 and 3
set x_a [expr {[col_x 1] + 0.6}]
vline metal4 $x_a $yb $bus_y(A)
via via3 $x_a $bus_y(A)
vline metal4 $drop(A) $yb $bus_y(A)
foreach net {A B F2 F X OUT} {
    via via3 $drop($net) $bus_y($net)
    span $net $drop($net)
}
foreach net {A B F F2 X OUT} {
    line $bus_y($net) [expr {$reach_lo($net) - 0.25}] [expr {$reach_hi($net) + 0.25}]
}
foreach net {VM VAMP} {
    line $bus_y($net) 0 $width
    pin $net metal3 0 [expr {$bus_y($net) - 0.25}] 0.4 [expr {$bus_y($net) + 0.25}]
}
pin OUT metal3 [expr {$x_out - 0.25}] [expr {$bus_y(OUT) - 0.25}] [expr {$x_out + 0.25}] [expr {$bus_y(OUT) + 0.25}]

# ---- input pair in its own well on TAIL, cells of two fingers in ABBA on each side of the X contact
set y_pair_rail 30.25
set y_pair 30.9
set y 42.8
foreach name {FL FR TAIL} {
    set bus_y($name) $y
    set y [expr {$y + 0.8}]
}
set pair_x {}
for {set j [expr {$pair_cells / 2 - 1}]} {$j >= 0} {incr j -1} { lappend pair_x [expr {$x_landing - 2.3 - 3.0 * $j}] }
for {set j 0} {$j < $pair_cells / 2} {incr j} { lappend pair_x [expr {$x_landing + 2.3 + 3.0 * $j}] }
set pair_side {A B B A A B B A}
foreach x $pair_x side $pair_side {
    set gate [expr {$side eq "A" ? "top" : "bottom"}]
    set cell [fet MIN$side[incr count] pmos [expr {80.0 / $pair_cells}] 0.45 2 $x $y_pair $gate]
    set drain [expr {$side eq "A" ? "FR" : "FL"}]
    lassign [dict get $cell contacts] c0 c1 c2
    set dc [dict get $cell dc]
    to_line $c0 $dc $bus_y(TAIL)
    to_line $c2 $dc $bus_y(TAIL)
    to_line $c1 $dc $bus_y($drain)
    set gate_y($side) [dict get $cell gy]
    set pair_y2 [dict get $cell y2]
}
set pair_lo [expr {[lindex $pair_x 0] - 1.6}]
set pair_hi [expr {[lindex $pair_x end] + 1.6}]
rect nwell [expr {$pair_lo - 2.4}] [expr {$y_pair_rail - 0.95}] [expr {$pair_hi + 0.8}] $pair_y2
rect hvnsd [expr {$pair_lo - 1.6}] [expr {$y_pair_rail - 0.3}] $pair_hi [expr {$y_pair_rail + 0.3}]
rect hvnsc [expr {$pair_lo - 1.48}] [expr {$y_pair_rail - 0.13}] [expr {$pair_hi - 0.12}] [expr {$y_pair_rail + 0.13}]
hline metal1 $y_pair_rail [expr {$pair_lo - 1.6}] $pair_hi 0.4
set x_tail_riser 6.0
hline metal1 $y_pair_rail [expr {$x_tail_riser - 0.2}] $pair_lo 0.4
via via1 $x_tail_riser $y_pair_rail
to_line $x_tail_riser $y_pair_rail $bus_y(TAIL)

# X on the top gate contacts, VAMP on the bottom ones
hline metal1 $gate_y(A) [expr {$pair_lo + 0.4}] [expr {$pair_hi - 0.4}] 0.21
stack $x_landing $gate_y(A) 1 4
vline metal4 $x_landing $y_x_via $gate_y(A)
set x_vamp 37.5
hline metal1 $gate_y(B) [expr {$pair_lo + 0.4}] [expr {$x_vamp + 0.2}] 0.21
via via1 $x_vamp $gate_y(B)
to_line $x_vamp $gate_y(B) $bus_y(VAMP)

# ---- tail, one cell of unit fingers in the VDDA well shared with the mirror
set y_tail_rail 45.2
set y_tail 45.9
set y_tail_drain 45.65
set cell [fet MT pmos 4 2 $tail_units $x_units $y_tail top]
set dc [dict get $cell dc]
set i 0
foreach c [dict get $cell contacts] {
    if {$i % 2 == 0} { to_line $c $dc $y_tail_drain } else { to_rail $c $dc $y_tail_rail }
    incr i
}
set tail_lo [dict get $cell x1]
set tail_hi [dict get $cell x2]
rail n $y_tail_rail [expr {$tail_lo + 0.8}] [expr {$tail_hi - 0.8}]
hline metal1 [dict get $cell gy] 0 $width 0.21
pin VBP metal1 0 [expr {[dict get $cell gy] - 0.105}] 0.4 [expr {[dict get $cell gy] + 0.105}]

# ---- PMOS mirror (ABBA in one cell) and its cascodes (LRRL)
set y 51.8
foreach name {PL PR ML OUT5 VBPC} {
    set bus_y($name) $y
    set y [expr {$y + 0.8}]
}
set y_mirror_rail 55.9
set y_mirror 56.7
set x_ml 17.0
set x_vbpc 37.0
set cell [fet MP pmos 8 1 [expr {2 * $mirror_units}] 12.0 $y_mirror top]
set dc [dict get $cell dc]
set roles {PL VDDA PR VDDA PL}
foreach c [dict get $cell contacts] role $roles {
    if {$role eq "VDDA"} { to_rail $c $dc $y_mirror_rail } else { to_line $c $dc $bus_y($role) }
}
set mirror_gy [dict get $cell gy]
hline metal1 $mirror_gy [expr {[dict get $cell x1] + 0.6}] [expr {$x_ml + 0.2}] 0.21
set mirror_lo [dict get $cell x1]
set x 24.0
foreach side {L R R L} {
    set cell [fet MQ$side[incr count] pmos 8 0.5 1 $x $y_mirror top]
    lassign [dict get $cell contacts] xd xs
    set dc [dict get $cell dc]
    to_line $xd $dc $bus_y([expr {$side eq "L" ? "ML" : "OUT5"}])
    to_line $xs $dc $bus_y(P$side)
    set mirror_y2 [dict get $cell y2]
    set x [expr {$x + 2.0}]
}
hline metal1 $mirror_gy 23.0 [expr {$x_vbpc + 0.2}] 0.21
via via1 $x_vbpc $mirror_gy
to_line $x_vbpc $mirror_gy $bus_y(VBPC)
line $bus_y(PL) 8.9 30.8
line $bus_y(PR) 11.7 28.8
line $bus_y(ML) [expr {$x_ml - 0.25}] 29.9
line $bus_y(OUT5) 25.3 [expr {$x_out + 0.25}]
via via3 $x_out $bus_y(OUT5)
line $bus_y(VBPC) 0 $width
pin VBPC metal3 0 [expr {$bus_y(VBPC) - 0.25}] 0.4 [expr {$bus_y(VBPC) + 0.25}]
rail n $y_mirror_rail [expr {$tail_lo + 0.8}] [expr {$tail_hi - 0.8}]
rect nwell [expr {$tail_lo}] [expr {$y_tail_rail - 0.95}] [expr {$tail_hi}] $mirror_y2

# ---- NMOS cascodes, blocks L R R L
set y 66.6
foreach name {ML6 OUT6 FL6 FR6} {
    set bus_y($name) $y
    set y [expr {$y + 0.8}]
}
set y_cascode_rail 70.0
set y_cascode 70.8
set first [expr {($cascode_units + 1) / 2}]
set second [expr {$cascode_units / 2}]
set x 8.0
foreach side {L R R L} fingers [list $first $first $second $second] {
    set half [expr {($fingers * 0.88 + 0.3) / 2.0}]
    set cell [fet MC$side[incr count] nmos 4 0.5 $fingers [expr {$x + $half}] $y_cascode top]
    set dc [dict get $cell dc]
    set i 0
    foreach c [dict get $cell contacts] {
        if {$i % 2 == 0} {
            to_line $c $dc $bus_y([expr {$side eq "L" ? "ML6" : "OUT6"}])
        } else {
            to_line $c $dc $bus_y(F${side}6)
        }
        incr i
    }
    set cascode_gy [dict get $cell gy]
    set x [expr {$x + 2 * $half + 1.0}]
}
set cascode_hi $x
rail p $y_cascode_rail 2.0 [expr {$width - 2.0}]
hline metal1 $cascode_gy 0 $width 0.21
pin VBNC metal1 0 [expr {$cascode_gy - 0.105}] 0.4 [expr {$cascode_gy + 0.105}]

# ML: mirror cascode drain, mirror gates, NMOS cascode drains
vline metal2 $x_ml $bus_y(ML) $bus_y(ML6)
via via2 $x_ml $bus_y(ML)
via via1 $x_ml $mirror_gy
via via2 $x_ml $bus_y(ML6)
line $bus_y(ML6) 7.75 $cascode_hi
line $bus_y(OUT6) 8.0 [expr {$x_out + 0.25}]
via via3 $x_out $bus_y(OUT6)
vline metal4 $x_out $bus_y(OUT) $bus_y(OUT6)

# ---- sinks, two cells of unit fingers with the drains of both sides alternating
set x_fl 2.6
set x_fr 3.6
set y 76.0
set rows {}
foreach row {0 1} {
    set bus_y(FL_$row) $y
    set bus_y(FR_$row) [expr {$y + 0.8}]
    set y_rail [expr {$y + 1.8}]
    set y_cell [expr {$y + 2.6}]
    set cell [fet MS$row nmos 4 2 $sink_units $x_units $y_cell top]
    set dc [dict get $cell dc]
    set i 0
    foreach c [dict get $cell contacts] {
        if {$i % 2} {
            to_rail $c $dc $y_rail
        } else {
            set side [expr {(($i / 2) + $row) % 2 ? "FR" : "FL"}]
            to_line $c $dc $bus_y(${side}_$row)
        }
        incr i
    }
    rail p $y_rail 2.0 [expr {$width - 2.0}]
    set sink_gy($row) [dict get $cell gy]
    hline metal1 $sink_gy($row) 0 $width 0.21
    set line_lo [expr {min($x_fl, [lindex [dict get $cell contacts] 0]) - 0.25}]
    set line_hi [expr {[lindex [dict get $cell contacts] end] + 0.25}]
    line $bus_y(FL_$row) $line_lo $line_hi
    line $bus_y(FR_$row) $line_lo $line_hi
    via via3 $x_fl $bus_y(FL_$row)
    via via3 $x_fr $bus_y(FR_$row)
    set y [expr {$dc + 4.0}]
}
pin VBN metal1 0 [expr {$sink_gy(0) - 0.105}] 0.4 [expr {$sink_gy(0) + 0.105}]
set x_vbn 38.8
vline metal2 $x_vbn $sink_gy(0) $sink_gy(1)
via via1 $x_vbn $sink_gy(0)
via via1 $x_vbn $sink_gy(1)

# FL and FR: pair drains, NMOS cascode sources and sink drains
foreach net {FL FR} x [list $x_fl $x_fr] {
    line $bus_y($net) [expr {$x - 0.25}] [expr {$pair_hi - 0.2}]
    line $bus_y(${net}6) [expr {$x - 0.25}] $cascode_hi
    via via3 $x $bus_y($net)
    via via3 $x $bus_y(${net}6)
    vline metal4 $x $bus_y($net) $bus_y(FR_1)
}
line $bus_y(TAIL) [expr {$x_tail_riser - 0.25}] [expr {$pair_hi + 0.8}]
line $y_tail_drain [expr {min($x_tail_riser, $tail_lo + 0.77) - 0.25}] [expr {$tail_hi - 0.5}]
vline metal2 $x_tail_riser $bus_y(TAIL) $y_tail_drain
via via2 $x_tail_riser $y_tail_drain

select top cell
gds write jelcol_core.gds
quit -noprompt
