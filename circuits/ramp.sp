* cerslope ramp source

* gate-line filter bypass
* A long channel keeps the open switch below 10 pA at 125 C with 1 V across
* it. The half-size dummy on bypass_h takes back the charge that the switch
* leaves on the gate line when it opens, which is 0.2 % of ramp current
* without it. The pair is a subcircuit of its own so that the leakage bench
* can place it alone.
.subckt ramp_bypass diode gate bypass_h bypass_hb vdda
XMBY diode bypass_hb gate vdda sg13_hv_pmos w=0.3u l=2u ng=1
XMBD gate bypass_h gate vdda sg13_hv_pmos w=0.3u l=1u ng=1
.ends ramp_bypass

.subckt ramp iref charge_h charge_hb bypass_h bypass_hb vstart vramp icomp vdda vss

* iref input
* The common-gate device (2/2) holds the pin about one Vgs above vss, near
* 0.72 V at typical, so the user's sink sees no supply. Its gate sits on two
* stacked diodes (2/2 over 2/4) fed with about 0.5 uA by a copy of the
* cascode bias diode, which keeps the pin within about 20 mV from 3.0 to
* 3.6 V. That copy is off while the ramp is off, so the long PMOS with its
* gate on vss adds 0.15 uA from vdda alone. It keeps the common-gate device
* on at power-up, where the sink then pulls the diode node down and starts
* the mirror.
XMIN diode input_gate iref vss sg13_hv_nmos w=2u l=2u ng=1
XMID1 input_gate input_gate input_mid vss sg13_hv_nmos w=2u l=2u ng=1
XMID2 input_mid input_mid vss vss sg13_hv_nmos w=2u l=4u ng=1
XMIP input_gate cgate vdda vdda sg13_hv_pmos w=0.5u l=8u ng=1
XMIS input_gate vss vdda vdda sg13_hv_pmos w=0.3u l=200u ng=1

* reference branch
* Every source unit is 20/20 under a 20/2 cascode (weak inversion, so it
* needs about 0.1 V). 400 um2 a unit holds the reference-to-ramp current
* ratio to a sigma of 0.25 %. The reference and ramp units are drawn as two
* 10/20 halves each, for a common-centroid row.
XMSR1 sref diode vdda vdda sg13_hv_pmos w=10u l=20u ng=1
XMSR2 sref diode vdda vdda sg13_hv_pmos w=10u l=20u ng=1
XMCR diode cgate sref vdda sg13_hv_pmos w=20u l=2u ng=1

* gate-line filter
* The model gives 3.24 MOhm for the four rhigh segments at typical. With
* the 2 pF capacitor to vdda and the gate capacitance of the units, the line
* carries about 7.1 pF, so wRC is about 140 at 1 MHz. The resistor sits in
* an n-well on vdda, because capacitance from the gate line to ground would
* carry the ripple straight past the filter.
XRF1 diode rf1 vdda rhigh w=0.5u l=250u
XRF2 rf1 rf2 vdda rhigh w=0.5u l=250u
XRF3 rf2 rf3 vdda rhigh w=0.5u l=250u
XRF4 rf3 gate vdda rhigh w=0.5u l=250u
XCF gate vdda cap_cmim w=36u l=36u
XBYPASS diode gate bypass_h bypass_hb vdda ramp_bypass

* ramp unit
XMS1 source gate vdda vdda sg13_hv_pmos w=10u l=20u ng=1
XMS2 source gate vdda vdda sg13_hv_pmos w=10u l=20u ng=1
XMC steer cgate source vdda sg13_hv_pmos w=20u l=2u ng=1

* steering pair
* 1/0.45 keeps the junctions on vramp small. The pair never needs to be
* wider, because its drop is a few mV even at the top of the ramp.
XMSWR steer charge_hb vramp vdda sg13_hv_pmos w=1u l=0.45u ng=1
XMSWS steer charge_h vstart vdda sg13_hv_pmos w=1u l=0.45u ng=1

* comparator bias, two units
XMSI1 icomp_source1 gate vdda vdda sg13_hv_pmos w=20u l=20u ng=1
XMCI1 icomp cgate icomp_source1 vdda sg13_hv_pmos w=20u l=2u ng=1
XMSI2 icomp_source2 gate vdda vdda sg13_hv_pmos w=20u l=20u ng=1
XMCI2 icomp cgate icomp_source2 vdda sg13_hv_pmos w=20u l=2u ng=1

* cascode gate bias
* A source unit copies the reference into an NMOS mirror (2/4, long for
* matching), which pulls it through a 1/8 PMOS diode. That diode puts the
* cascode gate low enough to leave about 0.45 V across every source unit.
XMSB nbias gate vdda vdda sg13_hv_pmos w=20u l=20u ng=1
XMNB1 nbias nbias vss vss sg13_hv_nmos w=2u l=4u ng=1
XMNB2 cgate nbias vss vss sg13_hv_nmos w=2u l=4u ng=1
XMPB cgate cgate vdda vdda sg13_hv_pmos w=1u l=8u ng=1

.ends ramp
