artpga supply rejection at gain 1, output at 1.3, 2.0 and 2.6 V

.param iref=1u
.param polarity=0
.param vtarget=2.0

* SUPPLIES AND REFERENCES
Vdd vdd 0 dc {vdd} ac 0
Vss vss 0 0
Vref vref 0 {vref}
Iref vdd iref {iref}

* INPUT THROUGH 10 KOHM
Vsig sig 0 dc {vtarget} ac 1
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

* A small-signal bench takes a larger shunt to ground on every node than the
* precision benches, because its operating points at some levels converge only
* with it. The 0.1 nS moved the buffer margin at tt by 0.1 deg against 3.3 pS.
.options method=gear reltol=1e-4 rshunt=1e10

* START OF THE OPERATING POINT
* The drawn buffer's series rppd bars leave Newton cycling at some levels when it starts
* from zero. These nodesets only set where it starts.
.nodeset v(vout)={vtarget} v(xdut.xcore.xota.first)={vdd - 0.8} v(xdut.xcore.xota.zero)={vdd - 0.8} v(xdut.xcore.xbuffer.first)={vdd - 0.8} v(xdut.xcore.xbuffer.mid)={vdd - 0.8}

.control
save v(vout)
let psrr_worst = 1000

foreach tenths 13 20 26
  let target = $tenths / 10
  alterparam vtarget = $&target
  reset

  * signal gain, then supply gain
  alter @vsig[acmag] = 1
  alter @vdd[acmag] = 0
  ac dec 20 100 10k
  alter @vsig[acmag] = 0
  alter @vdd[acmag] = 1
  ac dec 20 100 10k
  let rejection = db(ac1.v(vout)) - db(ac2.v(vout))
  let psrr = -1000
  meas ac psrr find rejection at=1k
  echo "psrr_1k_vout{$tenths}_db = $&psrr"
  set psrr_now = "$&psrr"
  destroy all
  if $psrr_now < psrr_worst
    let psrr_worst = $psrr_now
  end
end

echo "psrr_1k_db = $&psrr_worst"
.endc
.end
