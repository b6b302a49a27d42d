* cerslope ramp array and reset switch
.subckt ramp_reset vramp vstart reset_h vss

* reset switch
* 2/0.45 settles 1.75 V to 0.1 LSB of vstart in about 70 ns, and its channel
* charge moves the ramp start by about 0.1 LSB.
XMR vramp reset_h vstart vss sg13_hv_nmos w=2u l=0.45u ng=1

* ramp array, 16 units
* 20.00 um squares give 603 fF each. With the junctions of both switches,
* the comparator input and 20 fF of wiring, vramp carries 9.8 pF, which
* makes the typical ramp 2 % fast.
XC1  vramp vss cap_cmim w=20.00u l=20.00u
XC2  vramp vss cap_cmim w=20.00u l=20.00u
XC3  vramp vss cap_cmim w=20.00u l=20.00u
XC4  vramp vss cap_cmim w=20.00u l=20.00u
XC5  vramp vss cap_cmim w=20.00u l=20.00u
XC6  vramp vss cap_cmim w=20.00u l=20.00u
XC7  vramp vss cap_cmim w=20.00u l=20.00u
XC8  vramp vss cap_cmim w=20.00u l=20.00u
XC9  vramp vss cap_cmim w=20.00u l=20.00u
XC10 vramp vss cap_cmim w=20.00u l=20.00u
XC11 vramp vss cap_cmim w=20.00u l=20.00u
XC12 vramp vss cap_cmim w=20.00u l=20.00u
XC13 vramp vss cap_cmim w=20.00u l=20.00u
XC14 vramp vss cap_cmim w=20.00u l=20.00u
XC15 vramp vss cap_cmim w=20.00u l=20.00u
XC16 vramp vss cap_cmim w=20.00u l=20.00u

.ends ramp_reset
