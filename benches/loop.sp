artpga broken main loop, gains 1 to 8, output at 1.3, 2.0 and 2.6 V

.param iref=1u
.param polarity=0
.param gain=1 bit0=0 bit1=0 vtarget=2.0
.param cadc=2p
.param gain_top=8

* SUPPLIES AND REFERENCES
Vdd vdd 0 {vdd}
Vss vss 0 0
Vref vref 0 {vref}
Iref vdd iref {iref}

* INPUT THROUGH 10 KOHM
* The input is set so that the closed loop holds VOUT at vtarget.
Vsig sig 0 {vref + (vtarget - vref) / gain}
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

* DEVICE, MAIN LOOP BROKEN AT THE TAP
.include spice/artpga.spice
Xcore vdd vss iref vref vin g0 g0b g1 g1b chop chopb vout tap inn fb fb artpga_core

* TIAN PROBE
Vprobe tap inn dc 0 ac 1
Iprobe 0 tap dc 0 ac 0

* ADC LOAD
Cadc vout vss {cadc}

* A small-signal bench takes a larger shunt to ground on every node than the
* precision benches, because its operating points at some levels converge only
* with it. The 0.1 nS moved the buffer margin at tt by 0.1 deg against 3.3 pS.
.options method=gear reltol=1e-4 rshunt=1e10

* HIGHEST GAIN OF THE RUN
* Rows that judge gain 1 alone set gain_top = 1; the control block reads it from this
* resistor on a node of its own.
Rgaintop gaintop 0 {gain_top}

* START OF THE OPERATING POINT
* The drawn buffer's series rppd bars leave Newton cycling at some levels when it starts
* from zero. These nodesets only set where it starts.
.nodeset v(vout)={vtarget} v(fb)={vtarget} v(xcore.xota.first)={vdd - 0.8} v(xcore.xota.zero)={vdd - 0.8} v(xcore.xbuffer.first)={vdd - 0.8} v(xcore.xbuffer.mid)={vdd - 0.8}

.control
save v(tap) v(fb) v(vout) vprobe#branch
let pm_worst_g1 = 1000
let pm_worst_g2 = 1000
let pm_worst_g4 = 1000
let pm_worst_g8 = 1000
let dc_gain_worst = 1000
let lag_worst = -1000
let gain_top = @rgaintop[resistance]

foreach gain 1 2 4 8
  if $gain <= gain_top
  foreach tenths 13 20 26

    * operating point for this code and output level
    let bit0 = 0
    let bit1 = 0
    if $gain = 2
      let bit0 = 1
    end
    if $gain = 4
      let bit1 = 1
    end
    if $gain = 8
      let bit0 = 1
      let bit1 = 1
    end
    let target = $tenths / 10
    alterparam gain = $gain
    alterparam bit0 = $&bit0
    alterparam bit1 = $&bit1
    alterparam vtarget = $&target
    reset

    * voltage then current injection
    alter @vprobe[acmag] = 1
    alter @iprobe[acmag] = 0
    ac dec 20 0.1 1g
    alter @vprobe[acmag] = 0
    alter @iprobe[acmag] = 1
    ac dec 20 0.1 1g

    * loop gain by Tian's formula
    let va = ac1.v(tap)
    let ia = ac1.i(vprobe)
    let vb = ac2.v(tap)
    let ib = ac2.i(vprobe)
    let loop = -1 / (1 - 1 / (2 * (ia * vb - va * ib) + va + ib))
    let loop_db = db(loop)
    let loop_phase = 180 / pi * cph(loop)
    let lag = -180 / pi * cph(ac1.v(fb) / ac1.v(vout))
    wrdata loop_g{$gain}_vout{$tenths}.txt loop_db loop_phase

    * A measure that finds nothing leaves its sentinel, which fails the row.
    let dc_gain = -1000
    let crossover = -1e6
    let phase = -1180
    let buffer_lag = 1000
    meas ac dc_gain find loop_db at=0.1
    meas ac crossover when loop_db=0
    meas ac phase find loop_phase at=$&crossover
    meas ac buffer_lag find lag at=$&crossover
    let margin = 180 + phase
    let crossover_mhz = crossover / 1e6
    echo "dc_gain_g{$gain}_vout{$tenths}_db = $&dc_gain"
    echo "pm_g{$gain}_vout{$tenths}_deg = $&margin"
    echo "ugf_g{$gain}_vout{$tenths}_mhz = $&crossover_mhz"
    echo "buffer_lag_g{$gain}_vout{$tenths}_deg = $&buffer_lag"
    set margin_now = "$&margin"
    set dc_gain_now = "$&dc_gain"
    set lag_now = "$&buffer_lag"
    set crossover_now = "$&crossover_mhz"
    destroy all

    * worst values over the output range
    if $margin_now < pm_worst_g$gain
      let pm_worst_g$gain = $margin_now
    end
    if $gain = 1
      if $dc_gain_now < dc_gain_worst
        let dc_gain_worst = $dc_gain_now
      end
      if $lag_now > lag_worst
        let lag_worst = $lag_now
      end
      if $tenths = 20
        let ugf_mid = $crossover_now
      end
    end
  end
  end
end

echo "dc_gain_db = $&dc_gain_worst"
echo "pm_deg = $&pm_worst_g1"
if gain_top >= 8
  echo "pm_g2_deg = $&pm_worst_g2"
  echo "pm_g4_deg = $&pm_worst_g4"
  echo "pm_g8_deg = $&pm_worst_g8"
end
echo "ugf_mhz = $&ugf_mid"
echo "buffer_lag_deg = $&lag_worst"
.endc
.end
