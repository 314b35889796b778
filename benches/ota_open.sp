artpga_ota open loop in unity feedback
.param iref=1u
.param polarity=0
.param vcm=2.0
.options method=gear reltol=1e-4

* SUPPLIES AND BIAS
.include spice/artpga_bias.spice
Vdd vdd 0 {vdd}
Iref 0 iref {iref}
Xbias 0 iref vbn artpga_bias

* CHOP PINS THROUGH 1 KOHM
Vchop chops 0 {polarity * vdd}
Vchopb chopbs 0 {(1 - polarity) * vdd}
Rchop chops chop 1k
Rchopb chopbs chopb 1k

* AMPLIFIER
Vin inp 0 {vcm}
Xota vdd 0 vbn inp inn out chop chopb artpga_ota
Cload out 0 2.12p ; ADC 2 pF, buffer input 0.1 pF, wire 20 fF

* LOOP BREAK
* Tian's method, so INN keeps loading OUT: Vprobe injects the voltage and Iprobe the current.
Vprobe inn out dc 0 ac 1
Iprobe 0 out dc 0 ac 0

.control
op
let offset = (v(out) - v(inp))*1e3
echo "offset_mv = $&offset"

* voltage and current injection
ac dec 40 0.1 1g
alter Vprobe acmag=0
alter Iprobe acmag=1
ac dec 40 0.1 1g

* loop gain from both runs
let tv = -ac1.v(out)/ac1.v(inn)
let iy = -ac2.i(vprobe)
let ti = (1 - iy)/iy
let loop = (tv*ti - 1)/(tv + ti + 2)
let mag = db(loop)
let phase = 180/pi*cph(loop)
let gain0 = mag[0]
echo "dc_gain_db = $&gain0"
meas ac ugf when mag=0 fall=1
meas ac phase_ugf find phase when mag=0 fall=1
let ugf_mhz = ugf/1e6
let pm = 180 + phase_ugf
echo "ugf_mhz = $&ugf_mhz"
echo "pm_deg = $&pm"

* supply current
tran 10n 20u
meas tran iavg avg i(vdd) from=10u to=20u
let idd = -iavg*1e6
echo "idd_ua = $&idd"
.endc
.end
