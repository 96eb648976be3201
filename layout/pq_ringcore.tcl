# PIGQUAD ring core layout
#
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/pq_ringcore.tcl
# It writes build/layout/pq_ringcore.gds.
#
# Floorplan, from the bottom: vdd rail, DAC and bias pfets, channel 2, DAC and bias nfets, vss rail,
# ring nfets, channel 1, ring pfets, vdd rail. The two delay cells meet at the centre line as mirror
# images, so the I and Q nodes see the same wiring. Their pairs sit next to the centre line, because
# every fF on ip, in, qp and qn slows the ring, and the tail and load legs, then the leg switches, lie
# outboard. The decoder and the tail switches are at the far left, the replica half-cell at the far
# right, and each trim DAC under its own cell. Every device drops its pins onto m2 bars; an m3 stub
# takes each bar to its net's m4 track in the channel next to the row, or to the row's rail. Nets
# that both channels need climb an m3 column beside the rows.

set out build/layout
file mkdir $out
load pq_ringcore -silent
snap internal

# ---------------------------------------------------------------- drawing primitives

proc q {v} { return [format %.3f [expr {round($v / 0.005) * 0.005}]] }

proc rect {layer x0 y0 x1 y1} {
    box [q $x0]um [q $y0]um [q $x1]um [q $y1]um
    paint $layer
}

proc via1 {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect m1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect via2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.205}] [expr {$y - 0.16}] [expr {$x + 0.205}] [expr {$y + 0.16}]
    rect m3 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
}

proc via3 {x y} {
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m3 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rect m4 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
}

# ---------------------------------------------------------------- design rules used by the wiring

set STUB 0.38        ;# m3 stub width, covers the via2 and via3 pads
set PITCH 0.70       ;# stub and track pitch, 0.3 um space on m3 and m4
set TRACK 0.34       ;# m4 track width
set SLOT_MIN 2.8     ;# room for three stubs under a small device

# ---------------------------------------------------------------- devices
#
# A device is one call of the kit's generator, drawn with its gate contacts on top (and also at the
# bottom where a 0.15 um finger pitch makes the generator alternate them). Its even diffusion strips
# carry net d and its odd strips net s. The script ties the gate contacts on m1, takes the strips to
# m2 bars, and lists each bar as a pin with the x range that its stub may use.

set devices {}

proc pitch {l} {
    if {$l < 0.2} { return 0.48 }
    return [expr {$l + 0.29}]
}

proc body_width {kind l nf} {
    set width [expr {$nf * [pitch $l] + 0.29}]
    if {$kind eq "p"} { set width [expr {$width + 0.36}] }
    return $width
}

proc alternating {l nf} { return [expr {$l < 0.2 && $nf > 1}] }

proc margin {l nf} { return [expr {[alternating $l $nf] ? 0.55 : 0.3}] }

proc slot_width {kind l nf} {
    set width [expr {2 * [margin $l $nf] + [body_width $kind $l $nf]}]
    if {$width < $::SLOT_MIN} { set width $::SLOT_MIN }
    return $width
}

# device record: name kind w l nf d g s flip slot_x0 slot_width
proc device {name kind w l nf d g s flip x0 width} {
    lappend ::devices [list $name $kind $w $l $nf $d $g $s $flip $x0 $width]
    return [expr {$x0 + $width}]
}

# Place a run of devices from x: to the right, or to the left mirrored. Small devices get at least
# the given slot, so that their three stubs find room among the other row's.
proc run {x direction flip list {least 0}} {
    foreach entry $list {
        lassign $entry name kind w l nf d g s own
        if {$own eq ""} { set own 0 }
        set width [expr {max([slot_width $kind $l $nf], $least, $own)}]
        if {$direction eq "left"} {
            set x [expr {$x - $width}]
            device $name $kind $w $l $nf $d $g $s $flip $x $width
        } else {
            set x [device $name $kind $w $l $nf $d $g $s $flip $x $width]
        }
    }
    return $x
}

# Pins of one device at row height y: list of {net bar_y x0 x1}; also draws it when draw is set.
proc build_device {record y draw} {
    lassign $record name kind w l nf d g s flip sx0 sw
    set p [pitch $l]
    # finger widths on a 10 nm grid keep the generator's centred diffusion on the 5 nm grid
    set wf [format %.2f [expr {round($w / $nf / 0.01) * 0.01}]]
    set bw [body_width $kind $l $nf]
    set alt [alternating $l $nf]
    set bx [expr {$sx0 + ($sw - $bw) / 2.0}]
    if {$kind eq "n"} {
        set x0 0.03
        set ylo [expr {$alt ? 0.44 : 0.13}]
        set top_lo 0.16; set top_hi 0.39
        set bot_lo 0.05; set bot_hi 0.28
    } else {
        set x0 0.21
        set ylo [expr {$alt ? 0.5 : 0.31}]
        set top_lo 0.205; set top_hi 0.435
        set bot_lo 0.065; set bot_hi 0.295
    }
    set yhi [expr {$ylo + $wf}]
    set ay [expr {$y}]

    # local x to layout x, mirrored when flipped
    set X [list apply {{bx bw flip x} { expr {$flip ? $bx + $bw - $x : $bx + $x} }} $bx $bw $flip]

    if {$draw} {
        box [q $bx]um [q $ay]um [q $bx]um [q $ay]um
        set model [expr {$kind eq "n" ? "sky130_fd_pr__nfet_01v8" : "sky130_fd_pr__pfet_01v8"}]
        magic::gencell sky130::$model $name w $wf l $l nf $nf m 1 guard 0 topc 1 botc 0
        if {$flip} {
            select cell $name
            sideways
            select clear
        }
    }

    set bar0 [expr {$sx0 + 0.07}]
    set bar1 [expr {$sx0 + $sw - 0.07}]
    set strips {}
    for {set k 0} {$k <= $nf} {incr k} {
        set cx [{*}$X [expr {$x0 + $k * $p + 0.115}]]
        lappend strips $cx
    }
    set first [{*}$X $x0]
    set last [{*}$X [expr {$x0 + $nf * $p + 0.23}]]
    set gx0 [expr {min($first, $last)}]
    set gx1 [expr {max($first, $last)}]
    set yt0 [expr {$ay + $yhi + $top_lo}]
    set yt1 [expr {$ay + $yhi + $top_hi}]
    set gy [expr {($yt0 + $yt1) / 2.0}]

    if {$alt} {
        # gate contacts top and bottom, joined by a link outside the first strip
        set link0 [{*}$X [expr {$x0 - 0.46}]]
        set link1 [{*}$X [expr {$x0 - 0.20}]]
        set lx0 [expr {min($link0, $link1)}]
        set lx1 [expr {max($link0, $link1)}]
        set yb0 [expr {$ay + $bot_lo}]
        set yb1 [expr {$ay + $bot_hi}]
        set dy [expr {$ay + $yhi - 0.2}]
        set sy [expr {$ay + $ylo + 0.2}]
        set gvia [expr {($lx0 + $lx1) / 2.0}]
        if {$draw} {
            rect m1 [expr {min($lx0, $gx0)}] $yt0 [expr {max($lx1, $gx1)}] $yt1
            rect m1 [expr {min($lx0, $gx0)}] $yb0 [expr {max($lx1, $gx1)}] $yb1
            rect m1 $lx0 $yb0 $lx1 $yt1
        }
        set bottom $yb0
    } else {
        # gate contacts on top only; strips run down to bars under the device
        set dy [expr {$ay + $ylo - 0.82}]
        set sy [expr {$ay + $ylo - 0.32}]
        set gvia [expr {($gx0 + $gx1) / 2.0}]
        if {$draw} {
            rect m1 $gx0 $yt0 $gx1 $yt1
            set k 0
            foreach cx $strips {
                set end [expr {$k % 2 ? $sy - 0.13 : $dy - 0.13}]
                rect m1 [expr {$cx - 0.115}] $end [expr {$cx + 0.115}] [expr {$ay + $ylo}]
                incr k
            }
        }
        set bottom [expr {$dy - 0.16}]
    }

    if {$draw} {
        via1 $gvia $gy
        rect m2 $bar0 [expr {$gy - 0.13}] $bar1 [expr {$gy + 0.13}]
        set k 0
        foreach cx $strips {
            via1 $cx [expr {$k % 2 ? $sy : $dy}]
            incr k
        }
        rect m2 $bar0 [expr {$dy - 0.13}] $bar1 [expr {$dy + 0.13}]
        rect m2 $bar0 [expr {$sy - 0.13}] $bar1 [expr {$sy + 0.13}]
    }
    set top [expr {$yt1 + 0.03}]
    return [list [list $g $gy $bar0 $bar1] [list $d $dy $bar0 $bar1] [list $s $sy $bar0 $bar1] $bottom $top]
}

# ---------------------------------------------------------------- device lists
#
# Each entry: name kind w l nf even_net gate_net odd_net. The tail or supply goes on the even
# strips, which are the outer ones, so the ring nodes get the fewer strips.

set LEGS {
    {1 4.56 2 1.09} {2 5.26 2 1.25} {3 6.08 2 1.45} {4 7.02 2 1.67}
    {5 8.11 3 1.93} {6 9.37 3 2.23} {7 10.8 3 2.58}
}
set REPLEGS {
    {1 2.28 1 0.543} {2 2.63 1 0.627} {3 3.04 1 0.724} {4 3.51 1 0.836}
    {5 4.05 2 0.965} {6 4.68 2 1.12} {7 5.41 2 1.29}
}

# delay cell nfets, from the centre line outward
proc cell_nfets {c inp inn outp outn} {
    set list [list [list ${c}_dum0 n 4.5 0.15 1 vss vss vss]]
    foreach {half net gate} [list 1 $outn $inp 2 $outp $inn 3 $outp $inn 4 $outn $inp] {
        lappend list [list ${c}_min$half n 18.0 0.15 4 tail_$c $gate $net]
    }
    foreach {half net gate} [list 1 $outn $outp 2 $outp $outn 3 $outp $outn 4 $outn $outp] {
        lappend list [list ${c}_mlatch$half n 18.0 0.15 4 tail_$c $gate $net]
    }
    lappend list [list ${c}_mtail0 n 29.4 0.5 8 vss itune tail_$c]
    foreach leg $::LEGS {
        lassign $leg k w nf
        lappend list [list ${c}_mtail$k n $w 0.5 $nf vss gn$k tail_$c]
    }
    foreach leg $::LEGS {
        set k [lindex $leg 0]
        lappend list [list ${c}_mpassn$k n 0.84 0.15 1 gp${k}_$c t$k vp$c 4.2]
    }
    lappend list [list ${c}_dum1 n 0.84 0.15 1 vss vss vss]
    return $list
}

# delay cell pfets, from the centre line outward
proc cell_pfets {c outp outn} {
    set list [list [list ${c}_pdum0 p 3.5 0.15 1 vdd vdd vdd]]
    lappend list [list ${c}_mloadp0 p 7.0 0.15 2 vdd vp$c $outp]
    lappend list [list ${c}_mloadn0 p 7.0 0.15 2 vdd vp$c $outn]
    foreach leg $::LEGS {
        lassign $leg k w nf wl
        lappend list [list ${c}_mloadp$k p $wl 0.15 1 vdd gp${k}_$c $outp]
        lappend list [list ${c}_mloadn$k p $wl 0.15 1 vdd gp${k}_$c $outn]
    }
    foreach leg $::LEGS {
        set k [lindex $leg 0]
        lappend list [list ${c}_mpassp$k p 0.84 0.15 1 gp${k}_$c t${k}b vp$c 4.2]
        lappend list [list ${c}_mparkp$k p 0.42 0.15 1 gp${k}_$c t$k vdd 4.2]
    }
    lappend list [list ${c}_pdum1 p 0.84 0.15 1 vdd vdd vdd]
    return $list
}

# trim DAC nfets and pfets, from the centre line outward
proc dac_nfets {c} {
    set list [list [list dac${c}_mfeed n 16.5 0.5 5 vss itune vp$c]]
    set bits [list \
        [list dac${c}_mbit0 n 0.42 2 1 vss gb0_$c vp$c] \
        [list dac${c}_mbit1 n 0.84 2 1 vss gb1_$c vp$c] \
        [list dac${c}_mbit2 n 1.68 2 1 vss gb2_$c vp$c] \
        [list dac${c}_mbit3 n 3.36 2 1 vss gb3_$c vp$c] \
        [list dac${c}_mbit4 n 6.72 2 2 vss gb4_$c vp$c]]
    foreach k {0 1 2 3 4} {
        lappend list [lindex $bits $k]
        lappend list [list dac${c}_mpassn$k n 0.42 0.15 1 gb${k}_$c trim$c$k vunit]
        lappend list [list dac${c}_mpark$k n 0.42 0.15 1 vss trim${c}${k}b gb${k}_$c]
        lappend list [list dac${c}_minv${k}n n 0.42 0.15 1 vss trim$c$k trim${c}${k}b]
    }
    lappend list [list dac${c}_ndum n 0.42 0.15 1 vss vss vss]
    return $list
}

proc dac_pfets {c} {
    set list [list [list dac${c}_mdiode p 1.8 0.15 1 vdd vp$c vp$c]]
    lappend list [list dac${c}_msource p 10.0 0.15 3 vdd vbc vp$c]
    foreach k {0 1 2 3 4} {
        lappend list [list dac${c}_mpassp$k p 0.42 0.15 1 gb${k}_$c trim${c}${k}b vunit]
        lappend list [list dac${c}_minv${k}p p 0.84 0.15 1 vdd trim$c$k trim${c}${k}b]
    }
    lappend list [list dac${c}_pdum p 0.42 0.15 1 vdd vdd vdd]
    return $list
}

# tail leg switches and band decoder, left of cell a
set LEFT_N {
    {mitune n 3.9 0.5 2 vss itune itune}
}
lappend LEFT_N \
    {mtpassn1 n 0.84 0.15 1 gn1 t1 itune} {mtpark1 n 0.42 0.15 1 vss t1b gn1} \
    {mtpassn2 n 0.84 0.15 1 gn2 t2 itune} {mtpark2 n 0.42 0.15 1 vss t2b gn2} \
    {mtpassn3 n 0.84 0.15 1 gn3 t3 itune} {mtpark3 n 0.42 0.15 1 vss t3b gn3} \
    {mtpassn4 n 0.84 0.15 1 gn4 t4 itune} {mtpark4 n 0.42 0.15 1 vss t4b gn4} \
    {mtpassn5 n 0.84 0.15 1 gn5 t5 itune} {mtpark5 n 0.42 0.15 1 vss t5b gn5} \
    {mtpassn6 n 0.84 0.15 1 gn6 t6 itune} {mtpark6 n 0.42 0.15 1 vss t6b gn6} \
    {mtpassn7 n 0.84 0.15 1 gn7 t7 itune} {mtpark7 n 0.42 0.15 1 vss t7b gn7}
lappend LEFT_N \
    {mnor3n0 n 0.42 0.15 1 vss band0 t1b} {mnor3n1 n 0.42 0.15 1 vss band1 t1b} \
    {mnor3n2 n 0.42 0.15 1 vss band2 t1b} {minv1n n 0.42 0.15 1 vss t1b t1} \
    {mnor2n1 n 0.42 0.15 1 vss band1 t2b} {mnor2n2 n 0.42 0.15 1 vss band2 t2b} \
    {minv2n n 0.42 0.15 1 vss t2b t2} \
    {maoin0 n 0.42 0.15 1 vss band0 x3a} {maoin1 n 0.42 0.15 1 t3b band1 x3a} \
    {maoin2 n 0.42 0.15 1 vss band2 t3b} {minv3n n 0.42 0.15 1 vss t3b t3} \
    {minv4bn n 0.42 0.15 1 vss band2 t4b} {minv4n n 0.42 0.15 1 vss t4b t4} \
    {moain0 n 0.42 0.15 1 vss band0 x5a} {moain1 n 0.42 0.15 1 vss band1 x5a} \
    {moain2 n 0.42 0.15 1 t5b band2 x5a} {minv5n n 0.42 0.15 1 vss t5b t5} \
    {mnd2n1 n 0.42 0.15 1 vss band1 x6a} {mnd2n2 n 0.42 0.15 1 t6b band2 x6a} \
    {minv6n n 0.42 0.15 1 vss t6b t6} \
    {mnd3n0 n 0.42 0.15 1 vss band0 x7a} {mnd3n1 n 0.42 0.15 1 x7b band1 x7a} \
    {mnd3n2 n 0.42 0.15 1 t7b band2 x7b} {minv7n n 0.42 0.15 1 vss t7b t7} \
    {ldum n 0.42 0.15 1 vss vss vss}

set LEFT_P {
    {mtpassp1 p 0.84 0.15 1 gn1 t1b itune} {mtpassp2 p 0.84 0.15 1 gn2 t2b itune}
    {mtpassp3 p 0.84 0.15 1 gn3 t3b itune} {mtpassp4 p 0.84 0.15 1 gn4 t4b itune}
    {mtpassp5 p 0.84 0.15 1 gn5 t5b itune} {mtpassp6 p 0.84 0.15 1 gn6 t6b itune}
    {mtpassp7 p 0.84 0.15 1 gn7 t7b itune}
}
lappend LEFT_P \
    {mnor3p2 p 0.84 0.15 1 vdd band2 x1a} {mnor3p1 p 0.84 0.15 1 x1b band1 x1a} \
    {mnor3p0 p 0.84 0.15 1 x1b band0 t1b} {minv1p p 0.84 0.15 1 vdd t1b t1} \
    {mnor2p2 p 0.84 0.15 1 vdd band2 x2a} {mnor2p1 p 0.84 0.15 1 t2b band1 x2a} \
    {minv2p p 0.84 0.15 1 vdd t2b t2} \
    {maoip2 p 0.84 0.15 1 vdd band2 x3b} {maoip0 p 0.84 0.15 1 t3b band0 x3b} \
    {maoip1 p 0.84 0.15 1 t3b band1 x3b} {minv3p p 0.84 0.15 1 vdd t3b t3} \
    {minv4bp p 0.84 0.15 1 vdd band2 t4b} {minv4p p 0.84 0.15 1 vdd t4b t4} \
    {moaip0 p 0.84 0.15 1 vdd band0 x5b} {moaip1 p 0.84 0.15 1 t5b band1 x5b} \
    {moaip2 p 0.84 0.15 1 vdd band2 t5b} {minv5p p 0.84 0.15 1 vdd t5b t5} \
    {mnd2p1 p 0.84 0.15 1 vdd band1 t6b} {mnd2p2 p 0.84 0.15 1 vdd band2 t6b} \
    {minv6p p 0.84 0.15 1 vdd t6b t6} \
    {mnd3p0 p 0.84 0.15 1 vdd band0 t7b} {mnd3p1 p 0.84 0.15 1 vdd band1 t7b} \
    {mnd3p2 p 0.84 0.15 1 vdd band2 t7b} {minv7p p 0.84 0.15 1 vdd t7b t7} \
    {lpdum p 0.42 0.15 1 vdd vdd vdd}

# replica half-cell and its switches, right of cell b
set RIGHT_N {
    {mrepin n 9.0 0.15 3 reptail vdd rep}
    {mreptail0 n 14.7 0.5 4 vss itune reptail}
}
foreach leg $REPLEGS {
    lassign $leg k w nf
    lappend RIGHT_N [list mreptail$k n $w 0.5 $nf vss gn$k reptail]
}
foreach k {1 2 3 4 5 6 7} {
    lappend RIGHT_N [list mrpassn$k n 0.42 0.15 1 gpr$k t$k vpr]
}
lappend RIGHT_N {mrepfeed n 16.5 0.5 5 vss itune vpr} {mrepmid n 6.72 2 2 vss vunit vpr} \
    {rdum n 0.42 0.15 1 vss vss vss}

set RIGHT_P {}
lappend RIGHT_P {mrepload0 p 3.5 0.15 1 vdd vpr rep}
foreach leg $REPLEGS {
    lassign $leg k w nf wl
    lappend RIGHT_P [list mrepload$k p $wl 0.15 1 vdd gpr$k rep]
}
foreach k {1 2 3 4 5 6 7} {
    lappend RIGHT_P [list mrpassp$k p 0.42 0.15 1 gpr$k t${k}b vpr]
    lappend RIGHT_P [list mrpark$k p 0.42 0.15 1 gpr$k t$k vdd]
}
lappend RIGHT_P {mrepdiode p 1.8 0.15 1 vdd vpr vpr} {mrepsource p 10.0 0.15 3 vdd vbc vpr} \
    {rpdum p 0.42 0.15 1 vdd vdd vdd}

# unit bias and replica amplifier, right of DAC b
set BIAS_N {
    {munitn n 0.625 0.5 1 vss itune unitd}
    {munitd n 6.4 2 2 vss vunit vunit}
    {motat n 1.25 0.5 1 vss itune otat}
    {motaa n 4.0 0.5 1 otad vref otat}
    {motab n 4.0 0.5 1 vbc rep otat}
    {bdum n 0.42 0.15 1 vss vss vss}
}
set BIAS_P {
    {munitpd p 1.0 0.5 1 vdd unitd unitd}
    {munitpm p 1.0 0.5 1 vdd unitd vunit}
    {motapd p 2.0 0.5 1 vdd otad otad}
    {motapm p 2.0 0.5 1 vdd otad vbc}
    {bpdum p 0.42 0.15 1 vdd vdd vdd}
}

# ---------------------------------------------------------------- rows
#
# rows(NAME) = {kind channel rail devices}; the centre line is x = 0.

proc row_devices {body} {
    set ::devices {}
    uplevel 1 $body
    set list $::devices
    set ::devices {}
    return $list
}

set rows(n1) [list n c1 r1 [row_devices {
    set x [run 0 left 1 [cell_nfets a qn qp ip in]]
    run $x left 1 $LEFT_N 3.5
    set x [run 0 right 0 [cell_nfets b ip in qp qn]]
    run $x right 0 $RIGHT_N 3.5
}]]
set rows(p1) [list p c1 r2 [row_devices {
    set x [run 0 left 1 [cell_pfets a ip in]]
    run $x left 1 $LEFT_P 3.5
    set x [run 0 right 0 [cell_pfets b qp qn]]
    run $x right 0 $RIGHT_P 3.5
}]]
set rows(n2) [list n c2 r1 [row_devices {
    run 0 left 1 [dac_nfets a] 3.5
    set x [run 0 right 0 [dac_nfets b] 3.5]
    run [expr {$x + 2.0}] right 0 $BIAS_N 3.5
}]]
set rows(p2) [list p c2 r0 [row_devices {
    run 0 left 1 [dac_pfets a] 3.5
    set x [run 0 right 0 [dac_pfets b] 3.5]
    run [expr {$x + 2.0}] right 0 $BIAS_P 3.5
}]]

# ---------------------------------------------------------------- channels and tracks

# rails of each row: the net that its supply pins drop onto, and which way the channel lies
set RAIL_NET {r0 vdd r1 vss r2 vdd}
set TOWARD {n1 up p1 down n2 down p2 up}

# nets that both channels need, on an m3 column beside the rows; the supplies have their own
set SIDE_LEFT {itune vpa}
set SIDE_RIGHT {vpb vunit rep vbc vref}

# pins at row height 0 and the rows' extents
foreach name {n1 p1 n2 p2} {
    lassign $rows($name) kind channel rail list
    set low 1e9; set high -1e9; set x_low 1e9; set x_high -1e9
    set pins($name) {}
    foreach record $list {
        set built [build_device $record 0 0]
        lassign $built gate drain source bottom top
        foreach pin [list $gate $drain $source] { lappend pins($name) $pin }
        set low [expr {min($low, $bottom)}]
        set high [expr {max($high, $top)}]
        set x_low [expr {min($x_low, [lindex $gate 2])}]
        set x_high [expr {max($x_high, [lindex $gate 3])}]
    }
    set extent($name) [list $low $high $x_low $x_high]
}
set xmin 1e9; set xmax -1e9
foreach name {n1 p1 n2 p2} {
    set xmin [expr {min($xmin, [lindex $extent($name) 2])}]
    set xmax [expr {max($xmax, [lindex $extent($name) 3])}]
}

# side columns
set column_x {}
set i 0
foreach net $SIDE_LEFT { dict set column_x $net [expr {$xmin - 1.0 - $i * $PITCH}]; incr i }
set left_edge [expr {$xmin - 1.0 - $i * $PITCH}]
set i 0
foreach net $SIDE_RIGHT { dict set column_x $net [expr {$xmax + 1.0 + $i * $PITCH}]; incr i }
set right_edge [expr {$xmax + 1.0 + $i * $PITCH}]
set VDD_X [expr {$left_edge - 1.5}]
set VSS_X [expr {$right_edge + 1.5}]
dict set column_x vdd $VDD_X
dict set column_x vss $VSS_X

# net extents in each channel from the bars that reach it
proc is_rail_pin {row net} {
    return [expr {$net eq [dict get $::RAIL_NET [lindex $::rows($row) 2]]}]
}
foreach channel {c1 c2} { set span($channel) {} }
foreach name {n1 p1 n2 p2} {
    set channel [lindex $rows($name) 1]
    foreach pin $pins($name) {
        lassign $pin net y x0 x1
        if {[is_rail_pin $name $net]} continue
        if {[dict exists $span($channel) $net]} {
            lassign [dict get $span($channel) $net] a b
            dict set span($channel) $net [list [expr {min($a, $x0)}] [expr {max($b, $x1)}]]
        } else {
            dict set span($channel) $net [list $x0 $x1]
        }
    }
}
foreach channel {c1 c2} {
    dict for {net range} $span($channel) {
        if {[dict exists $column_x $net]} {
            set cx [dict get $column_x $net]
            lassign $range a b
            dict set span($channel) $net [list [expr {min($a, $cx - 0.3)}] [expr {max($b, $cx + 0.3)}]]
        }
    }
}

# Pack each channel's nets onto tracks, first fit, longest first.
proc pack {spans} {
    set order [lsort -real -decreasing -index 1 [lmap {net range} $spans {
        list $net [expr {[lindex $range 1] - [lindex $range 0]}]
    }]]
    set tracks {}
    foreach item $order {
        set net [lindex $item 0]
        lassign [dict get $spans $net] a b
        set placed 0
        for {set t 0} {$t < [llength $tracks]} {incr t} {
            set fits 1
            foreach other [lindex $tracks $t] {
                lassign [dict get $spans $other] c d
                if {$a < $d + 0.4 && $c < $b + 0.4} { set fits 0; break }
            }
            if {$fits} {
                lset tracks $t [concat [lindex $tracks $t] [list $net]]
                set placed 1
                break
            }
        }
        if {!$placed} { lappend tracks [list $net] }
    }
    return $tracks
}
# Order the tracks so that nets of the lower row lie low and those of the upper row high, which
# keeps stubs from the two rows out of each other's way.
foreach name {n1 p1 n2 p2} {
    set channel [lindex $rows($name) 1]
    set sign [expr {$name in {n1 p2} ? -1 : 1}]
    foreach pin $pins($name) {
        set net [lindex $pin 0]
        if {[is_rail_pin $name $net]} continue
        dict incr lean($channel) $net $sign
        dict incr count($channel) $net
    }
}
proc group_lean {channel group} {
    set total 0.0
    foreach net $group {
        set total [expr {$total + double([dict get $::lean($channel) $net]) / [dict get $::count($channel) $net]}]
    }
    return [expr {$total / [llength $group]}]
}

foreach channel {c1 c2} {
    set packed [pack $span($channel)]
    set tracks($channel) [lmap item [lsort -real -index 1 [lmap group $packed {
        list $group [group_lean $channel $group]
    }]] { lindex $item 0 }]
}

# Interleave the ring nodes as ip, qp, in, qn, so that no track runs beside its complement,
# whose coupling the differential swing would double.
set slots {}
foreach net {ip qp in qn} {
    set t 0
    foreach group $tracks(c1) {
        if {$net in $group} { lappend slots $t }
        incr t
    }
}
set groups [lmap t $slots { lindex $tracks(c1) $t }]
foreach t [lsort -integer $slots] group $groups { lset tracks(c1) $t $group }

foreach channel {c1 c2} {
    puts "layout: channel $channel holds [dict size $span($channel)] nets on [llength $tracks($channel)] tracks"
}

# ---------------------------------------------------------------- vertical stack

proc row_low {name} { return [lindex $::extent($name) 0] }
proc row_high {name} { return [lindex $::extent($name) 1] }

set y_rail(r0) 0.0
set y_row(p2) [q [expr {0.9 - [row_low p2]}]]
set c2_base [q [expr {$y_row(p2) + [row_high p2] + 0.6}]]
set c2_top [expr {$c2_base + ([llength $tracks(c2)] - 1) * $PITCH}]
set y_row(n2) [q [expr {$c2_top + 0.6 - [row_low n2]}]]
set y_rail(r1) [q [expr {$y_row(n2) + [row_high n2] + 0.9}]]
set y_row(n1) [q [expr {$y_rail(r1) + 0.9 - [row_low n1]}]]
set c1_base [q [expr {$y_row(n1) + [row_high n1] + 0.6}]]
set c1_top [expr {$c1_base + ([llength $tracks(c1)] - 1) * $PITCH}]
set y_row(p1) [q [expr {$c1_top + 0.6 - [row_low p1]}]]
set y_rail(r2) [q [expr {$y_row(p1) + [row_high p1] + 0.9}]]

foreach channel {c1 c2} base [list $c1_base $c2_base] {
    set t 0
    foreach group $tracks($channel) {
        foreach net $group { dict set track_y($channel) $net [expr {$base + $t * $PITCH}] }
        incr t
    }
}

puts "layout: rows at y [lmap name {p2 n2 n1 p1} { format %.2f $y_row($name) }] um,\
channels from [format %.2f $c2_base] and [format %.2f $c1_base] um"
# ---------------------------------------------------------------- devices and pins

set all_pins {}
foreach name {n1 p1 n2 p2} {
    lassign $rows($name) kind channel rail list
    foreach record $list {
        lassign [build_device $record $y_row($name) 1] gate drain source
        foreach pin [list $gate $drain $source] {
            lassign $pin net y x0 x1
            if {[is_rail_pin $name $net]} {
                set target $y_rail($rail)
            } else {
                set target [dict get $track_y($channel) $net]
            }
            lappend all_pins [list $net $y $target $x0 $x1 $channel [is_rail_pin $name $net]]
        }
    }
}
puts "layout: [llength $all_pins] pins placed"

# ---------------------------------------------------------------- stubs
#
# Each pin gets an m3 stub at the first x in its bar where no other stub comes within the m3
# space, except one of the same net in the same column. Pins with the narrowest bars choose
# first, and among those the longest stubs.

set stubs {}
proc clashes {x y0 y1 net} {
    foreach stub $::stubs {
        lassign $stub sx sy0 sy1 other
        if {$other eq $net && abs($sx - $x) < 0.001} continue
        if {abs($sx - $x) < 0.68 && $y0 < $sy1 + 0.68 && $sy0 < $y1 + 0.68} { return 1 }
    }
    return 0
}

set order [lsort -real -index 1 [lmap pin $all_pins {
    lassign $pin net y target x0 x1
    list $pin [expr {round(($x1 - $x0) * 2) * 1000 - abs($target - $y)}]
}]]
foreach item $order {
    lassign [lindex $item 0] net y target x0 x1 channel rail
    set y0 [expr {min($y, $target)}]
    set y1 [expr {max($y, $target)}]
    # a stub of the same net may share a column, so try those first
    set candidates {}
    foreach stub $stubs {
        lassign $stub sx sy0 sy1 other
        if {$other eq $net && $sx >= $x0 + 0.21 && $sx <= $x1 - 0.21} { lappend candidates $sx }
    }
    for {set x [expr {$x0 + 0.21}]} {$x <= $x1 - 0.21 + 1e-6} {set x [expr {$x + 0.05}]} {
        lappend candidates $x
    }
    set found ""
    foreach x $candidates {
        if {![clashes $x $y0 $y1 $net]} { set found $x; break }
    }
    if {$found eq ""} {
        puts "layout: no stub column for $net at y [q $y], x [q $x0] to [q $x1]"
        exit 1
    }
    lappend stubs [list $found $y0 $y1 $net]
    rect m3 [expr {$found - $STUB / 2}] [expr {$y0 - 0.19}] [expr {$found + $STUB / 2}] [expr {$y1 + 0.19}]
    via2 $found $y
    if {$rail} {
        via2 $found $target
    } else {
        via3 $found $target
        dict lappend ends($channel) $net $found
    }
}
puts "layout: [llength $stubs] stubs"

# ---------------------------------------------------------------- tracks and side columns

foreach channel {c1 c2} {
    dict for {net xs} $ends($channel) {
        set y [dict get $track_y($channel) $net]
        if {[dict exists $column_x $net]} {
            set cx [dict get $column_x $net]
            lappend xs $cx
            via3 $cx $y
            dict lappend column_points $net $y
        }
        set a [expr {[tcl::mathfunc::min {*}$xs] - 0.17}]
        set b [expr {[tcl::mathfunc::max {*}$xs] + 0.17}]
        rect m4 $a [expr {$y - $TRACK / 2}] $b [expr {$y + $TRACK / 2}]
        set track_end($channel,$net) [list $a $b $y]
    }
}

# ---------------------------------------------------------------- rails

# Draw a tap strip with its contacts up to m2 along y from x0 to x1.
proc rail {net y x0 x1} {
    if {$net eq "vss"} { set tap psd; set contact psc } else { set tap nsd; set contact nsc }
    rect $tap $x0 [expr {$y - 0.25}] $x1 [expr {$y + 0.25}]
    rect $contact [expr {$x0 + 0.15}] [expr {$y - 0.085}] [expr {$x1 - 0.15}] [expr {$y + 0.085}]
    rect li $x0 [expr {$y - 0.085}] $x1 [expr {$y + 0.085}]
    rect mcon [expr {$x0 + 0.2}] [expr {$y - 0.085}] [expr {$x1 - 0.2}] [expr {$y + 0.085}]
    rect m1 $x0 [expr {$y - 0.2}] $x1 [expr {$y + 0.2}]
    rect via1 [expr {$x0 + 0.3}] [expr {$y - 0.13}] [expr {$x1 - 0.3}] [expr {$y + 0.13}]
    rect m2 $x0 [expr {$y - 0.2}] $x1 [expr {$y + 0.2}]
}

set tap0 [expr {$xmin - 0.3}]
set tap1 [expr {$xmax + 0.3}]
foreach name {r0 r1 r2} {
    set net [dict get $RAIL_NET $name]
    rail $net $y_rail($name) $tap0 $tap1
}

# n-wells over the pfet rows and their vdd rails
rect nwell [expr {$tap0 - 0.4}] [expr {$y_rail(r0) - 0.6}] [expr {$tap1 + 0.4}] \
    [expr {$y_row(p2) + [row_high p2] + 0.2}]
rect nwell [expr {$tap0 - 0.4}] [expr {$y_row(p1) + [row_low p1] - 0.2}] [expr {$tap1 + 0.4}] \
    [expr {$y_rail(r2) + 0.6}]

# ---------------------------------------------------------------- compensation capacitor and swing divider
#
# Both sit right of the vss column. The capacitor's bottom plate touches the column on m3, and its
# top plate reaches the vbc column on m4 at the height of the vss rail, where no track runs.

set cap_x [expr {$VSS_X + 0.5}]
set cap_y [expr {$y_rail(r1) - 12.2}]
box [q $cap_x]um [q $cap_y]um [q $cap_x]um [q $cap_y]um
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 xccomp w 24 l 24
set vbc_x [dict get $column_x vbc]
rect m4 [expr {$vbc_x - 0.17}] [expr {$y_rail(r1) - 0.17}] [expr {$cap_x + 1.0}] [expr {$y_rail(r1) + 0.17}]
via3 $vbc_x $y_rail(r1)
dict lappend column_points vbc $y_rail(r1)

set res_x [expr {$cap_x + 25.86 + 1.2}]
set res_y [expr {$y_rail(r0) + 1.0}]
foreach name {xrswing xrbase} dx {0 2.0} length {47 52} {
    box [q [expr {$res_x + $dx}]]um [q $res_y]um [q [expr {$res_x + $dx}]]um [q $res_y]um
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 $name w 0.35 l $length guard 0
}

# vref joins the two lower heads and runs left to its column
set vref_y [expr {$res_y + 1.0}]
via1 [expr {$res_x + 0.175}] $vref_y
via1 [expr {$res_x + 2.175}] $vref_y
set vref_x [dict get $column_x vref]
rect m2 [expr {$vref_x - 0.2}] [expr {$vref_y - 0.15}] [expr {$res_x + 2.4}] [expr {$vref_y + 0.15}]
via2 $vref_x $vref_y
dict lappend column_points vref $vref_y

# swing divider top to the upper vdd rail, bottom leg to the vss column
set head [expr {$res_y + 50.75}]
via1 [expr {$res_x + 0.175}] $head
via2 [expr {$res_x + 0.175}] $head
rect m3 [expr {$res_x + 0.175 - $STUB / 2}] [expr {min($head, $y_rail(r2)) - 0.19}] \
    [expr {$res_x + 0.175 + $STUB / 2}] [expr {max($head, $y_rail(r2)) + 0.19}]
via2 [expr {$res_x + 0.175}] $y_rail(r2)
rect m2 $tap1 [expr {$y_rail(r2) - 0.2}] [expr {$res_x + 0.5}] [expr {$y_rail(r2) + 0.2}]

set foot [expr {$res_y + 54.4}]
via1 [expr {$res_x + 2.175}] $foot
rect m2 [expr {$VSS_X - 0.2}] [expr {$foot - 0.15}] [expr {$res_x + 2.4}] [expr {$foot + 0.15}]
via2 $VSS_X $foot

# ---------------------------------------------------------------- columns and supplies

dict for {net points} $column_points {
    set x [dict get $column_x $net]
    set a [tcl::mathfunc::min {*}$points]
    set b [tcl::mathfunc::max {*}$points]
    rect m3 [expr {$x - $STUB / 2}] [expr {$a - 0.19}] [expr {$x + $STUB / 2}] [expr {$b + 0.19}]
}

# vdd: both vdd rails out to the left-hand supply column, which also takes the vdd track
foreach name {r0 r2} {
    rect m2 [expr {$VDD_X - 0.5}] [expr {$y_rail($name) - 0.2}] $tap0 [expr {$y_rail($name) + 0.2}]
    via2 $VDD_X $y_rail($name)
}
rect m3 [expr {$VDD_X - 0.5}] [expr {$y_rail(r0) - 0.2}] [expr {$VDD_X + 0.5}] [expr {$y_rail(r2) + 0.2}]

# vss: the middle rail out to the right-hand supply column, which reaches the capacitor and divider
rect m2 $tap1 [expr {$y_rail(r1) - 0.2}] [expr {$VSS_X + 0.5}] [expr {$y_rail(r1) + 0.2}]
via2 $VSS_X $y_rail(r1)
rect m3 [expr {$VSS_X - 0.5}] [expr {min($cap_y, $y_rail(r1)) - 0.2}] [expr {$VSS_X + 0.5}] \
    [expr {max($cap_y + 24.4, $foot) + 0.2}]

# ---------------------------------------------------------------- ports

proc port_label {name layer x y} {
    box [q [expr {$x - 0.1}]]um [q [expr {$y - 0.1}]]um [q [expr {$x + 0.1}]]um [q [expr {$y + 0.1}]]um
    label $name c $layer
}

foreach {net channel} {band0 c1 band1 c1 band2 c1 ip c1 in c1 qp c1 qn c1
                       trima0 c2 trima1 c2 trima2 c2 trima3 c2 trima4 c2
                       trimb0 c2 trimb1 c2 trimb2 c2 trimb3 c2 trimb4 c2} {
    lassign $track_end($channel,$net) a b y
    port_label $net m4 [expr {($a + $b) / 2.0}] $y
}
port_label itune m3 [dict get $column_x itune] [lindex [dict get $column_points itune] 0]
port_label vdd m3 $VDD_X [expr {($y_rail(r0) + $y_rail(r2)) / 2.0}]
port_label vss m3 $VSS_X $y_rail(r1)

set order 1
foreach name {vdd vss itune band0 band1 band2 trima0 trima1 trima2 trima3 trima4
              trimb0 trimb1 trimb2 trimb3 trimb4 ip in qp qn} {
    select clear
    findlabel $name
    port make $order
    incr order
}

# ---------------------------------------------------------------- output

select top cell
puts "layout: pq_ringcore [box width] x [box height] (internal units of 5 nm)"
gds write $out/pq_ringcore.gds
puts "layout: wrote $out/pq_ringcore.gds"
quit -noprompt
