drc off
load gd_tnet
units microns

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# UNIT ARRAY
# One row of 16 columns: a dummy at each end and the 14 units between. Each arm takes two
# mirrored pairs of columns, so the centroids of the three arms sit at the row's centre; the
# two shunts take the middle pair.
# Column: unit, net on the top head, net on the bottom head.
set pitch 3.0
set columns {
    {RD1  D   D}
    {RU1  s1  D}
    {RU7  s7  s6}
    {RU12 s11 C}
    {RU2  s1  s2}
    {RU6  s5  s6}
    {RU11 s11 s10}
    {RU13 VC  a}
    {RU14 VC  B}
    {RU9  s9  B}
    {RU8  s7  B}
    {RU3  s3  s2}
    {RU10 s9  s10}
    {RU5  s5  a}
    {RU4  s3  a}
    {RD2  D   D}
}

# 'bar 0' because the kit's deck rejects Magic's bar contacts on rppd heads (CntB.h1).
set unit [dict merge [sg13g2::rppd_defaults] {w 2 l 10.466 bar 0 guard 0}]
box values 0 0 0 0
set hints {}
for {set k 0} {$k < 16} {incr k} {
    set x [expr {$k * $pitch}]
    box values ${x}um 0um ${x}um 0um
    magic::gencell sg13g2::rppd [lindex $columns $k 0] {*}$unit
    # Magic writes no EXTBlock over rppd, so it is given as a mask hint over each unit's pSD.
    lappend hints [expr {$x - 0.18}] -0.18 [expr {$x + 2.18}] 11.51
}
property MASKHINTS_EXTBLOCK $hints

# Head pads (Metal2 over the via1 row) and head Metal1, relative to a column's left edge
set pad_left 0.07
set pad_right 1.93
set top_pad {10.955 11.325}
set bottom_pad {0.005 0.375}
set top_m1 {10.995 11.285}
set bottom_m1 {0.045 0.335}

# SUBSTRATE RING
# The ring is D: it ties the substrate under the array, which is the units' body.
set ring_width 0.8
set ring_gap 0.6
set ring_x1 [expr {-$ring_gap - $ring_width}]
set ring_x2 [expr {15 * $pitch + 2 + $ring_gap + $ring_width}]
set ring_y1 [expr {-$ring_gap - $ring_width}]
set ring_y2 [expr {11.33 + $ring_gap + $ring_width}]
foreach {x1 y1 x2 y2} [list \
        $ring_x1 $ring_y1 $ring_x2 [expr {$ring_y1 + $ring_width}] \
        $ring_x1 [expr {$ring_y2 - $ring_width}] $ring_x2 $ring_y2 \
        $ring_x1 $ring_y1 [expr {$ring_x1 + $ring_width}] $ring_y2 \
        [expr {$ring_x2 - $ring_width}] $ring_y1 $ring_x2 $ring_y2] {
    rect psd $x1 $y1 $x2 $y2
    rect m1 $x1 $y1 $x2 $y2
    rect psc [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
}

# Heads on D go straight to the ring in Metal1
for {set k 0} {$k < 16} {incr k} {
    set x [expr {$k * $pitch}]
    lassign [lindex $columns $k] name top bottom
    if {$top eq "D"} {
        rect m1 [expr {$x + 0.02}] [lindex $top_m1 0] [expr {$x + 1.98}] [expr {$ring_y2 - 0.4}]
    }
    if {$bottom eq "D"} {
        rect m1 [expr {$x + 0.02}] [expr {$ring_y1 + 0.4}] [expr {$x + 1.98}] [lindex $bottom_m1 1]
    }
}

# TRACKS
# Metal3 rows above and below the array, one net to a track; Metal2 stubs rise from the head
# pads and drop one via2 array on their own track.
set track_width 1.0
set track_pitch 1.6
set top_row0 13.5
set bottom_row0 -2.0
proc top_row {row} {
    global top_row0 track_pitch track_width
    set y [expr {$top_row0 + $row * $track_pitch}]
    return [list $y [expr {$y + $track_width}]]
}
proc bottom_row {row} {
    global bottom_row0 track_pitch track_width
    set y [expr {$bottom_row0 - $row * $track_pitch}]
    return [list [expr {$y - $track_width}] $y]
}
set top_tracks {s1 0 s5 0 s11 1 s9 1 s7 2 s3 2}
set bottom_tracks {s6 0 a 0 s2 1 s10 2}

foreach {side tracks} [list top $top_tracks bottom $bottom_tracks] {
    foreach {net row} $tracks {
        lassign [${side}_row $row] y1 y2
        set used {}
        for {set k 0} {$k < 16} {incr k} {
            if {[lindex $columns $k [expr {$side eq "top" ? 1 : 2}]] ne $net} continue
            lappend used $k
            set x [expr {$k * $pitch}]
            if {$side eq "top"} {
                rect m2 [expr {$x + $pad_left}] [lindex $top_pad 0] [expr {$x + $pad_right}] $y2
            } else {
                rect m2 [expr {$x + $pad_left}] $y1 [expr {$x + $pad_right}] [lindex $bottom_pad 1]
            }
            rect via2 [expr {$x + $pad_left}] $y1 [expr {$x + $pad_right}] $y2
        }
        set first [expr {[lindex $used 0] * $pitch + $pad_left}]
        set last [expr {[lindex $used end] * $pitch + $pad_right}]
        rect m3 $first $y1 $last $y2
    }
}

# KELVIN NODES
# VC, B and C each have a force strap and a sense strap leaving one head pad separately. The
# sense strap sits on the side of the pad away from the current that the other heads bring in.
# RU14's VC head joins RU13's pad, and the B heads of RU14 and RU9 join RU8's pad, at head
# level in Metal1 and Metal2.
proc bridge {k1 k2 m1_span m2_span} {
    global pitch pad_left pad_right
    rect m1 [expr {$k1 * $pitch + 0.02}] [lindex $m1_span 0] [expr {$k2 * $pitch + 1.98}] [lindex $m1_span 1]
    rect m2 [expr {$k1 * $pitch + $pad_left}] [lindex $m2_span 0] [expr {$k2 * $pitch + $pad_right}] [lindex $m2_span 1]
}
bridge 7 8 $top_m1 $top_pad
bridge 8 10 $bottom_m1 $bottom_pad

set top_end [expr {[lindex [top_row 2] 1] + 1.0}]
set bottom_end [expr {[lindex [bottom_row 2] 0] - 1.0}]
set force_width 1.0
set sense_width 0.5

proc straps {net k side sense_side} {
    global pitch pad_left pad_right top_pad bottom_pad top_end bottom_end force_width sense_width
    set x1 [expr {$k * $pitch + $pad_left}]
    set x2 [expr {$k * $pitch + $pad_right}]
    if {$sense_side eq "left"} {
        set sense [list $x1 [expr {$x1 + $sense_width}]]
        set force [list [expr {$x2 - $force_width}] $x2]
    } else {
        set sense [list [expr {$x2 - $sense_width}] $x2]
        set force [list $x1 [expr {$x1 + $force_width}]]
    }
    if {$side eq "top"} {
        set y1 [lindex $top_pad 0]
        set y2 $top_end
        set label_y [list [expr {$y2 - 0.5}] $y2]
    } else {
        set y1 $bottom_end
        set y2 [lindex $bottom_pad 1]
        set label_y [list $y1 [expr {$y1 + 0.5}]]
    }
    foreach strap [list $force $sense] {
        rect m2 [lindex $strap 0] $y1 [lindex $strap 1] $y2
        box values [lindex $strap 0]um [lindex $label_y 0]um [lindex $strap 1]um [lindex $label_y 1]um
        label $net c m2
    }
}
straps VC 7 top left
straps B 10 bottom right
straps C 3 bottom right

# PORTS
box values [expr {$ring_x1}]um 4um [expr {$ring_x1 + $ring_width}]um 5um
label D c m1

save gd_tnet
writeall force
gds write gd_tnet.gds
quit -noprompt
