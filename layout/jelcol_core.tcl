# jelcol_core layout: sampler, OTA and common-centroid MIM array from the kit's device generators

set out [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/layout"}]
file mkdir $out
cd $out

# unit counts
set tail_units 13
set sink_units 13
set cascode_units 7
set pair_units 8
set mirror_units 2
set per_row 13

# array
set unit 5.2
set trim 2.2
set pitch 7.0
set pitch_centre 8.2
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

# One cut region with its two metal pads. TopMetal1 must enclose TopVia1 by 0.42 um.
array set below {via1 metal1 via2 metal2 via3 metal3 via4 metal4 via5 metal5}
array set above {via1 metal2 via2 metal3 via3 metal4 via4 metal5 via5 metal6}
proc via {name x y {size 0.3}} {
    global below above
    set cut [expr {$name eq "via5" ? 0.62 : $size}]
    set h [expr {$cut / 2.0}]
    set top [expr {$name eq "via5" ? $h + 0.42 : $h + 0.1}]
    rect $below($name) [expr {$x - $h - 0.1}] [expr {$y - $h - 0.1}] [expr {$x + $h + 0.1}] [expr {$y + $h + 0.1}]
    rect $above($name) [expr {$x - $top}] [expr {$y - $top}] [expr {$x + $top}] [expr {$y + $top}]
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
# both plates on one net, so LVS drops it as a shorted device. C_S fills rows 1 to 11 of columns 1
# and 3. C_in and C_f alternate down the centre column with F in the middle, and every group has its
# centroid on the centre of the array.
set centre [list X X B F2 B B F F2 F2 B B COL COL]
set column_x [list $x0 [expr {$x0 + $pitch}] [expr {$x0 + $pitch + $pitch_centre}] \
                  [expr {$x0 + $pitch + 2 * $pitch_centre}] [expr {$x0 + 2 * $pitch + 2 * $pitch_centre}]]
proc row_y {r} { global y0 pitch; return [expr {$y0 + $r * $pitch}] }

set half [expr {$unit / 2.0}]
set plate [expr {$half + 0.6}]
set contact [expr {$half - 0.2}]
set count 0
for {set c 0} {$c < 5} {incr c} {
    for {set r 0} {$r < 13} {incr r} {
        if {$c == 0 && $r == 12} { continue }
        set x [lindex $column_x $c]
        set y [row_y $r]
        box values [um [expr {$x - $plate}]] [um [expr {$y - $plate}]] [um [expr {$x - $plate}]] [um [expr {$y - $plate}]]
        magic::gencell sg13g2::cap_cmim unit[incr count] w $unit l $unit
    }
}

# trim unit in the corner slot, top plate to A and bottom plate to COL
set tx [lindex $column_x 0]
set ty [row_y 12]
set trim_plate [expr {$trim / 2.0 + 0.6}]
box values [um [expr {$tx - $trim_plate}]] [um [expr {$ty - $trim_plate}]] [um [expr {$tx - $trim_plate}]] [um [expr {$ty - $trim_plate}]]
magic::gencell sg13g2::cap_cmim trim w $trim l $trim

# top plates: A over columns 0 and 1 and over columns 3 and 4, X down the centre
set top [row_y 12]
set bottom [row_y 0]
foreach {left right} {0 1 3 4} {
    rect metal6 [expr {[lindex $column_x $left] - $contact}] [expr {$bottom - $contact}] \
                [expr {[lindex $column_x $right] + $contact}] [expr {[row_y 11] + $contact}]
}
rect metal6 [expr {[lindex $column_x 4] - $contact}] [row_y 11] [expr {[lindex $column_x 4] + $contact}] [expr {$top + $contact}]
rect metal6 [expr {$tx - $trim / 2.0 + 0.2}] [row_y 11] [expr {$tx + $trim / 2.0 - 0.2}] $ty
set xc [lindex $column_x 2]
rect metal6 [expr {$xc - $contact}] [expr {$bottom - $contact}] [expr {$xc + $contact}] [expr {[row_y 10] + $contact}]

# COL: top row and the dummy below its centre
rect metal6 [expr {[lindex $column_x 1] - $contact}] [expr {$top - $contact}] [expr {[lindex $column_x 3] + $contact}] [expr {$top + $contact}]
rect metal6 [expr {$xc - $contact}] [expr {[row_y 11] - $contact}] [expr {$xc + $contact}] $top

# bottom plates
foreach c {1 3} {
    set x [lindex $column_x $c]
    rect metal5 [expr {$x - $plate}] [expr {[row_y 1] - $plate}] [expr {$x + $plate}] [expr {$top + $plate}]
}
rect metal5 [expr {[lindex $column_x 1]}] [expr {$top - $plate}] [expr {[lindex $column_x 3]}] [expr {$top + $plate}]
rect metal5 [expr {$xc - $plate}] [expr {[row_y 11] - $plate}] [expr {$xc + $plate}] $top
rect metal5 [expr {$tx + $trim / 2.0}] [expr {$ty - 1.0}] [expr {[lindex $column_x 1] - $plate}] [expr {$ty + 1.0}]
foreach {c0 c1} {0 1 3 4} {
    set xa [lindex $column_x $c0]
    set xb [lindex $column_x $c1]
    rect metal5 [expr {$xa - $plate}] [expr {$bottom - $plate}] [expr {$xb + $plate}] [expr {$bottom + $plate}]
}
foreach c {0 4} {
    set x [lindex $column_x $c]
    set y1 [expr {$c == 0 ? [row_y 11] : $top}]
    rect metal5 [expr {$x - $plate}] [expr {$bottom - $plate}] [expr {$x + $plate}] [expr {$y1 + $plate}]
}
rect metal5 [expr {$xc - $plate}] [expr {$bottom - $plate}] [expr {$xc + $plate}] [row_y 1]

# Plate tabs of the centre column. Via4 must stay 0.81 um from the MIM, so each tab reaches into the
# channel beside the column: B on the left, F2 and F on the right at two distances.
set tab_b [expr {$xc - $half - 1.0}]
set tab_f2 [expr {$xc + $half + 1.0}]
set tab_f [expr {$xc + $half + 1.8}]
array set tab_x [list B $tab_b F2 $tab_f2 F $tab_f]
array set lowest {B 1e9 F2 1e9 F 1e9}
array set highest {B 0 F2 0 F 0}
for {set r 2} {$r <= 10} {incr r} {
    set net [lindex $centre $r]
    set y [row_y $r]
    set x $tab_x($net)
    if {$x < $xc} {
        rect metal5 [expr {$x - 0.25}] [expr {$y - 0.4}] [expr {$xc - $plate + 0.1}] [expr {$y + 0.4}]
    } else {
        rect metal5 [expr {$xc + $plate - 0.1}] [expr {$y - 0.4}] [expr {$x + 0.25}] [expr {$y + 0.4}]
    }
    via via4 $x $y
    set lowest($net) [expr {min($lowest($net), $y)}]
    set highest($net) [expr {max($highest($net), $y)}]
}

# landings: TopMetal1 down to Metal5 beyond the ring, where TopVia1 keeps 1.12 um from the plates
set reach [expr {$contact + 1.15 + 0.31}]
set xl [expr {[lindex $column_x 0] - $reach}]
set xr [expr {[lindex $column_x 4] + $reach}]
rect metal5 [expr {$xl - 0.41}] [expr {$bottom - $plate}] [expr {[lindex $column_x 0] - $plate}] [expr {[row_y 11] + $plate}]
rect metal5 [expr {[lindex $column_x 4] + $plate}] [expr {$bottom - $plate}] [expr {$xr + 0.41}] [expr {$top + $plate}]
rect metal6 [expr {$xl - 0.73}] [expr {$bottom - $contact}] [expr {[lindex $column_x 0] - $contact}] [expr {[row_y 11] + $contact}]
rect metal6 [expr {[lindex $column_x 4] + $contact}] [expr {$bottom - $contact}] [expr {$xr + 0.73}] [expr {$top + $contact}]
for {set r 0} {$r <= 11} {incr r 2} {
    via via5 $xl [row_y $r]
    via via5 $xr [row_y $r]
}
via via5 $xr $top

set yt [expr {$top + $reach}]
rect metal5 [lindex $column_x 1] [expr {$top + $plate}] [lindex $column_x 3] [expr {$yt + 0.41}]
rect metal6 [expr {[lindex $column_x 1] - $contact}] [expr {$top + $contact}] [expr {[lindex $column_x 3] + $contact}] [expr {$yt + 0.73}]
foreach x [list [lindex $column_x 1] $xc [lindex $column_x 3]] { via via5 $x $yt }

set yb [expr {$bottom - $reach}]
rect metal5 [expr {$xc - $plate}] [expr {$yb - 0.41}] [expr {$xc + $plate}] [expr {$bottom - $plate}]
rect metal6 [expr {$xc - $contact}] [expr {$yb - 0.73}] [expr {$xc + $contact}] [expr {$bottom - $contact}]
via via5 [expr {$xc - 1.2}] $yb
set x_landing [expr {$xc + 1.6}]
via via4 $x_landing [expr {$yb + 0.2}]

pin COL metal5 [expr {[lindex $column_x 1] + 1}] [expr {$top + $plate}] [expr {[lindex $column_x 1] + 2}] [expr {$top + $plate + 0.6}]

if {[info exists env(ARRAY_ONLY)]} {
    select top cell
    gds write jelcol_core.gds
    quit -noprompt
}
