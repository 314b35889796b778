* artpga_bias
.subckt artpga_bias vss iref vbn
* reference diode
XMref iref iref vss vss sg13_hv_nmos w=8u l=4u ng=4 ; four 2u/4u unit fingers at 0.25 uA each, L for ratio over 0.3 to 2.6 V

* gate line filter
XRfilt iref vbn vss rhigh w=1u l=80u b=0 ; about 118 kOhm at tt, isolates the gate line from the IREF pin
XCfilt vbn vss cap_cmim w=20u l=20u ; 0.6 pF, with Rfilt a pole near 2.2 MHz against tail-drain kickback
.ends artpga_bias
