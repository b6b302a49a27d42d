* cerslope level shifter, 1.2 V to 3.3 V
.subckt level_up in out out_b vdda vddd vss

* input inverter on vddd
* hv devices at minimum length, the PMOS three times wider for its weak
* 1.08 V gate drive at the slow corner
XMN0 inb in vss vss sg13_hv_nmos w=1u l=0.45u ng=1
XMP0 inb in vddd vddd sg13_hv_pmos w=3u l=0.4u ng=1

* cross-coupled latch
* The pull-downs have only vddd on their gates and must overpower a fully
* on PMOS with 3.0 V of gate drive, so they are about seven times wider.
XMN1 nodeb in vss vss sg13_hv_nmos w=4u l=0.45u ng=2
XMN2 node inb vss vss sg13_hv_nmos w=4u l=0.45u ng=2
XMP1 nodeb node vdda vdda sg13_hv_pmos w=0.6u l=0.4u ng=1
XMP2 node nodeb vdda vdda sg13_hv_pmos w=0.6u l=0.4u ng=1

* output inverters
* sized for 50 fF of gates and wiring on each output
XMN3 out nodeb vss vss sg13_hv_nmos w=2u l=0.45u ng=1
XMP3 out nodeb vdda vdda sg13_hv_pmos w=4u l=0.4u ng=1
XMN4 out_b node vss vss sg13_hv_nmos w=2u l=0.45u ng=1
XMP4 out_b node vdda vdda sg13_hv_pmos w=4u l=0.4u ng=1

.ends level_up
