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

The gain is, with k the charge-sharing factor of the island of A and B,

    OUT - VAMP = (C_in / C_f) * k * (COL_reset - COL_signal)

C_in is five units of 5.2 um cap_cmim, C_f is one unit at gain 4 and four units at gain 1,
and C_S is about 22 units, which puts k near 0.8 so that the gain is 1 or 4.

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
     - reset drain of the pixel, VDDA - 0.35 V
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
     - column current 203.5 uA at 3.3 V, typical (limit 220 uA)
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
     - VDDA - 0.35 V
     - 100 ohm source impedance in the benches; it carries the pixel's reset current only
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
   * - 4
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

.. image:: datasheet_timing.png
   :alt: Phase timing of one row

The timing diagram is drawn from a run of the sequencer RTL in Icarus (``make datasheet``).

Results
-------

@@RESULTS@@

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

Model
-----

@@MODEL@@

Operating notes
---------------

Pixel supply. The pixel resets its photodiode to VRST, 0.35 V below VDDA, while the reset
PMOS's n-well stays on VDDA. With the drain on VDDA the switch-off kick lifted the photodiode
above the well and the drain junction bled it for milliseconds. VRST must come from a source
that holds within a few millivolts during the 0.5 us reset pulse.

Bias. IBIAS is 5 uA into the block. The OTA takes 80 uA in its tail and the column load
about 10 uA, both mirrored from IBIAS, so the column current scales with it.

Photodiode. Every figure assumes a 10 fF photodiode, modelled as a capacitance and a
photocurrent that fades over the last 50 mV above ground. The full-scale light of the benches
(5.4 nA over a row) gives a 1.0 V column swing.

FPN. The FPN rows read a dark row 3.4 us after the photodiode reset, so their exposure is
3.4 us. The dark level on the column line drifts with exposure when hot (2.7 mV between
3.4 us and 1 ms at the fast corner, against the project's own 1 mV row), so at long exposures
the dark level moves by that much, equally in every column, before the double sampling takes
it out.

Saturating light and eclipse. A pixel under light beyond full scale, and one under 1000 times
the saturating light (the eclipse case), reads full scale at both gains, because the
anti-eclipse floor holds the column line at about 1.3 V during the short reset read. The next
row reads correctly after either. At gain 4 and the fast corner the re-clamp after a
saturated read pulls X below ground for a moment, and the amplifier reset restores it before
the next row.

Row start during a row. A ROW_START seen from tick 69 on is held and starts the next row as
soon as the cycle ends. An earlier one is ignored. The sequencer's reset (rst_n) releases
its flip-flops directly, so rst_n must be released in step with the clock, as the flow's
timing assumes.

Gain change. GAIN is latched when a row begins, so the row that is running keeps its gain.
