# gate net of the four CM folding tops
set cmtop_gate cmy

# CAPACITOR UNITS
# row, column, top plate, bottom plate. Halves a and b alternate, so both nets of a capacitor
# hold four bottom plates.
set cap_units {
    {c1 0 v1p v1n}
    {c1 1 v1n v1p}
    {c1 2 v1p v1n}
    {c1 3 v1n v1p}
    {c1 4 v1p v1n}
    {c1 5 v1n v1p}
    {c1 6 v1p v1n}
    {c1 7 v1n v1p}
    {c2 0 v2p v2n}
    {c2 1 v2n v2p}
    {c2 2 v2p v2n}
    {c2 3 v2n v2p}
    {c2 4 v2p v2n}
    {c2 5 v2n v2p}
    {c2 6 v2p v2n}
    {c2 7 v2n v2p}
}
# 4 units of 24.84 um hold the capacitance of one 49.85 um square within 0.1% at tt
set cap_unit_w 24.84

set TP 0.6     ;# metal2 track pitch in a channel
set SP 0.8     ;# metal3 spine pitch
set CM 0.4     ;# channel margin
set RM 0.3     ;# row margin
set XL 3.0     ;# left edge of the rows, inside the guard ring
set BH 0.3     ;# half width of the capacitor buses and risers

drc off
crashbackups stop
load meisa_scratch
box values 0 0 1um 1um
set PER_UM [lindex [box values] 2]

proc um {v} { format %.3fum $v }
proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}
proc via {layer x y h} { rect $layer [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}] }
# metal1 to metal3 at one point
proc stack13 {x y} {
    via via1 $x $y 0.13
    via m2 $x $y 0.2
    via via2 $x $y 0.14
}
proc bbox_um {} {
    global PER_UM
    lmap v [select bbox] { expr {$v / double($PER_UM)} }
}
proc g2 {v} { expr {round($v * 100) / 100.0} }

# Left-edge packing of {net x0 x1} intervals onto tracks, keeping space between neighbours
# on a track. Sets the variable named by slotsvar to a dict net -> track, returns the count.
proc pack {intervals space slotsvar} {
    upvar $slotsvar slots
    set slots [dict create]
    set ends {}
    foreach i [lsort -real -index 1 $intervals] {
        lassign $i n x0 x1
        set t 0
        while {$t < [llength $ends] && [lindex $ends $t] + $space > $x0} { incr t }
        if {$t == [llength $ends]} { lappend ends $x1 } else { lset ends $t $x1 }
        dict set slots $n $t
    }
    llength $ends
}

# Generate one device of each kind and measure it about its origin.
proc devtype {key gen w l space} {
    global dev
    load meisa_scratch
    box values 0 0 0 0
    magic::gencell sky130::$gen g_$key w $w l $l nf 1 guard 0 topc 0 botc 1
    set def [instance list celldef g_$key]
    load $def
    select top cell
    lassign [bbox_um] x0 y0 x1 y1
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    select clear; select area polycont; lassign [bbox_um] - py0 - py1
    select clear; select area metal1; lassign [bbox_um] - - mx1 my1
    select clear
    set sdx [expr {$mx1 - 0.115}]
    # origin-relative: diff bottom, gate contact centre, cell bottom and top
    set dbot [expr {$my1 - $w}]
    dict set dev $key [dict create def $def w $w sdx $sdx \
        pitch [g2 [expr {2 * ($sdx + 0.145) + $space}]] \
        gy [expr {($py0 + $py1) / 2 - $dbot}] y0 [expr {$y0 - $dbot}] y1 [expr {$y1 - $dbot}] dbot $dbot]
}
proc dv {key field} { global dev; dict get $dev $key $field }

# Two kinds must not share a device and size: Magic then hands back the cell of the first,
# misplaced, and LVS finds the ports shorted. The NMOS cascodes therefore use nin.
devtype n12  sky130_fd_pr__nfet_01v8       1    12   0.4
devtype nstr sky130_fd_pr__nfet_01v8       0.42 0.38 0.4
devtype nsw  sky130_fd_pr__nfet_01v8       5    0.15 0.4
devtype nin  sky130_fd_pr__nfet_01v8_lvt   4    2    0.5
devtype ncm  sky130_fd_pr__nfet_01v8_lvt   4    4    0.5
devtype ptop sky130_fd_pr__pfet_01v8_lvt   6    12   0.4
devtype pcm  sky130_fd_pr__pfet_01v8_lvt   2    4    0.4
devtype pcas sky130_fd_pr__pfet_01v8_lvt   16   2    0.5

# MIM capacitor cells, measured about their origins
proc captype {key w} {
    global cap
    load meisa_scratch
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 g_$key w $w l $w
    set def [instance list celldef g_$key]
    load $def
    select top cell
    lassign [bbox_um] x0 y0 x1 y1
    box values [um [expr {$x0-1}]] [um [expr {$y0-1}]] [um [expr {$x1+1}]] [um [expr {$y1+1}]]
    set d [dict create def $def]
    foreach layer {metal3 mimcap mimcc via3 metal4} {
        select clear; select area $layer; dict set d $layer [bbox_um]
    }
    select clear
    dict set cap $key $d
}
proc cp {key layer i} { global cap; lindex [dict get $cap $key $layer] $i }
captype cc 12
captype cu $cap_unit_w

# OTA ROWS
# A device is {schematic_name kind left gate right}; left and right are its source and drain
# in either order. Dummies have every terminal on the supply. {gap D} leaves D um.
set nd {dummy n12 vss vss vss}
set pd {dummy pcm vdd vdd vdd}
# The fold and source nodes set ota_hi's excess phase, so every device on them sits at the
# left, near the pair and the string's ends, to keep their wiring short.
set rowdef(M0) [list $nd {xsinkp1 n12 sp ibias vss} {xsinkn1 n12 sn ibias vss} {xsinkn2 n12 vss ibias sn} \
    {xsinkp2 n12 vss ibias sp} {xpref1 n12 vpb ibias vss} {xpref2 n12 vss ibias vpb} $nd]
set rowdef(M1) [list $nd {xnsinkp1 n12 tailp ibias vss} {xnsinkn1 n12 tailn ibias vss} {xbias1 n12 ibias ibias vss} \
    {xbias2 n12 vss ibias ibias} {xnsinkn2 n12 vss ibias tailn} {xnsinkp2 n12 vss ibias tailp} $nd]
set rowdef(M2) [list $nd {xsinkn3 n12 sn ibias vss} {xsinkp3 n12 sp ibias vss} {xsinkp4 n12 vss ibias sp} \
    {xsinkn4 n12 vss ibias sn} {xpref3 n12 vpb ibias vss} {xpref4 n12 vss ibias vpb} $nd]
set rowdef(M3) [list $nd {xcmta1 n12 cmta ibias vss} {xcmtb1 n12 cmtb ibias vss} {xbias3 n12 ibias ibias vss} \
    $nd {xcmtb2 n12 vss ibias cmtb} {xcmta2 n12 vss ibias cmta} $nd]
# input pair as a common-centroid quad A B B A, then the NMOS cascodes and the CMFB pairs
set rowdef(Q) [list {dummy nin vss vss vss} {xin1a nin foldn inp sp} {xin2a nin foldp inn sn} \
    {xin2b nin sn inn foldp} {xin1b nin sp inp foldn} {dummy nin vss vss vss} {gap 1.5} \
    {xncasn nin outn vbn tailn} {xcma1 ncm cmx outp cmta} {xcma2 ncm cmy vcm cmta} \
    {xcmb2 ncm cmy vcm cmtb} {xcmb1 ncm cmx outn cmtb} {xncasp nin outp vbn tailp}]
# degeneration string, halves interleaved unit by unit, then the six bypass switches
set pnets {sp rp1 rp2 pa rp4 rp5 rp6 pb rp8 pc mid}
set nnets {sn rn1 rn2 na rn4 rn5 rn6 nb rn8 nc mid}
set rowdef(S) [list {dummy nstr vss vss vss}]
for {set k 0} {$k < 10} {incr k} {
    lappend rowdef(S) [list xrp[expr {$k+1}] nstr [lindex $pnets $k] vg [lindex $pnets $k+1]]
    lappend rowdef(S) [list xrn[expr {$k+1}] nstr [lindex $nnets $k] vg [lindex $nnets $k+1]]
}
lappend rowdef(S) {dummy nstr vss vss vss} {gap 1.5} {xswp2 nsw pa s2 pb} {xswn2 nsw na s2 nb} \
    {xswp1 nsw pb s1 pc} {xswn1 nsw nb s1 nc} {xswp0 nsw pc s0 mid} {xswn0 nsw nc s0 mid}
set rowdef(P0) [list $pd {xtopn1 ptop vdd vpb foldn} [list xcmtopn1 pcm vdd $cmtop_gate foldn] {xtopp1 ptop foldp vpb vdd} \
    {xtopp2 ptop vdd vpb foldp} [list xcmtopp1 pcm foldp $cmtop_gate vdd] {xtopn2 ptop foldn vpb vdd} \
    {xpdio1 ptop vpb vpb vdd} {xcmlx1 pcm cmx cmx vdd} {xcmly1 pcm vdd cmy cmy} {xpdio2 ptop vdd vpb vpb} $pd]
set rowdef(P1) [list {xcasn pcas outn vbp foldn} {xcasp pcas foldp vbp outp} {gap 1.5} \
    $pd {xtopp3 ptop vdd vpb foldp} [list xcmtopp2 pcm vdd $cmtop_gate foldp] {xtopn3 ptop foldn vpb vdd} \
    {xtopn4 ptop vdd vpb foldn} [list xcmtopn2 pcm foldn $cmtop_gate vdd] {xtopp4 ptop foldp vpb vdd} \
    {xpdio3 ptop vpb vpb vdd} {xcmly2 pcm cmy cmy vdd} {xcmlx2 pcm vdd cmx cmx} {xpdio4 ptop vdd vpb vpb} $pd]

# The stack from the bottom: {tap NET DIFF} is a tap stripe, {row NAME} a row with its gate
# channel below and its source and drain channel above, {space D} a gap.
# Every NMOS lies within 15 um of a p-tap and every PMOS of an n-tap (LU.2).
set stack {
    {tap vss psd} {row M1} {row M3} {tap vss psd} {row M2} {row M0} {tap vss psd} {row Q} {row S}
    {tap vss psd} {space 1.0} {tap vdd nsd} {row P0} {tap vdd nsd} {row P1} {tap vdd nsd} {space 1.0} {tap vss psd}
}
set ota_ports {vdd inp inn outp outn vcm vg vbn vbp ibias s2 s1 s0}
# CM compensation capacitors: top plate net, bottom plate on vss
set ota_caps {outn outp}

# OTA PLACEMENT AND WIRING
# Elements of the stack in order, channels with their kind.
set elems {}
set chans {}
set ntap 0
foreach item $stack {
    switch [lindex $item 0] {
        tap {
            set c tap[incr ntap]
            lappend elems [list tap $c]
            lappend chans $c
            set chankind($c) tap
            set tapnet($c) [lindex $item 1]
            set tapdiff($c) [lindex $item 2]
            set pins($c) [list [list 0 [lindex $item 1] 0]]
        }
        row {
            set r [lindex $item 1]
            lappend elems [list chan $r.g] [list row $r] [list chan $r.sd]
            lappend chans $r.g $r.sd
            set chankind($r.g) tracks
            set chankind($r.sd) tracks
            set pins($r.g) {}
            set pins($r.sd) {}
        }
        space { lappend elems $item }
    }
}

# x placement of the rows, pins as {x net y_from_row_base}
set rowright 0
foreach item $stack {
    if {[lindex $item 0] ne "row"} continue
    set r [lindex $item 1]
    set x $XL
    set devs($r) {}
    set lo($r) 0
    set hi($r) 0
    foreach d $rowdef($r) {
        if {[lindex $d 0] eq "gap"} { set x [expr {$x + [lindex $d 1]}]; continue }
        lassign $d name kind left gate right
        set xc [g2 [expr {$x + [dv $kind pitch] / 2}]]
        set x [expr {$x + [dv $kind pitch]}]
        lappend devs($r) [list $kind $xc]
        set sdx [dv $kind sdx]
        set ymid [expr {[dv $kind w] / 2}]
        lappend pins($r.sd) [list [expr {$xc - $sdx}] $left $ymid] [list [expr {$xc + $sdx}] $right $ymid]
        lappend pins($r.g) [list $xc $gate [dv $kind gy]]
        set lo($r) [expr {min($lo($r), [dv $kind y0])}]
        set hi($r) [expr {max($hi($r), [dv $kind y1])}]
    }
    set width($r) $x
    if {$r ni {M0 M1 M2 M3}} { set rowright [expr {max($rowright, $x)}] }
}

# Spines: nets in more than one channel, and the ports (which reach the bottom edge, -1).
set capm3x0 [expr {$rowright + 2.0 - [cp cc metal3 0]}]
set spinemax [expr {$rowright + 2.0 - 1.6}]
foreach c $chans {
    foreach p $pins($c) {
        set n [lindex $p 1]
        dict lappend netchans $n [lsearch $chans $c]
        if {$chankind($c) ne "tap"} { dict lappend netxs $n [lindex $p 0] }
    }
}
set spines {}
dict for {n cs} $netchans {
    set cs [lsort -integer -unique $cs]
    if {[llength $cs] > 1 || $n in $ota_ports} {
        set a [expr {$n in $ota_ports ? -1 : [lindex $cs 0]}]
        lappend spines [list $n $a [lindex $cs end]]
    }
}
set nslot [expr {int(($spinemax - $XL) / $SP)}]
foreach s [lsort -index 0 $spines] {
    lassign $s n a b
    set xs [lsort -real [dict get $netxs $n]]
    set want [expr {round(([lindex $xs [expr {[llength $xs] / 2}]] - $XL) / $SP)}]
    set free 0
    for {set t 0} {$t < 4 * ($nslot + abs($want))} {incr t} {
        set k [expr {$want + ($t % 2 ? -($t + 1) / 2 : $t / 2)}]
        if {$k < 0 || $k > $nslot} continue
        if {![info exists slot($k)]} { set slot($k) {} }
        set free 1
        foreach used $slot($k) {
            if {[lindex $used 0] <= $b && $a <= [lindex $used 1]} { set free 0; break }
        }
        if {$free} break
    }
    if {!$free} { error "no spine slot for $n" }
    lappend slot($k) [list $a $b]
    set spinex($n) [g2 [expr {$XL + $k * $SP}]]
}

# Tracks: one interval per net and channel, packed left edge first.
foreach c $chans {
    set ntracks($c) 0
    if {$chankind($c) ne "tracks"} continue
    set iv {}
    foreach n [lsort -unique [lmap p $pins($c) { lindex $p 1 }]] {
        set xs [lmap p $pins($c) { expr {[lindex $p 1] eq $n ? [lindex $p 0] : [continue]} }]
        if {[info exists spinex($n)]} { lappend xs $spinex($n) }
        set xs [lsort -real $xs]
        lappend iv [list $n [expr {[lindex $xs 0] - 0.3}] [expr {[lindex $xs end] + 0.3}]]
    }
    set ntracks($c) [pack $iv 0.4 slots]
    foreach i $iv {
        lassign $i n x0 x1
        set track($c,$n) [list [dict get $slots $n] $x0 $x1]
    }
}

# Vertical placement, from the guard ring's outer bottom edge at y = 0.
set y 0.0
set first 1
foreach e $elems {
    lassign $e kind name
    set y0($name) $y
    switch $kind {
        tap {
            set m [expr {$first ? 0 : 0.5}]
            set tapy($name) [expr {$y + $m + 0.3}]
            set y [expr {$y + $m + 0.6 + ($name eq "tap$ntap" ? 0 : 0.5)}]
        }
        chan {
            set ty($name) [expr {$y + $CM + 0.15}]
            set y [expr {$ty($name) + max($ntracks($name) - 1, 0) * $TP + 0.15 + $CM}]
        }
        row {
            set base($name) [g2 [expr {$y + $RM - $lo($name)}]]
            set y [expr {$base($name) + $hi($name) + $RM}]
        }
        space { set y [expr {$y + $name}] }
    }
    set y [g2 $y]
    set y1($name) $y
    set first 0
}
set H $y
set W [g2 [expr {max($width(M0), [cp cc metal3 2] + $capm3x0 + 3.0) + 1.5}]]
proc tracky {c n} { global ty track TP; expr {$ty($c) + [lindex $track($c,$n) 0] * $TP} }

load meisa_ota
# devices and risers
foreach item $stack {
    if {[lindex $item 0] ne "row"} continue
    set r [lindex $item 1]
    foreach d $devs($r) {
        lassign $d kind xc
        getcell [dv $kind def] child 0 0 parent [um $xc] [um [expr {$base($r) - [dv $kind dbot]}]]
    }
    foreach p $pins($r.sd) {
        lassign $p x n yr
        set t [tracky $r.sd $n]
        rect metal1 [expr {$x - 0.13}] [expr {$base($r) + $yr}] [expr {$x + 0.13}] [expr {$t + 0.18}]
        via via1 $x $t 0.13
    }
    foreach p $pins($r.g) {
        lassign $p x n yr
        set t [tracky $r.g $n]
        rect metal1 [expr {$x - 0.13}] [expr {$t - 0.18}] [expr {$x + 0.13}] [expr {$base($r) + $yr}]
        via via1 $x $t 0.13
    }
}
# tracks
foreach c $chans {
    if {$chankind($c) ne "tracks"} continue
    foreach key [array names track $c,*] {
        set n [lindex [split $key ,] 1]
        lassign $track($key) - x0 x1
        set t [tracky $c $n]
        rect metal2 $x0 [expr {$t - 0.15}] $x1 [expr {$t + 0.15}]
    }
}
# tap stripes: the first and last close the guard ring with its sides
foreach c $chans {
    if {$chankind($c) ne "tap"} continue
    set t $tapy($c)
    if {$tapnet($c) eq "vss"} { set xa 0 ; set xb $W } else { set xa 2.2 ; set xb [expr {$W - 2.2}] }
    lappend stripes [list $tapdiff($c) $xa [expr {$t - 0.3}] $xb [expr {$t + 0.3}]]
}
lappend stripes [list psd 0 0 0.6 $H] [list psd [expr {$W - 0.6}] 0 $W $H]
foreach s $stripes {
    lassign $s diff xa ya xb yb
    rect $diff $xa $ya $xb $yb
    rect locali $xa $ya $xb $yb
    rect [expr {$diff eq "psd" ? "psc" : "nsc"}] [expr {$xa + 0.15}] [expr {$ya + 0.15}] [expr {$xb - 0.15}] [expr {$yb - 0.15}]
    rect metal1 $xa $ya $xb $yb
    rect mcon [expr {$xa + 0.15}] [expr {$ya + 0.15}] [expr {$xb - 0.15}] [expr {$yb - 0.15}]
}
set nw [lmap c $chans { expr {$chankind($c) eq "tap" && $tapnet($c) eq "vdd" ? $c : [continue]} }]
rect nwell 1.6 [expr {$y0([lindex $nw 0]) + 0.2}] [expr {$W - 1.6}] [expr {$y1([lindex $nw end]) - 0.2}]
# spines
foreach s $spines {
    lassign $s n a b
    set x $spinex($n)
    set ys {}
    foreach c $chans {
        if {$chankind($c) eq "tap"} {
            if {$tapnet($c) eq $n} { stack13 $x $tapy($c); lappend ys $tapy($c) }
        } elseif {[info exists track($c,$n)]} {
            set t [tracky $c $n]
            via via2 $x $t 0.14
            lappend ys $t
        }
    }
    set ys [lsort -real $ys]
    set ya [expr {$a < 0 ? 0 : [lindex $ys 0] - 0.3}]
    rect metal3 [expr {$x - 0.2}] $ya [expr {$x + 0.2}] [expr {[lindex $ys end] + 0.3}]
}
# CM compensation capacitors right of the narrow rows: top plate on metal4 to its spine,
# bottom plate on metal3 to the guard ring
set cy [expr {$y0(Q.g) + 0.5 - [cp cc metal3 1]}]
foreach n $ota_caps {
    getcell [cp cc def 0] child 0 0 parent [um $capm3x0] [um $cy]
    set yc $cy
    rect metal4 [expr {$spinex($n) - 0.3}] [expr {$yc - 0.5}] [expr {$capm3x0 + [cp cc mimcc 0] + 1.0}] [expr {$yc + 0.5}]
    via via3 $spinex($n) $yc 0.16
    rect metal3 [expr {$capm3x0 + [cp cc metal3 2] - 0.5}] [expr {$yc - 0.5}] [expr {$W - 0.1}] [expr {$yc + 0.5}]
    via via2 [expr {$W - 0.3}] $yc 0.14
    via m2 [expr {$W - 0.3}] $yc 0.2
    via via1 [expr {$W - 0.3}] $yc 0.13
    if {$yc < $y0(Q.g) || $yc > $y1(P1.sd)} { error "CM capacitor of $n lies beyond its spine" }
    set cy [expr {$cy + [cp cc metal3 3] - [cp cc metal3 1] + 2.0}]
}
foreach n $ota_ports { set portx($n) $spinex($n) }
set otaW $W

# TOP CELL
# OTA xg2 at x = 0, xgf2 beside it; their port spines come down to the channel tracks.
set gap 2.0
set ox2 [expr {$otaW + $gap}]
set connect(xg2) {vdd vdd inp v1p inn v1n outp v2p outn v2n vcm vcm vg vg vbn vbn vbp vbp ibias ib_g2 s2 s2 s1 s1 s0 s0}
set connect(xgf2) {vdd vdd inp v2p inn v2n outp v1n outn v1p vcm vcm vg vg vbn vbn vbp vbp ibias ib_gf2 s2 s2 s1 s1 s0 s0}
set offset(xg2) 0
set offset(xgf2) $ox2
set conns {}
foreach o {xg2 xgf2} {
    foreach {p n} $connect($o) { lappend conns [list $n [expr {$offset($o) + $portx($p)}] stub] }
}

# Capacitor rows: units on a pitch, the gap left of each unit carrying its top plate and the
# left neighbour's bottom plate on metal4. Both nets of a row reach metal3 buses on one side of
# it, C1's above and C2's below, and rise beside the rows to the channel, so that they see
# the same wiring as well as the same bottom plates.
set cpitch [g2 [expr {[cp cu metal3 2] - [cp cu metal3 0] + 1.5}]]
set ax0 [g2 [expr {($ox2 + $otaW) / 2 - 3.5 * $cpitch}]]
# The rows move in 0.5 um steps, alternately left and right, until no riser (see below) lands
# on a port stub.
set stubs [lmap c $conns { lindex $c 1 }]
proc near {x stubs} { llength [lmap s $stubs { expr {abs($s - $x) < 1.2 ? 1 : [continue]} }] }
proc riser_xs {ax0 cpitch} {
    list [expr {$ax0 + [cp cu metal3 0] - 3.0}] [expr {$ax0 + [cp cu metal3 0] - 4.5}] \
        [expr {$ax0 + 7 * $cpitch + [cp cu metal3 2] + 3.0}] [expr {$ax0 + 7 * $cpitch + [cp cu metal3 2] + 4.5}]
}
set centre $ax0
for {set k 1} {[llength [lmap x [riser_xs $ax0 $cpitch] { expr {[near $x $stubs] ? 1 : [continue]} }]]} {incr k} {
    if {$k > 40} { error "no place for the capacitor rows keeps the risers off the port stubs" }
    set ax0 [g2 [expr {$centre + ($k % 2 ? -1 : 1) * ($k + 1) / 2 * 0.5}]]
}
set side {v1n above v1p above v2n below v2p below}
foreach u $cap_units {
    lassign $u r col top bot
    set unit($r,$col) [list $top $bot]
}
set gaps {}
foreach r {c1 c2} {
    for {set col 0} {$col <= 8} {incr col} {
        set xl [expr {$ax0 + ($col - 1) * $cpitch}]
        set xr [expr {$ax0 + $col * $cpitch}]
        set left [info exists unit($r,[expr {$col - 1}])]
        set right [info exists unit($r,$col)]
        if {$right} {
            set n [lindex $unit($r,$col) 0]
            set xb [expr {$xr + [cp cu mimcc 0] + 0.3}]
        } else {
            set xb [expr {$xl + [cp cu metal4 2] + 1.0}]
        }
        if {$left} {
            set n [lindex $unit($r,[expr {$col - 1}]) 1]
            set xa [expr {$xl + [cp cu via3 0] - 0.08}]
        } elseif {$right} {
            set xa [expr {$xr + [cp cu mimcc 0] - 1.5}]
        } else continue
        lappend gaps [list $r $n $xa $xb]
        dict lappend busx $n $xa [expr {min($xb, $xa + 2.0)}]
    }
}
# C2's buses trade tracks under its sixth gap, so that each net runs outermost for about half
# its length. The crossing sits one gap right of the middle because v2n's riser is outermost too.
# v2n, whose strip fills that gap, hops over on metal4 and v2p jogs on metal3.
set xcross [expr {$ax0 + 4.5 * $cpitch + ([cp cu via3 0] + [cp cu mimcc 0] + 0.22) / 2}]
set hop v2n
set crossclear [expr {$BH + 0.4}]
# risers from the buses into the channel: v1p on the left, v1n from the left end of its bus,
# v2p and v2n on the right
# A riser that passes the other net's bus lies beyond its end.
set rx [dict create v1p [expr {$ax0 + [cp cu metal3 0] - 3.0}] \
    v1n [expr {$ax0 + [cp cu metal3 0] - 4.5}] \
    v2p [expr {$ax0 + 7 * $cpitch + [cp cu metal3 2] + 3.0}] \
    v2n [expr {$ax0 + 7 * $cpitch + [cp cu metal3 2] + 4.5}]]
dict for {n x} $rx {
    if {[near $x $stubs]} { error "the riser of $n meets a port spine" }
    lappend conns [list $n $x riser]
}

# channel tracks below the OTAs
set iv {}
foreach n [lsort -unique [lmap c $conns { lindex $c 0 }]] {
    set xs [lsort -real [lmap c $conns { expr {[lindex $c 0] eq $n ? [lindex $c 1] : [continue]} }]]
    lappend iv [list $n [expr {[lindex $xs 0] - 0.6}] [expr {[lindex $xs end] + 0.6}]]
}
set nchannel [pack $iv 0.6 slots]
foreach i $iv {
    lassign $i n x0 x1
    set toptrack($n) [list [expr {-1.2 - [dict get $slots $n] * 0.8}] $x0 $x1]
}

# capacitor rows and buses below the channel
set busy(v1p) [g2 [expr {-1.2 - $nchannel * 0.8 - 1.0}]]
set busy(v1n) [expr {$busy(v1p) - 1.0}]
set rowy(c1) [g2 [expr {$busy(v1n) - $BH - 1.6 - [cp cu mimcap 3]}]]
set rowy(c2) [g2 [expr {$rowy(c1) + [cp cu metal3 1] - 2.0 - [cp cu metal3 3]}]]
set busy(v2n) [g2 [expr {$rowy(c2) + [cp cu mimcap 1] - 1.6 - $BH}]]
set busy(v2p) [expr {$busy(v2n) - 1.0}]
proc busy_of {n x} {
    global busy xcross
    if {$x > $xcross} { set n [string map {v2n v2p v2p v2n} $n] }
    set busy($n)
}
proc bus {n xa xb} {
    global BH
    set yy [busy_of $n [expr {($xa + $xb) / 2}]]
    rect metal3 $xa [expr {$yy - $BH}] $xb [expr {$yy + $BH}]
}
proc via3bar {xa xb yy} {
    global BH
    rect via3 [expr {$xa + 0.1}] [expr {$yy - $BH + 0.05}] [expr {$xb - 0.1}] [expr {$yy + $BH - 0.05}]
}

load meisa_core
getcell meisa_ota child 0 0 parent 0um 0um
getcell meisa_ota child 0 0 parent [um $ox2] 0um
foreach n [array names toptrack] {
    lassign $toptrack($n) t x0 x1
    rect metal2 $x0 [expr {$t - 0.2}] $x1 [expr {$t + 0.2}]
}
foreach c $conns {
    lassign $c n x kind
    set t [lindex $toptrack($n) 0]
    if {$kind eq "stub"} {
        rect metal3 [expr {$x - 0.2}] [expr {$t - 0.3}] [expr {$x + 0.2}] 0
    } else {
        rect metal3 [expr {$x - $BH}] [expr {[busy_of $n $x] - $BH}] [expr {$x + $BH}] [expr {$t + 0.3}]
    }
    via via2 $x $t 0.14
}
foreach u $cap_units {
    lassign $u r col
    getcell [cp cu def 0] child 0 0 parent [um [expr {$ax0 + $col * $cpitch}]] [um $rowy($r)]
}
foreach gp $gaps {
    lassign $gp r n xa xb
    set ys [lsort -real [list [busy_of $n $xa] [busy_of $n $xb]]]
    if {[dict get $side $n] eq "above"} {
        rect metal4 $xa [expr {$rowy($r) + [cp cu metal4 1]}] $xb [expr {[lindex $ys end] + $BH}]
    } else {
        rect metal4 $xa [expr {[lindex $ys 0] - $BH}] $xb [expr {$rowy($r) + [cp cu metal4 3]}]
    }
    if {$n ne $hop || $xb < $xcross || $xa > $xcross} {
        via3bar $xa [expr {min($xb, $xa + 2.0)}] [busy_of $n $xa]
    }
}
# every bus spans the whole row
set xs [lsort -real [concat {*}[dict values $busx]]]
set rowspan [list [lindex $xs 0] [lindex $xs end]]
foreach n {v1n v1p v2n v2p} {
    set xs [lsort -real [concat [dict get $busx $n] [dict get $rx $n] $rowspan]]
    set xa [expr {[lindex $xs 0] - $BH}]
    set xb [expr {[lindex $xs end] + $BH}]
    if {$n eq $hop} {
        bus $n $xa [expr {$xcross - $crossclear}]
        bus $n [expr {$xcross + $crossclear}] $xb
        rect metal4 [expr {$xcross - 1.35}] [expr {$busy(v2p) - $BH}] [expr {$xcross + 1.35}] [expr {$busy(v2n) + $BH}]
        via3bar [expr {$xcross - 1.35}] [expr {$xcross - $crossclear}] [busy_of $n $xa]
        via3bar [expr {$xcross + $crossclear}] [expr {$xcross + 1.35}] [busy_of $n $xb]
    } elseif {$n in {v2n v2p}} {
        bus $n $xa [expr {$xcross + $BH}]
        bus $n [expr {$xcross - $BH}] $xb
        rect metal3 [expr {$xcross - $BH}] [expr {$busy(v2p) - $BH}] [expr {$xcross + $BH}] [expr {$busy(v2n) + $BH}]
    } else {
        bus $n $xa $xb
    }
}
# vss joins the guard rings of both OTAs
rect metal1 [expr {$otaW - 0.6}] 0 [expr {$ox2 + 0.6}] 0.6

# ports, labelled on metal in the schematic's order
set portat(vss) [list metal1 [expr {$otaW - 0.6}] 0 [expr {$ox2 + 0.6}] 0.6]
foreach n {vdd v1p v1n v2p v2n vcm vg vbn vbp ib_g2 ib_gf2 s2 s1 s0} {
    lassign $toptrack($n) t x0 x1
    set portat($n) [list metal2 $x0 [expr {$t - 0.2}] [expr {$x0 + 0.4}] [expr {$t + 0.2}]]
}
foreach n {vdd vss v1p v1n v2p v2n vcm vg vbn vbp ib_g2 ib_gf2 s2 s1 s0} {
    lassign $portat($n) layer xa ya xb yb
    box values [um $xa] [um $ya] [um $xb] [um $yb]
    label $n c $layer
    port make
}

file mkdir build/gds
select top cell
gds write build/gds/meisa_core.gds
puts "meisa_core: [expr {$ox2 + $otaW}] um wide, OTA $otaW x $H um"
quit -noprompt
