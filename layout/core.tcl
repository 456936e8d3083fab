# Resonator core layout

set root [file normalize [file join [file dirname [info script]] ..]]
set out [file join $root build layout]
file mkdir $out

# Set the grid and wiring sizes (um)
set trackPitch 0.6
set trackWidth 0.3
set riserPitch 0.8
set cellGap 1.0
set ringWidth 1.2
set margin 8.0
set cellSpace 2.0

proc snap {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [snap [expr {min($x1, $x2)}]] [snap [expr {min($y1, $y2)}]] \
        [snap [expr {max($x1, $x2)}]] [snap [expr {max($y1, $y2)}]]
    paint $layer
}

# List the transistors of cm_amp: name, kind, finger width, length, fingers, drain, gate, source.
# An instance maps the ports inp, inn, out and ib, and prefixes its inner nets with its own name.
set amplifierTable {
    M0 n 2.0  2.0 1 ib   ib   vss
    M5 n 2.0  2.0 1 tail ib   vss
    M1 n 2.0  1.0 1 d1   inp  tail
    M2 n 2.0  1.0 1 d2   inn  tail
    M3 p 6.0  1.0 1 d1   d1   vdd
    M4 p 6.0  1.0 1 d2   d2   vdd
    M6 p 6.0  1.0 1 out  d1   vdd
    M7 n 0.33 0.5 1 out  out  vss
}

# List the transistors of ai
set transistors(ai) {
    MN1p  n 0.33 0.5   13 p2     g1np   vss
    MP1p  p 1.41 0.5   13 p2     g1pp   vdd
    MN1n  n 0.33 0.5   13 n2     g1nn   vss
    MP1n  p 1.41 0.5   13 n2     g1pn   vdd
    MN2p  n 0.33 0.5   13 n      g2np   vss
    MP2p  p 1.41 0.5   13 n      g2pp   vdd
    MN2n  n 0.33 0.5   13 p      g2nn   vss
    MP2n  p 1.41 0.5   13 p      g2pn   vdd
    MS1np n 0.33 0.5    9 p      h1np   vss
    MX1np n 0.33 0.5    9 n      h1np   vss
    MS1pp p 1.41 0.5    9 p      h1pp   vdd
    MX1pp p 1.41 0.5    9 n      h1pp   vdd
    MS1nn n 0.33 0.5    9 n      h1nn   vss
    MX1nn n 0.33 0.5    9 p      h1nn   vss
    MS1pn p 1.41 0.5    9 n      h1pn   vdd
    MX1pn p 1.41 0.5    9 p      h1pn   vdd
    MS2np n 0.33 0.5    9 p2     h2np   vss
    MX2np n 0.33 0.5    9 n2     h2np   vss
    MS2pp p 1.41 0.5    9 p2     h2pp   vdd
    MX2pp p 1.41 0.5    9 n2     h2pp   vdd
    MS2nn n 0.33 0.5    9 n2     h2nn   vss
    MX2nn n 0.33 0.5    9 p2     h2nn   vss
    MS2pn p 1.41 0.5    9 n2     h2pn   vdd
    MX2pn p 1.41 0.5    9 p2     h2pn   vdd
    MQ1np n 0.69 0.5    1 n      q1np   vss
    MQ1pp p 2.09 0.5    1 n      q1pp   vdd
    MQ1nn n 0.69 0.5    1 p      q1nn   vss
    MQ1pn p 2.09 0.5    1 p      q1pn   vdd
    MQ2np n 0.69 0.5    1 n2     q2np   vss
    MQ2pp p 2.09 0.5    1 n2     q2pp   vdd
    MQ2nn n 0.69 0.5    1 p2     q2nn   vss
    MQ2pn p 2.09 0.5    1 p2     q2pn   vdd
}
set amplifiers(ai) {
    A1 {inp sense1 inn vref out ctl1 ib icm1}
    A2 {inp sense2 inn vref out ctl2 ib icm2}
}

# Arrange the columns of the left half from the outer end to the centre. The right half is the mirror
# image: a pair joined by a colon puts its first member on the left and its partner on the
# right, and a device named alone is split over both halves (common centroid).
# Each gate's capacitor and bias resistor sit in the column of its transistors.
set columns(ai) {
    {nmos {A1M0:A2M0 A1M5:A2M5 A1M1:A2M1 A1M2:A2M2 A1M7:A2M7} pmos {A1M3:A2M3 A1M4:A2M4 A1M6:A2M6}}
    {nmos {MQ2np:MQ2nn} pmos {MQ2pp:MQ2pn} lowCaps {CQ2np:CQ2nn} highCaps {CQ2pp:CQ2pn}
     lowBars {RQ2np:RQ2nn} highBars {RQ2pp:RQ2pn}}
    {nmos {MS2np:MS2nn MX2np:MX2nn} pmos {MS2pp:MS2pn MX2pp:MX2pn} lowCaps {CH2np:CH2nn} highCaps {CH2pp:CH2pn}
     lowBars {RH2npa:RH2nna RH2npb:RH2nnb RS2pa:RS2na RS2pb:RS2nb} highBars {RH2pp:RH2pn}}
    {nmos {MN1p:MN1n} pmos {MP1p:MP1n} lowCaps {C1np:C1nn} highCaps {C1pp:C1pn}
     lowBars {R1np:R1nn} highBars {R1pp:R1pn}}
    {nmos {MN2p:MN2n} pmos {MP2p:MP2n} lowCaps {C2np:C2nn} highCaps {C2pp:C2pn}
     lowBars {R2np:R2nn} highBars {R2pp:R2pn}}
    {nmos {MS1np:MS1nn MX1np:MX1nn} pmos {MS1pp:MS1pn MX1pp:MX1pn} lowCaps {CH1np:CH1nn} highCaps {CH1pp:CH1pn}
     lowBars {RH1npa:RH1nna RH1npb:RH1nnb RS1pa:RS1na RS1pb:RS1nb} highBars {RH1pp:RH1pn}}
    {nmos {MQ1np:MQ1nn} pmos {MQ1pp:MQ1pn} lowCaps {CQ1np:CQ1nn} highCaps {CQ1pp:CQ1pn}
     lowBars {RQ1np:RQ1nn} highBars {RQ1pp:RQ1pn}}
}

# List the bias resistors: name, length, net at the end near the transistors, net at the far end.
# Long ones are two bars in series.
set resistors(ai) {
    R1np:R1nn   85   g1np:g1nn   vgn:vgn
    R1pp:R1pn   85   g1pp:g1pn   vgp:vgp
    R2np:R2nn   85   g2np:g2nn   vgn:vgn
    R2pp:R2pn   85   g2pp:g2pn   vgp:vgp
    RH1npa:RH1nna 85 h1np:h1nn rh1p:rh1n
    RH1npb:RH1nnb 85 ctl1:ctl1 rh1p:rh1n
    RH1pp:RH1pn 85   h1pp:h1pn   vgp:vgp
    RH2npa:RH2nna 85 h2np:h2nn rh2p:rh2n
    RH2npb:RH2nnb 85 ctl2:ctl2 rh2p:rh2n
    RH2pp:RH2pn 85   h2pp:h2pn   vgp:vgp
    RQ1np:RQ1nn 85   q1np:q1nn   vqn:vqn
    RQ1pp:RQ1pn 85   q1pp:q1pn   vqp:vqp
    RQ2np:RQ2nn 85   q2np:q2nn   vqn:vqn
    RQ2pp:RQ2pn 85   q2pp:q2pn   vqp:vqp
    RS1pa:RS1na 85   p:n         rs1p:rs1n
    RS1pb:RS1nb 85   sense1:sense1 rs1p:rs1n
    RS2pa:RS2na 85   p2:n2       rs2p:rs2n
    RS2pb:RS2nb 85   sense2:sense2 rs2p:rs2n
}

# List the gate capacitors: name, side, top plate net, bottom plate net
set capacitors(ai) {
    C1pp:C1pn   18 p:n   g1pp:g1pn
    C2pp:C2pn   18 p2:n2 g2pp:g2pn
    CH1pp:CH1pn 18 p:n   h1pp:h1pn
    CH2pp:CH2pn 18 p2:n2 h2pp:h2pn
    CQ1pp:CQ1pn 8  p:n   q1pp:q1pn
    CQ2pp:CQ2pn 8  p2:n2 q2pp:q2pn
    C1np:C1nn   10 p:n   g1np:g1nn
    C2np:C2nn   10 p2:n2 g2np:g2nn
    CH1np:CH1nn 10 p:n   h1np:h1nn
    CH2np:CH2nn 10 p2:n2 h2np:h2nn
    CQ1np:CQ1nn 5  p:n   q1np:q1nn
    CQ2np:CQ2nn 5  p2:n2 q2np:q2nn
}

# List the transistors of ai_bias, with dummies of each matched group's finger
set transistors(ai_bias) {
    MBN   n 0.33 0.5    7 ibf    vgn    vss
    MBC   n 0.33 0.5    2 dp     vgn    vss
    MBP   p 1.41 0.5    2 dp     vgp    vdd
    MPD   p 1.41 0.5    1 vgp    vgp    vdd
    MX    n 0.33 0.5    1 vgp    vx     vss
    MT1   n 0.33 0.5    2 vt     vgn    vss
    MT2   p 1.41 0.5    2 vt     vt     vdd
    MTA1  p 1.41 0.5    2 icma1  vt     vdd
    MTA2  p 1.41 0.5    2 icma2  vt     vdd
    MTB1  p 1.41 0.5    2 icmb1  vt     vdd
    MTB2  p 1.41 0.5    2 icmb2  vt     vdd
    MTN   p 1.41 0.5    2 icmn   vt     vdd
    MTP   p 1.41 0.5    2 icmp   vt     vdd
    MQN   n 4.0  0.5    4 ibq    ibq    vss
    MQC   n 4.0  0.5    4 vqp    ibq    vss
    MQP   p 6.0  0.5    8 vqp    vqp    vdd
    DN    n 0.33 0.5    1 vss    vss    vss
    DP    p 1.41 0.5    1 vdd    vdd    vdd
    DQN   n 4.0  0.5    1 vss    vss    vss
    DQP   p 6.0  0.5    1 vdd    vdd    vdd
}
set amplifiers(ai_bias) {
    AN {inp ibf inn vref out vgn ib icmn}
    AP {inp vref inn dp out vx ib icmp}
}

# Arrange ai_bias as ai, XAN on the A side and XAP on the B side. Devices in braces are
# interdigitated finger by finger.
set columns(ai_bias) {
    {nmos {ANM0:APM0 ANM5:APM5 ANM1:APM1 ANM2:APM2 ANM7:APM7} pmos {ANM3:APM3 ANM4:APM4 ANM6:APM6}}
    {nmos {DQN:DQN {MQN MQC}} pmos {DQP:DQP MQP}}
    {nmos {DN:DN MT1} pmos {DP:DP MTN:MTP MTA1:MTB1 MTA2:MTB2 MT2}}
    {nmos {MX:DN DN:DN {MBN MBC}} pmos {DP:DP MPD:DP MBP} highCaps {CN:CP}
     lowBars {RR1a:RR1c RR2a:RR2c RR1b:RR1d RR2b:RR2d RSNa:RSNb RSNc:RSNd}}
}

# Split each divider resistor into four bars, so that the pair interleaves about the axis in a
# bank no taller than the space under the node tracks
set resistors(ai_bias) {
    RR1a:RR1c 135/4.0 vdd:rr1b  rr1a:rr1c
    RR2a:RR2c 135/4.0 vref:rr2b rr2a:rr2c
    RR1b:RR1d 135/4.0 rr1b:vref rr1a:rr1c
    RR2b:RR2d 135/4.0 rr2b:vss  rr2a:rr2c
    RSNa:RSNb 54/4.0  ibf:rsn2  rsn1:rsn1
    RSNc:RSNd 54/4.0  rsn2:vgn  rsn3:rsn3
}
set capacitors(ai_bias) {
    CN:CP 26 vgn:vgp ibf:dp
}

# List the bias lines in their track order at the foot of each cell: the port of ai, and the
# nets of ai_bias towards A and towards B
set biasLines {
    vgn  vgn   vgn
    vgp  vgp   vgp
    vqn  ibq   ibq
    vqp  vqp   vqp
    vref vref  vref
    icm1 icma1 icmb1
    icm2 icma2 icmb2
    vss  vss   vss
    vdd  vdd   vdd
}

# Give each cell its exits (net, channel, edge) and the nets that lead or close a channel
set exits(ai) {p KDn right n KDn right p2 KDn right n2 KDn right vss KDn right vdd KDp right}
set exits(ai_bias) {ibf KRn left}
set leading(ai) {KDn {vss p n p2 n2} KPd {vdd}}
set closing(ai) {KDp {n2 p2 n p vdd} KNd {vss}}
set leading(ai_bias) {KDn {vss} KPd {vdd}}
set closing(ai_bias) {KDp {vdd} KNd {vss}}
set shared(ai) {}
set shared(ai_bias) {}
set aiLines {}
set biasSides {}
foreach {port aNet bNet} $biasLines {
    lappend exits(ai) $port KRn right
    lappend exits(ai_bias) $aNet KRn left $bNet KRn right
    lappend aiLines $port
    lappend biasSides $aNet
    if {$bNet ne $aNet} {dict set shared(ai_bias) $bNet $aNet}
}
dict set leading(ai) KRn $aiLines
dict set leading(ai_bias) KRn [concat $biasSides ibf]

# Generate each device once
load devices
array set cellOf {}
array set cellInfo {}
proc device_cell {kind width length fingers} {
    global cellOf
    set key "$kind/$width/$length/$fingers"
    if {[info exists cellOf($key)]} {return $cellOf($key)}
    box values 0 0 0 0
    set instance "d[array size cellOf]"
    # Contact a long gate over its middle fifth only, since a strip over the whole gate comes
    # within M1.b of the source and drain pads of a narrow finger
    set contacts [expr {$length > 5 ? {polycov 20 viagate 20} : {}}]
    if {$kind eq "n"} {
        magic::gencell sg13g2::sg13_lv_nmos $instance w $width l $length nf $fingers topc 0 botc 1 {*}$contacts
    } else {
        magic::gencell sg13g2::sg13_lv_pmos $instance w $width l $length nf $fingers topc 1 botc 0 {*}$contacts
    }
    set cellOf($key) [instance list celldef $instance]
    return $cellOf($key)
}
proc resistor_cell {length} {
    global cellOf
    set key "r/$length"
    if {[info exists cellOf($key)]} {return $cellOf($key)}
    box values 0 0 0 0
    set instance "d[array size cellOf]"
    magic::gencell sg13g2::rhigh $instance w 0.5 l $length bar 0 guard 0
    set cellOf($key) [instance list celldef $instance]
    return $cellOf($key)
}
proc cap_cell {width side} {
    global cellOf
    set key "c/$width/$side"
    if {[info exists cellOf($key)]} {return $cellOf($key)}
    box values 0 0 0 0
    set instance "d[array size cellOf]"
    magic::gencell sg13g2::cap_cmim $instance w $width l $side
    set cellOf($key) [instance list celldef $instance]
    return $cellOf($key)
}

# Read a generated cell's outline and terminal offsets (single fingers have no index)
proc read_cell {cell labels} {
    load $cell
    select top cell
    set info [list bbox [box values]]
    foreach {key name} $labels {
        findlabel $name
        lappend info $key [lrange [box values] 0 1]
    }
    return $info
}

# Read a cell's tables into the device, bar and capacitor arrays
proc read_tables {name} {
    global device bar capacitor transistors amplifiers amplifierTable resistors capacitors
    array unset device
    array unset bar
    array unset capacitor
    foreach {deviceName kind width length fingers drain gate source} $transistors($name) {
        set device($deviceName) [list $kind $width $length $fingers $drain $gate $source]
    }
    foreach {instance ports} $amplifiers($name) {
        foreach {deviceName kind width length fingers drain gate source} $amplifierTable {
            set nets {}
            foreach net [list $drain $gate $source] {
                if {[dict exists $ports $net]} {
                    lappend nets [dict get $ports $net]
                } elseif {$net in {vdd vss}} {
                    lappend nets $net
                } else {
                    lappend nets [string tolower $instance]$net
                }
            }
            set device($instance$deviceName) [concat $kind $width $length $fingers $nets]
        }
    }
    foreach {names length near far} $resistors($name) {
        foreach barName [split $names :] n [split $near :] f [split $far :] {
            set bar($barName) [list [expr $length] $n $f]
        }
    }
    foreach {names side top bottom} $capacitors($name) {
        foreach capName [split $names :] t [split $top :] b [split $bottom :] {
            set capacitor($capName) [list $side $t $b]
        }
    }
}

# Split a column's entries into its left and right halves, each from the outer end inwards
proc halves {entries kind} {
    global device
    set left {}
    set right {}
    foreach entry $entries {
        set pair [split $entry :]
        if {[llength $entry] > 1} {
            # Deal the fingers of the group out in turn, half of each device to each side
            set most 0
            foreach name $entry {
                set fingers [lindex $device($name) 3]
                set share($name) [list [expr {($fingers + 1) / 2}] [expr {$fingers / 2}]]
                set most [expr {max($most, ($fingers + 1) / 2)}]
            }
            for {set i 0} {$i < $most} {incr i} {
                foreach name $entry {
                    lassign $share($name) outer inner
                    if {$i < $outer} {lappend left [list $name 1]}
                    if {$i < $inner} {lappend right [list $name 1]}
                }
            }
        } elseif {[llength $pair] == 2} {
            lassign $pair first second
            set count [expr {$kind eq "mos" ? [lindex $device($first) 3] : 1}]
            lappend left [list $first $count]
            lappend right [list $second $count]
        } else {
            set fingers [lindex $device($entry) 3]
            set outer [expr {($fingers + 1) / 2}]
            lappend left [list $entry $outer]
            lappend right [list $entry [expr {$fingers - $outer}]]
        }
    }
    return [list $left $right]
}

proc cell_width {key} {
    global cellInfo
    lassign [dict get $cellInfo($key) bbox] llx lly urx ury
    return [expr {$urx - $llx}]
}
proc mos_key {piece} {
    global device
    lassign $piece name fingers
    lassign $device($name) kind width length
    return $kind/$width/$length/$fingers
}

# Measure the parts of each column
set barPitch 2.5
set capGap 1.0
proc part_width {column part} {
    global capacitor barPitch cellGap capGap
    set total 0
    foreach piece [dict get $column $part] {
        switch $part {
            nmos - pmos {set total [expr {$total + [cell_width [mos_key $piece]] + $cellGap}]}
            lowCaps - highCaps {
                set total [expr {$total + [lindex $capacitor([lindex $piece 0]) 0] + 1.2 + $capGap}]
            }
            default {set total [expr {$total + $barPitch}]}
        }
    }
    return $total
}

# Place the pieces of one part of a column centred on xCentre, recording their terminals.
# Each terminal is: net x y channel layer direction wire-width
proc place {cell x y flip} {
    box values [snap $x] [snap $y] [snap $x] [snap $y]
    getcell $cell
    if {$flip} {sideways}
}

proc place_mos {pieces xCentre flip yCentre sdChannel gateChannel draw} {
    global device cellOf cellInfo cellGap terminals
    set total 0
    foreach piece $pieces {set total [expr {$total + [cell_width [mos_key $piece]] + $cellGap}]}
    set x [expr {$xCentre - ($total - $cellGap) / 2.0}]
    foreach piece $pieces {
        lassign $piece name fingers
        lassign $device($name) kind width length count drain gate source
        set key [mos_key $piece]
        set info $cellInfo($key)
        lassign [dict get $info bbox] llx lly urx ury
        if {$draw} {place $cellOf($key) $x [expr {$yCentre + $lly}] $flip}
        set centre [expr {$x + ($urx - $llx) / 2.0}]
        set middle [expr {($llx + $urx) / 2.0}]
        set sign [expr {$flip ? -1 : 1}]
        lassign [dict get $info D0] xd yd
        lassign [dict get $info G0] xg yg
        set pitch [expr {[lindex [dict get $info S1] 0] - $xd}]
        set direction [expr {$kind eq "n" ? 1 : -1}]
        for {set i 0} {$i <= $fingers} {incr i} {
            set net [expr {$i % 2 ? $source : $drain}]
            set xc [expr {$centre + $sign * ($xd + $i * $pitch - $middle)}]
            lappend terminals [list $net $xc [expr {$yCentre + $yd}] $sdChannel metal2 $direction 0.2]
            # Lengthen the Metal1 of a narrow finger away from its gate contacts, for the M1.d area rule
            if {$draw && $width < 0.56} {
                rect metal1 [expr {$xc - 0.15}] [expr {$yCentre + $yd - $direction * 0.1}] [expr {$xc + 0.15}] [expr {$yCentre + $yd + $direction * 0.4}]
            }
        }
        # Strap the gate pads beyond the row, then leave the strap by one drop
        set yPad [expr {$yCentre + $yg}]
        set yStrap [expr {$yPad - $direction * 0.6}]
        set xFirst [expr {$centre + $sign * ($xg - $middle)}]
        set xLast [expr {$centre + $sign * ($xg + ($fingers - 1) * $pitch - $middle)}]
        if {$draw} {
            for {set i 0} {$i < $fingers} {incr i} {
                set xc [expr {$centre + $sign * ($xg + $i * $pitch - $middle)}]
                rect metal2 [expr {$xc - 0.15}] $yPad [expr {$xc + 0.15}] $yStrap
            }
            rect metal2 [expr {min($xFirst, $xLast) - 0.15}] [expr {$yStrap - 0.15}] [expr {max($xFirst, $xLast) + 0.15}] [expr {$yStrap + 0.15}]
        }
        set xMiddle [expr {$centre + $sign * ($xg + ($fingers / 2) * $pitch - $middle)}]
        lappend terminals [list $gate $xMiddle $yStrap $gateChannel metal2 [expr {-$direction}] 0.3]
        set x [expr {$x + $urx - $llx + $cellGap}]
    }
}

# Find a row's extent below and above its centre line
proc row_extent {kind} {
    global allColumns cellInfo
    set below 0
    set above 0
    foreach column $allColumns {
        foreach piece [dict get $column $kind] {
            lassign [dict get $cellInfo([mos_key $piece]) bbox] llx lly urx ury
            set below [expr {max($below, -$lly)}]
            set above [expr {max($above, $ury)}]
        }
    }
    return [list $below $above]
}

# Place a capacitor with its bottom plate tab and its top plate landing each beside an edge
# (below it, or above it where the flag is set), mirrored left to right where flip is set
proc cap_drops {cell x y width height flip tabUp landingUp {turn 0}} {
    box values [snap $x] [snap $y] [snap $x] [snap $y]
    getcell $cell
    if {$turn} {clockwise 90}
    set mirror [expr {$flip ? -1 : 1}]
    set origin [expr {$flip ? $x + $width : $x}]
    set landing [expr {$flip ? $x : $x + $width}]
    set edge [expr {$tabUp ? $y + $height : $y}]
    set sign [expr {$tabUp ? -1 : 1}]
    rect metal5 [expr {$origin + $mirror * 0.6}] [expr {$edge - $sign * 2.0}] [expr {$origin + $mirror * 1.6}] [expr {$edge + $sign * 0.1}]
    rect via4 [expr {$origin + $mirror * 1.0}] [expr {$edge - $sign * 1.8}] [expr {$origin + $mirror * 1.2}] [expr {$edge - $sign * 1.6}]
    set edge [expr {$landingUp ? $y + $height : $y}]
    set sign [expr {$landingUp ? -1 : 1}]
    rect metal6 [expr {$landing - $mirror * 2.6}] [expr {$edge - $sign * 3.0}] [expr {$landing - $mirror * 0.6}] [expr {$edge + $sign * 2.0}]
    rect metal5 [expr {$landing - $mirror * 2.05}] [expr {$edge - $sign * 3.4}] [expr {$landing - $mirror * 1.15}] [expr {$edge - $sign * 1.65}]
    rect via5 [expr {$landing - $mirror * 2.05}] [expr {$edge - $sign * 2.55}] [expr {$landing - $mirror * 1.15}] [expr {$edge - $sign * 1.65}]
    rect via4 [expr {$landing - $mirror * 1.7}] [expr {$edge - $sign * 3.3}] [expr {$landing - $mirror * 1.5}] [expr {$edge - $sign * 3.1}]
}

proc place_caps {pieces xCentre flip y tabUp bottomChannel topChannel draw} {
    global capacitor cellOf capGap terminals
    set total 0
    foreach piece $pieces {set total [expr {$total + [lindex $capacitor([lindex $piece 0]) 0] + 1.2 + $capGap}]}
    set x [expr {$xCentre - ($total - $capGap) / 2.0}]
    foreach piece $pieces {
        lassign $capacitor([lindex $piece 0]) side top bottom
        set size [expr {$side + 1.2}]
        set landingUp [expr {!$tabUp}]
        if {$draw} {cap_drops $cellOf(c/$side/$side) $x $y $size $size $flip $tabUp $landingUp}
        set tabX [expr {$flip ? $x + $size - 1.1 : $x + 1.1}]
        set landingX [expr {$flip ? $x + 1.6 : $x + $size - 1.6}]
        set tabY [expr {$tabUp ? $y + $size + 1.7 : $y - 1.7}]
        set landingY [expr {$landingUp ? $y + $size + 3.2 : $y - 3.2}]
        lappend terminals [list $bottom $tabX $tabY $bottomChannel metal4 [expr {$tabUp ? 1 : -1}] 0.3]
        lappend terminals [list $top $landingX $landingY $topChannel metal4 [expr {$landingUp ? 1 : -1}] 0.3]
        set x [expr {$x + $size + $capGap}]
    }
}

# Place the bias resistor bars, with the end near the transistors up (low bank) or down (high bank)
proc place_bars {pieces xCentre y up nearChannel farChannel draw} {
    global bar cellOf cellInfo barPitch terminals
    set x [expr {$xCentre - [llength $pieces] * $barPitch / 2.0}]
    foreach piece $pieces {
        lassign $bar([lindex $piece 0]) length near far
        set info $cellInfo(r/$length)
        lassign [dict get $info bbox] llx lly urx ury
        set xc [expr {$x + $barPitch / 2.0}]
        set yBar [expr {$up ? $y : $y - ($ury - $lly)}]
        if {$draw} {place $cellOf(r/$length) [expr {$xc - ($urx - $llx) / 2.0}] $yBar 0}
        set yTop [expr {$yBar - $lly + [lindex [dict get $info R1] 1]}]
        set yBottom [expr {$yBar - $lly + [lindex [dict get $info R2] 1]}]
        if {$up} {
            lappend terminals [list $near $xc $yTop $nearChannel metal2 1 0.3] [list $far $xc $yBottom $farChannel metal2 -1 0.3]
        } else {
            lappend terminals [list $near $xc $yBottom $nearChannel metal2 -1 0.3] [list $far $xc $yTop $farChannel metal2 1 0.3]
        }
        set x [expr {$x + $barPitch}]
    }
}

# Tie the substrate and well strips at their ends, outside the rows
proc tie_terminals {} {
    global terminals tieLeft tieRight y
    lappend terminals [list vss $tieLeft $y(ptap) KNd metal2 -1 0.3] [list vss $tieRight $y(ptap) KNd metal2 -1 0.3]
    lappend terminals [list vdd $tieLeft $y(ntap) KPd metal2 1 0.3] [list vdd $tieRight $y(ntap) KPd metal2 1 0.3]
}

proc place_all {draw} {
    global allColumns columnWidths left y terminals
    set terminals {}
    set x $left
    foreach column $allColumns columnWidth $columnWidths {
        set xc [expr {$x + $columnWidth / 2.0}]
        set flip [dict get $column flip]
        place_mos [dict get $column nmos] $xc $flip $y(nmos) KDn KNd $draw
        place_mos [dict get $column pmos] $xc $flip $y(pmos) KDp KPd $draw
        place_caps [dict get $column lowCaps] $xc $flip $y(lowCaps) 0 KNd KDn $draw
        place_caps [dict get $column highCaps] $xc $flip $y(highCaps) 1 KPd KDp $draw
        place_bars [dict get $column lowBars] $xc $y(lowBars) 1 KNr KRn $draw
        place_bars [dict get $column highBars] $xc $y(highBars) 0 KPr KRp $draw
        set x [expr {$x + $columnWidth}]
    }
    tie_terminals
}

# Put the listed nets first or last in their channel, in the order given
proc reorder {channel first last} {
    global nets
    set middle {}
    foreach net $nets($channel) {if {$net ni $first && $net ni $last} {lappend middle $net}}
    set ordered {}
    foreach net [concat $first $middle $last] {if {$net in $nets($channel)} {lappend ordered $net}}
    set nets($channel) $ordered
}

# Give the resonator nodes a triple pitch against coupling. A net that shares another's track
# lies on the other side of the axis.
set wideNets {p n p2 n2}
proc track_net {net} {
    global shareTrack
    return [expr {[dict exists $shareTrack $net] ? [dict get $shareTrack $net] : $net}]
}
proc slots {net} {
    global wideNets
    return [expr {$net in $wideNets ? 3 : 1}]
}
proc channel_height {channel} {
    global nets trackPitch
    set count 0
    foreach net $nets($channel) {incr count [slots $net]}
    return [expr {$count * $trackPitch}]
}
proc track_y {net channel} {
    global nets base trackPitch
    set net [track_net $net]
    set offset 0.0
    foreach other $nets($channel) {
        set slots [slots $other]
        if {$other eq $net} {return [expr {$base($channel) + ($offset + $slots / 2.0) * $trackPitch}]}
        set offset [expr {$offset + $slots}]
    }
    error "net $net has no track in $channel"
}

# Find the tallest bar and capacitor of each bank
proc tallest {part} {
    global allColumns bar capacitor
    set size 0
    foreach column $allColumns {
        foreach piece [dict get $column $part] {
            set name [lindex $piece 0]
            set size [expr {max($size, [lindex [expr {[string match *Bars $part] ? $bar($name) : $capacitor($name)}] 0])}]
        }
    }
    return $size
}

# Draw the guard ring and the tap strips
proc tap_strip {x1 x2 yc diffusion contact {inset 0.2}} {
    rect $diffusion $x1 [expr {$yc - 0.5}] $x2 [expr {$yc + 0.5}]
    rect metal1 $x1 [expr {$yc - 0.3}] $x2 [expr {$yc + 0.3}]
    rect $contact [expr {$x1 + $inset}] [expr {$yc - 0.15}] [expr {$x2 - $inset}] [expr {$yc + 0.15}]
}
proc ring {x1 y1 x2 y2 half} {
    tap_strip $x1 $x2 [expr {$y1 + $half}] psd psc
    tap_strip $x1 $x2 [expr {$y2 - $half}] psd psc
    foreach x [list [expr {$x1 + $half}] [expr {$x2 - $half}]] {
        rect psd [expr {$x - 0.5}] $y1 [expr {$x + 0.5}] $y2
        rect metal1 [expr {$x - 0.3}] $y1 [expr {$x + 0.3}] $y2
        rect psc [expr {$x - 0.15}] [expr {$y1 + 0.2}] [expr {$x + 0.15}] [expr {$y2 - 0.2}]
    }
}

# Widen a net's track to cover x
proc extend {net channel x} {
    global span
    if {[info exists span($net/$channel)]} {
        lassign $span($net/$channel) low high
        set span($net/$channel) [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    } else {
        set span($net/$channel) [list $x $x]
    }
}

proc free {x low high} {
    global occupied riserPitch
    foreach segment $occupied {
        lassign $segment xs ys1 ys2
        if {abs($x - $xs) < $riserPitch && $high > $ys1 && $low < $ys2} {return 0}
    }
    return 1
}

proc edge_x {side} {
    global width
    return [expr {$side eq "left" ? 0.0 : $width}]
}

# Draw one cell from its tables: both halves of its columns, the rows and banks stacked from the
# bottom up with a channel of tracks between them, the drops, the risers and the tracks
proc draw_cell {name} {
    global columns exits leading closing shared shareTrack device bar capacitor cellOf cellInfo allColumns columnWidths \
        terminals nets base y span occupied left width height tieLeft tieRight \
        ringWidth margin riserPitch trackWidth
    read_tables $name
    set shareTrack $shared($name)

    # Build every column of both halves, left to right, as a dict of pieces and a flip flag
    set allColumns {}
    set rightColumns {}
    foreach column $columns($name) {
        set leftColumn [dict create flip 0]
        set rightColumn [dict create flip 1]
        foreach part {nmos pmos lowCaps highCaps lowBars highBars} {
            set entries [expr {[dict exists $column $part] ? [dict get $column $part] : {}}]
            lassign [halves $entries [expr {$part in {nmos pmos} ? "mos" : "other"}]] leftPieces rightPieces
            dict set leftColumn $part $leftPieces
            dict set rightColumn $part [lreverse $rightPieces]
        }
        lappend allColumns $leftColumn
        set rightColumns [linsert $rightColumns 0 $rightColumn]
    }
    set allColumns [concat $allColumns $rightColumns]

    # Generate the cells
    load devices
    foreach column $allColumns {
        foreach part {nmos pmos} {
            foreach piece [dict get $column $part] {
                device_cell {*}[split [mos_key $piece] /]
            }
        }
        foreach part {lowCaps highCaps} {
            foreach piece [dict get $column $part] {
                set side [lindex $capacitor([lindex $piece 0]) 0]
                cap_cell $side $side
            }
        }
        foreach part {lowBars highBars} {
            foreach piece [dict get $column $part] {resistor_cell [lindex $bar([lindex $piece 0]) 0]}
        }
    }
    cap_cell 3.2 3.2
    foreach key [array names cellOf] {
        if {[info exists cellInfo($key)]} {continue}
        switch -glob $key {
            r/* {set labels {R1 R1 R2 R2}}
            c/* {set labels {}}
            */1 {set labels {D0 D S1 S G0 G}}
            default {set labels {D0 D0 S1 S1 G0 G0}}
        }
        set cellInfo($key) [read_cell $cellOf($key) $labels]
    }

    # Size the columns and the cell
    set columnWidths {}
    foreach column $allColumns {
        set widest 0
        foreach part {nmos pmos lowCaps highCaps lowBars highBars} {
            set widest [expr {max($widest, [part_width $column $part])}]
        }
        lappend columnWidths [expr {$widest + 1.0}]
    }
    set left [expr {$ringWidth + $margin}]
    set width [snap [expr {[tcl::mathop::+ {*}$columnWidths] + 2 * $left}]]
    set tieLeft [expr {$left - 3.0}]
    set tieRight [expr {$width - $left + 3.0}]

    # Collect each channel's nets in a trial pass
    set channelOrder {KRn KNr KNd KDn KDp KPd KPr KRp}
    array set y {nmos 0 pmos 0 lowCaps 0 highCaps 0 lowBars 0 highBars 0 ptap 0 ntap 0}
    place_all 0
    foreach {net channel side} $exits($name) {lappend terminals [list $net [edge_x $side] 0 $channel none 0 0]}
    array unset nets
    foreach channel $channelOrder {set nets($channel) {}}
    foreach terminal $terminals {
        lassign $terminal net x yTerminal channel
        set net [track_net $net]
        if {[lsearch -exact $nets($channel) $net] < 0} {lappend nets($channel) $net}
    }

    # Put the supply next to each transistor row and the resonator nodes just beyond it, so
    # that few drops cross the nodes, and the bias lines in the same order in every cell
    foreach channel $channelOrder {
        set first [expr {[dict exists $leading($name) $channel] ? [dict get $leading($name) $channel] : {}}]
        set last [expr {[dict exists $closing($name) $channel] ? [dict get $closing($name) $channel] : {}}]
        reorder $channel $first $last
    }

    # Stack the blocks from the bottom up
    array unset base
    lassign [row_extent nmos] nmosBelow nmosAbove
    lassign [row_extent pmos] pmosBelow pmosAbove
    set level [expr {$ringWidth + 1.0}]
    set base(KRn) $level
    set level [expr {$level + [channel_height KRn] + 1.0}]
    set y(lowBars) $level
    set level [expr {$level + [tallest lowBars] + 2.0}]
    set base(KNr) $level
    set level [expr {$level + [channel_height KNr] + 0.6}]
    set base(KNd) $level
    set level [expr {$level + [channel_height KNd] + 1.0 + 3.6}]
    set y(lowCaps) $level
    set level [expr {$level + [tallest lowCaps] + 1.2 + 1.0}]
    set y(ptap) [expr {$level + 0.5}]
    set level [expr {$level + 2.0}]
    set y(nmos) [expr {$level + $nmosBelow + 1.0}]
    set level [expr {$y(nmos) + $nmosAbove + 1.0}]
    set base(KDn) $level
    set level [expr {$level + [channel_height KDn] + 0.6}]
    set base(KDp) $level
    set level [expr {$level + [channel_height KDp] + 1.0}]
    set wellBottom [expr {$level - 0.5}]
    set y(pmos) [expr {$level + $pmosBelow}]
    set level [expr {$y(pmos) + $pmosAbove + 2.0}]
    set y(ntap) [expr {$level + 0.5}]
    set wellTop [expr {$level + 1.5}]
    set level [expr {$level + 2.5}]
    set y(highCaps) $level
    set level [expr {$level + [tallest highCaps] + 1.2 + 3.6 + 1.0}]
    set base(KPd) $level
    set level [expr {$level + [channel_height KPd] + 0.6}]
    set base(KPr) $level
    set level [expr {$level + [channel_height KPr] + 1.0}]
    set y(highBars) [expr {$level + [tallest highBars]}]
    set level [expr {$y(highBars) + 2.0}]
    set base(KRp) $level
    set level [expr {$level + [channel_height KRp] + 1.0}]
    set height [snap [expr {$level + $ringWidth}]]

    # Place every block and record its terminals
    load $name
    place_all 1

    # Draw the guard ring, the substrate strip under the NMOS row and the well strip over the PMOS row
    ring 0 0 $width $height [expr {$ringWidth / 2.0}]
    tap_strip [expr {$ringWidth / 2.0}] [expr {$width - $ringWidth / 2.0}] $y(ptap) psd psc 1.0
    rect nwell [expr {$tieLeft - 1.5}] $wellBottom [expr {$tieRight + 1.5}] $wellTop
    tap_strip [expr {$tieLeft - 0.5}] [expr {$tieRight + 0.5}] $y(ntap) nsd nsc
    foreach x [list $tieLeft $tieRight] {
        foreach yc [list $y(ptap) $y(ntap)] {
            rect via1 [expr {$x - 0.1}] [expr {$yc - 0.1}] [expr {$x + 0.1}] [expr {$yc + 0.1}]
            rect metal2 [expr {$x - 0.15}] [expr {$yc - 0.25}] [expr {$x + 0.15}] [expr {$yc + 0.25}]
        }
    }

    # Draw each terminal's drop to its own track
    array unset span
    set occupied {}
    foreach terminal $terminals {
        lassign $terminal net x yTerminal channel layer direction wire
        set yTrack [track_y $net $channel]
        set half [expr {$wire / 2.0}]
        if {$layer eq "metal2"} {
            rect metal2 [expr {$x - $half}] [expr {min($yTerminal, $yTrack - 0.15)}] [expr {$x + $half}] [expr {max($yTerminal, $yTrack + 0.15)}]
            rect via2 [expr {$x - 0.1}] [expr {$yTrack - 0.1}] [expr {$x + 0.1}] [expr {$yTrack + 0.1}]
        } else {
            rect metal4 [expr {$x - $half}] [expr {min($yTerminal - 0.15, $yTrack - 0.15)}] [expr {$x + $half}] [expr {max($yTerminal + 0.15, $yTrack + 0.15)}]
            rect via3 [expr {$x - 0.1}] [expr {$yTrack - 0.1}] [expr {$x + 0.1}] [expr {$yTrack + 0.1}]
            lappend occupied [list $x [expr {min($yTerminal, $yTrack) - 0.5}] [expr {max($yTerminal, $yTrack) + 0.5}]]
        }
        extend $net $channel $x
    }
    foreach {net channel side} $exits($name) {extend $net $channel [edge_x $side]}

    # Join each net's tracks in different channels with a Metal4 riser
    set channelsOf {}
    foreach key [array names span] {
        lassign [split $key /] net channel
        dict lappend channelsOf $net $channel
    }
    foreach net [lsort [dict keys $channelsOf]] {
        set channels [dict get $channelsOf $net]
        if {[llength $channels] < 2} {continue}
        set ys {}
        set xs {}
        foreach channel $channels {
            lappend ys [track_y $net $channel]
            lassign $span($net/$channel) low high
            lappend xs [expr {($low + $high) / 2.0}]
        }
        set low [expr {[tcl::mathfunc::min {*}$ys] - 0.5}]
        set high [expr {[tcl::mathfunc::max {*}$ys] + 0.5}]
        set start [snap [expr {[tcl::mathop::+ {*}$xs] / [llength $xs]}]]
        # Search outwards from the middle of the net's tracks for a free column
        set found 0
        for {set step 0} {$step < 400 && !$found} {incr step} {
            set x [expr {$start + ($step % 2 ? -1 : 1) * (($step + 1) / 2) * $riserPitch}]
            set found [expr {$x > $ringWidth + 2.0 && $x < $width - $ringWidth - 2.0 && [free $x $low $high]}]
        }
        if {!$found} {error "no free column for the riser of $net in $name"}
        rect metal4 [expr {$x - 0.15}] [expr {$low + 0.35}] [expr {$x + 0.15}] [expr {$high - 0.35}]
        lappend occupied [list $x $low $high]
        foreach channel $channels {
            set yTrack [track_y $net $channel]
            rect via3 [expr {$x - 0.1}] [expr {$yTrack - 0.1}] [expr {$x + 0.1}] [expr {$yTrack + 0.1}]
            extend $net $channel $x
        }
    }

    # Draw the tracks
    foreach key [array names span] {
        lassign [split $key /] net channel
        lassign $span($key) low high
        if {$high - $low < 1.0} {set high [expr {$low + 1.0}]}
        set yTrack [track_y $net $channel]
        set half [expr {$trackWidth / 2.0}]
        rect metal3 [expr {$low - 0.15}] [expr {$yTrack - $half}] [expr {$high + 0.15}] [expr {$yTrack + $half}]
    }
    puts "$name: [format %.1f $width] x [format %.1f $height] um, [llength $terminals] terminals"
    foreach channel $channelOrder {puts "  $channel: $nets($channel)"}
}

# Draw ai_bias and keep its size and bias tracks, then ai, whose tracks the core reads
draw_cell ai_bias
set biasWidth $width
set biasHeight $height
foreach {port aNet bNet} $biasLines {set biasTrack($aNet) [track_y $aNet KRn]}
set biasTrack(ibf) [track_y ibf KRn]
draw_cell ai

# Place ai A, ai_bias on the axis and ai B mirrored about it
load core
set biasLeft [expr {$width + $cellSpace}]
set bLeft [expr {$biasLeft + $biasWidth + $cellSpace}]
set axis [expr {($width + $bLeft) / 2.0}]
box values 0 0 0 0
getcell ai
box values [snap $biasLeft] 0 [snap $biasLeft] 0
getcell ai_bias
box values [snap $bLeft] 0 [snap $bLeft] 0
getcell ai
sideways

# Check that ai_bias stays under the node tracks that cross the gap
if {$biasHeight > $base(KDn) - 0.5} {
    error "ai_bias is [format %.1f $biasHeight] um tall and meets the node tracks at [format %.1f $base(KDn)] um"
}

# Run the bias lines straight across to A and to B
foreach {port aNet bNet} $biasLines {
    set yTrack [track_y $port KRn]
    if {abs($yTrack - $biasTrack($aNet)) > 0.001} {error "the $port tracks of ai and ai_bias differ"}
    rect metal3 [expr {$width - 1.0}] [expr {$yTrack - 0.15}] [expr {$biasLeft + 1.0}] [expr {$yTrack + 0.15}]
    rect metal3 [expr {$biasLeft + $biasWidth - 1.0}] [expr {$yTrack - 0.15}] [expr {$bLeft + 1.0}] [expr {$yTrack + 0.15}]
}

# Draw one C12 above its node tracks, the top plate landing towards A and the bottom plate tab
# towards B. The cell is turned, so that its width runs up the page.
proc coupling_cap {net capWidth x} {
    global cellOf couplingY bLeft width
    set size [expr {3.2 + 1.2}]
    set height [expr {$capWidth + 1.2}]
    cap_drops $cellOf(c/$capWidth/3.2) $x $couplingY $size $height 1 0 0 1
    set yTrack [track_y $net KDn]
    set topX [expr {$x + 1.6}]
    set bottomX [expr {$x + $size - 1.1}]
    rect metal4 [expr {$topX - 0.15}] [expr {$yTrack - 0.15}] [expr {$topX + 0.15}] [expr {$couplingY - 3.05}]
    rect metal4 [expr {$bottomX - 0.15}] [expr {$yTrack - 0.15}] [expr {$bottomX + 0.15}] [expr {$couplingY - 1.55}]
    foreach xv [list $topX $bottomX] {rect via3 [expr {$xv - 0.1}] [expr {$yTrack - 0.1}] [expr {$xv + 0.1}] [expr {$yTrack + 0.1}]}
    rect metal3 [expr {$width - 1.0}] [expr {$yTrack - 0.15}] [expr {$topX + 0.15}] [expr {$yTrack + 0.15}]
    rect metal3 [expr {$bottomX - 0.15}] [expr {$yTrack - 0.15}] [expr {$bLeft + 1.0}] [expr {$yTrack + 0.15}]
    return [expr {$x + $size + 3.0}]
}
set couplingY [expr {$base(KDp) + [channel_height KDp] + 6.0}]
set x [expr {$axis - (2 * (3.2 + 1.2) + 3.0) / 2.0}]
set x [coupling_cap p 3.2 $x]
set x [coupling_cap n 3.2 $x]

# Join the supplies of A and B across the gap
foreach {net channel} {vdd KDp vss KDn} {
    set yTrack [track_y $net $channel]
    rect metal3 [expr {$width - 1.0}] [expr {$yTrack - 0.15}] [expr {$bLeft + 1.0}] [expr {$yTrack + 0.15}]
}

# Label the ports of core on Metal3
proc port_label {name x yc} {
    rect metal3 [expr {$x - 0.5}] [expr {$yc - 0.15}] [expr {$x + 0.5}] [expr {$yc + 0.15}]
    box values [snap [expr {$x - 0.5}]] [snap [expr {$yc - 0.15}]] [snap [expr {$x + 0.5}]] [snap [expr {$yc + 0.15}]]
    label $name c metal3
}
foreach {name net channel side} {
    pa p KDn a  na n KDn a  pb p KDn b  nb n KDn b
    pa2 p2 KDn a  na2 n2 KDn a  pb2 p2 KDn b  nb2 n2 KDn b
    vdd vdd KDp a  vss vss KDn a
} {
    set xPort [expr {$side eq "a" ? $width - 0.5 : $bLeft + 0.5}]
    port_label $name $xPort [track_y $net $channel]
}
foreach name {ibf ibq} {port_label $name [expr {$biasLeft + 0.5}] $biasTrack($name)}
set index 1
foreach name {pa na pb nb pa2 na2 pb2 nb2 ibf ibq vdd vss} {
    findlabel $name
    port make $index
    incr index
}

# Write the layout
select top cell
puts "core: [box values]"
cd $out
gds write core_magic.gds
if {![info exists env(PYTHON_EXE)]} {
    puts stderr "PYTHON_EXE (a Python with the klayout module) is not set"
    exit 1
}
exec $env(PYTHON_EXE) [file join $root layout resistor_layers.py] core_magic.gds core.gds >@ stdout 2>@ stderr
puts "wrote [file join $out core.gds]"
quit -noprompt
