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
* Bulks go to vdda, not to the tail, which keeps the pair saturated above
* the NMOS load down to 0.3 V at 125 C.
* 40 um2 a side for 1.0 mV of pair offset sigma, gm/Id near 9 at 5 uA.
* XM2 is 1% wider and sets part of the pedestal, the rest comes from XM5.
XM1 mirror inp tail vdda sg13_hv_pmos w=20u l=2u ng=4
XM2 first inn tail vdda sg13_hv_pmos w=20.2u l=2u ng=4

* mirror load
* Long for matching: gm/Id near 3.3 keeps the load's gm at a third of the
* pair's, so the load adds 0.8 mV of offset sigma.
XM3 mirror mirror vss vss sg13_hv_nmos w=2u l=8u ng=1
XM4 first mirror vss vss sg13_hv_nmos w=2u l=8u ng=1

* gain limit
* A weak diode on each side holds the first stage gain near 15. Without it
* the long load gives a gain of several hundred and a very slow first node.
XMD3 mirror mirror vss vss sg13_hv_nmos w=0.3u l=6u ng=1
XMD4 first first vss vss sg13_hv_nmos w=0.3u l=6u ng=1

* second stage
* XM5 is sized above the current density of the load, so at the trip the
* first node sits about 70 mV below the mirror node. The temperature drift
* of that step cancels most of the drift of the pair's pedestal, and it
* adds about 4 mV of the pedestal itself.
XM5 second first vss vss sg13_hv_nmos w=1.15u l=2u ng=1
* units of the tail, so the current ratio holds over supply and process
XML1 second pbias vdda vdda sg13_hv_pmos w=4u l=1u ng=1
XML2 second pbias vdda vdda sg13_hv_pmos w=4u l=1u ng=1
XML3 second pbias vdda vdda sg13_hv_pmos w=4u l=1u ng=1
XML4 second pbias vdda vdda sg13_hv_pmos w=4u l=1u ng=1

* output inverter
* minimum length, sized for level_down and 5 fF of wire
XMI1 out second vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
XMI2 out second vdda vdda sg13_hv_pmos w=1u l=0.4u ng=1

.ends comparator
