artpga datasheet
================

artpga is a programmable-gain amplifier for the telemetry channel of a
power-management chip. It scales a divided-down rail or battery voltage, taken
against a 1.3 V reference, by 1, 2, 4 or 8 into the 2 pF sampling capacitor of the
chip's ADC. It is built from sg13_hv devices of IHP SG13G2 and draws 17.2 uA from
the 3.3 V rail at typical, its 1 uA reference current included.

- Gains 1, 2, 4 and 8, set by two bits and their complements
- Chopped first stages in the OTA and the buffer, set by CHOP and CHOPB, which cancel
  the offset when the ADC averages the two polarities
- Buffered feedback: the ladder is driven by a unity-gain buffer, so the input reaches
  the output only through the amplifier
- No logic, no clock and no trim
- Real-number SystemVerilog model with poles fitted to the transistors at each corner

.. include:: datasheet_headline.rst

Block diagram
-------------

::

               10 kOhm (source)     +-------+  VOUT
    VIN -------/\/\/\------- VIN ---|  OTA  |-----+------------------+----
                        +-- INN ---|       |     |                  |
                        |          +-------+     |   +--------+    === 2 pF (ADC)
                        |              | VBN     +---| BUFFER |--+  |
                        |  IREF --> [ BIAS ]         +--------+  |  VSS
                        |                                        | FB
                        |   TAP   +---------+                    |
                        +---------| TG tree |<-- top ------------+
                                  +---------+<-- t4    4 units
         G1 G1B G0 G0B ------------^     ^  <--- t2    2 units
                                         +------ t1    1 unit
                                         VREF = foot   1 unit

The OTA is a two-stage Miller amplifier with an NMOS input pair. Its nulling
resistor is a PMOS in triode biased from a small replica of the output stage, so
it follows the second stage's transconductance, and a 20 kOhm, 1.6 pF pole on VIN
inside the OTA keeps the input from feeding through above the loop crossover. The
buffer is a smaller two-stage Miller amplifier in unity gain. The first stages of
both are chopped. The
ladder holds eight rhigh units of four bars with a graded MIM shunt across each unit,
and CMOS transmission gates select the tap that closes the loop at INN.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - VDD, VSS
     - supply
     - 3.3 V rail and ground
   * - IREF
     - input
     - reference current into the IP, from the chip's bias generator
   * - VREF
     - input
     - reference and ladder foot, sinks the ladder current; 50 Ohm or less up to 2 MHz
   * - CHOP, CHOPB
     - input
     - chopper polarity and its complement, at VSS or VDD; CHOP low is polarity A
   * - VIN
     - input
     - signal input, through a 20 kOhm, 1.6 pF pole to the input chopper
   * - G0, G0B, G1, G1B
     - input
     - gain bits and their complements, at VSS or VDD
   * - VOUT
     - output
     - output into the ADC's sampling capacitor

.. list-table:: Gain codes
   :header-rows: 1

   * - G1
     - G0
     - Gain
     - Input range (V)
   * - 0
     - 0
     - 1
     - 1.3 to 2.6
   * - 0
     - 1
     - 2
     - 1.3 to 1.95
   * - 1
     - 0
     - 4
     - 1.3 to 1.625
   * - 1
     - 1
     - 8
     - 1.3 to 1.4625

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - Supply VDD
     - 3.0
     - 3.3
     - 3.6
     - V
   * - Temperature
     - -40
     - 27
     - 85
     - C
   * - Reference current IREF
     - 0.85
     - 1.0
     - 1.2
     - uA
   * - Source impedance at VREF, up to 2 MHz
     -
     -
     - 50
     - Ohm
   * - Reference VREF
     -
     - 1.3
     -
     - V
   * - Output VOUT
     - 1.3
     -
     - 2.6
     - V
   * - Load capacitance
     -
     - 2
     -
     - pF
   * - Source impedance at VIN
     -
     - 10
     -
     - kOhm

The supply current scales with IREF: at tt it reads 14.8 uA with IREF at 0.85 uA
and 20.4 uA at 1.2 uA, against 17.2 uA at 1 uA, where the specification's limit of
20 uA applies (supply bench at tt, run once outside CI).

The five corners of the characteristics below are tt (3.3 V, 27 C), ss_cold
(3.0 V, -40 C, wcs passives), ss_hot (3.0 V, 85 C, wcs passives), ff_cold (3.6 V,
-40 C, bcs passives) and ss_bcs_hot (3.0 V, 85 C, bcs passives).

Chopped mode
------------

Both amplifiers have a chopped first stage. An input chopper of four transmission
gates swaps the pair's inputs, two gates choose which mirror device is the diode, and
two choose which drain drives the second stage. With CHOP asserted every device of the
first stage swaps its role, so the offsets of the pair and the mirror change sign while
the signal keeps its sign. No switch carries DC current, and the IP has no clock.

The chip can use the pins in three ways:

- static, with CHOP held at either level, where each polarity meets every row of the
  tables below;
- swap and average, where the ADC converts once in each polarity and averages the two
  results, so the offset falls to that of the second stages divided by the first
  stages' gain;
- clocked, where CHOP toggles at up to about 25 kHz and the ADC samples at the end of
  each half period, which must be at least as long as the polarity-change settling time.

CHOP and CHOPB must be complementary whenever VDD is up. Equal levels join the pair's
inputs and the mirror's drains, so both loops lose their gain and the output is not
defined by VIN (see the power sequence below).

Power sequence
--------------

- VDD must be up before VIN is driven. The input chopper puts PMOS drain junctions on
  VIN, so VIN above VDD forward-biases them into the VDD well.
- CHOP and CHOPB may sit low together while VDD ramps. VOUT reaches its level within the
  settling time once they are driven apart. The release has been run at gain 1 with VIN
  at VREF only.
- While both pins are low, FB sits within 35 mV of VSS and VREF sources up to 1.49 uA
  into the ladder (0.68 uA at ss_cold, 1.49 uA at ss_bcs_hot), so the reference must
  source as well as sink current during power-up.

Gain change
-----------

The settling time after a gain change holds with each complement pin up to 50 ns
ahead of or behind its gain bit, with 20 ns edges through 1 kOhm. While the pins are
apart the tap tree passes through an illegal code, so VREF takes a current peak of up
to 25.5 uA (ff_cold) and VOUT moves up to 145 mV beyond the span between its two levels
(ss_cold) before it settles.

Views
-----

Every figure names the view that made it:

- extracted: the bias cell, the OTA, the buffer and the ladder simulated from their
  drawn layouts (Magic extraction), with the top-level wiring as schematic wire-load
  estimates, since the top cell is not drawn;
- schematic: the cells simulated from their SPICE netlists;
- model: artpga_model.sv with the poles that the fit takes from the extracted
  transistors at the same corner.

.. include:: datasheet_table.rst

The tables above name the run and commit that they come from, and ``make datasheet``
writes them and the headline figures again from the last run of
``signoff run signoff/artpga.toml``.

Typical performance curves
--------------------------

.. figure:: closed_loop_tt.png

   Closed-loop gain at the four gains, tt, VOUT at 2.0 V. Solid: extracted
   transistors (model bench). Dashed: the model's sine sweep (``make model-sweep``).

.. figure:: loop_tt.png

   Broken main loop at the four gains, tt, VOUT at 2.0 V (loop bench, extracted).

.. figure:: function_tt.png

   Power-up and the four gain codes, tt (function bench, extracted).

Model
-----

artpga_model (model/artpga_model.sv) is a real-number model for system simulation
with the IP's own pins. Every number in it comes from the fit at one corner
(artpga_fit.svh), and its parameters give the source resistance in front of VIN and
the offsets of the two amplifiers.

.. list-table::
   :header-rows: 1

   * - Port or parameter
     - Type
     - Description
   * - vdd, vss, iref, vin, vref
     - input real
     - supply, reference current (A), signal and reference (V)
   * - g0, g0b, g1, g1b, chop, chopb
     - input logic
     - gain and chopper pins
   * - vout
     - output real
     - output (V); NaN where the IP's output is not defined
   * - STEP_NS
     - parameter
     - time step, 1 ns by default
   * - SOURCE_OHM
     - parameter
     - resistance of the source that drives VIN, 0 by default
   * - OTA_OFFSET_V, OTA_RESIDUAL_V, BUFFER_OFFSET_V, BUFFER_RESIDUAL_V
     - parameter
     - input-referred offsets whose sign follows the polarity, and the residuals that
       do not; the nominal design's by default

For the gain that the code selects the model closes VOUT/VIN = H_in A / (1 + A B)
about VREF, with

- the input pole H_in of the OTA's 20 kOhm and 1.6 pF and the source resistance;
- the open loop A = ADMO / ((1 + s/w1)(1 + s/w2)(1 + s/w3)(1 + s/w4)), or with one
  complex pair in place of w3 and w4 where that fits better, fitted to
  VOUT/(filtered - INN) up to 10 MHz;
- the feedback B = K (1 + s/wz) / ((1 + s/wp1)(1 + s/wp2)) through the buffer, the
  ladder and the tap.

The fit refuses a set whose closed loop differs from the transistors' measured VOUT/VIN
by more than 3% in bandwidth or peaking. Every pole is a one-pole section in exact
discrete form and the loop is solved in closed form each step, so the step size does
not set the answer. Beyond the linear part the model holds

- slew: the first section moves by the slew rate times tanh of its linear move over
  the slew rate, with the rising and falling rates of the transistors' gain-1 step;
- output range: VOUT stops at the swing that the transistors reach from VDD and VSS,
  and a warning is printed when VIN leaves VREF to VREF + 1.3 V / G, VDD leaves 3.0 to
  3.6 V or IREF leaves 0.85 to 1.2 uA;
- gain pins that do not complement: the closed-loop gain that the transistors give
  for each such pattern, and the shorts that the tree makes meanwhile between the
  ladder's taps, after which each tap recovers through the ladder with its own time
  constant;
- the chopper: the offsets above, a kick at each polarity change, and, with CHOP
  equal to CHOPB, the last polarity kept and the input shifted by the amount that moves
  the transistors' VOUT over 10 us in that state at gain 8;
- NaN on VOUT for X or Z on any logic pin, NaN on an input, IREF at 0.1 uA or less or
  VDD below 1 V, until the cause clears.

The model has no noise, no PSRR and no supply or IREF dependence beyond the output
range and the warnings, and its temperature is that of the corner it was fitted at.
To use it at a corner, run ``make model-fit CORNER=ss_hot`` and compile with
``iverilog -g2012 -I build/signoff/artpga.sim.model/spec/model/ss_hot -I model``.

Model against the transistors
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The model_step bench runs, at each corner, the transistors' output steps through
10 kOhm (VOUT from 1.35 to 2.55 V and back, and from 2.00 to 2.01 V, at each gain) and
the twelve gain changes of the gain-change bench at both skews, replays them on the
model and reads the settling to 1.3 mV of both with the same measurement. The tables
in Model settling against the transistors above give the worst case of each gain.
In that run the 10 mV steps agree within 3.1% at every gain and corner, and the 1.2 V
steps at gain 8 within 4.6%. The 1.2 V steps at gains 1, 2 and 4 (-11%, -30% and
-16% at worst) and the gain changes (+54% at worst) do not reach the 10% that the
project asks for: the transistors' slews at gains 1 and 2 end in an overshoot that the
model lacks, and their ladder taps move during a gain change by more than the tree's
shorts explain. The row stands unmet in the pending list with three recorded
attempts, and the model's settling after a gain change must be read from the
transistors' gain-change row.

.. figure:: model_steps_tt.png

   VOUT from 1.35 to 2.55 V and back at each gain, tt. Solid: extracted transistors.
   Dashed: the model fitted at tt (model_step bench).

Model records
~~~~~~~~~~~~~

Records too long for CI run the model alone with the fit that the model bench makes
at a corner: ``make model-sweep`` (closed loop at each gain, 50 points a decade),
``make model-step`` (a 10 mV step at each gain) and ``make model-chop``. The last
clocks CHOP at 20 kHz at gain 8 with the OTA's and the buffer's offsets drawn from a
normal spread of 1.65 mV each (one third of the three-sigma offset at gain 8, tt),
and an ADC that samples VOUT at the end of each half period and averages each pair.
In ``make model-chop CORNER=tt`` on commit 52d86d2 the eight samples read from -2.95 to
+3.02 mV of input-referred offset in a single polarity, and the averaged pairs read
+35.1 uV in every sample, which is the nominal residual of the fit at tt: the model
chops away its drawn offsets exactly, while the residual that mismatch leaves on the
transistors is not in the model. The transistors' own clocked run reads 0.038 mV or
less over eight mismatch samples at tt (chop_clock in the table above).

Layout
------

.. list-table::
   :header-rows: 1

   * - Cell
     - Size (um)
     - Area (um2)
   * - artpga_bias
     - 34.9 by 28.6
     - 996
   * - artpga_ota
     - 114.3 by 85.7
     - 9791
   * - artpga_buffer
     - 91.7 by 44.0
     - 4032
   * - artpga_ladder
     - 141.8 by 198.6
     - 28166

Sizes are the bounding boxes of the GDS that ``make gds`` writes. Each cell is drawn
from the kit's PCells by layout/draw.py and has zero DRC errors and an LVS match in
its own sign-off configuration. The input pairs and mirror loads are common-centroid
rows of six fingers in one diffusion, with a dummy at each end, and the ladder is
interdigitated with dummies. The eight chopper and select switches of each amplifier
sit in one bank on shared CHOP and CHOPB lines. The top cell that joins the four is not drawn.

.. figure:: layout_artpga_bias.png

   artpga_bias

.. figure:: layout_artpga_ota.png

   artpga_ota

.. figure:: layout_artpga_buffer.png

   artpga_buffer

.. figure:: layout_artpga_ladder.png

   artpga_ladder

Limitations
-----------

- The top-level wiring is not drawn. Its load on VBN, VOUT, FB, the tap and VIN is
  estimated at 10 to 20 fF a net.
- Noise is estimated from .noise only, with CHOP held. ngspice has no periodic noise
  analysis, so the noise of the clocked mode is not estimated.
- The clocked mode is simulated at tt only (eight mismatch samples); the static
  polarities are simulated at every corner.
- The model's settling after a gain change, and after 1.2 V steps at gains 1 and 2,
  differs from the transistors' by up to the figures of the model_step table.
