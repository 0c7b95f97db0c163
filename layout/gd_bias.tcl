drc off
load gd_bias
units microns

# DEVICE SIZES
# Finger width and length in um. The bias diodes and their copies keep the schematic's single
# finger, because a narrower finger moves their gate voltage against the copies in the other
# blocks. Logic devices of twice the finger width are drawn as two fingers.
set size(mirror) {2 2}      ;# M12, M13, M14
set size(sense) {1 2}       ;# M20
set size(pcasd) {1 6}       ;# M17
set size(plogic) {1 0.5}    ;# start-up, flag and power-down PMOS
set size(kick) {0.5 8}      ;# M25
set size(nbd) {2 2}         ;# M15
set size(pcasn) {1 2}       ;# M16
set size(nlogic) {0.5 0.5}  ;# start-up, flag and power-down NMOS
set size(cascode) {5 1}     ;# M10, M11 in two fingers
set size(unit) {10 2}       ;# M1 to M9 and M21 to M24, two fingers a unit
set r_length 52.0
set r_width 2.0
set r_pitch 3.0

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



# STACKS
# Stack: name, type, run. M12 and M13 share their supply strip between dummies. The core
# row holds the beta multiplier's ratioed pair as one common-centroid line: M1 in the middle and
# the eight units of M2 to M9 in two halves about it, each part between dummies on its source.
set dummy_nr {NR NR NR}
set dummy_vss {VSS VSS VSS}
set dummy_rep {replica replica replica}
set stacks [list \
    mirror pmos {top top top PB VDD PB PB PB PB} \
    nbcopy pmos {NB NB NB PB VDD} \
    sense  pmos {VDD PB sense} \
    pcasd  pmos {PCAS PCAS VDD} \
    pkick  pmos {VDD sense either off kick} \
    pflag  pmos {wait sense VDD wait BIASOK wait VDD} \
    poff   pmos {PCAS EN VDD EN off} \
    ppb    pmos {VDD EN PB} \
    kick   nmos {VDD kick top} \
    nbd    nmos {NB NB VSS} \
    pcasn  nmos {PCAS NB VSS} \
    nkick  nmos {VSS sense kick off VSS} \
    nflag  nmos {wait sense VSS wait BIASOK wait VSS} \
    nen    nmos {VSS EN off} \
    noff1  nmos {core off VSS off top} \
    noff2  nmos {NB off VSS off sense} \
    rep    nmos [chain $dummy_rep [fingers 8 core sense replica] $dummy_rep] \
    c10    nmos {core top top top core} \
    c11    nmos {foot top PB top foot} \
    left   nmos [chain $dummy_nr [fingers 8 core foot NR] $dummy_nr] \
    centre nmos [chain $dummy_vss [fingers 2 core core VSS] $dummy_vss] \
    right  nmos [chain $dummy_nr [fingers 8 core foot NR] $dummy_nr]]
foreach {name type run} $stacks {
    set runs($name) $run
}
foreach name {pkick pflag poff ppb} {
    set size($name) $size(plogic)
}
foreach name {nkick nflag nen noff1 noff2} {
    set size($name) $size(nlogic)
}
foreach name {rep left centre right} {
    set size($name) $size(unit)
}
foreach name {c10 c11} {
    set size($name) $size(cascode)
}
set size(nbcopy) $size(mirror)

# Strips on these nets lie between two gates of one run and need no wire.
set local_nets {either}

# ROWS
# Each row has a band of gate tracks above it and a band of strip tracks below it, nearest track
# first, and its strip band ends in a well or substrate tie.
set rows {
    {p_row    {mirror nbcopy sense pcasd pkick pflag poff ppb}    {top NB PB PCAS sense off wait EN}  {top PB NB sense PCAS kick wait BIASOK off}  VDD}
    {n_row    {kick nbd pcasn nkick nflag nen noff1 noff2}            {kick NB sense off wait EN}      {VDD top PCAS NB kick off wait BIASOK core sense}  VSS}
    {c_row    {rep c10 c11}                                       {replica core top}               {replica sense core top foot PB}  VSS}
    {core_row {left centre right}                                 {core NR VSS}                    {NR foot core}  VSS}
}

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
            if {$net in $local_nets} {
                continue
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


# RESISTORS
# R1 and R2 (the core's resistor) stand in the middle of one line of rppd segments under the core
# row, with the replica's six segments three on each side and a dummy at each end. Heads of one
# net that stand side by side are joined in Metal1, and chain3 runs under the line from R5 to R6.
# Column: segment, net on the top head, net on the bottom head.
set segments {
    {RD1 VSS     VSS}
    {R3  replica chain1}
    {R4  chain2  chain1}
    {R5  chain2  chain3}
    {R1  NR      tap}
    {R2  VSS     tap}
    {R6  chain4  chain3}
    {R7  chain4  chain5}
    {R8  VSS     chain5}
    {RD2 VSS     VSS}
}
set head_m1 [list [expr {$r_length / 2.0 + 0.095}] [expr {$r_length / 2.0 + 0.385}]]
set head_m2 [list [expr {$r_length / 2.0 + 0.055}] [expr {$r_length / 2.0 + 0.425}]]
set core_tie [bottom_tie 3 VSS]
lassign [lrange $core_tie 5 6] land1 land2
set r_y [expr {$land1 - 1.5 - [lindex $head_m2 1]}]
set r_x0 [expr {[lindex $centre(centre) 0] - 4.5 * $r_pitch}]
set hints {}
set k 0
foreach segment $segments {
    lassign $segment name top bottom
    set x [expr {$r_x0 + $k * $r_pitch}]
    set segment_x($name) $x
    place rppd $name $x $r_y [dict merge [sg13g2::rppd_defaults] [list w $r_width l $r_length bar 0 guard 0]]
    lappend hints [expr {$x - 1.18}] [expr {$r_y - $r_length / 2.0 - 0.61}] \
        [expr {$x + 1.18}] [expr {$r_y + $r_length / 2.0 + 0.61}]
    set head($k,top) $top
    set head($k,bottom) $bottom
    incr k
}
property MASKHINTS_EXTBLOCK $hints
set segment_count $k

for {set k 0} {$k + 1 < $segment_count} {incr k} {
    set x [expr {$r_x0 + $k * $r_pitch}]
    foreach side {top bottom} sign {1 -1} {
        if {$head($k,$side) eq $head([expr {$k + 1}],$side) && $head($k,$side) ne "VSS"} {
            lassign $head_m1 y1 y2
            rect m1 [expr {$x - 0.98}] [expr {$r_y + $sign * $y1}] [expr {$x + $r_pitch + 0.98}] [expr {$r_y + $sign * $y2}]
        }
    }
}

# VSS heads rise in Metal2 to the core row's tie, and each dummy's bottom head joins its top head
# in Metal2 over the segment.
set head_top [expr {$r_y + [lindex $head_m2 1]}]
for {set k 0} {$k < $segment_count} {incr k} {
    set x [expr {$r_x0 + $k * $r_pitch}]
    if {$head($k,top) eq "VSS"} {
        rect m2 [expr {$x - 0.3}] [expr {$r_y + [lindex $head_m2 0]}] [expr {$x + 0.3}] $land2
        via1 [expr {$x - 0.3}] $land1 [expr {$x + 0.3}] $land2
    }
    if {$head($k,bottom) eq "VSS"} {
        rect m2 [expr {$x - 0.3}] [expr {$r_y - [lindex $head_m2 1]}] [expr {$x + 0.3}] [expr {$r_y + [lindex $head_m2 1]}]
    }
}

set low_run [expr {$r_y - [lindex $head_m1 1] - 1.2}]
set x5 $segment_x(R5)
set x6 $segment_x(R6)
rect m1 [expr {$x5 - 0.3}] [expr {$low_run - 0.3}] [expr {$x6 + 0.3}] $low_run
foreach x [list $x5 $x6] {
    rect m1 [expr {$x - 0.3}] [expr {$low_run - 0.3}] [expr {$x + 0.3}] [expr {$r_y - [lindex $head_m1 0]}]
}

# NR and replica leave their top heads through a via stack to a Metal4 riser over the segment.
set inner_risers [list NR $segment_x(R1) replica $segment_x(R3)]
foreach {net x} $inner_risers {
    set y1 [expr {$r_y + [lindex $head_m2 0]}]
    set y2 [expr {$y1 + 1.0}]
    rect m2 [expr {$x - 0.3}] $y1 [expr {$x + 0.3}] $y2
    rect m3 [expr {$x - 0.3}] [expr {$y2 - 0.6}] [expr {$x + 0.3}] $y2
    rect via2 [expr {$x - 0.19}] [expr {$y2 - 0.5}] [expr {$x + 0.19}] [expr {$y2 - 0.12}]
    rect via3 [expr {$x - 0.19}] [expr {$y2 - 0.5}] [expr {$x + 0.19}] [expr {$y2 - 0.12}]
    set head_stack($net) [list [expr {$y2 - 0.5}] [expr {$y2 - 0.12}]]
}

# RISERS
# Metal4 verticals join a net's tracks and ties across the rows, one net a column left of the
# rows, and NR and replica over their segments.
set risers $inner_risers
set x -1.0
foreach net {VSS VDD PB NB PCAS BIASOK EN top core sense off kick wait foot} {
    lappend risers $net $x
    set x [expr {$x - 0.8}]
}

foreach {net x} $risers {
    set spans {}
    if {[info exists head_stack($net)]} {
        lappend spans $head_stack($net)
    }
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

# PORTS
foreach net {VDD VSS EN PB NB PCAS BIASOK} {
    lassign $riser_span($net) x low high
    box values [expr {$x - 0.19}]um [expr {$high - 0.38}]um [expr {$x + 0.19}]um ${high}um
    label $net c m4
}

save gd_bias
writeall force
gds write gd_bias.gds
quit -noprompt
