* cerslope track-and-hold
.subckt th vin hold sample_h sample_hb charge_h vstart vdda vss

* hold-side switch
* Both halves at minimum L and small W keep the channel charge small. At
* 0.3 V only the NMOS conducts, and its charge lowers the held input by
* about 1.5 mV at the fast corner, which the comparator's pedestal must
* cover.
XMN middle sample_h hold vss sg13_hv_nmos w=1u l=0.45u ng=1
* PMOS twice the NMOS width to balance the resistance and charge of the pair
XMP middle sample_hb hold vdda sg13_hv_pmos w=2u l=0.45u ng=1

* input-side switch
* The same sizes as the hold side, but on charge rather than sample, so it
* opens at the charge edge, three cycles after the hold instant. The middle
* node then still sits on vin when the hold-side switch opens, and most of
* that switch's channel charge goes back to the source. On the sample
* phases the middle node floated at the hold instant, and the held 0.3 V
* fell by 2.3 mV at the fast corner instead of 1.5 mV.
XMNI vin input_gate middle vss sg13_hv_nmos w=1u l=0.45u ng=1
XMPI vin charge_h middle vdda sg13_hv_pmos w=2u l=0.45u ng=1
* inverter for the NMOS gate, small because it drives one small gate
XMNG input_gate charge_h vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
XMPG input_gate charge_h vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1

* middle node shunt
* Holds the middle node at vstart while charge is high, so whatever vin does
* the hold-side switch has the held value against 0.3 V and both halves
* firmly off. 1/0.45 keeps the node within 2 mV of vstart at the fast corner
* with vin 0.3 V beyond a rail.
* The shunt closes while the input-side PMOS is still opening, so for about
* half a nanosecond at the charge edge vin reaches vstart. With vin at vdda
* this lifts vstart by up to 0.27 V at the fast corner, after the reset
* switch has opened, and moves the ramp start by less than 5 uV.
XMSH middle charge_h vstart vss sg13_hv_nmos w=1u l=0.45u ng=1

* hold capacitor, 2 pF in four units
* 18.2 um squares give 497 fF of area and 3 fF of perimeter each
XC1 hold vss cap_cmim w=18.2u l=18.2u
XC2 hold vss cap_cmim w=18.2u l=18.2u
XC3 hold vss cap_cmim w=18.2u l=18.2u
XC4 hold vss cap_cmim w=18.2u l=18.2u

.ends th
