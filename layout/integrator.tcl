# Integrator cell, drawn from the kit's device generators in rows with routing channels

set root [file normalize [file join [file dirname [info script]] ..]]
set out [file join $root build layout]
file mkdir $out
cd $out

# Devices
# Fets: name type finger_w l nf pieces {d g s b}
# Resistors: name res w l legs {a b}, legs above 1 fold the body into a serpentine
# MIM units: name mim w l units {top bottom}
# Pieces and units of one device add up to its schematic size, and every finger keeps the
# schematic's W/nf because the models are binned by finger width. The short lvt nfets are
# drawn as single fingers, since the generator puts every other gate contact at the bottom.
# A serpentine's legs are longer than its schematic length divided by the legs, because
# Magic extracts less length at the bends (1200.06 um for 15 x 80.16 um, 150 um for
# 3 x 51.3 um).
set devices {
    MD1P   p    1.68  0.15  1  1 {PHIRB PHIR VDD VDD}
    MD1N   n    0.84  0.15  1  1 {PHIRB PHIR VSS VSS}
    MD2P   p    1.68  0.15  1  1 {PHIRD PHIRB VDD VDD}
    MD2N   n    0.84  0.15  1  1 {PHIRD PHIRB VSS VSS}
    MD3P   p    1.68  0.15  1  1 {PHISB PHIS VDD VDD}
    MD3N   n    0.84  0.15  1  1 {PHISB PHIS VSS VSS}
    MD4P   p    1.68  0.15  1  1 {PHISD PHISB VDD VDD}
    MD4N   n    0.84  0.15  1  1 {PHISD PHISB VSS VSS}
    MD5P   p    1.68  0.15  1  1 {CLRB CLR VDD VDD}
    MD5N   n    0.84  0.15  1  1 {CLRB CLR VSS VSS}
    MD6P   p    1.68  0.15  1  1 {CLRD CLRB VDD VDD}
    MD6N   n    0.84  0.15  1  1 {CLRD CLRB VSS VSS}

    RA4    res  0.35  18.84 1  {RA NA3}
    RA3    res  0.35  18.84 1  {NA2 NA3}
    RA2    res  0.35  18.84 1  {NA2 NA1}
    RA1    res  0.35  18.84 1  {PRE NA1}
    RB4    res  0.35  18.84 1  {RB NB3}
    RB3    res  0.35  18.84 1  {NB2 NB3}
    RB2    res  0.35  18.84 1  {NB2 NB1}
    RB1    res  0.35  18.84 1  {INV NB1}
    RDUML  res  0.35  18.84 1  {VSS VSS}
    RDUMR  res  0.35  18.84 1  {VSS VSS}

    XMSAP  n    2     0.15  1  1 {RA PHIRD SUMP VSS}
    XMSAN  n    2     0.15  1  1 {RA PHISD SUMN VSS}
    XMSBN  n    2     0.15  1  1 {RB PHIRD SUMN VSS}
    XMSBP  n    2     0.15  1  1 {RB PHISD SUMP VSS}
    XMPA1  n    1     0.15  1  1 {RA PHIRB PA VSS}
    XMPA2  n    1     0.15  1  1 {PA PHISB VREF VSS}
    XMPB1  n    1     0.15  1  1 {RB PHIRB PB VSS}
    XMPB2  n    1     0.15  1  1 {PB PHISB VREF VSS}
    XMCP   n    8     0.15  1  1 {SUMP CLRD VREF VSS}
    XMCN   n    8     0.15  1  1 {SUMN CLRD VREF VSS}
    XMCON  nl   7     0.15  1  2 {OUTP CLRD OUTN VSS}
    XMCOP  pl   7     0.35  2  1 {OUTN CLRB OUTP VDD}

    CIP    mim  10.62 10.62 2  {SUMP OUTP}
    CIN    mim  10.62 10.62 2  {SUMN OUTN}
    CDUM   mim  10.62 10.62 12 {VSS VSS}

    XMTAIL p    8     2     26 1 {TAIL VBP VDD VDD}
    XMIP   pl   10    0.35  24 2 {FP SUMP TAIL TAIL}
    XMIN   pl   10    0.35  24 2 {FN SUMN TAIL TAIL}
    DIN    pl   10    0.35  1  4 {TAIL TAIL TAIL TAIL}
    XMSP   p    10    0.5   45 1 {PXP VBPS VDD VDD}
    XMSN   p    10    0.5   45 1 {PXN VBPS VDD VDD}
    XMCPP  p    10    0.5   30 1 {OUTP VBPC PXP VDD}
    XMCPN  p    10    0.5   30 1 {OUTN VBPC PXN VDD}
    XMCNP  n    10    0.5   8  1 {OUTP VBNC FP VSS}
    XMCNN  n    10    0.5   8  1 {OUTN VBNC FN VSS}
    XMKP   n    10    0.5   34 1 {FP VBNS VSS VSS}
    XMKN   n    10    0.5   34 1 {FN VBNS VSS VSS}

    RCP    res  0.35  80.16 15 {VCMS OUTP}
    RCN    res  0.35  80.16 15 {VCMS OUTN}
    CCP    mim  9     9     1  {VCMS OUTP}
    CCN    mim  9     9     1  {VCMS OUTN}
    XMQP   nl   8     0.15  1  2 {PXP VCMS CT VSS}
    XMQN   nl   8     0.15  1  2 {PXN VCMS CT VSS}
    XMQR   nl   8     0.15  1  4 {VDD VCM CT VSS}
    XMQT   n    10    1     8  1 {CT IBIAS VSS VSS}

    XMB1   n    10    1     1  1 {IBIAS IBIAS VSS VSS}
    XMB2   n    10    1     2  1 {VBP IBIAS VSS VSS}
    XMB3   p    8     2     1  1 {VBP VBP VDD VDD}
    XMB4A  p    8     2     1  1 {STACK VBP VDD VDD}
    XMB4B  p    8     2     1  1 {VBNS VBP STACK VDD}
    XMB5   n    8     0.5   2  1 {VBNS VBNC FR VSS}
    XMB6   n    10    0.5   1  1 {FR VBNS VSS VSS}
    XMB7   p    4     2     1  1 {VBNC VBP VDD VDD}
    XMB8   n    10    0.5   1  1 {VBNC VBNC NCB VSS}
    RNC    res  0.35  9     1  {VSS NCB}
    XMB9   n    10    1     1  1 {VBPS IBIAS VSS VSS}
    XMB10  p    10    0.5   6  1 {VBPS VBPC PR VDD}
    XMB11  p    10    0.5   6  1 {PR VBPS VDD VDD}
    XMB12  n    10    1     1  1 {VBPC IBIAS VSS VSS}
    XMB13  p    10    0.5   6  1 {VBPC VBPC PCB VDD}
    RPC    res  0.35  10    1  {PCB VDD}
    RD1    res  0.35  51.3  3  {VCM VDD}
    RD2    res  0.35  51.3  3  {VCM VSS}
}

# Floorplan, bottom row first
# Each row is centred on the vertical centre line and lists its devices from left to right.
# A dash abuts two devices so that their guard rings and wells merge. A flipped row has its
# gate contacts at the bottom.
set rows {
    bias_n   0 {XMB6 XMB5 XMB8 RNC XMB1 XMB2 XMB9 XMB12}
    bias_p   0 {RD2 XMB3 XMB4A XMB4B XMB7 XMB11 XMB10 XMB13 RPC RD1}
    drivers  0 {MD1P MD1N MD2P MD2N MD5P MD5N MD6N MD6P MD4N MD4P MD3N MD3P}
    guard    0 {}
    sinks    0 {XMKP XMCNP XMCON.1 XMCON.2 XMCNN XMKN}
    sense    0 {XMQR.1 XMQR.2 CCP RCP XMQP.1 XMQP.2 XMQT XMQN.2 XMQN.1 RCN CCN XMQR.3 XMQR.4}
    sources  0 {XMSP XMCPP XMCOP XMCPN XMSN}
    tail     0 {XMTAIL}
    inputs   0 {RDUML RA1 RB1 RA2 RB2 RA3 RB3 RA4 RB4 RDUMR}
    switches 0 {XMPA2 XMPA1 XMSAP XMSBP XMCP XMCN XMSAN XMSBN XMPB1 XMPB2}
    pair_low 0 {DIN.1 - XMIP.1 - XMIN.1 - DIN.2}
    pair_up  1 {DIN.3 - XMIN.2 - XMIP.2 - DIN.4}
    mim_0    0 {CDUM.1 CDUM.2 CDUM.3 CDUM.4}
    mim_1    0 {CDUM.5 CIP.1 CIN.1 CDUM.6}
    mim_2    0 {CDUM.7 CIN.2 CIP.2 CDUM.8}
    mim_3    0 {CDUM.9 CDUM.10 CDUM.11 CDUM.12}
}

# One well over the whole input quad
set shared_wells {
    {DIN.1 XMIP.1 XMIN.1 DIN.2 DIN.3 XMIN.2 XMIP.2 DIN.4}
}

# Mirror pairs of nets, the P side first
set mirror {SUMP SUMN RA RB OUTP OUTN FP FN PXP PXN PA PB NA3 NB3 NA2 NB2 NA1 NB1 PRE INV
    PHIR PHIS PHIRB PHISB PHIRD PHISD}

# Columns of these nets keep a wider space from every other column
set quiet {SUMP SUMN RA RB}

set ports {PRE INV VREF PHIR PHIS CLR OUTP OUTN IBIAS VDD VSS}
set probes {SUMP SUMN VCMS}

# Wiring rules, um
set device_gap 2.2
set channel_margin 0.6
set mim_margin 1.7
set track_pitch 0.8
set track_width 0.4
set spine_pitch 1.0
set spine_margin 2.0
set row_gap 1.0

# Generator types
array set generator {
    n   sky130::sky130_fd_pr__nfet_01v8
    nl  sky130::sky130_fd_pr__nfet_01v8_lvt
    p   sky130::sky130_fd_pr__pfet_01v8
    pl  sky130::sky130_fd_pr__pfet_01v8_lvt
    res sky130::sky130_fd_pr__res_high_po_0p35
    mim sky130::sky130_fd_pr__cap_mim_m3_1
}

proc paint_box {layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

# Substrate tap ring on the centre lines x1 y1 x2 y2, contacted in metal1 all round
proc tap_ring {x1 y1 x2 y2} {
    foreach side [list [list $x1 $y1 $x2 $y1] [list $x1 $y2 $x2 $y2] [list $x1 $y1 $x1 $y2] [list $x2 $y1 $x2 $y2]] {
        lassign $side a b c d
        set along_x [expr {$b == $d}]
        set inset_x [expr {$along_x ? 0.4 : -0.085}]
        set inset_y [expr {$along_x ? -0.085 : 0.4}]
        paint_box psubdiff [expr {$a - 0.085}] [expr {$b - 0.085}] [expr {$c + 0.085}] [expr {$d + 0.085}]
        paint_box locali [expr {$a - 0.085}] [expr {$b - 0.085}] [expr {$c + 0.085}] [expr {$d + 0.085}]
        foreach layer {psubdiffcont viali} {
            paint_box $layer [expr {$a + $inset_x}] [expr {$b + $inset_y}] [expr {$c - $inset_x}] [expr {$d - $inset_y}]
        }
        paint_box metal1 [expr {$a - 0.115}] [expr {$b - 0.115}] [expr {$c + 0.115}] [expr {$d + 0.115}]
    }
}

# Rectangles of a saved cell by layer, in um
# A lambda is 0.01 um in this technology, and magscale divides it further.
proc read_cell {file} {
    set shapes [dict create]
    set layer ""
    set unit 0.01
    set f [open $file]
    while {[gets $f line] >= 0} {
        if {[regexp {^magscale (\d+) (\d+)} $line -> a b]} { set unit [expr {0.01 * $a / $b}] }
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} {
            dict lappend shapes $layer [lmap value [list $a $b $c $d] {expr {$value * $unit}}]
        }
        if {[regexp {^string FIXED_BBOX (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} {
            dict set shapes bbox [lmap value [list $a $b $c $d] {expr {$value * $unit}}]
        }
    }
    close $f
    return $shapes
}

# Bounding box of a list of rectangles
proc extent {rects} {
    lassign [lindex $rects 0] x1 y1 x2 y2
    foreach rect $rects {
        lassign $rect a b c d
        set x1 [expr {min($x1, $a)}]
        set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]
        set y2 [expr {max($y2, $d)}]
    }
    return [list $x1 $y1 $x2 $y2]
}

# Layout instances from the device table
set instances [dict create]
foreach line [split $devices \n] {
    set item [string trim $line]
    if {$item eq ""} continue
    set type [lindex $item 1]
    if {$type eq "res"} {
        lassign $item name type w l legs nets
        dict set instances $name [dict create type res w $w l $l legs $legs nets $nets]
    } elseif {$type eq "mim"} {
        lassign $item name type w l count nets
        for {set i 1} {$i <= $count} {incr i} {
            set key [expr {$count == 1 ? $name : "$name.$i"}]
            dict set instances $key [dict create type mim w $w l $l nets $nets]
        }
    } else {
        lassign $item name type w l nf pieces nets
        for {set i 1} {$i <= $pieces} {incr i} {
            set key [expr {$pieces == 1 ? $name : "$name.$i"}]
            dict set instances $key [dict create type $type w $w l $l nf $nf nets $nets]
        }
    }
}

# Side of the centre line and orientation of every placed instance
set placed {}
foreach {row flip list} $rows {
    set keys [lsearch -all -inline -not -exact $list -]
    set n [llength $keys]
    set i 0
    foreach key $keys {
        if {![dict exists $instances $key]} { error "row $row places unknown device $key" }
        set side [expr {$i < ($n - 1) / 2.0 ? -1 : ($i > ($n - 1) / 2.0 ? 1 : 0)}]
        dict set instances $key side $side
        dict set instances $key flip $flip
        lappend placed $key
        incr i
    }
}
foreach key [dict keys $instances] {
    if {[lsearch -exact $placed $key] < 0} { error "device $key is not placed" }
}

# Generate the cells
foreach old [glob -nocomplain *.mag *.gds] { file delete $old }
load scratch
set cell_of_params [dict create]
foreach key $placed {
    set inst [dict get $instances $key]
    set type [dict get $inst type]
    set params [list w [dict get $inst w] l [dict get $inst l]]
    set tie [expr {[dict get $inst side] > 0 ? "viagr" : "viagl"}]
    switch $type {
        res {
            lappend params wmax [dict get $inst w] $tie 100
            if {[dict get $inst legs] > 1} { lappend params nx [dict get $inst legs] snake 1 }
        }
        mim { }
        default {
            lappend params nf [dict get $inst nf] $tie 100
            if {[dict get $inst flip]} { lappend params topc 0 botc 1 } else { lappend params topc 1 botc 0 }
        }
    }
    set signature "$type $params"
    if {![dict exists $cell_of_params $signature]} {
        set before [cellname list children scratch]
        box 0 0 0 0
        magic::gencell $generator($type) g[dict size $cell_of_params] {*}$params
        set new {}
        foreach cell [cellname list children scratch] {
            if {[lsearch -exact $before $cell] < 0} { lappend new $cell }
        }
        if {[llength $new] != 1} { error "no new cell for $key ($signature)" }
        dict set cell_of_params $signature [lindex $new 0]
    }
    dict set instances $key cell [dict get $cell_of_params $signature]
}
writeall force
file delete scratch.mag

# Terminals of each instance in its cell's own coordinates
# A terminal is {net layer x y direction half_width half_height bare}. Layer m1 takes a via1
# pad of that size and a metal2 stub, layer m4 a metal4 stub, and direction names the channel.
# A bare terminal is in li and needs its own mcon.
proc terminals {inst} {
    set shapes [read_cell [dict get $inst cell].mag]
    set type [dict get $inst type]
    set nets [dict get $inst nets]
    set bbox [dict get $shapes bbox]
    lassign $bbox bx1 by1 bx2 by2
    set flip [dict get $inst flip]
    set side [dict get $inst side]
    set result {}
    switch $type {
        mim {
            # The bottom plate's contact column lies outside the generator's box
            set bbox [extent [dict get $shapes metal3]]
            lassign [extent [dict get $shapes mimcapcontact]] x1 y1 x2 y2
            lappend result [list [lindex $nets 0] m4 [expr {($x1 + $x2) / 2}] [expr {$y2 - 0.5}] up]
            lassign [lindex [dict get $shapes via3] 0] x1 y1 x2 y2
            lappend result [list [lindex $nets 1] m4 [expr {($x1 + $x2) / 2}] [expr {$y1 + 0.5}] down]
        }
        res {
            # The upper end takes the first net. A serpentine has both ends at the bottom, so there
            # the left end takes it. Its ends come without mcon, so their stubs bring their own.
            set ends {}
            set bare [expr {[dict get $inst legs] > 1}]
            foreach contact [dict get $shapes xpolycontact] {
                lassign $contact x1 y1 x2 y2
                lappend ends [list [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}]]
            }
            set ends [lsort -real -decreasing -index 1 [lsort -real -index 0 $ends]]
            foreach end $ends net $nets {
                lassign $end x y
                lappend result [list $net m1 $x $y [expr {$y > 0 ? "up" : "down"}] 0.13 0.16 $bare]
            }
            set ring_x [expr {$side > 0 ? $bx2 : $bx1}]
            lappend result [list VSS m1 $ring_x [expr {$by1 + 0.6}] down 0.13 0.16]
        }
        default {
            lassign $nets d g s b
            set strips {}
            foreach layer {ndiffc pdiffc} {
                if {[dict exists $shapes $layer]} { set strips [dict get $shapes $layer] }
            }
            set strips [lsort -real -index 0 $strips]
            if {$side > 0} { set strips [lreverse $strips] }
            set i 0
            foreach strip $strips {
                lassign $strip x1 y1 x2 y2
                set net [expr {$i % 2 ? $d : $s}]
                if {$flip} {
                    lappend result [list $net m1 [expr {($x1 + $x2) / 2}] [expr {$y2 - 0.1}] up 0.13 0.16]
                } else {
                    lappend result [list $net m1 [expr {($x1 + $x2) / 2}] [expr {$y1 + 0.1}] down 0.13 0.16]
                }
                incr i
            }
            foreach gate [dict get $shapes polycont] {
                lassign $gate x1 y1 x2 y2
                set y [expr {($y1 + $y2) / 2}]
                lappend result [list $g m1 [expr {($x1 + $x2) / 2}] $y [expr {$y > 0 ? "up" : "down"}] 0.16 0.13]
            }
            set ring_x [expr {$side > 0 ? $bx2 : $bx1}]
            if {$flip} {
                lappend result [list $b m1 $ring_x [expr {$by2 - 0.6}] up 0.13 0.16]
            } else {
                lappend result [list $b m1 $ring_x [expr {$by1 + 0.6}] down 0.13 0.16]
            }
        }
    }

    # MIM units right of the centre line are placed mirrored, like their partners on the left
    if {$type eq "mim" && $side > 0} {
        lassign $bbox bx1 by1 bx2 by2
        set bbox [list [expr {-$bx2}] $by1 [expr {-$bx1}] $by2]
        set result [lmap pin $result {lreplace $pin 2 2 [expr {-[lindex $pin 2]}]}]
    }
    return [list $bbox $result]
}

# P partner of an N net, or nothing
proc p_partner {net} {
    global mirror
    set index [lsearch -exact $mirror $net]
    return [expr {$index > 0 && $index % 2 == 1 ? [lindex $mirror $index-1] : ""}]
}

# Place the rows
load integrator
set y 0.0
set wires {}
set row_extents {}
foreach {row flip list} $rows {
    if {$row eq "guard"} {
        set half [expr {[tcl::mathfunc::max {*}[lmap extent $row_extents {lindex $extent 2}]] + 1.0}]
        set ring_top [expr {$y + 0.5}]
        tap_ring [expr {-$half}] -1.0 $half $ring_top
        lappend wires [list VSS m1 [expr {1.0 - $half}] $ring_top $ring_top 0.16 0.13 guard]
        lappend row_extents [list -1.0 [expr {$ring_top + 0.5}] $half]
        set y [expr {$ring_top + 1.0}]
        continue
    }
    set row_bottom $y
    set margin $channel_margin
    set height 0.0
    set cursor 0.0
    set abut 0
    set first 1
    set members {}
    foreach key $list {
        if {$key eq "-"} { set abut 1; continue }
        lassign [terminals [dict get $instances $key]] bbox pins
        lassign $bbox bx1 by1 bx2 by2
        if {!$first && !$abut} { set cursor [expr {$cursor + $device_gap}] }
        lappend members [list $key [expr {$cursor - $bx1}] $bbox $pins]
        set cursor [expr {$cursor + $bx2 - $bx1}]
        set height [expr {max($height, $by2 - $by1)}]
        if {[dict get $instances $key type] eq "mim"} { set margin $mim_margin }
        set abut 0
        set first 0
    }
    set shift [expr {-$cursor / 2}]

    # Track of each net in the two channels, the nearest first. An N net shares its P
    # partner's track when the P net stays left of it, so mirrored pins see equal wires.
    set spans [dict create]
    foreach member $members {
        foreach pin [lindex $member 3] {
            set x [expr {[lindex $member 1] + $shift + [lindex $pin 2]}]
            dict lappend spans "[lindex $pin 4] [lindex $pin 0]" $x
        }
    }
    set track_index [dict create]
    set tracks [dict create down 0 up 0]
    set order {}
    foreach key [dict keys $spans] {
        lassign $key direction net
        set partner [p_partner $net]
        lappend order [list [expr {$partner eq "" ? $key : "$direction $partner~"}] $key]
    }
    foreach key [lmap item [lsort -index 0 $order] {lindex $item 1}] {
        lassign $key direction net
        set p_key "$direction [p_partner $net]"
        if {[dict exists $track_index $p_key] && [tcl::mathfunc::max {*}[dict get $spans $p_key]] + $track_pitch
                < [tcl::mathfunc::min {*}[dict get $spans $key]]} {
            dict set track_index $key [dict get $track_index $p_key]
            continue
        }
        dict set track_index $key [dict get $tracks $direction]
        dict incr tracks $direction
    }
    set down_height [expr {[dict get $tracks down] ? [dict get $tracks down] * $track_pitch + 2 * $margin : 0}]
    set base [expr {$y + $down_height}]
    set top [expr {$base + $height}]

    foreach member $members {
        lassign $member key origin bbox pins
        lassign $bbox bx1 by1 bx2 by2
        set ox [expr {$origin + $shift}]
        set oy [expr {$base - $by1}]
        set inst [dict get $instances $key]
        set orientation [expr {[dict get $inst type] eq "mim" && [dict get $inst side] > 0 ? "h" : "0"}]
        getcell [dict get $inst cell] $orientation child 0 0 parent [format %.3fum $ox] [format %.3fum $oy]
        dict set instances $key box [list [expr {$ox + $bx1}] [expr {$oy + $by1}] [expr {$ox + $bx2}] [expr {$oy + $by2}]]
        foreach pin $pins {
            lassign $pin net layer px py direction hx hy bare
            set index [dict get $track_index "$direction $net"]
            if {$direction eq "down"} {
                set track [expr {$base - $margin - ($index + 0.5) * $track_pitch}]
            } else {
                set track [expr {$top + $margin + ($index + 0.5) * $track_pitch}]
            }
            lappend wires [list $net $layer [expr {$ox + $px}] [expr {$oy + $py}] $track $hx $hy "$row.$direction" $bare]
        }
    }
    set up_height [expr {[dict get $tracks up] ? [dict get $tracks up] * $track_pitch + 2 * $margin : 0}]
    lappend row_extents [list $row_bottom [expr {$top + $up_height}] [expr {-$shift}]]
    set y [expr {$top + $up_height + $row_gap}]
}

# Stubs from the terminals to their tracks
set track_span [dict create]
foreach wire $wires {
    lassign $wire net layer x y track hx hy channel bare
    if {$bare eq 1} {
        paint_box metal1 [expr {$x - 0.16}] [expr {$y - 0.57}] [expr {$x + 0.16}] [expr {$y + 0.57}]
        paint_box viali [expr {$x - 0.095}] [expr {$y - 0.5}] [expr {$x + 0.095}] [expr {$y + 0.5}]
    }
    if {$layer eq "m1"} {
        paint_box via1 [expr {$x - $hx}] [expr {$y - $hy}] [expr {$x + $hx}] [expr {$y + $hy}]
        paint_box metal2 [expr {$x - 0.13}] [expr {min($y, $track)}] [expr {$x + 0.13}] [expr {max($y, $track)}]
        paint_box via2 [expr {$x - 0.14}] [expr {$track - 0.2}] [expr {$x + 0.14}] [expr {$track + 0.2}]
    } else {
        paint_box metal4 [expr {$x - 0.2}] [expr {min($y, $track)}] [expr {$x + 0.2}] [expr {max($y, $track)}]
        paint_box via3 [expr {$x - 0.2}] [expr {$track - 0.2}] [expr {$x + 0.2}] [expr {$track + 0.2}]
    }
    dict lappend track_span "$net $channel" [list $x $track]
}

# Spine columns for nets that leave their channel, and for ports
# Each column runs just outside the widest row that it passes, on the left for a P net and at
# the mirrored place on the right for its N partner. Nets earlier in the mirror list sit closer,
# and the nets common to both halves take the two sides in turn.
set channels_of [dict create]
dict for {key points} $track_span {
    dict lappend channels_of [lindex $key 0] [lindex $points 0 1]
}
set spine_nets {}
dict for {net tracks} $channels_of {
    if {[llength $tracks] > 1 || $net in $ports} { lappend spine_nets $net }
}

proc span {nets} {
    global channels_of
    set tracks {}
    foreach net $nets {
        if {[dict exists $channels_of $net]} { lappend tracks {*}[dict get $channels_of $net] }
    }
    return [list [expr {[tcl::mathfunc::min {*}$tracks] - 0.5}] [expr {[tcl::mathfunc::max {*}$tracks] + 0.5}]]
}

set groups {}
foreach {p n} $mirror {
    if {$p in $spine_nets || $n in $spine_nets} { lappend groups [list $p $n] }
}
foreach net [lsort $spine_nets] {
    if {[lsearch -exact $mirror $net] < 0} { lappend groups [list $net] }
}
set column [dict create]
set taken {}
set next_side left
foreach group $groups {
    if {[llength $group] == 2} {
        set sides {left right}
    } else {
        set sides $next_side
        set next_side [expr {$next_side eq "left" ? "right" : "left"}]
    }
    lassign [span $group] y1 y2
    set half 0.0
    foreach extent $row_extents {
        lassign $extent bottom top width
        if {$bottom < $y2 && $top > $y1} { set half [expr {max($half, $width)}] }
    }
    set clearance [expr {[lindex $group 0] in $quiet ? 3 * $spine_pitch : $spine_pitch}]
    for {set k 0} {1} {incr k} {
        set offset [expr {$half + $spine_margin + $k * $spine_pitch}]
        set free 1
        foreach used $taken {
            lassign $used other_sides other_offset other_y1 other_y2 other_clearance
            set needed [expr {max($clearance, $other_clearance) - 0.01}]
            set shared [expr {[llength $sides] == 2 || [llength $other_sides] == 2 || $sides eq $other_sides}]
            if {$shared && abs($other_offset - $offset) < $needed && $other_y1 < $y2 && $other_y2 > $y1} {
                set free 0
            }
        }
        if {$free} break
    }
    foreach net $group side $sides {
        dict set column $net [expr {$side eq "left" ? -$offset : $offset}]
    }
    lappend taken [list $sides $offset $y1 $y2 $clearance]
}

# Tracks, then the columns that join them
dict for {key points} $track_span {
    set net [lindex $key 0]
    set track [lindex $points 0 1]
    set xs [lmap point $points {lindex $point 0}]
    if {$net in $spine_nets} { lappend xs [dict get $column $net] }
    set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}]
    set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]
    paint_box metal3 $x1 [expr {$track - $track_width / 2}] $x2 [expr {$track + $track_width / 2}]
}
foreach net $spine_nets {
    set x [dict get $column $net]
    set tracks [dict get $channels_of $net]
    set y1 [expr {[tcl::mathfunc::min {*}$tracks] - 0.2}]
    set y2 [expr {[tcl::mathfunc::max {*}$tracks] + 0.2}]
    paint_box metal2 [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] $y2
    foreach track $tracks {
        paint_box via2 [expr {$x - 0.2}] [expr {$track - 0.2}] [expr {$x + 0.2}] [expr {$track + 0.2}]
    }
}

# One well over each matched group
foreach group $shared_wells {
    set boxes [lmap key $group {dict get $instances $key box}]
    set x1 [expr {[tcl::mathfunc::min {*}[lmap b $boxes {lindex $b 0}]] - 0.35}]
    set y1 [expr {[tcl::mathfunc::min {*}[lmap b $boxes {lindex $b 1}]] - 0.35}]
    set x2 [expr {[tcl::mathfunc::max {*}[lmap b $boxes {lindex $b 2}]] + 0.35}]
    set y2 [expr {[tcl::mathfunc::max {*}[lmap b $boxes {lindex $b 3}]] + 0.35}]
    paint_box nwell $x1 $y1 $x2 $y2
}

# Port and probe labels, on the column or else on the net's only track
set number 1
foreach net [concat $ports $probes] {
    if {[dict exists $column $net]} {
        set x [dict get $column $net]
        set y [tcl::mathfunc::max {*}[dict get $channels_of $net]]
        set layer metal2
    } else {
        set x [lindex [dict get $track_span [lsearch -inline -glob [dict keys $track_span] "$net *"]] 0 0]
        set y [lindex [dict get $channels_of $net] 0]
        set layer metal3
    }
    box [format %.3fum [expr {$x - 0.2}]] [format %.3fum [expr {$y - 0.2}]] \
        [format %.3fum [expr {$x + 0.2}]] [format %.3fum [expr {$y + 0.2}]]
    label $net c $layer
    if {$net in $ports} {
        port make $number
        incr number
    }
}

save integrator
gds write integrator.gds
quit -noprompt
