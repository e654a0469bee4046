# pulsegen layout (Magic, IHP SG13G2): draws cells/pulsegen.sch device for device and writes
# build/gds/pulsegen.gds (make layout). Run from the project's root:
#   LAYOUT_GDS=build/gds/pulsegen.gds magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/pulsegen.tcl
#
# What it draws, signal from left to right, and why:
# - the kit's standard cells (read from the kit's GDS, unchanged) on one VSS rail at y = 0 (VDD at 3.78 um):
#   x1, the delay chain xc1..xc7 (one to a 4.4 um slot, with its load Cc1..Cc7 right above its output,
#   since those loads set the reset and sample timing), the reset NOR xr, xc8 and xx
#   (inv_8, node x) on the left; further right,
#   beside the ramp switch, the two matched gate pairs xt1/xt2 (xd -> xdd) and xe1/xe2 (x -> xe), so that
#   the two NAND inputs see alike wiring. Neighbours on one net are joined in Metal1.
# - the transistors, each in an x column of its own: NMOS on the VSS rail, PMOS under a VDD rail at the
#   top of the transistor region, in signal order: Rf (rppd, upright), the ib diode Mbd, the current source
#   Mcs (8 fingers), the switch Msw, the pull-up Mpu, then the NAND (Mnn1/Mnn2, Mnp1/Mnp2) and the three
#   output inverters (Man/Map, Mbn/Mbp, Mon/Mop). The MOS, cap_cmim and rppd are the kit's KLayout PCells
#   (layout/pcells.py), read after `gds readonly true`; this script adds their gate contacts.
# - the ramp node xd kept short, since its load sets the sampling window: Mpu sits low beside Msw, in an
#   n-well joined to the next cell's (whose rail taps bias it); Cd lies over xt1/xt2 with its top plate on
#   xd's own track; the current source's drain ns and the NAND's inner node nm are short Metal2 bars at the
#   NMOS row.
# - a routing channel between the two transistor rows: every other net is one Metal3 track (0.9 um apart),
#   reached by Metal2 drops from its pins. Every pin has an x of its own (no two columns share an x), so no
#   two drops meet; xd and the quiet bias nets take the lowest tracks.
# - above everything the bias filter capacitor Cb (cmim), its bottom plate joined in Metal5 to VSS, its top
#   plate reached by a Metal4 drop, a Metal5 island and a TopMetal1 strap.
# - no estimated wire loads: the schematic no longer carries any (Cw_*); the extraction gives the wiring.
# - a p+ substrate ring in Metal1 around the whole block, tied to VSS: the detector's HBT pair sits next
#   to this block, and the ring takes up the substrate current that the pulse path's sharp edges inject
#   (the rail taps of the rows do the same inside).
# Ports (labelled on metal in this top cell): VDD (Metal1 rail), VSS (Metal1 rail), ref_ck, ib, samp and
# rst (Metal3 tracks). Not drawn: fill, and anything outside this block. Coordinates are in um.

if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
    puts stderr "pulsegen.tcl: PDK_ROOT is not set (the folder that holds the kit ihp-sg13g2)"; quit -noprompt
}
set pdk $env(PDK_ROOT)
set out [expr {[info exists env(LAYOUT_GDS)] ? $env(LAYOUT_GDS) : "build/gds/pulsegen.gds"}]
set pcgds [file rootname $out]_pcells.gds
file mkdir [file dirname $out]

# ---- the kit's PCells, one cell per device variant (w total, ng fingers; names pg_*); Cd, the ramp
# capacitor that sets the sampling window, is a side of wcd um (cells/pulsegen.sch)
set wcd 3.2
set pcells [subst -nocommands {
    pg_n2l5=nmos:w=2u,l=0.5u,ng=1
    pg_n16l5g8=nmos:w=16u,l=0.5u,ng=8
    pg_n4=nmos:w=4u,l=0.13u,ng=1
    pg_n8=nmos:w=8u,l=0.13u,ng=1
    pg_n6g2=nmos:w=6u,l=0.13u,ng=2
    pg_n12g2=nmos:w=12u,l=0.13u,ng=2
    pg_p2=pmos:w=2u,l=0.13u,ng=1
    pg_p8=pmos:w=8u,l=0.13u,ng=1
    pg_p8g2=pmos:w=8u,l=0.13u,ng=2
    pg_p12g2=pmos:w=12u,l=0.13u,ng=2
    pg_p24g4=pmos:w=24u,l=0.13u,ng=4
    pg_c260=cmim:w=2.6u,l=2.6u
    pg_c1200=cmim:w=12u,l=12u
    pg_cd=cmim:w=${wcd}u,l=${wcd}u
    pg_r20=rppd:w=1u,l=20u,b=0
}]
# A PCell file left by an earlier build must not stand in for this one: delete it first, and stop where
# KLayout fails (Magic carries on after a Tcl error, so the proof line at the end must not be reached).
file delete -force $pcgds
if {[catch {exec klayout -b -r layout/pcells.py -rd out=$pcgds -rd cells=[join $pcells ";"]} msg] || ![file exists $pcgds]} {
    puts "pulsegen: the kit's PCells were not written: $msg"
    quit -noprompt
}

drc off
gds readonly true
gds read $pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds
gds read $pcgds
load pulsegen -silent
units microns
snap internal

# ---- drawing helpers
proc f {v} { return [format %.3f $v] }
proc rect {layer x1 y1 x2 y2} {
    box [f $x1]um [f $y1]um [f $x2]um [f $y2]um
    paint $layer
}
proc sq {layer x y half} { rect $layer [expr {$x-$half}] [expr {$y-$half}] [expr {$x+$half}] [expr {$y+$half}] }
proc place {cell name x y} {
    box [f $x]um [f $y]um [f $x]um [f $y]um
    getcell $cell child 0 0 parent [f $x]um [f $y]um
    identify $name
}
# vias with their landing pads (Via1..Via4: one 0.19 um cut; TopVia1: one 0.42 um cut)
proc via1 {x y} { sq metal1 $x $y 0.155; sq metal2 $x $y 0.145; sq via1 $x $y 0.13 }
proc via2 {x y} { sq metal2 $x $y 0.145; sq metal3 $x $y 0.145; sq via2 $x $y 0.13 }
proc via3 {x y} { sq metal3 $x $y 0.145; sq metal4 $x $y 0.145; sq via3 $x $y 0.13 }
proc via4 {x y} { sq metal4 $x $y 0.2; sq metal5 $x $y 0.5; sq via4 $x $y 0.13 }
proc topvia {x y} { sq metal5 $x $y 0.5; sq metal6 $x $y 0.9; sq via5 $x $y 0.31 }
# a tap: diffusion, with a row of contacts 0.12 um inside it (Activ and implant round each contact)
proc tap {diff cont x1 y1 x2 y2} {
    rect $diff $x1 $y1 $x2 $y2
    rect $cont [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
}
# wires: Metal2 drops (vertical), Metal3 tracks (horizontal), Metal4 drops to the capacitors
proc m2v {x y1 y2} { rect metal2 [expr {$x-0.145}] [expr {min($y1,$y2)}] [expr {$x+0.145}] [expr {max($y1,$y2)}] }
proc m4v {x y1 y2} { rect metal4 [expr {$x-0.15}] [expr {min($y1,$y2)}] [expr {$x+0.15}] [expr {max($y1,$y2)}] }

# ---- the routing channel: one Metal3 track per net (y of its own, 0.9 um apart). The ramp node xd and
# the current source's drain ns take the lowest tracks, next to the switch Msw that joins them, so that
# their drops are short; xd's other neighbour is the quiet mirror gate vbn.
set nets {xd vbn ib ref_ck r1 d7 rst x xe xdd pn pa pb samp}
set i 0
foreach net $nets { set track($net) [expr {10.4 + 0.9*$i}]; incr i }
# two nets stay down at the NMOS row, on a Metal2 bar across their strips at this height: the current
# source's drain ns (Mcs to Msw) and the NAND's inner node nm (Mnn1 to Mnn2)
array set local {ns 2.0 nm 4.0}
# a pin: (x, y) on Metal1, joined to its net's track by a Metal2 drop (or, for a local net, a Via1 on
# the strip at the bar's height)
proc pin {net x y} {
    global track pins local
    if {[info exists local($net)]} {
        via1 $x $local($net)
    } elseif {![info exists track($net)]} {
        global yLP
        via1 $x $y
        m2v $x $y $yLP
    } else {
        via1 $x $y
        m2v $x $y $track($net)
        via2 $x $track($net)
    }
    lappend pins($net) $x
}

set yN 0.9     ;# NMOS active bottom
set yLM 5.3    ;# MIM bottom of the loads over the cell row
set yLP 9.3    ;# their top-plate pads
set yPtop 33.0 ;# PMOS active top
set yVDD 34.0  ;# VDD rail of the transistor region

# ---- standard cells on the VSS rail (cell origin at its lower left, VSS centred on y = 0, VDD on 3.78)
proc std {name cell width} {
    global xcur X
    place $cell $name $xcur 0
    set X($name) $xcur
    set xcur [expr {$xcur + $width}]
}
# Metal1 joins between neighbours (Y of one to A of the next, at the pins' height 1.52-1.85)
proc join1 {x1 x2} { rect metal1 $x1 1.52 $x2 1.85 }

# the delay chain: x1, then xc1..xc7 one to a 4.4 um slot, each with its load right above its output
# (Cc1..Cc7 over xc1..xc7; those loads set the reset and sample timing, so their wiring
# stays a few um), then the reset NOR xr, xc8 and xx (x)
set xcur 0.0
std x1 sg13g2_inv_2 1.92
foreach k {1 2 3 4 5 6 7} {
    set xcur [expr {4.4 * $k}]
    std xc$k sg13g2_inv_1 1.44
}
foreach {name cell width} {xr sg13g2_nor2_2 2.88  xc8 sg13g2_inv_2 1.92  xx sg13g2_inv_8 4.80} { std $name $cell $width }
set row1end $xcur
rect metal1 -0.9 3.56 $row1end 4.0            ;# the row's VDD rail, across the gaps, out to the VDD riser
join1 [expr {$X(x1)+0.87}] [expr {$X(xc1)+0.625}]
foreach {a b} {xc1 xc2 xc2 xc3 xc3 xc4 xc4 xc5 xc5 xc6 xc6 xc7} {
    join1 [expr {$X($a)+0.855}] [expr {$X($b)+0.625}]
}
join1 [expr {$X(xc8)+0.87}] [expr {$X(xx)+0.805}]
# pins of the row (inv_1 Y taken high on its strip, clear of the A pin)
pin ref_ck [expr {$X(x1)+0.445}] 1.685
pin r1     [expr {$X(x1)+1.2}]   1.685
foreach k {1 2 3 4 5 6 7} { pin d$k [expr {$X(xc$k)+0.97}] 2.7 }
# the loads over the row: MIM from 5.3 um, top plate by a TopMetal1 strap to a pad at 9.3 um on the
# pin's own drop; bottom plates joined in Metal5 along their lower edge and tied to the VSS rail at x = 3
proc lowcap {name cell w x} {
    global yLM yLP
    place $cell $name [expr {$x - $w/2}] $yLM
    set bottom [expr {$w < 1.64 ? $yLM - 0.055 : $yLM + $w/2}]   ;# (a small cap's TopMetal1 covered whole: TM1.a)
    rect metal6 [expr {$x - 0.9}] $bottom [expr {$x + 0.9}] [expr {$yLP + 0.9}]
    via2 $x $yLP; via3 $x $yLP; via4 $x $yLP; topvia $x $yLP
    sq metal3 $x $yLP 0.2                                        ;# M3.d (area)
}
foreach k {1 2 3 4 5 6 7} { lowcap Cc$k pg_c260 2.6 [expr {$X(xc$k)+0.97}] }
rect metal5 [expr {$X(x1)+1.2-1.305}] [expr {$yLM - 0.6}] [expr {$X(xc7)+0.97+1.9}] [expr {$yLM - 0.2}]
rect metal5 2.4 -0.3 3.6 [expr {$yLM - 0.4}]
via1 3.0 0; via2 3.0 0; via3 3.0 0; via4 3.0 0
foreach layer {metal2 metal3} { sq $layer 3.0 0 0.2 }
pin r1     [expr {$X(xr)+0.94}]  1.685
pin d7     [expr {$X(xr)+1.96}]  1.685
pin rst    [expr {$X(xr)+2.52}]  1.70
pin d7     [expr {$X(xc8)+0.445}] 1.685
pin x      [expr {$X(xx)+3.9}]   1.70

# ---- the transistor columns
# mos TYPE CELL NAME W_FINGER L NG GATE STRIPS: strips left to right; VSS (n) or VDD (p) go to the rail
proc mos {type cell name wf l ng gate strips} {
    global xcur yN yPtop yVDD
    set x0 [expr {$xcur + 1.6}]
    set pitch [expr {$l + 0.38}]
    set x1 [expr {$x0 + $ng*$pitch + 0.30}]
    if {$type eq "n"} { set y0 $yN } else { set y0 [expr {$yPtop - $wf}] }
    place $cell $name $x0 $y0
    set gx2 [expr {$x0 + 0.34 + ($ng-1)*$pitch + $l}]
    if {$type eq "n"} {
        set b1 [expr {$y0 + $wf + 0.18}]; set b2 [expr {$b1 + 0.36}]
        tap psd psc [expr {$x0 - 1.2}] -0.22 [expr {$x1 + 0.4}] 0.22   ;# substrate taps under the rail (abutting)
    } else {
        set b2 [expr {$y0 - 0.18}]; set b1 [expr {$b2 - 0.36}]
        global pspan
        lappend pspan [expr {$x0 - 1.1}] [expr {$x1 + 0.4}]
    }
    set yc [expr {($b1 + $b2)/2}]
    # gate: a poly bar over the finger ends, a contact on a tab left of the active, Via1 further left
    rect poly [expr {$x0 - 0.75}] $b1 $gx2 $b2
    sq pc [expr {$x0 - 0.55}] $yc 0.08
    rect metal1 [expr {$x0 - 1.035}] [expr {$yc - 0.155}] [expr {$x0 - 0.40}] [expr {$yc + 0.155}]
    pin $gate [expr {$x0 - 0.88}] $yc
    set k 0
    foreach net $strips {
        set sx [expr {$x0 + 0.15 + $k*$pitch}]
        if {$net eq "VSS"} {
            rect metal1 [expr {$sx - 0.08}] 0 [expr {$sx + 0.08}] $y0
        } elseif {$net eq "VDD"} {
            rect metal1 [expr {$sx - 0.08}] $yPtop [expr {$sx + 0.08}] $yVDD
        } elseif {$type eq "n"} {
            pin $net $sx [expr {$y0 + $wf - 0.2}]
        } else {
            pin $net $sx [expr {$y0 + 0.2}]
        }
        incr k
    }
    set xcur $x1
}
set mos0 [expr {$row1end + 1.0}]
set xcur $mos0
# Rf: the rppd body upright, ib at its foot, vbn at its head (contacts 0.13-0.43 um beyond the body)
set xr0 [expr {$xcur + 0.6}]
place pg_r20 Rf $xr0 1.4
pin ib  [expr {$xr0 + 0.2}] [expr {1.4 - 0.28}]
pin vbn [expr {$xr0 + 0.8}] [expr {1.4 + 20 + 0.28}]
set xcur [expr {$xr0 + 1.2}]
mos n pg_n2l5    Mbd  2 0.5  1 ib  {VSS ib}
mos n pg_n16l5g8 Mcs  2 0.5  8 vbn {VSS ns VSS ns VSS ns VSS ns VSS}
mos n pg_n4      Msw  4 0.13 1 x   {ns xd}
# Mpu low beside the switch, in an n-well joined to the next standard cell's (whose rail taps bias it),
# its source on that cell's VDD rail: the ramp node xd stays a few um long (its load sets the window)
set x0 [expr {$xcur + 1.6}]
set yMpu 4.6
place pg_p2 Mpu $x0 $yMpu
set b1 [expr {$yMpu + 2 + 0.18}]; set b2 [expr {$b1 + 0.36}]; set yc [expr {($b1 + $b2)/2}]
rect poly [expr {$x0 - 0.75}] $b1 [expr {$x0 + 0.47}] $b2
sq pc [expr {$x0 - 0.55}] $yc 0.08
rect metal1 [expr {$x0 - 1.035}] [expr {$yc - 0.155}] [expr {$x0 - 0.40}] [expr {$yc + 0.155}]
pin x [expr {$x0 - 0.88}] $yc
pin xd [expr {$x0 + 0.66}] [expr {$yMpu + 2 - 0.2}]
set xcur [expr {$x0 + 0.81 + 0.8}]
rect metal1 [expr {$x0 + 0.07}] 3.56 $xcur 4.0               ;# VDD: the cell row's rail, out to Mpu
rect metal1 [expr {$x0 + 0.07}] 3.56 [expr {$x0 + 0.23}] $yMpu ;# Mpu's source
rect nwell [expr {$x0 - 0.5}] 3.6 [expr {$xcur + 0.3}] [expr {$yMpu + 2 + 0.31}]
# the two matched gate pairs, next to the ramp node: xd -> xt1/xt2 -> xdd and x -> xe1/xe2 -> xe,
# with their own VDD riser on their right (the rail at 3.78 um up to the transistors' VDD rail)
foreach {name cell width} {
    xt1 sg13g2_inv_2 1.92  xt2 sg13g2_inv_4 2.88  xe1 sg13g2_inv_2 1.92  xe2 sg13g2_inv_4 2.88
} { std $name $cell $width }
# Cd over xt1/xt2, low: its plate (Metal5) down to the VSS rail there, its top plate on xd's own track
set xcd [expr {$X(xt1) + 2.6}]
place pg_cd Cd [expr {$xcd - $wcd/2}] 5.0
rect metal5 [expr {$xcd - 2.35}] -0.5 [expr {$xcd + 2.35}] 5.0
set xs [expr {$X(xt1) + 1.2}]
via1 $xs 0; via2 $xs 0; via3 $xs 0; via4 $xs 0
foreach layer {metal2 metal3} { sq $layer $xs 0 0.2 }
rect metal6 [expr {$xcd - 0.9}] [expr {5.0 + $wcd/2}] [expr {$xcd + 0.9}] [expr {$track(xd) + 0.9}]
topvia $xcd $track(xd)
via4 $xcd $track(xd)
via3 $xcd $track(xd)
lappend pins(xd) $xcd
set xvr [expr {$xcur + 0.6}]
rect metal1 $xcur 3.56 [expr {$xvr + 0.3}] 4.0
via1 $xvr 3.78
m2v $xvr 3.78 $yVDD
via1 $xvr $yVDD
set xcur [expr {$xvr + 0.6}]
join1 [expr {$X(xt1)+0.87}] [expr {$X(xt2)+0.48}]
join1 [expr {$X(xe1)+0.87}] [expr {$X(xe2)+0.48}]
pin xd     [expr {$X(xt1)+0.445}] 1.685
pin xdd    [expr {$X(xt2)+2.39}] 1.70
pin x      [expr {$X(xe1)+0.445}] 1.685
pin xe     [expr {$X(xe2)+2.39}] 1.70
# the NAND (samp = AND(xe, xdd)) and the three output inverters
mos n pg_n8      Mnn1 8 0.13 1 xe  {nm pn}
mos n pg_n8      Mnn2 8 0.13 1 xdd {nm VSS}
mos p pg_p8      Mnp1 8 0.13 1 xe  {VDD pn}
mos p pg_p8      Mnp2 8 0.13 1 xdd {VDD pn}
mos n pg_n4      Man  4 0.13 1 pn  {VSS pa}
mos p pg_p8g2    Map  4 0.13 2 pn  {VDD pa VDD}
mos n pg_n6g2    Mbn  3 0.13 2 pa  {VSS pb VSS}
mos p pg_p12g2   Mbp  6 0.13 2 pa  {VDD pb VDD}
mos n pg_n12g2   Mon  6 0.13 2 pb  {VSS samp VSS}
mos p pg_p24g4   Mop  6 0.13 4 pb  {VDD samp VDD samp VDD}
set mos1 [expr {$xcur + 1.0}]

# ---- rails and well ties
set xl -3.5
rect metal1 $xl -0.22 $mos1 0.22                           ;# VSS rail (the rows' own rails continue it)
tap psd psc [expr {$xr0 - 0.4}] -0.22 [expr {$xr0 + 1.6}] 0.22   ;# substrate taps under Rf
rect metal1 -0.9 [expr {$yVDD - 0.22}] $mos1 [expr {$yVDD + 0.22}]
via1 -0.6 3.78
m2v -0.6 3.78 $yVDD
via1 -0.6 $yVDD
# the PMOS row's n-well over its columns, tied by n+ taps under its VDD rail
set pspan [lsort -real $pspan]
rect nwell [lindex $pspan 0] [expr {$yPtop - 8.0 - 1.0}] [lindex $pspan end] [expr {$yVDD + 0.8}]
tap nsd nsc [expr {[lindex $pspan 0] + 0.5}] [expr {$yVDD - 0.22}] [expr {[lindex $pspan end] - 0.5}] [expr {$yVDD + 0.22}]

# ---- the capacitor row (the bias filter Cb alone): MIM bottom at yC, top plate via a TopMetal1 pad at yPad
set yC [expr {$yVDD + 4.1}]
set yPad [expr {$yVDD + 2.3}]
set caps {Cb pg_c1200 12 vbn}
set x [expr {$row1end - 4.0 + 3.6}]      ;# where Cb stood beside the former wire-load slots
foreach {name cell w net} $caps {
    set slot [expr {max($w + 1.8, 3.6)}]   ;# TopMetal1 space 1.64 between plates and straps
    set xc [expr {$x + $slot/2}]
    place $cell $name [expr {$xc - $w/2}] $yC
    # top plate: TopMetal1 strap down to a pad, TopVia1, a Metal5 island, Via4, a Metal4 drop to the track
    # (over a cap under 1.64 um the strap covers the PCell's TopMetal1 whole: TM1.a)
    set top [expr {$w < 1.64 ? $yC + $w + 0.055 : $yC + min($w/2, 1.5)}]
    rect metal6 [expr {$xc - 0.9}] [expr {$yPad - 0.9}] [expr {$xc + 0.9}] $top
    topvia $xc $yPad
    via4 $xc $yPad
    m4v $xc $yPad $track($net)
    via3 $xc $track($net)
    lappend pins($net) $xc
    set x [expr {$x + $slot}]
}
set capend $x
# bottom plates: the PCells' Metal5 plates (0.6 um round each MIM), joined along their lower margin
rect metal5 -3.5 [expr {$yC - 0.6}] [expr {$capend + 0.4}] [expr {$yC - 0.1}]
# tied to the ring's Metal1 at the left: Via1..Via4 on one spot
set xt -3.2
set yt [expr {$yC - 0.35}]
via1 $xt $yt; via2 $xt $yt; via3 $xt $yt; via4 $xt $yt
foreach layer {metal2 metal3} { sq $layer $xt $yt 0.2 }     ;# M2.d, M3.d (area)

# ---- the local bars and the tracks, each from its first pin to its last
foreach net [array names local] {
    set xs [lsort -real $pins($net)]
    rect metal2 [expr {[lindex $xs 0] - 0.145}] [expr {$local($net) - 0.145}] [expr {[lindex $xs end] + 0.145}] [expr {$local($net) + 0.145}]
}
foreach net $nets {
    if {![info exists pins($net)]} { error "net $net has no pin" }
    set xs [lsort -real $pins($net)]
    set x1 [expr {[lindex $xs 0] - 0.2}]
    set x2 [expr {max([lindex $xs end] + 0.2, $x1 + 1.0)}]   ;# at least 1 um long (M3.d, area)
    rect metal3 $x1 [expr {$track($net) - 0.15}] $x2 [expr {$track($net) + 0.15}]
}

# ---- the substrate ring (p+ taps under Metal1), joined to the VSS rail on both sides
set xr1 [expr {max($mos1, $capend) + 2.5}]
set yb -3.0
set yt2 [expr {$yC + 12.0 + 0.6 + 2.5}]
tap psd psc $xl $yb [expr {$xl + 0.6}] $yt2
tap psd psc [expr {$xr1 - 0.6}] $yb $xr1 $yt2
tap psd psc $xl $yb $xr1 [expr {$yb + 0.6}]
tap psd psc $xl [expr {$yt2 - 0.6}] $xr1 $yt2
rect metal1 $xl $yb [expr {$xl + 0.6}] $yt2
rect metal1 [expr {$xr1 - 0.6}] $yb $xr1 $yt2
rect metal1 $xl $yb $xr1 [expr {$yb + 0.6}]
rect metal1 $xl [expr {$yt2 - 0.6}] $xr1 $yt2
rect metal1 $mos1 -0.22 $xr1 0.22

# ---- ports, labelled on metal in this cell
proc port_label {name layer x1 y1 x2 y2} {
    box [f $x1]um [f $y1]um [f $x2]um [f $y2]um
    label $name c $layer
    port make
}
port_label VDD metal1 -0.9 [expr {$yVDD - 0.22}] 0 [expr {$yVDD + 0.22}]
port_label VSS metal1 $xl -0.22 [expr {$xl + 0.6}] 0.22
foreach net {ref_ck ib samp rst} {
    set xs [lsort -real $pins($net)]
    set xm [lindex $xs end]
    port_label $net metal3 [expr {$xm - 0.1}] [expr {$track($net) - 0.1}] [expr {$xm + 0.1}] [expr {$track($net) + 0.1}]
}

select top cell
puts "pulsegen: [box values] (internal units)"
gds write $out
puts "pulsegen: wrote $out"
