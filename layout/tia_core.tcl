# tia_core: the drawn core of limber-disc (tia_preamp + tia_ch), IHP SG13G2, Magic 8.3.
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/tia_core.tcl
# writes build/layout/tia_core.mag (and its generated cells); `make layout` writes the GDS from it. Devices come from the kit's generators; every wire is
# painted here. Floor plan, bottom to top: VSSA strap (M2-M5 over a ptap) | NMOS row and resistors |
# M5 tracks, one a net | PMOS row in one n-well | VDDA strap (M2-M5 over an ntap) | MIM capacitors.
# Each device has its terminals on Metal2 strips (the generator's); sources on a supply run straight
# into the strap in Metal2, other terminals reach their net's M5 track by an M4 drop.
# AIN (pre-amp input: M1, M2, M3 of the mirror) sits at the left end behind a grounded shield (an M4
# wall on VSSA over a ptap column); V2 sits at the right end, the core's width away.
set out [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/layout"}]
file mkdir $out
cellname create tia_core
load tia_core -silent
snap internal

# --- geometry of the floor plan (um) ---
set yN0 3.0         ;# bottom of NMOS diffusions; VSSA strap at y 0..2
set yBarN 2.45      ;# Metal2 bar joining the NMOS sources that are not on VSSA
set yT0 10.2        ;# first M5 track
set pitch 0.6       ;# track and drop pitch
set yP1 30.0        ;# top of PMOS diffusions; VDDA strap at yP1+2 .. yP1+4
set yBarP [expr {$yP1 + 0.55}]
set xL 0.0
set xR 0.0          ;# right end, set after placement

proc r {layer x1 y1 x2 y2} {
    box values [expr {min($x1,$x2)}]um [expr {min($y1,$y2)}]um [expr {max($x1,$x2)}]um [expr {max($y1,$y2)}]um
    paint $layer
}
proc via {t x y} { r $t [expr {$x-0.1}] [expr {$y-0.1}] [expr {$x+0.1}] [expr {$y+0.1}] }
# Metal2 point to Metal3 pad with via2 (the pad takes the via3 of a drop)
proc pad3 {x y} {
    r metal2 [expr {$x-0.3}] [expr {$y-0.145}] [expr {$x+0.3}] [expr {$y+0.145}]
    r metal3 [expr {$x-0.3}] [expr {$y-0.15}] [expr {$x+0.3}] [expr {$y+0.15}]; via via2 $x $y
}

# --- nets: each signal net has one M5 track; drops are M4 verticals from a terminal to it ---
array set track {}
array set drops {}
set segs4 {}
# a drop starts with via3 on a Metal3 strap or pad, or (from a capacitor's tab) with via4 on Metal5
proc drop {net x y {from 3}} { lappend ::drops($net) [list $x $y [expr {$y > $::yT0 + 5 ? "P" : "N"}] $from] }

# --- generated devices, cached by their parameters ---
array set gen {}
proc gcell {args} {
    if {![info exists ::gen($args)]} { set ::gen($args) [magic::gencell_makecell {*}$args] }
    return $::gen($args)
}
proc place {cell name x y} {
    load tia_core -silent
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $cell child 0 0
    identify $name
}

# mos NAME n|p X NF W L S D G ?options?: X is the left strip. W is the finger width. Strips k = 0..NF
# alternate source (even) and drain (odd). Options: dnets {net per drain strip}, dy {net offset}
# (strap height above the diffusion's middle), dx {net x} (drop place), dummy 1 (gate on the supply),
# dfirst 1 (drains on the even strips, both ends included, so an odd number of drain strips puts one
# in the middle: the common centroid of a 1:N mirror whose small side is one drain strip).
array set cur {n 1.0 p 1.0}
proc mos {name t x nf w l S D G args} {
    array set o {dnets {} dummy 0 vfull 0 dfirst 0}
    array set o $args
    set p [expr {$l + 0.38}]
    set x0 [expr {$x + $nf*$p/2.0}]
    # sources (even strips) stay in Metal1 (the generator's viadrn 0): less source-drain coupling
    # drain vias over half the finger (less drain metal beside the sources; clear of the gate bar of
    # long gates); option vfull 1 keeps them whole where drain straps sit off the middle
    set cov [expr {$o(vfull) ? ($l < 0.5 ? {viadrn 0} : {viasrc 80 viadrn 0}) : {viasrc 50 viadrn 0}}]
    # the generator's viadrn strips are the even ones: with dfirst the via coverage swaps sides
    if {$o(dfirst)} { set cov [string map {viasrc viadrn viadrn viasrc} $cov] }
    # narrow fingers: the drain strap away from the gate (less gate-drain metal)
    set dyd [expr {$w < 1.5 ? ($t eq "n" ? -0.45 : 0.45) : 0.0}]
    if {$t eq "n"} {
        set sup VSSA; set yc [expr {$::yN0 + $w/2.0}]; set y0 [expr {$yc + 0.095}]
        set cell [gcell sg13g2::sg13_lv_nmos w $w l $l nf $nf m 1 conn_gates 1 topc 1 botc 0 {*}$cov]
        set yg [expr {$yc + $w/2.0 + 0.22}]; set ybar $::yBarN; set yrail 1.9; set yr1 1.6
    } else {
        set sup VDDA; set yc [expr {$::yP1 - $w/2.0}]; set y0 [expr {$yc - 0.095}]
        set cell [gcell sg13g2::sg13_lv_pmos w $w l $l nf $nf m 1 conn_gates 1 topc 0 botc 1 {*}$cov]
        set yg [expr {$yc - $w/2.0 - 0.22}]; set ybar $::yBarP; set yrail [expr {$::yP1 + 2.1}]; set yr1 [expr {$::yP1 + 2.4}]
    }
    place $cell $name $x0 $y0
    set xr [expr {$x + $nf*$p}]
    # strips by net: sources (even) and drains (odd)
    array set st {}
    for {set k 0} {$k <= $nf} {incr k} {
        set xk [expr {$x + $k*$p}]
        set odd [expr {($k + $o(dfirst)) % 2}]
        if {!$odd} { set n $S } elseif {[llength $o(dnets)]} { set n [lindex $o(dnets) [expr {$k/2}]] } else { set n $D }
        if {$o(dummy)} { set n $sup }
        lappend st($odd,$n) $xk
    }
    foreach key [array names st] {
        lassign [split $key ,] odd n
        set xs $st($key)
        set xa [lindex $xs 0]; set xb [lindex $xs end]
        if {!$odd && $n eq $sup} {
            # sources on the supply: Metal1 straight into the strap's Metal1
            foreach xk $xs { r metal1 [expr {$xk-0.13}] $yc [expr {$xk+0.13}] $yr1 }
        } elseif {!$odd} {
            # sources off the supply: Metal1 bar beside the diffusion, drop at the left
            set xd [expr {[info exists o(dx,$n)] ? $o(dx,$n) : $x - 0.6}]
            foreach xk $xs { r metal1 [expr {$xk-0.13}] $yc [expr {$xk+0.13}] $ybar }
            r metal1 [expr {min($xa,$xd)-0.13}] [expr {$ybar-0.15}] [expr {max($xb,$xd)+0.13}] [expr {$ybar+0.15}]
            r metal1 [expr {$xd-0.3}] [expr {$ybar-0.15}] [expr {$xd+0.3}] [expr {$ybar+0.15}]
            via via1 $xd $ybar
            pad3 $xd $ybar
            drop $n $xd $ybar
        } elseif {$n eq $sup} {
            # drains on the supply (dummies, gate capacitors): Metal2 into the strap
            foreach xk $xs { r metal2 [expr {$xk-0.1}] $yc [expr {$xk+0.1}] $yrail }
        } else {
            # drains: Metal3 strap over the strips, drop at the right
            set xd [expr {[info exists o(dx,$n)] ? $o(dx,$n) : $xr + 0.6}]
            set yd [expr {$yc + ([info exists o(dy,$n)] ? $o(dy,$n) : $dyd)}]
            set h [expr {$w < 1.5 ? 0.1 : 0.15}]
            r metal3 [expr {min($xa,$xd)-0.3}] [expr {$yd-$h}] [expr {max($xb,$xd)+0.3}] [expr {$yd+$h}]
            foreach xk $xs {
                via via2 $xk $yd
                # short strips (narrow fingers) grow away from the gate to the minimum Metal2 area
                set ye [expr {$t eq "n" ? $yc - max($w/2.0-0.135, 0.65) : $yc + max($w/2.0-0.135, 0.65)}]
                r metal2 [expr {$xk-0.1}] $yc [expr {$xk+0.1}] $ye
            }
            drop $n $xd $yd
        }
    }
    # gate: the generator's Metal2 gate bar (or pad) at the channel side
    if {$o(dummy)} {
        set x1 [expr {$x + $p}]
        r metal2 [expr {$x0-0.3}] [expr {$yg-0.145}] [expr {$x0+0.3}] [expr {$yg+0.145}]
        via via2 $x0 $yg; via via2 $x1 $yc
        r metal3 [expr {$x0-0.15}] [expr {min($yc,$yg)-0.15}] [expr {$x1+0.15}] [expr {max($yc,$yg)+0.15}]
    } else {
        set xg [expr {[info exists o(dx,$G)] ? $o(dx,$G) : $x0}]
        pad3 $xg $yg
        drop $G $xg $yg
    }
    set ::cur($t) [expr {$xr + 2.0}]
    return $xr
}
proc nmos {name nf w l S D G args} { mos $name n $::cur(n) $nf $w $l $S $D $G {*}$args }
proc pmos {name nf w l S D G args} { mos $name p $::cur(p) $nf $w $l $S $D $G {*}$args }
proc skip {t dx} { set ::cur($t) [expr {$::cur($t) + $dx}] }
proc at {t x} { set ::cur($t) $x }

# rppd array: NAME X L NX {pad net ...}; pads are t0..t(NX-1) (top) and b0.. (bottom); segment 0 and
# NX-1 are dummies tied to VSSA. links {{t1 t2} ...} join pads of one end in Metal2.
proc rarray {name x w l nx pads links} {
    set cell [gcell sg13g2::rppd w $w l $l nx $nx bar 0 guard 0]
    set pw [expr {$w + 0.48}]
    set x0 [expr {$x + ($nx-1)*$pw/2.0}]
    set yb [expr {$::yN0 + 0.3}]
    set y0 [expr {$yb + $l/2.0 + 0.24}]
    place $cell $name $x0 $y0
    set yt [expr {$y0 + $l/2.0 + 0.24}]
    foreach k [list 0 [expr {$nx-1}]] {
        set xk [expr {$x + $k*$pw}]
        r metal2 [expr {$xk-0.18}] 1.9 [expr {$xk+0.18}] [expr {$yt+0.18}]
    }
    foreach lk $links {
        lassign $lk a b
        set ya [expr {[string index $a 0] eq "t" ? $yt : $yb}]
        set xa [expr {$x + [string range $a 1 end]*$pw}]; set xb [expr {$x + [string range $b 1 end]*$pw}]
        r metal2 $xa [expr {$ya-0.18}] $xb [expr {$ya+0.18}]
    }
    foreach {pd n dxo} $pads {
        set y [expr {[string index $pd 0] eq "t" ? $yt : $yb}]
        set xk [expr {$x + [string range $pd 1 end]*$pw}]
        set xd [expr {$xk + $dxo}]
        via via2 $xk $y
        r metal2 [expr {$xk-0.18}] [expr {$y-0.3}] [expr {$xk+0.18}] [expr {$y+0.3}]
        r metal3 [expr {min($xk,$xd)-0.3}] [expr {$y-0.15}] [expr {max($xk,$xd)+0.3}] [expr {$y+0.15}]
        drop $n $xd $y
    }
    set ::cur(n) [expr {$x + ($nx-1)*$pw + 3.0}]
}

# chain N A B ?END?: the next N segments of a resistor block in series (snake) from net A, at pad END
# (b bottom, t top) of the first segment, to net B; an empty net gets no drop. Returns the far end.
set rp {}; set rl {}; set rseg 1
proc chain {n a b {e b}} {
    global rp rl rseg
    if {$a ne ""} { lappend rp ${e}$rseg $a 0 }
    for {set k 0} {$k < $n-1} {incr k} {
        set s [expr {$rseg+$k}]
        set o [expr {$e eq "b" ? "t" : "b"}]
        lappend rl [list ${o}$s ${o}[expr {$s+1}]]
        set e $o
    }
    set far [expr {$e eq "b" ? "t" : "b"}]
    if {$b ne ""} { lappend rp ${far}[expr {$rseg+$n-1}] $b 0 }
    incr rseg $n
    return $far
}

# cap_cmim group: NAME X W L NX TOP BOTTOM TOPX BOTX. NX units of W x L side by side below the VSSA
# strap (the kit's MIM may not exceed 5625 um2 a device), their bottom plates (Metal5) joined, their
# top plates (TopMetal1) joined. A VSSA bottom plate ties to the strap through via4/via3 in a tab;
# another net leaves by a Metal5 tab at BOTX and the top plate by a TopMetal1 strap at TOPX, each
# into the NMOS row, where an M4 drop takes it to its track.
proc mim {name x w l nx top bot topx botx} {
    set cell [gcell sg13g2::cap_cmim w $w l $l]
    set pitch [expr {$w + 1.2}]
    set yc [expr {-0.4 - $l/2.0}]
    for {set i 0} {$i < $nx} {incr i} {
        place $cell ${name}_$i [expr {$x + 0.6 + $w/2.0 + $i*$pitch}] $yc
    }
    set xa [expr {$x + 0.6}]; set xb [expr {$x + $nx*$pitch - 0.6}]
    r metal5 $x [expr {$yc - $l/2.0 - 0.6}] [expr {$x + $nx*$pitch}] 0.2
    r metal6 [expr {$xa + 0.2}] [expr {$yc - $l/2.0 + 0.2}] [expr {$xb - 0.2}] [expr {$yc + $l/2.0 - 0.2}]
    if {$bot eq "VSSA"} {
        r metal5 $x 0.2 [expr {$x + $nx*$pitch}] 1.8
        r metal4 [expr {$x + 0.3}] 0.3 [expr {$x + $nx*$pitch - 0.3}] 1.7
        foreach v {via3 via4} { r $v [expr {$x + 0.5}] 0.5 [expr {$x + $nx*$pitch - 0.5}] 1.5 }
    } else {
        r metal5 [expr {$botx-0.5}] 0.2 [expr {$botx+0.5}] 3.8
        drop $bot $botx 3.4 4
    }
    r metal6 [expr {$topx-1.0}] [expr {$yc + $l/2.0 - 1.0}] [expr {$topx+1.0}] 6.8
    r metal5 [expr {$topx-0.8}] 5.1 [expr {$topx+0.8}] 6.7
    r via5 [expr {$topx-0.5}] 5.4 [expr {$topx+0.5}] 6.4
    drop $top $topx 5.9 4
}

# ============================ placement ============================
# NMOS row, left to right. The input mirror M3:M4 = 1:5 is one row of 12 fingers (8 um), its drain
# strips in the order B B B A B B B (A = M3 on AIN, B = M4 on D4; the end strips serve one finger):
# common-centroid, with a dummy finger (gate on VSSA) at each end.
# The pre-amp's bias filters at the left end, so that its bias lines (M1's PBF, M2's VB2, M5's NBF
# above all) run nowhere near V2 and X: RF1-RF4 as 25 um rppd segments between the straps, RF5
# (96 um) as 8 x 12 um, then the gate capacitors, 16 to 18 um fingers between the straps (no
# diffusion farther than 20 um from its tie, LU.a/LU.b), NMOS (to VSSA) then PMOS (to VDDA).
at n 1.0
chain 8 IPA1 PBF
chain 8 NB NBF
chain 8 VBR VB2
chain 8 VCR VCAS
rarray RBp $cur(n) 0.5 25 [expr {$rseg + 1}] $rp $rl
skip n -1.0
rarray RF5a $cur(n) 0.5 12 10 {b1 P6 0 b8 P6F 0} {{t1 t2} {b2 b3} {t3 t4} {b4 b5} {t5 t6} {b6 b7} {t7 t8}}
nmos MCF2 20 18 0.5 VSSA VSSA NBF
nmos MCF4 20 18 0.5 VSSA VSSA VCAS
set xC0 [expr {$cur(n) + 1.0}]
at p [expr {$xC0 + 1.0}]
pmos MCF1 23 15.65 0.5 VDDA VDDA PBF
pmos MCF5 23 15.65 0.5 VDDA VDDA P6F
set xm0 [expr {$cur(p) + 2.0}]

# one micron clear of the gate capacitors' n-well, whose foot (8 um up) the 8 um fingers reach
at n [expr {$xm0 + 1.0}]
# M3:M4 (1:5): twelve 8 um fingers (the schematic's finger width; 4 um fingers raised G by 16 mV,
# design notes), drains first: M3 is the middle drain strip (two fingers), M4 the six around it
# (ten fingers, the two end strips one finger each), one common centroid; a dummy at each end.
nmos DM3a 1 8 0.13 VSSA VSSA VSSA dummy 1
set xcc $cur(n)
set xccr [nmos M34 12 8 0.13 VSSA - G dfirst 1 dnets {D4 D4 D4 AIN D4 D4 D4} \
    vfull 1 dy,AIN 1.0 dy,D4 -1.0 dx,AIN [expr {$xcc + 6*0.51}] dx,G [expr {$xcc + 6*0.51 + 2.0}]]
nmos DM3b 1 8 0.13 VSSA VSSA VSSA dummy 1
# the row goes on where the earlier 24-finger mirror ended: the drops of M5 and the shield are
# placed against the PMOS row above (M1, M2), which keeps its length
skip n 5.12
nmos M5 5 6 2 VSSA G NBF
set xsh [expr {$cur(n) + 0.5}]
skip n 3.0
nmos M4R 1 1.5 0.13 VSSA D4R G
nmos MCR 2 3 0.13 D4R P6 VCAS
nmos MC 10 4 0.13 D4 V1 VCAS
nmos MSA 1 4 0.25 TLa PDA V1
nmos MSB 1 4 0.25 TLa P6 VR
nmos MTT 4 6 1 VSSA TLa NT
nmos MNT 4 6 1 VSSA NT NT
nmos MNB 1 6 2 VSSA NB NB
nmos MNS 1 4 2 VSSA VBR NBS
nmos MNBS 1 4 2 VSSA NBS NBS
nmos MNC 2 5.5 0.13 VCS VCR VCR
nmos MT4 1 0.72 1 VSSA VCS VCR
skip n 1.0
rarray R1 $cur(n) 1.0 7.5 3 {t1 VDDA -1.2 b1 V1 -2.0} {}
# Cherry-Hooper stage
nmos MREP 1 1 0.13 VSSA VREP VREP
nmos MXR 4 1 0.13 VSSA VXR VXR
nmos MT 2 1 0.13 VSSA TLb VXR
nmos MS1 4 6 0.5 TL1 VREP VS
nmos MS2 4 6 0.5 TL2 SD VXR dx,SD [expr {$cur(n) + 4*0.88 + 1.2}]
skip n 1.0
rarray RD $cur(n) 0.5 5 4 {t1 TL1 0 t2 TL2 0 b1 TLb -2.2} {{b1 b2}}
# X and V2 short: RX and the feedback tee sit between the two gm devices
nmos MG1 48 1 0.13 VSSA X A
skip n 1.0
rarray RXa $cur(n) 0.5 6 3 {t1 X 0 b1 VXR -2.0} {}
rarray RF $cur(n) 0.5 6.5 4 {t1 X 0 t2 V2 0 b1 T -2.2} {{b1 b2}}
rarray RZa $cur(n) 0.5 0.5 3 {t1 T 0 b1 TZ -2.0} {}
nmos MG2 48 1 0.13 VSSA V2 X

# PMOS row, left to right: M1 and M2 on AIN first, then the pre-amp's bias and mirrors, then the
# Cherry-Hooper loads.
at p $xm0
pmos M1 18 6 0.3 VDDA AIN PBF
pmos M2 24 5 0.18 AIN G VB2
at p [expr {max($cur(p), $xsh + 3.5)}]
pmos M6 32 4 0.25 VDDA D4 P6F
pmos MP6R 2 4 0.25 VDDA P6 P6
pmos MDA 2 4 0.25 VDDA PDA PDA
pmos MT1 1 1.85 0.25 VDDA VR VBR
pmos M2R 4 6 0.18 VR VBR VBR
pmos MPB1 2 6 0.3 VDDA IPA1 IPA1
pmos MPB2 2 6 0.3 VDDA IPA2 IPA2
pmos MPN 2 6 0.3 VDDA NB IPA2
pmos MPNS 2 6 0.3 VDDA NBS IPA2
# MNBS (4.38 um of row) and MPNS (3.36 um) move both rows and the MIMs below by the same 4.38 um
skip p 1.02
pmos MPC 2 6 0.3 VDDA VCR IPA2
pmos MPT 2 5.76 0.3 VDDA NT IPA2
pmos MQB1 1 4 0.2 VDDA ICH1 ICH1
pmos MQB2 1 4 0.2 VDDA ICH2 ICH2
pmos MQR 1 2 0.2 VDDA VREP ICH2
pmos MQX 2 4 0.2 VDDA VXR ICH2
pmos MPS2 4 4 0.5 VDDA SD SD
pmos MPS1 4 4 0.5 VDDA VREP SD
pmos MP1 48 2 0.2 VDDA X PB1
pmos MP2 48 2 0.2 VDDA V2 PB2

set xNW1 [expr {max($cur(n), $cur(p)) - 1.0}]

# The Cherry-Hooper's passives at the right end: its resistor block (25 um rppd segments between
# the straps), R2 and the V2 servo V2-RS1-RS-VS-RSH-VXR (RS1 and RS in one run) nearest to keep A
# and V2 short, then RB1 and RB2; then its gate capacitors.
set rp {}; set rl {}; set rseg 1
chain 12 VREP A
chain 32 V2 VS
set vs [expr {$rseg - 1}]
chain 100 "" VXR
lappend rl [list b$vs b[expr {$vs+1}]]
chain 4 PB1 ICH1
chain 4 ICH1 PB2
at n [expr {$xNW1 + 3.0}]
rarray RBc $cur(n) 0.5 25 [expr {$rseg + 1}] $rp $rl
skip n 1.0
nmos MCX 7 17.14 0.5 VSSA VSSA VXR
set xC2 [expr {$cur(n) + 1.0}]
at p [expr {$xC2 + 1.0}]
pmos MCB1 20 16 0.5 VDDA VDDA PB1
pmos MCB2 20 16 0.5 VDDA VDDA PB2
set xC3 [expr {$cur(p) - 1.0}]

# MIM capacitors below the VSSA strap: CF3 (VB2's AC ground) under M2, C1 (V1 to A, the
# Cherry-Hooper's input high-pass) under the first stage, CF (the tee's shunt) beside it, CS (the V2
# servo's integrator, 6400 um2 as 9 devices: the kit's MIM stops at 5625 um2) under the rest.
mim CF3 [expr {$xm0 + 17.0}] 27.76 24 2 VB2 VSSA [expr {$xm0 + 21.0}] 0
mim C1 [expr {$xm0 + 87.38}] 20 20 1 V1 A [expr {$xm0 + 91.38}] [expr {$xm0 + 97.98}]
mim CF [expr {$xm0 + 109.38}] 24 12 1 TZ VSSA [expr {$xm0 + 131.58}] 0
mim CS [expr {$xm0 + 135.38}] 26.665 26.67 9 VS VSSA [expr {$xm0 + 169.58}] 0

set xR [expr {max($cur(n), $cur(p)) + 1.0}]

# ============================ supplies and shield ============================
# VSSA: ptap along the bottom, strap in Metal1..Metal3 (2 um); VDDA: ntap in the n-well, same strap.
# M4 drops and M5/TopMetal1 tabs of the capacitors cross the straps.
foreach {net y} [list VSSA 0.0 VDDA [expr {$yP1 + 2.0}]] {
    if {$net eq "VSSA"} {
        r psd [expr {$xL+0.3}] [expr {$y+0.3}] [expr {$xR-0.3}] [expr {$y+1.7}]
        r psc [expr {$xL+0.5}] [expr {$y+0.5}] [expr {$xR-0.5}] [expr {$y+1.5}]
    } else {
        foreach {a b} [list $xC0 $xNW1 $xC2 $xC3] {
            r nsd [expr {$a+0.3}] [expr {$y+0.3}] [expr {$b-0.3}] [expr {$y+1.7}]
            r nsc [expr {$a+0.5}] [expr {$y+0.5}] [expr {$b-0.5}] [expr {$y+1.5}]
        }
    }
    r metal1 $xL [expr {$y+0.3}] $xR [expr {$y+1.7}]
    foreach m {metal2 metal3} { r $m $xL $y $xR [expr {$y+2.0}] }
    foreach v {via1 via2} { r $v [expr {$xL+0.3}] [expr {$y+0.5}] [expr {$xR-0.3}] [expr {$y+1.5}] }
}
r nwell $xC0 [expr {$yP1 - 22.0}] $xm0 [expr {$yP1 + 4.3}]
r nwell $xm0 [expr {$yP1 - 8.0}] $xNW1 [expr {$yP1 + 4.3}]
r nwell $xC2 [expr {$yP1 - 22.0}] $xC3 [expr {$yP1 + 4.3}]
# shield: a ptap column in the NMOS row and an M4 wall on VSSA from the strap to the PMOS row
r psd [expr {$xsh-0.7}] 1.7 [expr {$xsh+0.7}] 11.0
r psc [expr {$xsh-0.5}] 1.9 [expr {$xsh+0.5}] 10.8
r metal1 [expr {$xsh-0.7}] 1.7 [expr {$xsh+0.7}] 11.0
r via1 [expr {$xsh-0.5}] 2.2 [expr {$xsh+0.5}] 10.8
r metal2 [expr {$xsh-0.6}] 0.0 [expr {$xsh+0.6}] 11.0
r via2 [expr {$xsh-0.5}] 2.2 [expr {$xsh+0.5}] 10.8
r metal3 [expr {$xsh-0.6}] 0.0 [expr {$xsh+0.6}] 11.0
r via3 [expr {$xsh-0.5}] 2.2 [expr {$xsh+0.5}] 10.8
r metal4 [expr {$xsh-0.5}] 0.0 [expr {$xsh+0.5}] [expr {$yP1 - 7.5}]

# ============================ nets ============================
# One M5 track a net, from the table below (index from the bottom of the channel); VDDA's drops end on
# its strap. The signal nets V1, A, AIN, G, X and V2 have no neighbouring track along their length. Each drop is an M4 vertical with via3 at the terminal and via4 at the track.
array set port {}
set tracks {
    D4R 0 TLa 0 TL1 0 T 0   VCS 1 TLb 1 TZ 1   TL2 2   NBF 3 NBS 3 VS 3   VCAS 4 VXR 4   P6 5 VREP 5
    V1 7 A 7   AIN 8   G 9 X 9   D4 10   NT 11 V2 11   P6F 12   VBR 13 SD 13   PDA 14 ICH2 14
    VR 15   VCR 16   NB 17   VB2 18 PB1 18   PBF 19 PB2 19   IPA1 20 ICH1 20   IPA2 21
}
foreach {n i} $tracks { set track($n) [expr {$yT0 + $i*$pitch}] }
set track(VDDA) [expr {$yP1 + 3.0}]
set track(VSSA) 1.0
set segs4 [list [list VSSA $xsh 0.0 [expr {$yP1 - 7.5}] 0.5 W]]
set segs5 {}
set spare 0
foreach net [lsort [array names drops]] {
    if {![info exists track($net)]} { set track($net) [expr {$yT0 + (40 + [incr spare])*$pitch}]; puts "NOTRACK $net" }
    set yt $track($net)
    set xs {}
    foreach d $drops($net) {
        lassign $d x y side from
        if {[info exists env(LAYOUT_DEBUG)]} { puts [format "DROP %-5s %7.2f %6.2f %s" $net $x $y $side] }
        lappend xs $x
        if {$from == 3} { via via3 $x $y } else { via via4 $x $y }
        if {$net in {VDDA VSSA}} { via via3 $x $yt } else { via via4 $x $yt }
        r metal4 [expr {$x-0.15}] [expr {min($y,$yt)-0.15}] [expr {$x+0.15}] [expr {max($y,$yt)+0.15}]
        lappend segs4 [list $net $x [expr {min($y,$yt)-0.15}] [expr {max($y,$yt)+0.15}] 0.15 $side]
    }
    set xa [expr {[tcl::mathfunc::min {*}$xs] - 0.3}]; set xb [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]
    if {$net ni {VDDA VSSA}} {
        if {[info exists port($net)]} {
            if {$port($net) eq "L"} { set xa $xL } else { set xb $xR }
        }
        r metal5 $xa [expr {$yt-0.15}] $xb [expr {$yt+0.15}]
        lappend segs5 [list $net $yt $xa $xb]
        puts [format "NET %-6s track %5.2f  x %7.2f .. %7.2f  drops %d" $net $yt $xa $xb [llength $xs]]
    }
}
# same-layer neighbours of different nets closer than the rule (0.21 um) are reported
set bad 0
foreach a $segs4 {
    foreach b $segs4 {
        lassign $a na xa ya1 ya2 ha sa; lassign $b nb xb yb1 yb2 hb sb
        if {$na ne $nb && abs($xa-$xb) < $ha+$hb+0.21 && $ya1 < $yb2+0.21 && $yb1 < $ya2+0.21} {
            if {$na < $nb} { puts [format "CONFLICT M4 %s(%s) x=%.2f and %s(%s) x=%.2f" $na $sa $xa $nb $sb $xb]; incr bad }
        }
    }
}
foreach a $segs5 {
    foreach b $segs5 {
        lassign $a na ya xa1 xa2; lassign $b nb yb xb1 xb2
        if {$na < $nb && abs($ya-$yb) < 0.51 && $xa1 < $xb2+0.21 && $xb1 < $xa2+0.21} {
            puts "CONFLICT M5 $na and $nb at y=$ya"; incr bad
        }
    }
}
puts "CONFLICTS $bad"

# ============================ ports ============================
proc portlabel {name layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make
}
foreach n {AIN V2 IPA1 IPA2 ICH1 ICH2} {
    foreach s $segs5 { lassign $s nn yt xa xb; if {$nn eq $n} { break } }
    set xm [expr {$n eq "AIN" ? $xa + 0.3 : $xb - 0.3}]
    portlabel $n metal5 [expr {$xm-0.1}] [expr {$yt-0.1}] [expr {$xm+0.1}] [expr {$yt+0.1}]
}
portlabel VDDA metal3 [expr {$xL+0.5}] [expr {$yP1+2.5}] [expr {$xL+1.5}] [expr {$yP1+3.5}]
portlabel VSSA metal3 [expr {$xL+0.5}] 0.5 [expr {$xL+1.5}] 1.5

# ============================ output ============================
select top cell
puts [format "AREA %.1f x %.1f um" [expr {$xR-$xL}] [expr {$yP1+4.3}]]
drc style drc(full)
drc check
drc catchup
puts "MAGIC_DRC [drc list count total]"
cd $out
writeall force
quit -noprompt
