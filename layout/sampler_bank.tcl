units microns
snap internal
drc off

file mkdir build/layout
cd build/layout
load sampler_bank -force
select top cell
erase

# placement frame
set ox 0
set sx 1
set oy 0

proc frame {x y mirror} {
    global ox oy sx
    set ox $x
    set oy $y
    set sx [expr {$mirror ? -1 : 1}]
}

proc rect {layer x1 y1 x2 y2} {
    global ox oy sx drawn
    set left [expr {$ox + $sx * $x1}]
    set right [expr {$ox + $sx * $x2}]
    if {$left > $right} { lassign [list $right $left] left right }
    box $left [expr {$oy + $y1}] $right [expr {$oy + $y2}]
    paint $layer
    if {$layer in {metal3 metal4}} {
        lappend drawn($layer) [list $left [expr {$oy + $y1}] $right [expr {$oy + $y2}]]
    }
}

# true when no metal3 or metal4 drawn so far comes within the box (global um)
proc clear {layer x1 y1 x2 y2} {
    global drawn
    if {![info exists drawn($layer)]} { return 1 }
    foreach shape $drawn($layer) {
        lassign $shape left bottom right top
        if {$left < $x2 && $right > $x1 && $bottom < $y2 && $top > $y1} { return 0 }
    }
    return 1
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# vias with their landing pads
proc via1 {x y} {
    square via1 $x $y 0.13
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    square via2 $x $y 0.14
    square metal2 $x $y 0.19
    square metal3 $x $y 0.19
}

proc via3 {x y} {
    square via3 $x $y 0.16
    square metal3 $x $y 0.21
    square metal4 $x $y 0.21
}

proc hwire {layer y x1 x2} {
    rect $layer $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
}

proc vwire {layer x y1 y2} {
    rect $layer [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2
}

# kit devices, one cell per kind and size
array set cells {}

proc kitcell {key generator args} {
    global cells
    if {![info exists cells($key)]} {
        box 0 -200 0 -200
        magic::gencell $generator scratch {*}$args
        set cells($key) [instance list celldef scratch]
        select cell scratch
        delete
    }
    return $cells($key)
}

proc place {cell x y} {
    global ox oy sx
    set orient [expr {$sx < 0 ? "h" : "0"}]
    getcell $cell $orient child 0 0 parent [expr {$ox + $sx * $x}] [expr {$oy + $y}]
}

# nmos gates contact below the device and pmos gates above it, so that both rows
# keep their sources and drains on the side of the channels between them
proc mosfet {type w l x bottom {flavor ""}} {
    if {$type eq "nfet"} {
        set cell [kitcell $type/$w/$l sky130::sky130_fd_pr__nfet_01v8 \
            w $w l $l nf 1 m 1 guard 0 viasrc 100 viadrn 100 viagate 100 topc 0 botc 1]
        set y [expr {$bottom + $w / 2.0 - 0.155}]
    } else {
        set cell [kitcell $type$flavor/$w/$l sky130::sky130_fd_pr__pfet_01v8$flavor \
            w $w l $l nf 1 m 1 guard 0 viasrc 100 viadrn 100 viagate 100 topc 1 botc 0]
        set y [expr {$bottom + $w / 2.0 + 0.18}]
    }
    place $cell $x $y
}

proc mim {w x y} {
    set cell [kitcell mim/$w sky130::sky130_fd_pr__cap_mim_m3_1 w $w l $w]
    place $cell $x $y
}

# row pair with its channels
# A "-" in a channel list leaves a free track, and "a/b" puts two nets whose
# tracks do not overlap on one row.
set pitch 0.56

proc stack {channel nets start} {
    global pitch track
    set y $start
    foreach row $nets {
        foreach net [split $row /] {
            if {$net ne "-"} { set track($channel,$net) $y }
        }
        set y [expr {$y + $pitch}]
    }
    return [expr {$y - $pitch}]
}

proc tallest {devices} {
    set tall 0
    foreach device $devices {
        set tall [expr {max($tall, [lindex $device 1])}]
    }
    return $tall
}

proc block {width nmos pmos below lower upper jumpers} {
    global track pins top

    array unset track
    array unset pins
    set nbottom 1.0
    if {[llength $below] > 0} {
        set nbottom [expr {[stack B $below 0.6] + 0.9}]
    }
    set ptap [expr {$nbottom + [tallest $nmos] + 0.6}]
    set y [stack L $lower [expr {$ptap + 1.01}]]
    set y [stack H $upper [expr {$y + 1.0}]]
    set ntap [expr {$y + 0.6}]
    set pbottom [expr {$ntap + 1.01}]
    set top [expr {$pbottom + [tallest $pmos] + 0.9}]

    # substrate and well ties
    rect psubdiff 0 $ptap $width [expr {$ptap + 0.41}]
    rect locali 0 [expr {$ptap + 0.04}] $width [expr {$ptap + 0.37}]
    rect nwell 0 [expr {$ntap - 0.4}] $width [expr {$top - 0.1}]
    rect nsubdiff 0.25 $ntap [expr {$width - 0.25}] [expr {$ntap + 0.41}]
    rect locali 0 [expr {$ntap + 0.04}] $width [expr {$ntap + 0.37}]
    for {set x 0.4} {$x < $width - 0.3} {set x [expr {$x + 0.65}]} {
        square psubdiffcont $x [expr {$ptap + 0.205}] 0.085
        square nsubdiffcont $x [expr {$ntap + 0.205}] 0.085
    }

    set ntop [expr {$nbottom + [tallest $nmos]}]
    foreach device $nmos {
        route nfet $device [expr {$ntop - [lindex $device 1]}] L vss [expr {$ptap + 0.205}]
    }
    foreach device $pmos {
        route pfet $device $pbottom H vdd [expr {$ntap + 0.205}]
    }

    # links between channels
    foreach {net x extend} $jumpers {
        set ys {}
        foreach channel {B L H} {
            if {[info exists track($channel,$net)]} {
                lappend ys $track($channel,$net)
                via2 $x $track($channel,$net)
                lappend pins($channel,$net) $x
            }
        }
        switch -- $extend {
            top { lappend ys $top }
            root { lappend ys [expr {$top + 0.5}] }
            "" {}
            default { lappend ys $extend }
        }
        vwire metal3 $x [expr {[tcl::mathfunc::min {*}$ys] - 0.19}] [expr {[tcl::mathfunc::max {*}$ys] + 0.19}]
    }

    # channel tracks
    foreach key [array names track] {
        lassign [split $key ,] channel net
        if {[string range $net 0 2] in {vss vdd}} {
            hwire metal2 $track($key) 0 $width
        } elseif {[info exists pins($key)]} {
            set low [expr {[tcl::mathfunc::min {*}$pins($key)] - 0.2}]
            set high [expr {[tcl::mathfunc::max {*}$pins($key)] + 0.2}]
            if {$net in {inp inn}} { set high $width }
            hwire metal2 $track($key) $low $high
        }
    }
}

# device, stubs and gate riser
# The gate is taken round the device's left or right side to the same channel,
# or straight down to the channel under the row for an nmos marked "below".
proc route {type device bottom channel supply tie} {
    global track pins
    lassign $device x w l gate left right where flavor
    mosfet $type $w $l $x $bottom $flavor
    set half [expr {max(0.145, $l / 2.0 - 0.02)}]
    set side [expr {$where eq "left" ? -1 : 1}]
    set riser [expr {$x + $side * ($l / 2.0 + 0.575)}]
    if {$type eq "nfet"} {
        set pad_low [expr {$bottom - 0.39}]
        set pad_high [expr {$bottom - 0.16}]
    } else {
        set pad_low [expr {$bottom + $w + 0.205}]
        set pad_high [expr {$bottom + $w + 0.435}]
    }
    if {$where eq "below"} {
        set y $track(B,$gate)
        rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] $pad_high
        via1 $x $y
        lappend pins(B,$gate) $x
    } else {
        set y $track($channel,$gate)
        rect metal1 [expr {$x - $side * $half}] $pad_low [expr {$riser + $side * 0.13}] $pad_high
        if {$type eq "nfet"} {
            rect metal1 [expr {$riser - 0.13}] $pad_low [expr {$riser + 0.13}] [expr {$y + 0.16}]
        } else {
            rect metal1 [expr {$riser - 0.13}] [expr {$y - 0.16}] [expr {$riser + 0.13}] $pad_high
        }
        via1 $riser $y
        lappend pins($channel,$gate) $riser
    }
    set offset [expr {$l / 2.0 + 0.145}]
    foreach net [list $left $right] side {-1 1} {
        set xs [expr {$x + $side * $offset}]
        set y $track($channel,$net)
        if {$type eq "nfet"} {
            rect metal1 [expr {$xs - 0.13}] [expr {$bottom + $w - 0.1}] [expr {$xs + 0.13}] [expr {$y + 0.16}]
        } else {
            rect metal1 [expr {$xs - 0.13}] [expr {$y - 0.16}] [expr {$xs + 0.13}] [expr {$bottom + 0.1}]
        }
        via1 $xs $y
        lappend pins($channel,$net) $xs
        if {$net eq $supply} {
            square mcon $xs $tie 0.085
        }
    }
}

# sampler slice
set slice_width 19.6
set axis 12.7

proc slice {} {
    global slice_width axis top core
    set nmos [list \
        {1.15 1 1 ck vss vss right} \
        {2.95 1.2 0.15 ph ck_m vss right} \
        {4.25 3.5 0.15 ck_m ck vss right}]
    set pmos [list \
        {1.65 2.8 0.15 ph ck_m vdd right} \
        {2.95 4 0.15 ck_m ck vdd right} \
        {4.25 4 0.15 ck_m vdd ck right}]

    # input pair on the axis, tail units beside it
    lappend nmos \
        [list [expr {$axis - 1.95}] 4 0.15 ck vss tail left] \
        [list [expr {$axis - 0.65}] 4 0.15 inp x1 tail below] \
        [list [expr {$axis + 0.65}] 4 0.15 inn tail x2 below] \
        [list [expr {$axis + 1.95}] 4 0.15 ck tail vss right]

    block $slice_width $nmos $pmos \
        {inp - inn} \
        {x1/x2 tail vss ck_m ph ck} \
        {ck ph ck_m vdd} \
        [list ph 0.6 top ck_m 2.95 "" ck $axis top \
            x1 [expr {$axis - 2.4}] top x2 [expr {$axis + 2.4}] top]

    # core above the rows, joined to them on metal3
    set base [expr {$top + 1.0}]
    core $base
    foreach {x net} [list $axis ck [expr {$axis - 2.4}] x1 [expr {$axis + 2.4}] x2 $core(q) q] {
        via2 $x $core(track,$net)
    }
    foreach {x low high} [list 0.6 $top $core(top) $axis $top $core(top) \
        [expr {$axis - 2.4}] $top $core(track,x1) [expr {$axis + 2.4}] $top $core(track,x1) \
        $core(q) $core(track,q) $core(top)] {
        vwire metal3 $x [expr {$low - 0.19}] [expr {$high + 0.19}]
    }
    set top $core(top)
}

# strongarm core and latch
# The core keeps its nodes off the slice's channels. Drains reach the gap between its
# rows on metal1, each gate is contacted there on a poly jog beside its device, and
# every net has one short metal2 track in the gap.
proc core {base} {
    global slice_width axis core
    set width $slice_width
    set ptap $base
    set nbottom [expr {$ptap + 0.81}]
    set ntop [expr {$nbottom + 2}]
    set order {x1 q on ck op qb}
    set i 0
    foreach net $order {
        set y [expr {$ntop + 0.55 + 0.56 * $i}]
        set core(track,$net) $y
        incr i
    }
    set core(track,x2) $core(track,x1)
    set pbottom [expr {$core(track,qb) + 0.55}]
    set ntap [expr {$pbottom + 2.4}]
    set core(top) [expr {$ntap + 0.9}]
    set core(vss) [expr {$ptap + 0.205}]
    set core(vdd) [expr {$ntap + 0.205}]
    set core(ntop) $ntop
    set core(pbottom) $pbottom
    set core(q) [expr {$axis - 5.6}]

    # substrate and well ties
    rect psubdiff 0 $ptap $width [expr {$ptap + 0.41}]
    rect locali 0 [expr {$ptap + 0.04}] $width [expr {$ptap + 0.37}]
    rect metal1 0 [expr {$ptap + 0.045}] $width [expr {$ptap + 0.365}]
    rect nwell 0 [expr {$pbottom - 0.4}] $width [expr {$core(top) - 0.1}]
    rect nsubdiff 0.25 $ntap [expr {$width - 0.25}] [expr {$ntap + 0.41}]
    rect locali 0 [expr {$ntap + 0.04}] $width [expr {$ntap + 0.37}]
    rect metal1 0 [expr {$ntap + 0.045}] $width [expr {$ntap + 0.365}]
    for {set x 0.4} {$x < $width - 0.3} {set x [expr {$x + 0.65}]} {
        square psubdiffcont $x [expr {$ptap + 0.205}] 0.085
        square nsubdiffcont $x [expr {$ntap + 0.205}] 0.085
    }
    foreach x [list 0.4 [expr {$width - 0.4}]] {
        foreach y [list $core(vss) $core(vdd)] {
            square mcon $x $y 0.085
            via1 $x $y
        }
    }

    # left half as position, row, width, gate, inner and outer column
    # The right half mirrors it with the nets of each pair swapped.
    set devices {
        0 n 2    op  x1     on
        2 n 2    on  vss    qn_mid
        3 n 2    qb  qn_mid q
        0 p 1    op  vdd    on
        1 p 1    ck  on     vdd
        2 p 2    on  vdd    q
        3 p 2    qb  q      vdd
        4 p 2    ck  vdd    x1
    }
    array set swap {on op op on x1 x2 x2 x1 q qb qb q qn_mid qb_mid vss vss vdd vdd ck ck}
    set pins(ck) $axis
    set pins(x1) [expr {$axis - 2.4}]
    set pins(x2) [expr {$axis + 2.4}]
    set pins(q) $core(q)
    foreach side {-1 1} {
        foreach {k row w gate inner outer} $devices {
            if {$side > 0} {
                foreach name {gate inner outer} { set $name $swap([set $name]) }
            }
            set x [expr {$axis + $side * (0.65 + 1.3 * $k)}]
            if {$row eq "n"} {
                set cell [kitcell n/$w sky130::sky130_fd_pr__nfet_01v8 \
                    w $w l 0.15 nf 1 m 1 guard 0 viasrc 100 viadrn 100 topc 0 botc 0]
                place $cell $x [expr {$ntop - $w / 2.0}]
                set edge $ntop
                set tie $core(vss)
                set supply vss
            } else {
                set cell [kitcell p/$w sky130::sky130_fd_pr__pfet_01v8 \
                    w $w l 0.15 nf 1 m 1 guard 0 viasrc 100 viadrn 100 topc 0 botc 0]
                place $cell $x [expr {$pbottom + $w / 2.0}]
                set edge $pbottom
                set tie $core(vdd)
                set supply vdd
            }
            set far [expr {$row eq "n" ? $nbottom : $pbottom + $w}]
            foreach net [list $inner $outer] offset {-0.22 0.22} {
                set xs [expr {$x + $side * $offset}]
                if {$net eq $supply} {
                    rect metal1 [expr {$xs - 0.13}] [expr {min($far, $tie)}] [expr {$xs + 0.13}] [expr {max($far, $tie)}]
                    square mcon $xs $tie 0.085
                } elseif {[info exists core(track,$net)]} {
                    lappend pins($net) $xs
                    lappend drops($net) [list $xs $edge]
                } else {
                    lappend bridges($row,$net) $xs [expr {$far + ($edge - $far) / 2.0}]
                }
            }
            lappend gates($x,$gate) $row
        }
    }

    # drains to their tracks
    foreach net [array names drops] {
        foreach drop $drops($net) {
            lassign $drop x edge
            set y $core(track,$net)
            rect metal1 [expr {$x - 0.13}] [expr {min($edge, $y - 0.16)}] \
                [expr {$x + 0.13}] [expr {max($edge, $y + 0.16)}]
            via1 $x $y
        }
    }

    # drains shared inside a row
    foreach key [array names bridges] {
        set xs {}
        foreach {x y} $bridges($key) { lappend xs $x }
        rect metal1 [expr {[tcl::mathfunc::min {*}$xs] - 0.13}] [expr {$y - 0.15}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.13}] [expr {$y + 0.15}]
    }

    # gates, contacted on a jog away from the axis
    foreach key [array names gates] {
        lassign [split $key ,] x net
        set rows $gates($key)
        set y $core(track,$net)
        set side [expr {$x < $axis ? -1 : 1}]
        set mid [expr {$x + $side * 0.65}]
        set low [expr {"n" in $rows ? $core(ntop) : $y - 0.075}]
        set high [expr {"p" in $rows ? $core(pbottom) : $y + 0.075}]
        rect poly [expr {$x - 0.075}] $low [expr {$x + 0.075}] $high
        rect poly [expr {min($x, $mid) - 0.075}] [expr {$y - 0.075}] [expr {max($x, $mid) + 0.075}] [expr {$y + 0.075}]
        square poly $mid $y 0.165
        square polycont $mid $y 0.085
        rect locali [expr {$mid - 0.165}] [expr {$y - 0.085}] [expr {$mid + 0.165}] [expr {$y + 0.085}]
        square mcon $mid $y 0.085
        via1 $mid $y
        lappend pins($net) $mid
    }

    # tracks
    foreach net [array names pins] {
        set xs $pins($net)
        hwire metal2 $core(track,$net) [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]
    }
}

# data path
set data_width 15.2
set mim_delay 7.9
set mim_load 3.5

# r runs between supply tracks in both channels, away from ldo and m, which swing
# against it
proc data_path {} {
    global data_width track top mim_delay mim_load rail data_y
    set nmos {
        {0.9 3.5 0.15 m b vss right}
        {2.2 3 0.15 r vss m right}
        {3.5 3 0.15 r m vss right}
        {4.8 3 0.15 r vss m right}
        {10.0 2.4 0.15 r vss ldo right}
        {11.3 2.4 0.15 r ldo vss right}
    }
    set pmos {
        {0.9 4 0.15 m b vdd right}
        {2.2 4 0.15 m vdd b right}
        {3.5 4.15 0.15 r m vdd right}
        {4.8 4.15 0.15 r vdd m right}
        {6.1 3.1 0.15 r ldo vdd right}
        {7.4 3.1 0.15 r vdd ldo right}
        {8.7 3.1 0.15 r ldo vdd right}
        {10.0 3.1 0.15 r vdd ldo right}
        {11.3 3.1 0.15 r ldo vdd right}
        {12.6 3.1 0.15 r vdd ldo right}
        {13.9 3.1 0.15 r ldo vdd right}
    }
    # the delay capacitor's drop moves out with its size, clear of its mirror image
    set delay_x [expr {max(3.0, $mim_delay / 2.0 + 0.5)}]
    set load_x 13.6
    block $data_width $nmos $pmos {} \
        {vss r vss_s b m ldo} \
        {ldo m b vdd_s r vdd} \
        [list b 1.0 root m $delay_x -0.05 ldo 10.65 "" r $load_x -0.05]

    # shields joined to their supply at the outer end
    foreach x [list [expr {$data_width - 0.3}]] {
        foreach {main shield} [list $track(L,vss) $track(L,vss_s) $track(H,vdd_s) $track(H,vdd)] {
            via2 $x $main
            via2 $x $shield
            vwire metal3 $x [expr {min($main, $shield) - 0.19}] [expr {max($main, $shield) + 0.19}]
        }
    }

    replica [expr {$data_width + 1.2}] $load_x

    # replica load and data delay capacitors
    # Each capacitor hangs 1.6 um below the lowest metal3 above it, clear of the
    # 1.34 um that capm.11 asks of unrelated metal3.
    foreach {net x w} [list m $delay_x $mim_delay r $load_x $mim_load] {
        set origin [expr {$x + 1.8}]
        mim $w $origin [expr {-1.65 - $w / 2.0}]
        via3 $x -0.05
        rect metal4 [expr {$x - 0.15}] -2.0 [expr {$x + 0.15}] 0.16
        rect metal3 [expr {$origin - 0.5}] [expr {$rail - $data_y - 0.19}] [expr {$origin + 0.5}] [expr {-1.75 - $w}]
        via2 $origin [expr {$rail - $data_y}]
    }
}

# diffusion stripe with its contacts, and its metal1 taken to y
proc stripe {contact x bottom top y} {
    rect $contact [expr {$x - 0.085}] [expr {$bottom + 0.06}] [expr {$x + 0.085}] [expr {$top - 0.06}]
    rect locali [expr {$x - 0.085}] [expr {$bottom - 0.02}] [expr {$x + 0.085}] [expr {$top + 0.02}]
    rect mcon [expr {$x - 0.085}] [expr {$bottom + 0.06}] [expr {$x + 0.085}] [expr {$top - 0.06}]
    rect metal1 [expr {$x - 0.13}] [expr {min($bottom, $y)}] [expr {$x + 0.13}] [expr {max($top, $y)}]
}

proc tie {diff contact x1 x2 y} {
    rect $diff $x1 $y $x2 [expr {$y + 0.41}]
    rect locali $x1 [expr {$y + 0.04}] $x2 [expr {$y + 0.37}]
    rect metal1 $x1 [expr {$y + 0.045}] $x2 [expr {$y + 0.365}]
    for {set x [expr {$x1 + 0.25}]} {$x < $x2 - 0.2} {set x [expr {$x + 0.5}]} {
        square $contact $x [expr {$y + 0.205}] 0.085
        square mcon $x [expr {$y + 0.205}] 0.085
    }
}

# replica driver, drawn as an inverter pair on common poly so that its inner node
# rmid stays as short as the distribution's. The second stage has two fingers on one
# drain in both devices, as phase_dist's driver has.
proc replica {x0 link} {
    global track data_width replica_d
    set n_low 2.0
    set n_high 5.5
    set p_low 8.0
    set p_high 16.0
    set first [expr {$x0 + 1.6}]
    set vss_tie 1.0
    set vdd_tie 16.6

    # wells and ties
    rect nwell [expr {$data_width - 0.2}] [expr {$p_low - 0.4}] [expr {$first + 1.0}] [expr {$vdd_tie + 0.8}]
    tie psubdiff psubdiffcont [expr {$x0 - 0.7}] [expr {$first + 0.8}] $vss_tie
    tie nsubdiff nsubdiffcont [expr {$x0 - 0.7}] [expr {$first + 0.8}] $vdd_tie

    # diffusion, second stage then first
    rect ndiff [expr {$x0 - 0.145}] $n_low [expr {$x0 + 1.105}] $n_high
    rect pdiff [expr {$x0 - 0.145}] $p_low [expr {$x0 + 1.105}] $p_high
    rect ndiff [expr {$first - 0.145}] [expr {$n_high - 1.2}] [expr {$first + 0.625}] $n_high
    rect pdiff [expr {$first - 0.145}] $p_low [expr {$first + 0.625}] [expr {$p_low + 2.8}]

    # gates on common poly, rmid joined in the gap above the nmos
    foreach x [list [expr {$x0 + 0.24}] [expr {$x0 + 0.72}]] {
        rect poly [expr {$x - 0.075}] [expr {$n_low - 0.13}] [expr {$x + 0.075}] [expr {$p_high + 0.13}]
    }
    set bar [expr {$n_high + 0.4}]
    rect poly [expr {$x0 + 0.075}] [expr {$bar - 0.165}] [expr {$x0 + 1.125}] [expr {$bar + 0.165}]
    set contact [expr {$x0 + 0.96}]
    square polycont $contact $bar 0.085
    rect locali [expr {$contact - 0.085}] [expr {$bar - 0.165}] [expr {$contact + 0.085}] [expr {$bar + 0.165}]
    square mcon $contact $bar 0.085
    set gate [expr {$first + 0.24}]
    rect poly [expr {$gate - 0.075}] [expr {$n_high - 1.33}] [expr {$gate + 0.075}] [expr {$p_low + 2.93}]

    # d contacted on a jog in the gap, and labelled on metal3
    set dy [expr {$p_low - 0.8}]
    set dx [expr {$first - 0.2}]
    rect poly [expr {$dx - 0.165}] [expr {$dy - 0.165}] [expr {$gate + 0.075}] [expr {$dy + 0.165}]
    square polycont $dx $dy 0.085
    rect locali [expr {$dx - 0.085}] [expr {$dy - 0.165}] [expr {$dx + 0.085}] [expr {$dy + 0.165}]
    square mcon $dx $dy 0.085
    via1 $dx $dy
    via2 $dx $dy
    square metal3 $dx $dy 0.25
    set replica_d [list $dx $dy]

    # rmid from the gate contact to the first stage's drains
    set drain [expr {$first + 0.48}]
    rect metal1 [expr {$contact - 0.145}] [expr {$bar - 0.115}] [expr {$drain + 0.13}] [expr {$bar + 0.115}]
    stripe ndiffc $drain [expr {$n_high - 1.2}] $n_high $bar
    stripe pdiffc $drain $p_low [expr {$p_low + 2.8}] $bar

    # sources to the ties, r between the stages' drains and into the channel's r track
    foreach x [list $x0 [expr {$x0 + 0.96}]] {
        stripe ndiffc $x $n_low $n_high [expr {$vss_tie + 0.2}]
        stripe pdiffc $x $p_low $p_high [expr {$vdd_tie + 0.2}]
        square mcon $x [expr {$vss_tie + 0.205}] 0.085
        square mcon $x [expr {$vdd_tie + 0.205}] 0.085
    }
    stripe ndiffc $first [expr {$n_high - 1.2}] $n_high [expr {$vss_tie + 0.2}]
    stripe pdiffc $first $p_low [expr {$p_low + 2.8}] [expr {$vdd_tie + 0.2}]
    set out [expr {$x0 + 0.48}]
    stripe ndiffc $out $n_low $n_high $p_low
    stripe pdiffc $out $p_low $p_high $n_high
    via1 $out $track(L,r)
    hwire metal2 $track(L,r) $link $out

    # ties to the supply tracks that pass over the driver
    set x [expr {$x0 - 0.5}]
    rect metal1 [expr {$x - 0.13}] $vss_tie [expr {$x + 0.13}] [expr {$track(L,vss) + 0.16}]
    via1 $x $track(L,vss)
    rect metal1 [expr {$x - 0.13}] [expr {$track(H,vdd) - 0.16}] [expr {$x + 0.13}] [expr {$vdd_tie + 0.41}]
    via1 $x $track(H,vdd)
}

proc pin {name number layer x y class use} {
    global ox oy sx
    set px [expr {$ox + $sx * $x}]
    set py [expr {$oy + $y}]
    box $px $py $px $py
    label $name c $layer
    port make $number
    port class $class
    port use $use
}

# floorplan
set rail 0.4
set data_y [expr {max(9.0, $rail + 3.6 + $mim_delay)}]
set strap 2.0
set strap_vss [expr {2 * $slice_width + 0.4 + $strap / 2.0}]
set strap_vdd [expr {$strap_vss + $strap + 0.4}]

# data paths, mirrored about the bank's centre line
foreach {mirror name number} {1 d_p 1 0 d_n 2} {
    frame 0 $data_y $mirror
    data_path
    pin $name $number metal3 {*}$replica_d input signal
}
set data_vss [expr {$data_y + $track(L,vss)}]
set data_vdd [expr {$data_y + $track(H,vdd)}]
set root [expr {$data_y + $top + 0.5}]
set trunk_p [expr {$root + 0.8}]
set trunk_n [expr {$trunk_p + 0.8}]
set bank_y [expr {$trunk_n + 0.6}]

# samplers, one mirrored pair on each side of the centre line
set number 3
foreach {x mirror phase} [list [expr {-2 * $slice_width}] 0 0 0 1 90 0 0 180 [expr {2 * $slice_width}] 1 270] {
    frame $x $bank_y $mirror
    slice
    pin ph$phase $number metal3 0.6 $top input signal
    pin q$phase [expr {$number + 4}] metal3 $core(q) $top output signal
    pin ck${phase}_o [expr {$number + 8}] metal3 $axis $top output signal
    incr number
}
set input_p [expr {$bank_y + $track(B,inp)}]
set input_n [expr {$bank_y + $track(B,inn)}]
set bank_vss [expr {$bank_y + $track(L,vss)}]
set bank_vdd [expr {$bank_y + $track(H,vdd)}]
set core_vss [expr {$bank_y + $core(vss)}]
set core_vdd [expr {$bank_y + $core(vdd)}]
frame 0 0 0

# dp_b tree, fed at each pair's centre
rect metal3 -1.15 [expr {$root - 0.15}] 0.15 [expr {$root + 0.15}]
vwire metal3 0 [expr {$root - 0.15}] [expr {$trunk_p + 0.19}]
via2 0 $trunk_p
hwire metal2 $trunk_p [expr {-$slice_width - 0.2}] [expr {$slice_width + 0.2}]
foreach x [list [expr {-$slice_width}] $slice_width] {
    via2 $x $trunk_p
    vwire metal3 $x [expr {$trunk_p - 0.19}] [expr {$input_p + 0.19}]
    via2 $x $input_p
}

# dn_b tree, on metal4 to cross the dp_b risers
via3 1.0 $root
rect metal4 -0.15 [expr {$root - 0.15}] 1.21 [expr {$root + 0.15}]
vwire metal4 0 [expr {$root - 0.15}] [expr {$trunk_n + 0.15}]
hwire metal4 $trunk_n [expr {-$slice_width - 0.15}] [expr {$slice_width + 0.15}]
foreach x [list [expr {-$slice_width}] $slice_width] {
    vwire metal4 $x [expr {$trunk_n - 0.15}] [expr {$input_n + 0.21}]
    via3 $x $input_n
    via2 $x $input_n
    rect metal3 [expr {$x - 0.21}] [expr {$input_n - 0.21}] [expr {$x + 0.21}] [expr {$input_n + 0.4}]
}

# supply tracks, straps and pins
# Metal4 straps lie over the main supply tracks and drop to them wherever metal3 is
# free. Metal3 straps at both ends join them, and each end carries a vdd and a vss pin.
set vss_tracks [list $rail $data_vss $bank_vss $core_vss]
set vdd_tracks [list $data_vdd $bank_vdd $core_vdd]
foreach net {vss vdd} {
    set reach [expr {[set strap_$net] + $strap / 2.0}]
    foreach y [set ${net}_tracks] {
        hwire metal2 $y -$reach $reach
    }
}
set mesh_vss [list $rail $data_vss $bank_vss $core_vss]
set mesh_vdd [list $data_vdd $bank_vdd $core_vdd]
set drops 0
foreach net {vss vdd} {
    set reach [expr {[set strap_$net] + $strap / 2.0}]
    foreach y [set mesh_$net] {
        set low [expr {$y - $strap / 2.0}]
        set high [expr {$y + $strap / 2.0}]
        if {![clear metal4 -$reach [expr {$low - 0.3}] $reach [expr {$high + 0.3}]]} {
            puts "sampler_bank: $net strap at $y meets other metal4"
        }
        for {set x [expr {-2 * $slice_width + 0.6}]} {$x < 2 * $slice_width - 0.5} {set x [expr {$x + 1.2}]} {
            if {[clear metal3 [expr {$x - 0.55}] [expr {$y - 0.55}] [expr {$x + 0.55}] [expr {$y + 0.55}]]} {
                via2 $x $y
                via3 $x $y
                square metal3 $x $y 0.25
                incr drops
            }
        }
        rect metal4 -$reach $low $reach $high
    }
}
foreach side {-1 1} {
    foreach net {vss vdd} {
        set x [expr {$side * [set strap_$net]}]
        set tracks [set ${net}_tracks]
        set low [expr {[tcl::mathfunc::min {*}$tracks] - $strap / 2.0}]
        set high [expr {[tcl::mathfunc::max {*}$tracks] + $strap / 2.0}]
        rect metal3 [expr {$x - $strap / 2.0}] $low [expr {$x + $strap / 2.0}] $high
        foreach y $tracks {
            foreach dx {-0.6 0 0.6} {
                via2 [expr {$x + $dx}] $y
                if {$y in [set mesh_$net]} { via3 [expr {$x + $dx}] $y }
            }
        }
    }
}
foreach {side number} {1 15 -1 17} {
    pin vdd $number metal3 [expr {$side * $strap_vdd}] [expr {$bank_vdd - 1.5}] inout power
}
foreach {side number} {1 16 -1 18} {
    pin vss $number metal3 [expr {$side * $strap_vss}] [expr {$bank_vss - 1.5}] inout ground
}

select top cell
puts "sampler_bank: [box size] um, supply straps $strap um, $drops strap drops"

drc on
drc style drc(full)
drc euclidean on
drc check
drc catchup
set errors [drc list count total]
puts "sampler_bank: $errors drc errors"
if {$errors > 0} {
    foreach {rule boxes} [drc listall why] {
        puts "  $rule: [llength $boxes] [lrange $boxes 0 2]"
    }
}

gds write sampler_bank
quit -noprompt
