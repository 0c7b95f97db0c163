drc off
load gd_ea
units microns

# DEVICE SIZES
# Finger width and length in um of each stack. The finger count of a stack is the number of gates in
# its run below, and a device split over several fingers keeps the schematic's total width. Drain
# halves of the load and the second stage are drawn with the schematic's finger count, because
# narrower fingers than the schematic's cost 3 dB of extracted DC gain at ff_hot.
set size(load) {18 4}       ;# ML, MR2
set size(tail) {2 2}        ;# MT
set size(mh) {1 2}          ;# MH
set size(mq) {4 1}          ;# MQ
set size(mj1) {0.5 0.5}     ;# MJ1
set size(mu3) {1 0.13}      ;# MU3
set size(mi1) {1 0.13}      ;# MI1
set size(mu2) {2 0.13}      ;# MU2
set size(pair_s) {5 1.5}    ;# MP1S, MP2S, in quarters
set size(pair_d) {5 0.75}   ;# MP1D, MP2D, in quarters
set size(mirror_s) {3.2 12} ;# MN1S, MN2S, in halves
set size(r1s) {1.6 3}       ;# MR1S, in halves
set size(n3s) {1.6 3}       ;# MN3S, in sixths
set size(mirror_d) {9.6 3}  ;# MN1D, MN2D, two fingers each
set size(r1d) {6.4 1}       ;# MR1D, two fingers
set size(n3d) {6.4 1}       ;# MN3D, six fingers
set size(mk) {0.3 8}        ;# MK
set size(md_a) {0.5 1}      ;# MD1, MD2
set size(md_b) {0.5 1}      ;# MD3, MD4
set size(mi2) {0.5 0.13}    ;# MI2
set size(mj2) {0.5 0.5}     ;# MJ2
set size(mw) {1 0.5}        ;# MW
set pair_s_fingers 6        ;# fingers of each source-half quarter
set pair_d_fingers 12       ;# fingers of each drain-half quarter
set rz_segments 7
set rz_length 400.0
set rz_width 2.0
set cc_side 22.0

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Via1 wants 0.01 um of Metal1 round its cut, more than Magic's contact border gives.
proc via1 {x1 y1 x2 y2} {
    rect m1 [expr {$x1 - 0.05}] [expr {$y1 - 0.05}] [expr {$x2 + 0.05}] [expr {$y2 + 0.05}]
    rect via1 $x1 $y1 $x2 $y2
}

# Places a generated kit cell with its origin at (x, y); getcell takes the cell's own origin,
# where gencell would take its corner.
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

# RUNS
# A run is one diffusion read from left to right as strip, gate, strip, ..., strip, each entry
# the net on that strip or gate.
proc fingers {count gate drain source} {
    set run [list $source]
    for {set k 0} {$k < $count} {incr k} {
        lappend run $gate [expr {$k % 2 == 0 ? $drain : $source}]
    }
    return $run
}

proc chain {args} {
    set run [lindex $args 0]
    foreach next [lrange $args 1 end] {
        if {[lindex $run end] ne [lindex $next 0]} {
            error "runs $run and $next do not share their end strip"
        }
        set run [concat $run [lrange $next 1 end]]
    }
    return $run
}

# Each input device is a self-cascode: a source half on common and a drain half above it, each
# half drawn as its own common-centroid quad. The source halves share their common strips across
# the quad. The drain halves have no net in common, so each quarter is a run of its own between
# dummies on its source net.
set dummy {common common common}
set pair_s_top [chain $dummy [fingers $pair_s_fingers INP p1 common] [fingers $pair_s_fingers INN p2 common] $dummy]
set pair_s_bottom [chain $dummy [fingers $pair_s_fingers INN p2 common] [fingers $pair_s_fingers INP p1 common] $dummy]
set pair_d1 [chain {p1 p1 p1} [fingers $pair_d_fingers INP first p1] {p1 p1 p1}]
set pair_d2 [chain {p2 p2 p2} [fingers $pair_d_fingers INN mirror p2] {p2 p2 p2}]

# Stack: name, type, run. The load's source halves (MN1S, MN2S) are ABBA between dummies on n1;
# its drain halves share no net and stand side by side, two fingers each. MR1 and the three units
# of MN3 are drawn alike, as two source-half fingers and two drain-half fingers a unit. MR2 takes
# the load's two middle fingers.
set stacks {
    tail     pmos {common PB VDD PB common}
    mh       pmos {VDD PB boost}
    mq       pmos {VDD OUT sense}
    mj1      pmos {VDD sense boosten}
    mu3      pmos {VDD EN pload}
    mi1      pmos {VDD EN enb}
    mu2      pmos {VDD EN OUT}
    load     pmos {OUT pload VDD pload OUT pload VDD pload pload pload VDD pload OUT pload VDD pload OUT}
    mirror_s nmos {n1 n1 n1 mirror VSS mirror n2 mirror VSS mirror n1 n1 n1}
    r1s      nmos {r1 mirror VSS mirror r1}
    mk       nmos {sense mirror VSS}
    nd1      nmos {n1 mirror mirror mirror n1}
    nd2      nmos {n2 mirror first mirror n2}
    r1d      nmos {r1 mirror pload mirror r1}
    md_a     nmos {first enb VSS enb mirror}
    md_b     nmos {common enb VSS enb sense}
    mi2      nmos {enb EN VSS}
    mj2      nmos {boosten sense VSS}
    mw       nmos {boost boosten first}
}
lappend stacks n3d nmos [fingers 6 first n3 OUT] n3s nmos [fingers 6 first n3 VSS]
lappend stacks ps_top pmos $pair_s_top ps_bottom pmos $pair_s_bottom
lappend stacks pd1_top pmos $pair_d1 pd2_top pmos $pair_d2 pd2_bottom pmos $pair_d2 pd1_bottom pmos $pair_d1
foreach name {ps_top ps_bottom} {
    set size($name) $size(pair_s)
}
foreach name {pd1_top pd2_top pd2_bottom pd1_bottom} {
    set size($name) $size(pair_d)
}
foreach name {nd1 nd2} {
    set size($name) $size(mirror_d)
}
foreach {name type run} $stacks {
    set runs($name) $run
}

# ROWS
# Each row has a band of gate tracks above it and a band of strip tracks below it, nearest track
# first. Its strip band may end in a well or substrate tie on one net, and a second tie may sit
# between its gate pads and gate band where the row is too tall for one tie to reach (LU.a).
set rows {
    {p_row  {tail mh mq mj1 mu3 mi1 mu2 load}  {pload EN PB OUT sense}  {OUT pload common boost sense boosten enb}  VDD VDD}
    {pair_1 {ps_top pd1_top pd2_top}           {INP INN common p1 p2}   {p1 p2 first mirror}                         common}
    {pair_2 {ps_bottom pd2_bottom pd1_bottom}  {INN INP common p2 p1}   {p2 p1 mirror first}                         common}
    {s_row  {mirror_s}                         {mirror n1}              {n1 n2}                                      VSS}
    {d_row  {nd1 nd2 r1d r1s n3d n3s mk md_a md_b mi2 mj2 mw}  {mirror first enb EN sense boosten}  {mirror first n1 n2 pload r1 OUT n3 common sense enb boosten boost}  VSS}
}

# Nets that cross rows.
set left_risers {common first mirror pload sense EN enb boost boosten VSS VDD n1 n2 r1 n3}
set inner_risers {INP 6.0 INN 12.0 p1 17.5 p2 27.0}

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
set stack_gap 1.0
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
# Rows are laid from the top down, each stack centred on its row's line. A tie is its net, the
# span of its diffusion and the span of the Metal1 on which vias land.
set cursor 0.0
set ties {}
set row_index 0
foreach row $rows {
    lassign $row row_name members gate_nets strip_nets tie top_tie
    set tallest 0
    foreach name $members {
        set tallest [expr {max($tallest, [lindex $size($name) 0])}]
    }
    set gap $pad_gap
    if {$top_tie ne ""} {
        set gap [expr {$pad_gap + 0.3 + $tie_height + $tie_landing}]
    }
    set line [expr {$cursor - [llength $gate_nets] * $track_pitch - $gap - $pad_top_gap - $tallest / 2.0}]
    set x 0.0
    foreach name $members {
        set width [run_width $name]
        set centre($name) [list [expr {$x + $width / 2.0}] $line]
        set x [expr {$x + $width + $stack_gap}]
    }
    set right [expr {$x - $stack_gap}]
    set row_right($row_index) $right

    if {$top_tie ne ""} {
        set y1 [expr {$line + $tallest / 2.0 + $pad_top_gap + 0.3}]
        set y2 [expr {$y1 + $tie_height}]
        lappend ties [list $row_index top $top_tie $y1 $y2 [expr {$y2 + 0.05}] [expr {$y2 + 0.45}]]
    }
    set band_top [expr {$line + $tallest / 2.0 + $pad_top_gap + $gap}]
    set t 0
    foreach net $gate_nets {
        set y1 [expr {$band_top + $t * $track_pitch}]
        set track($row_index,gate,$net) [list $y1 [expr {$y1 + $track_width}]]
        incr t
    }
    set band_top [expr {$line - $tallest / 2.0 - $strip_gap}]
    set t 0
    foreach net $strip_nets {
        set y2 [expr {$band_top - $t * $track_pitch}]
        set track($row_index,strip,$net) [list [expr {$y2 - $track_width}] $y2]
        incr t
    }
    set bottom [expr {$band_top - ($t - 1) * $track_pitch - $track_width}]
    if {$tie ne ""} {
        set y2 [expr {$bottom - 0.5}]
        set y1 [expr {$y2 - $tie_height}]
        lappend ties [list $row_index bottom $tie $y1 $y2 [expr {$y1 - 0.45}] [expr {$y1 - 0.05}]]
        set bottom [expr {$y1 - $tie_landing}]
    }
    set row_line($row_index) $line
    set row_tallest($row_index) $tallest
    set cursor [expr {$bottom - $band_gap}]
    incr row_index
}
set row_count $row_index

proc bottom_tie {row net} {
    global ties
    foreach tie $ties {
        if {[lindex $tie 0] == $row && [lindex $tie 1] eq "bottom" && [lindex $tie 2] eq $net} {
            return $tie
        }
    }
    return ""
}

# Gates shorter than 0.42 um get their via above the pad, because the kit cell's own via there
# leaves its Metal2 too close to the strips (M2.b).
foreach {name type run} $stacks {
    lassign $size($name) w l
    lassign $centre($name) x y
    set nf [expr {([llength $run] - 1) / 2}]
    set options [list w $w l $l nf $nf botc 0 doports 0]
    if {$l < 0.42} {
        lappend options viagate 0
    }
    place sg13_lv_$type $name $x [expr {$y + $origin_rise}] \
        [dict merge [sg13g2::sg13_lv_${type}_defaults] $options]
}

# WIRING
# Strips drop a Metal2 stub to their net's track or tie, gates raise one from their pad.
# Neighbouring gates on one net share a Metal1 bar over their contacts.
proc extend {key x1 x2} {
    global reach
    if {[info exists reach($key)]} {
        lassign $reach($key) low high
        set reach($key) [list [expr {min($low, $x1)}] [expr {max($high, $x2)}]]
    } else {
        set reach($key) [list $x1 $x2]
    }
}

for {set r 0} {$r < $row_count} {incr r} {
    lassign [lindex $rows $r] row_name members
    foreach name $members {
        lassign $size($name) w l
        lassign $centre($name) xc yc
        set run $runs($name)
        set nf [expr {([llength $run] - 1) / 2}]
        set p [pitch $name]
        set half [expr {$p < 0.8 ? 0.1 : 0.15}]

        for {set k 0} {$k <= $nf} {incr k} {
            set net [lindex $run [expr {2 * $k}]]
            set x [expr {$xc + ($k - $nf / 2.0) * $p}]
            if {$w < 0.5} {
                rect m1 [expr {$x - 0.15}] [expr {$yc - 0.25}] [expr {$x + 0.15}] [expr {$yc + $w / 2.0 - 0.05}]
            }
            set tie [bottom_tie $r $net]
            if {$tie ne ""} {
                lassign [lrange $tie 5 6] y1 y2
                rect m2 [expr {$x - $half}] $y1 [expr {$x + $half}] $yc
                via1 [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
                continue
            }
            if {![info exists track($r,strip,$net)]} {
                error "row $row_name has no strip track for $net"
            }
            lassign $track($r,strip,$net) y1 y2
            rect m2 [expr {$x - $half}] $y1 [expr {$x + $half}] $yc
            rect via2 [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
            extend $r,strip,$net [expr {$x - $half}] [expr {$x + $half}]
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
            if {$last > $k} {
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
            if {![info exists track($r,gate,$net)]} {
                error "row $row_name has no gate track for $net"
            }
            lassign $track($r,gate,$net) y1 y2
            set gate_half [expr {$l < 0.5 ? 0.1 : 0.15}]
            foreach g $stubbed {
                set x [expr {$xc + ($g - ($nf - 1) / 2.0) * $p}]
                set stub_bottom $pad
                if {$l < 0.42} {
                    set stub_bottom [expr {$pad + 0.3}]
                    rect m1 [expr {$x - 0.15}] [expr {$pad - 0.1}] [expr {$x + 0.15}] $stub_bottom
                    via1 [expr {$x - 0.1}] $stub_bottom [expr {$x + 0.1}] [expr {$stub_bottom + 0.2}]
                    set stub_bottom [expr {$stub_bottom - 0.05}]
                }
                rect m2 [expr {$x - $gate_half}] $stub_bottom [expr {$x + $gate_half}] $y2
                rect via2 [expr {$x - $gate_half}] $y1 [expr {$x + $gate_half}] $y2
                extend $r,gate,$net [expr {$x - $gate_half}] [expr {$x + $gate_half}]
            }
            set k [expr {$last + 1}]
        }
    }
}

# RISERS
# Metal4 verticals join a net's tracks and ties across the rows. The left bank runs outside the
# rows, one net a column; OUT rises beside the load, next to the Miller capacitor.
set risers $inner_risers
set x -1.0
foreach net $left_risers {
    lappend risers $net $x
    set x [expr {$x - 0.8}]
}
set out_riser [expr {$row_right(0) + 1.0}]
lappend risers OUT $out_riser

foreach {net x} $risers {
    set spans {}
    foreach key [array names track] {
        lassign [split $key ,] r band name
        if {$name eq $net} {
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
    set low [lindex [lsort -real [lmap span $spans {lindex $span 0}]] 0]
    set high [lindex [lsort -real [lmap span $spans {lindex $span 1}]] end]
    rect m4 [expr {$x - 0.19}] $low [expr {$x + 0.19}] $high
    set riser_span($net) [list $x $low $high]
}

# MILLER CAPACITOR AND NULLING RESISTOR
# Both stand in a column right of the OUT riser, CC level with the load and RZ under it. CC's
# Metal5 bottom plate is OUT through a tab to the riser. RZ is a string of equal rppd segments
# joined head to head in Metal1. Its last head rises through a via stack to a TopMetal1 strap
# into CC's top plate, and its first head drops to the nearest track on first below it.
set column [expr {$out_riser + 2.0}]
for {set r 0} {$r < $row_count} {incr r} {
    set column [expr {max($column, $row_right($r) + 2.0)}]
}
set cc_half [expr {$cc_side / 2.0 + 0.6}]
set cc_x [expr {$column + $cc_half}]
set cc_y [expr {$row_line(0) + [lindex $size(load) 0] / 2.0 + 0.5 - $cc_half}]
place cap_cmim CC $cc_x $cc_y [dict merge [sg13g2::cap_cmim_defaults] [list w $cc_side l $cc_side]]
rect m5 [expr {$out_riser - 0.3}] [expr {$cc_y - 0.4}] [expr {$column + 0.1}] [expr {$cc_y + 0.4}]
rect via4 [expr {$out_riser - 0.19}] [expr {$cc_y - 0.3}] [expr {$out_riser + 0.19}] [expr {$cc_y + 0.3}]

set segment [expr {$rz_length / $rz_segments}]
if {$rz_segments % 2 == 0} {
    error "an even count of RZ segments puts its last head at the bottom"
}
set head_m1 [list [expr {$segment / 2.0 + 0.095}] [expr {$segment / 2.0 + 0.385}]]
set head_m2 [list [expr {$segment / 2.0 + 0.055}] [expr {$segment / 2.0 + 0.425}]]
set zero_x [expr {$column + 1.0 + 3.0 * ($rz_segments - 1)}]

# Metal5 of the landing keeps 1 um from the plate, which is wide (Mn.f).
set landing [expr {$cc_y - $cc_half - 1.0 - 1.6}]
set rz_y [expr {$landing - 0.6 - [lindex $head_m2 1]}]
set hints {}
for {set k 0} {$k < $rz_segments} {incr k} {
    set x [expr {$column + 1.0 + 3.0 * $k}]
    place rppd RZ$k $x $rz_y [dict merge [sg13g2::rppd_defaults] [list w $rz_width l $segment bar 0 guard 0]]
    lappend hints [expr {$x - 1.18}] [expr {$rz_y - $segment / 2.0 - 0.61}] \
        [expr {$x + 1.18}] [expr {$rz_y + $segment / 2.0 + 0.61}]
    if {$k + 1 < $rz_segments} {
        set side [expr {$k % 2 == 0 ? 1 : -1}]
        lassign $head_m1 y1 y2
        rect m1 [expr {$x - 0.98}] [expr {$rz_y + $side * $y1}] [expr {$x + 3.98}] [expr {$rz_y + $side * $y2}]
    }
}
# Magic writes no EXTBlock over rppd, so it is given as a mask hint over each segment.
property MASKHINTS_EXTBLOCK $hints

rect m2 [expr {$zero_x - 0.8}] [expr {$rz_y + [lindex $head_m2 0]}] [expr {$zero_x + 0.8}] [expr {$landing + 1.6}]
foreach via {via2 via3 via4} {
    rect $via [expr {$zero_x - 0.6}] [expr {$landing + 0.2}] [expr {$zero_x + 0.6}] [expr {$landing + 1.4}]
}
rect m5 [expr {$zero_x - 0.8}] $landing [expr {$zero_x + 0.8}] [expr {$landing + 1.6}]
rect via5 [expr {$zero_x - 0.4}] [expr {$landing + 0.4}] [expr {$zero_x + 0.4}] [expr {$landing + 1.2}]
rect metal6 [expr {$zero_x - 1.0}] [expr {$landing - 0.2}] [expr {$zero_x + 1.0}] [expr {$cc_y - $cc_side / 2.0 + 1.5}]

set rz_bottom [expr {$rz_y - [lindex $head_m2 1]}]
set below ""
foreach key [array names track] {
    lassign [split $key ,] r band net
    if {$net eq "first" && [lindex $track($key) 1] < $rz_bottom - 0.5} {
        if {$below eq "" || [lindex $track($key) 1] > [lindex $track($below) 1]} {
            set below $key
        }
    }
}
if {$below eq ""} {
    error "no track on first below RZ"
}
set x [expr {$column + 1.0}]
lassign $track($below) y1 y2
rect m2 [expr {$x - 0.3}] $y1 [expr {$x + 0.3}] [expr {$rz_y - [lindex $head_m2 0]}]
rect via2 [expr {$x - 0.3}] $y1 [expr {$x + 0.3}] $y2
extend $below [expr {$x - 0.3}] [expr {$x + 0.3}]

# TRACKS
foreach key [array names reach] {
    lassign $reach($key) x1 x2
    lassign $track($key) y1 y2
    rect m3 $x1 $y1 $x2 $y2
}

# WELLS AND TIES
# A tie runs the width of its row and carries the row's supply or well net.
set index 0
foreach tie $ties {
    lassign $tie r side net y1 y2 land1 land2
    set x1 -0.5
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

proc well {first last} {
    global row_line row_tallest tie_x tie_y
    set top [expr {$row_line($first) + $row_tallest($first) / 2.0 + 0.5}]
    if {[info exists tie_y($first,top)]} {
        set top [expr {[lindex $tie_y($first,top) 1] + 0.4}]
    }
    set bottom [expr {[lindex $tie_y($last,bottom) 0] - 0.4}]
    lassign $tie_x($last,bottom) x1 x2
    rect nwell [expr {$x1 - 0.4}] $bottom [expr {$x2 + 0.4}] $top
}
well 0 0
well 1 2

# PORTS
foreach net {INP INN OUT EN VSS VDD} {
    lassign $riser_span($net) x low high
    box values [expr {$x - 0.19}]um [expr {$high - 0.38}]um [expr {$x + 0.19}]um ${high}um
    label $net c m4
}
lassign $track(0,gate,PB) y1 y2
lassign $reach(0,gate,PB) x1 x2
box values ${x1}um ${y1}um [expr {$x1 + 0.38}]um ${y2}um
label PB c m3

save gd_ea
writeall force
gds write gd_ea.gds
quit -noprompt
