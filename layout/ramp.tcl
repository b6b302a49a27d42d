# Ramp core layout, drawn from the kit's device generators.
# Run from the project root: magic -dnull -noconsole -rcfile <kit magicrc> layout/ramp.tcl
# Writes build/layout/ramp.mag, its device cells and ramp_magic.gds.

# Coordinates are in um. Wires are centred on the given line.
proc rect {layer x1 y1 x2 y2} {
    set xa [expr {min($x1, $x2)}]
    set xb [expr {max($x1, $x2)}]
    set ya [expr {min($y1, $y2)}]
    set yb [expr {max($y1, $y2)}]
    box values ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

proc hwire {layer y x1 x2 {w 0.4}} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {min($x1, $x2) - $h}] [expr {$y - $h}] [expr {max($x1, $x2) + $h}] [expr {$y + $h}]
}

proc vwire {layer x y1 y2 {w 0.3}} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {$x - $h}] [expr {min($y1, $y2) - $h}] [expr {$x + $h}] [expr {max($y1, $y2) + $h}]
}

# one cut from metal n to n+1, with 0.4 um pads on both
proc via {n x y} {
    foreach layer [list metal$n metal[expr {$n + 1}]] {
        rect $layer [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    }
    rect via$n [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc stack {x y from to} {
    for {set n $from} {$n < $to} {incr n} {
        via $n $x $y
    }
}

# a strip of contact inside a wider diffusion, under metal1
proc tap {kind x1 y1 x2 y2} {
    rect hv${kind}tap [expr {$x1 - 0.15}] [expr {$y1 - 0.15}] [expr {$x2 + 0.15}] [expr {$y2 + 0.15}]
    rect metal1 [expr {$x1 - 0.1}] [expr {$y1 - 0.1}] [expr {$x2 + 0.1}] [expr {$y2 + 0.1}]
    rect hv${kind}tapc $x1 $y1 $x2 $y2
}

proc device {type args} {
    set params [dict merge [sg13g2::${type}_defaults] $args]
    set params [sg13g2::${type}_check $params]
    return [magic::gencell_makecell sg13g2::$type {*}$params]
}

# terminal label positions inside a generated cell
proc pins {cell names} {
    set result {}
    load $cell
    select top cell
    foreach name $names {
        box values -999um -999um -999um -999um
        findlabel $name
        set b [box values]
        if {[lindex $b 0] == -999} {error "$cell has no label $name"}
        dict set result $name [list [lindex $b 0] [lindex $b 1]]
    }
    return $result
}

proc pinx {pins name x} {return [expr {$x + [lindex [dict get $pins $name] 0]}]}
proc piny {pins name y} {return [expr {$y + [lindex [dict get $pins $name] 1]}]}

proc place {cell name x y {orient 0}} {
    box values 0 0 0 0
    getcell $cell $orient child 0 0 parent ${x}um ${y}um
    identify $name
}

proc pin {name layer x y index} {
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    port make $index
}

# Magic carries on after a Tcl error and exits 0, so every step runs under catch.
if {[catch {

file mkdir build/layout
cd build/layout
foreach old [glob -nocomplain *.mag] {file delete $old}
load ramp
catch {cellname delete (UNNAMED)}
drc off

# devices
set unit [device sg13_hv_pmos w 20 l 20 nf 1 guard 0 topc 0 botc 1]
set casc [device sg13_hv_pmos w 20 l 2 nf 1 guard 0 topc 1 botc 0]
set switch [device sg13_hv_pmos w 1 l 0.45 nf 1 guard 0 topc 1 botc 0]
set diode [device sg13_hv_pmos w 1 l 8 nf 1 guard 0 topc 1 botc 0]
set nmos [device sg13_hv_nmos w 2 l 4 nf 1 guard 0 topc 1 botc 0]
set res [device rhigh w 0.5 l 250 bar 0 guard 0]
# The generator stops cap_cmim at 30 um, a limit of its own. MIM.g allows 75 um.
set cap [device cap_cmim w 36 l 36 wmax 75 lmax 75]

set unit_pins [pins $unit {D S G}]
set casc_pins [pins $casc {D S G}]
set switch_pins [pins $switch {D S G}]
set diode_pins [pins $diode {D S G}]
set nmos_pins [pins $nmos {D S G}]
set res_pins [pins $res {R1 R2}]
load ramp

# floorplan
set pitch 24.0
set x0 60.0
set y_unit 30.0
set y_casc 60.7
set track_nbias 41.4
set track_iref 42.4
set track_vdda 43.4
set track_icomp 44.4
set low_iref 16.6
set low_vdda 17.6
set low_gate 18.6
set cgate_bus 72.2
set well_top 74.6
set tap_bottom 15.2
set tap_middle 43.4
set tap_top 73.6
set spine_left 45.5
set spine_right 219.0
set riser_iref 216.5
set riser_nbias 239.5
set edge 258.9
set ring_left -0.9
set ring_right 258.5
set ring_bottom -0.9
set ring_top 76.5
set top_edge 76.9

# Source units in one row, cascodes above in the same order. The reference
# and ramp units sit in the middle with the comparator legs either side.
# The bias unit has no cascode, so a dummy takes its place in that row.
set units {dummy MSB MSI1 MSR MS MSI2 dummy}
set cascodes {dummy dummy MCI1 MCR MC MCI2 dummy}

for {set i 0} {$i < 7} {incr i} {
    set x [expr {$x0 + $i * $pitch}]
    set kind [lindex $units $i]
    set ckind [lindex $cascodes $i]
    place $unit [expr {$kind eq "dummy" ? "XD$i" : "X$kind"}] $x $y_unit
    set xd [pinx $unit_pins D $x]
    set xs [pinx $unit_pins S $x]
    set yd [piny $unit_pins D $y_unit]
    set yg [piny $unit_pins G $y_unit]

    # cascode source straight over the unit drain
    set xc [expr {$xd - [lindex [dict get $casc_pins S] 0]}]
    place $casc [expr {$ckind eq "dummy" ? "XDC$i" : "X$ckind"}] $xc $y_casc
    set xcd [pinx $casc_pins D $xc]
    set ycd [piny $casc_pins D $y_casc]
    set ycg [piny $casc_pins G $y_casc]
    set column($i) [list $x $xd $xc $xcd]

    # unit source
    vwire metal2 $xs $yd $track_vdda
    via 2 $xs $track_vdda

    # unit gate
    switch $kind {
        dummy {set target $low_vdda}
        MSR {set target $low_iref}
        default {set target $low_gate}
    }
    vwire metal2 $x $yg $target
    via 2 $x $target

    # unit drain
    switch $kind {
        MSB {
            vwire metal2 $xd $yd $track_nbias
            via 2 $xd $track_nbias
            vwire metal2 $xd $ycd $track_vdda
            via 2 $xd $track_vdda
        }
        dummy {
            vwire metal2 $xd $yd $ycd
            via 2 $xd $track_vdda
        }
        default {vwire metal2 $xd $yd $ycd}
    }

    # cascode drain and gate
    switch $ckind {
        MCI1 - MCI2 {set target $track_icomp}
        MCR {set target $track_iref}
        MC {set target ""}
        default {set target $track_vdda}
    }
    if {$target ne ""} {
        vwire metal2 $xcd $ycd $target
        via 2 $xcd $target
    }
    if {$ckind eq "dummy"} {
        vwire metal2 $xc $ycg $tap_top
        via 1 $xc $tap_top
    } else {
        vwire metal2 $xc $ycg $cgate_bus
        via 2 $xc $cgate_bus
    }
}

# wells and their ties
rect nwell 1.0 14.0 236.0 $well_top
rect nwell 1.0 1.0 256.5 12.0
foreach y [list $tap_bottom $tap_middle $tap_top] {
    tap n 1.8 [expr {$y - 0.15}] 235.2 [expr {$y + 0.15}]
}
tap n 1.8 10.85 255.7 11.15
# vdda plate over the gap between the two wells, so no gate wire sees substrate there
rect metal1 1.7 10.75 255.7 [expr {$tap_bottom + 0.25}]

# vdda spines
foreach x [list $spine_left $spine_right] {
    vwire metal2 $x $tap_bottom $tap_top 0.4
    foreach y [list $tap_bottom $tap_middle $tap_top] {via 1 $x $y}
    foreach y [list $low_vdda $track_vdda] {via 2 $x $y}
}

# tracks between the rows, under the source row and over the cascodes
hwire metal3 $track_nbias [lindex $column(1) 1] $riser_nbias
hwire metal3 $track_vdda $spine_left $spine_right
hwire metal3 $track_iref [lindex $column(3) 3] $edge
hwire metal3 $track_icomp [lindex $column(2) 3] $edge
hwire metal3 $low_gate 3.15 [lindex $column(5) 0]
hwire metal3 $low_vdda $spine_left $spine_right
hwire metal3 $low_iref 1.5 $riser_iref
hwire metal3 $cgate_bus [lindex $column(2) 2] 237.5
vwire metal2 $riser_iref $low_iref $track_iref
via 2 $riser_iref $low_iref
via 2 $riser_iref $track_iref

# gate-line filter: four rows in series, iref and gate both at the left end
set xr [expr {3.0 + 125.43}]
set i 0
foreach y {3.0 5.0 7.0 9.0} {
    place $res XRF[incr i] $xr $y 90
}
set right [expr {$xr + [lindex [dict get $res_pins R1] 1]}]
set left [expr {$xr + [lindex [dict get $res_pins R2] 1]}]
vwire metal2 $right 3.0 5.0
vwire metal2 $left 5.0 7.0
vwire metal2 $right 7.0 9.0
vwire metal3 1.5 $low_iref 3.0
hwire metal3 3.0 1.5 $left
via 2 $left 3.0
via 3 $left $low_gate
vwire metal4 $left $low_gate 9.0
stack $left 9.0 2 4

# filter capacitor: top plate down to the gate line, bottom plate to vdda
place $cap XCF 22.0 42.0
stack 20.0 $low_gate 3 5
rect metal5 19.59 [expr {$low_gate - 0.41}] 20.41 [expr {$low_gate + 0.41}]
rect via5 19.69 [expr {$low_gate - 0.31}] 20.31 [expr {$low_gate + 0.31}]
rect metal6 19.1 [expr {$low_gate - 0.9}] 20.9 25.0
rect metal5 40.0 49.8 [expr {$spine_left + 0.2}] 50.6
stack $spine_left 50.2 2 5

# Steering pair in the gap between the rows, next to the ramp cascode.
# steer does not follow vramp exactly, so charge on it bends the ramp (a
# 100 um steer track doubled the INL). It is kept to a few um, and vramp,
# vstart and the two phases go straight up to the top edge. The pair is
# turned over, so its pin offsets change sign.
set y_switch 47.6
set x_ramp 150.0
set x_start 154.0
set y_steer 49.3
set y_charge_hb 45.3
set y_charge_h 46.1
set x_charge_h 157.5
set x_charge_hb 160.0
place $switch XMSWR $x_ramp $y_switch 180
place $switch XMSWS $x_start $y_switch 180
set xcd [lindex $column(4) 3]
vwire metal2 $xcd [piny $casc_pins D $y_casc] $y_steer
via 2 $xcd $y_steer
hwire metal3 $y_steer $xcd [expr {$x_start - [lindex [dict get $switch_pins D] 0]}]
foreach x [list $x_ramp $x_start] {
    set xd [expr {$x - [lindex [dict get $switch_pins D] 0]}]
    vwire metal2 $xd [expr {$y_switch - [lindex [dict get $switch_pins D] 1]}] $y_steer
    via 2 $xd $y_steer
}
foreach x [list $x_ramp $x_start] {
    set xs [expr {$x - [lindex [dict get $switch_pins S] 0]}]
    vwire metal2 $xs [expr {$y_switch - [lindex [dict get $switch_pins S] 1]}] $top_edge
}
# Gate stubs are 0.2 um wide: at 0.3 um they widen the pad to within
# 0.2 um of the drain and source strips (M2.b).
set yg [expr {$y_switch - [lindex [dict get $switch_pins G] 1]}]
foreach {x y xup} [list $x_ramp $y_charge_hb $x_charge_hb $x_start $y_charge_h $x_charge_h] {
    vwire metal2 $x $yg $y 0.2
    via 2 $x $y
    hwire metal3 $y $x $xup
    via 2 $xup $y
    vwire metal2 $xup $y $top_edge
}

# cascode gate diode
set xp 226.0
set yp 67.0
place $diode XMPB $xp $yp
vwire metal2 $xp [piny $diode_pins G $yp] $cgate_bus
via 2 $xp $cgate_bus
set xd [pinx $diode_pins D $xp]
set y_low [expr {$yp - 2.0}]
vwire metal2 $xd [piny $diode_pins D $yp] [expr {$y_low + 1.0}]
via 2 $xd [expr {$y_low + 1.0}]
vwire metal3 $xd [expr {$y_low + 1.0}] $cgate_bus 0.4
set xs [pinx $diode_pins S $xp]
vwire metal2 $xs [piny $diode_pins S $yp] $y_low
via 2 $xs $y_low
hwire metal3 $y_low $spine_right $xs
via 2 $spine_right $y_low

# NMOS mirror, outside the well
set yn 62.0
set y_gates [expr {$yn + 2.5}]
set y_vss [expr {$yn - 2.5}]
set y_cgate [expr {$yn - 3.5}]
set x_diode 243.0
set x_mirror 250.0
place $nmos XMNB1 $x_diode $yn
place $nmos XMNB2 $x_mirror $yn
vwire metal2 $riser_nbias $track_nbias $y_gates
via 2 $riser_nbias $track_nbias
via 2 $riser_nbias $y_gates
hwire metal3 $y_gates $riser_nbias $x_mirror
foreach x [list $x_diode $x_mirror] {
    vwire metal2 $x [piny $nmos_pins G $yn] $y_gates
    via 2 $x $y_gates
    set xs [pinx $nmos_pins S $x]
    vwire metal2 $xs [piny $nmos_pins S $yn] $y_vss
    via 2 $xs $y_vss
}
set xd [pinx $nmos_pins D $x_diode]
vwire metal2 $xd [piny $nmos_pins D $yn] $y_vss
via 2 $xd $y_vss
via 2 $riser_nbias $y_vss
hwire metal3 $y_vss $riser_nbias $xd
set xd [pinx $nmos_pins D $x_mirror]
vwire metal2 $xd [piny $nmos_pins D $yn] $y_cgate
via 2 $xd $y_cgate
hwire metal3 $y_cgate 237.5 $xd
vwire metal3 237.5 $y_cgate $cgate_bus 0.4
hwire metal3 $y_vss [pinx $nmos_pins S $x_diode] $ring_right
stack $ring_right $y_vss 1 3

# substrate ring on vss
tap p [expr {$ring_left - 0.15}] [expr {$ring_bottom - 0.15}] [expr {$ring_right + 0.15}] [expr {$ring_bottom + 0.15}]
tap p [expr {$ring_left - 0.15}] [expr {$ring_top - 0.15}] [expr {$ring_right + 0.15}] [expr {$ring_top + 0.15}]
tap p [expr {$ring_left - 0.15}] [expr {$ring_bottom - 0.15}] [expr {$ring_left + 0.15}] [expr {$ring_top + 0.15}]
tap p [expr {$ring_right - 0.15}] [expr {$ring_bottom - 0.15}] [expr {$ring_right + 0.15}] [expr {$ring_top + 0.15}]

# ports, in the schematic's order
pin iref metal3 $edge $track_iref 1
pin charge_h metal2 $x_charge_h $top_edge 2
pin charge_hb metal2 $x_charge_hb $top_edge 3
pin vstart metal2 [expr {$x_start - [lindex [dict get $switch_pins S] 0]}] $top_edge 4
pin vramp metal2 [expr {$x_ramp - [lindex [dict get $switch_pins S] 0]}] $top_edge 5
pin icomp metal3 $edge $track_icomp 6
pin vdda metal2 $spine_right 30.0 7
pin vss metal3 256.0 $y_vss 8

save ramp
writeall force
gds write ramp_magic.gds

} message]} {
    puts stderr "ramp.tcl: $message"
    puts stderr $::errorInfo
    exit 1
}
quit -noprompt
