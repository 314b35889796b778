* ideal stand-ins for the leaf cells

.subckt artpga_bias vss iref vbn
Rref iref vss 100k
Rvbn vbn vss 1meg
.ends artpga_bias

* two poles, DC gain that moves with the input level, offset and supply coupling
* The pole nodes carry the names of the drawn cell's inner nodes, which benches nodeset.
* The chopper pins give the sign of the offset that flips (sa_offset) and leave
* sa_residual alone. Equal pins take the gain away, as both pins low do in the OTA.
.subckt artpga_ota vdd vss vbn inp inn out chop chopb
Bsign sign vss V = (v(chopb) - v(chop)) / {vdd}
Bgain n1 vss V = {sa_gain} * (1 + {sa_slope} * (v(inp) - 2.0))
+ * (abs(v(sign)) * (v(inp) - v(inn) + {sa_residual}) + v(sign) * {sa_offset})
R1 n1 first 1k
C1 first vss {1 / (6.283185307 * 1e3 * sa_p1)}
E2 n3 vss first vss 1
R2 n3 zero 1k
C2 zero vss {1 / (6.283185307 * 1e3 * sa_p2)}
Bout n5 vss V = v(zero) + {sa_supply} * v(vdd)
Rout n5 out {sa_rout}
Idd vdd vss {sa_idd}
* input junction to the VDD well
Dinput inp vdd standin_junction
.model standin_junction d is=1e-14
.ends artpga_ota

* two poles, with a noisy resistor in series with the input
.subckt artpga_buffer vdd vss vbn inp inn out chop chopb
Rnoise inp in2 {sb_rnoise}
Bgain m1 vss V = {sb_gain} * (v(in2) - v(inn))
R1 m1 first 1k
C1 first vss {1 / (6.283185307 * 1e3 * sb_p1)}
E2 m3 vss first vss 1
R2 m3 mid 1k
C2 mid vss {1 / (6.283185307 * 1e3 * sb_p2)}
E3 out vss mid vss 1
.ends artpga_buffer

* units of 1, 1, 2 and 4 from the foot, and the tree of gates
.subckt artpga_ladder vdd vss top foot g0 g0b g1 g1b tap
R1 foot t1 {sl_unit}
R2 t1 t2 {sl_unit}
R3 t2 t4 {2 * sl_unit}
R4 t4 top {4 * sl_unit}
* each gate is a conductance of 1 S when its control is high and 1 pS when it is low
Btop top pa I = (v(g0b) > 1.5 ? 1 : 1e-12) * (v(top) - v(pa))
Bt4 t4 pa I = (v(g0) > 1.5 ? 1 : 1e-12) * (v(t4) - v(pa))
Bt2 t2 pb I = (v(g0b) > 1.5 ? 1 : 1e-12) * (v(t2) - v(pb))
Bt1 t1 pb I = (v(g0) > 1.5 ? 1 : 1e-12) * (v(t1) - v(pb))
Ba pa tap I = (v(g1b) > 1.5 ? 1 : 1e-12) * (v(pa) - v(tap))
Bb pb tap I = (v(g1) > 1.5 ? 1 : 1e-12) * (v(pb) - v(tap))
.ends artpga_ladder
