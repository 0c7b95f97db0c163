drc off
load gd_tnet
units microns

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# UNIT ARRAY
# One row of 31 columns: a dummy at each end and the 29 units between. The columns of each
# group (the three arms, RF, RM, RN) add up to 15 times its size, so every centroid sits on the
# centre column, which holds RU14. VC joins the top heads of columns 12 to 15 and B the bottom
# heads of columns 15 to 17.
# Column: unit, net on the top head, net on the bottom head.
set units {
    {RD1  D   D}
    {RN8  T5  n5}
    {RU5  s5  A}
    {RU1  s1  D}
    {RU2  s1  s2}
    {RN7  T5  n5}
    {RN6  n4  n5}
    {RU11 s11 s10}
    {RU10 s9  s10}
    {RF3  f2  f1}
    {RF4  f2  A}
    {RM2  m2  m1}
    {RM1  VC  m1}
    {RF1  VC  f1}
    {RN1  VC  n1}
    {RU14 VC  B}
    {RU9  s9  B}
    {RU8  s7  B}
    {RM4  m2  T6}
    {RM3  m2  T6}
    {RU7  s7  s6}
    {RU6  s5  s6}
    {RN5  n4  n3}
    {RN3  n2  n3}
    {RN4  n2  n3}
    {RN2  n2  n1}
    {RU4  s3  A}
    {RU3  s3  s2}
    {RF2  A   f1}
    {RU12 s11 C}
    {RD2  D   D}
}

# STRIP ARRAY
# 31 strips of the trim bits T4 to T0 and a dummy at each end, centred above the unit array with
# their VC heads facing it. Each bit takes mirrored pairs about the centre strip (T4), and the
# first strip of every chain sits in the five columns left of the centre, so that the five VC
# heads join at head level. Strips in a chain that stand side by side are joined at their heads.
set strips {
    {RDS1 D     D}
    {RS0H t0.7  t0.8}
    {RS0G t0.7  t0.6}
    {RS0F t0.5  t0.6}
    {RS0E t0.5  t0.4}
    {RS0D t0.3  t0.4}
    {RS0C t0.3  t0.2}
    {RS0B t0.1  t0.2}
    {RS1D t1.3  t1.4}
    {RS1C t1.3  t1.2}
    {RS1B t1.1  t1.2}
    {RS2B t2.1  t2.2}
    {RS0A t0.1  VC}
    {RS1A t1.1  VC}
    {RS2A t2.1  VC}
    {RS3A t3.1  VC}
    {RS4A T4    VC}
    {RS3B t3.1  T3}
    {RS2D t2.3  T2}
    {RS1H t1.7  T1}
    {RS0P t0.15 T0}
    {RS2C t2.3  t2.2}
    {RS1E t1.5  t1.4}
    {RS1F t1.5  t1.6}
    {RS1G t1.7  t1.6}
    {RS0O t0.15 t0.14}
    {RS0N t0.13 t0.14}
    {RS0M t0.13 t0.12}
    {RS0L t0.11 t0.12}
    {RS0K t0.11 t0.10}
    {RS0J t0.9  t0.10}
    {RS0I t0.9  t0.8}
    {RDS2 D     D}
}

# TRACKS
# Metal3 rows, one net to a track, numbered from the heads outwards. Stubs in Metal2 leave every
# head pad of the net and drop a via2 array on its track.
set unit_top_tracks {T5 0 n4 0 A 0 s5 1 s11 2 s9 3 s7 3 m2 4}
set unit_bottom_tracks {n5 0 f1 0 A 1 s2 2 n1 3}
set strip_top_tracks {t2.1 0 t3.1 0 t2.3 0 t1.1 1 t1.7 1 t0.1 2 t0.15 2}
set strip_bottom_tracks {t2.2 0 t1.4 1 t0.8 2}
set track_width 1.0
set track_pitch 1.6
set columns(units) $units
set columns(strips) $strips

# FLOORPLAN
# The strip array sits above the unit array, centred on it. Between the two run the units' top
# tracks, a band for the VC straps and the strips' bottom tracks.
set unit_pitch 3.0
set strip_pitch 1.4
set ring_width 0.8
set ring_gap 0.6
set strap_band 3.3

proc rows {tracks} {
    return [expr {[tcl::mathfunc::max {*}[dict values $tracks]] + 1}]
}

set unit_right [expr {30 * $unit_pitch + 2.0}]
set unit_row0 12.4
set band_y [expr {$unit_row0 + ([rows $unit_top_tracks] - 1) * $track_pitch + $track_width}]
set strip_row_low [expr {$band_y + $strap_band}]
set strip_y [expr {$strip_row_low + ([rows $strip_bottom_tracks] - 1) * $track_pitch \
    + $track_width + 1.0}]
set strip_x [expr {$unit_right / 2 - 16 * $strip_pitch - 0.25}]

# Array: left edge of its first column, pitch, bottom edge, device width and length
set geometry(units) [list 0.0 $unit_pitch 0.0 2.0 11.33]
set geometry(strips) [list $strip_x $strip_pitch $strip_y 0.5 27.91]

set ring_x1 [expr {-$ring_gap - $ring_width}]
set ring_x2 [expr {$unit_right + $ring_gap + $ring_width}]
set ring_y1 [expr {-$ring_gap - $ring_width}]
set ring_y2 [expr {$strip_y + 27.91 + $ring_gap + $ring_width}]

# Row bases: the edge of row 0 nearest the heads, and the direction away from them
set row_base(units,top) [list $unit_row0 1]
set row_base(units,bottom) [list -2.0 -1]
set row_base(strips,top) [list [expr {$ring_y2 + 0.8}] 1]
set row_base(strips,bottom) [list [expr {$strip_y - 1.0}] -1]

proc column_of {array name} {
    global columns
    return [lsearch -index 0 $columns($array) $name]
}

proc column_x {array k} {
    global geometry
    lassign $geometry($array) x0 pitch
    return [expr {$x0 + $k * $pitch}]
}

# Head pad (Metal2 over the via1 row) or head Metal1 of a column, as x1 y1 x2 y2
proc head {array k side layer} {
    global geometry
    lassign $geometry($array) x0 pitch y0 width length
    set x [column_x $array $k]
    if {$layer eq "m2"} {
        set inset_x 0.07
        set span {0.005 0.375}
    } else {
        set inset_x 0.02
        set span {0.045 0.335}
    }
    if {$side eq "top"} {
        set y1 [expr {$y0 + $length - [lindex $span 1]}]
        set y2 [expr {$y0 + $length - [lindex $span 0]}]
    } else {
        set y1 [expr {$y0 + [lindex $span 0]}]
        set y2 [expr {$y0 + [lindex $span 1]}]
    }
    return [list [expr {$x + $inset_x}] $y1 [expr {$x + $width - $inset_x}] $y2]
}

proc row {array side number} {
    global row_base track_pitch track_width
    lassign $row_base($array,$side) base direction
    set near [expr {$base + $direction * $number * $track_pitch}]
    set far [expr {$near + $direction * $track_width}]
    return [lsort -real [list $near $far]]
}

# KELVIN HEADS
# The heads that carry a Kelvin node are drawn without the generator's Via1 row and Metal2 pad,
# so that their sense strap lands on Metal1 through a Via1 cut of its own, apart from the cuts
# that carry the node's current. Each entry: the Kelvin head's side, and the pad pieces as
# offsets from the column's left edge, sense piece first.
array set kelvin {
    RU8  {bottom {1.43 1.93} {0.07 1.22}}
    RU12 {bottom {1.43 1.93} {0.07 1.22}}
    RM1  {top {0.07 0.57} {0.78 1.93}}
}

# DEVICES
# 'bar 0' because the kit's deck rejects Magic's bar contacts on rppd heads (CntB.h1).
set parameters(units) [dict merge [sg13g2::rppd_defaults] {w 2 l 10.466 bar 0 guard 0}]
set parameters(strips) [dict merge [sg13g2::rppd_defaults] {w 0.5 l 27.05 bar 0 guard 0}]
set hints {}
foreach array {units strips} {
    lassign $geometry($array) x0 pitch y0 width length
    for {set k 0} {$k < [llength $columns($array)]} {incr k} {
        set x [column_x $array $k]
        box values ${x}um ${y0}um ${x}um ${y0}um
        set name [lindex $columns($array) $k 0]
        set own [expr {[info exists kelvin($name)] ? {vias 0} : {}}]
        magic::gencell sg13g2::rppd $name {*}[dict merge $parameters($array) $own]
        # Magic writes no EXTBlock over rppd, so it is given as a mask hint over each body.
        lappend hints [expr {$x - 0.18}] [expr {$y0 - 0.18}] [expr {$x + $width + 0.18}] \
            [expr {$y0 + $length + 0.18}]
    }
}

# Via1 areas and Metal2 pads of the Kelvin devices' heads, where the generator would put its own
proc pad {k side x1 x2} {
    global geometry
    lassign $geometry(units) x0 pitch y0 width length
    set x [column_x units $k]
    foreach {layer span} {m2 {0.005 0.375} via1 {0.05 0.33}} {
        if {$side eq "top"} {
            set y1 [expr {$y0 + $length - [lindex $span 1]}]
            set y2 [expr {$y0 + $length - [lindex $span 0]}]
        } else {
            set y1 [expr {$y0 + [lindex $span 0]}]
            set y2 [expr {$y0 + [lindex $span 1]}]
        }
        rect $layer [expr {$x + $x1}] $y1 [expr {$x + $x2}] $y2
    }
}

foreach name [array names kelvin] {
    set k [column_of units $name]
    # The generator's head Metal1 without vias leaves too little end cap for a Via1 cut.
    foreach side {top bottom} {
        rect m1 {*}[head units $k $side m1]
    }
    set pieces [lassign $kelvin($name) side]
    foreach piece $pieces {
        pad $k $side {*}$piece
    }
    pad $k [expr {$side eq "top" ? "bottom" : "top"}] 0.07 1.93
}

# SUBSTRATE RING
# The ring is D and surrounds both arrays: it ties the substrate under them, which is the body
# of every resistor.
foreach {x1 y1 x2 y2} [list \
        $ring_x1 $ring_y1 $ring_x2 [expr {$ring_y1 + $ring_width}] \
        $ring_x1 [expr {$ring_y2 - $ring_width}] $ring_x2 $ring_y2 \
        $ring_x1 $ring_y1 [expr {$ring_x1 + $ring_width}] $ring_y2 \
        [expr {$ring_x2 - $ring_width}] $ring_y1 $ring_x2 $ring_y2] {
    rect psd $x1 $y1 $x2 $y2
    rect m1 $x1 $y1 $x2 $y2
    rect psc [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
}

# D HEADS
# Unit heads on D go to the ring in Metal1: bottom heads straight down, the end dummies' top
# heads sideways. The strip dummies' bottom heads face the unit array, so a Metal1 bar outside
# each dummy takes them up to the ring with the top heads.
for {set k 0} {$k < [llength $units]} {incr k} {
    if {[lindex $units $k 2] eq "D"} {
        lassign [head units $k bottom m1] x1 y1 x2 y2
        rect m1 $x1 [expr {$ring_y1 + 0.4}] $x2 $y2
    }
}
lassign [head units [column_of units RD1] top m1] x1 y1 x2 y2
rect m1 [expr {$ring_x1 + 0.4}] $y1 $x2 $y2
lassign [head units [column_of units RD2] top m1] x1 y1 x2 y2
rect m1 $x1 $y1 [expr {$ring_x2 - 0.4}] $y2

set ring_top_inner [expr {$ring_y2 - 0.4}]
foreach {dummy outside} {RDS1 -1 RDS2 1} {
    set k [column_of strips $dummy]
    lassign [head strips $k top m1] x1 y1 x2 y2
    rect m1 $x1 $y1 $x2 $ring_top_inner
    lassign [head strips $k bottom m1] x1 y1 x2 y2
    if {$outside < 0} {
        set bar [list [expr {$x1 - 1.0}] [expr {$x1 - 0.4}]]
    } else {
        set bar [list [expr {$x2 + 0.4}] [expr {$x2 + 1.0}]]
    }
    rect m1 [lindex $bar 0] $y1 [lindex $bar 1] $ring_top_inner
    rect m1 [expr {min($x1, [lindex $bar 0])}] $y1 [expr {max($x2, [lindex $bar 1])}] $y2

    # A strip's head pad alone is below the Metal2 minimum area (M2.d).
    lassign [head strips $k top m2] x1 y1 x2 y2
    rect m2 $x1 $y1 $x2 [expr {$y2 + 0.25}]
    lassign [head strips $k bottom m2] x1 y1 x2 y2
    rect m2 $x1 [expr {$y1 - 0.25}] $x2 $y2
}

# HEAD BRIDGES
# Neighbouring heads on one net other than D are joined at head level in Metal1 and Metal2.
foreach array {units strips} {
    foreach side {top bottom} {
        set field [expr {$side eq "top" ? 1 : 2}]
        set nets [lmap column $columns($array) {lindex $column $field}]
        for {set k 0} {$k < [llength $nets] - 1} {incr k} {
            set net [lindex $nets $k]
            if {$net eq "D" || $net ne [lindex $nets [expr {$k + 1}]]} continue
            foreach layer {m1 m2} {
                set left [head $array $k $side $layer]
                set right [head $array [expr {$k + 1}] $side $layer]
                set x1 [lindex $left 0]
                set x2 [lindex $right 2]
                # Metal2 reaches a Kelvin head's force piece only
                if {$layer eq "m2" && $array eq "units"} {
                    foreach {end j} [list 0 $k 1 [expr {$k + 1}]] {
                        set name [lindex $columns(units) $j 0]
                        if {![info exists kelvin($name)] || [lindex $kelvin($name) 0] ne $side} continue
                        set force [lindex $kelvin($name) 2]
                        if {$end == 0} {
                            set x1 [expr {[column_x units $j] + [lindex $force 0]}]
                        } else {
                            set x2 [expr {[column_x units $j] + [lindex $force 1]}]
                        }
                    }
                }
                rect $layer $x1 [lindex $left 1] $x2 [lindex $right 3]
            }
        }
    }
}

# TRACKS AND STUBS
foreach {array side tracks} [list \
        units top $unit_top_tracks units bottom $unit_bottom_tracks \
        strips top $strip_top_tracks strips bottom $strip_bottom_tracks] {
    set field [expr {$side eq "top" ? 1 : 2}]
    foreach {net number} $tracks {
        lassign [row $array $side $number] y1 y2
        set used {}
        for {set k 0} {$k < [llength $columns($array)]} {incr k} {
            if {[lindex $columns($array) $k $field] ne $net} continue
            lappend used $k
            lassign [head $array $k $side m2] x1 pad_y1 x2 pad_y2
            if {$side eq "top"} {
                rect m2 $x1 $pad_y1 $x2 $y2
            } else {
                rect m2 $x1 $y1 $x2 $pad_y2
            }
            rect via2 $x1 $y1 $x2 $y2
        }
        set first [lindex [head $array [lindex $used 0] $side m2] 0]
        set last [lindex [head $array [lindex $used end] $side m2] 2]
        rect m3 $first $y1 $last $y2
        set track($array,$side,$net) [list $first $y1 $last $y2]
    }
}

# A ACROSS THE ARRAY
# A has heads on both sides (RF2 on top, the arms and RF4 below). Its two tracks reach the gap
# right of RF2, where a Metal4 line joins them over the gap, clear of every resistor body.
set gap_x [expr {[column_x units [column_of units RF2]] + 2.25}]
foreach side {top bottom} {
    lassign $track(units,$side,A) x1 y1 x2 y2
    rect m3 $x1 $y1 [expr {$gap_x + 0.5}] $y2
    rect via3 $gap_x [expr {$y1 + 0.2}] [expr {$gap_x + 0.5}] [expr {$y2 - 0.2}]
}
rect m4 $gap_x [lindex $track(units,bottom,A) 1] [expr {$gap_x + 0.5}] [lindex $track(units,top,A) 3]

# KELVIN NODES
# VC, B and C each have a force strap and a sense strap leaving one head pad separately. The
# sense strap sits on the side of the pad away from the current that the other heads bring in.
# The VC heads of RU14, RF1 and RN1 join RM1's pad at head level, and those of the five strip
# chains join it through a Metal2 plate from their own bridge down to the units' bridge, right
# of the straps. The B heads of RU14 and RU9 join RU8's pad.
set force_width 1.0
set sense_width 0.5

proc strap_columns {x1 x2 sense_side} {
    global force_width sense_width
    if {$sense_side eq "left"} {
        return [list $x1 [expr {$x1 + $sense_width}] [expr {$x2 - $force_width}] $x2]
    }
    return [list [expr {$x2 - $sense_width}] $x2 $x1 [expr {$x1 + $force_width}]]
}

set lowest [row units bottom [expr {[rows $unit_bottom_tracks] - 1}]]
set bottom_end [expr {[lindex $lowest 0] - 1.0}]
foreach {net unit} {B RU8 C RU12} {
    lassign [head units [column_of units $unit] bottom m2] x1 y1 x2 y2
    foreach {strap_x1 strap_x2} [strap_columns $x1 $x2 right] {
        rect m2 $strap_x1 $bottom_end $strap_x2 $y2
        box values ${strap_x1}um ${bottom_end}um ${strap_x2}um [expr {$bottom_end + 0.5}]um
        label $net c m2
    }
}

# The VC straps rise into the band between the unit tracks and the strip tracks and leave the
# cell on the left, the sense strap below the force strap.
lassign [head units [column_of units RM1] top m2] x1 pad_y1 x2
lassign [strap_columns $x1 $x2 left] sense_x1 sense_x2 force_x1 force_x2
set sense_y [expr {$band_y + 0.6}]
set force_y [expr {$sense_y + $sense_width + 0.6}]
foreach {strap_x1 strap_x2 strap_y width} [list \
        $sense_x1 $sense_x2 $sense_y $sense_width $force_x1 $force_x2 $force_y $force_width] {
    rect m2 $strap_x1 $pad_y1 $strap_x2 [expr {$strap_y + $width}]
    rect m2 $ring_x1 $strap_y $strap_x2 [expr {$strap_y + $width}]
    box values ${ring_x1}um ${strap_y}um [expr {$ring_x1 + 0.5}]um [expr {$strap_y + $width}]um
    label VC c m2
}

set plate_left [head strips [column_of strips RS0A] bottom m2]
set plate_right [head strips [column_of strips RS4A] bottom m2]
rect m2 [lindex $plate_left 0] $pad_y1 [lindex $plate_right 2] [lindex $plate_right 3]

# PORTS
box values ${ring_x1}um 4um [expr {$ring_x1 + $ring_width}]um 5um
label D c m1

lassign $track(units,top,A) x1 y1 x2 y2
box values ${x1}um ${y1}um [expr {$x1 + 0.5}]um ${y2}um
label A c m3
lassign $track(units,top,T5) x1 y1 x2 y2
box values ${x1}um ${y1}um [expr {$x1 + 0.5}]um ${y2}um
label T5 c m3
lassign [head units [column_of units RM4] bottom m2] x1 y1 x2 y2
box values ${x1}um ${y1}um [expr {$x1 + 0.5}]um ${y2}um
label T6 c m2

# T4 leaves the centre strip's top head, T3 to T0 the bottom heads right of the VC bridge, each
# on a short Metal2 stub.
foreach {net strip side} {T4 RS4A top T3 RS3B bottom T2 RS2D bottom T1 RS1H bottom T0 RS0P bottom} {
    lassign [head strips [column_of strips $strip] $side m2] x1 y1 x2 y2
    if {$side eq "top"} {
        rect m2 $x1 $y1 $x2 [expr {$y2 + 0.8}]
        box values ${x1}um [expr {$y2 + 0.3}]um ${x2}um [expr {$y2 + 0.8}]um
    } else {
        rect m2 $x1 [expr {$y1 - 0.8}] $x2 $y2
        box values ${x1}um [expr {$y1 - 0.8}]um ${x2}um [expr {$y1 - 0.3}]um
    }
    label $net c m2
}

# The hints are set last, because painting the ring after them left only the first one in
# the GDS.
property MASKHINTS_EXTBLOCK $hints

save gd_tnet
writeall force
gds write gd_tnet.gds
quit -noprompt
