artpga input-to-output feedthrough at ten times the gain-1 crossover

.param iref=1u
.param polarity=0

* SUPPLIES AND REFERENCES
Vdd vdd 0 {vdd}
Vss vss 0 0
Vref vref 0 {vref}
Iref vdd iref {iref}

* INPUT THROUGH 10 KOHM
Vsig sig 0 dc 2.0 ac 0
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

* DEVICE, MAIN LOOP BROKEN AT THE TAP
.include spice/artpga.spice
Xcore vdd vss iref vref vin g0 g0b g1 g1b chop chopb vout tap inn fb fb artpga_core

* TIAN PROBE, SHORT AND IDLE FOR THE CLOSED-LOOP RUN
Vprobe tap inn dc 0 ac 1
Iprobe 0 tap dc 0 ac 0

* ADC LOAD
Cadc vout vss 2p

* A small-signal bench takes a larger shunt to ground on every node than the
* precision benches, because its operating points at some levels converge only
* with it. The 0.1 nS moved the buffer margin at tt by 0.1 deg against 3.3 pS.
.options method=gear reltol=1e-4 rshunt=1e10

* START OF THE OPERATING POINT
* The drawn buffer's series rppd bars leave Newton cycling at some levels when it starts
* from zero. These nodesets only set where it starts.
.nodeset v(xcore.xota.first)={vdd - 0.8} v(xcore.xota.zero)={vdd - 0.8} v(xcore.xbuffer.first)={vdd - 0.8} v(xcore.xbuffer.mid)={vdd - 0.8}

.control
save v(tap) v(vout) vprobe#branch

* loop crossover by Tian's formula
alter @vprobe[acmag] = 1
alter @iprobe[acmag] = 0
ac dec 40 1k 1g
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 40 1k 1g
let loop = -1 / (1 - 1 / (2 * (ac1.i(vprobe) * ac2.v(tap) - ac1.v(tap) * ac2.i(vprobe)) + ac1.v(tap) + ac2.i(vprobe)))
let loop_db = db(loop)
let crossover = -1e6
meas ac crossover when loop_db=0

* closed-loop response at ten times the crossover
alter @iprobe[acmag] = 0
alter @vsig[acmag] = 1
ac dec 40 1k 1g
let response_db = vdb(vout)
let tenfold = 10 * ac2.crossover
let feedthrough = 1000
meas ac feedthrough find response_db at=$&tenfold
let crossover_mhz = ac2.crossover / 1e6
echo "crossover_g1_mhz = $&crossover_mhz"
echo "feedthrough_db = $&feedthrough"
.endc
.end
