drc off
load zp_network

# HELPERS

proc um {value} { return [format %.3fum $value] }

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# A square pad of one layer, or a single-cut via, centred on a point
proc pad {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Via stack between two metal levels (1 to 7) with a landing pad on each level;
# sizes overrides the half width and half height of a level's pad
proc stack {x y from to {sizes {}}} {
    set half [dict merge {1 {0.15 0.15} 2 {0.2 0.2} 3 {0.2 0.2} 4 {0.2 0.2} 5 {0.45 0.45} 6 {1.0 1.0} 7 {1.1 1.1}} $sizes]
    set cut {1 via1 2 via2 3 via3 4 via4 5 via5 6 via6}
    set size {1 0.1 2 0.1 3 0.1 4 0.1 5 0.31 6 0.95}
    for {set level $from} {$level <= $to} {incr level} {
        lassign [dict get $half $level] half_x half_y
        rect m$level [expr {$x - $half_x}] [expr {$y - $half_y}] [expr {$x + $half_x}] [expr {$y + $half_y}]
    }
    for {set level $from} {$level < $to} {incr level} {
        pad [dict get $cut $level] $x $y [dict get $size $level]
    }
}

# Generator cell with its origin (the centre of its bounding box) at x, y
proc place {generator name x y args} {
    box 0 0 0 0
    magic::gencell $generator $name {*}$args
    select cell $name
    set bounds [box values]
    set width [expr {[lindex $bounds 2] - [lindex $bounds 0]}]
    set height [expr {[lindex $bounds 3] - [lindex $bounds 1]}]
    move to [um [expr {$x - $width / 2.0}]] [um [expr {$y - $height / 2.0}]]
    select clear
}

# Substrate or well tap: a column of contacts in its diffusion, under Metal1
proc tap {diffusion contact x y1 y2} {
    rect $diffusion [expr {$x - 0.25}] $y1 [expr {$x + 0.25}] $y2
    rect $contact [expr {$x - 0.08}] [expr {$y1 + 0.1}] [expr {$x + 0.08}] [expr {$y2 - 0.1}]
    rect m1 [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2
}

proc port_label {name layer x y} {
    box [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $name c $layer
    select area label
    port make
    select clear
}

# RESISTOR ROW
# One row of 140 rhigh units, mirror-symmetric about its centre (between indices 69 and 70), so
# every string has its centroid on the centre. Z is Rz, a b c its trim segments RT2 RT1 RT0,
# R is R1, P is Rp, s t the reset shunts RS1 RS2, D a dummy tied to VSSA.
# Big strings are interleaved in pairs over the outer part, trims and shunts sit round the centre.

set row_x 80.0
set row_y 38.0
set pitch 0.98
set vssa_y 23.1   ;# VSSA line under the row
set vdda_y 4.8    ;# VDDA line under the switches
set outer "ZZPPZZRRZZPPZZZZPPZZRRZZPPZZPPZZRRZZPPZZZZPPZZRRZZPPZPZ"
set inner "tatsatbatsabc"
set half "$outer$inner"
set row "DD${half}[string reverse $half]DD"

place sg13g2::rhigh resistors $row_x $row_y w 0.5 l 5.925 nx [string length $row] bar 0 guard 0 vias 0

proc unit_x {index} {
    global row_x pitch
    return [expr {$row_x + ($index - 69.5) * $pitch}]
}

# Channel tracks on Metal2 above (top) and below (bottom) the row, one per string or end net
proc track_y {side track} {
    global row_y
    if {$side eq "top"} {
        return [expr {$row_y + 3.9 + 0.6 * $track}]
    }
    return [expr {$row_y - 3.9 - 0.6 * $track}]
}

# Metal1 riser from a unit head to a track, with its Via1
proc riser {index side track} {
    global row_y
    set x [unit_x $index]
    set y [track_y $side $track]
    if {$side eq "top"} {
        rect m1 [expr {$x - 0.13}] [expr {$row_y + 3.06}] [expr {$x + 0.13}] [expr {$y + 0.15}]
    } else {
        rect m1 [expr {$x - 0.13}] [expr {$y - 0.15}] [expr {$x + 0.13}] [expr {$row_y - 3.06}]
    }
    pad via1 $x $y 0.1
}

proc track {side number x1 x2} {
    set y [track_y $side $number]
    set x2 [expr {max($x2, $x1 + 0.4)}]
    rect m2 [expr {$x1 - 0.2}] [expr {$y - 0.13}] [expr {$x2 + 0.2}] [expr {$y + 0.13}]
}

# Metal1 strap between the heads of two neighbouring units
proc strap {index side} {
    global row_y
    if {$side eq "top"} {
        set y1 [expr {$row_y + 3.06}]
        set y2 [expr {$row_y + 3.35}]
    } else {
        set y1 [expr {$row_y - 3.35}]
        set y2 [expr {$row_y - 3.06}]
    }
    rect m1 [expr {[unit_x $index] - 0.23}] $y1 [expr {[unit_x [expr {$index + 1}]] + 0.23}] $y2
}

proc other {side} { expr {$side eq "top" ? "bottom" : "top"} }

# letter: left net, right net, side of the free end of the first unit
set strings {
    Z {NZ2 MID top}
    a {NZ2 NZ1 bottom}
    b {NZ1 NZ0 bottom}
    c {NZ0 VZ bottom}
    R {VG VZ top}
    P {VG OUT top}
    s {VZ SH1 bottom}
    t {OUT SH2 bottom}
}
set string_track {Z 0 P 1 R 2 a 3 t 4 b 5 s 6 c 7}
set net_track {
    top {NZ2 8 MID 8 VG 9 VZ 9 OUT 10}
    bottom {NZ2 8 NZ1 9 NZ0 10 VZ 11 SH1 12 SH2 13 OUT 14}
}

# Series links alternate between the channels. Neighbours are strapped at the head, others
# meet on the string's own track.
set ends {}
dict for {letter spec} $strings {
    lassign $spec left_net right_net free_side
    set units {}
    for {set index 0} {$index < [string length $row]} {incr index} {
        if {[string index $row $index] eq $letter} { lappend units $index }
    }
    set side [other $free_side]
    for {set link 0} {$link < [llength $units] - 1} {incr link} {
        set from [lindex $units $link]
        set to [lindex $units [expr {$link + 1}]]
        if {$to == $from + 1} {
            strap $from $side
        } else {
            set number [dict get $string_track $letter]
            riser $from $side $number
            riser $to $side $number
            track $side $number [unit_x $from] [unit_x $to]
        }
        set side [other $side]
    }
    dict lappend ends "$free_side $left_net" [lindex $units 0]
    dict lappend ends "$side $right_net" [lindex $units end]
}

# Dummies at both ends, heads tied to a substrate tap
foreach {first tap_x} {0 10.0 138 150.0} {
    foreach side {top bottom} {
        strap $first $side
    }
    set near [expr {$first == 0 ? 0 : 139}]
    foreach y1 [list [expr {$row_y + 3.06}] [expr {$row_y - 3.35}]] {
        rect m1 [expr {min($tap_x, [unit_x $near])}] $y1 [expr {max($tap_x, [unit_x $near])}] [expr {$y1 + 0.29}]
    }
    tap psd psc $tap_x [expr {$row_y - 3.2}] [expr {$row_y + 3.2}]
    rect m1 [expr {$tap_x - 0.15}] [expr {$vssa_y - 0.2}] [expr {$tap_x + 0.15}] [expr {$row_y + 3.35}]
    pad via1 $tap_x $vssa_y 0.1
}

# TRIM SWITCHES AND INVERTERS
# Transmission gates in a chain NZ2 | MT2 | NZ1 | MT1 | NZ0 | MT0 | VZ, nMOS above pMOS,
# inverters for bit 0 to 2 to the right of them

set nmos_y 18.0
set pmos_y 10.0
set gate_x {2 77.0 1 79.0 0 81.0}
set inverter_x {0 85.0 1 87.0 2 89.0}

rect nwell 73.0 6.9 90.5 13.1
foreach bit {2 1 0} {
    set x [dict get $gate_x $bit]
    place sg13g2::sg13_lv_nmos MT${bit}N $x $nmos_y w 5 l 0.13
    place sg13g2::sg13_lv_pmos MT${bit}P $x $pmos_y w 5 l 0.13
    set x [dict get $inverter_x $bit]
    place sg13g2::sg13_lv_nmos MI${bit}N $x $nmos_y w 0.5 l 0.13 viasrc 0 viadrn 0 viagate 0
    place sg13g2::sg13_lv_pmos MI${bit}P $x $pmos_y w 1 l 0.13 viasrc 0 viadrn 0 viagate 0
}

# Unused gate pads grown to the minimum metal area
foreach bit {0 1 2} {
    set x [dict get $gate_x $bit]
    rect m2 [expr {$x - 0.15}] [expr {$nmos_y - 3.1}] [expr {$x + 0.15}] [expr {$nmos_y - 2.575}]
    rect m2 [expr {$x - 0.15}] [expr {$pmos_y + 2.575}] [expr {$x + 0.15}] [expr {$pmos_y + 3.1}]
    set x [dict get $inverter_x $bit]
    rect m1 [expr {$x - 0.215}] [expr {$nmos_y + 0.365}] [expr {$x + 0.215}] [expr {$nmos_y + 0.62}]
}

# Switch nodes: Metal1 straps across the diffusions, Metal3 drops from the row's bottom tracks
set drops [list NZ2 [expr {[dict get $gate_x 2] - 1.0}] NZ1 [expr {[dict get $gate_x 2] + 1.0}] \
    NZ0 [expr {[dict get $gate_x 1] + 1.0}] VZ [expr {[dict get $gate_x 0] + 1.0}]]
foreach y [list $nmos_y $pmos_y] {
    foreach {net x} $drops {
        rect m1 [expr {$x - 0.875}] [expr {$y - 0.3}] [expr {$x + 0.875}] [expr {$y + 0.3}]
    }
}
dict for {net x} $drops {
    set y [track_y bottom [dict get $net_track bottom $net]]
    dict lappend ends "bottom $net" x$x
    rect m3 [expr {$x - 0.15}] [expr {$pmos_y - 0.2}] [expr {$x + 0.15}] [expr {$y + 0.2}]
    stack $x $y 2 3
    stack $x $nmos_y 1 3
    stack $x $pmos_y 1 3
}

# Gate lines: TRIMkB above the nMOS row, TRIMk below the pMOS row. The gate further left
# takes the line further out, so no stub crosses a line.
set line_b {0 21.5 1 22.0 2 22.5}
set line_t {0 6.6 1 6.1 2 5.6}
foreach bit {0 1 2} {
    set x [dict get $gate_x $bit]
    set xi [dict get $inverter_x $bit]
    set yb [dict get $line_b $bit]
    set yt [dict get $line_t $bit]

    rect m2 [expr {$x - 0.1}] [expr {$nmos_y + 2.575}] [expr {$x + 0.1}] [expr {$yb + 0.13}]
    rect m2 [expr {$x - 0.1}] [expr {$yb - 0.13}] [expr {$xi - 0.105}] [expr {$yb + 0.13}]
    rect m2 [expr {$x - 0.1}] [expr {$yt - 0.13}] [expr {$x + 0.1}] [expr {$pmos_y - 2.575}]
    rect m2 [expr {$x - 0.1}] [expr {$yt - 0.13}] [expr {$xi + 0.1}] [expr {$yt + 0.13}]

    # inverter: shared gate on Metal1, output and supplies on Metal3
    rect m1 [expr {$xi - 0.1}] [expr {$pmos_y + 0.615}] [expr {$xi + 0.1}] [expr {$nmos_y - 0.365}]
    stack $xi [expr {$pmos_y - 0.72}] 1 2 {1 {0.215 0.105}}
    rect m2 [expr {$xi - 0.1}] [expr {$yt - 0.13}] [expr {$xi + 0.1}] [expr {$pmos_y - 0.72}]
    set drain [expr {$xi - 0.255}]
    set source [expr {$xi + 0.255}]
    stack $drain $nmos_y 1 3 {2 {0.15 0.25} 3 {0.15 0.25}}
    stack $drain $pmos_y 1 3 {1 {0.13 0.25} 2 {0.15 0.25} 3 {0.15 0.25}}
    stack $drain $yb 2 3 {2 {0.15 0.15} 3 {0.15 0.15}}
    rect m3 [expr {$drain - 0.1}] [expr {$pmos_y - 0.1}] [expr {$drain + 0.1}] [expr {$yb + 0.1}]
    stack $source $nmos_y 1 3 {2 {0.15 0.25} 3 {0.15 0.25}}
    stack $source $vssa_y 2 3
    rect m3 [expr {$source - 0.1}] [expr {$nmos_y - 0.1}] [expr {$source + 0.1}] [expr {$vssa_y + 0.1}]
    stack $source $pmos_y 1 3 {1 {0.13 0.25} 2 {0.15 0.25} 3 {0.15 0.25}}
    stack $source $vdda_y 2 3
    rect m3 [expr {$source - 0.1}] [expr {$vdda_y - 0.1}] [expr {$source + 0.1}] [expr {$pmos_y + 0.1}]
}

# Taps and supply lines
set tap_x 74.5
tap psd psc $tap_x [expr {$nmos_y - 2.5}] [expr {$nmos_y + 2.5}]
rect m1 [expr {$tap_x - 0.15}] $nmos_y [expr {$tap_x + 0.15}] [expr {$vssa_y + 0.2}]
pad via1 $tap_x $vssa_y 0.1
tap nsd nsc $tap_x [expr {$pmos_y - 2.0}] [expr {$pmos_y + 2.0}]
rect m1 [expr {$tap_x - 0.15}] [expr {$vdda_y - 0.2}] [expr {$tap_x + 0.15}] $pmos_y
pad via1 $tap_x $vdda_y 0.1
rect m2 [expr {$tap_x - 0.2}] [expr {$vdda_y - 0.2}] 89.45 [expr {$vdda_y + 0.2}]
rect m2 6.8 [expr {$vssa_y - 0.2}] 150.3 [expr {$vssa_y + 0.2}]

# END NETS OF THE ROW
# NZ2 turns round the left end on Metal3. VZ, OUT and MID rise at the right end to the capacitor
# array, VG through a stack under its column 1.

set exit_nz2 8.0
set cap_x0 81.5
set cap_y0 56.74
set cap_pitch 5.44
proc cap_x {column} { global cap_x0 cap_pitch; expr {$cap_x0 + $column * $cap_pitch} }
proc cap_y {line} { global cap_y0 cap_pitch; expr {$cap_y0 + $line * $cap_pitch} }
set trunk_out [expr {[cap_x 12] + 3.3}]
set trunk_vz [expr {[cap_x 12] + 5.3}]
set trunk_mid [expr {[cap_x 12] + 7.5}]

dict lappend ends "top NZ2" x$exit_nz2
dict lappend ends "bottom NZ2" x$exit_nz2
dict lappend ends "top MID" x$trunk_mid
dict lappend ends "top VZ" x$trunk_vz
dict lappend ends "bottom VZ" x$trunk_vz
dict lappend ends "bottom OUT" x$trunk_out
dict lappend ends "top OUT" x$trunk_out
dict lappend ends "top VG" x[cap_x 1]

dict for {key points} $ends {
    lassign $key side net
    set number [dict get $net_track $side $net]
    set xs {}
    foreach point $points {
        if {[string index $point 0] eq "x"} {
            lappend xs [string range $point 1 end]
        } else {
            riser $point $side $number
            lappend xs [unit_x $point]
        }
    }
    track $side $number [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
}

rect m3 [expr {$exit_nz2 - 0.15}] [track_y bottom 8] [expr {$exit_nz2 + 0.15}] [track_y top 8]
stack $exit_nz2 [track_y top 8] 2 3
stack $exit_nz2 [track_y bottom 8] 2 3

stack [cap_x 1] [track_y top 9] 2 7
rect m7 [expr {[cap_x 1] - 1.32}] [expr {[track_y top 9] - 1.1}] [expr {[cap_x 1] + 1.32}] [cap_y 0]

# CAPACITOR ARRAY
# 12 x 12 units in a ring of dummies. Each type is point-symmetric about the centre. Cf and Cz
# (top plate MID) fill rows 5 and 6 and the ends of rows 4 and 7, C1 and Cp (top plate VG) lie
# round them, and the middle of the three outer rows at each end holds dummies. Rows 3 and 8 are
# whole, so that VG crosses from column 1 to column 10 there. Rows are listed from the top (row 11)
# down.
#   F Cf (MID over IN)   Z Cz (MID over VZ)   1 C1 (VG over VZ)   p Cp (VG over OUT)   D dummy

set cap_map {
    1p1DDDDDDp1p
    p1pDDDDDD1pp
    p1ppDDDD1pp1
    1pp1pp1pp1pp
    pp1pppp1ppZZ
    FZFZFZFFZFZF
    FZFZFFZFZFZF
    ZZpp1pppp1pp
    pp1pp1pp1pp1
    1pp1DDDDpp1p
    pp1DDDDDDp1p
    p1pDDDDDD1p1
}
proc cap_type {line column} {
    global cap_map
    string index [lindex $cap_map [expr {11 - $line}]] $column
}
set top_net {F MID Z MID 1 VG p VG}
set bottom_net {F IN Z VZ 1 VZ p OUT}

# Bottom-plate channels on Metal4 between rows, one net each; channel k lies below row k
set channel_net {0 OUT 1 VZ 2 OUT 3 VZ 4 OUT 5 VZ 6 IN 7 VZ 8 OUT 9 VZ 10 OUT 11 VZ 12 OUT}
proc channel_y {channel} { expr {[cap_y $channel] - 2.72} }

# The VZ tracks next to the Cf rows run under the far row's plate margin, out of reach of the IN plates
proc channel_track_y {channel} {
    set shift {5 -0.9 7 0.9}
    if {![dict exists $shift $channel]} { return [channel_y $channel] }
    expr {[channel_y $channel] + [dict get $shift $channel]}
}

# Ring dummies' bottom plates merged into a VSSA band
rect m5 [expr {[cap_x -1] - 3.62}] [expr {[cap_y -1] - 2.72}] [expr {[cap_x 12] + 2.72}] [expr {[cap_y 12] + 2.72}]
box [um [expr {[cap_x -1] + 2.12}]] [um [expr {[cap_y -1] + 2.12}]] [um [expr {[cap_x 12] - 2.12}]] [um [expr {[cap_y 12] - 2.12}]]
erase m5

# Shield ladder on VSSA round rows 5 and 6 (Cf and Cz): Metal5 along channels 5 and 7, rungs between
# the columns, so that no IN plate faces a VZ or OUT plate
foreach channel {5 7} {
    rect m5 [expr {[cap_x -1] + 2.0}] [expr {[channel_y $channel] - 0.15}] [expr {[cap_x 12] - 2.0}] [expr {[channel_y $channel] + 0.15}]
}
for {set column 0} {$column <= 12} {incr column} {
    set x [expr {[cap_x $column] - 2.72}]
    rect m5 [expr {$x - 0.15}] [channel_y 5] [expr {$x + 0.15}] [channel_y 7]
}

# Columns 5 and 6 hold Cf over Cz, so channel 6 gets a shield there too
rect m5 [expr {[cap_x 5] - 2.72}] [expr {[channel_y 6] - 0.15}] [expr {[cap_x 6] + 2.72}] [expr {[channel_y 6] + 0.15}]

place sg13g2::cap_cmim cap_unit [cap_x 0] [cap_y 0] w 3.035 l 3.035
set cap_cell [instance list celldef cap_unit]
for {set line -1} {$line <= 12} {incr line} {
    for {set column -1} {$column <= 12} {incr column} {
        if {$line == 0 && $column == 0} continue
        box [um [expr {[cap_x $column] - 2.12}]] [um [expr {[cap_y $line] - 2.12}]] \
            [um [expr {[cap_x $column] - 2.12}]] [um [expr {[cap_y $line] - 2.12}]]
        getcell $cap_cell
        select clear
    }
}

# Bottom plates: Via4 in the plate margin facing the unit's channel, a stub to the channel's track.
# IN runs a layer down, on Metal3 under a VSSA Metal4 strip, so that it sees no Cz plate beside it.
set channel_span {}
for {set line 0} {$line < 12} {incr line} {
    for {set column 0} {$column < 12} {incr column} {
        set type [cap_type $line $column]
        if {$type eq "D"} continue
        set net [dict get $bottom_net $type]
        set x [cap_x $column]
        set y [cap_y $line]
        if {[dict get $channel_net $line] eq $net} {
            set channel $line
            set via_y [expr {$y - 1.82}]
        } else {
            set channel [expr {$line + 1}]
            set via_y [expr {$y + 1.82}]
        }
        set track_y [channel_track_y $channel]
        rect via4 [expr {$x - 0.35}] [expr {$via_y - 0.15}] [expr {$x + 0.35}] [expr {$via_y + 0.15}]
        set layer m4
        if {$net eq "IN"} {
            rect m4 [expr {$x - 0.4}] [expr {$via_y - 0.2}] [expr {$x + 0.4}] [expr {$via_y + 0.2}]
            pad via3 $x $via_y 0.1
            set layer m3
        }
        rect $layer [expr {$x - 0.4}] [expr {min($via_y, $track_y) - 0.2}] [expr {$x + 0.4}] [expr {max($via_y, $track_y) + 0.2}]
        dict lappend channel_span $channel $x
    }
}

# Channel tracks end on the Metal3 trunks at the right (VZ, OUT) or at the IN port on the left
set in_x [expr {[cap_x -1] - 4.9}]
dict for {channel xs} $channel_span {
    set net [dict get $channel_net $channel]
    set y [channel_track_y $channel]
    set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.4}]
    set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.4}]
    switch $net {
        IN {
            rect m3 [expr {$in_x - 0.4}] [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
            rect m4 [expr {[cap_x -1] + 2.0}] [expr {$y - 0.36}] [expr {[cap_x 12] - 2.0}] [expr {$y + 0.36}]
            for {set column 0} {$column <= 12} {incr column} {
                pad via4 [expr {[cap_x $column] - 2.72}] $y 0.1
            }
        }
        VZ {
            rect m4 $x1 [expr {$y - 0.2}] [expr {$trunk_vz + 0.4}] [expr {$y + 0.2}]
            stack $trunk_vz $y 3 4
        }
        OUT {
            rect m4 $x1 [expr {$y - 0.2}] [expr {$trunk_out + 0.4}] [expr {$y + 0.2}]
            stack $trunk_out $y 3 4
        }
    }
}
rect m3 [expr {$trunk_vz - 0.15}] [track_y bottom [dict get $net_track bottom VZ]] [expr {$trunk_vz + 0.15}] [channel_y 11]
rect m3 [expr {$trunk_out - 0.15}] [track_y bottom [dict get $net_track bottom OUT]] [expr {$trunk_out + 0.15}] [channel_y 12]
stack $trunk_vz [track_y top 9] 2 3
stack $trunk_vz [track_y bottom [dict get $net_track bottom VZ]] 2 3
stack $trunk_out [track_y bottom [dict get $net_track bottom OUT]] 2 3
stack $trunk_out [track_y top [dict get $net_track top OUT]] 2 3

# Top plates: TopMetal1 strips along each run of one net in a row
for {set line 0} {$line < 12} {incr line} {
    set start 0
    for {set column 1} {$column <= 12} {incr column} {
        set here [expr {$column < 12 ? [cap_type $line $column] : "end"}]
        set first [cap_type $line $start]
        set same [expr {$here ne "end" && $here ne "D" && $first ne "D" && [dict get $top_net $here] eq [dict get $top_net $first]}]
        if {!$same} {
            if {$first ne "D"} {
                rect m6 [expr {[cap_x $start] - 1.32}] [expr {[cap_y $line] - 1.32}] \
                    [expr {[cap_x [expr {$column - 1}]] + 1.32}] [expr {[cap_y $line] + 1.32}]
            }
            set start $column
        }
    }
}

# TopMetal2 columns join the strips: MID over columns 0 and 11, VG over columns 1 and 10
foreach {column net} {0 MID 1 VG 10 VG 11 MID} {
    set lines {}
    for {set line 0} {$line < 12} {incr line} {
        set type [cap_type $line $column]
        if {$type ne "D" && [dict get $top_net $type] eq $net} {
            lappend lines $line
            pad via6 [cap_x $column] [cap_y $line] 0.95
        }
    }
    rect m7 [expr {[cap_x $column] - 1.32}] [expr {[cap_y [lindex $lines 0]] - 1.32}] \
        [expr {[cap_x $column] + 1.32}] [expr {[cap_y [lindex $lines end]] + 1.32}]
}

# Inner dummy blocks on VSSA: bottom plates merged on Metal5 into the ring's band, top plates joined
# on TopMetal1 and taken up columns 5 and 6 on TopMetal2 to the ring's top plates
foreach {x1 x2 y1 y2} [list 3 8 [expr {[cap_y 10] - 2.12}] [cap_y 12] 4 7 [expr {[cap_y 9] - 2.12}] [cap_y 10] \
        3 8 [cap_y -1] [expr {[cap_y 1] + 2.12}] 4 7 [cap_y 1] [expr {[cap_y 2] + 2.12}]] {
    rect m5 [expr {[cap_x $x1] - 2.12}] $y1 [expr {[cap_x $x2] + 2.12}] $y2
}
foreach {line first last} {11 3 8 10 3 8 9 4 7 2 4 7 1 3 8 0 3 8} {
    rect m6 [expr {[cap_x $first] - 1.32}] [expr {[cap_y $line] - 1.32}] [expr {[cap_x $last] + 1.32}] [expr {[cap_y $line] + 1.32}]
}
foreach column {5 6} {
    foreach {first last} {-1 2 9 12} {
        for {set line $first} {$line <= $last} {incr line} {
            pad via6 [cap_x $column] [cap_y $line] 0.95
        }
        rect m7 [expr {[cap_x $column] - 1.32}] [expr {[cap_y $first] - 1.32}] \
            [expr {[cap_x $column] + 1.32}] [expr {[cap_y $last] + 1.32}]
    }
}

# MID leaves at the right through a stack down to its Metal3 riser
rect m7 [cap_x 11] [expr {[cap_y 6] - 1.32}] [expr {$trunk_mid + 1.1}] [expr {[cap_y 6] + 1.32}]
stack $trunk_mid [cap_y 6] 3 7
rect m3 [expr {$trunk_mid - 0.15}] [track_y top 8] [expr {$trunk_mid + 0.15}] [cap_y 6]
stack $trunk_mid [track_y top 8] 2 3

# Dummy top plates: TopMetal1 ring over the ring units, down to the shield at the left
foreach line {-1 12} {
    rect m6 [expr {[cap_x -1] - 1.32}] [expr {[cap_y $line] - 1.32}] [expr {[cap_x 12] + 1.32}] [expr {[cap_y $line] + 1.32}]
}
foreach column {-1 12} {
    rect m6 [expr {[cap_x $column] - 1.32}] [expr {[cap_y -1] - 1.32}] [expr {[cap_x $column] + 1.32}] [expr {[cap_y 12] + 1.32}]
}
foreach line {3 8} {
    set x [expr {[cap_x -1] - 3.01}]
    rect m6 [expr {$x - 0.63}] [expr {[cap_y $line] - 0.82}] [expr {[cap_x -1] - 1.0}] [expr {[cap_y $line] + 0.82}]
    pad via5 $x [cap_y $line] 0.31
}

# Shield to VSSA: Metal3 up the left side, Metal4 across to the array's corner
rect m3 6.85 $vssa_y 7.15 [cap_y -1]
stack 7.0 $vssa_y 2 3
stack 7.0 [cap_y -1] 3 4
rect m4 7.0 [expr {[cap_y -1] - 0.2}] [expr {[cap_x -1] - 2.9}] [expr {[cap_y -1] + 0.2}]
pad via4 [expr {[cap_x -1] - 3.1}] [cap_y -1] 0.1

# PORTS
port_label IN m3 [expr {$in_x - 0.2}] [channel_y 6]
port_label MID m3 $trunk_mid 60.0
port_label VZ m3 $trunk_vz 40.0
port_label VG m2 [unit_x [lindex [dict get $ends "top VG"] 0]] [track_y top 9]
port_label OUT m3 $trunk_out 40.0
port_label SH1 m2 [unit_x [lindex [dict get $ends "bottom SH1"] 0]] [track_y bottom [dict get $net_track bottom SH1]]
port_label SH2 m2 [unit_x [lindex [dict get $ends "bottom SH2"] 0]] [track_y bottom [dict get $net_track bottom SH2]]
foreach bit {0 1 2} {
    port_label TRIM$bit m2 [expr {[dict get $gate_x $bit] + 0.5}] [dict get $line_t $bit]
}
port_label VDDA m2 75.0 $vdda_y
port_label VSSA m2 8.0 $vssa_y

gds write zp_network
quit -noprompt
