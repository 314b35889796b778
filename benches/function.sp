artpga function from power-up, four gains at both ends of each input range

.param iref=1u
.param tramp=10u tseg=25u tstart=20u
.param polarity=0 tchop=20u
.param vinfirst=0
.param vlow={vref} span=1.3

* SUPPLIES AND REFERENCES
Vdd vdd 0 pwl(0 0 {tramp} {vdd})
Vss vss 0 0
Vref vref 0 pwl(0 0 {tramp} {vref})
Iref vdd iref {iref}

* INPUT THROUGH 10 KOHM
* Each code holds the bottom of its input range, then the top (VREF + 1.3 V / G).
* vinfirst = 1 holds VIN at its level before VDD rises.
Vsig sig 0 pwl(0 {vinfirst * vlow} {tramp} {vlow}
+ {tstart+1*tseg} {vlow} {tstart+1*tseg+100n} {vlow+span/1}
+ {tstart+2*tseg} {vlow+span/1} {tstart+2*tseg+100n} {vlow}
+ {tstart+3*tseg} {vlow} {tstart+3*tseg+100n} {vlow+span/2}
+ {tstart+4*tseg} {vlow+span/2} {tstart+4*tseg+100n} {vlow}
+ {tstart+5*tseg} {vlow} {tstart+5*tseg+100n} {vlow+span/4}
+ {tstart+6*tseg} {vlow+span/4} {tstart+6*tseg+100n} {vlow}
+ {tstart+7*tseg} {vlow} {tstart+7*tseg+100n} {vlow+span/8})
Rsig sig vin 10k

* GAIN BITS THROUGH 1 KOHM, 20 NS EDGES
* g1 g0 = 00, 01, 10, 11 from tstart in steps of two segments
Vg0 g0s 0 pwl(0 0 {tstart+2*tseg} 0 {tstart+2*tseg+20n} {vdd} {tstart+4*tseg} {vdd} {tstart+4*tseg+20n} 0
+ {tstart+6*tseg} 0 {tstart+6*tseg+20n} {vdd})
Vg0b g0bs 0 pwl(0 0 {tramp} {vdd} {tstart+2*tseg} {vdd} {tstart+2*tseg+20n} 0 {tstart+4*tseg} 0
+ {tstart+4*tseg+20n} {vdd} {tstart+6*tseg} {vdd} {tstart+6*tseg+20n} 0)
Vg1 g1s 0 pwl(0 0 {tstart+4*tseg} 0 {tstart+4*tseg+20n} {vdd})
Vg1b g1bs 0 pwl(0 0 {tramp} {vdd} {tstart+4*tseg} {vdd} {tstart+4*tseg+20n} 0)
Rg0 g0s g0 1k
Rg0b g0bs g0b 1k
Rg1 g1s g1 1k
Rg1b g1bs g1b 1k

* CHOP PINS THROUGH 1 KOHM
* Both pins stay low through the supply ramp and part from tchop on.
Vchop chops 0 pwl(0 0 {tchop} 0 {tchop+20n} {polarity * vdd})
Vchopb chopbs 0 pwl(0 0 {tchop} 0 {tchop+20n} {(1 - polarity) * vdd})
Rchop chops chop 1k
Rchopb chopbs chopb 1k

* DEVICE AND ADC LOAD
.include spice/artpga.spice
Xdut vdd vss iref vref vin g0 g0b g1 g1b chop chopb vout artpga
Cadc vout vss 2p

.options method=gear reltol=1e-4
.tran 20n {tstart+8*tseg}

.control
save v(vout) v(vin) v(xdut.fb) vref#branch vsig#branch
run
wrdata function.txt v(vout) v(vin)

* SETTLED LEVELS
* Each level is the mean of the last 3 us of its segment.
meas tran vout0 avg v(vout) from=42u to=45u
meas tran vin0 avg v(vin) from=42u to=45u
meas tran vout1 avg v(vout) from=67u to=70u
meas tran vin1 avg v(vin) from=67u to=70u
meas tran vout2 avg v(vout) from=92u to=95u
meas tran vin2 avg v(vin) from=92u to=95u
meas tran vout3 avg v(vout) from=117u to=120u
meas tran vin3 avg v(vin) from=117u to=120u
meas tran vout4 avg v(vout) from=142u to=145u
meas tran vin4 avg v(vin) from=142u to=145u
meas tran vout5 avg v(vout) from=167u to=170u
meas tran vin5 avg v(vin) from=167u to=170u
meas tran vout6 avg v(vout) from=192u to=195u
meas tran vin6 avg v(vin) from=192u to=195u
meas tran vout7 avg v(vout) from=217u to=220u
meas tran vin7 avg v(vin) from=217u to=220u

* GAIN ERRORS
let gain_g1 = (vout1 - vout0) / (vin1 - vin0)
let error_g1 = 100 * (gain_g1 / 1 - 1)
let gain_g2 = (vout3 - vout2) / (vin3 - vin2)
let error_g2 = 100 * (gain_g2 / 2 - 1)
let gain_g4 = (vout5 - vout4) / (vin5 - vin4)
let error_g4 = 100 * (gain_g4 / 4 - 1)
let gain_g8 = (vout7 - vout6) / (vin7 - vin6)
let error_g8 = 100 * (gain_g8 / 8 - 1)
let worst = abs(error_g1)
if abs(error_g2) > worst
  let worst = abs(error_g2)
end
if abs(error_g4) > worst
  let worst = abs(error_g4)
end
if abs(error_g8) > worst
  let worst = abs(error_g8)
end

echo "gain_g1 = $&gain_g1"
echo "gain_error_g1_pct = $&error_g1"
echo "vout_low_g1 = $&vout0"
echo "vout_high_g1 = $&vout1"
echo "gain_g2 = $&gain_g2"
echo "gain_error_g2_pct = $&error_g2"
echo "vout_low_g2 = $&vout2"
echo "vout_high_g2 = $&vout3"
echo "gain_g4 = $&gain_g4"
echo "gain_error_g4_pct = $&error_g4"
echo "vout_low_g4 = $&vout4"
echo "vout_high_g4 = $&vout5"
echo "gain_g8 = $&gain_g8"
echo "gain_error_g8_pct = $&error_g8"
echo "vout_low_g8 = $&vout6"
echo "vout_high_g8 = $&vout7"
echo "gain_error_worst_pct = $&worst"

* BOTH CHOPPER PINS LOW
* The pins part at tchop = 20 us, after FB has had 10 us to run to a rail.
let fb_railed = -1
let vref_railed = -1
meas tran fb_railed find v(xdut.fb) at=19.9u
meas tran vref_railed avg i(vref) from=19u to=19.9u
let vref_railed_ua = vref_railed * 1e6
echo "fb_railed_v = $&fb_railed"
echo "vref_railed_ua = $&vref_railed_ua"

* RELEASE AFTER THE RAMP
* The window is forced outside the band before the release and inside after 42 us,
* so the last crossing always exists. A release that ends outside the band reads 1000 us.
let outside = abs(v(vout) - vout0) - 1.3e-3
let forced = outside * (time ge 20u) * (time le 42u) + (time lt 20u) - (time gt 42u)
let last_out = 1
let end_out = 1
meas tran last_out when forced=0 cross=last from=19u to=43u
meas tran end_out find outside at=42u
let release = (last_out - 20u) * 1e6
if end_out > 0
  let release = 1000
end
if release < 0
  let release = 0
end
echo "chop_release_us = $&release"
let vin_current = -i(vsig)
let vin_peak = -1
meas tran vin_peak max vin_current from=0 to=10u
let vin_peak_ua = vin_peak * 1e6
echo "vin_peak_ua = $&vin_peak_ua"
destroy all

* VIN BEFORE VDD
alterparam vinfirst = 1
reset
tran 20n 45u 0 20n
let vin_current = -i(vsig)
let vin_first_peak = -1
let settled = -1
meas tran vin_first_peak max vin_current from=0 to=10u
meas tran settled avg v(vout) from=42u to=45u
let vin_first_peak_ua = vin_first_peak * 1e6
let outside = abs(v(vout) - settled) - 1.3e-3
let forced = outside * (time ge 20u) * (time le 42u) + (time lt 20u) - (time gt 42u)
let last_out = 1
let end_out = 1
meas tran last_out when forced=0 cross=last from=19u to=43u
meas tran end_out find outside at=42u
let release = (last_out - 20u) * 1e6
if end_out > 0
  let release = 1000
end
if release < 0
  let release = 0
end
echo "vin_first_peak_ua = $&vin_first_peak_ua"
echo "vin_first_vout_v = $&settled"
echo "vin_first_release_us = $&release"
.endc
.end
