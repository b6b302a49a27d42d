* cerslope level shifter bench
.include $ROOT/circuits/level_up.sp
.include $ROOT/circuits/level_down.sp

* supplies, the shifters on their own sources for the static current
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Vup_a up_vdda 0 {vdd}
Vup_d up_vddd 0 {vddd}

* level_up from a 1.2 V source through a kit inverter pair
Vlogic logic_src 0 pwl(0 0 100n 0 101n {vddd} 300n {vddd} 301n 0)
Rlogic logic_src logic 1k
Xinv1 logic_b logic vddd 0 sg13g2_inv_1
Xinv2 up_in logic_b vddd 0 sg13g2_inv_1
Xup up_in up_out up_out_b up_vdda up_vddd 0 level_up
Cup up_out 0 50f
Cup_b up_out_b 0 50f

* level_down from a copy of the comparator's output inverter, loaded by a kit buffer
Vcomp comp_src 0 pwl(0 {vdd} 100n {vdd} 102n 0 300n 0 302n {vdd})
Rcomp comp_src comp_gate 5k
XMdrive_n down_in comp_gate 0 0 sg13_hv_nmos w=0.5u l=0.45u ng=1
XMdrive_p down_in comp_gate vdda vdda sg13_hv_pmos w=1u l=0.4u ng=1
Xdown down_in down_out vddd 0 level_down
Xbuf logic_in down_out vddd 0 sg13g2_buf_1

.control
set num_threads=1
save up_in up_out up_out_b down_in down_out vdda vddd i(Vup_a) i(Vup_d)
tran 0.1n 500n

let half_a = v(vdda)[0] / 2
let half_d = v(vddd)[0] / 2
set half_a = "$&half_a"
set half_d = "$&half_d"

* a failed measure keeps the preset -1
let up_rise = -1
let up_rise_b = -1
let up_fall = -1
let up_fall_b = -1
let down_rise = -1
let down_fall = -1
meas tran up_rise trig v(up_in) val=$half_d rise=1 targ v(up_out) val=$half_a rise=1
meas tran up_rise_b trig v(up_in) val=$half_d rise=1 targ v(up_out_b) val=$half_a fall=1
meas tran up_fall trig v(up_in) val=$half_d fall=1 targ v(up_out) val=$half_a fall=1
meas tran up_fall_b trig v(up_in) val=$half_d fall=1 targ v(up_out_b) val=$half_a rise=1
meas tran down_rise trig v(down_in) val=$half_a rise=1 targ v(down_out) val=$half_d rise=1
meas tran down_fall trig v(down_in) val=$half_a fall=1 targ v(down_out) val=$half_d fall=1

* static current of level_up, both states
let up_supply = abs(i(Vup_a)) + abs(i(Vup_d))
let static_high = -1
let static_low = -1
meas tran static_high avg up_supply from=250n to=290n
meas tran static_low avg up_supply from=450n to=490n

let failed = 0
foreach name up_rise up_rise_b up_fall up_fall_b down_rise down_fall static_high static_low
  if $name < 0
    echo "error: measure $name found no event"
    let failed = failed + 1
  end
end
if failed > 0
  quit 1
end

let up_rise_ns = max(up_rise, up_rise_b) * 1e9
let up_fall_ns = max(up_fall, up_fall_b) * 1e9
let down_rise_ns = down_rise * 1e9
let down_fall_ns = down_fall * 1e9
let up_static_na = max(static_high, static_low) * 1e9
echo "up_rise_ns = $&up_rise_ns"
echo "up_fall_ns = $&up_fall_ns"
echo "down_rise_ns = $&down_rise_ns"
echo "down_fall_ns = $&down_fall_ns"
echo "up_static_na = $&up_static_na"
.endc
.end
