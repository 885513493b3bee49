jelcol column readout datasheet
===============================

jelcol reads one pixel column of a camera sensor on IHP SG13G2 and drives the column output
bus. A slice holds a 3T pixel column, a single-sampling-capacitor double sampler, a
switched-capacitor amplifier with a gain of 1 or 4, and the phase sequencer in
SystemVerilog. The output-referred column FPN is 2 mV rms or less with no trim, which the
double readout and the offset-storing amplifier reset give without any calibration.

Every figure below names the run that made it and its source: the schematic, the extracted
layout of the drawn core (the whole column with the core extracted and every other block
from its schematic), the real-number model, or the sequencer RTL in Icarus. Only a
``SIGNOFF PASS`` from ``signoff run`` counts as signed off. What is still open stands in
``signoff/pending``.

Operation
---------

A row starts with SEL, the clamp and the transfer switch on. The node A behind the sampling
capacitor C_S is clamped to VM while the column line carries the pixel's signal level. The
clamp opens, the pixel is reset, and A floats up by the column swing, so it holds VM plus the
swing with the pixel's offset gone. The transfer switch then shares A with the amplifier's
input array at node B while the OTA is still in reset, and the reset level is taken when AZ
opens. Closing the clamp again pulls A and B back to VM, and that step of charge lands on the
feedback capacitor, so the output rises above VAMP by the gain times the swing. A and VM are
read through the same transfer switch and input array, which cancels the column's own offset.
During the amplifier reset the feedback capacitor's output plate is held at VAMP while the OTA
is in unity gain, so the OTA offset is stored on C_f and never reaches the output.

.. image:: jelcol_core_layout.png
   :alt: Drawn core, sampler, OTA and capacitor array

The drawn core as ``make layout`` writes it, rendered by ``scripts/layout_png.py`` in
``make datasheet``.

The gain is, with k the charge-sharing factor of the island of A and B,

    OUT - VAMP = (C_in / C_f) * k * (COL_reset - COL_signal)

C_in is five units of 5.2 um cap_cmim, C_f is one unit at gain 4 and four units at gain 1,
and C_S is 23 units (22 and a trim unit drawn whole), which puts k near 0.79. In the drawn
core about 4.4 fF of wiring acts as gain-4 feedback (X to OUT 1.08 fF, F2 to F 2.16 fF,
F2 to OUT 0.47 fF and X to F 0.66 fF in the extracted netlist), so the gain-4 unit of C_f
is trimmed to 4.97 um. The gains are therefore right at this extraction by a trim, not yet
by unit count, and the array is not yet common-centroid for C_S: its trim unit sits at one
side. The redrawn core that holds both by construction is not built yet.

::

   VRST  RST   SEL                      VM                               AZ
    |     |     |                        |                           +---/ ---+
   [Mrst]-+     |          C_S           / CLAMP         C_in        |  OTA   |
    |PD  [Msf]-[Msel]-COL--||--A---------+---/ XFER---B--||--X-------+--|>----+--- OUT (bus 1 pF)
   (C_PD, Iph)          |                                          |         |
               [cascoded sink load]                                +--||--F--+-/ AMPF -- OUT
               [anti-eclipse floor]                                  C_f     +-/ AZF --- VAMP
   sequencer (SystemVerilog) -> sg13g2 buffers on VDDL -> hv level shifters -> phase lines

Pins
----

The column is a slice of a sensor's readout. In an array SEL and RST are the sensor's row
lines: they run along a row of pixels and come from the row driver at the array's edge.
CLAMP, XFER, AE, AZ, AZF, AMPF and G4 are the column's own phases, the same for every
column, and each column turns them to VDDA levels in its own level shifters.

.. list-table::
   :header-rows: 1
   :widths: 22 10 14 54

   * - Pin
     - Dir
     - Line
     - Function
   * - PD
     - in
     - pixel
     - photodiode node of the pixel (a bench model of 10 fF and a photocurrent)
   * - COL
     - inout
     - column
     - column line, 2 pF in every bench
   * - OUT
     - out
     - column
     - column output bus, 1 pF in every bench
   * - VM
     - in
     - reference
     - clamp level, 1.0 V
   * - VAMP
     - in
     - reference
     - amplifier reference, 1.1 V, and the output's dark level
   * - VRST
     - in
     - reference
     - reset drain of the pixel, VDDA - 0.36 V within 20 mV
   * - IBIAS
     - in
     - reference
     - bias current, 5 uA into the block
   * - SEL, RST
     - in
     - row
     - row select and pixel reset, VDDL levels
   * - CLAMP, XFER, AE, AZ, AZF, AMPF, G4
     - in
     - column
     - the column's phases, VDDL levels
   * - VDDL
     - supply
     -
     - logic supply of the phase buffers and the level shifters' inputs
   * - VDDA
     - supply
     -
     - analog supply
   * - VSSA
     - supply
     -
     - ground

The sequencer jelcol_seq has the ports clk, rst_n, row_start and gain4 in, and sel, rst,
clamp, xfer, ae, az, azf, ampf, g4 and valid out. It drives the nine phase pins above
through a sg13g2_buf_1 each on VDDL. One sequencer can serve every column of an array,
since all columns take the same phases, while sel and rst go to the row driver of the row
being read. valid marks the output window.

What is not built
-----------------

The column is simulated as a whole, with the core drawn and extracted, but the slice itself
is not drawn: the level shifters, the load and the bias exist as schematics only, and there
is no slice layout and no LEF. The standby mode and the dual-gain readout are not built. The
capacitor array of the drawn core is not yet common-centroid for C_S by unit count, and its
gain-4 feedback unit is trimmed for the wiring of one extraction (see above). The FPN row
holds for the first dark row after power-up, read 1.0 us after the release of RST; at longer
exposures the reset device's dark drift adds the spread given under Dark signal, which at
fast, 105 C and the low end of the VRST window passes the 2 mV headline within a
millisecond. The parts not built stand open in
``signoff/pending``.

Electrical characteristics
--------------------------

Typical is tt, 3.3 V, 27 C with VDDL 1.2 V. Min and max are over the three corners of the
CI run: typical, slow (ss, 3.0 V, -40 C, VDDL 1.08 V, passives wcs) and fast (ff, 3.6 V,
105 C, VDDL 1.32 V, passives bcs), and over both ends of VDDA, of temperature or of the VRST
window where the row names them. Every figure is from ``.ci/run`` on a fresh clone of
commit 1ff5594, with the whole column simulated from its schematics and the drawn core
from its extracted layout, unless the row says otherwise. Noise is an estimate from .noise
of each on-phase plus kT/C of each sampled node, because ngspice has no periodic noise
analysis.

.. list-table::
   :header-rows: 1
   :widths: 22 26 9 9 9 9 16

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Unit
     - Row or bench
   * - Gain, gain 1
     - column line to OUT
     - 0.9913
     - 0.9966
     - 1.0010
     -
     - gain_g1
   * - Gain, gain 4
     - column line to OUT
     - 3.9769
     - 4.0211
     - 4.0579
     -
     - gain_g4
   * - Deviation from the best-fit line, gain 1
     - 0.1 to 1.0 V of column swing
     - 0.0184
     - 0.0247
     - 0.0247
     - % of 1.0 V
     - inl_g1
   * - Readout error
     - eight rows of the column bench, both ends of VDDA and of the VRST window
     - 1.54
     - 1.92
     - 2.38
     - % of 1.0 V
     - function_typical, function_corners, function_vrst_window
   * - Column FPN, dark, gain 4, output-referred
     - 40 samples, no trim, first row after power-up, 1.0 us exposure
     - 0.610
     - 0.714
     - 0.923
     - mV rms
     - fpn_dark_g4
   * - Read noise, gain 4, input-referred
     - -40 to 105 C, estimate
     - 311.5
     - 372.7
     - 440.7
     - uV rms
     - read_noise_g4
   * - Conversion gain on the column line
     - 10 fF bench photodiode (11.9 to 12.8 fF with its junctions), -40 to 105 C
     - 6.89
     - 11.28
     - 11.46
     - uV/e-
     - noise bench
   * - Read noise in electrons
     - gain 4, -40 to 105 C, estimate
     - 28.7
     - 33.1
     - 59.3
     - e- rms
     - noise bench
   * - Photodiode reset noise on the column line
     - not cancelled by this readout, -40 to 105 C, estimate
     - 352.1
     - 495.4
     - 558.6
     - uV rms
     - pd_reset_noise, noise bench
   * - Total temporal noise, read and photodiode reset
     - -40 to 105 C, estimate
     - 48.2
     - 55.0
     - 78.3
     - e- rms
     - noise bench
   * - Settling to 0.1 % into 1 pF, gain 4
     - slow, -40 and 105 C
     - 137.4
     -
     - 178.1
     - ns
     - settling_g4
   * - OTA phase margin, gain 1
     - -40 to 105 C
     - 86.4
     - 87.0
     - 87.8
     - deg
     - phase_margin_g1 (schematic)
   * - OTA phase margin, gain 4
     - -40 to 105 C
     - 90.4
     - 90.9
     - 92.0
     - deg
     - phase_margin_g4 (schematic)
   * - OTA phase margin, amplifier reset
     - both gains, -40 to 105 C
     - 70.3
     -
     - 73.3
     - deg
     - phase_margin_reset (schematic)
   * - VDDA current
     - eight rows, VDDA 3.0 to 3.6 V
     - 203.4
     - 206.1
     - 208.3
     - uA
     - supply_current, supply_current_corners
   * - VDDL current
     - phase buffers and level-shifter inputs, eight rows
     - 0.075
     - 0.089
     - 0.257
     - uA
     - logic_supply_current
   * - Power
     - VDDA and VDDL
     - 0.610
     - 0.680
     - 0.750
     - mW
     - column bench
   * - OUT, linear range
     - VAMP to VAMP + 1.0 V at either gain
     - 1.1
     -
     - 2.1
     - V
     -
   * - OUT, reached over the bench rows
     - the saturated rows at gain 4 reach VDDA
     - 1.084
     -
     - 3.624
     - V
     - out_lowest, out_highest
   * - COL, reset level of a dark pixel
     - nominal pixel, -40 and 105 C, both ends of the VRST window
     - 1.548
     -
     - 2.248
     - V
     - drift bench (col_reset_v)
   * - COL, lowest in-range signal level
     - reset level less three sigma of its spread less 1.0 V over the row gain
     - 0.560
     - 0.934
     - 1.300
     - V
     - column bench
   * - IBIAS pin voltage
     - 5 uA into the pin
     - 0.726
     - 0.819
     - 0.901
     - V
     - ibias_pin_voltage
   * - VRST to OUT, gain 4
     - a step of VRST between the two resets of a row
     - 3.641
     - 3.677
     - 3.677
     -
     - vrst_step_g4
   * - VRST to OUT, gain 1
     - the same
     - 0.924
     - 0.936
     - 0.940
     -
     - vrst_step_g1
   * - Charge from VM, full-scale row
     - one column, one row
     - 21.2
     -
     - 44.8
     - fC
     - row_charge_vm
   * - Charge from VAMP, full-scale row
     - one column, one row
     - -249.5
     -
     - -211.6
     - fC
     - row_charge_vamp
   * - Charge from VRST, full-scale row
     - one column, one row
     - 14.96
     -
     - 14.98
     - fC
     - row_charge_vrst
   * - Load cascode headroom, lowest in-range level
     - VRST window ends, and 3.0 V, 105 C
     - 77.4
     -
     - 792.5
     - mV
     - load_margin, load_margin_hot
   * - Anti-eclipse floor below the lowest in-range reset level
     - 3.0 V, 105 C, 0.38 V drop
     - 181.6
     -
     -
     - mV
     - floor_gap

Supplies and references
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 24 22 54

   * - Supply or reference
     - Range
     - Note
   * - VDDA
     - 3.0 to 3.6 V
     - column current 206.1 uA at 3.3 V, typical (limit 220 uA), and 203.4 to 208.3 uA over the corners; 0.61 to 0.75 mW with VDDL
   * - VDDL
     - 1.08 to 1.32 V
     - independent of VDDA; the level shifters were run at VDDA 3.6 V against VDDL 1.08 V
   * - Temperature
     - -40 to 105 C
     -
   * - VM, VAMP
     - 1.0 V, 1.1 V
     - 100 ohm source impedance in every bench
   * - VRST
     - VDDA - 0.36 V, within 20 mV
     - a DC window for the dark level and the load's headroom; its noise has a budget of
       its own, below
   * - IBIAS
     - 5 uA into the block
     - mirrored to every bias line and to the anti-eclipse level VAE

.. list-table:: Current and power at each corner, eight rows of the ``column`` bench
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Corner
     - VDDA current
     - VDDL current
     - Power
     - Run
   * - typical (tt, 3.3 V, 27 C, VDDL 1.2 V)
     - 206.1 uA
     - 0.089 uA
     - 0.680 mW
     - column bench
   * - slow (ss, -40 C), VDDA 3.0 V, VDDL 1.08 V
     - 203.4 uA
     - 0.075 uA
     - 0.610 mW
     - column bench
   * - slow (ss, -40 C), VDDA 3.6 V, VDDL 1.08 V
     - 208.2 uA
     - 0.078 uA
     - 0.750 mW
     - column bench
   * - fast (ff, 105 C), VDDA 3.0 V, VDDL 1.32 V
     - 204.4 uA
     - 0.254 uA
     - 0.614 mW
     - column bench
   * - fast (ff, 105 C), VDDA 3.6 V, VDDL 1.32 V
     - 208.3 uA
     - 0.257 uA
     - 0.750 mW
     - column bench
   * - typical (tt, 27 C), VDDA 3.0 V, VDDL 1.2 V
     - 203.9 uA
     - 0.088 uA
     - 0.612 mW
     - column bench
   * - typical (tt, 27 C), VDDA 3.6 V, VDDL 1.2 V
     - 208.3 uA
     - 0.091 uA
     - 0.750 mW
     - column bench

The VDDL current is that of the ten phase buffers and the nine level shifters' input
inverters. The sequencer's own logic runs as an event model in d_cosim and draws nothing in
the simulation; its synthesised netlist holds 158 cells, 27 of them flops.

VRST noise
----------

VRST sets the level each reset leaves on the photodiode, and the signal read of a row refers
to the reset that began its exposure a frame earlier, while the reset read refers to the
row's own reset. A change of VRST between the two therefore reads as signal, on every column
of the row at once, so it shows as row banding. The ``vrst_step`` bench steps VRST by
+20 mV between the two resets of a dark row at gain 4 and by -20 mV for a mid-scale row at
gain 1, against a run of the same sample without the steps:

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Corner
     - Gain 4
     - Gain 1
     - Source
   * - typical (tt, 3.3 V, 27 C)
     - 3.677
     - 0.936
     - extracted core
   * - slow (ss, 3.0 V, -40 C)
     - 3.671
     - 0.924
     - extracted core
   * - fast (ff, 3.6 V, 105 C)
     - 3.641
     - 0.940
     - extracted core

The figures are the change of OUT over the change of VRST, from the rows vrst_step_g4 and
vrst_step_g1. The window of 20 mV is therefore a DC window only. The row noise that VRST
causes should stay under a tenth of the read noise. A row's output holds VRST at its own
reset less VRST at the reset a frame before, so noise between the frame rate and the reset's
bandwidth enters twice, uncorrelated, and about 0.91 of a VRST change reaches the column line
on a dark row. With the read noise at 400 to 441 uV rms (an estimate, typical and fast at
105 C) that allows about 30 uV rms of VRST noise, taken against VSSA and integrated from
30 Hz to the reset's bandwidth. The ``reset_bandwidth`` bench puts that bandwidth at 270 to
605 MHz over the corners and both temperature ends (a noise bandwidth of up to 951 MHz), so
white noise must stay under about 1 nV/sqrt(Hz), and a ripple tone anywhere in the band under
about 30 uV. Where VRST is made from VDDA and follows it, VDDA's noise and ripple reach VRST
one to one and have the same limits. The column's own rejection of VDDA was not simulated. A
filter on VRST at the array, for example 100 ohm into 1 nF (1.6 MHz), relaxes the white-noise
limit to about 20 nV/sqrt(Hz).

Timing
------

The bench clock is 20 MHz and a row cycle is 80 ticks (4 us). The benches start a row every
81 ticks, so one idle tick follows each cycle. row_start and gain4 are asynchronous and are
synchronised. gain4 is latched when a row begins, so a change takes effect on the next row.
A row_start edge reaches sel 2.03 to 2.98 clocks later (101 to 149 ns at 20 MHz, over 27
starts at every phase of the clock, sequencer RTL in Icarus). The output is valid from tick
60, four ticks after the re-clamp at tick 56, so the 200 ns settling limit ties the clock to
20 MHz at most. The column was simulated at 20 MHz only; a slower clock stretches every
phase in proportion and lengthens the time the floating nodes A, B and X hold their charge,
which was not simulated.

.. list-table::
   :header-rows: 1
   :widths: 12 88

   * - Tick
     - Event
   * - 0
     - SEL, CLAMP and XFER on (B precharged to VM), AZ and AZF on, AMPF off
   * - 24
     - XFER off, B floats at VM once the column line has settled after SEL
   * - 30
     - CLAMP off, the signal level is held on C_S
   * - 32
     - RST on (the pixel's reset PMOS conducts), AE on
   * - 42
     - RST off, the reset read starts
   * - 48
     - XFER on, A shares its charge with the input array while X is held
   * - 52
     - AZ off (the reset level is taken), AE off
   * - 53, 54
     - AZF off, then AMPF on
   * - 56
     - CLAMP on, the output settles to VAMP plus the gain times the swing
   * - 60 to 68
     - VALID, output valid
   * - 68, 69
     - AMPF off, then AZF and AZ on, SEL off

While rst_n is low the sequencer holds RST on, and it keeps it on after the release until
tick 10 of the first row, so the photodiode starts that row from a reset with SEL on and the
column line settled, as at tick 42 of any row, and the first row reads as a dark row. Its
exposure runs from tick 10 to the signal read at tick 30. B floats from tick 24 in every
row, after the column line has settled from SEL's rise and, in the first row, from the
release's kick.

.. image:: datasheet_timing.png
   :alt: Phase timing of one row

The timing diagram is drawn from a run of the sequencer RTL in Icarus (``make datasheet``).
It shows the first row after reset, with RST held to tick 10 and that row's AE pulse from
tick 0 to 20. Later rows have neither.

In an array
-----------

Each row draws charge from the shared references in every column. The table gives the net
charge that one column takes from each reference in one row, positive where the reference
delivers it, at every corner and both ends of VDDA (``column`` bench, extracted core):

.. list-table::
   :header-rows: 1
   :widths: 16 28 56

   * - Reference
     - Full-scale gain-1 row
     - Row of the bench that takes the most
   * - VM
     - 21 to 45 fC
     - -255 to -22 fC, a saturated row returns charge at 3.6 V
   * - VAMP
     - -250 to -212 fC
     - -323 to -258 fC
   * - VRST
     - 15.0 fC
     - 5.16 to 5.17 pC in an eclipse row, the photocurrent of 1000 times the saturating
       light flowing through the reset device for the 0.5 us of the reset

For N columns a reference carries N times that charge every 4 us. With 1000 columns VM
delivers up to 11 uA on average, VAMP takes back up to 81 uA, and VRST delivers 3.8 uA for
in-range rows and up to 1.3 mA for a row under the eclipse level in every column. The charge
moves in steps at the phase edges (CLAMP at ticks 30 and 56, XFER at 48, AZF and AMPF at 53
to 54 and 68 to 69, RST at 32 to 42), so a reference must also settle within the phase that
follows.

Results
-------

The table holds every row of the specification and the project's own rows against their
limits, from ``.ci/run`` on a fresh clone of commit 1ff5594 (2026-12-25, exit status 0 in 54 min 0 s on 8 cores, ``signoff/jelcol.toml`` SIGNOFF OPEN with dark_drift out of reach the one open row, ``signoff/jelcol_core.toml`` SIGNOFF PASS, 290 tests passed). The column
"Before" holds the CI run of 21fc1d0, the landing before this one. "Extracted core" is the
whole column with the drawn core from its extracted layout and the other blocks from their
schematics, which signoff prints as "on the schematic".

.. list-table::
   :header-rows: 1
   :widths: 24 12 14 14 14 12 10

   * - Row
     - Limit
     - Before
     - Now, worst
     - Where
     - Source
     - Status
   * - function_typical, readout error
     - at most 3 %
     - 1.956 %
     - 1.921 %
     - typical
     - extracted core
     - met
   * - function_corners, readout error
     - at most 3 %
     - 2.425 %
     - 2.380 %
     - slow, 3.0 V
     - extracted core
     - met
   * - function_vrst_window, readout error at VRST drops of 0.34 and 0.38 V
     - at most 3 %
     - 2.427 %
     - 2.382 %
     - slow, 0.38 V
     - extracted core
     - met
   * - fpn_dark_g4, 40 samples
     - at most 2 mV
     - 0.919 mV (3.4 us exposure)
     - 0.923 mV (1.0 us exposure)
     - fast
     - extracted core
     - met
   * - read_noise_g4
     - at most 500 uV
     - 440.8 uV
     - 440.7 uV
     - fast, 105 C
     - extracted core
     - met
   * - gain_g1
     - 0.97 to 1.03
     - 0.9881 to 0.9986
     - 0.9913 to 1.0010
     - fast, slow
     - extracted core
     - met
   * - gain_g4
     - 3.88 to 4.12
     - 3.9649 to 4.0466
     - 3.9769 to 4.0579
     - fast, slow
     - extracted core
     - met
   * - inl_g1, 0.1 to 1.0 V
     - at most 1 %
     - 0.019 %
     - 0.025 %
     - typical
     - extracted core
     - met
   * - settling_g4, 0.1 % into 1 pF
     - at most 200 ns
     - 178.1 ns
     - 178.1 ns
     - slow, 105 C
     - extracted core
     - met
   * - core_settling_g4, core alone
     - at most 200 ns
     - 180.8 ns
     - 180.8 ns
     - slow, 105 C
     - extracted layout
     - met
   * - phase_margin_g1, phase_margin_g4, phase_margin_reset
     - at least 60 deg
     - 86.4, 90.4, 70.3 deg
     - 86.4, 90.4, 70.3 deg
     - fast -40 C, fast -40 C, slow 105 C
     - schematic
     - met
   * - supply_current at 3.3 V
     - at most 220 uA
     - 206.1 uA
     - 206.1 uA
     - typical
     - extracted core
     - met
   * - load_margin, load cascode headroom at the lowest in-range level, VRST drops 0.34 and 0.38 V
     - at least 50 mV
     - 181.3 mV (nominal swing)
     - 206.6 mV
     - slow, 0.38 V
     - extracted core
     - met
   * - load_margin_hot, the same at 3.0 V and 105 C
     - at least 50 mV
     - 59.8 mV (nominal swing)
     - 77.4 mV
     - slow, 105 C, 0.38 V
     - extracted core
     - met
   * - model_gain_g1, model_gain_g4
     - at most 0.5 %
     - 0.056 %, 0.033 %
     - 0.008 %, 0.045 %
     - typical, fast
     - model against extracted core
     - met
   * - sequencer_bench, sequencer_reset
     - 0, 0
     - 0, 0
     - 0, 0
     -
     - Icarus RTL
     - met
   * - flow_setup_slack, flow_hold_slack, flow_violations
     - 0 ns, 0 ns, 0
     - 38.96 ns, 0.156 ns, 0
     - 38.95 ns, 0.1445 ns, 0
     - slow and fast, 5 % derate
     - OpenROAD flow
     - met
   * - flow_electrical_violations
     - 0
     - 0
     - 0
     - slow and fast
     - OpenROAD flow
     - met
   * - dark_drift, next row to 1 ms, -40 and 105 C, VRST drops 0.34 to 0.38 V
     - at most 1 mV
     - +5.176 mV and -4.870 mV
     - +5.167 mV and -4.599 mV
     - slow, 105 C, 0.38 V and fast, 105 C, 0.34 V
     - schematic
     - out of reach, pending
   * - DRC, LVS of jelcol_core
     - 0, match
     - 0, match
     - 0, match
     -
     - layout
     - met
   * - faults
     - caught
     - caught
     - caught
     -
     -
     - met
   * - fpn stretch
     - at most 1 mV
     - 0.919 mV
     - 0.923 mV
     - fast
     - extracted core
     - met on the extracted core, missed on the schematic at fast (stretch)
   * - read noise stretch
     - at most 350 uV
     - 440.8 uV
     - 440.7 uV
     - fast, 105 C
     - extracted core
     - missed (stretch)
   * - pd_reset_noise
     - no limit
     - 417.6 to 558.6 uV
     - 417.8 to 558.6 uV
     - every corner
     - schematic
     - measured
   * - core_area, core_width, core_height
     - no limit
     - 4210.8 um2
     - 4210.8 um2, 45.19 um, 93.18 um
     -
     - layout
     - measured

Rows of the project's own that print a figure and gate nothing:

.. list-table::
   :header-rows: 1
   :widths: 36 30 18 16

   * - Row
     - Now
     - Where
     - Source
   * - vrst_step_g4, vrst_step_g1, output change over a VRST step between the two resets
     - 3.641 to 3.677, 0.924 to 0.940
     - every corner
     - extracted core
   * - dark_drift_spread, sigma over 40 samples, next row to 1 ms, 105 C
     - 0.045 to 1.118 mV
     - every corner, drops 0.34 and 0.38 V
     - schematic
   * - reset_level_spread, sigma of the reset level over 40 samples, 105 C
     - 5.57 to 6.63 mV
     - every corner
     - schematic
   * - floor_gap, anti-eclipse floor below the lowest in-range reset level
     - 181.6 mV
     - slow, 3.0 V, 105 C, 0.38 V
     - extracted core
   * - supply_current_corners, logic_supply_current
     - 203.4 to 208.3 uA, 0.075 to 0.257 uA
     - every corner, VDDA 3.0 and 3.6 V
     - extracted core
   * - row_charge_vm, row_charge_vamp, row_charge_vrst, full-scale row
     - 21.2 to 44.8 fC, -249.5 to -211.6 fC, 14.96 to 14.98 fC
     - every corner
     - extracted core
   * - the same, largest row
     - -255.3 to -21.6 fC, -322.6 to -257.9 fC, 5160 to 5172 fC
     - every corner
     - extracted core
   * - ibias_pin_voltage, out_highest, out_lowest
     - 0.726 to 0.901 V, 3.015 to 3.624 V, 1.084 to 1.092 V
     - every corner
     - extracted core

Dark signal
-----------

The dark level on the column line moves with exposure when hot, because two leakages of the
reset PMOS meet on the photodiode. Its drain junction lifts it and its channel pulls it
towards VRST. The ``drift`` bench (pixel, load and bias from their schematics) reads the
dark level one row after the reset and again 1 ms later.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Corner, 105 C
     - VRST drop 0.34 V
     - 0.36 V
     - 0.38 V
   * - typical (tt, 3.3 V)
     - +1.484 mV
     - +3.217 mV
     - +4.409 mV
   * - slow (ss, 3.0 V)
     - +3.688 mV
     - +4.507 mV
     - +5.167 mV
   * - fast (ff, 3.6 V)
     - -4.599 mV
     - -0.386 mV
     - +2.395 mV

At -40 C every corner drifts by 0.03 to 0.06 mV. The figures are those of the row
dark_drift, signed as the bench prints them.

The row dark_drift holds this to 1 mV. Nine recorded attempts on the reset edge, the reset
PMOS and the drop left it out of reach (doc/design_notes.rst), so it stands unmet with its
best figure. Its spread over pixels follows the reset PMOS's threshold mismatch and no black
level removes it:

.. list-table:: Dark drift on the column line at 105 C, and its sigma over 40 samples at the output
   :header-rows: 1
   :widths: 20 8 13 13 13 13 10 10

   * - Corner
     - Drop
     - 1 ms, nominal pixel
     - 1 ms sigma, gain 1
     - 1 ms sigma, gain 4
     - 33 ms mean
     - 33 ms sigma, gain 1
     - 33 ms sigma, gain 4
   * - typical (tt, 3.3 V)
     - 0.34 V
     - +1.48 mV
     - 0.40 mV
     - 1.60 mV
     - +9.8 mV
     - 3.29 mV
     - 13.1 mV
   * - typical (tt, 3.3 V)
     - 0.38 V
     - +4.41 mV
     - 0.15 mV
     - 0.59 mV
     - +42.9 mV
     - 3.26 mV
     - 13.0 mV
   * - slow (ss, 3.0 V)
     - 0.34 V
     - +3.69 mV
     - 0.10 mV
     - 0.40 mV
     - +41.6 mV
     - 2.75 mV
     - 11.0 mV
   * - slow (ss, 3.0 V)
     - 0.38 V
     - +5.17 mV
     - 0.04 mV
     - 0.18 mV
     - +76.1 mV
     - 2.63 mV
     - 10.5 mV
   * - fast (ff, 3.6 V)
     - 0.34 V
     - -4.60 mV
     - 1.12 mV
     - 4.47 mV
     - -18.9 mV
     - 3.47 mV
     - 13.9 mV
   * - fast (ff, 3.6 V)
     - 0.38 V
     - +2.40 mV
     - 0.44 mV
     - 1.76 mV
     - +14.3 mV
     - 3.48 mV
     - 13.9 mV

The 1 ms figures are the rows dark_drift and dark_drift_spread of the CI run (schematic
pixel, load and bias). The 33 ms figures come from ``make drift-frame`` on the sources of
2fd3aae, the same samples with the late read at 33 ms, and the 33 ms mean is the mean of the
40 samples. The sigma at the output is the column line's times the gain. At fast and the low
end of the VRST window the spread over 1 ms alone is 4.5 mV rms at gain 4, more than the
2 mV FPN headline, so at 105 C the headline holds only for exposures well under a
millisecond, and over a 33 ms frame the reset device spreads the dark level by 10 to 14 mV
rms at gain 4. The drift is not linear in time, because the two leakages change with PD's
level, so the frame's figures come from runs that long and not from scaling.

The bench's photodiode has no dark current of its own. We assume a real one of 0.48 fA at
25 C (the Area-efficient CDS scheme, table of sensor characteristics, an n-well photodiode
of 4.25 um2) that doubles every 10 C as generation current, about 120 fA at 105 C. On 10 fF
that is 12 mV per ms on the photodiode, about 10 mV per ms on the column line, and
it pulls the other way from the reset device's drain junction. Its mean is a black level;
its spread over pixels is not modelled here.

At the low end of the VRST window the reset level is lowest, which leaves the least room for
the column load below a full swing. The margin is the load cascode's vds - vdsat on a
replica load whose line is swept down, read at the lowest signal level an in-range pixel
reaches: the full-scale row's reset level, less three sigma of the reset level's spread over
pixels, less 1.0 V over the row's own gain at gain 1.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Corner
     - Load cascode headroom (at least 50 mV), drop 0.34 / 0.38 V
     - Readout error (at most 3 %), drop 0.34 / 0.38 V
   * - slow (ss, 3.0 V, -40 C)
     - 241.8 / 206.6 mV
     - 2.378 / 2.382 %
   * - typical (tt, 3.3 V, 27 C)
     - 520.2 / 483.5 mV
     - 1.920 / 1.922 %
   * - fast (ff, 3.6 V, 105 C)
     - 792.5 / 757.1 mV
     - 1.545 / 1.546 %
   * - ss, 3.0 V, 105 C, 0.38 V drop (row load_margin_hot)
     - 77.4 mV
     -

The three sigma of the reset level's spread is taken as 6.79 mV, the largest sigma of 40
drift samples on this design. At that hot point the anti-eclipse floor sits 181.6 mV below
the lowest in-range reset level (row floor_gap).

Curves
------

.. image:: datasheet_transfer.png
   :alt: Output against column swing at both gains

.. image:: model_linearity.png
   :alt: 64-level linearity of the model at both gains

.. image:: model_fpn_image.png
   :alt: 256-column dark image of the model and its histogram

.. image:: datasheet_settling.png
   :alt: Settling of a full-scale step at gain 4, slow corner, 105 C

.. image:: datasheet_noise.png
   :alt: Read-noise terms at gain 4, fast corner

.. image:: jelcol_seq_layout.png
   :alt: Routed sequencer

The routed sequencer with its reset synchroniser (6_final.gds of ``make flow``, 184 cells
after the flow's buffering, 128.9 um square, 33 % utilisation), rendered in ``make
datasheet`` in the clean clone of commit 1ff5594.

Model
-----

The real-number model in ``model/`` is SystemVerilog for Icarus: the sequencer's RTL drives a
double-sampler model and a switched-capacitor amplifier model, and the testbench gives the
column line as a pixel under light. It reads like the circuit's equations. The island of A
and B rises over VM by the table share(swing) when XFER closes, plus the shift that B took
while it floated with A clamped. The charge C_island times the island's return to VM lands
on C_f, less what the OTA's finite gain A(u) leaves on C_tot, so the output rise v solves
C_f v + C_tot x(v) = C_island (b_ref - b) with x(v) the integral of du / A(u). The output then
slews and settles with one time constant, an output offset is added for each gain, and the
read noise is one seeded Gaussian term a row on the held signal level.

Every parameter comes from a block run of the extracted core at the corner of the model
bench, never from the column run that the model is compared with.

.. list-table::
   :header-rows: 1
   :widths: 30 40 10 10 10

   * - Parameter
     - Block run
     - Typical
     - Slow
     - Fast
   * - Island rise at 1.0 V swing (k at full scale)
     - charge sharing, XFER closed, X held in reset
     - 0.7871
     - 0.7900
     - 0.7836
   * - C_island to X, gain 1 / gain 4 (fF)
     - AC, island driven, X held
     - 213.3 / 216.6
     - 233.5 / 236.9
     - 193.0 / 196.4
   * - C_f, gain 1 / gain 4 (fF)
     - AC, F and OUT driven, X held
     - 168.2 / 42.33
     - 184.0 / 46.03
     - 152.3 / 38.64
   * - C_tot on X, gain 1 / gain 4 (fF)
     - AC, X driven
     - 462.9 / 355.6
     - 499.3 / 379.9
     - 426.7 / 331.5
   * - OTA gain at 0, 0.5 and 1.0 V above VAMP
     - AC at 10 Hz, loop closed at DC only
     - 2492, 2691, 2651
     - 2457, 2614, 2384
     - 2471, 2732, 2763
   * - Output offset, gain 1 / gain 4 (mV)
     - four-row transient, dark rows
     - -1.92 / 3.76
     - -0.91 / 6.47
     - -3.18 / 0.25
   * - Settling time constant (ns)
     - four-row transient, full-scale gain-4 step
     - 19.8
     - 18.4
     - 22.0
   * - Slew rate (V/us)
     - the same step
     - 41.3
     - 44.8
     - 37.0
   * - Clamp line delay / hold instant after the logic edge (ns)
     - clamp through buffer and level shifter, line still and ramped
     - 1.29 / -1.61
     - 1.70 / -1.29
     - 1.17 / -1.68
   * - B precharge coupling / lag (ns)
     - line stepped and ramped while B floats
     - 0.0017 / 0.41
     - 0.0016 / 0.41
     - 0.0019 / 0.40
   * - Read noise, input-referred (uV)
     - noise bench at the corner's temperature
     - 373
     - 312
     - 441

The parameters are those of the model bench in the same CI run (commit 1ff5594). The model
bench runs these blocks, then the whole column at the gain bench's rows, and then the model
at the same column swings, each row 64 times so that the read noise averages out.

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Corner
     - Column, gain 1
     - Model, gain 1
     - Column, gain 4
     - Model, gain 4
   * - typical
     - 0.99664
     - 0.99673 (0.008 %)
     - 4.02112
     - 4.02281 (0.042 %)
   * - slow
     - 1.00103
     - 1.00108 (0.006 %)
     - 4.05792
     - 4.05904 (0.028 %)
   * - fast
     - 0.99133
     - 0.99141 (0.008 %)
     - 3.97687
     - 3.97866 (0.045 %)

The model's first cut stood 0.3 to 0.44 % above the column, because the column's light still
moved the line while the clamp opened and while B floated. Both effects have block runs of
their own (doc/design_notes.rst, Model). The gain bench's light now ends at tick 20 and B
floats from tick 24, so in these rows both are near zero, and the model's pixel follows the
same light and the first row's exposure from the release of RST.

``make model`` runs the records too long for CI on the model at typical, with the
parameters of its own model bench run and the FPN spread of its own 40-sample fpn run. The
figures below come from ``make datasheet`` in the clean clone of commit 1ff5594 after its
CI run (model, typical). Its own fpn run at typical gave the same 0.714 mV as the CI run.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Record
     - Result
   * - 64-level linearity at gain 1, 0.1 to 1.0 V, each level the mean of 16 reads
     - 0.032 % of full scale, gain 0.99677
   * - 64-level linearity at gain 4, 25 to 250 mV, each level the mean of 16 reads
     - 0.084 % of full scale, gain 4.02190
   * - FPN spread of the transistor columns (fpn bench, 40 samples, typical)
     - 0.714 mV
   * - Column offsets drawn for the 256 columns (seeded)
     - 0.695 mV rms
   * - 256-column dark image, 32 rows, gain 4: rms of the column means
     - 0.739 mV
   * - Temporal noise at the output, gain 4, within a column
     - 1.47 mV rms

The image's column FPN is the drawn spread with a thirty-second of the temporal noise power
on top. No record failed. The linearity of the model comes from the island table and the
OTA's gain over the output range, sampled at five points each, so it is smoother than the
column's own, which the ``linearity`` bench measures on transistors (0.025 % at typical).

Operating notes
---------------

Pixel supply. The pixel resets its photodiode to VRST, 0.36 V below VDDA within 20 mV,
while the reset PMOS's n-well stays on VDDA. With the drain on VDDA the switch-off kick
lifted the photodiode above the well and the drain junction bled it for milliseconds. Every
bench feeds VRST through 100 ohm, and the figures hold for a source of that impedance or
lower.

Bias. IBIAS is 5 uA into the block. The OTA takes 80 uA in its tail and the column load
about 10 uA, both mirrored from IBIAS, so the column current scales with it. The load's
cascode has a gate line of its own, VBNCL, set lower than the OTA's VBNC.

Photodiode. Every figure assumes a 10 fF photodiode, modelled as a capacitance and a
photocurrent that fades over the last 50 mV above ground. The conversion gain on the column line is 11.3 uV per electron at typical: the elementary
charge over the photodiode's 12.0 fF with its junctions, times the follower's gain of 0.84.
At the slow corner and 105 C the follower's gain falls to 0.55 and the conversion gain to
6.9 uV per electron, which is why the read noise in electrons is largest there.

Saturating light and eclipse. A pixel under light beyond full scale, and one under 1000 times
the saturating light (the eclipse case), reads full scale at both gains, because the
anti-eclipse floor holds the column line at about 1.3 V during the short reset read. The next
row reads correctly after either. At gain 4 and the fast corner the re-clamp after a
saturated read pulls X below ground for a moment, and the amplifier reset restores it before
the next row.

Row start during a row. A row_start seen from tick 69 on is held and starts the next row as
soon as the cycle ends. An earlier one is ignored. The sequencer's reset (rst_n) may be
asserted and released at any time. It clears every flip-flop at once, and a two-flop
synchroniser lets them go on the second rising clock edge after rst_n rises, so a row_start
is seen from the edge after that.

Gain change. gain4 is latched when a row begins, so the row that is running keeps its gain.
