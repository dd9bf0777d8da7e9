# Core of the slice: both winner-take-alls with the comparator to their right.
units internal
drc off
set root [pwd]

# SUBCELLS
# Both cell scripts end with quit so that each can run alone; it is stubbed while they are sourced.
rename ::quit ::core_quit
proc ::quit {args} {}
source layout/wta.tcl
cd $root
source layout/strongarm.tcl
cd $root
rename ::quit {}
rename ::core_quit ::quit

cd build/layout
cellname create core
load core

namespace eval core {

proc u {value} { expr {round($value * 200)} }

proc rect {layer x1 y1 x2 y2} {
    box [u $x1] [u $y1] [u $x2] [u $y2]
    paint $layer
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    box [u $x1] [u $y1] [u $x2] [u $y2]
    label $name c $layer
    port make
}

proc middle {span} {
    expr {([lindex $span 0] + [lindex $span 1]) / 2.0}
}

# Port boxes of wta_pair in um, read back from the cell that wta.tcl saved.
proc wta_ports {} {
    set file [open wta_pair.mag]
    set text [read $file]
    close $file
    set scale [expr {[regexp {magscale 1 2} $text] ? 1 : 2}]
    set ports [dict create]
    foreach line [split $text \n] {
        if {[regexp {^rlabel (\S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ (\S+)$} $line -> layer x1 y1 x2 y2 name]} {
            set b [lmap v [list $x1 $y1 $x2 $y2] {expr {$v * $scale / 200.0}}]
            dict set ports $name [list $layer {*}$b]
        }
    }
    return $ports
}

proc draw {} {
    # PLACEMENT
    box 0 0 0 0
    getcell wta_pair child 0 0 parent 0 0
    identify wta
    select cell wta
    set wta_width [expr {[lindex [box values] 2] / 200.0}]
    select clear

    set edge $::comparator::edge
    set x_pair_e [expr {$wta_width + 1.5}]
    set x_pair_o [expr {$wta_width + 2.8}]
    set x_left [expr {$wta_width + 4.0}]
    set x_centre [expr {$x_left + $edge}]
    set x_right [expr {$x_centre + $edge}]
    box [u $x_centre] 0 [u $x_centre] 0
    getcell comparator child 0 0 parent [u $x_centre] 0
    identify cmp
    select clear

    # The comparator was drawn for these two rails of wta_pair.
    if {$::y_vss_bot ne $::comparator::y_vss || $::y_vdd_low ne $::comparator::y_vdd} {
        error "wta_pair rails $::y_vss_bot and $::y_vdd_low no longer meet the comparator"
    }

    # RAILS
    set x0 [expr {$wta_width - 0.5}]
    foreach span [list $::y_vss_bot $::y_vdd_low] {
        rect metal1 $x0 [lindex $span 0] [expr {$x_left + 0.5}] [lindex $span 1]
    }
    foreach span [list $::y_vdd_high $::y_vss_top] {
        rect metal1 $x0 [lindex $span 0] $x_right [lindex $span 1]
    }
    foreach y [list $::y_vbn_line $::y_en_line] {
        rect metal3 $x0 [expr {$y - 0.25}] $x_right [expr {$y + 0.25}]
    }

    # en_b drops on metal2 to the comparator, under the vbn line
    set x_en [expr {$x_centre + $::comparator::x_sleep}]
    rect metal2 [expr {$x_en - 0.15}] [expr {$::comparator::height - 0.5}] [expr {$x_en + 0.15}] [expr {$::y_en_line + 0.185}]
    ::comparator::via2 $x_en $::y_en_line

    # OUTPUT PAIR
    # y_e and y_o turn down together at 1.3 um pitch in x and y, so both run the same length
    # and keep the same neighbours; cmp_clk stays on the far side of the comparator.
    set ports [wta_ports]
    foreach group {e o} x [list $x_pair_e $x_pair_o] input {inn inp} {
        set y_from [expr {([lindex [dict get $ports y_$group] 2] + [lindex [dict get $ports y_$group] 4]) / 2.0}]
        set y_to [set ::comparator::y_$input]
        rect metal3 $x0 [expr {$y_from - 0.25}] [expr {$x + 0.25}] [expr {$y_from + 0.25}]
        rect metal3 [expr {$x - 0.25}] [expr {$y_to - 0.25}] [expr {$x + 0.25}] [expr {$y_from + 0.25}]
        rect metal3 [expr {$x - 0.25}] [expr {$y_to - 0.25}] [expr {$x_left + 0.5}] [expr {$y_to + 0.25}]
        set pair($group) $y_to
    }

    # PORTS
    foreach name {vdd vss vbn en_b} {
        pin $name {*}[dict get $ports $name]
    }
    set half [expr {$::comparator::track_width / 2.0}]
    set y_clk [::comparator::t 5]
    pin cmp_clk metal3 [expr {$x_right - 0.5}] [expr {$y_clk - $half}] $x_right [expr {$y_clk + $half}]
    foreach group {e o} {
        for {set k 0} {$k < 8} {incr k} {
            pin in$group$k {*}[dict get $ports in$group$k]
        }
    }
    foreach group {e o} {
        pin y_$group metal3 [expr {$x_left - 0.5}] [expr {$pair($group) - 0.25}] $x_left [expr {$pair($group) + 0.25}]
    }
    foreach group {e o} {
        for {set k 0} {$k < 8} {incr k} {
            pin win_$group$k {*}[dict get $ports win_$group$k]
        }
    }
    set y_dec [::comparator::t 3]
    pin dec metal3 [expr {$x_right - 0.5}] [expr {$y_dec - $half}] $x_right [expr {$y_dec + $half}]
}

}

core::draw

# OUTPUT
catch {cellname delete "(UNNAMED)"}
select top cell
writeall force
gds write core.gds
quit -noprompt
