#-------------------------------------------------------------------------------
# etal_buf.tcl   ETAL input buffer layout, Magic device generators
#-------------------------------------------------------------------------------
# Run in build/layout/etal_buf (make layout); writes etal_buf_raw.gds for layout/gds_fixup.py.
# Each transistor is a set of single-finger units, each in the generator's guard ring; units
# of one well abut so that their rings merge. Drains and sources drop on Metal2 to the channel
# under their row, gates rise to the channel above; a channel holds one Metal3 track a net,
# and a Metal4 spine a net, right of the rows, joins the channels.

# a row is {kind {group ...}}, a group {gap {unit ...}}, a unit {device type w l d g s b}
# (type n: sg13_hv_nmos, p: sg13_hv_pmos, r: rppd with d g its upper and lower end)
proc rep {n unit} {
    set out {}
    for {set i 0} {$i < $n} {incr i} { lappend out $unit }
    return $out
}
proc mos {dev type size d g s b} {
    return [list $dev $type [lindex $size 0] [lindex $size 1] $d $g $s $b]
}
# series segments of one rppd unit, joined at alternate ends
proc chain {dev w l n from to} {
    set out {}
    set prev $from
    for {set k 1} {$k <= $n} {incr k} {
        set next [expr {$k == $n ? $to : "${dev}_$k"}]
        if {$k % 2} {
            lappend out [list $dev r $w $l $next $prev - vssa]
        } else {
            lappend out [list $dev r $w $l $prev $next - vssa]
        }
        set prev $next
    }
    return $out
}

#-------------------------------------------------------------------------------
# rows, bottom to top
#-------------------------------------------------------------------------------
set rows {}

# resistors; an even count of segments keeps both ends of a chain on the lower channel
set rp_w 0.5 ; set rp_l 23.75 ; set rp_n 8   ;# XRP, XRN: 190 um of rppd, 0.5 um wide
set rz_w 1.0 ; set rz_l 13.0  ; set rz_n 2   ;# XRZ: 26 um, 1 um wide (6.7 kOhm)
set rc_w 0.5 ; set rc_l 26.0  ; set rc_n 6   ;# XRCN: 156 um, 0.5 um wide (80 kOhm)
set rs_w 2.0 ; set rs_l 25.0  ; set rs_n 4   ;# XRN3, XRN4: 100 um, 2 um wide (13 kOhm)
# sink degeneration, matched: segments of XRN3 (A) and XRN4 (B) as A B B A A B B A
set r3 [chain XRN3 $rs_w $rs_l $rs_n sn3 vssa]
set r4 [chain XRN4 $rs_w $rs_l $rs_n sn4 vssa]
set rs [list [lindex $r3 0] [lindex $r4 0] [lindex $r4 1] [lindex $r3 1] \
            [lindex $r3 2] [lindex $r4 2] [lindex $r4 3] [lindex $r3 3]]
lappend rows [list r [list \
    [list 0 [chain XRP $rp_w $rp_l $rp_n vdda xp]] \
    [list 3 [chain XRN $rp_w $rp_l $rp_n xn vssa]] \
    [list 3 [chain XRZ $rz_w $rz_l $rz_n o1 oz]] \
    [list 3 [chain XRCN $rc_w $rc_l $rc_n scn vssa]] \
    [list 3 $rs]]]

# NMOS input pair: dummy, A B B A, dummy
set u_pair_n {5 20}                          ;# halves of XMN1/XMN2 w=10u l=20u
set na [mos XMN1 n $u_pair_n fpr inp  ntail vssa]
set nb [mos XMN2 n $u_pair_n fpl inn  ntail vssa]
set nd [mos DUMN n $u_pair_n vssa vssa vssa vssa]
lappend rows [list n [list [list 0 [list $nd $na $nb $nb $na $nd]]]]

# NMOS current switch and its replica interdigitated, cascodes, cascode bias
set u_sw_n  {10 20}                          ;# XMSN, XMRN w=20u l=20u ng=2
set u_cas_n {4 1}                            ;# XMNC3/4 w=8u l=1u ng=2
set u_cnb   {1 8}                            ;# XMCNB
set sw [mos XMSN  n $u_sw_n  psx vrefn ntail vssa]
set rn [mos XMRN  n $u_sw_n  vrefn vrefn xn  vssa]
set c3 [mos XMNC3 n $u_cas_n d1  vcn  fnl  vssa]
set c4 [mos XMNC4 n $u_cas_n o1  vcn  fnr  vssa]
lappend rows [list n [list \
    [list 0 [list $sw $rn $rn $sw]] \
    [list 1 [list $c3 $c4 $c4 $c3]] \
    [list 1 [list [mos XMCNB n $u_cnb vcn vcn scn vssa]]]]]

# NMOS 1:3 mirror (3 1 1 3 half units), limiter stack, bias diode and tail
set u_unit_n {16 2}                          ;# half of the w=32u l=2u NMOS unit
set m3 [mos XMNM3 n $u_unit_n ntail nsw vssa vssa]
set m1 [mos XMNM1 n $u_unit_n nsw   nsw vssa vssa]
lappend rows [list n [list \
    [list 0 [concat [rep 3 $m3] [rep 2 $m1] [rep 3 $m3]]] \
    [list 0 [concat [rep 2 [mos XMLN  n $u_unit_n nsx vln nsw vssa]] \
                    [rep 2 [mos XMLN2 n $u_unit_n vln vln vlm vssa]] \
                    [rep 2 [mos XMLN1 n $u_unit_n vlm vlm vssa vssa]]]] \
    [list 0 [concat [rep 2 [mos XMNB n $u_unit_n nb    nb vssa vssa]] \
                    [rep 2 [mos XMNT n $u_unit_n ntail nb vssa vssa]]]]]]

# NMOS output sink and bias sinks
set u_lps {20.8 2}                           ;# halves of XMLPS w=41.6u
lappend rows [list n [list \
    [list 0 [rep 12 [mos XMOS n $u_unit_n out nb vssa vssa]]] \
    [list 0 [concat [rep 2 [mos XMRPS n $u_unit_n vrefp nb vssa vssa]] \
                    [rep 2 [mos XMCPS n $u_unit_n vcp   nb vssa vssa]] \
                    [rep 2 [mos XMTBS n $u_unit_n pbt   nb vssa vssa]]]] \
    [list 1 [rep 2 [mos XMLPS n $u_lps vlp nb vssa vssa]]]]]

# NMOS folded-cascode sinks: dummy, A B B A A B B A, dummy; sources apart to XRN3 and XRN4
set u_sink_n {8 4}                           ;# quarters of XMN3/XMN4 w=32u l=4u
set s3 [mos XMN3 n $u_sink_n fnl d1 sn3 vssa]
set s4 [mos XMN4 n $u_sink_n fnr d1 sn4 vssa]
set sd [mos DUMN n $u_sink_n vssa vssa vssa vssa]
lappend rows [list n [list [list 0 [list $sd $s3 $s4 $s4 $s3 $s3 $s4 $s4 $s3 $sd]]]]

# PMOS input pair (dummy, A B B A, dummy) in a well on ptail
set u_pair_p {10 8}                          ;# fingers of XMP1/XMP2, XMSP, XMRP
set pa [mos XMP1 p $u_pair_p fnr inp  ptail ptail]
set pb [mos XMP2 p $u_pair_p fnl inn  ptail ptail]
set pd [mos DUMP p $u_pair_p ptail ptail ptail ptail]
lappend rows [list p [list [list 0 [list $pd $pa $pb $pb $pa $pd]]]]

# PMOS top sources, A B B A six times, between the two fingers of their gate bias XMTB
set u_top_p  {10 4}                          ;# fingers of XMP3/XMP4 w=120u l=4u, XMTB
set t3 [mos XMP3 p $u_top_p fpl pbt vdda vdda]
set t4 [mos XMP4 p $u_top_p fpr pbt vdda vdda]
set tb [mos XMTB p $u_top_p pbt pbt vdda vdda]
lappend rows [list p [list [list 0 [concat [list $tb] {*}[rep 6 [list $t3 $t4 $t4 $t3]] [list $tb]]]]]

# PMOS current switch (wells on ptail) and its replica (wells on xp), interdigitated
set sp [mos XMSP p $u_pair_p nsx   vrefp ptail ptail]
set rp [mos XMRP p $u_pair_p vrefp vrefp xp    xp]
lappend rows [list p [list \
    [list 0 [list $sp]] [list 4 [list $rp $rp]] [list 4 [list $sp $sp]] \
    [list 4 [list $rp $rp]] [list 4 [list $sp]]]]

# PMOS 1:3 mirror (3 1 1 3 half units), limiter stack, bias mirror and tail
set u_unit_p {20 2}                          ;# half of the w=40u l=2u PMOS unit
set q3 [mos XMPM3 p $u_unit_p ptail psw vdda vdda]
set q1 [mos XMPM1 p $u_unit_p psw   psw vdda vdda]
lappend rows [list p [list \
    [list 0 [concat [rep 3 $q3] [rep 2 $q1] [rep 3 $q3]]] \
    [list 0 [concat [rep 2 [mos XMLP  p $u_unit_p psx vlp psw vdda]] \
                    [rep 2 [mos XMLP2 p $u_unit_p vlp vlp vlq vdda]] \
                    [rep 2 [mos XMLP1 p $u_unit_p vlq vlq vdda vdda]]]] \
    [list 0 [concat [rep 4 [mos XMB  p $u_unit_p ib    ib vdda vdda]] \
                    [rep 2 [mos XMB1 p $u_unit_p nb    ib vdda vdda]] \
                    [rep 2 [mos XMPT p $u_unit_p ptail ib vdda vdda]]]]]]

# PMOS bias sources, cascodes, output device, cascode bias
set u_lns   {26 2}                           ;# halves of XMLNS w=52u
set u_cas_p {5 1}                            ;# fingers of XMPC3/4 w=10u, XMO w=25u
set u_cpb   {1 5}                            ;# XMCPB
set k3 [mos XMPC3 p $u_cas_p d1 vcp fpl vdda]
set k4 [mos XMPC4 p $u_cas_p o1 vcp fpr vdda]
lappend rows [list p [list \
    [list 0 [concat [rep 2 [mos XMRNS p $u_unit_p vrefn ib vdda vdda]] \
                    [rep 2 [mos XMCNS p $u_unit_p vcn   ib vdda vdda]]]] \
    [list 1 [rep 2 [mos XMLNS p $u_lns vln ib vdda vdda]]] \
    [list 1 [concat [list $k3 $k4 $k4 $k3] [rep 5 [mos XMO p $u_cas_p out o1 vdda vdda]]]] \
    [list 1 [list [mos XMCPB p $u_cpb vcp vcp vdda vdda]]]]]

# Miller capacitor, above the rows
set cc_side 60.5                             ;# XCC: 5.5 pF of cap_cmim

# ib's spine leftmost, with a vdda spine beside it over its whole length as a shield
set spine_first {ib vdda}

set ports {vdda vssa inp inn out ib}

#-------------------------------------------------------------------------------
# geometry
#-------------------------------------------------------------------------------
set wire2   0.2     ;# Metal2 drop width
set wire3   0.3     ;# Metal3 track width
set wire4   0.3     ;# Metal4 spine width
set via     0.3     ;# via1 to via3 pad
set pitch3  0.7     ;# track pitch
set pitch4  0.8     ;# spine pitch
set rowgap  1.2     ;# row edge to first track
set wellgap 4.0     ;# between wells of different nets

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

# nets that leave each row downwards (drain, source, tie) and upwards (gate)
proc row_nets {row} {
    set down {}
    set up {}
    foreach group [lindex $row 1] {
        foreach u [lindex $group 1] {
            lassign $u dev type w l d g s b
            if {$type eq "r"} {
                lappend up $d
                foreach n [list $g $b] { lappend down $n }
            } else {
                foreach n [list $d $s $b] { lappend down $n }
                lappend up $g
            }
        }
    }
    return [list [lsort -unique $down] [lsort -unique $up]]
}

load etal_buf
select top cell
snap internal

#-------------------------------------------------------------------------------
# placement
#-------------------------------------------------------------------------------
# channel c lies under row c: its lower tracks take row c-1's gates, its upper
# tracks row c's drains, sources and ties
set terms  {}
set tracks {}
set rowtop 0.0
set count  0
set xmax   0.0
set nrows  [llength $rows]
for {set r 0} {$r <= $nrows} {incr r} {
    set ty [expr {$rowtop + $rowgap}]
    if {$r > 0} {
        foreach net [lindex [row_nets [lindex $rows [expr {$r - 1}]]] 1] {
            dict set tracks [list $r up $net] $ty
            set ty [expr {$ty + $pitch3}]
        }
        set ty [expr {$ty + 0.6}]
    }
    if {$r == $nrows} { set toptrack $ty ; break }
    set row [lindex $rows $r]
    foreach net [lindex [row_nets $row] 0] {
        dict set tracks [list $r down $net] $ty
        set ty [expr {$ty + $pitch3}]
    }
    set y [expr {$ty + $rowgap + 0.6}]

    set kind [lindex $row 0]
    set x 0.0
    set top $y
    foreach group [lindex $row 1] {
        set gap [lindex $group 0]
        if {$gap > 0 && $x > 0} {
            set x [expr {$x + ($kind eq "p" && $gap > 1 ? $wellgap : $gap)}]
        }
        foreach u [lindex $group 1] {
            lassign $u dev type w l d g s b
            set inst [format "u%03d" $count]
            incr count
            box [r2 $x]um [r2 $y]um [r2 $x]um [r2 $y]um
            if {$type eq "r"} {
                magic::gencell sg13g2::rppd $inst w $w l $l nx 1 bar 0 guard 1
                select cell $inst
                set bb [box values]
                set uw [expr {[lindex $bb 2] - [lindex $bb 0] - 0.92}]
                set uh [expr {[lindex $bb 3] - [lindex $bb 1] - 0.92}]
                set tl {R1 R2 B}
                set nl [list $d $g $b]
            } else {
                set gen [expr {$type eq "n" ? "sg13g2::sg13_hv_nmos" : "sg13g2::sg13_hv_pmos"}]
                magic::gencell $gen $inst w $w l $l nf 1 guard 1 topc 1 botc 1 viagate 0
                set uw [expr {$l + 1.4}]
                set uh [expr {$w + 1.18}]
                set tl {D G S B}
                set nl [list $d $g $s $b]
            }
            foreach t $tl net $nl {
                lassign [label_at $inst/$t] tx ty
                set up [expr {$ty > $y + 0.6 * $uh}]
                if {$t eq "B"} {
                    # resistors: tie at the ring's lower left corner, clear of the lower end
                    if {$type eq "r"} { set tx $x }
                    set dir b
                } elseif {$t in {G R1}} {
                    set dir up
                    if {!$up} { error "$dev $t: terminal not on the upper end" }
                    # gate contact: the generator leaves it on Metal1 only
                    if {$t eq "G"} {
                        paint_box via1 [expr {$tx - 0.15}] [expr {$ty - 0.105}] [expr {$tx + 0.15}] [expr {$ty + 0.105}]
                    }
                } else {
                    set dir down
                    if {$up} { error "$dev $t: terminal on the upper half" }
                }
                lappend terms [list $net $tx $ty $dir $r $y]
            }
            set x [expr {$x + $uw}]
            if {$y + $uh > $top} { set top [expr {$y + $uh}] }
        }
    }
    if {$x > $xmax} { set xmax $x }
    set rowtop $top
}

#-------------------------------------------------------------------------------
# drops: Metal2 from each terminal to its track, via2 on the track
#-------------------------------------------------------------------------------
set span {}
foreach t $terms {
    lassign $t net tx ty dir r y0
    if {$dir eq "up"} {
        set yt [dict get $tracks [list [expr {$r + 1}] up $net]]
        set key [list [expr {$r + 1}] up $net]
        paint_box metal2 [expr {$tx - $wire2 / 2}] $ty [expr {$tx + $wire2 / 2}] $yt
    } else {
        set yt [dict get $tracks [list $r down $net]]
        set key [list $r down $net]
        if {$dir eq "b"} {
            # tie: Metal1 stub from the ring's lower side, via1, then down
            paint_box metal1 [expr {$tx - 0.15}] [expr {$y0 - 0.9}] [expr {$tx + 0.15}] [expr {$y0 + 0.05}]
            set ty [expr {$y0 - 0.7}]
            pad via1 $tx $ty $via
        }
        paint_box metal2 [expr {$tx - $wire2 / 2}] $yt [expr {$tx + $wire2 / 2}] $ty
    }
    pad via2 $tx $yt $via
    if {[dict exists $span $key]} {
        lassign [dict get $span $key] a b
        dict set span $key [list [expr {min($a, $tx)}] [expr {max($b, $tx)}]]
    } else {
        dict set span $key [list $tx $tx]
    }
}

#-------------------------------------------------------------------------------
# spines: one Metal4 line a net that has several tracks, is a port, or reaches XCC
#-------------------------------------------------------------------------------
set count_net {}
dict for {key yt} $tracks { dict incr count_net [lindex $key 2] }
set spine {}
set sx [expr {$xmax + 3.0}]
set rest [lsort [dict keys $count_net]]
foreach net $spine_first { set rest [lsearch -all -inline -not -exact $rest $net] }
foreach net [concat $spine_first $rest] {
    if {[dict get $count_net $net] > 1 || $net in $ports || $net in {out oz}} {
        dict set spine $net $sx
        set sx [expr {$sx + $pitch4}]
    }
}
set spine_lo {}
set spine_hi {}
dict for {key yt} $tracks {
    set net [lindex $key 2]
    lassign [dict get $span $key] a b
    if {[dict exists $spine $net]} {
        set b [dict get $spine $net]
        pad via3 $b $yt $via
        if {![dict exists $spine_lo $net] || $yt < [dict get $spine_lo $net]} { dict set spine_lo $net $yt }
        if {![dict exists $spine_hi $net] || $yt > [dict get $spine_hi $net]} { dict set spine_hi $net $yt }
    }
    paint_box metal3 [expr {$a - $via / 2}] [expr {$yt - $wire3 / 2}] [expr {$b + $via / 2}] [expr {$yt + $wire3 / 2}]
}

#-------------------------------------------------------------------------------
# Miller capacitor above the rows: Metal5 (bottom) plate to out, TopMetal1 to oz
#-------------------------------------------------------------------------------
# The bottom plate's capacitance to the substrate then loads the driven output, not oz.
set capy [expr {$toptrack + 4.0}]
box 0um [r2 $capy]um 0um [r2 $capy]um
magic::gencell sg13g2::cap_cmim ucc w $cc_side l $cc_side wmax 100 lmax 100 guard 0
select cell ucc
set cb [box values]
lassign $cb cx1 cy1 cx2 cy2
set ccx [expr {($cx1 + $cx2) / 2.0}]
set ccy [expr {($cy1 + $cy2) / 2.0}]

set xout [dict get $spine out]
set yout [expr {$cy1 + 3.0}]
paint_box metal5 [expr {$cx2 - 1.0}] [expr {$yout - 0.5}] [expr {$xout + 0.5}] [expr {$yout + 0.5}]
pad via4 $xout $yout $via
dict set spine_hi out $yout

set xoz [dict get $spine oz]
set yoz $ccy
pad via4 $xoz $yoz $via
pad via5 $xoz $yoz 1.0
paint_box metal6 [expr {$ccx - 1.0}] [expr {$yoz - 1.0}] [expr {$xoz + 1.0}] [expr {$yoz + 1.0}]
dict set spine_hi oz $yoz

# the shield covers the spine it guards
lassign $spine_first guarded shield
dict set spine_lo $shield [expr {min([dict get $spine_lo $shield], [dict get $spine_lo $guarded])}]
dict set spine_hi $shield [expr {max([dict get $spine_hi $shield], [dict get $spine_hi $guarded])}]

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
puts "etal_buf: [expr {$count}] units, bbox [box values]"
save etal_buf
gds write etal_buf_raw.gds
quit -noprompt
