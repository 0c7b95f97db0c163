drc off
load gd_fvf
units microns

# DEVICE SIZES
# Finger width and length in um of each stack. A device split over several fingers keeps the
# schematic's total width.
set size(tail) {2 2}        ;# MPT1
set size(mpn) {1 2}         ;# MPN
set size(mpdet) {0.4 2}     ;# MPDET
set size(mpm) {5 1}         ;# MPMA, MPMB
set size(mpca) {5 0.5}      ;# MPCA
set size(mpcb) {5 0.5}      ;# MPCB
set size(mps) {5 0.5}       ;# MPS, six fingers
set size(mpen) {1 0.13}     ;# MPI, MPEM
set size(mpeg) {1 0.13}     ;# MPEG
set size(pair) {5 1}        ;# MPA, MPB, in quarters
set size(mnca) {4 2}        ;# MNCA
set size(mncb) {4 2}        ;# MNCB
set size(mnf) {2 2}         ;# MNFA, MNFB
set size(pull) {2 2}        ;# MNPULL1 to MNPULL3
set size(mnbi) {8 2}        ;# MNBI
set size(mnn) {1 8}         ;# MNN
set size(mndet) {2 1}       ;# MNDET
set size(mnbst) {0.3 0.13}  ;# MNBST
set size(mni) {0.5 0.13}    ;# MNI
set size(mnef) {0.5 0.13}   ;# MNEFA, MNEFB
set size(mne) {1 0.13}      ;# MNEC, MNEN
set size(mned) {1 0.13}     ;# MNED
set size(mnev) {1 0.5}      ;# MNEV
set pair_fingers 4          ;# fingers of each quarter
set rb_segments 3
set rb_length 150.0
set rb_width 0.5
set rz_length 16.0
set rz_width 2.0
set cc_side 28.75           ;# CC1 to CC4
set cref_side 25.75         ;# CREF1, CREF2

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

# The input pair is a common-centroid quad between dummies on common, each quarter four fingers
# of one device with its sources shared across the quad.
set dummy {common common common}
set pair_top [chain $dummy [fingers $pair_fingers VCS folda common] [fingers $pair_fingers VREF foldb common] $dummy]
set pair_bottom [chain $dummy [fingers $pair_fingers VREF foldb common] [fingers $pair_fingers VCS folda common] $dummy]

# Stack: name, type, run. The fold's sinks share VSS in the middle, and its cascodes stand
# either side of them.
set stacks {
    tail   pmos {common PB VDD}
    mpn    pmos {ncas PB VDD}
    mpdet  pmos {det PB VDD}
    mpen   pmos {enb EN VDD EN mirror}
    mpeg   pmos {VDD EN gate}
    mpm    pmos {topa mirror VDD mirror topb}
    mpca   pmos {mirror pcas topa}
    mpcb   pmos {topb pcas gate}
    mnca   nmos {pcas ncas folda}
    mnf    nmos {folda NB VSS NB foldb}
    mncb   nmos {foldb ncas gate}
    pull   nmos {VCF NB VSS NB VCF NB VSS}
    mnbi   nmos {boost NB VSS}
    mnn    nmos {ncas ncas VSS}
    mndet  nmos {det VCF VSS}
    mnbst  nmos {gate det boost}
    mni    nmos {enb EN VSS}
    mnef   nmos {folda enb VSS enb foldb}
    mne    nmos {common enb VSS enb ncas}
    mned   nmos {det enb VSS}
    mnev   nmos {VCF enb VSS}
}
lappend stacks mps pmos [fingers 6 gate VCF VDD]
lappend stacks pair_top pmos $pair_top pair_bottom pmos $pair_bottom
foreach name {pair_top pair_bottom} {
    set size($name) $size(pair)
}
foreach {name type run} $stacks {
    set runs($name) $run
}

# ROWS
# Each row has a band of gate tracks above it and a band of strip tracks below it, nearest track
# first. Its strip band may end in a well or substrate tie on one net. The fold nodes, the shunt
# gate, pcas and VCF never run beside one another, and "-" leaves a track empty between them,
# because their coupling costs the buffer's loop its phase margin.
set rows {
    {p_row  {tail mpn mpdet mpen mpeg mpm mpca mpcb mps}  {pcas PB mirror EN gate}  {common ncas det mirror topa topb gate enb VCF}   VDD}
    {pair_1 {pair_top}                                 {VCS VREF common}       {folda - foldb}                                     common}
    {pair_2 {pair_bottom}                              {VREF VCS common}       {folda - foldb}                                     common}
    {n_row1 {mnbi pull mnca mnf mncb}                  {NB ncas}               {pcas folda boost foldb VCF - gate}                 VSS}
    {n_row2 {mnn mndet mnbst mni mnef mne mned mnev}   {ncas VCF det EN enb}   {ncas det folda enb foldb boost gate - VCF common}  VSS}
}

# Nets that cross rows. The left bank lists its innermost column first, so that VREF and VSS
# stand outermost, next to CREF. mirror, pcas, VDD and gate rise right of the rows, next to the
# resistors and CC.
set left_risers {folda ncas PB foldb NB det enb EN common VCS VCF boost VREF VSS}
set right_risers {pcas mirror VDD gate}
set inner_risers {}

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
                    # The Metal1 starts level with the kit pad's, 0.185 um above the strips of a
                    # 0.3 um finger (M1.b).
                    set stub_bottom [expr {$pad + 0.3}]
                    rect m1 [expr {$x - 0.15}] [expr {$pad - 0.08}] [expr {$x + 0.15}] $stub_bottom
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
# Metal4 verticals join a net's tracks and ties across the rows.
set risers $inner_risers
set x -1.0
foreach net $left_risers {
    lappend risers $net $x
    set x [expr {$x - 0.8}]
}
set right_edge 0.0
for {set r 0} {$r < $row_count} {incr r} {
    set right_edge [expr {max($right_edge, $row_right($r))}]
}
set x [expr {$right_edge + 1.0}]
foreach net $right_risers {
    lappend risers $net $x
    set x [expr {$x + 0.8}]
}

foreach {net x} $risers {
    set riser_x($net) $x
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

# Stretches a riser's Metal4 to reach y.
proc stretch {net y} {
    global riser_span
    lassign $riser_span($net) x low high
    set low [expr {min($low, $y - 0.4)}]
    set high [expr {max($high, $y + 0.4)}]
    rect m4 [expr {$x - 0.19}] $low [expr {$x + 0.19}] $high
    set riser_span($net) [list $x $low $high]
}

# A Metal2 strap that lands on a riser through Via2 and Via3 leaves a piece of Metal3 there, which
# must not touch another net's track.
proc land {net x y1 y2} {
    global track reach
    foreach key [array names reach] {
        lassign [split $key ,] r band name
        lassign $reach($key) tx1 tx2
        lassign $track($key) ty1 ty2
        if {$tx1 < $x + 0.6 && $tx2 > $x - 0.6 && $ty1 < $y2 + 0.4 && $ty2 > $y1 - 0.4} {
            if {$name ne $net} {
                error "the landing of $net at $x, $y1 meets the track $key"
            }
            # Its own net's track this close would leave a notch, so the gap is filled.
            rect m3 [expr {$x - 0.19}] [expr {min($ty1, $y1)}] [expr {$x + 0.19}] [expr {max($ty2, $y2)}]
        }
    }
    rect m3 [expr {$x - 0.19}] [expr {$y1 - 0.1}] [expr {$x + 0.19}] [expr {$y2 + 0.1}]
    rect via2 [expr {$x - 0.19}] $y1 [expr {$x + 0.19}] $y2
    rect via3 [expr {$x - 0.19}] $y1 [expr {$x + 0.19}] $y2
    stretch $net [expr {($y1 + $y2) / 2.0}]
}
# TRACKS
foreach key [array names reach] {
    lassign $reach($key) x1 x2
    lassign $track($key) y1 y2
    rect m3 $x1 $y1 $x2 $y2
}

# PASSIVES
set rows_top [expr {$row_line(0) + $row_tallest(0) / 2.0 + $pad_top_gap + $pad_gap + [llength [lindex $rows 0 2]] * $track_pitch}]
set hints {}

# CC
# Four units in two rows right of the resistors, their Metal5 bottom plates on VDD and their
# TopMetal1 top plates on zero, each joined by straps across the gaps.
set cc_half [expr {$cc_side / 2.0 + 0.6}]
set cc_pitch [expr {$cc_side + 2.2}]
set rb_x [expr {$riser_x(VDD) + 3.0}]
set rz_x [expr {$rb_x + 1.6 * ($rb_segments - 1) + 3.0}]
set cc_x [expr {$rz_x + 1.18 + 3.0 + $cc_half}]
set cc_y [expr {$rows_top - $cc_half}]
set index 1
foreach dy {0 1} {
    foreach dx {0 1} {
        place cap_cmim CC$index [expr {$cc_x + $dx * $cc_pitch}] [expr {$cc_y - $dy * $cc_pitch}] \
            [dict merge [sg13g2::cap_cmim_defaults] [list w $cc_side l $cc_side]]
        incr index
    }
}
set cc_right [expr {$cc_x + $cc_pitch}]
set cc_low [expr {$cc_y - $cc_pitch}]
foreach y [list $cc_y $cc_low] {
    rect m5 $cc_x [expr {$y - 1.0}] $cc_right [expr {$y + 1.0}]
    rect metal6 $cc_x [expr {$y - 1.0}] $cc_right [expr {$y + 1.0}]
}
foreach x [list $cc_x $cc_right] {
    rect m5 [expr {$x - 1.0}] $cc_low [expr {$x + 1.0}] $cc_y
    rect metal6 [expr {$x - 1.0}] $cc_low [expr {$x + 1.0}] $cc_y
}
set x $riser_x(VDD)
rect m5 [expr {$x - 0.3}] [expr {$cc_low - 0.4}] [expr {$cc_x - $cc_half + 0.1}] [expr {$cc_low + 0.4}]
rect via4 [expr {$x - 0.19}] [expr {$cc_low - 0.3}] [expr {$x + 0.19}] [expr {$cc_low + 0.3}]
stretch VDD $cc_low

# RZ
# One rppd segment under the landing of its top head, which rises through a via stack to a
# TopMetal1 strap into CC's top plate. Its bottom head is gate.
set landing [expr {$cc_y - 0.8}]
set rz_y [expr {$landing - 0.6 - ($rz_length / 2.0 + 0.425)}]
place rppd RZ $rz_x $rz_y [dict merge [sg13g2::rppd_defaults] [list w $rz_width l $rz_length bar 0 guard 0]]
lappend hints [expr {$rz_x - $rz_width / 2.0 - 0.18}] [expr {$rz_y - $rz_length / 2.0 - 0.61}] \
    [expr {$rz_x + $rz_width / 2.0 + 0.18}] [expr {$rz_y + $rz_length / 2.0 + 0.61}]
rect m2 [expr {$rz_x - 0.8}] [expr {$rz_y + $rz_length / 2.0 + 0.055}] [expr {$rz_x + 0.8}] [expr {$landing + 1.6}]
foreach via {via2 via3 via4} {
    rect $via [expr {$rz_x - 0.6}] [expr {$landing + 0.2}] [expr {$rz_x + 0.6}] [expr {$landing + 1.4}]
}
rect m5 [expr {$rz_x - 0.8}] $landing [expr {$rz_x + 0.8}] [expr {$landing + 1.6}]
rect via5 [expr {$rz_x - 0.4}] [expr {$landing + 0.4}] [expr {$rz_x + 0.4}] [expr {$landing + 1.2}]
rect metal6 [expr {$rz_x - 1.0}] [expr {$landing - 0.2}] [expr {$cc_x - $cc_side / 2.0 + 1.5}] [expr {$landing + 1.8}]

set y [expr {$rz_y - $rz_length / 2.0 - 0.24}]
rect m2 $riser_x(gate) [expr {$y - 0.185}] [expr {$rz_x + 0.8}] [expr {$y + 0.185}]
land gate $riser_x(gate) [expr {$y - 0.185}] [expr {$y + 0.185}]

# RB
# Equal rppd segments joined head to head in Metal1, beside RZ. The first segment's bottom head
# is pcas, the last one's top head mirror. Their centre sits 19.025 um under RZ's landing, which
# keeps the mirror strap above the top row's strip tracks.
if {$rb_segments % 2 == 0} {
    error "an even count of RB segments puts its last head at the bottom"
}
set segment [expr {$rb_length / $rb_segments}]
set rb_y [expr {$landing - 19.025}]
set head_m1 [list [expr {$segment / 2.0 + 0.095}] [expr {$segment / 2.0 + 0.385}]]
set head_m2 [list [expr {$segment / 2.0 + 0.055}] [expr {$segment / 2.0 + 0.425}]]
set head_reach [expr {$rb_width / 2.0 - 0.02}]
for {set k 0} {$k < $rb_segments} {incr k} {
    set x [expr {$rb_x + 1.6 * $k}]
    place rppd RB$k $x $rb_y [dict merge [sg13g2::rppd_defaults] [list w $rb_width l $segment bar 0 guard 0]]
    lappend hints [expr {$x - $rb_width / 2.0 - 0.18}] [expr {$rb_y - $segment / 2.0 - 0.61}] \
        [expr {$x + $rb_width / 2.0 + 0.18}] [expr {$rb_y + $segment / 2.0 + 0.61}]
    if {$k + 1 < $rb_segments} {
        set side [expr {$k % 2 == 0 ? 1 : -1}]
        lassign $head_m1 y1 y2
        rect m1 [expr {$x - $head_reach}] [expr {$rb_y + $side * $y1}] [expr {$x + 1.6 + $head_reach}] [expr {$rb_y + $side * $y2}]
        lassign $head_m2 y1 y2
        rect m2 [expr {$x - 0.18}] [expr {$rb_y + $side * $y1}] [expr {$x + 1.78}] [expr {$rb_y + $side * $y2}]
    }
}
# Magic writes no EXTBlock over rppd, so it is given as a mask hint over each segment.
property MASKHINTS_EXTBLOCK $hints

set y [expr {$rb_y - $segment / 2.0 - 0.24}]
rect m2 $riser_x(pcas) [expr {$y - 0.185}] [expr {$rb_x + 0.18}] [expr {$y + 0.185}]
land pcas $riser_x(pcas) [expr {$y - 0.185}] [expr {$y + 0.185}]
set x [expr {$rb_x + 1.6 * ($rb_segments - 1)}]
set y [expr {$rb_y + $segment / 2.0 + 1.5}]
rect m2 [expr {$x - 0.18}] [expr {$rb_y + $segment / 2.0 + 0.055}] [expr {$x + 0.18}] [expr {$y + 0.185}]
rect m2 $riser_x(mirror) [expr {$y - 0.185}] [expr {$x + 0.18}] [expr {$y + 0.185}]
land mirror $riser_x(mirror) [expr {$y - 0.185}] [expr {$y + 0.185}]

# CREF
# Two units stacked left of the riser bank, under the VREF pin. Their bottom plates reach the VSS
# riser through a Metal5 tab and their top plates the VREF riser through a TopMetal1 strap.
set cref_half [expr {$cref_side / 2.0 + 0.6}]
set cref_pitch [expr {$cref_side + 2.2}]
set vss_x $riser_x(VSS)
set vref_x $riser_x(VREF)
set cref_x [expr {min($vss_x, $vref_x) - 0.8 - 3.0 - $cref_half}]
set cref_y [expr {$rows_top - $cref_half}]
set cref_low [expr {$cref_y - $cref_pitch}]
place cap_cmim CREF1 $cref_x $cref_y [dict merge [sg13g2::cap_cmim_defaults] [list w $cref_side l $cref_side]]
place cap_cmim CREF2 $cref_x $cref_low [dict merge [sg13g2::cap_cmim_defaults] [list w $cref_side l $cref_side]]
rect m5 [expr {$cref_x - 1.0}] $cref_low [expr {$cref_x + 1.0}] $cref_y
rect metal6 [expr {$cref_x - 1.0}] $cref_low [expr {$cref_x + 1.0}] $cref_y

rect m5 [expr {$cref_x + $cref_half - 0.1}] [expr {$cref_low - 0.4}] [expr {$vss_x + 0.3}] [expr {$cref_low + 0.4}]
rect via4 [expr {$vss_x - 0.19}] [expr {$cref_low - 0.3}] [expr {$vss_x + 0.19}] [expr {$cref_low + 0.3}]
stretch VSS $cref_low

set vref_y [expr {$cref_y - 0.8}]
rect m5 [expr {$vref_x - 0.8}] $vref_y [expr {$vref_x + 0.8}] [expr {$vref_y + 1.6}]
rect via4 [expr {$vref_x - 0.19}] [expr {$vref_y + 0.2}] [expr {$vref_x + 0.19}] [expr {$vref_y + 1.4}]
rect via5 [expr {$vref_x - 0.4}] [expr {$vref_y + 0.4}] [expr {$vref_x + 0.4}] [expr {$vref_y + 1.2}]
rect metal6 [expr {$cref_x + $cref_side / 2.0 - 1.5}] [expr {$vref_y - 0.2}] [expr {$vref_x + 1.0}] [expr {$vref_y + 1.8}]
stretch VREF [expr {$vref_y + 0.8}]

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
foreach net {VDD VSS EN VCF VCS PB NB} {
    lassign $riser_span($net) x low high
    box values [expr {$x - 0.19}]um [expr {$high - 0.38}]um [expr {$x + 0.19}]um ${high}um
    label $net c m4
}
box values [expr {$cref_x - 1.0}]um [expr {$cref_y - 1.0}]um [expr {$cref_x + 1.0}]um [expr {$cref_y + 1.0}]um
label VREF c metal6

save gd_fvf
writeall force
gds write gd_fvf.gds
quit -noprompt
