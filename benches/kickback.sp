artpga kickback of the ADC sampling capacitor, VOUT at 2.6 V, gains 1 and 8

.param iref=1u
.param polarity=0
.param gain=1 bit0=0 bit1=0
.param tconnect=5u

* SUPPLIES AND REFERENCES
Vdd vdd 0 {vdd}
Vss vss 0 0
Vref vref 0 {vref}
Iref vdd iref {iref}

* INPUT THROUGH 10 KOHM
* The input sits at the top of the range, so VOUT rests at 2.6 V.
Vsig sig 0 {vref + 1.3 / gain}
Rsig sig vin 10k

* GAIN BITS THROUGH 1 KOHM
Vg0 g0s 0 {bit0 * vdd}
Vg0b g0bs 0 {(1 - bit0) * vdd}
Vg1 g1s 0 {bit1 * vdd}
Vg1b g1bs 0 {(1 - bit1) * vdd}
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

* DEVICE
* Between acquisitions VOUT carries only the top's wiring.
.include spice/artpga.spice
Xdut vdd vss iref vref vin g0 g0b g1 g1b chop chopb vout artpga

* ADC SAMPLING CAPACITOR
* The capacitor is held at VSS, released 10 ns before tconnect, then joined to VOUT
* through the 1 kOhm switch for the rest of the run.
Vhold hold 0 pwl(0 1 {tconnect - 10n} 1 {tconnect - 9n} 0)
Vacquire acquire 0 pwl(0 0 {tconnect} 0 {tconnect + 1n} 1)
Shold sample vss hold 0 adc_switch
Sacquire vout sample acquire 0 adc_switch
Csample sample vss 2p
.model adc_switch sw vt=0.5 vh=0 ron=1k roff=1e12

.options method=gear reltol=1e-4

.control
save v(vout)
set kickback_worst = -1

foreach code 0 3
  let gain = 2 ^ $code
  let b0 = $code % 2
  let b1 = floor($code / 2)
  alterparam gain = $&gain
  alterparam bit0 = $&b0
  alterparam bit1 = $&b1
  reset
  tran 10n 36u 0 10n

  * Times repeat tconnect of the netlist. The level before the connection is the final level, since the capacitor takes no DC.
  * The window is forced outside the band before the connection and inside after
  * 35 us, so the last crossing always exists. A run that ends outside the band reads
  * 1000 us.
  let final = -1
  meas tran final find v(vout) at=4.9u
  let outside = abs(v(vout) - final) - 1.3e-3
  let forced = outside * (time ge 5u) * (time le 35u) + (time lt 5u) - (time gt 35u)
  let last_out = 1
  let end_out = 1
  let bottom = -1
  meas tran last_out when forced=0 cross=last from=4u to=36u
  meas tran end_out find outside at=35u
  meas tran bottom min v(vout) from=5u to=35u
  let kickback = (last_out - 5u) * 1e6
  if end_out > 0
    let kickback = 1000
  end
  if kickback < 0
    let kickback = 0
  end
  let dip = 1000 * (final - bottom)
  echo "vout_g{$&gain}_v = $&final"
  echo "dip_g{$&gain}_mv = $&dip"
  echo "kickback_g{$&gain}_us = $&kickback"
  if kickback > $kickback_worst
    set kickback_worst = "$&kickback"
  end
  destroy all
end

echo "kickback_us = $kickback_worst"
.endc
.end
