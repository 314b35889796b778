.param iref=1u
.param polarity=0
* Fit and comparison at one output level, VOUT = 2.0 V
.param vlevel=2.0
.param gain=1
.param bit0=0
.param bit1=0

* SUPPLIES AND REFERENCES
Vdd vdd 0 {vdd}
Vss vss 0 0
Vref vref 0 {vref}
Iref vdd iref {iref}

* INPUT THROUGH 10 KOHM
Vsig sig 0 dc {vref + (vlevel - vref) / gain} ac 1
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

.control
* The open loop is taken from behind the OTA's input pole, which lies outside the loop.
save v(vout) v(vin) v(xdut.tap) v(xdut.xcore.xota.filtered)
foreach code 0 1 2 3
  let g = 2 ^ $code
  let b0 = $code % 2
  let b1 = floor($code / 2)
  alterparam gain = $&g
  alterparam bit0 = $&b0
  alterparam bit1 = $&b1
  reset
  ac dec 40 0.1 1g
  let open_loop = v(vout) / (v(xdut.xcore.xota.filtered) - v(xdut.tap))
  let feedback = v(xdut.tap) / v(vout)
  let closed_loop = v(vout) / v(vin)
  wrdata open_loop_g{$&g} open_loop
  wrdata feedback_g{$&g} feedback
  wrdata closed_loop_g{$&g} closed_loop
  destroy all
end

* TRANSISTORS' GAIN-8 BANDWIDTH
* VIN is taken at the pin, as the model's.
alterparam gain = 8
alterparam bit0 = 1
alterparam bit1 = 1
reset
ac dec 40 10 100meg
let closed_db = db(v(vout) / v(vin))
let gain_low = -1000
let bandwidth = -1
meas ac gain_low find closed_db at=10
let corner_db = gain_low - 3
meas ac bandwidth when closed_db=$&corner_db fall=1
let bw_khz = bandwidth / 1e3
echo "transistor_bw_g8_khz = $&bw_khz"
.endc
.end
