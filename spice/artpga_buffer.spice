* artpga_buffer
.subckt artpga_buffer vdd vss vbn inp inn out chop chopb

* INPUT CHOPPER
* CHOP low: XM1 takes INN and XM2 takes INP. CHOP high swaps them.
XNin1 inn chopb gate1 vss sg13_hv_nmos w=1u l=0.45u ; ladder gate size, carries the low end of the output range
XPin1 inn chop gate1 vdd sg13_hv_pmos w=3u l=0.45u ; carries the high end, where the NMOS half is off at 3.0 V
XNin2 inp chopb gate2 vss sg13_hv_nmos w=1u l=0.45u ; matches XNin1
XPin2 inp chop gate2 vdd sg13_hv_pmos w=3u l=0.45u ; matches XPin1
XNswap1 inp chop gate1 vss sg13_hv_nmos w=1u l=0.45u ; matches XNin1
XPswap1 inp chopb gate1 vdd sg13_hv_pmos w=3u l=0.45u ; matches XPin1
XNswap2 inn chop gate2 vss sg13_hv_nmos w=1u l=0.45u ; matches XNin1
XPswap2 inn chopb gate2 vdd sg13_hv_pmos w=3u l=0.45u ; matches XPin1

* INPUT PAIR
XM1 d1 gate1 tail vss sg13_hv_nmos w=24u l=1.5u ng=2 ; weak inversion at 1 uA for gm1, 36 um2 a side for offset
XM2 d2 gate2 tail vss sg13_hv_nmos w=24u l=1.5u ng=2 ; matches XM1

* MIRROR LOAD
XM3 d1 mirror vdd vdd sg13_hv_pmos w=8u l=0.5u ng=2 ; fifth of XM6 at its L, so the output drain rests where XM6 carries 5 uA, short L for the mirror pole, two fingers for the common-centroid row
XM4 d2 mirror vdd vdd sg13_hv_pmos w=8u l=0.5u ng=2 ; matches XM3

* MIRROR SELECT
* The diode is closed through a switch that carries no DC current. Select switches are
* kept at least width. At the input gates' size they cost about 1 deg on the mirror and
* gain less than 1 deg on the output (buffer_loop).
XNdiode1 d1 chopb mirror vss sg13_hv_nmos w=0.3u l=0.45u ; least width, nearly off this close to VDD
XPdiode1 d1 chop mirror vdd sg13_hv_pmos w=0.6u l=0.45u ; 20 kOhm or less against 1/gm3, small for the mirror pole
XNdiode2 d2 chop mirror vss sg13_hv_nmos w=0.3u l=0.45u ; matches XNdiode1
XPdiode2 d2 chopb mirror vdd sg13_hv_pmos w=0.6u l=0.45u ; matches XPdiode1

* OUTPUT SELECT
XNout2 d2 chopb first vss sg13_hv_nmos w=0.3u l=0.45u ; least width, nearly off this close to VDD
XPout2 d2 chop first vdd sg13_hv_pmos w=0.6u l=0.45u ; 20 kOhm or less, pole with the drain capacitance far above the crossover
XNout1 d1 chop first vss sg13_hv_nmos w=0.3u l=0.45u ; matches XNout2
XPout1 d1 chopb first vdd sg13_hv_pmos w=0.6u l=0.45u ; matches XPout2

* DUMMIES
* The row's end fingers share the diffusion with the A drains (d1), so LVS keeps them.
* Here the kit gives each dummy full junctions of its own, more than the drawn row puts
* on d1, and the schematic reads polarity B a few degrees low.
XD1 d1 vss d1 vss sg13_hv_nmos w=12u l=1.5u ; pair row, left end
XD2 d1 vss d1 vss sg13_hv_nmos w=12u l=1.5u ; pair row, right end
XD3 d1 vdd d1 vdd sg13_hv_pmos w=4u l=0.5u ; load row, left end
XD4 d1 vdd d1 vdd sg13_hv_pmos w=4u l=0.5u ; load row, right end

* TAIL
XM5 tail vbn vss vss sg13_hv_nmos w=16u l=4u ng=8 ; 8 units, 2 uA

* OUTPUT STAGE
XM6 out first vdd vdd sg13_hv_pmos w=40u l=0.5u ng=5 ; 5 uA plus the ladder current at the density of XM3, short L for gm2 over gate capacitance
XM7 out vbn vss vss sg13_hv_nmos w=40u l=4u ng=20 ; 20 units, 5 uA, gm2 for the drawn ladder's load on FB

* COMPENSATION
* Rz is not trimmed for the output select gate, which sits at a current-source node.
* Keep capacitance off FIRST and the pair drains. Cold at 1.2 uA the crossover comes close
* to the pole of Rz with the gate of XM6, and 20 fF on FIRST with 10 fF on each drain
* cost about 5 deg there.
XRz first mid vss rppd w=0.5u l=80u b=0 ; 41 kOhm, about three times 1/gm2, puts a left-half-plane zero near the output pole
XCc mid out cap_cmim w=13.9u l=13.9u ; 0.29 pF, about 14 MHz with gm1, enough for the zero at ss with bcs passives and 85 C
.ends artpga_buffer
