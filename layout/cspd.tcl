# cspd.tcl: the layout of cspd (cells/cspd.sch), the charge-sampling phase detector, drawn by Magic.
#
# What it draws, and why:
# - One row of devices above one routing channel, one row of MIM capacitors below it. Every device
#   terminal drops on Metal2 into the channel and lands on its net's horizontal Metal3 track; every
#   capacitor plate rises on Metal5 and lands on the same tracks through Via4/Via3. The two layers of
#   stubs never cross each other, so the wiring is the netlist read track by track. A net's track runs
#   only from its first terminal to its last; tracks share a row where their spans are apart.
# - The steering nets decide the gain: with the schematic's 2-5 fF estimates per node replaced by the
#   first cut's extracted 45 fF (so, sd) and 14 fF (sampb), the held output barely moved (kpd 0.8 mV/ps
#   at tt, docs/notes/cspd.md). So they get the top rows in a fixed order that puts in-phase nets side
#   by side (samp|so, sd|sampb) and an empty row between so and sd, which move against each other;
#   the sample inverter sits right at the core, and the steering capacitors (Ckd Cfd Cfo Cko, so's and
#   sd's plates apart) hang right under those rows, over the lower tracks; the core's drops and tracks
#   are at the minimum width, xp and xn in fixed rows one apart; sources on a body supply drop onto
#   the tie strip under the row instead of running into the channel. Extracted: kpd 1.90 / 1.39 /
#   1.24 mV/ps at tt / slow / fast (docs/notes/cspd.md).
# - Left to right: the reset inverter (Mrip/Mrin; rst enters at the left edge, on the side where the
#   pulse generator sits), the reset switches, equaliser and keepers (hv PMOS, one NWell on VCC), the
#   sample inverter (Mip/Min), the cascode bias resistors Rbo/Rbd, the HBT core, the base resistors
#   Rbp/Rbn, the tail Mt (9 units) and the NMOS bias, the bias resistors, the mirror Mp0/Mp1 (NWell on
#   VCC) and the bias diodes Qd2/Qd1. The core is Qcp Qcn Qdp Qdn, then the pair Qp Qn at its far end
#   from the pulse path, inside a closed ptap ring on VSS; a ptap strip runs under the whole row.
# - Matching: each pair (Qp/Qn, Qcp/Qcn, Qdp/Qdn) side by side in one orientation, so that the p and
#   n sides have the same wiring shifted by one device pitch; Csp/Csn each split into two halves of
#   equal area, placed A B B A (common centroid); the other capacitors whole.
# - The kit's npn13G2 is read from sg13g2_pr.gds after `gds readonly true` (Magic's own npn generator
#   writes GDS the deck refuses); MOS, rppd and cap_cmim come from Magic's sg13g2 generators, rppd with
#   'bar 0'. Magic writes rppd without EXTBlock (111/0): a mask hint in each rppd cell adds it.
# - Long resistors are drawn as straight segments in series (Rc 3 x 36 um, R2 2 x 37 um), which the
#   match merges; no resistor is bent.
# - No estimated wire loads: the schematic carries none (Cw_* removed), the extraction gives the
#   wiring, and the layout is matched against the schematic's own netlist.
# - Every port is labelled on its Metal3 track (at the track's left end) in this top cell.
# Run: magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/cspd.tcl
# (env LAYOUT_GDS names the output, default build/gds/cspd.gds).

if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
    puts stderr "cspd.tcl: PDK_ROOT is not set (the folder that holds the kit ihp-sg13g2)"; quit -noprompt
}
set pdk $env(PDK_ROOT)/ihp-sg13g2
set out [expr {[info exists env(LAYOUT_GDS)] ? $env(LAYOUT_GDS) : "build/gds/cspd.gds"}]

gds readonly true
gds read $pdk/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
# the cell is drawn from nothing: a cspd.mag left in the working folder would be loaded and drawn over
if {[file exists cspd.mag]} { puts stderr "cspd.tcl: remove cspd.mag first"; quit -noprompt }
load cspd -silent
units microns
snap internal

# ---- primitives
proc f {v} { return [format %.3f $v] }
proc R {layer x1 y1 x2 y2} {
    box [f [expr {min($x1,$x2)}]] [f [expr {min($y1,$y2)}]] [f [expr {max($x1,$x2)}]] [f [expr {max($y1,$y2)}]]
    paint $layer
}
# a via of one cut centred at x y, with pads of both metals
proc V {via lo hi x y {pad 0.2} {cut 0.1}} {
    R $lo [expr {$x-$pad}] [expr {$y-$pad}] [expr {$x+$pad}] [expr {$y+$pad}]
    R $hi [expr {$x-$pad}] [expr {$y-$pad}] [expr {$x+$pad}] [expr {$y+$pad}]
    R $via [expr {$x-$cut}] [expr {$y-$cut}] [expr {$x+$cut}] [expr {$y+$cut}]
}

# ---- the channel. Stubs are collected while the devices are placed; then each net gets a Metal3
# track in the highest row where its span (first to last stub, plus a margin) meets no other net's,
# nets taken in the order of `order`: the sampling core's nets first, so that their stubs are the
# shortest and their tracks only as long as their own terminals are apart.
set order {so sd sampb xp xn em bp bn samp out_p out_n vco_p vco_n rstn rst vrst VSS VCC VDD nb na vlo vb1 vdump np nb1 vr ib}
set ytop -2.0
set pitch 1.2
set margin 1.5
set reqs {}
set steer {samp so sd sampb xp xn bp bn}
foreach n $order {
    set xlo($n) 1e9; set xhi($n) -1e9
    set tw($n) [expr {[lsearch {VSS VDD VCC} $n] >= 0 ? 0.6 : ([lsearch $steer $n] >= 0 ? 0.26 : 0.4)}]
}
proc use {n x} {
    global xlo xhi
    if {![info exists xlo($n)]} { error "net $n has no place in the channel order" }
    if {$x < $xlo($n)} {set xlo($n) $x}
    if {$x > $xhi($n)} {set xhi($n) $x}
}
# Metal2 from (x, y) down to the track of net n (drawn once the tracks are placed)
proc down {n x y {w 0.2}} {
    global reqs steer
    # the steering nets' drops at the minimum width
    if {[lsearch $steer $n] >= 0} { set w 0.2 }
    lappend reqs [list down $n $x $y $w]
    use $n $x
}
# Metal5 from (x, y) up to the track of net n, then Via4 and Via3
proc up {n x y} {
    global reqs
    lappend reqs [list up $n $x $y 0.5]
    use $n $x
}
# the steering nets in fixed rows, in-phase neighbours side by side (samp|so, sd|sampb) and an
# empty row between so and sd, which move against each other; below them the cascode emitters xp and
# xn, one row apart
array set fixedrow {samp 0 so 1 shield 2 sd 3 sampb 4 xp 5 xn 7}
proc place_tracks {} {
    global order xlo xhi ty ytop pitch margin rows fixedrow
    set rows {{} {} {} {} {} {} {} {}}
    set xlo(shield) [expr {min($xlo(so), $xlo(sd))}]
    set xhi(shield) [expr {max($xhi(so), $xhi(sd))}]
    foreach n [array names fixedrow] {
        set r $fixedrow($n)
        lset rows $r [concat [lindex $rows $r] [list $n $xlo($n) $xhi($n)]]
        set ty($n) [expr {$ytop - $r*$pitch}]
    }
    foreach n $order {
        if {$xlo($n) > $xhi($n) || [info exists fixedrow($n)]} continue
        set r 0
        while 1 {
            set free 1
            foreach {m lo hi} [expr {$r < [llength $rows] ? [lindex $rows $r] : {}}] {
                if {$xlo($n) - $margin < $hi && $xhi($n) + $margin > $lo} { set free 0; break }
            }
            if {$free} break
            incr r
        }
        while {[llength $rows] <= $r} { lappend rows {} }
        lset rows $r [concat [lindex $rows $r] [list $n $xlo($n) $xhi($n)]]
        set ty($n) [expr {$ytop - $r*$pitch}]
    }
    return [expr {$ytop - ([llength $rows]-1)*$pitch}]
}
proc draw_stubs {} {
    global reqs ty
    foreach q $reqs {
        lassign $q kind n x y w
        if {$kind eq "down"} {
            R metal2 [expr {$x-$w/2}] $y [expr {$x+$w/2}] [expr {$ty($n)-0.15}]
            R via2 [expr {$x-0.1}] [expr {$ty($n)-0.1}] [expr {$x+0.1}] [expr {$ty($n)+0.1}]
        } else {
            R metal5 [expr {$x-0.25}] $y [expr {$x+0.25}] [expr {$ty($n)+0.25}]
            V via4 metal4 metal5 $x $ty($n) 0.25
            R via3 [expr {$x-0.1}] [expr {$ty($n)-0.1}] [expr {$x+0.1}] [expr {$ty($n)+0.1}]
        }
    }
}

# ---- devices from Magic's generators: the cell is made once per parameter set, then placed by origin
proc gen {type params} {
    set p [dict merge [sg13g2::${type}_defaults] $params]
    catch {set p [sg13g2::${type}_check $p]}
    set name ${type}_[magic::get_gencell_hash $p]
    global made
    if {![info exists made($name)]} {
        set made($name) 1
        cellname create $name
        pushstack $name
        sg13g2::${type}_draw $p
        property library sg13g2
        property gencell $type
        property parameters $p
        if {$type eq "rppd"} {
            # EXTBlock (Magic writes none for rppd): a mask hint, in microns, 0.2 um round the poly
            set hw [expr {[dict get $p w]/2.0 + 0.2}]
            set hl [expr {[dict get $p l]/2.0 + 0.61}]
            property MASKHINTS_EXTBLOCK "[f -$hw] [f -$hl] [f $hw] [f $hl]"
        }
        popstack
    }
    return $name
}
proc place {cell inst x y} {
    box 0 0 0 0
    getcell $cell child 0 0 parent [f $x] [f $y]
    identify $inst
}

# A MOS with its origin at (x, y): fingers of width w (per finger) and length l, nf fingers, the
# gate contacted along the bottom and joined (Metal1 bar), Metal2 on every source/drain strip.
# sd: the nets of the strips left to right. The gate leaves to the left through Via1.
proc mos {type inst x y w l nf g sd} {
    set c [gen $type [list w $w l $l nf $nf m 1 topc 0 botc 1 conn_gates 1 viagate 0 guard 0]]
    place $c $inst $x $y
    set p [expr {$l + 0.38}]
    set barc [expr {$y - $w/2.0 - 0.125}]
    if {$w < 0.5} {set barc [expr {$y - 0.275}]}
    set x0 [expr {$x - $nf/2.0*$p}]
    # gate bar out to the left, via to Metal2, down
    set xg [expr {$x0 - 0.58}]
    R metal1 $xg [expr {$barc-0.08}] $x0 [expr {$barc+0.08}]
    V via1 metal1 metal2 $xg $barc
    down $g $xg $barc 0.3
    set k 0
    foreach n $sd {
        set xs [expr {$x0 + $k*$p}]
        set ys [expr {$y - $w/2.0 + 0.3}]
        if {$w < 0.5} {
            # a narrow finger's contact pad is under Metal1's minimum area (M1.d): enlarge it upwards
            set ys [expr {$y + 0.1}]
            R metal1 [expr {$xs-0.15}] [expr {$y-0.01}] [expr {$xs+0.15}] [expr {$y+0.35}]
        }
        global tienet ytie
        if {$n eq $tienet} {
            # the body's own supply: straight down onto the tie strip under the row, not into the channel
            R metal2 [expr {$xs-0.1}] $ys [expr {$xs+0.1}] [expr {$ytie-0.15}]
            R via1 [expr {$xs-0.1}] [expr {$ytie-0.1}] [expr {$xs+0.1}] [expr {$ytie+0.1}]
        } else {
            down $n $xs $ys
        }
        incr k
    }
    return [list [expr {$xg - 0.2}] [expr {$x0 + $nf*$p + 0.15}]]
}

# npn13G2 from the kit's GDS, origin at (x, y): emitter Metal2 pad, base bar below, collector bar above
proc npn {inst x y c b e} {
    place npn13G2 $inst $x $y
    # base: Metal1 bar extended left, via, down
    R metal1 [expr {$x-1.9}] [expr {$y-1.26}] [expr {$x-0.9}] [expr {$y-1.02}]
    V via1 metal1 metal2 [expr {$x-1.7}] [expr {$y-1.14}]
    down $b [expr {$x-1.7}] [expr {$y-1.14}] 0.3
    # emitter: straight down from its Metal2 pad
    down $e $x [expr {$y-0.5}] 0.4
    # collector: Metal1 bar extended right, via, down
    R metal1 [expr {$x+0.9}] [expr {$y+1.01}] [expr {$x+1.9}] [expr {$y+1.25}]
    V via1 metal1 metal2 [expr {$x+1.7}] [expr {$y+1.13}]
    down $c [expr {$x+1.7}] [expr {$y+1.13}] 0.3
}

# rppd, vertical, bottom at y, centred on x: bottom terminal a, top terminal b
proc res {inst x y w l a b {tops 1}} {
    set c [gen rppd [list w $w l $l m 1 nx 1 bar 0 guard 0]]
    set yc [expr {$y + $l/2.0 + 0.6}]
    place $c $inst $x $yc
    set yb [expr {$yc - $l/2.0 - 0.35}]
    set yt [expr {$yc + $l/2.0 + 0.35}]
    if {$a ne ""} { down $a $x $yb 0.3 }
    if {$b ne ""} {
        set xr [expr {$x + $w/2.0 + 0.7}]
        R metal2 [expr {$x-0.2}] [expr {$yt-0.15}] $xr [expr {$yt+0.15}]
        down $b $xr [expr {$yt+0.15}] 0.3
    }
    return [list $yb $yt]
}

# cap_cmim of side s, top edge of its Metal5 plate at y, left edge at x: top plate net t, bottom net bo
proc cap {inst x y s t bo} {
    set c [gen cap_cmim [list w $s l $s]]
    set xc [expr {$x + $s/2.0 + 0.6}]
    set yc [expr {$y - $s/2.0 - 0.6}]
    place $c $inst $xc $yc
    # bottom plate: Metal5 tab up at the left
    R metal5 [expr {$x}] [expr {$y-0.3}] [expr {$x+0.5}] [expr {$y+0.5}]
    up $bo [expr {$x+0.25}] $y
    # top plate: TopMetal1 tab up at the right, TopVia1 onto a Metal5 island, up
    set xt [expr {$x + $s + 1.2 - 0.6 - 0.2 - 0.82}]
    R metal6 [expr {$xt-0.82}] [expr {$y-1.5}] [expr {$xt+0.82}] [expr {$y+1.9}]
    R metal5 [expr {$xt-0.41}] [expr {$y+0.66}] [expr {$xt+0.41}] [expr {$y+1.48}]
    R via5 [expr {$xt-0.31}] [expr {$y+0.76}] [expr {$xt+0.31}] [expr {$y+1.38}]
    up $t $xt [expr {$y+1.07}]
    return [expr {$x + $s + 1.2}]
}

# substrate and well ties: a strip of contacts on Metal1 from x1 to x2 at y
proc tie {kind x1 x2 y} {
    if {$kind eq "p"} {set d psd; set c psc} else {set d nsd; set c nsc}
    R $d $x1 [expr {$y-0.25}] $x2 [expr {$y+0.25}]
    R $c [expr {$x1+0.15}] [expr {$y-0.15}] [expr {$x2-0.15}] [expr {$y+0.15}]
    R metal1 $x1 [expr {$y-0.2}] $x2 [expr {$y+0.2}]
}
proc tiedown {n x y} {
    V via1 metal1 metal2 $x $y
    down $n $x $y 0.3
}

# =====================================================================================================
set yrow 0.0
set ytie -1.2
# the net of the tie strip under the devices being placed (sources on it drop onto the strip)
set tienet ""
set x 2.0

# ---- 1. the reset inverter (rst -> rstn): lv PMOS in an NWell on VDD, lv NMOS on the substrate;
#      rst enters here, at the left edge
set tienet VDD
set xw0 [expr {$x - 1.0}]
mos sg13_lv_pmos Mrip [expr {$x+0.3}] [expr {$yrow+4.4}] 8 0.13 1 rst {rstn VDD}
set x [expr {$x + 2.0}]
set xw1 $x
R nwell $xw0 [expr {$ytie-0.6}] $xw1 [expr {$yrow+9.2}]
tie n [expr {$xw0+0.4}] [expr {$xw1-0.4}] $ytie
tiedown VDD [expr {$xw1-0.7}] $ytie
set x [expr {$x + 3.5}]
set tienet VSS
set xp0 [expr {$x - 2.0}]
mos sg13_lv_nmos Mrin [expr {$x+0.3}] [expr {$yrow+2.4}] 4 0.13 1 rst {rstn VSS}
set x [expr {$x + 1.7}]
set xp1 $x
tie p $xp0 $xp1 $ytie
tiedown VSS [expr {$xp0+0.3}] $ytie
set x [expr {$x + 3.0}]

# ---- 2. reset switches, equaliser and keepers: hv PMOS in one NWell on VCC
set tienet VCC
set xh0 [expr {$x - 1.2}]
mos sg13_hv_pmos Mrp [expr {$x+0.5}] [expr {$yrow+4.6}] 8 0.45 1 rstn {out_p vrst}
set x [expr {$x + 2.6}]
mos sg13_hv_pmos Mre [expr {$x+1.7}] [expr {$yrow+4.6}] 8 0.45 4 rstn {out_p out_n out_p out_n out_p}
set x [expr {$x + 4.6}]
mos sg13_hv_pmos Mrn [expr {$x+0.5}] [expr {$yrow+4.6}] 8 0.45 1 rstn {out_n vrst}
set x [expr {$x + 2.6}]
mos sg13_hv_pmos Mkp [expr {$x+5.3}] [expr {$yrow+0.6}] 0.3 10 1 VSS {out_p vrst}
mos sg13_hv_pmos Mkn [expr {$x+6.5}] [expr {$yrow+3.0}] 0.3 10 1 VSS {out_n vrst}
set x [expr {$x + 13.0}]
set xh1 $x
R nwell $xh0 [expr {$ytie-0.6}] $xh1 [expr {$yrow+9.6}]
tie n [expr {$xh0+0.4}] [expr {$xh1-0.4}] $ytie
tiedown VCC [expr {$xh1-0.7}] $ytie
set x [expr {$x + 3.0}]

# ---- 2b. the sample inverter (samp -> sampb) next to the core, over its coupling capacitors Cko/Ckd
set tienet VDD
set xw0 [expr {$x - 1.0}]
mos sg13_lv_pmos Mip [expr {$x+0.6}] [expr {$yrow+1.3}] 2 0.13 2 samp {VDD sampb VDD}
set x [expr {$x + 2.6}]
set xw1 $x
R nwell $xw0 [expr {$ytie-0.6}] $xw1 [expr {$yrow+3.2}]
tie n [expr {$xw0+0.4}] [expr {$xw1-0.4}] $ytie
tiedown VDD [expr {$xw1-0.7}] $ytie
set x [expr {$x + 3.5}]
set tienet VSS
set xp0 [expr {$x - 2.0}]
mos sg13_lv_nmos Min [expr {$x+0.3}] [expr {$yrow+1.3}] 2 0.13 1 samp {sampb VSS}
set x [expr {$x + 3.0}]
set xp1 [expr {$x - 1.0}]
tie p $xp0 $xp1 $ytie
tiedown VSS [expr {$xp0+0.3}] $ytie
set xsi $xw0

# ---- 3. the cascode bias resistors, bias ends on top
set xr0 [expr {$x - 1.0}]
foreach {inst w l a b} {Rbo 0.5 19.19 so vlo  Rbd 0.5 19.19 sd na} {
    res $inst $x $yrow $w $l $a $b
    set x [expr {$x + 3.0}]
}

# ---- 4. the HBT core: the output cascodes, the dump cascodes, then the pair in its guard ring;
#      each pair side by side in one orientation (p, n), so that the steering nets so and sd stay
#      one device pitch long and the pair sits at the far end from the pulse path
set x [expr {$x + 1.5}]
set xq $x
npn Qcp $x [expr {$yrow+3.4}] out_p so xp;         set x [expr {$x + 7.6}]
npn Qcn $x [expr {$yrow+3.4}] out_n so xn;         set x [expr {$x + 7.6}]
npn Qdp $x [expr {$yrow+3.4}] vdump sd xp;         set x [expr {$x + 7.6}]
npn Qdn $x [expr {$yrow+3.4}] vdump sd xn;         set x [expr {$x + 9.0}]
set xq0 [expr {$x - 4.4}]
set xqp $x
npn Qp $x [expr {$yrow+3.4}] xp bp em;             set x [expr {$x + 7.6}]
npn Qn $x [expr {$yrow+3.4}] xn bn em;             set x [expr {$x + 9.0}]
set xq1 [expr {$x - 4.6}]
# the pair's guard: a closed ptap ring on VSS (its bottom side is the row's strip)
R psd $xq0 [expr {$ytie-0.25}] [expr {$xq0+0.5}] [expr {$yrow+8.4}]
R psc [expr {$xq0+0.1}] [expr {$ytie}] [expr {$xq0+0.4}] [expr {$yrow+8.3}]
R metal1 $xq0 [expr {$ytie}] [expr {$xq0+0.5}] [expr {$yrow+8.4}]
R psd $xq1 [expr {$ytie-0.25}] [expr {$xq1+0.5}] [expr {$yrow+8.4}]
R psc [expr {$xq1+0.1}] [expr {$ytie}] [expr {$xq1+0.4}] [expr {$yrow+8.3}]
R metal1 $xq1 [expr {$ytie}] [expr {$xq1+0.5}] [expr {$yrow+8.4}]
tie p $xq0 [expr {$xq1+0.5}] [expr {$yrow+8.15}]
set x [expr {$x + 0.5}]
# the pair's base resistors
foreach {inst w l a b} {Rbp 0.5 19.19 bp vb1  Rbn 0.5 19.19 bn vb1} {
    res $inst $x $yrow $w $l $a $b
    set x [expr {$x + 3.0}]
}

# ---- 5. the tail (9 units, next to the pair) and the NMOS bias
set tienet VSS
for {set k 1} {$k <= 9} {incr k} {
    mos sg13_lv_nmos Mt_$k [expr {$x+0.9}] [expr {$yrow+2.8}] 5 0.5 2 nb {em VSS em}
    set x [expr {$x + 3.2}]
}
foreach {inst g sd} {Mr vr {vr VSS vr} Mb0 nb {nb VSS nb} Mb1 nb {nb1 VSS nb1}} {
    mos sg13_lv_nmos $inst [expr {$x+0.9}] [expr {$yrow+2.8}] 5 0.5 2 $g $sd
    set x [expr {$x + 3.2}]
}
mos sg13_hv_nmos Mbc [expr {$x+0.6}] [expr {$yrow+1.3}] 2 0.45 1 VDD {np nb1}
set x [expr {$x + 2.6}]

# ---- 6. the bias resistors (long ones as straight segments in series)
res Rpin $x $yrow 1 11.34 nb ib;                    set x [expr {$x + 3.0}]
res Rb   $x $yrow 1 34.6 vlo na;                    set x [expr {$x + 3.0}]
# Rc: 3 x 36 um in series, vlo at the first bottom, VSS at the last top
set r1 [res Rc_1 $x $yrow 1 36 vlo ""]
set xa $x;  set x [expr {$x + 2.0}]
set r2 [res Rc_2 $x $yrow 1 36 "" ""]
R metal2 [expr {$xa-0.3}] [expr {[lindex $r1 1]-0.15}] [expr {$x+0.3}] [expr {[lindex $r1 1]+0.15}]
set xa $x;  set x [expr {$x + 2.0}]
set r3 [res Rc_3 $x $yrow 1 36 "" VSS]
R metal2 [expr {$xa-0.3}] [expr {[lindex $r2 0]-0.15}] [expr {$x+0.3}] [expr {[lindex $r2 0]+0.15}]
set x [expr {$x + 3.0}]
foreach {inst w l a b} {Rd 2 3.59 vdump VCC  R1 1.5 40 vrst VCC} {
    res $inst $x $yrow $w $l $a $b
    set x [expr {$x + 2.5 + $w}]
}
# R2: 2 x 37 um in series, vrst at the first bottom, VSS at the second bottom
set r1 [res R2_1 $x $yrow 1.5 37 vrst ""]
set xa $x;  set x [expr {$x + 2.5}]
set r2 [res R2_2 $x $yrow 1.5 37 VSS ""]
R metal2 [expr {$xa-0.3}] [expr {[lindex $r1 1]-0.15}] [expr {$x+0.3}] [expr {[lindex $r1 1]+0.15}]
set x [expr {$x + 2.5}]
set xp2 $x
tie p $xr0 $xp2 $ytie
tiedown VSS [expr {$xr0+0.3}] $ytie
tiedown VSS [expr {$xp2-0.3}] $ytie
set x [expr {$x + 3.0}]

# ---- 7. the bias mirror Mp0/Mp1 (hv PMOS, NWell on VCC) and the bias diodes Qd2/Qd1
set tienet VCC
set xh0 [expr {$x - 1.2}]
mos sg13_hv_pmos Mp0 [expr {$x+1.5}] [expr {$yrow+1.6}] 2 1 2 np {np VCC np}
set x [expr {$x + 4.4}]
foreach k {a b} {
    mos sg13_hv_pmos Mp1$k [expr {$x+1.5}] [expr {$yrow+1.6}] 2 1 2 np {na VCC na}
    set x [expr {$x + 4.4}]
}
set xh1 $x
R nwell $xh0 [expr {$ytie-0.6}] $xh1 [expr {$yrow+4.0}]
tie n [expr {$xh0+0.4}] [expr {$xh1-0.4}] $ytie
tiedown VCC [expr {$xh1-0.7}] $ytie
set x [expr {$x + 5.5}]
set xp3 [expr {$x - 4.0}]
npn Qd2 $x [expr {$yrow+3.4}] na na vb1;           set x [expr {$x + 7.6}]
npn Qd1 $x [expr {$yrow+3.4}] vb1 vb1 vr;          set x [expr {$x + 4.5}]
tie p $xp3 $x $ytie
tiedown VSS [expr {$x-0.3}] $ytie
set xend $x

# ---- capacitors below the channel: the core's under the core (Ccp/Ccn under the pair), the
#      decoupling ones under the bias; only their x is fixed here, their y once the channel is known
set caps {}
proc capat {inst x s t bo} {
    global caps
    lappend caps [list $inst $x $s $t $bo]
    use $bo [expr {$x+0.25}]
    use $t [expr {$x + $s - 0.42}]
    return [expr {$x + $s + 1.2 + 1.5}]
}
set x 2.0
foreach {inst n} {Csp_a out_p Csn_a out_n Csn_b out_n Csp_b out_p} {
    set x [capat $inst $x 10.325 $n VSS]
}
set x [expr {max($x, $xsi - 3.0)}]
# sd's two capacitors (Ckd nearest the sample inverter), then so's, their VSS plates between them
set x [capat Ckd $x 4.56 sampb sd]
set x [capat Cfd $x 5.2 sd VSS]
set x [capat Cfo $x 5.2 so VSS]
set x [capat Cko $x 4.56 samp so]
set x [expr {max($x, $xqp - 3.0)}]
set x [capat Ccp $x 4.08 vco_p bp]
set x [capat Ccn $x 4.08 vco_n bn]
set x [capat Cvrst $x 25.82 vrst VSS]
set x [expr {max($x, $xend - 4*(18.26+2.7))}]
foreach {inst n} {Cdump vdump Cvb1 vb1 Cna na Cvlo vlo} {
    set x [capat $inst $x 18.26 $n VSS]
}

set ybot [place_tracks]
set ycap [expr {$ybot - 3.0}]
# the steering capacitors hang right under their own rows, over the lower tracks (Metal5 and above
# over Metal3), so that their plates' drops are 1-3 um instead of the channel's height
set ysteer [expr {$ty(sampb) - 2.5}]
foreach c $caps {
    lassign $c inst cx s t bo
    if {[lsearch {Ckd Cko Cfo Cfd} $inst] >= 0} {
        cap $inst $cx $ysteer $s $t $bo
    } else {
        cap $inst $cx $ycap $s $t $bo
    }
}
draw_stubs

# ---- the tracks, and the ports labelled on them (at each track's left end)
foreach n $order {
    if {$xlo($n) > $xhi($n)} continue
    R metal3 [expr {$xlo($n)-0.3}] [expr {$ty($n)-$tw($n)/2}] [expr {$xhi($n)+0.3}] [expr {$ty($n)+$tw($n)/2}]
}
set pn 0
foreach n {VCC VDD VSS vco_p vco_n samp rst ib out_p out_n} {
    box [f [expr {$xlo($n)-0.3}]] [f [expr {$ty($n)-0.15}]] [f [expr {$xlo($n)+0.3}]] [f [expr {$ty($n)+0.15}]]
    label $n c metal3
    port make [incr pn]
}
puts "cspd: [llength [lsort -unique [lmap q $reqs {lindex $q 1}]]] nets in [expr {round(($ytop-$ybot)/$pitch)+1}] channel rows"

select top cell
expand

file mkdir [file dirname $out]
gds write $out
puts "cspd: wrote $out"
quit -noprompt
