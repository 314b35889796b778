artpga DC transfer at gain 8 across the input range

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
* polarity 0 holds CHOP low and CHOPB high, polarity 1 the reverse
Vchop chops 0 {polarity * vdd}
Vchopb chopbs 0 {(1 - polarity) * vdd}
Rchop chops chop 1k
Rchopb chopbs chopb 1k

* DEVICE AND ADC LOAD
.include spice/artpga.spice
Xdut vdd vss iref vref vin g0 g0b g1 g1b chop chopb vout artpga
Cadc vout vss 2p

.options method=gear reltol=1e-4

.control
save v(vout) v(vin) v(vrefsource) v(vref) v(xdut.fb) v(xdut.tap)

* the two ends of the gain-8 input range, VREF and VREF + 1.3 V / 8
op
let vref_level = v(vrefsource)
let vin_low = v(vin)
let vout_low = v(vout)
let vin_high_set = vref_level + 1.3 / 8
alter vsig dc = $&vin_high_set
op
let vin_high = v(vin)
let vout_high = v(vout)
let ladder_ratio = (v(xdut.tap) - v(vref)) / (v(xdut.fb) - v(vref))

* slope, intercept at VREF, and the ladder's own ratio
let slope = (op2.vout_high - op1.vout_low) / (op2.vin_high - op1.vin_low)
let gain_error = 100 * (slope / 8 - 1)
let offset = 1000 * ((op1.vout_low - op1.vref_level) / slope - (op1.vin_low - op1.vref_level))
let ladder_error = 100 * (8 * ladder_ratio - 1)
echo "gain_g8 = $&slope"
echo "gain_error_g8_pct = $&gain_error"
echo "gain_error_g8_sample_pct = $&gain_error"
echo "offset_g8_mv = $&offset"
echo "ladder_ratio_error_g8_pct = $&ladder_error"
echo "vout_low = $&op1.vout_low"
echo "vout_high = $&op2.vout_high"
.endc
.end
