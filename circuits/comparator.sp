* cerslope comparator
.subckt comparator inp inn ibias out vdda vss

* bias from the 1.875 uA at ibias
* long NMOS pair for an accurate 1:1 copy into the PMOS diode
XMB1 ibias ibias vss vss sg13_hv_nmos w=2u l=2u ng=1
XMB2 pbias ibias vss vss sg13_hv_nmos w=2u l=2u ng=1
* PMOS unit, 1.875 uA at about 0.15 V of saturation voltage
XMB3 pbias pbias vdda vdda sg13_hv_pmos w=4u l=1u ng=1

* tail, five PMOS units for about 10 uA
* the low saturation voltage of the unit keeps the tail working with 1.75 V
* at the inputs on a 3.0 V supply
XMT1 tail pbias vdda vdda sg13_hv_pmos w=4u l=1u ng=1
XMT2 tail pbias vdda vdda sg13_hv_pmos w=4u l=1u ng=1
XMT3 tail pbias vdda vdda sg13_hv_pmos w=4u l=1u ng=1
XMT4 tail pbias vdda vdda sg13_hv_pmos w=4u l=1u ng=1
XMT5 tail pbias vdda vdda sg13_hv_pmos w=4u l=1u ng=1

* input pair
* Bulks go to vdda, not to the tail. The body effect then raises the tail
* at low common mode, which keeps the pair saturated above the NMOS load
* down to 0.3 V at 125 C, and costs little at 1.75 V.
* 8/1 for gm/Id near 9 with a modest load on vramp
XM1 mirror inp tail vdda sg13_hv_pmos w=8u l=1u ng=2
XM2 first inn tail vdda sg13_hv_pmos w=8u l=1u ng=2

* mirror load
* Short and narrow on purpose. The low output resistance holds the first
* stage gain near 35 and its time constant near 9 ns, and the small gate
* keeps the second stage's Miller capacitance off the first node.
XM3 mirror mirror vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1
XM4 first mirror vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1

* second stage
* two units of the load device, so the stage balances near zero offset
XM5 second first vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1
XM6 second first vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1
* Three half-length PMOS units carry about 9 uA, as the two NMOS units do
* at balance, and put half the drain of full units on the second node.
XML1 second pbias vdda vdda sg13_hv_pmos w=2u l=0.5u ng=1
XML2 second pbias vdda vdda sg13_hv_pmos w=2u l=0.5u ng=1
XML3 second pbias vdda vdda sg13_hv_pmos w=2u l=0.5u ng=1

* output inverter
* minimum length, sized for level_down and 5 fF of wire
XMI1 out second vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
XMI2 out second vdda vdda sg13_hv_pmos w=1u l=0.4u ng=1

.ends comparator
