# PIGQUAD ring core layout

set out build/layout
file mkdir $out
load pq_ringcore -silent
snap internal

# drawing primitives

proc q {v} { return [format %.3f [expr {round($v / 0.005) * 0.005}]] }

proc rect {layer x0 y0 x1 y1} {
    box [q $x0]um [q $y0]um [q $x1]um [q $y1]um
    paint $layer
}

proc pad {layers x y half_x half_y} {
    foreach layer $layers {
        rect $layer [expr {$x - $half_x}] [expr {$y - $half_y}] [expr {$x + $half_x}] [expr {$y + $half_y}]
    }
}

proc via1 {x y} {
    pad via1 $x $y 0.13 0.13
    pad {m1 m2} $x $y 0.16 0.13
}

proc via2 {x y} {
    pad via2 $x $y 0.16 0.16
    pad m2 $x $y 0.205 0.16
    pad m3 $x $y 0.19 0.19
}

proc via3 {x y} {
    pad via3 $x $y 0.16 0.16
    pad m3 $x $y 0.19 0.19
    pad m4 $x $y 0.17 0.17
}

proc fail {message} {
    puts "layout: $message"
    exit 1
}

# Stubs run on a global lane grid of 0.7 um. The row under a channel takes the even lanes and the row
# over it the odd ones, so that stubs of the two rows never meet, and every slot is a whole number
# of 1.4 um lane pairs.
set LANE 1.4
set PITCH 0.7
set STUB 0.38
set TRACK 0.34

# device sizes from the schematic

set SIZES {}
foreach file {ip/pq_banddec.sp ip/pq_trimdac.sp ip/pq_dcell.sp ip/pq_ringcore.sp} {
    set handle [open $file]
    foreach line [split [read $handle] \n] {
        regexp {^\.subckt\s+(\S+)} $line -> block
        if {![regexp {^X(\S+)\s} $line -> name]} continue
        set values {nf 1}
        foreach field [regexp -inline -all {\S+} [lindex [split $line \$] 0]] {
            regexp {^sky130_fd_pr__(\S+)} $field -> model
            if {[regexp {^(w|l|nf)=([0-9.]+)$} $field -> key value]} { dict set values $key $value }
        }
        dict set SIZES $block.$name [dict replace $values model $model]
    }
    close $handle
}

proc size {key} {
    if {![dict exists $::SIZES $key]} { fail "no device $key in the schematic" }
    return [dict get $::SIZES $key]
}

# device geometry, as the kit's generators draw it

proc pitch {l} { expr {$l < 0.2 ? 0.48 : $l + 0.29} }
proc alternating {l nf} { expr {$l < 0.2 && $nf > 1} }

proc body_width {kind l nf} {
    set width [expr {$nf * [pitch $l] + 0.29}]
    if {$kind eq "p"} { set width [expr {$width + 0.36}] }
    return $width
}

proc slot_width {body lanes} {
    set width [expr {max($body + 0.6, $lanes * $::LANE)}]
    return [expr {ceil($width / $::LANE - 1e-6) * $::LANE}]
}

# A table entry is {key net net net ?parts?} for a transistor (even strips, gate, odd strips) and
# {key low high ?parts?} for a resistor (bottom head, top head). A net written +name joins the
# neighbouring slot's bar on m2 and takes no stub. parts > 1 draws a share of the device, whose
# other shares are listed as entries of their own.
proc lanes_needed {entry} {
    set nets [lrange $entry 1 end]
    if {[string is integer -strict [lindex $nets end]]} { set nets [lrange $nets 0 end-1] }
    set count 0
    foreach net $nets { if {[string index $net 0] ne "+"} { incr count } }
    return $count
}

proc describe {entry} {
    set key [lindex $entry 0]
    set parts [lindex $entry end]
    if {![string is integer -strict $parts]} { set parts 1 }
    set sizes [size $key]
    set model [dict get $sizes model]
    set l [dict get $sizes l]
    if {[string match res* $model]} {
        return [list r $model 0 [expr {double($l) / $parts}] 1 [slot_width 2.2 [lanes_needed $entry]]]
    }
    set kind [expr {[string match nfet* $model] ? "n" : "p"}]
    set nf [expr {max(1, [dict get $sizes nf] / $parts)}]
    set w [expr {double([dict get $sizes w]) / $parts}]
    set margin [expr {[alternating $l $nf] ? 1.1 : 0.6}]
    set width [slot_width [expr {[body_width $kind $l $nf] + $margin - 0.6}] [lanes_needed $entry]]
    return [list $kind $model $w $l $nf $width]
}

# Place table entries from x outward, leftward ones mirrored.
proc run {x direction entries} {
    foreach entry $entries {
        lassign [describe $entry] kind model w l nf width
        if {$direction < 0} { set x [expr {$x - $width}] }
        lappend ::placed [list $entry $kind $model $w $l $nf $x $width [expr {$direction < 0}]]
        if {$direction > 0} { set x [expr {$x + $width}] }
    }
    return $x
}

set serial 0

# Draw one placed device at row height y, or only measure it. It returns the bars {net y} and the extent.
proc build {record y draw} {
    lassign $record entry kind model w l nf sx width flip
    set nets [lrange $entry 1 end]
    if {$kind eq "r"} {
        set head [expr {[string match *0p35 $model] ? 0.175 : 0.345}]
        set x [expr {$sx + $width / 2.0 - $head}]
        set y0 [expr {$y - 1.69}]
        set low [expr {$y - 0.69}]
        set high [expr {$y0 + $l + 3.1}]
        if {$draw} {
            box [q $x]um [q $y0]um [q $x]um [q $y0]um
            magic::gencell sky130::sky130_fd_pr__$model r[incr ::serial] w [expr {2 * $head}] l $l guard 0
            via1 [expr {$x + $head}] $low
            via1 [expr {$x + $head}] $high
        }
        return [list [list [list [lindex $nets 0] $low] [list [lindex $nets 1] $high]] [expr {$y0 - 0.25}] \
            [expr {$high + 1.2}]]
    }

    # generator offsets: n and p bodies, gate contacts on top, alternating below 0.2 um with fingers
    set p [pitch $l]
    set wf [format %.2f [expr {round($w / $nf / 0.01) * 0.01}]]
    set bw [body_width $kind $l $nf]
    set alt [alternating $l $nf]
    set bx [expr {$sx + ($width - $bw) / 2.0}]
    if {$kind eq "n"} {
        lassign {0.03 0.16 0.39 0.05 0.28} x0 top_lo top_hi bot_lo bot_hi
        set ylo [expr {$alt ? 0.44 : 0.13}]
    } else {
        lassign {0.21 0.205 0.435 0.065 0.295} x0 top_lo top_hi bot_lo bot_hi
        set ylo [expr {$alt ? 0.5 : 0.31}]
    }
    set yhi [expr {$ylo + $wf}]
    set X [list apply {{bx bw flip x} { expr {$flip ? $bx + $bw - $x : $bx + $x} }} $bx $bw $flip]
    if {$draw} {
        box [q $bx]um [q $y]um [q $bx]um [q $y]um
        set cell m[incr ::serial]
        magic::gencell sky130::sky130_fd_pr__$model $cell w $wf l $l nf $nf m 1 guard 0 topc 1 botc 0
        if {$flip} { select cell $cell; sideways; select clear }
    }
    set strips {}
    for {set k 0} {$k <= $nf} {incr k} { lappend strips [{*}$X [expr {$x0 + $k * $p + 0.115}]] }
    set ends [list [{*}$X $x0] [{*}$X [expr {$x0 + $nf * $p + 0.23}]]]
    set gx0 [tcl::mathfunc::min {*}$ends]
    set gx1 [tcl::mathfunc::max {*}$ends]
    set yt0 [expr {$y + $yhi + $top_lo}]
    set yt1 [expr {$y + $yhi + $top_hi}]
    set gy [expr {($yt0 + $yt1) / 2.0}]
    if {$alt} {
        # gate contacts top and bottom, joined outside the first strip
        set links [list [{*}$X [expr {$x0 - 0.46}]] [{*}$X [expr {$x0 - 0.20}]]]
        set lx0 [tcl::mathfunc::min {*}$links]
        set lx1 [tcl::mathfunc::max {*}$links]
        set dy [expr {$y + $yhi - 0.2}]
        set sy [expr {$y + $ylo + 0.2}]
        set gvia [expr {($lx0 + $lx1) / 2.0}]
        if {$draw} {
            rect m1 [expr {min($lx0, $gx0)}] $yt0 [expr {max($lx1, $gx1)}] $yt1
            rect m1 [expr {min($lx0, $gx0)}] [expr {$y + $bot_lo}] [expr {max($lx1, $gx1)}] [expr {$y + $bot_hi}]
            rect m1 $lx0 [expr {$y + $bot_lo}] $lx1 $yt1
        }
        set bottom [expr {$y + $bot_lo}]
    } else {
        # strips run down to bars under the body
        set dy [expr {$y + $ylo - 0.82}]
        set sy [expr {$y + $ylo - 0.32}]
        set gvia [expr {($gx0 + $gx1) / 2.0}]
        if {$draw} {
            rect m1 $gx0 $yt0 $gx1 $yt1
            set k 0
            foreach cx $strips {
                set end [expr {$k % 2 ? $sy - 0.13 : $dy - 0.13}]
                rect m1 [expr {$cx - 0.115}] $end [expr {$cx + 0.115}] [expr {$y + $ylo}]
                incr k
            }
        }
        set bottom [expr {$dy - 0.16}]
    }
    if {$draw} {
        via1 $gvia $gy
        set k 0
        foreach cx $strips { via1 $cx [expr {$k % 2 ? $sy : $dy}]; incr k }
    }
    return [list [list [list [lindex $nets 0] $dy] [list [lindex $nets 1] $gy] [list [lindex $nets 2] $sy]] \
        $bottom [expr {$yt1 + 0.03}]]
}

# ---------------------------------------------------------------- tables

# delay cell from the centre line outward, n row over the channel and p row under it
proc cell_n {c inp inn outp outn} {
    set d pq_dcell
    set list [list "$d.min1 tail$c $inp $outn" "$d.mlatch1 tail$c $outp $outn" \
        "$d.mlatch2 tail$c $outn $outp" "$d.min2 tail$c $inn $outp"]
    lappend list "$d.mtune0 +st0$c itune tail$c" "$d.rtune0 +st0$c vss"
    foreach k {1 2 3 4 5 6 7} {
        lappend list "$d.mtune$k tail$c itune +tt$k$c" "$d.mts$k +tr$k$c t$k +tt$k$c" "$d.rtune$k +tr$k$c vss"
    }
    lappend list "$d.mstat0 tail$c vstat vss"
    foreach k {1 2 3 4 5 6 7} {
        lappend list "$d.mstat$k tail$c vstat +ss$k$c" "$d.mss$k vss t$k +ss$k$c"
    }
    foreach k {0 1 2 3 4} {
        lappend list "pq_trimdac.mbit$k tail$c vstat +bs$k$c" "pq_trimdac.msw$k vss trim$c${k}b +bs$k$c" \
            "pq_trimdac.minv${k}n vss trim$c$k trim$c${k}b"
    }
    return $list
}

proc cell_p {c outp outn} {
    set d pq_dcell
    set list [list "$d.mloadp0 vdd vp $outp" "$d.mloadn0 vdd vp $outn"]
    foreach k {1 2 3 4 5 6 7} {
        set split [expr {$k >= 6 ? 2 : 1}]
        foreach side {p n} out [list $outp $outn] {
            set switch "$d.mls$side$k vdd t${k}b +l$side$k$c $split"
            set load "$d.mload$side$k $out vp +l$side$k$c"
            if {$split == 1} { lappend list $switch $load } else { lappend list $switch $load $switch }
        }
    }
    foreach k {0 1 2 3 4} { lappend list "pq_trimdac.minv${k}p vdd trim$c$k trim$c${k}b" }
    return $list
}

set DECODE_N {
    mnor3n0 {t1b band0 vss} mnor3n1 {t1b band1 vss} mnor3n2 {t1b band2 vss} minv1n {t1 t1b vss}
    mnor2n1 {t2b band1 vss} mnor2n2 {t2b band2 vss} minv2n {t2 t2b vss}
    maoin0 {vss band0 +x3a} maoin1 {t3b band1 +x3a} maoin2 {t3b band2 vss} minv3n {t3 t3b vss}
    minv4bn {t4b band2 vss} minv4n {t4 t4b vss}
    moain0 {vss band0 +x5a} moain2 {t5b band2 +x5a} moain1 {vss band1 +x5a} minv5n {t5 t5b vss}
    mnd2n1 {vss band1 +x6a} mnd2n2 {t6b band2 +x6a} minv6n {t6 t6b vss}
    mnd3n0 {vss band0 +x7a} mnd3n1 {+x7b band1 +x7a} mnd3n2 {+x7b band2 t7b} minv7n {t7 t7b vss}
}
set DECODE_P {
    mnor3p2 {vdd band2 +x1a} mnor3p1 {+x1b band1 +x1a} mnor3p0 {+x1b band0 t1b} minv1p {t1 t1b vdd}
    mnor2p2 {vdd band2 +x2a} mnor2p1 {t2b band1 +x2a} minv2p {t2 t2b vdd}
    maoip0 {t3b band0 +x3b} maoip2 {vdd band2 +x3b} maoip1 {t3b band1 +x3b} minv3p {t3 t3b vdd}
    minv4bp {t4b band2 vdd} minv4p {t4 t4b vdd}
    moaip0 {vdd band0 +x5b} moaip1 {t5b band1 +x5b} moaip2 {t5b band2 vdd} minv5p {t5 t5b vdd}
    mnd2p1 {t6b band1 vdd} mnd2p2 {t6b band2 vdd} minv6p {t6 t6b vdd}
    mnd3p0 {t7b band0 vdd} mnd3p1 {t7b band1 vdd} mnd3p2 {t7b band2 vdd} minv7p {t7 t7b vdd}
}

proc block {name pairs} { lmap {key nets} $pairs { concat $name.$key $nets } }

# replica half-cell, error amplifier and tune master, right of cell b
set r pq_ringcore
set REPLICA_N [list "$r.mrepin reptail vdd rep" "$r.mrstat0 reptail vstat vss"]
foreach k {1 2 3 4 5 6 7} { lappend REPLICA_N "$r.mrstat$k reptail vstat +rss$k" "$r.mrss$k vss t$k +rss$k" }
lappend REPLICA_N "$r.mrtrim reptail vstat +rtrim" "$r.mrtrimsw vss vdd +rtrim" \
    "$r.mrtune0 +rst0 itune reptail" "$r.rrtune0 +rst0 vss"
foreach k {1 2 3 4 5 6 7} {
    lappend REPLICA_N "$r.mrtune$k reptail itune +rtt$k" "$r.mrts$k +rtr$k t$k +rtt$k" "$r.rrtune$k +rtr$k vss"
}
lappend REPLICA_N "$r.motaa otat rep otad" "$r.motab otat vref vp" "$r.motat vss vstat otat" \
    "$r.mtune +stm itune itune" "$r.rtune +stm vss"
set REPLICA_P [list "$r.mrload0 vdd vp rep"]
foreach k {1 2 3 4 5 6 7} {
    if {$k < 6} {
        lappend REPLICA_P "$r.mrls$k vdd t${k}b +rls$k" "$r.mrload$k rep vp +rls$k"
    } else {
        lappend REPLICA_P "$r.mrls$k vdd t${k}b +rls$k 2" "$r.mrload$k rep vp +rls$k" "$r.mrls$k vdd t${k}b +rls$k 2"
    }
}
lappend REPLICA_P "$r.motapd vdd otad otad" "$r.motapm vdd otad vp"

# bias: static master and filter, swing reference and filter, start-up timer

# A series chain drawn in equal segments of at most 40 um, which keeps the bias row as low as the
# MIM capacitor. Both ends come out, and the joints alternate between the top and bottom heads.
proc chain {name keys first last} {
    set segments {}
    foreach key $keys {
        set parts [expr {int(ceil([dict get [size $key] l] / 40.0 - 1e-9))}]
        for {set i 0} {$i < $parts} {incr i} { lappend segments [list $key $parts] }
    }
    set count [llength $segments]
    set list {}
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $segments $i] key parts
        set a [expr {$i == 0 ? $first : "+$name$i"}]
        set b [expr {$i == $count - 1 ? $last : "+$name[expr {$i + 1}]"}]
        lappend list [expr {$i % 2 ? "$key $b $a $parts" : "$key $a $b $parts"}]
    }
    return $list
}
proc keys {prefix count} { lmap k [lrange {1 2 3 4 5 6 7 8} 0 $count-1] { string cat pq_ringcore.$prefix $k } }

set BIAS_N [concat [list "$r.mstat vsm vsm vss" "$r.rstat vsm vdd"] [chain fs [keys rfs 8] vsm vstat]]
foreach k {1 2 3 4 5 6} { lappend BIAS_N "$r.mcs$k vss vstat vss 2" "$r.mcs$k vss vstat vss 2" }
lappend BIAS_N "$r.mbsn vsm bypass vstat"
set BIAS_N [concat $BIAS_N [chain sw $r.rswing vrefd vdd] [chain sb $r.rbase vrefd vss] [chain fr [keys rfr 8] vrefd vref]]
foreach k {1 2 3} { lappend BIAS_N "$r.mcr$k vss vref vss 2" "$r.mcr$k vss vref vss 2" }
lappend BIAS_N "$r.mbrn vrefd bypass vref"
set BIAS_N [concat $BIAS_N [chain st [keys rt 5] vdd settle]]
lappend BIAS_N "$r.min1 bypass settle vss" "$r.min2 bypassb bypass vss" "$r.rzvp vp zvp"
set BIAS_P [list "$r.mbsp vsm bypassb vstat" "$r.mbrp vrefd bypassb vref" "$r.mip1 bypass settle vdd" \
    "$r.mip2 bypassb bypass vdd" "$r.mcvp vdd zvp vdd 2" "$r.mcvp vdd zvp vdd 2"]

# rows: kind, lane parity, channel, rail and its net
proc row {name kind parity channel rail net body} {
    set ::placed {}
    uplevel #0 $body
    set ::rows($name) [list $kind $parity $channel $rail $net $::placed]
}
row p1 p 0 c1 r0 vdd {
    set x [run -0.7 -1 [cell_p a ip in]]
    set ::edge(p1) [run $x -1 [block pq_banddec $DECODE_P]]
    set x [run 0.7 1 [cell_p b qp qn]]
    run $x 1 $REPLICA_P
}
row n1 n 1 c1 r1 vss {
    set x [run -0.7 -1 [cell_n a qn qp ip in]]
    set ::edge(n1) [run $x -1 [block pq_banddec $DECODE_N]]
    set x [run 0.7 1 [cell_n b ip in qp qn]]
    run $x 1 $REPLICA_N
}
row p2 p 0 c2 r2 vdd { run [expr {min($edge(p1), $edge(n1))}] 1 $BIAS_P }
row n2 n 1 c2 r3 vss { run [expr {min($edge(p1), $edge(n1))}] 1 $BIAS_N }

# Channel tracks, bottom up. Nets on one track must not overlap. The ring nodes sit mid-channel,
# interleaved as ip, qp, in, qn, so that no node runs beside its complement.
set TRACKS(c1) {
    vp t1b t2b t3b t4b t5b t6b t7b {trima0 trimb0} {trima1 trimb1} {trima2 trimb2} {trima3 trimb3}
    {trima4 trimb4} ip qp in qn {trima0b trimb0b} {trima1b trimb1b} {trima2b trimb2b} {trima3b trimb3b}
    {trima4b trimb4b} {band0 rep} {band1 reptail} {band2 otad} otat vref vdd t1 t2 t3 t4 t5 t6 t7
    vstat itune {taila tailb}
}
set TRACKS(c2) {vp zvp vdd vsm vrefd bypassb bypass settle vref vstat}

# nets that join the channels and rails on an m3 column right of the rows
set COLUMNS {vp vref vstat vdd vss}

# ---------------------------------------------------------------- vertical stack

# measure each row at height 0
foreach name {p1 n1 p2 n2} {
    lassign $rows($name) kind parity channel rail net list
    set low 1e9; set high -1e9
    foreach record $list {
        lassign [build $record 0 0] - bottom top
        set low [expr {min($low, $bottom)}]
        set high [expr {max($high, $top)}]
        set left [lindex $record 6]
        set right [expr {$left + [lindex $record 7]}]
        if {![info exists x_min] || $left < $x_min} { set x_min $left }
        if {![info exists x_max] || $right > $x_max} { set x_max $right }
    }
    set extent($name) [list $low $high]
}

# leave room in the bias row for the MIM capacitor, 45.1 um high over the row line plus 1 um
lset extent(n2) 1 [expr {max([lindex $extent(n2) 1], 47.6)}]

proc track_count {channel} { llength $::TRACKS($channel) }

set y_rail(r0) 0.0
set y_row(p1) [q [expr {1.0 - [lindex $extent(p1) 0]}]]
set base(c1) [q [expr {$y_row(p1) + [lindex $extent(p1) 1] + 1.8}]]
set y_row(n1) [q [expr {$base(c1) + ([track_count c1] - 1) * $PITCH + 1.8 - [lindex $extent(n1) 0]}]]
set y_rail(r1) [q [expr {$y_row(n1) + [lindex $extent(n1) 1] + 1.0}]]
set y_rail(r2) [q [expr {$y_rail(r1) + 2.6}]]
set y_row(p2) [q [expr {$y_rail(r2) + 1.0 - [lindex $extent(p2) 0]}]]
set base(c2) [q [expr {$y_row(p2) + [lindex $extent(p2) 1] + 1.8}]]
set y_row(n2) [q [expr {$base(c2) + ([track_count c2] - 1) * $PITCH + 1.8 - [lindex $extent(n2) 0]}]]
set y_rail(r3) [q [expr {$y_row(n2) + [lindex $extent(n2) 1] + 1.0}]]

foreach channel {c1 c2} {
    set t 0
    foreach group $TRACKS($channel) {
        foreach net $group { dict set track_y($channel) $net [expr {$base($channel) + $t * $PITCH}] }
        incr t
    }
}
puts "layout: rows at [lmap name {p1 n1 p2 n2} { format %.2f $y_row($name) }] um, rails at\
[lmap name {r0 r1 r2 r3} { format %.2f $y_rail($name) }] um"

# ---------------------------------------------------------------- devices, stubs and joins

set stubs 0
foreach name {p1 n1 p2 n2} {
    lassign $rows($name) kind parity channel rail rail_net list
    set previous {}
    foreach record $list {
        set bars [lindex [build $record $y_row($name) 1] 0]
        set sx [lindex $record 6]
        set lane [expr {0.35 + $parity * $PITCH + $LANE * ceil(($sx - 0.35 - $parity * $PITCH) / $LANE - 1e-6)}]
        set bar0 [expr {$sx + 0.07}]
        set bar1 [expr {$sx + [lindex $record 7] - 0.07}]
        foreach bar $bars {
            lassign $bar net y
            rect m2 $bar0 [expr {$y - 0.13}] $bar1 [expr {$y + 0.13}]
            if {[string index $net 0] eq "+"} {
                # join the neighbour's bar of the same local net
                set joined 0
                foreach other $previous {
                    lassign $other other_net other_y other_0 other_1
                    if {$other_net eq $net && abs($other_y - $y) < 1e-3} {
                        set gap [expr {$other_0 > $bar1 ? [list $bar1 $other_0] : [list $other_1 $bar0]}]
                        rect m2 [lindex $gap 0] [expr {$y - 0.13}] [lindex $gap 1] [expr {$y + 0.13}]
                        set joined 1
                    }
                }
                if {!$joined && [lsearch -index 0 $previous $net] >= 0} {
                    fail "$net of [lindex $record 0 0] is not level with its neighbour"
                }
                lappend local($name,$net) $record
                continue
            }
            if {$lane > $bar1 - 0.2} { fail "no lane left for $net in [lindex $record 0 0]" }
            if {$net eq $rail_net} {
                set target $y_rail($rail)
            } elseif {[dict exists $track_y($channel) $net]} {
                set target [dict get $track_y($channel) $net]
                dict lappend ends($channel) $net $lane
            } else {
                fail "net $net of [lindex $record 0 0] has no track in $channel"
            }
            rect m3 [expr {$lane - $STUB / 2}] [expr {min($y, $target) - 0.19}] \
                [expr {$lane + $STUB / 2}] [expr {max($y, $target) + 0.19}]
            via2 $lane $y
            if {$net eq $rail_net} { via2 $lane $target } else { via3 $lane $target }
            set lane [expr {$lane + $LANE}]
            incr stubs
        }
        set previous [lmap bar $bars { list {*}$bar $bar0 $bar1 }]
    }
}
foreach key [array names local] {
    if {[llength $local($key)] < 2} { fail "local net $key has one pin" }
}
puts "layout: [llength [array names local]] local joins, $stubs stubs"

# ---------------------------------------------------------------- start-up capacitor
#
# The MIM capacitor stands right of the bias row. Its top plate leaves on an m4 tab under the plate
# and drops to the settle track on m3, and its bottom plate rises on m3 beside the plate to the vss rail above.

set mim_x [q [expr {[lindex $rows(n2) 5 end 6] + [lindex $rows(n2) 5 end 7] + 3.0}]]
set mim_y [q [expr {$y_row(n2) + 1.0}]]
box ${mim_x}um ${mim_y}um ${mim_x}um ${mim_y}um
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 ct w 44.7 l 44.7 wmax 50 lmax 50
set mim_x1 [expr {$mim_x + 46.56}]
set mim_y1 [expr {$mim_y + 45.1}]
set x_max [expr {max($x_max, $mim_x1)}]
set tab [expr {0.35 + $PITCH + $LANE * ceil(($mim_x + 4.0) / $LANE)}]
set tab_y [expr {$mim_y - 2.0}]
rect m4 [expr {$tab - 0.3}] [expr {$tab_y - 0.17}] [expr {$tab + 0.3}] [expr {$mim_y + 1.0}]
via3 $tab $tab_y
set settle_y [dict get $track_y(c2) settle]
rect m3 [expr {$tab - $STUB / 2}] [expr {$settle_y - 0.19}] [expr {$tab + $STUB / 2}] [expr {$tab_y + 0.19}]
via3 $tab $settle_y
dict lappend ends(c2) settle $tab
rect m3 [expr {$mim_x - 1.4}] [expr {$mim_y1 - 1.0}] [expr {$mim_x + 1.0}] [expr {$y_rail(r3) + 0.19}]
via2 [expr {$mim_x - 0.9}] $y_rail(r3)

# ---------------------------------------------------------------- tracks and columns

set i 0
foreach net $COLUMNS {
    dict set column_x $net [expr {$x_max + 2.0 + $i * 1.5}]
    incr i
}

foreach channel {c1 c2} {
    dict for {net xs} $ends($channel) {
        set y [dict get $track_y($channel) $net]
        if {[dict exists $column_x $net]} {
            lappend xs [dict get $column_x $net]
            via3 [dict get $column_x $net] $y
            dict lappend column_points $net $y
        }
        set a [expr {[tcl::mathfunc::min {*}$xs] - 0.17}]
        set b [expr {max([tcl::mathfunc::max {*}$xs] + 0.17, $a + 1.0)}]
        rect m4 $a [expr {$y - $TRACK / 2}] $b [expr {$y + $TRACK / 2}]
        set span($channel,$net) [list $a $b $y]
    }
    foreach group $TRACKS($channel) {
        set used [lmap net $group { expr {[info exists span($channel,$net)] ? $net : [continue]} }]
        foreach one $used {
            foreach other $used {
                if {$one eq $other} continue
                lassign $span($channel,$one) a b
                lassign $span($channel,$other) c d
                if {$a < $d + 0.3 && $c < $b + 0.3} { fail "$one and $other overlap on their track in $channel" }
            }
        }
        foreach net $group {
            if {![info exists span($channel,$net)]} { fail "track $net in $channel has no pins" }
        }
    }
}

# ---------------------------------------------------------------- rails and wells

set tap0 [expr {$x_min - 0.3}]
set tap1 [expr {$x_max + 0.3}]
proc tap {net y x0 x1} {
    if {$net eq "vss"} { set tap psd; set contact psc } else { set tap nsd; set contact nsc }
    rect $tap $x0 [expr {$y - 0.25}] $x1 [expr {$y + 0.25}]
    rect $contact [expr {$x0 + 0.15}] [expr {$y - 0.085}] [expr {$x1 - 0.15}] [expr {$y + 0.085}]
    rect li $x0 [expr {$y - 0.085}] $x1 [expr {$y + 0.085}]
}

# Tie the substrate and wells on the channel side of each row too, which keeps every diffusion
# within 15 um of a tap in the tall rows.
set y_tap(p1) [expr {$y_row(p1) + [lindex $extent(p1) 1] + 0.8}]
set y_tap(p2) [expr {$y_row(p2) + [lindex $extent(p2) 1] + 0.8}]
set y_tap(n1) [expr {$y_row(n1) + [lindex $extent(n1) 0] - 0.8}]
set y_tap(n2) [expr {$y_row(n2) + [lindex $extent(n2) 0] - 0.8}]
foreach {row net} {p1 vdd p2 vdd n1 vss n2 vss} { tap $net $y_tap($row) $tap0 $tap1 }

foreach {name net} {r0 vdd r1 vss r2 vdd r3 vss} {
    set y $y_rail($name)
    tap $net $y $tap0 $tap1
    rect mcon [expr {$tap0 + 0.2}] [expr {$y - 0.085}] [expr {$tap1 - 0.2}] [expr {$y + 0.085}]
    rect m1 $tap0 [expr {$y - 0.2}] $tap1 [expr {$y + 0.2}]
    rect via1 [expr {$tap0 + 0.3}] [expr {$y - 0.13}] [expr {$tap1 - 0.3}] [expr {$y + 0.13}]
    set x [dict get $column_x $net]
    rect m2 $tap0 [expr {$y - 0.2}] [expr {$x + 0.5}] [expr {$y + 0.2}]
    via2 $x $y
    dict lappend column_points $net $y
}
foreach {row rail} {p1 r0 p2 r2} {
    rect nwell [expr {$tap0 - 0.4}] [expr {$y_rail($rail) - 0.6}] [expr {$tap1 + 0.4}] \
        [expr {$y_tap($row) + 0.6}]
}

dict for {net points} $column_points {
    set x [dict get $column_x $net]
    set half [expr {$net in {vdd vss} ? 0.5 : $STUB / 2}]
    rect m3 [expr {$x - $half}] [expr {[tcl::mathfunc::min {*}$points] - 0.19}] \
        [expr {$x + $half}] [expr {[tcl::mathfunc::max {*}$points] + 0.19}]
}

# ---------------------------------------------------------------- ports

proc port_label {name layer x y} {
    box [q [expr {$x - 0.1}]]um [q [expr {$y - 0.1}]]um [q [expr {$x + 0.1}]]um [q [expr {$y + 0.1}]]um
    label $name c $layer
}

foreach net {itune band0 band1 band2 trima0 trima1 trima2 trima3 trima4 trimb0 trimb1 trimb2 trimb3 trimb4
             ip in qp qn} {
    lassign $span(c1,$net) a b y
    port_label $net m4 [expr {($a + $b) / 2.0}] $y
}
port_label vdd m3 [dict get $column_x vdd] $y_rail(r0)
port_label vss m3 [dict get $column_x vss] $y_rail(r1)

set order 1
foreach name {vdd vss itune band0 band1 band2 trima0 trima1 trima2 trima3 trima4
              trimb0 trimb1 trimb2 trimb3 trimb4 ip in qp qn} {
    select clear
    findlabel $name
    port make $order
    incr order
}

select top cell
puts "layout: pq_ringcore [box width] x [box height] (internal units of 5 nm)"
gds write $out/pq_ringcore.gds
puts "layout: wrote $out/pq_ringcore.gds"
quit -noprompt
