units internal
drc off
file mkdir build/layout
cd build/layout

# start empty, not from the last run's cell
file delete -force wta_pair.mag
cellname create wta_pair
load wta_pair

# FLOOR PLAN (um)
# The column pitch is the input device (5.45 um) plus a substrate tap strip between columns.
set pitch 7.0
set edge 3.0
set width [expr {2 * $edge + 20 * $pitch}]
set height 48.6

# columns, left to right
set columns {dummy e0 o0 e1 o1 e2 o2 e3 o3 fe fo e4 o4 e5 o5 e6 o6 e7 o7 dummy}

# rows, bottom to top
set y_vss_bot {0.5 1.1}
set y_tail 2.2
set y_vbn {3.2 3.5}
set y_tail_line(o) 4.05
set y_tail_line(e) 4.75
set y_stub {5.3 5.6}
set y_in 14.0
set y_vss_mid {22.75 23.45}
set y_well {24.0 42.1}
set y_vdd_low {24.35 25.05}
set y_b 27.8
set y_c 32.8
set y_d 37.4
set y_out(e) 32.2    ;# output pair at 1.3 um pitch
set y_out(o) 33.5
set y_vdd_high {39.55 40.25}
set y_pinv 41.2
set y_ninv 42.7      ;# clears the facing buffer gate contacts
set y_vss_top {43.45 44.15}
set y_ref 45.3
set y_vbn_line 46.6
set y_en_line 47.6

proc u {value} { expr {round($value * 200)} }

proc rect {layer x1 y1 x2 y2} {
    box [u $x1] [u $y1] [u $x2] [u $y2]
    paint $layer
}

proc middle {span} { expr {([lindex $span 0] + [lindex $span 1]) / 2.0} }

# VIAS
# Each landing runs 0.03 um past the cut area along one axis, for the one-direction enclosure rules.
proc via1 {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    rect metal3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect metal4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

proc wire1 {x1 y1 x2 y2} { rect metal1 $x1 $y1 $x2 $y2 }
proc wire2 {x y1 y2} { rect metal2 [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2 }

proc pin {name layer x1 y1 x2 y2} {
    box [u $x1] [u $y1] [u $x2] [u $y2]
    label $name c $layer
    port make
}

# DEVICES
proc device {name args} {
    set ::cell($name) [magic::gencell_makecell {*}$args]
}

proc place {name x y {orientation 0}} {
    box [u $x] [u $y] [u $x] [u $y]
    getcell $::cell($name) $orientation child 0 0
}

device input sky130::sky130_fd_pr__nfet_01v8_lvt w 16 l 1 nf 4 guard 0 topc 1 botc 0
device mirror sky130::sky130_fd_pr__pfet_01v8_lvt w 4 l 4 guard 0 topc 0 botc 1 polycov 50 viagate 50
device copy sky130::sky130_fd_pr__pfet_01v8_lvt w 3 l 4 guard 0 topc 0 botc 1 polycov 50 viagate 50
device long sky130::sky130_fd_pr__nfet_01v8 w 1 l 2 guard 0 topc 1 botc 0
device off sky130::sky130_fd_pr__nfet_01v8 w 0.42 l 0.15 guard 0 topc 1 botc 0
device invn sky130::sky130_fd_pr__nfet_01v8 w 0.42 l 1 guard 0 topc 0 botc 1 polycov 50 viagate 50
device invp sky130::sky130_fd_pr__pfet_01v8_hvt w 0.42 l 1 guard 0 topc 1 botc 0 polycov 50 viagate 50
device bufn sky130::sky130_fd_pr__nfet_01v8 w 0.42 l 0.15 guard 0 topc 0 botc 1
device bufp sky130::sky130_fd_pr__pfet_01v8_hvt w 0.84 l 0.15 guard 0 topc 1 botc 0
device hold sky130::sky130_fd_pr__cap_mim_m3_1 w 10 l 10

# TAPS AND RAILS
proc tap {kind x1 y1 x2 y2} {
    if {$x2 - $x1 > $y2 - $y1} {
        set c [list [expr {$x1 + 0.2}] [expr {($y1 + $y2) / 2.0 - 0.085}] [expr {$x2 - 0.2}] [expr {($y1 + $y2) / 2.0 + 0.085}]]
    } else {
        set c [list [expr {($x1 + $x2) / 2.0 - 0.085}] [expr {$y1 + 0.2}] [expr {($x1 + $x2) / 2.0 + 0.085}] [expr {$y2 - 0.2}]]
    }
    rect ${kind}sd $x1 $y1 $x2 $y2
    rect ${kind}sc {*}$c
    rect locali {*}$c
    rect mcon {*}$c
    rect metal1 $x1 $y1 $x2 $y2
}

proc rail {kind span} {
    global width
    lassign $span y1 y2
    rect metal1 0 $y1 $width $y2
    if {$kind ne ""} { tap $kind 0.3 [expr {$y1 + 0.05}] [expr {$width - 0.3}] [expr {$y2 - 0.05}] }
}

rail p $y_vss_bot
rail "" $y_vbn
rail p $y_vss_mid
rail n $y_vdd_low
rail n $y_vdd_high
rail p $y_vss_top
rect nwell 0 [lindex $y_well 0] $width [lindex $y_well 1]
foreach y [list $y_vbn_line $y_en_line] {
    rect metal3 0 [expr {$y - 0.25}] $width [expr {$y + 0.25}]
}

# taps between columns
for {set k 0} {$k <= 20} {incr k} {
    set x [expr {$edge + $k * $pitch}]
    tap p [expr {$x - 0.2}] [expr {$y_in - 8.0}] [expr {$x + 0.2}] [expr {[lindex $y_vss_mid 0] + 0.05}]
    tap n [expr {$x - 0.2}] [expr {[lindex $y_vdd_low 1] - 0.15}] [expr {$x + 0.2}] [expr {[lindex $y_vdd_high 0] + 0.15}]
}

# tail lines and output pair
set line_start [expr {$edge + $pitch}]
foreach group {e o} {
    rect metal1 $line_start [expr {$y_tail_line($group) - 0.15}] [expr {$width - $line_start}] [expr {$y_tail_line($group) + 0.15}]
    rect metal3 $line_start [expr {$y_out($group) - 0.25}] $width [expr {$y_out($group) + 0.25}]
}

# INPUT ROW
# Outer and centre strips of the input device are its tail side, the other two its drain.
proc input_device {x kind group} {
    global y_in y_stub y_tail y_tail_line y_vss_bot y_vss_mid
    place input $x $y_in
    lassign $y_stub s1 s2
    set strips {-2.58 0 2.58}
    if {$kind eq "dummy"} { lappend strips -1.29 1.29 }
    foreach dx $strips {
        wire1 [expr {$x + $dx - 0.115}] $s1 [expr {$x + $dx + 0.115}] [expr {$y_in - 8.155}]
    }
    wire1 [expr {$x - 2.695}] $s1 [expr {$x + 2.695}] $s2
    wire1 [expr {$x - 2.415}] [expr {$y_in + 8.005}] [expr {$x + 2.415}] [expr {$y_in + 8.235}]

    # strap to the tail
    set strap [expr {$x + 1.145}]
    via1 $strap [middle $y_stub]
    switch $kind {
        in {
            set low [expr {$y_tail - 0.155}]
            via1 $strap $y_tail_line($group)
        }
        follower { set low $y_tail_line($group) }
        dummy { set low [middle $y_vss_bot] }
    }
    via1 $strap $low
    wire2 $strap [expr {$low - 0.16}] [expr {$s2 + 0.01}]
    if {$kind eq "dummy"} {
        wire1 [expr {$x - 2.415}] [expr {$y_in + 8.005}] [expr {$x + 2.415}] [expr {[lindex $y_vss_mid 0] + 0.05}]
        return
    }

    # drain bar and gate
    foreach dx {-1.29 1.29} {
        via1 [expr {$x + $dx}] [expr {$y_in + 7.53}]
        wire2 [expr {$x + $dx}] [expr {$y_in + 7.37}] [expr {$y_in + 8.9}]
    }
    rect metal2 [expr {$x - 1.44}] [expr {$y_in + 8.6}] [expr {$x + 1.44}] [expr {$y_in + 8.9}]
    via1 $x [expr {$y_in + 8.135}]
}

proc tail_device {x} {
    global y_tail y_vss_bot y_vbn
    place long $x $y_tail
    wire1 [expr {$x - 1.26}] [lindex $y_vss_bot 1] [expr {$x - 1.03}] [expr {$y_tail - 0.655}]
    wire1 [expr {$x - 0.5}] [expr {$y_tail + 0.735}] [expr {$x + 0.5}] [lindex $y_vbn 0]
}

# PFET STACK
# The three pfets of a column are stacked so that they fit the input device's pitch.
# Their gate contacts cover half the gate length, so the source strip can run past them to both rails.
proc pfet_stack {x group} {
    global y_b y_c y_d y_in y_out y_vdd_low y_vdd_high
    place mirror $x $y_b
    place mirror $x $y_c
    place copy $x $y_d
    wire1 [expr {$x + 2.03}] [lindex $y_vdd_low 1] [expr {$x + 2.26}] [lindex $y_vdd_high 0]

    # mirror diode
    wire1 [expr {$x - 2.26}] [expr {$y_b - 2.255}] [expr {$x - 1.0}] [expr {$y_b - 2.025}]
    wire1 [expr {$x - 2.26}] [expr {$y_b - 2.255}] [expr {$x - 2.03}] [expr {$y_b - 1.82}]

    # gates to the drain node
    via1 $x [expr {$y_b - 2.14}]
    via1 $x [expr {$y_c - 2.14}]
    via1 $x [expr {$y_d - 1.64}]
    wire2 $x [expr {$y_in + 8.6}] [expr {$y_d - 1.48}]

    # copy to output line
    via1 [expr {$x - 2.145}] $y_out($group)
    via2 [expr {$x - 2.145}] $y_out($group)

    # sense drain to column centre
    via1 [expr {$x - 2.145}] [expr {$y_d + 1.43}]
    rect metal2 [expr {$x - 2.295}] [expr {$y_d + 1.27}] [expr {$x + 0.15}] [expr {$y_d + 1.59}]
}

# DETECTOR
proc detector {x} {
    global y_d y_pinv y_ninv y_ref y_vdd_high y_vss_top y_vbn_line y_en_line height
    set p $y_pinv
    set n $y_ninv
    set r $y_ref
    place invp $x $p
    place bufp [expr {$x + 2.0}] $p
    place invn $x $n
    place bufn [expr {$x + 2.0}] $n
    place long [expr {$x - 1.6}] $r
    place off [expr {$x + 0.6}] $r

    # sources
    set vdd [lindex $y_vdd_high 1]
    wire1 [expr {$x - 0.76}] $vdd [expr {$x - 0.53}] [expr {$p - 0.39}]
    wire1 [expr {$x + 1.665}] $vdd [expr {$x + 1.895}] [expr {$p - 0.6}]
    lassign $y_vss_top vss_low vss_high
    wire1 [expr {$x - 0.76}] [expr {$n + 0.365}] [expr {$x - 0.53}] $vss_low
    wire1 [expr {$x + 1.665}] [expr {$n + 0.365}] [expr {$x + 1.895}] $vss_low
    wire1 [expr {$x - 2.86}] $vss_high [expr {$x - 2.63}] [expr {$r - 0.655}]
    wire1 [expr {$x + 0.705}] $vss_high [expr {$x + 0.935}] [expr {$r - 0.365}]

    # inverter
    set mid [expr {($p + $n) / 2.0}]
    wire1 [expr {$x - 0.2}] [expr {$p + 0.235}] [expr {$x + 0.2}] [expr {$n - 0.215}]
    wire1 [expr {$x + 0.53}] [expr {$p + 0.03}] [expr {$x + 0.76}] [expr {$n - 0.055}]
    wire1 [expr {$x + 0.53}] [expr {$mid - 0.115}] [expr {$x + 2.145}] [expr {$mid + 0.115}]
    wire1 [expr {$x + 1.855}] [expr {$p + 0.445}] [expr {$x + 2.145}] [expr {$n - 0.215}]

    # buffer output
    wire1 [expr {$x + 2.105}] [expr {$p - 0.35}] [expr {$x + 2.95}] [expr {$p - 0.05}]
    wire1 [expr {$x + 2.65}] [expr {$p - 0.35}] [expr {$x + 2.95}] [expr {$n + 0.3}]
    wire1 [expr {$x + 2.105}] $n [expr {$x + 2.95}] [expr {$n + 0.3}]
    via1 [expr {$x + 2.8}] $mid
    wire2 [expr {$x + 2.8}] [expr {$mid - 0.16}] $height

    # sense node
    wire1 [expr {$x - 0.57}] [expr {$r - 0.31}] [expr {$x + 0.495}] [expr {$r + 0.01}]
    via1 $x $mid
    via1 $x [expr {$r - 0.15}]
    wire2 $x [expr {$y_d + 1.27}] [expr {$r + 0.01}]

    # reference and off gates
    via1 [expr {$x - 1.6}] [expr {$r + 0.62}]
    wire2 [expr {$x - 1.6}] [expr {$r + 0.46}] [expr {$y_vbn_line + 0.185}]
    via2 [expr {$x - 1.6}] $y_vbn_line
    wire1 [expr {$x + 0.44}] [expr {$r + 0.215}] [expr {$x + 0.76}] [expr {$r + 0.8}]
    via1 [expr {$x + 0.6}] [expr {$r + 0.63}]
    wire2 [expr {$x + 0.6}] [expr {$r + 0.47}] [expr {$y_en_line + 0.185}]
    via2 [expr {$x + 0.6}] $y_en_line
}

# FOLLOWER
# Drain, gate, output line and pull-down of the follower share one metal2 track.
proc follower {x group} {
    global y_in y_out y_ref y_vss_top y_en_line
    set r $y_ref
    via2 $x $y_out($group)
    wire2 $x [expr {$y_in + 7.975}] [expr {$r + 0.005}]
    place off [expr {$x + 0.22}] $r
    wire1 [expr {$x + 0.325}] [lindex $y_vss_top 1] [expr {$x + 0.555}] [expr {$r - 0.365}]
    via1 $x [expr {$r - 0.155}]
    wire1 [expr {$x + 0.06}] [expr {$r + 0.215}] [expr {$x + 0.38}] [expr {$r + 0.8}]
    via1 [expr {$x + 0.22}] [expr {$r + 0.63}]
    wire2 [expr {$x + 0.22}] [expr {$r + 0.47}] [expr {$y_en_line + 0.185}]
    via2 [expr {$x + 0.22}] $y_en_line
}

# COLUMNS
set index 0
foreach name $columns {
    set x [expr {$edge + ($index + 0.5) * $pitch}]
    lassign [split $name ""] group bit
    switch -glob $name {
        dummy { input_device $x dummy "" }
        f? {
            input_device $x follower $bit
            follower $x $bit
        }
        default {
            input_device $x in $group
            tail_device $x
            pfet_stack $x $group
            detector $x
            wire2 $x 0 [expr {$y_in + 8.295}]
            pin in$group$bit metal2 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] 0.5
            pin win_$group$bit metal2 [expr {$x + 2.65}] [expr {$height - 0.5}] [expr {$x + 2.95}] $height
        }
    }
    incr index
}

# HOLD CAPACITORS
# Mirror images about the row centre. Each top plate rises on metal4 across both output lines.
set centre [expr {$width / 2.0}]
foreach group {e o} side {-1 1} {
    set x [expr {$centre + $side * 6.5}]
    place hold $x $y_in [expr {$side < 0 ? "h" : "0"}]
    rect metal4 [expr {$x - 1.0}] [expr {$y_in + 3.0}] [expr {$x + 1.0}] [expr {$y_out(o) + 0.7}]
    via3 $x $y_out($group)

    # bottom plate to vss
    set tie [expr {$centre + $side * $pitch}]
    set rail [middle $y_vss_mid]
    rect metal3 [expr {$tie - 0.3}] [expr {$y_in + 5.0}] [expr {$tie + 0.3}] [expr {$rail + 0.2}]
    via2 $tie $rail
    via1 $tie $rail
}

# EDGE STRAPS
foreach x [list 0.8 [expr {$width - 0.8}]] {
    wire2 $x [lindex $y_vss_bot 0] [lindex $y_vss_top 1]
    foreach span [list $y_vss_bot $y_vss_mid $y_vss_top] { via1 $x [middle $span] }
}
foreach x [list 1.8 [expr {$width - 1.8}]] {
    wire2 $x [lindex $y_vbn 0] [expr {$y_vbn_line + 0.185}]
    via1 $x [middle $y_vbn]
    via2 $x $y_vbn_line
}

# PORTS
pin vdd metal1 0 [lindex $y_vdd_low 0] 0.5 [lindex $y_vdd_low 1]
pin vss metal1 0 [lindex $y_vss_mid 0] 0.5 [lindex $y_vss_mid 1]
pin vbn metal1 0 [lindex $y_vbn 0] 0.5 [lindex $y_vbn 1]
pin en_b metal3 0 [expr {$y_en_line - 0.25}] 0.5 [expr {$y_en_line + 0.25}]
foreach group {e o} {
    pin y_$group metal3 [expr {$width - 0.5}] [expr {$y_out($group) - 0.25}] $width [expr {$y_out($group) + 0.25}]
}

# OUTPUT
cellname delete "(UNNAMED)"
writeall force
gds write wta_pair.gds
quit -noprompt
