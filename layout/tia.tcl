# TIA core of Jasecho, drawn from the kit's device generators

drc off
cellname create tia
load tia

# Drawing helpers, all in um

proc grid {value} {
    return [expr {round($value * 200)}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [grid [expr {min($x1, $x2)}]] [grid [expr {min($y1, $y2)}]] \
        [grid [expr {max($x1, $x2)}]] [grid [expr {max($y1, $y2)}]]
    paint $layer
}

proc via {kind x y} {
    set half [dict get {mcon 0.085 via1 0.13 via2 0.14 via3 0.16} $kind]
    box values [grid [expr {$x - $half}]] [grid [expr {$y - $half}]] \
        [grid [expr {$x + $half}]] [grid [expr {$y + $half}]]
    sky130::${kind}_draw
}

# Climb from a terminal's layer to the layer that its riser runs on
proc climb {x y from to} {
    set layers {m1 m2 m3 m4}
    set cuts {via1 via2 via3}
    set i [lsearch $layers $from]
    set j [lsearch $layers $to]
    for {set k [expr {min($i, $j)}]} {$k < max($i, $j)} {incr k} {
        via [lindex $cuts $k] $x $y
    }

    # a bare metal 3 landing is below the layer's minimum area
    if {min($i, $j) < 2 && max($i, $j) > 2} {
        rect m3 [expr {$x - 0.21}] [expr {$y - 0.3}] [expr {$x + 0.21}] [expr {$y + 0.3}]
    }
}

array set generated {}
proc generate {generator parameters} {
    global generated
    set key "$generator $parameters"
    if {![info exists generated($key)]} {
        set generated($key) [magic::gencell_makecell sky130::$generator {*}$parameters]
    }
    return $generated($key)
}

proc place {instance cell x y} {
    load tia
    box values [grid $x] [grid $y] [grid $x] [grid $y]
    getcell $cell child 0 0
    identify $instance
}

# Device table
#   mos  NAME GENERATOR FINGER_W L NF {drain gate source body}
#   res  NAME GENERATOR W L {top bottom body}
#   cap  NAME W L {top bottom}
# Row a holds the pfets, with the channel below it. Row b holds the nfets, resistors and
# MIM capacitors, with the channel above it.

set pfet sky130_fd_pr__pfet_01v8_lvt
set nfet sky130_fd_pr__nfet_01v8
set nlvt sky130_fd_pr__nfet_01v8_lvt
set rpo sky130_fd_pr__res_high_po_1p41
set rpo_narrow sky130_fd_pr__res_high_po_0p69

set row_a {}
set row_b {}

# P bias
lappend row_a [list mos xpbias $pfet 4.4 0.5 1 {pbias pbias vdd vdd}]
lappend row_a [list mos xpnbias $pfet 4.4 0.5 1 {nbias pbias vdd vdd}]
lappend row_a [list mos xpncas $pfet 4.4 0.5 1 {ncas pbias vdd vdd}]
lappend row_a [list mos xpcd $pfet 1.7 0.5 1 {pcas pcas source_p source_p}]

# N gate bias, Srf and Stest
lappend row_a [list mos xpq $pfet 4 1 1 {pseudo_gate pseudo_gate nbias nbias}]
lappend row_a [list mos xpsin $pfet 0.42 8 1 {ngate_in pseudo_gate nbias nbias}]
lappend row_a [list mos xpscm $pfet 0.42 8 1 {ngate_cm pseudo_gate nbias nbias}]
lappend row_a [list mos xsgip $pfet 1 0.35 1 {ngate_in tia_rst_b nbias vdd}]
lappend row_a [list mos xsgcp $pfet 1 0.35 1 {ngate_cm tia_rst_b nbias vdd}]
lappend row_a [list mos xsrfp $pfet 10 0.35 4 {in tia_rst_b tia_out vdd}]
lappend row_a [list mos xstp $pfet 10 0.35 16 {test_far test_b test_in vdd}]
lappend row_a [list mos xtail $pfet 22 0.5 9 {source_p pbias vdd vdd}]

# P pair and P cascodes, ABBA with a dummy at each end
set pattern {a b b a a b b a}
set pair_a {pdrain_in in source_p source_p}
set pair_b {pdrain_cm vcm_ref source_p source_p}
set cascode_a {mirror pcas pdrain_in source_p}
set cascode_b {first pcas pdrain_cm source_p}
set dummy_p {source_p source_p source_p source_p}
foreach group {pair cascode} {
    lappend row_a [list mos x${group}_dummy_left $pfet 25 0.35 2 $dummy_p]
    set index 0
    foreach side $pattern {
        lappend row_a [list mos x${group}_${side}_[incr index] $pfet 25 0.35 2 [set ${group}_$side]]
    }
    lappend row_a [list mos x${group}_dummy_right $pfet 25 0.35 2 $dummy_p]
}

# P output and reset compensation switch
lappend row_a [list mos xpout $pfet 20 1 20 {ota_out pbias vdd vdd}]
lappend row_a [list mos xscp $pfet 10 0.35 8 {switch_reset tia_rst_b ota_out vdd}]

# N bias
lappend row_b [list mos xib $nfet 4 2 1 {ib ib vss vss}]
lappend row_b [list mos xnp $nfet 4 2 1 {pbias ib vss vss}]
lappend row_b [list mos xnpcas $nfet 4 2 1 {pcas ib vss vss}]
lappend row_b [list mos xnq $nfet 0.42 8 1 {pseudo_gate ib vss vss}]
lappend row_b [list mos xnrep $nlvt 4.2 0.35 1 {nbias nbias nfloor vss}]
lappend row_b [list mos xncd $nlvt 1 0.35 1 {ncas ncas cfloor vss}]
lappend row_b [list res xrfloor $rpo_narrow 0.69 40 {nfloor vss vss}]
lappend row_b [list res xrcfloor $rpo_narrow 0.69 52 {cfloor vss vss}]

# N gate switches and coupling capacitors, bottom plates on the quieter node
lappend row_b [list mos xsgin $nlvt 1 0.35 1 {ngate_in tia_rst nbias vss}]
lappend row_b [list mos xsgcn $nlvt 1 0.35 1 {ngate_cm tia_rst nbias vss}]
lappend row_b [list cap xcacin 27 27 {ngate_in in}]
lappend row_b [list cap xcaccm 27 27 {ngate_cm vcm_ref}]

# Rf and Rtest, four equal segments each, interleaved with a dummy at each end
lappend row_b [list res xrdummy_left $rpo 1.41 20.5 {vss vss vss}]
set index 0
foreach {feedback test} {
    {in feedback_1} {in test_1}
    {feedback_1 feedback_2} {test_1 test_2}
    {feedback_2 feedback_3} {test_2 test_3}
    {feedback_3 tia_out} {test_3 test_far}
} {
    incr index
    lappend row_b [list res xrf_$index $rpo 1.41 20.5 [concat $feedback vss]]
    lappend row_b [list res xrtest_$index $rpo 1.41 20.5 [concat $test vss]]
}
lappend row_b [list res xrdummy_right $rpo 1.41 20.5 {vss vss vss}]

# Srf, Stest and Cf
lappend row_b [list mos xsrfn $nlvt 10 0.35 2 {in tia_rst tia_out vss}]
lappend row_b [list mos xstn $nlvt 10 0.35 8 {test_far test test_in vss}]
lappend row_b [list cap xcf 8 8 {in tia_out}]

# N pair and N cascodes
set pattern {a b b a}
set pair_a {ndrain_in ngate_in source_n vss}
set pair_b {ndrain_cm ngate_cm source_n vss}
set cascode_a {mirror ncas ndrain_in vss}
set cascode_b {first ncas ndrain_cm vss}
set dummy_n {vss vss vss vss}
foreach group {pair cascode} {
    lappend row_b [list mos xn${group}_dummy_left $nlvt 24 0.35 2 $dummy_n]
    set index 0
    foreach side $pattern {
        lappend row_b [list mos xn${group}_${side}_[incr index] $nlvt 24 0.35 2 [set ${group}_$side]]
    }
    lappend row_b [list mos xn${group}_dummy_right $nlvt 24 0.35 2 $dummy_n]
}

# N tail, output and reset compensation
lappend row_b [list mos xntail $nlvt 16 0.5 4 {source_n mirror vss vss}]
lappend row_b [list mos xnout $nlvt 18 0.5 2 {ota_out first vss vss}]
lappend row_b [list mos xscn $nlvt 10 0.35 4 {switch_reset tia_rst ota_out vss}]
lappend row_b [list res xrz $rpo 1.41 4.5 {comp ota_out vss}]
lappend row_b [list res xrzr $rpo 1.41 0.93 {comp_reset switch_reset vss}]

# Compensation capacitors, top plate on first
lappend row_b [list cap xcc 20 20 {first comp}]
foreach index {1 2 3 4} {
    lappend row_b [list cap xccr_$index 30 30 {first comp_reset}]
}

# Device geometry
# Each device reports its half width and half height (to its well or plate), the room it
# needs on the left and right for its riser lanes, and its terminals as {net x y layer}.

proc mos_geometry {generator finger l nf nets} {
    set pitch [expr {$l + 0.29}]
    set half_w [expr {$nf * $pitch / 2.0 + 0.835}]
    set is_p [string match *pfet* $generator]
    set half_h [expr {$finger / 2.0 + ($is_p ? 1.095 : 1.05)}]
    set gate_y [expr {$finger / 2.0 + ($is_p ? 0.32 : 0.275)}]
    set body_y [expr {-($finger / 2.0 + ($is_p ? 0.83 : 0.785))}]
    if {$nf == 1} {
        set source_y -0.05
        set drain_y -0.05
    } else {
        set source_y [expr {-$finger / 4.0}]
        set drain_y [expr {$finger / 4.0}]
    }
    lassign $nets drain gate source body
    return [list $half_w $half_h 2.6 1.0 [list \
        [list $source [expr {-$half_w - 0.6}] $source_y m2] \
        [list $gate [expr {-$half_w - 1.4}] $gate_y m1] \
        [list $body [expr {-$half_w - 2.2}] $body_y m1] \
        [list $drain [expr {$half_w + 0.6}] $drain_y m2]]]
}

proc res_geometry {w l nets} {
    set half_w [expr {$w / 2.0 + 0.83}]
    lassign $nets top bottom body
    return [list $half_w [expr {$l / 2.0 + 2.91}] 1.8 1.0 [list \
        [list $top [expr {-$half_w - 0.6}] [expr {$l / 2.0 + 1.0}] m1] \
        [list $body [expr {-$half_w - 1.4}] [expr {-($l / 2.0 + 2.645)}] m1] \
        [list $bottom [expr {$half_w + 0.6}] [expr {-($l / 2.0 + 1.0)}] m1]]]
}

# Other metal 3 keeps 1.2 um from a bottom plate and 1.34 um from the MIM layer.
proc cap_geometry {w l nets} {
    set plate [expr {$w / 2.0 + 0.93}]
    lassign $nets top bottom
    return [list $plate [expr {$l / 2.0 + 0.2}] 2.4 1.6 [list \
        [list $top [expr {-$plate - 1.6}] [expr {$l / 2.0 - 1.0}] m4] \
        [list $bottom 0 [expr {$l / 2.0 + 0.9}] m3]]]
}

proc geometry {device} {
    switch [lindex $device 0] {
        mos {lassign $device kind name generator finger l nf nets
             return [mos_geometry $generator $finger $l $nf $nets]}
        res {lassign $device kind name generator w l nets
             return [res_geometry $w $l $nets]}
        cap {lassign $device kind name w l nets
             return [cap_geometry $w $l $nets]}
    }
}

# Device drawing with the wiring from each terminal to its lane

proc draw_mos {x y generator finger l nf nets} {
    set pitch [expr {$l + 0.29}]
    lassign [mos_geometry $generator $finger $l $nf $nets] half_w half_h left right terminals
    lassign $terminals source gate body drain

    # gate strap over the top gate contacts, out to the gate lane
    set gate_y [expr {$y + [lindex $gate 2]}]
    set last_gate [expr {$x + ($nf - 0.5 - $nf / 2.0) * $pitch + max(($l - 0.04) / 2.0, 0.2)}]
    rect m1 [expr {$x + [lindex $gate 1] - 0.18}] [expr {$gate_y - 0.115}] $last_gate [expr {$gate_y + 0.115}]

    # the bottom contacts are strapped too, because a lone one is below the metal 1 minimum area
    set bottom_y [expr {2 * $y - $gate_y}]
    rect m1 [expr {$x - ($nf / 2.0 - 0.5) * $pitch - max(($l - 0.04) / 2.0, 0.2)}] [expr {$bottom_y - 0.115}] \
        $last_gate [expr {$bottom_y + 0.115}]

    # source and drain bars on metal 2, a via on each of their stripes
    set source_y [expr {$y + [lindex $source 2]}]
    set drain_y [expr {$y + [lindex $drain 2]}]
    for {set k 0} {$k <= $nf} {incr k} {
        set stripe [expr {$x + ($k - $nf / 2.0) * $pitch}]
        via via1 $stripe [expr {$k % 2 ? $drain_y : $source_y}]
    }
    set first_drain [expr {$x + (1 - $nf / 2.0) * $pitch}]
    set last_source [expr {$x + (2 * ($nf / 2) - $nf / 2.0) * $pitch}]
    rect m2 [expr {$x + [lindex $source 1]}] [expr {$source_y - 0.18}] $last_source [expr {$source_y + 0.18}]
    rect m2 $first_drain [expr {$drain_y - 0.18}] [expr {$x + [lindex $drain 1]}] [expr {$drain_y + 0.18}]

    # body from the bottom of the guard ring
    set body_y [expr {$y + [lindex $body 2]}]
    set tap [expr {$x - $nf * $pitch / 2.0 - 0.4}]
    via mcon $tap $body_y
    rect m1 [expr {$x + [lindex $body 1] - 0.18}] [expr {$body_y - 0.115}] $tap [expr {$body_y + 0.115}]
}

proc draw_res {x y w l nets} {
    lassign [res_geometry $w $l $nets] half_w half_h left right terminals
    lassign $terminals top body bottom
    set pad [expr {$w / 2.0 - 0.05}]
    rect m1 [expr {$x + [lindex $top 1] - 0.18}] [expr {$y + [lindex $top 2] - 0.115}] \
        [expr {$x + $pad}] [expr {$y + [lindex $top 2] + 0.115}]
    rect m1 [expr {$x - $pad}] [expr {$y + [lindex $bottom 2] - 0.115}] \
        [expr {$x + [lindex $bottom 1] + 0.18}] [expr {$y + [lindex $bottom 2] + 0.115}]
    set tap [expr {$x - $w / 2.0 - 0.4}]
    via mcon $tap [expr {$y + [lindex $body 2]}]
    rect m1 [expr {$x + [lindex $body 1] - 0.18}] [expr {$y + [lindex $body 2] - 0.115}] \
        $tap [expr {$y + [lindex $body 2] + 0.115}]
}

proc draw_cap {x y w l nets} {
    lassign [cap_geometry $w $l $nets] half_w half_h left right terminals
    lassign $terminals top
    set top_y [expr {$y + [lindex $top 2]}]
    rect m4 [expr {$x + [lindex $top 1] - 0.2}] [expr {$top_y - 0.25}] \
        [expr {$x - $w / 2.0}] [expr {$top_y + 0.25}]

    # bottom plate leaves on a stub, clear of the MIM layer
    rect m3 [expr {$x - 0.3}] [expr {$y + $l / 2.0}] [expr {$x + 0.3}] [expr {$y + $l / 2.0 + 1.2}]
}

# Placement

set risers {}
set placed {}
foreach row {b a} {
    set cursor 0.0
    foreach device [set row_$row] {
        lassign [geometry $device] half_w half_h left right terminals
        set x [expr {$cursor + $half_w + $left}]
        set y [expr {$row eq "b" ? -$half_h : $half_h}]
        set cursor [expr {$x + $half_w + $right}]
        lappend placed [list $row $x $y $device]
        foreach terminal $terminals {
            lassign $terminal net dx dy layer
            lappend risers [list $row $net [expr {$x + $dx}] [expr {$y + $dy}] $layer]
        }
    }
    set width_$row $cursor
}

# Channel tracks, lowest first: channel b serves row b, channel a serves row a.
# Supplies and the P source are wide. The summing node sits between vss and ngate_in
# in channel b, and at the bottom of channel a under vdd, away from tia_out. The two
# floating N gates run side by side between quiet tracks in both channels, clear of the reset
# drives: a drive track beside one gate alone puts its edge on that gate at release.

set wide {vdd 1.5 vss 1.5 source_p 1.0}
set first_b {vss in ngate_in ngate_cm ib}
set first_a {in vdd source_p pcas pseudo_gate ngate_in ngate_cm vcm_ref pbias nbias ncas}
set track_y [dict create]
set y 2.0
foreach row {b a} {
    set nets [set first_$row]
    foreach riser $risers {
        if {[lindex $riser 0] eq $row && [lsearch $nets [lindex $riser 1]] < 0} {
            lappend nets [lindex $riser 1]
        }
    }
    foreach net $nets {
        set width [expr {[dict exists $wide $net] ? [dict get $wide $net] : 0.4}]
        dict set track_y $row $net [expr {$y + $width / 2.0}]
        dict set track_w $row $net $width
        set y [expr {$y + $width + 0.45}]
    }
    set y [expr {$y + 0.6}]
}
set channel_top [expr {$y + 1.0}]

# Rows are moved so that row a sits above the channel
set shifted {}
foreach item $placed {
    lassign $item row x y device
    if {$row eq "a"} {set y [expr {$y + $channel_top}]}
    lappend shifted [list $row $x $y $device]
}
set placed $shifted
set shifted {}
foreach riser $risers {
    lassign $riser row net x y layer
    if {$row eq "a"} {set y [expr {$y + $channel_top}]}
    lappend shifted [list $row $net $x $y $layer]
}
set risers $shifted

# Devices
foreach item $placed {
    lassign $item row x y device
    switch [lindex $device 0] {
        mos {lassign $device kind name generator finger l nf nets
             place $name [generate $generator [list w $finger l $l nf $nf]] $x $y
             draw_mos $x $y $generator $finger $l $nf $nets}
        res {lassign $device kind name generator w l nets
             place $name [generate $generator [list w $w l $l]] $x $y
             draw_res $x $y $w $l $nets}
        cap {lassign $device kind name w l nets
             place $name [generate sky130_fd_pr__cap_mim_m3_1 [list w $w l $l]] $x $y
             draw_cap $x $y $w $l $nets}
    }
}

# Risers: row a comes down on metal 3, row b goes up on metal 2
set extent [dict create]
foreach riser $risers {
    lassign $riser row net x y layer
    set target [dict get $track_y $row $net]
    if {$row eq "a"} {
        climb $x $y $layer m3
        rect m3 [expr {$x - 0.21}] [expr {$y + 0.2}] [expr {$x + 0.21}] [expr {$target - 0.2}]
        via via3 $x $target
    } else {
        climb $x $y $layer m2
        rect m2 [expr {$x - 0.15}] [expr {$y - 0.2}] [expr {$x + 0.15}] [expr {$target + 0.2}]
        via via2 $x $target
        via via3 $x $target
        rect m3 [expr {$x - 0.21}] [expr {$target - 0.3}] [expr {$x + 0.21}] [expr {$target + 0.3}]
    }
    dict lappend extent "$row $net" $x
}

# Nets on both rows are joined on metal 3 through the gap between the channels, in
# the free column nearest the middle of their risers.
proc free {x taken} {
    foreach other $taken {
        if {abs($x - $other) < 0.9} {return 0}
    }
    return 1
}

set taken {}
foreach riser $risers {lappend taken [lindex $riser 2]}
set joint [dict create]
foreach net [dict keys [dict get $track_y a]] {
    if {![dict exists $track_y b $net]} continue
    set xs [lsort -real [concat [dict get $extent "a $net"] [dict get $extent "b $net"]]]
    set middle [lindex $xs [expr {[llength $xs] / 2}]]
    for {set step 0} {1} {incr step} {
        set x [expr {$middle + ($step % 2 ? 1 : -1) * ($step / 2) * 0.1}]
        if {[free $x $taken]} break
    }
    lappend taken $x
    dict set joint $net $x
    dict lappend extent "a $net" $x
    dict lappend extent "b $net" $x
    set low [dict get $track_y b $net]
    set high [dict get $track_y a $net]
    rect m3 [expr {$x - 0.21}] [expr {$low - 0.2}] [expr {$x + 0.21}] [expr {$high + 0.2}]
    via via3 $x $low
    via via3 $x $high
}

foreach key [dict keys $extent] {
    lassign $key row net
    set left [tcl::mathfunc::min {*}[dict get $extent $key]]
    set right [tcl::mathfunc::max {*}[dict get $extent $key]]
    set half [expr {[dict get $track_w $row $net] / 2.0}]
    set y [dict get $track_y $row $net]
    rect m4 [expr {$left - 0.3}] [expr {$y - $half}] [expr {$right + 0.3}] [expr {$y + $half}]
}

# Ports, labelled at the left end of their tracks
set ports {in test_in ota_out tia_out vcm_ref ib tia_rst tia_rst_b test test_b vdd vss}
set index 0
foreach net $ports {
    set row [expr {[dict exists $track_y b $net] ? "b" : "a"}]
    set x [tcl::mathfunc::min {*}[dict get $extent "$row $net"]]
    set y [dict get $track_y $row $net]
    box values [grid [expr {$x - 0.2}]] [grid [expr {$y - 0.15}]] [grid [expr {$x + 0.2}]] [grid [expr {$y + 0.15}]]
    label $net c metal4
    port make [incr index]
}

# Outputs
select top cell
lassign [box size] width height
puts [format "tia core: %.1f x %.1f um" [expr {$width / 200.0}] [expr {$height / 200.0}]]
file mkdir build/layout
gds write build/layout/tia.gds
quit -noprompt
