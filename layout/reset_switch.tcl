load reset_switch

# HELPERS

proc rect {layer x1 y1 x2 y2} {
    box [expr {min($x1, $x2)}]um [expr {min($y1, $y2)}]um [expr {max($x1, $x2)}]um [expr {max($y1, $y2)}]um
    paint $layer
}

proc hwire {layer y x1 x2 {width 0.24}} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {width 0.24}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

proc pad {layer x y width height} {
    rect $layer [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}

# One cut from metal FROM up to metal TO at (x, y). Each inner pad is 0.24 x 0.6 um for the M2.d area
# rule, and the top one only encloses its cut, so it must land on a wire. "h" lays the pads along x
# where a neighbour leaves no room above and below.
proc stack {x y from to {orient v}} {
    for {set level $from} {$level <= $to} {incr level} {
        if {$level == 1} {
            set size {0.26 0.36}
        } elseif {$level == $to} {
            set size {0.24 0.36}
        } else {
            set size {0.24 0.6}
        }
        if {$orient eq "h"} {set size [lreverse $size]}
        pad m$level $x $y {*}$size
    }
    for {set level $from} {$level < $to} {incr level} {
        pad via$level $x $y 0.2 0.2
    }
}

# Places a kit MOS with its diffusion centred on (x, y), gates along y, and notes its pitch
proc mos {name kind x y w l nf side} {
    global device
    set contact [expr {$w < 0.3 ? 0.22 : 0.19}]
    set polycontact [expr {$w < 0.16 ? 0.23 : 0.22}]
    set pitch [expr {$l + 2 * $contact}]
    set top [expr {$side ne "bot"}]
    set bottom [expr {$side ne "top"}]
    box 0 0 0 0
    magic::gencell sg13g2::sg13_lv_$kind $name w $w l $l nf $nf topc $top botc $bottom \
        viasrc 0 viadrn 0 viagate 0
    set below [expr {$bottom ? $w / 2.0 + $polycontact + 0.15 : $w / 2.0 + 0.18}]
    if {$kind eq "pmos"} {
        set below [expr {max($below, ($w < 0.3 ? 0.15 : $w / 2.0) + 0.31)}]
    }
    select cell $name
    set width [expr {[lindex [box values] 2] - [lindex [box values] 0]}]
    move to [expr {$x - $width / 2.0}]um [expr {$y - $below}]um
    select clear
    set device($name) [list $x $y $w $nf $pitch $polycontact]
}

proc col {name index} {
    global device
    lassign $device($name) x y w nf pitch
    return [expr {$x + ($index - $nf / 2.0) * $pitch}]
}

proc gate {name index} {
    global device
    lassign $device($name) x y w nf pitch
    return [expr {$x + ($index + 0.5 - $nf / 2.0) * $pitch}]
}

proc padtop {name} {
    global device
    lassign $device($name) x y w nf pitch polycontact
    return [expr {$y + $w / 2.0 + $polycontact}]
}

proc padbot {name} {
    global device
    lassign $device($name) x y w nf pitch polycontact
    return [expr {$y - $w / 2.0 - $polycontact}]
}

proc pin {name layer x y} {
    box ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    select area label
    port make
    select clear
}

set yS 2.0
set yN 9.5
set yP 15.5
set yH 22.0

# SWITCH ROW
# S1 is one diffusion VZ B X1 A IN D IN A X1 B VZ and S2 is VZ S MID D MID S VZ, so each dummy D
# shares both IN or MID columns of its switch
mos ms1c nmos 33.0 $yS 0.5 0.13 1 top
mos s1 nmos 37.0 $yS 2 0.13 5 top
mos s2 nmos 41.0 $yS 0.5 0.13 3 top
mos ms34 nmos 45.0 $yS 1 0.13 2 top

# DRIVER AND BIAS ROW
mos mb2 nmos 32.5 $yN 1 4 1 top
mos mb4 nmos 36.8 $yN 4 1 1 top
mos mb5 nmos 39.3 $yN 0.4 1 1 top
mos mg1n nmos 43.5 $yN 0.3 4 1 top
mos mg0n nmos 47.5 $yN 1 0.13 1 top
mos mg4n nmos 49.5 $yN 0.5 0.13 1 top
mos mg2n nmos 51.5 $yN 1 0.13 1 top
mos md1n nmos 53.5 $yN 0.5 0.13 1 top
mos md0n nmos 55.5 $yN 0.5 0.13 1 top

mos mb0 pmos 29.8 $yP 4 1 1 bot
mos mb1 pmos 32.5 $yP 0.4 1 1 bot
mos mb3 pmos 36.8 $yP 4 1 1 bot
mos mg3p pmos 40.0 $yP 0.15 1.25 1 both
mos mg0p pmos 47.5 $yP 1 0.13 1 bot
mos mg4p pmos 49.5 $yP 1 0.13 1 bot
mos mg2p pmos 51.5 $yP 1 0.13 1 bot
mos md1p pmos 53.5 $yP 1 0.13 1 bot
mos md0p pmos 55.5 $yP 1 0.13 1 bot

# HOLD SWITCH ROW
mos ms5 nmos 40.0 $yH 0.5 0.13 1 bot
mos mg5n nmos 49.0 $yH 0.15 12 1 both
mos ms6 nmos 62.0 $yH 0.5 0.13 1 bot

# CAPACITORS
# The generator centres an array on the box, so each one is moved onto its corner
proc capacitor {name x y args} {
    box 0 0 0 0
    magic::gencell sg13g2::cap_cmim $name {*}$args
    select cell $name
    move to ${x}um ${y}um
    select clear
}
capacitor cvl 0 0 w 26 l 26
capacitor ch1 0 28.6 w 25.8 l 25.8 nx 2 ny 3
capacitor ch2 55.2 28.6 w 25.8 l 25.8 nx 2 ny 3

# WELL AND TIES
rect nwell 28.3 12.5 57.7 19.4
rect m1 28.4 18.4 57.6 18.9
rect nsd 28.7 18.47 57.3 18.83
rect nsc 28.8 18.57 57.2 18.73

rect m1 28.4 5.6 57.6 6.2
rect psd 28.7 5.72 57.3 6.08
rect psc 28.8 5.82 57.2 5.98

rect m1 28.4 24.2 64.0 24.8
rect psd 28.7 24.32 63.7 24.68
rect psc 28.8 24.42 63.6 24.58

vwire m2 57.3 5.9 24.5
stack 57.3 5.9 1 2
stack 57.3 24.5 1 5

# VSSA TIES OF THE DEVICES
foreach {name index} {mb4 0 mb5 0 mg4n 0 md1n 0 md0n 0} {
    vwire m1 [col $name $index] 5.9 $yN 0.26
}
foreach {name index} {mb0 1 mb1 0 mb3 0 mg0p 0 mg4p 0 md1p 0 md0p 0} {
    vwire m1 [col $name $index] $yP 18.65 0.26
}
# MG3P's source leaves sideways, clear of its unused upper gate contact
rect m1 38.6 15.42 [col mg3p 0] 15.58
vwire m1 38.73 15.5 18.65 0.26

# IN, MID AND VZ
# IN leaves S1 downwards on Metal1, away from every gate line
foreach index {2 3} {vwire m1 [col s1 $index] 0.2 $yS 0.26}
hwire m1 0.2 [col s1 2] [col s1 3] 0.4
foreach index {1 2} {vwire m1 [col s2 $index] 0.2 $yS 0.26}
hwire m1 0.2 [col s2 1] [col s2 2] 0.4

foreach index {0 5} {stack [col s1 $index] 1.5 1 3}
foreach index {0 3} {stack [col s2 $index] $yS 1 3}
rect m3 35.6 1.2 41.9 2.15
vwire m3 39.25 0 1.5 0.3

# X1
foreach index {1 4} {stack [col s1 $index] 2.6 1 2}
hwire m2 2.6 [expr {[col ms1c 0] - 0.12}] [col s1 4]
vwire m2 [col ms1c 0] $yS 2.72
stack [col ms1c 0] $yS 1 2

# RSTG TO S1 AND S2
rect m1 [expr {[gate s1 0] - 0.13}] [expr {[padtop s1] - 0.08}] [expr {[gate s1 1] + 0.13}] 4.05
rect m1 [expr {[gate s1 3] - 0.13}] [expr {[padtop s1] - 0.08}] [expr {[gate s1 4] + 0.13}] 4.05
foreach index {0 2} {vwire m1 [gate s2 $index] [padtop s2] 3.92 0.26}
foreach x [list [col s1 1] [col s1 4] [gate s2 0] [gate s2 2]] {stack $x 3.9 1 2}
hwire m2 3.9 [col s1 1] [expr {[col mg0n 1] + 0.12}]

# RSTGB TO THE DUMMIES
vwire m1 [gate s1 2] [padtop s1] 3.3 0.26
stack [gate s1 2] 3.3 1 3 h
vwire m3 [gate s1 2] 3.3 3.9
vwire m1 [gate s2 1] [padtop s2] 2.7 0.26
stack [gate s2 1] 2.7 1 3
vwire m3 [gate s2 1] 2.7 3.9
foreach x [list [gate s1 2] [gate s2 1]] {stack $x 3.9 3 4}
stack [col mg2n 1] 3.9 2 4
hwire m4 3.9 [gate s1 2] [col mg2n 1]

# CLAMP
vwire m1 [gate ms1c 0] [padtop ms1c] 4.6 0.26
stack [gate ms1c 0] 4.6 1 3
hwire m3 4.6 [gate ms1c 0] [col mg4n 1]
stack [col mg4n 1] 4.6 2 3

# VREF1T
vwire m1 [col ms1c 1] 0.2 $yS 0.26
stack [col ms1c 1] 1.8 1 4
vwire m4 [col ms1c 1] 1.8 20.0
stack [col ms1c 1] 20.0 3 4
hwire m3 20.0 [col ms1c 1] 42.35
foreach x [list [col ms5 0] 42.35] {
    stack $x 20.0 2 3
    vwire m2 $x 20.0 $yH
    stack $x $yH 1 2
}
rect m1 42.2 21.92 [col mg5n 0] 22.08

# SHUNTS
foreach index {0 1 2} {vwire m1 [col ms34 $index] 0.2 $yS 0.26}
hwire m1 [padtop ms34] [gate ms34 0] [gate ms34 1] 0.16
vwire m1 45.0 [padtop ms34] 5.2 0.26
stack 45.0 5.2 1 3
hwire m3 5.2 45.0 [col md1n 1]
stack [col md1n 1] 5.2 2 3

# INVERTERS
foreach name {mg0 mg4 mg2 md1 md0} {
    vwire m1 [gate ${name}n 0] [padtop ${name}n] [padbot ${name}p] 0.26
    stack [col ${name}n 1] $yN 1 2
    stack [col ${name}p 1] $yP 1 2
}
vwire m2 [col mg0n 1] 3.78 $yP
vwire m2 [col mg4n 1] 4.6 $yP
vwire m2 [col mg2n 1] 3.9 [padbot mg5n]
vwire m2 [col md1n 1] 5.2 20.6
vwire m2 [col md0n 1] $yN $yP

# Each gate input drops to its via on the source side, clear of the drain's Metal2
proc gatetap {name y} {
    set x [gate $name 0]
    rect m1 [expr {$x - 0.45}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    stack [expr {$x - 0.3}] $y 1 3
}

# RSTN
gatetap mg0n 12.0
gatetap md1n 12.0
stack [col md0n 1] 12.0 2 3
hwire m3 12.0 [expr {[gate mg0n 0] - 0.3}] [col md0n 1]

# RSTG
gatetap mg4n 12.6
stack [col mg0n 1] 12.6 2 3
hwire m3 12.6 [col mg0n 1] [expr {[gate mg4n 0] - 0.3}]

# RSTF
gatetap mg2n 13.2
stack [col md1n 1] 13.2 2 3
hwire m3 13.2 [expr {[gate mg2n 0] - 0.3}] [col md1n 1]
stack [col md1n 1] 20.6 2 3
hwire m3 20.6 40.6 62.6
foreach {name x} {ms5 40.6 ms6 62.6} {
    stack $x 20.6 1 3
    hwire m1 20.6 [expr {[gate $name 0] - 0.13}] $x 0.3
    vwire m1 [gate $name 0] 20.6 [padbot $name] 0.26
}

# RSTGB AT THE REPLICA
stack [col mg2n 1] [padbot mg5n] 1 2
rect m1 54.9 [expr {[padbot mg5n] - 0.08}] [expr {[col mg5n 1] + 0.13}] [expr {[padtop mg5n] + 0.08}]

# RST
rect m1 [expr {[gate md0n 0] - 0.13}] 13.1 56.6 13.36

# NSG AND NSGB
hwire m1 $yN [col mg1n 1] [col mg0n 0] 0.2
rect m1 [col mg3p 1] 15.42 41.45 15.58
stack 41.3 $yP 1 3
stack [col mg2p 0] $yP 1 3
hwire m3 $yP 41.3 [col mg2p 0]

# IBIAS
hwire m1 12.85 29.0 40.2 0.2
rect m1 [expr {[col mb0 0] - 0.13}] 12.75 29.93 [expr {[padbot mb0] + 0.08}]
vwire m1 [col mb0 0] 12.85 $yP 0.26
foreach name {mb1 mb3 mg3p} {vwire m1 [gate $name 0] 12.85 [padbot $name] 0.26}

# NBL
rect m1 34.4 9.8 [expr {[col mb2 1] + 0.13}] [expr {[padtop mb2] + 0.08}]
stack [col mb1 1] [padtop mb2] 1 2
vwire m2 [col mb1 1] [padtop mb2] $yP
stack [col mb1 1] $yP 1 2 h
hwire m2 10.6 [col mb1 1] 42.0
vwire m1 42.0 [padtop mg1n] 10.6 0.26
stack 42.0 10.6 1 2

# NBN
rect m1 37.2 11.4 [expr {[col mb4 1] + 0.13}] [expr {[padtop mb4] + 0.08}]
rect m1 37.2 11.4 39.16 11.8
vwire m1 39.03 [padtop mb5] 11.6 0.26
stack [col mb4 1] 11.4 1 2
vwire m2 [col mb4 1] 11.4 14.0
stack [col mb3 1] 14.0 1 2

# VL
foreach {name index} {mb2 0 mg2n 0} {stack [col $name $index] $yN 1 3}
stack [col mb5 1] $yN 1 3 h
rect m1 40.85 9.42 [col mg1n 0] 9.58
stack 41.0 $yN 1 3 h
hwire m3 $yN 28.6 [col mg2n 0]

# HOLDS AND THEIR PLATES
# Each top plate comes down through TopVia1 onto its own Metal5 island below the array
proc topdown {x y} {
    pad m5 $x $y 1.0 1.0
    pad m6 $x $y 1.64 1.64
    pad via5 $x $y 0.62 0.62
    stack $x $y 2 5
}
topdown [col ms5 1] 26.5
vwire m2 [col ms5 1] $yH 26.5
stack [col ms5 1] $yH 1 2
vwire m6 [col ms5 1] 26.5 30.0 1.64
topdown [col ms6 1] 26.5
vwire m2 [col ms6 1] $yH 26.5
stack [col ms6 1] $yH 1 2
vwire m6 [col ms6 1] 26.5 30.0 1.64
stack [col ms6 0] $yH 1 2
vwire m2 [col ms6 0] 19.38 $yH
hwire m2 19.5 [expr {[col ms6 0] - 0.12}] 64.0

topdown 28.6 9.6
rect m6 26.0 8.78 29.42 10.42

foreach {x1 x2} {0 54.6 55.2 109.8} {
    rect m6 [expr {$x1 + 26.0}] 41.28 [expr {$x1 + 28.6}] 42.92
    rect m5 [expr {$x1 + 26.9}] 40.0 [expr {$x1 + 27.7}] 44.0
}
rect m5 29.5 24.2 31.0 29.5
stack 30.25 24.5 1 5
rect m5 56.8 24.2 57.8 29.5
rect m5 27.0 5.4 29.1 6.4
stack 28.8 5.9 1 5

# PORTS
pin VDDA m1 28.5 18.65
pin VSSA m1 28.5 5.9
pin RST m1 56.4 13.23
pin IBIAS m1 29.1 12.85
pin VL m3 28.8 $yN
pin IN m1 [gate s1 2] 0.2
pin MID m1 [gate s2 1] 0.2
pin VZ m3 39.25 0.2
pin VG m1 [col ms34 1] 0.3
pin SH1 m1 [col ms34 0] 0.3
pin SH2 m1 [col ms34 2] 0.3
pin VREF1T m1 [col ms1c 1] 0.3
pin VREF2T m2 63.8 19.5
pin VREF1 m2 [col ms5 1] 23.5
pin VREF2 m2 [col ms6 1] 23.5

gds write reset_switch
quit -noprompt
