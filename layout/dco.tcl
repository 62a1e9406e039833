# DEVICES
# name  kind  W  L  fingers  terminals (MOS: drain gate source; cap: top bottom; res: a b)
# A finger count above one folds the device into equal parallel gates.  The DAC's fingers stay at 7 um
# or more, in the model bin of the schematic's single devices, and nothing else is folded.
# Fine-bank bits 2 to 4 are drawn in fingers of Nunit2's width, and the MIM pairs as units.  The kit's
# threshold mismatch grows steeply below about 1 um of width, and units of Nunit0's width doubled the
# fine steps' spread.
set devices {
    Pswitch1  p  1.68  0.15  1  {r1 r3 vdd}
    Pswitch2  p  1.68  0.15  1  {r2 r1 vdd}
    Pswitch3  p  1.68  0.15  1  {r3 r2 vdd}
    Nswitch1  n  0.84  0.15  1  {r1 r3 ns1}
    Nswitch2  n  0.84  0.15  1  {r2 r1 ns2}
    Nswitch3  n  0.84  0.15  1  {r3 r2 ns3}
    Nstarve1  n  6.85  0.35  1  {ns1 vbn vss}
    Nstarve2  n  6.85  0.35  1  {ns2 vbn vss}
    Nstarve3  n  6.85  0.35  1  {ns3 vbn vss}

    Ilo1p     p  0.84  0.15  1  {lo1 r1 vdd}
    Ilo1n     n  0.42  0.15  1  {lo1 r1 vss}
    Ilo2p     p  0.84  0.15  1  {lo2 lo1 vdd}
    Ilo2n     n  0.42  0.15  1  {lo2 lo1 vss}
    Ilo3p     p  2     0.15  1  {lo lo2 vdd}
    Ilo3n     n  1     0.15  1  {lo lo2 vss}
    Ipre1p    p  1.68  0.15  1  {pre1 r2 vdd}
    Ipre1n    n  0.42  0.15  1  {pre1 r2 vss}
    Pnand1    p  0.84  0.15  1  {pre2 pre1 vdd}
    Pnand2    p  0.84  0.15  1  {pre2 div_en vdd}
    Nnand1    n  0.84  0.15  1  {pre2 pre1 nand}
    Nnand2    n  0.84  0.15  1  {nand div_en vss}
    Ipre3p    p  1.68  0.15  1  {lo_pre pre2 vdd}
    Ipre3n    n  0.84  0.15  1  {lo_pre pre2 vss}

    Nref      n  28    2     3  {nref nref vss}
    Nbase     n  24    2     2  {vbp nref vss}
    Nleg0     n  1     2     1  {leg0 nref vss}
    Nleg1     n  2     2     1  {leg1 nref vss}
    Nleg2     n  4     2     1  {leg2 nref vss}
    Nleg3     n  7.72  2     1  {leg3 nref vss}
    Nleg4     n  15.25 2     2  {leg4 nref vss}
    Nleg5     n  30.33 2     4  {leg5 nref vss}
    Ndac      n  15.2  2     2  {vss vss vss}

    Nunit0    n  0.67  0.15  1  {fine_c0 bank fine_c0}
    Nunit1    n  1.34  0.15  1  {fine_c1 bank fine_c1}
    Nunit2    n  2.69  0.15  1  {fine_c2 bank fine_c2}
    Nunit3    n  5.38  0.15  2  {fine_c3 bank fine_c3}
    Nunit4    n  10.75 0.15  4  {fine_c4 bank fine_c4}
    Nfine     n  5.38  0.15  2  {vss vss vss}

    Pdiode    p  6     2.5   1  {vbp vbp vdd}
    Pmirror2  p  6     2.5   1  {vbn vbp vdd}
    Pcap      p  8     12    1  {vdd vbp vdd}
    Nsum1     n  6.85  0.35  1  {nsum1 vbn vss}
    Nsum2     n  6.85  0.35  1  {nsum2 vbn nsum1}
    Nsum3     n  6.85  0.35  1  {nsum3 vbn nsum2}
    Nsum4     n  6.85  0.35  1  {nsum4 vbn nsum3}
    Nsum5     n  6.85  0.35  1  {nsum5 vbn nsum4}
    Nsum6     n  6.85  0.35  1  {nsum6 vbn nsum5}
    Nsum7     n  6.85  0.35  1  {nsum7 vbn nsum6}
    Nsum8     n  6.85  0.35  1  {nsum8 vbn nsum7}
    Nsum9     n  6.85  0.35  1  {nsum9 vbn nsum8}
    Nsum10    n  6.85  0.35  1  {nsum10 vbn nsum9}
    Nsum11    n  6.85  0.35  1  {nsum11 vbn nsum10}
    Nsum12    n  6.85  0.35  1  {vbn vbn nsum11}
    Mib       n  2     2     1  {ibias ibias vss}
    Mcopy     n  2     2     1  {pmirror ibias vss}
    Pmirror   p  2     2     1  {pmirror pmirror vdd}
    Pstack    p  1     2     1  {bankbias pmirror vdd}
    Nstack1   n  3     0.5   1  {bankbias bankbias stack}
    Nstack2   n  3     0.5   1  {stack stack vss}
    Psense    p  1.68  0.15  1  {sense vsense vdd}
    Nsense    n  2     2     1  {sense ibias vss}
    Pfollow   p  8     0.5   1  {nref sense vsense}

    Ifa0p     p  0.84  0.15  1  {fine_b0 fine0 vdd}
    Ifa0n     n  0.42  0.15  1  {fine_b0 fine0 vss}
    Ifb0p     p  0.84  0.15  1  {fine_c0 fine_b0 vdd}
    Ifb0n     n  0.42  0.15  1  {fine_c0 fine_b0 vss}
    Ifa1p     p  0.84  0.15  1  {fine_b1 fine1 vdd}
    Ifa1n     n  0.42  0.15  1  {fine_b1 fine1 vss}
    Ifb1p     p  0.84  0.15  1  {fine_c1 fine_b1 vdd}
    Ifb1n     n  0.42  0.15  1  {fine_c1 fine_b1 vss}
    Ifa2p     p  0.84  0.15  1  {fine_b2 fine2 vdd}
    Ifa2n     n  0.42  0.15  1  {fine_b2 fine2 vss}
    Ifb2p     p  2.69  0.15  1  {fine_c2 fine_b2 vdd}
    Ifb2n     n  1.34  0.15  1  {fine_c2 fine_b2 vss}
    Ifa3p     p  0.84  0.15  1  {fine_b3 fine3 vdd}
    Ifa3n     n  0.42  0.15  1  {fine_b3 fine3 vss}
    Ifb3p     p  5.38  0.15  1  {fine_c3 fine_b3 vdd}
    Ifb3n     n  2.69  0.15  1  {fine_c3 fine_b3 vss}
    Ifa4p     p  0.84  0.15  1  {fine_b4 fine4 vdd}
    Ifa4n     n  0.42  0.15  1  {fine_b4 fine4 vss}
    Ifb4p     p  10.75 0.15  1  {fine_c4 fine_b4 vdd}
    Ifb4n     n  5.38  0.15  1  {fine_c4 fine_b4 vss}

    Nsw0      n  0.42  0.15  1  {vbp coarse0 leg0}
    Ndump0    n  0.42  0.15  1  {vdd coarse_b0 leg0}
    Icb0p     p  0.84  0.15  1  {coarse_b0 coarse0 vdd}
    Icb0n     n  0.42  0.15  1  {coarse_b0 coarse0 vss}
    Nsw1      n  0.42  0.15  1  {vbp coarse1 leg1}
    Ndump1    n  0.42  0.15  1  {vdd coarse_b1 leg1}
    Icb1p     p  0.84  0.15  1  {coarse_b1 coarse1 vdd}
    Icb1n     n  0.42  0.15  1  {coarse_b1 coarse1 vss}
    Nsw2      n  0.42  0.15  1  {vbp coarse2 leg2}
    Ndump2    n  0.42  0.15  1  {vdd coarse_b2 leg2}
    Icb2p     p  0.84  0.15  1  {coarse_b2 coarse2 vdd}
    Icb2n     n  0.42  0.15  1  {coarse_b2 coarse2 vss}
    Nsw3      n  0.42  0.15  1  {vbp coarse3 leg3}
    Ndump3    n  0.42  0.15  1  {vdd coarse_b3 leg3}
    Icb3p     p  0.84  0.15  1  {coarse_b3 coarse3 vdd}
    Icb3n     n  0.42  0.15  1  {coarse_b3 coarse3 vss}
    Nsw4      n  0.42  0.15  1  {vbp coarse4 leg4}
    Ndump4    n  0.42  0.15  1  {vdd coarse_b4 leg4}
    Icb4p     p  0.84  0.15  1  {coarse_b4 coarse4 vdd}
    Icb4n     n  0.42  0.15  1  {coarse_b4 coarse4 vss}
    Nsw5      n  0.42  0.15  1  {vbp coarse5 leg5}
    Ndump5    n  0.42  0.15  1  {vdd coarse_b5 leg5}
    Icb5p     p  0.84  0.15  1  {coarse_b5 coarse5 vdd}
    Icb5n     n  0.42  0.15  1  {coarse_b5 coarse5 vss}

    Ccouple   c  6.10  6.10  4  {r3 bank}
    Cshunt    c  3.1   3.1   1  {bank vss}
    Ccomp     c  3     3     1  {sense vss}
    Cdummy    c  3.05  3.05  1  {vss vss}
    Rref      r  0.35  240   12 {vsense vdd}
    Rbank     r  0.35  108   12 {bank bankbias}
}

# PLACEMENT
# Rows from the top.  A MOS row holds wells, each with its body net and its devices from left to right.
# A name given once places all of its fingers there; a name given k times places one finger each time.
set finebank [concat Nfine [lmap bit {4 3 4 2 0 1 4 3 4} {set bit Nunit$bit}] Nfine]
set dacrow {Ndac Nleg5 Nleg4 Nbase Nleg5 Nref Nleg2 Nleg0 Nref Nleg1 Nleg3 Nref Nleg5 Nbase Nleg4 Nleg5 Ndac}

set rows [list \
    [list core x {}] \
    [list caps c {}] \
    [list fine n [list [list vss $finebank]]] \
    [list resbank r [list [list {} {Rbank}]]] \
    [list refp p [list [list vdd {Pdiode Pmirror2 Pcap Pstack Pmirror Psense}] [list vsense {Pfollow}]]] \
    [list refn n [list [list vss {Nsum1 Nsum2 Nsum3 Nsum4 Nsum5 Nsum6 Nsum7 Nsum8 Nsum9 Nsum10 Nsum11 Nsum12 Nstack1 Nstack2 Mib Mcopy Nsense}]]] \
    [list resref r [list [list {} {Rref}]]] \
    [list logicp p [list [list vdd {Icb0p Icb1p Icb2p Icb3p Icb4p Icb5p
                        Ifa0p Ifb0p Ifa1p Ifb1p Ifa2p Ifb2p Ifa3p Ifb3p Ifa4p Ifb4p}]]] \
    [list logicn n [list [list vss {Icb0n Icb1n Icb2n Icb3n Icb4n Icb5n
                        Ifa0n Ifb0n Ifa1n Ifb1n Ifa2n Ifb2n Ifa3n Ifb3n Ifa4n Ifb4n}]]] \
    [list dac n [list [list vss $dacrow]] {sd dacsw.up}] \
    [list switch n [list [list vss {Nsw5 Ndump5 Nsw4 Ndump4 Nsw2 Ndump2 Nsw0 Ndump0 Nsw1 Ndump1 Nsw3 Ndump3}]] {sd dacsw.dn flip 1 x 7}] \
]
# The ring, the LO buffer and the prescaler feed face each other across one metal4 channel:
# each column holds a PMOS over an NMOS (- for none), with their gates and drains strapped.
# The two stages that the ring drives stand next to it, so that the ring tracks end there.
set corecolumns {
    Pswitch1 Nswitch1  -  Nstarve1
    Pswitch2 Nswitch2  -  Nstarve2
    Pswitch3 Nswitch3  -  Nstarve3
    Ilo1p Ilo1n  Ipre1p Ipre1n  Ilo2p Ilo2n  Ilo3p Ilo3n
    Pnand1 Nnand1  Pnand2 Nnand2  Ipre3p Ipre3n
}

# MIM columns, each with its number of units: the coupling and shunt units in common centroid,
# dummy columns at the ends.  Cshunt is one unit, as the bank's wiring makes up the rest of its value.
set caparray {{Cdummy 2} {Ccouple 2} {Cshunt 1} {Ccouple 2} {Cdummy 2} {Ccomp 1}}
set capcolumn 6.8

# Ring nets run the same length in every channel, and their spines sit next to the devices,
# followed by the bank's.
set ring {r1 r2 r3}
set nearby {bank}
# The reference, bias and DAC leg nets are kept apart from their neighbours too, since a code edge coupled
# into them moves the ring's current for tens of nanoseconds.  So are the fine units' channel nets, whose
# glitches reach the bank, which settles through Rbank in about 15 ns.
set quiet {nref vbp vbn sense vsense pmirror ibias bankbias stack bank leg0 leg1 leg2 leg3 leg4 leg5
           fine_c0 fine_c1 fine_c2 fine_c3 fine_c4}
set ports {vdd vss coarse5 coarse4 coarse3 coarse2 coarse1 coarse0 fine4 fine3 fine2 fine1 fine0 div_en lo lo_pre ibias}

# DRAWING HELPERS
proc ongrid {v} {return [expr {round($v * 200) / 200.0}]}
proc rect {layer x1 y1 x2 y2} {
    box values [ongrid $x1]um [ongrid $y1]um [ongrid $x2]um [ongrid $y2]um
    paint $layer
}
# Via centres sit on a 10 nm grid, or the GDS writer may find no room for the cuts.
proc centre {v} {return [expr {round($v * 100) / 100.0}]}
proc via1 {x y} {
    set x [centre $x]; set y [centre $y]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
}
proc via2 {x y} {
    set x [centre $x]; set y [centre $y]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}
proc via3 {x y} {
    set x [centre $x]; set y [centre $y]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.21}] [expr {$x + 0.2}] [expr {$y + 0.21}]
}
proc place {cell x y} {
    box values [ongrid $x]um [ongrid $y]um [ongrid $x]um [ongrid $y]um
    getcell $cell child 0 0
    return [lmap v [box values] {expr {$v * 0.005}}]
}
proc cell_bbox {cell} {
    global measured
    if {![info exists measured($cell)]} {
        load scratch_$cell
        set measured($cell) [place $cell 0 0]
        load dco
    }
    return $measured($cell)
}
proc finger_width {w fingers} {
    return [expr {floor($w / $fingers / 0.005 + 0.3) * 0.005}]
}

foreach {name kind w l fingers nets} $devices {
    set dev($name) [list $kind [expr {double($w)}] [expr {double($l)}] $fingers $nets]
}
set generated [dict create]
proc device_cell {name {units 1} {gatebelow 0}} {
    global dev generated
    lassign $dev($name) kind w l fingers
    set contacts [expr {$gatebelow ? {topc 0 botc 1} : {topc 1 botc 0}}]
    switch $kind {
        n {set args [list sky130::sky130_fd_pr__nfet_01v8 w [finger_width $w $fingers] l $l guard 0 {*}$contacts]}
        p {set args [list sky130::sky130_fd_pr__pfet_01v8 w [finger_width $w $fingers] l $l guard 0 {*}$contacts]}
        c {set side [expr {[ongrid [expr {$w / sqrt($fingers)}]]}]
           set args [list sky130::sky130_fd_pr__cap_mim_m3_1 w $side l $side nx 1 ny $units]}
        r {# Magic measures the body between the end contacts, plus a little at each bend
           set segment [ongrid [expr {($l + 4.16 - 0.13 * ($fingers - 1)) / $fingers}]]
           set args [list sky130::sky130_fd_pr__res_high_po_0p35 l $segment nx $fingers snake 1 guard 0]}
    }
    if {![dict exists $generated $args]} {
        dict set generated $args [magic::gencell_makecell {*}$args]
        load dco
    }
    return [dict get $generated $args]
}

load dco
set pitch 0.5       ;# metal2 tracks
set spinepitch 0.75 ;# metal3 spines
set pinlist {}      ;# {section net x y}: a metal1 stub from (x, y) to the section's track
set used [dict create]

# X PLACEMENT
set rowinfo {}
foreach row $rows {
    lassign $row rowname kind groups options
    if {$kind eq "x"} {
        foreach {p n} $corecolumns {
            foreach name [list $p $n] {if {$name ne "-"} {dict incr used $name}}
        }
    }
    if {$kind in {c x}} {
        lappend rowinfo $row
        continue
    }
    set x [expr {[dict exists $options x] ? [dict get $options x] : 0.0}]
    set fingerlist {}
    set wells {}
    set maxw 0
    foreach group $groups {
        lassign $group body items
        set x0 $x
        set x [expr {$x + 0.6}]
        set count [dict create]
        foreach item $items {dict incr count $item}
        set previous 0
        foreach item $items {
            lassign $dev($item) dkind w l fingers nets
            set n [expr {[dict get $count $item] == 1 && $dkind ne "r" ? $fingers : 1}]
            for {set k 0} {$k < $n} {incr k} {
                if {$dkind eq "r"} {
                    set half [expr {$fingers * 0.83 / 2 + 0.5}]
                    set x [expr {$x + $previous + $half + 1.5}]
                    set previous $half
                    set maxw [expr {max($maxw, $l / $fingers)}]
                } else {
                    set half [expr {($l + 0.58) / 2}]
                    set x [expr {$x + $previous + $half + 0.4}]
                    set previous $half
                    set maxw [expr {max($maxw, [finger_width $w $fingers])}]
                }
                lappend fingerlist [list $item [ongrid $x]]
                dict incr used $item
            }
        }
        set x [expr {$x + $previous + 0.6}]
        lappend wells [list $body $x0 $x]
        set x [expr {$x + 2.0}]
        set previous 0
    }
    lappend rowinfo [list $rowname $kind $fingerlist $wells $maxw $options]
}
foreach {name kind w l fingers nets} $devices {
    if {$kind ne "c" && [dict get $used $name] != $fingers && [dict get $used $name] != 1} {
        error "$name: [dict get $used $name] places for $fingers fingers"
    }
}

# MIM ARRAY
# One generator column per entry, its units joined by the generator.  Top plates go up and bottom plates
# go down, each through a metal3 stub to its own metal4 line, and the stubs keep clear of the plates (capm.11).
proc draw_caps {y} {
    global caparray dev capcolumn sections m4pins m4sections
    lappend m4sections cap.below cap.above
    set tops {}
    set bottoms {}
    foreach column $caparray {
        lassign [lindex $dev([lindex $column 0]) 4] topnet bottomnet
        lappend tops $topnet
        lappend bottoms $bottomnet
    }
    set y [stack cap.below [order_tracks [lsort -unique $bottoms] 1] [expr {$y + 0.4}] 0.8]
    set capbottom [expr {$y + 1.4}]
    set captop $capbottom
    set cappins {}
    set x 0.0
    set tallest 0
    foreach column $caparray {
        lassign [cell_bbox [device_cell {*}$column]] bx0 by0 bx1 by1
        set tallest [expr {max($tallest, $by1 - $by0)}]
    }
    foreach column $caparray {
        lassign $column name units
        lassign $dev($name) dkind w l fingers terminals
        set side [ongrid [expr {$w / sqrt($fingers)}]]
        set cell [device_cell $name $units]
        lassign [cell_bbox $cell] bx0 by0 bx1 by1
        # a shorter column sits at the array's mid-height, on the common centroid
        set lift [ongrid [expr {($tallest - ($by1 - $by0)) / 2}]]
        set b [place $cell [expr {$x + $capcolumn / 2 - ($bx0 + $bx1) / 2}] [expr {$capbottom + $lift - $by0}]]
        lassign $b bx0 by0 bx1 by1
        set half [expr {$side / 2 + 0.2}]
        set captop [expr {max($captop, $by1)}]
        lassign $terminals topnet bottomnet
        lappend cappins [list up $topnet [expr {$bx0 + $half}] [expr {$by1 - $half}] $by1]
        lappend cappins [list down $bottomnet [expr {$bx1 - 0.26}] [expr {$by0 + $half}] $by0]
        set x [expr {$x + $capcolumn}]
    }
    set y [stack cap.above [order_tracks [lsort -unique $tops] 0] [expr {$captop + 2.2}] 0.8]
    foreach pin $cappins {
        lassign $pin way net px yc edge
        if {$way eq "up"} {
            set vy [expr {$edge + 1.4}]
            set key cap.above
        } else {
            set vy [expr {$edge - 1.4}]
            set key cap.below
        }
        set ly [dict get $sections $key $net]
        rect m4 [expr {$px - 0.2}] [expr {min($yc, $vy)}] [expr {$px + 0.2}] [expr {max($yc, $vy)}]
        via3 $px $vy
        rect m3 [expr {$px - 0.2}] [expr {min($vy, $ly)}] [expr {$px + 0.2}] [expr {max($vy, $ly)}]
        via3 $px $ly
        dict lappend m4pins $key.$net $px
    }
    return [expr {$y + 0.4}]
}

# RING CORE
# Bottom up: the NMOS sources' channel, the NMOS row with its tap, the metal4 channel, the PMOS row,
# its tap and the PMOS sources' channel.  A gate strap reaches its track through a short metal1 jog
# to the right and a via stack; a drain strap takes its stack in place.
proc core_nets {} {
    global corecolumns dev
    set bottom {vss}
    set top {vdd}
    set mid {}
    foreach {p n} $corecolumns {
        if {$p ne "-"} {
            lassign [lindex $dev($p) 4] drain gate source
            lappend top $source
            lappend mid $drain $gate
        }
        if {$n ne "-"} {
            lassign [lindex $dev($n) 4] drain gate source
            set pdrain [expr {$p ne "-" ? [lindex $dev($p) 4 0] : ""}]
            if {$drain eq $pdrain} {lappend mid $drain} else {lappend bottom $drain}
            lappend mid $gate
            lappend bottom $source
        }
    }
    return [list [lsort -unique $bottom] [lsort -unique $mid] [lsort -unique $top]]
}

proc stackvia {x y {from 1}} {
    set x [centre $x]; set y [centre $y]
    if {$from == 1} {via1 $x $y}
    rect m2 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    via2 $x $y
    rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    via3 $x $y
}

proc draw_core {y} {
    global corecolumns dev pinlist sections m4pins m4sections corewidth
    lassign [core_nets] bottom mid top
    lappend m4sections core.mid

    # column positions and row heights
    set x 0.6
    set columns {}
    set wn 0
    set wp 0
    foreach {p n} $corecolumns {
        set x [expr {$x + 1.45}]
        lappend columns [list $p $n [ongrid $x]]
        if {$p ne "-"} {set wp [expr {max($wp, [finger_width [lindex $dev($p) 1] [lindex $dev($p) 3]])}]}
        if {$n ne "-"} {set wn [expr {max($wn, [finger_width [lindex $dev($n) 1] [lindex $dev($n) 3]])}]}
    }
    set xend [expr {$x + 1.2}]
    set corewidth [expr {$xend + 0.2}]

    # NMOS sources' channel, tap and row
    set y [stack core.bot [order_tracks $bottom 1] [expr {$y + 0.4}] 0.5]
    set tapy [expr {$y + 0.3}]
    box values [ongrid 0.2]um [ongrid $tapy]um [ongrid [expr {$xend - 0.2}]]um [ongrid [expr {$tapy + 0.17}]]um
    sky130::subconn_draw
    box values [ongrid 0.315]um [ongrid $tapy]um [ongrid 0.485]um [ongrid [expr {$tapy + 0.17}]]um
    sky130::mcon_draw vert
    lappend pinlist [list core.bot vss 0.4 [expr {$tapy + 0.085}]]
    set nbase [expr {$tapy + 0.62}]
    set ntop [expr {$nbase + $wn}]

    # metal4 channel
    # The straps span the whole channel, so its tracks sit at the closest pitch that the via stacks allow.
    # Nets that stand still while the receiver listens part the ring tracks, and r2, which feeds the
    # prescaler, stays lightest.  vbn keeps away from the ring: beside r1 and r3 it took 1.8 fF from each,
    # and the kick that a fine code edge gives r3 through the bank moved the ring for 30 ns.
    set first {vbn lo_pre r2 div_en r1 pre2 r3}
    set y [stack core.mid [concat $first [lsort [lmap net $mid {expr {$net in $first ? [continue] : $net}}]]] [expr {$ntop + 0.8}] 0.8 0]
    set pbase [expr {$y + 0.2}]
    set ptop [expr {$pbase + $wp}]
    set tapy [expr {$ptop + 0.45}]

    foreach column $columns {
        lassign $column p n x
        set gates {}
        set pdrain ""
        if {$p ne "-"} {
            lassign $dev($p) kind w l fingers terminals
            lassign $terminals pdrain gate source
            set fw [finger_width $w $fingers]
            place [device_cell $p 1 1] $x [expr {$pbase + $fw / 2 - 0.18}]
            set dx [expr {$l / 2 + 0.145}]
            lappend pinlist [list core.top $source [expr {$x + $dx}] [expr {$pbase + $fw / 2}]]
            set pvia [expr {$pbase + min(0.3, $fw / 2)}]
            lappend gates $gate [expr {$pbase - 0.3}]
            set pdx [expr {$x - $dx}]
            via1 $pdx $pvia
        }
        if {$n ne "-"} {
            lassign $dev($n) kind w l fingers terminals
            lassign $terminals drain gate source
            set fw [finger_width $w $fingers]
            place [device_cell $n] $x [expr {$nbase + $fw / 2 + 0.155}]
            set dx [expr {$l / 2 + 0.145}]
            lappend pinlist [list core.bot $source [expr {$x + $dx}] [expr {$nbase + $fw / 2}]]
            set ndx [expr {$x - $dx}]
            if {$drain eq $pdrain} {
                set nvia [expr {$nbase + $fw - min(0.3, $fw / 2)}]
                via1 $ndx $nvia
            } else {
                lappend pinlist [list core.bot $drain $ndx [expr {$nbase + $fw / 2}]]
            }
            lappend gates $gate [expr {$nbase + $fw + 0.3}]
        }

        # drain strap or stub, and its stack
        if {$pdrain ne ""} {
            set ty [dict get $sections core.mid $pdrain]
            set low [expr {$pdrain eq [expr {$n ne "-" ? [lindex $dev($n) 4 0] : ""}] ? $nvia : $ty}]
            rect m2 [expr {$pdx - 0.13}] [expr {min($low, $ty) - 0.18}] [expr {$pdx + 0.13}] [expr {$pvia + 0.18}]
            stackvia $pdx $ty 2
            dict lappend m4pins core.mid.$pdrain $pdx
        }

        # gate strap or stub, a jog and its stack
        set net [lindex $gates 0]
        set ys [lmap {g gy} $gates {set gy}]
        set ty [dict get $sections core.mid $net]
        rect m1 [expr {$x - 0.13}] [expr {min([tcl::mathfunc::min {*}$ys], $ty - 0.13)}] [expr {$x + 0.13}] [expr {max([tcl::mathfunc::max {*}$ys], $ty + 0.13)}]
        rect m1 $x [expr {$ty - 0.13}] [expr {$x + 0.68}] [expr {$ty + 0.13}]
        stackvia [expr {$x + 0.5}] $ty
        dict lappend m4pins core.mid.$net [expr {$x + 0.5}]
    }

    # PMOS well, its tap and the sources' channel
    box values [ongrid 0.2]um [ongrid $tapy]um [ongrid [expr {$xend - 0.2}]]um [ongrid [expr {$tapy + 0.17}]]um
    paint nsc
    rect li 0.08 $tapy [expr {$xend - 0.08}] [expr {$tapy + 0.17}]
    rect nsd 0.04 $tapy [expr {$xend - 0.04}] [expr {$tapy + 0.17}]
    rect nwell -0.2 [expr {$pbase - 0.7}] [expr {$xend + 0.2}] [expr {$tapy + 0.42}]
    box values [ongrid 0.315]um [ongrid $tapy]um [ongrid 0.485]um [ongrid [expr {$tapy + 0.17}]]um
    sky130::mcon_draw vert
    lappend pinlist [list core.top vdd 0.4 [expr {$tapy + 0.085}]]
    set y [stack core.top [order_tracks $top 0] [expr {$tapy + 0.8}] 0.5]
    return [expr {$y + 0.4}]
}

# Y PLACEMENT AND PINS
# Going up from the bottom: the row's source and drain channel, its tap, the row, its gate channel.
proc section_nets {rowentry which} {
    global dev
    lassign $rowentry rowname kind fingerlist wells
    set nets {}
    foreach finger $fingerlist {
        lassign $dev([lindex $finger 0]) dkind w l fingers terminals
        if {$dkind eq "r"} {
            if {$which eq "sd"} {lappend nets {*}$terminals}
        } elseif {$which eq "sd"} {
            lappend nets [lindex $terminals 0] [lindex $terminals 2]
        } else {
            lappend nets [lindex $terminals 1]
        }
    }
    if {$which eq "sd"} {
        foreach well $wells {if {[lindex $well 0] ne ""} {lappend nets [lindex $well 0]}}
    }
    return [lsort -unique $nets]
}
proc order_tracks {nets neartop} {
    global ring
    set others [lsort [lmap n $nets {expr {$n in $ring ? [continue] : $n}}]]
    set near [lmap n $ring {expr {$n in $nets ? $n : [continue]}}]
    # tracks are listed from the bottom
    if {$neartop} {return [concat $others [lreverse $near]]}
    return [concat $near $others]
}

set sections {} ;# name -> {net y}
# Tracks from the bottom at the given pitch; ring nets keep empty tracks on either side.
proc stack {section nets y step {ringgap 2}} {
    global sections ring quiet
    set previous ""
    foreach net $nets {
        if {$net in $ring || $previous in $ring} {
            set y [expr {$y + $ringgap * $step}]
        } elseif {$net in $quiet || $previous in $quiet} {
            set y [expr {$y + $step}]
        }
        dict set sections $section $net $y
        set y [expr {$y + $step}]
        set previous $net
    }
    return $y
}
set y 0.0
set m4pins [dict create]
set m4sections {}
# A flipped row has its gates below and its sources and drains above, so that it can share the
# channel of the row above it.
proc row_sections {rowentry} {
    lassign $rowentry rowname kind fingerlist wells maxw options
    set sd $rowname.sd
    if {[dict exists $options sd]} {set sd [dict get $options sd]}
    return [list $sd $rowname.g [expr {[dict exists $options flip]}]]
}
set channelnets [dict create]
foreach rowentry $rowinfo {
    if {[lindex $rowentry 1] in {c x}} continue
    lassign [row_sections $rowentry] sd g
    dict lappend channelnets $sd {*}[section_nets $rowentry sd]
    dict lappend channelnets $g {*}[section_nets $rowentry g]
}
proc channel {name y neartop} {
    global channelnets sections pitch
    if {[dict exists $sections $name]} {return $y}
    set y [stack $name [order_tracks [lsort -unique [dict get $channelnets $name]] $neartop] [expr {$y + 0.4}] $pitch]
    return [expr {$y + 0.3}]
}

foreach rowentry [lreverse $rowinfo] {
    lassign $rowentry rowname kind fingerlist wells maxw
    if {$kind eq "c"} {
        set y [draw_caps $y]
        continue
    }
    if {$kind eq "x"} {
        set y [draw_core $y]
        continue
    }
    lassign [row_sections $rowentry] sdname gname flip
    if {$flip} {
        set y [channel $gname $y 0]
        set base [expr {$y + 0.4}]
        set top [expr {$base + $maxw}]
        set tapy [expr {$top + 0.45}]
    } else {
        set y [channel $sdname $y 1]
        set tapy $y
        set base [expr {$kind eq "r" ? $y : $y + 0.17 + 0.45}]
        set top [expr {$base + $maxw + ($kind eq "r" ? 0 : 0.5)}]
    }
    foreach finger $fingerlist {
        lassign $finger name x
        lassign $dev($name) dkind w l fingers terminals
        set cell [device_cell $name 1 $flip]
        if {$dkind eq "r"} {
            set length [expr {$l / $fingers}]
            place $cell $x [expr {$base + $length / 2}]
            set dx [expr {($fingers - 1) * 0.415}]
            foreach side {-1 1} net $terminals {
                set px [expr {$x + $side * $dx}]
                box values [ongrid [expr {$px - 0.085}]]um [ongrid [expr {$base + 0.2}]]um [ongrid [expr {$px + 0.085}]]um [ongrid [expr {$base + 0.37}]]um
                sky130::mcon_draw vert
                lappend pinlist [list $sdname $net $px [expr {$base + 0.3}]]
            }
            continue
        }
        set fw [finger_width $w $fingers]
        set centre [expr {($dkind eq "n" ? -0.155 : -0.18) * ($flip ? -1 : 1)}]
        place $cell $x [expr {$base + $fw / 2 - $centre}]
        set dx [expr {$l / 2 + 0.145}]
        lassign $terminals drain gate source
        lappend pinlist [list $sdname $drain [expr {$x - $dx}] [expr {$base + $fw / 2}]]
        lappend pinlist [list $sdname $source [expr {$x + $dx}] [expr {$base + $fw / 2}]]
        lappend pinlist [list $gname $gate $x [expr {$flip ? $base - 0.3 : $base + $fw + 0.25}]]
    }
    if {$kind ne "r"} {
        foreach well $wells {
            lassign $well body x0 x1
            box values [ongrid [expr {$x0 + 0.2}]]um [ongrid $tapy]um [ongrid [expr {$x1 - 0.2}]]um [ongrid [expr {$tapy + 0.17}]]um
            if {$kind eq "n"} {
                sky130::subconn_draw
            } else {
                paint nsc
                rect li [expr {$x0 + 0.12}] $tapy [expr {$x1 - 0.12}] [expr {$tapy + 0.17}]
                rect nsd [expr {$x0 + 0.08}] $tapy [expr {$x1 - 0.08}] [expr {$tapy + 0.17}]
                rect nwell [expr {$x0 - 0.2}] [expr {min($tapy, $base) - 0.7}] [expr {$x1 + 0.2}] [expr {max($tapy + 0.17, $top) + 0.4}]
            }
            set tx [expr {$x0 + 0.4}]
            box values [ongrid [expr {$tx - 0.085}]]um [ongrid $tapy]um [ongrid [expr {$tx + 0.085}]]um [ongrid [expr {$tapy + 0.17}]]um
            sky130::mcon_draw vert
            lappend pinlist [list $sdname $body $tx [expr {$tapy + 0.085}]]
        }
    }
    if {$flip} {
        set y [channel $sdname [expr {$tapy + 0.17}] 0]
    } else {
        set y [channel $gname [expr {$top + 0.2}] 0]
    }
}

# SPINES
# Right edge of the rows, the core and the MIM array
proc right_edge {} {
    global rowinfo corewidth caparray capcolumn
    set edge [expr {max($corewidth, [llength $caparray] * $capcolumn)}]
    foreach rowentry $rowinfo {
        foreach well [lindex $rowentry 3] {set edge [expr {max($edge, [lindex $well 2] + 0.2)}]}
    }
    return $edge
}
# A net that reaches more than one channel gets a vertical metal3 spine left of the rows.
set reach [dict create]
foreach pin $pinlist {
    lassign $pin section net
    dict set reach $net $section 1
}
foreach key [dict keys $sections] {
    foreach net [dict keys [dict get $sections $key]] {dict set reach $net $key 1}
}
# Short spines sit nearest the rows, so that local nets keep short tracks.
proc net_span {net} {
    global sections
    set ys {}
    foreach section [dict keys $sections] {
        if {[dict exists $sections $section $net]} {lappend ys [dict get $sections $section $net]}
    }
    return [expr {[tcl::mathfunc::max {*}$ys] - [tcl::mathfunc::min {*}$ys]}]
}
# A net that only joins the DAC to its switches takes a short metal3 jumper amid its own pins.
set jumpers {}
foreach net [lsort [dict keys $reach]] {
    if {[lsort [dict keys [dict get $reach $net]]] eq {dacsw.dn dacsw.up}} {
        set xs [lmap pin $pinlist {expr {[lindex $pin 1] eq $net ? [lindex $pin 2] : [continue]}}]
        lappend jumpers [list $net [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2}]]
    }
}
set localx [dict create]
set previous -1e9
foreach jumper [lsort -real -index 1 $jumpers] {
    lassign $jumper net x
    set x [centre [expr {max($x, $previous + 0.8)}]]
    dict set localx $net $x
    set previous $x
}
set spans {}
foreach net [dict keys $reach] {
    if {[dict exists $localx $net]} continue
    if {$net ni $ring && $net ni $nearby && [dict size [dict get $reach $net]] > 1} {
        lappend spans [list $net [net_span $net]]
    }
}
set near [lmap net $nearby {expr {[dict exists $reach $net] && [dict size [dict get $reach $net]] > 1 ? $net : [continue]}}]
set ordered [lmap entry [lsort -real -index 1 $spans] {lindex $entry 0}]
set calm [lmap net $ordered {expr {$net in $quiet && ![string match fine_c* $net] ? $net : [continue]}}]
set units [lmap net $ordered {expr {[string match fine_c* $net] ? $net : [continue]}}]
set busy [lmap net $ordered {expr {$net in $quiet || $net in {vss vdd} ? [continue] : $net}}]
# The ring, bias and supply spines stand left of the rows, and the code nets' spines (the fine units' nets
# too) right of them, so that no code track crosses a bias spine.  Crossing them, every fine bit put 0.1 to
# 0.2 fF onto vbp, vbn and nref, and each edge of the fine code moved the ring for longer than 4 ns.
set spined [concat $ring $near $calm vss vdd $units $busy]
set spinex [dict create]
set x -1.2
foreach net [concat $ring $near $calm vss vdd] {
    dict set spinex $net $x
    set x [expr {$x - ($net in $ring || $net in $quiet ? 2 : 1) * $spinepitch}]
}
set x [expr {[right_edge] + 1.2}]
foreach net [concat $units $busy] {
    dict set spinex $net $x
    set x [expr {$x + ($net in $quiet ? 2 : 1) * $spinepitch}]
}

# TRACKS AND STUBS
set span [dict create]
foreach pin $pinlist {
    lassign $pin section net px
    dict lappend span $section.$net $px
}
foreach section [dict keys $sections] {
    if {$section in $m4sections} continue
    set ringmax {}
    foreach net $ring {
        if {[dict exists $span $section.$net]} {lappend ringmax {*}[dict get $span $section.$net]}
    }
    foreach {net ty} [dict get $sections $section] {
        set xs [dict get $span $section.$net]
        if {$net in $ring} {set xs $ringmax}
        set x0 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}]
        set x1 [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]
        if {[dict exists $spinex $net]} {
            set sx [dict get $spinex $net]
            set x0 [expr {min($x0, $sx - 0.35)}]
            set x1 [expr {max($x1, $sx + 0.35)}]
            via2 $sx $ty
        }
        if {[dict exists $localx $net]} {
            set jx [dict get $localx $net]
            set x0 [expr {min($x0, $jx - 0.35)}]
            set x1 [expr {max($x1, $jx + 0.35)}]
            via2 $jx $ty
        }
        rect m2 $x0 [expr {$ty - 0.15}] $x1 [expr {$ty + 0.15}]
    }
}
foreach pin $pinlist {
    lassign $pin section net px py
    set ty [dict get $sections $section $net]
    set end [expr {$ty < $py ? $ty - 0.18 : $ty + 0.18}]
    rect m1 [expr {$px - 0.13}] [expr {min($py, $end)}] [expr {$px + 0.13}] [expr {max($py, $end)}]
    via1 $px $ty
}
foreach section $m4sections {
    set ringxs {}
    foreach net $ring {
        if {[dict exists $m4pins $section.$net]} {lappend ringxs {*}[dict get $m4pins $section.$net]}
        if {[dict exists $sections $section $net] && [dict exists $spinex $net]} {lappend ringxs [dict get $spinex $net]}
    }
    foreach {net ly} [dict get $sections $section] {
        set xs [dict get $m4pins $section.$net]
        if {[dict exists $spinex $net]} {
            set sx [dict get $spinex $net]
            lappend xs $sx
            via3 $sx $ly
        }
        if {$net in $ring} {set xs $ringxs}
        rect m4 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] [expr {$ly - 0.2}] [expr {[tcl::mathfunc::max {*}$xs] + 0.3}] [expr {$ly + 0.2}]
    }
}
foreach {net jx} $localx {
    set ys [list [dict get $sections dacsw.up $net] [dict get $sections dacsw.dn $net]]
    rect m3 [expr {$jx - 0.2}] [expr {[tcl::mathfunc::min {*}$ys] - 0.3}] [expr {$jx + 0.2}] [expr {[tcl::mathfunc::max {*}$ys] + 0.3}]
}
foreach net $spined {
    set ys {}
    foreach section [dict keys $sections] {
        if {[dict exists $sections $section $net]} {lappend ys [dict get $sections $section $net]}
    }
    set sx [dict get $spinex $net]
    rect m3 [expr {$sx - 0.2}] [expr {[tcl::mathfunc::min {*}$ys] - 0.3}] [expr {$sx + 0.2}] [expr {[tcl::mathfunc::max {*}$ys] + 0.3}]
}

# PORTS
set index 1
foreach net $ports {
    if {[dict exists $spinex $net]} {
        set sx [dict get $spinex $net]
        set ys {}
        foreach section [dict keys $sections] {
            if {[dict exists $sections $section $net]} {lappend ys [dict get $sections $section $net]}
        }
        set ly [tcl::mathfunc::max {*}$ys]
        box values [ongrid [expr {$sx - 0.2}]]um [ongrid [expr {$ly + 0.1}]]um [ongrid [expr {$sx + 0.2}]]um [ongrid [expr {$ly + 0.3}]]um
        label $net c m3
    } else {
        foreach section [dict keys $sections] {
            if {[dict exists $sections $section $net]} {
                set ty [dict get $sections $section $net]
                if {$section in $m4sections} {
                    set px [lindex [dict get $m4pins $section.$net] 0]
                    set layer m4
                } else {
                    set px [lindex [dict get $span $section.$net] 0]
                    set layer m2
                }
                box values [ongrid [expr {$px - 0.1}]]um [ongrid [expr {$ty - 0.1}]]um [ongrid [expr {$px + 0.1}]]um [ongrid [expr {$ty + 0.1}]]um
                label $net c $layer
                break
            }
        }
    }
    port make $index
    incr index
}

# OUTPUT
select top cell
set out build/layout/dco.gds
file mkdir [file dirname $out]
gds write $out
puts "wrote $out"
quit -noprompt
