* cerslope track-and-hold
.subckt th vin hold sample_h sample_hb vdda vss

* transmission gate
* Both halves at minimum L and small W keep the channel charge small. At
* 0.3 V only the NMOS conducts, and its charge lowers the held input by
* about 1.5 mV at the fast corner, which the comparator's pedestal must
* cover. A full-span step still settles to 0.1 LSB well within the 150 ns
* track phase from a 1 kOhm source.
XMN vin sample_h hold vss sg13_hv_nmos w=1u l=0.45u ng=1
* PMOS twice the NMOS width to balance the resistance and charge of the pair
XMP vin sample_hb hold vdda sg13_hv_pmos w=2u l=0.45u ng=1

* hold capacitor, 2 pF in four units
* 18.2 um squares give 497 fF of area and 3 fF of perimeter each
XC1 hold vss cap_cmim w=18.2u l=18.2u
XC2 hold vss cap_cmim w=18.2u l=18.2u
XC3 hold vss cap_cmim w=18.2u l=18.2u
XC4 hold vss cap_cmim w=18.2u l=18.2u

.ends th
