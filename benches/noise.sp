artpga input-referred noise at 10 kHz, gains 1 and 8

.param iref=1u
.param polarity=0
.param gain=1 bit=0

* SUPPLIES AND REFERENCES
Vdd vdd 0 {vdd}
Vss vss 0 0
Vref vref 0 {vref}
Iref vdd iref {iref}

* INPUT THROUGH 10 KOHM
* The output sits at 2.0 V, so the ladder carries current.
Vsig sig 0 dc {vref + 0.7 / gain} ac 1
Rsig sig vin 10k

* GAIN BITS THROUGH 1 KOHM, CODE 00 OR 11
Vg0 g0s 0 {bit * vdd}
Vg0b g0bs 0 {(1 - bit) * vdd}
Vg1 g1s 0 {bit * vdd}
Vg1b g1bs 0 {(1 - bit) * vdd}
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
.nodeset v(xdut.xcore.xota.first)={vdd - 0.8} v(xdut.xcore.xota.zero)={vdd - 0.8} v(xdut.xcore.xbuffer.first)={vdd - 0.8} v(xdut.xcore.xbuffer.mid)={vdd - 0.8}

.control
let noise_worst = 0

foreach gain 1 8
  let bit = 0
  if $gain = 8
    let bit = 1
  end
  alterparam gain = $gain
  alterparam bit = $&bit
  reset
  noise v(vout) vsig lin 1 10k 10k
  setplot noise1
  let density_nv = 1e6
  let density_nv = inoise_spectrum * 1e9
  echo "noise_10k_g{$gain}_nv = $&density_nv"
  set density_now = "$&density_nv"
  destroy all
  if $density_now > noise_worst
    let noise_worst = $density_now
  end
end

echo "noise_10k_nv = $&noise_worst"
.endc
.end
