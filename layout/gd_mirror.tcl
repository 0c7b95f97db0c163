drc off
load gd_mirror
units microns

# DEVICE SIZES
# Finger width and length in um. Every bottom unit and every cascode is four fingers in series,
# drawn as two runs of two fingers, one run on each side of the array's centre.
set size(bottom) {9.2 2.3}   ;# MBA to MBC, MOk1 to MOk4
set size(cascode) {20 1}     ;# MCk1 to MCk4
set size(diode) {20.5 1}     ;# MD
set size(men) {0.5 0.13}     ;# MEN
set size(moff) {0.3 0.13}    ;# MOFF1, MOFF2
set size(mep) {1 0.13}       ;# MEP
set r1_width 1.0
set r1_length 34.0

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Via1 wants 0.01 um of Metal1 round its cut, more than Magic's contact border gives.
proc via1 {x1 y1 x2 y2} {
    rect m1 [expr {$x1 - 0.05}] [expr {$y1 - 0.05}] [expr {$x2 + 0.05}] [expr {$y2 + 0.05}]
    rect via1 $x1 $y1 $x2 $y2
}

# Places a generated kit cell with its origin at (x, y).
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

# ARRAY
# Sixteen columns, each holding one run of the bottom row and the cascode run above it. A unit's
# first two fingers sit left of the centre and its last two at the mirrored column, so every unit
# has its centroid on the centre line. Each output column has one input column and one output
# column beside it, and the cascode of each output half stands over that half. The cascode diode
# MD takes the columns over input A and is drawn like the cascodes, 2.5% wider as in the
# schematic. The cascode row's spare columns hold dummies. A run is read left to right as strip,
# gate, strip, gate, strip, and "-" is a strip between two series fingers with no wire.
set column_pitch 7.0
set dummy {VSS VSS VSS VSS VSS}
set columns {
    {dummy_b0  dummy                         cdummy_0  dummy}
    {au        {base ICOPY - ICOPY midA}     mdl       {base IBIAS - IBIAS cmidMD}}
    {u1        {drain1 ICOPY - ICOPY mid1}   c1l       {drain1 IBIAS - IBIAS cmid1}}
    {u2        {drain2 ICOPY - ICOPY mid2}   c2l       {drain2 IBIAS - IBIAS cmid2}}
    {bu        {base ICOPY - ICOPY midB}     cdummy_4  dummy}
    {u3        {drain3 ICOPY - ICOPY mid3}   c3l       {drain3 IBIAS - IBIAS cmid3}}
    {u4        {drain4 ICOPY - ICOPY mid4}   c4l       {drain4 IBIAS - IBIAS cmid4}}
    {cu        {base ICOPY - ICOPY midC}     cdummy_7  dummy}
    {cl        {midC ICOPY - ICOPY VSS}      cdummy_8  dummy}
    {l4        {mid4 ICOPY - ICOPY VSS}      c4u       {cmid4 IBIAS - IBIAS IOUT4}}
    {l3        {mid3 ICOPY - ICOPY VSS}      c3u       {cmid3 IBIAS - IBIAS IOUT3}}
    {bl        {midB ICOPY - ICOPY VSS}      cdummy_11 dummy}
    {l2        {mid2 ICOPY - ICOPY VSS}      c2u       {cmid2 IBIAS - IBIAS IOUT2}}
    {l1        {mid1 ICOPY - ICOPY VSS}      c1u       {cmid1 IBIAS - IBIAS IOUT1}}
    {al        {midA ICOPY - ICOPY VSS}      mdu       {cmidMD IBIAS - IBIAS IBIAS}}
    {dummy_b15 dummy                         cdummy_15 dummy}
}

set k 0
foreach column $columns {
    lassign $column bottom bottom_run cascode cascode_run
    foreach {name run kind} [list $bottom $bottom_run bottom $cascode $cascode_run cascode] {
        if {$run eq "dummy"} {
            set run $dummy
        }
        set runs($name) $run
        set size($name) $size($kind)
        if {$name in {mdl mdu}} {
            set size($name) $size(diode)
        }
        set place_x($name) [expr {($k + 0.5) * $column_pitch}]
    }
    lappend bottom_members $bottom
    lappend cascode_members $cascode
    set column_x($bottom) $place_x($bottom)
    incr k
}
set array_right [expr {$k * $column_pitch}]

# Power-down devices right of the array, beyond the right risers.
set runs(men) {enb EN VSS}
set runs(moff) {IBIAS enb VSS enb ICOPY}
set runs(mep) {VDD EN enb}
set side_x [expr {$array_right + 6.0}]
set place_x(men) [expr {$side_x + 0.5}]
set place_x(moff) [expr {$side_x + 2.5}]
set place_x(mep) [expr {$side_x + 1.5}]
lappend bottom_members men moff

# ROWS
# Each row has a band of gate tracks above it and a band of strip tracks below it, nearest track
# first. Nets in one entry of a band share a track and must not meet along it. A row may have a
# substrate or well tie below its strip band and another between its gate pads and gate band.
set rows [list \
    [list p_row   {mep} {EN} {enb} VDD ""] \
    [list cascode $cascode_members {IBIAS VSS} \
        {{base drain1 drain2 drain3 drain4 IBIAS} {IOUT1 IOUT2 IOUT3 IOUT4} cmidMD cmid1 cmid2 cmid3 cmid4} \
        VSS VSS] \
    [list bottom  $bottom_members {ICOPY VSS EN enb} \
        {{drain1 drain2 drain3 drain4 IBIAS} {base enb} midA mid1 mid2 midB mid3 mid4 {midC ICOPY}} \
        VSS VSS] \
]

# KIT CELL GEOMETRY
# Read off the kit's MOS cells with the top gate contact only: the finger pitch is L plus 0.38 um,
# the cell's origin sits 0.095 um above the diffusion's centre, and the gate contact's centre and
# the top of its Metal2 sit 0.22 um and 0.51 um above the diffusion's edge.
set finger_extra 0.38
set origin_rise 0.095
set pad_rise 0.22
set pad_top_gap 0.51

set track_width 0.38
set track_pitch 0.8
set pad_gap 0.4
set strip_gap 0.6
set band_gap 0.8
set tie_height 0.8
set tie_landing 0.5

proc pitch {name} {
    global size finger_extra
    return [expr {[lindex $size($name) 1] + $finger_extra}]
}

proc run_width {name} {
    global runs
    set gates [expr {([llength $runs($name)] - 1) / 2}]
    return [expr {$gates * [pitch $name] + 0.3}]
}

# PLACEMENT
# Rows are laid from the top down, each stack centred on its row's line. A tie is its row, side,
# net, the span of its diffusion and the span of the Metal1 on which vias land.
set cursor 0.0
set ties {}
foreach row $rows {
    lassign $row row_name members gate_nets strip_nets tie top_tie
    set tallest 0
    set left 1e9
    set right -1e9
    foreach name $members {
        set tallest [expr {max($tallest, [lindex $size($name) 0])}]
        set half [expr {[run_width $name] / 2.0}]
        set left [expr {min($left, $place_x($name) - $half)}]
        set right [expr {max($right, $place_x($name) + $half)}]
    }
    set gap $pad_gap
    if {$top_tie ne ""} {
        set gap [expr {$pad_gap + 0.3 + $tie_height + $tie_landing}]
    }
    set line [expr {$cursor - [llength $gate_nets] * $track_pitch - $gap - $pad_top_gap - $tallest / 2.0}]
    foreach name $members {
        set centre($name) [list $place_x($name) $line]
    }
    set row_left($row_name) $left
    set row_right($row_name) $right

    if {$top_tie ne ""} {
        set y1 [expr {$line + $tallest / 2.0 + $pad_top_gap + 0.3}]
        set y2 [expr {$y1 + $tie_height}]
        lappend ties [list $row_name top $top_tie $y1 $y2 [expr {$y2 + 0.05}] [expr {$y2 + 0.45}]]
    }
    set band_top [expr {$line + $tallest / 2.0 + $pad_top_gap + $gap}]
    set t 0
    foreach net $gate_nets {
        set y1 [expr {$band_top + $t * $track_pitch}]
        set track($row_name,gate,$net) [list $y1 [expr {$y1 + $track_width}]]
        incr t
    }
    set band_top [expr {$line - $tallest / 2.0 - $strip_gap}]
    set t 0
    foreach group $strip_nets {
        set y2 [expr {$band_top - $t * $track_pitch}]
        foreach net $group {
            set track($row_name,strip,$net) [list [expr {$y2 - $track_width}] $y2]
        }
        incr t
    }
    set bottom [expr {$band_top - ($t - 1) * $track_pitch - $track_width}]
    if {$tie ne ""} {
        set y2 [expr {$bottom - 0.5}]
        set y1 [expr {$y2 - $tie_height}]
        lappend ties [list $row_name bottom $tie $y1 $y2 [expr {$y1 - 0.45}] [expr {$y1 - 0.05}]]
        set bottom [expr {$y1 - $tie_landing}]
    }
    set row_line($row_name) $line
    set row_tallest($row_name) $tallest
    set cursor [expr {$bottom - $band_gap}]
}

proc bottom_tie {row net} {
    global ties
    foreach tie $ties {
        if {[lindex $tie 0] eq $row && [lindex $tie 1] eq "bottom" && [lindex $tie 2] eq $net} {
            return $tie
        }
    }
    return ""
}

# Gates shorter than 0.42 um get their via above the pad, because the kit cell's own via there
# leaves its Metal2 too close to the strips (M2.b).
foreach row $rows {
    foreach name [lindex $row 1] {
        lassign $size($name) w l
        lassign $centre($name) x y
        set type [expr {$name eq "mep" ? "pmos" : "nmos"}]
        set nf [expr {([llength $runs($name)] - 1) / 2}]
        set options [list w $w l $l nf $nf botc 0 doports 0]
        if {$l < 0.42} {
            lappend options viagate 0
        }
        place sg13_lv_$type $name $x [expr {$y + $origin_rise}] \
            [dict merge [sg13g2::sg13_lv_${type}_defaults] $options]
    }
}

# WIRING
# Strips drop a Metal2 stub to their net's track or tie, gates raise one from their pad.
# Neighbouring long gates on one net share a Metal1 bar over their contacts and one stub. Short
# gates each have their own stub, and a bar at their pads would sit too close to the strips (M1.b).
proc extend {key x1 x2} {
    global reach
    if {[info exists reach($key)]} {
        lassign $reach($key) low high
        set reach($key) [list [expr {min($low, $x1)}] [expr {max($high, $x2)}]]
    } else {
        set reach($key) [list $x1 $x2]
    }
}

foreach row $rows {
    lassign $row row_name members
    foreach name $members {
        lassign $size($name) w l
        lassign $centre($name) xc yc
        set run $runs($name)
        set nf [expr {([llength $run] - 1) / 2}]
        set p [pitch $name]
        set half [expr {$p < 0.8 ? 0.1 : 0.15}]

        for {set k 0} {$k <= $nf} {incr k} {
            set net [lindex $run [expr {2 * $k}]]
            if {$net eq "-"} {
                continue
            }
            set x [expr {$xc + ($k - $nf / 2.0) * $p}]
            if {$w < 0.5} {
                rect m1 [expr {$x - 0.15}] [expr {$yc - 0.25}] [expr {$x + 0.15}] [expr {$yc + $w / 2.0 - 0.08}]
            }
            set tie [bottom_tie $row_name $net]
            if {$tie ne ""} {
                lassign [lrange $tie 5 6] y1 y2
                rect m2 [expr {$x - $half}] $y1 [expr {$x + $half}] $yc
                via1 [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
                continue
            }
            if {![info exists track($row_name,strip,$net)]} {
                error "row $row_name has no strip track for $net"
            }
            lassign $track($row_name,strip,$net) y1 y2
            rect m2 [expr {$x - $half}] $y1 [expr {$x + $half}] $yc
            rect via2 [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
            extend $row_name,strip,$net [expr {$x - $half}] [expr {$x + $half}]
        }

        set pad [expr {$yc + $w / 2.0 + $pad_rise}]
        set k 0
        while {$k < $nf} {
            set net [lindex $run [expr {2 * $k + 1}]]
            set last $k
            while {$last + 1 < $nf && [lindex $run [expr {2 * $last + 3}]] eq $net} {
                incr last
            }
            set first_x [expr {$xc + ($k - ($nf - 1) / 2.0) * $p}]
            set last_x [expr {$xc + ($last - ($nf - 1) / 2.0) * $p}]
            if {$last > $k && $l >= 0.72} {
                rect m1 [expr {$first_x - $l / 2.0 + 0.06}] [expr {$pad - 0.105}] \
                    [expr {$last_x + $l / 2.0 - 0.06}] [expr {$pad + 0.105}]
            }
            # Gate pads shorter than 0.72 um carry too little Metal2 alone (M2.d), so each gets a stub.
            if {$l < 0.72} {
                set stubbed {}
                for {set g $k} {$g <= $last} {incr g} {
                    lappend stubbed $g
                }
            } else {
                set stubbed [list [expr {($k + $last) / 2}]]
            }
            if {![info exists track($row_name,gate,$net)]} {
                error "row $row_name has no gate track for $net"
            }
            lassign $track($row_name,gate,$net) y1 y2
            set gate_half [expr {$l < 0.5 ? 0.1 : 0.15}]
            foreach g $stubbed {
                set x [expr {$xc + ($g - ($nf - 1) / 2.0) * $p}]
                set stub_bottom $pad
                if {$l < 0.42} {
                    set stub_bottom [expr {$pad + 0.3}]
                    rect m1 [expr {$x - 0.15}] [expr {$pad - 0.08}] [expr {$x + 0.15}] $stub_bottom
                    via1 [expr {$x - 0.1}] $stub_bottom [expr {$x + 0.1}] [expr {$stub_bottom + 0.2}]
                    set stub_bottom [expr {$stub_bottom - 0.05}]
                }
                rect m2 [expr {$x - $gate_half}] $stub_bottom [expr {$x + $gate_half}] $y2
                rect via2 [expr {$x - $gate_half}] $y1 [expr {$x + $gate_half}] $y2
                extend $row_name,gate,$net [expr {$x - $gate_half}] [expr {$x + $gate_half}]
            }
            set k [expr {$last + 1}]
        }
    }
}

# LEVEL-SHIFT RESISTOR
# R1 stands left of the risers. Each head rises through a via stack to a Metal3 landing that
# the risers treat as a track, the bottom one level with the bottom row's base track.
set r1_x -6.0
lassign $track(bottom,strip,base) base_y1 base_y2
set head [expr {$r1_length / 2.0 + 0.055}]
set r1_y [expr {$base_y1 - 0.16 + $head + 1.2}]
place rppd R1 $r1_x $r1_y [dict merge [sg13g2::rppd_defaults] [list w $r1_width l $r1_length bar 0 guard 0]]
set hint_x [expr {$r1_width / 2.0 + 0.18}]
property MASKHINTS_EXTBLOCK [list [expr {$r1_x - $hint_x}] [expr {$r1_y - $r1_length / 2.0 - 0.61}] \
    [expr {$r1_x + $hint_x}] [expr {$r1_y + $r1_length / 2.0 + 0.61}]]

foreach {side net} {1 ICOPY -1 base} {
    set inner [expr {$r1_y + $side * $head}]
    set outer [expr {$r1_y + $side * ($head + 1.2)}]
    rect m2 [expr {$r1_x - 0.43}] [expr {min($inner, $outer)}] [expr {$r1_x + 0.43}] [expr {max($inner, $outer)}]
    set landing [lsort -real [list [expr {$outer - $side * 0.7}] $outer]]
    lassign $landing y1 y2
    rect via2 [expr {$r1_x - 0.3}] [expr {$y1 + 0.1}] [expr {$r1_x + 0.3}] [expr {$y2 - 0.1}]
    set track(r1,head,$net) $landing
    extend r1,head,$net [expr {$r1_x - 0.43}] [expr {$r1_x + 0.43}]
}

# RISERS
# Metal4 verticals join the tracks of their net in the rows that they name and every tie of
# their net. Each output's bottom drain rises in its own column beside the runs.
set risers [list \
    VSS   -1.0 {cascode bottom} \
    base  -1.8 {cascode bottom r1} \
    ICOPY -2.6 {bottom,gate r1} \
    IBIAS [expr {$array_right + 1.0}] {cascode bottom} \
    ICOPY [expr {$array_right + 1.8}] {bottom} \
    EN    [expr {$array_right + 2.6}] {p_row bottom} \
    enb   [expr {$array_right + 3.4}] {p_row bottom} \
    VDD   [expr {$side_x + 4.5}] {p_row} \
]
foreach {net name} {drain1 u1 drain2 u2 drain3 u3 drain4 u4} {
    lappend risers $net [expr {$column_x($name) - 2.2}] {cascode bottom}
}

proc wanted {key places} {
    lassign [split $key ,] row band
    foreach place $places {
        if {$place eq $row || $place eq "$row,$band"} {
            return 1
        }
    }
    return 0
}

foreach {net x places} $risers {
    set spans {}
    foreach key [array names track] {
        lassign [split $key ,] row band name
        if {$name eq $net && [wanted $key $places]} {
            lappend spans $track($key)
            extend $key [expr {$x - 0.19}] [expr {$x + 0.19}]
            lassign $track($key) y1 y2
            rect via3 [expr {$x - 0.19}] $y1 [expr {$x + 0.19}] $y2
        }
    }
    set index 0
    foreach tie $ties {
        if {[lindex $tie 2] eq $net} {
            lassign [lrange $tie 5 6] y1 y2
            via1 [expr {$x - 0.19}] $y1 [expr {$x + 0.19}] $y2
            rect via2 [expr {$x - 0.19}] $y1 [expr {$x + 0.19}] $y2
            rect via3 [expr {$x - 0.19}] $y1 [expr {$x + 0.19}] $y2
            lappend spans [list $y1 $y2]
            lappend tie_reach($index) [expr {$x - 0.3}] [expr {$x + 0.3}]
        }
        incr index
    }
    if {[llength $spans] == 0} {
        error "riser $net at $x meets nothing"
    }
    set low [lindex [lsort -real [lmap span $spans {lindex $span 0}]] 0]
    set high [lindex [lsort -real [lmap span $spans {lindex $span 1}]] end]
    foreach other [array names riser_span] {
        lassign $riser_span($other) other_x other_low other_high
        if {abs($other_x - $x) < 0.7 && $low < $other_high && $high > $other_low} {
            error "risers $net and [lindex [split $other ,] 0] overlap at $x"
        }
    }
    rect m4 [expr {$x - 0.19}] $low [expr {$x + 0.19}] $high
    set riser_span($net,$x) [list $x $low $high]
    set port_riser($net) [list $x $low $high]
}

# TRACKS
# Each output's track reaches a little past its stub to carry the port label.
foreach net {IOUT1 IOUT2 IOUT3 IOUT4} {
    lassign $reach(cascode,strip,$net) x1 x2
    set reach(cascode,strip,$net) [list [expr {$x1 - 0.6}] [expr {$x2 + 0.6}]]
}
foreach key [array names reach] {
    lassign $reach($key) x1 x2
    lassign $track($key) y1 y2
    foreach other [array names reach] {
        if {[lindex [split $other ,] 2] eq [lindex [split $key ,] 2]} {
            continue
        }
        lassign $reach($other) u1 u2
        lassign $track($other) v1 v2
        if {$x1 < $u2 + 0.4 && $u1 < $x2 + 0.4 && $y1 < $v2 + 0.3 && $v1 < $y2 + 0.3} {
            error "tracks $key and $other meet"
        }
    }
    rect m3 $x1 $y1 $x2 $y2
}

# WELLS AND TIES
# A tie runs the width of its row and carries the row's substrate or well net.
set index 0
foreach tie $ties {
    lassign $tie r side net y1 y2 land1 land2
    set x1 [expr {$row_left($r) - 0.5}]
    set x2 [expr {$row_right($r) + 0.5}]
    if {[info exists tie_reach($index)]} {
        set x1 [expr {min($x1, [lindex [lsort -real $tie_reach($index)] 0])}]
        set x2 [expr {max($x2, [lindex [lsort -real $tie_reach($index)] end])}]
    }
    set tie_x($r,$side) [list $x1 $x2]
    set in_well [expr {$net ne "VSS"}]
    rect [expr {$in_well ? "nsd" : "psd"}] $x1 $y1 $x2 $y2
    rect m1 $x1 [expr {min($y1, $land1 - 0.05)}] $x2 [expr {max($y2, $land2 + 0.05)}]
    rect [expr {$in_well ? "nsc" : "psc"}] [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
    set tie_y($r,$side) [list $y1 $y2]
    incr index
}

set top [expr {$row_line(p_row) + $row_tallest(p_row) / 2.0 + 0.5}]
set bottom [expr {[lindex $tie_y(p_row,bottom) 0] - 0.4}]
lassign $tie_x(p_row,bottom) x1 x2
rect nwell [expr {$x1 - 0.4}] $bottom [expr {$x2 + 0.4}] $top

# PORTS
foreach net {VSS VDD EN IBIAS ICOPY} {
    lassign $port_riser($net) x low high
    box values [expr {$x - 0.19}]um ${low}um [expr {$x + 0.19}]um [expr {$low + 0.38}]um
    label $net c m4
}
foreach net {IOUT1 IOUT2 IOUT3 IOUT4} {
    lassign $reach(cascode,strip,$net) x1 x2
    lassign $track(cascode,strip,$net) y1 y2
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $net c m3
}

save gd_mirror
writeall force
gds write gd_mirror.gds
quit -noprompt
