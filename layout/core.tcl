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
    load $cell -silent
    select top cell
    erase
    set ::dh_port_index 0
}

proc dh_end {cell} {
    select top cell
    save $::dh_out/$cell
    writeall force
    gds write $::dh_out/$cell.gds
    puts "dh: wrote $::dh_out/$cell.gds"
}

# -- leaves
proc dh_caps {} {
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
set dh_out .
foreach leaf $dh_leaves {
    if {[string trim [info body $leaf]] eq ""} { puts "dh: $leaf not drawn yet"; continue }
    dh_begin $leaf
    $leaf
    dh_end $leaf
}
quit -noprompt
