# ---------------------------------------------------------------------------
# xo_core.tcl : Magic layout of the Pierce core and drivers
# ---------------------------------------------------------------------------
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/xo_core.tcl

set root [pwd]
set out  [file join $root build layout]
file mkdir $out
cd $out
foreach stale [glob -nocomplain *.mag] { file delete $stale }
drc off
snap internal

# ---------------------------------------------------------------------------
# Floorplan (um)
# ---------------------------------------------------------------------------
set xc        86.78          ;# axis of symmetry
set width     [expr {2 * $xc}]
set cap_dx    45.24          ;# array centre from the axis
set cap_y     40.08
set bar_y1    80.58          ;# top-plate bars of C1 and C2
set bar_y2    81.38
set vss_y1    83.0
set vss_y2    86.0
set n_edge    93.0           ;# top of every NMOS diffusion
set p_edge    109.0          ;# bottom of every PMOS diffusion
set vdd_y1    119.5
set vdd_y2    122.5
set well_y1   107.7
set well_y2   123.0
set pin_x1    0.5            ;# XIN riser, mirrored for XOUT
set pin_x2    3.5

# channel tracks on met3, from the PMOS side down
set track_names {VBP pg ng ENB EN at bt ab bb DRV_EN enb CHIRP CHIRP_LATE XIN}
set index 0
foreach name $track_names {
    set track_y($name) [expr {107.2 - $index}]
    incr index
}
foreach tag {L R} {
    foreach name {pg ng} { set track_y($name$tag) $track_y($name) }
}

# ---------------------------------------------------------------------------
# Drawing helpers
# ---------------------------------------------------------------------------
proc grid {v} { return [expr {round($v / 0.005) * 0.005}] }
proc um {v} { return [format %.3fum [grid $v]] }

proc setbox {x1 y1 x2 y2} {
    set xa [expr {min($x1, $x2)}]; set xb [expr {max($x1, $x2)}]
    set ya [expr {min($y1, $y2)}]; set yb [expr {max($y1, $y2)}]
    box values [um $xa] [um $ya] [um $xb] [um $yb]
}

proc rect {layer x1 y1 x2 y2} {
    setbox $x1 $y1 $x2 $y2
    paint $layer
}

# Every routed shape is claimed for its net, and a different net closer
# than the layer's spacing is reported, because Magic's DRC can't see shorts.
array set spacing {m1 0.14 m2 0.14 m3 0.3 m4 0.3}
set claims {}
set clashes 0
proc claim {layer net x1 y1 x2 y2} {
    global claims spacing clashes
    set xa [expr {min($x1, $x2)}]; set xb [expr {max($x1, $x2)}]
    set ya [expr {min($y1, $y2)}]; set yb [expr {max($y1, $y2)}]
    set s [expr {$spacing($layer) - 0.001}]
    foreach c $claims {
        lassign $c l n a b d e
        if {$l ne $layer || $n eq $net} continue
        if {$xa < $d + $s && $a < $xb + $s && $ya < $e + $s && $b < $yb + $s} {
            puts "CLASH $layer $net ($xa $ya $xb $yb) with $n ($a $b $d $e)"
            incr clashes
        }
    }
    lappend claims [list $layer $net $xa $ya $xb $yb]
}

proc wire {layer net x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    claim $layer $net $x1 $y1 $x2 $y2
}

# Metal is grown north and south of via1 only, so that a via fits on a
# source or drain strip beside its neighbour at the 0.43 um pitch.
proc via1 {net x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    wire m1 $net [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    wire m2 $net [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
}

proc via2 {net x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    wire m2 $net [expr {$x - 0.14}] [expr {$y - 0.19}] [expr {$x + 0.14}] [expr {$y + 0.19}]
    wire m3 $net [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
}

# via arrays over an area, each metal grown by 0.1 um
proc vias {contact lower upper net x1 y1 x2 y2} {
    rect $contact $x1 $y1 $x2 $y2
    foreach layer [list $lower $upper] {
        wire $layer $net [expr {$x1 - 0.1}] [expr {$y1 - 0.1}] [expr {$x2 + 0.1}] [expr {$y2 + 0.1}]
    }
}

# ---------------------------------------------------------------------------
# Device cells from the PDK generators
# ---------------------------------------------------------------------------
proc read_mag {file} {
    set layers [dict create]
    set layer ""
    set handle [open $file]
    foreach line [split [read $handle] "\n"] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> a b c d]} {
            dict lappend layers $layer [list [expr {$a * 0.005}] [expr {$b * 0.005}] \
                [expr {$c * 0.005}] [expr {$d * 0.005}]]
        }
    }
    close $handle
    return $layers
}

proc bounds {rects} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach r $rects {
        lassign $r a b c d
        set x1 [expr {min($x1, $a)}]; set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]; set y2 [expr {max($y2, $d)}]
    }
    return [list $x1 $y1 $x2 $y2]
}

# Gate contacts face the channel: on top of an NMOS, under a PMOS.
# min_allc 0 keeps every head on that side; the heads are joined by bars.
proc fet_cell {type w l nf} {
    global cell_info
    set name [string map {. p} "xo_${type}_w${w}_l${l}_n${nf}"]
    if {[info exists cell_info($name)]} { return $name }
    if {[string match nfet* $type]} {
        set sides {topc 1 botc 0}
    } else {
        set sides {topc 0 botc 1}
    }
    set params [dict merge [sky130::sky130_fd_pr__${type}_defaults] \
        [list w $w l $l nf $nf guard 0 min_allc 0] $sides]
    load $name
    sky130::sky130_fd_pr__${type}_draw $params
    save $name
    load xo_core
    set layers [read_mag $name.mag]
    set diff {}
    foreach layer {ndiff pdiff ndiffc pdiffc nmos pmos pmoshvt} {
        if {[dict exists $layers $layer]} { lappend diff {*}[dict get $layers $layer] }
    }
    set cols {}
    foreach layer {ndiffc pdiffc} {
        if {![dict exists $layers $layer]} continue
        foreach r [dict get $layers $layer] {
            lappend cols [expr {([lindex $r 0] + [lindex $r 2]) / 2.0}]
        }
    }
    set heads {}
    foreach r [dict get $layers polycont] {
        lappend heads [list [expr {([lindex $r 0] + [lindex $r 2]) / 2.0}] $r]
    }
    set cell_info($name) [dict create diff [bounds $diff] \
        cols [lsort -real $cols] heads [lsort -real -index 0 $heads]]
    return $name
}

# Place a device with its channel-side diffusion edge at y_edge. dir +1
# counts columns from the left, -1 from the right (the mirrored half).
proc fet {id type w l nf x y_edge dir} {
    global cell_info dev
    set name [fet_cell $type $w $l $nf]
    set info $cell_info($name)
    lassign [dict get $info diff] dx1 dy1 dx2 dy2
    if {[string match nfet* $type]} {
        set y [expr {$y_edge - $dy2}]
    } else {
        set y [expr {$y_edge - $dy1}]
    }
    setbox $x $y $x $y
    getcell $name child 0 0
    set cols {}
    foreach c [dict get $info cols] { lappend cols [grid [expr {$x + $c}]] }
    if {$dir < 0} { set cols [lreverse $cols] }
    set heads {}
    foreach h [dict get $info heads] {
        lassign [lindex $h 1] a b c d
        lappend heads [list [grid [expr {$x + $a}]] [grid [expr {$y + $b}]] \
            [grid [expr {$x + $c}]] [grid [expr {$y + $d}]]]
    }
    if {$dir < 0} { set heads [lreverse $heads] }
    set dev($id) [dict create type $type cols $cols heads $heads dir $dir \
        y1 [grid [expr {$y + $dy1}]] y2 [grid [expr {$y + $dy2}]]]
}

proc col {id k} { global dev; return [lindex [dict get $dev($id) cols] $k] }
proc is_n {id} { global dev; return [string match nfet* [dict get $dev($id) type]] }

# y of a point in the diffusion, depth um in from the channel side
proc depth {id d} {
    global dev
    if {[is_n $id]} { return [expr {[dict get $dev($id) y2] - $d}] }
    return [expr {[dict get $dev($id) y1] + $d}]
}

# source strip out to the supply rail
proc rail {id k} {
    global dev vss_y2 vdd_y1
    set x [col $id $k]
    if {[is_n $id]} {
        wire m1 VSS [expr {$x - 0.115}] $vss_y2 [expr {$x + 0.115}] [dict get $dev($id) y1]
    } else {
        wire m1 VDD [expr {$x - 0.115}] [dict get $dev($id) y2] [expr {$x + 0.115}] $vdd_y1
    }
}

# met2 drop from a point to the net's channel track
set track_x [dict create]
proc drop {net x y} {
    global track_y track_x
    wire m2 $net [expr {$x - 0.15}] $y [expr {$x + 0.15}] $track_y($net)
    via2 $net $x $track_y($net)
    dict lappend track_x $net $x
}

# a source or drain column to a channel track
proc stub {id k net {d 0.35}} {
    set x [col $id $k]
    set y [depth $id $d]
    via1 $net $x $y
    drop $net $x $y
}

# Join the gate heads listed (all by default) with poly, li and met1 bars,
# and carry the met1 bar to x_to when it is given.
proc gate_bar {id net {first 0} {last end} {x_to ""}} {
    global dev
    set heads [lrange [dict get $dev($id) heads] $first $last]
    lassign [bounds $heads] x1 y1 x2 y2
    set y [expr {($y1 + $y2) / 2.0}]
    if {[llength $heads] > 1} {
        rect poly [expr {$x1 - 0.08}] [expr {$y1 - 0.08}] [expr {$x2 + 0.08}] [expr {$y2 + 0.08}]
        rect li   [expr {$x1 - 0.08}] $y1 [expr {$x2 + 0.08}] $y2
    }
    set mx1 [expr {$x1 - 0.06}]; set mx2 [expr {$x2 + 0.06}]
    if {$x_to ne ""} {
        set mx1 [expr {min($mx1, $x_to - 0.13)}]
        set mx2 [expr {max($mx2, $x_to + 0.13)}]
    }
    wire m1 $net $mx1 [expr {$y1 - 0.03}] $mx2 [expr {$y2 + 0.03}]
    return $y
}

# gate to a channel track through a via beside the device
proc gate {id net x} {
    set y [gate_bar $id $net 0 end $x]
    via1 $net $x $y
    drop $net $x $y
}

# met1 link between two columns at one depth
proc jumper {net id1 k1 id2 k2 d} {
    set y [depth $id1 $d]
    wire m1 $net [col $id1 $k1] [expr {$y - 0.115}] [col $id2 $k2] [expr {$y + 0.115}]
}

# met2 band over the listed columns, with a via1 strip on each
proc band {id net ks d1 d2 {x_from ""} {x_to ""}} {
    set y1 [depth $id $d1]; set y2 [depth $id $d2]
    set xs {}
    foreach k $ks {
        set x [col $id $k]
        lappend xs $x
        rect via1 [expr {$x - 0.13}] [expr {min($y1, $y2) + 0.05}] \
                  [expr {$x + 0.13}] [expr {max($y1, $y2) - 0.05}]
        wire m1 $net [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
    }
    set xa [expr {[tcl::mathfunc::min {*}$xs] - 0.13}]
    set xb [expr {[tcl::mathfunc::max {*}$xs] + 0.13}]
    if {$x_from ne ""} { set xa [expr {min($xa, $x_from)}]; set xb [expr {max($xb, $x_from)}] }
    if {$x_to ne ""}   { set xa [expr {min($xa, $x_to)}];   set xb [expr {max($xb, $x_to)}] }
    wire m2 $net $xa $y1 $xb $y2
    return [list $xa [expr {min($y1, $y2)}] $xb [expr {max($y1, $y2)}]]
}

proc at_u {u} {
    upvar 1 x0 x0 s s
    return [expr {$x0 + $s * $u}]
}

proc evens {n} { set r {}; for {set k 0} {$k < $n} {incr k 2} { lappend r $k }; return $r }
proc odds {n}  { set r {}; for {set k 1} {$k < $n} {incr k 2} { lappend r $k }; return $r }

load xo_core

# ---------------------------------------------------------------------------
# Injection driver stage, one per crystal pin
# ---------------------------------------------------------------------------
# x0 is the block edge beside the pin and s points inward. Each slot holds
# a PMOS over an NMOS with the same gate.
proc stage {tag x0 s pin in_a in_b} {
    global n_edge p_edge pin_x1 pin_x2
    set pg pg; set ng ng
    set hvt pfet_01v8_hvt; set n nfet_01v8
    set slot {12.0 14.5 17.0 19.5 22.0 24.5}

    # output pair
    fet ${tag}op $hvt 10 0.15 10 [at_u 7.0] $p_edge $s
    fet ${tag}on $n  4.5 0.15 4  [at_u 7.0] $n_edge $s
    set riser [at_u [expr {($pin_x1 + $pin_x2) / 2.0}]]
    foreach k [evens 11] { rail ${tag}op $k }
    foreach k [evens 5]  { rail ${tag}on $k }
    band ${tag}op $pin [odds 11] 0.6 9.4 [at_u $pin_x1]
    band ${tag}on $pin [odds 5]  0.4 4.1 [at_u $pin_x1]
    set gx [at_u 10.2]
    gate ${tag}op ${pg}$tag $gx
    gate ${tag}on ${ng}$tag $gx

    # NAND3 pull-up gate
    set gates [list DRV_EN $in_b $in_a]
    foreach i {0 1 2} {
        set x [at_u [lindex $slot $i]]
        set g [lindex $gates $i]
        fet ${tag}p$i $hvt 4 0.15 2 $x $p_edge $s
        fet ${tag}n$i $n   6 0.15 1 $x $n_edge $s
        rail ${tag}p$i 0
        rail ${tag}p$i 2
        stub ${tag}p$i 1 ${pg}$tag
        gate ${tag}p$i $g [at_u [expr {[lindex $slot $i] + 1.0}]]
        gate ${tag}n$i $g [at_u [expr {[lindex $slot $i] + 1.0}]]
    }
    rail ${tag}n0 0
    jumper n2$tag ${tag}n0 1 ${tag}n1 0 3.0
    jumper n1$tag ${tag}n1 1 ${tag}n2 0 3.0
    stub ${tag}n2 1 ${pg}$tag

    # AOI21 pull-down gate
    set gates [list $in_a $in_b enb]
    set pw {6 6 6}
    set nw {4 4 2}
    foreach i {3 4 5} {
        set x [at_u [lindex $slot $i]]
        set g [lindex $gates [expr {$i - 3}]]
        fet ${tag}p$i $hvt 6 0.15 1 $x $p_edge $s
        fet ${tag}n$i $n [lindex $nw [expr {$i - 3}]] 0.15 1 $x $n_edge $s
        gate ${tag}p$i $g [at_u [expr {[lindex $slot $i] + 1.0}]]
        gate ${tag}n$i $g [at_u [expr {[lindex $slot $i] + 1.0}]]
    }
    rail ${tag}p3 0
    rail ${tag}p4 1
    set y [depth ${tag}p3 4.5]
    foreach {id k} [list ${tag}p3 1 ${tag}p4 0 ${tag}p5 0] { via1 ngp$tag [col $id $k] $y }
    wire m2 ngp$tag [expr {[col ${tag}p3 1] - 0.13 * $s}] [expr {$y - 0.18}] \
                    [expr {[col ${tag}p5 0] + 0.13 * $s}] [expr {$y + 0.18}]
    stub ${tag}p5 1 ${ng}$tag
    stub ${tag}n3 0 ${ng}$tag
    jumper ngn$tag ${tag}n3 1 ${tag}n4 0 2.0
    rail ${tag}n4 1
    rail ${tag}n5 0
    stub ${tag}n5 1 ${ng}$tag
}

# ---------------------------------------------------------------------------
# Devices and local wiring
# ---------------------------------------------------------------------------
stage L 0.0 1 XIN at bt
stage R $width -1 XOUT ab bb

# phase and enable inverters
set inverters {
    en  DRV_EN     enb 3 1
    a1  CHIRP      ab  5 2
    a2  ab         at  5 2
    b1  CHIRP_LATE bb  5 2
    b2  bb         bt  5 2
}
set x 29.5
foreach {id in out wp wn} $inverters {
    fet i${id}p pfet_01v8_hvt $wp 0.15 1 $x $p_edge 1
    fet i${id}n nfet_01v8     $wn 0.15 1 $x $n_edge 1
    rail i${id}p 0
    rail i${id}n 0
    stub i${id}p 1 $out
    stub i${id}n 1 $out
    gate i${id}p $in [expr {$x + 1.0}]
    gate i${id}n $in [expr {$x + 1.0}]
    set x [expr {$x + 2.5}]
}

# core enable inverter
set x 44.0
fet ebp pfet_01v8 0.84 0.15 1 $x $p_edge 1
fet ebn nfet_01v8 0.42 0.15 1 $x $n_edge 1
rail ebp 0
rail ebn 0
stub ebp 1 ENB 0.3
stub ebn 1 ENB 0.2
gate ebp EN [expr {$x + 1.0}]
gate ebn EN [expr {$x + 1.0}]

# supply switch and current source share the PS band
fet psw pfet_01v8 1 0.15 40 56.5 $p_edge 1
foreach k [evens 41] { rail psw $k }
gate psw ENB 45.9
fet mp pfet_01v8 4 1 40 94.0 $p_edge 1
set ps_y [depth psw 0.5]
foreach k [odds 41]  { via1 PS [col psw $k] $ps_y }
foreach k [evens 41] { via1 PS [col mp $k] $ps_y }
wire m2 PS [expr {[col psw 1] - 0.13}] [expr {$ps_y - 0.18}] \
           [expr {[col mp 40] + 0.13}] [expr {$ps_y + 0.18}]
set mp_out [band mp XOUT [odds 41] 1.4 3.6 "" [expr {[col mp 40] + 1.5}]]
set y [gate_bar mp VBP]
foreach k {5 20 35} {
    set x [expr {([col mp $k] + [col mp [expr {$k + 1}]]) / 2.0}]
    via1 VBP $x $y
    drop VBP $x $y
}

# amplifier with a dummy finger at each end, tied to VSS
fet mn nfet_01v8 2 0.5 42 66.0 $n_edge 1
foreach k [odds 43] { rail mn $k }
rail mn 0
rail mn 42
set mn_out [band mn XOUT [lrange [evens 43] 1 end-1] 0.4 1.6 "" [expr {[col mn 42] + 1.5}]]
set y [gate_bar mn XIN 1 40]
foreach k {6 16 26 36} {
    set x [expr {([col mn $k] + [col mn [expr {$k + 1}]]) / 2.0}]
    via1 XIN $x $y
    drop XIN $x $y
}
foreach {h k} {0 0 41 42} {
    lassign [lindex [dict get $dev(mn) heads] $h] a b c d
    set x [col mn $k]
    wire m1 VSS [expr {min($a - 0.06, $x - 0.115)}] [expr {$b - 0.03}] \
                [expr {max($c + 0.06, $x + 0.115)}] [expr {$d + 0.03}]
    wire m1 VSS [expr {$x - 0.115}] $n_edge [expr {$x + 0.115}] $d
}

# ---------------------------------------------------------------------------
# Channel tracks
# ---------------------------------------------------------------------------
dict lappend track_x XIN [expr {($pin_x1 + $pin_x2) / 2.0}]
dict for {net xs} $track_x {
    set y $track_y($net)
    set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.19}]
    set x2 [expr {max([tcl::mathfunc::max {*}$xs] + 0.19, $x1 + 1.0)}]
    wire m3 $net $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
}

# ---------------------------------------------------------------------------
# Rails, taps and well
# ---------------------------------------------------------------------------
proc tap {diff contact net x1 x2 y} {
    rect $diff    $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
    rect $contact [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
    rect li       [expr {$x1 + 0.12}] [expr {$y - 0.085}] [expr {$x2 - 0.12}] [expr {$y + 0.085}]
    rect viali    [expr {$x1 + 0.3}] [expr {$y - 0.085}] [expr {$x2 - 0.3}] [expr {$y + 0.085}]
}

set edge1 0.5
set edge2 [expr {$width - 0.5}]
wire m1 VSS $edge1 $vss_y1 $edge2 $vss_y2
tap psd psc VSS [expr {$edge1 + 0.5}] [expr {$edge2 - 0.5}] [expr {($vss_y1 + $vss_y2) / 2.0}]
wire m1 VDD $edge1 $vdd_y1 $edge2 $vdd_y2
tap nsd nsc VDD [expr {$edge1 + 0.5}] [expr {$edge2 - 0.5}] [expr {($vdd_y1 + $vdd_y2) / 2.0}]
rect nwell 0.2 $well_y1 [expr {$width - 0.2}] $well_y2

# ---------------------------------------------------------------------------
# Load capacitors
# ---------------------------------------------------------------------------
# Each side is a 2 x 2 array of 38.58 um units. C2 is C1 mirrored about
# the axis, so both pins see the same plates, stubs and bars.
set cap_cell xo_cap_2x2
load $cap_cell
sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge \
    [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] {w 38.58 l 38.58 nx 2 ny 2}]
save $cap_cell
load xo_core

proc via3 {net x y} {
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    wire m3 $net [expr {$x - 0.21}] [expr {$y - 0.21}] [expr {$x + 0.21}] [expr {$y + 0.21}]
    wire m4 $net [expr {$x - 0.21}] [expr {$y - 0.21}] [expr {$x + 0.21}] [expr {$y + 0.21}]
}

# resistor: eight 25 um segments in series, both ends at the top
set rf_cell [string map {. p} xo_rf_l25_n8]
load $rf_cell
sky130::sky130_fd_pr__res_high_po_0p35_draw [dict merge \
    [sky130::sky130_fd_pr__res_high_po_0p35_defaults] {w 0.35 l 25 nx 8 guard 0}]
save $rf_cell
load xo_core
set rf_y 62.0
setbox $xc $rf_y $xc $rf_y
getcell $rf_cell child 0 0
set rf_layers [read_mag $rf_cell.mag]
set pads [dict get $rf_layers metal1]
set seg_x {}
foreach r [dict get $rf_layers xpolycontact] {
    if {[lindex $r 1] > 0} { lappend seg_x [expr {$xc + ([lindex $r 0] + [lindex $r 2]) / 2.0}] }
}
set seg_x [lsort -real -unique $seg_x]
lassign [bounds $pads] -> -> -> pad_top
set top_y [expr {$rf_y + $pad_top - 1.0}]
set bot_y [expr {$rf_y - $pad_top + 1.0}]
foreach {i j} {0 1 2 3 4 5 6 7} {
    wire m1 rf$i [expr {[lindex $seg_x $i] - 0.125}] [expr {$bot_y - 0.2}] \
                 [expr {[lindex $seg_x $j] + 0.125}] [expr {$bot_y + 0.2}]
}
foreach {i j} {1 2 3 4 5 6} {
    wire m1 rf$i [expr {[lindex $seg_x $i] - 0.125}] [expr {$top_y - 0.2}] \
                 [expr {[lindex $seg_x $j] + 0.125}] [expr {$top_y + 0.2}]
}

foreach {side pin s} {1 XIN 1 2 XOUT -1} {
    set cx [expr {$xc - $s * $cap_dx}]
    setbox $cx $cap_y $cx $cap_y
    if {$s > 0} {
        getcell $cap_cell child 0 0
    } else {
        getcell $cap_cell h child 0 0
    }

    # bottom plates merged into one VSS plate, tied to the rail
    set x1 [expr {$cx - 41.04}]; set x2 [expr {$cx + 41.04}]
    wire m3 VSS $x1 [expr {$cap_y - 39.58}] $x2 $vss_y2
    vias via1 m1 m2 VSS [expr {$x1 + 0.6}] [expr {$vss_y1 + 0.3}] [expr {$x2 - 0.6}] [expr {$vss_y1 + 1.1}]
    vias via2 m2 m3 VSS [expr {$x1 + 0.6}] [expr {$vss_y2 - 1.1}] [expr {$x2 - 0.6}] [expr {$vss_y2 - 0.3}]
    wire m2 VSS [expr {$x1 + 0.5}] [expr {$vss_y1 + 0.2}] [expr {$x2 - 0.5}] [expr {$vss_y2 - 0.2}]

    # top plates: stubs up to one bar, which runs from the riser to R_F
    foreach u {-21.55 20.09} {
        set x [expr {$cx + $s * $u}]
        wire m4 $pin [expr {$x - 0.26}] [expr {$cap_y + 39.9}] [expr {$x + 0.26}] $bar_y2
    }
    set seg [lindex $seg_x [expr {$s > 0 ? 0 : 7}]]
    set rx1 [expr {$s > 0 ? $pin_x1 : $width - $pin_x2}]
    set rx2 [expr {$s > 0 ? $pin_x2 : $width - $pin_x1}]
    wire m4 $pin [expr {$s > 0 ? $rx1 : $rx2}] $bar_y1 [expr {$seg + $s * 0.4}] $bar_y2

    # R_F end up to the bar
    via1 $pin $seg [expr {$top_y - 0.3}]
    wire m2 $pin [expr {$seg - 0.15}] [expr {$top_y - 0.3}] [expr {$seg + 0.15}] [expr {$top_y + 0.5}]
    via2 $pin $seg [expr {$top_y + 0.5}]
    wire m3 $pin [expr {$seg - 0.21}] [expr {$top_y + 0.5}] [expr {$seg + 0.21}] [expr {$top_y + 1.3}]
    via3 $pin $seg [expr {$top_y + 1.3}]
    wire m4 $pin [expr {$seg - 0.4}] [expr {$top_y + 1.3}] [expr {$seg + 0.4}] $bar_y2

    # riser from the bar to the output pair
    wire m4 $pin $rx1 $bar_y1 $rx2 [expr {$p_edge + 9.6}]
    set a [expr {$rx1 + 0.3}]; set b [expr {$rx2 - 0.3}]
    wire m3 $pin [expr {$rx1 + 0.2}] [expr {$p_edge + 0.5}] [expr {$rx2 - 0.2}] [expr {$p_edge + 9.5}]
    rect via2 $a [expr {$p_edge + 0.8}] $b [expr {$p_edge + 4.4}]
    rect via3 $a [expr {$p_edge + 5.4}] $b [expr {$p_edge + 9.2}]
    wire m3 $pin [expr {$rx1 + 0.2}] [expr {$n_edge - 4.2}] [expr {$rx2 - 0.2}] [expr {$n_edge - 0.3}]
    rect via2 $a [expr {$n_edge - 3.9}] $b [expr {$n_edge - 2.5}]
    rect via3 $a [expr {$n_edge - 1.8}] $b [expr {$n_edge - 0.6}]
}
via3 XIN [expr {($pin_x1 + $pin_x2) / 2.0}] $track_y(XIN)

# amplifier drains over to the XOUT riser
foreach {box_list} [list $mp_out $mn_out] {
    lassign $box_list x1 y1 x2 y2
    vias via2 m2 m3 XOUT [expr {$x2 - 0.9}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
    wire m3 XOUT [expr {$x2 - 1.0}] [expr {$y1 + 0.1}] [expr {$width - $pin_x1 - 0.2}] [expr {$y2 - 0.1}]
}

# ---------------------------------------------------------------------------
# Ports
# ---------------------------------------------------------------------------
proc port_label {name layer x1 y1 x2 y2 index} {
    setbox $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
}

set xmid [expr {$width / 2.0}]
port_label VDD        metal1 [expr {$xmid - 1}] $vdd_y1 [expr {$xmid + 1}] $vdd_y2 1
port_label VSS        metal1 [expr {$xmid - 1}] $vss_y1 [expr {$xmid + 1}] $vss_y2 2
set index 3
foreach net {EN VBP DRV_EN CHIRP CHIRP_LATE} {
    set x [lindex [dict get $track_x $net] 0]
    port_label $net metal3 [expr {$x - 0.15}] [expr {$track_y($net) - 0.15}] \
        [expr {$x + 0.15}] [expr {$track_y($net) + 0.15}] $index
    incr index
}
port_label XIN  metal4 $pin_x1 100.0 $pin_x2 102.0 8
port_label XOUT metal4 [expr {$width - $pin_x2}] 100.0 [expr {$width - $pin_x1}] 102.0 9

# ---------------------------------------------------------------------------
# Output
# ---------------------------------------------------------------------------
select top cell
puts "XO_CORE size [magic::i2u [box width]] x [magic::i2u [box height]] um"
puts "XO_CORE clashes $clashes"
save xo_core
gds write xo_core.gds
if {[info exists env(XO_DRC)]} {
    drc on
    drc style drc(full)
    drc check
    drc catchup
    puts "XO_CORE drc [drc list count total]"
    foreach {why boxes} [drc listall why] {
        puts "DRC $why : [llength $boxes] e.g. [lrange [lindex $boxes 0] 0 3]"
    }
}
quit -noprompt
