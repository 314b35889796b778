artpga small-signal step at each gain, VOUT from 2.00 to 2.01 V

.param iref=1u
.param polarity=0
.param gain=1
.param bit0=0
.param bit1=0
.param vlevel=2.0
.param vstep=0.01
.param tstep=2u

* SUPPLIES AND REFERENCES
Vdd vdd 0 {vdd}
Vss vss 0 0
Vref vref 0 {vref}
Iref vdd iref {iref}

* INPUT THROUGH 10 KOHM, 1 NS EDGE
Vsig sig 0 pwl(0 {vref + (vlevel - vref) / gain} {tstep} {vref + (vlevel - vref) / gain}
+ {tstep + 1n} {vref + (vlevel + vstep - vref) / gain})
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

* A 0.1% band of a 10 mV step is 10 uV, far below the default tolerance at 2 V.
.options method=gear reltol=1e-6 abstol=1e-12 vntol=1e-8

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
  tran 1n 16u 0 2n

  * LEVELS
  let before = -1
  let after = -1
  meas tran before find v(vout) at=1.9u
  meas tran after find v(vout) at=16u
  let height = after - before

  * RISE, OVERSHOOT, SETTLING
  let level10 = before + 0.1 * height
  let level90 = before + 0.9 * height
  let t10 = -1
  let t90 = -1
  let peak = -1
  let last_out = -1
  meas tran t10 when v(vout)=$&level10 rise=1 from=2u
  meas tran t90 when v(vout)=$&level90 rise=1 from=2u
  meas tran peak max v(vout) from=2u to=16u
  let outside = abs(v(vout) - after) - 1e-3 * abs(height)
  meas tran last_out when outside=0 cross=last from=2u
  let rise_ns = (t90 - t10) * 1e9
  let overshoot_pct = 100 * (peak - after) / height
  let settle_us = (last_out - 2u) * 1e6
  let step_gain = height / (0.01 / g)
  echo "step_gain_g{$&g} = $&step_gain"
  echo "step_rise_g{$&g}_ns = $&rise_ns"
  echo "step_overshoot_g{$&g}_pct = $&overshoot_pct"
  echo "step_settle_g{$&g}_us = $&settle_us"
  destroy all
end
.endc
.end
