artpga_bias block testbench
.param iref = 1u

* SUPPLIES AND BIAS
.include spice/artpga_bias.spice
Vvdd vdd 0 {vdd}
Vref vref 0 {vref}
Iref vdd iref {iref}
Xdut 0 iref vbn artpga_bias

* LOAD ON VBN
* The tail and sink devices of the OTA and of the buffer, at their sizes. The OTA's tail
* copy sits at 0.35 V of drain, below its tail node at ss_cold with VIN at VREF (XM5 keeps
* 362 mV above VDSAT there, operating_point). The other drains sit on VREF.
Vtail tail 0 0.35
XMota_tail tail vbn 0 0 sg13_hv_nmos w=16u l=4u ng=8
XMota_sink vref vbn 0 0 sg13_hv_nmos w=40u l=4u ng=20
XMbuffer_tail vref vbn 0 0 sg13_hv_nmos w=16u l=4u ng=8
XMbuffer_sink vref vbn 0 0 sg13_hv_nmos w=40u l=4u ng=20
Cwire vbn 0 20f ; routing estimate of the core

.control
save v(vbn) i(Vtail)
op
let vbn_v = v(vbn)
let tail_ua = -i(Vtail) * 1e6
echo "vbn_v = $&vbn_v"
echo "tail_ua = $&tail_ua"
.endc

.end
