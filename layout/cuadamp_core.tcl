if {[info exists env(LAYOUT_DIR)]} {
    set layout_dir $env(LAYOUT_DIR)
} else {
    set layout_dir build/layout
}
file mkdir $layout_dir

drc off
# The kit's generators read box values back in the current units and take
# them as internal units, so units must stay internal or the devices are
# drawn with the wrong finger pitch.
units internal
snap internal
load cuadamp_core

# Coordinates are in microns and every value lies on the 5 nm grid.
proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# Each distinct device is generated once and placed by its own origin.
set generated [dict create]
proc device {name type x y args} {
    global generated
    set key [list $type {*}$args]
    if {![dict exists $generated $key]} {
        dict set generated $key [magic::gencell_makecell sky130::sky130_fd_pr__$type {*}$args]
    }
    box values [um $x] [um $y] [um $x] [um $y]
    getcell [dict get $generated $key] child 0 0 parent [um $x] [um $y]
    identify $name
}

proc pin {name layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make
}

# VIA STACKS
# A contact region in Magic includes its metal enclosure, so each region is
# at least the kit's minimum (via1 0.26, via2 0.28, via3 0.32, via4 1.18).
# Callers draw the metals around it a little larger, because the kit asks
# for more enclosure on one side.
proc via {levels x1 y1 x2 y2} {
    foreach level $levels {
        switch $level {
            1 {rect via1 $x1 $y1 $x2 $y2}
            2 {rect via2 $x1 $y1 $x2 $y2}
            3 {rect via3 $x1 $y1 $x2 $y2}
            4 {rect via4 $x1 $y1 $x2 $y2}
        }
    }
}

proc ptap {x1 x2 y} {
    rect psc $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    rect li [expr {$x1 - 0.08}] [expr {$y - 0.085}] [expr {$x2 + 0.08}] [expr {$y + 0.085}]
    rect psd [expr {$x1 - 0.12}] [expr {$y - 0.085}] [expr {$x2 + 0.12}] [expr {$y + 0.085}]
    rect mcon [expr {$x1 + 0.1}] [expr {$y - 0.085}] [expr {$x2 - 0.1}] [expr {$y + 0.085}]
}

proc ntap {x1 x2 y} {
    rect nsc $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    rect li [expr {$x1 - 0.08}] [expr {$y - 0.085}] [expr {$x2 + 0.08}] [expr {$y + 0.085}]
    rect nsd [expr {$x1 - 0.12}] [expr {$y - 0.085}] [expr {$x2 + 0.12}] [expr {$y + 0.085}]
    rect mcon [expr {$x1 + 0.1}] [expr {$y - 0.085}] [expr {$x2 - 0.1}] [expr {$y + 0.085}]
}

# MULTI-FINGER NFET
# The kit's generator alternates the gate contacts top and bottom at
# L = 0.15, so a first-metal ring inside the device joins them. The
# source and drain columns leave through via1 onto two second-metal bars,
# the even columns (from the left) in the upper half and the odd ones in
# the lower half.
proc finger_x {x nf k} {
    return [expr {$x - $nf * 0.24 + 0.48 * $k}]
}

proc nfet_unit {name x y nf} {
    device $name nfet_01v8 $x $y w 3.75 l 0.15 nf $nf guard 0
}

proc gate_ring {x y nf} {
    set inner [expr {$nf * 0.24 + 0.3}]
    set outer [expr {$nf * 0.24 + 0.5}]
    rect m1 [expr {$x - $outer}] [expr {$y + 2.035}] [expr {$x + $outer}] [expr {$y + 2.265}]
    rect m1 [expr {$x - $outer}] [expr {$y - 2.265}] [expr {$x + $outer}] [expr {$y - 2.035}]
    rect m1 [expr {$x - $outer}] [expr {$y - 2.265}] [expr {$x - $inner}] [expr {$y + 2.265}]
    rect m1 [expr {$x + $inner}] [expr {$y - 2.265}] [expr {$x + $outer}] [expr {$y + 2.265}]
}

# via1 on every second column, from column first, within y1..y2
proc column_vias {x nf first y1 y2} {
    for {set k $first} {$k <= $nf} {incr k 2} {
        set cx [finger_x $x $nf $k]
        rect m1 [expr {$cx - 0.16}] $y1 [expr {$cx + 0.16}] $y2
        rect via1 [expr {$cx - 0.13}] $y1 [expr {$cx + 0.13}] $y2
    }
}

# dummies: every terminal on one first-metal block, tied to vss
proc dummy_block {x y1 y2 nf} {
    set outer [expr {$nf * 0.24 + 0.5}]
    rect m1 [expr {$x - $outer}] $y1 [expr {$x + $outer}] $y2
}

# GAIN CELL
# One cell sits in a 62 um slot: the common-source device under the
# cascode between the gate-line MIM (below) and the drain-line MIM (above),
# with first- and second-metal vss rails on both sides. The cascode gate's
# damping resistor and MIM sit to the right.
proc gain_cell {index x} {
    set gate_mim cg$index
    set drain_mim cd$index

    # line MIMs
    device $gate_mim cap_mim_m3_1 $x 11.88 w 24.72 l 24.72
    device $drain_mim cap_mim_m3_1 $x 52.55 w 26.32 l 26.32
    rect m3 [expr {$x - 17}] -1.0 [expr {$x + 17}] 24.76
    rect m3 [expr {$x - 17}] 38.9 [expr {$x + 17}] 66.2

    # vss rails
    foreach side {-1 1} {
        set r1 [expr {$x + $side * 15}]
        set r2 [expr {$x + $side * 17}]
        set left [expr {min($r1, $r2)}]
        set right [expr {max($r1, $r2)}]
        rect m1 $left -3 $right 66.2
        rect m2 $left -3 $right 66.2
        via 1 [expr {$left + 0.1}] -2.9 [expr {$right - 0.1}] 66.1
        via 2 [expr {$left + 0.1}] -0.8 [expr {$right - 0.1}] 24.5
        via 2 [expr {$left + 0.1}] 28.45 [expr {$right - 0.1}] 29.75
        via 2 [expr {$left + 0.1}] 39.1 [expr {$right - 0.1}] 66.0
    }

    # common-source device
    set y 30.0
    nfet_unit m${index}cs $x $y 48
    gate_ring $x $y 48
    column_vias $x 48 0 [expr {$y + 0.25}] [expr {$y + 1.55}]
    column_vias $x 48 1 [expr {$y - 1.55}] [expr {$y - 0.25}]
    rect m2 [expr {$x - 11.7}] [expr {$y + 0.2}] [expr {$x + 11.7}] [expr {$y + 1.6}]
    rect m2 [expr {$x - 17}] [expr {$y - 1.6}] [expr {$x + 17}] [expr {$y - 0.2}]

    # source to vss, also on third metal
    rect m3 [expr {$x - 17}] 28.35 [expr {$x + 17}] 29.8
    via 2 [expr {$x - 11.3}] 28.5 [expr {$x + 11.3}] 29.7

    # gate tap from the gate-line MIM
    rect m1 [expr {$x - 11.05}] 27.72 [expr {$x + 11.05}] 27.98
    via 1 [expr {$x - 11.0}] 27.72 [expr {$x + 11.0}] 27.98
    rect m2 [expr {$x - 11.5}] 26.3 [expr {$x + 11.5}] 28.03
    rect m3 [expr {$x - 11.5}] 26.3 [expr {$x + 11.5}] 27.7
    via {2 3} [expr {$x - 11.3}] 26.45 [expr {$x + 11.3}] 27.55
    rect m4 [expr {$x - 11.5}] 24.0 [expr {$x + 11.5}] 27.7

    # substrate tap between the devices
    ptap [expr {$x - 14.5}] [expr {$x + 14.5}] 33.0
    rect m1 [expr {$x - 17}] 32.855 [expr {$x + 17}] 33.145

    # cascode
    set y 36.0
    nfet_unit m${index}cas $x $y 48
    gate_ring $x $y 48
    column_vias $x 48 0 [expr {$y + 0.25}] [expr {$y + 1.55}]
    column_vias $x 48 1 [expr {$y - 1.55}] [expr {$y - 0.25}]
    rect m2 [expr {$x - 11.7}] [expr {$y + 0.2}] [expr {$x + 11.7}] [expr {$y + 1.6}]
    rect m2 [expr {$x - 11.7}] [expr {$y - 1.6}] [expr {$x + 11.7}] [expr {$y - 0.2}]

    # mid node between the devices
    rect m3 [expr {$x - 11.5}] 30.25 [expr {$x + 8.8}] 35.7
    via 2 [expr {$x - 11.3}] 30.35 [expr {$x + 8.6}] 31.5
    via 2 [expr {$x - 11.3}] 34.5 [expr {$x + 8.6}] 35.65

    # drain tap to the drain-line MIM
    rect m3 [expr {$x - 11.5}] 36.15 [expr {$x + 11.5}] 37.65
    via {2 3} [expr {$x - 11.3}] 36.3 [expr {$x + 11.3}] 37.5
    rect m4 [expr {$x - 11.5}] 36.15 [expr {$x + 11.5}] 39.6

    # cascode gate out at the lower right corner
    rect m1 [expr {$x + 9.45}] 33.72 [expr {$x + 11.35}] 33.98
    via 1 [expr {$x + 9.5}] 33.72 [expr {$x + 11.3}] 33.98
    rect m2 [expr {$x + 9.45}] 32.7 [expr {$x + 11.35}] 34.03
    rect m3 [expr {$x + 9.45}] 32.7 [expr {$x + 11.35}] 33.7
    via {2 3} [expr {$x + 9.55}] 32.8 [expr {$x + 11.25}] 33.6

    # damping resistor and cascode gate MIM
    set rx [expr {$x + 30}]
    # 0.52 um rather than the kit's 0.5 um minimum: at 0.5 um Magic reads the
    # written GDS back with a 10 nm sliver of resistor body (P+poly.1a).
    device r$index res_high_po_5p73 $rx 36.0 l 0.52
    device c$index cap_mim_m3_1 [expr {$x + 32}] 51.0 w 22 l 22
    rect m3 [expr {$x + 16}] 39.8 [expr {$x + 20.1}] 62.2

    # cascode gate net
    rect m4 [expr {$x + 9.45}] 32.6 [expr {$rx + 2.5}] 35.7
    rect m4 [expr {$x + 20.5}] 32.6 [expr {$x + 24.0}] 41.0
    rect m1 [expr {$rx - 2.5}] 33.9 [expr {$rx + 2.5}] 35.6
    rect m2 [expr {$rx - 2.5}] 33.9 [expr {$rx + 2.5}] 35.6
    rect m3 [expr {$rx - 2.5}] 33.9 [expr {$rx + 2.5}] 35.6
    via {1 2 3} [expr {$rx - 2.4}] 34.0 [expr {$rx + 2.4}] 35.5

    # vcas end of the resistor, up to the fifth-metal bus
    rect m1 [expr {$rx - 2.5}] 36.5 [expr {$rx + 2.5}] 38.0
    rect m2 [expr {$rx - 2.5}] 36.5 [expr {$rx + 2.5}] 38.0
    rect m3 [expr {$rx - 2.5}] 36.5 [expr {$rx + 2.5}] 38.0
    rect m4 [expr {$rx - 2.5}] 36.5 [expr {$rx + 2.5}] 38.0
    via {1 2 3} [expr {$rx - 2.4}] 36.6 [expr {$rx + 2.4}] 37.9
    via 4 [expr {$rx - 2.0}] 36.6 [expr {$rx + 2.0}] 37.9
    rect m5 [expr {$rx - 2.7}] 28.5 [expr {$rx + 2.7}] 38.2

    # resistor guard ring to vss
    rect mcon [expr {$rx - 3.515}] 33.5 [expr {$rx - 3.345}] 38.5
    rect m1 [expr {$rx - 3.575}] 33.44 [expr {$rx - 3.285}] 38.56
    rect m1 [expr {$x + 17}] 35.5 [expr {$rx - 3.285}] 36.5

    # taps
    pin g$index m4 [expr {$x - 2}] 10.0 [expr {$x + 2}] 14.0
    pin d$index m4 [expr {$x - 2}] 50.0 [expr {$x + 2}] 54.0
}

# REPLICA PAIR
# Halves A and B are split into two three-finger units each and placed
# A B B A in both rows, with a dummy at each end, so the pair shares one
# centroid. The swap switches sit below as four transmission gates.
proc replica {xr} {
    set y_cs 20.7
    set y_cas 26.7
    set pitch 3.0
    set roles_cs  {dummy a b b a dummy}
    set roles_cas {dummy a b b a dummy}

    # common-source row
    for {set u 0} {$u < 6} {incr u} {
        set ux [expr {$xr + $u * $pitch}]
        set role [lindex $roles_cs $u]
        nfet_unit rcs$u $ux $y_cs 3
        if {$role eq "dummy"} {
            dummy_block $ux [expr {$y_cs - 2.265}] [expr {$y_cs + 3.145}] 3
            continue
        }
        gate_ring $ux $y_cs 3
        if {$role eq "a"} {
            column_vias $ux 3 0 [expr {$y_cs + 0.3}] [expr {$y_cs + 0.75}]
            set gate_track [expr {$y_cs - 2.8}]
        } else {
            column_vias $ux 3 0 [expr {$y_cs + 1.25}] [expr {$y_cs + 1.65}]
            set gate_track [expr {$y_cs - 3.5}]
        }
        column_vias $ux 3 1 [expr {$y_cs - 1.65}] [expr {$y_cs - 0.3}]
        rect m1 [expr {$ux - 0.2}] [expr {$gate_track - 0.18}] [expr {$ux + 0.2}] [expr {$y_cs - 2.035}]
        rect via1 [expr {$ux - 0.13}] [expr {$gate_track - 0.13}] [expr {$ux + 0.13}] [expr {$gate_track + 0.13}]
    }

    # common-source row tracks
    rect m2 [expr {$xr - 3.3}] [expr {$y_cs + 0.2}] [expr {$xr + 16.3}] [expr {$y_cs + 0.85}]
    rect m2 [expr {$xr - 1.0}] [expr {$y_cs + 1.15}] [expr {$xr + 19.3}] [expr {$y_cs + 1.75}]
    rect m2 [expr {$xr - 1.2}] [expr {$y_cs - 1.75}] [expr {$xr + 26.0}] [expr {$y_cs - 0.2}]
    rect m2 [expr {$xr - 4.5}] [expr {$y_cs - 3.0}] [expr {$xr + 16.2}] [expr {$y_cs - 2.6}]
    rect m2 [expr {$xr - 5.7}] [expr {$y_cs - 3.7}] [expr {$xr + 16.2}] [expr {$y_cs - 3.3}]

    # substrate tap between the rows
    ptap [expr {$xr - 1.8}] [expr {$xr + 24.0}] [expr {$y_cs + 3.0}]
    rect m1 [expr {$xr - 2.0}] [expr {$y_cs + 2.855}] [expr {$xr + 26.0}] [expr {$y_cs + 3.145}]

    # cascode row
    for {set u 0} {$u < 6} {incr u} {
        set ux [expr {$xr + $u * $pitch}]
        set role [lindex $roles_cas $u]
        nfet_unit rcas$u $ux $y_cas 3
        if {$role eq "dummy"} {
            dummy_block $ux [expr {$y_cs + 2.855}] [expr {$y_cas + 2.265}] 3
            continue
        }
        gate_ring $ux $y_cas 3
        if {$role eq "a"} {
            column_vias $ux 3 0 [expr {$y_cas + 0.3}] [expr {$y_cas + 0.75}]
            column_vias $ux 3 1 [expr {$y_cas - 0.75}] [expr {$y_cas - 0.3}]
        } else {
            column_vias $ux 3 0 [expr {$y_cas + 1.25}] [expr {$y_cas + 1.65}]
            column_vias $ux 3 1 [expr {$y_cas - 1.65}] [expr {$y_cas - 1.25}]
        }
        rect m1 [expr {$ux - 0.2}] [expr {$y_cas + 2.035}] [expr {$ux + 0.2}] [expr {$y_cas + 2.98}]
        rect via1 [expr {$ux - 0.13}] [expr {$y_cas + 2.67}] [expr {$ux + 0.13}] [expr {$y_cas + 2.93}]
    }

    # cascode row tracks
    rect m2 [expr {$xr - 1.0}] [expr {$y_cas + 0.2}] [expr {$xr + 23.5}] [expr {$y_cas + 0.85}]
    rect m2 [expr {$xr - 1.0}] [expr {$y_cas + 1.15}] [expr {$xr + 23.5}] [expr {$y_cas + 1.75}]
    rect m2 [expr {$xr - 3.3}] [expr {$y_cas - 0.85}] [expr {$xr + 16.3}] [expr {$y_cas - 0.2}]
    rect m2 [expr {$xr - 1.0}] [expr {$y_cas - 1.75}] [expr {$xr + 19.3}] [expr {$y_cas - 1.15}]

    # vcas track up to the fifth-metal bus
    rect m2 [expr {$xr - 5.0}] [expr {$y_cas + 2.6}] [expr {$xr + 16.2}] [expr {$y_cas + 3.0}]
    rect m2 [expr {$xr - 5.0}] 28.9 [expr {$xr - 3.4}] 30.1
    rect m3 [expr {$xr - 5.0}] 28.9 [expr {$xr - 3.4}] 30.1
    rect m4 [expr {$xr - 5.0}] 28.9 [expr {$xr - 3.4}] 30.1
    via {2 3} [expr {$xr - 4.9}] 29.0 [expr {$xr - 3.5}] 30.0
    via 4 [expr {$xr - 4.8}] 28.91 [expr {$xr - 3.6}] 30.09

    # src_a on the left, src_b on the right
    rect m3 [expr {$xr - 3.2}] [expr {$y_cs + 0.2}] [expr {$xr - 2.4}] [expr {$y_cas - 0.2}]
    via 2 [expr {$xr - 3.1}] [expr {$y_cs + 0.3}] [expr {$xr - 2.5}] [expr {$y_cs + 0.75}]
    via 2 [expr {$xr - 3.1}] [expr {$y_cas - 0.75}] [expr {$xr - 2.5}] [expr {$y_cas - 0.3}]
    rect m3 [expr {$xr + 18.4}] [expr {$y_cs + 1.15}] [expr {$xr + 19.2}] [expr {$y_cas - 1.15}]
    via 2 [expr {$xr + 18.5}] [expr {$y_cs + 1.25}] [expr {$xr + 19.1}] [expr {$y_cs + 1.65}]
    via 2 [expr {$xr + 18.5}] [expr {$y_cas - 1.65}] [expr {$xr + 19.1}] [expr {$y_cas - 1.25}]

    # swap switches
    set y_n [expr {$y_cs - 8.0}]
    set y_p [expr {$y_n - 5.0}]
    # pass side, gate side, nfet gate, pfet gate
    set gates {
        {step_p gate_a swap_b swap}
        {step_n gate_a swap swap_b}
        {step_n gate_b swap_b swap}
        {step_p gate_b swap swap_b}
    }
    set middle [dict create step_p 9.2 step_n 9.9 gate_a 10.6 gate_b 11.3]
    set upper [dict create swap 14.2 swap_b 14.9]
    set lower [dict create swap 5.8 swap_b 5.1]
    rect nwell [expr {$xr - 1.5}] 3.0 [expr {$xr + 12.5}] 10.4
    for {set t 0} {$t < 4} {incr t} {
        set tx [expr {$xr + 1.0 + $t * $pitch}]
        lassign [lindex $gates $t] pass side ngate pgate
        device sn$t nfet_01v8 $tx $y_n w 1 l 0.15 nf 1 guard 0 topc 1 botc 0
        device sp$t pfet_01v8 $tx $y_p w 2 l 0.15 nf 1 guard 0 topc 0 botc 1
        rect m1 [expr {$tx - 0.335}] [expr {$y_p + 1.1}] [expr {$tx - 0.105}] [expr {$y_n - 0.6}]
        rect m1 [expr {$tx + 0.105}] [expr {$y_p + 1.1}] [expr {$tx + 0.335}] [expr {$y_n - 0.6}]
        set ym [dict get $middle $pass]
        rect m1 [expr {$tx - 0.38}] [expr {$ym - 0.13}] [expr {$tx - 0.06}] [expr {$ym + 0.13}]
        rect via1 [expr {$tx - 0.35}] [expr {$ym - 0.13}] [expr {$tx - 0.09}] [expr {$ym + 0.13}]
        set ym [dict get $middle $side]
        rect m1 [expr {$tx + 0.06}] [expr {$ym - 0.13}] [expr {$tx + 0.38}] [expr {$ym + 0.13}]
        rect via1 [expr {$tx + 0.09}] [expr {$ym - 0.13}] [expr {$tx + 0.35}] [expr {$ym + 0.13}]
        set yg [dict get $upper $ngate]
        rect m1 [expr {$tx - 0.145}] [expr {$y_n + 0.505}] [expr {$tx + 0.145}] [expr {$yg + 0.18}]
        rect via1 [expr {$tx - 0.13}] [expr {$yg - 0.13}] [expr {$tx + 0.13}] [expr {$yg + 0.13}]
        set yg [dict get $lower $pgate]
        rect m1 [expr {$tx - 0.145}] [expr {$yg - 0.18}] [expr {$tx + 0.145}] [expr {$y_p - 1.025}]
        rect via1 [expr {$tx - 0.13}] [expr {$yg - 0.13}] [expr {$tx + 0.13}] [expr {$yg + 0.13}]
    }

    # switch tracks
    rect m2 [expr {$xr}] 9.0 [expr {$xr + 23.5}] 9.4
    rect m2 [expr {$xr}] 9.7 [expr {$xr + 23.5}] 10.1
    rect m2 [expr {$xr - 4.5}] 10.4 [expr {$xr + 11.0}] 10.8
    rect m2 [expr {$xr - 5.7}] 11.1 [expr {$xr + 11.0}] 11.5
    foreach yg {14.2 14.9 5.8 5.1} {
        rect m2 [expr {$xr}] [expr {$yg - 0.2}] [expr {$xr + 21.8}] [expr {$yg + 0.2}]
    }

    # gate_a and gate_b down to the switches
    rect m3 [expr {$xr - 4.4}] 10.3 [expr {$xr - 3.6}] [expr {$y_cs - 2.5}]
    via 2 [expr {$xr - 4.3}] 10.46 [expr {$xr - 3.7}] 10.74
    via 2 [expr {$xr - 4.3}] [expr {$y_cs - 2.94}] [expr {$xr - 3.7}] [expr {$y_cs - 2.66}]
    rect m3 [expr {$xr - 5.6}] 11.0 [expr {$xr - 4.8}] [expr {$y_cs - 3.2}]
    via 2 [expr {$xr - 5.5}] 11.16 [expr {$xr - 4.9}] 11.44
    via 2 [expr {$xr - 5.5}] [expr {$y_cs - 3.64}] [expr {$xr - 4.9}] [expr {$y_cs - 3.36}]

    # swap and swap_b joined at the right
    rect m3 [expr {$xr + 19.6}] 5.5 [expr {$xr + 20.4}] 14.5
    via 2 [expr {$xr + 19.7}] 5.66 [expr {$xr + 20.3}] 5.94
    via 2 [expr {$xr + 19.7}] 14.06 [expr {$xr + 20.3}] 14.34
    rect m3 [expr {$xr + 20.8}] 4.8 [expr {$xr + 21.6}] 15.2
    via 2 [expr {$xr + 20.9}] 4.96 [expr {$xr + 21.5}] 5.24
    via 2 [expr {$xr + 20.9}] 14.76 [expr {$xr + 21.5}] 15.04

    # substrate and well taps
    ptap [expr {$xr - 1.5}] [expr {$xr + 24.0}] 15.9
    rect m1 [expr {$xr - 1.7}] 15.755 [expr {$xr + 26.0}] 16.045
    ntap [expr {$xr - 1.0}] [expr {$xr + 12.0}] 3.9
    rect m1 [expr {$xr - 1.2}] 3.755 [expr {$xr + 12.2}] 4.045

    # vss rail
    rect m1 [expr {$xr + 24.0}] -3 [expr {$xr + 26.0}] [expr {$y_cs + 3.145}]
    via 1 [expr {$xr + 24.1}] [expr {$y_cs - 1.65}] [expr {$xr + 25.9}] [expr {$y_cs - 0.3}]

    # taps
    pin drain_a m2 [expr {$xr + 22.5}] [expr {$y_cas + 0.3}] [expr {$xr + 23.4}] [expr {$y_cas + 0.75}]
    pin drain_b m2 [expr {$xr + 22.5}] [expr {$y_cas + 1.25}] [expr {$xr + 23.4}] [expr {$y_cas + 1.65}]
    pin step_p m2 [expr {$xr + 22.5}] 9.1 [expr {$xr + 23.4}] 9.3
    pin step_n m2 [expr {$xr + 22.5}] 9.8 [expr {$xr + 23.4}] 10.0
    pin swap m2 [expr {$xr + 0.1}] 14.1 [expr {$xr + 0.6}] 14.3
    pin swap_b m2 [expr {$xr + 0.1}] 14.8 [expr {$xr + 0.6}] 15.0
    pin vdd m1 [expr {$xr - 1.1}] 3.8 [expr {$xr - 0.5}] 4.0
}

# CORE
set slot 62.0
for {set i 1} {$i <= 4} {incr i} {
    gain_cell $i [expr {17 + ($i - 1) * $slot}]
}
set replica_x 256.0
replica $replica_x

# vss bus along the bottom, vcas bus on fifth metal
rect m1 0 -3 [expr {$replica_x + 26.0}] -1
rect m2 0 -3 [expr {$replica_x + 26.0}] -1
via 1 4.0 -2.9 [expr {$replica_x + 25.9}] -1.1
rect m5 0 28.5 [expr {$replica_x - 3.0}] 30.5
pin vss m1 0.5 -2.8 2.5 -1.2
pin vcas m5 1.0 28.7 3.0 30.3

# OUTPUT
select top cell
gds write $layout_dir/cuadamp_core.gds
quit -noprompt
