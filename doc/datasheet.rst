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

   VRST  RSTB  SEL                      VM                               AZ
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
holds for a dark row read 3.4 us after the photodiode's reset; at longer exposures the reset
device's dark drift adds the spread given under Dark signal. Each of these stands open in
``signoff/pending``.

Electrical characteristics
--------------------------

Typical is tt, 3.3 V, 27 C with VDDL 1.2 V. Min and max are over the three corners of the
CI run: typical, slow (ss, 3.0 V, -40 C, VDDL 1.08 V, passives wcs) and fast (ff, 3.6 V,
105 C, VDDL 1.32 V, passives bcs), and over both ends of VDDA, of temperature or of the VRST
window where the row names them. Every figure is from ``.ci/run`` on a fresh clone of
commit @@COMMIT@@, with the whole column simulated from its schematics and the drawn core
from its extracted layout, unless the row says otherwise. Noise is an estimate from .noise
of each on-phase plus kT/C of each sampled node, because ngspice has no periodic noise
analysis.

@@PARAM_TABLE@@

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
     - @@POWER_NOTE@@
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
@@POWER_ROWS@@

The VDDL current is that of the ten phase buffers and the nine level shifters' input
inverters. The sequencer's own logic runs as an event model in d_cosim and draws nothing in
the simulation; its synthesised netlist holds 180 cells.

VRST noise
----------

VRST sets the level each reset leaves on the photodiode, and the signal read of a row refers
to the reset that began its exposure a frame earlier, while the reset read refers to the
row's own reset. A change of VRST between the two therefore reads as signal, on every column
of the row at once, so it shows as row banding. The ``vrst_step`` bench steps VRST by
+20 mV between the two resets of a dark row at gain 4 and by -20 mV for a mid-scale row at
gain 1, against a run of the same sample without the steps:

@@VRST_TABLE@@

@@VRST_BUDGET@@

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

In an array
-----------

Each row draws charge from the shared references in every column. The net charge of one row
of one column, the mean over the eight rows of the ``column`` bench (dark, full-scale,
over-range and mid-scale rows), is:

@@CHARGE_TABLE@@

For N columns a reference supplies N times that charge each row, about N times
@@VM_CURRENT@@ of mean current at 4 us a row for VM. The charge moves in steps at the phase
edges, so a reference must also settle within the phase that follows.

Results
-------

The table holds every row of the specification and the project's own rows against their
limits, from ``.ci/run`` on a fresh clone of commit @@COMMIT@@ (@@CI_LINE@@). The column
"Before" holds the CI run of 21fc1d0, the landing before this one. "Extracted core" is the
whole column with the drawn core from its extracted layout and the other blocks from their
schematics, which signoff prints as "on the schematic".

@@RESULTS_TABLE@@

Dark signal
-----------

The dark level on the column line moves with exposure when hot, because two leakages of the
reset PMOS meet on the photodiode. Its drain junction lifts it and its channel pulls it
towards VRST. The ``drift`` bench (pixel, load and bias from their schematics) reads the
dark level one row after the reset and again 1 ms later.

@@DRIFT_TABLE@@

The row dark_drift holds this to 1 mV. Nine recorded attempts on the reset edge, the reset
PMOS and the drop left it out of reach (doc/design_notes.rst), so it stands unmet with its
best figure. Its spread over pixels follows the reset PMOS's threshold mismatch and no black
level removes it:

@@SPREAD_TABLE@@

The bench's photodiode has no dark current of its own. We assume a real one of 0.48 fA at
25 C (the Area-efficient CDS scheme, table of sensor characteristics, an n-well photodiode
of 4.25 um2) that doubles every 10 C as generation current, about 120 fA at 105 C. On 10 fF
that is 12 mV per ms on the photodiode, about @@PD_DARK_COL@@ per ms on the column line, and
it pulls the other way from the reset device's drain junction. Its mean is a black level;
its spread over pixels is not modelled here.

At the low end of the VRST window the reset level is lowest, which leaves the least room for
the column load below a full swing. The margin is the load cascode's vds - vdsat on a
replica load whose line is swept down, read at the lowest signal level an in-range pixel
reaches: the full-scale row's reset level, less three sigma of the reset level's spread over
pixels, less 1.0 V over the row's own gain at gain 1.

@@MARGIN_TABLE@@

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

The routed sequencer with its reset synchroniser (6_final.gds of ``make flow``, 180 cells,
127.8 um square, 33 % utilisation), rendered in ``make datasheet`` in the same clone.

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

The parameters are those of the model bench in the same CI run (commit 21fc1d0). The model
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
     - 0.99427
     - 0.99372 (0.056 %)
     - 4.00977
     - 4.01058 (0.020 %)
   * - slow
     - 0.99858
     - 0.99813 (0.045 %)
     - 4.04661
     - 4.04700 (0.010 %)
   * - fast
     - 0.98813
     - 0.98832 (0.019 %)
     - 3.96485
     - 3.96616 (0.033 %)

The model's first cut stood 0.3 to 0.44 % above the column, because the column's light still
moves the line while the clamp opens and while B floats. Both effects now have block runs of
their own (doc/design_notes.rst, Model).

``make model`` runs the records too long for CI on the model at typical, with the
parameters of its own model bench run and the FPN spread of its own 40-sample fpn run. The
figures below come from ``make datasheet`` in the clean clone of commit 21fc1d0 after its
CI run (model, typical). Its own fpn run at typical gave the same 0.714 mV as the CI run.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Record
     - Result
   * - 64-level linearity at gain 1, 0.1 to 1.0 V, each level the mean of 16 reads
     - 0.032 % of full scale, gain 0.99374
   * - 64-level linearity at gain 4, 25 to 250 mV, each level the mean of 16 reads
     - 0.084 % of full scale, gain 4.00966
   * - FPN spread of the transistor columns (fpn bench, 40 samples, typical)
     - 0.714 mV
   * - Column offsets drawn for the 256 columns (seeded)
     - 0.695 mV rms
   * - 256-column dark image, 32 rows, gain 4: rms of the column means
     - 0.740 mV
   * - Temporal noise at the output, gain 4, within a column
     - 1.48 mV rms

The image's column FPN is the drawn spread with a thirty-second of the temporal noise power
on top. No record failed. The linearity of the model comes from the island table and the
OTA's gain over the output range, sampled at five points each, so it is smoother than the
column's own, which the ``linearity`` bench measures on transistors (0.019 % at slow).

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
photocurrent that fades over the last 50 mV above ground. @@CG_NOTE@@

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
