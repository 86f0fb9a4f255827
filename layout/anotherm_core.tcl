if {![info exists env(PDK_ROOT)] || ![file isdirectory $env(PDK_ROOT)/ihp-sg13g2/libs.tech/magic]} {
    puts stderr "anotherm_core.tcl: no ihp-sg13g2 kit under PDK_ROOT"
    exit 1
}
if {[info commands magic::gencell] eq "" || ![namespace exists sg13g2]} {
    puts stderr "anotherm_core.tcl: run under Magic with the ihp-sg13g2 magicrc"
    exit 1
}

# device sizes, as in the schematics (w is the total width)
set size(startup.MI1)  {w 0.5 l 0.5 ng 1}
set size(startup.MI2)  {w 0.5 l 0.5 ng 1}
set size(startup.MSP)  {w 16 l 2 ng 2}
set size(startup.MDP)  {w 1 l 8 ng 1}
set size(startup.MCP)  {w 0.5 l 0.5 ng 1}
set size(startup.MTP1) {w 0.5 l 0.5 ng 1}
set size(startup.MTP2) {w 0.5 l 0.5 ng 1}
set size(startup.MJP1) {w 0.5 l 1 ng 1}
set size(startup.MJP2) {w 0.5 l 1 ng 1}
set size(startup.MKP1) {w 0.5 l 1 ng 1}
set size(startup.MKP2) {w 0.5 l 1 ng 1}
set size(startup.MSC)  {w 3 l 4 ng 1}
set size(startup.MDC)  {w 1 l 4 ng 1}
set size(startup.MCC)  {w 0.5 l 0.5 ng 1}
set size(startup.MTC1) {w 0.5 l 0.5 ng 1}
set size(startup.MTC2) {w 0.5 l 0.5 ng 1}
set size(startup.MJC1) {w 0.5 l 1 ng 1}
set size(startup.MJC2) {w 0.5 l 1 ng 1}
set size(startup.MKC1) {w 0.5 l 1 ng 1}
set size(startup.MKC2) {w 0.5 l 1 ng 1}

set size(ring_stage.MPS) {w 4 l 0.5 ng 1}
set size(ring_stage.MPI) {w 1.2 l 0.13 ng 1}
set size(ring_stage.MNI) {w 0.6 l 0.13 ng 1}
set size(ring_stage.MNS) {w 1.5 l 0.5 ng 1}
set size(ring_stage.MNE) {w 4 l 0.13 ng 1}
set size(ring_stage.MPE) {w 0.15 l 0.13 ng 1}
set size(ring_stage.MPL) {w 0.15 l 0.5 ng 1}
set size(ring_stage.MPA) {w 0.3 l 0.13 ng 1}
set size(ring_stage.MNA) {w 0.15 l 0.13 ng 1}
set size(ring_stage.MNL) {w 0.15 l 1 ng 1}
set size(ring_stage.MPC) {w 0.6 l 0.13 ng 1}
set size(ring_stage.MPD) {w 0.6 l 0.13 ng 1}
set size(ring_stage.MNC) {w 0.3 l 0.13 ng 1}
set size(ring_stage.MND) {w 0.3 l 0.13 ng 1}
# 1.14 by 1.14 um is under the MIM minimum area (MIM.f, 1.30 um2), so one
# side is drawn 10 nm longer, 0.9% more area and within the LVS tolerance
set size(ring_stage.CL)  {w 1.15 l 1.14}

set size(ring_bias.MNB)  {w 1 l 0.5 ng 1}
set size(ring_bias.MNM)  {w 1.5 l 0.5 ng 1}
set size(ring_bias.MNC)  {w 1.5 l 0.5 ng 1}
set size(ring_bias.MPB)  {w 4 l 0.5 ng 1}
set size(ring_bias.MPX)  {w 1 l 0.5 ng 1}
set size(ring_bias.MNX2) {w 0.375 l 0.5 ng 1}
set size(ring_bias.MNX1) {w 0.375 l 0.5 ng 1}
set size(ring_bias.MPK)  {w 0.15 l 40 ng 1}
set size(ring_bias.CN)   {w 20 l 20}
set size(ring_bias.CP)   {w 20 l 20}
set size(ring_bias.CC)   {w 5 l 5}

set size(ptat_bias.MP1)   {w 32 l 2 ng 4}
set size(ptat_bias.MP2)   {w 256 l 2 ng 32}
set size(ptat_bias.R1)    {w 0.5 l 8.3}
set size(ptat_bias.R2)    {w 0.5 l 1480}
set size(ptat_bias.MN1C)  {w 8 l 2 ng 1}
set size(ptat_bias.MN1)   {w 8 l 8 ng 1}
set size(ptat_bias.MN2C)  {w 8 l 2 ng 1}
set size(ptat_bias.MN2)   {w 8 l 8 ng 1}
set size(ptat_bias.MPB)   {w 4 l 2 ng 1}
set size(ptat_bias.MNB)   {w 0.5 l 8 ng 1}
set size(ptat_bias.MPO)   {w 64 l 2 ng 8}
set size(ptat_bias.MPOC)  {w 64 l 1 ng 8}
set size(ptat_bias.MNPB)  {w 0.5 l 8 ng 1}
set size(ptat_bias.MPPB)  {w 0.15 l 4 ng 1}
set size(ptat_bias.MS1)   {w 0.5 l 1 ng 1}
set size(ptat_bias.MS2)   {w 0.5 l 1 ng 1}

set size(const_bias.MP1)  {w 6 l 4 ng 1}
set size(const_bias.MP2)  {w 24 l 4 ng 4}
set size(const_bias.R1)   {w 0.5 l 2834}
set size(const_bias.MN1C) {w 8 l 2 ng 1}
set size(const_bias.MN1)  {w 8 l 4 ng 1}
set size(const_bias.MN2C) {w 8 l 2 ng 1}
set size(const_bias.MN2)  {w 8 l 4 ng 1}
set size(const_bias.MPB)  {w 1.5 l 4 ng 1}
set size(const_bias.MNB)  {w 0.5 l 4 ng 1}
set size(const_bias.MPO)  {w 6 l 4 ng 1}
set size(const_bias.MPOC) {w 12 l 1 ng 2}
set size(const_bias.MNPB) {w 2 l 4 ng 1}
set size(const_bias.MPPB) {w 0.5 l 16 ng 1}
set size(const_bias.MS1)  {w 0.5 l 1 ng 1}
set size(const_bias.MS2)  {w 0.5 l 1 ng 1}

# resistor segments in series (a serpentine joined on Metal2), with one
# dummy segment at each end
set segments(ptat_bias.R1)  2
set segments(ptat_bias.R2)  20
set segments(const_bias.R1) 40

# floor plan (um)
set pitch(track)  0.6
set pitch(column) 0.6
set pitch(device) 0.6
set via_gap       0.6
set plan(margin)        0.5
set plan(columns_gap)   1.0
set plan(rail_gap)      0.8
set plan(part_gap)      2.0
set plan(island_gap)    1.1
set plan(resistor_gap)  1.0
set plan(segment_space) 0.9
set plan(well_tap)      1.0
set plan(well_margin)   0.6
set plan(cell_gap)      2.0
set plan(channel_gap)   1.0
set layout_dir    [file normalize build/layout]

# drawing primitives
proc grid {value} { return [format %.3f [expr {round($value / 0.005) * 0.005}]] }

proc rect {layer x1 y1 x2 y2} {
    box values [grid [expr {min($x1, $x2)}]] [grid [expr {min($y1, $y2)}]] \
        [grid [expr {max($x1, $x2)}]] [grid [expr {max($y1, $y2)}]]
    paint $layer
}

# one cut with its metals; the metal below and above is stretched in y
# so that the end cover of every via is met along the wire (a stripe of a
# device already covers its cut)
proc via {cut below above x y {stretch 1}} {
    if {$stretch} {
        rect $below [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}]
    }
    rect $above [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}]
    rect $cut [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# landing pads between stacked cuts must meet the 0.144 um2 minimum area
proc pad {layer x y} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.38}] [expr {$x + 0.1}] [expr {$y + 0.38}]
}

# device cells
set generated 0
proc device {type args} {
    global devices generated layout_dir
    set key [list $type {*}$args]
    if {[info exists devices($key)]} { return $devices($key) }
    load scratch
    box values 0 0 0 0
    set before [cellname list children scratch]
    magic::gencell sg13g2::$type device[incr generated] {*}$args
    foreach child [cellname list children scratch] {
        if {$child ni $before} { set cell $child }
    }
    load $cell
    save
    set devices($key) [read_geometry $cell]
    return $devices($key)
}

# labels and fixed box of a generated cell, in um
proc read_geometry {cell} {
    global layout_dir
    set file [open $layout_dir/$cell.mag]
    set scale 0.01
    set labels {}
    set layer ""
    set extent {}
    set poly {}
    while {[gets $file line] >= 0} {
        if {[regexp {^magscale 1 2} $line]} { set scale 0.005 }
        regexp {^<< (\S+) >>} $line -> layer
        if {$layer ne "checkpaint" && [regexp {^rect (.*)} $line -> corners]} {
            lappend extent $corners
            if {$layer in {poly polycont ppolyres npolyres xpolyres}} { lappend poly $corners }
        }
        if {[regexp {^rlabel \S+ (-?\d+) (-?\d+) \S+ \S+ \S+ (\S+)} $line -> x y name]} {
            dict set labels $name [list [expr {$x * $scale}] [expr {$y * $scale}]]
        }
        if {[regexp {^string FIXED_BBOX (.*)} $line -> bbox]} {
            set box [lmap value $bbox {expr {$value * $scale}}]
        }
    }
    close $file

    # a cell without a guard ring has no fixed box, so its drawn extent is used
    if {![info exists box]} {
        set box [list [tcl::mathfunc::min {*}[lmap r $extent {lindex $r 0}]] \
            [tcl::mathfunc::min {*}[lmap r $extent {lindex $r 1}]] \
            [tcl::mathfunc::max {*}[lmap r $extent {lindex $r 2}]] \
            [tcl::mathfunc::max {*}[lmap r $extent {lindex $r 3}]]]
        set box [lmap value $box {expr {$value * $scale}}]
    }
    set result [dict create cell $cell labels $labels box $box]
    if {$poly ne ""} {
        dict set result poly [lmap value [list \
            [tcl::mathfunc::min {*}[lmap r $poly {lindex $r 0}]] \
            [tcl::mathfunc::min {*}[lmap r $poly {lindex $r 1}]] \
            [tcl::mathfunc::max {*}[lmap r $poly {lindex $r 2}]] \
            [tcl::mathfunc::max {*}[lmap r $poly {lindex $r 3}]]] {expr {$value * $scale}}]
    }
    return $result
}

# a cell of rectangles {layer datatype x1 y1 x2 y2} (um), written as GDS and
# read back read-only, for layers that Magic does not draw
proc gds_boxes {cell boxes} {
    global layout_dir
    set out [binary format SuSuSu 6 0x0002 600]
    append out [binary format SuSuS12 28 0x0102 {0 0 0 0 0 0 0 0 0 0 0 0}]
    append out [binary format SuSua4 8 0x0206 MARK]
    # units: 1e-3 user unit and 1e-9 m, as GDS reals
    append out [binary format SuSuH16H16 20 0x0305 3E4189374BC6A7EF 3944B82FA09B5A53]
    append out [binary format SuSuS12 28 0x0502 {0 0 0 0 0 0 0 0 0 0 0 0}]
    set padded [expr {[string length $cell] % 2 ? "$cell\0" : $cell}]
    append out [binary format SuSu [expr {4 + [string length $padded]}] 0x0606]$padded
    foreach item $boxes {
        lassign $item layer datatype x1 y1 x2 y2
        set points {}
        foreach {x y} [list $x1 $y1 $x2 $y1 $x2 $y2 $x1 $y2 $x1 $y1] {
            lappend points [expr {round($x * 1000)}] [expr {round($y * 1000)}]
        }
        append out [binary format SuSu 4 0x0800] [binary format SuSuS 6 0x0D02 $layer] \
            [binary format SuSuS 6 0x0E02 $datatype] [binary format SuSuI10 44 0x1003 $points] \
            [binary format SuSu 4 0x1100]
    }
    append out [binary format SuSu 4 0x0700] [binary format SuSu 4 0x0400]
    set file [open $layout_dir/$cell.gds wb]
    puts -nonewline $file $out
    close $file
    gds readonly true
    gds read $layout_dir/$cell.gds
    gds readonly false
    return $cell
}

# Magic writes an rhigh without its EXTBlock (111/0) and nSD (7/0), so the
# segment is written to GDS, given both layers 0.18 um around its poly, and
# read back read-only under a new name, which keeps them in every GDS written
proc with_rhigh_layers {geometry} {
    global layout_dir
    set cell [dict get $geometry cell]
    load $cell
    gds write $layout_dir/$cell.gds
    set file [open $layout_dir/$cell.gds rb]
    set data [read $file]
    close $file

    set name ${cell}_extb
    set padded [expr {[string length $name] % 2 ? "$name\0" : $name}]
    set out ""
    set position 0
    while {$position < [string length $data]} {
        binary scan $data @${position}Su length
        binary scan $data @[expr {$position + 2}]cu type
        set record [string range $data $position [expr {$position + $length - 1}]]
        if {$type == 3} {
            # UNITS: the second 8-byte real is the database unit in metres
            binary scan $record @12cucu7 exponent bytes
            set mantissa 0
            foreach byte $bytes { set mantissa [expr {$mantissa * 256 + $byte}] }
            set unit [expr {$mantissa / pow(2, 56) * pow(16, ($exponent & 0x7f) - 64)}]
        }
        if {$type == 6} {
            set record [binary format Sucuc [expr {4 + [string length $padded]}] 6 6]$padded
        }
        if {$type == 7} {
            lassign [dict get $geometry poly] x1 y1 x2 y2
            set points {}
            foreach {x y} [list $x1 $y1 $x2 $y1 $x2 $y2 $x1 $y2 $x1 $y1] {
                set grow [expr {0.18e-6 / $unit}]
                set sx [expr {$x == $x1 ? -1 : 1}]
                set sy [expr {$y == $y1 ? -1 : 1}]
                lappend points [expr {round($x * 1e-6 / $unit + $sx * $grow)}] \
                    [expr {round($y * 1e-6 / $unit + $sy * $grow)}]
            }
            foreach layer {111 7} {
                append out [binary format Sucuc 4 8 0] [binary format SucucS 6 13 2 $layer] \
                    [binary format SucucS 6 14 2 0] [binary format Sucuc 44 16 3] \
                    [binary format I10 $points] [binary format Sucuc 4 17 0]
            }
        }
        append out $record
        incr position $length
    }
    set file [open $layout_dir/$name.gds wb]
    puts -nonewline $file $out
    close $file

    gds readonly true
    gds read $layout_dir/$name.gds
    gds readonly false
    load $name
    save
    return [dict replace $geometry cell $name]
}

# below about 1.5 um the generator's top plate contact holds no via
# (MIM.h), so a small plate is made contact over its whole area
proc mim {block name} {
    global size layout_dir
    set w [dict get $size($block.$name) w]
    set l [dict get $size($block.$name) l]
    set geometry [device cap_cmim w $w l $l lmin 1.14 wmin 1.14]
    if {$w < 1.6 || $l < 1.6} {
        load [dict get $geometry cell]
        box values [grid [expr {-$w / 2}]] [grid [expr {-$l / 2}]] [grid [expr {$w / 2}]] [grid [expr {$l / 2}]]
        erase mimcap
        paint mimcc
        rect metal6 -0.82 -0.82 0.82 0.82
        save
    }
    return $geometry
}

# the generator puts the gate contacts of narrow devices too near their
# source and drain contacts (M1.b, V1.b), so they are moved out
proc mos {kind w l nf} {
    set extra {}
    if {$w < 1.0} { set extra {gate_to_polycont 0.42} }
    set type [expr {$kind eq "n" ? "sg13_lv_nmos" : "sg13_lv_pmos"}]
    set geometry [device $type w $w l $l nf $nf guard 1 {*}$extra]

    # the generator centres the channel and so rounds a width such as
    # 0.375 um up to 0.38 um; the upper 5 nm are cut off again
    global trimmed
    set cell [dict get $geometry cell]
    set drawn [expr {round($w * 100) / 100.0}]
    if {abs($drawn - $w) > 1e-6 && ![info exists trimmed($cell)]} {
        set trimmed($cell) 1
        load $cell
        set half [expr {$drawn / 2}]
        box values -50 [grid [expr {$half - ($drawn - $w)}]] 50 [grid $half]
        erase ${kind}mos
        erase ${kind}diff
        if {$nf == 1} { rect poly [expr {-$l / 2}] [grid [expr {$half - ($drawn - $w)}]] [expr {$l / 2}] [grid $half] }
        save
    }
    return $geometry
}

# a device of the schematic as a number of equal units (one by default);
# a one-finger device is split in width, a multi-finger one by fingers
proc split_units {block name kind drain gate source {count 1}} {
    global size
    set ng [dict get $size($block.$name) ng]
    set fingers [expr {max($ng, $count)}]
    set finger [expr {[dict get $size($block.$name) w] / double($fingers)}]
    set nf [expr {$fingers / $count}]
    set unit [list [mos $kind $finger [dict get $size($block.$name) l] $nf] $nf $drain $gate $source $kind $finger]
    return [lrepeat $count $unit]
}

# a unit of the same size with every terminal on one rail
proc dummy {block name kind rail {count 1}} {
    set unit [lindex [split_units $block $name $kind $rail $rail $rail $count] 0]
    return [lreplace $unit 2 4 $rail $rail $rail]
}

# pins of a placed unit: {net x y} for every stripe and every gate
proc unit_pins {unit x0 y0} {
    lassign $unit geometry nf drain gate source kind
    set labels [dict get $geometry labels]
    if {$nf == 1} {
        set first [dict get $labels D]
        set second [dict get $labels S]
        set gate_y [lindex [dict get $labels G] 1]
    } else {
        set first [dict get $labels D0]
        set second [dict get $labels S1]
        set gate_y [lindex [dict get $labels G0] 1]
    }
    set step [expr {[lindex $second 0] - [lindex $first 0]}]
    set spare_y [expr {2 * [lindex $first 1] - $gate_y}]
    if {$kind eq "n"} { lassign [list $spare_y $gate_y] gate_y spare_y }
    set stripes {}
    set gates {}
    set spares {}
    for {set k 0} {$k <= $nf} {incr k} {
        set x [expr {$x0 + [lindex $first 0] + $k * $step}]
        lappend stripes [list [expr {$k % 2 ? $source : $drain}] $x [expr {$y0 + [lindex $first 1]}]]
        if {$k < $nf} {
            lappend gates [list $gate [expr {$x + $step / 2.0}] [expr {$y0 + $gate_y}]]
            lappend spares [list [expr {$x + $step / 2.0}] [expr {$y0 + $spare_y}]]
        }
    }
    return [list $stripes $gates $spares]
}

# a port: the top of its column, labelled on Metal3 at the cell's top edge
proc port_pin {cell net x top} {
    global pins
    rect metal3 [expr {$x - 0.1}] [expr {$top - 0.3}] [expr {$x + 0.1}] $top
    label $net c metal3
    port make
    dict set pins($cell) $net [list $x $top]
}

# a block: NMOS row at the bottom, PMOS row above, and three channels of
# Metal4 tracks (NMOS gates below, drains and sources between, PMOS gates
# above). Gates go on Metal2 to a via row beyond the rail, drains and
# sources leave their stripe on Metal3 (Metal5 for the PMOS stripes, which
# cross the NMOS ones). Metal3 link columns on the left join a net's tracks
# and the rails.
proc block {name nrow prow ports {caps {}} {resistors {}}} {
    global pitch via_gap plan pins extent
    load $name

    # nets of each channel
    foreach row {n p} {
        set x 0
        set list [expr {$row eq "n" ? $nrow : $prow}]
        foreach unit $list {
            set box [dict get [lindex $unit 0] box]
            set width [expr {[lindex $box 2] - [lindex $box 0]}]
            lappend kit($row) [list $unit $x $width]
            set x [expr {$x + $width + $pitch(device)}]
        }
    }
    set channel(bottom) {}; set channel(middle) {}; set channel(top) {}
    foreach row {n p} gatechannel {bottom top} {
        foreach entry $kit($row) {
            lassign [unit_pins [lindex $entry 0] 0 0] stripes gates
            foreach pin $stripes { lappend channel(middle) [lindex $pin 0] }
            foreach pin $gates { lappend channel($gatechannel) [lindex $pin 0] }
        }
    }
    foreach cap $caps { lappend channel(middle) {*}[lrange $cap 1 2] }
    foreach resistor $resistors { lappend channel(middle) {*}[lrange $resistor 2 4] }
    foreach side {bottom middle top} { set channel($side) [order [lsort -unique $channel($side)]] }

    # link columns: nets in more than one channel, ports and rails
    set linked [concat $ports {vdd vss}]
    foreach net [concat $channel(bottom) $channel(middle) $channel(top)] {
        set count 0
        foreach side {bottom middle top} { if {$net in $channel($side)} { incr count } }
        if {$count > 1} { lappend linked $net }
    }
    set linked [order [lsort -unique $linked]]
    set column_x {}
    set x $plan(margin)
    foreach net $linked {
        dict set column_x $net $x
        set x [expr {$x + $pitch(column)}]
    }
    set row_x [expr {$x + $plan(columns_gap)}]

    # heights
    set y $plan(margin)
    foreach side {bottom middle top} { set track($side) {} }
    foreach net $channel(bottom) {
        dict set track(bottom) $net $y
        set y [expr {$y + $pitch(track)}]
    }
    set gate_via(n) [expr {$y + $via_gap}]
    set rail(n) [expr {$gate_via(n) + $plan(rail_gap)}]
    set top 0
    foreach entry $kit(n) {
        set box [dict get [lindex [lindex $entry 0] 0] box]
        set top [expr {max($top, [lindex $box 3] - [lindex $box 1])}]
    }
    set y [expr {$rail(n) + $top + 0.2 + $via_gap}]
    foreach net $channel(middle) {
        dict set track(middle) $net $y
        set y [expr {$y + $pitch(track)}]
    }
    set pmos_bottom [expr {$y - $pitch(track) + 0.9}]
    set height 0
    foreach entry $kit(p) {
        set box [dict get [lindex [lindex $entry 0] 0] box]
        set height [expr {max($height, [lindex $box 3] - [lindex $box 1])}]
    }
    set rail(p) [expr {$pmos_bottom + 0.2 + $height}]
    set gate_via(p) [expr {$rail(p) + $plan(rail_gap)}]
    set y [expr {$gate_via(p) + 0.2 + $via_gap}]
    foreach net $channel(top) {
        dict set track(top) $net $y
        set y [expr {$y + $pitch(track)}]
    }
    set block_top $y

    # place the rows and draw every pin to its track
    set reach {}
    foreach row {n p} {
        foreach entry $kit($row) {
            lassign $entry unit offset width
            set geometry [lindex $unit 0]
            set box [dict get $geometry box]
            set bulk_y [lindex [dict get [dict get $geometry labels] B] 1]
            set x0 [expr {$row_x + $offset - [lindex $box 0]}]
            if {$row eq "n"} {
                set y0 [expr {$rail(n) - $bulk_y}]
            } else {
                set y0 [expr {$rail(p) + $bulk_y}]
            }
            box values [grid $x0] [grid $y0] [grid $x0] [grid $y0]
            getcell [dict get $geometry cell] child 0 0 parent [grid $x0] [grid $y0]
            lassign [unit_pins $unit $x0 $y0] stripes gates spares

            # outer stripes of narrow devices are widened outwards to the
            # Metal2 minimum area, because the gate contacts sit beside them
            set stripe_height [expr {max([lindex $unit 6] - 0.06, 0.29)}]
            if {$stripe_height * 0.2 < 0.15} {
                set extra [expr {0.15 / $stripe_height - 0.2}]
                foreach pin [list [lindex $stripes 0] [lindex $stripes end]] side {-1 1} {
                    lassign $pin net x y
                    rect metal2 [expr {$x - $side * 0.1}] [expr {$y - $stripe_height / 2}] \
                        [expr {$x + $side * (0.1 + $extra)}] [expr {$y + $stripe_height / 2}]
                }
            }

            # so are their source and drain contacts on Metal1
            if {[lindex $unit 6] < 0.45} {
                foreach pin $stripes {
                    lassign $pin net x y
                    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.2}] [expr {$x + 0.13}] [expr {$y + 0.2}]
                }
            }

            # the gate contact left unused is too small alone
            foreach spare $spares {
                lassign $spare x y
                set away [expr {$row eq "n" ? 0.76 : -0.76}]
                rect metal2 [expr {$x - 0.1}] $y [expr {$x + 0.1}] [expr {$y + $away}]
            }
            foreach pin $stripes {
                lassign $pin net x y
                set ty [dict get $track(middle) $net]
                via via2 metal2 metal3 $x $y 0
                if {$row eq "n"} {
                    rect metal3 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$ty + 0.15}]
                    via via3 metal3 metal4 $x $ty
                } else {
                    pad metal3 $x $y
                    via via3 metal3 metal4 $x $y
                    pad metal4 $x $y
                    via via4 metal4 metal5 $x $y
                    rect metal5 [expr {$x - 0.1}] [expr {$y + 0.15}] [expr {$x + 0.1}] [expr {$ty - 0.15}]
                    via via4 metal4 metal5 $x $ty
                }
                dict lappend reach $net $x
            }
            foreach pin $gates {
                lassign $pin net x y
                if {$row eq "n"} {
                    set ty [dict get $track(bottom) $net]
                    rect metal2 [expr {$x - 0.1}] $y [expr {$x + 0.1}] [expr {$gate_via(n) - 0.15}]
                    via via2 metal2 metal3 $x $gate_via(n)
                    rect metal3 [expr {$x - 0.1}] [expr {$gate_via(n) + 0.15}] [expr {$x + 0.1}] [expr {$ty - 0.15}]
                } else {
                    set ty [dict get $track(top) $net]
                    rect metal2 [expr {$x - 0.1}] $y [expr {$x + 0.1}] [expr {$gate_via(p) + 0.15}]
                    via via2 metal2 metal3 $x $gate_via(p)
                    rect metal3 [expr {$x - 0.1}] [expr {$gate_via(p) - 0.15}] [expr {$x + 0.1}] [expr {$ty + 0.15}]
                }
                via via3 metal3 metal4 $x $ty
                dict lappend reach $net $x
            }
            set row_end($row) [expr {$x0 + [lindex $box 2]}]
        }
    }

    # capacitors right of the rows: the bottom plate lands on its track,
    # the top plate goes over on TopMetal1 to a Metal5 island beside it
    set x [expr {max($row_end(n), $row_end(p)) + $plan(part_gap)}]
    foreach cap $caps {
        lassign $cap geometry top_net bottom_net
        set box [dict get $geometry box]
        set bottom_y [dict get $track(middle) $bottom_net]
        set top_y [dict get $track(middle) $top_net]
        set x0 [expr {$x - [lindex $box 0]}]
        set y0 [expr {$bottom_y - 0.6 - [lindex $box 1]}]
        box values [grid $x0] [grid $y0] [grid $x0] [grid $y0]
        getcell [dict get $geometry cell] child 0 0 parent [grid $x0] [grid $y0]
        set plate_x [expr {$x + 0.4}]
        via via4 metal4 metal5 $plate_x $bottom_y 0
        dict lappend reach $bottom_net $plate_x
        set island_x [expr {$x0 + [lindex $box 2] + $plan(island_gap)}]
        rect metal5 [expr {$island_x - 0.5}] [expr {$top_y - 0.5}] [expr {$island_x + 0.5}] [expr {$top_y + 1.3}]
        via via4 metal4 metal5 $island_x $top_y 0
        rect via5 [expr {$island_x - 0.31}] [expr {$top_y + 0.49}] [expr {$island_x + 0.31}] [expr {$top_y + 1.11}]
        rect metal6 [expr {$x0 - 0.82}] [expr {min($y0, $top_y + 0.8) - 0.82}] \
            [expr {$island_x + 0.82}] [expr {max($y0, $top_y + 0.8) + 0.82}]
        dict lappend reach $top_net $island_x
        set block_top [expr {max($block_top, $y0 + [lindex $box 3] + 1.0)}]
        set x [expr {$island_x + $plan(part_gap) + 0.6}]
        set row_end(n) [expr {max($row_end(n), $island_x + 1.0)}]
    }

    # resistor segments standing right of everything, their lower
    # contacts above the middle channel, one chain after the other
    set well {}
    foreach resistor $resistors {
        lassign $resistor geometry count first_net last_net dummy_net
        set box [dict get $geometry box]
        set labels [dict get $geometry labels]
        set step [expr {[lindex $box 2] - [lindex $box 0] + $plan(segment_space)}]
        set base [expr {[tcl::mathfunc::max {*}[dict values $track(middle)]] + 0.8}]
        set y0 [expr {$base - [lindex $box 1]}]
        set upper [expr {$y0 + [lindex [dict get $labels R1] 1]}]
        set lower [expr {$y0 + [lindex [dict get $labels R2] 1]}]
        set x [expr {max($row_end(n), $row_end(p), $x) + $plan(resistor_gap)}]
        set chain_left $x
        set dummy_x [list [expr {$x - [lindex $box 0]}]]
        for {set segment -1} {$segment <= $count} {incr segment} {
            set x0 [expr {$x - [lindex $box 0]}]
            box values [grid $x0] [grid $y0] [grid $x0] [grid $y0]
            getcell [dict get $geometry cell] child 0 0 parent [grid $x0] [grid $y0]
            set ends {}
            if {$segment == -1 || $segment == $count} {
                # dummy: both ends down to its rail
                set ty [dict get $track(middle) $dummy_net]
                via via2 metal2 metal3 $x0 $upper
                via via2 metal2 metal3 $x0 $lower
                rect metal3 [expr {$x0 - 0.1}] [expr {$ty - 0.15}] [expr {$x0 + 0.1}] [expr {$upper + 0.15}]
                via via3 metal3 metal4 $x0 $ty
                dict lappend reach $dummy_net $x0
            } else {
                if {$segment == 0 || $segment == $count - 1} {
                    set ty [dict get $track(middle) [expr {$segment == 0 ? $first_net : $last_net}]]
                    set end_y [expr {$segment == 0 || $count % 2 == 0 ? $lower : $upper}]
                    via via2 metal2 metal3 $x0 $end_y
                    rect metal3 [expr {$x0 - 0.1}] [expr {$ty - 0.15}] [expr {$x0 + 0.1}] [expr {$end_y + 0.15}]
                    via via3 metal3 metal4 $x0 $ty
                    dict lappend reach [expr {$segment == 0 ? $first_net : $last_net}] $x0
                }
                if {$segment < $count - 1} {
                    set join_y [expr {$segment % 2 ? $lower : $upper}]
                    rect metal2 $x0 [expr {$join_y - 0.145}] [expr {$x0 + $step}] [expr {$join_y + 0.145}]
                }
            }
            # the contact heads alone are under the Metal2 minimum area
            foreach end_y [list $upper $lower] side {1 -1} {
                rect metal2 [expr {$x0 - 0.18}] $end_y [expr {$x0 + 0.18}] [expr {$end_y + $side * 0.45}]
            }
            set x [expr {$x + $step}]
        }
        lappend dummy_x [expr {$x - $step - [lindex $box 0]}]
        if {$dummy_net eq "vdd"} {
            lappend well [list $chain_left $base [expr {$x - $plan(segment_space)}] \
                [expr {$y0 + [lindex $box 3]}] $dummy_x]
        }
        set block_top [expr {max($block_top, $y0 + [lindex $box 3] + 1.0)}]
        set row_end(n) [expr {max($row_end(n), $x)}]
    }

    # chains on vdd stand in one n-well, so that their capacitance follows
    # the supply: over the substrate the long rsil of the PTAT core let the
    # supply ripple reach the pair source late, which the weak-inversion pair
    # rectified. An n-tap row below the lower heads joins each end dummy's
    # column, which runs down to the vdd track.
    if {$well ne ""} {
        set left [tcl::mathfunc::min {*}[lmap part $well {lindex $part 0}]]
        set bottom [tcl::mathfunc::min {*}[lmap part $well {lindex $part 1}]]
        set right [tcl::mathfunc::max {*}[lmap part $well {lindex $part 2}]]
        set top [tcl::mathfunc::max {*}[lmap part $well {lindex $part 3}]]
        set tap_y [expr {$bottom - $plan(well_tap)}]
        set well_box [list [expr {$left - $plan(well_margin)}] [expr {$tap_y - $plan(well_margin)}] \
            [expr {$right + $plan(well_margin)}] [expr {$top + $plan(well_margin)}]]
        rect nwell {*}$well_box

        # a wide n-well gets an n buried layer in the kit's rules, whose
        # notches between the segments break NBL.b, so the well carries an
        # nBuLay block (32/21). Magic keeps no mask hint in a .mag file, so
        # the block is a GDS cell of its own, read back read-only.
        set marker [gds_boxes ${name}_nbl_block [list [list 32 21 {*}$well_box] [list 31 0 {*}$well_box]]]
        load $name
        box values 0 0 0 0
        getcell $marker child 0 0 parent 0 0

        rect nsubdiff $left [expr {$tap_y - 0.15}] $right [expr {$tap_y + 0.15}]
        rect nsubdiffcont [expr {$left + 0.07}] [expr {$tap_y - 0.08}] [expr {$right - 0.07}] [expr {$tap_y + 0.08}]
        rect metal1 $left [expr {$tap_y - 0.15}] $right [expr {$tap_y + 0.15}]
        foreach part $well {
            foreach x [lindex $part 4] {
                via via1 metal1 metal2 $x $tap_y 0
                pad metal2 $x $tap_y
                via via2 metal2 metal3 $x $tap_y 0
            }
        }
    }

    # tracks, from the link column (if any) to the last pin
    foreach side {bottom middle top} {
        dict for {net ty} $track($side) {
            set xs [dict get $reach $net]
            if {[dict exists $column_x $net]} { lappend xs [dict get $column_x $net] }
            rect metal4 [expr {[tcl::mathfunc::min {*}$xs] - 0.25}] [expr {$ty - 0.15}] \
                [expr {[tcl::mathfunc::max {*}$xs] + 0.25}] [expr {$ty + 0.15}]
        }
    }

    # rails on the tie rows of the guard rings
    set rail_end [expr {max($row_end(n), $row_end(p))}]
    rect metal1 [expr {[dict get $column_x vss] - 0.3}] [expr {$rail(n) - 0.2}] $row_end(n) [expr {$rail(n) + 0.08}]
    rect metal1 [expr {[dict get $column_x vdd] - 0.3}] [expr {$rail(p) - 0.08}] $row_end(p) [expr {$rail(p) + 0.2}]

    # link columns, up to the top edge where the ports are labelled
    dict for {net x} $column_x {
        set ys {}
        foreach side {bottom middle top} {
            if {[dict exists $track($side) $net]} {
                set ty [dict get $track($side) $net]
                lappend ys $ty
                via via3 metal3 metal4 $x $ty
            }
        }
        if {$net eq "vss"} { lappend ys $rail(n); set rail_y [expr {$rail(n) - 0.06}] }
        if {$net eq "vdd"} { lappend ys $rail(p); set rail_y [expr {$rail(p) + 0.06}] }
        if {$net in {vdd vss}} {
            via via1 metal1 metal2 $x $rail_y
            pad metal2 $x $rail_y
            via via2 metal2 metal3 $x $rail_y
        }
        rect metal3 [expr {$x - 0.1}] [expr {[tcl::mathfunc::min {*}$ys] - 0.15}] [expr {$x + 0.1}] $block_top
        if {$net in $ports} { port_pin $name $net $x $block_top }
    }
    set extent($name) [list $rail_end $block_top]
}

# a level of cells in rows, each row joined by Metal4 tracks above it;
# each child pin comes up on Metal3 from the child's top edge, and Metal3
# link columns on the left join a net's tracks in several rows and take
# the ports up to this cell's top edge
# bias tracks and columns first, switching ones last, with the static nets
# between them: a ring output beside a ring input over a 450 um row coupled
# 72 fF into it and bounced the ring current by 10%
proc order {nets} {
    set bias {}
    set static {}
    set switching {}
    foreach net $nets {
        if {$net in {vss en vdd}} {
            continue
        } elseif {[regexp {^(in|out|a|b|c|u|w|ring_ptat|ring_ref|tap|s[0-9]+|t[0-9]+)$} $net]} {
            lappend switching $net
        } else {
            lappend bias $net
        }
    }
    foreach net {vss en vdd} { if {$net in $nets} { lappend static $net } }
    return [concat $bias $static $switching]
}

proc assemble {name rows ports} {
    global pitch plan pins extent
    load $name

    set points {}
    set row_nets {}
    foreach row $rows {
        set nets {}
        foreach child $row {
            lassign $child cell netmap
            dict for {net point} $pins($cell) {
                set outer [expr {[dict exists $netmap $net] ? [dict get $netmap $net] : $net}]
                if {$outer ne "-"} { lappend nets $outer }
            }
        }
        lappend row_nets [order [lsort -unique $nets]]
    }
    set linked $ports
    foreach net [lsort -unique [concat {*}$row_nets]] {
        if {[llength [lsearch -all [concat {*}$row_nets] $net]] > 1} { lappend linked $net }
    }
    set linked [order [lsort -unique $linked]]
    set column_x {}
    set x [expr {$plan(margin) + 0.3}]
    foreach net $linked {
        dict set column_x $net $x
        set x [expr {$x + $pitch(column)}]
    }
    set left [expr {$x + $plan(columns_gap)}]

    set width 0
    set y 0
    set reach {}
    set tracks {}
    foreach row $rows nets $row_nets {
        set x $left
        set top $y
        foreach child $row {
            lassign $child cell netmap
            box values [grid $x] [grid $y] [grid $x] [grid $y]
            getcell $cell child 0 0 parent [grid $x] [grid $y]
            dict for {net point} $pins($cell) {
                set outer [expr {[dict exists $netmap $net] ? [dict get $netmap $net] : $net}]
                if {$outer eq "-"} continue
                lappend points [list $outer [expr {$x + [lindex $point 0]}] [expr {$y + [lindex $point 1]}]]
            }
            set top [expr {max($top, $y + [lindex $extent($cell) 1])}]
            set x [expr {$x + [lindex $extent($cell) 0] + $plan(cell_gap)}]
        }
        set width [expr {max($width, $x)}]
        set track {}
        set y [expr {$top + $plan(channel_gap)}]
        foreach net $nets {
            dict set track $net $y
            set y [expr {$y + $pitch(track)}]
        }
        foreach point $points {
            lassign $point net px py
            set ty [dict get $track $net]
            rect metal3 [expr {$px - 0.1}] [expr {$py - 0.3}] [expr {$px + 0.1}] [expr {$ty + 0.15}]
            via via3 metal3 metal4 $px $ty
            dict lappend reach $net.$ty $px
        }
        set points {}
        lappend tracks $track
        set y [expr {$y + $plan(channel_gap)}]
    }
    set cell_top $y

    # tracks, and the link columns that join them
    set pins($name) {}
    foreach track $tracks {
        dict for {net ty} $track {
            set xs [dict get $reach $net.$ty]
            if {[dict exists $column_x $net]} {
                set cx [dict get $column_x $net]
                lappend xs $cx
                via via3 metal3 metal4 $cx $ty
                dict lappend column_y $net $ty
            }
            rect metal4 [expr {[tcl::mathfunc::min {*}$xs] - 0.25}] [expr {$ty - 0.15}] \
                [expr {[tcl::mathfunc::max {*}$xs] + 0.25}] [expr {$ty + 0.15}]
        }
    }
    dict for {net cx} $column_x {
        set ys [dict get $column_y $net]
        set upper [expr {$net in $ports ? $cell_top : [tcl::mathfunc::max {*}$ys] + 0.15}]
        rect metal3 [expr {$cx - 0.1}] [expr {[tcl::mathfunc::min {*}$ys] - 0.15}] [expr {$cx + 0.1}] $upper
        if {$net in $ports} { port_pin $name $net $cx $cell_top }
    }
    set extent($name) [list $width $cell_top]
}

# the ring stage, drawn for its nodes. The inverter is an NMOS row below
# and a PMOS row above a channel, each row aligned on its channel side so
# that drains and gates meet across a short channel; in enters on the left
# and out leaves on the right at the same height (Metal4). The tap buffer
# is a second pair of rows below, around a channel of its own, so that the
# stage stays as narrow as the inverter and its output stays away from out.
# vss and vdd run on the tie rows at the channel edges, ng on Metal3 between
# the tap buffer and the inverter, pg on Metal3 at the top. A device lines
# up with the one across its channel when both take a gate from it, so that
# the gates join by a straight line.
proc stage_device {name kind cx facing edge left right gate side} {
    global size stage
    if {[info exists size(ring_stage.$name)]} {
        set w [dict get $size(ring_stage.$name) w]
        set l [dict get $size(ring_stage.$name) l]
    } else {
        # the two dummies of a pair as one device of their joint width
        set first [string range $name 0 1]
        set w [expr {[dict get $size(ring_stage.${first}C) w] + [dict get $size(ring_stage.${first}D) w]}]
        set l [dict get $size(ring_stage.${first}C) l]
    }
    set geometry [mos $kind $w $l 1]
    load ring_stage
    lassign [dict get $geometry box] x1 y1 x2 y2
    set labels [dict get $geometry labels]
    set x0 [expr {$cx - ($x1 + $x2) / 2.0}]
    set y0 [expr {$facing eq "up" ? $edge - $y2 : $edge - $y1}]
    box values [grid $x0] [grid $y0] [grid $x0] [grid $y0]
    getcell [dict get $geometry cell] child 0 0 parent [grid $x0] [grid $y0]

    set stripe_y [expr {$y0 + [lindex [dict get $labels D] 1]}]
    set top [expr {$y0 + [lindex [dict get $labels G] 1]}]
    set bottom [expr {2 * $stripe_y - $top}]
    set inner [expr {$facing eq "up" ? $top : $bottom}]
    set outer [expr {$facing eq "up" ? $bottom : $top}]
    set pin(left) [list [expr {$x0 + [lindex [dict get $labels D] 0]}] $stripe_y]
    set pin(right) [list [expr {$x0 + [lindex [dict get $labels S] 0]}] $stripe_y]

    # narrow devices: outer stripes widened outwards to the Metal2 minimum
    # area, contacts widened on Metal1 (as in block)
    set stripe_height [expr {max($w - 0.06, 0.29)}]
    if {$stripe_height * 0.2 < 0.15} {
        set extra [expr {0.15 / $stripe_height - 0.2}]
        foreach end {left right} sign {-1 1} {
            lassign $pin($end) x y
            rect metal2 [expr {$x - $sign * 0.1}] [expr {$y - $stripe_height / 2}] \
                [expr {$x + $sign * (0.1 + $extra)}] [expr {$y + $stripe_height / 2}]
        }
    }
    if {$w < 0.45} {
        foreach end {left right} {
            lassign $pin($end) x y
            rect metal1 [expr {$x - 0.13}] [expr {$y - 0.2}] [expr {$x + 0.13}] [expr {$y + 0.2}]
        }
    }

    # a gate contact left unused gets a Metal2 stub away from the device
    if {$side ne "both"} {
        set spare [expr {$side eq "inner" ? $outer : $inner}]
        set away [expr {$spare > $stripe_y ? 0.76 : -0.76}]
        rect metal2 [expr {$cx - 0.1}] $spare [expr {$cx + 0.1}] [expr {$spare + $away}]
    }

    set rail [expr {$facing eq "up" ? $edge + 0.06 : $edge - 0.06}]
    set stage(device.$name) [dict create cx $cx left $pin(left) right $pin(right) \
        inner [list $cx $inner] outer [list $cx $outer] gate [list $cx [expr {$side eq "outer" ? $outer : $inner}]] \
        rail $rail box [list [expr {$x0 + $x1}] [expr {$y0 + $y1}] [expr {$x0 + $x2}] [expr {$y0 + $y2}]]]
}

proc stage_pin {name end} {
    global stage
    return [dict get $stage(device.$name) $end]
}

proc stage_box {name side} {
    global stage
    return [lindex [dict get $stage(device.$name) box] [lsearch {left bottom right top} $side]]
}

# Metal2 from a gate contact to a height
proc stage_gate {name y} {
    lassign [stage_pin $name gate] x gy
    rect metal2 [expr {$x - 0.1}] [expr {min($gy, $y) - 0.15}] [expr {$x + 0.1}] [expr {max($gy, $y) + 0.15}]
}

# Metal2 straight across a channel, between two gate contacts
proc stage_gates {from to} {
    lassign [stage_pin {*}$from] x y1
    lassign [stage_pin {*}$to] x y2
    rect metal2 [expr {$x - 0.1}] [expr {min($y1, $y2)}] [expr {$x + 0.1}] [expr {max($y1, $y2)}]
}

# Metal2 along a stripe to a height, then across to another stripe
proc stage_join {from to y} {
    lassign [stage_pin {*}$from] x1 y1
    lassign [stage_pin {*}$to] x2 y2
    rect metal2 [expr {$x1 - 0.1}] [expr {min($y1, $y) - 0.1}] [expr {$x1 + 0.1}] [expr {max($y1, $y) + 0.1}]
    rect metal2 [expr {$x2 - 0.1}] [expr {min($y2, $y) - 0.1}] [expr {$x2 + 0.1}] [expr {max($y2, $y) + 0.1}]
    rect metal2 [expr {min($x1, $x2) - 0.1}] [expr {$y - 0.1}] [expr {max($x1, $x2) + 0.1}] [expr {$y + 0.1}]
}

# a stripe on the rail: on Metal3 to the tie row, across to a gap between
# devices and down to the Metal1 rail there
proc stage_tie {name end gap} {
    lassign [stage_pin $name $end] x y
    set rail [stage_pin $name rail]
    via via2 metal2 metal3 $x $y 0
    rect metal3 [expr {$x - 0.1}] [expr {min($y, $rail) - 0.15}] [expr {$x + 0.1}] [expr {max($y, $rail) + 0.15}]
    rect metal3 [expr {min($x, $gap) - 0.1}] [expr {$rail - 0.15}] [expr {max($x, $gap) + 0.1}] [expr {$rail + 0.15}]
    stage_rail_via $gap $rail
}

# a via stack with its landing pads laid along x
proc stage_stack {x y layers} {
    foreach below [lrange $layers 0 end-1] above [lrange $layers 1 end] {
        via via$below metal$below metal$above $x $y
    }
    foreach layer [lrange $layers 1 end-1] {
        rect metal$layer [expr {$x - 0.38}] [expr {$y - 0.1}] [expr {$x + 0.38}] [expr {$y + 0.1}]
    }
}

proc stage_rail_via {x rail} {
    via via1 metal1 metal2 $x $rail 0
    pad metal2 $x $rail
    via via2 metal2 metal3 $x $rail 0
}

proc stage_cell {{load ""}} {
    global stage extent
    load ring_stage
    set margin 0.3
    set gap 0.6

    # heights (um): tap buffer PMOS and NMOS rows around their channel, ng
    # rail, inverter NMOS row (MNE is 5.18 um tall), channel, PMOS row (MPS
    # as tall), pg rail
    set stage(tap_pmos) 2.8
    set stage(tap_nmos) [expr {$stage(tap_pmos) + 1.6}]
    set stage(tap_y) [expr {$stage(tap_pmos) + 0.8}]
    set stage(ng) [expr {$stage(tap_nmos) + 2.18 + 0.32}]
    set stage(nmos) [expr {$stage(tap_nmos) + 2.18 + 0.64 + 5.18}]
    set stage(pmos) [expr {$stage(nmos) + 2.6}]
    set stage(io) [expr {$stage(nmos) + 1.3}]
    set stage(pg) [expr {$stage(pmos) + 5.18 + 0.45}]
    set height [expr {$stage(pg) + 0.45}]
    set stage(lane_n) [expr {$stage(nmos) - 0.6}]
    set stage(lane_p) [expr {$stage(pmos) + 0.6}]

    # inverter: PMOS packed from the left, each NMOS under the PMOS whose
    # gate net it shares (MNI under MPI for in, MNE under MPE for en)
    set x $margin
    foreach {name left right gate side width} {
        MPS vdd a pg outer 1.9  MPI a out in inner 1.53  MPE out vdd en inner 1.59
    } {
        stage_device $name p [expr {$x + $width / 2}] down $stage(pmos) $left $right $gate $side
        set x [expr {$x + $width + $gap}]
    }
    stage_device MNS n [stage_pin MPS cx] up $stage(nmos) c b ng outer
    stage_device MNI n [stage_pin MPI cx] up $stage(nmos) b out in inner
    stage_device MNE n [stage_pin MPE cx] up $stage(nmos) c vss en inner

    # tap buffer: MNA and MPA under the gap between MNI and MNE, where out
    # comes down on Metal2 to the upper gate contact of MNA; MNL and MPL
    # on the left, offset so that the MPL gate line clears the 0.78 um
    # gate contact of MNL; the dummy pairs as one device each on the right
    set x_a [expr {([stage_box MNI right] + [stage_box MNE left]) / 2}]
    stage_device MNA n $x_a down $stage(tap_nmos) w tap out both
    stage_device MPA p $x_a up $stage(tap_pmos) u tap out inner
    stage_device MNL n [expr {$margin + 1.23}] down $stage(tap_nmos) vss w vdd inner
    stage_device MPL p [expr {[stage_pin MNL cx] + 0.77}] up $stage(tap_pmos) vdd u vss inner
    set x_d [expr {[stage_box MNA right] + $gap + 0.765}]
    stage_device MNCD n $x_d down $stage(tap_nmos) vss vss tap inner
    stage_device MPCD p $x_d up $stage(tap_pmos) vdd vdd tap inner
    set width [expr {max([stage_box MNCD right], [stage_box MPE right]) + $margin}]
    set stage(width) $width
    set stage(height) $height

    # rails; the Metal1 ones reach 0.3 um into the neighbours, because the
    # tie vias on the cell edges need their enclosure there
    foreach {y1 y2} [list [expr {$stage(nmos) - 0.08}] [expr {$stage(nmos) + 0.2}] \
        [expr {$stage(pmos) - 0.2}] [expr {$stage(pmos) + 0.08}] \
        [expr {$stage(tap_nmos) - 0.2}] [expr {$stage(tap_nmos) + 0.08}] \
        [expr {$stage(tap_pmos) - 0.08}] [expr {$stage(tap_pmos) + 0.2}]] {
        rect metal1 -0.3 $y1 [expr {$width + 0.3}] $y2
    }
    rect metal3 0 [expr {$stage(ng) - 0.15}] $width [expr {$stage(ng) + 0.15}]
    rect metal3 0 [expr {$stage(pg) - 0.15}] $width [expr {$stage(pg) + 0.15}]

    # supply and substrate ties of the sources and dummies
    stage_tie MPS left 0
    stage_tie MPE right [expr {[stage_box MPE right] + 0.3}]
    stage_tie MNE right [expr {[stage_box MNE right] + 0.3}]
    stage_tie MNL left 0
    stage_tie MPL left 0
    set gap_n [expr {([stage_box MNA right] + [stage_box MNCD left]) / 2}]
    set gap_p [expr {([stage_box MPA right] + [stage_box MPCD left]) / 2}]
    stage_tie MNCD left $gap_n
    stage_tie MNCD right $width
    stage_tie MPCD left $gap_p
    stage_tie MPCD right $width

    # joins of neighbouring stripes within a row
    stage_join {MNS right} {MNI left} [lindex [stage_pin MNI left] 1]
    stage_join {MPS right} {MPI left} [lindex [stage_pin MPI left] 1]
    stage_join {MPI right} {MPE left} [lindex [stage_pin MPE left] 1]
    stage_join {MNL right} {MNA left} [lindex [stage_pin MNA left] 1]
    stage_join {MPL right} {MPA left} [lindex [stage_pin MPA left] 1]

    # c on Metal3 under MNI, from the MNS stripe to the MNE stripe
    set c_y [expr {$stage(nmos) - 1.9}]
    lassign [stage_pin MNS left] x1
    lassign [stage_pin MNE left] x2
    via via2 metal2 metal3 $x1 $c_y 0
    via via2 metal2 metal3 $x2 $c_y 0
    rect metal3 [expr {$x1 - 0.1}] [expr {$c_y - 0.15}] [expr {$x2 + 0.1}] [expr {$c_y + 0.15}]

    # gates
    stage_gates {MNI gate} {MPI gate}
    stage_gates {MNE gate} {MPE gate}
    stage_gates {MNA inner} {MPA gate}
    stage_gates {MNCD gate} {MPCD gate}
    stage_gate MNL [expr {$stage(tap_pmos) + 0.06}]
    via via1 metal1 metal2 [stage_pin MNL cx] [expr {$stage(tap_pmos) + 0.06}] 0
    stage_gate MPL [expr {$stage(tap_nmos) - 0.06}]
    via via1 metal1 metal2 [stage_pin MPL cx] [expr {$stage(tap_nmos) - 0.06}] 0
    stage_gate MNS $stage(ng)
    via via2 metal2 metal3 [stage_pin MNS cx] $stage(ng)
    stage_gate MPS $stage(pg)
    via via2 metal2 metal3 [stage_pin MPS cx] $stage(pg)

    # out: Metal3 from drain to drain, Metal4 along the channel to the
    # right edge, Metal2 down the gap to the tap buffer
    lassign [stage_pin MNI right] x_out y1
    lassign [stage_pin MPI right] x_out y2
    via via2 metal2 metal3 $x_out $y1 0
    via via2 metal2 metal3 $x_out $y2 0
    rect metal3 [expr {$x_out - 0.1}] [expr {$y1 - 0.15}] [expr {$x_out + 0.1}] [expr {$y2 + 0.15}]
    via via3 metal3 metal4 $x_out $stage(io)
    set out_end [expr {$width - 0.45}]
    rect metal4 [expr {$x_out - 0.1}] [expr {$stage(io) - 0.1}] [expr {$out_end + 0.1}] [expr {$stage(io) + 0.1}]
    rect metal2 [expr {$x_out - 0.1}] [expr {$y1 - 0.1}] [expr {$x_a + 0.1}] [expr {$y1 + 0.1}]
    rect metal2 [expr {$x_a - 0.1}] [lindex [stage_pin MNA outer] 1] [expr {$x_a + 0.1}] [expr {$y1 + 0.1}]

    # in: Metal4 from the left edge to beside the gate line
    lassign [stage_pin MPI gate] x_in
    rect metal2 [expr {$x_in - 0.5}] [expr {$stage(io) - 0.1}] $x_in [expr {$stage(io) + 0.1}]
    stage_stack [expr {$x_in - 0.5}] $stage(io) {2 3 4}
    rect metal4 0.35 [expr {$stage(io) - 0.1}] [expr {$x_in - 0.4}] [expr {$stage(io) + 0.1}]

    # tap: Metal3 from drain to drain and across to the dummy gates
    lassign [stage_pin MNA right] x1 y1
    lassign [stage_pin MPA right] x_tap y2
    via via2 metal2 metal3 $x1 $y1 0
    via via2 metal2 metal3 $x_tap $y2 0
    rect metal3 [expr {$x1 - 0.1}] [expr {$stage(tap_y) - 0.1}] [expr {$x1 + 0.1}] [expr {$y1 + 0.15}]
    rect metal3 [expr {$x_tap - 0.1}] [expr {$y2 - 0.15}] [expr {$x_tap + 0.1}] [expr {$stage(tap_y) + 0.1}]
    rect metal3 [expr {min($x1, $x_tap) - 0.1}] [expr {$stage(tap_y) - 0.1}] [expr {$x_d + 0.1}] [expr {$stage(tap_y) + 0.1}]
    via via2 metal2 metal3 $x_d $stage(tap_y)

    # load capacitor in the channel over MNS and MNI: bottom plate down to
    # vss in the gap between them, top plate over TopMetal1 to a Metal5
    # island on out
    if {$load ne ""} {
        set cap_box [dict get $load box]
        set plate_x [expr {([stage_box MNS right] + [stage_box MNI left]) / 2}]
        set cx [expr {$plate_x - 0.4 - [lindex $cap_box 0]}]
        set cy [expr {$stage(io) - ([lindex $cap_box 1] + [lindex $cap_box 3]) / 2}]
        box values [grid $cx] [grid $cy] [grid $cx] [grid $cy]
        getcell [dict get $load cell] child 0 0 parent [grid $cx] [grid $cy]
        set plate_y [expr {$cy + [lindex $cap_box 1] + 0.6}]
        via via4 metal4 metal5 $plate_x $plate_y 0
        via via3 metal3 metal4 $plate_x $plate_y
        rect metal4 [expr {$plate_x - 0.38}] [expr {$plate_y - 0.1}] [expr {$plate_x + 0.38}] [expr {$plate_y + 0.1}]
        rect metal3 [expr {$plate_x - 0.1}] [expr {$stage(nmos) + 0.06 - 0.15}] [expr {$plate_x + 0.1}] [expr {$plate_y + 0.15}]
        stage_rail_via $plate_x [expr {$stage(nmos) + 0.06}]
        set island_x [expr {$cx + [lindex $cap_box 2] + 0.81}]
        rect metal5 [expr {$island_x - 0.45}] [expr {$stage(io) - 0.2}] [expr {$island_x + 0.45}] [expr {$stage(io) + 1.1}]
        via via4 metal4 metal5 $island_x $stage(io) 0
        rect via5 [expr {$island_x - 0.31}] [expr {$stage(io) + 0.29}] [expr {$island_x + 0.31}] [expr {$stage(io) + 0.91}]
        rect metal6 [expr {$cx - 0.82}] [expr {$stage(io) - 0.82}] [expr {$island_x + 0.82}] [expr {$stage(io) + 1.42}]
    }

    # points for the ring, in this cell's own frame
    set stage(in) [list 0.45 $stage(io)]
    set stage(out) [list $out_end $stage(io)]
    set stage(en) [stage_pin MPE cx]
    set stage(en_top) [lindex [stage_pin MPE outer] 1]
    set stage(tap) [list [expr {$x_d - 0.5}] $stage(tap_y)]
    set extent(ring_stage) [list $width $height]
}

# a ring: ring_stage placed in one row in the order 1, N, 2, N-1, ... with
# every second stage mirrored, so that each link runs over exactly one
# stage on a Metal4 lane (links to the right over the NMOS row, links to
# the left, the turn and the closing link over the PMOS row). The ring
# bias stands right of the row, joined to the rails by Metal3 columns that
# go on up to the ports.
proc ring_cell {name stages} {
    global stage pins extent
    load $name
    set width $stage(width)
    set x_row 1.5
    set half [expr {($stages + 1) / 2}]

    for {set k 1} {$k <= $stages} {incr k} {
        if {$k <= $half} {
            set position [expr {2 * ($k - 1)}]
            set x0 [expr {$x_row + $position * $width}]
            set sign 1
            box values [grid $x0] 0 [grid $x0] 0
            getcell ring_stage child 0 0 parent [grid $x0] 0
        } else {
            set position [expr {2 * ($stages - $k) + 1}]
            set x0 [expr {$x_row + ($position + 1) * $width}]
            set sign -1
            box values [grid $x0] 0 [grid $x0] 0
            getcell ring_stage h child 0 0 parent [grid $x0] 0
        }
        foreach pin {in out tap} {
            lassign $stage($pin) x y
            set at($k.$pin) [list [expr {$x0 + $sign * $x}] $y]
        }
        set at($k.en) [expr {$x0 + $sign * $stage(en)}]
    }

    # links
    for {set k 1} {$k <= $stages} {incr k} {
        set next [expr {$k % $stages + 1}]
        lassign $at($k.out) x1 y
        lassign $at($next.in) x2
        set lane [expr {$k < $half ? $stage(lane_n) : $stage(lane_p)}]
        foreach x [list $x1 $x2] {
            rect metal4 [expr {$x - 0.1}] [expr {min($y, $lane) - 0.15}] [expr {$x + 0.1}] [expr {max($y, $lane) + 0.15}]
        }
        rect metal4 [expr {min($x1, $x2) - 0.1}] [expr {$lane - 0.1}] [expr {max($x1, $x2) + 0.1}] [expr {$lane + 0.1}]
    }

    # enable: the first stage's from the upper gate contact of MPE over
    # the PMOS row to the port column on the left, the others' on vdd
    set en_y [expr {$stage(pmos) + 4.0}]
    rect metal2 [expr {$at(1.en) - 0.1}] $stage(en_top) [expr {$at(1.en) + 0.1}] [expr {$en_y + 0.15}]
    via via2 metal2 metal3 $at(1.en) $en_y
    rect metal3 0.5 [expr {$en_y - 0.15}] $at(1.en) [expr {$en_y + 0.15}]
    for {set k 2} {$k <= $stages} {incr k} {
        via via1 metal1 metal2 $at($k.en) [expr {$stage(pmos) - 0.06}] 0
    }

    # ring bias beside the row, tracks above both
    set x_end [expr {$x_row + $stages * $width}]
    set x_bias [expr {$x_end + 3.2}]
    box values [grid $x_bias] 0 [grid $x_bias] 0
    getcell ring_bias child 0 0 parent [grid $x_bias] 0
    set bias_top [lindex $extent(ring_bias) 1]
    set track [expr {max($stage(height), $bias_top) + 1.0}]
    set top [expr {$track + 5 * 0.6 + 0.5}]

    # pg and ng are Metal3 rails, so their columns come first
    set column(pg) [expr {$x_end + 0.6}]
    set column(iin) [expr {$x_end + 1.2}]
    set column(vdd) [expr {$x_end + 1.8}]
    set column(vss) [expr {$x_end + 2.4}]
    rect metal3 $x_end [expr {$stage(pg) - 0.15}] [expr {$column(pg) + 0.1}] [expr {$stage(pg) + 0.15}]
    rect metal1 $x_end [expr {$stage(pmos) - 0.2}] [expr {$column(vdd) + 0.3}] [expr {$stage(pmos) + 0.08}]
    rect metal1 $x_end [expr {$stage(tap_pmos) - 0.08}] [expr {$column(vdd) + 0.3}] [expr {$stage(tap_pmos) + 0.2}]
    stage_rail_via $column(vdd) [expr {$stage(pmos) - 0.06}]
    stage_rail_via $column(vdd) [expr {$stage(tap_pmos) + 0.06}]
    rect metal1 $x_end [expr {$stage(nmos) - 0.08}] [expr {$column(vss) + 0.3}] [expr {$stage(nmos) + 0.2}]
    rect metal1 $x_end [expr {$stage(tap_nmos) - 0.2}] [expr {$column(vss) + 0.3}] [expr {$stage(tap_nmos) + 0.08}]
    stage_rail_via $column(vss) [expr {$stage(nmos) + 0.06}]
    stage_rail_via $column(vss) [expr {$stage(tap_nmos) - 0.06}]
    rect metal3 $x_end [expr {$stage(ng) - 0.15}] [expr {$column(iin) + 0.1}] [expr {$stage(ng) + 0.15}]
    set bottom(pg) $stage(pg)
    set bottom(vdd) [expr {$stage(tap_pmos) + 0.06}]
    set bottom(vss) [expr {$stage(tap_nmos) - 0.06}]
    set bottom(iin) $stage(ng)

    set pins($name) {}
    foreach net {pg vdd vss iin} {
        set x $column($net)
        lassign [dict get $pins(ring_bias) $net] px py
        set px [expr {$x_bias + $px}]
        rect metal3 [expr {$px - 0.1}] [expr {$py - 0.3}] [expr {$px + 0.1}] [expr {$track + 0.15}]
        via via3 metal3 metal4 $px $track
        via via3 metal3 metal4 $x $track
        rect metal4 [expr {$x - 0.1}] [expr {$track - 0.15}] [expr {$px + 0.1}] [expr {$track + 0.15}]
        set upper [expr {$net eq "pg" ? $track + 0.15 : $top}]
        rect metal3 [expr {$x - 0.1}] [expr {$bottom($net) - 0.15}] [expr {$x + 0.1}] $upper
        if {$net ne "pg"} { port_pin $name $net $x $top }
        set track [expr {$track + 0.6}]
    }

    # the last stage's tap leaves on Metal5 straight up to its port
    lassign $at($stages.tap) x y
    stage_stack $x $y {3 4 5}
    rect metal5 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$top - 0.45}]
    stage_stack $x [expr {$top - 0.6}] {3 4 5}
    port_pin $name out $x $top
    rect metal3 [expr {$x - 0.1}] [expr {$top - 0.75}] [expr {$x + 0.1}] $top
    rect metal3 0.5 [expr {$en_y - 0.15}] 0.7 $top
    port_pin $name en 0.6 $top

    set extent($name) [list [expr {$x_bias + [lindex $extent(ring_bias) 0]}] $top]
}

proc build {} {
global layout_dir size segments
file mkdir $layout_dir
cd $layout_dir

set nrow {}
foreach {name drain gate source} {
    MI2 enb en vss  MDP sp ngp vss  MCP sp enb vss  MTP2 tp sp vss  MJP2 jp en vss
    MKP2 kp tp ngp  MDC sc ngc vss  MCC sc enb vss  MTC2 tc sc vss  MJC2 jc en vss
    MKC2 kc tc ngc
} { lappend nrow {*}[split_units startup $name n $drain $gate $source] }
set prow {}
foreach {name drain gate source} {
    MI1 enb en vdd  MSP sp pgp vdd  MTP1 tp sp vdd  MJP1 jp sp pgp  MKP1 kp enb vdd
    MSC sc pgc vdd  MTC1 tc sc vdd  MJC1 jc sc pgc  MKC1 kc enb vdd
} { lappend prow {*}[split_units startup $name p $drain $gate $source] }
block startup $nrow $prow {vdd vss en pgp ngp pgc ngc}

foreach {core pair_pattern chains} {
    ptat_bias {B B B B A B B B B B B B B A B B B B} {{R1 rhigh vdd nr vdd} {R2 rsil nr ns vdd}}
    const_bias {B B A B B} {{R1 rsil vdd ns vss}}
} {
    # PMOS pair in common centroid (A the diode device, B the K side)
    set a_count [llength [lsearch -all $pair_pattern A]]
    set b_count [llength [lsearch -all $pair_pattern B]]
    set prow [list [dummy $core MP2 p vdd $b_count]]
    set a_unit [lindex [split_units $core MP1 p pg pg vdd $a_count] 0]
    set b_unit [lindex [split_units $core MP2 p ng pg ns $b_count] 0]
    foreach letter $pair_pattern {
        lappend prow [expr {$letter eq "A" ? $a_unit : $b_unit}]
    }
    lappend prow [dummy $core MP2 p vdd $b_count]
    foreach {name drain gate source} {
        MPO od pg vdd  MPOC iout pc od  MPB nc pg vdd  MPPB pc pc vdd  MS1 sh en vdd  MS2 pg en sh
    } { lappend prow {*}[split_units $core $name p $drain $gate $source] }

    # NMOS mirror interdigitated, halves in ABBA order between dummies
    set n1 [lindex [split_units $core MN1 n x ng vss 2] 0]
    set n2 [lindex [split_units $core MN2 n x2 ng vss 2] 0]
    set nrow [list [dummy $core MN1 n vss 2] $n1 $n2 $n2 $n1 [dummy $core MN1 n vss 2]]
    foreach {name drain gate source} {
        MN1C pg nc x  MN2C ng nc x2  MNB nc nc vss  MNPB pc ng vss
    } { lappend nrow {*}[split_units $core $name n $drain $gate $source] }

    set resistors {}
    foreach chain $chains {
        lassign $chain resistor type first_net last_net body
        set length [expr {double([dict get $size($core.$resistor) l]) / $segments($core.$resistor)}]
        set segment [device $type w [dict get $size($core.$resistor) w] l $length guard 0 bar 0]
        if {$type eq "rhigh"} { set segment [with_rhigh_layers $segment] }
        lappend resistors [list $segment $segments($core.$resistor) $first_net $last_net $body]
    }
    block $core $nrow $prow {vdd vss en iout pg ng} {} $resistors
}

stage_cell [mim ring_stage CL]

set nrow {}
foreach {name drain gate source} {
    MNB iin iin vss  MNM m iin vss  MNC pg nc m  MNX2 nc nc x  MNX1 x x vss
} { lappend nrow {*}[split_units ring_bias $name n $drain $gate $source] }
set prow {}
foreach {name drain gate source} {
    MPB pg pg vdd  MPX nc pg vdd  MPK nc vss vdd
} { lappend prow {*}[split_units ring_bias $name p $drain $gate $source] }
block ring_bias $nrow $prow {vdd vss iin pg} [list [list [mim ring_bias CN] iin vss] \
    [list [mim ring_bias CP] pg vdd] [list [mim ring_bias CC] nc vss]]

ring_cell ring5 5
ring_cell ring11 11

# the rings in rows of their own above the cores, so every stage sees
# the same neighbours and channel
assemble anotherm_core {
    {
        {ptat_bias {iout iptat pg pgp ng ngp}}
        {startup {}}
        {const_bias {iout iconst pg pgc ng ngc}}
    }
    {{ring5 {iin iptat out ring_ptat}}}
    {{ring11 {iin iconst out ring_ref}}}
} {vdd vss en ring_ptat ring_ref}

load anotherm_core
cellname delete scratch
}

# a failed step must fail make, and Magic alone exits 0
if {[catch build message]} {
    puts stderr "anotherm_core.tcl: $message"
    puts stderr $::errorInfo
    exit 1
}
load anotherm_core
writeall force
select top cell
drc catchup
drc count total
quit -noprompt
