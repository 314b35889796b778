* artpga_buffer
.subckt artpga_buffer vdd vss vbn inp inn out chop chopb

* INPUT PAIR
XM1 d1 inn tail vss sg13_hv_nmos w=24u l=1.5u ng=2 ; weak inversion at 1 uA for gm1, 36 um2 a side for offset
XM2 d2 inp tail vss sg13_hv_nmos w=24u l=1.5u ng=2 ; matches XM1

* MIRROR LOAD
XM3 d1 d1 vdd vdd sg13_hv_pmos w=8u l=0.5u ng=2 ; fifth of XM6 at its L, so d2 rests where XM6 carries 5 uA, short L for the mirror pole, two fingers for the common-centroid row
XM4 d2 d1 vdd vdd sg13_hv_pmos w=8u l=0.5u ng=2 ; matches XM3

* TAIL
XM5 tail vbn vss vss sg13_hv_nmos w=16u l=4u ng=8 ; 8 units, 2 uA

* OUTPUT STAGE
XM6 out d2 vdd vdd sg13_hv_pmos w=40u l=0.5u ng=5 ; 5 uA plus the ladder current at the density of XM3, short L for gm2 over gate capacitance
XM7 out vbn vss vss sg13_hv_nmos w=40u l=4u ng=20 ; 20 units, 5 uA, gm2 for the drawn ladder's load on FB

* COMPENSATION
XRz d2 mid vss rppd w=0.5u l=80u b=0 ; 41 kOhm, about three times 1/gm2, puts a left-half-plane zero near the output pole
XCc mid out cap_cmim w=13.9u l=13.9u ; 0.29 pF, about 14 MHz with gm1, enough for the zero at ss with bcs passives and 85 C
.ends artpga_buffer
