artpga_buffer open loop, unity gain, Tian break between out and inn
.param iref=1u
.param polarity=0
.param vin=2.0

* SUPPLIES AND BIAS
.include spice/artpga_bias.spice
.include spice/artpga_ladder.spice
VDD vdd 0 {vdd}
VREF vref 0 {vref}
Iref 0 iref {iref}
Xbias 0 iref vbn artpga_bias

* INPUT
VIN vin 0 {vin} ac 0
Rsource vin inp 1k

* CHOP PINS THROUGH 1 KOHM
Vchop chops 0 {polarity * vdd}
Vchopb chopbs 0 {(1 - polarity) * vdd}
Rchop chops chop 1k
Rchopb chopbs chopb 1k

* BUFFER AND LOOP BREAK
Xdut vdd 0 vbn inp inn out chop chopb artpga_buffer
Vbreak inn out dc 0 ac 1
Ibreak 0 inn dc 0 ac 0

* LADDER AS BUILT, CODE 00
* The tap carries the OTA input, 65 fF at tt by buffer_loop.
Xladder vdd 0 out vref 0 vdd 0 vdd tap artpga_ladder
Ctap tap 0 65f

.options method=gear reltol=1e-4
.control
save v(inp) v(out) v(inn) i(vbreak) i(vdd)

* SUPPLY CURRENT
tran 10n 2u
meas tran idd_avg avg i(vdd) from=1u to=2u
let idd_ua = -idd_avg*1e6
echo "idd_ua = $&idd_ua"

* OFFSET
op
let offset_mv = (v(out) - v(inp))*1e3
echo "offset_mv = $&offset_mv"

* LOOP GAIN
ac dec 50 1 1g
alter vbreak ac=0
alter ibreak ac=1
ac dec 50 1 1g

* Tian's return ratio, positive for negative feedback
let e = 2*(ac1.i(vbreak)*ac2.v(inn) - ac1.v(inn)*ac2.i(vbreak)) + ac1.v(inn) + ac2.i(vbreak)
let t = 1/(1/e - 1)
let t_db = db(t)
let t_deg = 180/pi*cph(t)
meas ac gain_1hz find t_db at=1
meas ac gain_1khz find t_db at=1k
let dc_gain_db = gain_1hz
let loop_1k_db = gain_1khz
meas ac ugf_hz when t_db=0 fall=1
meas ac phase_ugf find t_deg at=ugf_hz
let ugf_mhz = ugf_hz/1e6
let pm_deg = 180 + phase_ugf

* The effective second pole is read where the phase has fallen 45 deg past the integrator.
meas ac f135_hz when t_deg=-135
let p2_ratio = f135_hz/ugf_hz

echo "dc_gain_db = $&dc_gain_db"
echo "loop_1k_db = $&loop_1k_db"
echo "ugf_mhz = $&ugf_mhz"
echo "pm_deg = $&pm_deg"
echo "p2_ratio = $&p2_ratio"

* CLOSED-LOOP LAG
alter ibreak ac=0
alter vin ac=1
ac lin 7 1.4meg 2meg
let lag = -180/pi*ph(v(out)/v(inp))
meas ac lag_1m4 find lag at=1.4meg
meas ac lag_2m find lag at=2meg
let lag_1m4_deg = lag_1m4
let lag_2m_deg = lag_2m
echo "lag_1m4_deg = $&lag_1m4_deg"
echo "lag_2m_deg = $&lag_2m_deg"
.endc
.end
