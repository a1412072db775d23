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

# RF rows: finger width and count of each kit device, copies per cascode, row pitch and
# the centre of the first row above and below the middle
set vga_wf 1.5
set vga_nf 8
set vga_copies 8
set vga_pitch 2.45
set vga_first 1.6

# Edges of the RF rows, the lines beside them and the gate bars
set vga_half [expr {$vga_nf * 0.51}]
set vga_bus [expr {$vga_half + 0.25}]
set vga_line 5.2
set vga_bar 6.2

# One RF row: two kit devices that share their middle strip
# The left device's outer strips are the cascode node, its inner strips the net outer_left;
# the right device likewise. Side 1 puts the left gate below and the right gate above,
# side -1 the reverse, so that a row turned by 180 degrees is a row of the other direction.
proc vga_row {left right y side outer_left outer_right inner gate_left gate_right} {
    global vga_wf vga_nf vga_half vga_line vga_bar
    set lower {botc 1 topc 0}
    set upper {botc 0 topc 1}
    set left_gate [expr {$side > 0 ? $lower : $upper}]
    set right_gate [expr {$side > 0 ? $upper : $lower}]
    mos $left sg13_lv_nmos [expr {-$vga_half / 2}] [expr {$y - 0.095 * $side}] \
        w $vga_wf l 0.13 nf $vga_nf conn_gates 1 {*}$left_gate
    mos $right sg13_lv_nmos [expr {$vga_half / 2}] [expr {$y + 0.095 * $side}] \
        w $vga_wf l 0.13 nf $vga_nf conn_gates 1 {*}$right_gate

    # Narrow track of the inner strips, one piece per device, cut up to Metal4
    set yn [expr {$y - 0.425 * $side}]
    foreach device [list $left $right] {
        set xa [strip_x $device 1]
        set xb [strip_x $device [expr {$vga_nf - 1}]]
        rect m3 [expr {$xa - 0.25}] [expr {$yn - 0.19}] [expr {$xb + 0.25}] [expr {$yn + 0.19}]
        for {set k 1} {$k < $vga_nf} {incr k 2} {
            set x [strip_x $device $k]
            rect via2 [expr {$x - 0.1}] [expr {$yn - 0.1}] [expr {$x + 0.1}] [expr {$yn + 0.1}]
        }
        rect via3 [expr {$xa - 0.1}] [expr {$yn - 0.1}] [expr {$xb + 0.1}] [expr {$yn + 0.1}]
    }

    # Wide track of the cascode node, out to its line on the side of the row's input
    set yw [expr {$y + 0.295 * $side}]
    set xl [expr {-$vga_half - 0.25}]
    set xr [expr {$vga_half + 0.25}]
    set xline [expr {-$side * $vga_line}]
    rect m3 [expr {min($xl, $xline - 0.25)}] [expr {$yw - 0.29}] [expr {max($xr, $xline + 0.25)}] [expr {$yw + 0.29}]
    for {set k 0} {$k <= 2 * $vga_nf} {incr k 2} {
        set x [expr {-$vga_half + $k * 0.51}]
        rect via2 [expr {$x - 0.1}] [expr {$yw - 0.1}] [expr {$x + 0.1}] [expr {$yw + 0.1}]
    }
    rect via3 [expr {$xline - 0.1}] [expr {$yw - 0.1}] [expr {$xline + 0.1}] [expr {$yw + 0.1}]

    # Gate bars on Metal3 over the kit's Metal2 bars, out to the gate bars at the sides
    foreach device [list $left $right] sign {-1 1} {
        set gy [expr {$y + $sign * $side * 0.97}]
        set inner_x [expr {$sign * 0.0}]
        set outer_x [expr {$sign * ($vga_bar + 0.3)}]
        rect m3 $inner_x [expr {$gy - 0.145}] $outer_x [expr {$gy + 0.145}]
        rect via2 [expr {$sign * 0.1}] [expr {$gy - 0.1}] [expr {$sign * ($vga_half - 0.1)}] [expr {$gy + 0.1}]
    }
}

# Both cascodes: TX rows above the middle and RX rows below, turned by 180 degrees
# TX takes its input at the left (a) and drives b at the right; RX the reverse, so each
# port's common-source gate and cascode drain sit on the same side.
proc vga_rf {} {
    global vga_copies vga_pitch vga_first vga_half vga_bus vga_line vga_bar
    set top [expr {$vga_first + ($vga_copies - 1) * $vga_pitch}]
    for {set k 0} {$k < $vga_copies} {incr k} {
        set y [expr {$vga_first + $k * $vga_pitch}]
        vga_row M1_$k M2_$k $y 1 sgnd b xtx gtx ctx
        vga_row M4_$k M3_$k [expr {-$y}] -1 a sgnd xrx crx grx
    }

    # Cascode node lines and gate bars, each the length of its rows
    foreach side {1 -1} {
        set y1 [expr {$side * ($vga_first + 0.295)}]
        set y2 [expr {$side * ($top + 0.295)}]
        vwire m4 [expr {-$side * $vga_line}] [expr {$y1 - 0.29 * $side}] [expr {$y2 + 0.29 * $side}] 0.5
        foreach sign {-1 1} {
            set g1 [expr {$side * ($vga_first + $sign * 0.97)}]
            set g2 [expr {$side * ($top + $sign * 0.97)}]
            vwire m3 [expr {$sign * $vga_bar}] [expr {$g1 - 0.145 * $side}] [expr {$g2 + 0.145 * $side}] 0.6
        }
    }

    # Metal4 and Metal5 over each half: sgnd joined through the middle, b and a apart
    set edge [expr {$top + 1.2}]
    set inner 0.35
    foreach layer {m4 m5} {
        rect $layer -$vga_bus -0.5 -$inner $edge
        rect $layer $inner 0.5 $vga_bus -$edge
        rect $layer -$vga_bus -0.5 $vga_bus 0.5
        rect $layer $inner 0.9 $vga_bus $edge
        rect $layer -$vga_bus -0.9 -$inner -$edge
    }
    foreach {x1 y1 x2 y2} [list [expr {-$vga_bus + 0.3}] 0.0 [expr {-$inner - 0.3}] [expr {$edge - 0.3}] \
                                [expr {$inner + 0.3}] 0.0 [expr {$vga_bus - 0.3}] [expr {0.3 - $edge}] \
                                [expr {$inner + 0.3}] 1.2 [expr {$vga_bus - 0.3}] [expr {$edge - 0.3}] \
                                [expr {-$vga_bus + 0.3}] -1.2 [expr {-$inner - 0.3}] [expr {0.3 - $edge}]] {
        rect via4 $x1 $y1 $x2 $y2
    }
}

# Coupling and cascode bypass capacitors beside the rows, and the RF straps
# C1 and C2 sit at the middle of each side, between the common-source gate bar and the
# other direction's cascode drains. C5 and C6 sit beyond the ends of the cascode gate
# bars. Every piece is drawn for the left side and turned by 180 degrees for the right.
set vga_cap_x 21.1
set vga_cap_y 28.0

proc vga_caps {} {
    global vga_cap_x vga_cap_y vga_bar vga_bus
    kit C1 cap_cmim -$vga_cap_x 0 0 w 26 l 26
    kit C2 cap_cmim $vga_cap_x 0 0 w 26 l 26
    kit C6 cap_cmim -$vga_cap_x -$vga_cap_y 0 w 26 l 26
    kit C5 cap_cmim $vga_cap_x $vga_cap_y 0 w 26 l 26

    foreach s {1 -1} {
        # Common-source gate bar up to the bottom plate of its coupling capacitor
        set bar [expr {-$s * $vga_bar}]
        stack m3 m5 [expr {$bar - 0.2}] [expr {$s * 1.0}] [expr {$bar + 0.2}] [expr {$s * 12.5}]
        rect m5 [expr {-$s * 7.6}] [expr {$s * 0.95}] [expr {$bar + $s * 0.25}] [expr {$s * 12.55}]

        # Cascode drains on TopMetal1 to the top plate
        set x1 [expr {-$s * ($vga_bus - 0.35)}]
        set x2 [expr {-$s * 0.7}]
        cuts via5 $x1 [expr {-$s * 1.25}] $x2 [expr {-$s * 19.6}]
        rect m6 [expr {-$s * 10.5}] [expr {-$s * 2.0}] [expr {-$s * 4.0}] [expr {-$s * 12.0}]

        # Cascode gate bar, run on past the rows, up to the top plate of its bypass
        set bar [expr {-$s * $vga_bar}]
        vwire m3 $bar [expr {-$s * 17.5}] [expr {-$s * 23.5}] 0.6
        stack m3 m6 [expr {$bar - 0.5}] [expr {-$s * 22.5}] [expr {$bar + 0.5}] [expr {-$s * 23.5}]
        rect m6 [expr {-$s * 10.5}] [expr {-$s * 21.95}] [expr {$bar + $s * 0.85}] [expr {-$s * 24.05}]
    }
}

proc draw_vga {} {
    load vga
    vga_rf
    vga_caps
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
