* artpga

* CORE
* The two feedback joints are ports, so that the loop benches break them here.
.subckt artpga_core vdd vss iref vref vin g0 g0b g1 g1b chop chopb vout tap inn fb fbinn
Xbias vss iref vbn artpga_bias
Xota vdd vss vbn vin inn vout chop chopb artpga_ota
Xbuffer vdd vss vbn vout fbinn fb chop chopb artpga_buffer
Xladder vdd vss fb vref g0 g0b g1 g1b tap artpga_ladder

* WIRE LOAD ESTIMATES
* Plain capacitors stand in for the routing between blocks until the top is drawn.
Cw_vbn vbn vss 20f
Cw_vout vout vss 15f
Cw_fb fb vss 10f
Cw_tap tap vss 10f
Cw_vin vin vss 10f
.ends artpga_core

* TOP
.subckt artpga vdd vss iref vref vin g0 g0b g1 g1b chop chopb vout
Xcore vdd vss iref vref vin g0 g0b g1 g1b chop chopb vout tap tap fb fb artpga_core
.ends artpga
