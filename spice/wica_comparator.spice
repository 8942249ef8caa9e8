.subckt wica_comparator inp inn clk outp outn vdd vss
* sa_n is the StrongARM output on the inp side and falls when inp > inn, while
* sa_p stays high and outp goes high.

* TAIL AND INPUT PAIR
* The small tail limits the pair current at high common mode, which keeps the
* pair's gm/I and so the offset near its 0.55 V value.
XM0 tail clk vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
* The pair is 2.5u wide and the tail 0.4u for the noise row. That is about
* 4.8 fF of gate load, within the 6 fF top-plate share. Each is two fingers
* for the common-centroid row, and every junction area is the drawn one.
XM1 di_n inp tail vss sg13_lv_nmos w=2.5u l=0.13u ng=2 as=0.475p ad=0.85p ps=3.26u pd=6.36u
XM2 di_p inn tail vss sg13_lv_nmos w=2.5u l=0.13u ng=2 as=0.475p ad=0.85p ps=3.26u pd=6.36u

* CROSS-COUPLED LATCH
* Long channels halve the threshold and length mismatch, which reaches the
* input almost unattenuated at 0.875 V common mode.
XM3 sa_n sa_p di_n vss sg13_lv_nmos w=2u l=0.26u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM4 sa_p sa_n di_p vss sg13_lv_nmos w=2u l=0.26u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM5 sa_n sa_p vdd vdd sg13_lv_pmos w=2u l=0.26u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM6 sa_p sa_n vdd vdd sg13_lv_pmos w=2u l=0.26u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* RESET
XM7 sa_n clk vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.114p ad=0.204p ps=0.98u pd=1.88u
XM8 sa_p clk vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.114p ad=0.204p ps=0.98u pd=1.88u
XM9 di_n clk vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.114p ad=0.204p ps=0.98u pd=1.88u
XM10 di_p clk vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.114p ad=0.204p ps=0.98u pd=1.88u

* OUTPUT BUFFERS
* The output latch must not load sa_p and sa_n directly. Its gate load depends
* on the state it holds, and that gave a hysteresis of more than 3.5 mV. The
* first inverters trip below the common-mode dip of the StrongARM outputs. The
* 0.7u PMOS charges sai sooner than a 0.3u one and lifts the losing sai by at
* most 0.17 V in that dip, well below the pull-down's threshold.
XI1n_p sai_n sa_n vdd vdd sg13_lv_pmos w=0.7u l=0.13u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u
XI1n_n sai_n sa_n vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
* sab drives one 0.5u pull-up only, so both devices are small.
XI2n_p sab_n sai_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XI2n_n sab_n sai_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XI1p_p sai_p sa_p vdd vdd sg13_lv_pmos w=0.7u l=0.13u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u
XI1p_n sai_p sa_p vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XI2p_p sab_p sai_p vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XI2p_n sab_p sai_p vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* OUTPUT LATCH
* Each output is pulled up by its own side's sab and pulled down by the other
* side's sai, so both outputs move one gate after the decision, where a NAND
* latch moved the second output two gates after it. The cross-coupled pair
* holds the state through reset and is overdriven by the pull-downs.
XM11 outp sab_n vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.11p ad=0.17p ps=0.94u pd=1.68u
XM12 outp outn vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.11p ad=0.17p ps=0.94u pd=1.68u
XM13 outn sai_n vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.088p ad=0.136p ps=0.84u pd=1.48u
XM14 outp outn vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.088p ad=0.136p ps=0.84u pd=1.48u
XM15 outn sab_p vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.11p ad=0.17p ps=0.94u pd=1.68u
XM16 outn outp vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.11p ad=0.17p ps=0.94u pd=1.68u
XM17 outp sai_p vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.088p ad=0.136p ps=0.84u pd=1.48u
XM18 outn outp vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.088p ad=0.136p ps=0.84u pd=1.48u
.ends
