Design review
=============

The plan was reviewed before any design work by reviewers who were given only the
specification and the plan. A second reading of the plan and the specification
added the cases marked S1 and S2. The table keeps each fault that was shown with a
failing case, its fix, and the test or run that covers it now.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - Gain-4 settling at ss, 3.0 V, 105 C. A 90 uA folded cascode slews too
       slowly into 1.04 pF, and the input pair's own gate capacitance drops
       beta from 0.157 to about 0.12, giving about 223 ns against 200 ns.
     - serious
     - OTA at I_tail = I_sink = 65 uA, sized at ss, 3.0 V, 105 C with beta
       from the real capacitance on X.
     - ``settling`` bench, row settling_g4 at the slow corner at -40 and 105 C.
   * - R2
     - A very bright pixel reads dark. The photodiode keeps discharging during
       a long reset read, so the reset level sags to the signal level.
     - serious
     - Reset read cut to 0.5 us (AZ off at tick 52) and an anti-eclipse floor
       in the column load holds the column line at about 1.3 V during the
       reset read.
     - ``column`` bench rows at 10 and 1000 times the saturating light at
       both gains, rows function_typical and function_corners.
   * - R3
     - The amplifier-reset noise was taken as a voltage on X. The charge
       frozen on X is sqrt(kT C_Xeff), which is four times larger at the
       output. The OTA noise frozen at AZ off and the B island were missing.
     - moderate
     - Read-noise budget restated at 300 uV. The unit capacitor is chosen
       from the first noise estimate.
     - ``noise`` bench, which prints each kT/C term and each on-phase term.
   * - R4
     - k from netlist capacitors misses about 7 fF of switch channel, overlap
       and junction capacitance on A and B, so both gains come out 0.7 % high.
     - moderate
     - k for the trim and the model comes from a charge-sharing run of the
       sampler block at the same corner.
     - ``charge_share`` bench. The model rows model_gain_g1 and
       model_gain_g4 are not built yet and stand in signoff/pending.
   * - R5
     - Every corner moved VDDA and VDDL together, so the level shifter never
       met VDDA 3.6 V against VDDL 1.08 V at ss and -40 C.
     - moderate
     - function_corners runs at VDDA 3.0 and 3.6 V at every corner.
     - Row function_corners. The ``ls`` bench was run by hand at both
       crossings (ss, -40 C, 3.6 V against 1.08 V, and ff, 105 C, 3.0 V
       against 1.08 V). The other blocks' crossings are pending.
   * - R6
     - After a saturated read at gain 4 the re-clamp pulls X below ground.
       The plan claimed every junction on X stays reverse biased.
     - moderate
     - Claim corrected. The next row must read correctly.
     - ``column`` bench, dark row at gain 4 straight after the saturated row
       at gain 4.
   * - S1
     - A user who starts a row every 80 ticks from an unrelated clock can see
       two synchronised starts 79 ticks apart. The second fell at tick 79 of
       the running cycle and was ignored, so that row was never read or reset.
     - serious
     - A row start from tick 69 on is remembered and starts the next row
       when the cycle ends.
     - ``sequencer`` bench, spacings of 79, 80 and 81 ticks.
   * - S2
     - Eclipse ran only at gain 4 and saturation only at gain 1. A low floor
       passes at gain 4 but reads grey at gain 1, and X never went far below
       ground.
     - moderate
     - Eclipse at both gains, saturation at both gains, then dark at gain 4.
     - ``column`` bench, rows 3 to 7.
