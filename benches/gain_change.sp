artpga gain-change settling, all twelve code changes with skewed complement pins

.param iref=1u
.param polarity=0
.param bit0=0 bit1=0
.param tstart=10u twin=30u tedge=20n
.param skew=1 dtrue={25n * (1 - skew)} dcomp={25n * (1 + skew)}
.func edge(k, d) {tstart + k * twin + d}

* SUPPLIES AND REFERENCES
Vdd vdd 0 {vdd}
Vss vss 0 0
Vref vref 0 {vref}
Iref vdd iref {iref}

* INPUT THROUGH 10 KOHM
* VREF + 162.5 mV keeps VOUT inside 1.3 to 2.6 V at every code.
Vsig sig 0 {vref + 0.1625}
Rsig sig vin 10k

* GAIN BITS THROUGH 1 KOHM, 20 NS EDGES
* Code sequence 0 1 0 2 0 3 1 2 1 3 2 3 0 runs every change once. skew = 1 puts the
* complement edges 50 ns after the true ones, skew = -1 puts them 50 ns before. bit0 and
* bit1 set the level before the first edge, for the holds that give the final levels.
Vg0 g0s 0 pwl(0 {vdd * bit0}
+ {edge(0, dtrue)} {vdd * bit0} {edge(0, dtrue) + tedge} {vdd}
+ {edge(1, dtrue)} {vdd} {edge(1, dtrue) + tedge} 0
+ {edge(4, dtrue)} 0 {edge(4, dtrue) + tedge} {vdd}
+ {edge(6, dtrue)} {vdd} {edge(6, dtrue) + tedge} 0
+ {edge(7, dtrue)} 0 {edge(7, dtrue) + tedge} {vdd}
+ {edge(9, dtrue)} {vdd} {edge(9, dtrue) + tedge} 0
+ {edge(10, dtrue)} 0 {edge(10, dtrue) + tedge} {vdd}
+ {edge(11, dtrue)} {vdd} {edge(11, dtrue) + tedge} 0)
Vg0b g0bs 0 pwl(0 {vdd * (1 - bit0)}
+ {edge(0, dcomp)} {vdd * (1 - bit0)} {edge(0, dcomp) + tedge} 0
+ {edge(1, dcomp)} 0 {edge(1, dcomp) + tedge} {vdd}
+ {edge(4, dcomp)} {vdd} {edge(4, dcomp) + tedge} 0
+ {edge(6, dcomp)} 0 {edge(6, dcomp) + tedge} {vdd}
+ {edge(7, dcomp)} {vdd} {edge(7, dcomp) + tedge} 0
+ {edge(9, dcomp)} 0 {edge(9, dcomp) + tedge} {vdd}
+ {edge(10, dcomp)} {vdd} {edge(10, dcomp) + tedge} 0
+ {edge(11, dcomp)} 0 {edge(11, dcomp) + tedge} {vdd})
Vg1 g1s 0 pwl(0 {vdd * bit1}
+ {edge(2, dtrue)} {vdd * bit1} {edge(2, dtrue) + tedge} {vdd}
+ {edge(3, dtrue)} {vdd} {edge(3, dtrue) + tedge} 0
+ {edge(4, dtrue)} 0 {edge(4, dtrue) + tedge} {vdd}
+ {edge(5, dtrue)} {vdd} {edge(5, dtrue) + tedge} 0
+ {edge(6, dtrue)} 0 {edge(6, dtrue) + tedge} {vdd}
+ {edge(7, dtrue)} {vdd} {edge(7, dtrue) + tedge} 0
+ {edge(8, dtrue)} 0 {edge(8, dtrue) + tedge} {vdd}
+ {edge(11, dtrue)} {vdd} {edge(11, dtrue) + tedge} 0)
Vg1b g1bs 0 pwl(0 {vdd * (1 - bit1)}
+ {edge(2, dcomp)} {vdd * (1 - bit1)} {edge(2, dcomp) + tedge} 0
+ {edge(3, dcomp)} 0 {edge(3, dcomp) + tedge} {vdd}
+ {edge(4, dcomp)} {vdd} {edge(4, dcomp) + tedge} 0
+ {edge(5, dcomp)} 0 {edge(5, dcomp) + tedge} {vdd}
+ {edge(6, dcomp)} {vdd} {edge(6, dcomp) + tedge} 0
+ {edge(7, dcomp)} 0 {edge(7, dcomp) + tedge} {vdd}
+ {edge(8, dcomp)} {vdd} {edge(8, dcomp) + tedge} 0
+ {edge(11, dcomp)} 0 {edge(11, dcomp) + tedge} {vdd})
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
save v(vout) v(vdd) vref#branch
set from_codes = ( 0 1 0 2 0 3 1 2 1 3 2 3 )
set to_codes = ( 1 0 2 0 3 1 2 1 3 2 3 0 )
set settle_worst = -1
set excursion_worst = -1
set vref_peak_worst = -1
set final_error_worst = -1

* FINAL LEVELS
* Each code is held from power-up with its first edge a second away, and its final level
* is the mean of the hold's last 5 us. The operating point at gain 4 fails to converge
* on the extracted cells, so the hold starts from zero (uic). A hold that still moves by
* 0.1 mV over those 5 us leaves the level at -1 V, so that every change into it fails.
set finals = ( )
foreach code 0 1 2 3
  let b0 = $code % 2
  let b1 = floor($code / 2)
  alterparam bit0 = $&b0
  alterparam bit1 = $&b1
  alterparam tstart = 1
  reset
  tran 50n 30u 0 50n uic
  let early = 1e3
  let late = -1e3
  let level = -1
  meas tran early find v(vout) at=25u
  meas tran late find v(vout) at=30u
  meas tran level avg v(vout) from=25u to=30u
  if abs(late - early) > 1e-4
    let level = -1
  end
  let gain = 2 ^ $code
  set finals = ( $finals "$&level" )
  echo "vout_final_g{$&gain}_v = $&level"
  destroy all
end
alterparam bit0 = 0
alterparam bit1 = 0
alterparam tstart = 10u

* TWELVE CHANGES AT EACH SKEW
* The window times repeat tstart and twin of the netlist. Steps are held to 10 ns,
* because at 100 ns the ringing of the gain-1 loop read up to 50% long.
foreach skew 1 -1
  alterparam skew = $skew
  reset
  tran 10n 371u 0 10n
  set skew_name = late
  if $skew < 0
    set skew_name = early
  end

  let vref_current = abs(i(vref))
  let vref_peak = -1
  meas tran vref_peak max vref_current
  if vref_peak > $vref_peak_worst
    set vref_peak_worst = "$&vref_peak"
  end

  foreach index 1 2 3 4 5 6 7 8 9 10 11 12
    set from = $from_codes[$index]
    set to = $to_codes[$index]
    let slot = $to + 1
    set slot = "$&slot"
    let final = $finals[$slot]
    let gain_from = 2 ^ $from
    let gain_to = 2 ^ $to
    let t0 = 10u + ($index - 1) * 30u
    let t1 = t0 + 30u

    * The window is forced outside the band before the change and inside after its
    * end, so the last crossing always exists. A window that ends outside the band
    * never settled and reads 1000 us.
    let outside = abs(v(vout) - final) - 1.3e-3
    let forced = outside * (time ge t0) * (time le t1) + (time lt t0) - (time gt t1)
    let from_time = t0 - 1u
    let to_time = t1 + 1u
    let last_out = 1
    let end_out = 1
    let start = -1
    let top = -1
    let bottom = -1
    let end_level = -1
    meas tran last_out when forced=0 cross=last from=$&from_time to=$&to_time
    meas tran end_out find outside at=$&t1
    meas tran start find v(vout) at=$&t0
    meas tran top max v(vout) from=$&t0 to=$&t1
    meas tran bottom min v(vout) from=$&t0 to=$&t1
    meas tran end_level find v(vout) at=$&t1
    let settle = (last_out - t0) * 1e6
    if end_out > 0
      let settle = 1000
    end
    if settle < 0
      let settle = 0
    end

    * excursion beyond the span from the start level to the final level
    let upper = start
    let lower = final
    if final > start
      let upper = final
      let lower = start
    end
    let excursion = 1000 * (top - upper)
    if 1000 * (lower - bottom) > excursion
      let excursion = 1000 * (lower - bottom)
    end
    let final_error = 1000 * abs(end_level - final)

    echo "settle_g{$&gain_from}_g{$&gain_to}_{$skew_name}_us = $&settle"
    echo "excursion_g{$&gain_from}_g{$&gain_to}_{$skew_name}_mv = $&excursion"
    if settle > $settle_worst
      set settle_worst = "$&settle"
    end
    if excursion > $excursion_worst
      set excursion_worst = "$&excursion"
    end
    if final_error > $final_error_worst
      set final_error_worst = "$&final_error"
    end
  end
  destroy all
end

let vref_peak_ua = $vref_peak_worst * 1e6
echo "settle_us = $settle_worst"
echo "excursion_mv = $excursion_worst"
echo "vref_peak_ua = $&vref_peak_ua"
echo "final_error_mv = $final_error_worst"
.endc
.end
