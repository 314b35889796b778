* artpga_ladder
.subckt artpga_ladder vdd vss top foot g0 g0b g1 g1b tap

* RESISTOR UNITS
* Every unit is four equal straight bars in series, each its own instance so that it draws
* its own mismatch. A unit holds about 600 um2 of rhigh for the gain-8 ratio spread.
* The drawn array adds a dummy bar at each end with both heads on VSS, which LVS drops
* as a shorted device, so the dummies are not repeated here.
XR1a foot u1a vss rhigh w=2.3u l=66.2u b=0 ; unit 1, 150 um2 a bar for matching
XR1b u1a u1b vss rhigh w=2.3u l=66.2u b=0 ; unit 1, 150 um2 a bar for matching
XR1c u1b u1c vss rhigh w=2.3u l=66.2u b=0 ; unit 1, 150 um2 a bar for matching
XR1d u1c t1 vss rhigh w=2.3u l=66.2u b=0 ; unit 1, 150 um2 a bar for matching

XR2a t1 u2a vss rhigh w=2.3u l=66.2u b=0 ; unit 2, 150 um2 a bar for matching
XR2b u2a u2b vss rhigh w=2.3u l=66.2u b=0 ; unit 2, 150 um2 a bar for matching
XR2c u2b u2c vss rhigh w=2.3u l=66.2u b=0 ; unit 2, 150 um2 a bar for matching
XR2d u2c t2 vss rhigh w=2.3u l=66.2u b=0 ; unit 2, 150 um2 a bar for matching

XR3a t2 u3a vss rhigh w=2.3u l=66.2u b=0 ; unit 3, 150 um2 a bar for matching
XR3b u3a u3b vss rhigh w=2.3u l=66.2u b=0 ; unit 3, 150 um2 a bar for matching
XR3c u3b u3c vss rhigh w=2.3u l=66.2u b=0 ; unit 3, 150 um2 a bar for matching
XR3d u3c t3 vss rhigh w=2.3u l=66.2u b=0 ; unit 3, 150 um2 a bar for matching

XR4a t3 u4a vss rhigh w=2.3u l=66.2u b=0 ; unit 4, 150 um2 a bar for matching
XR4b u4a u4b vss rhigh w=2.3u l=66.2u b=0 ; unit 4, 150 um2 a bar for matching
XR4c u4b u4c vss rhigh w=2.3u l=66.2u b=0 ; unit 4, 150 um2 a bar for matching
XR4d u4c t4 vss rhigh w=2.3u l=66.2u b=0 ; unit 4, 150 um2 a bar for matching

XR5a t4 u5a vss rhigh w=2.3u l=66.2u b=0 ; unit 5, 150 um2 a bar for matching
XR5b u5a u5b vss rhigh w=2.3u l=66.2u b=0 ; unit 5, 150 um2 a bar for matching
XR5c u5b u5c vss rhigh w=2.3u l=66.2u b=0 ; unit 5, 150 um2 a bar for matching
XR5d u5c t5 vss rhigh w=2.3u l=66.2u b=0 ; unit 5, 150 um2 a bar for matching

XR6a t5 u6a vss rhigh w=2.3u l=66.2u b=0 ; unit 6, 150 um2 a bar for matching
XR6b u6a u6b vss rhigh w=2.3u l=66.2u b=0 ; unit 6, 150 um2 a bar for matching
XR6c u6b u6c vss rhigh w=2.3u l=66.2u b=0 ; unit 6, 150 um2 a bar for matching
XR6d u6c t6 vss rhigh w=2.3u l=66.2u b=0 ; unit 6, 150 um2 a bar for matching

XR7a t6 u7a vss rhigh w=2.3u l=66.2u b=0 ; unit 7, 150 um2 a bar for matching
XR7b u7a u7b vss rhigh w=2.3u l=66.2u b=0 ; unit 7, 150 um2 a bar for matching
XR7c u7b u7c vss rhigh w=2.3u l=66.2u b=0 ; unit 7, 150 um2 a bar for matching
XR7d u7c t7 vss rhigh w=2.3u l=66.2u b=0 ; unit 7, 150 um2 a bar for matching

XR8a t7 u8a vss rhigh w=2.3u l=66.2u b=0 ; unit 8, 150 um2 a bar for matching
XR8b u8a u8b vss rhigh w=2.3u l=66.2u b=0 ; unit 8, 150 um2 a bar for matching
XR8c u8b u8c vss rhigh w=2.3u l=66.2u b=0 ; unit 8, 150 um2 a bar for matching
XR8d u8c top vss rhigh w=2.3u l=66.2u b=0 ; unit 8, 150 um2 a bar for matching

* UNIT SHUNTS
* Every unit has its own MIM shunt, because a shunt across a whole section leaves the
* substrate capacitance of the rhigh bars inside it unswamped (about 70 fF a unit).
* The shunts grow towards the top so that each also carries the substrate current of the
* nodes below it: a shunt equals the one below plus k times the grounded load of node k,
* counted from the foot. About 0, 50 and 100 fF are allowed for the OTA input at t1, t2
* and t4, a compromise between the gains. The layout takes these sides from its own table
* (SHUNT_SIDES in layout/ladder.py), which must change with them.
XC1 t1 foot cap_cmim w=12.86u l=12.86u ; 250 fF, holds the taps against the OTA input
XC2 t2 t1 cap_cmim w=14.67u l=14.67u ; 325 fF, XC1 plus the load on t1
XC3 t3 t2 cap_cmim w=19.56u l=19.56u ; 577 fF, adds the load on t2 twice
XC4 t4 t3 cap_cmim w=22.98u l=22.98u ; 796 fF, adds the load on t3 three times
XC5 t5 t4 cap_cmim w=31.66u l=31.66u ; 1509 fF, adds the load on t4 and most of the OTA input
XC6 t6 t5 cap_cmim w=35.55u l=35.55u ; 1901 fF, graded for the nodes below
XC7 t7 t6 cap_cmim w=39.81u l=39.81u ; 2384 fF, graded for the nodes below
XC8 top t7 cap_cmim w=44.42u l=44.42u ; 2967 fF, graded for the nodes below

* FIRST LEVEL
XNtop top g0b pa vss sg13_hv_nmos w=1u l=0.45u ng=1 ; 1u is about 3 kOhm below 1.5 V, pole far above the loop
XPtop top g0 pa vdd sg13_hv_pmos w=3u l=0.45u ng=1 ; 3u carries the tap alone above 1.8 V at ss_cold
XNt4 t4 g0 pa vss sg13_hv_nmos w=1u l=0.45u ng=1 ; 1u is about 3 kOhm below 1.5 V, pole far above the loop
XPt4 t4 g0b pa vdd sg13_hv_pmos w=3u l=0.45u ng=1 ; 3u carries the tap alone above 1.8 V at ss_cold
XNt2 t2 g0b pb vss sg13_hv_nmos w=1u l=0.45u ng=1 ; 1u is about 3 kOhm below 1.5 V, pole far above the loop
XPt2 t2 g0 pb vdd sg13_hv_pmos w=3u l=0.45u ng=1 ; 3u carries the tap alone above 1.8 V at ss_cold
XNt1 t1 g0 pb vss sg13_hv_nmos w=1u l=0.45u ng=1 ; 1u is about 3 kOhm below 1.5 V, pole far above the loop
XPt1 t1 g0b pb vdd sg13_hv_pmos w=3u l=0.45u ng=1 ; 3u carries the tap alone above 1.8 V at ss_cold

* SECOND LEVEL
XNa pa g1b tap vss sg13_hv_nmos w=1u l=0.45u ng=1 ; 1u is about 3 kOhm below 1.5 V, pole far above the loop
XPa pa g1 tap vdd sg13_hv_pmos w=3u l=0.45u ng=1 ; 3u carries the tap alone above 1.8 V at ss_cold
XNb pb g1 tap vss sg13_hv_nmos w=1u l=0.45u ng=1 ; 1u is about 3 kOhm below 1.5 V, pole far above the loop
XPb pb g1b tap vdd sg13_hv_pmos w=3u l=0.45u ng=1 ; 3u carries the tap alone above 1.8 V at ss_cold
.ends artpga_ladder
