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

# The 0.3 um wide devices get contact strips of 0.06 um2 of metal1, under
# M1.d's 0.09 um2. This lengthens a strip away from the gate pad.
proc strip {x y dy} {
    rect metal1 [expr {$x - 0.15}] $y [expr {$x + 0.15}] [expr {$y + $dy}]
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
set half [device sg13_hv_pmos w 10 l 20 nf 1 guard 0 topc 0 botc 1]
set casc [device sg13_hv_pmos w 20 l 2 nf 1 guard 0 topc 1 botc 0]
set switch [device sg13_hv_pmos w 1 l 0.45 nf 1 guard 0 topc 1 botc 0]
set diode [device sg13_hv_pmos w 1 l 8 nf 1 guard 0 topc 1 botc 0]
set feed [device sg13_hv_pmos w 0.5 l 8 nf 1 guard 0 topc 1 botc 0]
set start [device sg13_hv_pmos w 0.3 l 200 nf 1 guard 0 topc 0 botc 1]
set bypass [device sg13_hv_pmos w 0.3 l 2 nf 1 guard 0 topc 1 botc 0]
set bypass_dummy [device sg13_hv_pmos w 0.3 l 1 nf 1 guard 0 topc 1 botc 0]
set nmos [device sg13_hv_nmos w 2 l 4 nf 1 guard 0 topc 1 botc 0]
set input_up [device sg13_hv_nmos w 2 l 2 nf 1 guard 0 topc 1 botc 0]
set input_down [device sg13_hv_nmos w 2 l 2 nf 1 guard 0 topc 0 botc 1]
set res [device rhigh w 0.5 l 250 bar 0 guard 0]
# The generator stops cap_cmim at 30 um, a limit of its own. MIM.g allows 75 um.
set cap [device cap_cmim w 36 l 36 wmax 75 lmax 75]

set unit_pins [pins $unit {D S G}]
set half_pins [pins $half {D S G}]
set casc_pins [pins $casc {D S G}]
set switch_pins [pins $switch {D S G}]
set diode_pins [pins $diode {D S G}]
set feed_pins [pins $feed {D S G}]
set start_pins [pins $start {D S G}]
set bypass_pins [pins $bypass {D S G}]
set bypass_dummy_pins [pins $bypass_dummy {D S G}]
set nmos_pins [pins $nmos {D S G}]
set input_up_pins [pins $input_up {D S G}]
set input_down_pins [pins $input_down {D S G}]
set res_pins [pins $res {R1 R2}]
load ramp

# floorplan
set pitch 24.0
set x0 60.0
set y_unit 30.0
set y_half 25.0
set y_casc 60.7
set track_source 33.0
set track_sref 35.0
set track_nbias 41.4
set track_diode 42.4
set track_vdda 43.4
set track_icomp 44.4
set low_diode 16.6
set low_vdda 17.6
set low_gate 18.6
set cgate_bus 72.2
set well_right 284.0
set well_top 74.6
set tap_bottom 15.2
set tap_middle 43.4
set tap_top 73.6
set spine_left 45.5
set spine_right 267.0
set riser_diode 264.5
set riser_nbias 287.5
set x_input 294.0
set edge 306.9
set pin_left -1.5
set ring_left -0.9
set ring_right 306.5
set ring_bottom -2.4
set ring_top 76.5
set top_edge 76.9

# Source units in one row, cascodes above. The reference (A) and ramp (B)
# halves sit in the middle as A B B A, with the comparator legs either side.
# The bias unit has no cascode, and the second half of each pair shares the
# cascode of the first, so dummies take those places in the cascode row.
set units {dummy MSB MSI1 MSR1 MS1 MS2 MSR2 MSI2 dummy}
set cascodes {dummy dummy MCI1 MCR MC dummy dummy MCI2 dummy}

for {set i 0} {$i < 9} {incr i} {
    set x [expr {$x0 + $i * $pitch}]
    set kind [lindex $units $i]
    set ckind [lindex $cascodes $i]
    if {$kind in {MSR1 MSR2 MS1 MS2}} {
        set cell $half
        set cell_pins $half_pins
        set y $y_half
    } else {
        set cell $unit
        set cell_pins $unit_pins
        set y $y_unit
    }
    place $cell [expr {$kind eq "dummy" ? "XD$i" : "X$kind"}] $x $y
    set xd [pinx $cell_pins D $x]
    set xs [pinx $cell_pins S $x]
    set yd [piny $cell_pins D $y]
    set yg [piny $cell_pins G $y]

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
        MSR1 - MSR2 {set target $low_diode}
        default {set target $low_gate}
    }
    vwire metal2 $x $yg $target
    via 2 $x $target

    # unit drain
    switch $kind {
        MSB {
            vwire metal2 $xd $yd $track_nbias
            via 2 $xd $track_nbias
        }
        MS2 {
            vwire metal2 $xd $yd $track_source
            via 2 $xd $track_source
        }
        MSR2 {
            vwire metal2 $xd $yd $track_sref
            via 2 $xd $track_sref
        }
        dummy {
            vwire metal2 $xd $yd $ycd
            via 2 $xd $track_vdda
        }
        default {vwire metal2 $xd $yd $ycd}
    }
    switch $kind {
        MS1 {via 2 $xd $track_source}
        MSR1 {via 2 $xd $track_sref}
    }

    # dummy cascode over a unit that does not feed it
    if {$kind in {MSB MS2 MSR2}} {
        vwire metal2 $xd $ycd $track_vdda
        via 2 $xd $track_vdda
    }

    # cascode drain and gate
    switch $ckind {
        MCI1 - MCI2 {set target $track_icomp}
        MCR {set target $track_diode}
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
rect nwell 1.0 14.0 $well_right $well_top
rect nwell 1.0 -0.4 266.5 12.0
foreach y [list $tap_bottom $tap_middle $tap_top] {
    tap n 1.8 [expr {$y - 0.15}] [expr {$well_right - 0.8}] [expr {$y + 0.15}]
}
tap n 1.8 10.85 265.7 11.15
# vdda plate over the gap between the two wells, so no gate wire sees substrate there
rect metal1 1.7 10.75 265.7 [expr {$tap_bottom + 0.25}]

# vdda spines
foreach x [list $spine_left $spine_right] {
    vwire metal2 $x $tap_bottom $tap_top 0.4
    foreach y [list $tap_bottom $tap_middle $tap_top] {via 1 $x $y}
    foreach y [list $low_vdda $track_vdda] {via 2 $x $y}
}

# tracks between the rows, under the source row and over the cascodes
hwire metal3 $track_source [lindex $column(4) 1] [lindex $column(5) 1]
hwire metal3 $track_sref [lindex $column(3) 1] [lindex $column(6) 1]
hwire metal3 $track_nbias [lindex $column(1) 1] $riser_nbias
hwire metal3 $track_vdda $spine_left $spine_right
hwire metal3 $track_diode [lindex $column(3) 3] [pinx $input_down_pins D $x_input]
hwire metal3 $track_icomp [lindex $column(2) 3] $edge
hwire metal3 $low_gate 13.15 [lindex $column(7) 0]
hwire metal3 $low_vdda $spine_left $spine_right
hwire metal3 $low_diode 1.5 $riser_diode
hwire metal3 $cgate_bus [lindex $column(2) 2] 285.5
vwire metal2 $riser_diode $low_diode $track_diode
via 2 $riser_diode $low_diode
via 2 $riser_diode $track_diode

# gate-line filter: four rows in series, diode and gate both at the left end
set xr [expr {13.0 + 125.43}]
set i 0
foreach y {3.0 5.0 7.0 9.0} {
    place $res XRF[incr i] $xr $y 90
}
set right [expr {$xr + [lindex [dict get $res_pins R1] 1]}]
set left [expr {$xr + [lindex [dict get $res_pins R2] 1]}]
vwire metal2 $right 3.0 5.0
vwire metal2 $left 5.0 7.0
vwire metal2 $right 7.0 9.0
vwire metal3 1.5 $low_diode 3.0
hwire metal3 3.0 1.5 $left
via 2 $left 3.0
via 3 $left $low_gate
vwire metal4 $left $low_gate 4.2
stack $left 9.0 2 4

# Filter bypass at the left end of the filter, in its well. The switch
# joins the diode row to the gate line, and the dummy sits on the gate line.
set y_bypass 5.0
set x_switch 6.0
set x_dummy 9.5
set y_shunt 4.2
set y_bypass_hb 7.0
set y_bypass_h 8.0
place $bypass XMBY $x_switch $y_bypass
place $bypass_dummy XMBD $x_dummy $y_bypass
set xd [pinx $bypass_pins D $x_switch]
vwire metal2 $xd [piny $bypass_pins D $y_bypass] 3.0 0.2
via 2 $xd 3.0
set xs [pinx $bypass_pins S $x_switch]
set xds [pinx $bypass_dummy_pins S $x_dummy]
set y [piny $bypass_pins S $y_bypass]
foreach x [list $xd $xs [pinx $bypass_dummy_pins D $x_dummy] $xds] {
    strip $x $y -0.3
}
foreach x [list $xs [pinx $bypass_dummy_pins D $x_dummy] $xds] {
    vwire metal2 $x $y $y_shunt 0.2
}
hwire metal2 $y_shunt $xs $xds
via 2 $xds $y_shunt
hwire metal3 $y_shunt $xds $left
via 3 $left $y_shunt
foreach {x y} [list $x_switch $y_bypass_hb $x_dummy $y_bypass_h] {
    vwire metal2 $x [piny $bypass_pins G $y_bypass] $y 0.2
    hwire metal2 $y $pin_left $x
}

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
set xp 274.0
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
set x_diode 291.0
set x_mirror 298.0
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
hwire metal3 $y_cgate 285.5 $xd
vwire metal3 285.5 $y_cgate $cgate_bus 0.4
hwire metal3 $y_vss [pinx $nmos_pins S $x_diode] $ring_right
stack $ring_right $y_vss 1 3

# iref input: common-gate device under the diode track, its two stacked
# diodes below it, all beside the substrate ring
set y_input 38.0
set y_mid1 33.0
set y_mid2 28.0
set y_iref 40.4
set y_input_gate 35.5
set y_input_vss 25.5
set x_input_riser 300.5
place $input_down XMIN $x_input $y_input
place $input_up XMID1 $x_input $y_mid1
place $nmos XMID2 $x_input $y_mid2
set xd [pinx $input_down_pins D $x_input]
vwire metal2 $xd [piny $input_down_pins D $y_input] $track_diode
via 2 $xd $track_diode
set xs [pinx $input_down_pins S $x_input]
vwire metal2 $xs [piny $input_down_pins S $y_input] $y_iref
via 2 $xs $y_iref
hwire metal3 $y_iref $xs $edge
vwire metal2 $x_input [piny $input_up_pins G $y_mid1] [piny $input_down_pins G $y_input]
via 2 $x_input $y_input_gate

# Each diode joins its drain strip to its gate pad on metal2, on the drain
# side only, so the source strip keeps its spacing to the pad.
foreach {cell_pins y} [list $input_up_pins $y_mid1 $nmos_pins $y_mid2] {
    set xd [pinx $cell_pins D $x_input]
    set yg [piny $cell_pins G $y]
    rect metal2 [expr {$xd - 0.1}] [expr {$yg - 0.425}] [expr {$x_input + 0.15}] [expr {$yg + 0.145}]
}
vwire metal2 [pinx $input_up_pins S $x_input] [piny $input_up_pins S $y_mid1] [piny $nmos_pins G $y_mid2]
set xs [pinx $nmos_pins S $x_input]
vwire metal2 $xs [piny $nmos_pins S $y_mid2] $y_input_vss
via 2 $xs $y_input_vss
hwire metal3 $y_input_vss $xs $ring_right
stack $ring_right $y_input_vss 1 3

# feed from a copy of the cascode bias, beside its diode
set xf 275.0
set yf 62.0
place $feed XMIP $xf $yf
set x_feed [pinx $feed_pins D $xf]
vwire metal2 $x_feed [piny $feed_pins D $yf] $y_input_gate
via 2 $x_feed $y_input_gate
set xs [pinx $feed_pins S $xf]
vwire metal2 $xs [piny $feed_pins S $yf] $tap_middle
via 1 $xs $tap_middle
set y [expr {$yf + 1.0}]
vwire metal2 $xf [piny $feed_pins G $yf] $y 0.2
via 2 $xf $y
hwire metal3 $y $xf 285.5
hwire metal3 $y_input_gate $x_feed $x_input_riser

# Start-up device along the bottom of the filter well. Its gate strip runs
# down to the substrate ring on metal1, so vss never crosses the gate line.
set x_start_up 161.0
set y_start_up 1.2
set y_start_feed 2.0
place $start XMIS $x_start_up $y_start_up
set y [piny $start_pins D $y_start_up]
set x_supply [pinx $start_pins D $x_start_up]
set x_out [pinx $start_pins S $x_start_up]
foreach x [list $x_supply $x_out] {
    strip $x $y 0.3
}
vwire metal2 $x_supply $y 11.0 0.2
via 1 $x_supply 11.0
vwire metal2 $x_out $y $y_start_feed 0.2
via 2 $x_out $y_start_feed
hwire metal3 $y_start_feed $x_out $x_input_riser
via 2 $x_input_riser $y_start_feed
vwire metal2 $x_input_riser $y_start_feed $y_input_gate
via 2 $x_input_riser $y_input_gate
rect metal1 100.0 $ring_bottom 101.0 [expr {[piny $start_pins G $y_start_up] + 0.1}]

# substrate ring on vss
tap p [expr {$ring_left - 0.15}] [expr {$ring_bottom - 0.15}] [expr {$ring_right + 0.15}] [expr {$ring_bottom + 0.15}]
tap p [expr {$ring_left - 0.15}] [expr {$ring_top - 0.15}] [expr {$ring_right + 0.15}] [expr {$ring_top + 0.15}]
tap p [expr {$ring_left - 0.15}] [expr {$ring_bottom - 0.15}] [expr {$ring_left + 0.15}] [expr {$ring_top + 0.15}]
tap p [expr {$ring_right - 0.15}] [expr {$ring_bottom - 0.15}] [expr {$ring_right + 0.15}] [expr {$ring_top + 0.15}]

# ports, in the schematic's order
pin iref metal3 $edge $y_iref 1
pin charge_h metal2 $x_charge_h $top_edge 2
pin charge_hb metal2 $x_charge_hb $top_edge 3
pin bypass_h metal2 $pin_left $y_bypass_h 4
pin bypass_hb metal2 $pin_left $y_bypass_hb 5
pin vstart metal2 [expr {$x_start - [lindex [dict get $switch_pins S] 0]}] $top_edge 6
pin vramp metal2 [expr {$x_ramp - [lindex [dict get $switch_pins S] 0]}] $top_edge 7
pin icomp metal3 $edge $track_icomp 8
pin vdda metal2 $spine_right 30.0 9
pin vss metal3 [expr {$ring_right - 2.5}] $y_vss 10

save ramp
writeall force
gds write ramp_magic.gds

} message]} {
    puts stderr "ramp.tcl: $message"
    puts stderr $::errorInfo
    exit 1
}
quit -noprompt
