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
and C_S is 23 units (22 and a trim unit drawn whole), which puts k near 0.79. C_f at
gain 4 is trimmed to a 4.97 um unit for the 2.2 fF that the drawn core couples from F2 onto F.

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

.. list-table::
   :header-rows: 1
   :widths: 22 10 68

   * - Pin
     - Dir
     - Function
   * - PD
     - in
     - photodiode node of the pixel (a bench model of 10 fF and a photocurrent)
   * - COL
     - inout
     - column line, 2 pF in every bench
   * - OUT
     - out
     - column output bus, 1 pF in every bench
   * - VM
     - in
     - clamp level, 1.0 V
   * - VAMP
     - in
     - amplifier reference, 1.1 V, and the output's dark level
   * - VRST
     - in
     - reset drain of the pixel, VDDA - 0.36 V
   * - IBIAS
     - in
     - bias reference, 5 uA into the block
   * - SEL RST CLAMP XFER AE AZ AZF AMPF G4
     - in
     - phases from the sequencer at VDDL levels
   * - VDDL
     - supply
     - logic supply of the sequencer, the buffers and the level shifters' inputs
   * - VDDA
     - supply
     - analog supply
   * - VSSA
     - supply
     - ground

The sequencer jelcol_seq has the ports clk, rst_n, row_start and gain4 in, and sel, rst,
clamp, xfer, ae, az, azf, ampf, g4 and valid out. Every output comes straight from a flop.

Supplies and references
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Supply or reference
     - Range
     - Note
   * - VDDA
     - 3.0 to 3.6 V
     - column current 206.1 uA at 3.3 V, typical (limit 220 uA), CI run of 21fc1d0
   * - VDDL
     - 1.08 to 1.32 V
     - independent of VDDA; the level shifters were run at VDDA 3.6 V against VDDL 1.08 V
   * - Temperature
     - -40 to 105 C
     -
   * - VM, VAMP
     - 1.0 V, 1.1 V
     - from a source impedance of 100 ohm in every bench
   * - VRST
     - VDDA - 0.36 V, within 20 mV
     - A reference from the sensor, referred to VDDA. The window holds its tolerance and
       its ripple against VDDA at any frequency, since the photodiode keeps the drop of the
       instant RST opens. 100 ohm source impedance in the benches.
   * - IBIAS
     - 5 uA
     - mirrored to every bias line and to the anti-eclipse level VAE

The benches run three corners: typical (tt, 3.3 V, 27 C, VDDL 1.2 V), slow (ss, 3.0 V,
-40 C, VDDL 1.08 V, passives wcs) and fast (ff, 3.6 V, 105 C, VDDL 1.32 V, passives bcs).
Settling, phase margin and noise also run at -40 and 105 C at each corner, and the
whole column at both ends of VDDA at each corner.

Timing
------

The bench clock is 20 MHz and a row takes 80 ticks (4 us). ROW_START and GAIN are
asynchronous and are synchronised. GAIN is latched when a row begins, so a change takes
effect on the next row.

.. list-table::
   :header-rows: 1
   :widths: 12 88

   * - Tick
     - Event
   * - 0
     - SEL, CLAMP and XFER on (B precharged to VM), AZ and AZF on, AMPF off
   * - 24
     - XFER off, B floats at VM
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

B is precharged until tick 24, because the column line rises from low through the follower
once SEL is on and B must float only on a settled line. The first row after reset differs
in RST alone, which is on from reset until tick 10 of that row, so the photodiode starts it
from a reset. Between later rows RST is off.

.. image:: datasheet_timing.png
   :alt: Phase timing of one row

The timing diagram is drawn from a run of the sequencer RTL in Icarus (``make datasheet``).

Results
-------

The table holds every row of the specification and the project's own rows, from ``.ci/run``
on a fresh clone of commit 21fc1d0 (2026-12-25, exit status 0 in 33 min 18 s on 8 cores,
``signoff/jelcol.toml`` SIGNOFF OPEN with dark_drift the one open row,
``signoff/jelcol_core.toml`` SIGNOFF PASS, 227 tests passed). The worst value is over the
three corners and, where a row asks for it, both ends of VDDA, of temperature or of the VRST
window. "Extracted core" is the whole column with the drawn core from its extracted
layout and the other blocks from their schematics, which signoff prints as "on the schematic".
Read noise is an estimate from .noise of each on-phase plus kT/C of each sampled node,
because ngspice has no periodic noise analysis.

.. list-table::
   :header-rows: 1
   :widths: 34 16 14 16 20

   * - Row
     - Limit
     - Worst
     - Where
     - Source
   * - Readout error, typical
     - at most 3 %
     - 1.956 %
     - typical
     - extracted core
   * - Readout error, every corner and both ends of VDDA
     - at most 3 %
     - 2.425 %
     - slow, 3.0 V
     - extracted core
   * - Readout error, every corner and both ends of the VRST window
     - at most 3 %
     - 2.427 %
     - slow, 0.38 V drop
     - extracted core
   * - Column FPN, dark, gain 4, 40 samples, 3.4 us exposure
     - at most 2 mV (stretch 1)
     - 0.919 mV
     - fast
     - extracted core
   * - Read noise at gain 4, input-referred
     - at most 500 uV (stretch 350)
     - 440.8 uV
     - fast, 105 C
     - extracted core, estimate
   * - Gain at gain 1
     - 0.97 to 1.03
     - 0.9881 to 0.9986
     - fast, slow
     - extracted core
   * - Gain at gain 4
     - 3.88 to 4.12
     - 3.9649 to 4.0466
     - fast, slow
     - extracted core
   * - Deviation from the best-fit line, gain 1, 0.1 to 1.0 V
     - at most 1 %
     - 0.019 %
     - slow
     - extracted core
   * - Settling to 0.1 % at gain 4 into 1 pF
     - at most 200 ns
     - 178.1 ns
     - slow, 105 C
     - extracted core
   * - Settling, drawn core alone
     - at most 200 ns
     - 180.8 ns
     - slow, 105 C
     - extracted layout
   * - OTA phase margin, gain 1 / gain 4 / amplifier reset
     - at least 60 deg
     - 86.4 / 90.4 / 70.3 deg
     - fast -40 C / fast -40 C / slow 105 C
     - schematic
   * - Column supply current at 3.3 V
     - at most 220 uA
     - 206.1 uA
     - typical
     - extracted core
   * - Load cascode headroom at the bottom of a 1.0 V gain-1 swing, both ends of the VRST
       window (project's own row)
     - at least 50 mV
     - 181.3 mV
     - slow, 0.38 V drop
     - extracted core
   * - The same at 3.0 V and 105 C (project's own row)
     - at least 50 mV
     - 59.8 mV
     - slow, 105 C, 0.38 V drop
     - extracted core
   * - Model gain against the column, gain 1 / gain 4
     - at most 0.5 %
     - 0.056 / 0.033 %
     - typical / fast
     - model and extracted core
   * - Sequencer testbench failures, unknown outputs after reset
     - 0, 0
     - 0, 0
     -
     - Icarus RTL
   * - Routed sequencer: setup slack, hold slack, route violations
     - at least 0 ns, 0 ns; 0
     - 38.96 ns, 0.156 ns, 0
     - slow and fast logic corners, 5 % derate
     - OpenROAD flow, OpenSTA
   * - Routed sequencer: slew, capacitance and fanout violations (project's own row)
     - 0
     - 0
     - slow and fast logic corners
     - OpenROAD flow, OpenSTA
   * - Dark level drift, next row to 1 ms, -40 and 105 C, VRST drops 0.34 to 0.38 V
       (project's own row)
     - at most 1 mV
     - +5.176 and -4.870 mV, missed
     - slow 105 C 0.38 V, fast 105 C 0.34 V
     - schematic pixel, load and bias
   * - DRC and LVS of the drawn core
     - 0, match
     - 0, match
     -
     - layout
   * - Photodiode reset noise (reported)
     - none
     - 417.6 to 558.6 uV
     - every corner
     - schematic pixel, estimate
   * - Area of the drawn core
     - none
     - 4210.8 um2 (45.2 um wide)
     -
     - layout

Dark drift and the VRST window
------------------------------

The dark level on the column line moves with exposure when hot, because two leakages of the
reset PMOS meet on the photodiode. Its drain junction lifts it and its channel pulls it
towards VRST. The table gives the change from the next row (3.4 us after reset) to 1 ms,
signed, from the ``drift`` bench (pixel, load and bias from their schematics) in the CI run
of 21fc1d0.

.. list-table::
   :header-rows: 1
   :widths: 34 12 18 18 18

   * - Corner
     - Temperature
     - VRST drop 0.34 V
     - 0.36 V
     - 0.38 V
   * - typical (tt, 3.3 V)
     - -40 C
     - -0.001 mV
     - +0.003 mV
     - 0.000 mV
   * - typical (tt, 3.3 V)
     - 105 C
     - +1.332 mV
     - +3.214 mV
     - +4.247 mV
   * - slow (ss, 3.0 V)
     - -40 C
     - -0.003 mV
     - -0.001 mV
     - -0.002 mV
   * - slow (ss, 3.0 V)
     - 105 C
     - +3.682 mV
     - +4.497 mV
     - +5.176 mV
   * - fast (ff, 3.6 V)
     - -40 C
     - +0.009 mV
     - +0.008 mV
     - +0.003 mV
   * - fast (ff, 3.6 V)
     - 105 C
     - -4.870 mV
     - -0.806 mV
     - +2.302 mV

The row's limit is 1 mV, so it is open at 105 C. Nine recorded attempts on the reset edge,
the reset PMOS and the drop reached 2.96 mV at best. The bench's photodiode has no dark
current of its own. A hand estimate from the Area-efficient CDS scheme's table of sensor
characteristics (0.48 fA per pixel at 25 C) puts a real photodiode's own dark signal on
10 fF at 4.8 to 12 mV in 1 ms at 105 C, pulling the other way, so at long exposures the
sensor's own dark current rules. The FPN rows are met at the 3.4 us exposure of the fpn
bench. At long exposures the drift adds to each pixel's dark level, and its spread over
pixels, which follows the reset PMOS's threshold mismatch, was not simulated.

At the low end of the window the reset level is lowest, which leaves the least room for the
column load below a full swing. The ``column`` bench gives, at drops of 0.34 and 0.38 V
(CI run of 21fc1d0, except the last line at 0.34 V, which is a ``signoff sim`` run on the
sources of commit 82bc14c with the replica's own bias block):

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Corner
     - Load cascode margin (at least 50 mV)
     - Readout error (at most 3 %)
   * - slow (ss, 3.0 V, -40 C)
     - 217.2 / 181.3 mV
     - 2.423 / 2.427 %
   * - typical (tt, 3.3 V, 27 C)
     - 502.7 / 466.6 mV
     - 1.956 / 1.957 %
   * - fast (ff, 3.6 V, 105 C)
     - 786.1 / 749.3 mV
     - 1.659 / 1.660 %
   * - ss, 3.0 V, 105 C (row load_margin_hot at 0.38 V)
     - 95.5 / 59.8 mV
     - 2.528 / 2.563 %

The margin is the load cascode's vds - vdsat on a replica load whose line is swept down,
read with the line at the bottom of a full 1.0 V gain-1 swing from the full-scale row's
reset level. The core is extracted and the other blocks are schematics.

Curves
------

.. image:: datasheet_transfer.png
   :alt: Output against column swing at both gains

.. image:: model_linearity.png
   :alt: 64-level linearity of the model at both gains

.. image:: model_fpn_image.png
   :alt: 256-column dark image of the model and its histogram

.. image:: datasheet_settling.png
   :alt: Settling of a full-scale step at gain 4, slow corner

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
lower. VRST itself sets the reset level, so a change of VRST between two resets of the same
pixel reads as signal. No bench has run VRST with noise or ripple against ground.

Bias. IBIAS is 5 uA into the block. The OTA takes 80 uA in its tail and the column load
about 10 uA, both mirrored from IBIAS, so the column current scales with it. The load's
cascode has a gate line of its own, VBNCL, set lower than the OTA's VBNC.

Photodiode. Every figure assumes a 10 fF photodiode, modelled as a capacitance and a
photocurrent that fades over the last 50 mV above ground. The full-scale light of the benches
(5.4 nA over a row) gives a 1.0 V column swing.

FPN. The FPN rows read a dark row 3.4 us after the photodiode reset, so their exposure is
3.4 us. The dark level on the column line drifts with exposure when hot (-4.9 to +5.2 mV
between 3.4 us and 1 ms at 105 C, against the project's own 1 mV row), so at long exposures
the dark level moves by that much. The double sampling does not remove it, because it
builds up before the signal is read.

Saturating light and eclipse. A pixel under light beyond full scale, and one under 1000 times
the saturating light (the eclipse case), reads full scale at both gains, because the
anti-eclipse floor holds the column line at about 1.3 V during the short reset read. The next
row reads correctly after either. At gain 4 and the fast corner the re-clamp after a
saturated read pulls X below ground for a moment, and the amplifier reset restores it before
the next row.

Row start during a row. A ROW_START seen from tick 69 on is held and starts the next row as
soon as the cycle ends. An earlier one is ignored. The sequencer's reset (rst_n) may be
asserted and released at any time. It clears every flip-flop at once, and a two-flop
synchroniser lets them go on the second rising clock edge after rst_n rises, so a ROW_START
is seen from the edge after that.

Gain change. GAIN is latched when a row begins, so the row that is running keeps its gain.
