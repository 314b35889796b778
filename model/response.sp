.param iref=1u
* Fit and DC points at one output level, VOUT = 2.0 V
.param vlevel=2.0
.param gain=1
* Large step for the slew: from vlow to vhigh at tstep and back 20 us later
.param vlow=1.35 vhigh=2.55 vstart=2.0 tstep=1
.func input(level) {vref + (level - vref) / gain}

* SUPPLIES AND REFERENCES
Vdd vdd 0 {vdd}
Vss vss 0 0
Vref vref 0 {vref}
Iref vdd iref {iref}

* INPUT THROUGH 10 KOHM
* The dc and ac values serve the operating points and the fit, the pwl the slew run.
Vsig sig 0 dc {input(vlevel)} ac 1 pwl(0 {input(vstart)} {tstep} {input(vstart)}
+ {tstep + 1n} {input(vhigh)} {tstep + 20u} {input(vhigh)} {tstep + 20u + 1n} {input(vlow)})
Rsig sig vin 10k

* GAIN BITS THROUGH 1 KOHM
* Each pin has its own source, so that the deck can drive codes that do not complement.
Vg0 g0s 0 0
Vg0b g0bs 0 {vdd}
Vg1 g1s 0 0
Vg1b g1bs 0 {vdd}
Rg0 g0s g0 1k
Rg0b g0bs g0b 1k
Rg1 g1s g1 1k
Rg1b g1bs g1b 1k

* CHOP PINS THROUGH 1 KOHM
* The dc values set the static polarity. In the chopper run the pwl goes from A to B at
* tchop, back at tchop + 10 us, holds both low from tchop + 20 us and both high from
* tchop + 40 us, each for 10 us.
.param tchop=1 tedge=20n
.func chop_edge(k) {tchop + k * 10u}
Vchop chops 0 dc 0 pwl(0 0 {chop_edge(0)} 0 {chop_edge(0) + tedge} {vdd}
+ {chop_edge(1)} {vdd} {chop_edge(1) + tedge} 0
+ {chop_edge(4)} 0 {chop_edge(4) + tedge} {vdd} {chop_edge(5)} {vdd} {chop_edge(5) + tedge} 0)
Vchopb chopbs 0 dc {vdd} pwl(0 {vdd} {chop_edge(0)} {vdd} {chop_edge(0) + tedge} 0
+ {chop_edge(1)} 0 {chop_edge(1) + tedge} {vdd} {chop_edge(2)} {vdd} {chop_edge(2) + tedge} 0
+ {chop_edge(3)} 0 {chop_edge(3) + tedge} {vdd})
Rchop chops chop 1k
Rchopb chopbs chopb 1k

* DEVICE AND ADC LOAD
.include spice/artpga.spice
Xdut vdd vss iref vref vin g0 g0b g1 g1b chop chopb vout artpga
Cadc vout vss 2p

.control
save v(vout) v(vin) v(sig) v(vdd) v(vss) v(vref) v(xdut.tap) v(xdut.xcore.xota.filtered)
op
let supply = v(vdd)
set high = "$&supply"
destroy all

* AC RESPONSES AT EACH GAIN
* The open loop is taken from behind the OTA's input pole, which lies outside the loop.
foreach code 0 1 2 3
  let g = 2 ^ $code
  let b0 = $high * ($code % 2)
  let b1 = $high * floor($code / 2)
  let b0b = $high - b0
  let b1b = $high - b1
  alterparam gain = $&g
  reset
  alter vg0 dc = $&b0
  alter vg0b dc = $&b0b
  alter vg1 dc = $&b1
  alter vg1b dc = $&b1b
  ac dec 40 0.1 1g
  let open_loop = v(vout) / (v(xdut.xcore.xota.filtered) - v(xdut.tap))
  let feedback = v(xdut.tap) / v(vout)
  let closed_loop = v(vout) / v(vin)
  wrdata open_loop_g{$&g} open_loop
  wrdata feedback_g{$&g} feedback
  wrdata closed_loop_g{$&g} closed_loop
  if $code = 0
    let input_pin = v(xdut.xcore.xota.filtered) / v(vin)
    let input_source = v(xdut.xcore.xota.filtered) / v(sig)
    wrdata input_pin input_pin
    wrdata input_source input_source
  end
  destroy all
end

* TRANSISTORS' GAIN-8 BANDWIDTH
* VIN is taken at the pin, as the model's with no source resistance.
ac dec 40 10 100meg
let closed_db = db(v(vout) / v(vin))
let gain_low = -1000
let bandwidth = -1
meas ac gain_low find closed_db at=10
let corner_db = gain_low - 3
meas ac bandwidth when closed_db=$&corner_db fall=1
let bw_khz = bandwidth / 1e3
echo "transistor_bw_g8_khz = $&bw_khz"
destroy all

* DC POINTS OF BOTH POLARITIES, GAIN 8
* Printed to eleven digits, since the offsets are differences of microvolts.
op
let dc_vref_v = v(vref)
let dc_vdd_v = v(vdd)
let dc_vout_a_v = v(vout)
let dc_filtered_a_v = v(xdut.xcore.xota.filtered)
let dc_tap_a_v = v(xdut.tap)
print dc_vref_v
print dc_vdd_v
print dc_vout_a_v
print dc_filtered_a_v
print dc_tap_a_v
alter vchop dc = $high
alter vchopb dc = 0
op
let dc_vout_b_v = v(vout)
let dc_filtered_b_v = v(xdut.xcore.xota.filtered)
let dc_tap_b_v = v(xdut.tap)
print dc_vout_b_v
print dc_filtered_b_v
print dc_tap_b_v
alter vchop dc = 0
alter vchopb dc = $high
destroy all

* OUTPUT RANGE
* Gain 8 with VIN 1 V above its range, then gain 1 with VIN at VSS. A reset puts the
* pins back to gain 1 in polarity A.
alterparam vlevel = 9.3
reset
alter vg0 dc = $high
alter vg0b dc = 0
alter vg1 dc = $high
alter vg1b dc = 0
op
let swing = v(vdd) - v(vout)
echo "swing_top_v = $&swing"
destroy all
alterparam gain = 1
alterparam vlevel = 0
reset
op
let swing = v(vout) - v(vss)
echo "swing_bottom_v = $&swing"
destroy all

* GAIN PINS THAT DO NOT COMPLEMENT
* Closed-loop gain at VIN = VREF + 162.5 mV, the level of the gain changes, for each
* pattern of G1 G1B G0 G0B with an equal pair.
alterparam vlevel = 1.4625
reset
foreach pattern 0000 0001 0010 0011 0100 0111 1000 1011 1100 1101 1110 1111
  let code = $pattern
  let b1 = $high * floor(code / 1000)
  let b1b = $high * (floor(code / 100) % 10)
  let b0 = $high * (floor(code / 10) % 10)
  let b0b = $high * (code % 10)
  alter vg1 dc = $&b1
  alter vg1b dc = $&b1b
  alter vg0 dc = $&b0
  alter vg0b dc = $&b0b
  op
  let code_gain = (v(vout) - v(vref)) / (v(vin) - v(vref))
  echo "code_gain_$pattern = $&code_gain"
  destroy all
end

* SLEW AT GAIN 1
* VOUT from 1.35 to 2.55 V at 2 us and back at 22 us. The rate is taken between 20%
* and 80% of each step, from the levels that the run settles to.
alterparam vstart = 1.35
alterparam tstep = 2u
reset
tran 10n 42u 0 10n
set step_names = ( rise fall )
foreach step 1 2
  let t0 = 2u + ($step - 1) * 20u
  let t1 = t0 + 19.9u
  let before = -1
  let after = -1
  let from_time = -1
  let to_time = -1
  meas tran before find v(vout) at=$&t0
  meas tran after find v(vout) at=$&t1
  let level20 = before + 0.2 * (after - before)
  let level80 = before + 0.8 * (after - before)
  meas tran from_time when v(vout)=$&level20 cross=1 from=$&t0
  meas tran to_time when v(vout)=$&level80 cross=1 from=$&t0
  let slew = 0.6 * abs(after - before) / (to_time - from_time) / 1e6
  set name = $step_names[$step]
  echo "slew_{$name}_v_per_us = $&slew"
end
destroy all

* CHOPPER AT GAIN 8
* A to B at 2 us and back at 12 us, both pins low from 22 us and both high from 42 us,
* each for 10 us. The kick is the largest excursion from the level that a polarity
* change settles to, and each pair of equal pins gives the level VOUT ends at.
alterparam gain = 8
alterparam vstart = 2.0
alterparam tstep = 1
alterparam tchop = 2u
reset
alter vg1 dc = $high
alter vg1b dc = 0
alter vg0 dc = $high
alter vg0b dc = 0
tran 10n 62u 0 10n
set change_names = ( ab ba )
foreach change 1 2
  let t0 = 2u + ($change - 1) * 10u
  let t1 = t0 + 10u
  let final = -1
  let top = -1
  let bottom = -1
  meas tran final find v(vout) at=$&t1
  meas tran top max v(vout) from=$&t0 to=$&t1
  meas tran bottom min v(vout) from=$&t0 to=$&t1
  let kick = top - final
  if final - bottom > kick
    let kick = bottom - final
  end
  set name = $change_names[$change]
  echo "chop_kick_{$name}_v = $&kick"
end
set equal_names = ( low high )
foreach equal 1 2
  let t1 = 32u + ($equal - 1) * 20u - 0.1u
  let level = -1
  meas tran level find v(vout) at=$&t1
  set name = $equal_names[$equal]
  echo "chop_{$name}_vout_v = $&level"
end
.endc
.end
