drc off
load gd_pass
units microns

# DEVICE SIZES
# Every device is split into two equal fingers, one on each side of the centre column. The pass
# row has its gate contacts below the diffusion and the cascode row above, so that all strips
# face the band between the rows.
set pass_size {2 1}       ;# MP0, MP1A, MP1B, MP2, two fingers each
set cascode_size {8 0.5}  ;# MC0, MC1A, MC1B, MC2, two fingers each
set column_pitch 2.4

# COLUMNS
# Common centroid about the middle: each pass finger has its cascode finger straight above it,
# and the internal node of each pair is one net per column pair.
set columns {
    {dummy  VDD   VDD}
    {MP2    bias  IBIAS}
    {MP1A   copya ICOPY}
    {MP0    pass  DRV}
    {MP1B   copyb ICOPY}
    {MP1B   copyb ICOPY}
    {MP0    pass  DRV}
    {MP1A   copya ICOPY}
    {MP2    bias  IBIAS}
    {dummy  VDD   VDD}
}

# BAND TRACKS
# Metal3 between the rows, from the pass row up: the pass sources, the four internal nets and
# the three outputs.
set band_nets {VDD pass copya copyb bias DRV ICOPY IBIAS}
set track_width 0.38
set track_pitch 0.8

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Via1 wants 0.01 um of Metal1 round its cut, more than Magic's contact border gives.
proc via1 {x1 y1 x2 y2} {
    rect m1 [expr {$x1 - 0.05}] [expr {$y1 - 0.05}] [expr {$x2 + 0.05}] [expr {$y2 + 0.05}]
    rect via1 $x1 $y1 $x2 $y2
}

proc place {generator name x y parameters} {
    box values 0 0 0 0
    magic::gencell sg13g2::$generator $name {*}$parameters
    set cell [instance list celldef $name]
    select cell $name
    delete
    getcell $cell child 0 0 parent $x $y
    identify $name
    select clear
}

# VERTICAL PLAN
# The kit cell's origin sits 0.095 um off the diffusion's centre, towards its gate contact. Its
# gate pad's Metal2 spans 0.075 to 0.365 um beyond the diffusion's edge.
lassign $pass_size pass_w pass_l
lassign $cascode_size cascode_w cascode_l
set pass_y 0.0
set pass_top [expr {$pass_y + $pass_w / 2.0}]
set pass_bottom [expr {$pass_y - $pass_w / 2.0}]
set pass_pad [list [expr {$pass_bottom - 0.365}] [expr {$pass_bottom - 0.075}]]

set first_track [expr {$pass_top + 0.6}]
set index 0
foreach net $band_nets {
    set y1 [expr {$first_track + $index * $track_pitch}]
    set track($net) [list $y1 [expr {$y1 + $track_width}]]
    incr index
}
set band_top [expr {$first_track + ($index - 1) * $track_pitch + $track_width}]

set cascode_bottom [expr {$band_top + 0.6}]
set cascode_y [expr {$cascode_bottom + $cascode_w / 2.0}]
set cascode_top [expr {$cascode_bottom + $cascode_w}]
set cascode_pad [list [expr {$cascode_top + 0.075}] [expr {$cascode_top + 0.365}]]

set g_track [list [expr {[lindex $pass_pad 0] - 0.8}] [expr {[lindex $pass_pad 0] - 0.8 + $track_width}]]
set pcas_track [list [expr {[lindex $cascode_pad 1] + 0.6}] [expr {[lindex $cascode_pad 1] + 0.6 + $track_width}]]
set bottom_tie [list [expr {[lindex $g_track 0] - 1.4}] [expr {[lindex $g_track 0] - 0.6}]]
set top_tie [list [expr {[lindex $pcas_track 1] + 0.6}] [expr {[lindex $pcas_track 1] + 1.4}]]

# DEVICES
set pass_offset [expr {($pass_l + 0.38) / 2.0}]
set cascode_offset [expr {($cascode_l + 0.38) / 2.0}]
set column_count [llength $columns]
set left_x 0.0
set right_x [expr {($column_count - 1) * $column_pitch}]
set column 0
foreach entry $columns {
    lassign $entry device node output
    set x [expr {$column * $column_pitch}]
    set cascode [string map {MP MC} $device]
    place sg13_lv_pmos P$column $x [expr {$pass_y - 0.095}] \
        [dict merge [sg13g2::sg13_lv_pmos_defaults] [list w $pass_w l $pass_l nf 1 topc 0 botc 1 doports 0]]
    place sg13_lv_pmos C$column $x [expr {$cascode_y + 0.095}] \
        [dict merge [sg13g2::sg13_lv_pmos_defaults] [list w $cascode_w l $cascode_l nf 1 topc 1 botc 0 doports 0]]
    set column_x($column) $x
    incr column
}

# BAND WIRING
# Pass source left, drain right; the cascode's source is on its right, so one Metal2 piece joins
# the pass drain to the cascode source of its column.
proc reach {net x1 x2} {
    global span
    if {[info exists span($net)]} {
        lassign $span($net) low high
        set span($net) [list [expr {min($low, $x1)}] [expr {max($high, $x2)}]]
    } else {
        set span($net) [list $x1 $x2]
    }
}

set strip_low [expr {$pass_top - 0.1}]
set strip_high [expr {$cascode_bottom + 0.1}]
set column 0
foreach entry $columns {
    lassign $entry device node output
    set x $column_x($column)
    if {$device eq "dummy"} {
        lassign $track(VDD) y1 y2
        rect m2 [expr {$x - $pass_offset - 0.15}] $strip_low [expr {$x + $pass_offset + 0.15}] $strip_high
        rect via2 [expr {$x - 0.5}] $y1 [expr {$x + 0.5}] $y2
        reach VDD [expr {$x - 0.5}] [expr {$x + 0.5}]
        incr column
        continue
    }

    # Pass source down to VDD
    set sx [expr {$x - $pass_offset}]
    lassign $track(VDD) y1 y2
    rect m2 [expr {$sx - 0.15}] $strip_low [expr {$sx + 0.15}] $y2
    rect via2 [expr {$sx - 0.15}] $y1 [expr {$sx + 0.15}] $y2
    reach VDD [expr {$sx - 0.15}] [expr {$sx + 0.15}]

    # Pass drain to cascode source
    set x1 [expr {$x + $cascode_offset - 0.15}]
    set x2 [expr {$x + $pass_offset + 0.15}]
    lassign $track($node) y1 y2
    rect m2 $x1 $strip_low $x2 $strip_high
    rect via2 $x1 $y1 $x2 $y2
    reach $node $x1 $x2

    # Cascode drain to its output
    set dx [expr {$x - $cascode_offset}]
    lassign $track($output) y1 y2
    rect m2 [expr {$dx - 0.15}] $y1 [expr {$dx + 0.15}] $strip_high
    rect via2 [expr {$dx - 0.15}] $y1 [expr {$dx + 0.15}] $y2
    reach $output [expr {$dx - 0.15}] [expr {$dx + 0.15}]
    incr column
}

# GATES
# Every active gate drops the same stub to its track. Dummy gates go to the VDD tie beyond.
set column 0
foreach entry $columns {
    lassign $entry device
    set x $column_x($column)
    if {$device eq "dummy"} {
        lassign $bottom_tie y1 y2
        rect m2 [expr {$x - 0.15}] [expr {$y2 - 0.45}] [expr {$x + 0.15}] [lindex $pass_pad 1]
        via1 [expr {$x - 0.15}] [expr {$y2 - 0.45}] [expr {$x + 0.15}] [expr {$y2 - 0.05}]
        lassign $top_tie y1 y2
        rect m2 [expr {$x - 0.15}] [lindex $cascode_pad 0] [expr {$x + 0.15}] [expr {$y1 + 0.45}]
        via1 [expr {$x - 0.15}] [expr {$y1 + 0.05}] [expr {$x + 0.15}] [expr {$y1 + 0.45}]
    } else {
        lassign $g_track y1 y2
        rect m2 [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] [lindex $pass_pad 1]
        rect via2 [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2
        lassign $pcas_track y1 y2
        rect m2 [expr {$x - 0.15}] [lindex $cascode_pad 0] [expr {$x + 0.15}] $y2
        rect via2 [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2
    }
    incr column
}

# VDD RISERS
# Metal2 at both ends joins the two well ties and the VDD track.
set riser_left [expr {$left_x - 1.6}]
set riser_right [expr {$right_x + 1.6}]
foreach x [list $riser_left $riser_right] {
    rect m2 [expr {$x - 0.2}] [lindex $bottom_tie 0] [expr {$x + 0.2}] [lindex $top_tie 1]
    foreach tie [list $bottom_tie $top_tie] {
        lassign $tie y1 y2
        via1 [expr {$x - 0.15}] [expr {$y1 + 0.2}] [expr {$x + 0.15}] [expr {$y2 - 0.2}]
    }
    lassign $track(VDD) y1 y2
    rect via2 [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] $y2
    reach VDD [expr {$x - 0.2}] [expr {$x + 0.2}]
}

# TRACKS
# G and PCAS run out to the left edge and the outputs to the right edge.
set edge_left [expr {$riser_left - 1.0}]
set edge_right [expr {$riser_right + 1.0}]
foreach net $band_nets {
    lassign $span($net) x1 x2
    if {$net in {DRV ICOPY IBIAS}} {
        set x2 $edge_right
    }
    lassign $track($net) y1 y2
    rect m3 $x1 $y1 $x2 $y2
}
set gate_low [expr {$column_x(1) - 0.15}]
set gate_high [expr {$column_x([expr {$column_count - 2}]) + 0.15}]
lassign $g_track y1 y2
rect m3 $edge_left $y1 $gate_high $y2
lassign $pcas_track y1 y2
rect m3 $edge_left $y1 $gate_high $y2

# WELL AND TIES
foreach tie [list $bottom_tie $top_tie] {
    lassign $tie y1 y2
    rect nsd [expr {$riser_left - 0.4}] $y1 [expr {$riser_right + 0.4}] $y2
    rect m1 [expr {$riser_left - 0.4}] $y1 [expr {$riser_right + 0.4}] $y2
    rect nsc [expr {$riser_left - 0.2}] [expr {$y1 + 0.2}] [expr {$riser_right + 0.2}] [expr {$y2 - 0.2}]
}
rect nwell [expr {$riser_left - 0.8}] [expr {[lindex $bottom_tie 0] - 0.4}] \
    [expr {$riser_right + 0.8}] [expr {[lindex $top_tie 1] + 0.4}]

# PORTS
lassign $top_tie y1 y2
box values [expr {$riser_left - 0.2}]um ${y1}um [expr {$riser_left + 0.2}]um ${y2}um
label VDD c m1
foreach {net y} [list G $g_track PCAS $pcas_track] {
    lassign $y y1 y2
    box values ${edge_left}um ${y1}um [expr {$edge_left + 0.38}]um ${y2}um
    label $net c m3
}
foreach net {DRV ICOPY IBIAS} {
    lassign $track($net) y1 y2
    box values [expr {$edge_right - 0.38}]um ${y1}um ${edge_right}um ${y2}um
    label $net c m3
}

# Internal nets keep their schematic names, which the dc bench probes.
foreach net {pass copya copyb bias} {
    lassign $span($net) x1 x2
    lassign $track($net) y1 y2
    box values ${x1}um ${y1}um [expr {$x1 + 0.38}]um ${y2}um
    label $net c m3
}

save gd_pass
writeall force
gds write gd_pass.gds
quit -noprompt
