# StrongARM comparator with isolating inverters, NAND set-reset latch and output buffer.
units internal
drc off
file mkdir build/layout
cd build/layout
cellname create comparator
load comparator

namespace eval comparator {

# GEOMETRY (um)
# x = 0 is the centre line. The left half holds the drain_p and latch_p side, the right half its mirror image.
variable edge 15.0
variable height 25.3
variable y_vss {0.5 1.1}
variable y_clk {0.1 0.4}
variable y_tail 3.0
variable y_inn 7.4
variable y_inp 8.7
variable y_input 12.2
variable y_tail_bus 10.3
variable y_drain_p 15.45
variable y_drain_n 16.25
variable y_jog 17.1
variable y_vss_side {17.2 17.8}
variable y_nfet 18.5
variable y_pfet 22.8
variable y_vdd {24.35 25.05}
variable y_well 22.3
variable x_sleep 12.0
variable track {19.2 19.9 20.6 21.3 22.0}
variable bus_width 0.4
variable track_width 0.35

proc u {value} { expr {round($value * 200)} }

proc rect {layer x1 y1 x2 y2} {
    box [u $x1] [u $y1] [u $x2] [u $y2]
    paint $layer
}

proc t {index} {
    variable track
    lindex $track [expr {$index - 1}]
}

# VIAS
# Landings run 0.03 um past the cut area along y, for the one-direction enclosure rules.
proc via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    rect metal3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc stack {x y} {
    via1 $x $y
    via2 $x $y
}

proc vwire {layer x y1 y2 {width 0.26}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2)}] [expr {$x + $half}] [expr {max($y1, $y2)}]
}

proc span {layer xa xb y1 y2} {
    rect $layer [expr {min($xa, $xb) - 0.115}] $y1 [expr {max($xa, $xb) + 0.115}] $y2
}

proc hwire {layer y x1 x2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2)}] [expr {$y - $half}] [expr {max($x1, $x2)}] [expr {$y + $half}]
}

# DEVICES
# Every device has one gate contact, so the generator shifts the channel off the cell origin
# (0.155 um for an nfet, 0.18 um for a pfet); place puts the channel centre at (x, y).
variable size
array set size {
    n042  {nfet_01v8 0.42 0.15 1 0}
    n1    {nfet_01v8 1 0.5 1 0}
    ntail {nfet_01v8 0.42 2 1 0}
    ninput {nfet_01v8 5 4 0 1}
    p042  {pfet_01v8 0.42 0.15 0 1}
    p1    {pfet_01v8 1 0.5 0 1}
    h042  {pfet_01v8_hvt 0.42 0.15 0 1}
    h084  {pfet_01v8_hvt 0.84 0.15 0 1}
}

proc place {name kind x y} {
    variable size
    lassign $size($kind) device w l top bottom
    set type sky130_fd_pr__$device
    set parameters [dict create w $w l $l nf 1 guard 0 topc $top botc $bottom]

    # wta_pair may already hold the same device; drawing it again would change its timestamp
    set def ${type}_[magic::get_gencell_hash [magic::gencell_defaults $type sky130 $parameters]]
    if {[cellname list exists $def] eq "0"} {
        set def [magic::gencell_makecell sky130::$type {*}$parameters]
    }
    set shift [expr {[string index $device 0] eq "n" ? 0.155 : 0.18}]
    box 0 0 0 0
    getcell $def child 0 0 parent [u $x] [u [expr {$y - ($bottom - $top) * $shift}]]
    identify $name
    select clear
}

# centre of the source/drain strip on one side (-1 left, 1 right) of a device of gate length l
proc strip {x l side} {
    expr {$x + $side * ($l / 2.0 + 0.145)}
}

# TAPS
proc tap {kind x1 y1 x2 y2} {
    set diff [dict get {p psd n nsd} $kind]
    set contact [dict get {p psc n nsc} $kind]
    set cy [expr {($y1 + $y2) / 2.0}]
    set c [list [expr {$x1 + 0.2}] [expr {$cy - 0.085}] [expr {$x2 - 0.2}] [expr {$cy + 0.085}]]
    rect $diff $x1 $y1 $x2 $y2
    rect $contact {*}$c
    rect locali [expr {$x1 + 0.12}] [expr {$cy - 0.085}] [expr {$x2 - 0.12}] [expr {$cy + 0.085}]
    rect mcon {*}$c
}

proc draw {} {
    variable edge
    variable height
    variable y_vss
    variable y_clk
    variable y_tail
    variable y_inn
    variable y_inp
    variable y_input
    variable y_tail_bus
    variable y_drain_p
    variable y_drain_n
    variable y_jog
    variable y_vss_side
    variable y_nfet
    variable y_pfet
    variable y_vdd
    variable y_well
    variable x_sleep
    variable bus_width
    variable track_width

    # RAILS
    rect metal1 -$edge {*}[lindex $y_vss 0] $edge [lindex $y_vss 1]
    tap p [expr {0.2 - $edge}] [expr {[lindex $y_vss 0] + 0.095}] [expr {$edge - 0.2}] [expr {[lindex $y_vss 1] - 0.095}]
    rect metal1 -$edge {*}[lindex $y_vdd 0] $edge [lindex $y_vdd 1]
    tap n [expr {0.2 - $edge}] [expr {[lindex $y_vdd 0] + 0.145}] [expr {$edge - 0.2}] [expr {[lindex $y_vdd 1] - 0.145}]
    rect nwell -$edge $y_well $edge $height
    foreach side {-1 1} {
        set inner [expr {$side * 5.0}]
        set outer [expr {$side * $edge}]
        rect metal1 [expr {min($inner, $outer)}] [lindex $y_vss_side 0] [expr {max($inner, $outer)}] [lindex $y_vss_side 1]
        tap p [expr {min($inner, $outer) + 0.1}] [expr {[lindex $y_vss_side 0] + 0.095}] \
            [expr {max($inner, $outer) - 0.1}] [expr {[lindex $y_vss_side 1] - 0.095}]
    }

    # TAIL
    # The tail device sits 4 um below the input buses so that the clock on its gate couples
    # little into inp and inn. Its drain rises on the centre line, between the two inn fingers.
    place M_TAIL ntail 0 $y_tail
    set source [strip 0 2 -1]
    set drain [strip 0 2 1]
    vwire metal1 $source [lindex $y_vss 1] [expr {$y_tail - 0.21}] 0.23
    via1 $drain $y_tail
    hwire metal2 $y_tail -0.13 [expr {$drain + 0.13}] 0.32
    vwire metal2 0 [expr {$y_tail - 0.16}] [expr {$y_tail_bus + 0.15}]
    hwire metal2 $y_tail_bus -0.485 0.485 0.32
    set gate_y [expr {$y_tail + 0.485}]
    rect metal1 0.9 [expr {$gate_y - 0.115}] 2.3 [expr {$gate_y + 0.115}]
    via1 2.17 $gate_y
    vwire metal2 2.17 [lindex $y_clk 0] [expr {$gate_y + 0.16}]

    # INPUT PAIR
    # Fingers run dummy, inp, inn, inn, inp, dummy. The drains are the facing strips of each
    # inp and inn finger, the tail the outer strip of inp and the inner strip of inn.
    set bar_y [expr {$y_input - 2.775}]
    set top [expr {$y_input + 2.5}]
    foreach side {-1 1} {
        set suffix [expr {$side < 0 ? "A" : "B"}]
        set xp [expr {$side * 7.5}]
        set xn [expr {$side * 2.5}]
        set xd [expr {$side * 12.5}]
        place M_INP_$suffix ninput $xp $y_input
        place M_INN_$suffix ninput $xn $y_input
        place M_DUMMY_$suffix ninput $xd $y_input

        # gates to the input buses
        vwire metal1 $xp [expr {$y_inp - 0.16}] [expr {$bar_y + 0.115}] 0.3
        stack $xp $y_inp
        vwire metal1 $xn [expr {$y_inn - 0.16}] [expr {$bar_y + 0.115}] 0.3
        stack $xn $y_inn

        # tail strips
        via1 [strip $xp 4 $side] $y_tail_bus
        via1 [strip $xn 4 [expr {-$side}]] $y_tail_bus

        # drains, both strips raised past the two drain buses
        set xdp [strip $xp 4 [expr {-$side}]]
        set xdn [strip $xn 4 $side]
        vwire metal1 $xdp $top [expr {$y_drain_n + 0.16}] 0.23
        vwire metal1 $xdn $top [expr {$y_drain_n + 0.16}] 0.23
        via1 $xdp $y_drain_p
        via1 $xdn $y_drain_n

        # dummy: gate and strips on vss, strapped to the bottom rail and the side rail
        set x1 [strip $xd 4 -1]
        set x2 [strip $xd 4 1]
        set xo [strip $xd 4 $side]
        rect metal1 [expr {$x1 - 0.115}] [expr {$bar_y - 0.115}] [expr {$x2 + 0.115}] [expr {$y_input - 2.3}]
        vwire metal1 [expr {$xo - $side * 0.135}] [lindex $y_vss 1] [expr {$y_input - 2.3}] 0.5
        vwire metal1 $xo $top [lindex $y_vss_side 0] 0.23
    }
    hwire metal3 $y_inp -$edge 7.665 $bus_width
    hwire metal3 $y_inn -$edge 7.665 $bus_width
    hwire metal2 $y_tail_bus -9.775 9.775
    hwire metal2 $y_drain_p -9.775 9.775
    hwire metal2 $y_drain_n -9.775 9.775

    # LATCH AND PRECHARGE
    # Mirror images about x = 0; latch_p and latch_n cross over in the channel between
    # tracks 2 and 3, where latch_n drops to metal2 for 2.3 um.
    set n_bar [expr {$y_nfet + 0.16}]
    set p_bar [expr {$y_pfet - 0.205}]
    foreach side {-1 1} name {P N} {
        set y_drain [expr {$side < 0 ? $y_drain_p : $y_drain_n}]
        set x [expr {$side * 2.8}]
        place M_LATN$name n1 $x [expr {$y_nfet - 0.5}]
        place M_LATP$name p1 $x [expr {$y_pfet + 0.5}]
        set inner [strip $x 0.5 [expr {-$side}]]
        set outer [strip $x 0.5 $side]

        # latch node: drains of the pair and of the precharge device
        via1 $inner [expr {$y_nfet - 0.5}]
        via1 $inner [expr {$y_pfet + 0.5}]
        vwire metal2 $inner [expr {$y_nfet - 0.66}] [expr {$y_pfet + 0.66}]
        via2 $inner [t 2]

        # sources: StrongARM drain node below, vdd above
        vwire metal1 $outer [expr {$y_drain - 0.16}] [expr {$y_nfet - 1.0}] 0.23
        via1 $outer $y_drain
        vwire metal1 $outer [expr {$y_pfet + 1.0}] [lindex $y_vdd 0] 0.23

        # gate of the cross-coupled pair
        rect metal1 [expr {$x - 0.23}] $n_bar [expr {$x + 0.23}] $p_bar
        set gx [expr {$x + $side * 0.4}]
        hwire metal1 [t 3] $gx $x 0.32
        stack $gx [t 3]

        # precharge of the latch node
        set x [expr {$side * 1.5}]
        place M_RST$name p042 $x [expr {$y_pfet + 0.21}]
        span metal1 [strip $x 0.15 $side] $inner $y_pfet [expr {$y_pfet + 0.42}]
        vwire metal1 [strip $x 0.15 [expr {-$side}]] [expr {$y_pfet + 0.42}] [lindex $y_vdd 0] 0.23
        set gx [expr {$side * 1.1}]
        rect metal1 [expr {min($x, $gx) - 0.145}] [expr {[t 5] - 0.16}] [expr {max($x, $gx) + 0.145}] $p_bar
        stack $gx [t 5]

        # precharge of the StrongARM drain node, jogged onto the latch source strip
        set x [expr {$side * 4.1}]
        place M_RSTD$name p042 $x [expr {$y_pfet + 0.21}]
        set out [strip $x 0.15 $side]
        vwire metal1 [strip $x 0.15 [expr {-$side}]] [expr {$y_pfet + 0.42}] [lindex $y_vdd 0] 0.23
        via1 $out [expr {$y_pfet + 0.21}]
        vwire metal2 $out [expr {$y_jog - 0.16}] [expr {$y_pfet + 0.37}]
        via1 $out $y_jog
        hwire metal1 $y_jog $out $outer
        set gx [expr {$side * 3.7}]
        rect metal1 [expr {min($x, $gx) - 0.145}] [expr {[t 5] - 0.16}] [expr {max($x, $gx) + 0.145}] $p_bar
        stack $gx [t 5]
    }

    # crossover
    hwire metal3 [t 2] -5.265 0.175 $track_width
    vwire metal3 0 [expr {[t 2] - 0.175}] [expr {[t 3] + 0.175}] $track_width
    hwire metal3 [t 3] -0.175 3.365 $track_width
    hwire metal3 [t 2] 0.635 5.265 $track_width
    via2 0.8 [t 2]
    hwire metal2 [t 2] -0.15 0.94
    vwire metal2 0 [t 2] [t 3] 0.3
    hwire metal2 [t 3] -0.94 0.15
    via2 -0.8 [t 3]
    hwire metal3 [t 3] -3.365 -0.635 $track_width

    # clock
    hwire metal3 [t 5] -6.0 $edge $track_width
    via2 13.65 [t 5]
    vwire metal2 13.65 [lindex $y_clk 0] [expr {[t 5] + 0.185}] 0.3
    hwire metal2 [expr {([lindex $y_clk 0] + [lindex $y_clk 1]) / 2.0}] 2.04 13.8

    # LOGIC
    # Each column is an nfet under a pfet with a common gate; drains rise on metal2 at the
    # outer strip, and the gate is reached 0.4 um to the inner side, clear of that metal2.
    set n_y [expr {$y_nfet - 0.21}]
    set p_y [expr {$y_pfet + 0.21}]
    foreach side {-1 1} {
        set tag [expr {$side < 0 ? "P" : "N"}]
        set nand [expr {$side < 0 ? "SET" : "RESET"}]

        # isolating inverter, then the driver of the set-reset latch
        foreach stage {ISO DRV} at {5.5 6.8} {
            set x [expr {$side * $at}]
            place M_${stage}N$tag n042 $x $n_y
            place M_${stage}P$tag h042 $x $p_y
            column $x
            supply $x $side
            set out [strip $x 0.15 $side]
            via1 $out $n_y
            via1 $out $p_y
            vwire metal2 $out [expr {$n_y - 0.16}] [expr {$p_y + 0.16}]
            set gx [expr {$x - $side * 0.4}]
            hwire metal1 [t 2] $gx $x 0.32
            via1 $gx [t 2]
            set stage_out($stage) $out
            set stage_gate($stage) $gx
        }
        via2 $stage_gate(ISO) [t 2]
        hwire metal2 [t 2] $stage_out(ISO) $stage_gate(DRV)

        # NAND: the column nearer the centre takes the other latch output
        set xb [expr {$side * 8.1}]
        set xa [expr {$side * 9.4}]
        place M_${nand}N2 n042 $xb $n_y
        place M_${nand}P2 h042 $xb $p_y
        place M_${nand}N1 n042 $xa $n_y
        place M_${nand}P1 h042 $xa $p_y
        column $xb
        column $xa
        vwire metal1 [strip $xb 0.15 [expr {-$side}]] [lindex $y_vss_side 1] [expr {$y_nfet - 0.42}] 0.23
        vwire metal1 [strip $xb 0.15 $side] [expr {$y_pfet + 0.42}] [lindex $y_vdd 0] 0.23
        vwire metal1 [strip $xa 0.15 [expr {-$side}]] [expr {$y_pfet + 0.42}] [lindex $y_vdd 0] 0.23
        span metal1 [strip $xb 0.15 $side] [strip $xa 0.15 [expr {-$side}]] [expr {$y_nfet - 0.42}] $y_nfet
        set out [strip $xa 0.15 $side]
        set other [strip $xb 0.15 [expr {-$side}]]
        via1 $out $n_y
        via1 $out $p_y
        via1 $other $p_y
        vwire metal2 $out [expr {$n_y - 0.16}] [expr {$p_y + 0.16}]
        hwire metal2 $p_y $out $other 0.32
        set ga [expr {$xa - $side * 0.4}]
        hwire metal1 [t 3] $ga $xa 0.32
        via1 $ga [t 3]
        hwire metal2 [t 3] $stage_out(DRV) $ga
        set gb [expr {$xb + $side * 0.4}]
        set gate_track [expr {$side < 0 ? 4 : 1}]
        hwire metal1 [t $gate_track] $gb $xb 0.32
        stack $gb [t $gate_track]
        set nand_out($side) $out
        set nand_gate($side) $gb
    }

    # latch outputs across the cell: q on track 1, q_b on track 4
    via2 $nand_out(-1) [t 1]
    hwire metal3 [t 1] [expr {$nand_out(-1) - 0.165}] [expr {$nand_gate(1) + 0.165}] $track_width
    via2 $nand_out(1) [t 4]
    hwire metal3 [t 4] [expr {$nand_gate(-1) - 0.165}] [expr {$nand_out(1) + 0.165}] $track_width

    # output buffer
    set x 10.7
    place M_DECN n042 $x $n_y
    place M_DECP h084 $x [expr {$y_pfet + 0.42}]
    column $x
    supply $x 1
    set out [strip $x 0.15 1]
    via1 $out $n_y
    via1 $out [expr {$y_pfet + 0.42}]
    vwire metal2 $out [expr {$n_y - 0.16}] [expr {$y_pfet + 0.58}]
    set gx [expr {$x - 0.4}]
    hwire metal1 [t 3] $gx $x 0.32
    via1 $gx [t 3]
    hwire metal2 [t 3] $nand_out(1) $gx
    via2 $out [t 3]
    hwire metal3 [t 3] [expr {$out - 0.165}] $edge $track_width

    # POWER-DOWN CLAMP
    # M_SLEEP sits past the output buffer, on the far end of the q track, because en_b
    # must stay out of the 8 um coupling halo of the y_o and y_e lines left of the cell.
    set x $x_sleep
    place M_SLEEP n042 $x $n_y
    set drain [strip $x 0.15 -1]
    via1 $drain $n_y
    vwire metal2 $drain [expr {$n_y - 0.16}] [t 1]
    via2 $drain [t 1]
    hwire metal3 [t 1] $nand_gate(1) [expr {$drain + 0.165}] $track_width
    vwire metal1 [strip $x 0.15 1] [lindex $y_vss_side 1] [expr {$y_nfet - 0.42}] 0.23
    rect metal1 [expr {$x - 0.145}] [expr {$y_nfet + 0.16}] [expr {$x + 0.145}] [expr {[t 2] + 0.16}]
    via1 $x [t 2]
    vwire metal2 $x [expr {[t 2] - 0.16}] $height 0.3

    # PORTS
    set half [expr {$bus_width / 2.0}]
    port_label vss metal1 -$edge [lindex $y_vss 0] [expr {0.5 - $edge}] [lindex $y_vss 1]
    port_label vdd metal1 -$edge [lindex $y_vdd 0] [expr {0.5 - $edge}] [lindex $y_vdd 1]
    port_label inp metal3 -$edge [expr {$y_inp - $half}] [expr {0.5 - $edge}] [expr {$y_inp + $half}]
    port_label inn metal3 -$edge [expr {$y_inn - $half}] [expr {0.5 - $edge}] [expr {$y_inn + $half}]
    set half [expr {$track_width / 2.0}]
    port_label clk metal3 [expr {$edge - 0.5}] [expr {[t 5] - $half}] $edge [expr {[t 5] + $half}]
    port_label en_b metal2 [expr {$x_sleep - 0.15}] [expr {$height - 0.5}] [expr {$x_sleep + 0.15}] $height
    port_label dec metal3 [expr {$edge - 0.5}] [expr {[t 3] - $half}] $edge [expr {[t 3] + $half}]
}

# gate bars of a logic column joined through the channel
proc column {x} {
    variable y_nfet
    variable y_pfet
    rect metal1 [expr {$x - 0.145}] [expr {$y_nfet + 0.16}] [expr {$x + 0.145}] [expr {$y_pfet - 0.205}]
}

# inverter sources on the inner strips: vss down to the side rail, vdd up to the top rail
proc supply {x side} {
    variable y_nfet
    variable y_pfet
    variable y_vss_side
    variable y_vdd
    set inner [strip $x 0.15 [expr {-$side}]]
    vwire metal1 $inner [lindex $y_vss_side 1] [expr {$y_nfet - 0.42}] 0.23
    vwire metal1 $inner [expr {$y_pfet + 0.42}] [lindex $y_vdd 0] 0.23
}

proc port_label {name layer x1 y1 x2 y2} {
    box [u $x1] [u $y1] [u $x2] [u $y2]
    label $name c $layer
    port make
}

}

comparator::draw

# OUTPUT
catch {cellname delete "(UNNAMED)"}
select top cell
writeall force
gds write comparator.gds
quit -noprompt
