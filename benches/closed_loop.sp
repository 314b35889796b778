artpga closed-loop response at gain 8, output at 1.3, 2.0 and 2.6 V

.param iref=1u
.param polarity=0
.param vtarget=2.0

* SUPPLIES AND REFERENCES
Vdd vdd 0 {vdd}
Vss vss 0 0
Vref vref 0 {vref}
Iref vdd iref {iref}

* INPUT THROUGH 10 KOHM
Vsig sig 0 dc {vref + (vtarget - vref) / 8} ac 1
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
* polarity 0 holds CHOP low and CHOPB high, polarity 1 the reverse
Vchop chops 0 {polarity * vdd}
Vchopb chopbs 0 {(1 - polarity) * vdd}
Rchop chops chop 1k
Rchopb chopbs chopb 1k

* DEVICE AND ADC LOAD
.include spice/artpga.spice
Xdut vdd vss iref vref vin g0 g0b g1 g1b chop chopb vout artpga
Cadc vout vss 2p

* A small-signal bench takes a larger shunt to ground on every node than the
* precision benches, because its operating points at some levels converge only
* with it. The 0.1 nS moved the buffer margin at tt by 0.1 deg against 3.3 pS.
.options method=gear reltol=1e-4 rshunt=1e10

.control
save v(vout)
let bw_worst = 1e12

foreach tenths 13 20 26
  let target = $tenths / 10
  alterparam vtarget = $&target
  reset
  alter @vsig[acmag] = 1
  ac dec 40 10 100meg
  let response_db = vdb(vout)
  let gain_low = -1000
  let bandwidth = -1e6
  let peak = 1000
  meas ac gain_low find response_db at=10
  let corner_db = gain_low - 3
  meas ac bandwidth when response_db=$&corner_db fall=1
  meas ac peak max response_db
  let bw_khz = bandwidth / 1e3
  let peaking_db = peak - gain_low
  echo "bw_g8_vout{$tenths}_khz = $&bw_khz"
  echo "peaking_g8_vout{$tenths}_db = $&peaking_db"
  set bw_now = "$&bw_khz"
  destroy all
  if $bw_now < bw_worst
    let bw_worst = $bw_now
  end
end

echo "bw_g8_khz = $&bw_worst"
.endc
.end
