# Slot layout procedures

# A block is one pair of device rows around a wiring channel: pMOS above, nMOS below, each
# slot one column pair, capacitors and resistors below the VSSA rail. Vertical wires are
# metal3 columns, horizontal ones metal2 tracks in the channel. The block's script sets
# slots, pitch, cap_pitch, gate_dx, track_gap and rail_w, then calls build.

set netlist $env(GT_NETLIST)
set out     $env(GT_OUT)

# Read the schematic's devices and ports
set devices [dict create]
set ports {}
set fh [open $netlist]
while {[gets $fh line] >= 0} {
    if {[regexp -nocase {^\.subckt\s+\S+\s+(.*)$} $line -> names]} {
        set ports [regexp -all -inline {\S+} $names]
        while {[gets $fh line] >= 0 && [regexp {^\+\s*(.*)$} $line -> more]} {
            lappend ports {*}[regexp -all -inline {\S+} $more]
        }
    }
    if {![regexp -nocase {^x(\S+)\s+(.*)$} $line -> name rest]} continue
    set words [split [regsub -all {\s+} [string trim $rest] " "] " "]
    set params [dict create]
    set nets {}
    foreach word $words {
        if {[regexp {^(\w+)=(\S+)$} $word -> key value]} {
            dict set params [string tolower $key] $value
        } else {
            lappend nets $word
        }
    }
    set model [lindex $nets end]
    set nets [lrange $nets 0 end-1]
    dict set devices $name [dict create model $model nets $nets params $params]
}
close $fh

proc um {value} {
    set value [string map {u "" e-6 ""} $value]
    if {$value < 1e-3} { set value [expr {$value * 1e6}] }
    return [expr {double($value)}]
}

proc iu {value} { return [expr {round($value * 200)}] }

proc rect {layer x1 y1 x2 y2} {
    box values [iu [expr {min($x1,$x2)}]] [iu [expr {min($y1,$y2)}]] \
        [iu [expr {max($x1,$x2)}]] [iu [expr {max($y1,$y2)}]]
    paint $layer
}

proc square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# Place a generated cell with its origin (the device centre) at (x, y)
proc place {generator instance x y flip args} {
    box values 0 0 0 0
    magic::gencell $generator $instance {*}$args
    select cell $instance
    set cell [instance list celldef $instance]
    delete
    if {$flip} {
        getcell $cell h child 0 0 parent [iu $x] [iu $y]
    } else {
        getcell $cell child 0 0 parent [iu $x] [iu $y]
    }
    identify $instance
    select clear
}

# Track wiring: columns[net] holds x, y end points of its vertical metal3
set columns [dict create]
proc column {net x y} {
    global columns
    dict lappend columns $net [list $x $y]
}

# Stacked vias with their metal pads
proc stack {x y metals vias} {
    foreach metal $metals { rect $metal [expr {$x - 0.1}] [expr {$y - 0.4}] [expr {$x + 0.1}] [expr {$y + 0.4}] }
    foreach via $vias { square $via $x $y 0.2 }
}

# Which side a terminal takes: the row's rail by metal1, else a metal3 column
proc side {net rail} {
    if {$net eq $rail} { return rail }
    if {$net in {VDDA VSSA}} { error "terminal on the far rail: $net" }
    return column
}

proc kind {name} {
    global devices
    if {$name in {- DMYP DMYN}} { return $name }
    set model [dict get $devices $name model]
    if {$model eq "cap_cmim"} { return cap }
    if {$model eq "rppd"} { return res }
    return mos
}

# Orientation of the nMOS in a slot that keeps its columns apart from the pMOS's, or "" if
# none does. A pMOS and an nMOS share a slot only where their vertical wires can't collide
# (same gate net, and drains on the same net or facing a rail).
proc slot_flip {p n} {
    global devices
    if {$p in {- DMYP} || $n in {- DMYN}} { return 0 }
    set pn [dict get $devices $p nets]
    set nn [dict get $devices $n nets]
    if {[lindex $pn 1] ne [lindex $nn 1]} { return "" }
    foreach flip {0 1} {
        set nd [lindex $nn [expr {$flip ? 2 : 0}]]
        set ns [lindex $nn [expr {$flip ? 0 : 2}]]
        set clash 0
        foreach a [list [lindex $pn 0] [lindex $pn 2]] b [list $nd $ns] {
            if {[side $a VDDA] eq "column" && [side $b VSSA] eq "column" && $a ne $b} { set clash 1 }
        }
        if {!$clash} { return $flip }
    }
    return ""
}

# Slot widths and positions; a pair that can't share a slot takes two
proc arrange {} {
    global slots slot_x slot_w flip_n pitch cap_pitch devices x_end
    set placed {}
    set flip_n {}
    foreach slot $slots {
        if {[llength $slot] == 2} {
            set flip [slot_flip {*}$slot]
            if {$flip eq ""} {
                lappend placed [list [lindex $slot 0] -] [list - [lindex $slot 1]]
                lappend flip_n 0 0
                continue
            }
            lappend flip_n $flip
        } else {
            lappend flip_n 0
        }
        lappend placed $slot
    }
    set slots $placed

    # every device in exactly one slot
    set seen [dict create]
    foreach slot $slots {
        foreach name $slot {
            if {$name in {- DMYP DMYN}} continue
            if {![dict exists $devices $name]} { error "slot device $name is not in the netlist" }
            if {[dict exists $seen $name]} { error "device $name is in two slots" }
            dict set seen $name 1
        }
    }
    foreach name [dict keys $devices] {
        if {![dict exists $seen $name]} { error "device $name has no slot" }
    }

    set x 0
    set slot_x {}
    set slot_w {}
    foreach slot $slots {
        if {[llength $slot] == 1} {
            set device [dict get $devices [lindex $slot 0]]
            if {[kind [lindex $slot 0]] eq "cap"} {
                set w [um [dict get $device params w]]
                set width [expr {max($cap_pitch, $w + ($w > 8 ? 2.0 : 1.6))}]
            } else {
                set width $cap_pitch
            }
            lappend slot_x [expr {$x - 1.0 + $width / 2.0}]
            lappend slot_w $width
            set x [expr {$x + $width}]
        } else {
            lappend slot_x $x
            lappend slot_w $pitch
            set x [expr {$x + $pitch}]
        }
    }
    set x_end $x
}

# Place a MOS; its gate contact faces the channel, its rail terminals run to the rail.
# The generator centres the cell, not the channel: a one-sided gate contact moves the
# channel 0.095 um away from it.
proc mos {name device x row flip} {
    global vss_y vdd_y gate_dx p_base
    set w [um [dict get $device params w]]
    set l [um [dict get $device params l]]
    set sd_dx [expr {$l / 2.0 + 0.19}]
    lassign [dict get $device nets] d g s
    set mos [list w $w l $l nf 1 m 1 viasrc 0 viadrn 0 viagate 0]
    if {$row eq "p"} {
        set yc [expr {$p_base + $w / 2.0}]
        set rail VDDA
        set rail_y $vdd_y
        set out 1
        place sg13g2::sg13_lv_pmos $name $x [expr {$yc - 0.095}] $flip {*}$mos topc 0 botc 1
    } else {
        set yc [expr {-$w / 2.0}]
        set rail VSSA
        set rail_y $vss_y
        set out -1
        place sg13g2::sg13_lv_nmos $name $x [expr {$yc + 0.095}] $flip {*}$mos topc 1 botc 0
    }

    # gate: via1 on the contact, metal2 jog to the gate column
    set gy [expr {$yc - $out * ($w / 2.0 + 0.22)}]
    set xg [expr {$x + $gate_dx}]
    rect metal1 [expr {$x - 0.35}] [expr {$gy - 0.105}] [expr {$x + 0.15}] [expr {$gy + 0.105}]
    square via1 $x $gy 0.2
    rect metal2 [expr {$xg - 0.15}] [expr {$gy - 0.1}] [expr {$x + 0.15}] [expr {$gy + 0.1}]
    square via2 $xg $gy 0.2
    column $g $xg $gy

    # source and drain: vias just past the diffusion on the rail side, clear of the gate
    set xd [expr {$flip ? $x + $sd_dx : $x - $sd_dx}]
    set xs [expr {$flip ? $x - $sd_dx : $x + $sd_dx}]
    foreach net [list $d $s] xt [list $xd $xs] {
        if {[side $net $rail] eq "rail"} {
            rect metal1 [expr {$xt - 0.1}] $yc [expr {$xt + 0.1}] $rail_y
        } else {
            set yv [expr {$yc + $out * ($w / 2.0 + 0.2)}]
            rect metal1 [expr {$xt - 0.13}] $yc [expr {$xt + 0.13}] [expr {$yv + $out * 0.15}]
            rect metal2 [expr {$xt - 0.1}] [expr {$yv - 0.4}] [expr {$xt + 0.1}] [expr {$yv + 0.4}]
            square via1 $xt $yv 0.2
            square via2 $xt $yv 0.2
            column $net $xt $yv
        }
    }
}

# Dummy: gate, drain and source tied to the rail
proc dummy {name x row} {
    global vss_y vdd_y p_base
    set w 0.5
    set mos [list w $w l 0.13 nf 1 m 1 viasrc 0 viadrn 0 viagate 0]
    if {$row eq "p"} {
        set yc [expr {$p_base + $w / 2.0}]
        place sg13g2::sg13_lv_pmos $name $x [expr {$yc + 0.095}] 0 {*}$mos topc 1 botc 0
        rect metal1 [expr {$x - 0.385}] $yc [expr {$x + 0.385}] $vdd_y
    } else {
        set yc [expr {-$w / 2.0}]
        place sg13g2::sg13_lv_nmos $name $x [expr {$yc - 0.095}] 0 {*}$mos topc 0 botc 1
        rect metal1 [expr {$x - 0.385}] $yc [expr {$x + 0.385}] $vss_y
    }
}

# Cap: painted, because the kit's generator draws no cap under 2 um; bottom plate to the
# VSSA rail, top plate up on TopMetal1 to the channel
set cap_top [dict create]
proc cap {name device x} {
    global vss_y cap_top
    lassign [dict get $device nets] top bottom
    set w [um [dict get $device params w]]
    set l [um [dict get $device params l]]
    set cap_y [expr {$vss_y - 2.4 - max(0.0, $l / 2 - 1.0)}]
    rect metal5 [expr {$x - $w / 2 - 0.6}] [expr {$cap_y - $l / 2 - 0.6}] \
        [expr {$x + $w / 2 + 0.6}] [expr {$cap_y + $l / 2 + 0.6}]
    rect mimcc [expr {$x - $w / 2}] [expr {$cap_y - $l / 2}] [expr {$x + $w / 2}] [expr {$cap_y + $l / 2}]
    rect metal6 [expr {$x - 0.9}] [expr {$cap_y - $l / 2 - 0.1}] [expr {$x + 0.9}] [expr {$cap_y + $l / 2 + 0.1}]
    rect metal5 [expr {$x - 0.3}] $cap_y [expr {$x + 0.3}] [expr {$vss_y + 0.3}]
    stack $x $vss_y {metal4 metal3 metal2} {via4 via3 via2 via1}
    dict set cap_top $x $cap_y
    column $top $x "top"
}

# Resistor: the kit's rppd, upright below the VSSA rail. The upper head rises on metal3 at the
# slot's centre, the lower one on a metal3 column beside the body. The generator's head pads
# are under the metal2 minimum area, so each head gets a larger pad.
proc res {name device x} {
    global vss_y
    lassign [dict get $device nets] a b
    set w [um [dict get $device params w]]
    set l [um [dict get $device params l]]
    set head [expr {$l / 2 + 0.24}]
    set y [expr {$vss_y - 1.6 - $head}]
    place sg13g2::rppd $name $x $y 0 w $w l $l m 1 nx 1 guard 0 bar 0

    set xb [expr {$x + 0.8}]
    set ya [expr {$y + $head}]
    set yb [expr {$y - $head}]
    rect metal2 [expr {$x - 0.18}] [expr {$ya - 0.4}] [expr {$x + 0.18}] [expr {$ya + 0.4}]
    square via2 $x $ya 0.2
    column $a $x $ya
    rect metal2 [expr {$x - 0.18}] [expr {$yb - 0.185}] [expr {$xb + 0.18}] [expr {$yb + 0.185}]
    square via2 $xb $yb 0.2
    column $b $xb $yb
}

# Nets that span slots get a metal2 track each, packed left to right
proc spans {} {
    global columns
    set result {}
    dict for {net points} $columns {
        if {$net in {VDDA VSSA}} continue
        set xs [lsort -real -unique [lmap point $points {lindex $point 0}]]
        if {[llength $xs] > 1} { lappend result [list $net [lindex $xs 0] [lindex $xs end]] }
    }
    return [lsort -real -index 1 $result]
}

# Greedy packing of spans onto tracks; a net in spaced keeps the track above it blank along
# its span. The block's quiet nets (bias lines) go on metal4 tracks of their own, laid over
# the nMOS row, so that no switching wire runs beside them.
proc pack {} {
    global quiet spaced
    foreach group {quiet spaced} {
        if {![info exists $group]} { set $group {} }
    }
    set result {}
    foreach group {rest quiet} {
        set ends {}
        set track [dict create]
        foreach span [spans] {
            lassign $span net x1 x2
            if {($net in $quiet) != ($group eq "quiet")} continue
            set width [expr {$net in $spaced ? 2 : 1}]
            set i 0
            while 1 {
                set free 1
                for {set j $i} {$j < $i + $width} {incr j} {
                    if {$j < [llength $ends] && [lindex $ends $j] > $x1 - 1.0} { set free 0 }
                }
                if {$free} break
                incr i
            }
            for {set j $i} {$j < $i + $width} {incr j} {
                while {[llength $ends] <= $j} { lappend ends -1e9 }
                lset ends $j $x2
            }
            dict set track $net $i
        }
        lappend result [llength $ends] $track
    }
    return $result
}

# Walk the slots: a dry run collects the columns for the packing, then the real one draws
proc walk {draw} {
    global slots slot_x flip_n devices columns gate_dx
    set columns [dict create]
    foreach slot $slots x $slot_x flip $flip_n {
        if {[llength $slot] == 1} {
            set name [lindex $slot 0]
            set device [dict get $devices $name]
            set nets [dict get $device nets]
            if {[kind $name] eq "cap"} {
                if {$draw} { cap $name $device $x } else { column [lindex $nets 0] $x top }
            } else {
                if {$draw} {
                    res $name $device $x
                } else {
                    column [lindex $nets 0] $x 0
                    column [lindex $nets 1] [expr {$x + 0.8}] 0
                }
            }
            continue
        }
        lassign $slot p n
        foreach name [list $p $n] row {p n} f [list 0 $flip] {
            if {$name eq "-"} continue
            if {$name in {DMYP DMYN}} {
                if {$draw} { dummy ${name}_[expr {round($x * 10)}] $x $row }
                continue
            }
            set device [dict get $devices $name]
            if {$draw} {
                mos $name $device $x $row $f
            } else {
                lassign [dict get $device nets] d g s
                set rail [expr {$row eq "p" ? "VDDA" : "VSSA"}]
                column $g [expr {$x + $gate_dx}] 0
                foreach net [list $d $s] {
                    if {[side $net $rail] eq "column"} { column $net $x 0 }
                }
            }
        }
    }
}

# Columns and tracks; a gate on a supply runs straight to its rail
proc wire {} {
    global columns tracks bias track_y0 bias_y0 track_gap cap_top vdd_y vss_y
    dict for {net points} $columns {
        set ty ""
        set track_metal metal2
        if {[dict exists $tracks $net]} {
            set ty [expr {$track_y0 + [dict get $tracks $net] * $track_gap}]
        }
        if {[dict exists $bias $net]} {
            set ty [expr {$bias_y0 - [dict get $bias $net] * $track_gap}]
            set track_metal metal4
        }
        if {$net eq "VDDA"} { set ty $vdd_y }
        if {$net eq "VSSA"} { set ty $vss_y }
        foreach xg [lsort -unique [lmap point $points {lindex $point 0}]] {
            set ys {}
            foreach point $points {
                if {[lindex $point 0] == $xg} { lappend ys [lindex $point 1] }
            }
            if {"top" in $ys} {
                # cap top plate: TopMetal1 up to the track, stacked vias down to metal2
                rect metal6 [expr {$xg - 0.9}] [dict get $cap_top $xg] [expr {$xg + 0.9}] [expr {$ty + 0.9}]
                square metal5 $xg $ty 1.0
                square via5 $xg $ty 0.62
                if {$track_metal eq "metal4"} {
                    stack $xg $ty {metal4} {via4}
                } else {
                    stack $xg $ty {metal4 metal3} {via4 via3 via2}
                }
                continue
            }
            if {$ty ne ""} { lappend ys $ty }
            set y1 [expr {[tcl::mathfunc::min {*}$ys] - 0.15}]
            set y2 [expr {[tcl::mathfunc::max {*}$ys] + 0.15}]

            # a short column is lengthened to the metal3 minimum area
            if {$y2 - $y1 < 0.8} {
                set ym [expr {($y1 + $y2) / 2}]
                set y1 [expr {$ym - 0.4}]
                set y2 [expr {$ym + 0.4}]
            }
            rect metal3 [expr {$xg - 0.1}] $y1 [expr {$xg + 0.1}] $y2
            if {$net in {VDDA VSSA}} {
                stack $xg $ty {metal2} {via2 via1}
            } elseif {$ty ne ""} {
                square [expr {$track_metal eq "metal4" ? "via3" : "via2"}] $xg $ty 0.2
            }
        }
        if {$ty ne "" && $net ni {VDDA VSSA}} {
            set xs [lsort -real [lmap point $points {lindex $point 0}]]
            rect $track_metal [expr {[lindex $xs 0] - 0.15}] [expr {$ty - 0.1}] [expr {[lindex $xs end] + 0.15}] [expr {$ty + 0.1}]
        }
    }
}

# Port labels on metal
proc port_label {net layer x y index} {
    box values [iu [expr {$x - 0.1}]] [iu [expr {$y - 0.1}]] [iu [expr {$x + 0.1}]] [iu [expr {$y + 0.1}]]
    label $net FreeSans 0.2um 0 0 0 c $layer
    port make $index
}

# Draw the block, label its ports, write the GDS, the .mag views and the extracted netlist
proc build {cell} {
    global devices ports columns tracks bias track_y0 bias_y0 track_gap p_base vdd_y vss_y rail_w x_end out

    drc off
    units internal
    cellname create $cell
    load $cell
    box values 0 0 0 0

    # row heights
    set wmax_p 0
    set wmax_n 0
    dict for {name device} $devices {
        set model [dict get $device model]
        if {$model eq "sg13_lv_pmos"} { set wmax_p [expr {max($wmax_p, [um [dict get $device params w]])}] }
        if {$model eq "sg13_lv_nmos"} { set wmax_n [expr {max($wmax_n, [um [dict get $device params w]])}] }
    }
    set vss_y [expr {-$wmax_n - 0.9}]

    # channel height from the nets' spans
    arrange
    walk 0
    lassign [pack] ntracks tracks nbias bias
    set track_y0 1.0
    set bias_y0 -1.0
    set p_base [expr {$track_y0 + $ntracks * $track_gap + 0.8}]
    set vdd_y [expr {$p_base + $wmax_p + 0.9}]
    puts "layout: [llength [dict keys $devices]] devices, $ntracks tracks, $nbias bias tracks, [format %.1f $x_end] um wide"

    # devices, dummies, caps and resistors, then their wires
    walk 1
    wire

    # rails and taps
    set x0 -1.6
    set x1 [expr {$x_end + 0.2}]
    rect metal1 $x0 [expr {$vdd_y - $rail_w / 2}] $x1 [expr {$vdd_y + $rail_w / 2}]
    rect nsd    $x0 [expr {$vdd_y - 0.2}] $x1 [expr {$vdd_y + 0.2}]
    rect nsc    [expr {$x0 + 0.1}] [expr {$vdd_y - 0.1}] [expr {$x1 - 0.1}] [expr {$vdd_y + 0.1}]
    rect nwell  [expr {$x0 - 0.3}] [expr {$p_base - 0.45}] [expr {$x1 + 0.3}] [expr {$vdd_y + 0.5}]
    rect metal1 $x0 [expr {$vss_y - $rail_w / 2}] $x1 [expr {$vss_y + $rail_w / 2}]
    rect psd    $x0 [expr {$vss_y - 0.2}] $x1 [expr {$vss_y + 0.2}]
    rect psc    [expr {$x0 + 0.1}] [expr {$vss_y - 0.1}] [expr {$x1 - 0.1}] [expr {$vss_y + 0.1}]

    # ports in the schematic's order
    port_label VDDA metal1 $x0 $vdd_y 1
    port_label VSSA metal1 $x0 $vss_y 2
    set index 3
    foreach net $ports {
        if {$net in {VDDA VSSA}} continue
        set point [lindex [dict get $columns $net] 0]
        port_label $net metal3 [lindex $point 0] [lindex $point 1] $index
        incr index
    }

    select top cell
    file mkdir $out
    cd $out
    writeall force
    drc on
    drc check
    drc catchup
    puts "magic drc: [drc list count total]"
    gds write $cell.gds
    extract all
    ext2spice lvs
    ext2spice cthresh 0
    ext2spice -o $cell.spice
    quit -noprompt
}
