artpga settling after a change of the chopper polarity at gain 8

.param iref=1u
.param polarity=0
.param tedge=20n

* SUPPLIES AND REFERENCES
Vdd vdd 0 {vdd}
Vss vss 0 0
Vref vref 0 {vref}
Iref vdd iref {iref}

* INPUT THROUGH 10 KOHM
* middle of the gain-8 range, VOUT near 1.95 V
Vsig sig 0 {vref + 1.3 / 16}
Rsig sig vin 10k

* GAIN BITS THROUGH 1 KOHM, CODE 11
Vg0 g0s 0 {vdd}
Vg0b g0bs 0 0
Vg1 g1s 0 {vdd}
Vg1b g1bs 0 0
Rg0 g0s g0 1k
Rg0b g0bs g0b 1k
Rg1 g1s g1 1k
Rg1b g1bs g1b 1k

* CHOP PINS THROUGH 1 KOHM
* Polarity A to B at 10 us and back at 40 us. The dc values set the static
* polarities of the operating points.
Vchop chops 0 dc 0 pwl(0 0 10u 0 {10u + tedge} {vdd} 40u {vdd} {40u + tedge} 0)
Vchopb chopbs 0 dc {vdd} pwl(0 {vdd} 10u {vdd} {10u + tedge} 0 40u 0 {40u + tedge} {vdd})
Rchop chops chop 1k
Rchopb chopbs chopb 1k

* DEVICE AND ADC LOAD
.include spice/artpga.spice
Xdut vdd vss iref vref vin g0 g0b g1 g1b chop chopb vout artpga
Cadc vout vss 2p

.options method=gear reltol=1e-4

.control
save v(vout) v(vdd)
set settle_worst = -1

* FINAL LEVELS
* Each polarity's final level is its DC operating point.
op
let level = v(vout)
set final_a = "$&level"
let supply = v(vdd)
alter vchop dc = $&supply
alter vchopb dc = 0
op
let level = v(vout)
set final_b = "$&level"
echo "vout_final_a_v = $final_a"
echo "vout_final_b_v = $final_b"

* TWO CHANGES
* The window is forced outside the band before the change and inside after its
* end, so the last crossing always exists. A window that ends outside the band
* never settled and reads 1000 us. The forced crossing can fall up to one time step
* before the change, so a negative time reads 0.
tran 10n 71u 0 10n
set change_names = ( ab ba )
foreach change 1 2
  let t0 = 10u
  let final = $final_b
  if $change = 2
    let t0 = 40u
    let final = $final_a
  end
  set name = $change_names[$change]
  let t1 = t0 + 30u
  let outside = abs(v(vout) - final) - 1.3e-3
  let forced = outside * (time ge t0) * (time le t1) + (time lt t0) - (time gt t1)
  let from_time = t0 - 1u
  let to_time = t1 + 1u
  let last_out = 1
  let end_out = 1
  meas tran last_out when forced=0 cross=last from=$&from_time to=$&to_time
  meas tran end_out find outside at=$&t1
  let settle = (last_out - t0) * 1e6
  if end_out > 0
    let settle = 1000
  end
  if settle < 0
    let settle = 0
  end
  echo "settle_{$name}_us = $&settle"
  if settle > $settle_worst
    set settle_worst = "$&settle"
  end
end

echo "settle_us = $settle_worst"
.endc
.end
