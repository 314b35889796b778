.param iref=1u
.param gain=2 bit0=1 bit1=0 vlevel=2.0
* From 1 us for 1 us G0 and G0B are both at short0 (1 turns on both NMOS halves of the
* first level, 0 both PMOS halves), which shorts the tap's ladder node to its
* neighbour through the tree; then the code again.
.param short0=1 tshort=1u tlong=1u tedge=20n
.func input(level) {vref + (level - vref) / gain}

* SUPPLIES AND REFERENCES
Vdd vdd 0 {vdd}
Vss vss 0 0
Vref vref 0 {vref}
Iref vdd iref {iref}

* INPUT THROUGH 10 KOHM
Vsig sig 0 {input(vlevel)}
Rsig sig vin 10k

* GAIN BITS THROUGH 1 KOHM
Vg0 g0s 0 pwl(0 {vdd * bit0} {tshort} {vdd * bit0} {tshort + tedge} {vdd * short0}
+ {tshort + tlong} {vdd * short0} {tshort + tlong + tedge} {vdd * bit0})
Vg0b g0bs 0 pwl(0 {vdd * (1 - bit0)} {tshort} {vdd * (1 - bit0)} {tshort + tedge} {vdd * short0}
+ {tshort + tlong} {vdd * short0} {tshort + tlong + tedge} {vdd * (1 - bit0)})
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
save v(xdut.tap) v(xdut.fb) v(xdut.xcore.xladder.t4) v(xdut.xcore.xladder.t2) v(xdut.xcore.xladder.t1)

* Gain 2 with both halves at two output levels, for the halves' strength against the
* node voltage, then gains 4 and 8 for the recovery of t2 and t1.
set names = ( n2_20 n2_26 p2_20 p2_15 n4_20 n8_20 )
set halves = ( 1 1 0 0 1 1 )
set levels = ( 2.0 2.6 2.0 1.5 2.0 2.0 )
set codes = ( 1 1 1 1 2 3 )
foreach run 1 2 3 4 5 6
  set code = $codes[$run]
  let g = 2 ^ $code
  let b0 = $code % 2
  let b1 = floor($code / 2)
  alterparam gain = $&g
  alterparam bit0 = $&b0
  alterparam bit1 = $&b1
  alterparam vlevel = $levels[$run]
  alterparam short0 = $halves[$run]
  reset
  tran 2n 4u 0 2n
  set name = $names[$run]
  wrdata ladder_$name v(xdut.tap) v(xdut.fb) v(xdut.xcore.xladder.t4) v(xdut.xcore.xladder.t2) v(xdut.xcore.xladder.t1)
  destroy all
end
.endc
.end
