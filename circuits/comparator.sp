* cerslope comparator
.subckt comparator inp inn ibias out vdda vss

* bias from the 1.875 uA at ibias
* long NMOS pair for an accurate 1:1 copy into the PMOS diode
XMB1 ibias ibias vss vss sg13_hv_nmos w=2u l=2u ng=1
XMB2 pbias ibias vss vss sg13_hv_nmos w=2u l=2u ng=1
* PMOS unit, 1.875 uA at about 0.15 V of saturation voltage
XMB3 pbias pbias vdda vdda sg13_hv_pmos w=4u l=1u ng=1
* Charge from the phase edges reaches ibias, a small node behind a
* cascode, and dipped it by 60 mV for 15 ns at every charge edge. That
* moved the tail and load currents of a comparator close to its trip.
* 0.5 pF holds the dip to about 7 mV.
XCB ibias vss cap_cmim w=18u l=18u

* tail, five units for about 10 uA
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
* 44 um2 a side for 0.96 mV of pair offset sigma.
* XM2 is 3.6 % narrower. With the step that XM5 puts on the first node this
* sets a pedestal of about 5 mV that stays within 1 mV over corners and
* temperature.
XM1 mirror inp tail vdda sg13_hv_pmos w=22u l=2u ng=4
XM2 first inn tail vdda sg13_hv_pmos w=21.2u l=2u ng=4

* mirror load
* The load's share of the offset falls with its length, not its area, so it
* is long. W/L of 0.25 keeps the mirror node low enough for the pair at 0.3 V.
XM3 mirror mirror vss vss sg13_hv_nmos w=2.5u l=10u ng=1
XM4 first mirror vss vss sg13_hv_nmos w=2.5u l=10u ng=1

* first stage gain limit
* A diode on each side holds the first stage gain near 13. A higher gain
* slows the first node more than it helps the matching of the later devices.
XMD3 mirror mirror vss vss sg13_hv_nmos w=0.4u l=5.5u ng=1
XMD4 first first vss vss sg13_hv_nmos w=0.4u l=5.5u ng=1

* second stage
* XM5 runs above the current density of the load, so the first node sits
* about 110 mV below the mirror node at the trip. The temperature drift of
* that step cancels the drift of the pair's width ratio.
XM5 second first vss vss sg13_hv_nmos w=1.9u l=2.2u ng=1
* units of the tail, so the current ratio holds over supply and process
XML1 second pbias vdda vdda sg13_hv_pmos w=4u l=1u ng=1
XML2 second pbias vdda vdda sg13_hv_pmos w=4u l=1u ng=1
XML3 second pbias vdda vdda sg13_hv_pmos w=4u l=1u ng=1
XML4 second pbias vdda vdda sg13_hv_pmos w=4u l=1u ng=1
XML5 second pbias vdda vdda sg13_hv_pmos w=4u l=1u ng=1

* second stage gain limit
* The diode holds the second stage gain near 6, so the node follows the
* first stage near the trip instead of starting each decision at ground.
* It conducts about 1 uA at the trip.
XMLN second second vss vss sg13_hv_nmos w=0.3u l=1.5u ng=1

* output inverter
* A strong NMOS and a weak PMOS put the threshold near 0.85 V. There it
* moves little with the supply and tracks the threshold of XMLN, so the
* current that XMLN takes at the trip, and with it the pedestal, holds
* over supply, process and temperature.
XMI1 out second vss vss sg13_hv_nmos w=1.2u l=0.45u ng=1
XMI2 out second vdda vdda sg13_hv_pmos w=0.3u l=1u ng=1

.ends comparator
