.param iref=1u
.param gain=2 bit0=1 bit1=0
* G0 and G0B both high for 1 us from 1 us, which shorts the tap's ladder node to its
* neighbour through the tree, then the code again
.param tshort=1u tlong=1u tedge=20n
.func input(level) {vref + (level - vref) / gain}

* SUPPLIES AND REFERENCES
Vdd vdd 0 {vdd}
Vss vss 0 0
Vref vref 0 {vref}
Iref vdd iref {iref}

* INPUT THROUGH 10 KOHM, VOUT = 2.0 V
Vsig sig 0 {input(2.0)}
Rsig sig vin 10k

* GAIN BITS THROUGH 1 KOHM
Vg0 g0s 0 pwl(0 {vdd * bit0} {tshort} {vdd * bit0} {tshort + tedge} {vdd}
+ {tshort + tlong} {vdd} {tshort + tlong + tedge} {vdd * bit0})
Vg0b g0bs 0 pwl(0 {vdd * (1 - bit0)} {tshort} {vdd * (1 - bit0)} {tshort + tedge} {vdd}
+ {tshort + tlong} {vdd} {tshort + tlong + tedge} {vdd * (1 - bit0)})
Vg1 g1s 0 {vdd * bit1}
Vg1b g1bs 0 {vdd * (1 - bit1)}
Rg0 g0s g0 1k
Rg0b g0bs g0b 1k
Rg1 g1s g1 1k
Rg1b g1bs g1b 1k

* CHOP PINS THROUGH 1 KOHM, POLARITY A
Vchop chops 0 0
Vchopb chopbs 0 {vdd}
Rchop chops chop 1k
Rchopb chopbs chopb 1k

* DEVICE AND ADC LOAD
.include spice/artpga.spice
Xdut vdd vss iref vref vin g0 g0b g1 g1b chop chopb vout artpga
Cadc vout vss 2p

.control
save v(xdut.tap) v(xdut.fb)
foreach code 1 2 3
  let g = 2 ^ $code
  let b0 = $code % 2
  let b1 = floor($code / 2)
  alterparam gain = $&g
  alterparam bit0 = $&b0
  alterparam bit1 = $&b1
  reset
  tran 2n 6u 0 2n
  wrdata ladder_g{$&g} v(xdut.tap) v(xdut.fb)
  destroy all
end
.endc
.end
