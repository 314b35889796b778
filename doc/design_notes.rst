Design notes
============

Each entry is a failure met while building artpga, with its cause and the fix that
went in. Figures name the bench and corner that gave them.

OTA phase margin at ff_cold
---------------------------

The first OTA (mirror load 12u/1.5u, Cc 2.17 pF, Rz 13 kOhm) had 66.3 deg of margin
alone in unity gain at ff_cold (ota_open), against 68 deg in the loop budget. The
output pole sat too close to the crossover because gm2 was only 78 uS. We raised the
W/L of the mirror load and of the second-stage PMOS to 13, which took gm2 to 90 uS,
and set Cc to 2.29 pF and Rz to 11.6 kOhm. The worst margin is now 69.3 deg
(ff_cold, IREF 0.85 uA).

OTA nulling resistor against feedthrough
----------------------------------------

With Rz near 1.2/gm2 the margin passed 70 deg, but the OTA alone then fed its input
through at -26.8 dB at ss_cold, ten times above its crossover. A resistor that
moves the zero onto the output pole flattens the roll-off above crossover. We backed
Rz off to 1.05/gm2 at tt. The feedthrough stretch row is still missed (see the
README).

Buffer second pole
------------------

The buffer's second pole, read where its loop phase reaches -135 deg, sits at 1.4 to
2.5 times its unity-gain frequency (buffer_open), against 2.5 in the loop budget.
gm2 of 75 to 90 uS at 4 uA cannot push the output pole further with about 0.4 pF on
FB, and a smaller Cc would break the 7 deg lag budget. We placed the nulling zero
near the output pole instead (Rz about 41 kOhm, three times 1/gm2), which held the
buffer's margin at 63 deg or more at tt with the real ladder (buffer_loop). That
zero does not track gm2, which a crossing of corners showed (below).

Ladder shunts per section
-------------------------

With one MIM of C_u/n across each section (C_u = 1.2 pF), the gain-2 tap was 42%
low at 3 MHz and 12 deg late at 300 kHz (ladder_block). The rhigh units carry about
70 fF each to the substrate, and a shunt across a whole section cannot swamp the
capacitance of the nodes inside it. Every unit now has its own shunt, graded so that
each carries the substrate current of the nodes below it (250 fF at the foot to
2.97 pF at the top). The worst high-frequency ratio error is 11.5% (gain 8, 1.4 MHz,
ss_hot) against the 20% budget. The price is a larger load on FB, 0.36 to 0.52 pF
against the 0.3 pF budget.

Ladder resistance
-----------------

Bars of l = 68 um gave 8 R_u = 1.335 MOhm. l = 66.2 um gives 1.300 MOhm at tt.

Singular matrix in the rhigh chains
-----------------------------------

With no current in a chain of rhigh bars (VOUT = 1.3 V, so FB = VREF), the
operating point reports a singular matrix at the inner nodes of the chain and at the
bias filter, and ngspice falls back to gmin stepping. At ss_cold that fallback
failed. Every simulation now runs with rshunt = 1e12 (see below).

Bench parameters from the control language
------------------------------------------

``alterparam vtarget = $tenths / 10`` set the parameter to 13, not 1.3, because
alterparam takes one token. The closed-loop and supply-rejection runs then drove
the input to the rail and read -110 dB of gain. The value is now computed with
``let`` first and passed as ``$&target``.

Figure names in loops
---------------------

``echo "pm_g$gain""_deg"`` printed the quotes into the figure name. Names built in
ngspice loops use ``{$gain}``, which ends the variable name cleanly.

Buffer margin at a crossing of corners
--------------------------------------

The buffer met its rows at the four sign-off corners (58.4 deg at ff_cold), but at
ss transistors with bcs passives, 85 C, 3.0 V and IREF at 0.85 uA it read 53.3 deg
at VOUT = 1.3 V (buffer_loop with benches/crossings.toml). Its margin rests on the
left-half-plane zero of the nulling resistor, at 1/(Cc (Rz - 1/gm2)). Rz is rppd,
nearly flat in temperature and 10% low at bcs, while gm2 falls when hot, at low
IREF and at 1.3 V, where the ladder draws no current. The zero then moves up and
gives back less phase. A Miller capacitor of 0.29 pF instead of 0.24 pF lowers the
buffer's crossover instead. The crossing now reads 60.9 deg, the four corners 67.4
deg or more, and the lag at the loop crossover grew from 5.5 to 6.8 deg. A larger
second-stage current (6 uA) reached only 57 deg at the crossing.

Operating point without rshunt
------------------------------

Without rshunt the operating point of the loop bench at ss_cold failed at gains 2
and 4 with VOUT at 2.6 V. Gmin stepping and source stepping failed, and the
transient fallback stopped with a timestep too small. The matrix is reported
singular at the junctions between rhigh bars, and the r3_cmc model warns that its
internal voltages exceed vmax on the way. Nodesets on VOUT, FB and the tap made it
converge, but every run still passed through gmin stepping. With rshunt = 1e12 no
run reports a singular matrix. We kept rshunt. It adds about 2 pA to each node,
which is invisible in every row but dominates the off-gate leakage figure of
ladder_block (about 200 pA, against 0.014 pA without it).

A floating gate is not caught by the simulator
----------------------------------------------

A misspelled gate net on one NMOS of the tree (so that the gate floats) passed
function and closed_loop at tt with and without rshunt. The PMOS half carries the
tap alone, and no figure moves. tests/test_netlists.py now fails any net of a cell
with no DC path, and it finds that planted case.

Ideal stand-ins for the bench tests
-----------------------------------

The first stand-in ladder used ngspice voltage-controlled switches. In the
operating point they stayed at their off resistance whatever their control voltage,
so the tap reached the OTA through 1 TOhm and the loop test read 73 dB instead of
80 dB. The gates of the stand-in are now B-source conductances switched by their
control. Note also that ngspice knows no ``pi`` inside a brace expression of an
element value, so the stand-ins write 2 pi out as a number.

Buffer loop bench with the OTA at its operating point
-----------------------------------------------------

The buffer's broken loop used to drive the buffer from a bench source while the OTA
ran open-loop as a load, with its output at VDD - 75 mV and its output PMOS in
triode. The bench now keeps the whole core. An inductor from the tap to INN closes
the main loop for the operating point and opens it at AC, where a large capacitor
holds INN at ground, so the OTA sits at its real operating point and its output
impedance is the buffer's source. The OTA input that the tap loses is put back as a
capacitor of the value measured at INN in the same run (58 to 67 fF over the
corners). The first inductor, 1 GH, rang with the ladder's capacitance near 1 Hz
and read the buffer's DC gain 5 dB low at 0.1 Hz (74.0 dB against 79.3 dB at 1 Hz,
tt, VOUT at 1.3 V). At 1e15 H the loop gain is flat from 0.1 to 100 Hz (79.1 dB at
both points), near the 80.3 dB of the buffer alone at 2.0 V (buffer_open, tt).

Buffer margin against the drawn ladder's load on FB
---------------------------------------------------

The drawn ladder is expected to add 100 to 145 fF to the 0.36 to 0.52 pF that the
schematic ladder puts on FB. With 150 fF more on FB the buffer fell from 61.2 to
55.9 deg at ss_bcs_hot with IREF at 0.85 uA and VOUT at 1.3 V (buffer_loop), below
the 58 deg that we hold before drawing. Four changes were run at that case and at
ff_cold:

- Miller capacitor 0.32 pF: 59.3 deg, but the lag at the main loop's crossover grew
  and the loop lost 0.6 deg at ss_bcs_hot (57.9 deg with 0.85 uA).
- Nulling resistor 50 kOhm: 60.4 deg, 62.5 deg at ff_cold with IREF at 1.2 uA.
- Second stage at 5 uA instead of 4 uA, XM6 and XM7 widened at the same current
  density: 61.9 deg, 66.3 deg at ff_cold, loop margin unchanged, supply current
  16.7 uA instead of 15.7 uA.
- 5 uA and 50 kOhm together: 66.7 deg, but 58.9 deg at ff_cold with IREF at 1.2 uA,
  where the zero falls too far below the buffer's crossover.

We took the 5 uA second stage. Without the added load the buffer keeps 67.3 deg or
more at the five corners with both IREF values (signoff run on the schematic).

Ladder unit size from 300 mismatch samples
------------------------------------------

The 40-sample run had put the three-sigma spread of the gain-8 error at 0.66%,
above the 0.6% budget. A run of 300 fixed-seed samples at tt (offset bench,
``signoff sim signoff/artpga.toml offset --corner tt --samples 300``, 29 s) gives a
sigma of 0.195%, so three sigma is 0.585% about a mean of 0.020%. The ladder's own
ratio spreads the same, 0.586%. The 40-sample figure was sampling error (its sigma
has about 11% standard error). The units therefore stay at four bars of
2.3 by 66.2 um (609 um2 a unit). The same run puts the offset's three sigma at
5.9 mV about a mean of -0.06 mV.

Drawing the OTA and the buffer
------------------------------

Both amplifiers come from one floorplan in layout/amplifier.py. The sink row sets
the width (twenty 2u/4u fingers, 88 um), the input pair and the mirror load are each
a D A B B A D row, and the nulling resistor and the MIM sit to the right. The mirror
loads became two fingers each for their rows. Failures met on the way:

- M3.d and M4.d (minimum area) at the via stack from Metal2 to Metal5 on OUT. The
  kit's stack draws pads too small for the intermediate metals, so 0.7 um pads of
  Metal3 and Metal4 were added.
- Cnt.b where two tie PCells touched (ring corners, and the well tie against the VDD
  rail). Their end contacts came 0.15 um apart. The strips now keep a 0.4 um Activ
  gap under one pSD and are joined in Metal1.
- M1.b notches at the same joints, because the joining Metal1 stopped short of the
  PCells' own. The joints now overlap both strips.
- Magic extracts each rppd bar body as a floating net with 2.6 to 4.2 fF to VSS. It
  does nothing electrically but adds about 8 fF (OTA) and 11 fF (buffer) to the
  wiring figure.

The extracted nodes carry more than the 5 fF a node that the schematic estimated
(OTA: first stage 24 fF, mirror 17 fF, output 43 fF; buffer: 11, 12 and 25 fF), yet
the block figures barely move: OTA 1.570 MHz and 71.6 deg against 1.574 MHz and
71.6 deg on the schematic, buffer 16.5 MHz and 83.8 deg against 16.5 MHz and
83.0 deg (ota_open and buffer_open, tt).

Drawing the ladder
------------------

The bars stand in one row of 34 at a 3.3 um pitch, ordered x C B A C C A B C, sixteen
bars of units 5 to 8, C B A C C A B C x (x a dummy on VSS), so every section has its
centroid at the array centre and the only long crossings are on junctions 2, 6 and
12. The MIMs sit in three rows below the array. Failures met on the way:

- TM1.b at seven places and five MIMs shorted in LVS. Each bar of metal was drawn
  half its width past its end points, so the TopMetal1 bridge from one MIM reached
  the top plate of the MIM that it left. Bars now end at their end points.
- Shunts 5% larger (about what a regrading would need) pushed XC7 off the drop of
  t6. The gap between XC8 and XC7 is now centred between the drops of t7 and t6, and
  XC8 grows to the left, moving the array to the right.
- TM1.b with shunts 1.2 times larger. The kit's cmim ends its top plate from 0.4 um
  inside to 0.055 um outside the MIM, depending on its size. Bridges start 2.2 um
  from the MIM, and the MIMs stand 5 um apart.
- V2.b with shunts 1.2 times larger, where the t1 bus via landed 0.2 um from its
  drop via. The bus now sits on the drop or at least 1 um past it.
- Neighbouring tracks below the array coupled t1 to t4 (8.8 fF) and t4 to the top
  (5.5 fF), which loads FB with the difference of their signals. The tracks are now
  ordered by junction at a 1.2 um pitch, which took the weighted coupling from 18.8
  to 12.1 fF.

The layout stays DRC clean with every shunt side scaled from 0.7 to 1.3 times, so a
regrading needs only the side table and the schematic.

Load of the drawn ladder on FB
------------------------------

Above the ladder's RC corner the graded shunts hold bar junction p at p/32 of FB,
so a capacitance C_p there loads FB by (p/32) C_p. For the extracted ladder the sum
of (p/32) C_p over the 32 junctions is 95.4 fF, and the couplings between
junctions, weighted by the difference of their p, add 12.1 fF. A current drawn at
junction p divides again between the stacks above and below it, so the (p/32)^2
weighting is closer to what FB sees: 63.3 fF plus 3.7 fF of couplings, 67 fF,
against 69 fF measured (ctop_g1_2m_ff 544.4 fF extracted, 475.2 fF on the schematic
without its plate estimates, ladder_block at tt). The budget was 150 fF.

The extracted ladder holds its high-frequency ratio within 9.5% of the DC ratio at
every tap, corner and crossing (gain 2 at ff_cold is the worst, gain 8 stays within
5.4%), against the 20% budget. The shunts therefore keep their schematic grading.

Own rule measurements
---------------------

- A space check of each metal against its own wide part found no pair between two
  wide lines, because a wide edge lies on its own metal's edge and shields it from
  the far side. The script now checks the whole layer and keeps the pairs with an
  edge on a wide edge over more than the run.
- A place was at first a facing pair within twice the rule. The drawn amplifiers had
  none in any class, so their spacing row had no figure. A place is now a pair within
  ten times the rule, which reads the amplifiers' closest wide Metal1 pair at
  0.48 um (margin 0.26 um).
- signoff judges a command bench only when it reads the netlist of the cell that it
  measures. The rule script reads $SIGNOFF_NETLIST and fails when it holds no
  subcircuit named as the GDS's top cell, so a row can't be met by another cell's
  layout.

Drawing the bias cell
---------------------

The reference diode is one row of four 2u/4u fingers with an end dummy at each side,
the filter resistor four 20 um rhigh bars in series beside the 20 um MIM, all in one
ptap1 ring. DRC and LVS passed on the first drawing. The rule script then refused
the cell with "no shapes on NWell", because it demanded a well in every layout as a
guard against a garbled file, and the bias cell has no PMOS. NWell is no longer a
required layer, and a layout with no well has its own known-answer test. The four
bars measure 118.9 kOhm against 118.4 kOhm for the single 80 um bar at tt.

Feedback fit at ss_bcs_hot
--------------------------

The first whole run stopped at ss_bcs_hot, where the least-squares fit of the
gain-1 feedback response ran out of its 2000 function evaluations. The two fitted
poles had met near 23 MHz, where the problem is badly scaled, and the solver crawled
along the valley. Scaling the parameters by the Jacobian (x_scale="jac") converges
in 23 evaluations to a lower residual (0.09% against 0.11%), and every corner now
fits with its largest residual at 1.4% (model bench).

Model step and loop delay
-------------------------

The first model held each section's input over the step and took INN from the
previous step. That leaves a step of delay around the loop and half a step of lead
in every section, and at 1 ns it read the gain-1 bandwidth 2.6% low against the
fitted functions (2710 against 2782 kHz at tt). Each section is now exact for an
input that moves in a straight line across the step, and the loop is solved for the
present step in closed form. The gain-8 half-power frequency from sine tones then
read 210.033 kHz at 1, 2, 5 and 10 ns alike (fit at tt), so the tone bench runs at
5 ns.

Half power against 3 dB
-----------------------

The tone bench first took the -3 dB point at half power (3.01 dB), while the
transistors' measurement takes 3.00 dB below the low-frequency gain. Near the
corner the response falls about 4.3 dB a neper, so the model read 0.24% high
against its own fitted functions. Both now use 3 dB exactly, and the model reads
209.60 kHz against 209.58 kHz from NumPy at tt.

Tone bench settling under a slower loop
---------------------------------------

The tone bench held each DC level for a fixed 20 us and failed when VOUT still moved
by more than 1 uV in the last microsecond. With the OTA's Miller capacitor doubled
(the model fault) the gain-8 loop is half as fast, and the bench stopped at four
corners before measuring anything, which signoff rightly refused as a catch. The
bench now holds a level until it settles, up to 1 ms.

Bias row at the cold corner
---------------------------

The first row of the bias cell held VBN between 0.63 and 0.68 V at tt, ss_hot and
ff_cold. VBN rises to 0.756 V at ss_cold, so the window said nothing about the
corner where the tail has the least headroom. The row now takes the OTA's tail copy
at 0.35 V of drain, which reads 1.946 to 1.970 uA over the five corners against 1.9
to 2.1 uA, and the bias configuration runs ss_cold and ss_bcs_hot as well.

Fill blockage and the extraction
--------------------------------

The first cut drew the kit's no-fill layers (datatype 23) on every filled layer over
the resistor bars and the MOS rows. LVS of the bias and ladder cells then lost every
rhigh device and split the diode row into floating gates. Magic reads the Activ
blockage (1/23) as an obstruction type on its active plane, which replaces the
diffusion and the resistor bodies beneath it. The blockage on GatPoly, Metal1 to
Metal5 and both top metals extracts cleanly and stays. Activ is left off, because
the kit's filler already keeps Activ fill 1.1 um from GatPoly and 0.42 um from Activ
(AFil.c, AFil.c1), so only the resistor bodies, which carry PolyRes but no GatPoly,
stay open to Activ fill. The rule script prints that area on its own
(activ_nofill_open_um2) and the row stays pending.

Nulling resistor against gm2
----------------------------

The OTA's nulling resistor was one rppd bar of 11.6 kOhm. Its value is nearly flat in
temperature and 10% low at bcs passives, while gm2 follows the second stage's current
and temperature, so gm2 Rz ran from 0.80 at ss_bcs_hot (a right-half-plane zero near
27 MHz, 59.9 deg of loop margin) to 1.36 at ss_cold. We replaced the bar with a PMOS
in triode (XMrz, 40 um by 1.2 um) whose gate comes from a replica of the output stage.
XM8 copies the VSG of XM6 at its current density, XM9 below it sets the gate of XMrz,
and XM10 carries 0.5 uA. The source of XMrz sits at the gate of XM6, so its VSG is that
of XM9 and its conductance follows gm2 over process, temperature and IREF.

gm2 Rz now reads 1.32 to 1.57 over the five corners, IREF 0.85 to 1.2 uA and VOUT 1.3
and 2.6 V (operating_point on the schematic with the gm of XM6 and the gds of XMrz
printed, run once outside CI). The loop margin at gain 1 reads 65.5 deg or more in
both polarities and at both IREF limits (loop, extracted, five corners). A wider
XMrz (44 um) centred gm2 Rz on 1.21 to 1.43, but the margin at ss_bcs_hot fell to
63.1 deg (loop on the schematic), so XMrz stays at 40 um.

Feedthrough and the input pole
------------------------------

No nulling resistor gave the feedthrough stretch row: the OTA's output pole would
have to sit near three times the crossover, which leaves under 55 deg. We placed a
pole on INP inside the OTA, ahead of the input chopper: 20 kOhm of rppd and a 1.6 pF
MIM, near 5 MHz. INN does not pass through it, so the loop does not see it. The
feedthrough at ten times the crossover went from -24.9 dB (ss_cold) to -39.0 dB or
better at every corner in both polarities (feedthrough, extracted).

The pole costs little elsewhere. The input noise at 10 kHz reads 115 nV/rtHz at tt
and 134.8 nV/rtHz at ss_hot against 132 before (noise, extracted), since the rppd adds
about 18 nV/rtHz. The gain-8 bandwidth is unchanged within 2%. The gain-1 closed-loop
bandwidth falls from 2.68 to 1.90 MHz at tt and from 2.08 to 1.49 MHz at ss_hot
(closed_loop on the schematic, switched to gain 1 and swept to 1 GHz, run once
outside CI).

Model fit through the input pole
--------------------------------

The model bench took the OTA's open loop as VOUT / (VIN - TAP) from the VIN pin. With
the input pole inside the OTA that ratio carries the pole's lag, about 20 deg at the
gain-1 crossover, which is not in the loop, and the fitted gain-1 margins read low.
The open loop is now taken from the node behind the pole. The model leaves out the
input pole, which lies more than 20 times above the gain-8 bandwidth.

Drawing the chopped amplifiers
------------------------------

The pair and load rows became six fingers, D A B B A D, in one diffusion, with the end
dummies at the row's gate pitch. The bias cell's diode row kept its separate dummy
islands, and the first draw of the new rows removed the helper that the bias script
shared, so ``make gds`` stopped at the bias cell. The helper is back for that row.
The dummies short their source and drain to the drain of the A device next to them,
so the schematics carry them on d1 and LVS matches.

Final levels of the gain-change bench
-------------------------------------

The gain-change bench took each code's final level from an operating point. On the
extracted cells with the triode nulling resistor, the operating point at gain 4 failed
(gmin and source stepping both failed) and ngspice kept the previous solution, so the
final level of gain 4 read 1.462 V instead of 1.950 V and every change into gain 4
read as never settled (gain_change at tt). Each final level now comes from a 30 us
hold of the code from power-up, and a hold that still moves by 0.1 mV over its last
5 us leaves the level unset, so the changes into it fail. The row then read 5.6 us
at tt.

Operating points of the chopped buffer
--------------------------------------

With the chopped cells drawn, the operating point of buffer_loop at tt failed at
VOUT = 2.0 V on the extracted netlists (gmin and source stepping failed, and the
transient fallback either stopped or settled with VOUT at the rail), while the
schematics converged at every level. Putting the schematic buffer into the extracted
set, or replacing its four series rppd bars by ideal resistors, made every level
converge, so the cause is the r3_cmc bars of the drawn nulling resistor, the same
model that needed rshunt before. Nodesets, more iterations, KLU and a larger gmin did
not help. rshunt = 1e10 made every level converge with no fallback, but its leakage
from every node of the ladder (about 0.15 nA each) shifted the clocked offset at gain 8
to 1.05 mV (chop_clock at tt, eight samples), since the ladder carries only about
0.5 uA. rshunt = 3e11 also converges at every level, with no fallback, and reads
0.019 to 0.038 mV there, which is within the spread of the static polarities. The
analog configurations of the single cells keep 1e12.

The whole run then still failed buffer_loop at ss_cold with IREF at 0.85 and 1.2 uA.
The small-signal benches (loop, buffer_loop, closed_loop, feedthrough, psrr, noise)
now set rshunt = 1e10 in their own options and give Newton a start near the solution
with nodesets on the inner nodes of both amplifiers, while the precision benches
keep 3e11 from the configuration. With both, buffer_loop converges at every level and
IREF at ss_cold with no fallback, and its margin at tt moved by 0.1 deg.

Drawing in parallel
-------------------

The planted faults rebuild the GDS in parallel, and one build stopped with
"No such file or directory: /tmp/bondpad_code_pre.py". The kit's PCell library
writes a preprocessed module under a fixed name in the temporary folder and removes
it after loading, so two KLayout processes at once remove each other's file. Each
``make gds`` now runs KLayout with a temporary folder of its own. The same run
showed that an unknown cell name left ``make gds`` with exit 0, because KLayout
swallows ``sys.exit`` with a message; the script now raises an error instead.

A stale replica in the operating-point bench
--------------------------------------------

The operating-point bench reads each device's margin from a replica biased at the
extracted cell's node voltages, with the sizes typed from the schematics. The replica
of XMrz kept one finger after the schematic went to four, which the bench's current
balance could not see, since XMrz carries no DC current. tests/test_netlists.py now
compares every replica's W, L and ng with its schematic device. The margins did not
move (424.5 mV at tt).

Buffer loop at a cold crossing
------------------------------

buffer_loop at ss transistors, -40 C and 3.6 V (a crossing outside CI) found no
operating point at VOUT = 2.6 V, even with rshunt 1e10 and the inner nodesets, and the
transient fallback left VOUT at the rail. The same case converged when the nodesets
of VOUT, FB, the tap and INN were typed as 2.6 V for a run of that level alone. The
deck's nodesets are written with the level parameter but, within one deck that steps
the level with alterparam, they appear to keep the default level of 2.0 V, so the
start is poor at the ends of the range. The case stays in the pending list.

Model settling against the transistors
--------------------------------------

The model_step bench replays the transistors' output steps through 10 kOhm (1.35 to
2.55 V and back at every gain, and 2.00 to 2.01 V) and the gain-change bench's twelve
changes at both skews on the model, and reads the settling to 1.3 mV of both with the
same measurement. Its own row asks for the model within 10% of the transistors. The
10 mV steps and the gain-4 and gain-8 steps came within a few percent from the first
version, and three attempts went into the rest. Each was run at the five corners
(``make model-compare`` in a clean checkout of the commit named).

- Commit 530d851. The first section was limited to the rising and falling slew rates
  read from the transistors' gain-1 step, and codes that do not complement took their
  measured DC gain. Worst -71.8% (ss_cold, gain 4 to 2 with the complements early),
  and -67.2% at tt. Probing the ladder showed why: during the 50 ns skew the tree's
  halves join t4 to FB or t2 to t1, t4 moves by up to 650 mV, and the node then
  recovers through the ladder in 0.2 to 0.6 us, while the model switched its tap
  cleanly.
- Commit 485de34. The input pair's current saturates as tanh of its drive, and the
  nodes t4, t2 and t1 carry a deviation that a short through the tree sets and that
  recovers with each node's time constant, both measured at the corner from a 1 us
  short (model/ladder.sp). The gain-4 and gain-8 steps came within 2% and most changes
  within 20%, but the worst read +69.4% (ss_bcs_hot, gain 8 to 4, complements late):
  one fixed short time constant pulled nodes near 2.6 V as hard as nodes near 1.5 V.
- Commit 55741d9. Each kind of half pulls with a strength that goes as its overdrive
  squared, the NMOS gates at VDD over the lowest node and the PMOS gates at VSS under
  the highest, with the thresholds read from shorts at two levels; a move of t4
  carries t2 and t1 by the coupling of the shunts. A first threshold fit from the time
  to 63% of the pull's peak gave 0.25 V for the NMOS halves, which is not physical;
  reading the share of the way to FB taken after 30 ns gives 1.05 to 1.14 V. Worst
  +54.3% (tt, gain 8 to 4, complements early), 27 to 48% at the other corners.

What stays is of two kinds. In the gain changes the transistors' ladder nodes move in
ways that the shorts alone do not give: at tt, from gain 8 to 4 with the complements
early, t1 rises by 140 mV in 50 ns while the shorted t2 stays within 15 mV of its
share. We read this as the gate edges coupling onto the nodes through the drawn tree,
which was not simulated on its own. At gains 1 and 2 the transistors' slews end in an
overshoot that the model lacks: 19 mV after the gain-1 fall at tt and 3.6 to 4.8 mV
after the gain-2 steps. The probes show the OTA's tail node following INN down
through the fall and the mirror node swinging by up to 250 mV during the rise, and
their recovery at the end of the slew is the likely cause. The four-pole open loop
also reads the small-signal overshoot low at gains 1 and 2 (0.05 against 0.35% and
0.25 against 0.61% at tt), because the measured A has more lag and more gain above
5 MHz than an all-pole shape can follow, and weighting the fit toward the crossover
did not change that. The row stays in the pending list with its three records.

A pair pinned at its Q bound
----------------------------

With the complex-pair form allowed, the fit at tt chose a pair of Q 20 at 44 MHz over
four real poles, by a residual of 0.57 against 0.73%. Q 20 is the fit's upper bound:
the band ends at 10 MHz and the pair stands in for the excess phase and the Miller
feedforward above it, and it would ring in the time domain. The fit now drops a pair
that sits at its upper Q bound, and keeps the real form there; a test with a
feedforward zero above the band covers it.

A figure garbled by the simulator's warnings
--------------------------------------------

At tt the model bench once stopped with "no code_gain_1110", although ngspice had
printed it. The bench reads ngspice's output and its warnings through one pipe, and a
PSP warning on stderr landed inside the line. The bench now runs ngspice through
``stdbuf -oL``, as the sign-off tool does, so each line of output is written whole.
