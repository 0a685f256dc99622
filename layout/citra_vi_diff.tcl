# UNITS AND PAINT
# Coordinates are in microns; Magic's internal grid here is 5 nm.
proc u {x} { return [expr {int(round($x * 200.0))}] }
proc ongrid {x} { return [expr {round($x * 200.0) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    box values [u [expr {min($x1, $x2)}]] [u [expr {min($y1, $y2)}]] [u [expr {max($x1, $x2)}]] [u [expr {max($y1, $y2)}]]
    paint $layer
}

proc via {n x y} {
    set x [ongrid $x]
    set y [ongrid $y]
    set cut [dict get {1 0.26 2 0.28 3 0.32 4 1.18} $n]
    set pad [dict get {1 0.38 2 0.40 3 0.46 4 1.70} $n]
    set lower [dict get {1 metal1 2 metal2 3 metal3 4 metal4} $n]
    set upper [dict get {1 metal2 2 metal3 3 metal4 4 metal5} $n]
    set h [expr {$pad / 2.0}]
    rect $lower [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    rect $upper [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    set h [expr {$cut / 2.0}]
    rect [dict get {1 via1 2 via2 3 via3 4 via4} $n] [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

proc label_net {name layer x y} {
    box values [u $x] [u $y] [u $x] [u $y]
    label $name c $layer
}

# DEVICES FROM THE KIT'S GENERATORS
# gen draws one device cell and records its li-to-metal1 contacts, in microns from its origin:
# tall ones are the source and drain stripes, short ones the gate or terminal contacts.
proc gen {kind args} {
    global geo
    box values 0 0 0 0
    magic::gencell sky130::$kind scratch {*}$args
    set def [instance list celldef scratch]
    select cell scratch
    delete
    writeall force $def
    set layer ""
    set stripes {}
    set pads {}
    set f [open $def.mag]
    foreach line [split [read $f] "\n"] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} { continue }
        if {$layer eq "viali" && [regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> x1 y1 x2 y2]} {
            set r [list [expr {$x1 / 200.0}] [expr {$y1 / 200.0}] [expr {$x2 / 200.0}] [expr {$y2 / 200.0}]]
            if {($y2 - $y1) > 2 * ($x2 - $x1)} { lappend stripes $r } else { lappend pads $r }
        }
    }
    close $f
    set geo($def,stripes) [lsort -real -index 0 $stripes]
    set geo($def,pads) [lsort -real -index 0 $pads]
    return $def
}

proc shift {rects x y} {
    set out {}
    foreach r $rects {
        lassign $r x1 y1 x2 y2
        lappend out [list [expr {$x1 + $x}] [expr {$y1 + $y}] [expr {$x2 + $x}] [expr {$y2 + $y}]]
    }
    return $out
}

proc place {def x y} {
    getcell $def child 0 0 parent [u $x] [u $y]
}

proc mid {a b} { return [expr {($a + $b) / 2.0}] }

# ROUTING
# Every net has a vertical metal3 trunk; rows reach it on metal2 tracks through via2.
set trunk_y [dict create]
proc reach {tx y} {
    global trunk_y
    if {[dict exists $trunk_y $tx]} {
        lassign [dict get $trunk_y $tx] lo hi
        dict set trunk_y $tx [list [expr {min($lo, $y)}] [expr {max($hi, $y)}]]
    } else {
        dict set trunk_y $tx [list $y $y]
    }
}

set m2used {}
proc tap_trunk {net x y} {
    global trunk m2used
    set y [ongrid $y]
    set tx [dict get $trunk $net]
    rect metal2 $x [expr {$y - 0.2}] $tx [expr {$y + 0.2}]
    lappend m2used [list [expr {min($x, $tx) - 0.25}] [expr {$y - 0.25}] [expr {max($x, $tx) + 0.25}] [expr {$y + 0.25}]]
    via 2 $tx $y
    reach $tx $y
}

proc draw_trunks {} {
    global trunk_y
    dict for {x ys} $trunk_y {
        lassign $ys lo hi
        rect metal3 [expr {$x - 0.2}] [expr {$lo - 0.23}] [expr {$x + 0.2}] [expr {$hi + 0.23}]
    }
}

# A row of fingers from one generator call: a dummy finger at each end, then pairs of fingers
# that share a drain stripe, each pair named by its drain net. The sources and the dummies'
# gates go to src. Drains and sources drop on metal1 to metal2 tracks below the row; the gates
# are joined by a metal1 bar above it. Returns the y just above the row's gate bar.
proc row {kind w l units gate src x ybottom} {
    set nf [expr {2 * [llength $units] + 2}]
    set def [gen $kind w $w l $l nf $nf guard 0 botc 0]
    global geo
    set s0 [lindex $geo($def,stripes) 0]
    set oy [expr {$ybottom - [lindex $s0 1]}]
    place $def $x $oy
    set stripes [shift $geo($def,stripes) $x $oy]
    set pads [shift $geo($def,pads) $x $oy]
    if {[llength $stripes] != $nf + 1 || [llength $pads] != $nf} {
        error "$def: [llength $stripes] stripes and [llength $pads] gate contacts for nf $nf"
    }

    # stripe nets
    set nets [list $src]
    foreach d $units { lappend nets $src $d }
    lappend nets $src $src
    set ordered [list $src]
    foreach d $units { if {[lsearch $ordered $d] < 0} { lappend ordered $d } }

    # tracks below the row
    set bottom [lindex [lindex $stripes 0] 1]
    set ends {}
    for {set j 0} {$j <= $nf} {incr j} {
        set s [lindex $stripes $j]
        set sx [mid [lindex $s 0] [lindex $s 2]]
        set k [lsearch $ordered [lindex $nets $j]]
        set ty [expr {$bottom - 0.7 - 0.7 * $k}]
        rect metal1 [expr {$sx - 0.115}] $ty [expr {$sx + 0.115}] [expr {[lindex $s 1] + 0.1}]
        via 1 $sx $ty
        dict lappend ends [lindex $nets $j] [list $sx $ty]
    }
    dict for {net points} $ends {
        set xs {}
        foreach p $points { lappend xs [lindex $p 0] }
        set ty [lindex [lindex $points 0] 1]
        tap_trunk $net [tcl::mathfunc::min {*}$xs] $ty
        rect metal2 [tcl::mathfunc::min {*}$xs] [expr {$ty - 0.2}] [tcl::mathfunc::max {*}$xs] [expr {$ty + 0.2}]
    }

    # gate bar over the active fingers, and the dummies' gates to their outer stripes
    set p1 [lindex $pads 1]
    set pn [lindex $pads end-1]
    set gy1 [expr {[lindex $p1 1] - 0.03}]
    set gy2 [expr {[lindex $p1 3] + 0.55}]
    rect metal1 [expr {[lindex $p1 0] - 0.03}] $gy1 [expr {[lindex $pn 2] + 0.03}] $gy2
    set gx [expr {[lindex $pn 2] - 0.2}]
    via 1 $gx [expr {$gy2 - 0.2}]
    tap_trunk $gate $gx [expr {$gy2 - 0.2}]
    foreach {pi si} [list 0 0 end end] {
        set p [lindex $pads $pi]
        set s [lindex $stripes $si]
        rect metal1 [expr {[lindex $s 0] - 0.03}] [expr {[lindex $s 3] - 0.1}] [expr {[lindex $s 2] + 0.03}] [expr {[lindex $p 3] + 0.03}]
        rect metal1 [expr {min([lindex $s 0], [lindex $p 0]) - 0.03}] [expr {[lindex $p 1] - 0.03}] [expr {max([lindex $s 2], [lindex $p 2]) + 0.03}] [expr {[lindex $p 3] + 0.03}]
    }
    global row_x
    set row_x [list [expr {[lindex [lindex $stripes 0] 0] - 0.5}] [expr {[lindex [lindex $stripes end] 2] + 0.5}]]
    return $gy2
}

# Substrate or well tap strip, tied to net on metal1 and a track to its trunk.
proc tapstrip {type net x1 x2 y} {
    set diff [dict get {p psubdiff n nsubdiff} $type]
    set cont [dict get {p psubdiffcont n nsubdiffcont} $type]
    rect $diff $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
    rect $cont [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
    rect locali [expr {$x1 + 0.12}] [expr {$y - 0.15}] [expr {$x2 - 0.12}] [expr {$y + 0.15}]
    rect viali [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
    rect metal1 [expr {$x1 + 0.12}] [expr {$y - 0.15}] [expr {$x2 - 0.12}] [expr {$y + 0.15}]
    via 1 [expr {$x2 - 0.4}] $y
    tap_trunk $net [expr {$x2 - 0.4}] $y
}

# Poly resistor from the kit's generator in standing segments 3 um apart, joined in series
# on metal1 at alternate ends. The first segment's bottom goes to net_a, the last free end to net_b.
proc free {x1 x2 y} {
    global m2used
    foreach r $m2used {
        lassign $r a b c d
        if {$x2 > $a - 0.3 && $x1 < $c + 0.3 && $y + 0.2 > $b - 0.3 && $y - 0.2 < $d + 0.3} { return 0 }
    }
    return 1
}

proc resistor {kind w l segments x ybottom net_a net_b} {
    set def [gen $kind w $w l $l guard 0]
    global geo trunk
    set ends [lsort -real -index 1 [concat $geo($def,pads) $geo($def,stripes)]]
    # move up until both ends reach their trunks clear of earlier metal2
    set span [expr {[mid [lindex [lindex $ends end] 1] [lindex [lindex $ends end] 3]] - [mid [lindex [lindex $ends 0] 1] [lindex [lindex $ends 0] 3]]}]
    set xl [expr {$x + 3.0 * ($segments - 1)}]
    while 1 {
        set yb0 [expr {$ybottom + 0.99}]
        set yl0 [expr {$segments % 2 ? $yb0 + $span : $yb0 - 1.2}]
        if {[free [expr {min($x, [dict get $trunk $net_a])}] [expr {max($x, [dict get $trunk $net_a])}] $yb0] &&
            [free [expr {min($xl, [dict get $trunk $net_b])}] [expr {max($xl, [dict get $trunk $net_b])}] $yl0]} { break }
        set ybottom [expr {$ybottom + 0.1}]
    }
    set oy [expr {$ybottom - [lindex [lindex $ends 0] 1]}]
    set b [shift [list [lindex $ends 0]] 0 $oy]
    set t [shift [list [lindex $ends end]] 0 $oy]
    set yb [mid [lindex [lindex $b 0] 1] [lindex [lindex $b 0] 3]]
    set yt [mid [lindex [lindex $t 0] 1] [lindex [lindex $t 0] 3]]
    for {set k 0} {$k < $segments} {incr k} {
        place $def [expr {$x + 3.0 * $k}] $oy
        if {$k > 0} {
            set yj [expr {$k % 2 ? $yt : $yb}]
            rect metal1 [expr {$x + 3.0 * ($k - 1) - 0.2}] [expr {$yj - 0.2}] [expr {$x + 3.0 * $k + 0.2}] [expr {$yj + 0.2}]
        }
    }
    via 1 $x $yb
    tap_trunk $net_a $x $yb
    set xl [expr {$x + 3.0 * ($segments - 1)}]
    set yl [expr {$segments % 2 ? $yt : $yb}]
    if {$segments > 1 && !($segments % 2)} {
        # both free ends at the bottom: take the second one 1.2 um lower
        rect metal1 [expr {$xl - 0.19}] [expr {$yl - 1.4}] [expr {$xl + 0.19}] $yl
        set yl [expr {$yl - 1.2}]
    }
    via 1 $xl $yl
    tap_trunk $net_b $xl $yl
    return $yt
}

# Lag on q: Rlag stands at x with q at its foot, and its MIM sits right above its lq end, so lq is
# a via stack and a short metal4 strap into the top plate. The offsets are the MIM generator's (top
# plate centred 0.73 um left of the origin). Other metal3 must stay 1.2 um clear of a bottom
# plate, hence the 2 um gap above the via stack.
proc lag {s x ybottom} {
    global trunk lag_length lag_mim res069
    dict set trunk lq_$s $x
    set yl [resistor $res069 0.69 $lag_length 1 $x $ybottom q_$s lq_$s]
    set mim [gen sky130_fd_pr__cap_mim_m3_1 w $lag_mim l $lag_mim]
    set half [expr {$lag_mim / 2.0}]
    set cx [expr {$x + 0.73}]
    set cy [expr {$yl + 2.0 + $half}]
    place $mim $cx $cy
    via 3 $x $yl
    rect metal3 [expr {$x - 0.3}] [expr {$yl - 0.23}] [expr {$x + 0.3}] [expr {$yl + 0.23}] ;# met3.6 area
    rect metal4 [expr {$x - 0.5}] [expr {$yl - 0.23}] [expr {$x + 0.5}] [expr {$cy - $half + 0.5}]

    # bottom plate to vss from the plate's margin right of capm
    set xv [expr {$cx + $half - 0.18}]
    set yv [expr {$cy - $half + 0.4}]
    set tx [dict get $trunk vss]
    while {![free [expr {min($xv, $tx)}] [expr {max($xv, $tx)}] $yv]} { set yv [expr {$yv + 0.1}] }
    via 2 $xv $yv
    tap_trunk vss $xv $yv
}

# CELL
cellname create citra_vi_diff
load citra_vi_diff
snap internal
set trunk [dict create]

set nfet sky130_fd_pr__nfet_01v8
set pfet sky130_fd_pr__pfet_01v8

# Trunk columns: each side has its own bus next to its rows, with local copies of the shared
# nets it uses; the shared rows below reach a centre bus, and straps at the bottom join the copies.
set side_nets {x iout gn gp gh q a pre vdd vss rst_b gref ibias hb nb en_b cm_rst bias_en}
set centre_nets {vss vdd ibias nb gref hb en_b bias_en cm_rst rst_b}
set bus(p) 76.0
set resx(p) 95.0
set bus(c) 116.0
set resx(n) 127.5
set bus(n) 149.0
set rowx(p) 40.0
set rowx(n) 200.0
set xs 120.0

proc side_net {net s} {
    if {$net eq "iout"} { return iout$s }
    if {$net in {x gn gp gh q a pre}} { return ${net}_$s }
    return $net
}

proc side_trunks {s} {
    global trunk bus side_nets
    set i 0
    foreach net $side_nets {
        dict set trunk [side_net $net $s] [expr {$bus($s) + 0.9 * $i}]
        incr i
    }
}

proc centre_trunks {} {
    global trunk bus centre_nets
    set i 0
    foreach net $centre_nets {
        dict set trunk $net [expr {$bus(c) + 0.9 * $i}]
        incr i
    }
}

# SIDE BLOCK
# Rows from the bottom: NMOS mirror, helper mirror, Ma, the boost loads, the NMOS switches, then
# in one well the PMOS mirror, the PMOS boost row, the PMOS switches and the precharge switch.
# Everything on a and q sits here, so their trunks stay short. Mirror rows interleave the input
# and both copies as oa in ob ob in oa, two fingers each, between dummies.
proc side {s} {
    global rowx resx nfet pfet trunk row_x
    side_trunks $s
    set xc $rowx($s)
    set mirror [list iout$s x_$s iout$s iout$s x_$s iout$s]

    set y 3.2
    set top [row $nfet 8 4 $mirror gn_$s vss $xc $y]
    tapstrip p vss [lindex $row_x 0] [lindex $row_x 1] [expr {$top + 0.9}]
    set y [expr {$top + 1.5 + 2.8}]
    set top [row $nfet 1 0.5 $mirror gh_$s vss $xc $y]
    tapstrip p vss [lindex $row_x 0] [lindex $row_x 1] [expr {$top + 0.9}]
    set y [expr {$top + 1.5 + 2.1}]
    set top [row $nfet 10 2 [lrepeat 8 a_$s] x_$s vss $xc $y]
    tapstrip p vss [lindex $row_x 0] [lindex $row_x 1] [expr {$top + 0.9}]
    set y [expr {$top + 1.5 + 3.5}]
    set top [row $nfet 5 2 [concat [lrepeat 4 gn_$s] [lrepeat 7 q_$s]] nb vss $xc $y]
    tapstrip p vss [lindex $row_x 0] [lindex $row_x 1] [expr {$top + 0.9}]
    set y [expr {$top + 1.5 + 2.8}]
    set top [row $nfet 0.5 0.35 [list gn_$s x_$s] en_b vss $xc $y]
    tapstrip p vss [expr {$xc - 3}] [expr {$xc + 3}] [expr {$top + 0.9}]
    set y [expr {$top + 1.5 + 2.1}]
    set top [row $nfet 0.5 0.35 [list gp_$s] cm_rst ibias $xc $y]
    tapstrip p vss [expr {$xc - 3}] [expr {$xc + 3}] [expr {$top + 0.9}]

    set well0 [expr {$top + 2.5}]
    set y [expr {$well0 + 1.2 + 2.8}]
    set top [row $pfet 3 0.5 $mirror gp_$s vdd $xc $y]
    tapstrip n vdd [lindex $row_x 0] [lindex $row_x 1] [expr {$top + 0.9}]
    set y [expr {$top + 1.5 + 2.8}]
    set top [row $pfet 2.5 0.35 [concat a_$s [lrepeat 6 gn_$s] [lrepeat 16 q_$s]] a_$s vdd $xc $y]
    tapstrip n vdd [lindex $row_x 0] [lindex $row_x 1] [expr {$top + 0.9}]
    set y [expr {$top + 1.5 + 2.8}]
    set top [row $pfet 0.5 0.35 [list gp_$s a_$s] bias_en vdd $xc $y]
    tapstrip n vdd [expr {$xc - 3}] [expr {$xc + 3}] [expr {$top + 0.9}]
    set y [expr {$top + 1.5 + 2.1}]
    set top [row $pfet 1 0.35 [list x_$s] rst_b pre_$s $xc $y]
    tapstrip n vdd [expr {$xc - 3}] [expr {$xc + 3}] [expr {$top + 0.9}]
    rect nwell [expr {$xc - 34}] $well0 [expr {$xc + 34}] [expr {$top + 1.6}]

    # resistors: Ra, Rgn, Rq, Rgp, Rgh, then the lag above Rq
    set x $resx($s)
    set r $::res069
    resistor $r 0.69 8 1 $x 4 vdd a_$s
    resistor $r 0.69 50 2 [expr {$x + 3}] 6.5 gn_$s gref
    set rq_top [resistor $r 0.69 19 1 [expr {$x + 9}] 9 q_$s vss]
    set r $::res035
    resistor $r 0.35 50 2 [expr {$x + 12}] 11.5 ibias gp_$s
    resistor $r 0.35 50 1 [expr {$x + 18}] 16.5 hb gh_$s
    # 5.8 um above Rq clears both sides' row tracks, so the two lags sit at one height
    lag $s [expr {$x + 9}] [expr {$rq_top + 5.8}]
    return $top
}

set res069 sky130_fd_pr__res_high_po_0p69
set res035 sky130_fd_pr__res_high_po_0p35
set lag_length 3.2 ;# Rlag, 2.0 kohm
set lag_mim 10.6 ;# Clag, 0.24 pF
set side_top [side p]
side n

# SHARED ROWS
# Below both sides: the bias diodes, the ibias mirror row and the enable and reset logic.
centre_trunks
foreach s {p n} {
    set i 0
    foreach net {x iout gn gp gh q a pre} {
        dict set trunk [side_net $net $s] [expr {$bus($s) + 0.9 * $i}]
        incr i
    }
}
proc shared_row {kind w l units gate src type} {
    global y xs row_x
    set ntr [llength [lsort -unique [concat $src $units]]]
    set y [expr {$y + 0.7 * $ntr + 0.6}]
    set top [row $kind $w $l $units $gate $src $xs $y]
    tapstrip $type [expr {$type eq "p" ? "vss" : "vdd"}] [lindex $row_x 0] [lindex $row_x 1] [expr {$top + 0.9}]
    set y [expr {$top + 1.5}]
}
set y -78.0
set shared_bottom $y
shared_row $nfet 5 2 {nb nb} nb vss p
shared_row $nfet 0.5 0.35 {nb} en_b vss p
shared_row $nfet 0.5 0.35 {en_b} bias_en vss p
shared_row $nfet 0.5 0.35 {rst_b} cm_rst vss p
shared_row $nfet 8 4 {gref} gref vss p
shared_row $nfet 10 0.5 [lrepeat 5 hb] hb vss p
set well0 [expr {$y + 1.0}]
set y [expr {$y + 2.2}]
shared_row $pfet 3 0.5 [concat [lrepeat 24 pre_p] [lrepeat 12 ibias] [lrepeat 12 nb] gref hb [lrepeat 24 pre_n]] ibias vdd n
shared_row $pfet 0.5 0.35 {en_b ibias} bias_en vdd n
shared_row $pfet 0.5 0.35 {rst_b} cm_rst vdd n
rect nwell [expr {$xs - 62}] $well0 [expr {$xs + 62}] [expr {$y + 0.5}]
puts "shared block from $shared_bottom to $y"

# straps joining the local copies of the shared nets
set ys [expr {$shared_bottom - 1.0}]
foreach net {vdd vss rst_b gref ibias hb nb en_b cm_rst bias_en} {
    set i [lsearch $side_nets $net]
    set xp [expr {$bus(p) + 0.9 * $i}]
    set xn [expr {$bus(n) + 0.9 * $i}]
    set xcn [dict get $trunk $net]
    rect metal2 $xp [expr {$ys - 0.15}] $xn [expr {$ys + 0.15}]
    foreach tx [list $xp $xcn $xn] {
        via 2 $tx $ys
        reach $tx $ys
    }
    set ys [expr {$ys - 0.7}]
}

# CAPACITORS
# Four rows of nine unit MIMs, A B B A from the bottom, A being C_M of side p; below them a
# row with Cc and Ch of both sides. Bottom plates are joined on metal3, top plates on metal5.
set pitch_x 31.76
set pitch_y 31.5
set mx0 [expr {$xs - 4 * $pitch_x}]
set mim [gen sky130_fd_pr__cap_mim_m3_1 w 28.7 l 28.7]
set plate_x 15.28
set plate_y 14.55
set top_x -0.73
set y_jog [expr {$side_top + 3.0}]
set y_stack [expr {$side_top + 8.5}]
set y_xn [expr {$side_top + 11.5}]
set y_xp [expr {$side_top + 15.0}]
set y_sc [expr {$side_top + 22.0 + $plate_y}]
proc colx {i} { global mx0 pitch_x; return [expr {$mx0 + $pitch_x * $i}] }

# small capacitors: Cc_p Ch_p . . . . . Ch_n Cc_n, q on their bottom plates
foreach i {0 1 7 8} { place $mim [colx $i] $y_sc }
set k 0
set yd [expr {$y_sc - $plate_y - 2.5}]
foreach {net c} {gp_p 0 gh_p 1 gh_n 7 gp_n 8} {
    set xd [expr {[colx $c] + $top_x}]
    via 4 $xd $y_sc
    rect metal5 [expr {$xd - 1.2}] $yd [expr {$xd + 1.2}] [expr {$y_sc + 1.2}]
    via 4 $xd $yd
    via 3 $xd $yd
    rect metal3 [expr {$xd - 0.2}] [expr {$y_jog + 0.7 * $k}] [expr {$xd + 0.2}] $yd
    via 2 $xd [expr {$y_jog + 0.7 * $k}]
    tap_trunk $net $xd [expr {$y_jog + 0.7 * $k}]
    incr k
}
foreach {s c0 c1} {p 0 1 n 7 8} {
    set xa [expr {[colx $c0] - $plate_x}]
    set xb [expr {[colx $c1] + $plate_x}]
    rect metal3 $xa [expr {$y_sc - $plate_y}] $xb [expr {$y_sc + $plate_y}]
    set xq [expr {[colx $c0] - $plate_x + 3.0}]
    rect metal3 [expr {$xq - 0.2}] [expr {$y_jog + 0.7 * $k}] [expr {$xq + 0.2}] [expr {$y_sc - $plate_y + 0.5}]
    via 2 $xq [expr {$y_jog + 0.7 * $k}]
    tap_trunk q_$s $xq [expr {$y_jog + 0.7 * $k}]
    incr k
}

# C_M rows
for {set j 0} {$j < 4} {incr j} {
    set yr [expr {$y_sc + $pitch_y * ($j + 1)}]
    set yrow($j) $yr
    for {set i 0} {$i < 9} {incr i} {
        place $mim [colx $i] $yr
        via 4 [expr {[colx $i] + $top_x}] $yr
    }
    rect metal3 [expr {[colx 0] - $plate_x}] [expr {$yr - $plate_y}] [expr {[colx 8] + $plate_x}] [expr {$yr + $plate_y}]
}
# bottom plates: B rows joined across their gap, A rows by a strap on the left
rect metal3 [expr {[colx 0] - $plate_x}] [expr {$yrow(1) + $plate_y - 0.1}] [expr {[colx 8] + $plate_x}] [expr {$yrow(2) - $plate_y + 0.1}]
set xa [expr {[colx 0] - $plate_x - 3.0}]
rect metal3 [expr {$xa - 1.0}] [expr {$yrow(0) - 5.0}] [expr {$xa + 1.0}] [expr {$yrow(3) + 5.0}]
foreach j {0 3} { rect metal3 $xa [expr {$yrow($j) - 5.0}] [expr {[colx 0] - $plate_x + 0.5}] [expr {$yrow($j) + 5.0}] }
label_net vinp metal3 $xa $yrow(1)
set xb [expr {[colx 8] + $plate_x}]
rect metal3 [expr {$xb - 0.5}] [expr {$yrow(1) - 2.0}] [expr {$xb + 3.0}] [expr {$yrow(1) + 2.0}]
label_net vinn metal3 [expr {$xb + 2.0}] $yrow(1)

# top plates: a metal5 strap a row; B rows joined over the left column, A rows on the right
for {set j 0} {$j < 4} {incr j} {
    set x2 [expr {[colx 8] + ($j == 0 || $j == 3 ? $plate_x + 6.0 : $top_x + 1.2)}]
    set x1 [expr {[colx 0] + $top_x - ($j == 1 ? $plate_x + 10.0 : 1.2)}]
    rect metal5 $x1 [expr {$yrow($j) - 1.2}] $x2 [expr {$yrow($j) + 1.2}]
}
set xB [expr {[colx 0] + $top_x}]
rect metal5 [expr {$xB - 1.2}] $yrow(1) [expr {$xB + 1.2}] $yrow(2)
set xA [expr {[colx 8] + $plate_x + 4.8}]
rect metal5 [expr {$xA - 1.2}] $y_xp [expr {$xA + 1.2}] $yrow(3)

# x_p: down the right, along y_xp on metal5, then down onto its trunk
set tx [dict get $trunk x_p]
rect metal5 $tx [expr {$y_xp - 1.2}] [expr {$xA + 1.2}] [expr {$y_xp + 1.2}]
rect metal5 [expr {$tx - 1.2}] $y_stack [expr {$tx + 1.2}] $y_xp
via 4 $tx $y_stack
via 3 $tx $y_stack
reach $tx $y_stack
# x_n: down the left on metal5, along y_xn on metal4, then onto its trunk
set xL [expr {[colx 0] + $top_x - $plate_x - 8.8}]
rect metal5 [expr {$xL - 1.2}] [expr {$y_xn - 1.2}] [expr {$xL + 1.2}] $yrow(1)
via 4 $xL $y_xn
set tx [dict get $trunk x_n]
rect metal4 $xL [expr {$y_xn - 0.8}] $tx [expr {$y_xn + 0.8}]
via 3 $tx $y_xn
reach $tx $y_xn

draw_trunks

# LABELS
# on each trunk, halfway along it
proc label_trunk {net x} {
    global trunk_y
    lassign [dict get $trunk_y $x] lo hi
    label_net $net metal3 $x [mid $lo $hi]
}
foreach net {vdd vss ibias bias_en cm_rst nb gref hb en_b rst_b} {
    label_trunk $net [dict get $trunk $net]
}
foreach s {p n} {
    set i 0
    foreach net {x iout gn gp gh q a pre} {
        label_trunk [side_net $net $s] [expr {$bus($s) + 0.9 * $i}]
        incr i
    }
}

select top cell
puts "bbox [box values]"
writeall force citra_vi_diff
calma write citra_vi_diff.gds
quit -noprompt
