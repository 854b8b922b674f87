#-------------------------------------------------------------------------------
# etal_cmp.tcl   ETAL comparator layout, Magic device generators
#-------------------------------------------------------------------------------
# Run in build/layout/etal_cmp (make layout); writes etal_cmp_raw.gds for layout/gds_fixup.py.
# Units carry no guard ring of their own: each segment of a row sits in one painted tap ring
# (P+ on vssa for NMOS and resistors, N+ in an NWell on vdda for PMOS). Rows are centred on the
# signal axis x = 0. Drains and sources drop on Metal2 to the channel under their row, gates
# rise to the channel above; a channel holds one Metal3 track a net and side. A net that spans
# a few channels joins its tracks with a Metal4 jumper over the rows between; a port, or a net
# that spans more, has a Metal4 spine right of the rows. Capacitors lie over the rows (Metal5
# and TopMetal1, above every wire) and reach one channel each through Metal4 stubs.

# a row is a list of segments {kind {group ...}}, a group {gap {unit ...}}, a unit
# {device type w l d g s} (type n: sg13_hv_nmos on vssa, p: sg13_hv_pmos on vdda, r: rppd
# with d g its upper and lower end); every MOS bulk is its segment's ring
proc rep {n unit} {
    set out {}
    for {set i 0} {$i < $n} {incr i} { lappend out $unit }
    return $out
}
proc mos {dev type size d g s} {
    return [list $dev $type [lindex $size 0] [lindex $size 1] $d $g $s]
}
# the same unit mirrored, its drain on the right
proc mos_flip {dev type size d g s} {
    return [list $dev $type [lindex $size 0] [lindex $size 1] $d $g $s flip]
}
# a pair in checkerboard over two rows, dummies at both ends of each
proc checker {a b dummy n} {
    set ra [list $dummy]
    set rb [list $dummy]
    for {set i 0} {$i < $n} {incr i} {
        if {$i % 2} { lappend ra $b ; lappend rb $a } else { lappend ra $a ; lappend rb $b }
    }
    lappend ra $dummy
    lappend rb $dummy
    return [list $ra $rb]
}
# series segments of one rppd, joined at alternate ends by straps in the row; an even count
# keeps both ends of the chain on the lower side
proc chain {dev w l n from to} {
    if {$n % 2} { error "$dev: odd segment count $n" }
    set out {}
    set prev $from
    for {set k 1} {$k <= $n} {incr k} {
        set next [expr {$k == $n ? $to : "${dev}_$k"}]
        if {$k % 2} {
            lappend out [list $dev r $w $l ${dev}_$k $prev -]
        } else {
            lappend out [list $dev r $w $l ${dev}_[expr {$k - 1}] $next -]
        }
        set prev $next
    }
    return $out
}

#-------------------------------------------------------------------------------
# rows, bottom to top
#-------------------------------------------------------------------------------
set rows {}
set centre {}
set align {}

# NMOS input pair: 10 fingers a side in checkerboard over two rows, dummies at the ends
set u_pair_n {20 1}                          ;# fingers of XMN1/XMN2 w=200u l=1u ng=10
set na [mos XMN1 n $u_pair_n f1 inp tn]
set nb [mos XMN2 n $u_pair_n f2 inn tn]
set nd [mos DUMN n $u_pair_n vssa vssa vssa]
foreach r [checker $na $nb $nd 10] { lappend rows [list [list n [list [list 0 $r]]]] }

# NMOS bias: the vbn diode between the halves of the pair's tail, the sinks it feeds, the
# NMOS cascode bias diode
lappend rows [list [list n [list \
    [list 0 [list [mos XMN0 n {4 2} tn vbn vssa] [mos XMNB n {5 2} vbn vbn vssa] \
                  [mos XMN0 n {4 2} tn vbn vssa]]] \
    [list 1 [list [mos XMNP n {2 2} vcp vbn vssa] [mos XMNO n {2 2} ibo vbn vssa]]] \
    [list 1 [list [mos XMNC n {1 8} vcn vcn vssa]]]]]]

# PMOS input pair: 10 fingers a side in checkerboard over two rows, dummies at the ends
set u_pair_p {10 1}                          ;# fingers of XMP1/XMP2 w=100u l=1u ng=10
set pa [mos XMP1 p $u_pair_p g1 inp tp]
set pb [mos XMP2 p $u_pair_p g2 inn tp]
set pd [mos DUMP p $u_pair_p vdda vdda vdda]
foreach r [checker $pa $pb $pd 10] { lappend rows [list [list p [list [list 0 $r]]]] }

# PMOS summing-stage sources (dummy, A B B A, dummy), the pair's tail around the ib diode,
# bias sources from ib, the PMOS cascode bias diode
set u_src {10 2}                             ;# halves of XMP3/XMP4 w=20u l=2u, XMPB, XMP0
set s3 [mos XMP3 p $u_src f1 ib vdda]
set s4 [mos XMP4 p $u_src f2 ib vdda]
set sd [mos DUMP p $u_src vdda vdda vdda]
lappend rows [list [list p [list \
    [list 0 [list $sd $s3 $s4 $s4 $s3 $sd]] \
    [list 1 [list [mos XMP0 p $u_src tp ib vdda] [mos XMPB p $u_src ib ib vdda] \
                  [mos XMP0 p $u_src tp ib vdda]]]]]]
lappend rows [list [list p [list \
    [list 0 [list [mos XMPN p {5 2} vbn ib vdda] [mos XMPN p {5 2} vbn ib vdda] \
                  [mos XMPC p {4 2} vcn ib vdda] [mos XMPR p {4 2} vr2 ib vdda] \
                  [mos XMPBO p {4 2} ibo ibo vdda]]] \
    [list 1 [list [mos XMPP p {1 6} vcp vcp vdda]]]]]]

# folded cascode's lower half: NMOS mirror (dummy, A B B A, dummy) and cascodes (A B B A),
# PMOS cascodes (A B B A) beside them
set u_mir  {2 2}                             ;# halves of XMN3/XMN4 w=4u l=2u
set u_casn {2.5 0.5}                         ;# halves of XMN5/XMN6 w=5u l=0.5u
set u_casp {5 0.5}                           ;# halves of XMP5/XMP6 w=10u l=0.5u
set m3 [mos XMN3 n $u_mir g1 o1 vssa]
set m4 [mos XMN4 n $u_mir g2 o1 vssa]
set md [mos DUMN n $u_mir vssa vssa vssa]
set c5 [mos XMN5 n $u_casn o1 vcn g1]
set c6 [mos XMN6 n $u_casn o2 vcn g2]
set k5 [mos XMP5 p $u_casp o1 vcp f1]
set k6 [mos XMP6 p $u_casp o2 vcp f2]
lappend rows [list \
    [list n [list [list 0 [list $md $m3 $m4 $m4 $m3 $md]] [list 1 [list $c5 $c6 $c6 $c5]]]] \
    [list p [list [list 0 [list $k5 $k6 $k6 $k5]]]]]

# load resistors: R_L 10 x 40 um, R_2 24 x 40 um of rppd 0.5 um wide, both ends below
set rl_w 0.5 ; set rl_l 40.0 ; set rl_n 10    ;# XRL: 400 um
set r2_w 0.5 ; set r2_l 40.0 ; set r2_n 24    ;# XR2: 960 um
lappend rows [list [list r [list \
    [list 0 [chain XRL $rl_w $rl_l $rl_n o1 o2]] \
    [list 1 [chain XR2 $r2_w $r2_l $r2_n d2 x]]]]]

# gain stage, mirror symmetric: XMP9 (gate a1) left of the axis and XMP8 (a2) right, the
# tail's quarters outside; its NMOS mirror (A B B A) left, the vr2 diode right
set u_p8 {2 1}                               ;# halves of XMP8/XMP9 w=4u l=1u
set u_m7 {1.5 1}                             ;# halves of XMN7/XMN8 w=3u l=1u
set q8 [mos XMP8 p $u_p8 d2 a2 t2]
set q9 [mos XMP9 p $u_p8 x  a1 t2]
set q7 [mos XMP7 p {7 2} t2 ib vdda]         ;# quarters of XMP7 w=28u l=2u
set n7 [mos XMN7 n $u_m7 d2 d2 vssa]
set n8 [mos XMN8 n $u_m7 x  d2 vssa]
lappend rows [list \
    [list n [list [list 0 [list $n7 $n8 $n8 $n7]]]] \
    [list p [list [list 0 [list $q7 $q7 $q9 $q9 $q8 $q8 $q7 $q7]]]] \
    [list n [list [list 0 [list [mos XMNR n {1 2} vr2 vr2 vssa]]]]]]
dict set centre [expr {[llength $rows] - 1}] 1

# S1, mirror symmetric: S1A with its charge dummy D1A left of the axis, S1B and D1B right, each
# pair between layout dummies; a1 and a2 stay in the channel below, with the gain pair's gates
set u_sw {0.5 0.45}                          ;# S1A, S1B, S2
set u_sd {0.25 0.45}                         ;# D1A, D1B, D2
set sw_d [mos DUMN n $u_sw vssa vssa vssa]
lappend rows [list [list n [list \
    [list 0 [list $sw_d [mos XD1A n $u_sd a1 az_hb a1] [mos XS1A n $u_sw a1 az_h vr2] $sw_d]] \
    [list 4 [list $sw_d [mos XS1B n $u_sw a2 az_h vr2] [mos XD1B n $u_sd a2 az_hb a2] $sw_d]]]]]

# stage 3 and the output inverter: y and out in the channel below, x3 and y above; every
# device on y side by side near the axis, since each fF on y costs stage 3's 5 uA about a
# nanosecond of delay. XMN9 and the first half of XMP10 are mirrored: the two halves' drains
# face each other, and no drain on y faces another net's strip
set u_ld {5 2}                               ;# halves of XMP10, quarters of XMP11
lappend rows [list \
    [list n [list [list 0 [list [mos XMN11 n {2 0.45} out y vssa] [mos_flip XMN9 n {5 1} y x3 vssa]]]]] \
    [list p [list [list 0 [concat [list [mos XMP12 p {2 0.4} out y s1] [mos_flip XMP10 p $u_ld y ib vdda] \
                                        [mos XMP10 p $u_ld y ib vdda]] \
                                  [rep 4 [mos XMP11 p $u_ld s1 ibo vdda]]]]]]]
dict set align [expr {[llength $rows] - 1}] {XMN9 -2.5}

# S2 with its charge dummy between layout dummies, right over XMN9: x3 stays in the channel
# below
lappend rows [list [list n [list \
    [list 0 [list $sw_d [mos XS2 n $u_sw x3 azd y] [mos XD2 n $u_sd x3 azdb x3] $sw_d]]]]]
dict set align [expr {[llength $rows] - 1}] {XS2 -2.5}

# S2's delay: two long starved inverters and three inverters (etal_cmp_longinv, etal_cmp_inv)
lappend rows [list [list n [list \
    [list 0 [list [mos Xdz1.XN n {0.5 8} azl1 az_h vssa] [mos Xdz2.XN n {0.5 8} azl2 azl1 vssa]]] \
    [list 1 [list [mos Xdai.XN n {1 0.45} azdn azl2 vssa] [mos Xdad.XN n {1 0.45} azd azdn vssa] \
                  [mos Xdab.XN n {1 0.45} azdb azd vssa]]]]]]
lappend rows [list [list p [list \
    [list 0 [list [mos Xdz1.XP p {1 8} azl1 az_h vdda] [mos Xdz2.XP p {1 8} azl2 azl1 vdda]]] \
    [list 1 [list [mos Xdai.XP p {2 0.45} azdn azl2 vdda] [mos Xdad.XP p {2 0.45} azd azdn vdda] \
                  [mos Xdab.XP p {2 0.45} azdb azd vdda]]]]]]

# capacitors over the rows: {device side top bottom centre-x channel below|above}; the
# capacitor lies just under (or over) its channel and reaches it by two stubs, 3 um either
# side of its centre, the top plate's on the side nearer the axis. The storage capacitors
# sit beside the channels of their switches: C_S1A and C_S1B mirrored under S1's, C_S2 left
# of stage 3, under S2's. A capacitor whose centre is "spine" lies over the spines, its
# grounded plate a shield there, with both stubs left of them.
set caps {
    {XCDN    25   vcn  vssa  0     0  above}
    {XCDP    25   vcp  vdda  0     3  below}
    {XCS1A   14.1 a1   o1   -8.15 10  below}
    {XCS1B   14.1 a2   o2    8.15 10  below}
    {XCS2    14.1 x3   x    -15.8  12  below}
    {Xdz1.XC 16.4 azl1 vssa  spine 14 above}
    {Xdz2.XC 16.4 azl2 vssa  spine 14 below}
}

set ports {vdda vssa inp inn out ib az_h az_hb}

# nets with a vssa shield track on each side wherever they run in a channel
set guarded {a1 a2 x3}

# high-impedance nets whose tracks keep an empty lane and whose spines keep sparse_gap to
# each side: stage 1's outputs, stage 2's nodes and stage 3's output, which the delay feels
set sparse {o1 o2 d2 x y}
set sparse_gap 1.2

# the most channels a net's own jumper may climb over
set jump_reach 3

# spines in this order, the rest sorted after them: the quiet ones, vssa, then the auto-zero
# lines and stage 3's output
set spine_first {ib vdda vbn ibo vcp vcn tn tp inp inn f1 f2 g1 g2 o1 o2 d2 x vr2 t2 vssa
                 az_h az_hb azl1 azl2 azdn azd azdb y s1 out}

#-------------------------------------------------------------------------------
# geometry
#-------------------------------------------------------------------------------
set wire2    0.2    ;# Metal2 drop width
set wire3    0.3    ;# Metal3 track width
set wire4    0.3    ;# Metal4 spine width
set via      0.3    ;# via1 to via3 pad
set pitch3   0.6    ;# track pitch
set pitch4   0.6    ;# spine pitch
set ugap     0.21   ;# between units of a row (Act.b)
set rgap     0.4    ;# between resistor segments: their SalBlock areas merge
set seggap   1.2    ;# between the outer edges of two segments of a row
set ring     0.34   ;# tap ring width
set clear    0.5    ;# unit to tap ring
set nwenc    0.62   ;# NWell beyond the N+ ring (NW.e1)
set trackgap 0.6    ;# outer track to ring or well

proc r2 {v} { return [expr {round($v * 200.0) / 200.0}] }
proc paint_box {layer x1 y1 x2 y2} {
    box [r2 $x1]um [r2 $y1]um [r2 $x2]um [r2 $y2]um
    paint $layer
}
proc pad {layer x y size} {
    set h [expr {$size / 2.0}]
    paint_box $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}
proc label_at {name} {
    findlabel $name
    set b [box values]
    return [list [lindex $b 0] [lindex $b 1]]
}
# tap ring outside the box x1 y1 x2 y2
proc tap_ring {kind x1 y1 x2 y2} {
    global ring
    if {$kind eq "p"} { set d hvnsd ; set c hvnsc } else { set d hvpsd ; set c hvpsc }
    set t $ring
    foreach {a b e f} [list $x1 [expr {$y1 - $t}] $x2 $y1 \
                            $x1 $y2 $x2 [expr {$y2 + $t}] \
                            [expr {$x1 - $t}] [expr {$y1 - $t}] $x1 [expr {$y2 + $t}] \
                            $x2 [expr {$y1 - $t}] [expr {$x2 + $t}] [expr {$y2 + $t}]] {
        paint_box $d $a $b $e $f
        paint_box metal1 $a $b $e $f
    }
    # contacts: the sides' rows of cuts stop short of the corners, where the top and bottom
    # rows run
    paint_box $c [expr {$x1 + 0.07}] [expr {$y1 - $t + 0.07}] [expr {$x2 - 0.07}] [expr {$y1 - 0.07}]
    paint_box $c [expr {$x1 + 0.07}] [expr {$y2 + 0.07}] [expr {$x2 - 0.07}] [expr {$y2 + $t - 0.07}]
    paint_box $c [expr {$x1 - $t + 0.07}] [expr {$y1 + 0.2}] [expr {$x1 - 0.07}] [expr {$y2 - 0.2}]
    paint_box $c [expr {$x2 + 0.07}] [expr {$y1 + 0.2}] [expr {$x2 + $t - 0.07}] [expr {$y2 - 0.2}]
}
proc ring_net {kind} { return [expr {$kind eq "p" ? "vdda" : "vssa"}] }

# one unit of each size, drawn once aside to learn its outline and terminals (relative to
# the lower left corner of its active area, or of its resistor body)
set probe_count 0
proc probe {type w l} {
    global probes probe_count
    set key [list $type $w $l]
    if {[info exists probes($key)]} { return $probes($key) }
    set inst "probe$probe_count"
    incr probe_count
    box -1000um -1000um -1000um -1000um
    switch $type {
        n { magic::gencell sg13g2::sg13_hv_nmos $inst w $w l $l nf 1 guard 0 topc 1 botc 1 viagate 0 viasrc 0 viadrn 0 }
        p { magic::gencell sg13g2::sg13_hv_pmos $inst w $w l $l nf 1 guard 0 topc 1 botc 1 viagate 0 viasrc 0 viadrn 0 }
        r { magic::gencell sg13g2::rppd $inst w $w l $l nx 1 bar 0 guard 0 }
    }
    select cell $inst
    lassign [box values] x1 y1 x2 y2
    # a PMOS cell's outline holds its own NWell: 0.62 um at the sides, 0.25 um above and below
    set ox [expr {$type eq "p" ? 0.62 : 0.0}]
    set oy [expr {$type eq "p" ? 0.25 : 0.0}]
    set ax [expr {$x1 + $ox}]
    set ay [expr {$y1 + $oy}]
    set terms {}
    foreach t [expr {$type eq "r" ? {R1 R2} : {D G S}}] {
        lassign [label_at $inst/$t] tx ty
        lappend terms $t [list [expr {$tx - $ax}] [expr {$ty - $ay}]]
    }
    select cell $inst
    delete
    set probes($key) [list [expr {$x2 - $x1 - 2 * $ox}] [expr {$y2 - $y1 - 2 * $oy}] $ox $oy $terms]
    return $probes($key)
}

# the gap between two units: a MOS narrower than 0.4 um gets drain and source pads that grow
# 0.15 um outwards to the least Metal1 area, and the gap beside it grows with them
proc narrow {u} {
    lassign $u dev type w
    return [expr {$type ne "r" && $w < 0.4}]
}
proc unit_gap {u v} {
    global ugap rgap
    if {[lindex $u 1] eq "r"} { return $rgap }
    return [expr {$ugap + 0.15 * ([narrow $u] + [narrow $v])}]
}
proc seg_inner_width {seg} {
    lassign $seg kind groups
    set x 0.0
    set last {}
    foreach group $groups {
        set n 0
        foreach u [lindex $group 1] {
            lassign $u dev type w l
            if {$last ne ""} {
                set x [expr {$x + [unit_gap $last $u] + ($n == 0 ? [lindex $group 0] : 0.0)}]
            }
            set x [expr {$x + [lindex [probe $type $w $l] 0]}]
            set last $u
            incr n
        }
    }
    return $x
}
# the part of a segment outside its units: clearance, ring and, for PMOS, the NWell
proc seg_margin {kind} {
    global clear ring nwenc
    return [expr {$clear + $ring + ($kind eq "p" ? $nwenc : 0.0)}]
}
proc row_width {row} {
    global seggap
    set x 0.0
    foreach seg $row {
        if {$x > 0} { set x [expr {$x + $seggap}] }
        set x [expr {$x + [seg_inner_width $seg] + 2 * [seg_margin [lindex $seg 0]]}]
    }
    return $x
}

# where the first unit of dev would start in a row placed from x
proc unit_x {row dev x} {
    global seggap
    foreach seg $row {
        lassign $seg kind groups
        set x [expr {$x + [seg_margin $kind]}]
        set last {}
        foreach group $groups {
            set n 0
            foreach u [lindex $group 1] {
                if {$last ne ""} {
                    set x [expr {$x + [unit_gap $last $u] + ($n == 0 ? [lindex $group 0] : 0.0)}]
                }
                if {[lindex $u 0] eq $dev} { return $x }
                set x [expr {$x + [lindex [probe [lindex $u 1] [lindex $u 2] [lindex $u 3]] 0]}]
                set last $u
                incr n
            }
        }
        set x [expr {$x + [seg_margin $kind] + $seggap}]
    }
    error "no unit of $dev in the row"
}

# nets that leave a row downwards (drain, source, ring) and upwards (gate)
proc row_nets {row} {
    set down {}
    set up {}
    foreach seg $row {
        lassign $seg kind groups
        lappend down [ring_net $kind]
        foreach group $groups {
            set units [lindex $group 1]
            if {$kind eq "r"} {
                lappend down [lindex [lindex $units 0] 5] [lindex [lindex $units end] 5]
                continue
            }
            foreach u $units {
                lassign $u dev type w l d g s
                lappend down $d $s
                lappend up $g
            }
        }
    }
    return [list [lsort -unique $down] [lsort -unique $up]]
}

# nets of the capacitors that reach channel c from below or from above
proc cap_nets {c where} {
    global caps
    set nets {}
    foreach cap $caps {
        lassign $cap dev side top bot cx ch pos
        if {$ch == $c && $pos eq $where} { lappend nets $top $bot }
    }
    return [lsort -unique $nets]
}

# the tracks of channel c, bottom to top: {key net} with key {c up|down net} or {c shield k},
# {} for an empty lane; guarded nets gather at the middle, each between two vssa shields an
# empty lane away
proc channel_order {c} {
    global rows guarded sparse
    set up {}
    set down {}
    if {$c > 0} { set up [lindex [row_nets [lindex $rows [expr {$c - 1}]]] 1] }
    set up [lsort -unique [concat $up [cap_nets $c below]]]
    if {$c < [llength $rows]} { set down [lindex [row_nets [lindex $rows $c]] 0] }
    set down [lsort -unique [concat $down [cap_nets $c above]]]
    set out {}
    set k 0
    set shield_last 0
    foreach part {up down} nets [list $up $down] {
        set plain {}
        set held {}
        # sparse nets next to their row: first above a row, last below one
        set near {}
        foreach net $nets {
            if {$net in $guarded} {
                lappend held $net
            } elseif {$net in $sparse} {
                lappend near $net
            } else {
                lappend plain $net
            }
        }
        set plain [expr {$part eq "up" ? [concat $near $plain] : [concat $plain $near]}]
        if {$part eq "down"} {
            foreach net $held {
                if {!$shield_last} { lappend out [list [list $c shield [incr k]] vssa] }
                lappend out {} [list [list $c down $net] $net] {}
                set shield_last 0
            }
            if {[llength $held]} { lappend out [list [list $c shield [incr k]] vssa] }
            foreach net $plain { lappend out [list [list $c down $net] $net] }
        } else {
            foreach net $plain { lappend out [list [list $c up $net] $net] }
            foreach net $held {
                lappend out [list [list $c shield [incr k]] vssa]
                lappend out {} [list [list $c up $net] $net] {}
            }
            if {[llength $held]} {
                lappend out [list [list $c shield [incr k]] vssa]
                set shield_last 1
            }
        }
    }
    return $out
}

# an empty lane on each side of a track of a sparse net
proc spread {entries} {
    global sparse
    set out {}
    set gap 0
    foreach e $entries {
        set net [lindex $e 1]
        if {$e eq ""} {
            lappend out {}
            set gap 1
        } elseif {[lindex $e 0 1] ne "shield" && $net in $sparse} {
            if {!$gap && [llength $out]} { lappend out {} }
            lappend out $e {}
            set gap 1
        } else {
            lappend out $e
            set gap 0
        }
    }
    return $out
}

load etal_cmp
select top cell
snap internal

#-------------------------------------------------------------------------------
# placement
#-------------------------------------------------------------------------------
# channel c lies under row c: its lower tracks take row c-1's gates and the stubs of the
# capacitors under it, its upper tracks row c's drains, sources and rings
set terms  {}
set tracks {}
set track_order {}
set rowtop 0.0
set count  0
set xmin   0.0
set xmax   0.0
set nrows  [llength $rows]
for {set r 0} {$r <= $nrows} {incr r} {
    set ty [expr {$rowtop + $trackgap}]
    set lanes [spread [channel_order $r]]
    set order {}
    foreach entry $lanes {
        if {$entry ne ""} {
            dict set tracks [lindex $entry 0] $ty
            lappend order $entry
        }
        set ty [expr {$ty + $pitch3}]
    }
    dict set track_order $r $order
    set chan_lo($r) [expr {$rowtop + $trackgap}]
    set chan_hi($r) [expr {$ty - $pitch3}]
    if {$r == $nrows} { set toptrack $ty ; break }
    set row [lindex $rows $r]
    set base [expr {$ty - $pitch3 + $trackgap}]
    # the row's middle, or the middle of its segment named in centre, on the axis, or the
    # first unit of the device named in align at the given x
    set x [expr {-[row_width $row] / 2.0}]
    if {[dict exists $centre $r]} {
        set k [dict get $centre $r]
        set x [expr {-[row_width [lrange $row 0 [expr {$k - 1}]]] - ($k > 0 ? $seggap : 0.0) \
                     - [row_width [list [lindex $row $k]]] / 2.0}]
    }
    if {[dict exists $align $r]} {
        lassign [dict get $align $r] dev xa
        set x [expr {$x + $xa - [unit_x $row $dev $x]}]
    }
    set top $base
    foreach seg $row {
        lassign $seg kind groups
        set margin [seg_margin $kind]
        set sx0 [expr {$x + $margin}]
        set y0 [expr {$base + $margin}]
        set x $sx0
        set utop $y0
        set last {}
        foreach group $groups {
            set prev {}
            set n 0
            set nunits [llength [lindex $group 1]]
            foreach u [lindex $group 1] {
                lassign $u dev type w l d g s flip
                if {$last ne ""} {
                    set x [expr {$x + [unit_gap $last $u] + ($n == 0 ? [lindex $group 0] : 0.0)}]
                }
                set last $u
                incr n
                lassign [probe $type $w $l] uw uh ox oy pterms
                set inst [format "u%03d" $count]
                incr count
                box [r2 [expr {$x - $ox}]]um [r2 [expr {$y0 - $oy}]]um [r2 [expr {$x - $ox}]]um [r2 [expr {$y0 - $oy}]]um
                set at {}
                foreach {t rel} $pterms {
                    set rx [expr {$flip eq "flip" ? $uw - [lindex $rel 0] : [lindex $rel 0]}]
                    dict set at $t [list [expr {$x + $rx}] [expr {$y0 + [lindex $rel 1]}]]
                }
                if {$flip eq "flip" && ($type eq "r" || [narrow $u])} { error "$dev: only a MOS of 0.4 um or more flips" }
                if {$type eq "r"} {
                    magic::gencell sg13g2::rppd $inst w $w l $l nx 1 bar 0 guard 0
                    lassign [dict get $at R1] x1 y1
                    lassign [dict get $at R2] x2 y2
                    # strap to the previous segment of the chain; the chain's ends drop
                    if {$prev ne ""} {
                        lassign $prev px1 py1 px2 py2
                        if {$n % 2} {
                            paint_box metal2 [expr {$px2 - 0.15}] [expr {$y2 - 0.15}] [expr {$x2 + 0.15}] [expr {$y2 + 0.15}]
                        } else {
                            paint_box metal2 [expr {$px1 - 0.15}] [expr {$y1 - 0.15}] [expr {$x1 + 0.15}] [expr {$y1 + 0.15}]
                        }
                    }
                    if {$n == 1 || $n == $nunits} { lappend terms [list $g $x2 $y2 down $r $y0] }
                    set prev [list $x1 $y1 $x2 $y2]
                } else {
                    set gen [expr {$type eq "n" ? "sg13g2::sg13_hv_nmos" : "sg13g2::sg13_hv_pmos"}]
                    magic::gencell $gen $inst w $w l $l nf 1 guard 0 topc 1 botc 1 viagate 0 viasrc 0 viadrn 0
                    if {$flip eq "flip"} {
                        select cell $inst
                        sideways
                    }
                    lassign [dict get $at D] dx dy
                    lassign [dict get $at S] sx sy
                    lassign [dict get $at G] gx gy
                    # gate contact: the generator leaves it on Metal1 only, and too small
                    # below a length of 0.8 um: both contacts then grow outwards, and the via
                    # moves up clear of the drain and source Metal2
                    if {$l < 0.8} {
                        set yb [expr {$y0 + 0.15}]
                        set hw [expr {($l - 0.04) / 2.0}]
                        paint_box metal1 [expr {$gx - $hw}] [expr {$gy - 0.08}] [expr {$gx + $hw}] [expr {$gy + 0.35}]
                        paint_box metal1 [expr {$gx - $hw}] [expr {$yb - 0.3}] [expr {$gx + $hw}] [expr {$yb + 0.08}]
                        set gy [expr {$gy + 0.2}]
                    }
                    paint_box via1 [expr {$gx - 0.15}] [expr {$gy - 0.105}] [expr {$gx + 0.15}] [expr {$gy + 0.105}]
                    if {[narrow $u]} {
                        paint_box metal1 [expr {$dx - 0.3}] [expr {$dy - 0.105}] [expr {$dx + 0.15}] [expr {$dy + 0.105}]
                        paint_box metal1 [expr {$sx - 0.15}] [expr {$sy - 0.105}] [expr {$sx + 0.3}] [expr {$sy + 0.105}]
                    }
                    # drain and source stay on Metal1: a via at the middle takes each to its drop
                    foreach tx [list $dx $sx] ty [list $dy $sy] {
                        paint_box via1 [expr {$tx - 0.15}] [expr {$ty - 0.105}] [expr {$tx + 0.15}] [expr {$ty + 0.105}]
                    }
                    lappend terms [list $d $dx $dy down $r $y0]
                    lappend terms [list $s $sx $sy down $r $y0]
                    lappend terms [list $g $gx $gy up $r $y0]
                }
                set x [expr {$x + $uw}]
                if {$y0 + $uh > $utop} { set utop [expr {$y0 + $uh}] }
            }
        }
        # tap ring around the segment, tied at its lower left corner
        set rx1 [expr {$sx0 - $clear}]
        set ry1 [expr {$y0 - $clear}]
        set rx2 [expr {$x + $clear}]
        set ry2 [expr {$utop + $clear}]
        tap_ring $kind $rx1 $ry1 $rx2 $ry2
        if {$kind eq "p"} {
            paint_box nwell [expr {$rx1 - $ring - $nwenc}] [expr {$ry1 - $ring - $nwenc}] \
                            [expr {$rx2 + $ring + $nwenc}] [expr {$ry2 + $ring + $nwenc}]
        }
        lappend terms [list [ring_net $kind] [expr {$rx1 - $ring / 2.0}] [expr {$ry1 - $ring / 2.0}] ring $r $y0]
        set outer [expr {$ry2 + $ring + ($kind eq "p" ? $nwenc : 0.0)}]
        if {$outer > $top} { set top $outer }
        set x [expr {$rx2 + $ring + ($kind eq "p" ? $nwenc : 0.0) + $seggap}]
        set xmin [expr {min($xmin, $sx0 - $margin)}]
        set xmax [expr {max($xmax, $x - $seggap)}]
    }
    set rowtop $top
}

#-------------------------------------------------------------------------------
# drops: Metal2 from each terminal to its track, via2 on the track
#-------------------------------------------------------------------------------
set span {}
proc widen {key x} {
    global span
    if {[dict exists $span $key]} {
        lassign [dict get $span $key] a b
        dict set span $key [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
    } else {
        dict set span $key [list $x $x]
    }
}
foreach t $terms {
    lassign $t net tx ty dir r y0
    if {$dir eq "up"} {
        set key [list [expr {$r + 1}] up $net]
        set yt [dict get $tracks $key]
        paint_box metal2 [expr {$tx - $wire2 / 2}] $ty [expr {$tx + $wire2 / 2}] $yt
    } else {
        set key [list $r down $net]
        set yt [dict get $tracks $key]
        if {$dir eq "ring"} { pad via1 $tx $ty $via }
        paint_box metal2 [expr {$tx - $wire2 / 2}] $yt [expr {$tx + $wire2 / 2}] $ty
    }
    pad via2 $tx $yt $via
    widen $key $tx
}

# whether a vertical Metal4 line of net at x from y1 to y2 would meet one of another net
proc blocked {x y1 y2 net} {
    global stubs via
    foreach k $stubs {
        lassign $k xb b1 b2 nb
        if {$nb ne $net && abs($x - $xb) < $via + 0.3 && min($y1, $y2) < max($b1, $b2) + $via && min($b1, $b2) < max($y1, $y2) + $via} {
            return 1
        }
    }
    return 0
}

#-------------------------------------------------------------------------------
# capacitors: each under its channel, its plates reaching the channel through Metal4 stubs
#-------------------------------------------------------------------------------
# the bottom plate by a Metal5 tab and via4, the top plate by a TopMetal1 tab over a via5
# and via4 stack clear of the bottom plate
set stubs {}
set plates {}
foreach cap $caps {
    lassign $cap dev side top bot cx ch pos
    set inst [string tolower $dev]
    set plate [expr {$side + 1.2}]
    if {$cx eq "spine"} {
        set x1 [expr {$xmax + 2.0 - 3.8}]
        set cx [expr {$x1 + $plate / 2.0}]
        set xb [expr {$x1 + 0.6}]
        set xt [expr {$x1 + 2.8}]
    } else {
        set x1 [expr {$cx - $plate / 2.0}]
        set dir [expr {$cx < 0 ? -1.0 : 1.0}]
        set xb [expr {$cx + 3.0 * $dir}]
        set xt [expr {$cx - 3.0 * $dir}]
    }
    # s: +1 when the capacitor lies under its channel and its tabs rise from its upper edge,
    # -1 when it lies over the channel and its tabs fall from its lower edge
    if {$pos eq "below"} {
        set s 1.0
        set edge [expr {$chan_lo($ch) - 2.2}]
        set y1 [expr {$edge - $plate}]
        set part up
    } else {
        set s -1.0
        set edge [expr {$chan_hi($ch) + 2.2}]
        set y1 $edge
        set part down
    }
    foreach other $plates {
        lassign $other od ox1 oy1 ox2 oy2
        if {$x1 < $ox2 + 1.0 && $ox1 < $x1 + $plate + 1.0 && $y1 < $oy2 + 1.0 && $oy1 < $y1 + $plate + 1.0} {
            error "$dev overlaps $od"
        }
    }
    lappend plates [list $dev $x1 $y1 [expr {$x1 + $plate}] [expr {$y1 + $plate}]]
    box [r2 $x1]um [r2 $y1]um [r2 $x1]um [r2 $y1]um
    magic::gencell sg13g2::cap_cmim $inst w $side l $side wmax 100 lmax 100 guard 0
    set yv [expr {$edge + 1.2 * $s}]
    paint_box metal5 [expr {$xb - 0.5}] [expr {$edge - 0.5 * $s}] [expr {$xb + 0.5}] [expr {$yv + 0.5 * $s}]
    pad via4 $xb $yv $via
    paint_box metal6 [expr {$xt - 1.0}] [expr {$edge - 2.0 * $s}] [expr {$xt + 1.0}] [expr {$yv + 1.0 * $s}]
    pad via5 $xt $yv 1.0
    pad via4 $xt $yv $via
    foreach net [list $bot $top] xs [list $xb $xt] {
        set key [list $ch $part $net]
        set yt [dict get $tracks $key]
        paint_box metal4 [expr {$xs - $wire4 / 2}] [expr {min($yv, $yt) - $via / 2}] [expr {$xs + $wire4 / 2}] [expr {max($yv, $yt) + $via / 2}]
        pad via3 $xs $yt $via
        widen $key $xs
        if {[blocked $xs $yv $yt $net]} { error "$dev: the stub of $net meets another Metal4 line" }
        lappend stubs [list $xs $yv $yt $net]
    }
}

#-------------------------------------------------------------------------------
# spines: one Metal4 line a net that is in several channels or is a port
#-------------------------------------------------------------------------------
set chans {}
dict for {key yt} $tracks {
    lassign $key c part net
    if {$part ne "shield"} { dict lappend chans $net $c }
}
# a net whose channels lie within jump_reach of each other joins its tracks by a Metal4 jumper
# over the rows between them; any other net, and every port, has a spine
set need {}
foreach net [lsort [dict keys $chans]] {
    set cs [lsort -integer -unique [dict get $chans $net]]
    if {$net in $ports || [lindex $cs end] - [lindex $cs 0] > $jump_reach} { lappend need $net }
}
set order {}
foreach net [concat $spine_first $need] {
    if {$net in $need && $net ni $order} { lappend order $net }
}
set spine {}
set sx [expr {$xmax + 2.0}]
set wide 0
foreach net $order {
    if {$net in $sparse || $wide} { set sx [expr {$sx + $sparse_gap}] }
    set wide [expr {$net in $sparse}]
    dict set spine $net $sx
    set sx [expr {$sx + $pitch4}]
}
set spine_lo {}
set spine_hi {}
proc reach {net y} {
    global spine_lo spine_hi
    if {![dict exists $spine_lo $net] || $y < [dict get $spine_lo $net]} { dict set spine_lo $net $y }
    if {![dict exists $spine_hi $net] || $y > [dict get $spine_hi $net]} { dict set spine_hi $net $y }
}
proc track {a b yt} {
    global via wire3
    # at least the least Metal3 area
    if {$b - $a < 0.3} { set b [expr {$a + 0.3}] }
    paint_box metal3 [expr {$a - $via / 2}] [expr {$yt - $wire3 / 2}] [expr {$b + $via / 2}] [expr {$yt + $wire3 / 2}]
}

# tracks of nets with a spine run to it; the tracks of any other net join at a jumper where
# they need the least lengthening
set local {}
dict for {c order} $track_order {
    foreach entry $order {
        lassign $entry key net
        if {[lindex $key 1] eq "shield" || ![dict exists $span $key]} { continue }
        lassign [dict get $span $key] a b
        set yt [dict get $tracks $key]
        if {[dict exists $spine $net]} {
            set b [dict get $spine $net]
            pad via3 $b $yt $via
            reach $net $yt
        } else {
            dict lappend local $net [list $a $b $yt]
        }
        track $a $b $yt
    }
}
dict for {net parts} $local {
    if {[llength $parts] < 2} { continue }
    set a [tcl::mathfunc::min {*}[lmap p $parts {lindex $p 0}]]
    set b [tcl::mathfunc::max {*}[lmap p $parts {lindex $p 1}]]
    set ys [lmap p $parts {lindex $p 2}]
    set ylo [tcl::mathfunc::min {*}$ys]
    set yhi [tcl::mathfunc::max {*}$ys]
    # where the tracks need the least lengthening, moved aside past any other vertical line
    set best {}
    foreach p $parts {
        foreach xc [lrange $p 0 1] {
            set cost 0.0
            foreach q $parts {
                lassign $q qa qb
                set cost [expr {$cost + max(0.0, $qa - $xc) + max(0.0, $xc - $qb)}]
            }
            if {$best eq "" || $cost < [lindex $best 1]} { set best [list $xc $cost] }
        }
    }
    set x0 [lindex $best 0]
    set xj $x0
    for {set k 1} {[blocked $xj $ylo $yhi $net]} {incr k} {
        set xj [expr {$x0 + ($k % 2 ? 1 : -1) * (($k + 1) / 2) * $pitch4}]
    }
    foreach p $parts {
        lassign $p pa pb yt
        track [expr {min($pa, $xj)}] [expr {max($pb, $xj)}] $yt
        pad via3 $xj $yt $via
    }
    paint_box metal4 [expr {$xj - $wire4 / 2}] [expr {$ylo - $via / 2}] [expr {$xj + $wire4 / 2}] [expr {$yhi + $via / 2}]
    lappend stubs [list $xj $ylo $yhi $net]
}

dict for {c order} $track_order {
    # shields: over the span of the guarded tracks beside them, then on to the vssa spine
    set prev {}
    foreach entry $order {
        lassign $entry key net
        if {[lindex $key 1] ne "shield"} { continue }
        set i [lsearch -exact $order $entry]
        set a {}
        set b {}
        foreach j [list [expr {$i - 1}] [expr {$i + 1}]] {
            set nb [lindex $order $j 0]
            if {$nb eq "" || [lindex $nb 1] eq "shield" || ![dict exists $span $nb]} { continue }
            lassign [dict get $span $nb] na nbx
            set a [expr {$a eq "" ? $na : min($a, $na)}]
            set b [expr {$b eq "" ? $nbx : max($b, $nbx)}]
        }
        if {$a eq ""} { continue }
        set yt [dict get $tracks $key]
        set xs [dict get $spine vssa]
        track [expr {$a - 1.0}] $xs $yt
        pad via3 $xs $yt $via
        reach vssa $yt
    }
}

dict for {net x} $spine {
    set lo [dict get $spine_lo $net]
    set hi [expr {max([dict get $spine_hi $net], $lo + 1.0)}]
    paint_box metal4 [expr {$x - $wire4 / 2}] [expr {$lo - $via / 2}] [expr {$x + $wire4 / 2}] [expr {$hi + $via / 2}]
}

#-------------------------------------------------------------------------------
# ports, labelled on the Metal4 spines
#-------------------------------------------------------------------------------
set n 1
foreach net $ports {
    set x [dict get $spine $net]
    set lo [dict get $spine_lo $net]
    box [r2 [expr {$x - 0.1}]]um [r2 [expr {$lo - 0.1}]]um [r2 [expr {$x + 0.1}]]um [r2 [expr {$lo + 0.1}]]um
    label $net c metal4
    port make $n
    incr n
}

select top cell
puts "etal_cmp: [expr {$count}] units, bbox [box values]"
save etal_cmp
gds write etal_cmp_raw.gds
quit -noprompt
