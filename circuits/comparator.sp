* cerslope comparator
.subckt comparator inp inn ibias sample_h out vdda vss

* bias from the 1.875 uA at ibias
* long NMOS pair for an accurate 1:1 copy into the PMOS diode
XMB1 ibias ibias vss vss sg13_hv_nmos w=2u l=2u ng=1
XMB2 pbias ibias vss vss sg13_hv_nmos w=2u l=2u ng=1
* PMOS unit, 1.875 uA at about 0.15 V of saturation voltage
XMB3 pbias pbias vdda vdda sg13_hv_pmos w=4u l=1u ng=1
* Charge from the phase edges reaches ibias, a small node behind a
* cascode, and dipped it by 60 mV for 15 ns at every charge edge. That
* moved the tail and load currents of a comparator close to its trip.
* 0.5 pF held the dip to about 7 mV, which still let a 0.30 V input, a
* comparator a few mV from its trip at the charge edge, fall 5 ns early at
* the fast corner (0.13 LSB off the end-point line). 2 pF brings that to
* about 0.04 LSB.
XCB ibias vss cap_cmim w=36u l=36u

* tail, five units for about 10 uA
* the low saturation voltage of the unit keeps the tail working with 1.75 V
* at the inputs on a 3.0 V supply
XMT1 tail pbias vdda vdda sg13_hv_pmos w=4u l=1u ng=1
XMT2 tail pbias vdda vdda sg13_hv_pmos w=4u l=1u ng=1
XMT3 tail pbias vdda vdda sg13_hv_pmos w=4u l=1u ng=1
XMT4 tail pbias vdda vdda sg13_hv_pmos w=4u l=1u ng=1
XMT5 tail pbias vdda vdda sg13_hv_pmos w=4u l=1u ng=1

* tail steer
* While sample_h is high the tail current goes straight into the diode
* side of the load. The tail then sits about 1 V above ground, so no input
* from 0.3 V up reaches the pair's threshold with its body effect, and the
* pair carries no current at the hold instant for any input. A pair that
* conducts then leaves a channel under the hold device for an input at the
* ramp start, and later forms one for every other input, which bends the
* transfer by about 1 LSB.
* The load keeps its state of a ramp far below the input. For an input at
* the ramp start the first stage still rings for about 100 ns after the
* hold instant, which is why sample ends three cycles before the charge
* edge. A series switch in the tail with a steer behind it left a node
* with no capacitance to speak of between two switches, and one run
* stopped on a time step too small there.
XMTD tail sample_h mirror vss sg13_hv_nmos w=1u l=0.45u ng=1

* input pair
* The ramp drives the diode side of the load. Its drain then sits on a
* low-impedance node below 1.1 V, so the device stays saturated from 0.3 V
* up while it carries the whole tail current, and its gate capacitance on
* vramp does not step. Bulks on vdda add body effect at low common mode,
* which gives the pair more drain headroom.
* 44 um2 a side for 0.68 mV of threshold sigma. The pair is kept at that
* size because the hold device's gate charge and its overlap to the first
* node lift a 2 pF hold by 5 to 9 mV before the decision, and that grows
* with the device's area. W/L of 44 puts it near weak inversion.
XM1 mirror inn tail vdda sg13_hv_pmos w=44u l=1u ng=4
* The pedestal comes from this device. Being 0.04 um longer raises its
* threshold, a term that falls with temperature. Being 2 % narrower than
* its W/L would be adds a term that grows with temperature. Together with
* the kick they put a 0.30 V fall near the middle of its window.
XM2 first inp tail vdda sg13_hv_pmos w=44.84u l=1.04u ng=4

* mirror load
* W/L of 1 sinks the whole tail current at about 1 V, which keeps the ramp
* device saturated at 0.3 V. 100 um2 a side for 0.7 mV of threshold sigma.
XM3 mirror mirror vss vss sg13_hv_nmos w=10u l=10u ng=1
XM4 first mirror vss vss sg13_hv_nmos w=10u l=10u ng=1

* first stage gain limit
* 208 kOhm between the two load nodes holds the gain near 8. A resistor adds
* no mismatch and no gate capacitance, and rppd drifts too little to move
* the pedestal.
XRG first mirror vss rppd w=0.5u l=400u

* second stage
* XM5 sets the first node about 30 mV below the mirror node at the trip.
* That step lowers the trip point by a term that grows with temperature,
* which balances the drift of the two pair terms.
XM5 second first vss vss sg13_hv_nmos w=4.5u l=2u ng=1
* units of the tail, so the current ratio holds over supply and process
XML1 second pbias vdda vdda sg13_hv_pmos w=4u l=1u ng=1
XML2 second pbias vdda vdda sg13_hv_pmos w=4u l=1u ng=1
XML3 second pbias vdda vdda sg13_hv_pmos w=4u l=1u ng=1
XML4 second pbias vdda vdda sg13_hv_pmos w=4u l=1u ng=1
XML5 second pbias vdda vdda sg13_hv_pmos w=4u l=1u ng=1

* second stage gain limit
* The diode holds the gain near 6 at the trip. Its current is capped by
* three ibias units (5.6 uA), so while the ramp is below the hold the node
* goes to vdda instead of sitting on the diode, and the inverter behind it
* draws no current.
XMLN second second limit vss sg13_hv_nmos w=0.6u l=1.5u ng=1
XMLS1 limit ibias vss vss sg13_hv_nmos w=2u l=2u ng=1
XMLS2 limit ibias vss vss sg13_hv_nmos w=2u l=2u ng=1
XMLS3 limit ibias vss vss sg13_hv_nmos w=2u l=2u ng=1

* inverter
* A strong NMOS and a weak PMOS put the threshold near 0.85 V, inside the
* range where XMLN conducts less than the cap.
XMI1 third second vss vss sg13_hv_nmos w=1.2u l=0.45u ng=1
XMI2 third second vdda vdda sg13_hv_pmos w=0.3u l=1u ng=1

* output inverter, restores the sense (out high while inn is below inp)
XMO1 out third vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
XMO2 out third vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1

.ends comparator
