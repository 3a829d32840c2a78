# lengths in um, with the differential axis at y = 0, outp above it and outn mirrored below

set kit sky130::sky130_fd_pr__
set cuts {}
set made {}

proc grid {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [grid [expr {min($x1, $x2)}]]um [grid [expr {min($y1, $y2)}]]um \
        [grid [expr {max($x1, $x2)}]]um [grid [expr {max($y1, $y2)}]]um
    paint $layer
}

proc hwire {layer x1 x2 y width} {
    rect $layer $x1 [expr {$y - $width / 2.0}] $x2 [expr {$y + $width / 2.0}]
}

proc vwire {layer x y1 y2 width} {
    rect $layer [expr {$x - $width / 2.0}] $y1 [expr {$x + $width / 2.0}] $y2
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# cuts are painted last, so that no later wire paints over one
proc cut {layer x y size} {
    lappend ::cuts [list $layer $x $y $size]
}

proc stack {x y low high} {
    for {set level $low} {$level <= $high} {incr level} {
        set size [expr {$level == 5 ? 1.7 : ($level == 4 && $high == 5 ? 1.5 : 0.6)}]
        square m$level $x $y $size
    }
    for {set level $low} {$level < $high} {incr level} {
        cut [lindex {- via1 via2 via3 via4} $level] $x $y [lindex {- 0.26 0.28 0.32 1.18} $level]
    }
}

# one cell for each set of device parameters
proc device {name args} {
    if {![dict exists $::made [list $name {*}$args]]} {
        dict set ::made [list $name {*}$args] [magic::gencell_makecell $::kit$name {*}$args]
    }
    return [dict get $::made [list $name {*}$args]]
}

proc place {cell x y {orientation {}}} {
    getcell $cell {*}$orientation child 0 0 parent [grid $x]um [grid $y]um
}

proc pin {name layer x y} {
    rect $layer [expr {$x - 0.05}] [expr {$y - 0.05}] [expr {$x + 0.05}] [expr {$y + 0.05}]
    label $name c $layer
}

# mos units

# Both gate bars are drawn and joined by a bar at the left, so a gate can be taken from either end.
proc mos {model x y w l nf {options {}}} {
    place [device $model w $w l $l nf $nf {*}$options] $x $y
    if {$l > 0.5} {
        set pitch [expr {$l + 0.29}]
    } elseif {$nf == 1} {
        set pitch 0.44
    } else {
        set pitch [expr {$l + 0.33}]
    }
    set first [expr {$x - $nf * $pitch / 2.0}]
    set last [expr {$x + $nf * $pitch / 2.0}]
    set top [expr {$y + $w / 2.0}]
    set bottom [expr {$y - $w / 2.0}]
    set left [expr {$first - 0.41}]
    rect m1 $left [expr {$top + 0.16}] [expr {$last + 0.115}] [expr {$top + 0.44}]
    rect m1 $left [expr {$bottom - 0.44}] [expr {$last + 0.115}] [expr {$bottom - 0.16}]
    rect m1 $left [expr {$bottom - 0.44}] [expr {$first - 0.27}] [expr {$top + 0.44}]
    return [dict create x $x y $y w $w nf $nf pitch $pitch first $first last $last \
        gate [expr {$left + 0.07}] top [expr {$top + 0.3}] bottom [expr {$bottom - 0.3}]]
}

proc stripe_via {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    cut via1 $x $y 0.26
}

# Even stripes join on the m2 bus at y + sign w/4 and odd stripes on the bus at y - sign w/4.
# A single finger gets one via on each stripe at its middle.
proc buses {device sign} {
    dict with device {}
    if {$nf == 1} {
        stripe_via $first $y
        stripe_via $last $y
        return [list $y $y]
    }
    set even [expr {$y + $sign * $w / 4.0}]
    set odd [expr {$y - $sign * $w / 4.0}]
    for {set i 0} {$i <= $nf} {incr i} {
        stripe_via [expr {$first + $i * $pitch}] [expr {$i % 2 ? $odd : $even}]
    }
    set height [expr {min(0.6, $w / 2.0 - 0.3)}]
    hwire m2 [expr {$first - 0.13}] [expr {$last + 0.13}] $even $height
    hwire m2 [expr {$first - 0.13}] [expr {$last + 0.13}] $odd $height
    return [list $even $odd]
}

proc gate_to {device end x} {
    hwire m1 $x [dict get $device gate] [dict get $device $end] 0.28
}

proc resistor {x y l {orientation {}}} {
    place [device res_high_po_0p35 l $l] $x $y $orientation
}

proc capacitor {x y size {orientation {}}} {
    place [device cap_mim_m3_1 w $size l $size] $x $y $orientation
}

# centre of a capacitor's top plate, in the cell's own orientation
proc plate {x} {
    return [expr {$x - 0.73}]
}

# bank column: tank unit across the axis, amp load unit above it, second load unit below it

set bus_on {-29.6 -30.4 -31.2}
set bus_off {-32.0 -32.8 -33.6}

proc column {x0 bit} {
    set on [expr {$x0 + 0.4}]
    set off [expr {$x0 + 1.3}]
    vwire m3 $on [lindex $::bus_on $bit] 17.5 0.4
    vwire m3 $off [lindex $::bus_off $bit] 25.5 0.4
    stack $on [lindex $::bus_on $bit] 2 3
    stack $off [lindex $::bus_off $bit] 2 3

    set switch [mos nfet_01v8 [expr {$x0 + 8.5}] 0 3 0.15 4]
    buses $switch 1
    gate_to $switch top $on
    stack $on 1.8 1 3

    foreach sign {1 -1} {
        set ra [expr {$x0 + 2.9}]
        set rl [expr {$x0 + 4.9}]
        resistor $ra [expr {$sign * 14.5}] 20
        resistor $rl [expr {$sign * 14.5}] 20
        hwire m1 $off $rl [expr {$sign * 25.5}] 0.3
        stack $off [expr {$sign * 25.5}] 1 3

        # tank plate node to its resistor and capacitor
        hwire m2 $ra [expr {$x0 + 7.54}] [expr {$sign * 0.75}] 0.6
        vwire m2 $ra [expr {$sign * 0.75}] [expr {$sign * 3.5}] 0.3
        stack $ra [expr {$sign * 3.5}] 1 2
        stack [expr {$x0 + 9.2}] [expr {$sign * 0.75}] 2 3
        vwire m3 [expr {$x0 + 9.2}] [expr {$sign * 0.75}] [expr {$sign * 2.8}] 0.6
        capacitor [expr {$x0 + 10.2}] [expr {$sign * 6.1}] 6.75
        hwire m4 [expr {$x0 + 4.25}] [expr {$x0 + 6.7}] [expr {$sign * 6.1}] 0.8
        stack [expr {$x0 + 5.0}] [expr {$sign * 6.1}] 4 5

        # load unit
        capacitor [expr {$x0 + 10.2}] [expr {$sign * 13.7}] 5.33
        hwire m4 [expr {$x0 + 4.25}] [expr {$x0 + 7.3}] [expr {$sign * 13.7}] 0.8
        stack [expr {$x0 + 5.0}] [expr {$sign * 13.7}] 4 5
        stack $rl [expr {$sign * 3.5}] 1 2
        vwire m2 $rl [expr {$sign * 3.5}] [expr {$sign * 13.7}] 0.3
        hwire m2 $rl [expr {$x0 + 6.3}] [expr {$sign * 13.7}] 0.6
        stack [expr {$x0 + 6.3}] [expr {$sign * 13.7}] 2 3
        hwire m3 [expr {$x0 + 6.0}] [expr {$x0 + 6.8}] [expr {$sign * 13.7}] 0.6
        set load [mos nfet_01v8 [expr {$x0 + 8.5}] [expr {$sign * 20.8}] 6 0.15 1]
        buses $load $sign
        gate_to $load [expr {$sign > 0 ? "bottom" : "top"}] $on
        stack $on [expr {$sign * 17.5}] 1 3
        vwire m2 [dict get $load first] [expr {$sign * 20.8}] [expr {$sign * 28.0}] 0.26
        vwire m2 [dict get $load last] [expr {$sign * 20.8}] [expr {$sign * 17.0}] 0.26
        stack [dict get $load last] [expr {$sign * 17.0}] 2 3
        vwire m3 [dict get $load last] [expr {$sign * 17.0}] [expr {$sign * 16.3}] 0.6
    }
}

proc inverter {x bit} {
    set n [mos nfet_01v8 $x -37.6 0.5 0.15 1 {viagt 100}]
    set p [mos pfet_01v8 $x -42.0 1 0.15 1 {viagb 100}]
    buses $n 1
    buses $p 1
    vwire m1 [expr {$x - 0.56}] -41.2 -38.15 0.14

    # vss and substrate tie
    vwire m1 $x -36.6 -35.0 0.3
    stack $x -35.0 1 2
    vwire m2 [dict get $n first] -37.6 -35.0 0.26

    # vdd and well tie
    vwire m2 [dict get $p first] -42.0 -44.6 0.26
    vwire m1 $x -43.3 -44.6 0.3
    stack $x -44.6 1 2

    set input [expr {$x - 2.0}]
    hwire m1 $input [expr {$x - 0.5}] -39.6 0.3
    stack $input -39.6 1 3
    vwire m3 $input [lindex $::bus_on $bit] -78.5 0.4
    stack $input [lindex $::bus_on $bit] 2 3
    pin on$bit m3 $input -78.3

    set output [expr {$x + 1.4}]
    vwire m2 [dict get $n last] -37.6 -42.0 0.26
    hwire m2 [dict get $n last] $output -39.6 0.4
    stack $output -39.6 2 3
    vwire m3 $output -39.6 [lindex $::bus_off $bit] 0.4
    stack $output [lindex $::bus_off $bit] 2 3
}

cellname create ilfd_core
load ilfd_core

# injection switches and t-network
set injp [mos nfet_01v8_lvt 5.0 4.6 4 0.15 10]
set injn [mos nfet_01v8_lvt 5.0 -4.6 4 0.15 10]
buses $injp 1
buses $injn -1
gate_to $injp top 0.0
gate_to $injn bottom 0.0
pin injp m1 0.15 [dict get $injp top]
pin injn m1 0.15 [dict get $injn bottom]
foreach sign {1 -1} {
    hwire m2 7.4 10.4 [expr {$sign * 3.6}] 0.6
    stack 10.4 [expr {$sign * 3.6}] 2 3
    hwire m2 7.4 11.7 [expr {$sign * 5.6}] 0.6
    stack 11.7 [expr {$sign * 5.6}] 2 3
    hwire m3 11.4 12.6 [expr {$sign * 5.6}] 0.6
    capacitor 22.5 [expr {$sign * 11.6}] 19.3
    rect m4 32.6 [expr {$sign * 5.6}] 35.0 [expr {$sign * 6.6}]
    stack 35.25 [expr {$sign * 6.1}] 4 5
}
vwire m3 10.4 -3.6 3.6 0.4
stack 10.4 0 3 4
hwire m4 10.4 21.7 0 0.8
vwire m4 21.7 -3.0 3.0 1.4

# common-gate feedback amplifier, source on feedin and gate on feedgate
set feed [mos nfet_01v8_lvt 39.6 21.0 4 0.15 12]
buses $feed 1
stack 42.2 22.0 2 3
vwire m3 42.2 22.0 13.7 0.4
stack 42.2 13.7 3 5
stack 36.5 20.0 2 3
vwire m3 36.5 20.0 31.5 0.4
hwire m1 [dict get $feed last] 43.2 [dict get $feed top] 0.28
stack 43.2 [dict get $feed top] 1 3
vwire m3 43.2 [dict get $feed top] 40.0 0.4
stack 43.2 40.0 3 4
hwire m4 43.2 81.0 40.0 0.8
vwire m3 35.3 -50.8 26.0 0.4
stack 35.3 26.0 1 3
vwire m1 35.3 26.0 31.3 0.3

# tank, amp and second banks
set bits {0 1 1 2 2 2 2}
for {set k 0} {$k < 7} {incr k} {
    column [expr {43.6 + 15.2 * $k}] [lindex $bits $k]
}

# fixed tank capacitor
capacitor 152.4 6.1 2
vwire m4 [plate 152.4] 6.5 9.6 0.8
stack [plate 152.4] 9.0 4 5
vwire m5 [plate 152.4] 9.0 6.1 1.7
vwire m3 153.8 6.1 -6.1 0.8
stack 153.8 -6.1 3 5

# cross-coupled pair
set np [mos nfet_01v8_lvt 163.0 3.5 4 0.15 8 {viagr 100}]
set pp [mos pfet_01v8 163.0 10.3 4 0.15 15 {viagt 100}]
set nn [mos nfet_01v8_lvt 163.0 -3.5 4 0.15 8 {viagr 100}]
set pn [mos pfet_01v8 163.0 -10.3 4 0.15 15 {viagb 100}]
foreach device [list $np $pp] { buses $device 1 }
foreach device [list $nn $pn] { buses $device -1 }
gate_to $np bottom 157.4
gate_to $pp top 157.4
gate_to $nn top 156.4
gate_to $pn bottom 156.4
stack 157.4 1.2 1 3
stack 157.4 12.6 1 3
stack 156.4 -1.2 1 3
stack 156.4 -12.6 1 3
hwire m2 156.4 161.08 4.5 0.6
hwire m2 156.4 159.4 9.3 0.6
hwire m2 157.4 161.08 -4.5 0.6
hwire m2 157.4 159.4 -9.3 0.6
stack 156.4 4.5 2 3
stack 156.4 9.3 2 3
stack 157.4 -4.5 2 3
stack 157.4 -9.3 2 3
vwire m3 156.4 -12.6 9.3 0.4
vwire m3 157.4 -9.3 12.6 0.4
stack 156.4 6.1 3 5
stack 157.4 -6.1 3 5
foreach sign {1 -1} {
    hwire m2 164.92 169.2 [expr {$sign * 2.5}] 0.6
    stack 169.2 [expr {$sign * 2.5}] 2 3
    hwire m1 165.4 173.6 [expr {$sign * 3.5}] 0.3
    stack 173.6 [expr {$sign * 3.5}] 1 3
    hwire m2 166.6 170.8 [expr {$sign * 11.3}] 0.6
    stack 170.8 [expr {$sign * 11.3}] 2 3
    hwire m1 166.0 172.0 [expr {$sign * 13.13}] 0.3
    stack 172.0 [expr {$sign * 13.13}] 1 3
}
vwire m3 169.2 2.5 -13.7 1.0
stack 169.2 -13.7 3 5
vwire m3 170.8 -11.3 13.7 1.0
stack 170.8 13.7 3 5
vwire m3 172.0 49.2 -44.6 0.4
stack 172.0 -44.6 2 3

# m5 bands over the banks
hwire m5 34.4 173.2 6.1 1.7
hwire m5 34.4 173.2 -6.1 1.7
hwire m5 41.3 171.6 13.7 1.7
hwire m5 41.3 170.0 -13.7 1.7
vwire m5 170.8 13.7 63.6 1.6
vwire m5 169.2 -13.7 -78.5 1.6
pin outp m5 172.8 6.1
pin outn m5 172.8 -6.1
pin amp m5 170.8 63.2
pin second m5 169.2 -78.1

# feedback amplifier's tail and capacitors
hwire m2 0.3 175.2 28.0 1.0
capacitor 21.0 51.0 40
vwire m4 21.7 20.0 31.5 1.4
set feedtail [mos nfet_01v8 61.0 34.6 6 1 24]
buses $feedtail 1
gate_to $feedtail bottom 35.3
hwire m2 41.5 [dict get $feedtail first] 36.1 0.6
stack 41.5 36.1 2 3
foreach x {50.0 60.0 70.0} {
    vwire m2 $x 28.0 33.1 0.6
}
capacitor 96.0 46.2 30
vwire m3 96.0 31.2 28.0 0.8
stack 96.0 28.0 2 3

# gate divider, feedgate at the top ends
resistor 116.0 55.5 11
resistor 118.0 50.0 22
foreach x {116.0 118.0} {
    vwire m1 $x 62.0 64.5 0.3
}
hwire m1 116.0 118.0 64.5 0.3
stack 117.0 64.5 1 4
hwire m4 100.0 117.0 64.5 0.8
vwire m4 100.0 60.5 64.5 0.8
stack 116.0 49.0 1 3
hwire m3 116.0 172.2 49.0 0.4
stack 118.0 38.0 1 2
vwire m2 118.0 38.0 28.0 0.6

# amp's fixed capacitor
capacitor 163.0 40.2 12.5
vwire m4 165.0 45.0 52.4 0.8
hwire m4 165.0 170.8 52.0 0.8
stack 170.8 52.0 4 5
vwire m3 160.0 34.0 28.0 0.8
stack 160.0 28.0 2 3

# sink decoupling, top plates facing the middle
foreach y {-30.6 0 30.6} {
    capacitor 190.0 $y 28.8 h
    capacitor 222.0 $y 28.8
}
vwire m4 191.0 -30.6 30.6 2.0
vwire m4 221.0 -30.6 30.6 2.0
hwire m4 191.0 221.0 0 2.0
vwire m4 174.93 -45.14 46.3 0.48
vwire m4 237.07 -45.14 46.3 0.48
hwire m4 174.69 237.31 46.0 0.6
hwire m4 173.6 174.93 28.0 0.6

# bias and logic strip
hwire m2 0.3 174.0 -28.0 1.0
for {set bit 0} {$bit < 3} {incr bit} {
    hwire m2 1.5 150.0 [lindex $bus_on $bit] 0.4
    hwire m2 1.5 150.0 [lindex $bus_off $bit] 0.4
    inverter [expr {4.0 + 5.0 * $bit}] $bit
}
hwire m2 0.3 50.0 -35.0 0.6
hwire m2 1.0 172.3 -44.6 0.6
hwire m2 0.3 176.0 -77.0 1.6
pin vdd m2 1.5 -44.6
pin vss m2 1.5 -77.0

# resistor reference, diode and its capacitor
resistor 30.0 -47.5 22 90
vwire m1 18.0 -47.5 -44.6 0.3
stack 18.0 -44.6 1 2
stack 42.0 -47.5 1 2
vwire m2 42.0 -47.5 -50.8 0.3
hwire m2 35.3 94.0 -50.8 0.4
stack 35.3 -50.8 2 3
set diode [mos nfet_01v8 48.0 -40.0 2 1 1]
buses $diode 1
hwire m1 [dict get $diode gate] [dict get $diode first] -40.0 0.3
hwire m2 45.5 [dict get $diode first] -40.0 0.4
stack 45.5 -40.0 2 3
vwire m3 45.5 -40.0 -50.8 0.4
stack 45.5 -50.8 2 3
vwire m2 [dict get $diode last] -40.0 -35.0 0.26
capacitor 64.0 -64.0 10
vwire m2 62.0 -50.8 -54.5 0.3
stack 62.0 -54.5 2 4
vwire m4 62.0 -54.5 -60.0 0.6
vwire m3 64.0 -69.0 -77.0 0.8
stack 64.0 -77.0 2 3

# tail
set tail [mos nfet_01v8 82.0 -58.0 10 1 6]
set tailref [mos nfet_01v8 106.0 -58.0 10 1 14]
buses $tail 1
buses $tailref 1
gate_to $tail bottom 74.0
stack 74.0 -63.3 1 3
vwire m3 74.0 -63.3 -78.5 0.4
pin vbn m3 74.0 -78.3
gate_to $tailref top 94.0
stack 94.0 -52.7 1 2
vwire m2 94.0 -52.7 -50.8 0.3
hwire m2 78.0 120.0 -55.5 0.6
stack 120.0 -55.5 2 4
hwire m4 120.0 192.0 -55.5 1.0
vwire m4 192.0 -55.5 -44.5 1.0
pin sink m4 192.0 -50.0
hwire m2 78.0 115.2 -60.5 0.6
vwire m2 91.5 -60.5 -77.0 1.2

# second's fixed and link capacitors
capacitor 27.0 -64.0 22.21
capacitor 48.0 -64.0 12.1
hwire m4 13.9 16.0 -64.0 0.8
stack 13.9 -64.0 4 5
hwire m4 40.2 42.0 -64.0 0.8
stack 40.2 -64.0 4 5
hwire m5 13.9 170.0 -64.0 1.7
vwire m3 27.0 -75.0 -77.0 0.8
stack 27.0 -77.0 2 3
vwire m3 48.0 -70.0 -77.0 0.8
stack 48.0 -77.0 2 3

# vss joins
vwire m3 0.5 28.0 -77.0 0.4
vwire m3 173.6 28.0 -77.0 0.4
foreach y {28.0 -28.0 -35.0 -77.0} {
    stack 0.5 $y 2 3
}
stack 173.6 28.0 2 4
foreach y {-28.0 -77.0} {
    stack 173.6 $y 2 3
}

foreach item $cuts {
    lassign $item layer x y size
    square $layer $x $y $size
}

select top cell
gds write build/ilfd_core.gds
quit -noprompt
