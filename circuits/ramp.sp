* cerslope ramp source
.subckt ramp iref charge_h charge_hb vstart vramp icomp vdda vss

* reference branch
* The iref pin is the diode of the wide-swing mirror. Every unit is a 20/20
* source under a 20/2 cascode (weak inversion, so it needs about 0.1 V).
* The 400 um2 gate holds the reference-to-ramp current ratio to a sigma of
* 0.25 %, and the long L keeps the current flat.
XMSR sref iref vdda vdda sg13_hv_pmos w=20u l=20u ng=1
XMCR iref cgate sref vdda sg13_hv_pmos w=20u l=2u ng=1

* gate line filter
* The output gates see the pin only through 2.7 MOhm of rhigh with 2 pF to
* vdda (wRC near 50 at 1 MHz), so the supply ripple that the pin capacitance
* puts on the diode does not reach the ramp current. The resistor sits in an
* n-well on vdda, because capacitance from the gate line to ground would
* carry the ripple straight past the filter.
XRF1 iref rf1 vdda rhigh w=0.5u l=250u
XRF2 rf1 rf2 vdda rhigh w=0.5u l=250u
XRF3 rf2 rf3 vdda rhigh w=0.5u l=250u
XRF4 rf3 gate vdda rhigh w=0.5u l=250u
XCF gate vdda cap_cmim w=36u l=36u

* ramp unit
XMS source gate vdda vdda sg13_hv_pmos w=20u l=20u ng=1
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
* A source unit copies iref into an NMOS mirror (2/4, long for matching),
* which pulls it through a 1/8 PMOS diode. That diode puts the cascode gate
* low enough to leave about 0.45 V across every source unit.
XMSB nbias gate vdda vdda sg13_hv_pmos w=20u l=20u ng=1
XMNB1 nbias nbias vss vss sg13_hv_nmos w=2u l=4u ng=1
XMNB2 cgate nbias vss vss sg13_hv_nmos w=2u l=4u ng=1
XMPB cgate cgate vdda vdda sg13_hv_pmos w=1u l=8u ng=1

.ends ramp
