.subckt wica_decap top vss
* damping, about 10 ohm for a 10 pF unit
XR1 top plate vss rsil w=4u l=5u
* MOS capacitor in inversion, 2 um channels to keep its own resistance low, 832 um2 for 10 pF
XM1 vss plate vss vss sg13_lv_nmos w=416u l=2u ng=32 as=82.94p ad=79.04p ps=454.8u pd=428.2u
.ends wica_decap
