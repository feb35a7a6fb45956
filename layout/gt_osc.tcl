# gt_osc layout

# Each slot is one column pair of the block: a pMOS above the wiring channel, an nMOS below
# it, or a cap_cmim under the VSSA rail. A pMOS and an nMOS share a slot only where their
# vertical wires can't collide (same gate net, and drains on the same net or facing a rail).
set slots {
    {- -} {DMYP DMYN}
    {IPDP IPDN} {NENPA NENNA} {NENPB NENNB} {IENP IENN} {ICPP ICPN}
    {NBAPA NBANA} {NBBPA NBBNA} {NBAPB NBANB} {NBBPB NBBNB}
    {NBSPA NBSNA} {NBSPB NBSNB}
    {IC1P IC1N} {CCD1} {IC2P IC2N} {CCD2} {IC3P IC3N} {CCD3} {IC4P IC4N} {CCD4} {IC5P IC5N}
    {NX1PB -} {- NX1NB} {NX1PA NX1NA} {NX1PC NX1NC}
    {NX2PA NX2NA} {NX2PB NX2NB}
    {IS3P IS3N} {CSD2} {IS2P IS2N} {CSD1} {IS1P IS1N}
    {NDDPA NDDNA} {NDDPB NDDNB}
    {MW1P MW1N} {CWD1} {IDNP IDNN}
    {NOIPA NOINA} {NOIPB NOINB}
    {IO1P IO1N} {IO2P IO2N}
    {IK1P IK1N} {IK2P IK2N}
    {MT11 MT13} {MT12 -} {MT14 MT16} {- MT15} {MT17 MT19} {- MT18} {- MT1R}
    {MT21 MT23} {MT22 -} {MT24 MT26} {- MT25} {MT27 MT29} {- MT28} {- MT2R}
    {MT31 MT33} {MT32 -} {MT34 MT36} {- MT35} {MT37 MT39} {- MT38} {- MT3R}
    {MT41 MT43} {MT42 -} {MT44 MT46} {- MT45} {MT47 MT49} {- MT48} {- MT4R}
    {IV1P IV1N} {IV2P IV2N}
    {DMYP DMYN}
}

# Grid (um)
set pitch      1.7
set cap_pitch  3.6
set gate_dx   -0.8
set sd_dx      0.255
set track_gap  0.8
set rail_w     0.6

set netlist $env(GT_NETLIST)
set out     $env(GT_OUT)

# Read the schematic's devices
set devices [dict create]
set fh [open $netlist]
while {[gets $fh line] >= 0} {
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
    return $value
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

drc off
units internal
cellname create gt_osc
load gt_osc
box values 0 0 0 0

# Row heights
set wmax_p 0
set wmax_n 0
dict for {name device} $devices {
    set model [dict get $device model]
    if {$model eq "sg13_lv_pmos"} { set wmax_p [expr {max($wmax_p, [um [dict get $device params w]])}] }
    if {$model eq "sg13_lv_nmos"} { set wmax_n [expr {max($wmax_n, [um [dict get $device params w]])}] }
}
set vss_y [expr {-$wmax_n - 0.9}]
set cap_y [expr {$vss_y - 2.4}]

# Slot x positions
set x 0
set slot_x {}
foreach slot $slots {
    if {[llength $slot] == 1} {
        lappend slot_x [expr {$x - 1.0 + $cap_pitch / 2.0}]
        set x [expr {$x + $cap_pitch}]
    } else {
        lappend slot_x $x
        set x [expr {$x + $pitch}]
    }
}
set x_end $x

# Which side a terminal takes: the row's rail by metal1, else a metal3 column
proc side {net rail} {
    if {$net eq $rail} { return rail }
    if {$net in {VDDA VSSA}} { error "terminal on the far rail: $net" }
    return column
}

# Decide each slot's orientation: the nMOS may be mirrored to keep its columns apart
set flip_n {}
foreach slot $slots {
    set flip 0
    if {[llength $slot] == 2 && [lindex $slot 0] ni {- DMYP} && [lindex $slot 1] ni {- DMYN}} {
        set p [dict get $devices [lindex $slot 0] nets]
        set n [dict get $devices [lindex $slot 1] nets]
        if {[lindex $p 1] ne [lindex $n 1]} { error "slot $slot: gates differ" }
        set ok 0
        foreach flip {0 1} {
            set nd [lindex $n [expr {$flip ? 2 : 0}]]
            set ns [lindex $n [expr {$flip ? 0 : 2}]]
            set clash 0
            foreach pn [list [lindex $p 0] [lindex $p 2]] nn [list $nd $ns] {
                if {[side $pn VDDA] eq "column" && [side $nn VSSA] eq "column" && $pn ne $nn} { set clash 1 }
            }
            if {!$clash} { set ok 1; break }
        }
        if {!$ok} { error "slot $slot: columns collide" }
    }
    lappend flip_n $flip
}

# Place a MOS; its gate contact faces the channel, its rail terminals run to the rail.
# The generator centres the cell, not the channel: a one-sided gate contact moves the
# channel 0.095 um away from it.
proc mos {name device x row flip} {
    global vss_y vdd_y gate_dx sd_dx p_base
    set w [um [dict get $device params w]]
    lassign [dict get $device nets] d g s
    set mos [list w $w l 0.13 nf 1 m 1 viasrc 0 viadrn 0 viagate 0]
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
proc cap {name device x} {
    global vss_y cap_y
    lassign [dict get $device nets] top bottom
    set w [um [dict get $device params w]]
    set l [um [dict get $device params l]]
    rect metal5 [expr {$x - $w / 2 - 0.6}] [expr {$cap_y - $l / 2 - 0.6}] \
        [expr {$x + $w / 2 + 0.6}] [expr {$cap_y + $l / 2 + 0.6}]
    rect mimcc [expr {$x - $w / 2}] [expr {$cap_y - $l / 2}] [expr {$x + $w / 2}] [expr {$cap_y + $l / 2}]
    rect metal6 [expr {$x - 0.9}] [expr {$cap_y - $l / 2 - 0.1}] [expr {$x + 0.9}] [expr {$cap_y + $l / 2 + 0.1}]
    rect metal5 [expr {$x - 0.3}] $cap_y [expr {$x + 0.3}] [expr {$vss_y + 0.3}]
    stack $x $vss_y {metal4 metal3 metal2} {via4 via3 via2 via1}
    column $top $x "top"
}

# Stacked vias with their metal pads
proc stack {x y metals vias} {
    foreach metal $metals { rect $metal [expr {$x - 0.1}] [expr {$y - 0.4}] [expr {$x + 0.1}] [expr {$y + 0.4}] }
    foreach via $vias { square $via $x $y 0.2 }
}

# First pass: channel height from the nets' spans
proc spans {} {
    global columns
    set result {}
    dict for {net points} $columns {
        set xs [lsort -real -unique [lmap point $points {lindex $point 0}]]
        if {[llength $xs] > 1} { lappend result [list $net [lindex $xs 0] [lindex $xs end]] }
    }
    return [lsort -real -index 1 $result]
}

proc pack {} {
    global track_gap
    set ends {}
    set track [dict create]
    foreach span [spans] {
        lassign $span net x1 x2
        set i 0
        while {$i < [llength $ends] && [lindex $ends $i] > $x1 - 1.0} { incr i }
        if {$i == [llength $ends]} { lappend ends $x2 } else { lset ends $i $x2 }
        dict set track $net $i
    }
    return [list [llength $ends] $track]
}

# Nets per slot (dry run for the packing)
proc walk {draw} {
    global slots slot_x flip_n devices columns
    set columns [dict create]
    foreach slot $slots x $slot_x flip $flip_n {
        if {[llength $slot] == 1} {
            set name [lindex $slot 0]
            if {$draw} {
                cap $name [dict get $devices $name] $x
            } else {
                column [lindex [dict get $devices $name nets] 0] $x top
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
                column $g [expr {$x - 0.8}] 0
                foreach net [list $d $s] {
                    if {[side $net $rail] eq "column"} { column $net $x 0 }
                }
            }
        }
    }
}

walk 0
lassign [pack] ntracks tracks
set track_y0 1.0
set p_base [expr {$track_y0 + $ntracks * $track_gap + 0.8}]
set vdd_y [expr {$p_base + $wmax_p + 0.9}]

# Devices, dummies and caps
walk 1

# Columns and tracks
dict for {net points} $columns {
    set ty ""
    if {[dict exists $tracks $net]} {
        set ty [expr {$track_y0 + [dict get $tracks $net] * $track_gap}]
    }
    foreach xg [lsort -unique [lmap point $points {lindex $point 0}]] {
        set ys {}
        foreach point $points {
            if {[lindex $point 0] == $xg} { lappend ys [lindex $point 1] }
        }
        if {"top" in $ys} {
            # cap top plate: TopMetal1 up to the track, stacked vias down to metal2
            rect metal6 [expr {$xg - 0.9}] $cap_y [expr {$xg + 0.9}] [expr {$ty + 0.9}]
            square metal5 $xg $ty 1.0
            square via5 $xg $ty 0.62
            stack $xg $ty {metal4 metal3} {via4 via3 via2}
            continue
        }
        if {$ty ne ""} { lappend ys $ty }
        set y1 [expr {[tcl::mathfunc::min {*}$ys] - 0.15}]
        set y2 [expr {[tcl::mathfunc::max {*}$ys] + 0.15}]
        rect metal3 [expr {$xg - 0.1}] $y1 [expr {$xg + 0.1}] $y2
        if {$ty ne ""} { square via2 $xg $ty 0.2 }
    }
    if {$ty ne ""} {
        set xs [lsort -real [lmap point $points {lindex $point 0}]]
        rect metal2 [expr {[lindex $xs 0] - 0.15}] [expr {$ty - 0.1}] [expr {[lindex $xs end] + 0.15}] [expr {$ty + 0.1}]
    }
}

# Rails and taps
set x0 -1.6
set x1 [expr {$x_end + 0.2}]
rect metal1 $x0 [expr {$vdd_y - $rail_w / 2}] $x1 [expr {$vdd_y + $rail_w / 2}]
rect nsd    $x0 [expr {$vdd_y - 0.2}] $x1 [expr {$vdd_y + 0.2}]
rect nsc    [expr {$x0 + 0.1}] [expr {$vdd_y - 0.1}] [expr {$x1 - 0.1}] [expr {$vdd_y + 0.1}]
rect nwell  [expr {$x0 - 0.3}] [expr {$p_base - 0.45}] [expr {$x1 + 0.3}] [expr {$vdd_y + 0.5}]
rect metal1 $x0 [expr {$vss_y - $rail_w / 2}] $x1 [expr {$vss_y + $rail_w / 2}]
rect psd    $x0 [expr {$vss_y - 0.2}] $x1 [expr {$vss_y + 0.2}]
rect psc    [expr {$x0 + 0.1}] [expr {$vss_y - 0.1}] [expr {$x1 - 0.1}] [expr {$vss_y + 0.1}]

# Port labels
proc port_label {net layer x y index} {
    box values [iu [expr {$x - 0.1}]] [iu [expr {$y - 0.1}]] [iu [expr {$x + 0.1}]] [iu [expr {$y + 0.1}]]
    label $net FreeSans 0.2um 0 0 0 c $layer
    port make $index
}
port_label VDDA metal1 $x0 $vdd_y 1
port_label VSSA metal1 $x0 $vss_y 2
set index 3
foreach net {PD OSC_EN CPATH A7 B7 OSC_IN OSC_DIV} {
    set point [lindex [dict get $columns $net] 0]
    port_label $net metal3 [lindex $point 0] [lindex $point 1] $index
    incr index
}

# Write GDS, the .mag views and the extracted netlist
select top cell
file mkdir $out
cd $out
writeall force
drc on
drc check
drc catchup
puts "magic drc: [drc list count total]"
gds write gt_osc.gds
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice -o gt_osc.spice
quit -noprompt
