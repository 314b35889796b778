# artpga

artpga is a low-power programmable-gain amplifier for the telemetry channel of a
power-management chip. It scales a divided-down rail or battery voltage, taken
against a 1.3 V reference, by 1, 2, 4 or 8 into the 2 pF sampling capacitor of the
chip's ADC. It is built from sg13_hv devices of IHP SG13G2 on the 3.3 V rail (3.0
to 3.6 V, -40 to 85 C) and draws 17.2 uA at typical, including its 1 uA reference
current. The first stages of the OTA and the buffer are chopped, so the chip can
cancel their offset by converting in both polarities. The IP has no logic, no clock
and no trim.

The feedback is buffered. A unity-gain buffer copies the output to the top of the
resistor ladder, so the weak output stage carries only the ADC's capacitor, and a
signal coupled from the input into the ladder meets the buffer's low output
impedance instead of reaching the output.

```
             10 kOhm (bench)      +-------+  VOUT
  VIN -------/\/\/\------- VIN ---|  OTA  |-----+------------------+----
                      +-- INN ---|       |     |                  |
                      |          +-------+     |   +--------+    === 2 pF (ADC)
                      |              | VBN     +---| BUFFER |--+  |
                      |  IREF --> [ BIAS ]         +--------+  |  VSS
                      |              (buffer INN tied to FB)   | FB
                      |   TAP   +---------+                    |
                      +---------| TG tree |<-- top ------------+
                                +---------+<-- t4    4 units
       G1 G1B G0 G0B ------------^     ^  <--- t2    2 units
                                       +------ t1    1 unit
                                       VREF = foot   1 unit
```

## Pins

| Pin | Direction | Range | Notes |
|---|---|---|---|
| VDD, VSS | supply | 3.0 to 3.6 V, 0 V | |
| IREF | input | 1 uA into the IP (0.85 to 1.2 uA) | reference current from the chip's bias generator |
| VREF | input | 1.3 V, 50 Ohm or less up to 2 MHz | ladder foot, sinks the ladder current (1.0 uA at typical with VOUT at 2.6 V) |
| VIN | input | VREF to VREF + 1.3 V / G | |
| G0, G0B, G1, G1B | input | VSS or VDD | gain = 2^(2 G1 + G0) |
| CHOP, CHOPB | input | VSS or VDD, complementary | chopper polarity, A with CHOP low |
| VOUT | output | 1.3 to 2.6 V | into 2 pF |

## Blocks

| Cell | File | Content |
|---|---|---|
| artpga_bias | spice/artpga_bias.spice, layout/bias.py | NMOS reference diode of four unit fingers, rhigh and MIM filter on VBN; drawn, 34.9 by 28.6 um |
| artpga_ota | spice/artpga_ota.spice, layout/amplifier.py | two-stage Miller OTA with a chopped first stage, NMOS pair of 40 um2 a side, 2 uA and 5 uA, 2.3 pF with a triode nulling resistor biased from a 0.5 uA replica of the output stage, 20 kOhm and 1.6 pF input pole on INP; drawn, 114.3 by 85.7 um |
| artpga_buffer | spice/artpga_buffer.spice, layout/amplifier.py | smaller two-stage Miller amplifier in unity gain with a chopped first stage, 2 uA and 5 uA, 0.29 pF with 41 kOhm nulling; drawn, 91.7 by 44.0 um |
| artpga_ladder | spice/artpga_ladder.spice, layout/ladder.py | eight rhigh units of four bars, a graded MIM shunt across each unit, six CMOS transmission gates; drawn, 141.8 by 198.6 um |
| artpga_core, artpga | spice/artpga.spice | the core wires the four blocks with estimated wire loads and keeps the two feedback joints as ports, which the loop benches break; the top joins them |

Every NMOS current source is a multiple of the bias diode's 2u/4u finger (0.25 uA).

## Results

The four cells are drawn (layout/), and every row below simulates their extracted
netlists. The top cell that joins them is not drawn, so its wiring is still the
schematic's wire-load estimates. The figures come from one `signoff run
signoff/artpga.toml` at the five corners (the four locked ones and ss_bcs_hot), in
the CI run of commit be35608 on a clean clone, which ended in SIGNOFF OPEN with the
model's settling row as its only open item (below). Each is the
worst over the output levels that its bench runs (VOUT at 1.3, 2.0 and 2.6 V, or
both ends of each gain's input range), over the corners, and over both chopper
polarities where a row runs both. The datasheet (doc/datasheet.rst) gives min, typ
and max of every row.

| Row | Limit | Worst | Corner | View | Status |
|---|---|---|---|---|---|
| Settled gain error, worst gain, typical (%) | at most 1 | 0.014 | tt | extracted | met |
| Settled gain error, worst gain (%) | at most 1 | 0.018 | ss_bcs_hot | extracted | met |
| Loop DC gain, gain 1 (dB) | at least 66 | 95.7 | ss_bcs_hot | extracted | met |
| Loop phase margin, gain 1 (deg) | at least 55 | 65.6 | ss_bcs_hot | extracted | met |
| Buffer phase margin (deg) | at least 55 | 66.2 | ss_bcs_hot | extracted | met |
| Gain-8 bandwidth (kHz) | at least 100 | 154 | ss_hot | extracted | met |
| Gain error at gain 8, VREF through 50 Ohm (%) | within 1 | -0.027 | ss_bcs_hot | extracted | met |
| Offset at gain 8, mean and three sigma, 40 samples (mV) | within 12 | 4.96 | tt | extracted | met |
| PSRR at 1 kHz, gain 1 (dB) | at least 45 | 62.8 | ss_hot | extracted | met |
| Supply current (uA) | at most 20 | 17.2 | tt | extracted | met |
| Gain-change settling to 1.3 mV, both skews (us) | at most 15 | 7.2 | ss_hot | extracted | met |
| Model gain-8 bandwidth against the transistors (%) | within 10 | -0.66 | ss_hot | model against extracted | met |
| Feedthrough at ten times crossover (dB, stretch) | at most -30 | -39.3 | ss_hot | extracted | met |
| Input noise at 10 kHz (nV/rtHz, stretch) | at most 200 | 135 | ss_hot | extracted | met |

The project adds rows of its own for the spread of IREF, which comes from the chip,
the second chopper polarity, mismatch at every corner, the chopped mode, events that
the chip causes, headroom, and the model's own bandwidth and settling (same run).

| Row | Limit | Worst | Corner | Status |
|---|---|---|---|---|
| Loop phase margin, gain 1, IREF 0.85 and 1.2 uA (deg) | at least 55 | 65.5 | ss_bcs_hot, 1.2 uA | met |
| Loop phase margin, gain 1, polarity B, with the IREF limits (deg) | at least 55 | 65.5 | ss_bcs_hot, 1.2 uA | met |
| Loop DC gain, gain 1, polarity B (dB) | at least 66 | 95.7 | ss_bcs_hot | met |
| Loop phase margin, gain 1, only wiring on VOUT (deg) | at least 55 | 80.6 | ss_bcs_hot | met |
| Buffer phase margin, IREF 0.85 and 1.2 uA (deg) | at least 55 | 64.0 | ss_bcs_hot, 0.85 uA | met |
| Buffer phase margin, polarity B, with the IREF limits (deg) | at least 55 | 61.7 | ss_bcs_hot, 0.85 uA | met |
| Gain-8 bandwidth, IREF 0.85 uA, both polarities (kHz) | at least 100 | 135 | ss_hot | met |
| Offset at gain 8, mean and three sigma, 40 samples, the same draws at every corner (mV) | within 12 | 5.03 | ss_cold | met |
| Gain-8 error of each sample, mean and three sigma, 40 samples, the same draws at every corner (%) | within 1 | -0.43 | ss_bcs_hot | met |
| Chopped offset at gain 8, mean of both polarities, three sigma of 40 samples, the same draws at every corner (mV) | within 0.25 | 0.058 | ss_cold | met |
| Chopped offset with CHOP clocked at 20 kHz, eight samples, tt only (mV) | within 0.25 | 0.038 | tt | met |
| Settling after a polarity change, gain 8, eight samples (us) | at most 15 | 3.43 | ss_hot | met |
| ADC kickback, 2 pF from VSS through 1 kOhm at VOUT 2.6 V, gains 1 and 8 (us) | at most 15 | 4.02 | ss_hot | met |
| Release after both chopper pins low through the supply ramp, at gain 1 with VIN at VREF (us) | at most 15 | 1.26 | ss_cold | met |
| The same release with VIN up before VDD, at gain 1 with VIN at VREF (us) | at most 15 | 0.19 | ss_cold | met |
| Least saturation margin, every amplifier and bias device, every gain, both polarities (mV) | at least 50 | 262 | ss_bcs_hot | met |
| Least overdrive of the better half of every closed switch (mV) | at least 100 | 393 | ss_cold | met |
| Gain-8 bandwidth of the model, fitted at the corner (kHz) | at least 100 | 155 | ss_hot | met |
| Settling to 1.3 mV of the model against the transistors, steps and gain changes (%) | within 10 | +54.3 | tt | unmet, out of reach after three recorded attempts |

The headroom rows read the extracted cells: operating_point copies the node voltages
of the extracted netlists onto kit replicas of each device, at every gain, both
polarities and both ends of the output range (`make op CORNER=ss_bcs_hot`). The least
margin is on the buffer's output PMOS at 2.6 V, and the least switch overdrive on a
ladder gate with the tap near 1.6 V.

The chopped first stages take the offset at gain 8 from -5.7 to +5.8 mV at mean and
three sigma (300 samples at tt on the extracted cells, `signoff sim signoff/artpga.toml
offset --corner tt --samples 300` on commit f66daa8, kept by `make offset-record`) to
0.058 mV when the ADC averages the two polarities (mean and three sigma of 40 samples,
the same draws at every corner). The same 300 samples give a gain error at gain 8 of
-0.56 to +0.52%. A polarity change settles in 3.4 us or less, so CHOP can be clocked
at up to about 25 kHz with the ADC sampling at the end of each half period
(doc/datasheet.rst, Chopped mode).

The loop keeps 75.2 deg or more at gains 2 to 8 at every corner, and the buffer
lags the output by 6.7 deg or less at the gain-1 crossover (loop bench, same run).

### Drawn cells

Each drawn cell has its own configuration of kind analog (signoff/artpga_bias.toml,
artpga_ota.toml, artpga_buffer.toml and artpga_ladder.toml) at tt, ss_hot and
ff_cold, with zero DRC errors and an LVS match, one row on the block alone, and the project's own
measurements of two of the kit's rules (layout/rules.py): the largest distance from
any part of an N+ area outside a well to a substrate tie (LU.b), the least space
beside a wide line less its rule, and in the ladder the metal or MIM over the rhigh
bodies. Each configuration ends in SIGNOFF OPEN, whose only open item is the Activ fill
blockage over the resistor bodies (signoff/pending, a row that the extraction tool
forces), and the ladder's also catches its planted layout fault (a tap strap one head
off, which LVS refuses). The figures below come from one run of each configuration on
commit 4eeea4a.

| Cell | Block row | Limit | Worst (corner) | LU.b distance (um) | Wide-line spacing margin (um) | Metal over rhigh (um2) |
|---|---|---|---|---|---|---|
| artpga_bias | OTA tail copy at 0.35 V of drain, 1 uA into IREF (uA), five corners | 1.9 to 2.1 | 1.947 (ss_cold) | 3.0 | 0.21 | |
| artpga_ota | DC gain in unity feedback (dB) | at least 80 | 100.7 (ss_hot) | 12.0 | 0.05 | |
| artpga_buffer | DC gain in unity feedback (dB) | at least 66 | 79.3 (ss_hot) | 14.0 | 0.05 | |
| artpga_ladder | gain-2, gain-4 and gain-8 tap ratios at 1.4 MHz against DC (%) | within 20 | -8.6 (ff_cold, gain 2) | 4.6 | 0.16 | 0 |

The drawn ladder puts 529 to 561 fF on FB at 2 MHz (ladder_block), 69 fF more than
the schematic ladder at tt, against 150 fF budgeted. Its high-frequency ratio stays
within 9.5% of the DC ratio at every tap and every corner and crossing, so the MIM
shunts keep their schematic grading.

### Crossings

The loop, buffer, closed-loop and supply benches were also run once at corners that
the sign-off corners do not hold (benches/crossings.toml, `make crossing BENCH=loop
CORNER=ff_hot_low`): ff transistors at 85 C and 3.0 V with bcs passives, ff with wcs
passives at -40 C and 3.6 V, ss with bcs passives at -40 C, and ss at -40 C and
3.6 V, each also with IREF at 0.85 and 1.2 uA and in both chopper polarities where the
rows run them. These runs simulate the extracted cells of commit ed5b766 and are not
part of CI.

| Figure | Worst | Where |
|---|---|---|
| Loop phase margin, gain 1 | 65.5 deg | ff, bcs, 85 C, 3.0 V, IREF 1.2 uA |
| Loop phase margin, gains 2 to 8 | 75.1 deg | ff, bcs, 85 C, 3.0 V |
| Buffer phase margin | 62.3 deg | ff, wcs, -40 C, 3.6 V, IREF 1.2 uA, polarity B |
| Buffer lag at the loop crossover | 6.7 deg | ff, bcs, 85 C, 3.0 V |
| Gain-8 bandwidth | 179 kHz | ss, wcs, -40 C, 3.6 V, IREF 0.85 uA |
| Current into VREF, VOUT at 2.6 V | 1.52 uA | ff, bcs, 85 C, 3.0 V |
| Supply current | 17.7 uA | ff, bcs, 85 C, 3.0 V |

One case did not give a figure: buffer_loop at ss, -40 C and 3.6 V with VOUT at 2.6 V,
where the operating point did not converge (gmin and source stepping failed, and the
transient fallback left VOUT at the rail), so its margin there is not measured. The
same bench converges at the five sign-off corners, and the case stands in the pending
list. The OTA alone and the ladder were not run again at the crossings after the
chopped stages were drawn.

## Model

model/artpga_model.sv is a real-number SystemVerilog model with the IP's pins (VDD,
VSS, IREF, VIN, VREF, the gain and chopper pins, VOUT). For each gain it closes
VOUT/VIN = H_in A / (1 + A B) about VREF: the OTA's input pole with the source
resistance as a parameter, an open loop A of four poles (or two and a complex pair)
fitted to VOUT/(filtered - INN) of the transistors, and a feedback B through the
buffer, the ladder and the tap. Every pole is a one-pole section in exact discrete
form. Beyond that it holds the slew rates, the output range (VDD as an input), the
gains that the transistors give for gain pins that do not complement and the shorts
that the tree makes meanwhile between the ladder's taps, the offsets of both
amplifiers with their polarity, a kick at each polarity change, the shift that equal
chopper pins cause, and NaN on VOUT for an unknown pin. It has no noise, no PSRR and no supply or IREF dependence beyond the
output range and its range warnings.

Two command benches fit it at each corner from the extracted cells (model/bench.tcl,
model/fit.py with scipy least squares). `model` runs it with sine tones in Icarus for
the gain-8 bandwidth; the fit refuses a set whose closed loop is more than 3% from the
transistors' in bandwidth or peaking. `model_step` runs the transistors' output steps
through 10 kOhm at each gain (1.35 to 2.55 V and back, 2.00 to 2.01 V) and the twelve
gain changes of the gain-change bench at both skews, replays them on the model
(model/replay.sv), and compares the settling to 1.3 mV (model/compare.py). In the
CI run of commit be35608 the 10 mV steps agree within 3.1% at every gain and corner
and the 1.2 V steps at gain 8 within 4.6%, but the 1.2 V steps at gains 1, 2 and 4
reach -11%, -30% and -16% and the gain changes +54%: the transistors' slews at gains
1 and 2 end in an overshoot that the model lacks, and their ladder taps move during a
gain change by more than the tree's shorts explain. The fitted closed loops read
within 2.2% of the measured ones in bandwidth and 0.35% in peaking. That row is unmet after three recorded attempts
(Design notes, Model settling against the transistors) and stands in the pending
list with its best figure.

The planted circuit fault ota_miller_doubled (tests/faults/) doubles the OTA's
Miller capacitor in the schematic and the layout, and the model's own gain-8
bandwidth row catches it. The planted fault chop_mirror_select_swapped puts the
chopper's mirror-select gates on the wrong pins in the switch table and both
schematics, and the loop's DC gain row catches it.

Records too long for CI come from the model: `make model-sweep`, `make model-step`
and `make model-chop` (CHOP clocked at 20 kHz with offsets drawn from the mismatch
spread and an ADC that averages each pair of half periods). The datasheet gives them.

## Main curves

![Power-up and the four gain codes at tt](doc/function_tt.png)

![Broken main loop at the four gains, tt](doc/loop_tt.png)

![Closed loop at the four gains, extracted and model, tt](doc/closed_loop_tt.png)

![Output steps at the four gains, extracted and model, tt](doc/model_steps_tt.png)

![artpga_bias](doc/layout_artpga_bias.png)

![artpga_ota](doc/layout_artpga_ota.png)

![artpga_buffer](doc/layout_artpga_buffer.png)

![artpga_ladder](doc/layout_artpga_ladder.png)

The plots are made by `make plots`, the curves by doc/plot_curves.py from fresh tt
runs of the function, loop, model and model_step benches on the extracted cells and
from the model's sweep, and the layout pictures by doc/plot_layout.py from the GDS that
`make gds` builds.

## Use

The project needs the sign-off tool `signoff`, whose last line is the verdict, and
ngspice with the OSDI models, KLayout, Magic, Netgen, Icarus Verilog and tclsh, and
the IHP SG13G2 PDK under `$PDK_ROOT`. Python packages go into a virtual environment
in build/venv (`make setup`). Only a run that ends in SIGNOFF PASS is signed off. A
run that ends in SIGNOFF OPEN has every failure on the pending list (signoff/pending),
which `make check` prints.

On a fresh clone `make sim` is the first command to try. It draws the four cells
into build/gds first, since every bench simulates their extraction, and so do
`make bench`, `make op` and `make model-fit`.

| Command | What it runs |
|---|---|
| `make sim` | the function bench at tt, printing the four settled gains |
| `make bench BENCH=loop CORNER=ss_cold` | one bench at one corner |
| `make op CORNER=ss_cold` | saturation margins of every amplifier and bias device and the overdrive of every closed switch, on the extracted cells |
| `make crossing BENCH=loop CORNER=ss_bcs_hot` | one bench at a crossing of corners |
| `make gds` | the GDS of the four drawn cells in build/gds, from layout/draw.py |
| `make test` | the benches' measurements on ideal stand-ins, the rule measurements on small layouts, the pole fit, the model and the datasheet tables, all with known answers (tests/) |
| `make check` | the tests, the GDS, every configuration in signoff/, then the pending list |
| `make model-fit CORNER=ss_hot` | the model bench at one corner, which leaves the fitted artpga_fit.svh in build/signoff/artpga.sim.model/spec/model/CORNER |
| `make model-sweep`, `make model-step` | the model's fine sweep and step response at each gain, in build/model |
| `make model-chop` | the model clocked at 20 kHz with drawn offsets, in build/model |
| `make model-compare CORNER=tt` | the model against the transistors' steps and gain changes at one corner |
| `make datasheet` | the datasheet's tables, from the last `signoff run signoff/artpga.toml` and the kept offset record |
| `make offset-record` | the offset bench over 300 mismatch samples at tt on the extracted cells, kept in doc/records/offset_tt_300.csv with its run for the datasheet's headline |
| `make plots` | the curves and layout pictures in doc/ |

CI runs `.ci/run`, which installs what it uses and calls `make check`. On a clean
clone of commit ae3e49f with an empty HOME it took 1173 s on 8 cores (111 minutes of
CPU), the apt packages and the virtual environment included, and ended with exit 0:
SIGNOFF OPEN for signoff/artpga.toml, whose only open item is the model's settling
row with its three recorded attempts, and SIGNOFF OPEN for the four cell
configurations, whose only open item is the Activ fill blockage row of the pending
list.

## Documents

- doc/datasheet.rst, the datasheet, with every figure marked model, schematic or extracted
- doc/design_review.rst, the faults found in the plan and the test that covers each
- doc/design_notes.rst, the failures met while designing, with cause and fix
