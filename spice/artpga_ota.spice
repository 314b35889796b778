* artpga_ota
.subckt artpga_ota vdd vss vbn inp inn out chop chopb

* INPUT POLE
* The pole sits in front of the chopper on INP only, so the loop through INN never sees it.
XRin inp filtered vss rppd w=1u l=77u b=0 ; 20 kOhm, 18 nV/rtHz, pole near 5 MHz with XCin
XCin filtered vss cap_cmim w=32.6u l=32.6u ; 1.6 pF, takes 11 dB off the feedthrough at ten times the crossover

* INPUT CHOPPER
* CHOP low and CHOPB high is polarity A, where XM1 takes INN and XM2 takes INP.
XNinn1 inn chopb gate1 vss sg13_hv_nmos w=1u l=0.45u ng=1 ; polarity A, ladder gate size
XPinn1 inn chop gate1 vdd sg13_hv_pmos w=3u l=0.45u ng=1 ; polarity A, carries the input alone above 1.8 V
XNinp2 filtered chopb gate2 vss sg13_hv_nmos w=1u l=0.45u ng=1 ; polarity A, ladder gate size
XPinp2 filtered chop gate2 vdd sg13_hv_pmos w=3u l=0.45u ng=1 ; polarity A, carries the input alone above 1.8 V
XNinp1 filtered chop gate1 vss sg13_hv_nmos w=1u l=0.45u ng=1 ; polarity B, ladder gate size
XPinp1 filtered chopb gate1 vdd sg13_hv_pmos w=3u l=0.45u ng=1 ; polarity B, carries the input alone above 1.8 V
XNinn2 inn chop gate2 vss sg13_hv_nmos w=1u l=0.45u ng=1 ; polarity B, ladder gate size
XPinn2 inn chopb gate2 vdd sg13_hv_pmos w=3u l=0.45u ng=1 ; polarity B, carries the input alone above 1.8 V

* INPUT PAIR
XM1 d1 gate1 tail vss sg13_hv_nmos w=20u l=2u ng=2 ; 40 um2 for offset and flicker, weak inversion for gm
XM2 d2 gate2 tail vss sg13_hv_nmos w=20u l=2u ng=2 ; 40 um2 for offset and flicker, weak inversion for gm

* MIRROR LOAD
XM3 d1 mirror vdd vdd sg13_hv_pmos w=16u l=1.2u ng=2 ; 19 um2 for about 3 mV input-referred, W/L 13 for gm2 and headroom, two fingers for the common-centroid row
XM4 d2 mirror vdd vdd sg13_hv_pmos w=16u l=1.2u ng=2 ; matches XM3

* MIRROR DIODE SELECT
* The gates sit where the mirror line meets a drain at VDD - VSG, so the PMOS half conducts.
XNdiode1 d1 chopb mirror vss sg13_hv_nmos w=1u l=0.45u ng=1 ; polarity A, XM3 is the diode
XPdiode1 d1 chop mirror vdd sg13_hv_pmos w=3u l=0.45u ng=1 ; polarity A, XM3 is the diode
XNdiode2 d2 chop mirror vss sg13_hv_nmos w=1u l=0.45u ng=1 ; polarity B, XM4 is the diode
XPdiode2 d2 chopb mirror vdd sg13_hv_pmos w=3u l=0.45u ng=1 ; polarity B, XM4 is the diode

* OUTPUT SELECT
XNout2 d2 chopb first vss sg13_hv_nmos w=1u l=0.45u ng=1 ; polarity A, pole with the drain capacitance far above the crossover
XPout2 d2 chop first vdd sg13_hv_pmos w=3u l=0.45u ng=1 ; polarity A, pole with the drain capacitance far above the crossover
XNout1 d1 chop first vss sg13_hv_nmos w=1u l=0.45u ng=1 ; polarity B, pole with the drain capacitance far above the crossover
XPout1 d1 chopb first vdd sg13_hv_pmos w=3u l=0.45u ng=1 ; polarity B, pole with the drain capacitance far above the crossover

* DUMMIES
* The end fingers share the diffusion with the XM1 and XM3 drains, which LVS keeps.
XD1 d1 vss d1 vss sg13_hv_nmos w=10u l=2u ; pair row, left end
XD2 d1 vss d1 vss sg13_hv_nmos w=10u l=2u ; pair row, right end
XD3 d1 vdd d1 vdd sg13_hv_pmos w=8u l=1.2u ; load row, left end
XD4 d1 vdd d1 vdd sg13_hv_pmos w=8u l=1.2u ; load row, right end

* TAIL
XM5 tail vbn vss vss sg13_hv_nmos w=16u l=4u ng=8 ; 8 units, 2 uA

* SECOND STAGE
XM6 out first vdd vdd sg13_hv_pmos w=80u l=1.2u ng=5 ; 5 uA at the current density of XM3 for no systematic offset
XM7 out vbn vss vss sg13_hv_nmos w=40u l=4u ng=20 ; 20 units, 5 uA

* NULLING RESISTOR REPLICA
* XM8 copies VSG of XM6, so XM9 and the triode XMrz share source voltage and body bias.
XM8 replica replica vdd vdd sg13_hv_pmos w=8u l=1.2u ng=1 ; tenth of XM6 at its density
XM9 rzgate rzgate replica vdd sg13_hv_pmos w=8u l=1.2u ng=1 ; same density, sets VSG of XMrz
XM10 rzgate vbn vss vss sg13_hv_nmos w=4u l=4u ng=2 ; 2 units, 0.5 uA

* COMPENSATION
* XMrz conducts like XM9 scaled by its W/L, which follows gm2 over bias, process and
* temperature, so gm2 Rz stays near 1.3 and the zero stays in the left half-plane.
XMrz first rzgate zero vdd sg13_hv_pmos w=40u l=1.2u ng=4 ; triode, Rz near 1.3/gm2
XCc zero out cap_cmim w=39u l=39u ; 2.3 pF, unity gain near 1.55 MHz with gm1
.ends artpga_ota
