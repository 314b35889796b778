* artpga_ota
.subckt artpga_ota vdd vss vbn inp inn out chop chopb

* INPUT PAIR
XM1 mirror inn tail vss sg13_hv_nmos w=20u l=2u ng=2 ; 40 um2 for offset and flicker, weak inversion for gm
XM2 first inp tail vss sg13_hv_nmos w=20u l=2u ng=2 ; 40 um2 for offset and flicker, weak inversion for gm

* MIRROR LOAD
XM3 mirror mirror vdd vdd sg13_hv_pmos w=16u l=1.2u ng=2 ; 19 um2 for about 3 mV input-referred, W/L 13 for gm2 and headroom, two fingers for the common-centroid row
XM4 first mirror vdd vdd sg13_hv_pmos w=16u l=1.2u ng=2 ; matches XM3

* TAIL
XM5 tail vbn vss vss sg13_hv_nmos w=16u l=4u ng=8 ; 8 units, 2 uA

* SECOND STAGE
XM6 out first vdd vdd sg13_hv_pmos w=80u l=1.2u ng=5 ; 5 uA at the current density of XM3 for no systematic offset
XM7 out vbn vss vss sg13_hv_nmos w=40u l=4u ng=20 ; 20 units, 5 uA

* COMPENSATION
* Rz sits 5% above 1/gm2 at tt. Raising it toward output-pole cancellation buys phase
* margin but flattens the roll-off above crossover and costs input-to-output feedthrough.
XRz first zero vss rppd w=1u l=45u ; 11.6 kOhm
XCc zero out cap_cmim w=39u l=39u ; 2.3 pF, unity gain near 1.55 MHz with gm1
.ends artpga_ota
