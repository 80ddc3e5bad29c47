#-------------------------------------------------------------------------------
# quad_div.tcl   Magic layout of the CML quadrature divider
#-------------------------------------------------------------------------------

#---- device sizes, as ip/quad_div.sp (total w um, l um, fingers) --------------
set size(clock)   {20.5  0.18  4}   ;# XMC1-4
set size(track)   {12    0.13  4}   ;# XMT1-4
set size(latch)   {12    0.13  4}   ;# XML1-4
set size(buftail) {22    0.35  3}   ;# XMBT1-2
set size(buffer)  {16    0.13  4}   ;# XMB1-4
set size(ref)     {0.4   0.18  1}   ;# XM0
set size(off)     {1     0.13  1}   ;# XMOFF
set size(inv_n)   {0.3   0.13  1}   ;# XMEN
set size(inv_p)   {0.5   0.13  1}   ;# XMEP
set size(rload)   {4     5.2}       ;# XRL1-4, w l
set size(rbuf)    {4     9.6}       ;# XRB1-4
set size(rbias)   {0.5   28.2}      ;# XRBP, XRBN
set size(cin)     {12    12}        ;# XCCP, XCCN

#---- floorplan ----------------------------------------------------------------
set pitch  1.2     ;# clock channel track pitch
set rpitch 1.0     ;# ring channel track pitch
set gap    0.6     ;# between device rings
set pairgap 0.4    ;# between the two devices of a pair

drc off
load quad_div -silent
box 0 0 0 0

#---- drawing helpers ----------------------------------------------------------
proc fmt {v} { return [format %.3f $v] }

proc rect {layer x1 y1 x2 y2} {
    box [fmt [expr {min($x1, $x2)}]]um [fmt [expr {min($y1, $y2)}]]um [fmt [expr {max($x1, $x2)}]]um [fmt [expr {max($y1, $y2)}]]um
    paint $layer
}

# horizontal and vertical wires about a centre line
proc hwire {layer y x1 x2 {w 0.3}} {
    if {$x1 > $x2} { set t $x1; set x1 $x2; set x2 $t }
    rect $layer [expr {$x1 - $w/2}] [expr {$y - $w/2}] [expr {$x2 + $w/2}] [expr {$y + $w/2}]
}
proc vwire {layer x y1 y2 {w 0.3}} {
    if {$y1 > $y2} { set t $y1; set y1 $y2; set y2 $t }
    rect $layer [expr {$x - $w/2}] [expr {$y1 - $w/2}] [expr {$x + $w/2}] [expr {$y2 + $w/2}]
}

# One cut. Each metal is padded along the wire that it meets: Metal2 and Metal4
# run vertically, Metal1 jumpers too, Metal3 horizontally.
proc pad {layer x y dir} {
    switch $dir {
        v2 { rect $layer [expr {$x - 0.1}]  [expr {$y - 0.25}] [expr {$x + 0.1}]  [expr {$y + 0.25}] }
        v3 { rect $layer [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}] }
        h3 { rect $layer [expr {$x - 0.25}] [expr {$y - 0.15}] [expr {$x + 0.25}] [expr {$y + 0.15}] }
    }
}
proc cut {type x y} {
    rect $type [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}
proc v1 {x y} { pad m1 $x $y v3; pad m2 $x $y v2; cut via1 $x $y }
proc v2 {x y} { pad m2 $x $y v2; pad m3 $x $y h3; cut via2 $x $y }
proc v3 {x y} { pad m3 $x $y h3; pad m4 $x $y v3; cut via3 $x $y }
proc v4 {x y} { pad m4 $x $y v3; cut via4 $x $y }

# Metal1 to Metal3 on a vss shield; the lone Metal2 piece is kept above its minimum area
proc stack {x y} {
    pad m1 $x $y v3
    pad m2 $x $y v3
    pad m3 $x $y h3
    cut via1 $x $y
    cut via2 $x $y
}

#---- device placement ---------------------------------------------------------
# Each device is placed by the kit's generator with its own guard ring, centred
# at x and with its ring's outer edge at y. dev() keeps its strips and gate bar.
proc place {gen name params x y} {
    global dev
    box [fmt $x]um [fmt $y]um [fmt $x]um [fmt $y]um
    magic::gencell sg13g2::$gen $name {*}$params
    select cell $name
    lassign [select bbox] x1 y1 x2 y2
    set dx [expr {$x - ($x1 + $x2)/2.0}]
    set dy [expr {$y - $y1}]
    if {abs($dx) > 0.001} { move e [fmt $dx]um }
    if {abs($dy) > 0.001} { move n [fmt $dy]um }
    select cell $name
    set dev($name,bbox) [select bbox]
    select clear
}

proc label_at {name lab} {
    goto $name/$lab
    lassign [box values] x y
    return [list $x $y]
}

proc mos {gen name key x y gates {extra {}}} {
    global dev size
    lassign $size($key) w l ng
    set wf [expr {round(100.0 * $w / $ng) / 100.0}]
    # Metal2 only where the straps land: the even strips' lower part, the odd
    # strips' upper part. Full-length Metal2 doubled the output-to-tail coupling.
    if {$extra eq ""} { set extra {viadrn +45 viasrc -45} }
    place $gen $name [list w $wf l $l nf $ng guard 1 conn_gates 1 topc 1 botc 1 {*}$extra] $x $y
    if {$ng == 1} {
        lassign [label_at $name D] x0 yc
        lassign [label_at $name S] x1
    } else {
        lassign [label_at $name D0] x0 yc
        lassign [label_at $name S1] x1
    }
    # the gate contacts stand at least 0.37 um from the strips' centre
    if {$gates eq "top"} { set side 1 } else { set side -1 }
    set yg [expr {$yc + $side * (max($wf, 0.3) / 2 + 0.22)}]
    set dev($name,x0)    $x0
    set dev($name,pitch) [expr {$x1 - $x0}]
    set dev($name,n)     [expr {$ng + 1}]
    set dev($name,yc)    $yc
    set dev($name,wf)    $wf
    set dev($name,yg)    $yg
}

proc res {name key x y} {
    global dev size
    lassign $size($key) w l
    place rppd $name [list w $w l $l bar 0] $x $y
    lassign [label_at $name R1] xr y1
    lassign [label_at $name R2] xr y2
    set dev($name,x)   $xr
    set dev($name,top) [expr {max($y1, $y2)}]
    set dev($name,bot) [expr {min($y1, $y2)}]
}

proc strip {name k} {
    global dev
    return [expr {$dev($name,x0) + $k * $dev($name,pitch)}]
}
proc centre {name} {
    global dev
    lassign $dev($name,bbox) x1 y1 x2 y2
    return [expr {($x1 + $x2) / 2.0}]
}

# Metal3 strap across the even (outer) or odd (inner) strips of a device, one
# via2 pair on each, below (side -1) or above (side 1) the strips' centre.
proc strap {name parity side} {
    global dev
    set dy [expr {max(0.47, min(0.8, $dev($name,wf) / 2 - 0.5))}]
    set y [expr {$dev($name,yc) + $side * $dy}]
    set xs {}
    for {set k $parity} {$k < $dev($name,n)} {incr k 2} {
        set x [strip $name $k]
        rect via2 [expr {$x - 0.1}] [expr {$y - 0.31}] [expr {$x + 0.1}] [expr {$y + 0.31}]
        rect m2   [expr {$x - 0.1}] [expr {$y - 0.36}] [expr {$x + 0.1}] [expr {$y + 0.36}]
        lappend xs $x
    }
    rect m3 [expr {[lindex $xs 0] - 0.15}] [expr {$y - 0.36}] [expr {[lindex $xs end] + 0.15}] [expr {$y + 0.36}]
    return $y
}

# gate bar to a Metal3 track by a Metal2 riser on the gate nearest the centre line
proc riser {name} {
    global dev
    set x [centre $name]
    if {$dev($name,n) % 2} {
        set x [expr {$x - ($x > 0 ? 1 : -1) * $dev($name,pitch) / 2.0}]
    }
    return $x
}
proc gate_to {name ytrack} {
    global dev
    set x [riser $name]
    vwire m2 $x $dev($name,yg) $ytrack 0.2
    v2 $x $ytrack
}

# The drain's Metal4 drop sits on the odd strip farthest from the gate riser, so
# that the two do not run side by side.
proc drop {name} {
    global dev
    set xr [riser $name]
    set best -1
    for {set k 1} {$k < $dev($name,n)} {incr k 2} {
        set x [strip $name $k]
        if {abs($x - $xr) > $best + 0.001} { set best [expr {abs($x - $xr)}]; set xd $x }
    }
    return $xd
}

# guard ring corner to a vss shield: Metal1 from the ring, via1 and via2
proc ring_to {name ytrack} {
    global dev
    lassign $dev($name,bbox) x1 y1 x2 y2
    if {$ytrack < $y1} { set yr [expr {$y1 + 0.46}] } else { set yr [expr {$y2 - 0.46}] }
    foreach x [list [expr {$x1 + 0.46}] [expr {$x2 - 0.46}]] {
        vwire m1 $x $yr $ytrack 0.16
        stack $x $ytrack
    }
}

#---- rows ---------------------------------------------------------------------
# Bottom to top: input capacitors, clock channel, clock switches and buffer tails
# (row A), pairs (row B), ring channel, loads (row C), vdd.
lassign $size(cin) cw cl
set ycap  0.0
set ylow  [expr {$ycap + $cl + 1.2 + 2.0}]   ;# lowest line of the clock channel
foreach {k net} {0 vss0 1 ckp 2 vss1 3 ckn 4 vss2 5 ib 6 vss3} {
    set trk($net) [expr {$ylow + $k * $pitch}]
}
set yA [expr {$trk(vss3) + 0.7}]

#---- columns, right half; the left half is its mirror ------------------------
# Centre: bias resistors, reference and enable. Then track pairs (T), latch
# pairs (L) and output buffers (B), outwards.
# Generator extents: a MOS ring is nf (l + 0.38) + 1.94 wide, an rppd ring w + 2.04.
# A T or L column is as wide as its pair, or as its clock switch if that is wider.
proc ringw {key} {
    global size
    lassign $size($key) w l ng
    return [expr {$ng * ($l + 0.38) + 1.94}]
}
set devw 0
foreach key {track latch buffer buftail} { set devw [expr {max($devw, [ringw $key])}] }
set colw   [expr {max(2 * $devw + $pairgap, [ringw clock])}]
set resw [expr {max([lindex $size(rload) 0], [lindex $size(rbuf) 0]) + 2.04}]
set xT0    3.4
set cT     [expr {$xT0 + $colw / 2}]
set xL0    [expr {$xT0 + $colw + $gap}]
set cL     [expr {$xL0 + $colw / 2}]
set xB0    [expr {$xL0 + $colw + $gap}]
set cB     [expr {$xB0 + $resw + $pairgap / 2}]
set half   [expr {$devw / 2 + $pairgap / 2}]
set rhalf  [expr {$resw / 2 + $pairgap / 2}]
set xend   [expr {$cB + $rhalf + $resw / 2 + 0.6}]

#---- row A: clock switches and buffer tails ----------------------------------
# Master on the left (XMC1 ckp, XMC2 ckn), slave on the right (XMC3 ckn, XMC4 ckp).
foreach {s csam clat tail} {-1 XMC1 XMC2 XMBT1  1 XMC3 XMC4 XMBT2} {
    mos sg13_lv_nmos $csam clock   [expr {$s * $cT}] $yA bot
    mos sg13_lv_nmos $clat clock   [expr {$s * $cL}] $yA bot
    mos sg13_lv_nmos $tail buftail [expr {$s * $cB}] $yA bot
}
set topA 0
foreach n {XMC1 XMBT1} { set topA [expr {max($topA, [lindex $dev($n,bbox) 3])}] }
set yB [expr {$topA + $gap}]

#---- row B: track, latch and buffer pairs ------------------------------------
# Device a drives the n output, device b the p output; a sits nearer the centre.
foreach {s ta tb la lb ba bb} {-1 XMT1 XMT2 XML1 XML2 XMB1 XMB2  1 XMT3 XMT4 XML3 XML4 XMB3 XMB4} {
    mos sg13_lv_nmos $ta track  [expr {$s * ($cT - $half)}] $yB top
    mos sg13_lv_nmos $tb track  [expr {$s * ($cT + $half)}] $yB top
    mos sg13_lv_nmos $la latch  [expr {$s * ($cL - $half)}] $yB top
    mos sg13_lv_nmos $lb latch  [expr {$s * ($cL + $half)}] $yB top
    mos sg13_lv_nmos $ba buffer [expr {$s * ($cB - $half)}] $yB top
    mos sg13_lv_nmos $bb buffer [expr {$s * ($cB + $half)}] $yB top
}
set topB 0
foreach n {XMT1 XMB1} { set topB [expr {max($topB, [lindex $dev($n,bbox) 3])}] }

#---- ring channel -------------------------------------------------------------
# Each output of the ring has its own track between vss shields. The I tracks run
# from the left buffers to the right track pair and the Q tracks mirror them, so
# all four are of one length. A track's wiring grows with its height, since five of
# its six drops come from row B. The I tracks take the middle places and the Q
# tracks the outer ones, so I and Q carry the same wiring on average.
set yup [expr {$topB + 0.7}]
foreach {k net} {0 vss4 1 mq_n 2 vss5 3 mi_n 4 vss6 5 mi_p 6 vss7 7 mq_p 8 vss8} {
    set trk($net) [expr {$yup + $k * $rpitch}]
}
set yC [expr {$trk(vss8) + 0.7}]

#---- row C: loads ---------------------------------------------------------------
set cTL [expr {($cT + $cL) / 2}]
foreach {s ra rb oa ob} {-1 XRL2 XRL1 XRB2 XRB1  1 XRL4 XRL3 XRB4 XRB3} {
    res $ra rload [expr {$s * ($cTL - $rhalf)}] $yC
    res $rb rload [expr {$s * ($cTL + $rhalf)}] $yC
    res $oa rbuf  [expr {$s * ($cB - $rhalf)}]  $yC
    res $ob rbuf  [expr {$s * ($cB + $rhalf)}]  $yC
}
set topC [lindex $dev(XRB1,bbox) 3]
set yvdd [expr {$topC + 1.0}]

#---- centre: bias resistors, reference, enable ------------------------------------
# The bias resistors stand at the centre line from the clock channel up to row C. Both
# lower terminals lie under vss1, between the clock tracks, so ckp and ckn each reach
# theirs by a 1.2 um Metal2 stub, one down and one up.
proc res_at {name key x yterm} {
    global dev
    res $name $key $x $yterm
    set dy [expr {$yterm - $dev($name,bot)}]
    select cell $name
    move n [fmt $dy]um
    set dev($name,bbox) [select bbox]
    select clear
    foreach k {top bot} { set dev($name,$k) [expr {$dev($name,$k) + $dy}] }
}
res_at XRBP rbias -1.6 $trk(vss1)
res_at XRBN rbias  1.6 $trk(vss1)
# The single-finger devices get no via1 from the generator, whose gate and
# source/drain vias would sit closer than V1.b and M1.b allow; see small().
set novia {viasrc 0 viadrn 0 viagate 0}
set xs 3.0   ;# keeps the ring ties off the bias resistors' Metal2
mos sg13_lv_nmos XM0   ref   -$xs [expr {$yC + 1.0}] top $novia
mos sg13_lv_nmos XMOFF off    $xs [expr {$yC + 1.0}] top $novia
set ygap [expr {max([lindex $dev(XM0,bbox) 3], [lindex $dev(XMOFF,bbox) 3])}]
set yE [expr {$ygap + 2.0}]
mos sg13_lv_nmos XMEN  inv_n -$xs $yE top $novia
mos sg13_lv_pmos XMEP  inv_p  $xs $yE top $novia

#---- input capacitors -----------------------------------------------------------
# Bottom plate (Metal5) on the tank, top plate (TopMetal1) on the clock gates. The two
# stand 5 um apart to hold ip to in at 0.14 fF and ckp to ckn at 0.39 fF, against 0.69
# and 0.76 fF at 1 um.
set capgap 5.0
foreach {s name} {-1 XCCP 1 XCCN} {
    place cap_cmim $name [list w $cw l $cl] [expr {$s * ($cw / 2.0 + 0.6 + $capgap / 2)}] $ycap
}

#---- clock channel --------------------------------------------------------------
# Each clock track runs from the gate riser of its own sample switch on one side to
# that of its latch switch on the other, so ckp and ckn are mirror images of equal
# length. The coupling and the bias resistor join it in between.
foreach net {vss0 vss1 vss2 vss3 ib} { hwire m3 $trk($net) -$xend $xend }
hwire m3 $trk(ckp) [riser XMC1] [riser XMC4]
hwire m3 $trk(ckn) [riser XMC2] [riser XMC3]

# clock gates: XMC1 and XMC4 on ckp, XMC2 and XMC3 on ckn
foreach {name net} {XMC1 ckp XMC2 ckn XMC3 ckn XMC4 ckp} {
    gate_to $name $trk($net)
}
foreach name {XMBT1 XMBT2} { gate_to $name $trk(ib) }

# sources to vss3, drains up to the pair tails
foreach {name up} {XMC1 {XMT1 XMT2} XMC2 {XML1 XML2} XMBT1 {XMB1 XMB2}
                   XMC3 {XMT3 XMT4} XMC4 {XML3 XML4} XMBT2 {XMB3 XMB4}} {
    set x [drop $name]
    set ys [strap $name 0 -1]
    set yd [strap $name 1  1]
    set last [expr {2 * (($dev($name,n) - 1) / 2)}]
    foreach k [list 0 $last] {
        set xs [strip $name $k]
        vwire m4 $xs $ys $trk(vss3)
        v3 $xs $ys
        v3 $xs $trk(vss3)
    }
    lassign $up a b
    set yt [strap $a 0 -1]
    strap $b 0 -1
    rect m3 [strip $a 0] [expr {$yt - 0.36}] [strip $b 0] [expr {$yt + 0.36}]
    vwire m4 $x $yd $yt
    v3 $x $yd
    v3 $x $yt
    ring_to $name $trk(vss3)
}

# Capacitor top plates up to the clock tracks. Each rises under the gate riser of its
# sample switch where the plate reaches, so the clock goes straight up to that gate.
foreach {name net sw} {XCCP ckp XMC1 XCCN ckn XMC3} {
    lassign $dev($name,bbox) x1 y1 x2 y2
    set xc [expr {min(max([riser $sw], $x1 + 1.62), $x2 - 1.62)}]
    set yv [expr {$y2 + 0.3 + 0.41}]
    rect m6 [expr {$xc - 0.82}] [expr {$y2 - 1.2}] [expr {$xc + 0.82}] [expr {$yv + 0.82}]
    rect via5 [expr {$xc - 0.31}] [expr {$yv - 0.31}] [expr {$xc + 0.31}] [expr {$yv + 0.31}]
    rect m5 [expr {$xc - 0.41}] [expr {$yv - 0.41}] [expr {$xc + 0.41}] [expr {$yv + 0.41}]
    v4 $xc $yv
    vwire m4 $xc $yv $trk($net)
    v3 $xc $trk($net)
}

# bias resistors: bottoms to the clock tracks, tops up past vss8 and across to ib
set yrb [expr {$trk(vss8) + 0.7}]
foreach name {XRBP XRBN} {
    lassign $dev($name,bbox) x1 y1 x2 y2
    if {$dev($name,top) > $yrb || $y2 > $yC + 0.4} { error "$name reaches row C" }
}
foreach {name net} {XRBP ckp XRBN ckn} {
    set x $dev($name,x)
    vwire m2 $x $dev($name,bot) $trk($net) 0.2
    v2 $x $trk($net)
    vwire m2 $x $dev($name,top) $yrb 0.2
    v2 $x $yrb
    hwire m3 $yrb $x 0
}

#---- ring channel wiring ----------------------------------------------------------
foreach net {vss4 vss5 vss6 vss7 vss8} { hwire m3 $trk($net) -$xend $xend }
set far  [expr {$cB + $half + 0.5}]
set near [expr {$cT + $half + 0.5}]
foreach net {mi_n mi_p} { hwire m3 $trk($net) -$far $near }
foreach net {mq_n mq_p} { hwire m3 $trk($net) -$near $far }

# outputs of each pair device up to its track; gates by Metal2 risers
foreach {name out gate} {
    XMT1 mi_n mq_n   XMT2 mi_p mq_p   XML1 mi_n mi_p   XML2 mi_p mi_n
    XMT3 mq_n mi_p   XMT4 mq_p mi_n   XML3 mq_n mq_p   XML4 mq_p mq_n
    XMB1 {} mi_p     XMB2 {} mi_n     XMB3 {} mq_p     XMB4 {} mq_n} {
    set x [drop $name]
    set yd [strap $name 1 1]
    set dev($name,yd) $yd
    if {$out ne ""} {
        vwire m4 $x $yd $trk($out)
        v3 $x $yd
        v3 $x $trk($out)
    }
    gate_to $name $trk($gate)
    ring_to $name $trk(vss4)
}

# loads: top to vdd, bottom to the outputs. A load's Metal4 drop takes the point of
# its terminal farthest from the pair devices' drops below.
set drops {}
foreach name {XMT1 XMT2 XML1 XML2 XMB1 XMB2 XMT3 XMT4 XML3 XML4 XMB3 XMB4} {
    lappend drops [drop $name]
}
foreach {name net} {XRL1 mi_p XRL2 mi_n XRL3 mq_p XRL4 mq_n} {
    set reach [expr {($dev($name,x) > 0 ? 1 : -1) * ([lindex $size(rload) 0] / 2.0 - 0.3)}]
    set best -1
    foreach dx [list 0 [expr {-$reach}] $reach] {
        set xc [expr {$dev($name,x) + $dx}]
        set clear 1e9
        foreach xd $drops { set clear [expr {min($clear, abs($xc - $xd))}] }
        if {$clear > $best + 0.01} { set best $clear; set x $xc }
    }
    v2 $x $dev($name,bot)
    v3 $x $dev($name,bot)
    vwire m4 $x $dev($name,bot) $trk($net)
    v3 $x $trk($net)
}
foreach {name buf} {XRB1 XMB2 XRB2 XMB1 XRB3 XMB4 XRB4 XMB3} {
    set x [drop $buf]
    v2 $x $dev($name,bot)
    v3 $x $dev($name,bot)
    vwire m4 $x $dev($name,bot) $dev($buf,yd)
    v3 $x $dev($buf,yd)
}
foreach name {XRL1 XRL2 XRL3 XRL4 XRB1 XRB2 XRB3 XRB4} {
    set x $dev($name,x)
    set yt $dev($name,top)
    rect via2 [expr {$x - 1.5}] [expr {$yt - 0.1}] [expr {$x + 1.5}] [expr {$yt + 0.1}]
    rect m3 [expr {$x - 1.6}] [expr {$yt - 0.15}] [expr {$x + 1.6}] $yvdd
    ring_to $name $trk(vss8)
}
hwire m3 $yvdd -$xend $xend 1.0

#---- centre devices -----------------------------------------------------------------
# A single-finger device with its source on side (-1 left, 1 right): the source
# joins the ring in Metal1, the drain and the top gate get a via1 each where
# Metal1 keeps 0.18 um from its neighbours. Returns the gate and drain via1 points.
proc small {name side} {
    global dev
    set xl $dev($name,x0)
    set xm [expr {$xl + $dev($name,pitch) / 2.0}]
    set yc $dev($name,yc)
    set yg $dev($name,yg)
    set xs [expr {$xm + $side * $dev($name,pitch) / 2.0}]
    set xd [expr {$xm - $side * $dev($name,pitch) / 2.0}]
    set xr [expr {$xs + $side * 0.51}]
    rect m1 $xr [expr {$yc - 0.08}] $xs [expr {$yc + 0.08}]
    set d1 [expr {$xd + $side * 0.2}]
    set d2 [expr {$xd - $side * 0.25}]
    rect m1 $d1 [expr {$yc - 0.11}] $d2 [expr {$yc + 0.11}]
    set xdv [expr {($d1 + $d2) / 2.0}]
    set g1 [expr {$xs + $side * 0.25}]
    set g2 [expr {$xs - $side * 0.04}]
    rect m1 $g1 [expr {$yg - 0.11}] $g2 [expr {$yg + 0.11}]
    set xgv [expr {($g1 + $g2) / 2.0}]
    set yb [expr {2 * $yc - $yg}]
    rect m1 [expr {$xm - 0.3}] [expr {$yb - 0.08}] [expr {$xm + 0.3}] [expr {$yb + 0.08}]
    foreach {x y} [list $xdv $yc $xgv $yg] {
        cut via1 $x $y
        rect m2 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}]
    }
    return [list $xgv $yg $xdv $yc]
}
lassign [small XM0   -1] xg0 yg0 xd0 yd0
lassign [small XMOFF  1] xgo ygo xdo ydo
lassign [small XMEN  -1] xgn ygn xdn ydn
lassign [small XMEP   1] xgp ygp xdp ydp

ring_to XM0   $trk(vss8)
ring_to XMOFF $trk(vss8)
# the bias resistors' rings cross the channel and tie to vss2 on their sides
foreach name {XRBP XRBN} {
    lassign $dev($name,bbox) x1 y1 x2 y2
    foreach x [list [expr {$x1 + 0.46}] [expr {$x2 - 0.46}]] { stack $x $trk(vss2) }
}
lassign $dev(XMEN,bbox) x1 y1 x2 y2
foreach x [list [expr {$x1 + 0.46}] [expr {$x2 - 0.46}]] {
    vwire m1 $x [expr {[lindex $dev(XM0,bbox) 3] - 0.46}] [expr {$y1 + 0.46}] 0.16
}

# ib: reference diode, off switch, bias resistors, buffer tails
set yib  [expr {$ygap + 0.55}]
set yenb [expr {$yib + 0.8}]
foreach {x y} [list $xg0 $yg0 $xd0 $yd0 $xdo $ydo] {
    vwire m2 $x $y $yib 0.2
    v2 $x $yib
}
hwire m3 $yib $xg0 $xdo
vwire m4 0 $yib $trk(ib)
foreach y [list $yib $yrb $trk(ib)] { v3 0 $y }

# enb: inverter drains to the off switch gate
foreach {x y} [list $xgo $ygo $xdn $ydn $xdp $ydp] {
    vwire m2 $x $y $yenb 0.2
    v2 $x $yenb
}
hwire m3 $yenb $xdn $xgo

# en: inverter gates
set yen [expr {max($ygn, $ygp) + 1.0}]
foreach {x y} [list $xgn $ygn $xgp $ygp] {
    vwire m2 $x $y $yen 0.2
    v2 $x $yen
}
hwire m3 $yen $xgn $xgp

# XMEP ring (n-well) to vdd
lassign $dev(XMEP,bbox) x1 y1 x2 y2
set x [expr {$x2 - 0.46}]
set y [expr {$yen + 0.9}]
vwire m1 $x [expr {$y2 - 0.46}] $y 0.16
stack $x $y
vwire m3 $x $y $yvdd

#---- vss shields tied at both ends ----------------------------------------------------
foreach s {-1 1} {
    set x [expr {$s * ($xend - 0.2)}]
    vwire m4 $x $trk(vss0) $trk(vss8)
    foreach net {vss0 vss1 vss2 vss3 vss4 vss5 vss6 vss7 vss8} { v3 $x $trk($net) }
}

#---- ports ----------------------------------------------------------------------------
proc pin {name layer x y} {
    box [fmt [expr {$x - 0.1}]]um [fmt [expr {$y - 0.1}]]um [fmt [expr {$x + 0.1}]]um [fmt [expr {$y + 0.1}]]um
    label $name c $layer
    port make
}
foreach {name net} {XCCP ip XCCN in} {
    lassign $dev($name,bbox) x1 y1 x2 y2
    set xc [expr {($x1 + $x2) / 2}]
    rect m5 [expr {$xc - 1.0}] [expr {$y1 - 1.0}] [expr {$xc + 1.0}] [expr {$y1 + 0.5}]
    pin $net m5 $xc [expr {$y1 - 0.5}]
}
set ymid [expr {($trk(vss4) + $trk(vss8)) / 2}]
foreach {buf net} {XMB1 i_n XMB2 i_p XMB3 q_n XMB4 q_p} {
    pin $net m4 [drop $buf] $ymid
}
foreach net {mi_p mi_n mq_p mq_n ckp ckn} {
    box [fmt [expr {-0.1}]]um [fmt [expr {$trk($net) - 0.1}]]um 0.1um [fmt [expr {$trk($net) + 0.1}]]um
    label $net c m3
}
pin en  m3 0 $yen
pin ib  m3 0 $trk(ib)
pin vdd m3 0 $yvdd
pin vss m3 0 $trk(vss0)

gds write quad_div.gds
puts "quad_div.tcl: written quad_div.gds"
quit -noprompt
