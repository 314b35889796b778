.param iref=1u
.param gain=1 bit0=0 bit1=0
.func input(level) {vref + (level - vref) / gain}

* SUPPLIES AND REFERENCES
Vdd vdd 0 {vdd}
Vss vss 0 0
Vref vref 0 {vref}
Iref vdd iref {iref}

* INPUT THROUGH 10 KOHM, 1 NS EDGES
* VOUT from 1.35 to 2.55 V at 2 us, back at 22 us, to 2.00 V at 42 us and 2.01 V at 62 us.
Vsig sig 0 pwl(0 {input(1.35)} 2u {input(1.35)} 2.001u {input(2.55)}
+ 22u {input(2.55)} 22.001u {input(1.35)} 42u {input(1.35)} 42.001u {input(2.0)}
+ 62u {input(2.0)} 62.001u {input(2.01)})
Rsig sig vin 10k

* GAIN BITS THROUGH 1 KOHM
Vg0 g0s 0 {vdd * bit0}
Vg0b g0bs 0 {vdd * (1 - bit0)}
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
save v(vout)
foreach code 0 1 2 3
  let g = 2 ^ $code
  let b0 = $code % 2
  let b1 = floor($code / 2)
  alterparam gain = $&g
  alterparam bit0 = $&b0
  alterparam bit1 = $&b1
  reset
  tran 10n 72u 0 10n
  wrdata step_g{$&g} v(vout)
  destroy all
end
.endc
.end
