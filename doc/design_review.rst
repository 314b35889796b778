Design review
=============

The plan was reviewed before any circuit was drawn, from the requirements and the
plan alone, by working concrete cases through it. A second set of cases came from a
later reading of the plan (R9 and R10). After the first circuits the plan changed
(graded shunts on every ladder unit, the buffer's compensation, the built unity-gain
frequencies, three output levels in the benches, rshunt), and the changed plan was
reviewed again in the same way (R11 to R15). A review of the landed circuit and of
the plan for the drawn core gave R16 to R25. The plan as changed by the drawing (the
buffer's 5 uA stage, the buffer loop closed at DC only, the floorplans, the kept
shunt grading, the analog configurations, the own rule measurements and the layout
fault) was reviewed once more from the requirements and the plan alone, which gave
R26 to R31. The plan as changed by the model, its fit and bench, the drawn bias cell
and the datasheet was reviewed in the same way, which gave R32 to R38. A review of
the built amplifier (B1 to B11) and of the plan for the chopped first stage (C1 to C3)
came next. B8 (the top macro) belongs to later work and is not in this table; B9
and B10 (the model's independence, slew and range) came with the model's pins and its
comparison with transistor steps, as did E5 and E6 of the review of the chopped
amplifier. The plan as changed by that model was reviewed once more from the
requirements and the changed plan alone, with runs of the reviewer's own at tt,
which gave M1 to M8. The plan as changed by the chopped
stages, the triode nulling resistor with its replica and the input pole was reviewed
once more from the requirements and the plan alone, with decks of the reviewer's own
from the plan's sizes, which gave N1 to N4. Each row
below gives the failing case,
its severity, the fix or the reason for none, the test or run that covers it, and
the result so far. Results name the bench and corner that gave them, from ``signoff
run signoff/artpga.toml`` on the schematic netlists up to R15 unless a row says
otherwise, with the OTA, buffer and ladder extracted from R16 on, and with all four
cells extracted from R32 on.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 17 15

   * - Row
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result so far
   * - R1
     - ff_cold, gain 1, 2 pF. A buffer budgeted by its closed-loop bandwidth lags
       13.5 deg at the loop crossover, leaving 53.5 deg against 55 deg.
     - blocker
     - Buffer budgeted by its open-loop unity-gain frequency, 8.5 times the gain-1
       crossover or more.
     - loop: pm_deg and buffer_lag_deg at every corner
     - Buffer crosses at 8.2 to 11.5 times the loop crossover (buffer_loop at
       1.3 and 2.0 V against loop, schematic), under the budget's 8.5 at VOUT =
       1.3 V. Extracted cells: the lag that counts is 6.9 deg or less at the five
       corners and the crossings, and the loop keeps 58.7 deg or more at the five
       corners (ss_bcs_hot, IREF 0.85 uA) and 59.0 deg or more at the crossings.
   * - R2
     - ss_cold, model fitted at gain 1 and closed with 1/8 misses the ladder's
       feedback pole and reads the gain-8 bandwidth 10 to 12% low.
     - blocker
     - Fit each gain's own broken loop, four parameter sets.
     - model_bw_g8_pct at every corner, fit test with a feedback pole
     - Met. With each gain's own fitted set the model reads the gain-8 bandwidth
       -0.62% (ss_bcs_hot) to +0.02% (ss_cold) from the extracted transistors
       (model bench, five corners). The model test with a feedback pole at
       300 kHz (tests/test_model.py) shows a 1/G closure more than 30% off.
   * - R3
     - tt, 40 samples. Ladder units of 150 um2 spread the gain-8 ratio to 1.2%
       at three sigma.
     - major
     - Units of about 600 um2 (four bars of 150 um2). The offset bench prints the
       gain-8 error of each sample.
     - offset: gain_error_g8_sample_pct over 40 samples, three sigma 0.6% or less
     - 0.66% at three sigma over 40 samples at tt, against the 0.6% budget. Over
       300 samples the three sigma is 0.585% (R20), so the budget holds and the
       units stay at 609 um2. On the extracted ladder the 40-sample spread is
       0.49% or less at the five corners.
   * - R4
     - ss_cold, gain 2. The ladder's own capacitance and the tap load put a pole
       near the gain-2 crossover, about 50 deg of margin.
     - major
     - MIM shunts keep the divider flat. Section shunts failed (gain-2 tap 42% low
       at 3 MHz), so every unit has its own graded shunt.
     - loop: pm_g2_deg, pm_g4_deg, pm_g8_deg at ss_cold and ff_cold
     - Extracted cells: 71.7 deg or more at gains 2 to 8 at the five corners,
       71.8 deg or more at the crossings, fast transistors with slow passives
       included (loop with benches/crossings.toml).
   * - R5
     - ss_hot, gain 8, IREF 15% low. 112.5 kHz planned left 12.5% against
       100 kHz.
     - major
     - OTA sized for 1.0 MHz or more at ss_hot with IREF at 0.85 uA.
     - closed_loop with IREF at 0.85 uA at every corner (own row
       bandwidth_g8_iref_khz)
     - OTA alone 1.08 MHz at ss_hot and 0.85 uA (ota_open, schematic). Extracted
       cells: gain-8 bandwidth 158 kHz at ss_hot and 1 uA, 139 kHz with IREF at
       0.85 uA (closed_loop).
   * - R6
     - A buffer_loop bench built from the top wiring reads the nested pair, not the
       buffer.
     - minor
     - Buffer input from a bench source, OTA kept only as a load, code 00.
     - buffer_loop: dc_gain_db equals the buffer's own gain
     - 76.5 to 79.7 dB, the buffer's own 76.6 to 80.0 dB (buffer_open, before
       the Miller capacitor grew to 0.29 pF, which leaves the DC gain alone). The
       bench changed again with R17.
   * - R7
     - ff, 3.0 V, 85 C, bcs. The ladder draws 1.53 uA from VREF against 1.2 uA in
       the pin table.
     - minor
     - Pin table states up to 1.6 uA.
     - supply: vref_current_ua, and the crossing run
     - 1.00 uA at tt, 1.53 uA at ff transistors, bcs passives, 85 C and 3.0 V
       (supply with benches/crossings.toml, extracted cells).
   * - R8
     - tt offset. A pair differs by the root of two times the kit's threshold
       spread, so the budget is about 9 mV, not 7 mV.
     - minor
     - Input pair of 40 um2 a side, 9 mV budgeted against 12 mV.
     - offset_g8_mv, 40 samples at tt
     - Row 6.5 mV against 12 mV at tt, 6.6 mV or less at the five corners
       (offset, 40 samples, extracted cells). Three sigma 5.9 mV over 300
       samples at tt (schematic).
   * - R9
     - Every corner, VOUT at 1.3 or 2.6 V. Only the supply bench set an end of the
       output range, so an output stage or a buffer short of margin at 1.3 V
       passed at 1.5 and 2.3 V.
     - major
     - Function and transfer take both ends of each gain's input range. loop,
       buffer_loop, closed_loop and psrr run at VOUT = 1.3, 2.0 and 2.6 V and
       report the worst.
     - function, transfer, loop, buffer_loop, closed_loop, psrr
     - The case holds. The buffer's margin is lowest at 1.3 V at every corner
       (58.4 deg at ff_cold against 61.4 deg at 2.6 V, buffer_loop, before the
       fix of R12).
   * - R10
     - ss_cold, model. The model closed through 1/G gives the scaled tap voltage,
       not VOUT. The buffer and ladder response puts VOUT 3 dB down about 11%
       below the model.
     - major
     - Fit the four-pole A to VOUT/(INP - INN), fit the VOUT-to-INN response at
       each gain, and close the model through it. Loop crossover and margin from
       their product.
     - model_bw_g8_pct at every corner
     - Met. The model closes A / (1 + A B_G). On the extracted cells, the same
       fitted A closed through 1/8 would read -4.8% (ff_cold) to +2.5% (ss_cold)
       from the transistors, against -0.6 to +0.1% through the fitted B_G (NumPy
       evaluation of the fits of the model bench's runs). The drawn ladder moves
       less than the schematic one, so the 11% was not seen.
   * - R11
     - ss_cold, model. The graded ladder's gain-8 ratio rises with frequency
       (eight times the ratio is 1.04 at 200 kHz), so a model closed through a
       fixed 1/8 reads the gain-8 bandwidth 8.7 to 11.3% high.
     - major
     - Close the model through the fitted VOUT-to-INN response of each gain (as
       R10), and fit and compare at the same VOUT level. Grading the shunts for
       gain 8 alone was not taken, because it moves the gain-2 and gain-4 taps
       by up to 7%.
     - model_bw_g8_pct at every corner, a fit test with a rising feedback ratio
     - Met, fitted and compared at VOUT = 2.0 V. On the extracted ladder eight
       times the gain-8 ratio at 200 kHz is 0.993 (ff_cold) to 1.012 (ss_cold),
       not 1.04. The fit recovers a rising ratio (test_rising_feedback_recovered
       in tests/test_fit.py).
   * - R12
     - ss transistors, bcs passives, 85 C, 3.0 V, VOUT 1.3 V, IREF 0.85 uA. The
       buffer's nulling zero (rppd, fixed) does not track gm2, so its margin
       falls to 53.3 deg against 55 deg.
     - major
     - Buffer Miller capacitor from 0.24 to 0.29 pF.
     - buffer_loop at the crossings with IREF 0.85 and 1.2 uA, outside CI, and
       at the four corners with both currents (own row buffer_pm_iref_deg)
     - 53.3 deg before the fix, 60.9 deg after (buffer_loop, ss_bcs_hot,
       0.85 uA, schematic). The case is now the corner ss_bcs_hot, where the
       extracted cells keep 66.9 deg with IREF at 0.85 uA (R19, R22).
   * - R13
     - rshunt = 1e12 lets a floating gate (a misspelled gate net in the tree)
       solve silently at 0 V, and every binding row still passes.
     - major
     - A netlist check fails any net with no DC path (tests/test_netlists.py),
       with the misspelled gate as its planted case. rshunt stays: the planted
       gate also passed function and closed_loop at tt without it, and without
       it the loop's operating point at ss_cold fails.
     - tests/test_netlists.py
     - The check passes on every cell and finds the planted gate.
   * - R14
     - The bench table held buffer_loop at 2.0 V, against the rule of three
       output levels. 1.3 V is the worst level.
     - minor
     - None needed. buffer_loop runs at 1.3, 2.0 and 2.6 V and reports the
       minimum.
     - buffer_loop
     - The minimum is at 1.3 V at every corner.
   * - R15
     - The shunt values follow the grading rule only with about 0, 50 and 100 fF
       allowed for the OTA input at t1, t2 and t4. With 0.1 pF at each, the
       gain-8 ratio errs 36% at ss_cold.
     - minor
     - The rule as used is stated in the ladder cell.
     - ladder_block at every corner and crossing
     - Worst high-frequency ratio error 11.5% at the four corners and the
       crossings (gain 8, 1.4 MHz, schematic). The extracted ladder stays within
       9.5% at every tap, corner and crossing (R21).
   * - R16
     - loop, buffer_loop and feedthrough rebuilt the top's wiring by hand, so an
       edit to the top never reached the stability rows.
     - medium
     - A core cell artpga_core holds the four blocks and the wire loads, with the
       tap, INN, FB and the buffer's INN as ports, and the top artpga joins them.
       Every bench includes spice/artpga.spice and breaks its loop on the core.
     - swapped_g0_top (planted in the core's wiring), every bench
     - Every bench includes the top file. The planted fault still fails
       function_tt (faults check of signoff/artpga.toml).
   * - R17
     - buffer_loop at tt. The OTA ran open-loop as a load, its output at VDD - 75 mV
       with its output PMOS in triode, so the buffer's source and load were not
       the real ones. buffer_open's ladder estimate (0.30 pF) was stale.
     - low
     - The main loop is closed at DC only (1e15 H from the tap to INN, INN held
       at AC ground), and the OTA input is put back on the tap as the capacitor
       measured at INN in the same run. buffer_open loads the buffer with the
       ladder cell itself and 65 fF on the tap.
     - buffer_loop at 1.3, 2.0 and 2.6 V, buffer_open
     - Margin 69.5 deg or more at the five corners, always lowest at 1.3 V
       (extracted cells). The low-frequency loop gain is flat from 0.1 to 100 Hz
       (79.1 dB at tt and 1.3 V); a 1 GH inductor had rung near 1 Hz.
   * - R18
     - Mismatch ran at tt alone, and the gated gain-error row judged the nominal
       ladder (0.007%), not the spread of an untrimmed part (0.66% at three sigma).
     - medium
     - Own rows offset_g8_corners_mv and gain_error_g8_sample_pct, 40 fixed-seed
       samples, three sigma about the mean, at all five corners.
     - offset at every corner
     - Offset 6.6 mV or less, gain-8 error of the samples 0.49% or less at the
       five corners (extracted cells).
   * - R19
     - The crossing of ss transistors with bcs passives at 85 C and 3.0 V, where
       the buffer had lost its margin (R12), was run only once outside CI.
     - medium
     - It is the fifth corner ss_bcs_hot of signoff/artpga.toml.
     - every row at ss_bcs_hot
     - It is the worst corner of the loop's DC gain and margin (95.8 dB,
       59.9 deg) and of the buffer's margin (69.5 deg), all met.
   * - R20
     - The unit area rested on 40 samples, whose sigma has about 11% standard
       error. The 40-sample spread of the gain-8 error (0.66%) read over the 0.6%
       budget.
     - low
     - One 300-sample run before the drawn unit size was fixed.
     - offset at tt with 300 samples, outside CI
     - Three sigma 0.585% about a mean of 0.020% on the schematic ladder, so the
       609 um2 units were kept (R3 closed).
   * - R21
     - ss_cold. The taps and tree nodes carried no wire load. 25 fF on each moves
       the gain-8 ratio at 1.4 MHz from -2.6% to -15.2% against the 20% budget.
     - medium
     - Shunts to be graded again to the extracted tap loads, only as far as the
       budget needs, with the tree beside the taps.
     - ladder_block on the extracted ladder at the five corners and the
       crossings, and the ladder's own configuration
     - The extracted taps carry 21 to 25 fF and the tree nodes about 1 fF. The
       ratio at 1.4 MHz stays within 9.5% of its DC value at every tap, corner and
       crossing (-5.4% or less at gain 8), so the grading was kept.
   * - R22
     - ss_bcs_hot, IREF 0.85 uA, VOUT 1.3 V. The drawn ladder adds 100 to 145 fF
       on FB, and at about 0.04 deg a fF the buffer falls near 55 deg.
     - high
     - Before drawing, buffer_loop with 150 fF more on FB: 55.9 deg, so the
       buffer's second stage went from 4 to 5 uA (61.9 deg with the 150 fF).
       Compact t4-to-top section and end dummies on VSS in the drawing.
     - buffer_pm_deg and buffer_pm_iref_deg on the extracted ladder at
       ss_bcs_hot
     - The drawn ladder adds 69 fF on FB (ladder_block, tt). Buffer margin 66.9
       deg at ss_bcs_hot with IREF at 0.85 uA on the extracted cells.
   * - R23
     - Own LU.b and spacing scripts. Reading nSD outside NWell as N+ puts the
       middle of each rhigh bar about 34 um from a tie. A missing TopMetal2 would
       fail every cell. The kit's deck flags only N+ with no part within 20 um.
     - medium
     - N+ is Activ not under pSD and outside NWell. Every part must lie within
       20 um. Each spacing class prints its margin and number of places, and a
       class with none says so. Activ, pSD, NWell and Metal1 must be present.
     - tests/test_rules.py (boxes at 19 and 21 um, the 15-to-30 um strip, a
       diagonal box, rhigh bars alone, spacings either side of each rule, a
       missing layer, an unreadable file)
     - 44 tests pass. The drawn cells read 4.6 to 14.0 um and a spacing margin
       of 0.16 um or more. A place was first a pair within twice the rule, which
       found none in the amplifiers, so it is now a pair within ten times the
       rule.
   * - R24
     - The planted layout fault patches the script, but the build folder keeps the
       clean GDS, so no item moves.
     - medium
     - The fault ladder_strap_one_bar_off rebuilds the GDS (make gds) and must
       fail lvs of the ladder's configuration.
     - faults check of signoff/artpga_ladder.toml
     - The patched script takes t1 from a head of t3, and lvs fails.
   * - R25
     - MIM plates over rhigh bodies couple unseen, because the extraction leaves
       resistor bodies out of the parasitic capacitance (about 17 fF from a 45 um
       plate, 8 points of the gain-8 ratio at 1.4 MHz at ss_cold).
     - medium
     - No metal or MIM over a bar body except the head straps. The MIMs sit in
       three rows below the array, 5 um apart, so their Metal5 plates stay 3.8 um
       apart.
     - own figure of metal over rhigh bodies in the ladder's configuration
     - 0 um2.
   * - R26
     - Every corner, gains 2 to 8. Shunts of C_u/n across each section cancel no
       capacitance to ground, and the kit's rhigh bars carry 16 fF each to the
       substrate, so the gain-8 tap reads 36 to 41% low at 1.4 MHz. Even a ladder
       graded for that capacitance, with 28 fF of extracted junction load added,
       reads 9 to 18% low, so keeping the grading after extraction rests on one
       figure.
     - major
     - None needed in the circuit. The ladder has graded unit shunts (R4), built
       to carry the bars' substrate current, and the extracted ladder keeps the
       kit's rhigh devices with their own capacitance. Own rows now hold the
       gain-4 and gain-2 taps too.
     - ladder_block on the extracted ladder, tap loaded with 100 fF (more than
       the 58 to 67 fF measured at INN), at the five corners and the crossings;
       rows on all three taps in signoff/artpga_ladder.toml
     - Within 9.5% at every tap, corner and crossing (gain 2 at ff_cold). The tap
       lags 2.8 deg or less at 300 kHz and 5.3 deg or less at 1.4 MHz. The loop
       keeps 71.7 deg or more at gains 2 to 8 (loop, extracted cells).
   * - R27
     - ss_cold and ss_bcs_hot. The analog configurations run tt, ss_hot and
       ff_cold only, with one block row each and no buffer margin row, so the
       worst cases of the buffer's margin and DC gain would never be seen on
       extracted cells.
     - major
     - None needed. signoff/artpga.toml holds the layout key of each drawn cell,
       so every locked and own row runs at the five corners on the extracted OTA,
       buffer and ladder. The analog configurations add the block rows and the
       drawn-layout checks.
     - every row of signoff/artpga.toml at the five corners
     - Buffer margin 66.9 deg at ss_bcs_hot with IREF at 0.85 uA, buffer DC gain
       76.6 dB there (buffer_open), extracted cells.
   * - R28
     - The plan's ladder has one MIM a section and units 5 to 8 as one bent
       device, while the drawing has eight unit MIMs. Series MIMs never merge in
       LVS, and 15 bends would put units 5 to 8 about 3.5% high, a gain error of
       1.8%.
     - major
     - None needed. The schematic holds the eight unit MIMs as drawn, and units
       5 to 8 are sixteen straight bars joined by metal at their heads.
     - lvs of signoff/artpga_ladder.toml, transfer on the extracted ladder
     - LVS matches. Gain error at gain 8 0.011% or less at the five corners.
   * - R29
     - The buffer's budget asks for Cc near 0.4 pF and a second pole at 2.5 times
       its unity-gain frequency. With 0.57 pF on FB, gm2 of 92.5 uS puts that pole
       at 25.9 MHz at most, so the margin really rests on the nulling zero.
     - minor
     - The cell states its 0.29 pF, and the buffer's margin is held with the
       budgeted load on FB instead of a pole ratio (R22). The note on the buffer's
       second pole records the ratio of 1.4 to 2.5.
     - buffer_loop with 150 fF more on FB at ss_bcs_hot, and buffer_pm_deg
     - 61.9 deg with the 150 fF (schematic), 66.9 deg on the extracted cells.
   * - R30
     - The ladder row checks the gain-8 tap at 1.4 MHz, which is the gain-1
       crossover. The gain-2 and gain-4 taps stray more, and 20% of ratio allows
       6.4 deg of lag against the 5 deg budget.
     - minor
     - Own rows on the gain-4 and gain-2 taps at 1.4 MHz. The lag at each gain's
       own crossover is read from the phase at 300 kHz and 1.4 MHz.
     - ladder_block, rows of signoff/artpga_ladder.toml
     - Lag 2.8 deg or less at 300 kHz, below the gain-2 crossover, at every
       corner and crossing.
   * - R31
     - A cell without TopMetal2 has no place of that class, and the plan leaves
       open whether an empty class passes.
     - minor
     - None needed. A class with no place prints as such and fails nothing. The
       spacing row needs at least one class with places, and a missing needed
       layer or an unreadable file fails.
     - tests/test_rules.py
     - The drawn cells print "no places" for TopMetal2 and have places on Metal1
       (OTA and buffer) or on Metal2, Metal3 and Metal5 (ladder).
   * - R32
     - ss_hot and ff_cold. A buffer of 2 uA and 0.4 pF reaches at most 9.2 and
       17.4 MHz, 7.5 and 8.25 times the gain-1 crossovers, under the 8.5 that keeps
       its lag within 7 deg.
     - major
     - None needed. The plan's 0.4 pF is older than the cell, which has 0.29 pF
       and a 5 uA second stage, and the lag itself is what the loop bench holds.
     - loop: buffer_lag_deg at the five corners
     - 6.35 (ss_cold) to 6.74 deg (ss_bcs_hot) at gain 1, VOUT at 1.3 V. The
       loop margin rows are met (59.9 deg worst).
   * - R33
     - ss_cold. VBN at 1 uA is 0.756 V, outside the bias row's 0.63 to 0.68 V
       window, and the row runs only at tt, ss_hot and ff_cold, so it either
       fails at ss_cold or never sees the corner with the least tail headroom.
     - major
     - The row is now the OTA's tail copy at 0.35 V of drain, 1.9 to 2.1 uA, and
       signoff/artpga_bias.toml adds ss_cold and ss_bcs_hot.
     - bias_tail_ua (bias_block) at the five corners
     - 1.946 uA (ss_cold) to 1.970 uA (ss_hot and ss_bcs_hot), extracted.
   * - R34
     - tt. The model's step record from 1.6 to 2.3 V is large-signal. The
       OTA slews near 0.9 V/us while the linear model rises at up to 12 V/us,
       and no transistor step is compared.
     - major
     - The model's step is 10 mV (2.00 to 2.01 V), and a transistor bench,
       small_step, runs the same step at each gain.
     - make model-step, small_step at tt, test_small_step in
       tests/test_benches.py
     - Rise times agree within 2% at every gain. Settling to 0.1% reads 0.43
       against 0.50 us at gain 1 and 1.26 against 1.88 us at gain 2 (model
       against extracted).
   * - R35
     - A response cut at 0.3, 1 or 3 MHz still fits within the 0.05 residual
       bound, so the bound cannot be what refuses a truncated file, and a tone
       search could return the edge of its bracket.
     - major
     - The reader refuses a short or garbled line, a non-finite value and falling
       frequencies. The fit refuses a sweep that ends below its band (10 MHz for
       A, three times the crossover for B) or starts above 1 Hz. The tone bench
       and the transistors' measure fail when the -3 dB point is not bracketed.
     - tests/test_fit.py (truncated line, short band, late start, garbled),
       tests/test_model.py (no -3 dB point)
     - Each case fails with its message, as required.
   * - R36
     - tt. The supply budget of 15.0 uA assumes a 4 uA buffer sink, but the sink
       copies 5.29 uA, which makes 16.6 uA.
     - minor
     - None needed. The plan's budget is older than the 5 uA stage (R21), and the
       supply row holds the whole amplifier.
     - supply_current_ua at tt
     - 16.7 uA, extracted, against 20 uA.
   * - R37
     - The datasheet could call a figure extracted by the layout keys alone,
       although the top's wiring is an estimate, and takes min and max over IREF
       runs that the plan places outside CI.
     - minor
     - None needed. The table takes each row's netlist from values.csv, calls it
       extracted only when every leaf cell is drawn and refuses a mix, and the
       datasheet states that the top's wiring is estimated. The IREF rows are CI
       rows of signoff/artpga.toml, so their values are in values.csv.
     - tests/test_datasheet.py
     - A partly drawn library and mixed netlists are refused.
   * - R38
     - 40 samples. With 0.4% of nominal gain error, three sigma of 0.586% leaves
       the gain-8 error 0.014% inside 1%.
     - minor
     - None needed. The nominal gain-8 error is 0.010%, not 0.4%.
     - gain_error_g8_sample_pct at the five corners, offset at tt with 300
       samples
     - -0.68% (ss_cold, 40 samples) and -0.56 to +0.58% (tt, 300 samples).
   * - B1
     - ss_bcs_hot and ss_cold. The OTA's rppd nulling resistor does not track gm2:
       gm2 Rz reads 0.80 at ss_bcs_hot (right-half-plane zero, 59.9 deg) and 1.36
       at ss_cold (feedthrough -24.9 dB).
     - major
     - A PMOS in triode (XMrz) whose gate comes from a 0.5 uA replica of the output
       stage (XM8, XM9, XM10), so that its conductance follows gm2.
     - loop at five corners, IREF rows and polarity-B rows; gm2 Rz from
       operating_point on the schematic with the gm of XM6 and the gds of XMrz
       printed, run once outside CI
     - Loop margin 65.6 deg or more, 65.5 deg with IREF at 1.2 uA and 65.5 deg in
       polarity B, worst at ss_bcs_hot (``signoff run signoff/artpga.toml`` on
       commit 9f6197f (SIGNOFF PASS), extracted). gm2 Rz reads 1.32 to 1.57
       over the five corners, IREF and VOUT (schematic, once).
   * - B2
     - Every corner. The feedthrough stretch row cannot reach -30 dB through the
       loop, since the output pole would have to sit near three times the crossover.
     - major
     - A pole on INP inside the OTA, ahead of the input chopper: 20 kOhm of rppd
       and a 1.6 pF MIM, near 5 MHz.
     - feedthrough and noise at five corners
     - Feedthrough -39.3 dB or less (ss_hot) in both polarities, noise 135.1 nV/rtHz
       at ss_hot (``signoff run signoff/artpga.toml`` on commit 9f6197f
       (SIGNOFF PASS), extracted). The gain-1 bandwidth falls from 2.68 to
       1.90 MHz at tt (closed_loop on the schematic, switched to gain 1,
       once).
   * - B3
     - ss_cold. A gain change with the complement pins 50 ns apart takes 21.6 uA
       from VREF and dips 67 mV the wrong way, and no bench drives the pins apart.
     - major
     - The locked gain-change row with both skews at every corner; the bench prints
       the peak VREF current and the largest excursion; the datasheet gives the
       allowed skew.
     - gain_change at five corners
     - Met: 7.2 us or less (ss_hot) with both skews. VREF peaks at 25.5 uA (ff_cold)
       and VOUT moves up to 145 mV beyond its span (ss_cold) (``signoff run
       signoff/artpga.toml`` on commit 9f6197f (SIGNOFF PASS), extracted).
   * - B4
     - tt and ff_cold. 500 Ohm in series with VREF gives -0.26% and -0.30% of
       gain-8 error, which with the mismatch spread uses up 1%.
     - major
     - The pin tables ask for 50 Ohm or less up to 2 MHz, and transfer and offset
       take the source resistance as a parameter, 50 Ohm in the rows.
     - transfer and offset at five corners
     - Gain error at gain 8 with 50 Ohm: -0.027% at worst (ss_bcs_hot); the 40
       samples spread -0.43 to +0.43% at three sigma, every corner (``signoff
       run signoff/artpga.toml`` on commit 9f6197f (SIGNOFF PASS), extracted).
   * - B5
     - Headroom was read only on the schematic, at gain 1, for the amplifier
       devices alone.
     - minor
     - operating_point copies the node voltages of the extracted cells onto kit
       replicas of each device, at every gain, both polarities and both ends of the
       output range, the bias diode and every closed switch included.
     - headroom_mv and tg_overdrive_mv at five corners
     - headroom_mv 262.3 mV at worst (the buffer output PMOS at 2.6 V, ss_bcs_hot),
       tg_overdrive_mv 393.4 mV (ss_cold) (``signoff run signoff/artpga.toml``
       on commit 9f6197f (SIGNOFF PASS), extracted).
   * - B6
     - The kit's filler covers the ladder bars and the pair rows with metal.
     - high
     - The kit's no-fill layers over the bar arrays, the rppd bars and the MOS rows;
       the rule script fails a cell without them.
     - rules of every drawn cell (nofill_uncovered_um2)
     - No uncovered area in any cell (signoff run of the four cell configurations).
       The Activ blockage stays off the resistor bodies and is pending with
       its tool reason.
   * - B7
     - The pair and load dummies were separate islands, so the two halves saw
       different stress.
     - medium
     - Rows of six fingers, D A B B A D, in one diffusion at the row's gate pitch,
       in the OTA and the buffer; the dummies are in the schematics for LVS.
     - LVS of the OTA and the buffer; offset at five corners
     - LVS matches for the OTA and the buffer with the dummies in the schematics;
       offset 5.03 mV at three sigma, every corner (``signoff run
       signoff/artpga.toml`` on commit 9f6197f (SIGNOFF PASS), extracted).
   * - B11
     - The datasheet's headline read 158 kHz where its table gave 139 kHz, a row
       run at tt alone showed min = typ = max, and the tables claimed the run of the
       commit that carried them.
     - medium
     - The generator writes the headline figures from the run, marks a row run at
       one corner, and records the commit and verdict of the run.
     - tests/test_datasheet.py; make datasheet after the whole run
     - tests/test_datasheet.py passes; the tables and headline in doc/ were written
       from the whole run and name its commit and verdict.
   * - C1
     - ss_bcs_hot. Rz trimmed for the output-select gate reads 54.7 deg.
     - high
     - No trim; the select gates are sized for the pole at the drain node.
     - loop and buffer_loop in both polarities with the IREF rows
     - Loop 65.5 deg or more and buffer 61.7 deg or more (ss_bcs_hot, IREF 0.85 uA,
       polarity B) in both polarities and at both IREF limits (``signoff run
       signoff/artpga.toml`` on commit 9f6197f (SIGNOFF PASS), extracted).
   * - C2
     - CHOP equal to CHOPB opens both loops and VOUT and FB run to a rail.
     - high
     - The function bench holds both pins low through the supply ramp and then
       drives them apart; the datasheet states the power sequence and the VREF
       current at a railed FB.
     - function_chop_release_us at five corners
     - VOUT settles 1.26 us or less after release at gain 1 with VIN at VREF
       (ss_cold). While both pins are low, FB sits within 35 mV of VSS and VREF
       sources up to 1.49 uA (ss_bcs_hot)
       (``signoff run signoff/artpga.toml`` on commit 9f6197f (SIGNOFF PASS),
       extracted).
   * - C3
     - VIN present before VDD forward-biases the input chopper's PMOS junctions.
     - low
     - Power sequence in the datasheet, and a power-up case with VIN first.
     - function_vin_first_release_us at five corners
     - 0.19 us or less (ss_cold) (``signoff run signoff/artpga.toml`` on commit
       9f6197f (SIGNOFF PASS), extracted).
   * - N1
     - ff_cold, gain 1. With the input pole inside the OTA, the model bench's
       VOUT / (VIN - TAP) carries the pole's lag, about 20 to 30 deg at the
       crossover, and the fitted gain-1 margins read low.
     - minor
     - The open loop is taken from the node behind the pole (filtered). The model
       leaves the pole out, more than 20 times above the gain-8 bandwidth.
     - model at five corners
     - The model's fitted gain-1 margins read within 0.7 deg of the loop bench at
       VOUT = 2.0 V at every corner, and the gain-8 bandwidth -0.43 to +0.12%
       from the transistors (``signoff run signoff/artpga.toml`` on commit
       9f6197f (SIGNOFF PASS), extracted).
   * - N2
     - tt, IREF 1.2 uA. The supply current scales with IREF and, estimated from
       the plan's sizes, reaches 20.2 uA.
     - minor
     - None needed for the row, which holds at IREF 1 uA as specified; the
       datasheet gives the supply current at both IREF limits.
     - supply at tt with IREF 1.2 uA, run once outside CI
     - 14.8 uA at IREF 0.85 uA and 20.4 uA at 1.2 uA, against 17.2 uA at 1 uA (supply
       at tt, extracted, once). The datasheet states it.
   * - N3
     - Both chopper pins low: estimated from the plan's sizes, VOUT stays in range
       (1.48 to 1.67 V) instead of railing, so the ADC cannot flag the state.
     - minor
     - The datasheet states what the state does, from the function bench's hold.
     - function at five corners (fb_railed_v, vref_railed_ua)
     - In the drawn design FB sits within 35 mV of VSS while both pins are low, so
       the state is not in range; the datasheet states it (``signoff run
       signoff/artpga.toml`` on commit 9f6197f (SIGNOFF PASS), extracted).
   * - N4
     - gm2 Rz lands at 1.35 to 1.48 instead of 1.3.
     - minor
     - None. A wider XMrz (44 um) centres gm2 Rz on 1.3 but costs 2 deg at
       ss_bcs_hot; the target is the margin, and gm2 Rz above 1.3 keeps the zero in
       the left half-plane.
     - loop at five corners; operating_point with gm2 and XMrz printed, once
     - Loop margin 65.5 deg or more at every corner (``signoff run
       signoff/artpga.toml`` on commit 9f6197f (SIGNOFF PASS), extracted);
       with XMrz at 44 um, 63.1 deg at ss_bcs_hot (schematic, once).
   * - B9
     - The model row is circular: A and B come from one deck, so A/(1 + A B) equals
       that deck's VOUT/VIN and the row measures only the fit. A pair of Q 0.7 at
       4 MHz passes the residual limit with the gain-1 bandwidth 10.7% low.
     - medium-high
     - model_step replays the transistors' steps through 10 kOhm and the twelve gain
       changes at both skews on the model, with an own row on the settling within
       10%; the fit refuses a closed loop more than 3% from the measured one in
       bandwidth or peaking, and may use one complex pair.
     - model_step at five corners; tests/test_fit.py (pairs of Q 0.7 and 1.5, a fit
       that passes the residual and is refused by the closed loop); tests/test_compare.py
     - The fitted closed loops read -0.62 to +2.21% in bandwidth and within 0.35% in
       peaking. The 10 mV steps agree within 3.1% and the gain-8 1.2 V steps within
       4.6%; the 1.2 V steps at gains 1, 2 and 4 reach -11, -30 and -16% and the
       gain changes +54.3% (tt), so the settling row is unmet after three recorded
       attempts and stands pending (``signoff run signoff/artpga.toml`` in the CI run of commit be35608 (SIGNOFF OPEN), extracted).
   * - B10
     - No slew or range: a 1.2 V step at gain 1 settles in 0.43 us against 1.50 us;
       VIN 1.6 V at gain 8 gives 3.70 V against 3.30 V; codes that do not complement
       keep the previous gain, where the transistors give about 3.
     - high
     - Slew from the transistors' gain-1 step (tanh of the first stage), VOUT clamped
       to the swing measured at the corner with VDD as an input, the measured gain of
       each code that does not complement with the tree's shorts between the taps, and
       NaN for X or Z.
     - tests/test_model.py (slew rates, clamp with VDD moved, twelve patterns, X and
       Z on every pin); model_step at five corners
     - The gain-1 1.2 V rise settles within 5.7% of the transistors at every corner
       and the fall within 11%; the swing reaches VDD less 0.9 to 1.7 mV; G1 high with
       G0 equal to G0B gives 2.98 and 3.04 at tt (``signoff run signoff/artpga.toml`` in the CI run of commit be35608 (SIGNOFF OPEN), extracted).
   * - E5
     - The model leaves out the input pole, so its gain-1 bandwidth reads 17.5% wide
       of the gain-1 closed loop.
     - high
     - The input pole in the model, from the filtered node's responses to the pin and
       to a 10 kOhm source, with the source resistance as a parameter; the fit's
       closed-loop check against each gain's measured VOUT/VIN.
     - model and model_step at five corners; tests/test_model.py (bandwidth with
       0 and 100 kOhm of source)
     - The input pole sits at 3.9 to 5.8 MHz from the pin, and every gain's fitted
       closed loop is within 2.2% of the measured bandwidth (``signoff run signoff/artpga.toml`` in the CI run of commit be35608 (SIGNOFF OPEN), extracted).
   * - E6
     - No VDD, VSS, IREF, CHOP or CHOPB pins; undriven or unknown gain pins keep a
       gain; no clamp; no slew.
     - high
     - The IP's whole pin list, NaN on VOUT for an unknown pin or input and for a
       missing supply or bias, range warnings, clamp and slew as in B10.
     - tests/test_model.py
     - The model tests pass (43 tests).
   * - M1
     - tt, gain 2 to 4 with the complements late: the model's t2 deviates by 183 mV
       10 ns after the edge where the transistors' reads 9.5 mV, and decays with
       0.37 us where the transistors' falls with about 0.17 us; the settling row reads
       +54.3% (gain 8 to 4, complements early).
     - high
     - Proposed: the three tap nodes as one coupled RC network, fitted also to short
       shorts that move several nodes, and a second-level short that reaches a node
       only through its first-level halves. Not built.
     - model_step at five corners
     - Open: in the pending list under the settling row, which stands with its three
       recorded attempts.
   * - M2
     - tt: the transistors' gain-1 fall undershoots by 17 mV at the end of the slew
       and the gain-2 rise overshoots by 3.5 mV, where the model reads 0.6 and 0.9 mV
       (-11% and -30% in settling).
     - medium
     - Proposed: a recovery term that builds while the first section slews and is
       released with a fitted time constant. Not built.
     - model_step cases g1_fall, g2_rise and g2_fall
     - Open, with M1 under the settling row.
   * - M3
     - tt: VOUT on its rail at gain 8 (VIN 0.3 V above VREF) for 20 us, then gain 1.
       The transistors stay on the rail about 0.5 us and settle in 2.90 us, the model
       in 2.18 us (-25%), 466 mV apart 2 us after the change. No bench replays an
       overload.
     - medium
     - Proposed: let the first section go past the output clamp by an amount fitted
       to the time on the rail, and add the overload to model_step. Not built.
     - model_step with the overload cases
     - Open, in the pending list.
   * - M4
     - CHOP and CHOPB equal for 2 ns at each edge of a 20 kHz chop gave NaN on VOUT at
       every edge, while the transistors' VOUT moves by 1.2 mV in 10 us with both high.
     - medium
     - Equal pins keep the last polarity and shift the input by the amount that moves
       the transistors' VOUT over 10 us in that state at gain 8 (-44.5 mV both low,
       +0.12 mV both high at tt). Only X and Z give NaN.
     - tests/test_model.py (2 ns dead time at 40 edges, equal pins held)
     - No NaN with a 2 ns dead time, and VOUT within 0.1 mV of simultaneous edges.
   * - M5
     - The settling row cannot see waveform errors: gain 1 to 8 passes at +5.6%
       while the model runs 144 mV low at 0.8 us.
     - medium
     - model_step prints the largest difference from 1 us after each step or change,
       and the datasheet tables it. No row: the settling row already stands unmet
       for the same causes (M1, M2).
     - tests/test_compare.py (two waveforms that settle together and differ by
       100 mV midway)
     - 79 to 193 mV from 1 us on over the five corners (``signoff run signoff/artpga.toml`` in the CI run of commit be35608 (SIGNOFF OPEN), extracted).
   * - M6
     - +10 mV on VREF at gain 8 stepped the model's VOUT by +10 mV, where the
       transistors' moves by -0.08 mV; both end 70 mV lower.
     - low
     - A step of VREF moves the model's states by the opposite step, so the loop takes
       it at the ladder's foot.
     - tests/test_model.py
     - VOUT moves by under 1 mV in the first 20 ns and ends 70 mV lower.
   * - M7
     - tt: pattern 0000 gives a gain of 1.384 at 20 mV above VREF, 1.154 at 162.5 mV
       and 1.035 at 1.0 V, where the model takes 1.154 everywhere (119 mV off at
       VREF + 1.0 V).
     - low
     - Proposed: each pattern at three input levels, interpolated. Not built, since
       the gain changes meet these patterns at the one level that is measured.
     - model bench at five corners
     - Open, in the pending list.
   * - M8
     - The polarity-change kick is measured at gain 8 alone: at gain 1 the
       transistors kick -1.04 and +0.97 mV where the model gives -1.40 and -0.95 mV,
       and at gain 8 the model's peak is 7% under the measured one.
     - low
     - Proposed: the kick measured at each gain and scaled so that the peak matches.
       Not built.
     - a kick bench at gains 1 and 8
     - Open, in the pending list.
