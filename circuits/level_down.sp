* cerslope level shifter, 3.3 V to 1.2 V
.subckt level_down in out vddd vss

* hv input inverter on vddd
* The gates take the full 3.3 V swing. The PMOS sees only vddd of gate
* drive, 1.08 V at the slow corner, so it is four times the NMOS width.
XMN1 inb in vss vss sg13_hv_nmos w=1u l=0.45u ng=1
XMP1 inb in vddd vddd sg13_hv_pmos w=4u l=0.4u ng=1

* output inverter, sized for a kit buffer input and wiring
XMN2 out inb vss vss sg13_hv_nmos w=1u l=0.45u ng=1
XMP2 out inb vddd vddd sg13_hv_pmos w=3u l=0.4u ng=1

.ends level_down
