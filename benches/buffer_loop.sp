artpga feedback buffer in its own broken loop, main loop closed at DC only, gain code 00

.param iref=1u
.param polarity=0
.param vlevel=2.0
.param ctap=0

* SUPPLIES AND REFERENCES
Vdd vdd 0 {vdd}
Vss vss 0 0
Vref vref 0 {vref}
Iref vdd iref {iref}

* INPUT THROUGH 10 KOHM
* Gain 1, so the output and FB sit at the input level.
Vsig sig 0 {vlevel}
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

* DEVICE
.include spice/artpga.spice
Xcore vdd vss iref vref vin g0 g0b g1 g1b chop chopb vout tap inn fb fbinn artpga_core
Cadc vout vss 2p

* MAIN LOOP, CLOSED AT DC ONLY
* The inductor closes the main loop for the operating point and opens it above a few mHz,
* where INN is held at AC ground, so the OTA keeps its real operating point and output
* impedance as the buffer's source. A smaller inductor rings with the ladder near 1 Hz.
* Ctap puts back the OTA input on the tap, measured below at the same operating point.
Lhold tap inn 1e15
Chold inn hold 1
Vhold hold vss dc 0 ac 0
Ctap tap vss {ctap}

* TIAN PROBE
Vprobe fb fbinn dc 0 ac 0
Iprobe 0 fb dc 0 ac 0

* A small-signal bench takes a larger shunt to ground on every node than the
* precision benches, because its operating points at some levels converge only
* with it. The 0.1 nS moved the buffer margin at tt by 0.1 deg against 3.3 pS.
.options method=gear reltol=1e-4 rshunt=1e10

* START OF THE OPERATING POINT
* The drawn buffer's series rppd bars leave Newton cycling at some levels when it starts
* from zero. These nodesets only set where it starts.
.nodeset v(vout)={vlevel} v(fb)={vlevel} v(tap)={vlevel} v(inn)={vlevel} v(xcore.xota.first)={vdd - 0.8} v(xcore.xota.zero)={vdd - 0.8} v(xcore.xbuffer.first)={vdd - 0.8} v(xcore.xbuffer.mid)={vdd - 0.8}

.control
save v(fb) vprobe#branch vhold#branch
let pm_worst = 1000
let dc_gain_worst = 1000

foreach tenths 13 20 26
  let target = $tenths / 10
  alterparam vlevel = $&target
  alterparam ctap = 0
  reset

  * OTA input capacitance at INN, 1 MHz
  alter @vhold[acmag] = 1
  ac lin 1 1meg 1meg
  let input_ff = 1e15 * abs(imag(i(vhold))) / (2 * pi * 1e6)
  echo "ctap_vout{$tenths}_ff = $&input_ff"
  let input_farad = input_ff * 1e-15
  alterparam ctap = $&input_farad
  reset
  destroy all

  * voltage then current injection
  alter @vhold[acmag] = 0
  alter @vprobe[acmag] = 1
  alter @iprobe[acmag] = 0
  ac dec 20 0.1 1g
  alter @vprobe[acmag] = 0
  alter @iprobe[acmag] = 1
  ac dec 20 0.1 1g

  * loop gain by Tian's formula
  let va = ac1.v(fb)
  let ia = ac1.i(vprobe)
  let vb = ac2.v(fb)
  let ib = ac2.i(vprobe)
  let loop = -1 / (1 - 1 / (2 * (ia * vb - va * ib) + va + ib))
  let loop_db = db(loop)
  let loop_phase = 180 / pi * cph(loop)

  * A measure that finds nothing leaves its sentinel, which fails the row.
  let dc_gain = -1000
  let crossover = -1e6
  let phase = -1180
  meas ac dc_gain find loop_db at=0.1
  meas ac crossover when loop_db=0
  meas ac phase find loop_phase at=$&crossover
  let margin = 180 + phase
  let crossover_mhz = crossover / 1e6
  echo "dc_gain_vout{$tenths}_db = $&dc_gain"
  echo "pm_vout{$tenths}_deg = $&margin"
  echo "ugf_vout{$tenths}_mhz = $&crossover_mhz"
  set margin_now = "$&margin"
  set dc_gain_now = "$&dc_gain"
  destroy all

  if $margin_now < pm_worst
    let pm_worst = $margin_now
  end
  if $dc_gain_now < dc_gain_worst
    let dc_gain_worst = $dc_gain_now
  end
end

echo "pm_deg = $&pm_worst"
echo "dc_gain_db = $&dc_gain_worst"
.endc
.end
