# Layout of the donner-hold core (architecture, section 7): the kit's device generators placed and wired
# leaf by leaf, one proc a leaf, each wire drawn for its net. Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/core.tcl
# Writes build/layout/<leaf>.mag and <leaf>.gds. DH_LEAVES (environment) picks leaves; default all drawn.
# Coordinates are in um.

set dh_out build/layout
file mkdir $dh_out

# -- common helpers
proc um {v} { return [format %.3fum $v] }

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
    set ni 4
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
    # channels: met4 tracks 1.42 wide (a via4 landing) at a 3 um pitch (coupling between top-plate
    # nets); met2 tracks 0.5 wide at 0.9; 1.34 um of the capm's clearance to other met3 below each row
    set tp4 3.0
    set tp2 0.9
    set chx [expr {$ntop * $tp4 + 1.8}]
    set chy [expr {$nbot * $tp2 + 1.6}]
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
                set yt [expr {$y0 - $chy + 1.4 + $tp2 / 2 + $k * $tp2}]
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
            dh_wire metal4 1.42 $xt $tlow($c,$n) $xt $ny([lindex $busorder end])
            dh_via via4 $xt $ny($n)
            incr k
        }
    }
    foreach n $busorder {
        dh_wire metal5 1.6 [expr {$xa - $chx}] $ny($n) [expr {$xend + $chx}] $ny($n)
    }
    # bottom-plate tracks (met2) along each channel to their met3 buses
    for {set r 1} {$r < $rows - 1} {incr r} {
        set y0 [expr {$ya + $r * $py}]
        set k 0
        foreach n $bn($r) {
            set yt [expr {$y0 - $chy + 1.4 + $tp2 / 2 + $k * $tp2}]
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

proc dh_cmfb {} {
}

proc dh_opamp {} {
}

proc dh_switches {} {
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
