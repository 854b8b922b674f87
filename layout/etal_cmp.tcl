#-------------------------------------------------------------------------------
# etal_cmp.tcl   ETAL comparator layout, Magic device generators
#-------------------------------------------------------------------------------
# Run in build/layout/etal_cmp (make layout); writes etal_cmp_raw.gds for layout/gds_fixup.py.
# Units carry no guard ring of their own: each segment of a row sits in one painted tap ring
# (P+ on vssa for NMOS and resistors, N+ in an NWell on vdda for PMOS). Rows are centred on the
# signal axis x = 0. Drains and sources drop on Metal2 to the channel under their row, gates
# rise to the channel above; a channel holds one Metal3 track a net and side. A net that stays
# in one channel joins its two sides there with a short Metal4 jumper; any other net has a
# Metal4 spine right of the rows. Capacitors lie over the rows (Metal5 and TopMetal1, above
# every wire) and reach one channel each through Metal4 stubs.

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

# load resistors: R_L 10 x 40 um, R_2 24 x 40 um of rppd 0.5 um wide
set rl_w 0.5 ; set rl_l 40.0 ; set rl_n 10    ;# XRL: 400 um
set r2_w 0.5 ; set r2_l 40.0 ; set r2_n 24    ;# XR2: 960 um
lappend rows [list [list r [list \
    [list 0 [chain XRL $rl_w $rl_l $rl_n o1 o2]] \
    [list 1 [chain XR2 $r2_w $r2_l $r2_n d2 x]]]]]

# NMOS input pair: 10 fingers a side in checkerboard over two rows, dummies at the ends
set u_pair_n {20 1}                          ;# fingers of XMN1/XMN2 w=200u l=1u ng=10
set na [mos XMN1 n $u_pair_n f1 inp tn]
set nb [mos XMN2 n $u_pair_n f2 inn tn]
set nd [mos DUMN n $u_pair_n vssa vssa vssa]
foreach r [checker $na $nb $nd 10] { lappend rows [list [list n [list [list 0 $r]]]] }

# NMOS bias mirror from vbn, NMOS cascode bias diode
set u_nb {5 2}                               ;# XMNB, halves of XMN10
lappend rows [list [list n [list \
    [list 0 [list [mos XMN0 n {4 2} tn vbn vssa] [mos XMN10 n $u_nb s2 vbn vssa] \
                  [mos XMNB n $u_nb vbn vbn vssa] [mos XMN10 n $u_nb s2 vbn vssa] \
                  [mos XMN0 n {4 2} tn vbn vssa]]] \
    [list 1 [list [mos XMNP n {2 2} vcp vbn vssa]]] \
    [list 1 [list [mos XMNC n {1 8} vcn vcn vssa]]]]]]

# NMOS mirror (dummy, A B B A, dummy), cascodes, gain-stage mirror, stage 3, output
set u_mir  {2 2}                             ;# halves of XMN3/XMN4 w=4u l=2u
set u_casn {2.5 0.5}                         ;# halves of XMN5/XMN6 w=5u l=0.5u
set u_m7   {1.5 1}                           ;# halves of XMN7/XMN8 w=3u l=1u
set m3 [mos XMN3 n $u_mir g1 o1 vssa]
set m4 [mos XMN4 n $u_mir g2 o1 vssa]
set md [mos DUMN n $u_mir vssa vssa vssa]
set c5 [mos XMN5 n $u_casn o1 vcn g1]
set c6 [mos XMN6 n $u_casn o2 vcn g2]
set n7 [mos XMN7 n $u_m7 d2 d2 vssa]
set n8 [mos XMN8 n $u_m7 x  d2 vssa]
lappend rows [list [list n [list \
    [list 0 [list $md $m3 $m4 $m4 $m3 $md]] \
    [list 1 [list $c5 $c6 $c6 $c5]] \
    [list 1 [list $n7 $n8 $n8 $n7]] \
    [list 1 [list [mos XMN9 n {5 1} y x vssa] [mos XMN11 n {1 0.45} out y s2]]]]]]

# PMOS input pair: 10 fingers a side in checkerboard over two rows, dummies at the ends
set u_pair_p {10 1}                          ;# fingers of XMP1/XMP2 w=100u l=1u ng=10
set pa [mos XMP1 p $u_pair_p g1 inp tp]
set pb [mos XMP2 p $u_pair_p g2 inn tp]
set pd [mos DUMP p $u_pair_p vdda vdda vdda]
foreach r [checker $pa $pb $pd 10] { lappend rows [list [list p [list [list 0 $r]]]] }

# PMOS summing-stage sources (dummy, A B B A, dummy) with the ib diode and the pair's tail
set u_src {10 2}                             ;# halves of XMP3/XMP4 w=20u l=2u, XMPB, XMP0
set s3 [mos XMP3 p $u_src f1 ib vdda]
set s4 [mos XMP4 p $u_src f2 ib vdda]
set sd [mos DUMP p $u_src vdda vdda vdda]
lappend rows [list [list p [list \
    [list 0 [list $sd $s3 $s4 $s4 $s3 $sd]] \
    [list 1 [list [mos XMP0 p $u_src tp ib vdda] [mos XMPB p $u_src ib ib vdda] \
                  [mos XMP0 p $u_src tp ib vdda]]]]]]

# PMOS cascodes, gain-stage pair and tail, bias sources, stage-3 load, output
set u_casp {5 0.5}                           ;# halves of XMP5/XMP6 w=10u l=0.5u
set u_p8   {2 1}                             ;# halves of XMP8/XMP9 w=4u l=1u
set k5 [mos XMP5 p $u_casp o1 vcp f1]
set k6 [mos XMP6 p $u_casp o2 vcp f2]
set q8 [mos XMP8 p $u_p8 d2 o2 t2]
set q9 [mos XMP9 p $u_p8 x  o1 t2]
lappend rows [list [list p [list \
    [list 0 [list $k5 $k6 $k6 $k5]] \
    [list 1 [list [mos XMP7 p {6 2} t2 ib vdda] $q8 $q9 $q9 $q8 [mos XMP7 p {6 2} t2 ib vdda]]] \
    [list 1 [list [mos XMPP p {1 6} vcp vcp vdda]]]]]]
lappend rows [list [list p [list \
    [list 0 [list [mos XMPN p {10 2} vbn ib vdda] [mos XMPC p {4 2} vcn ib vdda]]] \
    [list 1 [list [mos XMP10 p {10 2} y ib vdda] [mos XMP11 p {10 2} s1 ib vdda] \
                  [mos XMP11 p {10 2} s1 ib vdda]]] \
    [list 1 [list [mos XMP12 p {2 0.4} out y s1]]]]]]

# capacitors over the rows: {device side top bottom centre-x channel}; the capacitor lies
# just under its channel and rises to it, its stubs at -3 um (bottom plate) and +3 um (top)
# from its centre, or the other way round when the side is negative
set caps {
    {XCDP 25 vcp vdda 0 3}
    {XCDN 25 vcn vssa 0 1}
}

set ports {vdda vssa inp inn out ib}

# nets with a vssa shield track on each side wherever they run in a channel
set guarded {}

# spines: these first, in this order, the rest sorted
set spine_first {ib vdda vbn}

#-------------------------------------------------------------------------------
# geometry
#-------------------------------------------------------------------------------
set wire2    0.2    ;# Metal2 drop width
set wire3    0.3    ;# Metal3 track width
set wire4    0.3    ;# Metal4 spine width
set via      0.3    ;# via1 to via3 pad
set pitch3   0.7    ;# track pitch
set pitch4   0.8    ;# spine pitch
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
        paint_box $c [expr {$a + 0.07}] [expr {$b + 0.07}] [expr {$e - 0.07}] [expr {$f - 0.07}]
        paint_box metal1 $a $b $e $f
    }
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
        n { magic::gencell sg13g2::sg13_hv_nmos $inst w $w l $l nf 1 guard 0 topc 1 botc 1 viagate 0 }
        p { magic::gencell sg13g2::sg13_hv_pmos $inst w $w l $l nf 1 guard 0 topc 1 botc 1 viagate 0 }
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

proc seg_inner_width {seg} {
    global ugap rgap
    lassign $seg kind groups
    set gap [expr {$kind eq "r" ? $rgap : $ugap}]
    set x 0.0
    set first 1
    foreach group $groups {
        if {!$first} { set x [expr {$x + [lindex $group 0] + $gap}] }
        set n 0
        foreach u [lindex $group 1] {
            lassign $u dev type w l
            if {$n > 0} { set x [expr {$x + $gap}] }
            set x [expr {$x + [lindex [probe $type $w $l] 0]}]
            incr n
        }
        set first 0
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

# capacitors that reach channel c, and their nets
proc cap_nets {c} {
    global caps
    set nets {}
    foreach cap $caps {
        lassign $cap dev side top bot cx ch
        if {$ch == $c} { lappend nets $top $bot }
    }
    return [lsort -unique $nets]
}

# the tracks of channel c, bottom to top: {key net} with key {c up|down net} or {c shield k};
# guarded nets gather at the middle, each between two vssa shields
proc channel_order {c} {
    global rows guarded
    set up {}
    set down {}
    if {$c > 0} { set up [lindex [row_nets [lindex $rows [expr {$c - 1}]]] 1] }
    set up [lsort -unique [concat $up [cap_nets $c]]]
    if {$c < [llength $rows]} { set down [lindex [row_nets [lindex $rows $c]] 0] }
    set out {}
    set k 0
    set shield_last 0
    foreach part {up down} nets [list $up $down] {
        set plain {}
        set held {}
        foreach net $nets {
            if {$net in $guarded} { lappend held $net } else { lappend plain $net }
        }
        if {$part eq "down"} {
            foreach net $held {
                if {!$shield_last} { lappend out [list [list $c shield [incr k]] vssa] }
                lappend out [list [list $c down $net] $net]
                set shield_last 0
            }
            if {[llength $held]} { lappend out [list [list $c shield [incr k]] vssa] }
            foreach net $plain { lappend out [list [list $c down $net] $net] }
        } else {
            foreach net $plain { lappend out [list [list $c up $net] $net] }
            foreach net $held {
                lappend out [list [list $c shield [incr k]] vssa]
                lappend out [list [list $c up $net] $net]
            }
            if {[llength $held]} {
                lappend out [list [list $c shield [incr k]] vssa]
                set shield_last 1
            }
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
    set order [channel_order $r]
    dict set track_order $r $order
    foreach entry $order {
        dict set tracks [lindex $entry 0] $ty
        set ty [expr {$ty + $pitch3}]
    }
    set chan_lo($r) [expr {$rowtop + $trackgap}]
    if {$r == $nrows} { set toptrack $ty ; break }
    set row [lindex $rows $r]
    set base [expr {$ty - $pitch3 + $trackgap}]
    set x [expr {-[row_width $row] / 2.0}]
    set top $base
    foreach seg $row {
        lassign $seg kind groups
        set margin [seg_margin $kind]
        set gap [expr {$kind eq "r" ? $rgap : $ugap}]
        set sx0 [expr {$x + $margin}]
        set y0 [expr {$base + $margin}]
        set x $sx0
        set utop $y0
        set first 1
        foreach group $groups {
            if {!$first} { set x [expr {$x + [lindex $group 0] + $gap}] }
            set first 0
            set prev {}
            set n 0
            set nunits [llength [lindex $group 1]]
            foreach u [lindex $group 1] {
                lassign $u dev type w l d g s
                if {$n > 0} { set x [expr {$x + $gap}] }
                incr n
                lassign [probe $type $w $l] uw uh ox oy pterms
                set inst [format "u%03d" $count]
                incr count
                box [r2 [expr {$x - $ox}]]um [r2 [expr {$y0 - $oy}]]um [r2 [expr {$x - $ox}]]um [r2 [expr {$y0 - $oy}]]um
                set at {}
                foreach {t rel} $pterms {
                    dict set at $t [list [expr {$x + [lindex $rel 0]}] [expr {$y0 + [lindex $rel 1]}]]
                }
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
                    magic::gencell $gen $inst w $w l $l nf 1 guard 0 topc 1 botc 1 viagate 0
                    lassign [dict get $at D] dx dy
                    lassign [dict get $at S] sx sy
                    lassign [dict get $at G] gx gy
                    # gate contact: the generator leaves it on Metal1 only, and too small
                    # below a length of 0.8 um: both contacts then grow outwards, and the via
                    # moves up clear of the drain and source Metal2
                    if {$l < 0.8} {
                        set yb [expr {$y0 + 0.15}]
                        paint_box metal1 [expr {$gx - 0.23}] [expr {$gy - 0.08}] [expr {$gx + 0.23}] [expr {$gy + 0.35}]
                        paint_box metal1 [expr {$gx - 0.23}] [expr {$yb - 0.3}] [expr {$gx + 0.23}] [expr {$yb + 0.08}]
                        set gy [expr {$gy + 0.2}]
                    }
                    paint_box via1 [expr {$gx - 0.15}] [expr {$gy - 0.105}] [expr {$gx + 0.15}] [expr {$gy + 0.105}]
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

#-------------------------------------------------------------------------------
# capacitors: each under its channel, its plates reaching the channel through Metal4 stubs
#-------------------------------------------------------------------------------
# the bottom plate by a Metal5 tab and via4, the top plate by a TopMetal1 tab over a via5
# and via4 stack clear of the bottom plate
set stubs {}
foreach cap $caps {
    lassign $cap dev side top bot cx ch
    set inst [string tolower $dev]
    set plate [expr {$side + 1.2}]
    set ytop [expr {$chan_lo($ch) - 2.2}]
    set x1 [expr {$cx - $plate / 2.0}]
    set y1 [expr {$ytop - $plate}]
    box [r2 $x1]um [r2 $y1]um [r2 $x1]um [r2 $y1]um
    magic::gencell sg13g2::cap_cmim $inst w $side l $side wmax 100 lmax 100 guard 0
    set dir [expr {$cx < 0 ? -1.0 : 1.0}]
    set xb [expr {$cx - 3.0 * $dir}]
    set xt [expr {$cx + 3.0 * $dir}]
    set yv [expr {$ytop + 1.2}]
    paint_box metal5 [expr {$xb - 0.5}] [expr {$ytop - 0.5}] [expr {$xb + 0.5}] [expr {$yv + 0.5}]
    pad via4 $xb $yv $via
    paint_box metal6 [expr {$xt - 1.0}] [expr {$ytop - 2.0}] [expr {$xt + 1.0}] [expr {$yv + 1.0}]
    pad via5 $xt $yv 1.0
    pad via4 $xt $yv $via
    foreach net [list $bot $top] xs [list $xb $xt] {
        set key [list $ch up $net]
        set yt [dict get $tracks $key]
        paint_box metal4 [expr {$xs - $wire4 / 2}] [expr {$yv - $via / 2}] [expr {$xs + $wire4 / 2}] [expr {$yt + $via / 2}]
        pad via3 $xs $yt $via
        widen $key $xs
        lappend stubs [list $xs $yv $yt]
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
set order $spine_first
foreach net [lsort [dict keys $chans]] {
    set nc [llength [lsort -unique [dict get $chans $net]]]
    if {$net ni $order && ($nc > 1 || $net in $ports)} { lappend order $net }
}
set spine {}
set sx [expr {$xmax + 2.0}]
foreach net $order {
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
    paint_box metal3 [expr {$a - $via / 2}] [expr {$yt - $wire3 / 2}] [expr {$b + $via / 2}] [expr {$yt + $wire3 / 2}]
}

# tracks of nets with a spine run to it; a net in one channel joins its two sides by a Metal4
# jumper at the end of its tracks farther from the axis
dict for {c order} $track_order {
    set local {}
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
    dict for {net parts} $local {
        if {[llength $parts] < 2} { continue }
        set a [tcl::mathfunc::min {*}[lmap p $parts {lindex $p 0}]]
        set b [tcl::mathfunc::max {*}[lmap p $parts {lindex $p 1}]]
        set xj [expr {abs($a) > abs($b) ? $a : $b}]
        set ys [lmap p $parts {lindex $p 2}]
        foreach p $parts {
            lassign $p pa pb yt
            track [expr {min($pa, $xj)}] [expr {max($pb, $xj)}] $yt
            pad via3 $xj $yt $via
        }
        paint_box metal4 [expr {$xj - $wire4 / 2}] [expr {[tcl::mathfunc::min {*}$ys] - $via / 2}] \
                         [expr {$xj + $wire4 / 2}] [expr {[tcl::mathfunc::max {*}$ys] + $via / 2}]
        lappend stubs [list $xj [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]]
    }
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

# no two vertical Metal4 lines of the rows' area may meet
foreach m $stubs {
    foreach k $stubs {
        if {$m eq $k} { continue }
        lassign $m xa a1 a2
        lassign $k xb b1 b2
        if {abs($xa - $xb) < $via + 0.3 && min($a1, $a2) < max($b1, $b2) + $via && min($b1, $b2) < max($a1, $a2) + $via} {
            error "Metal4 lines meet at x = $xa and $xb"
        }
    }
}

dict for {net x} $spine {
    set lo [dict get $spine_lo $net]
    set hi [dict get $spine_hi $net]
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
