# pulsegen layout (Magic, IHP SG13G2): draws cells/pulsegen.sch device for device and writes
# build/gds/pulsegen.gds (make layout). Run from the project's root:
#   LAYOUT_GDS=build/gds/pulsegen.gds magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/pulsegen.tcl
#
# What it draws, signal from left to right, and why:
# - the kit's standard cells (read from the kit's GDS, unchanged) on one VSS rail at y = 0 (VDD at 3.78 um):
#   x1, the delay chain xc1..xc7 (one to a 4.4 um slot, with its load Cc1..Cc7 right above its output,
#   since those loads set the reset and sample timing), the reset NOR xr, xc8 and xx (inv_8, node x).
# - the transistors, each in an x column of its own: NMOS on the VSS rail, PMOS under a VDD rail at the
#   top of the transistor region, in signal order: Rf (rppd, upright), the ib diode Mbd, the current source
#   Mcs (16 fingers), the dump Mdump (its drain rises in Metal2 to the VDD rail), the switch Msw, then the
#   first gate of each edge path and the pull-up Mpu, the second and third gates of the two paths side by
#   side (B, from the ramp, then A, from x), and the NOR that forms samp (Mnb, Mna, Mpb, Mpa). The MOS,
#   cap_cmim and rppd are the kit's KLayout PCells (layout/pcells.py), read after `gds readonly true`; this
#   script adds their gate contacts.
# - the ramp node xd kept short, since its load sets the sampling window: Msw and the first NMOS of each path
#   (Mb1n on xd, Ma1n on x) stand together on the VSS rail, and their PMOS (Mb1p, Ma1p) and Mpu low beside
#   them in an n-well of their own, on a VDD rail at the cell row's height with its n+ taps and a Metal2
#   riser to the transistors' VDD rail; Cd lies over that NMOS group with its top plate on xd's own track.
#   The current source's drain ns (Mcs, Mdump, Msw) is a short Metal2 bar at the NMOS row.
# - a device of several fingers has its strips of one net joined by a Metal2 bar across the device, with one
#   drop to the net's track: the PMOS stack's inner node np is such a bar across Mpb and Mpa alone (no track),
#   and samp leaves Mpa and Mnb by one drop each (with a drop per strip, np and samp carried 36 and 35 fF of
#   wiring, which slowed the pulse's rising edge; with the bars, 15 and 18 fF).
# - a routing channel between the two transistor rows: every other net is one Metal3 track (0.9 um apart),
#   reached by Metal2 drops from its pins. Every pin has an x of its own (no two columns share an x), so no
#   two drops meet; xd and the quiet bias nets take the lowest tracks.
# - above everything the bias filter capacitor Cb (cmim), its bottom plate joined in Metal5 to VSS, its top
#   plate reached by a Metal4 drop, a Metal5 island and a TopMetal1 strap.
# - no estimated wire loads: the schematic carries none (Cw_*); the extraction gives the wiring.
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
set wcd 4.0
set pcells [subst -nocommands {
    pg_n2l5=nmos:w=2u,l=0.5u,ng=1
    pg_n32l5g16=nmos:w=32u,l=0.5u,ng=16
    pg_n4=nmos:w=4u,l=0.13u,ng=1
    pg_n1p5=nmos:w=1.5u,l=0.13u,ng=1
    pg_n5g2=nmos:w=5u,l=0.13u,ng=2
    pg_n16g4=nmos:w=16u,l=0.13u,ng=4
    pg_n24g6=nmos:w=24u,l=0.13u,ng=6
    pg_p2=pmos:w=2u,l=0.13u,ng=1
    pg_p3=pmos:w=3u,l=0.13u,ng=1
    pg_p10g4=pmos:w=10u,l=0.13u,ng=4
    pg_p32g8=pmos:w=32u,l=0.13u,ng=8
    pg_p56g14=pmos:w=56u,l=0.13u,ng=14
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
set nets {xd vbn ib ref_ck r1 d7 rst x xb1 xa1 xb2 xa2 b a samp}
set i 0
foreach net $nets { set track($net) [expr {10.4 + 0.9*$i}]; incr i }
# one net stays down at the NMOS row, on a Metal2 bar across its strips at this height: the current
# source's drain ns (Mcs to Msw)
array set local {ns 2.0}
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
# gatebar X0 B1 B2 GX2 GATE: a device's gate, a poly bar (B1-B2) over its finger ends to GX2, a contact on a tab
# left of the active at X0, Via1 further left on the gate's track
proc gatebar {x0 b1 b2 gx2 gate} {
    set yc [expr {($b1 + $b2)/2}]
    rect poly [expr {$x0 - 0.75}] $b1 $gx2 $b2
    sq pc [expr {$x0 - 0.55}] $yc 0.08
    rect metal1 [expr {$x0 - 1.035}] [expr {$yc - 0.155}] [expr {$x0 - 0.40}] [expr {$yc + 0.155}]
    pin $gate [expr {$x0 - 0.88}] $yc
}
# mos TYPE CELL NAME W_FINGER L NG GATE STRIPS: strips left to right; VSS (n) or VDD (p) go to the rail
proc mos {type cell name wf l ng gate strips} {
    global xcur yN yPtop yVDD local bars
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
    gatebar $x0 $b1 $b2 $gx2 $gate
    set k 0
    foreach net $strips {
        set sx [expr {$x0 + 0.15 + $k*$pitch}]
        if {$net eq "VSS"} {
            rect metal1 [expr {$sx - 0.08}] 0 [expr {$sx + 0.08}] $y0
        } elseif {$net eq "VDDn"} {
            # an NMOS strip on VDD: a Metal2 riser from the top of the strip to the transistors' VDD rail
            via1 $sx [expr {$y0 + $wf - 0.2}]
            m2v $sx [expr {$y0 + $wf - 0.2}] $yVDD
            via1 $sx $yVDD
        } elseif {$net eq "VDD"} {
            rect metal1 [expr {$sx - 0.08}] $yPtop [expr {$sx + 0.08}] $yVDD
        } elseif {$ng >= 2 && ![info exists local($net)]} {
            # a device of several fingers: its strips of one net joined by a Metal2 bar across the device at
            # the height barY gives (one drop from the bar to the net's track, drawn with the bars below)
            set yb [barY $type $net $y0 $wf]
            via1 $sx $yb
            lappend bars($net,$type,$yb) $sx
        } elseif {$type eq "n"} {
            pin $net $sx [expr {$y0 + $wf - 0.2}]
        } else {
            pin $net $sx [expr {$y0 + 0.2}]
        }
        incr k
    }
    set xcur $x1
}
# the bar height in a device: NMOS bars low in the active, PMOS bars high in it; the PMOS stack's inner node np
# lower, since Mpa carries both np and samp strips
proc barY {type net y0 wf} {
    if {$type eq "n"} { return [expr {$y0 + 0.6}] }
    if {$net eq "np"} { return [expr {$y0 + 1.0}] }
    return [expr {$y0 + $wf - 0.6}]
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
mos n pg_n32l5g16 Mcs 2 0.5 16 vbn {VSS ns VSS ns VSS ns VSS ns VSS ns VSS ns VSS ns VSS ns VSS}
# the dump Mdump (gate xa1, the inverse of x one gate later) carries the current source's current to VDD while
# Msw is off, so that ns stays where Msw holds it and the current stays on: its drain rises to the VDD rail
mos n pg_n4      Mdump 4 0.13 1 xa1 {VDDn ns}
# the ramp and the first gate of each edge path, drawn alike and close to the ramp node xd: the switch Msw and
# the first NMOS of each path (B1 on xd, A1 on x) on the VSS rail, then their PMOS and the pull-up Mpu low
# beside them in one n-well of their own, on a VDD rail at the cell row's height with its n+ taps and a riser
# to the transistors' VDD rail; xd's pins (Msw, Mpu, B1's gates, Cd) lie within a few um
mos n pg_n4      Msw  4 0.13 1 x   {ns xd}
set xlow0 $xcur
mos n pg_n1p5    Mb1n 1.5 0.13 1 xd {VSS xb1}
mos n pg_n1p5    Ma1n 1.5 0.13 1 x  {VSS xa1}
# lowp CELL NAME W_FINGER GATE NET: a one-finger PMOS at yLow (source to the low VDD rail, drain NET)
set yLow 4.6
proc lowp {cell name wf gate net} {
    global xcur yLow lowspan
    set x0 [expr {$xcur + 1.6}]
    place $cell $name $x0 $yLow
    set b1 [expr {$yLow + $wf + 0.18}]
    gatebar $x0 $b1 [expr {$b1 + 0.36}] [expr {$x0 + 0.47}] $gate     ;# one 0.13 um finger
    pin $net [expr {$x0 + 0.66}] [expr {$yLow + $wf - 0.2}]
    rect metal1 [expr {$x0 + 0.07}] 3.56 [expr {$x0 + 0.23}] $yLow   ;# source down to the low VDD rail
    lappend lowspan [expr {$x0 - 0.5}] [expr {$x0 + 1.11}]
    set xcur [expr {$x0 + 0.81 + 0.8}]
}
set lowspan {}
set xlow1 [expr {$xcur + 0.6}]
lowp pg_p2 Mpu  2 x  xd
lowp pg_p3 Mb1p 3 xd xb1
lowp pg_p3 Ma1p 3 x  xa1
set xlow2 $xcur
set xw1 [lindex $lowspan 0]
set xw2 [expr {[lindex $lowspan end] + 0.2}]
rect nwell $xw1 3.2 $xw2 [expr {$yLow + 3 + 0.31}]
rect metal1 [expr {$xlow1 + 0.4}] 3.56 $xlow2 4.0                            ;# the low VDD rail
tap nsd nsc [expr {$xw1 + 0.3}] 3.56 [expr {$xw2 - 0.3}] 4.0                 ;# its n+ taps (well ties), 0.3 um inside
set xvr [expr {$xlow2 - 0.3}]
via1 $xvr 3.78
m2v $xvr 3.78 $yVDD
via1 $xvr $yVDD
set xcur [expr {$xlow2 + 0.3}]
# Cd over the NMOS group, low: its plate (Metal5) down to the VSS rail there, its top plate on xd's own track
set xcd [expr {$xlow0 + 2.6}]
place pg_cd Cd [expr {$xcd - $wcd/2}] 5.0
rect metal5 [expr {$xcd - 2.35}] -0.5 [expr {$xcd + 2.35}] 5.0
set xs [expr {$xlow0 + 0.6}]
via1 $xs 0; via2 $xs 0; via3 $xs 0; via4 $xs 0
foreach layer {metal2 metal3} { sq $layer $xs 0 0.2 }
rect metal6 [expr {$xcd - 0.9}] [expr {5.0 + $wcd/2}] [expr {$xcd + 0.9}] [expr {$track(xd) + 0.9}]
topvia $xcd $track(xd)
via4 $xcd $track(xd)
via3 $xcd $track(xd)
lappend pins(xd) $xcd
# the second and third gates of each path (B: xb1 -> xb2 -> b, A: xa1 -> xa2 -> a), side by side so that the two
# paths see alike wiring, then the NOR that forms samp (pull-up Mpb (b) and Mpa (a) in series, pull-downs Mnb
# and Mna)
mos n pg_n5g2    Mb2n 2.5 0.13 2 xb1 {VSS xb2 VSS}
mos p pg_p10g4   Mb2p 2.5 0.13 4 xb1 {VDD xb2 VDD xb2 VDD}
mos n pg_n5g2    Ma2n 2.5 0.13 2 xa1 {VSS xa2 VSS}
mos p pg_p10g4   Ma2p 2.5 0.13 4 xa1 {VDD xa2 VDD xa2 VDD}
mos n pg_n16g4   Mb3n 4 0.13 4 xb2 {VSS b VSS b VSS}
mos p pg_p32g8   Mb3p 4 0.13 8 xb2 {VDD b VDD b VDD b VDD b VDD}
mos n pg_n16g4   Ma3n 4 0.13 4 xa2 {VSS a VSS a VSS}
mos p pg_p32g8   Ma3p 4 0.13 8 xa2 {VDD a VDD a VDD a VDD a VDD}
mos n pg_n24g6   Mnb  4 0.13 6 b   {VSS samp VSS samp VSS samp VSS}
mos n pg_n4      Mna  4 0.13 1 a   {VSS samp}
mos p pg_p56g14  Mpb  4 0.13 14 b  {VDD np VDD np VDD np VDD np VDD np VDD np VDD np VDD}
mos p pg_p56g14  Mpa  4 0.13 14 a  {samp np samp np samp np samp np samp np samp np samp np samp}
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

# ---- the devices' strip bars (Metal2 across each device's strips of one net), each with one drop from its
# last strip to the net's track
foreach key [array names bars] {
    lassign [split $key ,] net type yb
    set xs [lsort -real $bars($key)]
    rect metal2 [expr {[lindex $xs 0] - 0.145}] [expr {$yb - 0.145}] [expr {[lindex $xs end] + 0.145}] [expr {$yb + 0.145}]
    if {[info exists track($net)]} {
        set xe [lindex $xs end]
        m2v $xe $yb $track($net)
        via2 $xe $track($net)
        lappend pins($net) $xe
    }
}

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
