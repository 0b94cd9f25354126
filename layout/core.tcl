# Layout of the donner-hold core (architecture, section 7): the kit's device generators placed and wired
# leaf by leaf, one proc a leaf, each wire drawn for its net. Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/core.tcl
# Writes build/layout/<leaf>.mag and <leaf>.gds. DH_LEAVES (environment) picks leaves; default all drawn.
# Coordinates are in um.

set dh_out build/layout
file mkdir $dh_out

# -- common helpers
# on the 5 nm grid
proc um {v} { return [format %.3fum [expr {round($v * 200.0) / 200.0}]] }

proc dh_box {x0 y0 x1 y1} {
    box values [um [expr {min($x0,$x1)}]] [um [expr {min($y0,$y1)}]] \
        [um [expr {max($x0,$x1)}]] [um [expr {max($y0,$y1)}]]
}

proc dh_rect {layer x0 y0 x1 y1} {
    dh_box $x0 $y0 $x1 $y1
    paint $layer
}

# a wire of width w from (x0,y0) to (x1,y1), horizontal or vertical, ends extended by w/2
proc dh_wire {layer w x0 y0 x1 y1} {
    set h [expr {$w / 2.0}]
    dh_rect $layer [expr {min($x0,$x1) - $h}] [expr {min($y0,$y1) - $h}] \
        [expr {max($x0,$x1) + $h}] [expr {max($y0,$y1) + $h}]
}

# via stacks: cut size and metal surround for each contact type of the kit's Magic technology
array set dh_via_rule {
    mcon  {0.17 locali metal1 0.08}
    via1  {0.26 metal1 metal2 0.06}
    via2  {0.28 metal2 metal3 0.09}
    via3  {0.32 metal3 metal4 0.09}
    via4  {1.18 metal4 metal5 0.12}
}
# one contact of the given type centred at (x,y); n x m cuts of it make a larger one
proc dh_via {type x y {nx 1} {ny 1}} {
    lassign $::dh_via_rule($type) c lo hi s
    set pitch [expr {$c + 2 * $s + 0.1}]
    set w [expr {$nx * $c + ($nx - 1) * ($pitch - $c)}]
    set h [expr {$ny * $c + ($ny - 1) * ($pitch - $c)}]
    set x0 [expr {$x - $w / 2.0}]
    set y0 [expr {$y - $h / 2.0}]
    dh_rect $lo [expr {$x0 - $s}] [expr {$y0 - $s}] [expr {$x0 + $w + $s}] [expr {$y0 + $h + $s}]
    dh_rect $hi [expr {$x0 - $s}] [expr {$y0 - $s}] [expr {$x0 + $w + $s}] [expr {$y0 + $h + $s}]
    dh_rect $type $x0 $y0 [expr {$x0 + $w}] [expr {$y0 + $h}]
}

# a kit device generator placed with its lower-left corner at (x,y); returns the instance name
proc dh_dev {name device x y args} {
    dh_box $x $y $x $y
    magic::gencell sky130::$device $name {*}$args
    return $name
}

# bounding box of an instance, in um: x0 y0 x1 y1
proc dh_bbox {inst} {
    select cell $inst
    set b [box values]
    select clear
    return [lmap v $b {expr {$v / 200.0}}]
}

# A MOS from the kit's generator: guard ring with met1 on both sides, gate contacts on top only. Returns a
# dict: cx cy (centre of the ring), rx (ring side from cx), sd (x of each source/drain stripe, left to
# right), sdy (y in the stripes), gy (y of the gate contacts), gx0 gx1 (gate contacts' x span).
# Offsets from the generator's drawing: stripes end 0.155 (nfet) or 0.18 (pfet) under the top of the
# channel, gate contacts 0.12 or 0.14 over it.
proc dh_mos {name device x y w l nf} {
    # the generator puts its ring's outline at the box; (x, y) is the well's corner, 0.265 further out
    dh_dev $name $device [expr {$x + 0.265}] [expr {$y + 0.265}] w $w l $l nf $nf guard 1 botc 0 viagl 100 viagr 100
    lassign [dh_bbox $name] x0 y0 x1 y1
    set cx [expr {($x0 + $x1) / 2.0}]
    set cy [expr {($y0 + $y1) / 2.0}]
    set p [string match *pfet* $device]
    set pitch [expr {$l + 0.29}]
    set sd {}
    for {set i 0} {$i <= $nf} {incr i} { lappend sd [expr {$cx + ($i - $nf / 2.0) * $pitch}] }
    set gy [expr {$cy + $w / 2.0 + ($p ? 0.14 : 0.12)}]
    set half [expr {($nf - 1) / 2.0 * $pitch + $l / 2.0 - 0.05}]
    return [dict create cx $cx cy $cy rx [expr {($x1 - $x0) / 2.0 - 0.265}] \
        ry [expr {($y1 - $y0) / 2.0 - 0.265}] hx [expr {($x1 - $x0) / 2.0}] hy [expr {($y1 - $y0) / 2.0}] \
        sd $sd sdy [expr {$cy - 0.5}] gy $gy gx0 [expr {$cx - $half}] gx1 [expr {$cx + $half}]]
}

# the dict of dh_mos after the device was moved so that its centre is at y = cy
proc dh_mos_geom {d cy} {
    set dy [expr {$cy - [dict get $d cy]}]
    foreach k {cy sdy gy} { dict set d $k [expr {[dict get $d $k] + $dy}] }
    return $d
}

# width of a generated device (well included), from a trial placement
proc dh_mos_width {device w l nf} {
    set d [dh_mos dh_trial $device 0 0 $w $l $nf]
    select cell dh_trial
    delete
    return [expr {2 * [dict get $d hx]}]
}

# -- device rows wired to lines. A leaf that uses these holds, in its own proc, arrays by and ty (the y of
# each net's met2 line in the channel under and over its device row), lo and hi (each line's x span,
# grown here), and cy (the row's centre). Lines are drawn by dh_lines once every drop is made.

# a met1 drop from (x, y) to the net's line in channel ch (bot or top), with its via1
proc dh_drop {ch net x y} {
    upvar by by ty ty lo lo hi hi
    set yl [expr {$ch eq "bot" ? $by($net) : $ty($net)}]
    dh_rect metal1 [expr {$x - 0.115}] $y [expr {$x + 0.115}] $yl
    dh_rect metal1 [expr {$x - 0.13}] [expr {$yl - 0.16}] [expr {$x + 0.13}] [expr {$yl + 0.16}]
    dh_rect via1 [expr {$x - 0.13}] [expr {$yl - 0.13}] [expr {$x + 0.13}] [expr {$yl + 0.13}]
    set lo($ch,$net) [expr {[info exists lo($ch,$net)] ? min($lo($ch,$net), $x) : $x}]
    set hi($ch,$net) [expr {[info exists hi($ch,$net)] ? max($hi($ch,$net), $x) : $x}]
}

# a met3 riser from y to the net's line in channel ch, with its via2
proc dh_riser {ch net x y} {
    upvar by by ty ty lo lo hi hi
    set yl [expr {$ch eq "bot" ? $by($net) : $ty($net)}]
    dh_rect metal3 [expr {$x - 0.2}] $y [expr {$x + 0.2}] [expr {$yl - 0.2}]
    dh_rect metal2 [expr {$x - 0.2}] [expr {$yl - 0.16}] [expr {$x + 0.2}] [expr {$yl + 0.16}]
    dh_rect via2 [expr {$x - 0.14}] [expr {$yl - 0.14}] [expr {$x + 0.14}] [expr {$yl + 0.14}]
    set lo($ch,$net) [expr {[info exists lo($ch,$net)] ? min($lo($ch,$net), $x) : $x}]
    set hi($ch,$net) [expr {[info exists hi($ch,$net)] ? max($hi($ch,$net), $x) : $x}]
}

# A device of the row, its well's left edge at x, centred on cy: each source/drain stripe drops to the
# line of its role (sd, left to right for side -1; mirrored for side 1), the guard ring's outer side to
# the bulk's line, the gate (contacts joined on top) to its line over the row.
proc dh_mos_row {name device x w l nf sd gate bulk side} {
    upvar cy cy by by ty ty lo lo hi hi
    set d [dh_mos $name $device $x [expr {$cy - 21.0}] $w $l $nf]
    select cell $name
    move s [format %.3fum [expr {[dict get $d cy] - $cy}]]
    select clear
    set d [dh_mos_geom $d $cy]
    set xs [dict get $d sd]
    if {$side > 0} { set sd [lreverse $sd] }
    foreach xx $xs role $sd { dh_drop bot $role $xx [dict get $d sdy] }
    set xb [expr {[dict get $d cx] + ($side > 0 ? 1 : -1) * [dict get $d rx]}]
    dh_drop bot $bulk $xb [dict get $d cy]
    set gy [dict get $d gy]
    dh_rect metal1 [dict get $d gx0] [expr {$gy - 0.115}] [dict get $d gx1] [expr {$gy + 0.115}]
    set gx [dict get $d cx]
    dh_rect metal1 [expr {$gx - 0.115}] [expr {$gy - 0.115}] [expr {$gx + 0.115}] $gy
    dh_drop top $gate $gx $gy
    return $d
}

# The met2 lines of both channels, each over its span; a port's line runs on to x = xw, where its label
# sits (ports in the order given; a net on both lines is labelled under the row).
proc dh_lines {bot top ports xw} {
    upvar by by ty ty lo lo hi hi
    foreach ch {bot top} {
        foreach net [expr {$ch eq "bot" ? $bot : $top}] {
            if {![info exists lo($ch,$net)]} continue
            set y [expr {$ch eq "bot" ? $by($net) : $ty($net)}]
            set x0 [expr {$net in $ports ? $xw : $lo($ch,$net) - 0.2}]
            dh_rect metal2 $x0 [expr {$y - 0.16}] [expr {$hi($ch,$net) + 0.2}] [expr {$y + 0.16}]
        }
    }
    foreach p $ports {
        set y [expr {$p in $bot ? $by($p) : $ty($p)}]
        dh_port $p metal2 $xw [expr {$y - 0.16}] [expr {$xw + 0.4}] [expr {$y + 0.16}]
    }
}

# A deep n-well centred at (x, y), half sizes hx, hy, with its n-well ring (0.4 um outside, 1.03 um
# inside: nwell.5a, nwell.7). Inside the ring is an isolated p-well. The ring needs a tap: here, the
# n-well of a PMOS drawn touching it. Other n-wells keep 4.5 um, other deep n-wells 6.3 um away.
proc dh_dnw {x y hx hy} {
    dh_rect dnwell [expr {$x - $hx}] [expr {$y - $hy}] [expr {$x + $hx}] [expr {$y + $hy}]
    dh_rect nwell [expr {$x - $hx - 0.4}] [expr {$y - $hy - 0.4}] [expr {$x + $hx + 0.4}] [expr {$y + $hy + 0.4}]
    dh_box [expr {$x - $hx + 1.03}] [expr {$y - $hy + 1.03}] [expr {$x + $hx - 1.03}] [expr {$y + $hy - 1.03}]
    erase nwell
}

# a port label on metal: the text sits on the rectangle given, which must carry that layer
set dh_port_index 0
proc dh_port {net layer x0 y0 x1 y1} {
    dh_box $x0 $y0 $x1 $y1
    label $net c $layer
    port make [incr ::dh_port_index]
}

proc dh_begin {cell} {
    # drawn afresh: an old view on disk would keep its instances
    file delete -force $cell.mag $cell.gds
    load $cell -silent
    set ::dh_port_index 0
}

proc dh_end {cell} {
    select top cell
    save $cell
    writeall force
    gds write $cell.gds
    puts "dh: wrote $cell.gds"
}

# -- leaves
# Common-centroid placement, mirror-symmetric p/n. Inner grid of ci (odd) x ri (even) units, x = -h..h,
# y half-integers; the centre column x = 0 holds dummies. The n half of every pair of groups is the x-mirror
# of its p half, so the layout, routing included, is symmetric about the centre line. A quad
# (+-x, +-y) gives p the diagonal (x,y), (-x,-y) and n the other one: each group's centroid is the centre.
# An odd count takes a triple a, b, c with x summing to zero (its mirror for n): Cs p and n still share one
# centroid, off the centre in y by |ya + yb + yc| / n pitches (0.1 for five units). Quads are dealt by
# distance from the centre, round-robin, so the groups interleave.
# groups: {p-name n-name count ...}. Returns a dict "x,y2" (y2 = 2y) -> group.
proc dh_cc_assign {groups ci ri} {
    set hx [expr {($ci - 1) / 2}]
    set used [dict create]
    set cells {}
    for {set y2 [expr {1 - $ri}]} {$y2 < $ri} {incr y2 2} {
        for {set x -$hx} {$x <= $hx} {incr x} {
            if {$x != 0} { lappend cells [list $x $y2] }
        }
    }
    set d2 {apply {{c} {expr {4 * [lindex $c 0] ** 2 + [lindex $c 1] ** 2}}}}
    set cells [lsort -command [list apply {{d2 a b} {expr {[{*}$d2 $a] - [{*}$d2 $b]}}} $d2] $cells]
    set need [dict create]
    foreach {gp gn n} $groups { dict set need $gp $n }
    # triples for odd counts
    foreach {gp gn n} $groups {
        if {$n % 2 == 0} continue
        set best {}
        foreach a $cells {
            foreach b $cells {
                foreach c $cells {
                    lassign $a xa ya; lassign $b xb yb; lassign $c xc yc
                    if {$xa + $xb + $xc != 0} continue
                    set six [list $a $b $c [list [expr {-$xa}] $ya] [list [expr {-$xb}] $yb] [list [expr {-$xc}] $yc]]
                    if {[llength [lsort -unique $six]] != 6} continue
                    set free 1
                    foreach s $six { if {[dict exists $used [join $s ,]]} { set free 0 } }
                    if {!$free} continue
                    set cost [expr {1000 * abs($ya + $yb + $yc) + [{*}$d2 $a] + [{*}$d2 $b] + [{*}$d2 $c]}]
                    if {$best eq "" || $cost < [lindex $best 0]} { set best [list $cost $six] }
                }
            }
        }
        if {$best eq ""} { error "dh_cc_assign: no triple for $gp" }
        set six [lindex $best 1]
        foreach s [lrange $six 0 2] { dict set used [join $s ,] $gp }
        foreach s [lrange $six 3 5] { dict set used [join $s ,] $gn }
        dict incr need $gp -3
    }
    # quads, round-robin over the pairs of groups
    set pairs {}
    foreach {gp gn n} $groups { lappend pairs [list $gp $gn] }
    set k 0
    foreach c $cells {
        lassign $c x y2
        if {$x < 0 || $y2 < 0} continue
        set quad [list "$x,$y2" "[expr {-$x}],[expr {-$y2}]" "[expr {-$x}],$y2" "$x,[expr {-$y2}]"]
        set free 1
        foreach q $quad { if {[dict exists $used $q]} { set free 0 } }
        if {!$free} continue
        set tries 0
        while {[dict get $need [lindex $pairs $k 0]] < 2 && $tries <= [llength $pairs]} {
            set k [expr {($k + 1) % [llength $pairs]}]
            incr tries
        }
        lassign [lindex $pairs $k] gp gn
        if {[dict get $need $gp] < 2} break
        dict set used [lindex $quad 0] $gp
        dict set used [lindex $quad 1] $gp
        dict set used [lindex $quad 2] $gn
        dict set used [lindex $quad 3] $gn
        dict incr need $gp -2
        set k [expr {($k + 1) % [llength $pairs]}]
    }
    dict for {g n} $need { if {$n != 0} { error "dh_cc_assign: $g short by $n units" } }
    return $used
}

# The MIM array (architecture, section 7): equal cap_mim_m3_1 units, common-centroid for Cs p/n and for Cg
# against Cf, the n half the mirror image of the p half about the centre line (units, channels and
# tracks), a ring and a centre column of dummy units on vss (the substrate's net, tapped beside the array).
# Top plates (capm, met4) reach their met4 track in the channel on the outer side of their column through
# a met5 stub; the tracks rise to met5 buses in the north. Bottom plates (met3) drop through a met3 stub
# to their met2 track in the channel below their row, which runs to met3 buses: p nets west, n nets east,
# vcmi and vss both.
proc dh_caps {} {
    # units a side (the schematic's counts)
    set ns 5
    set ng 4
    set nf 4
    set ni 6
    set u 15.66
    # group: top net, bottom net
    array set net {
        csp {cstp csbp} csn {cstn csbn} cgp {xp cgbp} cgn {xn cgbn} cfp {xp cfop} cfn {xn cfon}
        cip {axp vcmi} cin {axn vcmi} dum {vss vss}
    }
    set groups [list csp csn $ns cgp cgn $ng cfp cfn $nf cip cin $ni]
    set total [expr {2 * ($ns + $ng + $nf + $ni)}]
    # smallest grid, odd columns by even rows, nearly square, whose side columns hold the units and the
    # cells an odd count leaves over
    set best {}
    for {set ri 2} {$ri <= 16} {incr ri 2} {
        for {set ci [expr {$ri - 1}]} {$ci <= $ri + 3} {incr ci 2} {
            if {($ci - 1) * $ri >= $total + 2 * (($ns % 2) + ($ni % 2) + ($ng % 2) + ($nf % 2))} {
                lappend best [list [expr {$ci * $ri}] $ci $ri]
            }
        }
    }
    lassign [lindex [lsort -integer -index 0 $best] 0] - ci ri
    set where [dh_cc_assign $groups $ci $ri]
    set cols [expr {$ci + 2}]
    set rows [expr {$ri + 2}]
    set hc [expr {($cols - 1) / 2}]
    # group of each unit (col c, row r), ring included; side: -1 west of the centre line, 1 east, 0 on it
    for {set r 0} {$r < $rows} {incr r} {
        set line {}
        for {set c 0} {$c < $cols} {incr c} {
            set key "[expr {$c - $hc}],[expr {2 * $r - $rows + 1}]"
            set g($c,$r) [expr {[dict exists $where $key] ? [dict get $where $key] : "dum"}]
            lappend line $g($c,$r)
        }
        puts "dh_caps: row $r: $line"
    }
    for {set c 0} {$c < $cols} {incr c} { set side($c) [expr {$c < $hc ? -1 : ($c > $hc ? 1 : 0)}] }
    # nets of each column's channel (top) and each row's channel (bottom), in an order mirrored between
    # the halves: the west half lists p before n, the east half n before p
    set topw {cstp cstn xp xn axp axn}
    set tope {cstn cstp xn xp axn axp}
    set botnets {csbp csbn cgbp cgbn cfop cfon vcmi vss}
    set ntop 0
    for {set c 0} {$c < $cols} {incr c} {
        set here {}
        for {set r 0} {$r < $rows} {incr r} { lappend here [lindex $net($g($c,$r)) 0] }
        set tn($c) [lmap n [expr {$side($c) < 0 ? $topw : $tope}] {expr {$n in $here ? $n : [continue]}}]
        set ntop [expr {max($ntop, [llength $tn($c)])}]
    }
    set nbot 0
    for {set r 1} {$r < $rows - 1} {incr r} {
        set here {}
        for {set c 1} {$c < $cols - 1} {incr c} {
            if {$c != $hc} { lappend here [lindex $net($g($c,$r)) 1] }
        }
        set bn($r) [lmap n $botnets {expr {$n in $here ? $n : [continue]}}]
        # vss: west and east dummies each have their own track
        if {"vss" in $bn($r)} { lappend bn($r) vss_e }
        set nbot [expr {max($nbot, [llength $bn($r)])}]
    }
    # the unit as the generator draws it (um from its lower-left): met3 plate over all of it, top met4
    # from 0.395 to 15.665, the bottom plate's met4 strip at 17.02 to 17.5; east units are flipped
    set uw 17.52
    set uh 16.06
    # channels: met4 tracks 0.6 wide, 1.42 at a via4 landing, at a 3 um pitch (coupling between top-plate
    # nets); met2 tracks 0.5 wide at 0.9, 2.8 um over the row below (its top plates) and 1.6 under the
    # row above
    set tp4 3.0
    set tp2 0.9
    set chx [expr {$ntop * $tp4 + 1.8}]
    set chy [expr {$nbot * $tp2 + 4.6}]
    set px [expr {$uw + $chx}]
    set py [expr {$uh + $chy}]
    # buses: met3 1.5 wide at 2.5 west (p) and east (n); met5 1.6 wide at 4.6 north
    set westb {vss vcmi cfop cgbp csbp}
    set eastb {vss vcmi cfon cgbn csbn}
    set xa [expr {[llength $westb] * 2.5 + 2.0 + $chx}]
    set ya 0
    set ytop [expr {$ya + $rows * $py}]
    set xend [expr {$xa + $cols * $px - $chx}]
    for {set k 0} {$k < [llength $westb]} {incr k} {
        set wx([lindex $westb $k]) [expr {$xa - $chx - 1.5 - 2.5 * $k}]
        set ex([lindex $eastb $k]) [expr {$xend + $chx + 1.5 + 2.5 * $k}]
    }
    set busorder {xp cstp axp axn cstn xn}
    for {set k 0} {$k < 6} {incr k} { set ny([lindex $busorder $k]) [expr {$ytop + 2.0 + 4.6 * $k}] }
    puts "dh_caps: grid $cols x $rows, pitch $px x $py"
    # where each unit's bottom track ends (x) and each column's top track starts (y)
    array set tlow {}
    # units
    for {set r 0} {$r < $rows} {incr r} {
        set y0 [expr {$ya + $r * $py}]
        set ym [expr {$y0 + $uh / 2}]
        for {set c 0} {$c < $cols} {incr c} {
            set x0 [expr {$xa + $c * $px}]
            lassign $net($g($c,$r)) tnet bnet
            set name [string toupper $g($c,$r)]_${c}_$r
            dh_dev $name sky130_fd_pr__cap_mim_m3_1 $x0 $y0 w $u l $u
            set s [expr {$side($c) > 0 ? 1 : -1}]
            if {$s > 0} { select cell $name; sideways; select clear }
            # outer edge of the unit and the x of its top plate's edge (mirrored in the east)
            set xo [expr {$s < 0 ? $x0 : $x0 + $uw}]
            if {$tnet eq "vss"} {
                # dummy: top tied to its own bottom strip
                set xi [expr {$s < 0 ? $x0 + 15.0 : $x0 + 0.02}]
                dh_rect metal4 $xi [expr {$ym - 1.0}] [expr {$xi + 2.5}] [expr {$ym + 1.0}]
            } else {
                set k [lsearch $tn($c) $tnet]
                set xt [expr {$xo + $s * (1.8 + $tp4 / 2 - 0.5 + $k * $tp4)}]
                set xv [expr {$xo + $s * 0.8}]
                dh_rect metal4 $xv [expr {$ym - 0.8}] [expr {$xo - $s * 1.5}] [expr {$ym + 0.8}]
                dh_via via4 $xv $ym
                dh_wire metal5 1.6 $xt $ym $xv $ym
                dh_via via4 $xt $ym
                if {![info exists tlow($c,$tnet)]} { set tlow($c,$tnet) $ym }
            }
            set inner [expr {$c > 0 && $c < $cols - 1 && $r > 0 && $r < $rows - 1 && $c != $hc}]
            if {$inner} {
                # bottom plate: met3 stub to its met2 track; vss on the east side has its own track
                set bk $bnet
                if {$bnet eq "vss" && $s > 0} { set bk vss_e }
                set k [lsearch $bn($r) $bk]
                set yt [expr {$y0 - $chy + 3.0 + $tp2 / 2 + $k * $tp2}]
                set xs [expr {$x0 + $uw / 2}]
                dh_wire metal3 0.6 $xs $yt $xs $y0
                dh_via via2 $xs $yt
                # the track runs to its bus: p nets and west dummies west, n nets and east dummies
                # east, vcmi both ways
                if {$bnet eq "vcmi"} {
                    set far($r,vcmi) 1
                } elseif {[string index $bnet end] eq "p" || ($bnet eq "vss" && $s < 0)} {
                    set far($r,$bk) [expr {[info exists far($r,$bk)] ? max($far($r,$bk), $xs) : $xs}]
                } else {
                    set far($r,$bk) [expr {[info exists far($r,$bk)] ? min($far($r,$bk), $xs) : $xs}]
                }
            }
        }
    }
    # top-plate tracks (met4) up each channel to their met5 bus
    for {set c 0} {$c < $cols} {incr c} {
        set s [expr {$side($c) > 0 ? 1 : -1}]
        set x0 [expr {$xa + $c * $px}]
        set xo [expr {$s < 0 ? $x0 : $x0 + $uw}]
        set k 0
        foreach n $tn($c) {
            set xt [expr {$xo + $s * (1.8 + $tp4 / 2 - 0.5 + $k * $tp4)}]
            # every track crosses every bus, so p and n tracks see the same crossings
            dh_wire metal4 0.6 $xt $tlow($c,$n) $xt $ny([lindex $busorder end])
            dh_via via4 $xt $ny($n)
            incr k
        }
    }
    foreach n $busorder {
        dh_wire metal5 1.6 [expr {$xa - $chx}] $ny($n) [expr {$xend + $chx}] $ny($n)
    }
    # a met3 shield (vss, joined by the ring's bridges) under each column's tracks, between them and the
    # bottom-plate lines they cross, 1.34 um clear of the capm: without it the outputs, on csb in hold,
    # coupled into ax (0.3 fF net), and the compensated gain error rose from 0.0016 to 0.0084 % (gain_dc
    # at tt)
    for {set c 0} {$c < $cols} {incr c} {
        if {$tn($c) eq ""} continue
        set x0 [expr {$xa + $c * $px}]
        if {$side($c) < 0} {
            dh_rect metal3 [expr {$x0 - $chx + 0.45}] $ya [expr {$x0 - 1.2}] [expr {$ytop - $chy}]
        } else {
            dh_rect metal3 [expr {$x0 + $uw + 1.2}] $ya [expr {$x0 + $uw + $chx - 0.45}] [expr {$ytop - $chy}]
        }
        # but not under the cst tracks: there the shield was load on the main input (170 fF a side with
        # it, 113 without), which lowers f; noise 136.1 -> 135.3 uV at ff_hot for gain error 0.0021 ->
        # 0.0026 % at tt (noise, gain_dc)
        set s [expr {$side($c) > 0 ? 1 : -1}]
        set xo [expr {$s < 0 ? $x0 : $x0 + $uw}]
        set k 0
        foreach n $tn($c) {
            if {$n in {cstp cstn}} {
                set xt [expr {$xo + $s * (1.8 + $tp4 / 2 - 0.5 + $k * $tp4)}]
                dh_box [expr {$xt - 0.9}] [expr {$ya + $uh + 0.5}] [expr {$xt + 0.9}] [expr {$ytop - $py - 0.5}]
                erase metal3
            }
            incr k
        }
    }
    # bottom-plate tracks (met2) along each channel to their met3 buses
    for {set r 1} {$r < $rows - 1} {incr r} {
        set y0 [expr {$ya + $r * $py}]
        set k 0
        foreach n $bn($r) {
            set yt [expr {$y0 - $chy + 3.0 + $tp2 / 2 + $k * $tp2}]
            if {$n eq "vcmi"} {
                dh_wire metal2 0.5 $wx(vcmi) $yt $ex(vcmi) $yt
                dh_via via2 $wx(vcmi) $yt
                dh_via via2 $ex(vcmi) $yt
            } elseif {[info exists wx($n)] && ![info exists ex($n)] || ($n eq "vss")} {
                dh_wire metal2 0.5 $wx($n) $yt $far($r,$n) $yt
                dh_via via2 $wx($n) $yt
            } else {
                set b [expr {$n eq "vss_e" ? "vss" : $n}]
                dh_wire metal2 0.5 $far($r,$n) $yt $ex($b) $yt
                dh_via via2 $ex($b) $yt
            }
            incr k
        }
    }
    foreach n $westb {
        dh_wire metal3 1.5 $wx($n) [expr {$ya - 2.0}] $wx($n) [expr {$ytop - $chy + 1.0}]
    }
    foreach n $eastb {
        dh_wire metal3 1.5 $ex($n) [expr {$ya - 2.0}] $ex($n) [expr {$ytop - $chy + 1.0}]
    }
    # dummies: met3 bridges along the ring and the centre column, the side columns to the vss buses
    for {set r 0} {$r < $rows} {incr r} {
        set y0 [expr {$ya + $r * $py}]
        for {set c 0} {$c < $cols} {incr c} {
            set x0 [expr {$xa + $c * $px}]
            if {($r == 0 || $r == $rows - 1) && $c + 1 < $cols} {
                dh_rect metal3 [expr {$x0 + $uw - 0.1}] [expr {$y0 + 6}] [expr {$x0 + $px + 0.1}] [expr {$y0 + 10}]
            }
            if {($c == 0 || $c == $cols - 1 || $c == $hc) && $r + 1 < $rows} {
                dh_rect metal3 [expr {$x0 + 6.76}] [expr {$y0 + $uh - 0.1}] [expr {$x0 + 10.76}] [expr {$y0 + $py + 0.1}]
            }
        }
        dh_rect metal3 $wx(vss) [expr {$y0 + 6}] [expr {$xa + 0.1}] [expr {$y0 + 10}]
        dh_rect metal3 [expr {$xend - 0.1}] [expr {$y0 + 6}] $ex(vss) [expr {$y0 + 10}]
    }
    # substrate taps under the vss buses: p+ tap, li, met1, met2, met3
    foreach x [list $wx(vss) $ex(vss)] {
        foreach yt [list [expr {$ya + 3}] [expr {$ytop - $py + 3}]] {
            dh_rect psd [expr {$x - 0.6}] [expr {$yt - 1.5}] [expr {$x + 0.6}] [expr {$yt + 1.5}]
            dh_rect psc [expr {$x - 0.085}] [expr {$yt - 1.0}] [expr {$x + 0.085}] [expr {$yt + 1.0}]
            dh_rect locali [expr {$x - 0.3}] [expr {$yt - 1.3}] [expr {$x + 0.3}] [expr {$yt + 1.3}]
            dh_via mcon $x $yt 1 4
            dh_via via1 $x $yt 1 3
            dh_via via2 $x $yt 1 3
        }
    }
    # ports on metal
    foreach p {cstp csbp cstn csbn xp xn cgbp cgbn cfop cfon axp axn vcmi vss} {
        if {[info exists ny($p)]} {
            dh_port $p metal5 [expr {$xa - $chx}] [expr {$ny($p) - 0.8}] [expr {$xa - $chx + 1.6}] [expr {$ny($p) + 0.8}]
        } else {
            set x [expr {[info exists wx($p)] ? $wx($p) : $ex($p)}]
            dh_port $p metal3 [expr {$x - 0.75}] [expr {$ya - 2.0}] [expr {$x + 0.75}] [expr {$ya - 0.5}]
        }
    }
}

# The switched-capacitor CMFB (architecture, section 7): sense and refresh capacitors as equal 10 um MIM
# units in one row with Ca at the centre line, the n half the mirror of the p half; below them the gate
# lines (met2), the device row and the source/drain lines (met2). Every device terminal drops (met1) to its
# line; capacitor plates drop on met3. The r1 switches' NMOS sit in deep n-wells whose ring is the n-well
# of their PMOS partner, so both bulks are the switch's low-impedance side; Mcp sits on the centre line.
proc dh_cmfb {} {
    set xc 80.0
    set tp 0.7
    # lines below the devices (from the bottom) and over them
    set bot {vss vdd vcm vcmb op on r1p r1n r2p r2n cms cmc}
    set top {s1 s1b s2 s2b cmc cms}
    set ports {vdd vss op on vcm vcmb cmc s1 s1b s2 s2b}
    set yb 2.0
    for {set k 0} {$k < [llength $bot]} {incr k} { set by([lindex $bot $k]) [expr {$yb + $k * $tp}] }
    set cy [expr {$yb + [llength $bot] * $tp + 22.0}]
    set yt [expr {$cy + 22.0}]
    # the sense node's line keeps away from the clock lines (2 um, with cmc between): 3.7 fF from s2b
    # along the whole row moved the output CM by 17 mV (steps at tt)
    for {set k 0} {$k < [llength $top]} {incr k} {
        set ty([lindex $top $k]) [expr {$yt + $k * $tp + ($k >= 4 ? 2.0 : 0.0)}]
    }
    set ycap [expr {$yt + [llength $top] * $tp + 3.0}]
    array set lo {}
    array set hi {}
    # -- devices, from the centre line outwards; each half is placed by a cursor moving away from it
    # Mcp and Mcn keep the schematic's single fingers: the models are binned by finger width, and Mcp
    # must track its replica in dh_bias, Mcn the op-amp's loads (fingers of 10 um moved the output CM
    # by 17 mV, steps at tt)
    set wmcn [dh_mos_width sky130_fd_pr__nfet_01v8 7.31 2 1]
    set wmcp [dh_mos_width sky130_fd_pr__pfet_01v8 40 2 1]
    dh_mos_row XMCP sky130_fd_pr__pfet_01v8 [expr {$xc - $wmcp / 2}] 40 2 1 {vdd cmc} cms vdd -1
    dh_mos_row XMCN sky130_fd_pr__nfet_01v8 [expr {$xc + $wmcp / 2 + 0.6}] 7.31 2 1 {cmc vss} cmc vss 1
    foreach side {-1 1} {
        set half [expr {$side < 0 ? "p" : "n"}]
        array set sub [list p {r1 r1p r2 r2p o op A A B C} n {r1 r1n r2 r2n o on A B B D}]
        array set nm $sub($half)
        set cur [expr {$xc + $side * ($wmcp / 2 + 0.6 + $wmcn + 1.5)}]
        # r2 switches (bulks at the rails): s1 to cms, s2 to vcmb
        foreach {sw src gn gp} {1 cms s1 s1b 2 vcmb s2 s2b} {
            set wn [dh_mos_width sky130_fd_pr__nfet_01v8 2 0.15 1]
            set x [expr {$side < 0 ? $cur - $wn : $cur}]
            dh_mos_row XNS$sw$nm(B) sky130_fd_pr__nfet_01v8 $x 2 0.15 1 [list $src $nm(r2)] $gn vss $side
            set cur [expr {$cur + $side * ($wn + 1.5)}]
            set wp [dh_mos_width sky130_fd_pr__pfet_01v8 2 0.15 1]
            set x [expr {$side < 0 ? $cur - $wp : $cur}]
            dh_mos_row XPS$sw$nm(B) sky130_fd_pr__pfet_01v8 $x 2 0.15 1 [list $src $nm(r2)] $gp vdd $side
            set cur [expr {$cur + $side * ($wp + 1.5)}]
        }
        # r1 switches: NMOS in a deep n-well, its PMOS partner in the well's ring; bulks at the source
        set cur [expr {$cur + $side * 3.2}]
        foreach {sw src gn gp} [list 1 $nm(o) s1 s1b 2 vcm s2 s2b] {
            set wn [dh_mos_width sky130_fd_pr__nfet_01v8 5 0.15 1]
            set dw [expr {$wn / 2 - 0.265 + 0.12 + 0.5 + 1.03}]
            set dxc [expr {$cur + $side * $dw}]
            set n [dh_mos_row XNS$sw$nm(A) sky130_fd_pr__nfet_01v8 [expr {$dxc - $wn / 2}] 5 0.15 1 [list $src $nm(r1)] $gn $src $side]
            set dh [expr {[dict get $n ry] + 0.12 + 0.5 + 1.03}]
            dh_dnw $dxc $cy $dw $dh
            set cur [expr {$dxc + $side * ($dw + 0.3)}]
            set wp [dh_mos_width sky130_fd_pr__pfet_01v8 15 0.15 1]
            set x [expr {$side < 0 ? $cur - $wp : $cur}]
            dh_mos_row XPS$sw$nm(A) sky130_fd_pr__pfet_01v8 $x 15 0.15 1 [list $src $nm(r1)] $gp $src $side
            set cur [expr {$cur + $side * ($wp + 5.0)}]
        }
        set edge($side) $cur
    }
    # -- capacitors: CR, CS (10 um), Ca (14 um) at the centre line; tops drop on met4 then met3
    set wa [expr {14 + 1.86}]
    set wu [expr {10 + 1.86}]
    set ya [expr {$ycap + 2.0}]
    dh_dev XCA sky130_fd_pr__cap_mim_m3_1 [expr {$xc - $wa / 2}] $ya w 14 l 14
    set caps [list XCA [expr {$xc - $wa / 2}] cms vss 1 $wa]
    foreach side {-1 1} {
        set half [expr {$side < 0 ? "p" : "n"}]
        set o [expr {$side < 0 ? "op" : "on"}]
        set k [expr {$side < 0 ? 1 : 2}]
        set x1 [expr {$side < 0 ? $xc - $wa / 2 - 3.0 - $wu : $xc + $wa / 2 + 3.0}]
        set x2 [expr {$side < 0 ? $x1 - 3.0 - $wu : $x1 + $wu + 3.0}]
        dh_dev XCS$k sky130_fd_pr__cap_mim_m3_1 $x1 $ya w 10 l 10
        dh_dev XCR$k sky130_fd_pr__cap_mim_m3_1 $x2 $ya w 10 l 10
        if {$side > 0} { foreach c [list XCS$k XCR$k] { select cell $c; sideways; select clear } }
        lappend caps XCS$k $x1 cms $o $side $wu XCR$k $x2 r2$half r1$half $side $wu
    }
    foreach {c x0 tnet bnet side wc} $caps {
        # top plate: met4 south out of the unit, via3 1.5 um below it (capm's clearance), met3 riser
        set xt [expr {$side < 0 ? $x0 + 2.0 : $x0 + $wc - 2.0}]
        if {$c eq "XCA"} { set xt [expr {$x0 + 2.0}] }
        dh_rect metal4 [expr {$xt - 0.5}] [expr {$ya + 1.0}] [expr {$xt + 0.5}] [expr {$ya - 1.9}]
        dh_via via3 $xt [expr {$ya - 1.6}]
        dh_riser bot $tnet $xt [expr {$ya - 1.6}]
        if {$c eq "XCA"} {
            dh_rect metal2 [expr {$xt - 0.2}] [expr {$ty(cms) - 0.16}] [expr {$xt + 0.2}] [expr {$ty(cms) + 0.16}]
            dh_rect via2 [expr {$xt - 0.14}] [expr {$ty(cms) - 0.14}] [expr {$xt + 0.14}] [expr {$ty(cms) + 0.14}]
            set lo(top,cms) [expr {[info exists lo(top,cms)] ? min($lo(top,cms), $xt) : $xt}]
            set hi(top,cms) [expr {[info exists hi(top,cms)] ? max($hi(top,cms), $xt) : $xt}]
        }
        # bottom plate: met3 riser from the plate
        set xb [expr {$side < 0 ? $x0 + $wc - 3.0 : $x0 + 3.0}]
        if {$c eq "XCA"} { set xb [expr {$x0 + $wc - 3.0}] }
        dh_riser bot $bnet $xb [expr {$ya + 0.5}]
    }
    # cmc: over-line to under-line
    set xr [expr {$xc + 0.6}]
    dh_riser bot cmc $xr [expr {$ty(cmc) + 0.2}]
    dh_rect metal2 [expr {$xr - 0.2}] [expr {$ty(cmc) - 0.16}] [expr {$xr + 0.2}] [expr {$ty(cmc) + 0.16}]
    dh_rect via2 [expr {$xr - 0.14}] [expr {$ty(cmc) - 0.14}] [expr {$xr + 0.14}] [expr {$ty(cmc) + 0.14}]
    set lo(top,cmc) [expr {min($lo(top,cmc), $xr)}]
    set hi(top,cmc) [expr {max($hi(top,cmc), $xr)}]
    # -- lines; ports run to the west edge
    dh_lines $bot $top $ports [expr {$edge(-1) - 1.0}]
}

# The op-amp (architecture, section 7): rows of devices, each between a channel of met2 lines below it
# (sources, drains, bulks) and one over it (gates); every terminal drops on met1 to its net's line. From
# the bottom: the NMOS row (loads, second stage, nulling devices in deep n-wells, start-up devices), the
# auxiliary pair and the main pair, each a common-centroid cross of unit fingers in two rows (p units on
# one diagonal, n on the other, dummies at both ends), the PMOS row (tails, second-stage loads), and the
# MIM row (Cc p/n side by side at the centre line, the output capacitors outside them). The n half is the
# mirror of the p half about the centre line. Lines reach met3 trunks beside the rows: p nets west, n nets
# east, shared nets on both sides; ports are labelled on the trunks.
proc dh_opamp {} {
    set tp 0.7
    set west {x1p op zp mp ap}
    set east {x1n on zn mn an}
    set both {vdd vss vbp sm sa cmc vrz}
    set ports {vdd vss mp mn ap an op on cmc vbp vrz}
    array set lo {}
    array set hi {}
    array set liney {}
    set ::dh_op_devs {}
    # channel ch: its nets from the bottom, from y0; returns the y over its last line
    proc chan {ch nets y0} {
        upvar liney liney
        set k 0
        foreach n $nets { set liney($ch,$n) [expr {$y0 + $k * 0.7}]; incr k }
        return [expr {$y0 + ($k - 1) * 0.7}]
    }
    proc note {ch net x} {
        upvar lo lo hi hi
        set lo($ch,$net) [expr {[info exists lo($ch,$net)] ? min($lo($ch,$net), $x) : $x}]
        set hi($ch,$net) [expr {[info exists hi($ch,$net)] ? max($hi($ch,$net), $x) : $x}]
    }
    # met1 drop from (x, y) to net's line in channel ch, with its via1
    proc drop {ch net x y} {
        upvar liney liney lo lo hi hi
        set yl $liney($ch,$net)
        dh_rect metal1 [expr {$x - 0.115}] $y [expr {$x + 0.115}] $yl
        dh_rect metal1 [expr {$x - 0.13}] [expr {$yl - 0.16}] [expr {$x + 0.13}] [expr {$yl + 0.16}]
        dh_rect via1 [expr {$x - 0.13}] [expr {$yl - 0.13}] [expr {$x + 0.13}] [expr {$yl + 0.13}]
        note $ch $net $x
    }
    # met3 riser from y down to net's line in channel ch, with its via2
    proc riser {ch net x y} {
        upvar liney liney lo lo hi hi
        set yl $liney($ch,$net)
        dh_rect metal3 [expr {$x - 0.2}] $y [expr {$x + 0.2}] [expr {$yl - 0.2}]
        dh_rect metal2 [expr {$x - 0.2}] [expr {$yl - 0.16}] [expr {$x + 0.2}] [expr {$yl + 0.16}]
        dh_rect via2 [expr {$x - 0.14}] [expr {$yl - 0.14}] [expr {$x + 0.14}] [expr {$yl + 0.14}]
        note $ch $net $x
    }
    # half sizes (x, y) of a generated device, ring included, from a trial placement
    proc size {device w l nf} {
        set d [dh_mos dh_trial $device 0 0 $w $l $nf]
        select cell dh_trial
        delete
        return [list [dict get $d hx] [dict get $d hy]]
    }
    # a device with its left edge at x, centred on the row at cy; sd: the roles of its stripes from the
    # left; bulk: dropped from the ring's west (-1), east (1) or both (0) sides
    proc mos {name device x cy w l nf sd gate bulk bside chb cht} {
        upvar liney liney lo lo hi hi
        set d [dh_mos $name $device $x [expr {$cy - 40.0}] $w $l $nf]
        select cell $name
        move n [format %.3fum [expr {$cy - [dict get $d cy]}]]
        select clear
        set d [dh_mos_geom $d $cy]
        # a stripe narrower than 1 um is met from the row's centre
        set sy [expr {$w < 1.0 ? [dict get $d cy] : [dict get $d sdy]}]
        foreach xx [dict get $d sd] role $sd { drop $chb $role $xx $sy }
        foreach s [expr {$bside == 0 ? {-1 1} : $bside}] {
            drop $chb $bulk [expr {[dict get $d cx] + $s * [dict get $d rx]}] [dict get $d cy]
        }
        # each finger's gate contact rises on its own met1 to the gate line (a bar across several fingers
        # would pass over the drains' stripes)
        set gy [dict get $d gy]
        set xs [dict get $d sd]
        for {set i 0} {$i < $nf} {incr i} {
            set xg [expr {([lindex $xs $i] + [lindex $xs $i+1]) / 2.0}]
            dh_rect metal1 [expr {$xg - 0.115}] [expr {$gy - 0.115}] [expr {$xg + 0.115}] [expr {$gy + 0.115}]
            drop $cht $gate $xg $gy
        }
        return $d
    }
    # alternating roles a b a b ... a for nf fingers
    proc alt {a b nf} {
        set r {}
        for {set i 0} {$i <= $nf} {incr i} { lappend r [expr {$i % 2 ? $b : $a}] }
        return $r
    }
    # an n-tap guard ring (n-well, n+ tap, li) in bands bw wide, its outer edge at x0 y0 x1 y1; tied to
    # vdd by an mcon and via1 at the middle of each side band, whose met2 stub runs to the vdd trunk
    proc nring {x0 y0 x1 y1 bw ytie} {
        upvar ties ties
        set i [expr {($bw - 0.6) / 2.0}]
        set c [expr {($bw - 0.17) / 2.0}]
        foreach {a b cc d} [list $x0 $y0 $x1 [expr {$y0 + $bw}] $x0 [expr {$y1 - $bw}] $x1 $y1 \
                $x0 $y0 [expr {$x0 + $bw}] $y1 [expr {$x1 - $bw}] $y0 $x1 $y1] {
            dh_rect nwell $a $b $cc $d
            dh_rect nsd [expr {$a + $i}] [expr {$b + $i}] [expr {$cc - $i}] [expr {$d - $i}]
            dh_rect locali [expr {$a + $i}] [expr {$b + $i}] [expr {$cc - $i}] [expr {$d - $i}]
            dh_rect nsc [expr {$a + $c}] [expr {$b + $c}] [expr {$cc - $c}] [expr {$d - $c}]
        }
        foreach xt [list [expr {$x0 + $bw / 2.0}] [expr {$x1 - $bw / 2.0}]] {
            dh_via mcon $xt $ytie
            dh_via via1 $xt $ytie
            lappend ties [list $xt $ytie]
        }
    }
    set ties {}
    set nfet sky130_fd_pr__nfet_01v8
    set pfet sky130_fd_pr__pfet_01v8
    set g 1.0

    # -- NMOS row: from the centre line out, loads M5/M6, second stage M7/M8, nulling devices MZ (each in
    # its deep n-well, its p-well at x1), start-up devices MS
    set y [chan nb {vss vdd zp zn op on x1p x1n} 0.0]
    lassign [size $nfet 17.145 2 2] h5x h5y
    lassign [size $nfet 30 0.5 2] h7x h7y
    lassign [size $nfet 15 0.5 2] hzx hzy
    lassign [size $nfet 0.42 4 1] hsx hsy
    set hn [expr {max($h5y, $h7y, $hzy + 2.0, $hsy)}]
    set cy [expr {$y + 1.5 + $hn}]
    set y [chan nt {cmc vrz x1p x1n} [expr {$cy + $hn + 1.5}]]
    foreach side {-1 1} {
        lassign [expr {$side < 0 ? {p 5 7 Z1 S1} : {n 6 8 Z2 S2}}] s k5 k7 kz ks
        set cur [expr {$side * 0.6}]
        foreach {name hx w l nf sd gate} [list \
                XM$k5 $h5x 17.145 2 2 [list vss x1$s vss] cmc \
                XM$k7 $h7x 30 0.5 2 [list vss o$s vss] x1$s] {
            set x [expr {$side < 0 ? $cur - 2 * $hx : $cur}]
            mos $name $nfet $x $cy $w $l $nf $sd $gate vss $side nb nt
            set cur [expr {$cur + $side * (2 * $hx + $g)}]
        }
        # MZ in a deep n-well, ringed by n-well tied to vdd by a tap on its outer side
        set dw [expr {$hzx - 0.265 + 0.12 + 0.5 + 1.03}]
        set cur [expr {$cur + $side * 3.0}]
        set dxc [expr {$cur + $side * ($dw + 0.4)}]
        set d [mos XM$kz $nfet [expr {$dxc - $hzx}] $cy 15 0.5 2 [list z$s x1$s z$s] vrz x1$s $side nb nt]
        set dh [expr {[dict get $d ry] + 0.12 + 0.5 + 1.03}]
        dh_rect dnwell [expr {$dxc - $dw}] [expr {$cy - $dh}] [expr {$dxc + $dw}] [expr {$cy + $dh}]
        dh_rect nwell [expr {$dxc - $dw - 0.4}] [expr {$cy - $dh - 0.4}] [expr {$dxc + $dw + 0.4}] [expr {$cy + $dh + 0.4}]
        dh_box [expr {$dxc - $dw + 1.03}] [expr {$cy - $dh + 1.03}] [expr {$dxc + $dw - 1.03}] [expr {$cy + $dh - 1.03}]
        erase nwell
        set xt [expr {$dxc + $side * ($dw - 0.315)}]
        dh_rect nsd [expr {$xt - 0.3}] [expr {$cy - 2.0}] [expr {$xt + 0.3}] [expr {$cy + 2.0}]
        dh_rect nsc [expr {$xt - 0.085}] [expr {$cy - 1.5}] [expr {$xt + 0.085}] [expr {$cy + 1.5}]
        dh_rect locali [expr {$xt - 0.25}] [expr {$cy - 1.8}] [expr {$xt + 0.25}] [expr {$cy + 1.8}]
        dh_via mcon $xt $cy 1 4
        drop nb vdd $xt $cy
        set cur [expr {$dxc + $side * ($dw + 0.4 + 3.0)}]
        # start-up device: vdd to x1, gate vrz
        set x [expr {$side < 0 ? $cur - 2 * $hsx : $cur}]
        set sd [expr {$side < 0 ? [list vdd x1$s] : [list x1$s vdd]}]
        mos XM$ks $nfet $x $cy 0.42 4 1 $sd vrz vss $side nb nt
        set cur [expr {$cur + $side * (2 * $hsx + $g)}]
        set edge($side) $cur
    }

    # -- the pairs: crosses of unit fingers (nf 2, source outside, drain in the middle), two rows each:
    # row a: D p p n n D, row b: D n n p p D. Each device's units lie on one diagonal, so both centroids
    # are on the centre line between the rows; the n half mirrors the p half.
    foreach {pair tail w l ga gb kp kn} {aux sa 12.5 0.5 ap an 3 4 main sm 17.5 0.35 mp mn 1 2} {
        lassign [size $pfet $w $l 2] ux uy
        # the units' wells abut (one well at the tail's net); a guard ring on vdd encloses the cross
        set pitch [expr {2 * $ux}]
        set yb0 [expr {$y + 4.0}]
        set y [expr {$yb0 + 1.5}]
        set k 0
        foreach row {a b} order {{D P P N N D} {D N N P P D}} {
            set y [chan ${pair}${row}b [list $tail x1p x1n] [expr {$y + 2.5}]]
            set cy [expr {$y + 1.5 + $uy}]
            if {$row eq "a"} { set ytie $cy }
            set y [chan ${pair}${row}t [list $ga $gb $tail] [expr {$cy + $uy + 1.5}]]
            for {set c 0} {$c < 6} {incr c} {
                set x [expr {($c - 3) * $pitch}]
                set u [lindex $order $c]
                set side [expr {$c < 3 ? -1 : 1}]
                switch $u {
                    P { set drn x1p; set gate $ga; set name XM${kp}_[incr k] }
                    N { set drn x1n; set gate $gb; set name XM${kn}_[incr k] }
                    D { set drn $tail; set gate $tail; set name XD${pair}_[incr k] }
                }
                mos $name $pfet $x $cy $w $l 2 [list $tail $drn $tail] $gate $tail $side ${pair}${row}b ${pair}${row}t
            }
        }
        set xr [expr {3 * $pitch + 1.5 + 1.5}]
        set y [expr {$y + 2.0 + 1.5}]
        nring [expr {-$xr}] $yb0 $xr $y 1.5 $ytie
        set y [expr {$y + 1.0}]
    }

    # -- PMOS row: the auxiliary tail at the centre line, the main tail in two halves beside it, the
    # second-stage loads outside
    set y [chan pb {vdd sm sa op on} [expr {$y + 2.5}]]
    lassign [size $pfet 25 1 10] htx hty
    lassign [size $pfet 25 1 14] h9x h9y
    set cy [expr {$y + 1.5 + $hty}]
    set y [chan pt {vbp zp op on zn} [expr {$cy + $hty + 1.5}]]
    mos XMTA $pfet [expr {-$htx}] $cy 25 1 10 [alt vdd sa 10] vbp vdd 0 pb pt
    foreach side {-1 1} {
        set cur [expr {$side * $htx}]
        set x [expr {$side < 0 ? $cur - 2 * $htx : $cur}]
        mos XMT[expr {$side < 0 ? "a" : "b"}] $pfet $x $cy 25 1 10 [alt vdd sm 10] vbp vdd $side pb pt
        set cur [expr {$cur + $side * 2 * $htx}]
        set x [expr {$side < 0 ? $cur - 2 * $h9x : $cur}]
        mos XM[expr {$side < 0 ? 9 : 10}] $pfet $x $cy 25 1 14 [alt vdd [expr {$side < 0 ? "op" : "on"}] 14] vbp vdd $side pb pt
    }

    # -- MIM rows, each over its own channel: two rows of Cc units, p and n side by side at the centre
    # line (top plate on z), then the output capacitors' units (three each way round). Tops drop on met4
    # then met3, bottoms on met3, to the channel under their row. Units: the kit's generator draws at most
    # 30 um, so Cc is four 22.2 um units a side and each output capacitor three 26.1 um units.
    set k 0
    foreach row {{22.2 zp op zn on} {22.2 zp op zn on} {26.1 op on on op}} {
        lassign $row u tw bw te be
        incr k
        if {$k > 1} { set y [chan c$k {zp op on zn} [expr {$ya + $u + 1.86 + 2.0}]] }
        set ch [expr {$k == 1 ? "pt" : "c$k"}]
        set ya [expr {$y + 5.0}]
        set wu [expr {$u + 1.86}]
        foreach side {-1 1} {
            for {set i 0} {$i < ($k == 3 ? 3 : 2)} {incr i} {
                set x0 [expr {$side < 0 ? -1.5 - ($i + 1) * $wu - $i * 3.0 : 1.5 + $i * ($wu + 3.0)}]
                set c [expr {$k < 3 ? ($side < 0 ? "XCC1" : "XCC2") : ($side < 0 ? "XCD1" : "XCD2")}][string index ABCD [expr {$k == 2 ? $i + 2 : $i}]]
                lassign [expr {$side < 0 ? [list $tw $bw] : [list $te $be]}] tnet bnet
                dh_dev $c sky130_fd_pr__cap_mim_m3_1 $x0 $ya w $u l $u
                if {$side > 0} { select cell $c; sideways; select clear }
                set xt [expr {$side < 0 ? $x0 + 2.0 : $x0 + $wu - 2.0}]
                dh_rect metal4 [expr {$xt - 0.5}] [expr {$ya + 1.0}] [expr {$xt + 0.5}] [expr {$ya - 1.9}]
                dh_via via3 $xt [expr {$ya - 1.6}]
                riser $ch $tnet $xt [expr {$ya - 1.6}]
                set xb [expr {$side < 0 ? $x0 + $wu - 3.0 : $x0 + 3.0}]
                riser $ch $bnet $xb [expr {$ya + 0.5}]
            }
        }
    }

    # -- trunks (met3, 0.6 wide at a 1.4 pitch) beside the widest row, then the lines out to them; an n
    # net's trunk is the mirror of its p mate's
    set xmax 0.0
    foreach key [array names hi] { set xmax [expr {max($xmax, abs($hi($key)), abs($lo($key)))}] }
    set k 0
    foreach n [concat $both $west] { set tx($n) [expr {$xmax + 3.0 + $k * 1.4}]; incr k }
    foreach n $east m $west { set tx($n) $tx($m) }
    foreach n [concat $both $west $east] {
        set xs($n) [expr {$n in $west ? [list [expr {-$tx($n)}]] : ($n in $east ? [list $tx($n)] : [list [expr {-$tx($n)}] $tx($n)])}]
    }
    array set ty {}
    foreach key [lsort [array names liney]] {
        lassign [split $key ,] ch n
        if {![info exists lo($ch,$n)]} continue
        set yl $liney($ch,$n)
        set x0 [expr {min($lo($ch,$n), [tcl::mathfunc::min {*}$xs($n)])}]
        set x1 [expr {max($hi($ch,$n), [tcl::mathfunc::max {*}$xs($n)])}]
        dh_rect metal2 [expr {$x0 - 0.3}] [expr {$yl - 0.16}] [expr {$x1 + 0.3}] [expr {$yl + 0.16}]
        foreach xv $xs($n) {
            dh_rect metal3 [expr {$xv - 0.3}] [expr {$yl - 0.3}] [expr {$xv + 0.3}] [expr {$yl + 0.3}]
            dh_rect via2 [expr {$xv - 0.14}] [expr {$yl - 0.14}] [expr {$xv + 0.14}] [expr {$yl + 0.14}]
            lappend ty($n,$xv) $yl
        }
    }
    foreach t $ties {
        lassign $t xt yt
        set xv [expr {$xt < 0 ? -$tx(vdd) : $tx(vdd)}]
        dh_rect metal2 [expr {min($xt, $xv) - 0.3}] [expr {$yt - 0.16}] [expr {max($xt, $xv) + 0.3}] [expr {$yt + 0.16}]
        dh_rect metal3 [expr {$xv - 0.3}] [expr {$yt - 0.3}] [expr {$xv + 0.3}] [expr {$yt + 0.3}]
        dh_rect via2 [expr {$xv - 0.14}] [expr {$yt - 0.14}] [expr {$xv + 0.14}] [expr {$yt + 0.14}]
        lappend ty(vdd,$xv) $yt
    }
    foreach key [array names ty] {
        lassign [split $key ,] n xv
        set ys [lsort -real $ty($key)]
        set y0 [expr {[lindex $ys 0] - 1.0}]
        dh_rect metal3 [expr {$xv - 0.3}] $y0 [expr {$xv + 0.3}] [expr {[lindex $ys end] + 0.3}]
        if {$n in $ports && !($n in $both && $xv > 0)} {
            dh_port $n metal3 [expr {$xv - 0.3}] $y0 [expr {$xv + 0.3}] [expr {$y0 + 0.6}]
        }
    }
}

# -- the switch network. Rows of single-finger devices, each row between a channel of met2 lines under it
# (sources, drains, bulks) and one over it (gates); every terminal drops on met1 to its net's line. A
# row is a centre part on the centre line (drivers, booster timing) and a p part west of it whose mirror
# image, with the n nets, is east of it. A p net and its n mate share one track; their lines stay on
# their own halves. Nets found in more than one row, and ports, reach met3 trunks beside the rows (p
# nets west, n nets east, shared nets both sides); a net on both channels of one row only is joined by
# a met3 link at the end of its gate line. Globals: sw_ly (line y of channel,net), sw_lo/sw_hi (spans),
# sw_mate (p/n mate of a net), sw_ch (the row's channel prefix).
proc sw_note {ch net x} {
    global sw_lo sw_hi
    set k $ch,$net
    set sw_lo($k) [expr {[info exists sw_lo($k)] ? min($sw_lo($k), $x) : $x}]
    set sw_hi($k) [expr {[info exists sw_hi($k)] ? max($sw_hi($k), $x) : $x}]
}

# met1 drop from (x, y) to net's line in channel b (under the row) or t (over it), with its via1
proc sw_drop {c net x y} {
    global sw_ly sw_ch
    set ch $sw_ch$c
    set yl $sw_ly($ch,$net)
    dh_rect metal1 [expr {$x - 0.115}] $y [expr {$x + 0.115}] $yl
    dh_rect metal1 [expr {$x - 0.13}] [expr {$yl - 0.16}] [expr {$x + 0.13}] [expr {$yl + 0.16}]
    dh_rect via1 [expr {$x - 0.13}] [expr {$yl - 0.13}] [expr {$x + 0.13}] [expr {$yl + 0.13}]
    sw_note $ch $net $x
}

# met3 from y down to net's line in the channel under the row, with its via2
proc sw_riser {net x y} {
    global sw_ly sw_ch
    set ch ${sw_ch}b
    set yl $sw_ly($ch,$net)
    dh_rect metal3 [expr {$x - 0.2}] $y [expr {$x + 0.2}] [expr {$yl - 0.2}]
    dh_rect metal2 [expr {$x - 0.2}] [expr {$yl - 0.16}] [expr {$x + 0.2}] [expr {$yl + 0.16}]
    dh_rect via2 [expr {$x - 0.14}] [expr {$yl - 0.14}] [expr {$x + 0.14}] [expr {$yl + 0.14}]
    sw_note $ch $net $x
}

# half width, half height and ring half height of a single-finger device, from a trial placement
proc sw_size {device w l} {
    global sw_sz
    set k $device,$w,$l
    if {![info exists sw_sz($k)]} {
        set d [dh_mos dh_trial $device 0 0 $w $l 1]
        select cell dh_trial
        delete
        set sw_sz($k) [list [dict get $d hx] [dict get $d hy] [dict get $d ry]]
    }
    return $sw_sz($k)
}

# a single-finger device, its well's left edge at x, centred on cy; sd: the nets of its stripes from the
# left; the bulk drops from the ring's side bside (-1 west, 1 east)
proc sw_mos {name device x cy w l sd gate bulk bside} {
    set d [dh_mos $name $device $x [expr {$cy - 40.0}] $w $l 1]
    select cell $name
    move n [um [expr {$cy - [dict get $d cy]}]]
    select clear
    set d [dh_mos_geom $d $cy]
    set cx [dict get $d cx]
    # stripes are met at their lower end (less of the drops side by side)
    set sy [expr {$w < 1.0 ? [dict get $d cy] : ($w < 2.0 ? [dict get $d sdy] : $cy - $w / 2.0 + 0.5)}]
    foreach xx [dict get $d sd] role $sd { sw_drop b $role $xx $sy }
    sw_drop b $bulk [expr {$cx + $bside * [dict get $d rx]}] [dict get $d cy]
    set gy [dict get $d gy]
    dh_rect metal1 [expr {$cx - 0.115}] [expr {$gy - 0.115}] [expr {$cx + 0.115}] [expr {$gy + 0.115}]
    sw_drop t $gate $cx $gy
    return $d
}

# item lists. mos: {mos name device w l {left right} gate bulk}; {gap d}; {dnw mos...} (nfets in one deep
# n-well: its ring overlaps the wells just before and after it, so a PMOS there taps it); {mim name u
# top bottom}
proc sw_n {name w sd g b {l 0.15}} { list mos $name sky130_fd_pr__nfet_01v8 $w $l $sd $g $b }
proc sw_p {name w sd g b {l 0.15}} { list mos $name sky130_fd_pr__pfet_01v8 $w $l $sd $g $b }
proc sw_inv {name in out wn wp {l 0.15}} {
    list [sw_n ${name}N $wn [list vss $out] $in vss $l] [sw_p ${name}P $wp [list vdd $out] $in vdd $l]
}

# the nets of an item list: {bottom-channel nets} {top-channel nets}
proc sw_nets {items} {
    set b {}
    set t {}
    foreach it $items {
        switch [lindex $it 0] {
            mos { lassign $it - - - - - sd g bk; lappend b {*}$sd $bk; lappend t $g }
            dnw { lassign [sw_nets [lrange $it 1 end]] bb tt; lappend b {*}$bb; lappend t {*}$tt }
            mim { lappend b [lindex $it 3] [lindex $it 4] }
        }
    }
    return [list $b $t]
}

# half height an item list needs
proc sw_height {items} {
    set h 0.0
    foreach it $items {
        switch [lindex $it 0] {
            mos { lassign $it - - dev w l; set h [expr {max($h, [lindex [sw_size $dev $w $l] 1])}] }
            dnw {
                foreach m [lrange $it 1 end] {
                    lassign $m - - dev w l
                    set h [expr {max($h, [lindex [sw_size $dev $w $l] 2] + 1.65 + 0.4)}]
                }
            }
            mim { set h [expr {max($h, ([lindex $it 2] + 1.86) / 2.0 + 2.5)}] }
        }
    }
    return $h
}

# width of a run of devices placed with gaps of 1.5 um
proc sw_run_width {items} {
    set w 0.0
    foreach it $items {
        lassign $it - - dev ww l
        set w [expr {$w + 2 * [lindex [sw_size $dev $ww $l] 0] + 1.5}]
    }
    return [expr {max(0.0, $w - 1.5)}]
}

# place an item list from x = cur outward (side -1 west, 1 east); devices in a run keep 1.5 um apart.
# Returns the outer x.
proc sw_place {items side cur cy} {
    global sw_xmax
    set prev ""
    foreach it $items {
        set kind [lindex $it 0]
        if {$kind eq "mos" && $prev eq "mos"} { set cur [expr {$cur + $side * 1.5}] }
        switch $kind {
            gap { set cur [expr {$cur + $side * [lindex $it 1]}] }
            well {
                # n-well over a gap between two wells of one net
                lassign $it - g h
                dh_rect nwell [expr {$cur - $side * 0.1}] [expr {$cy - $h}] [expr {$cur + $side * ($g + 0.1)}] [expr {$cy + $h}]
                set cur [expr {$cur + $side * $g}]
            }
            mos {
                lassign $it - name dev w l sd g bk
                set wd [expr {2 * [lindex [sw_size $dev $w $l] 0]}]
                set x [expr {$side < 0 ? $cur - $wd : $cur}]
                if {$side > 0} { set sd [lreverse $sd] }
                sw_mos $name $dev $x $cy $w $l $sd $g $bk $side
                set cur [expr {$cur + $side * $wd}]
            }
            dnw {
                set ms [lrange $it 1 end]
                set e0 [expr {$cur + $side * 0.3}]
                set c [expr {$e0 + $side * (1.65 - 0.265)}]
                set hy 0.0
                set k 0
                foreach m $ms {
                    lassign $m - name dev w l sd g bk
                    lassign [sw_size $dev $w $l] hx - ry
                    if {$k > 0} { set c [expr {$c + $side * 1.5}] }
                    set x [expr {$side < 0 ? $c - 2 * $hx : $c}]
                    if {$side > 0} { set sd [lreverse $sd] }
                    sw_mos $name $dev $x $cy $w $l $sd $g $bk $side
                    set c [expr {$c + $side * 2 * $hx}]
                    set hy [expr {max($hy, $ry + 1.65)}]
                    incr k
                }
                set e1 [expr {$c + $side * (1.65 - 0.265)}]
                dh_dnw [expr {($e0 + $e1) / 2.0}] $cy [expr {abs($e1 - $e0) / 2.0}] $hy
                set cur [expr {$e1 + $side * 0.3}]
            }
            mim {
                lassign $it - name u tnet bnet
                set wu [expr {$u + 1.86}]
                set x0 [expr {$side < 0 ? $cur - $wu : $cur}]
                set ya [expr {$cy - $wu / 2.0}]
                dh_dev $name sky130_fd_pr__cap_mim_m3_1 $x0 $ya w $u l $u
                if {$side > 0} { select cell $name; sideways; select clear }
                # top plate: met4 south out of the unit, via3 1.6 um under it (capm's clearance), met3
                # riser; bottom plate: met3 riser from the plate
                set xt [expr {$side < 0 ? $x0 + 2.0 : $x0 + $wu - 2.0}]
                dh_rect metal4 [expr {$xt - 0.5}] [expr {$ya + 1.0}] [expr {$xt + 0.5}] [expr {$ya - 1.9}]
                dh_via via3 $xt [expr {$ya - 1.6}]
                sw_riser $tnet $xt [expr {$ya - 1.6}]
                set xb [expr {$side < 0 ? $x0 + $wu - 3.0 : $x0 + 3.0}]
                sw_riser $bnet $xb [expr {$ya + 0.5}]
                set cur [expr {$cur + $side * $wu}]
            }
        }
        set prev $kind
        set sw_xmax [expr {max($sw_xmax, abs($cur) + 1.0)}]
    }
    return $cur
}

# One gate-boosted switch (dh_bst) as a p part, from the centre outward: the devices that the timing
# cell drives (in the substrate, then MGP, whose well taps MG1's deep n-well, p-well n1), MPU tapping the
# deep n-well of the switched p-well nb (MS, MTW, MB1, MP1), MT and M8 in their n-well at t, and the
# bootstrap capacitor beside them, outermost. The timing lines (gd, bd, bds, ons) reach both switches
# over the shortest span. A well that taps one deep n-well keeps 4.5 um from the other (nwell.7).
proc sw_bst {x a b ons gd bd bds wn wcb} {
    set f [string toupper $x]
    foreach n {g nb bt t p n1} { set $n ${x}_$n }
    list [list gap 3.0] \
        [sw_n ${f}_MRW 1 [list $nb vss] $gd vss] [sw_n ${f}_MG0 1 [list $n1 vss] $gd vss] \
        [sw_n ${f}_MB2 2 [list $bt vss] $bd vss] [sw_n ${f}_MB0 8 [list $bt vss] $bds vss] [list gap 3.0] \
        [sw_p ${f}_MGP 4 [list $n1 vdd] $gd vdd] [list dnw [sw_n ${f}_MG1 6 [list $g $n1] vdd $n1]] \
        [list gap 4.5] [sw_p ${f}_MPU 2 [list $p vdd] $ons vdd] \
        [list dnw [sw_n ${f}_MP1 0.42 [list $p $bt] $ons $nb] [sw_n ${f}_MB1 1 [list $bt $a] $g $nb] \
             [sw_n ${f}_MTW 1 [list $nb $a] $g $nb] [sw_n ${f}_MS $wn [list $b $a] $g $nb]] \
        [list gap 4.5] [sw_p ${f}_M8 8 [list $g $t] $p $t] [sw_p ${f}_MT 2 [list $t vdd] $g $t] \
        [list gap 3.0] [list mim ${f}_CB $wcb $t $bt]
}

# the booster timing (dh_bdly) as a centre part
proc sw_bdly {x on bd bds ons gd} {
    set f [string toupper $x]
    foreach n {d0 ox d1 d1b d1c d1d ob3 d2b d3 bdb bdd bdc bde nx nz ny nw} {
        set $n ${x}_$n
    }
    foreach {i a o wn wp} [list I0 $on $d0 1 2 IX $d0 $ox 1 2 I1 $ox $d1 0.42 0.84 \
            I1B $d1 $d1b 0.42 0.84 I1C $d1b $d1c 0.42 0.84 I1D $d1c $d1d 0.42 0.84 \
            I4 $ons $d2b 1 2 I5 $d2b $d3 1 2 \
            I6 $bd $bdb 1 2 I7 $bdb $bdd 1 2 I8 $bdd $bdc 1 2 I9 $bdc $bds 2 4 I10 $bds $bde 1 2] {
        set inv($i) [sw_inv ${f}_$i $a $o $wn $wp]
    }
    # West of the centre gap: the delay line from ox folded (its stages alternate outward and back, so
    # it ends where it starts), the input stages, then the gates of ob3, ons and bd next to the gap;
    # east of it the gate of gd, then the bd chain. The timing nets and ox stay short: with them about
    # 100 fF (a row across both switches) the gain error was 0.066 % (gain_dc at tt).
    set r {}
    foreach i {I1D I1C I1B I1 IX I0 I4 I5} { lappend r {*}$inv($i) }
    lappend r [sw_n ${f}_N8 1 [list vss $nw] $d1d vss] [sw_n ${f}_N7 1 [list $nw $ob3] $ox vss] \
        [sw_p ${f}_P8 1 [list vdd $ob3] $d1d vdd] [sw_p ${f}_P7 1 [list vdd $ob3] $ox vdd] \
        [sw_n ${f}_N5 2 [list $nz $ons] $ob3 vss] [sw_n ${f}_N6 2 [list vss $nz] $bds vss] \
        [sw_p ${f}_P5 2 [list vdd $ons] $ob3 vdd] [sw_p ${f}_P6 2 [list vdd $ons] $bds vdd] \
        [sw_n ${f}_N2 2 [list vss $nx] $d3 vss] [sw_n ${f}_N1 2 [list $nx $bd] $ox vss] \
        [sw_p ${f}_P2 2 [list vdd $bd] $d3 vdd] [sw_p ${f}_P1 2 [list vdd $bd] $ox vdd]
    lappend r [list gap 8.0]
    lappend r [sw_n ${f}_N3 1 [list $gd vss] $ox vss] [sw_n ${f}_N4 1 [list $gd vss] $bde vss] \
        [sw_p ${f}_P4 2 [list $gd $ny] $ox vdd] [sw_p ${f}_P3 2 [list $ny vdd] $bde vdd]
    foreach i {I6 I7 I8 I9 I10} { lappend r {*}$inv($i) }
    return $r
}

# a phase driver (dh_drv) and a two-inverter buffer (dh_buf) as centre parts
proc sw_drv {x in t c wna wpa wnd wpd wnt wpt wnc wpc} {
    set f [string toupper $x]
    concat [sw_inv ${f}_A $in ${x}_na $wna $wpa] \
        [list [sw_n ${f}_DN $wnd [list $in ${x}_nd] vdd vss] [sw_p ${f}_DP $wpd [list $in ${x}_nd] vss vdd]] \
        [sw_inv ${f}_T ${x}_na $t $wnt $wpt] [sw_inv ${f}_C ${x}_nd $c $wnc $wpc]
}
proc sw_buf {x in t wna wpa wnt wpt} {
    set f [string toupper $x]
    concat [sw_inv ${f}_A $in ${x}_na $wna $wpa] [sw_inv ${f}_T ${x}_na $t $wnt $wpt]
}

# the p part of the driver row, from the centre outward: the TGs (NMOS in one deep n-well at vcm, its
# ring tapped by their PMOS wells at vcm), Rx, Mc2, Mc1 outermost (its drain is the op-amp's input side)
proc sw_row0 {s cgb cfo x ax cst} {
    set f [string toupper $s]
    # the PMOS wells joined: a separate well would be another n-well 4.5 um from the deep n-well
    lassign [sw_size sky130_fd_pr__pfet_01v8 15 0.15] - hp
    list [list gap 5.0] \
        [list dnw [sw_n RCG${f}_N 5 [list vcm $cgb] g2 vcm] [sw_n RCF${f}_N 5 [list vcm $cfo] g2 vcm]] \
        [sw_p RCG${f}_P 15 [list vcm $cgb] g2b vcm] [list well 1.5 [expr {$hp - 0.3}]] \
        [sw_p RCF${f}_P 15 [list vcm $cfo] g2b vcm] [list gap 3.0] \
        [sw_n RX$f 3 [list vcmi $x] g2 vss] [sw_n MC2$f 6 [list $x $ax] g1a vss] \
        [sw_n MC1$f 14 [list vcmi $cst] g1e vss]
}

# The switch network (architecture, section 7): from the bottom the driver row (phase drivers on the
# centre line, the reset TGs, Rx, Mc2 and Mc1 beside them), then one row for each boosted pair: its
# timing on the centre line, the p switch west, the n switch east, each with its bootstrap capacitor
# next to the centre. Rows are ordered so that the nets shared by two rows (cfo, op, csb, in) join
# neighbours: the driver row, Mcf, Mfa, Mi1, Mi2.
proc dh_switches {} {
    global sw_ly sw_lo sw_hi sw_mate sw_ch sw_xmax
    array unset sw_ly
    array unset sw_lo
    array unset sw_hi
    array unset sw_mate
    set sw_xmax 0.0
    set ports {vdd vss inp inn op on csbp csbn cstp cstn cgbp cgbn xp xn cfop cfon axp axn vcm vcmi
        ph1 ph1e ph1a ph2 s1 s1b s2 s2b}
    # the op-amp's input side: output coupling into these nets raised the gain error (gain_dc at tt,
    # 0.059 % with them on adjacent tracks and trunks)
    set quiet {cstp cstn xp xn axp axn}
    # boosted switches: instance, a, b (p side), a, b (n side), timing, wn, Cb side (schematic)
    # west instance, its a and b, east instance, its a and b, timing, Cb side, wn (the schematic's);
    # Mcf's n switch lies west: its a is op and its b cfon, so that op, like cfon at the cfo reset,
    # stays on the west and on on the east
    set bsts {
        xmcfn op cfon xmcfp on cfop bd4 12 5
        xmfap op csbp xmfan on csbn bd2 14 8
        xmi1p inp csbp xmi1n inn csbn bd1 17.2 12
        xmi2p inp cgbp xmi2n inn cgbn bd3 12 5
    }
    set rows {}
    set linked {}
    # driver row
    set centre [concat [sw_buf xd1 ph1 g1 2 4 4 8] [sw_buf xd1e ph1e g1e 1 2 2 4] \
        [sw_drv xds1 ph1 s1 s1b 2 4 1 2 4 9 1.5 4.5] [sw_drv xd2 ph2 g2 g2b 2 6 1.5 3 8 18 6 18] \
        [sw_drv xds2 ph2 s2 s2b 2 4 1 2 4 9 1.5 4.5] [sw_buf xd1a ph1a g1a 1 2 1 2]]
    lappend rows [list $centre [sw_row0 p cgbp cfon xp axp cstp] [sw_row0 n cgbn cfop xn axn cstn]]
    foreach {xw aw bw xe ae be bd wcb wn} $bsts {
        set k [string index $bd end]
        set on [expr {$k == 2 ? "g2" : "g1"}]
        lappend rows [list {} [sw_bst $xw $aw $bw ons$k gd$k bd$k bds$k $wn $wcb] \
            [sw_bst $xe $ae $be ons$k gd$k bd$k bds$k $wn $wcb]]
        lappend rows [list [sw_bdly xbd$k $on bd$k bds$k ons$k gd$k] {} {}]
        lappend linked bd$k bds$k ons$k gd$k
    }
    # mates: the p and n parts of every row have the same items
    foreach r $rows {
        lassign $r - wp en
        foreach a [concat {*}[sw_nets $wp]] b [concat {*}[sw_nets $en]] {
            set sw_mate($a) $b
            set sw_mate($b) $a
        }
    }
    foreach r $rows {
        foreach n [concat {*}[sw_nets [concat {*}$r]]] {
            if {![info exists sw_mate($n)]} { set sw_mate($n) $n }
        }
    }
    # rows of each net
    array set nrows {}
    set i 0
    foreach r $rows {
        foreach n [lsort -unique [concat {*}[sw_nets [concat {*}$r]]]] { lappend nrows($n) $i }
        incr i
    }
    set trunked {}
    foreach n [array names nrows] {
        if {[llength $nrows($n)] > 1 && $n ni $linked} { lappend trunked $n }
    }
    # rows, from the bottom
    set y 0.0
    set i 0
    set links {}
    foreach r $rows {
        lassign $r centre wp en
        set sw_ch "r$i/"
        lassign [sw_nets [concat {*}$r]] bn tn
        foreach c {b t} nets [list $bn $tn] {
            set k 0
            set done {}
            set gap 0
            foreach n $nets {
                if {$n in $done} continue
                set m [expr {[info exists sw_mate($n)] ? $sw_mate($n) : $n}]
                # the op-amp's input side (cst, x, ax) keeps two empty tracks from every other line
                set q [expr {$n in $quiet}]
                if {$q && !$gap && $k > 0} { incr k 2 }
                set sw_ly($sw_ch$c,$n) [expr {$y + 2.0 + $k * 0.7}]
                set sw_ly($sw_ch$c,$m) [expr {$y + 2.0 + $k * 0.7}]
                lappend done $n $m
                incr k
                if {$q} { incr k 2 }
                set gap $q
            }
            set nt($c) $k
            if {$c eq "b"} {
                set hn [sw_height [concat $centre $wp]]
                set cy [expr {$y + 2.0 + ($k - 1) * 0.7 + 1.5 + $hn}]
                set y [expr {$cy + $hn + 1.5 - 2.0}]
            } else {
                set y [expr {$y + 2.0 + ($k - 1) * 0.7 + 3.0}]
            }
        }
        # the centre part, then the p part west and its mirror east
        # a centre part with a gap has the gap's middle on the centre line
        set ig [lsearch -index 0 $centre gap]
        if {$ig < 0} {
            set wc [sw_run_width $centre]
            set cur [expr {-$wc / 2.0}]
        } else {
            set g [lindex $centre $ig 1]
            set wl [sw_run_width [lrange $centre 0 $ig-1]]
            set wr [sw_run_width [lrange $centre $ig+1 end]]
            set cur [expr {-$wl - $g / 2.0}]
            set wc [expr {2 * max($wl, $wr) + $g}]
        }
        set prev 0
        foreach it $centre {
            if {[lindex $it 0] eq "gap"} { set cur [expr {$cur + [lindex $it 1] - 1.5}]; continue }
            lassign $it - name dev w l sd g bk
            set wd [expr {2 * [lindex [sw_size $dev $w $l] 0]}]
            sw_mos $name $dev $cur $cy $w $l $sd $g $bk -1
            set cur [expr {$cur + $wd + 1.5}]
        }
        set sw_xmax [expr {max($sw_xmax, $wc / 2.0 + 1.0)}]
        sw_place $wp -1 [expr {-$wc / 2.0}] $cy
        sw_place $en 1 [expr {$wc / 2.0}] $cy
        # nets on both channels of this row only: a met3 link at the end(s) of the gate line
        foreach n [lsort -unique $tn] {
            if {$n in $trunked || ![info exists sw_lo(${sw_ch}b,$n)]} continue
            set lo $sw_lo(${sw_ch}t,$n)
            set hi $sw_hi(${sw_ch}t,$n)
            set xs {}
            if {$hi > 0} { lappend xs [expr {$lo > 0 ? $lo - 0.6 : $hi + 0.6}] }
            if {$lo < 0} { lappend xs [expr {$hi < 0 ? $hi + 0.6 : $lo - 0.6}] }
            foreach xl $xs {
                set yb $sw_ly(${sw_ch}b,$n)
                set yt $sw_ly(${sw_ch}t,$n)
                dh_rect metal3 [expr {$xl - 0.2}] [expr {$yb - 0.2}] [expr {$xl + 0.2}] [expr {$yt + 0.2}]
                foreach yv [list $yb $yt] {
                    dh_rect metal2 [expr {$xl - 0.2}] [expr {$yv - 0.16}] [expr {$xl + 0.2}] [expr {$yv + 0.16}]
                    dh_rect via2 [expr {$xl - 0.14}] [expr {$yv - 0.14}] [expr {$xl + 0.14}] [expr {$yv + 0.14}]
                }
                sw_note ${sw_ch}b $n $xl
                sw_note ${sw_ch}t $n $xl
            }
        }
        puts "dh_switches: row $i at y [format %.1f $cy], [llength $centre] centre devices, channels $nt(b) / $nt(t)"
        set y [expr {$y + 4.0}]
        incr i
    }
    # -- the timing nets: from the switch row's gate line up to the timing row's line under it, in the
    # timing row's centre gap (no device there, so no other met3)
    set k 0
    foreach n $linked {
        set keys [lsort [array names sw_lo "*,$n"]]
        set lo [lsearch -inline $keys "*t,$n"]
        set hi [lsearch -inline $keys "*b,$n"]
        set xl [expr {-2.4 + ($k % 4) * 1.6}]
        set y0 $sw_ly($lo)
        set y1 $sw_ly($hi)
        dh_rect metal3 [expr {$xl - 0.2}] [expr {$y0 - 0.2}] [expr {$xl + 0.2}] [expr {$y1 + 0.2}]
        foreach yv [list $y0 $y1] {
            dh_rect metal2 [expr {$xl - 0.2}] [expr {$yv - 0.16}] [expr {$xl + 0.2}] [expr {$yv + 0.16}]
            dh_rect via2 [expr {$xl - 0.14}] [expr {$yv - 0.14}] [expr {$xl + 0.14}] [expr {$yv + 0.14}]
        }
        set sw_lo($lo) [expr {min($sw_lo($lo), $xl)}]
        set sw_hi($lo) [expr {max($sw_hi($lo), $xl)}]
        set sw_lo($hi) [expr {min($sw_lo($hi), $xl)}]
        set sw_hi($hi) [expr {max($sw_hi($hi), $xl)}]
        incr k
    }
    # -- trunks (met3, 0.6 wide at a 1.4 pitch) beside the widest row: p nets west, n nets east, shared
    # nets both sides; an n trunk is the mirror of its p mate's
    # a line runs to the trunk of each side it reaches; a shared net whose lines all keep to one side
    # or the other, with none across, runs every line both ways
    array set wide {}
    foreach key [array names sw_lo] {
        lassign [split $key ,] ch n
        if {$n ni $trunked || $sw_mate($n) ne $n} continue
        if {$sw_lo($key) < 0} { lappend wide($n) w }
        if {$sw_hi($key) > 0} { lappend wide($n) e }
        if {$sw_lo($key) < 0 && $sw_hi($key) > 0} { lappend wide($n) x }
    }
    foreach n [array names wide] {
        set wide($n) [expr {"w" in $wide($n) && "e" in $wide($n) && "x" ni $wide($n)}]
    }
    set west {}
    set east {}
    foreach key [array names sw_lo] {
        lassign [split $key ,] ch n
        if {$n ni $trunked} continue
        set lo $sw_lo($key)
        set hi $sw_hi($key)
        set m $sw_mate($n)
        set ww [expr {$m eq $n && $wide($n)}]
        if {$lo < 0 || $ww} { if {$n ni $west} { lappend west $n } }
        if {$hi > 0 || $ww} { if {$n ni $east} { lappend east $n } }
        if {$m ne $n && $lo < 0 && $hi > 0} { error "dh_switches: line of $n crosses the centre line" }
    }
    # a shared net with a trunk on one side only: its slot is kept on the other, for the mirror
    foreach n $east { if {$sw_mate($n) eq $n && $n ni $west} { lappend west $n } }
    # order from the rows out: the quiet nets (their lines cross no other trunk), the other p nets,
    # the shared nets
    set shared [lsort [lmap n $west {expr {$n eq $sw_mate($n) ? $n : [continue]}}]]
    set sided [lsort [lmap n $west {expr {$n ne $sw_mate($n) && $n ni $quiet ? $n : [continue]}}]]
    set west [concat [lmap n $quiet {expr {$n in $west ? $n : [continue]}}] $sided $shared]
    set k 0
    foreach n $west {
        set txw($n) [expr {-($sw_xmax + 3.0 + $k * 1.4)}]
        set txe($sw_mate($n)) [expr {$sw_xmax + 3.0 + $k * 1.4}]
        incr k [expr {$n in $quiet ? 3 : 1}]
    }
    foreach n $east { if {![info exists txe($n)]} { error "dh_switches: east trunk $n has no west mate" } }
    array set ty {}
    foreach key [array names sw_lo] {
        lassign [split $key ,] ch n
        set yl $sw_ly($key)
        set x0 [expr {$sw_lo($key) - 0.3}]
        set x1 [expr {$sw_hi($key) + 0.3}]
        set xv {}
        if {$n in $trunked} {
            set ww [expr {$sw_mate($n) eq $n && $wide($n)}]
            if {$ww || $sw_lo($key) < 0} { lappend xv $txw($n) }
            if {$ww || $sw_hi($key) > 0} { lappend xv $txe($n) }
        }
        foreach v $xv {
            set x0 [expr {min($x0, $v - 0.3)}]
            set x1 [expr {max($x1, $v + 0.3)}]
            dh_rect metal3 [expr {$v - 0.3}] [expr {$yl - 0.3}] [expr {$v + 0.3}] [expr {$yl + 0.3}]
            dh_rect via2 [expr {$v - 0.14}] [expr {$yl - 0.14}] [expr {$v + 0.14}] [expr {$yl + 0.14}]
            lappend ty($n,$v) $yl
        }
        dh_rect metal2 $x0 [expr {$yl - 0.16}] $x1 [expr {$yl + 0.16}]
    }
    # bridges under the rows for the p and n nets with trunks on both sides
    set yb -2.0
    foreach n $west {
        if {$sw_mate($n) eq $n || ![info exists txe($n)]} continue
        set yb [expr {$yb - 0.7}]
        dh_rect metal2 [expr {$txw($n) - 0.3}] [expr {$yb - 0.16}] [expr {$txe($n) + 0.3}] [expr {$yb + 0.16}]
        foreach v [list $txw($n) $txe($n)] {
            dh_rect metal3 [expr {$v - 0.3}] [expr {$yb - 0.3}] [expr {$v + 0.3}] [expr {$yb + 0.3}]
            dh_rect via2 [expr {$v - 0.14}] [expr {$yb - 0.14}] [expr {$v + 0.14}] [expr {$yb + 0.14}]
            lappend ty($n,$v) $yb
        }
    }
    # a port of one row only is labelled on its line's outer end (on the line under the row if it has
    # one there)
    foreach n $ports {
        if {$n in $trunked} continue
        set key [lindex [lsort [array names sw_lo "*b,$n"]] 0]
        if {$key eq ""} { set key [lindex [lsort [array names sw_lo "*t,$n"]] 0] }
        set yl $sw_ly($key)
        if {$sw_hi($key) > 0 && $sw_lo($key) > 0} {
            set x1 [expr {$sw_hi($key) + 0.3}]
            dh_port $n metal2 [expr {$x1 - 0.4}] [expr {$yl - 0.16}] $x1 [expr {$yl + 0.16}]
        } else {
            set x0 [expr {$sw_lo($key) - 0.3}]
            dh_port $n metal2 $x0 [expr {$yl - 0.16}] [expr {$x0 + 0.4}] [expr {$yl + 0.16}]
        }
    }
    foreach key [array names ty] {
        lassign [split $key ,] n v
        set ys [lsort -real $ty($key)]
        set y0 [expr {[lindex $ys 0] - 1.0}]
        dh_rect metal3 [expr {$v - 0.3}] $y0 [expr {$v + 0.3}] [expr {[lindex $ys end] + 0.3}]
        if {$n in $ports && ($v < 0 || ![info exists txw($n)] || ![info exists ty($n,$txw($n))])} {
            dh_port $n metal3 [expr {$v - 0.3}] $y0 [expr {$v + 0.3}] [expr {$y0 + 0.6}]
        }
    }
}

# -- main
set dh_all {dh_caps dh_cmfb dh_opamp dh_switches}
set dh_leaves $dh_all
if {[info exists env(DH_LEAVES)] && $env(DH_LEAVES) ne ""} { set dh_leaves $env(DH_LEAVES) }
cd $dh_out
catch {cellname delete (UNNAMED)}
foreach leaf $dh_leaves {
    if {[string trim [info body $leaf]] eq ""} { puts "dh: $leaf not drawn yet"; continue }
    dh_begin $leaf
    $leaf
    dh_end $leaf
}
quit -noprompt
