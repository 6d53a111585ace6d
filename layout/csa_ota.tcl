load csa_ota

# HELPERS
# Proc names must not shadow Tcl or Magic commands (string, drop), because the kit's generators call them.

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# A transistor placed by the lower-left corner of its diffusion, gate contacts on one side
proc mos {name type x y w l nf side args} {
    global dev
    set top [expr {$side eq "top"}]
    box 0 0 0 0
    magic::gencell sg13g2::$type $name w $w l $l nf $nf topc $top botc [expr {!$top}] \
        viagate 0 conn_gates 1 doports 0 {*}$args
    if {$type eq "sg13_lv_pmos"} {
        set dx 0.31
        set dy [expr {$top ? 0.31 : 0.37}]
    } else {
        set dx 0
        set dy [expr {$top ? 0.18 : 0.37}]
    }
    select cell $name
    move to [expr {$x - $dx}]um [expr {$y - $dy}]um
    dict set dev $name [dict create x $x y $y w $w l $l nf $nf]
}

proc par {name key} {
    global dev
    return [dict get $dev $name $key]
}

# Centre of source or drain stripe j (drains are the even stripes)
proc sd {name j} {
    return [expr {[par $name x] + 0.15 + $j * ([par $name l] + 0.38)}]
}

# Centre of gate finger k
proc gate {name k} {
    return [expr {[par $name x] + 0.15 + ($k + 0.5) * ([par $name l] + 0.38)}]
}

proc right {name} {
    return [expr {[par $name x] + [par $name nf] * ([par $name l] + 0.38) + 0.3}]
}

proc top {name} {
    return [expr {[par $name y] + [par $name w]}]
}

# Via2 on the listed stripes, between y1 and y2
proc taps {name stripes y1 y2} {
    foreach j $stripes {
        set x [sd $name $j]
        rect via2 [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] $y2
    }
}

proc range {first last {step 1}} {
    set values {}
    for {set i $first} {$i <= $last} {incr i $step} {lappend values $i}
    return $values
}

# Source stripes run on Metal1 down to a rail below the device
proc strap {name stripes y} {
    foreach j $stripes {
        set x [sd $name $j]
        set reach [expr {min(0.5, [par $name w] - 0.07)}]
        rect m1 [expr {$x - 0.15}] $y [expr {$x + 0.15}] [expr {[par $name y] + $reach}]
    }
}

# Stacked via with landing pads, from Metal1 (1) up to Metal5 (5) at most
proc stack {x y from to} {
    set names {{} m1 m2 m3 m4 m5}
    set vias {{} via1 via2 via3 via4}
    for {set level [expr {$from + 1}]} {$level <= $to} {incr level} {
        rect [lindex $names $level] [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    }
    for {set level $from} {$level < $to} {incr level} {
        rect [lindex $vias $level] [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
}

# Via stack on a gate strap, landing clear of the source and drain stripes
proc gatevia {name x side to} {
    if {$side eq "top"} {
        set y [expr {[top $name] + 0.55}]
        rect m1 [expr {$x - 0.2}] [expr {[top $name] + 0.14}] [expr {$x + 0.2}] [expr {$y + 0.25}]
    } else {
        set y [expr {[par $name y] - 0.55}]
        rect m1 [expr {$x - 0.2}] [expr {$y - 0.25}] [expr {$x + 0.2}] [expr {[par $name y] - 0.14}]
    }
    stack $x $y 1 $to
    return $y
}

# Substrate and well ties; contacts stop short of the strip ends
proc ntap {x1 y1 x2 y2} {
    rect nsd $x1 $y1 $x2 $y2
    rect m1 $x1 $y1 $x2 $y2
    rect nsc [expr {$x1 + 0.15}] $y1 [expr {$x2 - 0.15}] $y2
}

proc ptap {x1 y1 x2 y2} {
    rect psd $x1 $y1 $x2 $y2
    rect m1 $x1 $y1 $x2 $y2
    rect psc [expr {$x1 + 0.15}] $y1 [expr {$x2 - 0.15}] $y2
}

# INPUT PAIR
# M2 (INN) sits between the halves of M1 (INP) in one n-well on TAIL, dummies at both ends
set pairy 2.0
mos dl sg13_lv_pmos 8.91 $pairy 10 0.75 2 top
mos m1a sg13_lv_pmos 12.07 $pairy 10 0.75 16 top
mos m2 sg13_lv_pmos 31.05 $pairy 10 0.3 20 bottom
mos m1b sg13_lv_pmos 45.55 $pairy 10 0.75 16 top
mos dr sg13_lv_pmos 64.53 $pairy 10 0.75 2 top
rect nwell 8.6 1.69 67.4 13.75

rect m3 8.91 2.5 67.09 4.9
rect m3 8.91 5.5 67.09 7.9
rect m3 8.91 8.5 67.09 11.5
foreach half {m1a m1b} {
    taps $half [range 0 16 2] 5.5 7.9
    taps $half [range 1 15 2] 8.5 11.5
}
taps m2 [range 0 20 2] 2.5 4.9
taps m2 [range 1 19 2] 8.5 11.5
foreach dummy {dl dr} {
    taps $dummy {0 1 2} 8.5 11.5
    rect m1 [sd $dummy 0] 12.14 [sd $dummy 2] 13.1
}

ntap 8.91 13.1 67.09 13.4
stack 38 13.25 1 3
rect m3 37 8.5 39 14.5

# INP across the top of M2, out to the left edge
rect m1 [sd m1a 16] 12.14 [sd m1b 0] 12.30
set y [gatevia m1a [gate m1a 0] top 2]
rect m2 [expr {[gate m1a 0] - 0.2}] $y [expr {[gate m1a 0] + 0.2}] 14.1
rect m2 0 13.7 [expr {[gate m1a 0] + 0.2}] 14.1

# INN straight down to the bottom edge
rect m1 37.5 0 38.5 1.86

# TAIL
mos mt sg13_lv_pmos 27.65 16.7 2.1 0.3 30 top
rect nwell 27.3 15.55 48.7 19.2
ntap 27.65 15.85 48.35 16.15
strap mt [range 1 29 2] 15.85
rect m3 27.65 17.0 48.35 18.5
taps mt [range 0 30 2] 17.0 18.5
rect m3 37 14.5 39 17.0
set y [gatevia mt [gate mt 29] top 3]
rect m3 [expr {[gate mt 29] - 0.2}] [expr {$y - 0.2}] 76 [expr {$y + 0.4}]

# FOLDING SINKS
# Five rows of fourteen fingers on a common gate; drains alternate FX and FO in pairs (ABBA),
# and every other row starts with the other device. Dummies at the row ends are all VSSA.
set sinky {21.0 30.5 40.0 49.5 59.0}
foreach rail $sinky row {0 1 2 3 4} {
    set y [expr {$rail + 0.8}]
    mos mnl$row sg13_lv_nmos 1.91 $y 8 4 1 bottom
    mos mn$row sg13_lv_nmos 7.19 $y 8 4 14 top
    mos mnr$row sg13_lv_nmos 69.41 $y 8 4 1 bottom
    ptap 1.91 $rail 75.2 [expr {$rail + 0.3}]
    foreach dummy "mnl$row mnr$row" {
        rect m1 [par $dummy x] $rail [right $dummy] [expr {$y + 0.5}]
    }
    strap mn$row [range 1 13 2] $rail
    if {$row % 2} {set fx {2 6 10 14}; set fo {0 4 8 12}} else {set fx {0 4 8 12}; set fo {2 6 10 14}}
    rect m3 7.19 [expr {$y + 0.5}] 68.81 [expr {$y + 3.5}]
    rect m3 7.19 [expr {$y + 4.5}] 68.81 [expr {$y + 7.5}]
    taps mn$row $fx [expr {$y + 0.5}] [expr {$y + 3.5}]
    taps mn$row $fo [expr {$y + 4.5}] [expr {$y + 7.5}]
    rect m1 0.3 [expr {$y + 8.14}] [sd mn$row 0] [expr {$y + 8.30}]
    rect m1 0.3 [expr {$y + 8.0}] 0.7 [expr {$y + 8.44}]
    rect via1 0.4 [expr {$y + 8.12}] 0.6 [expr {$y + 8.32}]
    stack 30 [expr {$y + 2.0}] 3 4
    stack 46 [expr {$y + 6.0}] 3 4
}
rect m1 74.5 [lindex $sinky 0] 75.2 68.8
rect m2 0.3 [expr {[lindex $sinky 0] + 8.8}] 0.7 [expr {[lindex $sinky end] + 9.44}]

# FX and FO up from the pair
stack 30 6.7 3 4
stack 46 3.7 3 4
rect m4 29.4 6.0 30.6 73.8
rect m4 45.4 3.0 46.6 73.8

# CASCODES
ptap 1.91 68.5 75.2 68.8
mos mc1 sg13_lv_nmos 24.66 69.3 10 1 8 top
mos mc2 sg13_lv_nmos 40.0 69.3 10 1 8 top
rect m3 24.66 69.8 36.0 73.8
rect m3 24.66 74.8 36.0 78.8
rect m3 40.0 69.8 51.34 73.8
rect m3 40.0 74.8 51.34 78.8
foreach cascode {mc1 mc2} {
    taps $cascode {1 3 5 7} 69.8 73.8
    taps $cascode {0 2 4 6 8} 74.8 78.8
}
stack 30 71.8 3 4
stack 46 71.8 3 4

# CASCODE MIRROR
mos mp3 sg13_lv_pmos 19.5 83.1 10 0.5 20 top
mos mp4 sg13_lv_pmos 38.6 83.1 10 0.5 20 top
rect m3 19.5 83.5 37.4 87.5
rect m3 19.5 88.5 37.4 92.7
rect m3 38.6 83.5 56.5 87.5
rect m3 38.6 88.5 56.5 92.7
foreach mirror {mp3 mp4} {
    taps $mirror [range 0 20 2] 83.5 87.5
    taps $mirror [range 1 19 2] 88.5 92.7
}
rect m1 [sd mp3 20] 93.24 [sd mp4 0] 93.4
ntap 1.91 94.3 75.2 94.6

# MP1 and MP2 share one row of fingers: drains PX, PO, PO, PX (ABBA) on a common source
mos mp12 sg13_lv_pmos 29.57 95.1 10 1 12 top
strap mp12 [range 1 11 2] 94.3
rect m3 29.57 95.6 46.43 99.6
rect m3 29.57 100.6 46.43 104.6
taps mp12 {0 4 8 12} 95.6 99.6
taps mp12 {2 6 10} 100.6 104.6
rect nwell 1.6 82.75 75.5 105.8

# X, PX, PO and OUT between the rows
stack 30 76.8 3 4
stack 30 85.5 3 4
rect m4 29.4 74.8 30.6 105.9
gatevia mp12 30 top 4
stack 33 90.6 3 4
stack 33 97.6 3 4
rect m4 32.4 90.0 33.6 98.2
stack 43 90.6 3 4
stack 43 102.6 3 4
rect m4 42.4 90.0 43.6 103.2
stack 46 76.8 3 4
stack 46 85.5 3 4
rect m4 45.4 74.8 46.6 105.9

# CASCODE BOOSTER
mos nb1 sg13_lv_nmos 3.0 69.3 4 8 1 top
mos nb2 sg13_lv_nmos 12.5 69.3 4 8 1 top
strap nb1 {0} 68.5
strap nb2 {0} 68.5
rect m1 11.0 73.44 [expr {[sd nb1 1] + 0.15}] 73.6
rect m1 [expr {[sd nb1 1] - 0.15}] 73.2 [expr {[sd nb1 1] + 0.15}] 73.6
rect m1 [gate nb1 0] 73.44 [gate nb2 0] 73.6
rect m1 6.75 73.44 7.25 74.15
stack 7.0 73.9 1 4
stack [sd nb2 1] 71.3 2 4

mos pb1 sg13_lv_pmos 4.0 83.1 10 2 2 bottom
mos pb2 sg13_lv_pmos 11.0 83.1 10 2 2 bottom
rect m3 4.0 88.5 16.06 92.7
taps pb1 {0 2} 88.5 92.7
taps pb2 {0 2} 88.5 92.7
rect m3 5.9 83.5 7.6 87.5
taps pb1 {1} 83.5 87.5
rect m3 12.9 83.5 14.2 87.5
taps pb2 {1} 83.5 87.5

mos mbt sg13_lv_pmos 9.0 95.1 2.1 0.3 2 top
strap mbt {0 2} 94.3
stack [sd mbt 1] 96.15 2 4
stack [sd mbt 1] 90.6 3 4
rect m4 [expr {[sd mbt 1] - 0.4}] 90.4 [expr {[sd mbt 1] + 0.4}] 96.35

# BD from the diode up to PB1
stack 7.0 85.5 3 4
rect m4 6.6 73.7 7.4 85.7

# FX and FO to the booster gates, in the lane under the cascodes
stack 30 67.95 3 4
rect m3 [expr {[gate pb1 0] - 0.3}] 67.65 30.3 68.25
stack [gate pb1 0] 67.95 3 4
gatevia pb1 [gate pb1 0] bottom 4
rect m4 [expr {[gate pb1 0] - 0.4}] 67.75 [expr {[gate pb1 0] + 0.4}] 82.75
stack 46 69.05 3 4
rect m3 [expr {[gate pb2 0] - 0.3}] 68.75 46.3 69.35
stack [gate pb2 0] 69.05 3 4
gatevia pb2 [gate pb2 0] bottom 4
rect m4 [expr {[gate pb2 0] - 0.4}] 68.85 [expr {[gate pb2 0] + 0.4}] 82.75

# VBNO to PB2, the MC2 gate and on towards CB
stack [sd nb2 1] 80.6 3 4
rect m4 [expr {[sd nb2 1] - 0.4}] 71.1 [expr {[sd nb2 1] + 0.4}] 80.8
rect m3 13.2 80.35 78 80.85
stack [sd pb2 1] 80.6 3 4
stack [sd pb2 1] 85.5 3 4
rect m4 [expr {[sd pb2 1] - 0.4}] 80.4 [expr {[sd pb2 1] + 0.4}] 85.7
set y [gatevia mc2 [gate mc2 7] top 3]
rect m3 [expr {[gate mc2 7] - 0.2}] $y [expr {[gate mc2 7] + 0.2}] 80.85

# VBN2 from the MC1 gate, one lane higher
set y [gatevia mc1 [gate mc1 0] top 4]
stack [gate mc1 0] 81.55 3 4
rect m4 [expr {[gate mc1 0] - 0.4}] [expr {$y - 0.2}] [expr {[gate mc1 0] + 0.4}] 81.75
rect m3 [expr {[gate mc1 0] - 0.2}] 81.3 78 81.8

# BIAS BRANCHES NEXT TO THE CASCODES
mos mna sg13_lv_nmos 52.4 70.9 2.4 4 1 top
mos mnb2 sg13_lv_nmos 58.0 69.3 4 1 1 top
mos min sg13_lv_nmos 61.0 72.8 0.5 2 1 top viasrc 0 viadrn 0
mos mns sg13_lv_nmos 69.3 69.3 4 4 1 top
strap mna {0} 68.5
strap min {0} 68.5
strap mns {0} 68.5
rect m1 56.78 71.2 58.3 72.8
rect m1 [gate mna 0] 73.44 [gate mnb2 0] 73.6
rect m1 59.38 73.2 59.68 73.6
rect m1 59.38 73.44 60.1 74.05
stack 59.9 73.8 1 4
rect m1 [gate min 0] 73.44 64.54 73.6
rect m1 64.14 73.44 64.54 74.05
stack 64.34 73.8 1 4
rect m1 63.38 72.87 66.0 73.1
rect m1 65.6 72.75 66.0 73.15
stack 65.8 72.95 1 4

# VBN1 to MNS from the right end of the top sink row
rect m1 [sd mn4 14] 67.94 73.2 68.1
rect m1 72.8 67.8 73.2 68.24
rect via1 72.9 67.92 73.1 68.12
rect m1 72.8 73.44 73.2 73.95
rect via1 72.9 73.6 73.1 73.8
rect m2 72.8 67.8 73.2 73.95
stack [sd mns 1] 71.3 2 4
rect m4 73.43 71.1 74.23 93.85

mos mpa sg13_lv_pmos 57.2 87.1 6 8 1 top
mos mpb sg13_lv_pmos 66.5 83.1 10 0.5 1 top
rect m2 57.25 92.9 57.45 94.65
rect via1 57.25 94.35 57.45 94.55
rect m1 65.58 88.0 66.8 92.0
rect m1 67.38 93.0 67.68 93.4
rect m1 [sd mp4 20] 93.24 74.05 93.4
rect m1 73.6 93.24 74.05 93.9
stack 73.83 93.65 1 4

# START-UP SWITCHES, PMOS HALVES, AND THE BIAS MIRRORS
mos mss sg13_lv_pmos 47.5 95.1 2.5 1 2 top
mos msu sg13_lv_pmos 51.5 95.1 2.5 1 2 top
rect m1 [sd mss 2] 97.74 [sd msu 0] 97.9
set switchtop [gatevia mss 51.03 top 4]
rect m3 47.5 95.35 54.56 96.25
taps mss {0 2} 95.35 96.25
taps msu {0 2} 95.35 96.25
rect m3 48.5 96.5 50.4 97.35
taps mss {1} 96.5 97.35
rect m3 52.5 96.5 54.4 97.35
taps msu {1} 96.5 97.35
stack 48.0 95.8 3 4
stack 49.9 96.92 3 4
stack 53.9 96.92 3 4

mos mip sg13_lv_pmos 63.0 95.1 0.5 2 1 top viasrc 0 viadrn 0
mos mb0 sg13_lv_pmos 66.3 95.1 2.1 0.3 1 top
mos mb1 sg13_lv_pmos 67.9 95.1 2.1 0.3 1 top
mos mb2 sg13_lv_pmos 69.5 95.1 3.5 2 1 top
strap mip {0} 94.3
strap mb0 {0} 94.3
strap mb1 {0} 94.3
strap mb2 {0} 94.3
gatevia mip [gate mip 0] top 4
rect m1 65.38 95.17 66.0 95.53
rect m1 65.6 95.15 66.0 95.55
stack 65.8 95.35 1 4
rect m1 66.98 97.1 67.28 97.5
gatevia mb0 [gate mb0 0] top 4
stack [sd mb1 1] 96.15 2 4
rect m1 68.2 97.34 68.6 98.9
rect m1 68.2 98.74 [gate mb2 0] 98.9
gatevia mb2 [gate mb2 0] top 4
stack [sd mb2 1] 96.85 2 4

# START-UP SWITCHES, NMOS HALVES, AND THE CASCODE BIAS
ptap 1.91 106.8 75.2 107.1
mos mnb sg13_lv_nmos 30.0 107.6 8 4 2 top
mos mnbc sg13_lv_nmos 40.0 107.6 8 1 2 top
strap mnb {0 2} 106.8
rect m3 34.3 108.1 41.8 112.1
taps mnb {1} 108.1 112.1
taps mnbc {1} 108.1 112.1
rect m3 40.0 113.1 43.06 115.2
taps mnbc {0 2} 113.1 115.2
stack 42.5 114.2 3 4
gatevia mnb 36.0 top 4
gatevia mnbc 40.6 top 4

foreach {switch x} {mssn 47.5 msun 51.5 msk 55.5 msg 59.5} {
    mos $switch sg13_lv_nmos $x 107.6 10 1 2 top
}
rect m1 [sd mssn 0] 117.74 [sd msg 2] 117.9
rect m3 47.5 108.1 54.56 112.1
taps mssn {0 2} 108.1 112.1
taps msun {0 2} 108.1 112.1
rect m3 48.5 113.1 50.4 117.1
taps mssn {1} 113.1 117.1
rect m3 52.5 113.1 54.4 117.1
taps msun {1} 113.1 117.1
rect m3 55.5 108.1 58.56 112.1
taps msk {0 2} 108.1 112.1
rect m3 56.5 113.1 58.4 117.1
taps msk {1} 113.1 117.1
rect m3 59.5 108.1 62.56 112.1
taps msg {0 2} 108.1 112.1
rect m3 60.5 113.1 62.4 117.1
taps msg {1} 113.1 117.1
foreach {x y} {48.0 110.1 49.9 115.1 53.9 115.1 56.0 110.1 57.9 115.1 59.9 110.1 61.9 115.1} {
    stack $x $y 3 4
}
set switchgate [gatevia mssn 55.0 top 3]

# TIMER PULL-DOWN
ptap 1.91 118.8 75.2 119.1
mos mtd sg13_lv_nmos 2.0 119.6 0.5 40 1 top viasrc 0 viadrn 0
strap mtd {0} 118.8
rect m1 [expr {[sd mtd 1] - 0.15}] 119.67 43.4 120.03
rect m1 43.0 119.65 43.4 120.05
stack 43.2 119.85 1 3
rect m1 37.8 120.2 38.2 120.6
stack 38.0 120.4 1 4

# BIAS TRACKS
# One Metal3 track per bias net along the top; risers come up on Metal4
set track [dict create TM 121.2 TMB 122.4 VBN1D 123.6 VBN1 124.8 VBN2D 126.0 VBN2 127.2 IBIAS 128.4 GS 129.6 GT 130.8]
dict for {net y} $track {
    rect m3 0.3 [expr {$y - 0.3}] 78 [expr {$y + 0.3}]
}
proc riser {x y1 net} {
    global track
    set y2 [dict get $track $net]
    rect m4 [expr {$x - 0.3}] [expr {$y1 - 0.2}] [expr {$x + 0.3}] [expr {$y2 + 0.2}]
    stack $x $y2 3 4
}
rect m3 43.0 119.85 43.4 121.2
rect m3 54.8 $switchgate 55.2 121.2
riser 38.0 120.4 VBN1D
riser 36.0 116.15 VBN1D
riser 42.5 114.2 VBN1D
riser 40.6 116.15 VBN2D
riser 48.0 95.8 GT
riser 49.9 96.92 GS
riser 51.03 $switchtop TMB
riser 53.9 96.92 IBIAS
riser 56.0 110.1 VBN1D
riser 57.9 115.1 VBN1
riser 59.9 73.8 VBN2D
riser 61.9 115.1 VBN2
riser 64.34 73.8 TM
riser 65.8 72.95 TMB
riser [gate mb0 0] 97.75 IBIAS
riser [sd mb1 1] 96.15 VBN1D
riser [gate mb2 0] 99.15 GS
riser [sd mb2 1] 96.85 VBN2D
set y [gatevia mbt [gate mbt 1] top 4]
riser [gate mbt 1] $y GS
rect m2 0.3 68.0 0.7 125.0
rect via2 0.4 124.7 0.6 124.9

# BIAS DETECTOR
# A row above the bias tracks: nMOS on a substrate strip, pMOS in a well strip over them
ptap 3.5 132.0 75.2 132.3
mos mds sg13_lv_nmos 4.0 132.8 0.3 40 1 top viasrc 0 viadrn 0
mos mod sg13_lv_nmos 47.0 132.8 0.3 16 1 top viasrc 0 viadrn 0
mos mind sg13_lv_nmos 65.0 132.8 0.5 0.5 1 top viasrc 0 viadrn 0
strap mds {0} 132.0
strap mod {1} 132.0
strap mind {1} 132.0
rect m1 4.8 133.24 5.2 134.3

ntap 1.91 134.2 72.0 134.5
rect nwell 1.6 133.9 72.3 138.2
mos mbd sg13_lv_pmos 47.0 134.9 2.1 0.3 1 top viasrc 0 viadrn 0
mos mipd sg13_lv_pmos 50.0 134.9 0.5 0.5 1 top viasrc 0 viadrn 0
mos mpu sg13_lv_pmos 53.0 134.9 0.5 0.5 1 top viasrc 0 viadrn 0
strap mbd {0} 134.2
strap mipd {0} 134.2
strap mpu {0} 134.2

# DET on Metal3 above the pMOS, dropping to each gate and drain
rect m3 44.33 136.1 66.2 136.5
rect m1 [expr {[sd mds 1] - 0.2}] 132.72 [expr {[sd mds 1] + 0.2}] 133.06
rect via1 [expr {[sd mds 1] - 0.1}] 132.79 [expr {[sd mds 1] + 0.1}] 132.99
rect m2 [expr {[sd mds 1] - 0.2}] 132.72 [expr {[sd mds 1] + 0.2}] 136.5
rect via2 [expr {[sd mds 1] - 0.1}] 136.2 [expr {[sd mds 1] + 0.1}] 136.4
stack [sd mbd 1] 136.3 1 3
foreach device {mipd mpu} {
    set x [gate $device 0]
    rect m1 [expr {$x - 0.2}] 135.54 [expr {$x + 0.2}] 136.55
    stack $x 136.3 1 3
}
rect m1 65.4 133.44 66.2 133.85
rect via1 65.9 133.55 66.1 133.75
rect m2 65.8 133.45 66.2 136.5
rect via2 65.9 136.2 66.1 136.4

# DETB from the inverter to the MOD gate and the MIND drain
rect via1 [expr {[sd mipd 1] - 0.1}] 135.05 [expr {[sd mipd 1] + 0.1}] 135.25
rect m2 [expr {[sd mipd 1] - 0.2}] 132.85 [expr {[sd mipd 1] + 0.2}] 135.35
rect m1 [expr {[sd mipd 1] - 0.2}] 133.24 [expr {[sd mipd 1] + 0.2}] 133.7
rect via1 [expr {[sd mipd 1] - 0.1}] 133.4 [expr {[sd mipd 1] + 0.1}] 133.6
rect m2 [expr {[sd mipd 1] - 0.2}] 132.85 [expr {[sd mind 0] + 0.2}] 133.25
rect via1 [expr {[sd mind 0] - 0.1}] 132.95 [expr {[sd mind 0] + 0.1}] 133.15

# TM, IBIAS and OUT down to the core
stack [sd mpu 1] 135.15 1 3
rect m3 [expr {[sd mpu 1] - 0.2}] 134.95 64.64 135.35
rect m4 64.04 121.0 64.64 135.35
stack 64.34 135.15 3 4
set x [gate mbd 0]
rect m1 [expr {$x - 0.2}] 137.14 [expr {$x + 0.2}] 137.95
stack $x 137.7 1 3
rect m3 [expr {$x - 0.2}] 137.5 54.1 137.9
rect m4 53.6 128.2 54.2 137.9
stack 53.9 137.7 3 4
rect m4 45.7 105.7 46.3 133.15
rect m1 45.8 132.75 [expr {[sd mod 0] + 0.13}] 133.06
rect m1 45.8 132.75 46.2 133.15
stack 46.0 132.95 1 4

# SUPPLIES
rect m4 1.0 0 2.4 138.5
rect m4 75.0 1.6 76.0 138.5
stack 2.1 134.35 1 4
stack 74.85 132.15 1 4
rect m4 1.0 0 113.5 1.0
stack 2.1 94.45 1 4
rect via1 27.8 15.9 28.0 16.1
rect m2 1.9 15.8 28.1 16.2
stack 2.1 16.0 2 4
foreach y {45.0 106.95 118.95} {
    stack 74.85 $y 1 4
}

# COMPENSATION
proc place {type name x y args} {
    box 0 0 0 0
    magic::gencell sg13g2::$type $name {*}$args
    select cell $name
    move to ${x}um ${y}um
}
place rhigh rc 66.8 74.6 w 2 l 1.3 bar 0 guard 0 vias 0 doports 0
rect m1 66.82 76.53 68.78 77.3
stack 67.8 77.05 1 5
stack 46 77.05 4 5
rect m5 45.8 76.65 68.0 77.45
rect m1 66.82 74.1 68.78 74.83
stack 67.8 74.4 1 5
rect m5 67.3 73.8 68.6 74.9
rect via5 67.64 74.09 68.26 74.71
rect m6 67.0 73.58 81.5 75.22

# FILTER RESISTORS
# Straight segments joined by Metal1 at alternate ends; every string ends on the top row of heads
set rtop 130.0
proc chain {name x l n} {
    global rtop
    set bottom [expr {$rtop - $l - 0.86}]
    place rhigh $name [expr {$x - 0.25}] $bottom w 0.5 l $l nx $n bar 0 guard 0 vias 0 doports 0
    for {set i 0} {$i < $n - 1} {incr i} {
        set x1 [expr {$x + $i * 0.98 - 0.23}]
        set x2 [expr {$x + ($i + 1) * 0.98 + 0.23}]
        if {$i % 2} {
            rect m1 $x1 [expr {$rtop - 0.23}] $x2 [expr {$rtop - 0.07}]
        } else {
            rect m1 $x1 [expr {$bottom + 0.07}] $x2 [expr {$bottom + 0.23}]
        }
    }
}

# Head of segment i of a string starting at x, down or up on Metal2 to a track
proc head {x i net} {
    global rtop track
    set cx [expr {$x + $i * 0.98}]
    rect m1 [expr {$cx - 0.23}] [expr {$rtop - 0.23}] [expr {$cx + 0.23}] [expr {$rtop + 0.35}]
    stack $cx [expr {$rtop + 0.1}] 1 2
    set y [dict get $track $net]
    rect m2 [expr {$cx - 0.2}] [expr {min($y, $rtop) - 0.3}] [expr {$cx + 0.2}] [expr {max($y, $rtop) + 0.3}]
    rect via2 [expr {$cx - 0.1}] [expr {$y - 0.1}] [expr {$cx + 0.1}] [expr {$y + 0.1}]
}
chain rk 81.05 60.625 4
chain rg 89.41 77.25 12
chain rfs 101.69 77.125 40
head 81.05 0 VBN1D
head 81.05 3 VBN1
head 89.41 0 VBN2D
head 89.41 11 VBN2
head 101.69 0 IBIAS
head 101.69 19 GT
head 101.69 39 GS
foreach {net x} {VBN1D 81.3 VBN1 84.3 VBN2D 89.7 IBIAS 102.0 GT 121.5 GS 176.7 TM 161.7 VBN2 150.7} {
    set y [dict get $track $net]
    rect m3 77 [expr {$y - 0.3}] $x [expr {$y + 0.3}]
}

# CAPACITORS
# Top plates reach their nets through a TopMetal1 tab and a Metal5 island outside the plate
proc island {x y {from 3}} {
    rect m5 [expr {$x - 1.2}] [expr {$y - 0.4}] [expr {$x + 0.5}] [expr {$y + 0.4}]
    rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
    stack [expr {$x - 0.8}] $y $from 5
}
place cap_cmim cc 80.0 9.5 w 28.85 l 28.85 ny 4 doports 0
place cap_cmim cf 111.25 2.5 w 30 l 30 ny 4 doports 0
place cap_cmim cs 143.65 100.3 w 30 l 30 doports 0
place cap_cmim ct 143.65 83.5 w 15 l 15 doports 0
place cap_cmim cg 143.65 51.7 w 30 l 30 doports 0
place cap_cmim cb 143.65 24.1 w 25.8 l 25.8 doports 0

rect m5 75.0 10.0 80.0 12.0
stack 75.5 11.0 4 5
rect m5 112.0 0.2 114.0 3.3
stack 113.0 0.6 4 5
rect m5 142.45 85.0 143.65 125.0
rect m5 144.0 99.7 159.0 100.3
rect m5 150.0 51.1 165.0 51.7
rect m5 150.0 22.0 152.0 24.1
stack 151.0 22.6 3 5
rect m3 75.2 22.3 151.2 22.9
stack 75.5 22.6 3 4

island 116.0 130.8
rect m6 115.18 128.0 116.82 131.43
island 177.0 129.6
rect m6 174.0 128.78 177.82 130.42
island 162.0 91.6 4
rect m6 159.0 90.78 162.82 92.42
rect m4 160.9 91.4 161.5 121.4
stack 161.2 121.2 3 4
island 177.0 70.0 4
rect m6 174.0 69.18 177.82 70.82
rect m4 149.9 69.7 176.4 70.3
rect m4 149.9 69.7 150.5 127.4
stack 150.2 127.2 3 4
island 172.8 40.0 4
rect m6 169.8 39.18 173.62 40.82
rect m4 144.7 39.7 172.2 40.3
rect m4 144.7 39.7 145.3 80.8
stack 145.0 80.6 3 4
rect m3 78 80.35 145.2 80.85

# GT AND VBN2 UP THE CHANNEL
rect m3 76 19.35 77.0 19.95
stack 76.6 19.65 3 4
rect m4 76.3 19.45 76.9 131.0
stack 76.6 130.8 3 4
stack 77.7 81.55 3 4
rect m4 77.4 81.35 78.0 127.4
stack 77.7 127.2 3 4

# PORTS
proc pin {name layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    select area label
    port make
}
pin VDDA m4 1.0 137.5 2.4 138.5
pin VSSA m4 75.0 137.5 76.0 138.5
pin INP m2 0 13.7 1.0 14.1
pin INN m1 37.5 0 38.5 0.5
pin OUT m5 45.8 76.65 47.0 77.45
pin IBIAS m3 0.3 128.1 1.3 128.7

gds write csa_ota
quit -noprompt
