# jerboa-phasor drawn core

# Read the cells to draw and the output folder
set out_dir [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]
set cells [expr {[info exists env(LAYOUT_CELLS)] ? $env(LAYOUT_CELLS) : "dacs"}]
file mkdir $out_dir
drc off

# Paint a rectangle given in um
proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

# Draw horizontal and vertical wires
proc hwire {layer y x1 x2 {width 0.3}} {
    set h [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $h}] $x2 [expr {$y + $h}]
}

proc vwire {layer x y1 y2 {width 0.3}} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] $y1 [expr {$x + $h}] $y2
}

# Draw vias with pads that keep the end-of-line enclosures
proc via1 {x y} {
    rect m1 [expr {$x - 0.15}] [expr {$y - 0.2}] [expr {$x + 0.15}] [expr {$y + 0.2}]
    rect m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc via2 {x y} {
    rect m2 [expr {$x - 0.1}] [expr {$y - 0.2}] [expr {$x + 0.1}] [expr {$y + 0.2}]
    rect m3 [expr {$x - 0.25}] [expr {$y - 0.15}] [expr {$x + 0.25}] [expr {$y + 0.15}]
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc via3 {x y} {
    rect m3 [expr {$x - 0.25}] [expr {$y - 0.15}] [expr {$x + 0.25}] [expr {$y + 0.15}]
    rect m4 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
    rect via3 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Run a Metal2 stub from a device terminal to a Metal3 track
proc stub {x y_from y_track} {
    set end [expr {$y_track > $y_from ? $y_track + 0.2 : $y_track - 0.2}]
    vwire m2 $x $y_from $end 0.2
    via2 $x $y_track
}

# Draw a Metal3 track through its points, and a Metal4 line through its points
proc track {y xs} {
    hwire m3 $y [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]
}

proc line {x ys} {
    vwire m4 $x [expr {[tcl::mathfunc::min {*}$ys] - 0.2}] [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
    foreach y $ys {via3 $x $y}
}

# Place a kit MOS by its origin
# The generated cell is kept per parameter set, so equal devices share one cell. The
# generator centres the cell's box, which moves the device 0.095 um when only one gate
# contact is drawn.
proc mos {name type x y args} {
    global mos_cells device
    set key [list $type {*}$args]
    if {![info exists mos_cells($key)]} {
        select clear
        box 0 0 0 0
        magic::gencell sg13g2::$type gen_tmp {*}$args
        select cell gen_tmp
        set mos_cells($key) [instance list celldef]
        delete
    }
    select clear
    getcell $mos_cells($key) child 0 0 parent $x $y
    identify $name
    select clear

    set p [dict merge {w 1 l 0.13 nf 1 topc 1 botc 1} $args]
    set shift [expr {0.095 * ([dict get $p botc] - [dict get $p topc])}]
    set device($name) [dict merge $p [dict create x $x y [expr {$y + $shift}]]]
}

# Find a device's diffusion strips and gate contacts
proc strip_x {name k} {
    global device
    set d $device($name)
    expr {[dict get $d x] + ($k - [dict get $d nf] / 2.0) * ([dict get $d l] + 0.38)}
}

proc body_y {name} {
    global device
    dict get $device($name) y
}

proc gate_y {name {side 1}} {
    global device
    set d $device($name)
    expr {[dict get $d y] + $side * ([dict get $d w] / 2.0 + 0.22)}
}

# Label a port on a metal rectangle
proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    select area label
    port make
    select clear
}

# Substrate tie ring on vss
proc tie_ring {x1 y1 x2 y2} {
    set w 0.6
    foreach {a b c d} [list $x1 $y1 $x2 [expr {$y1 + $w}] \
                            $x1 [expr {$y2 - $w}] $x2 $y2 \
                            $x1 $y1 [expr {$x1 + $w}] $y2 \
                            [expr {$x2 - $w}] $y1 $x2 $y2] {
        rect psd $a $b $c $d
        rect m1 $a $b $c $d
        rect psc [expr {$a + 0.15}] [expr {$b + 0.15}] [expr {$c - 0.15}] [expr {$d - 0.15}]
    }
}

# Fill a rectangle with cuts between two metals, with pads that keep the enclosures
# Magic places the cuts of a via area itself, 5 nm inside it up to Via4, 0.1 um inside
# it for TopVia1 and 0.5 um for TopVia2.
proc cuts {via x1 y1 x2 y2} {
    set pads {via1 {m1 m2 0.05 0.05} via2 {m2 m3 0.05 0.05} via3 {m3 m4 0.05 0.05}
              via4 {m4 m5 0.05 0.05} via5 {m5 m6 0 0.35} via6 {m6 m7 0 0}}
    lassign [dict get $pads $via] below above grow_below grow_above
    set xa [expr {min($x1, $x2)}]
    set xb [expr {max($x1, $x2)}]
    set ya [expr {min($y1, $y2)}]
    set yb [expr {max($y1, $y2)}]
    rect $below [expr {$xa - $grow_below}] [expr {$ya - $grow_below}] [expr {$xb + $grow_below}] [expr {$yb + $grow_below}]
    rect $above [expr {$xa - $grow_above}] [expr {$ya - $grow_above}] [expr {$xb + $grow_above}] [expr {$yb + $grow_above}]
    rect $via $xa $ya $xb $yb
}

# Stack cuts from one metal up to another over the same rectangle
proc stack {from to x1 y1 x2 y2} {
    set order {m1 m2 m3 m4 m5 m6 m7}
    for {set k [lsearch $order $from]} {$k < [lsearch $order $to]} {incr k} {
        cuts via[expr {$k + 1}] $x1 $y1 $x2 $y2
    }
}

# Place a kit cell other than a MOS, centred on x y
proc kit {name type x y orient args} {
    global kit_cells
    set key [list $type {*}$args]
    if {![info exists kit_cells($key)]} {
        select clear
        box 0 0 0 0
        magic::gencell sg13g2::$type gen_tmp {*}$args
        select cell gen_tmp
        set kit_cells($key) [instance list celldef]
        delete
    }
    select clear
    getcell $kit_cells($key) $orient child 0 0 parent $x $y
    identify $name
    select clear
}

# Label an inner net on a metal rectangle
proc tag {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    select clear
}

# Write a cell's GDS
proc write_cell {cell} {
    global out_dir
    select top cell
    gds write $out_dir/$cell.gds
    puts "wrote $out_dir/$cell.gds"
}

# dacs

# Unit array pitch, cell outline, supply rail and logic ground track
set dacs_px 5.4
set dacs_py 7.4
set dacs_edge_x 51.8
set dacs_edge_bottom -22.9
set dacs_edge_top 19.8
set dacs_vdd_y -21.4
set dacs_vss_y -11.4

# Common-centroid map of the unit sinks
# Rows run bottom to top and columns left to right. I3 to I0 and Q3 to Q0 are the
# binary-weighted sinks, R is the reference diode and d a dummy. Every bit except the
# LSBs is point-symmetric about R, and the outer ring of dummies is added below.
set dacs_map {
    {I3 Q2 I2 Q1 Q3 d  I1 Q3 I2 Q3 I3}
    {Q2 I3 Q3 I3 I0 R  Q0 I3 Q3 I3 Q2}
    {I3 Q3 I2 Q3 I1 d  Q3 Q1 I2 Q2 I3}
}

# Track of each drain net across a unit row, relative to the row centre
# I nets leave to the left and Q nets to the right. The middle row uses the spare
# slots for the LSBs and the reference drain.
set dacs_slot {sink_i3 2.4 sink_i2 1.6 sink_i1 0.8 sink_i0 0.8 vss 0.0
               sink_q1 -0.8 sink_q0 -0.8 sink_q2 -1.6 sink_q3 -2.4 ref_drain 1.6}

proc draw_dacs_array {} {
    global dacs_px dacs_py dacs_map dacs_slot units
    set strip 2.19
    set gate 3.22
    array unset units

    # Place the units, the outer ring as dummies
    set dummy 0
    set count {}
    for {set i 0} {$i < 5} {incr i} {
        set y [expr {($i - 2) * $dacs_py}]
        set row_nets($i) {}
        for {set j 0} {$j < 13} {incr j} {
            set x [expr {($j - 6) * $dacs_px}]
            set kind d
            if {$i >= 1 && $i <= 3 && $j >= 1 && $j <= 11} {
                set kind [lindex $dacs_map [expr {$i - 1}] [expr {$j - 1}]]
            }
            switch -glob $kind {
                d {
                    set name MDUM$dummy
                    incr dummy
                    set net vss
                }
                R {
                    set name MREF
                    set net ref_drain
                }
                default {
                    set dac [string tolower [string index $kind 0]]
                    set bit [string index $kind 1]
                    dict incr count $kind
                    set name MU[string toupper $dac]${bit}_[expr {[dict get $count $kind] - 1}]
                    set net sink_$dac$bit
                }
            }
            mos $name sg13_lv_nmos $x $y w 6 l 4 nf 1
            set units($i,$j) [list $name $net]

            # Tie every terminal of a dummy to vss on Metal2
            if {$net eq "vss"} {
                foreach sign {-1 1} {
                    rect m2 [expr {$x + $sign * 1.69}] [expr {$y + 2.77}] \
                            [expr {$x + $sign * ($strip + 0.1)}] [expr {$y + 3.365}]
                }
                via2 [expr {$x + $strip}] $y
                continue
            }

            # Connect the drain, the source and the gate
            set slot [dict get $dacs_slot $net]
            via2 [expr {$x - $strip}] [expr {$y + $slot}]
            via2 [expr {$x + $strip}] $y
            via2 $x [expr {$y + $gate}]
            dict lappend row_nets($i) $net [expr {$x - $strip}]
        }
    }

    # Run the tracks of each unit row
    set left_end [expr {-6 * $dacs_px - $strip}]
    set right_end [expr {6 * $dacs_px + $strip}]
    for {set i 0} {$i < 5} {incr i} {
        set y [expr {($i - 2) * $dacs_py}]
        track $y [list $left_end $right_end]
        if {$i == 0 || $i == 4} continue
        track [expr {$y + $gate}] [list [expr {-5 * $dacs_px}] [expr {5 * $dacs_px}]]
        dict for {net xs} $row_nets($i) {
            set ty [expr {$y + [dict get $dacs_slot $net]}]
            if {$net eq "ref_drain"} {
                track $ty [list {*}$xs 1.2]
            } else {
                track $ty [list {*}$xs [dacs_bus $net]]
            }
        }
    }
}

# Metal4 bus of each sink net beside the array
proc dacs_bus {net} {
    set side [expr {[string index $net 5] eq "i" ? -1 : 1}]
    set bit [string index $net 6]
    expr {$side * (35.6 + 0.8 * (3 - $bit))}
}

# Rows of the unit array that use a net, as the y of its tracks
proc dacs_array_ys {net} {
    global dacs_py dacs_slot units
    set ys {}
    for {set i 1} {$i <= 3} {incr i} {
        for {set j 1} {$j <= 11} {incr j} {
            if {[lindex $units($i,$j) 1] eq $net} {
                lappend ys [expr {($i - 2) * $dacs_py + [dict get $dacs_slot $net]}]
                break
            }
        }
    }
    return $ys
}

# Switches and enable logic of one DAC
# Coordinates are given for the Q side and mirrored for the I side. Both strips of a
# single-finger device are alike, so the mirror keeps every connection.
proc draw_dacs_side {dac} {
    global dacs_px dacs_edge_x dacs_edge_bottom dacs_vdd_y dacs_vss_y
    set s [expr {$dac eq "i" ? -1 : 1}]
    set D [string toupper $dac]
    set code_x {48.0 46.4 44.8 43.2}
    set nor01_x 40.0
    set nor23_x 41.6
    set en_x 49.6
    set vss_x [expr {6 * $dacs_px}]

    # Bit switches
    set switch_y 15.4
    set switch_x {39.2 41.0 43.6 48.0}
    # Rise from the gate bar over a finger, where the bar's Metal2 has a bump
    set switch_gate_x {39.2 41.255 43.855 49.275}
    set ibias_y 13.8
    for {set bit 0} {$bit < 4} {incr bit} {
        set name MSW$D$bit
        set nf [expr {1 << $bit}]
        set options [expr {$nf > 1 ? {conn_gates 1} : {}}]
        mos $name sg13_lv_nmos [expr {$s * [lindex $switch_x $bit]}] $switch_y \
            w 1.5 l 0.13 nf $nf botc 0 {*}$options
        set sink_y [expr {11.4 + 0.6 * $bit}]
        set gate_track [expr {16.8 + 0.6 * $bit}]
        set drains {}
        set sources {}
        for {set k 0} {$k <= $nf} {incr k} {
            set x [strip_x $name $k]
            if {$k % 2 == 0} {
                stub $x [body_y $name] $ibias_y
                lappend drains $x
            } else {
                stub $x [body_y $name] $sink_y
                lappend sources $x
            }
        }
        lappend ibias_xs {*}$drains
        set bus [dacs_bus sink_$dac$bit]
        track $sink_y [list {*}$sources $bus]
        line $bus [list {*}[dacs_array_ys sink_$dac$bit] $sink_y]

        set gx [expr {$s * [lindex $switch_gate_x $bit]}]
        stub $gx [gate_y $name] $gate_track
        set cx [expr {$s * [lindex $code_x $bit]}]
        track $gate_track [list $gx $cx]
        lappend code_ys($bit) $gate_track
    }
    track $ibias_y [list {*}$ibias_xs [expr {$s * ($dacs_edge_x - 0.2)}]]
    pin ibias_$dac m3 [expr {$s * ($dacs_edge_x - 0.6)}] [expr {$ibias_y - 0.15}] \
        [expr {$s * $dacs_edge_x}] [expr {$ibias_y + 0.15}]

    # NOR and NAND pull-downs
    # Each entry is name, column, inner strip net, outer strip net, gate net and width.
    set n_y -9.9
    set n_gate -8.1
    set n_tracks [list vss $dacs_vss_y en_$dac -12.0 nand_${dac}_mid -12.6 nor_${dac}23 -13.2 nor_${dac}01 -13.8]
    set pulldowns [list \
        MNORN${D}0 48.0 nor_${dac}01 vss code_${dac}0 0.5 \
        MNORN${D}1 46.4 nor_${dac}01 vss code_${dac}1 0.5 \
        MNORN${D}2 44.8 nor_${dac}23 vss code_${dac}2 0.5 \
        MNORN${D}3 43.2 nor_${dac}23 vss code_${dac}3 0.5 \
        MNANDN${D}B 41.6 nand_${dac}_mid vss nor_${dac}23 2 \
        MNANDN${D}A 40.0 en_$dac nand_${dac}_mid nor_${dac}01 2]

    # NOR and NAND pull-ups
    set p_y -16.6
    set p_gate -14.7
    set p_tracks [list vdd $dacs_vdd_y nor_${dac}01_mid -20.6 nor_${dac}23_mid -20.0 \
                       nor_${dac}01 -19.4 nor_${dac}23 -18.8 en_$dac -18.2]
    set pullups [list \
        MNORP${D}0 48.0 nor_${dac}01_mid vdd code_${dac}0 2 \
        MNORP${D}1 46.4 nor_${dac}01 nor_${dac}01_mid code_${dac}1 2 \
        MNORP${D}2 44.8 nor_${dac}23_mid vdd code_${dac}2 2 \
        MNORP${D}3 43.2 nor_${dac}23 nor_${dac}23_mid code_${dac}3 2 \
        MNANDP${D}B 41.6 en_$dac vdd nor_${dac}23 2 \
        MNANDP${D}A 40.0 en_$dac vdd nor_${dac}01 2]

    set gate_lines {}
    foreach {type y gy tracks devices} [list sg13_lv_nmos $n_y $n_gate $n_tracks $pulldowns \
                                             sg13_lv_pmos $p_y $p_gate $p_tracks $pullups] {
        array unset points
        foreach {name column inner outer gate w} $devices {
            set x [expr {$s * $column}]
            # Leave Metal2 off the gate contact and rise on Metal1, because the generator's
            # Metal2 gate pad of a 0.5 um device sits 0.1 um from its strips (M2.b).
            mos $name $type $x $y w $w l 0.13 nf 1 botc 0 viagate 0
            foreach k {0 1} net [list $inner $outer] {
                # The inner strip is the one nearer the array
                set sx [expr {$x - $s * (0.5 - $k) * 0.51}]
                stub $sx [body_y $name] [dict get $tracks $net]
                lappend points($net) $sx
            }
            vwire m1 $x [gate_y $name] [expr {$gy + 0.2}] 0.2
            via1 $x $gy
            via2 $x $gy
            lappend gate_lines $gate $x $gy
        }
        lappend points(nor_${dac}01) [expr {$s * $nor01_x}]
        lappend points(nor_${dac}23) [expr {$s * $nor23_x}]
        lappend points(en_$dac) [expr {$s * $en_x}]
        if {$type eq "sg13_lv_nmos"} {
            lappend points(vss) [expr {$s * $vss_x}]
            lappend points(en_$dac) [expr {$s * ($dacs_edge_x - 0.2)}]
        }
        foreach net [array names points] {
            if {$net eq "vdd"} continue
            track [dict get $tracks $net] $points($net)
        }
    }

    # Vertical lines of the gate nets and the enable
    foreach {net x y} $gate_lines {
        lappend ys($net) $y
    }
    for {set bit 0} {$bit < 4} {incr bit} {
        set x [expr {$s * [lindex $code_x $bit]}]
        line $x [list {*}$ys(code_$dac$bit) {*}$code_ys($bit)]
        vwire m4 $x $dacs_edge_bottom [lindex $ys(code_$dac$bit) 0]
        pin code_$dac$bit m4 [expr {$x - 0.15}] $dacs_edge_bottom [expr {$x + 0.15}] \
            [expr {$dacs_edge_bottom + 0.6}]
    }
    line [expr {$s * $nor01_x}] [list {*}$ys(nor_${dac}01) [dict get $n_tracks nor_${dac}01] \
                                      [dict get $p_tracks nor_${dac}01]]
    line [expr {$s * $nor23_x}] [list {*}$ys(nor_${dac}23) [dict get $n_tracks nor_${dac}23] \
                                      [dict get $p_tracks nor_${dac}23]]
    line [expr {$s * $en_x}] [list [dict get $n_tracks en_$dac] [dict get $p_tracks en_$dac]]
    pin en_$dac m3 [expr {$s * ($dacs_edge_x - 0.6)}] [expr {[dict get $n_tracks en_$dac] - 0.15}] \
        [expr {$s * $dacs_edge_x}] [expr {[dict get $n_tracks en_$dac] + 0.15}]

    # Well and well tie of the pull-ups under the vdd rail
    rect nwell [expr {$s * 39.0}] -21.95 [expr {$s * 49.0}] -15.2
    rect nsd [expr {$s * 39.3}] [expr {$dacs_vdd_y - 0.25}] [expr {$s * 48.7}] [expr {$dacs_vdd_y + 0.25}]
    rect m1 [expr {$s * 39.3}] [expr {$dacs_vdd_y - 0.2}] [expr {$s * 48.7}] [expr {$dacs_vdd_y + 0.2}]
    rect nsc [expr {$s * 39.4}] [expr {$dacs_vdd_y - 0.15}] [expr {$s * 48.6}] [expr {$dacs_vdd_y + 0.15}]
    foreach {name column inner outer gate w} $pullups {
        if {$outer eq "vdd"} {
            via1 [expr {$s * $column + $s * 0.255}] $dacs_vdd_y
        }
    }
}

proc draw_dacs {} {
    global dacs_px dacs_py dacs_edge_x dacs_edge_bottom dacs_edge_top dacs_vdd_y dacs_vss_y
    load dacs

    draw_dacs_array
    draw_dacs_side i
    draw_dacs_side q

    # Reference switch below the array, gate on the vdd rail
    mos MSWREF sg13_lv_nmos 0 -19.895 w 1.5 l 0.13 nf 1 topc 0
    set iref_y -19.5
    set ref_y -20.1
    stub [strip_x MSWREF 0] [body_y MSWREF] $iref_y
    stub [strip_x MSWREF 1] [body_y MSWREF] $ref_y
    track $iref_y [list [strip_x MSWREF 0] -1.2]
    track $ref_y [list [strip_x MSWREF 1] 1.2]
    stub 0 [gate_y MSWREF -1] $dacs_vdd_y

    # Reference lines through the array
    set gates {}
    foreach i {1 2 3} {lappend gates [expr {($i - 2) * $dacs_py + 3.22}]}
    line -1.2 [list $iref_y {*}$gates]
    vwire m4 -1.2 $dacs_edge_bottom $iref_y
    pin iref m4 -1.35 $dacs_edge_bottom -1.05 [expr {$dacs_edge_bottom + 0.6}]
    line 1.2 [list $ref_y 1.6]

    # Supply rail, vss lines and the tie ring
    hwire m3 $dacs_vdd_y -$dacs_edge_x $dacs_edge_x 0.6
    pin vdd m3 -$dacs_edge_x [expr {$dacs_vdd_y - 0.3}] [expr {0.6 - $dacs_edge_x}] [expr {$dacs_vdd_y + 0.3}]
    tie_ring -$dacs_edge_x $dacs_edge_bottom $dacs_edge_x $dacs_edge_top
    pin vss m1 -$dacs_edge_x 0 [expr {0.6 - $dacs_edge_x}] 0.6
    set ring_bottom [expr {$dacs_edge_bottom + 0.3}]
    set ring_top [expr {$dacs_edge_top - 0.3}]
    foreach x [list [expr {-6 * $dacs_px}] [expr {6 * $dacs_px}]] {
        set ys [list $dacs_vss_y]
        for {set i 0} {$i < 5} {incr i} {lappend ys [expr {($i - 2) * $dacs_py}]}
        line $x [list $ring_bottom $ring_top {*}$ys]
        foreach y [list $ring_bottom $ring_top] {
            via2 $x $y
            via1 $x $y
        }
    }

    write_cell dacs
}

# vga

# RF rows: finger width, fingers of each common-source and cascode copy, copies of each,
# row pitch and the centre of the first row above the middle
set vga_wf 1.5
set vga_nf_cs 8
set vga_nf_cas 8
set vga_copies 8
set vga_pitch 2.45
set vga_first 1.6

# Coupling capacitor at the middle of each side, cascode bypass beyond its gate bar
set vga_cap_x 21.1
set vga_cap_y 28.0

# Draw in the TX frame
# TX is drawn as given and RX as the same pieces turned by 180 degrees about the middle,
# so turn is 1 for TX and -1 for RX.
set turn 1

proc trect {layer x1 y1 x2 y2} {
    global turn
    rect $layer [expr {$turn * $x1}] [expr {$turn * $y1}] [expr {$turn * $x2}] [expr {$turn * $y2}]
}

proc tcuts {via x1 y1 x2 y2} {
    global turn
    cuts $via [expr {$turn * $x1}] [expr {$turn * $y1}] [expr {$turn * $x2}] [expr {$turn * $y2}]
}

proc tstack {from to x1 y1 x2 y2} {
    global turn
    stack $from $to [expr {$turn * $x1}] [expr {$turn * $y1}] [expr {$turn * $x2}] [expr {$turn * $y2}]
}

proc tkit {name type x y args} {
    global turn
    kit $name $type [expr {$turn * $x}] [expr {$turn * $y}] 0 {*}$args
}

# Place an RF device centred on x y, with its gate contacts below or above in the TX frame
proc tmos {name x y gate nf} {
    global turn vga_wf
    set below [expr {($gate eq "below") == ($turn > 0)}]
    set contacts [expr {$below ? {botc 1 topc 0} : {botc 0 topc 1}}]
    set shift [expr {$below ? 0.095 : -0.095}]
    mos $name sg13_lv_nmos [expr {$turn * $x}] [expr {$turn * $y - $shift}] \
        w $vga_wf l 0.13 nf $nf conn_gates 1 {*}$contacts
}

# One RF row: a common-source copy at the left and a cascode copy at the right
# The two kit devices share their middle strip. Both have the cascode node on their
# outer strips, so the common-source sources and the cascode drains are the inner strips.
proc vga_row {cs cascode y} {
    global vga_nf_cs vga_nf_cas
    set l1 [expr {$vga_nf_cs * 0.51}]
    set l2 [expr {$vga_nf_cas * 0.51}]
    tmos $cs [expr {-$l1 / 2}] $y below $vga_nf_cs
    tmos $cascode [expr {$l2 / 2}] $y above $vga_nf_cas

    # Narrow track of the inner strips, one piece per device, cut up to Metal4
    set yn [expr {$y - 0.425}]
    foreach {x0 nf} [list -$l1 $vga_nf_cs 0 $vga_nf_cas] {
        set xa [expr {$x0 + 0.51}]
        set xb [expr {$x0 + ($nf - 1) * 0.51}]
        trect m3 [expr {$xa - 0.25}] [expr {$yn - 0.19}] [expr {$xb + 0.25}] [expr {$yn + 0.19}]
        for {set k 1} {$k < $nf} {incr k 2} {
            set x [expr {$x0 + $k * 0.51}]
            trect via2 [expr {$x - 0.1}] [expr {$yn - 0.1}] [expr {$x + 0.1}] [expr {$yn + 0.1}]
        }
        trect via3 [expr {$xa - 0.1}] [expr {$yn - 0.1}] [expr {$xb + 0.1}] [expr {$yn + 0.1}]
    }

    # Wide track of the cascode node, out to its line beyond the common-source device
    set yw [expr {$y + 0.295}]
    set line [expr {-$l1 - 1.12}]
    trect m3 [expr {$line - 0.25}] [expr {$yw - 0.29}] [expr {$l2 + 0.25}] [expr {$yw + 0.29}]
    for {set k 0} {$k <= $vga_nf_cs + $vga_nf_cas} {incr k 2} {
        set x [expr {-$l1 + $k * 0.51}]
        trect via2 [expr {$x - 0.1}] [expr {$yw - 0.1}] [expr {$x + 0.1}] [expr {$yw + 0.1}]
    }
    trect via3 [expr {$line - 0.1}] [expr {$yw - 0.1}] [expr {$line + 0.1}] [expr {$yw + 0.1}]

    # Metal3 over the kit's gate bars, out to the gate bars at the sides
    trect m3 0 [expr {$y - 1.115}] [expr {-$l1 - 2.42}] [expr {$y - 0.825}]
    trect via2 -0.1 [expr {$y - 1.07}] [expr {0.1 - $l1}] [expr {$y - 0.87}]
    trect m3 0 [expr {$y + 0.825}] [expr {$l2 + 2.42}] [expr {$y + 1.115}]
    trect via2 0.1 [expr {$y + 0.87}] [expr {$l2 - 0.1}] [expr {$y + 1.07}]
}

# One direction's cascode in the TX frame, with its coupling capacitor and cascode bypass
# nets: the source return, the drain port, the other port, and the four inner nets.
proc vga_direction {names nets} {
    global vga_nf_cs vga_nf_cas vga_copies vga_pitch vga_first vga_cap_x vga_cap_y turn
    lassign $names cs cascode coupling bypass
    lassign $nets source drain input node gate cascode_gate
    set l1 [expr {$vga_nf_cs * 0.51}]
    set l2 [expr {$vga_nf_cas * 0.51}]
    set top [expr {$vga_first + ($vga_copies - 1) * $vga_pitch}]
    set edge [expr {$top + 1.2}]
    set copies {a b c d e f g h i j k l m n o p}
    for {set k 0} {$k < $vga_copies} {incr k} {
        set copy [lindex $copies $k]
        vga_row $cs$copy $cascode$copy [expr {$vga_first + $k * $vga_pitch}]
    }

    # Cascode node line and the two gate bars
    set line [expr {-$l1 - 1.12}]
    trect m4 [expr {$line - 0.25}] [expr {$vga_first + 0.005}] [expr {$line + 0.25}] [expr {$top + 0.585}]
    trect m3 [expr {-$l1 - 2.42}] [expr {$vga_first - 1.115}] [expr {-$l1 - 1.82}] [expr {$top - 0.825}]
    trect m3 [expr {$l2 + 1.82}] [expr {$vga_first + 0.825}] [expr {$l2 + 2.42}] [expr {$top + 1.115}]
    ttag $node m4 [expr {$line - 0.25}] [expr {$vga_first + 0.005}] [expr {$line + 0.25}] [expr {$vga_first + 0.505}]

    # Metal4, Metal5 and TopMetal1 over each device column
    foreach {x1 x2 net} [list [expr {-$l1 - 0.25}] -0.35 $source 0.35 [expr {$l2 + 0.25}] $drain] {
        trect m4 $x1 0.9 $x2 $edge
        trect m5 $x1 0.9 $x2 $edge
        trect via4 [expr {$x1 + 0.3}] 1.2 [expr {$x2 - 0.3}] [expr {$edge - 0.3}]
        set inner [expr {$x1 < 0 ? -0.83 : 0.83}]
        set x1 [expr {$x1 < 0 ? $x1 : $inner}]
        set x2 [expr {$x2 > 0 ? $x2 : $inner}]
        tcuts via5 [expr {$x1 + 0.35}] 1.25 [expr {$x2 - 0.35}] [expr {$edge - 0.35}]
    }
    tpin $source m6 [expr {-$l1 - 0.25}] [expr {$edge - 2.0}] -0.83 $edge

    # Common-source gate bar up to the bottom plate of the coupling capacitor
    set bar [expr {-$l1 - 2.12}]
    set plate [expr {-$vga_cap_x + 13.6}]
    tkit $coupling cap_cmim -$vga_cap_x 0 w 26 l 26
    tstack m3 m5 [expr {$bar - 0.2}] 1.0 [expr {$bar + 0.2}] 12.5
    tpin $gate m5 [expr {$plate - 0.1}] 0.95 [expr {$bar + 0.25}] 12.55

    # The other direction's cascode drains on TopMetal1 to the top plate
    tpin $input m6 [expr {$plate - 3.0}] -12.0 [expr {-$l2 + 0.1}] -2.0

    # Cascode gate bar, run on past the rows, up to the top plate of its bypass
    set bar [expr {$l2 + 2.12}]
    tkit $bypass cap_cmim $vga_cap_x $vga_cap_y w 26 l 26
    trect m3 [expr {$bar - 0.3}] [expr {$top}] [expr {$bar + 0.3}] [expr {$top + 5.0}]
    tstack m3 m6 [expr {$bar - 0.5}] [expr {$top + 4.0}] [expr {$bar + 0.5}] [expr {$top + 5.0}]
    trect m6 [expr {$bar - 0.85}] [expr {$top + 3.45}] [expr {$vga_cap_x - 13.6 + 3.0}] [expr {$top + 5.55}]
    ttag $cascode_gate m3 [expr {$bar - 0.3}] [expr {$top}] [expr {$bar + 0.3}] [expr {$top + 0.5}]
}

proc ttag {name layer x1 y1 x2 y2} {
    global turn
    tag $name $layer [expr {$turn * $x1}] [expr {$turn * $y1}] [expr {$turn * $x2}] [expr {$turn * $y2}]
}

proc tpin {name layer x1 y1 x2 y2} {
    global turn
    pin $name $layer [expr {$turn * $x1}] [expr {$turn * $y1}] [expr {$turn * $x2}] [expr {$turn * $y2}]
}

proc draw_vga {} {
    global turn vga_nf_cs vga_nf_cas vga_first vga_copies vga_pitch
    load vga
    set turn 1
    vga_direction {M1 M2 C1 C5} {sgnd_tx b a xtx gtx ctx}
    set turn -1
    vga_direction {M3 M4 C2 C6} {sgnd_rx a b xrx grx crx}

    # Substrate ties around the RF rows
    set x [expr {max($vga_nf_cs, $vga_nf_cas) * 0.51 + 3.0}]
    set y [expr {$vga_first + ($vga_copies - 1) * $vga_pitch + 2.2}]
    tie_ring -$x -$y $x $y
    pin vss m1 -$x -$y [expr {0.6 - $x}] [expr {0.6 - $y}]
    write_cell vga
}

# Draw each cell asked for
foreach cell $cells {
    puts "drawing $cell"
    if {[catch {draw_$cell} problem]} {
        puts stderr "error: $cell: $::errorInfo"
        exit 1
    }
}
quit -noprompt
