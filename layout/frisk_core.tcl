drc off
snap internal
# a stale .mag would be loaded and painted over
file delete -force frisk_core.mag
load frisk_core -silent

# coordinates in um, rounded to the 5 nm grid
proc g {v} { return [expr {round($v * 200.0) / 200.0}] }
proc u {v} { return [expr {round($v * 200.0)}] }
# box values is quiet; it takes internal units of 5 nm
proc r {layer x0 y0 x1 y1} {
    box values [u $x0] [u $y0] [u $x1] [u $y1]
    paint $layer
}

set pitch 0.6     ;# track pitch
array set ty {}
array set tx {}

# a row: devices from x along y, channel above with one track a net;
# every strip and gate goes up on metal1 to its track, metal3 lanes join the channels
proc newrow {name kind x y h nets {gap 1.0}} {
    global rows cur ty pitch
    set cur $name
    dict set rows $name [dict create kind $kind x $x y $y h $h cursor $x]
    set base [expr {$y + $h + $gap}]
    set i 0
    foreach n $nets {
        set ty($name,$n) [expr {$base + $i * $pitch}]
        incr i
    }
    dict set rows $name top [expr {$base + ($i - 1) * $pitch + 0.16}]
}
proc rowget {key {row ""}} {
    global rows cur
    if {$row eq ""} {set row $cur}
    return [dict get $rows $row $key]
}
proc rowhas {key} {
    global rows cur
    return [dict exists $rows $cur $key]
}
proc rowset {key v} {
    global rows cur
    dict set rows $cur $key $v
}
proc cursor {{x ""}} {
    global rows cur
    if {$x ne ""} {dict set rows $cur cursor $x}
    return [dict get $rows $cur cursor]
}
proc skip {dx} { cursor [expr {[cursor] + $dx}] }
proc trk {net {row ""}} {
    global ty cur
    if {$row eq ""} {set row $cur}
    if {![info exists ty($row,$net)]} {error "no track $net in $row"}
    return $ty($row,$net)
}
proc ext {row net x} {
    global tx
    if {[info exists tx($row,$net)]} {
        lassign $tx($row,$net) a b
        set tx($row,$net) [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
    } else {
        set tx($row,$net) [list $x $x]
    }
}

# metal1 from ybot up to the net's track, via1 there
proc stub {net x ybot {row ""}} {
    global cur
    if {$row eq ""} {set row $cur}
    set y [trk $net $row]
    r m1 [expr {$x - 0.115}] $ybot [expr {$x + 0.115}] [expr {$y + 0.16}]
    r m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    r via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    ext $row $net $x
    lappend ::pads($row,$net) $x
}

# a device row: strips and gates alternate, strips has one net more than gates
# flavour: nlvt n plvt p; gates of l >= 0.5 are contacted one by one, shorter ones by a poly bar
proc dev {flav w l strips gates {space 0.6}} {
    global cur
    set kind [rowget kind]
    set diff [expr {$kind eq "n" ? "ndiff" : "pdiff"}]
    set cont [expr {$kind eq "n" ? "ndc" : "pdc"}]
    set fet [dict get {nlvt nfetlvt n nfet plvt pfetlvt p pfet} $flav]
    set n [llength $gates]
    if {[llength $strips] != $n + 1} {error "strips and gates of $strips"}
    set p [expr {0.29 + $l}]
    set len [expr {($n + 1) * 0.29 + $n * $l + ($l >= 0.5 ? 0 : 0.55)}]
    # latch-up: no diffusion far from a tap
    if {[rowhas autotap] && [cursor] + $len - [rowget lasttap] > 13.0} { tap [rowget autotap] }
    set x [cursor]
    set y [rowget y]
    set xe [expr {$x + ($n + 1) * 0.29 + $n * $l}]
    set yt [expr {$y + $w}]
    r $diff $x $y $xe $yt
    set each [expr {$l >= 0.5}]
    if {!$each && [llength [lsort -unique $gates]] > 1} {error "poly bar with two gate nets"}
    for {set i 0} {$i < $n} {incr i} {
        set g0 [expr {$x + 0.29 + $i * $p}]
        set g1 [expr {$g0 + $l}]
        set top [expr {$each ? $yt + 0.53 : $yt + 0.2}]
        r poly $g0 [expr {$y - 0.13}] $g1 $top
        r $fet $g0 $y $g1 $yt
        if {$each} {
            set c [expr {($g0 + $g1) / 2.0}]
            r pc [expr {$c - 0.085}] [expr {$yt + 0.28}] [expr {$c + 0.085}] [expr {$yt + 0.45}]
            r li [expr {$c - 0.085}] [expr {$yt + 0.2}] [expr {$c + 0.085}] [expr {$yt + 0.53}]
            r mcon [expr {$c - 0.085}] [expr {$yt + 0.28}] [expr {$c + 0.085}] [expr {$yt + 0.45}]
            stub [lindex $gates $i] $c [expr {$yt + 0.22}]
        }
    }
    if {!$each} {
        r poly [expr {$x + 0.29}] [expr {$yt + 0.2}] [expr {$xe + 0.55}] [expr {$yt + 0.53}]
        set c [expr {$xe + 0.385}]
        r pc [expr {$c - 0.085}] [expr {$yt + 0.28}] [expr {$c + 0.085}] [expr {$yt + 0.45}]
        r li [expr {$c - 0.085}] [expr {$yt + 0.2}] [expr {$c + 0.085}] [expr {$yt + 0.53}]
        r mcon [expr {$c - 0.085}] [expr {$yt + 0.28}] [expr {$c + 0.085}] [expr {$yt + 0.45}]
        stub [lindex $gates 0] $c [expr {$yt + 0.22}]
        set xe [expr {$xe + 0.55}]
    }
    for {set i 0} {$i <= $n} {incr i} {
        set c [expr {$x + 0.145 + $i * $p}]
        r $cont [expr {$c - 0.085}] [expr {$y + 0.06}] [expr {$c + 0.085}] [expr {$yt - 0.06}]
        r li [expr {$c - 0.085}] [expr {$y - 0.02}] [expr {$c + 0.085}] [expr {$yt + 0.02}]
        r mcon [expr {$c - 0.085}] [expr {$y + 0.06}] [expr {$c + 0.085}] [expr {$yt - 0.06}]
        stub [lindex $strips $i] $c $y
    }
    cursor [expr {$xe + $space}]
}

# a tap column in the row, tied to net
proc tap {net {space 0.6}} {
    set kind [rowget kind]
    set x [cursor]
    set y [rowget y]
    set yt [expr {$y + max([rowget h], 0.6)}]
    r [expr {$kind eq "n" ? "psd" : "nsd"}] $x $y [expr {$x + 0.41}] $yt
    r [expr {$kind eq "n" ? "psc" : "nsc"}] [expr {$x + 0.12}] [expr {$y + 0.12}] [expr {$x + 0.29}] [expr {$yt - 0.12}]
    r li [expr {$x + 0.12}] [expr {$y + 0.04}] [expr {$x + 0.29}] [expr {$yt - 0.04}]
    r mcon [expr {$x + 0.12}] [expr {$y + 0.12}] [expr {$x + 0.29}] [expr {$yt - 0.12}]
    stub $net [expr {$x + 0.205}] $y
    rowset lasttap [expr {$x + 0.41}]
    cursor [expr {$x + 0.41 + $space}]
}

# a guard ring of tap diffusion with li, outer edge x0 y0 x1 y1
proc ring {kind x0 y0 x1 y1} {
    set d [expr {$kind eq "n" ? "nsd" : "psd"}]
    set c [expr {$kind eq "n" ? "nsc" : "psc"}]
    foreach {a b e f} [list $x0 $y0 $x1 [expr {$y0 + 0.41}] $x0 [expr {$y1 - 0.41}] $x1 $y1 \
                          $x0 $y0 [expr {$x0 + 0.41}] $y1 [expr {$x1 - 0.41}] $y0 $x1 $y1] {
        r $d $a $b $e $f
        r li [expr {$a + 0.04}] [expr {$b + 0.04}] [expr {$e - 0.04}] [expr {$f - 0.04}]
    }
    r $c [expr {$x0 + 0.12}] [expr {$y0 + 0.12}] [expr {$x1 - 0.12}] [expr {$y0 + 0.29}]
    r $c [expr {$x0 + 0.12}] [expr {$y1 - 0.29}] [expr {$x1 - 0.12}] [expr {$y1 - 0.12}]
    r $c [expr {$x0 + 0.12}] [expr {$y0 + 0.12}] [expr {$x0 + 0.29}] [expr {$y1 - 0.12}]
    r $c [expr {$x1 - 0.29}] [expr {$y0 + 0.12}] [expr {$x1 - 0.12}] [expr {$y1 - 0.12}]
}
# a ring's left side tied to a track that crosses it; xs is the ring's outer x
proc ringtie {row net xs} {
    set x [expr {$xs + 0.205}]
    set y [trk $net $row]
    r mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    stub $net $x [expr {$y - 0.16}] $row
}

# metal3 lane at x joining a net's tracks in rows
proc lane {net x rowlist {yextra {}}} {
    set ys $yextra
    foreach row $rowlist {
        set y [trk $net $row]
        r via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
        ext $row $net [expr {$x - 0.1}]
        ext $row $net [expr {$x + 0.1}]
        lappend ys $y
    }
    set ys [lsort -real $ys]
    r m3 [expr {$x - 0.2}] [expr {[lindex $ys 0] - 0.2}] [expr {$x + 0.2}] [expr {[lindex $ys end] + 0.2}]
}
# via2 from a metal3 plate or lane at x down to a track
proc drop {net x row} {
    set y [trk $net $row]
    r via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    r m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    ext $row $net [expr {$x - 0.1}]
    ext $row $net [expr {$x + 0.1}]
}
proc via3 {x y} {
    r m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    r via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    r m4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
}
# mim capacitor w x l at x y (capm corner); bottom plate metal3 drawn by the caller
proc mim {x y w l} {
    r mimcap $x $y [expr {$x + $w}] [expr {$y + $l}]
    r mimcc [expr {$x + 0.2}] [expr {$y + 0.2}] [expr {$x + $w - 0.2}] [expr {$y + $l - 0.2}]
    r m4 [expr {$x + 0.195}] [expr {$y + 0.195}] [expr {$x + $w - 0.195}] [expr {$y + $l - 0.195}]
}
proc tracks {} {
    global tx ty pads
    # pads of one net closer than metal1 spacing are bridged
    foreach key [array names pads] {
        set xs [lsort -real $pads($key)]
        set y $ty($key)
        foreach a [lrange $xs 0 end-1] b [lrange $xs 1 end] {
            if {$b - $a < 0.4} { r m1 $a [expr {$y - 0.16}] $b [expr {$y + 0.16}] }
        }
    }
    foreach key [array names tx] {
        lassign $tx($key) a b
        set y $ty($key)
        r m2 [expr {$a - 0.2}] [expr {$y - 0.16}] [expr {$b + 0.2}] [expr {$y + 0.16}]
    }
}
proc pin {name net row} {
    global tx
    set y [trk $net $row]
    set x [expr {[lindex $tx($row,$net) 0] - 0.05}]
    box [g [expr {$x - 0.1}]]um [g [expr {$y - 0.1}]]um [g [expr {$x + 0.1}]]um [g [expr {$y + 0.1}]]um
    label $name c metal2
    port make
}

# lanes, left to right, in the spine between the amplifier and the logic-rail blocks
set spine 74.2
# CMP's lane last, beside the rows, so its tracks stay short
set lanes {VSS VS IREF XIN XOUT IPR IBC VDDL CLK s1 s2 s3 s4 s5 s6 s7 s8 s9 CMP}
foreach n $lanes { set lx($n) [expr {$spine + 0.8 * [lsearch $lanes $n]}] }
set right [expr {$lx(CMP) + 1.2}]

# amplifier
set an_w 15 ;# nmos finger width, mn0 and mn1
set an_l 1
set mn0_nf 18
set mn1_nf 6
set ap_w 10 ;# pmos finger width, mp0 and mp1
set ap_l 0.6
set mp0_nf 6
set mp1_nf 2
set fb_l 15 ;# feedback devices mn2, mp2 at 0.42 um

# a period of the stack: two outer units and 2r inner units around the shared node
proc stack {outer mid out ratio periods} {
    set s {}
    for {set k 0} {$k < $periods} {incr k} {
        lappend s $outer $mid
        for {set j 0} {$j < $ratio} {incr j} { lappend s $out $mid }
    }
    lappend s $outer
    return $s
}
set ring0 0.0
# room above the gates for a tap bar
newrow AN n 2.0 2.0 $an_w {VSS XIN N XOUT VS} 2.0
set s [stack VSS N XOUT [expr {$mn0_nf / $mn1_nf}] [expr {$mn1_nf / 2}]]
set gn [lrepeat [expr {[llength $s] - 1}] XIN]
# dummies at both ends, every terminal on vss
dev nlvt $an_w $an_l [list VSS {*}$s VSS] [list VSS {*}$gn VSS] 1.0
dev n 0.42 $fb_l {VS N} {XOUT}
set an_x1 [expr {[cursor] + 0.6}]

set ap_y [expr {[rowget top AN] + 3.0}]
newrow AP p 4.0 $ap_y $ap_w {IREF XIN P XOUT VS VSS}
set s [stack VS P XOUT [expr {$mp0_nf / $mp1_nf}] [expr {$mp1_nf / 2}]]
set gp [lrepeat [expr {[llength $s] - 1}] XIN]
# dummies apart and on the well: a vs diffusion beside them is forward biased to iref
dev plvt $ap_w $ap_l {IREF IREF} {IREF} 0.3
dev plvt $ap_w $ap_l $s $gp 0.3
dev plvt $ap_w $ap_l {IREF IREF} {IREF} 0.6
# well tap, as the separated row reaches past LU.3
tap IREF 1.6
# standard vt: lvtn kept clear of it
dev p 0.42 $fb_l {VSS P} {XOUT}
set ap_x1 [expr {[cursor] + 0.4}]
# n ring on iref inside the amplifier's own well, p ring on vss around both rows
set apr [list 2.5 [expr {$ap_y - 1.0}] $ap_x1 [expr {[rowget top AP] + 1.0}]]
ring n {*}$apr
ringtie AP IREF 2.5
r nwell 2.0 [expr {$ap_y - 1.5}] [expr {$ap_x1 + 0.5}] [expr {[rowget top AP] + 1.5}]
set amp_top [expr {[rowget top AP] + 2.5}]
set amp_x1 [expr {max($an_x1, $ap_x1 + 1.5)}]
ring p $ring0 0.5 $amp_x1 $amp_top
# tap bar across the ring above the nmos, which are too tall for the ring alone (latch-up)
set tb [expr {2.0 + $an_w + 0.9}]
r psd $ring0 $tb $amp_x1 [expr {$tb + 0.41}]
r psc [expr {$ring0 + 0.12}] [expr {$tb + 0.12}] [expr {$amp_x1 - 0.12}] [expr {$tb + 0.29}]
r li [expr {$ring0 + 0.04}] [expr {$tb + 0.04}] [expr {$amp_x1 - 0.04}] [expr {$tb + 0.37}]
ringtie AN VSS $ring0

# buffer: current-starved chain, nmos then pmos; long devices in groups with taps between
set ml1_nf 24 ;# 0.42/0.15 fingers, stage 1 foot
set ml3_nf 32 ;# stage 3 foot
set ml4_nf 12 ;# 1/0.35 fingers, stage 3 head
set grp 24    ;# fingers a group
proc fingers {a b nf} {
    set s {}
    for {set k 0} {$k < $nf} {incr k} { lappend s [expr {$k % 2 ? $b : $a}] }
    lappend s [expr {$nf % 2 ? $b : $a}]
    return $s
}
proc group {flav w l a b g nf} {
    global grp
    for {set k 0} {$k < $nf} {incr k $grp} {
        set m [expr {min($grp, $nf - $k)}]
        dev $flav $w $l [fingers $a $b $m] [lrepeat $m $g]
    }
}
set bx [expr {$right + 1.0}]
# the switching devices first, by the spine, so that st1, st2, st3 and CLK carry short tracks
newrow BN n $bx 2.0 2 {st1 VSS st2 CLK st3 IBC bpb bnb ft1 ft3}
rowset autotap VSS
tap VSS
dev n 0.42 0.15 {VSS st2} {st1}
dev n 0.42 0.15 {ft3 st3} {st2}
dev n 0.42 0.15 {VSS CLK} {st3}
group nlvt 0.42 0.15 VSS ft3 bnb $ml3_nf
dev nlvt 2 2 {VSS bpb} {IBC}
dev n 0.42 0.15 {VSS bnb VSS bnb VSS} {bnb bnb bnb bnb}
group nlvt 0.42 0.15 VSS ft1 bnb $ml1_nf
tap VSS

set bp_y [expr {[rowget top BN] + 3.0}]
newrow BP p $bx $bp_y 1 {st1 VDDL st2 CLK st3 kp hd2 hd4 bpb bnb}
rowset autotap VDDL
tap VDDL
dev p 0.42 0.35 {hd2 st2} {st1}
dev p 0.42 0.35 {kp st1} {st2}
dev p 0.42 0.35 {VDDL st3} {st2}
dev p 1 0.35 {hd4 CLK} {st3}
dev p 1 0.35 {VDDL hd2 VDDL} {bpb bpb}
dev p 1 1 {VDDL kp} {bpb}
set grp 12
group p 1 0.35 VDDL hd4 bpb $ml4_nf
dev p 1 4 {VDDL bpb} {bpb}
dev p 1 4 {VDDL bnb} {bpb}
tap VDDL
set bp_x1 [cursor]
r nwell [expr {$bx - 0.5}] [expr {$bp_y - 0.8}] [expr {$bp_x1 + 0.2}] [expr {$bp_y + 1.8}]

# comparator: input pair abba, common centroid
set cin_w 6  ;# input finger, two a device
set cin_l 2
set ct_nf 6  ;# tail, 1/4 fingers
set cq_nf 8  ;# leak sense, 2/2 fingers
set cn_y [expr {[rowget top BP] + 3.0}]
# CMP: the comparator's output pair and buffer stage 1 side by side at the spine end of the
# comparator rows, its track lowest beside a supply track
newrow CN n $bx $cn_y 4 {CMP VSS left IBC right cpb upper leak idle hn ft1 st1}
rowset autotap VSS
tap VSS
dev n 0.42 0.5 {VSS CMP} {idle}
# output feedback to upper
dev nlvt 0.42 1 {hn upper} {CMP}
# buffer stage 1, pull-down
dev n 0.42 1 {ft1 st1} {CMP}
dev n 4 4 {VSS CMP VSS} {left left}
dev n 4 4 {VSS left} {left}
dev n 2.5 2.5 {VSS upper} {right}
dev n 2.5 2.5 {VSS right} {right}
dev nlvt 2 2 {VSS hn} {IBC}
dev nlvt 2 2 {VSS cpb} {IBC}
dev nlvt 2 2 {VSS IBC VSS IBC VSS IBC} {IBC IBC IBC IBC IBC}
set grp 4
group nlvt 2 2 VSS leak VSS $cq_nf
dev nlvt 2 2 {VSS idle} {IBC}
tap VSS

set cp_y [expr {[rowget top CN] + 3.0}]
# left and right apart, each beside a quiet track; the input pair next to the output devices
newrow CP p $bx $cp_y $cin_w {CMP VDDL left tail right cpb XIN XOUT upper leak idle hp st1 hd1 bpb}
rowset autotap VDDL
tap VDDL
# output feedback to left
dev p 0.42 1 {hp left} {CMP}
# buffer stage 1, pull-up and its head
dev p 0.42 0.5 {hd1 st1} {CMP}
dev p 1 0.35 {VDDL hd1} {bpb}
dev p 2 4 {VDDL CMP VDDL} {upper upper}
dev p $cin_w $cin_l {left tail right tail left} {XIN XOUT XOUT XIN}
dev p 2 4 {VDDL upper} {upper}
dev p 1 3.5 {VDDL hp} {cpb}
dev p 1 4 {VDDL cpb} {cpb}
set grp 3
group p 1 4 VDDL tail cpb $ct_nf
dev p 1 4 {VDDL leak} {leak}
dev p 1 4 {VDDL idle} {leak}
tap VDDL
set cp_x1 [cursor]
r nwell [expr {$bx - 0.5}] [expr {$cp_y - 0.8}] [expr {$cp_x1 + 0.2}] [expr {$cp_y + $cin_w + 0.8}]

# pseudo-resistor: back-to-back pmos, every well on a node of the chain
set pr_y [expr {[rowget top CP] + 3.0}]
newrow PR p $bx $pr_y 1 {XIN XOUT X1 X2 M N IPR}
foreach {net devs} {
    XIN {{plvt 0.42 4 {XIN X1} {X1}}}
    M   {{plvt 0.42 4 {X1 M X2} {X1 X2}}}
    XOUT {{plvt 0.42 4 {XOUT X2} {X2}}}
    N   {{plvt 1 0.5 {XIN N XOUT} {IPR IPR}}}
} {
    set w0 [cursor]
    tap $net
    foreach d $devs { dev {*}$d }
    r nwell [expr {$w0 - 0.5}] [expr {$pr_y - 0.8}] [expr {[cursor] - 0.1}] [expr {$pr_y + 1.8}]
    skip 2.0
}

# mirror: one row of 10/8 units, common centroid, dummies x at the ends;
# d diode, v output to vs, b output to ibc (2.5 nA)
set mu_w 10
set mu_l 8
set mu_seq {X X X D V B D V V V D B V D X X X}
set mir_y [expr {max($amp_top, [rowget top PR] + 2.0) + 4.5}]
newrow MIR p 4.0 $mir_y $mu_w {VSS VDDO IREF VS IBC IPR}
# pairs share their source, the middle unit of an odd row stands alone
set n [llength $mu_seq]
set h [expr {$n / 2}]
if {$n % 2} {
    set islands {}
    foreach part [list [lrange $mu_seq 0 [expr {$h - 1}]] [list [lindex $mu_seq $h]] [lrange $mu_seq [expr {$h + 1}] end]] {
        if {[llength $part] == 1} { lappend islands $part; continue }
        foreach {a b} $part { lappend islands [list $a $b] }
    }
} else {
    set islands {}
    foreach {a b} $mu_seq { lappend islands [list $a $b] }
}
set unit {X VDDO D IREF V VS B IBC}
foreach isl $islands {
    set gt {}
    foreach u $isl { lappend gt [expr {$u eq "X" ? "VDDO" : "IREF"}] }
    if {[llength $isl] == 1} {
        set st [list VDDO [dict get $unit $isl]]
    } else {
        set st [list [dict get $unit [lindex $isl 0]] VDDO [dict get $unit [lindex $isl 1]]]
    }
    dev plvt $mu_w $mu_l $st $gt 0.8
}
# start-up feed of the pseudo-resistor
dev plvt 0.42 8 {VDDO IPR} {IREF} 0.6
set mir_x1 [expr {[cursor] + 0.4}]
ring n 2.5 [expr {$mir_y - 1.0}] $mir_x1 [expr {[rowget top MIR] + 1.0}]
ringtie MIR VDDO 2.5
r nwell 2.0 [expr {$mir_y - 1.5}] [expr {$mir_x1 + 0.5}] [expr {[rowget top MIR] + 1.5}]
set mir_top [expr {[rowget top MIR] + 2.5}]
ring p $ring0 [expr {$mir_y - 3.0}] [expr {$mir_x1 + 1.5}] $mir_top
ringtie MIR VSS $ring0

# lanes between the channels
lane VS $lx(VS) {AN AP MIR}
lane IREF $lx(IREF) {AP MIR}
lane XIN $lx(XIN) {AN AP CP PR}
lane XOUT $lx(XOUT) {AN AP CP PR}
lane IPR $lx(IPR) {MIR PR}
lane IBC $lx(IBC) {MIR CN BN}
lane VDDL $lx(VDDL) {BP CP}
lane CMP $lx(CMP) {CN CP}
lane st1 $lx(s7) {BN BP CN CP}
lane ft1 $lx(s8) {BN CN}
lane bpb $lx(s9) {BP CP}
lane CLK $lx(CLK) {BN BP}
foreach {n a b} {bpb s1 BN bnb s2 BN st2 s4 BN st3 s5 BN} {
    lane $n $lx($a) {BN BP}
}
foreach {n a} {cpb s1 left s2 right s3 upper s4 leak s5 idle s6} {
    lane $n $lx($a) {CN CP}
}

# cvs: four 35 um mim over the amplifier, bottom plate vss
set cvs_w 35
set cvs_n 2 ;# per side
set cvs_x 0.5
set cvs_y 0.5
set pl [expr {$cvs_n * $cvs_w + ($cvs_n - 1) * 1.2}]
r m3 [expr {$cvs_x - 0.2}] [expr {$cvs_y - 0.2}] [expr {$cvs_x + $pl + 0.2}] [expr {$cvs_y + $pl + 0.2}]
for {set i 0} {$i < $cvs_n} {incr i} {
    for {set j 0} {$j < $cvs_n} {incr j} {
        mim [expr {$cvs_x + $i * ($cvs_w + 1.2)}] [expr {$cvs_y + $j * ($cvs_w + 1.2)}] $cvs_w $cvs_w
    }
}
# top plates joined on metal4, down onto the vs lane
set mx [expr {$cvs_x + $cvs_w + 0.6}]
r m4 [expr {$cvs_x + 1}] [expr {$cvs_y + $cvs_w - 1}] [expr {$lx(VS) + 0.25}] [expr {$cvs_y + $cvs_w + 2.2}]
r m4 [expr {$mx - 1}] [expr {$cvs_y + 1}] [expr {$mx + 1}] [expr {$cvs_y + $pl - 1}]
set vy [expr {$cvs_y + $cvs_w + 0.6}]
via3 $lx(VS) $vy
r m3 [expr {$lx(VS) - 0.2}] [expr {$vy - 0.25}] [expr {$lx(VS) + 0.2}] [expr {[trk VS MIR] + 0.2}]
# plate to the vss tracks in the gap between the capacitors
drop VSS $mx AN
drop VSS $mx AP

lane VSS $lx(VSS) {AN MIR CN BN}

# ch: pseudo-resistor hold capacitor, 45 um, over the comparator; plate wider on the left for its vss drop
set ch_w 45
set ch_x [expr {$right + 2.5}]
set ch_y [expr {$bp_y - 0.5 + 10 + 1.8}] ;# above cp
r m3 [expr {$ch_x - 1.2}] [expr {$ch_y - 0.2}] [expr {$ch_x + $ch_w + 0.2}] [expr {$ch_y + $ch_w + 0.2}]
mim $ch_x $ch_y $ch_w $ch_w
drop VSS [expr {$ch_x - 0.7}] CN
set sy [expr {[trk IPR PR] + 1.0}]
via3 $lx(IPR) $sy
r m4 [expr {$lx(IPR) - 0.25}] [expr {$sy - 0.5}] [expr {$ch_x + 1.0}] [expr {$sy + 0.5}]

# cn (nbias to vss) over the nmos of the buffer, cp (pbias to vddl) over its pmos
set cb_w 10
set cb_x [expr {$ch_x + 2.0}]
set cn_cy 1.0
set cp_cy [expr {$bp_y - 0.5}]
r m3 [expr {$cb_x - 1.2}] [expr {$cn_cy - 0.2}] [expr {$cb_x + $cb_w + 0.2}] [expr {$cn_cy + $cb_w + 0.2}]
mim $cb_x $cn_cy $cb_w $cb_w
drop VSS [expr {$cb_x - 0.7}] BN
r m3 [expr {$cb_x - 1.2}] [expr {$cp_cy - 0.2}] [expr {$cb_x + $cb_w + 0.2}] [expr {$cp_cy + $cb_w + 0.2}]
mim $cb_x $cp_cy $cb_w $cb_w
drop VDDL [expr {$cb_x - 0.7}] BP
set sy [expr {$cn_cy + 5.0}]
via3 $lx(s2) [trk bnb BN]
r m4 [expr {$lx(s2) - 0.25}] [expr {[trk bnb BN] - 0.25}] [expr {$lx(s2) + 0.25}] $sy
r m4 [expr {$lx(s2) - 0.25}] [expr {$sy - 0.5}] [expr {$cb_x + 1.0}] [expr {$sy + 0.5}]
set sy [expr {$cp_cy + 5.0}]
via3 $lx(s1) [trk bpb BP]
r m4 [expr {$lx(s1) - 0.25}] [expr {$sy - 0.5}] [expr {$lx(s1) + 0.25}] [trk bpb BP]
r m4 [expr {$lx(s1) - 0.25}] [expr {$sy - 0.5}] [expr {$cb_x + 1.0}] [expr {$sy + 0.5}]

tracks
pin VDDO VDDO MIR
pin IREF IREF MIR
pin VSS VSS AN
pin XIN XIN AN
pin XOUT XOUT AN
pin VDDL VDDL BP
pin CLK CLK BN

select top cell
puts "size [box values]"
save frisk_core
gds write frisk_core
quit -noprompt
