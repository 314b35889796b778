artpga gain 8 with the chopper pins clocked at 20 kHz, output read at the end of each half period

.param iref=1u
.param polarity=0
.param thalf=25u tedge=20n

* SUPPLIES AND REFERENCES
Vdd vdd 0 {vdd}
Vss vss 0 0
Vref vref 0 {vref}
Iref vdd iref {iref}

* INPUT THROUGH 10 KOHM
* The clocked run holds the middle of the gain-8 range, VOUT near 1.95 V.
Vsig sig 0 {vref}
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

* CHOP PINS THROUGH 1 KOHM, 20 KHZ
* The dc values set the static polarities of the operating points.
Vchop chops 0 dc 0 pulse(0 {vdd} {thalf} {tedge} {tedge} {thalf - tedge} {2 * thalf})
Vchopb chopbs 0 dc {vdd} pulse({vdd} 0 {thalf} {tedge} {tedge} {thalf - tedge} {2 * thalf})
Rchop chops chop 1k
Rchopb chopbs chopb 1k

* DEVICE AND ADC LOAD
.include spice/artpga.spice
Xdut vdd vss iref vref vin g0 g0b g1 g1b chop chopb vout artpga
Cadc vout vss 2p

.options method=gear reltol=1e-4

.control
save v(vout) v(vin) v(vref) v(vdd)

* SLOPE IN BOTH STATIC POLARITIES
op
let supply = v(vdd)
set supply = "$&supply"
let reference = v(vref)
set reference = "$&reference"
let vin_high = reference + 1.3 / 8
let vin_middle = reference + 1.3 / 16
set vin_high = "$&vin_high"
set vin_middle = "$&vin_middle"
set slopes = ( )
foreach state 0 1
  if $state = 1
    alter vchop dc = $supply
    alter vchopb dc = 0
  end
  alter vsig dc = $reference
  op
  let vin_low = v(vin)
  let vout_low = v(vout)
  set vin_low = "$&vin_low"
  set vout_low = "$&vout_low"
  alter vsig dc = $vin_high
  op
  let slope = (v(vout) - $vout_low) / (v(vin) - $vin_low)
  set slopes = ( $slopes "$&slope" )
end
let slope = ($slopes[1] + $slopes[2]) / 2
set slope = "$&slope"

* CLOCKED RUN
* Two periods settle the loop. The eight half periods after them are read 50 ns
* before each edge of CHOP, as an ADC would sample them.
alter vsig dc = $vin_middle
tran 20n 301u 0 50n
let total = 0
let input = -1
meas tran input avg v(vin) from=100u to=300u
foreach edge 5 6 7 8 9 10 11 12
  let sample_time = $edge * 25u - 50n
  let sample = -1
  meas tran sample find v(vout) at=$&sample_time
  let total = total + sample
end
let average = total / 8
let clocked = 1000 * ((average - $reference) / $slope - (input - $reference))
echo "vout_average_v = $&average"
echo "chop_clock_mv = $&clocked"
.endc
.end
