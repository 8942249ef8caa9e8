.subckt wica_decap top vss
* damping, about 10 ohm for a 10 pF unit
XR1 top plate vss rsil w=4u l=5u
* MOS capacitors in inversion, 2 um channels to keep their own resistance low
XM1 vss plate vss vss sg13_lv_nmos w=104u l=2u ng=8 as=23.66p ad=19.76p ps=133.64u pd=107.04u
XM2 vss plate vss vss sg13_lv_nmos w=104u l=2u ng=8 as=23.66p ad=19.76p ps=133.64u pd=107.04u
XM3 vss plate vss vss sg13_lv_nmos w=104u l=2u ng=8 as=23.66p ad=19.76p ps=133.64u pd=107.04u
XM4 vss plate vss vss sg13_lv_nmos w=104u l=2u ng=8 as=23.66p ad=19.76p ps=133.64u pd=107.04u
.ends wica_decap
