artpga input-referred offset at gain 8 in both chopper polarities

.param iref=1u
.param polarity=0
.param rvref=50

* SUPPLIES AND REFERENCES
Vdd vdd 0 {vdd}
Vss vss 0 0
Vref vrefsource 0 {vref}
Rvref vrefsource vref {rvref} ; the most that the VREF pin allows
Iref vdd iref {iref}

* INPUT THROUGH 10 KOHM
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

* CHOP PINS THROUGH 1 KOHM
* The run sets polarity A (CHOP low) and then polarity B itself.
Vchop chops 0 0
Vchopb chopbs 0 {vdd}
Rchop chops chop 1k
Rchopb chopbs chopb 1k

* DEVICE AND ADC LOAD
.include spice/artpga.spice
Xdut vdd vss iref vref vin g0 g0b g1 g1b chop chopb vout artpga
Cadc vout vss 2p

.options method=gear reltol=1e-4

.control
save v(vout) v(vin) v(vrefsource) v(vdd)
op
let supply = v(vdd)
set supply = "$&supply"
let reference = v(vrefsource)
set reference = "$&reference"
let vin_high = reference + 1.3 / 8
set vin_high = "$&vin_high"
set offsets = ( )
set sides = ( a b )

* BOTH POLARITIES AT BOTH ENDS OF THE INPUT RANGE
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
  let offset = 1000 * (($vout_low - $reference) / slope - ($vin_low - $reference))
  let slot = $state + 1
  set slot = "$&slot"
  set side = $sides[$slot]
  echo "gain_g8_{$side} = $&slope"
  echo "offset_{$side}_mv = $&offset"
  set offsets = ( $offsets "$&offset" )
end

let chopped = ($offsets[1] + $offsets[2]) / 2
echo "chop_offset_mv = $&chopped"
.endc
.end
