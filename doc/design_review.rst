Design review
=============

The plan was reviewed before any design work by reviewers who were given only the
specification and the plan. A second reading of the plan and the specification
added the cases marked S1 and S2. The first cut was then reviewed by reading its
netlists, benches and waveforms and by short runs (C1 to C6). The change of the pixel,
the amplifier reset switch and the OTA current that followed was reviewed once more by a
reviewer who was given only the specification and the changed plan, and worked its cases
by hand and in small decks of its own (P1 to P6). The work on the model, the sequencer's
flow and the noise bench on the extracted core found the cases M1 to M7 by runs, which are
named in each row. The review of the drawn core, the model and the flow gave the cases
marked L, and the review of the plan for the modes the case Q4. The review of the reset
drain's landing gave the cases N1 to N8, and the review of the plan as changed after it the
cases V1 to V5. The table keeps each fault that was shown with a failing case, its fix,
and the test or run that covers it now.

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
     - The ``model`` bench takes k as the island table of a charge-sharing run of the
       extracted core at each corner, rows model_gain_g1 and model_gain_g4.
   * - R5
     - Every corner moved VDDA and VDDL together, so the level shifter never
       met VDDA 3.6 V against VDDL 1.08 V at ss and -40 C.
     - moderate
     - function_corners runs at VDDA 3.0 and 3.6 V at every corner.
     - Row function_corners. The ``ls`` bench was run by hand at both
       crossings (ss, -40 C, 3.6 V against 1.08 V, and ff, 105 C, 3.0 V
       against 1.08 V). Every other block's shortest bench was run at
       the same two crossings, outside CI, with the table in the design
       notes (Crossings).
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
   * - C1
     - Amplifier-reset loop (AZ, AZF and XFER on, AMPF off, clamp open, 1 pF on OUT) at
       ss, 3.0 V, 105 C had 58.9 degrees. The 0.6 um reset switch MAZ and the
       capacitance on X put a pole inside the unity-feedback loop. The stability bench
       measured only the gain-1 amplify loop.
     - serious
     - MAZ widened to 1.8 um. Its half-size dummy on AZB then left 54 mV at the dark
       output, because the level shifter's complementary edge turns the dummy on before
       MAZ is off. The dummy (0.75 um) now takes its gate from AZFB, one tick later,
       while X floats, and the AZB port is gone from the array and the core.
     - ``stability`` bench in every state (amplify at gain 1 and 4, reset at both
       gains), rows phase_margin_g1, phase_margin_g4 and phase_margin_reset at every
       corner and at -40, 27 and 105 C. Dark offset in the ``fpn`` and ``column``
       benches.
   * - C2
     - Pixel at ff, 3.6 V, 105 C, dark. The reset PMOS lifted PD above its well on
       VDDA and the drain junction bled it, 48 mV of drift on the column line by 1 ms
       even with the 38 fF storage capacitor, which also made the pixel four devices.
     - serious
     - Capacitor removed, reset drain VRST at VDDA - 0.35 V with the n-well on VDDA.
       The drift is now -2.7 mV at fast (from -48 mV) and under 0.01 mV at typical and
       slow. The remaining drift is the drain junction's leakage against the PMOS's
       subthreshold channel at 105 C, which no VRST balances over mismatch (six attempts
       in doc/design_notes.rst).
     - ``drift`` bench, row dark_drift at every corner, unmet at fast and listed in
       signoff/pending with its best figure.
   * - C3
     - The fpn row read its dark row 4 us after the flush, and the dark level drifted
       afterwards, so the row did not stand for a real exposure.
     - serious
     - Follows from C2. The fpn figure is stated with its exposure of 3.4 us, and the
       dark_drift row says how far a 1 ms exposure moves the dark level.
     - rows fpn_dark_g4 and dark_drift.
   * - C4
     - The linearity levels were fixed currents, so the swing ran 0.094 to 0.927 V at
       slow and 0.116 to 1.094 V at fast.
     - serious
     - Levels beyond both ends, only rows inside 0.1 to 1.0 V fitted, and no figure
       unless rows at both ends exist.
     - ``linearity`` bench, row inl_g1 at every corner.
   * - C5
     - Measures that a figure used went unchecked, four extractions had no
       known-answer test, and the test runner ignored ngspice's exit status.
     - moderate
     - Every measure preset and checked. The settling band, phase margin, supply current,
       node capacitance and switch-noise removal are .ctl scripts with known-answer
       decks in tests/cases, and tests/spice_run.py fails on a non-zero exit.
     - the project's tests (``make test``).
   * - C6
     - The leaf schematics were a grid of symbols with labels and no wires.
     - moderate
     - Every leaf redrawn by hand in its topology with wires, repeated units as instance
       arrays, the generator and its rebuilt rows retired. A device-by-device compare
       of each new netlist with the old one matched in all seven cells, and the
       ``column`` bench at typical gave 1.629 % and 172.15 uA on both.
     - ``column`` bench at typical, and every row since runs on the drawn sheets.
   * - P1
     - The 1 mV dark-drift check fails at 105 C at every process corner in the
       reviewer's deck (+5 to +8.5 mV), because the drain junction feeds about 135 fA
       into PD and only the channel leakage balances it, within about 10 mV of PD level.
     - serious
     - Confirmed by the ``drift`` bench (-2.7 mV at fast). No limit is eased. The row
       stays unmet with its best figure, and the datasheet states the drift at 105 C.
     - row dark_drift, listed in signoff/pending.
   * - P2
     - Column headroom at ss, 3.0 V, -40 C. A full-scale signal puts the column line
       near 0.36 to 0.41 V, at the load's 0.35 V limit.
     - serious
     - Checked on the schematic: the ``linearity`` bench at slow fits 0.140 to 0.997 V
       of swing with 0.027 % deviation, and the readout error rows hold at slow.
       No change.
     - rows inl_g1 and function_corners at slow.
   * - P3
     - The anti-eclipse floor can touch a normal full-scale reset read at ss, -40 C,
       which sits about 0.11 V above the 1.3 V floor.
     - moderate
     - Covered by the readout error of the full-scale rows at slow, which would show
       a lifted reset level. No change.
     - row function_corners at slow.
   * - P4
     - The half-size dummy of the wider reset switch leaves a dark output offset.
     - moderate
     - Dummy on AZFB at 0.75 um (see C1). The dark output at gain 4 reads -1.8 to
       2.7 mV at typical, slow and fast (``fpn`` bench, one sample each).
     - rows function_typical and function_corners (dark rows).
   * - P5
     - The wider reset switch raises its charge-mismatch term of the FPN above the
       0.25 mV budget line (0.5 to 0.8 mV in the reviewer's 40-seed deck).
     - moderate
     - The 2 mV row is judged over 40 samples at every corner. The budget line is
       restated in doc/design_notes.rst with the ``fpn`` figures.
     - row fpn_dark_g4.
   * - P6
     - Without the storage capacitor the photodiode reset noise roughly doubles.
     - minor
     - Reported apart from the read noise, as the specification asks.
     - row pd_reset_noise (reported).
   * - M1
     - The gain bench reads the signal level where the clamp line crosses half supply while
       the light still moves the column line. At slow the clamp lets go 2.9 ns before that
       crossing, and B, cut off at tick 4 while the line falls, keeps 0.4 % of the line's
       fall. The column's gain reads about 0.45 % below the core's charge gain (1.0255
       against 1.0300 at slow, gain 1).
     - moderate
     - The bench keeps the specification's instants. The model takes both effects from
       block runs of their own (clamp aperture and B precharge), so it answers to the
       column as measured.
     - ``model`` bench, rows model_gain_g1 and model_gain_g4 at every corner.
   * - M2
     - Before M1 was found, the model stood 0.30 to 0.44 % above the column at every corner
       (0.435 % at fast, gain 1), inside the 0.5 % row with little margin.
     - moderate
     - Aperture and precharge runs added to the model bench; 0.05 % and 0.01 % at slow
       after that.
     - ``model`` bench at every corner, and the model's known-answer tests.
   * - M3
     - The sequencer's rst_n clears its flip-flops directly. Its release is timed only
       against the input delay of the SDC, so a release at any moment of the clock could
       leave the flip-flops in different states. The review of the drawn core named the
       missing reset synchroniser again as a minor item.
     - moderate
     - At first no change to the RTL, with the datasheet asking for a release in step with
       the clock. Now a two-flop reset synchroniser: rst_n still clears every flip-flop at
       once, and its release reaches them on the second rising clock edge after it. Every
       output still comes from a flop and the tick table is unchanged.
     - Sequencer testbench (a start held through the release begins its row exactly on the
       cycle that both synchronisers give), reset test, ``flow`` bench (recovery and
       removal of the released flip-flops at slow and fast).
   * - M4
     - On the extracted core the noise bench's keeper and probe on node A, named as in the
       schematic, made ngspice create a new, empty node, so the operating-point checks on A
       read the keeper's own level and passed.
     - serious
     - The bench finds its switches and sampled nodes in the netlist of the run and fails
       if a name is not in it.
     - ``noise`` bench, tests/test_noise_devices.py.
   * - M5
     - The first timing script of the flow printed both slacks as zero, because the Tcl
       call it used returns seconds, so the slack rows would have passed whatever the
       layout.
     - serious
     - Slack read from report_worst_slack, which prints nanoseconds, with tests on known
       slacks.
     - ``flow`` bench, tests/test_flow_bench.py.
   * - M6
     - The pixel's follower gain at ss and 105 C is 0.57 in the noise bench's operating
       point, against 0.81 at -40 C. Slow and hot is not one of the row corners.
     - minor
     - No change. It lowers pd_reset_noise, which is reported, not judged.
     - ``noise`` bench at slow, 105 C.
   * - M7
     - A transfer switch wired to the clamp phase lines in the column level would leave
       every block run of the model unchanged, since they drive the core's phases
       directly.
     - moderate
     - The model rows compare the model with the whole column, so such a slip shows as a
       gain error of the model.
     - planted fault transfer_on_clamp_phase on row model_gain_g4.
   * - L1
     - The dark_drift row ran only at each corner's own temperature. Copies of the drift
       bench drifted +2.44 mV at tt, 3.3 V, 105 C and +4.12 mV at ss, 3.0 V, 105 C against
       -2.74 mV at fast, so pending understated the worst case and missed the change of
       sign. Typical and slow printed 0.003 mV, which signoff refused as a figure.
     - serious
     - The row at -40 and 105 C at every corner and at three VRST drops, the bench's
       figure declared as printed, and pending giving the worst figure of each sign
       (-4.87 mV at fast, +5.18 mV at slow, both 105 C). Attempts 7 to 9 from the
       leakage balance (reset edge, reset PMOS width, drop) reached 2.96 mV at best and
       were not taken over.
     - ``drift`` bench at -40 and 105 C at every corner, row dark_drift (pending).
   * - L2
     - VRST was an ideal bench source tied to VDDA with no window, tolerance or ripple,
       while the hot dark level moved -19.9, -2.7 and +4.0 mV for drops of 0.30, 0.35 and
       0.40 V at ff, 105 C.
     - serious
     - VRST is a reference from the sensor, VDDA - 0.36 V within 20 mV either way,
       covering its tolerance and its ripple against VDDA, and stated in the datasheet.
       Every bench takes the drop as the parameter vrst_drop.
     - ``drift`` bench at drops of 0.34, 0.36 and 0.38 V, ``column`` bench at 0.34 and
       0.38 V, rows dark_drift, load_margin and function_vrst_window.
   * - L8
     - The planted fault ota_tail_short, seven tail units in the OTA schematic alone, no
       longer reached a simulation once every bench simulated the extracted core. LVS
       caught it while its header still named the gain-4 settling row, so only one circuit
       fault was caught by a circuit figure.
     - serious
     - The fault ota_tail_seven_units draws seven tail units in the schematic and in the
       layout script, so LVS matches and the tail runs at about 35 uA. Its header names the
       row that catches it.
     - planted fault ota_tail_seven_units on row core_settling_g4 (281.1 ns at slow,
       105 C, extracted core).
   * - L9
     - The load cascode leaves saturation with the column line near 0.51 V at ss, 3.0 V,
       -40 C, against a full 1.0 V gain-1 swing from a reset level of about 1.50 V. The
       column's reset read there is 1.59 V, which leaves 80 mV, but at 3.0 V and 105 C
       the edge rises to 0.64 V, 62 mV past the bottom of the swing at ss.
     - moderate
     - The load's cascode has its own gate line VBNCL from a 1u/4.5u weak diode, so its
       sink keeps 0.10 V of margin and its edge sits at 0.41 V (ss, -40 C) and 0.52 V
       (ss, 105 C). The margin is measured as the cascode's vds - vdsat on a replica load
       swept below the line. The cascode and the diode were resized again for N3
       (16u/0.5u cascodes, a 1u/3.25u diode).
     - ``column`` bench, rows load_margin (181.3 mV at slow and 0.38 V) and
       load_margin_hot (59.8 mV at ss, 3.0 V, 105 C and 0.38 V), CI run of 21fc1d0. Runs
       at 3.0 V and 105 C at tt and ff gave 125.9 and 192.0 mV. The margin is now read at
       the lowest in-range level (N3).
   * - L10
     - The flow's timing script printed the slew, capacitance and fanout violations of
       each corner, and the flow figures read them, but no row judged them.
     - moderate
     - The ``flow`` bench prints electrical_violations, the larger count of slow and fast,
       and the row flow_electrical_violations holds it to 0. The stability part of L10
       (phase margin on the extracted core, with a proper operating point) is still open
       and listed in signoff/pending.
     - ``flow`` bench, row flow_electrical_violations, tests/test_flow_bench.py.
   * - Q4
     - At the low end of the VRST window at ss, 3.0 V, -40 C, 50 mV more drop and a full
       1.0 V swing were expected to put the column line about 60 mV under the load
       cascode's edge.
     - moderate
     - Window and load bias chosen together: the drop is 0.34 to 0.38 V, and the load
       cascode's own gate line keeps at least 50 mV at 0.38 V at every corner and at
       3.0 V and 105 C.
     - ``column`` bench at drops of 0.34 and 0.38 V, rows load_margin, load_margin_hot
       and function_vrst_window.
   * - N1
     - VRST was given a window that covered its DC drop only, while a 20 mV step of VRST
       between the reset that starts an exposure and the row's own reset read +19.0 mV at
       gain 1 and -81 mV at gain 4 at fast. The same VRST reaches every column of a row, so
       it shows as row banding, and the datasheet said the window held ripple at any
       frequency.
     - serious
     - The window stays a DC window and the datasheet says so. The ``vrst_step`` bench
       (two rows, no flush row) steps VRST by +20 mV before the first row's own reset and
       by -20 mV before the second's, against a run of the same sample without the steps,
       and prints the VRST-to-output gain at both gains. The datasheet gives the VRST noise
       and ripple, absolute against VSSA, from the frame rate to the reset's bandwidth,
       that keep the row noise under a tenth of the read noise, and the same limit on VDDA
       where VRST is made from it.
     - ``vrst_step`` bench at every corner, rows vrst_step_g1 and vrst_step_g4 (printed,
       no limit): 3.641 to 3.677 at gain 4 and 0.924 to 0.940 at gain 1, CI run of 2fd3aae.
   * - N2
     - The dark drift's spread over pixels was not judged. Forty samples at fast, 105 C
       and a 0.36 V drop spread by 0.78 mV rms in 1 ms, about 3.1 mV at the output at
       gain 4, and no black level removes it. The photodiode estimate was scaled to 1 ms.
     - serious
     - The ``drift`` bench runs 40 mismatch samples at 105 C at every corner and both ends
       of the VRST window, and the row dark_drift_spread prints the sigma of the signed
       drift. ``make drift-frame`` runs the same samples to a 33 ms frame, whose result is
       recorded in the design notes and the datasheet beside a stated photodiode dark
       current. dark_drift is given out_of_reach with its nine recorded attempts.
     - rows dark_drift_spread and reset_level_spread (printed, no limit): 0.045 to 1.118 mV and 5.57 to 6.63 mV, CI run of 2fd3aae;
       ``make drift-frame``: 2.63 to 3.48 mV, means -18.9 to +76.1 mV, on the sources of 2fd3aae.
   * - N3
     - load_margin was read at a nominal 1.000 V swing from the nominal pixel's reset
       level. The real cascode at the full-scale row's own signal sample at ss, 3.0 V,
       105 C and a 0.38 V drop kept 42.6 mV where the row printed 60.3 mV, and the reset
       level's spread over pixels was not counted.
     - moderate
     - The margin is read at the lowest signal level an in-range pixel reaches: the
       full-scale row's reset level, less three sigma of the reset level's spread over
       mismatch samples, less 1.0 V over the row's own gain at gain 1. It fell short, and
       the load's cascode and its gate line were resized (16u/0.5u cascodes instead of 4u/0.5u, and a 1u/3.25u VBNCL diode instead of 1u/4.5u; one attempt).
     - ``column`` bench, rows load_margin and load_margin_hot: 206.6 mV at slow and 0.38 V, and 77.4 mV at ss, 3.0 V, 105 C (39.8 mV with the old sizes), CI run of 2fd3aae.
   * - N4
     - The benches read COL_signal where the clamp line crosses half supply, inside the
       clamp's charge injection on the column line (1.7521, 1.7507 and 1.7502 V at -0.5, 0
       and +0.5 ns), while the light still moved the line. Same-level rows agreed within
       8 uV at the output while their swings spread by 87 uV.
     - moderate
     - Every row's light ends at tick 20, and the signal level is read 5 ns before the
       clamp line's crossing, on a flat line. The model's pixel follows the same light.
     - ``linearity`` bench at fast with its waveforms written out: reads 5, 10 and 20 ns
       ahead agree within 0.2 uV, and the deviation of each level at the output within
       0.14 uV between the crossing and 5 ns ahead. Known-answer tests in
       tests/test_column_measure.py (a glitch at the edge, a level reached 20 ns before it).
   * - N5
     - transfer_on_clamp_phase.patch applied only with fuzz, the synchroniser's note quoted
       the old harness times, and the OTA schematic labelled its mirror 32.5 uA a side.
     - minor
     - Both fault patches regenerated so that ``git apply --check`` takes them, the note
       corrected, the label 40 uA a side.
     - planted faults in CI.
   * - N6
     - README and datasheet did not say what is not built, called the array
       common-centroid, and did not state the FPN row's exposure.
     - serious
     - Both say what is not built (the drawn slice, LEF, standby, dual gain and the drawn
       level shifter, load and bias), that the array is not yet common-centroid for C_S by
       unit count, and the exposure at which the FPN row holds.
     - read of README.md and doc/datasheet.rst.
   * - N7
     - The datasheet lacked what an integrator sizes a sensor from, and the repository had
       no licence.
     - moderate
     - A parameter table with conditions and min, typ and max over the corners; VDDA and
       VDDL current and power at each corner; the ranges of OUT, COL and IBIAS; the
       conversion gain, read noise in electrons and total temporal noise; clock, latency
       and the valid window; row lines, column lines and the charge per row from VM, VAMP
       and VRST. The IP is under the Apache License 2.0 (LICENSE).
     - ``column`` bench figures iddl_ua, q_vm_fc, q_vamp_fc, q_vrst_fc, ibias_v,
       out_max_v and out_min_v with their printed rows; read of the datasheet.
   * - N8
     - The spec check took 209 CPU-minutes of runs, and the next benches add to it.
     - moderate
     - The sequencer holds RST from its reset to tick 10 of the first row, with AE on around
       that release as around the release at tick 42, and XFER opens at tick 24 in every
       row, once the column line has settled. The first row after power-up then spreads as
       a later dark row does, and the whole-column benches dropped their flush rows.
     - ``first_row`` bench, 12 samples at each corner: sigma 0.814 against 0.813 mV for
       row 1 at typical, 0.654 against 0.634 mV at slow, 1.049 against 1.034 mV at fast,
       with the first row's mean +85, +170 and -208 uV from row 1 (the 50 uV aim for the
       mean is missed). The spec check of the CI run of 2fd3aae took 105.5 CPU-minutes.
       The same runs took 318.0 CPU-minutes in the CI run of 1ff5594 on a slower host,
       which stays open as ci_time in ``signoff/pending``.
   * - V1
     - The Levels table still gave VRST as about VDDA - 0.3 V and a stale headroom, and the
       anti-eclipse floor's separation below the lowest normal reset level hot was never
       stated.
     - moderate
     - Levels from the measured runs, and the ``column`` bench prints floor_gap_mv, the
       floor's distance below the lowest normal reset level (the reset level less three
       sigma of its spread).
     - row floor_gap at ss, 3.0 V, 105 C and a 0.38 V drop (printed, no limit): 181.6 mV, CI run of 2fd3aae.
   * - V2
     - A first row read first after power-up would read white, because no reset came
       before it.
     - serious
     - The sequencer holds RST while in reset and releases it at tick 10 of the first row,
       with SEL and AE on, and B floats from tick 24 in every row.
     - as N8.
   * - V3
     - A larger unit capacitor puts more capacitance on X in the amplifier-reset loop.
     - serious
     - Each sizing attempt records that loop's margin. Belongs to the redrawn core, still
       open and listed in signoff/pending.
     - open.
   * - V4
     - The drift is a balance of two leakages and cannot be scaled from 1 ms to a frame.
     - moderate
     - ``make drift-frame`` runs the drift bench's samples to 33 ms.
     - as N2.
   * - V5
     - vrst_step on the whole column at both gains and three corners would cost about
       6 CPU-minutes with flush rows.
     - moderate
     - Two rows, dark at gain 4 and mid-scale at gain 1, with no flush row.
     - as N1.

The review of the drawn core also named minor items. Those outside the layout are fixed
where they stood. The column harness's comment now gives tick 70 for the light, as the
decks use. Row R5 no longer calls the crossings pending. The README's picture of the column
bench names the run that drew it. The long model records of the datasheet come from
``make datasheet`` on the sources of the same commit as the results table. The sequencer's
reset synchroniser is row M3. The minor items in the layout (no dummy fingers and an
unequal well edge on the input pair, unequal centroids of the NMOS cascode blocks,
single-cut vias on X and on the 80 uA tail, rows placed at absolute coordinates) are still
open and listed in signoff/pending with the redrawn core.
