# VGA core layout (xschem/vga.sch), lengths in um

# device sizes
set qw 6.25;  set ql 1.0;  set qnf 2    ;# quad half: MQ W=25 nf=4 in two halves
set aw 9.5;   set al 1.0;  set anf 10   ;# absorber MA half: W=190 nf=20 in two halves
set bw 7.5;   set bl 1.0;  set bnf 4    ;# absorber MB half: W=60 nf=8 in two halves
set nw 6.0;   set nl 0.45; set nnf 4    ;# MOS neutraliser MN: W=24 nf=4, one device turned
set rw 0.35;  set rtot 100.0; set rseg 4 ;# Ro: the kit's 0.35 um cell, L=100 in even segments

# wiring
set gap 0.6       ;# diffusion gap between halves
set strap 0.8     ;# width of the met2 straps over a row
set gline 0.4     ;# width of a met2 gate line
set trunkw 0.6    ;# width of the met3 output trunks
set tapw 0.41     ;# tap diffusion width of a ring

set out [expr {[info exists env(VGA_GDS)] ? $env(VGA_GDS) : "build/gds/vga.gds"}]

# ---------------------------------------------------------------- helpers
# drawing frame: os = -1 turns it by 180 deg
set ox 0; set oy 0; set os 1

proc I {v} { return [expr {int(round($v / 0.005))}] }

proc xy {x y} {
    return [list [expr {$::ox + $::os * $x}] [expr {$::oy + $::os * $y}]]
}

proc rect {layer x0 y0 x1 y1} {
    lassign [xy $x0 $y0] a b
    lassign [xy $x1 $y1] c d
    box values [I [expr {min($a,$c)}]]i [I [expr {min($b,$d)}]]i \
        [I [expr {max($a,$c)}]]i [I [expr {max($b,$d)}]]i
    paint $layer
}

# centred rectangle
proc crect {layer x y w h} {
    rect $layer [expr {$x - $w/2.0}] [expr {$y - $h/2.0}] [expr {$x + $w/2.0}] [expr {$y + $h/2.0}]
}

# contact square and its two metal pads
proc via {kind x y} {
    switch $kind {
        v1   { crect m1 $x $y 0.40 0.40; crect m2 $x $y 0.40 0.40; crect via1 $x $y 0.26 0.26 }
        v2   { crect m2 $x $y 0.44 0.44; crect m3 $x $y 0.44 0.44; crect via2 $x $y 0.28 0.28 }
        v3   { crect m3 $x $y 0.50 0.50; crect m4 $x $y 0.50 0.50; crect via3 $x $y 0.32 0.32 }
    }
}

# straight wires
proc hwire {layer x0 x1 y w} { rect $layer $x0 [expr {$y - $w/2.0}] $x1 [expr {$y + $w/2.0}] }
proc vwire {layer x y0 y1 w} { rect $layer [expr {$x - $w/2.0}] $y0 [expr {$x + $w/2.0}] $y1 }

# kit device cell, one for each size
array set made {}
proc devcell {dev args} {
    set key "$dev $args"
    if {![info exists ::made($key)]} {
        set ::made($key) [magic::gencell_makecell sky130::$dev {*}$args]
    }
    return $::made($key)
}

# placed cell; flip mirrors it left to right
proc place {cell name x y {flip 0} {turn 0}} {
    lassign [xy $x $y] a b
    set o [expr {$::os < 0 ? ($flip ? "v" : "180") : ($flip ? "h" : "0")}]
    if {$turn} { set o [expr {$::os < 0 ? "270" : "90"}] }
    box values 0 0 0 0
    getcell $cell $o child 0 0 parent [I $a]i [I $b]i
    identify $name
}

# tap strips on centre lines {x0 y0 x1 y1 ...}, each horizontal or vertical
proc taplines {diff cont lines} {
    set h [expr {$::tapw / 2.0}]
    foreach {a b c d} $lines {
        rect $diff [expr {$a - $h}] [expr {$b - $h}] [expr {$c + $h}] [expr {$d + $h}]
    }
    foreach {a b c d} $lines {
        set sx [expr {$a == $c ? 0.085 : -0.3}]
        set sy [expr {$b == $d ? 0.085 : -0.3}]
        rect $cont [expr {$a - $sx}] [expr {$b - $sy}] [expr {$c + $sx}] [expr {$d + $sy}]
        rect li [expr {$a - 0.165}] [expr {$b - 0.165}] [expr {$c + 0.165}] [expr {$d + 0.165}]
        rect m1 [expr {$a - 0.165}] [expr {$b - 0.165}] [expr {$c + 0.165}] [expr {$d + 0.165}]
        set sx [expr {$a == $c ? 0.085 : -0.4}]
        set sy [expr {$b == $d ? 0.085 : -0.4}]
        rect mcon [expr {$a - $sx}] [expr {$b - $sy}] [expr {$c + $sx}] [expr {$d + $sy}]
    }
}

# tap ring on a rectangle's centre line
proc tapring {diff cont x0 y0 x1 y1} {
    taplines $diff $cont [list $x0 $y0 $x1 $y0  $x0 $y1 $x1 $y1  $x0 $y0 $x0 $y1  $x1 $y0 $x1 $y1]
}

# port label
set portno 0
proc pin {name layer x y} {
    lassign [xy $x $y] a b
    box values [I [expr {$a - 0.1}]]i [I [expr {$b - 0.1}]]i [I [expr {$a + 0.1}]]i [I [expr {$b + 0.1}]]i
    label $name c $layer
    port make [incr ::portno]
}

# ---------------------------------------------------------------- MOS rows
# half-device columns, from its centre; the kit cell's finger pitch is l + 0.29
proc columns {nf l} {
    set p [expr {$l + 0.29}]
    set cols {}
    for {set k 0} {$k <= $nf} {incr k} { lappend cols [expr {($k - $nf / 2.0) * $p}] }
    return $cols
}
proc width {nf l} { return [expr {$nf * ($l + 0.29) + 0.29}] }
proc rowhalf {items l} {
    set total [expr {$::gap * ([llength $items] - 1)}]
    foreach it $items { set total [expr {$total + [width [lindex $it 1] $l]}] }
    return [expr {$total / 2.0}]
}

# row of halves centred at y; item {role nf flip}, role dum for a dummy
proc mosrow {dev w l y items prefix gpc} {
    set half [rowhalf $items $l]
    set x [expr {-$half}]
    set placed {}
    set n 0
    foreach it $items {
        lassign $it role nf flip
        set fw [width $nf $l]
        set xc [expr {$x + $fw / 2.0}]
        set cell [devcell $dev w $w l $l nf $nf guard 0 topc 1 botc 1]
        place $cell ${prefix}[incr n] $xc $y $flip
        # gate bars
        set p [expr {$l + 0.29}]
        set xf [expr {($nf - 1) * $p / 2.0 + 0.48}]
        foreach s {1 -1} {
            set yg [expr {$y + $s * ($w / 2.0 + $gpc)}]
            hwire m1 [expr {$xc - $xf}] [expr {$xc + $xf}] $yg 0.23
        }
        if {$role eq "dum"} {
            # dummy gate to its outer column, both ends
            set xo [expr {$xc + ($flip ? 1 : -1) * $p / 2.0}]
            set xe [expr {$xo + ($flip ? 0.115 : -0.115)}]
            set xi [expr {$xc + ($flip ? 1 : -1) * ($p / 2.0 - 0.4)}]
            foreach s {1 -1} {
                set y0 [expr {$y + $s * ($w / 2.0 - 0.3)}]
                set y1 [expr {$y + $s * ($w / 2.0 + $gpc + 0.115)}]
                rect m1 $xe $y0 $xi $y1
            }
        }
        lappend placed [list $xc $role $flip $nf]
        set x [expr {$x + $fw + $::gap}]
    }
    return [list $placed $half]
}

# row vias: sources (even columns) to the strap at ys, drains to their role's strap
proc rowvias {placed l y ys drains} {
    foreach h $placed {
        lassign $h xc role flip nf
        set cols [columns $nf $l]
        for {set k 0} {$k <= $nf} {incr k} {
            set xk [expr {$xc + ($flip ? -1 : 1) * [lindex $cols $k]}]
            if {$role eq "dum" || $k % 2 == 0} {
                via v1 $xk [expr {$y + $ys}]
            } else {
                via v1 $xk [expr {$y + [dict get $drains $role]}]
            }
        }
    }
}

# gate stubs of a role to its line at yl
proc gatestubs {placed w y gpc role side yl} {
    foreach h $placed {
        lassign $h xc r
        if {$r ne $role} continue
        set yb [expr {$y + $side * ($w / 2.0 + $gpc)}]
        vwire m1 $xc $yb $yl 0.3
        via v1 $xc $yl
    }
}
proc span {placed role} {
    set xs {}
    foreach h $placed { if {[lindex $h 1] eq $role} { lappend xs [lindex $h 0] } }
    return [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
}

# ---------------------------------------------------------------- start
if {$rseg % 2} { error "vga.tcl: rseg must be even (each chain ends on its own side)" }
set top vga
load $top -force
box values 0 0 0 0

set gpn 0.275   ;# gate contact centre beyond the diffusion: nfet
set gpp 0.32    ;# and pfet
set sdq [expr {0.3 * $qw}]          ;# quad drain straps, either side of the source strap
set ygq [expr {$qw / 2.0 + $gpn + 1.0}]   ;# quad gate lines

# ---------------------------------------------------------------- quad tubs
# Tub 1 holds MQ1 (outer halves, GP1, OUTN) and MQ2 (inner, GN1, OUTP) as ABBA; tub 2 is
# tub 1 turned by 180 deg: MQ3 (outer, GP2, OUTP) and MQ4 (inner, GN2, OUTN), so the
# outputs read N P P N | P N N P and every strap, line and neutraliser has a twin.
set qitems [list {dum 1 0} [list X $qnf 0] [list Y $qnf 0] [list Y $qnf 1] [list X $qnf 1] {dum 1 1}]
set hr [rowhalf $qitems $ql]
set ringx [expr {$hr + 0.9}]
set ringy [expr {$ygq + 0.9}]
set pwx [expr {$ringx + 0.7}]
set pwy [expr {$ringy + 0.7}]
set nstrip 2.0
set tx [expr {$pwx + $nstrip / 2.0}]
set dnx [expr {$tx + $pwx + 1.03}]
set dny [expr {$pwy + 1.03}]
# MOS neutraliser, turned (fingers across) over the tub's outer side, in the substrate:
# diffusion 0.75 past the tub's n-well, its gate via 0.5 below the diffusion, the inner gate
# column within the span of the outer halves' gate line (+-5.2) so that the gate route runs
# straight up from it
set nh [expr {[width $nnf $nl] / 2.0}]
set nxf [expr {($nnf - 1) * ($nl + 0.29) / 2.0 + 0.48}]   ;# gate column half length
set ymn [expr {$dny + 0.4 + 0.75 + $nh}]
set yv [expr {$dny + 0.65}]                           ;# gate via, between n-well and diffusion
set xgn -1.175                                        ;# inner gate column
set xmn [expr {$xgn - $nw / 2.0 - $gpn}]
set xtn [expr {$xmn - $nw / 2.0 - $gpn - 0.75}]       ;# p-tap to VSS past the outer gate ends
set cb [expr {$ymn + $nh - 0.825}]  ;# output bar's edge towards the tub: the bar covers the far column

proc tub {n} {
    global qw ql gpn sdq ygq qitems ringx ringy pwx pwy cb
    global nw nl nnf nh nxf ymn yv xgn xmn xtn
    set row [mosrow sky130_fd_pr__nfet_01v8_lvt $qw $ql 0 $qitems xq${n}_ $gpn]
    set placed [lindex $row 0]
    # sources at the centre strap; outer drains up, inner drains down (tub frame)
    rowvias $placed $ql 0 0 [dict create X $sdq Y [expr {-$sdq}]]
    hwire m2 [expr {-$ringx}] $ringx 0 $::strap
    via v1 [expr {-$ringx}] 0
    via v1 $ringx 0
    # gate lines: outer halves above, inner halves below
    gatestubs $placed $qw 0 $gpn X 1 $ygq
    gatestubs $placed $qw 0 $gpn Y -1 [expr {-$ygq}]
    lassign [span $placed X] a b
    hwire m2 $a $b $ygq $::gline
    lassign [span $placed Y] a b
    hwire m2 $a $b [expr {-$ygq}] $::gline
    # body ring and its p-well
    tapring psd psc [expr {-$ringx}] [expr {-$ringy}] $ringx $ringy
    rect pwell [expr {-$pwx}] [expr {-$pwy}] $pwx $pwy
    # MOS neutralisers: the outer device's above, the inner device's below. Gate: met2 straight
    # from its gate line to a via under the inner gate column, met1 along the column. Drain and
    # source columns: one met2 strap landing on the output bar.
    set mn [devcell sky130_fd_pr__nfet_01v8_lvt w $nw l $nl nf $nnf guard 0 topc 1 botc 1]
    foreach s {1 -1} k {a b} {
        set y [expr {$s * $ymn}]
        place $mn xn${n}$k $xmn $y 0 1
        vwire m2 $xgn [expr {$s * $ygq}] [expr {$s * $yv}] $::gline
        via v1 $xgn [expr {$s * $yv}]
        vwire m1 $xgn [expr {$s * $yv}] [expr {$y + $s * $nxf}] 0.23
        foreach c [columns $nnf $nl] { via v1 $xmn [expr {$y + $c}] }
        set yb [expr {$s * ($cb + 0.4)}]
        vwire m2 $xmn [expr {$y - $s * $nnf / 2.0 * ($nl + 0.29)}] $yb 0.4
        via v2 $xmn $yb
        taplines psd psc [list $xtn [expr {$y - $nh}] $xtn [expr {$y + $nh}]]
    }
}

# tub 1 at the left, tub 2 at the right turned
set ox [expr {-$tx}]; set os 1
tub 1
set ox $tx; set os -1
tub 2
set ox 0; set os 1

# deep n-well with its n-well ring and the strip between the tubs, tied to VDD
rect dnwell [expr {-$dnx}] [expr {-$dny}] $dnx $dny
set nx0 [expr {$dnx + 0.4}]; set ny0 [expr {$dny + 0.4}]
set nx1 [expr {$tx + $pwx}];  set ny1 $pwy
rect nwell [expr {-$nx0}] $ny1 $nx0 $ny0
rect nwell [expr {-$nx0}] [expr {-$ny0}] $nx0 [expr {-$ny1}]
rect nwell [expr {-$nx0}] [expr {-$ny0}] [expr {-$nx1}] $ny0
rect nwell $nx1 [expr {-$ny0}] $nx0 $ny0
rect nwell [expr {-$nstrip / 2.0}] [expr {-$ny0}] [expr {$nstrip / 2.0}] $ny0
set nrx [expr {$nx1 + 0.715}]; set nry [expr {$ny1 + 0.715}]
tapring nsd nsc [expr {-$nrx}] [expr {-$nry}] $nrx $nry

# output straps across both tubs, equal in length: OUTN above the centre, OUTP below
set xt [expr {$nx0 + 1.2}]          ;# output trunks: OUTN at -xt, OUTP at +xt
set xe [expr {$tx + $ringx}]
hwire m2 [expr {-$xt}] $xe $sdq $strap
hwire m2 [expr {-$xe}] $xt [expr {-$sdq}] $strap
via v2 [expr {-$xt}] $sdq
via v2 $xt [expr {-$sdq}]

# output bars for the MOS neutraliser straps: OUTP pair above to the right trunk, OUTN pair
# below to the left. Each bar runs on past the far MOS neutraliser's tap, so that all
# four lie under their bar alike (a bar ending over one would load its gate less).
set xnb [expr {$tx - $xtn + 0.5}]
rect m3 [expr {-$xnb}] $cb $xt [expr {$cb + 0.8}]
rect m3 [expr {-$xt}] [expr {-$cb - 0.8}] $xnb [expr {-$cb}]

# deep n-well ring to VDD, out past the trunks
set xv [expr {$xt + 1.5}]
foreach s {1 -1} {
    hwire m1 [expr {$s * $nrx}] [expr {$s * ($xv + 0.2)}] 0 0.4
    via v1 [expr {$s * $xv}] 0
}

# ---------------------------------------------------------------- load resistors
# Rows across, alternating RLP and RLN, a dummy row above and below. RLP runs from
# OUTP at row 0 right, RLN from OUTN at row 1 left; each turns at alternate ends, two rows
# down, and both end at MID under the block.
set rl [expr {$rtot / $rseg}]
set rp [expr {$rw + 0.48}]
set ry0 [expr {-$cb - 0.8 - 1.6}]   ;# dummy row above
set rhe [expr {$rl / 2.0 + 2.13}]   ;# head outer end
set res [devcell sky130_fd_pr__res_high_po_0p35 w $rw l $rl guard 0]
for {set r -1} {$r <= 2 * $rseg} {incr r} {
    set yr($r) [expr {$ry0 - ($r + 1) * $rp}]
    place $res xr[expr {$r + 2}] 0 $yr($r) 0 1
}
set la [expr {$rhe + 0.65}]    ;# met1 bridges, outside the heads
set lb [expr {$rl / 2.0 + 0.6}]  ;# met2 bridges, over the heads
proc bridge1 {s r0 r1} {
    global yr la rhe
    foreach r [list $r0 $r1] { hwire m1 [expr {$s * ($rhe - 0.2)}] [expr {$s * ($la + 0.15)}] $yr($r) 0.3 }
    vwire m1 [expr {$s * $la}] $yr($r0) $yr($r1) 0.3
}
proc bridge2 {s r0 r1} {
    global yr lb
    via v1 [expr {$s * $lb}] $yr($r0)
    via v1 [expr {$s * $lb}] $yr($r1)
    vwire m2 [expr {$s * $lb}] $yr($r0) $yr($r1) 0.3
}
set last [expr {2 * $rseg - 1}]
for {set k 0} {$k < $rseg - 1} {incr k} {
    # RLP turns left then right from row 0, RLN right then left from row 1; RLN and the
    # first RLP turn on met1 outside the heads, the other RLP turns on met2 over the heads
    set p [expr {2 * $k}]
    set s [expr {$k % 2 == 0 ? -1 : 1}]
    if {$k == 0} { bridge1 $s $p [expr {$p + 2}] } else { bridge2 $s $p [expr {$p + 2}] }
    bridge1 [expr {-$s}] [expr {$p + 1}] [expr {$p + 3}]
}
# MID joins the two chain ends under the block
set ymid [expr {$yr([expr {2 * $rseg}]) - 1.0}]
foreach s {1 -1} r [list [expr {$last - 1}] $last] {
    via v1 [expr {$s * $lb}] $yr($r)
    vwire m2 [expr {$s * $lb}] $yr($r) $ymid 0.3
}
hwire m2 [expr {-$lb - 0.15}] [expr {$lb + 0.15}] $ymid 0.4
# ends: OUTP right of row 0, OUTN left of row 1
hwire m1 [expr {$rhe - 0.2}] [expr {$xt + 0.2}] $yr(0) 0.3
via v1 $xt $yr(0)
via v2 $xt $yr(0)
via v1 [expr {-$lb}] $yr(1)
hwire m2 [expr {-$xt - 0.2}] [expr {-$lb}] $yr(1) 0.3
via v2 [expr {-$xt}] $yr(1)

# ---------------------------------------------------------------- VSS ring
set gx [expr {$xv + 1.5}]
set gtop [expr {$cb + 0.8 + 1.6}]   ;# as far over the OUTP bar as the upper dummy's VSS line is under the OUTN bar
set gbot [expr {$ymid - 1.2}]
tapring psd psc [expr {-$gx}] $gbot $gx $gtop
# dummy resistors: both heads to VSS
foreach r [list -1 [expr {2 * $rseg}]] {
    foreach s {1 -1} { hwire m1 [expr {$s * ($rhe - 0.2)}] [expr {$s * $gx}] $yr($r) 0.3 }
}
# MOS neutraliser taps: up to the ring, down to the upper dummy's VSS line
foreach sx {1 -1} {
    vwire m1 [expr {$sx * ($tx - $xtn)}] $ymn $gtop 0.3
    vwire m1 [expr {$sx * ($tx - $xtn)}] [expr {-$ymn}] $yr(-1) 0.3
}

# ---------------------------------------------------------------- absorbers
# n-well block above the VSS ring. Rows from the bottom: MB as CDDC, then MA as BA under
# AB (common centroid over two rows). A, C drive OUTP; B, D drive OUTN.
set ybase [expr {$gtop + 1.6}]      ;# n-tap ring, bottom side
set ymb [expr {$ybase + 0.9 + 1.0 + $bw / 2.0 + $gpp}]
set ymb2 [expr {$ymb + $bw / 2.0 + $gpp + 0.8 + $aw / 2.0 + $gpp}]
set yma [expr {$ymb2 + 2 * ($aw / 2.0 + $gpp + 0.93)}]
set sdp [expr {0.25 * $aw}]
set sdb [expr {0.25 * $bw}]

set rowb [mosrow sky130_fd_pr__pfet_01v8 $bw $bl $ymb \
    [list {dum 1 0} [list C $bnf 0] [list D $bnf 0] [list D $bnf 1] [list C $bnf 1] {dum 1 1}] xmb $gpp]
set rowa2 [mosrow sky130_fd_pr__pfet_01v8 $aw $al $ymb2 \
    [list {dum 1 0} [list B $anf 0] [list A $anf 1] {dum 1 1}] xmab $gpp]
set rowa1 [mosrow sky130_fd_pr__pfet_01v8 $aw $al $yma \
    [list {dum 1 0} [list A $anf 0] [list B $anf 1] {dum 1 1}] xmaa $gpp]
set pb [lindex $rowb 0]; set pa2 [lindex $rowa2 0]; set pa1 [lindex $rowa1 0]
set hp [expr {max([lindex $rowb 1], [lindex $rowa1 1])}]
set prx [expr {$hp + 0.9}]

rowvias $pb $bl $ymb 0 [dict create C $sdb D [expr {-$sdb}]]
rowvias $pa2 $al $ymb2 0 [dict create A [expr {-$sdp}] B $sdp]
rowvias $pa1 $al $yma 0 [dict create A $sdp B [expr {-$sdp}]]
# VDD straps to the ring
foreach y [list $ymb $ymb2 $yma] {
    hwire m2 [expr {-$prx}] $prx $y $strap
    via v1 [expr {-$prx}] $y
    via v1 $prx $y
}
# output straps to the trunks, equal in length: OUTP above the centre of the MB and upper
# MA rows, below it in the lower MA row; OUTN opposite
foreach y [list $ymb $ymb2 $yma] d [list $sdb [expr {-$sdp}] $sdp] hx [list [lindex $rowb 1] [lindex $rowa2 1] [lindex $rowa1 1]] {
    hwire m2 [expr {-$hx}] $xt [expr {$y + $d}] $strap
    hwire m2 [expr {-$xt}] $hx [expr {$y - $d}] $strap
    via v2 $xt [expr {$y + $d}]
    via v2 [expr {-$xt}] [expr {$y - $d}]
}
# gate lines: PC under the MB row; IBP between the MA rows
set ypc [expr {$ymb - $bw / 2.0 - $gpp - 1.0}]
gatestubs $pb $bw $ymb $gpp C -1 $ypc
gatestubs $pb $bw $ymb $gpp D -1 $ypc
lassign [span $pb C] a b
hwire m2 $a $b $ypc $gline
set yib [expr {($ymb2 + $yma) / 2.0}]
foreach r [list A B] {
    gatestubs $pa2 $aw $ymb2 $gpp $r 1 $yib
    gatestubs $pa1 $aw $yma $gpp $r -1 $yib
}
lassign [span $pa1 A] a b
lassign [span $pa1 B] c d
hwire m2 [expr {min($a,$c)}] [expr {max($b,$d)}] $yib $gline

set ptop [expr {$yma + $aw / 2.0 + $gpp + 0.9}]
tapring nsd nsc [expr {-$prx}] $ybase $prx $ptop
# n-tap across the middle, on li under the IBP stubs, for latch-up distance
rect nsd [expr {-$prx}] [expr {$yib - $tapw / 2.0}] $prx [expr {$yib + $tapw / 2.0}]
rect nsc [expr {-$prx + 0.3}] [expr {$yib - 0.085}] [expr {$prx - 0.3}] [expr {$yib + 0.085}]
rect li [expr {-$prx}] [expr {$yib - 0.165}] $prx [expr {$yib + 0.165}]
rect nwell [expr {-$prx - 0.8}] [expr {$ybase - 0.8}] [expr {$prx + 0.8}] [expr {$ptop + 0.8}]

# VDD links from the deep n-well ring to the n-tap ring
foreach s {1 -1} {
    vwire m2 [expr {$s * $xv}] 0 $ybase 0.4
    hwire m2 [expr {$s * $prx}] [expr {$s * ($xv + 0.2)}] $ybase 0.4
    via v1 [expr {$s * $prx}] $ybase
}

# output trunks, from the resistors to the top absorber row
vwire m3 [expr {-$xt}] $yr(1) [expr {$yma + $sdp}] $trunkw
vwire m3 $xt $yr(0) [expr {$yma + $sdp}] $trunkw

# ---------------------------------------------------------------- ports
pin VDD m1 0 $ptop
pin VSS m1 0 $gbot
pin GP1 m2 [expr {-$tx}] $ygq
pin GN1 m2 [expr {-$tx}] [expr {-$ygq}]
pin GP2 m2 $tx [expr {-$ygq}]
pin GN2 m2 $tx $ygq
pin OUTP m3 $xt 0
pin OUTN m3 [expr {-$xt}] 0
pin SP m1 [expr {-$tx}] [expr {-$ringy}]
pin SN m1 $tx $ringy
pin MID m2 0 $ymid
pin IBP m2 0 $yib
pin PC m2 0 $ypc

# ---------------------------------------------------------------- output and checks
# GDS first: the DRC below loads its own CIF style
cif ostyle gdsii
file mkdir [file dirname $out]
gds write $out
select top cell
set bb [box values]
drc style drc(full)
drc check
drc catchup
set errs [drc list count total]
puts [format "vga layout: %.2f x %.2f um, Magic DRC errors: %s" \
    [expr {([lindex $bb 2] - [lindex $bb 0]) * 0.005}] [expr {([lindex $bb 3] - [lindex $bb 1]) * 0.005}] $errs]
if {[info exists env(VGA_DRC_WHY)]} { puts [drc listall why] }
quit -noprompt
