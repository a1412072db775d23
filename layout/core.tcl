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

# Place a row of small devices and run their terminals to Metal3 tracks
# Each device is {name type x w l nf gate strips}, with w the finger width and strips the
# nets of its strips from left to right (repeated when shorter). Gates are contacted on
# the side given and rise on Metal1 to the gate tracks; strips leave on Metal2 to the
# strip tracks on the other side. A device may add a dict of its strip nets and heights
# from its centre: its strips then get short contacts and no Metal2 from the kit, and
# each rises on its own pad to a track over the device at the height of its net, which
# keeps the coupling between strips low. Returns the points on each track, gates, strips
# and the tracks over devices, these keyed by net and height.
proc device_row {y side devices gate_tracks strip_tracks} {
    set gate_points {}
    set strip_points {}
    set over_points {}
    set contacts [expr {$side eq "above" ? {botc 0 topc 1} : {botc 1 topc 0}}]
    set sign [expr {$side eq "above" ? 1 : -1}]
    foreach device $devices {
        lassign $device name type x w l nf gate strips bare
        set options [list w $w l $l nf $nf {*}$contacts viagate 0]
        if {$nf > 1} {lappend options conn_gates 1}
        if {$bare ne ""} {lappend options viasrc 0 viadrn 0 diffcov 40}
        mos $name $type $x $y {*}$options
        for {set k 0} {$k <= $nf} {incr k} {
            set net [lindex $strips [expr {$k % [llength $strips]}]]
            set sx [strip_x $name $k]
            if {$bare ne ""} {
                set ty [expr {[body_y $name] + [dict get $bare $net]}]
                rect m2 [expr {$sx - 0.12}] [expr {$ty - 0.3}] [expr {$sx + 0.12}] [expr {$ty + 0.3}]
                rect via1 [expr {$sx - 0.1}] [expr {$ty - 0.1}] [expr {$sx + 0.1}] [expr {$ty + 0.1}]
                via2 $sx $ty
                dict lappend over_points [list $net $ty] $sx
                continue
            }
            stub $sx [body_y $name] [dict get $strip_tracks $net]
            dict lappend strip_points $net $sx
        }
        set gy [dict get $gate_tracks $gate]
        vwire m1 $x [gate_y $name $sign] [expr {$gy + $sign * 0.2}] 0.2
        via1 $x $gy
        via2 $x $gy
        dict lappend gate_points $gate $x
    }
    return [list $gate_points $strip_points $over_points]
}

# Tie strip on a net's Metal3 track: diffusion, contacts and Metal1, cut up at both ends
proc tie_strip {type x1 x2 y} {
    set diffusion [expr {$type eq "ntap" ? "nsd" : "psd"}]
    set contact [expr {$type eq "ntap" ? "nsc" : "psc"}]
    rect $diffusion $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    rect m1 $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
    rect $contact [expr {$x1 + 0.1}] [expr {$y - 0.15}] [expr {$x2 - 0.1}] [expr {$y + 0.15}]
    foreach x [list [expr {$x1 + 0.4}] [expr {$x2 - 0.4}]] {
        via1 $x $y
        via2 $x $y
    }
    track $y [list [expr {$x1 + 0.2}] [expr {$x2 - 0.2}]]
}

# Bank of cap_cmim units in parallel, centred on x y, with both plates joined
# The kit's generator stops at 30 um a side, so a larger capacitor is drawn as nx by ny
# units; LVS adds their areas.
proc mim_bank {name x y nx ny w l} {
    set px [expr {$w + 1.0}]
    set py [expr {$l + 1.0}]
    for {set i 0} {$i < $nx} {incr i} {
        for {set j 0} {$j < $ny} {incr j} {
            kit ${name}_$i$j cap_cmim [expr {$x + ($i - ($nx - 1) / 2.0) * $px}] \
                [expr {$y + ($j - ($ny - 1) / 2.0) * $py}] 0 w $w l $l
        }
    }
    set hx [expr {(($nx - 1) * $px + $w) / 2.0}]
    set hy [expr {(($ny - 1) * $py + $l) / 2.0}]
    rect m5 [expr {$x - $hx - 0.6}] [expr {$y - $hy - 0.6}] [expr {$x + $hx + 0.6}] [expr {$y + $hy + 0.6}]
    rect m6 [expr {$x - $hx + 0.2}] [expr {$y - $hy + 0.2}] [expr {$x + $hx - 0.2}] [expr {$y + $hy - 0.2}]
    return [list $hx $hy]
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

    # Substrate ties between the unit rows, midway between the gate contacts
    # Without them the middle row lies up to 20.75 um from the ring (LU.b allows 20 um).
    # A strip in every gap gives each unit of the inner rows the same ties, centred 0.7 um
    # beyond each end of its diffusion. The lowest strip stops short of the pull-downs
    # and meets the logic ground track; the others run to the ring.
    # The 0.3 um diffusion keeps 0.18 um from the poly pads (0.07 um needed) and the
    # 0.2 um Metal1 keeps 0.275 um from the gate pads' Metal1 (0.18 um needed).
    set inner [expr {$dacs_edge_x - 0.6}]
    for {set i 0} {$i < 4} {incr i} {
        set y [expr {($i - 1.5) * $dacs_py}]
        set end [expr {$i == 0 ? 39.2 : $inner}]
        rect psd -$end [expr {$y - 0.15}] $end [expr {$y + 0.15}]
        rect psc [expr {0.2 - $end}] [expr {$y - 0.08}] [expr {$end - 0.2}] [expr {$y + 0.08}]
        rect m1 -$end [expr {$y - 0.1}] $end [expr {$y + 0.1}]
        if {$i == 0} {
            foreach x {-37.0 37.0} {
                via1 $x $dacs_vss_y
                via2 $x $dacs_vss_y
                vwire m1 $x $dacs_vss_y $y
            }
        }
    }

    write_cell dacs
}

# vga

# RF rows: finger width, fingers of each common-source and cascode copy, copies of each,
# row pitch and the centre of the first row above the middle
set vga_wf 1.5
set vga_nf_cs 8
set vga_nf_cas 12
set vga_copies 8
set vga_pitch 2.45
set vga_first 2.1

# Capacitors as unit side and units a side: coupling, cascode gate bypass, bias bypass,
# mirror bypass, replica cascode gate bypass and input bypass
set vga_coupling {26 1}
set vga_cascode_bypass {18.5 2}
set vga_bias_bypass {18 1}
set vga_mirror_bypass {26.65 6}
set vga_vcg_bypass {25 4}
set vga_input_bypass {28.25 4}

# Shared lines in the channels beside the RF rows, at the same distance on both sides,
# and the inner edge of the capacitor columns
set vga_lines {vss 10.6 vdd 11.4 mirror 12.2 tx 13.0 en 13.8 vcg 14.6}
set vga_column 24.0

# Line of each direction's control down to the input keep-alive, ntx at the left and
# nrx at the right, between the substrate ring and the shared lines
set vga_keep_line 9.8

# Bias and control devices as finger width, length and fingers
set vga_devices {
    pass_n {5 0.13 12} bias_clamp {2 0.13 2} clamp {5 0.13 24} nand_n {1 0.13 1}
    driver_n {2 0.13 1} inverter_n {0.5 0.13 1} gate_clamp {5 0.13 30}
    pass_p {5 0.13 32} nand_p {1 0.13 1} driver_p {2 0.13 2} inverter_p {1 0.13 1}
}

# Tracks over the cascode node clamp and the bias pass gate, by role of the strip nets,
# as heights from the device centre in the TX frame
set vga_over {
    clamp {vss 0.765 node -0.765} pass_n {mirror 0.255 bias -0.255} pass_p {mirror 0.5 bias -0.5}
}

# Draw in the TX frame
# TX is drawn as given and RX as the same pieces turned by 180 degrees about the middle,
# so turn is 1 for TX and -1 for RX.
set turn 1

proc trect {layer x1 y1 x2 y2} {
    global turn
    rect $layer [expr {$turn * $x1}] [expr {$turn * $y1}] [expr {$turn * $x2}] [expr {$turn * $y2}]
}

proc terase {layer x1 y1 x2 y2} {
    global turn
    set xs [list [expr {$turn * $x1}] [expr {$turn * $x2}]]
    set ys [list [expr {$turn * $y1}] [expr {$turn * $y2}]]
    box values [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]
    erase $layer
}

proc tcuts {via x1 y1 x2 y2} {
    global turn
    cuts $via [expr {$turn * $x1}] [expr {$turn * $y1}] [expr {$turn * $x2}] [expr {$turn * $y2}]
}

proc tstack {from to x1 y1 x2 y2} {
    global turn
    stack $from $to [expr {$turn * $x1}] [expr {$turn * $y1}] [expr {$turn * $x2}] [expr {$turn * $y2}]
}

proc ttag {name layer x1 y1 x2 y2} {
    global turn
    tag $name $layer [expr {$turn * $x1}] [expr {$turn * $y1}] [expr {$turn * $x2}] [expr {$turn * $y2}]
}

proc tpin {name layer x1 y1 x2 y2} {
    global turn
    pin $name $layer [expr {$turn * $x1}] [expr {$turn * $y1}] [expr {$turn * $x2}] [expr {$turn * $y2}]
}

proc ttrack {y xs} {
    global turn
    set actual {}
    foreach x $xs {lappend actual [expr {$turn * $x}]}
    track [expr {$turn * $y}] $actual
}

proc tline {x ys} {
    global turn
    set actual {}
    foreach y $ys {lappend actual [expr {$turn * $y}]}
    line [expr {$turn * $x}] $actual
}

proc tkit {name type x y args} {
    global turn
    kit $name $type [expr {$turn * $x}] [expr {$turn * $y}] 0 {*}$args
}

# Bank of capacitor units centred on x y; returns its half side over the MIM
proc tbank {name x y unit} {
    global turn
    lassign $unit side count
    if {$count == 1} {
        tkit $name cap_cmim $x $y w $side l $side
        return [expr {$side / 2.0}]
    }
    lindex [mim_bank $name [expr {$turn * $x}] [expr {$turn * $y}] $count $count $side $side] 0
}

# Place a device row of device_row in the TX frame, centred on y
# Gates sit above or below in the TX frame and strips are listed from left to right in
# the TX frame, so a turned row keeps its connections.
proc tdevice_row {y side devices gate_tracks strip_tracks} {
    global turn
    set actual_side [expr {(($side eq "above") == ($turn > 0)) ? "above" : "below"}]
    set shift [expr {$actual_side eq "above" ? -0.095 : 0.095}]
    set turned {}
    foreach device $devices {
        lassign $device name type x w l nf gate strips bare
        set framed_bare {}
        dict for {net offset} $bare {dict set framed_bare $net [expr {$turn * $offset}]}
        set bare $framed_bare
        if {$turn < 0} {
            set order {}
            for {set k $nf} {$k >= 0} {incr k -1} {lappend order [lindex $strips [expr {$k % [llength $strips]}]]}
            set strips $order
        }
        lappend turned [list $name $type [expr {$turn * $x}] $w $l $nf $gate $strips $bare]
    }
    foreach group {gate_tracks strip_tracks} {
        set actual {}
        dict for {net ty} [set $group] {dict set actual $net [expr {$turn * $ty}]}
        set $group $actual
    }
    set result {}
    foreach points [device_row [expr {$turn * $y - $shift}] $actual_side $turned $gate_tracks $strip_tracks] {
        set framed {}
        dict for {key xs} $points {
            if {[llength $key] == 2} {set key [list [lindex $key 0] [expr {$turn * [lindex $key 1]}]]}
            foreach x $xs {dict lappend framed $key [expr {$turn * $x}]}
        }
        lappend result $framed
    }
    return $result
}

# Place an RF device centred on x y, with its gate contacts below or above in the TX frame
# Contacts cover the middle 40% of each strip and the kit draws no Metal2 on them, so
# that the strips of the two nets couple on short Metal1 only. Each strip gets its own
# Metal2 pad, the inner net's below the middle and the cascode node's above it.
proc tmos {name x y gate nf} {
    global turn vga_wf
    set below [expr {($gate eq "below") == ($turn > 0)}]
    set contacts [expr {$below ? {botc 1 topc 0} : {botc 0 topc 1}}]
    set shift [expr {$below ? 0.095 : -0.095}]
    mos $name sg13_lv_nmos [expr {$turn * $x}] [expr {$turn * $y - $shift}] \
        w $vga_wf l 0.13 nf $nf conn_gates 1 viasrc 0 viadrn 0 diffcov 40 {*}$contacts
}

# Extents of the RF rows: device lengths, last row, ring half width and half height
proc vga_extent {} {
    global vga_nf_cs vga_nf_cas vga_copies vga_pitch vga_first
    set l1 [expr {$vga_nf_cs * 0.51}]
    set l2 [expr {$vga_nf_cas * 0.51}]
    set top [expr {$vga_first + ($vga_copies - 1) * $vga_pitch}]
    list $l1 $l2 $top [expr {max($l1, $l2) + 3.0}] [expr {$top + 2.2}]
}

# One RF row: a common-source copy at the left and a cascode copy at the right
# The two kit devices share their middle strip. Both have the cascode node on their
# outer strips, so the common-source sources and the cascode drains are the inner strips.
proc vga_row {cs cascode y} {
    global vga_nf_cs vga_nf_cas
    lassign [vga_extent] l1 l2
    tmos $cs [expr {-$l1 / 2}] $y below $vga_nf_cs
    tmos $cascode [expr {$l2 / 2}] $y above $vga_nf_cas

    # Move the strip contacts apart, the inner strips' to the lower half and the cascode
    # node's to the upper half
    # With the kit's contacts in the middle of every strip, the Metal1 of the cascode
    # drains faced that of the cascode node over the whole row, and the drains coupled
    # 2 fF a row to it. The devices are flattened so that their contacts can be redrawn.
    foreach name [list $cs $cascode] {
        select cell $name
        flatten -doinplace
        select clear
    }
    for {set k 0} {$k <= $vga_nf_cs + $vga_nf_cas} {incr k} {
        set x [expr {-$l1 + $k * 0.51}]
        terase ndc [expr {$x - 0.13}] [expr {$y - 0.27}] [expr {$x + 0.13}] [expr {$y + 0.27}]
        terase m1 [expr {$x - 0.13}] [expr {$y - 0.27}] [expr {$x + 0.13}] [expr {$y + 0.27}]
        trect ndiff [expr {$x - 0.13}] [expr {$y - 0.27}] [expr {$x + 0.13}] [expr {$y + 0.27}]
        set y1 [expr {$k % 2 ? $y - 0.68 : $y + 0.14}]
        trect ndc [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] [expr {$y1 + 0.54}]
    }

    # Drop the terminal labels that flattening brought up from the kit cells
    terase labels [expr {-$l1 - 1.0}] [expr {$y - 1.3}] [expr {$l2 + 1.0}] [expr {$y + 1.3}]

    # Inner strips, each cut up on its own pads through Metal4 and Metal5 stripes below
    # the middle of the row to TopMetal1
    # The cascode drains rise on Metal2 below their contacts before they turn to Metal3,
    # and their stripes keep about 0.6 um from the cascode node's track above.
    foreach {x0 nf stripe_x1 stripe_x2 via_x1 via_x2 yv} [list -$l1 $vga_nf_cs [expr {-$l1 - 0.25}] -0.26 \
            [expr {-$l1 + 0.1}] -1.18 -0.41 0 $vga_nf_cas 0.26 [expr {$l2 + 0.25}] 1.18 [expr {$l2 - 1.0}] -0.65] {
        set xa [expr {$x0 + 0.51}]
        set xb [expr {$x0 + ($nf - 1) * 0.51}]
        set yn [expr {$y + $yv}]
        set low [expr {$yv < -0.5 ? $y - 0.92 : $y - 0.8}]
        for {set k 1} {$k < $nf} {incr k 2} {
            set x [expr {$x0 + $k * 0.51}]
            trect m2 [expr {$x - 0.16}] [expr {min($yn - 0.15, $y - 0.615)}] [expr {$x + 0.16}] [expr {$y - 0.135}]
            trect m3 [expr {$x - 0.15}] [expr {$yn - 0.25}] [expr {$x + 0.15}] [expr {$yn + 0.25}]
            trect via2 [expr {$x - 0.1}] [expr {$yn - 0.1}] [expr {$x + 0.1}] [expr {$yn + 0.1}]
            trect via3 [expr {$x - 0.1}] [expr {$yn - 0.1}] [expr {$x + 0.1}] [expr {$yn + 0.1}]
        }
        trect m4 $stripe_x1 [expr {$yn - 0.25}] $stripe_x2 [expr {$yn + 0.25}]
        trect m5 $stripe_x1 $low $stripe_x2 [expr {$low + 0.62}]
        trect via4 [expr {$xa - 0.1}] [expr {$yn - 0.1}] [expr {$xb + 0.1}] [expr {$yn + 0.1}]
        trect via5 $via_x1 $low $via_x2 [expr {$low + 0.62}]
    }

    # Wide track of the cascode node over the upper contacts, out to its line beyond the
    # common-source device
    set yw [expr {$y + 0.36}]
    set line [expr {-$l1 - 1.12}]
    trect m3 [expr {$line - 0.25}] [expr {$yw - 0.225}] [expr {$l2 + 0.25}] [expr {$yw + 0.225}]
    for {set k 0} {$k <= $vga_nf_cs + $vga_nf_cas} {incr k 2} {
        set x [expr {-$l1 + $k * 0.51}]
        trect m2 [expr {$x - 0.16}] [expr {$y + 0.135}] [expr {$x + 0.16}] [expr {$y + 0.615}]
        trect via1 [expr {$x - 0.1}] [expr {$yw - 0.1}] [expr {$x + 0.1}] [expr {$yw + 0.1}]
        trect via2 [expr {$x - 0.1}] [expr {$yw - 0.1}] [expr {$x + 0.1}] [expr {$yw + 0.1}]
    }
    trect via3 [expr {$line - 0.1}] [expr {$yw - 0.1}] [expr {$line + 0.1}] [expr {$yw + 0.1}]

    # Shield the cascode node's track from the drain stripes and strap above it with
    # Metal4 on the source return, joined to the common-source stripe at its left end
    trect m4 [expr {-$l1 - 0.25}] [expr {$yw - 0.275}] [expr {$l2 + 0.25}] [expr {$yw + 0.275}]
    trect m4 [expr {-$l1 - 0.25}] [expr {$y - 0.66}] [expr {-$l1 + 0.25}] [expr {$yw + 0.275}]

    # Cut the inner strips up to their pads last
    # Magic wrote no Via1 to the GDS for these cuts when they were painted before the
    # stripes above them.
    for {set k 1} {$k < $vga_nf_cs + $vga_nf_cas} {incr k 2} {
        set x [expr {-$l1 + $k * 0.51}]
        trect via1 [expr {$x - 0.1}] [expr {$y - 0.51}] [expr {$x + 0.1}] [expr {$y - 0.31}]
    }

    # The kit's Metal2 gate bars run on past each device and rise there to the gate bars
    # at the sides, so no Metal3 lies along the strips.
    foreach {inner outer gy} [list [expr {-$l1}] [expr {-$l1 - 2.42}] [expr {$y - 0.97}] \
                                   $l2 [expr {$l2 + 2.42}] [expr {$y + 0.97}]] {
        set s [expr {$outer < 0 ? -1 : 1}]
        trect m2 [expr {$inner - $s * 0.3}] [expr {$gy - 0.145}] [expr {$inner + $s * 0.9}] [expr {$gy + 0.145}]
        trect via2 [expr {$inner + $s * 0.4}] [expr {$gy - 0.1}] [expr {$inner + $s * 0.8}] [expr {$gy + 0.1}]
        trect m3 [expr {$inner + $s * 0.3}] [expr {$gy - 0.145}] $outer [expr {$gy + 0.145}]
    }
}

# One direction's cascode in the TX frame with its capacitors, port resistor and straps
# names: common-source, cascode, coupling capacitor, cascode gate bypass, port resistor.
# nets: source return, drain port, other port, cascode node, gate, cascode gate.
proc vga_cascode {names nets} {
    global vga_copies vga_pitch vga_first vga_column vga_coupling vga_cascode_bypass
    lassign $names cs cascode coupling bypass resistor
    lassign $nets source drain input node gate cascode_gate
    lassign [vga_extent] l1 l2 top rx ry
    set edge [expr {$top + 1.2}]
    set copies {a b c d e f g h i j k l m n o p}
    for {set k 0} {$k < $vga_copies} {incr k} {
        set copy [lindex $copies $k]
        vga_row $cs$copy $cascode$copy [expr {$vga_first + $k * $vga_pitch}]
    }

    # Cascode node line and the two gate bars
    set line [expr {-$l1 - 1.12}]
    trect m4 [expr {$line - 0.25}] [expr {$vga_first + 0.1}] [expr {$line + 0.25}] [expr {$ry + 0.3}]
    trect m3 [expr {-$l1 - 2.42}] [expr {$vga_first - 1.115}] [expr {-$l1 - 1.82}] [expr {$top - 0.825}]
    trect m3 [expr {$l2 + 1.82}] [expr {$vga_first + 0.825}] [expr {$l2 + 2.42}] [expr {$top + 1.115}]
    ttag $node m4 [expr {$line - 0.25}] [expr {$vga_first + 0.1}] [expr {$line + 0.25}] [expr {$vga_first + 0.6}]
    ttag $cascode_gate m3 [expr {$l2 + 1.82}] [expr {$vga_first + 0.825}] [expr {$l2 + 2.42}] [expr {$vga_first + 1.115}]

    # TopMetal1 over each device column
    # TopMetal1 of the drains stops short of the cascode gate stack beside it.
    set low [expr {$vga_first - 1.25}]
    trect m6 [expr {-$l1 - 0.25}] $low -0.83 $edge
    trect m6 0.83 $low [expr {$l2 - 0.65}] $edge
    tpin $source m6 [expr {-$l1 - 0.25}] [expr {$edge - 2.0}] -0.83 $edge

    # Common-source gate bar up to the bottom plate of the coupling capacitor
    set half [tbank $coupling [expr {-$vga_column - [lindex $vga_coupling 0] / 2.0 - 0.6}] 0 $vga_coupling]
    set bar [expr {-$l1 - 2.12}]
    tstack m3 m5 [expr {$bar - 0.2}] 1.0 [expr {$bar + 0.2}] 12.5
    tpin $gate m5 [expr {-$vga_column - 1.0}] 0.95 [expr {$bar + 0.25}] 12.55

    # The other direction's cascode drains on TopMetal1 to the top plate
    tpin $input m6 [expr {-$vga_column - 3.0}] -12.0 -1.5 -2.0

    # Cascode gate bar up to TopMetal1 at the end of the rows, and on to its bypass
    set half [lindex $vga_cascode_bypass 0]
    set half [expr {([lindex $vga_cascode_bypass 1] * ($half + 1.0) - 1.0) / 2.0}]
    set bypass_x [expr {$vga_column + $half + 0.6}]
    set bypass_y [expr {14.4 + $half + 0.6}]
    tbank $bypass $bypass_x $bypass_y $vga_cascode_bypass
    set bar [expr {$l2 + 2.12}]
    tstack m3 m6 [expr {$bar - 0.5}] [expr {$top - 0.8}] [expr {$bar + 0.5}] [expr {$top + 0.2}]
    trect m6 [expr {$bar - 0.85}] [expr {$top - 1.35}] [expr {$vga_column + 3.0}] [expr {$top + 0.75}]

    # Port resistor from the other port to vdd, in the channel under its strap
    vga_port_resistor $resistor $input
}

# Port resistor in the channel at the left, its top end up to the port's strap and its
# bottom end to the vdd line
proc vga_port_resistor {name net} {
    global vga_lines
    set x -17.5
    set y -11.0
    set end 8.24
    set vdd [dict get $vga_lines vdd]
    tkit $name rppd $x $y w 2 l 16 bar 0
    trect via2 [expr {$x - 0.8}] [expr {$y + $end - 0.1}] [expr {$x + 0.8}] [expr {$y + $end + 0.1}]
    tstack m3 m6 [expr {$x - 0.8}] [expr {$y + $end - 0.74}] [expr {$x + 0.8}] [expr {$y + $end + 0.86}]
    trect via2 [expr {$x - 0.8}] [expr {$y - $end - 0.1}] [expr {$x + 0.8}] [expr {$y - $end + 0.1}]
    trect m3 [expr {$x - 0.85}] [expr {$y - $end - 0.15}] [expr {-$vdd + 0.25}] [expr {$y - $end + 0.15}]
    tline -$vdd [list [expr {$y - $end}]]
}

# Bias and control of one direction in the TX frame, above the RF rows
# Pull-downs sit in one row with their strips on the tracks below it and pull-ups in a
# row above with their strips on the tracks above it. Gates rise to the tracks between,
# those of the pull-downs to the lower half and those of the pull-ups to the upper half,
# so that no two rises meet. Shared nets run on to the lines on both sides.
# names: cascode node clamp, cascode gate clamp, bias clamp, bias pass PMOS and NMOS,
#        cascode gate resistor, bias bypass, NAND pull-ups and pull-downs, driver, and
#        the tx inverter (RX only).
# nets: cascode node, cascode gate, bias, control, driver, NAND stack, NAND input,
#       bypass return.
set vga_below {txb driver stack control cascode_gate mirror bias node vss}
set vga_gates_down {control driver input en tx}
set vga_gates_up {control input en tx}
set vga_above {bias mirror control driver vcg txb vdd}
set vga_region_lines {bias -16.0 control 15.6 driver 16.3 txb 17.0}

proc vga_region {names nets} {
    global vga_below vga_gates_down vga_gates_up vga_above vga_lines vga_column vga_bias_bypass \
        vga_region_lines vga_region_top vga_keep_line vga_control_y
    lassign $names clamp gate_clamp bias_clamp pass_p pass_n resistor bypass up_a up_b down_a down_b \
        driver_p driver_n inverter_p inverter_n
    lassign $nets node cascode_gate bias control driver stack input bypass_return
    set rename [dict create node $node cascode_gate $cascode_gate bias $bias control $control \
                    driver $driver stack $stack input $input]
    lassign [vga_extent] l1 l2 top rx ry

    # Track heights from the ring upwards, 0.6 um apart
    set y [expr {$ry + 0.45}]
    foreach {group roles} [list below $vga_below gates_down $vga_gates_down gates_up $vga_gates_up \
                               above $vga_above] {
        set $group {}
        if {$group eq "gates_down"} {set down_y [expr {$y + 2.6}]; set y [expr {$down_y + 3.32}]}
        if {$group eq "above"} {set up_y [expr {$y + 2.72}]; set y [expr {$up_y + 3.2}]}
        foreach role $roles {
            set net [expr {[dict exists $rename $role] ? [dict get $rename $role] : $role}]
            dict set $group $net $y
            set y [expr {$y + 0.6}]
        }
        if {$group eq "gates_down"} {set y [expr {$y + 0.0}]}
    }
    set region_top $y
    set vga_control_y [dict get $gates_down $control]

    # Devices packed from the left, pull-downs then pull-ups
    set down {}
    set up {}
    foreach {list entry} [list \
            down [list $pass_n sg13_lv_nmos pass_n $driver [list mirror $bias]] \
            down [list $bias_clamp sg13_lv_nmos bias_clamp $control [list vss $bias]] \
            down [list $clamp sg13_lv_nmos clamp $control [list vss $node]] \
            down [list $down_a sg13_lv_nmos nand_n $input [list $control $stack]] \
            down [list $down_b sg13_lv_nmos nand_n en [list $stack vss]] \
            down [list $driver_n sg13_lv_nmos driver_n $control [list vss $driver]] \
            down [list $inverter_n sg13_lv_nmos inverter_n tx {vss txb}] \
            down [list $gate_clamp sg13_lv_nmos gate_clamp $control [list $cascode_gate vss]] \
            up [list $pass_p sg13_lv_pmos pass_p $control [list mirror $bias]] \
            up [list $up_a sg13_lv_pmos nand_p $input [list vdd $control]] \
            up [list $up_b sg13_lv_pmos nand_p en [list $control vdd]] \
            up [list $driver_p sg13_lv_pmos driver_p $control [list vcg $driver]] \
            up [list $inverter_p sg13_lv_pmos inverter_p tx {vdd txb}]] {
        lassign $entry name type role gate strips
        if {$name eq ""} continue
        lappend $list [list $name $type $role $gate $strips [vga_over_nets $role $rename]]
    }
    set placed_down [vga_pack $down [expr {-$vga_column + 0.6}]]
    set placed_up [vga_pack $up [expr {-$vga_column + 0.6}]]
    lassign [tdevice_row $down_y above $placed_down $gates_down $below] down_gates down_strips down_over
    lassign [tdevice_row $up_y below $placed_up $gates_up $above] up_gates up_strips up_over

    # Well and tie of the pull-ups
    set x2 [expr {[vga_pack_end $up [expr {-$vga_column + 0.6}]] + 1.2}]
    trect nwell [expr {-$vga_column + 0.3}] [expr {$up_y - 3.3}] [expr {$x2 + 0.3}] [expr {[dict get $above vdd] + 0.55}]
    ttie ntap [expr {-$vga_column + 0.6}] $x2 [dict get $above vdd]

    # Tracks, shared ones out to the lines on both sides and the others to their own line
    set own [dict create]
    dict for {role x} $vga_region_lines {
        dict set own [expr {[dict exists $rename $role] ? [dict get $rename $role] : $role}] $x
    }
    foreach {group points} [list below $down_strips above $up_strips gates_down $down_gates gates_up $up_gates] {
        dict for {net xs} $points {
            set ty [dict get [set $group] $net]
            if {[dict exists $vga_lines $net]} {
                set reach [dict get $vga_lines $net]
                lappend xs -$reach $reach
                foreach x [list -$reach $reach] {tvia3 $x $ty}
            } elseif {[dict exists $own $net]} {
                lappend xs [dict get $own $net]
                lappend line_ys($net) $ty
            }
            if {$group eq "gates_down" && $net eq $control} {
                lappend xs -$vga_keep_line
                tvia3 -$vga_keep_line $ty
            }
            ttrack $ty $xs
        }
    }

    # Tracks over the clamp and the pass gate, out to their lines; the cascode node's
    # line comes up from the rows
    set nx [expr {-$l1 - 1.12}]
    set ends [dict create $node [list $nx] $bias [list [dict get $own $bias]]]
    foreach {net reach} $vga_lines {dict set ends $net [list -$reach $reach]}
    dict for {key xs} [dict merge $down_over $up_over] {
        lassign $key net ty
        foreach x [dict get $ends $net] {
            lappend xs $x
            tvia3 $x $ty
        }
        ttrack $ty $xs
        if {$net eq $node} {
            trect m4 [expr {$nx - 0.25}] $ry [expr {$nx + 0.25}] $ty
        }
        if {$net eq $bias} {lappend line_ys($bias) $ty}
    }

    foreach net [array names line_ys] {
        set x [dict get $own $net]
        tline $x $line_ys($net)
        set y0 [tcl::mathfunc::min {*}$line_ys($net)]
        ttag $net m4 [expr {$x - 0.15}] $y0 [expr {$x + 0.15}] [expr {$y0 + 0.3}]
    }
    set sy [dict get $below $stack]
    ttag $stack m3 [expr {[lindex [dict get $down_strips $stack] 0] - 0.1}] [expr {$sy - 0.15}] \
        [expr {[lindex [dict get $down_strips $stack] 0] + 0.1}] [expr {$sy + 0.15}]
    foreach {net group} {mirror above vcg above} {
        set ty [dict get [set $group] $net]
        ttag $net m3 -1.0 [expr {$ty - 0.15}] 1.0 [expr {$ty + 0.15}]
    }


    # Cascode gate on a Metal4 line from its strap, past the clamp, up to the resistor
    set cy [dict get $below $cascode_gate]
    set cx [expr {$vga_column - 1.4}]
    tstack m3 m6 [expr {$cx - 0.5}] [expr {$top - 0.8}] [expr {$cx + 0.5}] [expr {$top + 0.2}]
    ttrack $cy [list {*}[dict get $down_strips $cascode_gate] $cx]
    set ry_res [expr {[dict get $above $bias] - 1.6}]
    trect m4 [expr {$cx - 0.15}] [expr {$top - 0.3}] [expr {$cx + 0.15}] [expr {$ry_res - 2.0}]
    tvia3 $cx $cy

    # Cascode gate resistor from the driver's track above the pull-ups
    tkit $resistor rppd $cx $ry_res w 0.5 l 4 bar 0
    foreach end {-1 1} {
        set ey [expr {$ry_res + $end * 2.24}]
        trect m2 [expr {$cx - 0.18}] [expr {$ey - 0.3}] [expr {$cx + 0.18}] [expr {$ey + 0.3}]
        trect via2 [expr {$cx - 0.15}] [expr {$ey - 0.1}] [expr {$cx + 0.15}] [expr {$ey + 0.1}]
    }
    set low [expr {$ry_res - 2.24}]
    trect m3 [expr {$cx - 0.25}] [expr {$low - 0.25}] [expr {$cx + 0.25}] [expr {$low + 0.15}]
    trect via3 [expr {$cx - 0.1}] [expr {$low - 0.2}] [expr {$cx + 0.1}] [expr {$low}]
    set dy [dict get $above $driver]
    trect m3 [expr {$cx - 0.15}] [expr {$ry_res + 2.09}] [expr {$cx + 0.15}] [expr {$dy + 0.15}]
    ttrack $dy [list [dict get $own $driver] $cx]

    # Bias bypass at the top of the left column, its top plate the bias pin
    lassign $vga_bias_bypass side count
    set half [expr {($count * ($side + 1.0) - 1.0) / 2.0}]
    set bypass_x [expr {-$vga_column - $half - 0.6}]
    set bypass_y [expr {$region_top + 2.6 - $half - 0.6}]
    tbank $bypass $bypass_x $bypass_y $vga_bias_bypass
    set bx [dict get $own $bias]
    set by [expr {[dict get $above $bias] + 2.0}]
    tline $bx [list $by]
    trect m4 [expr {$bx - 0.15}] [tcl::mathfunc::max {*}$line_ys($bias)] [expr {$bx + 0.15}] $by
    tstack m4 m6 [expr {$bx - 0.5}] [expr {$by - 0.5}] [expr {$bx + 0.5}] [expr {$by + 0.5}]
    tpin $bias m6 [expr {$bypass_x + $half - 2.0}] [expr {$by - 1.0}] [expr {$bx + 0.85}] [expr {$by + 1.0}]

    # Bypass return joining the bottom plates of both bypasses
    tpin $bypass_return m5 [expr {-$vga_column - 0.2}] [expr {$region_top + 0.6}] \
        [expr {$vga_column + 0.2}] [expr {$region_top + 2.6}]
    set vga_region_top [expr {$region_top + 2.6}]
}

# Place devices left to right from x0, 0.6 um apart; sizes come from vga_devices, and
# the cascode node clamp and the bias pass gate take their tracks over them
proc vga_pack {devices x0} {
    global vga_devices
    set placed {}
    set x $x0
    foreach device $devices {
        lassign $device name type role gate strips over
        lassign [dict get $vga_devices $role] w l nf
        set width [expr {$nf * ($l + 0.38) + 0.3}]
        lappend placed [list $name $type [expr {$x + $width / 2.0}] $w $l $nf $gate $strips $over]
        set x [expr {$x + $width + 0.6}]
    }
    return $placed
}

# Heights of the tracks over a device of a role, keyed by net
proc vga_over_nets {role rename} {
    global vga_over
    set nets {}
    if {[dict exists $vga_over $role]} {
        dict for {key offset} [dict get $vga_over $role] {
            dict set nets [expr {[dict exists $rename $key] ? [dict get $rename $key] : $key}] $offset
        }
    }
    return $nets
}

proc vga_pack_end {devices x0} {
    set last [lindex [vga_pack $devices $x0] end]
    lassign $last name type x w l nf
    expr {$x + ($nf * ($l + 0.38) + 0.3) / 2.0}
}

proc tvia3 {x y} {
    global turn
    via3 [expr {$turn * $x}] [expr {$turn * $y}]
}

proc ttie {type x1 x2 y} {
    global turn
    set a [expr {min($turn * $x1, $turn * $x2)}]
    set b [expr {max($turn * $x1, $turn * $x2)}]
    tie_strip $type $a $b [expr {$turn * $y}]
}

# Shared lines in both channels
# Each runs from the lowest to the highest point it serves on its side; the right-hand
# lines also go down past the mirror bypass to the mirror and the replicas.
proc vga_lines {} {
    global vga_lines vga_band vga_keep_line vga_control_y
    set bottom [dict get $vga_band tracks]
    set extents [dict create \
        vss [list -56.4 56.4 [dict get $bottom vss] 56.4] \
        vdd [list -47.8 47.8 [dict get $bottom vdd] 51.9] \
        mirror [list -53.6 44.8 [dict get $bottom mirror] 44.8] \
        tx [list -37.7 37.7 -54.0 37.7] \
        en [list -37.1 37.1 -54.0 37.1] \
        vcg [list -46.6 54.0 -46.6 54.0]]
    dict for {net x} $vga_lines {
        lassign [dict get $extents $net] left_low left_high right_low right_high
        vwire m4 -$x [expr {$left_low - 0.15}] [expr {$left_high + 0.15}] 0.3
        vwire m4 $x [expr {$right_low - 0.15}] [expr {$right_high + 0.15}] 0.3
    }

    # Controls down to the input keep-alive
    set gates_y $vga_control_y
    vwire m4 -$vga_keep_line [expr {[dict get $vga_band ntx] - 0.15}] [expr {$gates_y + 0.15}] 0.3
    vwire m4 $vga_keep_line [expr {[dict get $vga_band nrx] - 0.15}] [expr {-$gates_y + 0.15}] 0.3

    # vss into the bottom plates of the mirror and vcg bypasses
    foreach x [list -[dict get $vga_lines vss] [dict get $vga_lines vss]] {
        foreach y {55.0 -56.4} {
            rect via4 [expr {$x - 0.1}] $y [expr {$x + 0.1}] [expr {$y + 1.4}]
        }
    }
    pin tx m4 [expr {[dict get $vga_lines tx] - 0.15}] -54.15 [expr {[dict get $vga_lines tx] + 0.15}] -53.55
    pin en m4 [expr {[dict get $vga_lines en] - 0.15}] -54.15 [expr {[dict get $vga_lines en] + 0.15}] -53.55
}

# Replica cascode gate bypass above the TX bias, and R1 from vdd beside it
proc vga_top {} {
    global vga_lines vga_vcg_bypass
    lassign $vga_vcg_bypass side count
    set half [expr {($count * ($side + 1.0) - 1.0) / 2.0}]
    mim_bank C8 0 [expr {54.4 + $half + 0.6}] $count $count $side $side
    set vcg [dict get $vga_lines vcg]
    set vdd [dict get $vga_lines vdd]
    foreach x [list -$vcg $vcg] {
        stack m4 m6 [expr {$x - 0.5}] 52.9 [expr {$x + 0.5}] 53.9
        rect m6 [expr {$x - 0.85}] 52.55 [expr {$x + 0.85}] 57.2
    }
    tag vcg m4 [expr {$vcg - 0.15}] 50.0 [expr {$vcg + 0.15}] 50.3

    kit R1 rppd 18.5 52.6 0 w 0.5 l 1.25 bar 0
    foreach ey {51.735 53.465} x [list $vdd $vcg] {
        rect m2 18.32 [expr {$ey - 0.3}] 18.68 [expr {$ey + 0.3}]
        rect via2 18.35 [expr {$ey - 0.1}] 18.65 [expr {$ey + 0.1}]
        track $ey [list $x 18.5]
        via3 $x $ey
    }
}

# Mirror bypass below the RX bias, and below it the input bypass beside the mirror
# The PMOS input diode M5 and its copy M6 are units of the same 24 fingers, M5 in the
# middle of the column of seven. The replicas of the common-source and cascode devices
# sit in two rows above them, the cascode replicas with their gates on vdd.
proc vga_bottom {} {
    global vga_lines vga_mirror_bypass vga_input_bypass vga_band vga_keep_line
    lassign $vga_mirror_bypass side count
    set half7 [expr {($count * ($side + 1.0) - 1.0) / 2.0}]
    set y7 [expr {-54.4 - $half7 - 0.6}]
    mim_bank C7 0 $y7 $count $count $side $side
    set mirror [dict get $vga_lines mirror]
    rect via4 [expr {-$mirror - 0.1}] -53.1 [expr {-$mirror + 0.1}] -52.9
    rect m5 [expr {-$mirror - 0.6}] -53.6 [expr {-$mirror + 0.6}] -52.4
    cuts via5 [expr {-$mirror - 0.5}] -53.5 [expr {-$mirror + 0.5}] -52.5
    rect m6 [expr {-$mirror - 0.85}] -57.2 [expr {-$mirror + 0.85}] -52.15

    # Input bypass, left-aligned under the mirror bypass
    lassign $vga_input_bypass side count
    set half9 [expr {($count * ($side + 1.0) - 1.0) / 2.0}]
    set top2 [expr {$y7 - $half7 - 0.6 - 0.8}]
    set x9 [expr {-$half7 + $half9}]
    set y9 [expr {$top2 - $half9 - 0.6}]
    mim_bank C9 $x9 $y9 $count $count $side $side
    set right9 [expr {$x9 + $half9 + 0.6}]

    # Tracks from the lines at the top of the band
    set tracks [dict create mirror [expr {$top2 - 1.2}] vdd [expr {$top2 - 1.8}] vss [expr {$top2 - 2.4}]]
    set vga_band [dict create tracks $tracks]
    set ax [expr {$right9 + 1.0}]
    set vdd_x [expr {$ax + 0.5}]
    set ibias_x [expr {$ax + 1.5}]
    set unit_x [expr {$ax + 2.1 + 8.91}]
    set mirror_x [expr {$unit_x + 8.91 + 1.2}]
    set vss_x [expr {$ax + 18.5}]
    dict for {net y} $tracks {
        set ends [dict create mirror $mirror_x vdd $vdd_x vss $vss_x]
        track $y [list [dict get $vga_lines $net] [dict get $ends $net]]
        via3 [dict get $vga_lines $net] $y
        via3 [dict get $ends $net] $y
    }

    # Replicas, two rows with their gates above
    set row_y [expr {$top2 - 6.0}]
    set vss_ys [list [dict get $tracks vss]]
    set mirror_ys [list [dict get $tracks mirror]]
    set vdd_ys [list [dict get $tracks vdd]]
    foreach pair {{M10 8 mirror {vss rtx} M9 16 vdd {rtx mirror}} {M12 16 vdd {mirror rrx} M13 8 mirror {rrx vss}}} {
        lassign $pair name_a nf_a gate_a strips_a name_b nf_b gate_b strips_b
        set xa [expr {$ax + 2.9 + ($nf_a * 0.51 + 0.3) / 2.0}]
        set xb [expr {$ax + 2.9 + $nf_a * 0.51 + 0.9 + ($nf_b * 0.51 + 0.3) / 2.0}]
        set devices [list [list $name_a sg13_lv_nmos $xa 1.5 0.13 $nf_a $gate_a $strips_a] \
                          [list $name_b sg13_lv_nmos $xb 1.5 0.13 $nf_b $gate_b $strips_b]]
        set node [lindex $strips_a 1]
        if {$node eq "vss"} {set node [lindex $strips_a 0]}
        set gates [dict create mirror [expr {$row_y + 1.6}] vdd [expr {$row_y + 2.2}]]
        set strips [dict create $node [expr {$row_y - 1.4}] mirror [expr {$row_y - 2.0}] vss [expr {$row_y - 2.6}]]
        if {$name_a ne "M10"} {
            dict set gates mirror [expr {$row_y + 2.2}]
            dict set gates vdd [expr {$row_y + 1.6}]
        }
        lassign [device_row $row_y above $devices $gates $strips] gate_points strip_points
        tie_strip ptap [expr {$ax + 1.6}] [expr {$ax + 17.6}] [dict get $strips vss]
        foreach {group points} [list gates $gate_points strips $strip_points] {
            dict for {net xs} $points {
                set ty [dict get [set $group] $net]
                switch -- $net mirror {lappend xs $mirror_x} vdd {lappend xs $vdd_x} vss {lappend xs $vss_x}
                track $ty $xs
                if {$net in {mirror vdd vss}} {
                    lappend ${net}_ys $ty
                }
            }
        }
        tag $node m3 [expr {$xb - 0.5}] [expr {[dict get $strips $node] - 0.15}] [expr {$xb + 0.5}] [expr {[dict get $strips $node] + 0.15}]
        set row_y [expr {$row_y - 7.0}]
    }
    line $vss_x $vss_ys

    # Mirror units
    set top [expr {$row_y - 1.6}]
    set pitch 9.0
    set units {M6a M6b M6c M5 M6d M6e M6f}
    set ibias_ys {}
    for {set k 0} {$k < 7} {incr k} {
        set y [expr {$top - $k * $pitch}]
        set name [lindex $units $k]
        set drain [expr {$name eq "M5" ? "ibias" : "mirror"}]
        set row [list [list $name sg13_lv_pmos $unit_x 6 0.35 24 ibias [list vdd $drain]]]
        set tracks_k [dict create $drain [expr {$y + 3.6}] vdd [expr {$y + 4.2}]]
        device_row $y below $row [dict create ibias [expr {$y - 3.9}]] $tracks_k
        tie_strip ntap [expr {$unit_x - 9.0}] [expr {$unit_x + 9.0}] [expr {$y + 4.2}]
        track [expr {$y + 4.2}] [list $vdd_x [expr {$unit_x + 9.0}]]
        track [expr {$y - 3.9}] [list $ibias_x [expr {$unit_x + 8.76}]]
        if {$drain eq "ibias"} {
            track [expr {$y + 3.6}] [list $ibias_x [expr {$unit_x + 8.03}]]
            lappend ibias_ys [expr {$y + 3.6}]
        } else {
            track [expr {$y + 3.6}] [list [expr {$unit_x - 8.03}] $mirror_x]
            lappend mirror_ys [expr {$y + 3.6}]
        }
        lappend ibias_ys [expr {$y - 3.9}]
        lappend vdd_ys [expr {$y + 4.2}]
    }
    rect nwell [expr {$unit_x - 9.6}] [expr {$top - 6 * $pitch - 3.3}] [expr {$unit_x + 9.6}] [expr {$top + 4.75}]
    line $ibias_x $ibias_ys
    foreach {x ys} [list $vdd_x $vdd_ys $mirror_x $mirror_ys] {
        vwire m4 $x [expr {[tcl::mathfunc::min {*}$ys] - 0.3}] [expr {[tcl::mathfunc::max {*}$ys] + 0.3}] 1.0
        foreach y $ys {rect via3 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]}
    }
    tag mirror m4 [expr {$mirror_x - 0.5}] [expr {[lindex $mirror_ys end] - 0.3}] [expr {$mirror_x + 0.5}] [lindex $mirror_ys end]

    # Input bypass: bottom plate to vdd, top plate to ibias
    set low [tcl::mathfunc::min {*}$vdd_ys]
    rect via4 [expr {$vdd_x - 0.4}] [expr {$low + 1.0}] [expr {$vdd_x + 0.4}] [expr {$low + 3.0}]
    rect m5 [expr {$right9 - 1.0}] [expr {$low + 0.9}] [expr {$vdd_x + 0.5}] [expr {$low + 3.1}]
    set iy [expr {[lindex $ibias_ys end] - 1.5}]
    vwire m4 $ibias_x [expr {$iy - 0.75}] [lindex $ibias_ys end] 0.3
    rect via4 [expr {$ibias_x - 0.1}] [expr {$iy - 0.1}] [expr {$ibias_x + 0.1}] [expr {$iy + 0.1}]
    rect m5 [expr {$ibias_x - 0.6}] [expr {$iy - 0.6}] [expr {$ibias_x + 0.6}] [expr {$iy + 0.6}]
    cuts via5 [expr {$ibias_x - 0.5}] [expr {$iy - 0.5}] [expr {$ibias_x + 0.5}] [expr {$iy + 0.5}]
    rect m6 [expr {$right9 - 2.6}] [expr {$iy - 0.85}] [expr {$ibias_x + 0.85}] [expr {$iy + 0.85}]

    # Keep-alive of the input diode, M35 and M36 in series from ibias, below the mirror
    set ky [expr {$iy - 4.0}]
    set gates [dict create ntx [expr {$ky + 1.2}] nrx [expr {$ky + 1.8}]]
    set strips [dict create ibias [expr {$ky - 1.0}] kal [expr {$ky - 1.6}] vss [expr {$ky - 2.2}]]
    set devices [list [list M35 sg13_lv_nmos [expr {$ax + 4.5}] 0.5 1.5 1 ntx {ibias kal}] \
                      [list M36 sg13_lv_nmos [expr {$ax + 7.5}] 0.5 1.5 1 nrx {kal vss}]]
    lassign [device_row $ky above $devices $gates $strips] gate_points strip_points
    tie_strip ptap [expr {$ax + 2.0}] [expr {$ax + 19.0}] [dict get $strips vss]
    set keep [dict get $vga_lines vss]
    dict for {net xs} $gate_points {
        set x [expr {$net eq "ntx" ? -$vga_keep_line : $vga_keep_line}]
        track [dict get $gates $net] [list {*}$xs $x]
        via3 $x [dict get $gates $net]
        dict set vga_band $net [dict get $gates $net]
    }
    track [dict get $strips ibias] [list {*}[dict get $strip_points ibias] $ibias_x]
    track [dict get $strips kal] [dict get $strip_points kal]
    track [dict get $strips vss] [list {*}[dict get $strip_points vss] $vss_x]
    vwire m4 $ibias_x [dict get $strips ibias] [expr {$iy - 0.6}] 0.3
    via3 $ibias_x [dict get $strips ibias]
    line $vss_x [list [lindex $vss_ys end] [dict get $strips vss]]
    tag kal m3 [expr {[lindex [dict get $strip_points kal] 0] - 0.1}] [expr {[dict get $strips kal] - 0.15}] \
        [expr {[lindex [dict get $strip_points kal] 0] + 0.1}] [expr {[dict get $strips kal] + 0.15}]

    # Ports of the shared nets
    pin ibias m4 [expr {$ibias_x - 0.15}] [expr {$iy - 0.75}] [expr {$ibias_x + 0.15}] [expr {$iy - 0.15}]
    pin vdd m4 [expr {$vdd_x - 0.5}] [expr {$low - 0.3}] [expr {$vdd_x + 0.5}] [expr {$low + 0.3}]
}

proc draw_vga {} {
    global turn vga_lines
    load vga
    set turn 1
    vga_cascode {M1 M2 C1 C5 R3} {sgnd_tx b a xtx gtx ctx}
    vga_region {M15 M16 M11 M7 M33 R5 C3 M21 M22 M23 M24 M29 M30 {} {}} {xtx ctx dtx ntx ptx stx tx bgnd_tx}
    set turn -1
    vga_cascode {M3 M4 C2 C6 R4} {sgnd_rx a b xrx grx crx}
    vga_region {M17 M18 M14 M8 M34 R6 C4 M25 M26 M27 M28 M31 M32 M19 M20} {xrx crx drx nrx prx srx txb bgnd_rx}

    # Substrate ties around the RF rows, joined to the vss lines at the middle
    lassign [vga_extent] l1 l2 top rx ry
    tie_ring -$rx -$ry $rx $ry
    pin vss m1 -$rx -$ry [expr {0.6 - $rx}] [expr {0.6 - $ry}]
    set vss [dict get $vga_lines vss]
    foreach s {-1 1} {
        rect m1 [expr {$s * ($rx - 0.6)}] -0.3 [expr {$s * ($vss + 0.25)}] 0.3
        stack m1 m4 [expr {$s * $vss - 0.15}] -0.15 [expr {$s * $vss + 0.15}] 0.15
    }

    vga_bottom
    vga_lines
    vga_top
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
