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

source [file join [file dirname [info script]] common.tcl]
build gt_osc
