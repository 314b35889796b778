artpga supply current with the output at 2.6 V

.param iref=1u
.param polarity=0

* SUPPLIES AND REFERENCES
Vdd vdd 0 {vdd}
Vss vss 0 0
Vref vref 0 {vref}
Iref vdd iref {iref}

* INPUT THROUGH 10 KOHM
* Gain 1 with the input at the top of its range puts 2.6 V on the ladder.
Vsig sig 0 pwl(0 {vref} 5u {vref} 5.1u {vref + 1.3})
Rsig sig vin 10k

* GAIN BITS THROUGH 1 KOHM, CODE 00
Vg0 g0s 0 0
Vg0b g0bs 0 {vdd}
Vg1 g1s 0 0
Vg1b g1bs 0 {vdd}
Rg0 g0s g0 1k
Rg0b g0bs g0b 1k
Rg1 g1s g1 1k
Rg1b g1bs g1b 1k

* CHOP PINS THROUGH 1 KOHM
* polarity 0 holds CHOP low and CHOPB high, polarity 1 the reverse
Vchop chops 0 {polarity * vdd}
Vchopb chopbs 0 {(1 - polarity) * vdd}
Rchop chops chop 1k
Rchopb chopbs chopb 1k

* DEVICE AND ADC LOAD
.include spice/artpga.spice
Xdut vdd vss iref vref vin g0 g0b g1 g1b chop chopb vout artpga
Cadc vout vss 2p

.options method=gear reltol=1e-4
.tran 20n 60u

.control
save v(vout) vdd#branch vref#branch
run
meas tran supply_current avg i(vdd) from=40u to=60u
meas tran reference_current avg i(vref) from=40u to=60u
meas tran output_level avg v(vout) from=40u to=60u
let idd = -supply_current * 1e6
let ivref = reference_current * 1e6
echo "idd_ua = $&idd"
echo "vref_current_ua = $&ivref"
echo "vout_v = $&output_level"
.endc
.end
