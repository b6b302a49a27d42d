cerslope control gate netlist, vddd power over one conversion frame

* supply
vddd vddd 0 {vddd}

* clock, 20 MHz with 1 ns edges, through the clock buffer
vclk clk_source 0 pulse(0 {vddd} 25n 1n 1n 24n 50n)
rclk clk_source clk_in 100
xclkbuf clk clk_in vddd 0 sg13g2_buf_1

* reset, released between edges
vrst rst_source 0 pwl(0 0 100n 0 101n {vddd})
rrst rst_source rst_n 100

* comparator
* The first frame begins at the edge near 225 ns. comp rises during sample and
* falls before the edge that begins cycle 133, charge edge 129, near where a
* 0.9 V input crosses the ramp. The control drops the first frame's result,
* so its outputs do not toggle at cycle 287, a few fJ of the frame.
vcomp comp_source 0 pwl(0 0 255n 0 256n {vddd} 6860n {vddd} 6861n 0)
rcomp comp_source comp 100

xctrl clk rst_n comp sample reset charge bypass code0 code1 code2 code3 code4 code5 code6 code7
+ over valid vddd 0 cerslope_ctrl_gates

* loads, the inverter pair input and its wire
xload_sample sample_b sample vddd 0 sg13g2_inv_1
xload_reset reset_b reset vddd 0 sg13g2_inv_1
xload_charge charge_b charge vddd 0 sg13g2_inv_1
xload_bypass bypass_b bypass vddd 0 sg13g2_inv_1
xload_code0 code0_b code0 vddd 0 sg13g2_inv_1
xload_code1 code1_b code1 vddd 0 sg13g2_inv_1
xload_code2 code2_b code2 vddd 0 sg13g2_inv_1
xload_code3 code3_b code3 vddd 0 sg13g2_inv_1
xload_code4 code4_b code4 vddd 0 sg13g2_inv_1
xload_code5 code5_b code5 vddd 0 sg13g2_inv_1
xload_code6 code6_b code6 vddd 0 sg13g2_inv_1
xload_code7 code7_b code7 vddd 0 sg13g2_inv_1
xload_over over_b over vddd 0 sg13g2_inv_1
xload_valid valid_b valid vddd 0 sg13g2_inv_1
xwire_sample sample 0 cparasitic c=5f
xwire_reset reset 0 cparasitic c=5f
xwire_charge charge 0 cparasitic c=5f
xwire_bypass bypass 0 cparasitic c=5f
xwire_code0 code0 0 cparasitic c=5f
xwire_code1 code1 0 cparasitic c=5f
xwire_code2 code2 0 cparasitic c=5f
xwire_code3 code3 0 cparasitic c=5f
xwire_code4 code4 0 cparasitic c=5f
xwire_code5 code5 0 cparasitic c=5f
xwire_code6 code6 0 cparasitic c=5f
xwire_code7 code7 0 cparasitic c=5f
xwire_over over 0 cparasitic c=5f
xwire_valid valid 0 cparasitic c=5f

* KLU is selected because Sparse 1.3 spent about 160 s of the frame factoring.
* reltol is 3e-4 against the header's 1e-4, and the trapezoidal rule replaces
* gear: with gear at 3e-4 the netlist of the shared synchroniser stopped on a
* timestep too small on clk_in at 2.3 us. Trapezoidal at 3e-4 reads within
* 0.3 % of gear at 2e-4 in 13 CPU minutes against 20.
.option method=trap klu reltol=3e-4

.control
set num_threads=1
save vddd vddd#branch
tran 5n 14650n

* A transient that stops early still leaves its data, so the end is checked.
let last_time = time[length(time) - 1]
if last_time lt 14640n
  echo "power_logic: transient stopped at $&last_time"
  quit 1
end

* power over exactly 288 clock periods from the first frame edge
let supply_power = -v(vddd) * i(vddd)
meas tran frame_power avg supply_power from=225.5n to=14625.5n
let digital_uw = frame_power * 1e6
echo "digital_uw = $&digital_uw"

.endc

.end
