# gt_dline layout

# One cell of path a or b: two starved inverters and their delay caps
proc path_cell {path k} {
    return [list \
        [list MP1$path$k MN1$path$k] [list - MS1$path$k] [list - MB1$path$k] [list CX1$path$k] \
        [list MP2$path$k MN2$path$k] [list - MS2$path$k] [list - MB2$path$k] [list CX2$path$k]]
}

# Select of stage k: CALS mux, latch, driver and its PD gate, SEL buffer
proc stage_select {k} {
    return [list \
        [list TQ${k}P TQ${k}N] [list TC${k}P TC${k}N] [list TL${k}P TL${k}N] \
        [list KL${k}PA KL${k}NA] [list KL${k}PB KL${k}NB] \
        [list IM${k}P IM${k}N] [list IG${k}P IG${k}N] [list ID${k}P ID${k}N] [list JG${k}P JG${k}N] \
        [list SO${k}P SO${k}N]]
}

# Receiver k: input, stretch and its CALS gate; its output buffer and stretch mirror apart
proc receiver {k} {
    return [list \
        [list MR${k}PC MR${k}NC] [list MR${k}PG MR${k}NG] [list MS${k}P MS${k}N] [list - MS${k}K] \
        [list CS$k] [list IS${k}P IS${k}N] [list NR${k}PA NR${k}NA] [list NR${k}PB NR${k}NB] \
        [list NG${k}PA NG${k}NA] [list NG${k}PB NG${k}NB]]
}

proc receiver_side {k} {
    set slots [list [list CK${k}AP CK${k}AN] [list CK${k}BP CK${k}BN]]
    foreach unit {00 01 02 10 11 12} { lappend slots [list - MS${k}S$unit] }
    return $slots
}

# Three strings of the starve diode
proc diode_strings {strings} {
    set slots {}
    foreach string $strings {
        foreach unit {0 1 2} { lappend slots [list - MND$string$unit] }
    }
    return $slots
}

# Front end: PD, CALS and CPATH inverters, IB_DL clamp and decap
set slots [list {DMYP DMYN} {IPDP IPDN} {ICAP ICAN} {ICPP ICPN} {- MNCLMP} {CDIO}]

# Latch enable, CK1 buffer and the stretch mirrors before the receivers. A7 and B7 come back
# to the latch enable on their strong drivers, so the receiver outputs carry no long wire.
lappend slots {EAXP EAXN} {EBXP EBXN}
lappend slots {EW1P EW1N} {EW2P EW2N} {EW3P EW3N} {EW4P EW4N}
lappend slots {EBPA EBNA} {EBPB EBNB} {ENOP ENON}
lappend slots {*}[receiver_side 1] {*}[receiver_side 2]

# Receivers around the path-input gates, so each receiver output has a short wire
lappend slots {*}[receiver 1]
lappend slots {NOAPA NOANA} {NOAPB NOANB} {NOAPC NOANC} {NPAPA NPANA} {NPAPB NPANB}
lappend slots {NPBPA NPBNA} {NPBPB NPBNB} {NOBPA NOBNA} {NOBPB NOBNB} {NOBPC NOBNC}
lappend slots {*}[receiver 2]

# Stage row: cells of path b repeat those of path a at the same offsets, so the a and b
# wires of every stage have the same length. The diode strings stand at both ends of the row
# so that their centroid is the starve devices'; dummies end the row.
lappend slots {*}[diode_strings {0 2 4}] {DMYP DMYN}
lappend slots {*}[path_cell A 0] {*}[path_cell B 0]
foreach k {1 2 3 4 5 6 7} {
    lappend slots {*}[stage_select $k] {*}[path_cell A $k] {*}[path_cell B $k]
}
lappend slots {DMYP DMYN} {*}[diode_strings {1 3 5}]

# Bias lines in the order a, b, b, a, so the a and b lines share a centroid
lappend slots {RVBA} {CVBA} {RVBB} {CVBB} {CVBBF} {RVBBF} {CVBAF} {RVBAF}

# Output buffers
lappend slots {IOAP IOAN} {JOAP JOAN} {IOBP IOBN} {JOBP JOBN} {DMYP DMYN}

# Bias lines on their own metal4 tracks; the long switching wires each with a blank track
set quiet  {IB_DL vba vbb vbaf vbbf}
set spaced {A7 B7 EN ENB rx1 rx2}

# Grid (um)
set pitch      1.7
set cap_pitch  3.6
set gate_dx   -0.8
set track_gap  0.8
set rail_w     0.6

source [file join [file dirname [info script]] common.tcl]
build gt_dline
