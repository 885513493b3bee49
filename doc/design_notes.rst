Design notes
============

Each entry is a failure met while the column was built, with its cause and the fix.
Figures name the bench and the corner that printed them and come from the schematic
(leaf netlists with estimated wire loads) unless they say otherwise.

Column and its benches
----------------------

Supply current twice the budget
   The first whole-column run at typical printed ``idd_ua = 335``. The column bench fed
   IBIAS with 10 uA while the bias block was sized for 5 uA, so every mirror ran at twice
   its current. A DC run of the blocks one at a time gave the pixel 10.6 uA, the core
   137.6 uA and the bias block 26.1 uA with 5 uA in. The harness now feeds 5 uA and the
   ``column`` bench prints 171.7 uA at typical.

Full-scale row read its reset level on the anti-eclipse floor
   The light of each row first ran from RST off of the row before, so the reset read of
   the full-scale row saw the saturating light of the next row and sagged to the 1.3 V
   floor. The row still read correctly against its own swing, but the swing was 0.41 V
   instead of about 0.95 V. Now each row's light runs from tick 52 of the row before to
   tick 32, so every row is exposed on its own, and only the over-range rows keep their
   light through their own reset read. The saturated row at gain 4 reads its reset level
   in the dark, so the dark row after it starts from a clean photodiode.

Time step stalled during power-up with mismatch on
   Mismatch samples of the ``fpn`` bench ran for many minutes without finishing, while
   the same deck without mismatch took about 40 s. The progress printout showed the time
   stuck near 226 ns, where VDDA passes 0.75 V on its ramp. Turning mismatch off block by
   block traced it to the pixel's reset PMOS, and changing its size or the solver options
   (trap, gear, rshunt, gmin) did not help. The stall sat on a bench clock edge that
   d_cosim turned into an event while the analog solution was stiff. The bench clock now
   starts once the supplies are up, at 0.525 us. The harness holds the sequencer in reset
   until 0.8 us in any case, so the power-up sequence it sees is unchanged. Eight samples
   then took 42 s of wall time on eight cores.

Photodiode junction leaked 0.5 nA
   With the kit's dantenna junction as the photodiode, the dark row at gain 4 read about
   350 mV and the eight-sample spread was 4.1 mV, over the 2 mV limit. An ammeter on the
   junction showed 0.4 nA. A DC run of dantenna at 3.3 V reverse bias gave 0.56 nA for
   2 um square and 0.48 nA for the smallest size, so its corner and perimeter terms make
   it no model of a photodiode. The bench photodiode is now a 10 fF capacitance and a
   photocurrent that fades over the last 50 mV above ground. The dark row then reads
   11 to 13 mV and the eight-sample spread is 0.81 mV (``fpn`` bench at typical).

Switch thermal noise in .noise depends on bias
   In a first small deck, a 100 fF node fed through an on 1u/0.45u sg13_hv_nmos switch
   (gate at 3.3 V, an ideal 1 V source behind it) integrated to 9 uV, where a 3 kohm
   resistor in the same place gave the expected 189 uV. The noise bench's own checks of a
   switch into 100 fF at tt and 27 C, ss and -40 C and ff and 105 C, with the switch at 1 V
   and 2 V, gave kT/C within 1 %, except a PMOS at ss, -40 C and 1 V, 12 % low. Because the
   kit's switch noise cannot be trusted at every bias, the kT/C terms of the switches are
   computed from kT and the sampled capacitance, and .noise serves only for the active
   circuits in each phase (each switch's own contribution is taken out of the .noise sum).

Dark offset and FPN at the fast corner
   The first full run missed fpn_dark_g4 at fast with 6.36 mV (40 samples, limit 2 mV),
   while typical gave 0.88 mV and slow 0.33 mV. The dark row read 222 to 250 mV at
   fast against 11 to 14 mV at typical. Probing PD through the dark row at ff, 3.6 V and
   105 C showed the cause. Turning the reset PMOS off kicks PD about 120 mV above VDDA, and
   opening SEL after the row lifts it another 57 mV through the follower's gate. While PD
   sits above VDDA, the reset PMOS's drain junction and its reverse subthreshold current
   bleed it down, fast only when hot. The reset read (0.5 us after RST) sees most of the
   kick, the next signal read sees it partly gone, and the difference is a 55 mV dark swing
   on the column line. That large systematic offset times the column's gain mismatch,
   plus the spread of the bleed current with the reset PMOS's threshold mismatch, made the
   FPN. A run with pixel mismatch turned off (a diagnostic copy, not the product) still
   gave 2.58 mV over 8 samples, which is the offset times the gain mismatch. The attempts,
   each 8 samples at fast with the ``fpn`` bench:

   1. Reset PMOS 0.3u/1.5u for less leakage: 9.93 mV. The larger channel kicks harder.
   2. Reset PMOS 0.3u/0.45u: 10.3 mV. Less kick, more threshold mismatch.
   3. As 2 with a 1u/0.6u follower for less coupling: 8.54 mV.
   4. The same design with 40 us between the flush and the dark row, closer to a real
      exposure: 3.23 mV. Not adopted, since each sample then costs about 2 CPU-minutes.
   5. A 3 um square cap_cmim on PD in the pixel (about 14 fF): 4.58 mV, dark row 62 to
      76 mV.
   6. A 5 um square cap_cmim on PD (about 38 fF): 1.16 mV over 8 samples, but 1.997 mV
      over the full 40 samples of a ``signoff run``, too close to the limit.
   7. A 6.5 um square cap_cmim: 0.97 mV over 40 samples.
   8. The 5 um cap_cmim with the reset PMOS at 0.5u/1u, which halves its leakage and
      shrinks its threshold mismatch while the capacitor absorbs the larger kick:
      1.33 mV over 40 samples, dark row 22 to 28 mV.

   The pixel now carries the 5 um storage capacitor and the 0.5u/1u reset PMOS. The
   capacitor also sets a full well of about 300 ke- at the 1 V column swing and lowers the
   photodiode reset noise. The bench light was recalibrated to 20.5 nA for the full-scale
   level, so the ``linearity`` rows span 0.105 to 1.007 V of column swing at typical.

Read noise above the plan's budget
   The ``noise`` bench printed 454 uV at fast and 105 C with the first pixel, and 447.9 uV
   with the storage capacitor (``.ci/run`` of commit d874e82, schematic, an estimate from
   .noise and kT/C), under the 500 uV limit but above the plan's 300 uV budget and the
   350 uV stretch row. The largest terms, from the first pixel's run, are the OTA's own
   noise frozen on X when AZ opens (282 uV, planned 130) and the kT/C of X (256 uV, planned
   210). C_Xeff comes out at 298 fF in an AC admittance run, not 220 fF, because the input
   pair's gate adds about 75 fF, and the OTA noise on X reaches the output through
   C_Xeff/C_f before it is divided by the gain. The column line at both samples gives
   173 uV (planned 70). The levers for the stretch row are a narrower OTA bandwidth during
   AZ and the 60 fF unit capacitor, which are left for the layout pass.

Noise bench blind on the extracted core
   With the drawn core extracted, the ``noise`` bench stopped at fast with an invalid
   vector for every switch, because it took each switch's .noise contribution out by its
   schematic instance name (``xcol.xcore.xsampler.xmcn``) and the flat extracted core
   numbers its devices (``xcol.xcore.x31``). The same run showed a quieter hazard. The
   keeper and probe of node A named ``xcol.xcore.xsampler.a``, which the extracted core
   calls ``xcol.xcore.xsampler_a``, and ngspice made a new net of the unknown name, so the
   operating-point checks on A read the keeper's own level and passed. signoff renames such
   nodes only for a cell that the deck instantiates itself, not for the core inside the
   column.

   The bench now runs ``benches/noise_devices.py`` on the netlist of each run. It takes as
   switches every transistor of the core whose gate is a phase port (CLAMP, CLAMPB, XFER,
   XFERB, AZ, AZF, AZFB, AMPF, AMPFB, G4, G4B) and the pixel's device on RSTB, and it finds
   A, B and X as the far side of the clamp, transfer and AZ switches. The run stops with an
   error when a cell, a port, a gated device or a single far node is missing, and fails its
   checks when the switch list is empty or A, B or X is not a net that the bench's keepers
   and probes hold. On the extracted core it finds 15 switches, since MAP is drawn as two
   4 um devices. The physics of the estimate is unchanged.

   Terms at fast and 105 C from ``signoff sim signoff/jelcol.toml noise --corner fast``,
   with ``--schematic`` for the schematic column. Both are estimates from .noise of each
   on-phase and kT/C of each sampled node, in uV at the column line unless marked.

   =====================  =========  =========
   Term                   Schematic  Extracted
   =====================  =========  =========
   C_A (fF)               831.2      880.7
   C_B (fF)               188.1      221.5
   C_Xeff (fF)            264.7      286.9
   C_island (fF)          1021.1     1138.8
   C_f (fF)               35.68      41.07
   k                      0.8110     0.7837
   gain                   4.245      3.962
   a_clamp                79.5       76.0
   b_xfer                 37.8       38.1
   b_ota                  33.2       33.4
   x_switch               245.5      237.9
   x_ota                  257.0      253.4
   reclamp                88.2       86.4
   ota_amp                115.3      109.1
   col_line               170.1      167.7
   read_noise_g4          430.3      420.3
   pd_reset_noise         558.4      558.4
   =====================  =========  =========

   The plate parasitics raise every sampled capacitance, but the estimate falls by 10 uV.
   The extraction adds about 21 fF between B and X (C_in from 187 to 208 fF, read as the
   measured C_in over C_f times C_f), more in proportion than it adds to C_Xeff. The kT/C
   of X referred to the column line therefore comes out smaller, and the OTA's terms change
   little. The extracted core gives 311.7, 357.3 and 404.8 uV at typical (-40, 27 and
   105 C), 300.1, 341.0 and 392.6 uV at slow and 324.2, 371.3 and 420.3 uV at fast, so
   read_noise_g4 is met at every corner with 420.3 uV at worst. The 350 uV stretch row is
   still missed hot. With the shields that centred both gains (see Layout), the clean-clone
   CI run gives 441.2 uV at fast, 105 C.

CI time over its aim
   The clean-clone CI run took 35 min 36 s on 8 cores against the 30 minutes it aims at,
   after the model bench, its planted fault and the flow joined it. The spec check holds
   206 CPU-minutes, of which the fpn bench's 120 runs (40 samples at three corners, about
   62 s each with the extracted core) take 124, and the faults add 6.4 min, mostly the
   model bench run twice at each corner. Nothing had been tried to shorten it then. Running
   the model bench's blocks side by side would save about 3 min of the faults' wall time,
   which alone does not reach 30 minutes. The run of 0a416cc, with the lock compared,
   took 38 min 15 s (spec 31 min, faults 5.8 min).

   The fpn run was then profiled at typical, sample 1, schematic core, alone on one core:
   31 s, 31152 Newton iterations over 8886 accepted points, 70 % of the time in the
   PSP103 model of the 254 MOS devices (core 100, level shifters 90, buffers 40, bias 13,
   load 8, pixel 3), about 3.5 iterations a point, and 20 to 24 points a clock period from
   the breakpoints of the PULSE clock even when nothing moves. The power-up to 2 us took
   13 % of the iterations. Tried, each on that sample (baseline 5.354 mV dark output):
   reltol 1e-3, 20907 iterations but 5.617 mV, rejected as it changes the figure; trtol
   14, no change; 5 ns clock edges, 30020 iterations, 5.372 mV; a smooth B-source clock,
   24869 iterations, 5.398 mV, and with a 1 ns bridge delay the digital co-simulation
   stops on time reversal, rejected; a digital oscillator clock, the same time reversal,
   rejected; starting from a DC operating point instead of the supply ramp, the operating
   point fails and the figure is 10.79 mV, rejected. What stays is a shorter power-up in
   ``column_harness.inc`` (first row at 1.2 us instead of 2 us, supplies ramped in 0.5 us,
   reset released at 0.8 us) and stop times moved by the same 0.8 us (fpn 8.9 us, which
   still ends after the row's last read at 8.78 us). Alone on one core the combination gave
   about 10 % fewer iterations. Figures of the shortened fpn bench against the old one,
   two samples at each corner, schematic core (``signoff sim ... fpn --samples 2``):
   typical 5.355 and 5.794 mV (5.354 and 5.796 before), slow 5.085 and 5.584 mV (5.083 and
   5.588), fast 5.692 and 6.109 mV (5.701 and 6.112): each sample moves by at most 9 uV,
   against a row sigma of about 0.9 mV at fast. The column bench at typical on the
   schematic core gives the same readout error (1.955 %) and supply current (203.5 uA) as
   before. The fpn bench still measures 40 samples with the same seeds and one whole
   readout cycle at every corner; a cut beyond 10 % would need a cheaper device model or
   fewer devices in the fpn deck, and both would change what it measures.

   The shorter power-up did move one figure. inl_g1 at fast was 0.042 % in the CI run of
   0a416cc and 0.014 % in that of bb06f64. The ``linearity`` bench at fast on the sources
   of c3a926f (before the change) gave 0.0417 %, and on those of 4865f65 (after it, before
   the load's own cascode bias) 0.0143 %. Every level's swing is the same to 0.01 mV in
   both runs except the fifth, 0.77032 V before and 0.77094 V after, and that 0.6 mV alone
   moves the fitted deviation. Its cause in that one level was not found. Both figures are
   far inside the 1 % limit.

   The model bench ran its eight ngspice decks one after another, about 5 min a corner,
   and its planted fault runs it twice more at each corner. It now runs them three at a
   time, the chain deck (the longest) first, and reads their figures in the old order, so
   a bench with two failed decks still stops on the same one. ``signoff sim -j 1
   signoff/jelcol.toml model --corner typical`` took 248.4 s before and 127.5 s after, with
   the same figures (model gain error 0.0554 % at gain 1 and 0.0206 % at gain 4) and an
   identical ``model_parameters.txt``. Both runs shared the machine with three other
   ngspice runs.

   The clean-clone CI run of bb06f64, with the drift bench at both temperature ends and
   three VRST drops (18 short runs) and the column bench at both ends of the window and
   hot (seven more runs, 14 in all), took 35 min 12 s: the spec check 28.9 min, its faults
   3.5 min (5.8 min before), then the core's configuration and 68 s of tests. The start
   times of the run folders show that the spec check starts its runs in the order of the
   locked rows, although that run listed the benches with the longest runs first. The
   benches are back in their first order. The fpn runs and
   the locked rows' seven column runs fill the first 15 min, and the window's seven column
   runs start last, at 23.1 to 23.6 min, and end with the spec check. The eight cores are
   busy for nearly all of it, so CI reaches 30 minutes only with about 40 fewer CPU-minutes
   in the spec check. That means fewer column or fpn runs or a cheaper device model, and
   each changes what a row measures, so CI stays over its aim and is listed in
   signoff/pending.

   With the load replica on copies of the column's bias lines, the clean-clone CI run of
   21fc1d0 took 33 min 18 s (spec check 28.6 min, faults 2.8 min, tests 44 s). Its
   figures equal those of bb06f64 except the load margins, which moved by at most 0.8 mV
   (fast), and the readout errors of the column runs, by at most 0.0004 %.

Signal level read inside the clamp's injection
   The gain benches took COL_signal where the clamp line crosses half supply, while the
   light still ran to tick 32, so the line was falling at about 0.5 mV/ns as the clamp
   opened. A copy of the ``gain`` bench at typical with 0.1 ns steps showed the
   transmission gate's PMOS side turning off first: the column line jumped by 1.6 mV half a
   nanosecond before the crossing and sat 0.38 mV off the line's own level at the crossing.
   The read therefore depended on the edge's position to a fraction of a nanosecond and on
   what the row before left in the level shifter, which is how same-level rows could agree
   within 8 uV at the output and still spread by 87 uV in their swings.

   The light of every row now ends at tick 20, ten ticks before the clamp opens, and
   ``column_rows.ctl`` reads the signal level 5 ns before the crossing. On the flat line the
   read no longer depends on its instant. A copy of the ``linearity`` bench at fast with the
   waveforms written out gave swings read 5, 10 and 20 ns ahead of the crossing within
   0.2 uV of each other at every level, and swings read at the crossing 309 +- 1 uV smaller
   at every level. Fitted over 0.1 to 1.0 V, the deviation of each level at the output was
   the same within 0.14 uV for the read at the crossing and the read 5 ns ahead, so on a
   flat line the two reads agree far inside 10 uV a level. The light is scaled to its 31
   ticks, so the swings stay where they were: the ``linearity`` bench at fast spans 0.142
   to 0.945 V inside the fit (0.139 to 0.926 V before), with inl_g1 0.0145 % (0.0143 %
   before, both ``signoff sim`` on this machine). The ``gain`` bench at typical moved from
   0.99427 to 0.99544 at gain 1 and from 4.00977 to 4.01524 at gain 4 (both with the flush
   row still in front). The figures of every row after the change are in the results table
   beside those before it.

CI time back under its aim
   The spec check's CPU time is the sum over its run folders of each run's time from its deck
   to its log. The clean-clone CI run of 2fd3aae took 18 min 24 s on 8 cores, and its spec
   check 105.5 CPU-minutes: fpn 39.8 (120 runs of 20 s), column 31.6 (14 runs of 135 s),
   linearity 9.4, drift 7.7 (258 runs of 1.8 s, 240 of them the spread samples), noise 7.6,
   vrst_step 4.0, gain 3.1, stability 1.1, settling 0.5, and the core's own settling bench
   0.6. The review's run of 79b072f had 209 CPU-minutes, fpn 117 and column 61. The cuts are
   the flush rows (fpn reads one row of 4.8 us instead of two of 8.9 us, the column bench
   eight rows instead of nine, gain and linearity one row fewer) and stop times moved to just
   after each bench's last read. No corner, sample or combination of a row was dropped. An
   earlier clean-clone run of this landing (0ce3d7c), with other ngspice runs sharing the
   machine, took 20 min 26 s and 122.9 CPU-minutes for the same runs, since a run's time
   grows with the load. A clean-clone run of 9f20b82, after changes to the documents only,
   gave the same values in 20 min 47 s and 125.5 CPU-minutes.

   The next benches will add to it. gain_spread runs the extracted core alone, one sample a
   run at both gains, 40 samples at three corners, about 120 runs of some 15 s, so about
   30 CPU-minutes. dual_gain and standby run the whole column, each a few rows at three
   corners, about 12 CPU-minutes together. That keeps the spec check near 150 CPU-minutes.

   The time follows the host. Two later clean-clone runs, of 7c4c1ef and 1ff5594, took 50 min
   27 s and 54 min 0 s, with 311.4 and 318.0 CPU-minutes for the same runs and the same
   values. On their host one fpn run alone on one thread took 36.9 s, and eight at once about
   61 s each, against about 20 s each on the host of 2fd3aae. At the slower host's speed
   without the load of eight runs (about 0.6 of the summed times, so some 190 CPU-minutes),
   a 2-core machine would spend about 95 minutes in the spec check, which leaves little of
   its 120 minutes for the benches still to come. This is an estimate from those two runs,
   not a run on 2 cores.

Measurement scripts
   ngspice's control language has no ``sum``, so the least-squares fit in ``inl.ctl``
   uses ``mean``. A failed ``meas`` keeps its old value, so every instant is preset to -1
   and checked before a row's levels are read.

Core
----

Reset loop below 60 degrees
   With AZ, AZF and XFER on, AMPF off and the clamp open, the OTA sits in unity gain
   through the reset switch MAZ, and the 0.6 um switch with the capacitance on X put a
   pole near the crossover. The ``stability`` bench gave 58.9 degrees at ss, 3.0 V and
   105 C. Widths of 1.2, 1.8 and 2.4 um gave 69.8, 73.9 and 76.0 degrees with the clamp
   closed at that corner. MAZ is now 1.8 um, which gives 69.9 to 73.1 degrees over every
   corner and temperature end in the reset loop at both gains.

Dark offset of the wider reset switch
   With MAZ at 1.8 um and its half-size dummy on AZB, the dark row at gain 4 read 54 mV
   (``fpn`` bench, typical), against about 12 mV before. A larger dummy on AZB helped only
   slowly (40 mV at 1.3 um, 22 mV at 1.8 um), because the level shifter's rising
   complement edge turns the dummy on before MAZ is off, so the dummy's channel is filled
   by the OTA and not taken from X. The dummy now takes its gate from AZFB, which rises
   one tick after AZ opens, while X floats. Sizes of 0.9 and 1.2 um gave -16 and -50 mV,
   and 0.75 um gives -0.7 to 2.6 mV at typical, 0.3 to 2.7 mV at slow and -1.8 to 2.5 mV
   at fast. The array and the core lost their AZB port.

Settling margin for extraction
   The gain-4 settling at ss, 3.0 V and 105 C was 184 to 185 ns against the 200 ns limit,
   and added parasitics of 15 fF on X and B and 10 fF on A took it to 189 ns. The design
   target after extraction is 180 ns. With the tail and each sink at 16 units of 5 uA
   instead of 13, the ``settling`` bench gives 170.5 ns at 105 C and 133 ns at -40 C, and
   the column draws 203 uA at typical, 3.3 V. An input pair of 100 or 120 um gave only
   168.6 and 168.0 ns, and one of 60 or 48 um, for less capacitance on X, was slower
   (174.7 and 179.1 ns), so the pair stays at 80 um.

Cascoded sink with too little margin
   With VBNC from a 1u/4u diode the bottom sink devices had 0.06 to 0.09 V of margin.
   A 1u/7u diode gives 0.20 to 0.22 V at every corner.

PMOS mirror top device out of saturation
   VBPC from a 1u/2u diode left the OTA's top PMOS with down to -0.02 V of margin. A 1u/4u
   diode gives 0.16 to 0.22 V.

k low
   The first C_S of 21 units plus a 3.7 um trim gave k = 0.795 in the ``charge_share``
   bench, because the parasitics on A and B came out larger than planned. 22 units plus a
   2.2 um trim give 0.800 at typical, 0.802 at slow and 0.798 at fast.

C_S drawn as one instance with m=22
   The kit's cap_cmim mismatch scales with the unit area, and ngspice gave the single
   m=22 instance one draw, so every unit moved together and C_S varied about 4.7 times
   more than 22 separate units would. C_S is now 22 repeated units, as C_in and C_f
   already were. The ``fpn`` bench at fast gave 0.917 mV over 8 samples afterwards, and
   1.214 mV over 40 samples in ``.ci/run`` of commit af40ac6 (schematic).

Loop gain below the OTA's gain
   The OTA alone has 68.5 dB at ss and 105 C, but the gain-1 loop gain is 51 to 53 dB.
   The input pair's gate-drain overlap sees the folding node, which adds Miller
   capacitance on X at low frequency. Thirteen cascode units per side instead of seven
   barely moved it and cost 6 ns of settling, so seven stayed.

Nested wire-load cell
   The first ``stability`` run stopped with an unknown subcircuit jelcol_wire, because a
   deck only receives the cells that it names. The block benches now place the wire-load
   cell on their VM and VAMP lines, and the column benches reach it through the column
   level, which names it for the phase lines.

Pixel, load and level shifter
-----------------------------

Storage capacitor only slowed the hot dark drift
   The 38 fF storage capacitor on PD held the 4 us dark row, but at ff, 3.6 V and 105 C the
   dark level on the column line still drifted 48 mV by 1 ms, because PD sat above the reset
   PMOS's well and its drain junction bled it. It also made the pixel four devices and cut
   the conversion gain 4.2 times. The capacitor is gone and the reset PMOS now resets PD to
   its own drain VRST, below the n-well on VDDA. The ``drift`` bench (pixel, load and bias,
   dark, read one row after reset and again at 1 ms) showed a second effect. When SEL opens,
   the follower's source floats up and lifts PD about 70 mV through the follower's gate, so
   an unselected PD sits at VRST plus the reset kick plus that lift. Two leakages then meet
   on PD when hot. The drain junction of the reset PMOS feeds about 170 fA into PD at ff and
   105 C, and the PMOS's own subthreshold channel drains PD towards VRST, rising tenfold for
   every 60 mV that PD climbs towards VDDA. Attempts, ``drift`` bench at fast unless noted
   (signed drift from the next row to 1 ms):

   1. VRST at VDDA - 0.3 V, reset PMOS 0.5u/1u: -19.9 mV. The channel wins.
   2. VRST at VDDA - 0.4 V: +4.0 mV. The junction wins.
   3. VRST at VDDA - 0.35 V: -2.7 mV, and +1.4 mV at the hot crossing (ff, 105 C, 3.0 V).
   4. Reset PMOS 0.3u/1u at VDDA - 0.35 V, for a smaller drain junction: +1.2 mV, and +2.6 mV
      at 3.0 V. At VDDA - 0.37 V: +2.7 mV.
   5. Reset PMOS 0.3u/0.45u at VDDA - 0.35 V, for a smaller kick: +3.3 mV.
   6. VRST at 0.9 VDDA, so that it follows the kick with supply: -1.0 mV at 3.6 V but
      -10.9 mV at 3.0 V.

   Every attempt balances two exponentials on about 13.5 fF, and the balance moves about
   20 mV of drift for 10 mV of PD level, which is the order of the reset PMOS's threshold
   mismatch, so no VRST holds 1 mV at 105 C over corners and mismatch. A PD node of several
   times the capacitance would, but the pixel stays three devices and the photodiode
   capacitance is the bench's. The pixel keeps the 0.5u/1u reset PMOS with VRST at
   VDDA - 0.35 V, and the dark_drift row stays unmet at fast with the best figure of these
   runs. Typical and slow drift by under 0.01 mV at their own temperatures. The ``fpn`` bench at fast then gave
   0.38 mV over 9 samples with a dark row of 13.8 to 14.9 mV.

Dark drift at 105 C at every corner
   The dark_drift row first ran only at each corner's own temperature, so typical and slow
   were never run hot, and their 0.003 mV was refused as a figure without a unit prefix.
   The row now runs at -40 and 105 C at every corner and at VRST drops of 0.34, 0.36 and
   0.38 V, and the bench declares its figure as printed. signoff writes the drop after the
   deck's own ``.param`` line and ngspice keeps the last definition, which the reset level
   confirms (33 mV lower at 0.38 V than at 0.34 V at fast and 105 C). At -40 C no corner
   drifts by more than 0.01 mV. At 105 C the drift runs from -4.87 mV (fast, 0.34 V) to
   +5.18 mV (slow, 0.38 V), listed in the datasheet.

   A scratch deck of the reset PMOS alone at 105 C, with PD held by a source, splits the
   two leakages. The drain junction feeds 28 fA into PD at 0.05 V below VDDA and 110 to
   130 fA at 0.3 V, nearly the same at every corner. The channel drains 9 fA (ss), 22 fA
   (tt) and 55 fA (ff) at 0.15 V below VDDA and grows about tenfold for every 75 mV that PD
   climbs. They balance at 0.095 V (ss), 0.115 V (tt) and 0.135 V (ff) below VDDA, so PD
   should sit lowest at ff. The switch-off kick does the opposite, 116 mV at ss and 152 mV
   at ff. Three more attempts, ``drift`` bench at every corner at 105 C and both ends of a
   20 mV window (at -40 C every one stayed within 0.02 mV):

   7. RSTB rising in 20 ns instead of 2 ns (``--at rstb_rise=20n``), drop 0.34 to 0.38 V.
      The kick falls to 40 to 49 mV and the drift to +6.05 to +7.86 mV at every corner.
      Process now moves it by 1.8 mV instead of 10 mV, but PD sits lower and the junction
      wins everywhere.
   8. The same edge, reset PMOS 0.3u/1u, drop 0.24 to 0.28 V: +1.69 and +2.88 mV (slow),
      +0.40 and +2.59 mV (typical), -3.04 and +1.73 mV (fast).
   9. RSTB rising in 200 ns, reset PMOS 0.3u/1u, drop 0.22 to 0.26 V: +1.85 and +2.96 mV,
      +0.93 and +2.83 mV, -1.94 and +2.30 mV. This is the best of the nine, 2.96 mV at slow
      and 0.26 V.

   These ran with ``signoff sim`` on the load's shared cascode bias, before it got its own
   line, with the reset PMOS changed in the pixel schematic for 8 and 9 during those runs
   only. With the kick gone the drain junction alone lifts the dark level by 3 to 7 mV in
   1 ms, and bringing PD nearer VDDA to cut it lets in the channel, whose leakage changes
   sixfold from ss to ff. 1 mV in 1 ms needs less than 16 fA net on PD, which three devices
   do not give at 105 C. Attempt 9 is not taken over: it still misses by three times, it
   needs a 200 ns reset edge that the column's level shifter does not make (in an array the
   row driver would have to), and it moves the window. The pixel keeps the 0.5u/1u reset
   PMOS, the 2 ns edge and VRST at VDDA - 0.36 V, and dark_drift stays pending.

Dark current of a real photodiode
   The bench's photodiode has no dark current, so the dark_drift row bounds what the reset
   PMOS adds. As an estimate of what a real photodiode adds, the Area-efficient CDS
   scheme's table of sensor characteristics gives 0.48 fA per pixel at 25 C for an n-well
   photodiode of 4.25 um2. Taken as generation current it grows about 100 to 250 times by
   105 C, and as diffusion current about 20000 times. On the bench's 10 fF, dV = I t / C
   over 1 ms gives 0.05 mV at 25 C, 4.8 to 12 mV at 105 C for generation and about 1 V for
   diffusion, which would use up most of the swing. This current pulls PD down, against
   the reset drain's junction. So a real photodiode's own dark signal at 105 C is likely as
   large as the -4.9 to +5.2 mV of the reset device or larger. This is a hand estimate from
   one published figure, not a simulation.

VRST window
   VRST is a reference that the sensor supplies, VDDA - 0.36 V within 20 mV either way.
   This entry first said that the window also held ripple against VDDA at any frequency,
   because PD keeps the drop of the instant the reset ends. That is wrong: a change of VRST
   between the reset that starts a row's exposure and the row's own reset reads as signal
   (``vrst_step`` bench, entry "Dark drift spread and VRST between the resets"), so the
   window is a DC window and VRST's noise has a budget of its own. The centre keeps the hot drift of both
   ends nearly equal in size, since a smaller drop lets the channel win at fast and a larger
   one the junction at slow. At the low end (0.38 V) the column's reset read at slow is
   1.59 V, well above the anti-eclipse floor at 1.33 V, and the load keeps its margin
   (next entry).

Load cascode out of saturation when hot
   The column bench first took the load's margin where the replica's sink current had
   fallen 1 % below its value at 1.5 V. That gave 236 mV at slow and 0.38 V and says little
   about the cascode, which leaves saturation well before the current moves. The margin is
   now the cascode's vds - vdsat on the replica with the line at the bottom of the full
   swing. ngspice cannot reach a device parameter inside the arrayed XMC[0], so a copy of
   one cascode unit follows that unit's terminal voltages, and a test keeps its size equal
   to the schematic's. The replica first had a bias block of its own. It now takes copies
   of the column's own VBN, VBNCL and VAE through unity voltage sources, which drops a
   second bias block from every column run. ``signoff sim signoff/jelcol.toml column
   --corner slow`` gave 217.21 and 181.33 mV at drops of 0.34 and 0.38 V and 59.76 mV hot,
   against 217.22, 181.35 and 59.78 mV with the replica's own bias. The cascode's edge came out at 0.513 V at slow, as in the review,
   but the column's reset read there is 1.59 V rather than the 1.50 V assumed, so the row
   gave 79.8 mV at slow and 0.38 V.

   Runs at 3.0 V and 105 C, inside the specified range though not a corner of the rows,
   showed the edge rising to 0.643 V, because vdsat of the sink and of the cascode each
   grow by about 56 mV from -40 to 105 C. At 0.38 V the margin was -62.5 mV at ss, +4.0 mV
   at tt and 72.9 mV at ff. The cascode's size hardly helps, since the edge sits near VBNC
   less the cascode's threshold. In a scratch deck at ss, 3.0 V and 105 C a 1u/0.5u or a
   4u/2u cascode lowered it only to 0.595 and 0.632 V. VBNC itself cannot come down
   without taking margin from the OTA's sinks, which hang on it too. The load's cascode now
   has its own gate line VBNCL from a 1u/4.5u weak diode at 2.5 uA in jelcol_bias. In the
   scratch deck its sink keeps 0.10 to 0.13 V of margin (0.21 to 0.24 V before) and the
   cascode's edge is 0.41 V at ss and -40 C and 0.52 V at ss and 105 C. The column draws
   2.6 uA more, 206.1 uA at typical. ``column`` bench on the sources of commit 82bc14c,
   load_margin at drops of 0.34 and 0.38 V (extracted core, other blocks from their
   schematics):

   ===========================  ==========  ==========
   Corner                       0.34 V      0.38 V
   ===========================  ==========  ==========
   slow (ss, 3.0 V, -40 C)      217.2 mV    181.3 mV
   typical (tt, 3.3 V, 27 C)    502.7 mV    466.6 mV
   fast (ff, 3.6 V, 105 C)      785.4 mV    749.2 mV
   ss, 3.0 V, 105 C             95.5 mV     59.8 mV
   tt, 3.0 V, 105 C             not run     125.9 mV
   ff, 3.0 V, 105 C             not run     192.0 mV
   ===========================  ==========  ==========

   The readout error in the same runs was 2.423 and 2.426 % (slow), 1.955 and 1.957 %
   (typical) and 1.659 and 1.660 % (fast), and 2.563 % at ss, 3.0 V and 105 C. The
   ``noise`` bench at fast gave 440.8 uV at 105 C, against 441.2 uV before. The gain,
   linearity and fpn benches were not run again.

Row select compressed the reset level
   With a 1.5u follower and a 1.5u select, the follower gain at the reset level was 0.59
   and its deviation from a straight line 0.73 to 0.86 %. The select's gate stops at VDDA,
   and with body effect it had only about 0.25 V of overdrive at a 2.1 V column line. An
   8u select and a 2u/0.6u follower give 0.14 to 0.24 % (``pixel_load`` bench).

Cascoded load in triode
   A cascode diode over one VBNC-gated copy put the bottom devices at 0.13 V and the load
   at 8.3 uA in the bench's own bias. Three copies in series give 0.25 V.

Level shifter pull-down at the slow crossing
   At ss, -40 C, VDDA 3.6 V and VDDL 1.08 V a 1u pull-down took 59 ns and a 0.6u one did
   not switch. The 4u pull-downs against 0.5u/1u pull-ups switch in under 2 ns.
   At the other crossing (ff, 105 C, VDDA 3.0 V, VDDL 1.08 V) the ``ls`` bench gives
   1.03 ns rising and 1.77 ns falling.

Sequencer
---------

Yosys lost the cell pins
   ``check -assert`` reported every output undriven after dfflibmap, because the Liberty
   cells were read as blackboxes without pin directions. ``read_liberty -lib`` first
   mends it.

ngspice lowercases the d_cosim model path
   A .vvp under a folder with capitals failed to open, which left every output low. signoff
   copies the model into the run folder, and the plain-ngspice tests do the same.

Asynchronous start test too gentle
   The first asynchronous row-start source drifted only 18 ns over 50 rows, so every start
   came 80 ticks apart. A period of 4001.13 ns with seeded jitter now gives synchronised
   spacings of 79, 80 and 81 ticks.

Reset released without a synchroniser
   rst_n cleared the flip-flops directly, so its release was timed only against the SDC's
   input delay, and a release near a clock edge could leave some flip-flops a tick behind
   the others. Two flops now release the reset on the second rising clock edge after rst_n
   rises, while rst_n still clears everything at once. The testbench holds a row start
   through a release and expects its row exactly on the cycle that both synchronisers give.
   It counted 38 failures with the release taken straight from rst_n and 19 with one flop,
   40 and 20 once it also checked the RST held through reset, 41 and 21 once it also
   checked XFER in the first row, and counts 45 and 23 now that it also checks the first
   row's AE pulse.
   The column harness ramps the supplies in 0.5 us, releases rst_n at 0.8 us and raises
   ROW_START at 1.2 us. Its first row raises SEL at 1.327 us and drops CLAMP at 2.827 us
   (``first_row`` bench, typical, branch seq), 0.127 us and 1.627 us after ROW_START, as
   before the synchroniser was added.

Sequencer flow
--------------

The sequencer goes through the kit's stock OpenROAD flow from ``flow/run.sh``, and the
``flow`` bench times the routed result with OpenSTA at the slow and the fast Liberty corner,
one corner loaded at a time, with the flow's extracted parasitics and the 5 % derate of
``flow/jelcol_seq.sdc``.

Both slacks printed as zero
   The first timing script printed ``setup_slack_ns = 0.0000`` and ``hold_slack_ns =
   0.0000`` at both corners. The Tcl call behind it returns seconds, and four decimals in
   nanoseconds round that to zero, which meets both rows whatever the layout. The slacks now
   come from ``report_worst_slack``, which prints in the Liberty's unit (38.94 ns of setup
   slack at slow), and the bench's tests hold known slacks exactly.

Density items from the kit's DRC deck
   The flow's ``make drc`` was run once by hand on the routed GDS, outside the bench. The
   kit's minimal KLayout deck gave 15 items, all global density and coverage rules of
   Activ, GatPoly, Metal1 to Metal5 and both top metals, which a 126 um block can't meet
   without the chip's fill. It gave none on width, spacing or vias. The bench judges the
   router's own violation count, and this deck is not part of it.

Electrical violations printed but not judged
   ``flow/sta.tcl`` printed the count of slew, capacitance and fanout violations at each
   corner, and nothing failed on it. The bench now prints the larger of the two counts as
   ``electrical_violations``, held to 0 by the row flow_electrical_violations. The routed
   sequencer with its reset synchroniser has none at either corner. The same script with
   2 pF on every output, run once by hand at slow, counted 20.

Model
-----

The real-number model in ``model/`` takes every parameter from block runs of the extracted
core at the corner of the model bench: the island table from a charge-sharing run, the
capacitances on X from an AC run with the island, F and X held by sources, the OTA's gain
at five output levels from an AC run with the loop closed at DC only, offset and settling
from a four-row transient, the clamp's hold instant from a run through a level shifter, B's
shift while it floats from a run that moves the column line then, and the read noise from
the noise bench. The bench compares its gain with the whole column's at
the same swings.

Model gain 0.45 % above the column at slow
   The first model bench run at slow gave 1.0300 and 3.9922 against the column's 1.0255
   and 3.9732 (0.44 and 0.48 %). A transient of the core with ideal phases and a still
   column line gave 1.0300 and 3.9907, so the model held the core and the difference lay in
   the column. The gain bench's light runs until tick 32, so the column line still falls
   while the clamp opens at tick 30, and the bench reads the signal level where the clamp
   line crosses half supply. A run through the level shifter put the switch's hold 2.9 ns
   before that crossing at slow. The model now holds the signal level at the measured
   instant on the line's slope, which gave 1.0286 and 3.9865 (0.30 and 0.34 %). A copy of
   the gain bench with the light off at tick 26 moved the column's gains up by 0.15 and
   0.13 %, as the hold instant predicts.

   The rest, about 0.3 % at both gains, came from B. XFER opens at tick 4 while the
   light still pulls the column line down, and B floats with A clamped until tick 30, so
   the line's fall couples onto B and A's lag behind VM is frozen on it. A core transient
   with the pixel and load driving the line from a photodiode source showed the island
   0.34 % short at full scale. A block run now steps and ramps the line while B floats and
   gives the coupling (0.0040 of the fall at slow) and the lag (0.43 ns times the slope).
   With it the model stands 0.05 % and 0.01 % from the column at slow.

Icarus and the model's ports
   A genvar read inside its generate block printed as z in Icarus 13, so every column drew
   the same noise seed and printed column z. The block now copies it into a localparam. An
   ``int`` port fed from such an expression read 0 in the sampler, and the seed port is a
   32-bit logic vector. A ``case`` on a string stopped vvp with operand width errors, so the
   parameter file is matched name by name with ``==``.

FPN image striped by row
   The first 256-column image showed bright and dark rows across every column. The
   columns' noise seeds differed by a constant, and the first draws of ``$random`` from
   such seeds follow each other. The seeds are now mixed apart by a hash of the column.

Spike in the averaged linearity
   With every level the mean of 16 reads, both gains showed one level 0.05 % (gain 1) and
   0.13 % (gain 4) off the line, at the same row of the run, while the model without noise
   was smooth there. The noise draws came from ``$random``, read 64 rows apart for one
   level. The sampler now draws from its own splitmix64 generator, and the spike is gone
   (0.032 % and 0.084 % with noise, ``make datasheet``).

Layout
------

Narrow switch against the Metal1 rules
   The kit generator's 0.3 um device (the first MAZD) put its gate contact 0.168 um from
   the drain and source Metal1 (M1.b) and left too little Metal1 area (M1.d). The switch
   now gets its own poly contact and wider Metal1.

Vias beside the MIM plates
   Via4 must stay 0.81 um from the MIM and TopVia1 1.12 um from the top-plate contacts, so
   the bottom plates connect through tabs into the channels beside the centre column, and
   the top-plate nets leave beyond the dummy ring.

Tail drains on the pair's source line
   The tail's Via2 collided with the input pair's source Via2 on one line, so the tail
   drains have a line of their own.

N-well ties in thick oxide
   The n-well ties needed 0.62 um of enclosure inside the thick-oxide marker (NW.e1).

Gain at gain 4 low after extraction
   The whole column with the extracted core gave gain_g4 = 3.09 and gain_g1 = 0.945 at
   typical on the first routed layout (``gain`` bench). The dummies over the OTA were tied
   to A and added 75 fF there, and the F, F2 and X lines on Metal4 ran beside or over other
   strips. Attempts, ``gain`` bench at typical with the extracted core:

   1. Dummy ring on COL, A brought out at the bottom, switches reordered so that no F, OUT,
      A or B strip lies under the X or F2 lines: 3.725 (gain_g1 1.009).
   2. COL stripes between the centre-column plates: 3.633.
   3. VSSA stripes, or F2 routed under the C_S plates: 3.707.

   The extraction shows about 3 fF between F2 and F. F2 sits on X at gain 4, so that
   coupling adds to the 40 fF of C_f, which alone takes the gain 7 % low, and A carries
   about 30 fF more to ground than the schematic (k about 3 % low). The C_S trim moves both
   gains together and cannot mend the ratio. The drawing for the 16-unit OTA and the 1.8 um
   reset switch gave 3.742 and 1.011.

   4. The gain-4 feedback unit CF1 trimmed from 5.2 to 5.05 um square, in the schematic and
      the layout, which takes about 2.5 fF off C_f at gain 4 and about 1.5 % off C_f at
      gain 1: gain_g4 3.945 and gain_g1 1.025 at typical, 3.973 and 1.026 at slow, 3.910 and
      1.023 at fast. Both rows are met, with gain 1 about 0.5 % inside its limit.

   5. A second layout pass turned the gain switch MG1 round, moved MAZ after MAZD, kept F
      off B, added a VDDA shield on Metal4 between F2 and column 3 and moved the F2 tabs
      0.4 um further out. It cut the parasitic that adds to C_f at gain 4 from 5.6 to
      4.2 fF. With a whole CF1 unit it gave 3.871 and 1.017, and with CF1 at 5.05 um 4.086
      and 1.031, which put gain 1 over its limit.

   The ratio of the two gains was then close to 4, but both sat about 3 % high. The
   extraction showed 9.0 fF from A to X and 6.2 fF from B to X. A and B move together at
   the re-clamp, so both couplings act as a part of C_in. The B share is the plate fringe
   of the five input units, which the feedback units carry as well, so it keeps the ratio.
   The A share is not in the plan. Most of it came from the TopMetal1 strip of X running
   3.4 um beside the A strips of columns 1 and 3, about 1.3 fF from the A bus beside the
   X bus in the switch channel and about 1.1 fF from the Metal4 join of the two A landings
   under the X landing. The C_S trim moves k by only a fifth of its own change, so it
   cannot take out 3 %. Moving the strips apart alone, with a centre pitch of 11.2 um
   instead of 8.2 um, took A to X only from 9.0 to 6.4 fF (extraction, no gain run).

   6. Centre pitch 10.0 um, the A bus moved off the X bus (X, VM, A, B, F, OUT, VAMP, F2
      up the channel), each A landing brought down on its own Metal4, and a TopMetal1
      shield on VDDA between X and column 3: A to X 2.5 fF, gain_g1 0.999 and gain_g4
      3.950 with CF1 at 5.05 um.
   7. A second shield between X and column 1: A to X 0.2 fF, 0.984 and 3.894.
   8. Both shields on VSSA, CF1 at 5.0 um and the trim unit of C_S from 2.2 um to a whole
      5.2 um unit, in the schematics and the layout: 0.996 and 3.997 (1.000 and 4.031 at
      slow, 0.991 and 3.956 at fast).

   Attempt 8 raised the dark output at gain 4. The ``fpn`` bench at fast over 8 samples
   gave dark levels of 14.2 to 17.1 mV against 3.0 to 5.3 mV with attempt 5, and a sigma
   of 0.972 mV against 0.917 mV. Runs of 2 samples put about 6 mV of the rise on the bus
   order, about 2 mV on the shields and the rest on the wider pitch and the separate A
   landings. With F2 on the top line of the channel, the gain-4 feedback node took
   0.06 fF more from CLAMPB, which falls 3.3 V at the re-clamp after AZ has opened.

   9. Channel order F2, VAMP, X, VM, A, B, F, OUT from the bottom, and CF1 at 4.97 um. The
      plate tabs now reach into the plate of whatever unit size the row holds, since a
      4.97 um unit left the F tab 15 nm short of its plate, and the ``gain`` bench read
      1.28 and 1.59 with CF1 open.

   Attempt 9 is the product. Its figures from the ``gain`` bench with the extracted core:

   .. list-table::
      :header-rows: 1

      * - Corner
        - gain_g1
        - gain_g4
      * - typical
        - 0.9943
        - 4.0098
      * - slow
        - 0.9986
        - 4.0466
      * - fast
        - 0.9881
        - 3.9648

   Each row keeps at least 1.7 % from its limits. Gain 1 now spreads 1.0 % over the
   corners instead of 0.3 %, probably because the shields add metal capacitance to A that
   does not follow the MIM corner. The shields also put about 13 fF from X to VSSA.
   core_settling_g4 at slow went from 175.0 ns with attempt 5 to 177.9 ns with attempt 8
   less its shields, 180.3 ns with attempt 8 and 180.8 ns with attempt 9, and the
   ``settling`` bench of the column read 177.7 ns at slow and 105 C with attempt 8, all
   under the 200 ns limit. The trim unit now fills its slot under column 1, so the layout
   has no upward C_S trim left. The 2.2 fF from F2 to F is still there and CF1 is trimmed
   for it. The core is 45.2 um wide instead of 41.6 um. The ``fpn`` bench at fast over 8
   samples gave a sigma of 0.955 mV and dark levels of 5.1 to 8.2 mV with attempt 9, and
   0.899 mV and 1.8 to 4.6 mV with the layout before attempt 5. The ``column`` bench at
   typical gave a readout error of 1.95 % with attempt 9 and 2.53 % with attempt 8, and at
   slow 2.42 % with attempt 9. The ``charge_share`` bench, which runs the sampler and array
   schematics, now gives k = 0.817 at typical, so k from that bench no longer stands for
   the drawn core, whose A carries the shields and the wiring.

Planted OTA fault no longer caught by settling
   The fault that draws the OTA tail as seven units was caught by the settling row while
   the core was simulated from its schematic. Once the settling bench simulated the
   extracted core, the patched schematic no longer reached it, and the first clean-clone
   run reported the fault as not caught. It was first moved to the drawn core's
   configuration, where only LVS found the schematic short of the nine tail units that the
   layout holds, while its header still named the settling row.

   The fault ``ota_tail_seven_units`` replaces it. It draws seven tail units in both views
   (``MT[6:0]`` in ``xschem/jelcol_ota.sch`` and ``tail_units`` 7 in
   ``layout/jelcol_core.tcl``), so DRC and LVS pass on the faulty core (checked once with
   ``--only drc,lvs`` on a patched copy), and its build remakes the layout and the netlists.
   ``signoff run signoff/jelcol_core.toml --only faults -j 2`` reported it caught by
   core_settling_g4 at slow, with 209.2 ns at -40 C and 281.1 ns at 105 C on the extracted
   core, against 139.4 and 180.8 ns without the fault.

Crossings
---------

Each block's shortest bench was run once, outside CI, at the two crossings that the
specification's ranges allow, with ``signoff sim`` on a scratch configuration that adds the
two corners below. Cold is ss, -40 C, VDDA 3.6 V, VDDL 1.08 V with bcs passives, and hot is ff,
105 C, VDDA 3.0 V, VDDL 1.08 V with wcs passives. All figures are from the schematic. The
block benches ran with the core leaves still carrying their estimated wire loads, and the
column bench ran with the core's schematic after the wire loads had left it. The reset loop
was a scratch copy of the stability bench in the reset state, with the clamp open.

.. list-table::
   :header-rows: 1

   * - Block and bench
     - Figure
     - Cold
     - Hot
   * - level shifter, ``ls``
     - rise and fall delay
     - 1.34 and 1.87 ns
     - 1.03 and 1.77 ns
   * - pixel and load, ``pixel_load``
     - reset level, anti-eclipse floor
     - 2.128 V, 1.329 V
     - 1.707 V, 1.320 V
   * - pixel and load, ``pixel_load``
     - follower gain, deviation from a line
     - 0.850, 0.058 %
     - 0.845, 0.138 %
   * - pixel and load, ``drift``
     - dark drift, next row to 1 ms
     - 0.007 mV
     - 1.36 mV, over the 1 mV of dark_drift
   * - sampler, ``charge_share``
     - k
     - 0.7985
     - 0.8004
   * - OTA and array, ``stability``
     - gain-1 margin
     - 86.4 deg
     - 87.2 deg
   * - OTA and array, reset loop
     - reset margin, gain 1
     - 73.2 deg
     - 71.3 deg
   * - core and bias, ``settling``
     - gain-4 settling to 0.1 %
     - 123.5 ns
     - 162.0 ns
   * - whole column, ``column``
     - readout error at VDDA 3.0 and 3.6 V
     - 0.75 and 0.69 %
     - 0.93 and 0.98 %

Every block works at both crossings. The only miss is the dark drift at the hot crossing,
which is the same leakage balance as at the fast corner and is listed with dark_drift.

First row after reset
---------------------

The first row after power-up had no reset before it, so its signal read saw PD at its
power-up level and read white, and every whole-column bench began with a flush row. The
sequencer now holds RST on while it is in reset and through the idle ticks after it, and
lets it go at tick 10 of the first row. RST stays off in the idle ticks between later rows.
XFER opens at tick 24 in every row, the first one included, so B floats only on a settled
column line. AE is also on from tick 0 to tick 19 of the first row, so RST lets go on the
anti-eclipse floor as it does at tick 42. No other phase moves. The ``first_row`` bench,
run by hand, reads three dark rows at gain 4 with no flush row and prints each row's
``dark_out_mv``. Its figures here come from the whole column with the extracted core,
branch seq.

The sequencer testbench checks RST in every cycle against the tick table, on from reset to
tick 10 of the first row and off in later idle ticks, AE on from tick 0 to tick 19 of the
first row after each reset and from tick 32 to tick 51 of every row, and XFER on from tick
0 to tick 23 of every row. It also counts the XFER releases at tick 24 and fails unless
there is one in each of the 102 rows that reach that tick. The reset test stops with an
error if RST is off during reset or on after the rows, if XFER is let go at other than tick
24 of either of its two rows, or if AE differs from its ticks in any cycle. In the
testbench a ROW_START edge reaches SEL after 101.4 to 148.9 ns (2.03 to 2.98 clocks of the
20 MHz bench clock) over 27 asynchronous starts that found the sequencer idle, and VALID
rises exactly 4 ticks after the re-clamp in every row.

RST released with SEL rising
   The release was first placed on the clock edge that begins the first row (tick 0),
   together with SEL. The follower then pulls the column line up just as PD is let go, and
   PD follows that pull through the follower's gate. At typical without mismatch the first
   row's PD sat 52.5 mV below a later row's at the signal read, and the row read 180.4 mV
   against 5.415 mV. In a later row, RST turns off at tick 42 with SEL on and the line
   settled, and PD keeps that charge through SEL off and on again.

First row still 0.7 to 1.6 mV above a later dark row
   Moving the release into the first row showed a second path. B is precharged while XFER
   is on (ticks 0 to 3) and floats from tick 4 to tick 48, and the extracted core has
   2.18 fF from COL to B against about 250 fF on B. When RST turns off, PD jumps by its
   switch-off kick and the column line follows by about 170 mV at typical. Released after
   tick 4, that step lands inside B's float and lifts the output by about 1.5 mV. Released
   before tick 4, the line is still rising from the SEL edge, so PD keeps the wrong charge,
   and the part of the step still on A at tick 4 is caught in B. Each release tick tried,
   typical without mismatch, ``signoff sim signoff/jelcol.toml first_row`` on a copy of the
   sequencer:

   .. list-table::
      :header-rows: 1

      * - RST off at tick
        - Row 0
        - Row 1
        - Row 0 minus row 1
      * - 0
        - 180.4 mV
        - 5.415 mV
        - +175.0 mV
      * - 2
        - -5.813 mV
        - 5.391 mV
        - -11.20 mV
      * - 3
        - 5.808 mV
        - 5.398 mV
        - +0.410 mV
      * - 4
        - 8.121 mV
        - 5.399 mV
        - +2.722 mV
      * - 5
        - 6.826 mV
        - 5.399 mV
        - +1.427 mV
      * - 10
        - 6.870 mV
        - 5.398 mV
        - +1.472 mV

   Tick 3 sits between two large terms of opposite sign and gave +0.365 mV at slow and
   -1.797 mV at fast, so it is not a release instant to rely on. From tick 5 on the figure
   barely moves, and tick 10 gives the line the same ten ticks of settling with SEL on as
   tick 42 has in every row. With tick 10, two mismatch samples at each corner
   (``--samples 2``):

   .. list-table::
      :header-rows: 1

      * - Corner, sample
        - Row 0
        - Row 1
        - Row 2
        - Row 0 minus row 1
      * - typical, 1
        - 6.797 mV
        - 5.347 mV
        - 5.364 mV
        - +1.450 mV
      * - typical, 2
        - 7.362 mV
        - 5.886 mV
        - 5.928 mV
        - +1.476 mV
      * - slow, 1
        - 5.810 mV
        - 5.106 mV
        - 5.237 mV
        - +0.704 mV
      * - slow, 2
        - 6.609 mV
        - 5.632 mV
        - 5.605 mV
        - +0.977 mV
      * - fast, 1
        - 7.170 mV
        - 5.522 mV
        - 5.536 mV
        - +1.648 mV
      * - fast, 2
        - 7.727 mV
        - 6.115 mV
        - 6.125 mV
        - +1.612 mV

   The first row reads 0.7 to 1.65 mV above the row after it, against 50 uV aimed at and a
   dark-row sigma of about 0.9 mV at fast, so it does not read as a later dark row and the
   whole-column benches keep their flush rows. PD at the first row's signal read is within
   0.1 mV of a later row's at every corner. The next entry holds XFER on in the first row
   until the line has settled after the release.

First row 45 to 517 uV below a later dark row with XFER held to tick 24
   XFER now stays on in the first row until tick 24, so B is precharged again after the
   release and floats only on a settled line. By then the line has had more than the ten
   ticks that the reset read gets after tick 42, and the column benches end a first row's
   light at tick 20, four ticks before. The step of the release is gone, and the first row
   now reads below the row after it. ``first_row`` bench with ``--samples 2`` at each
   corner, commit dc2bdec:

   .. list-table::
      :header-rows: 1

      * - Corner, sample
        - Row 0
        - Row 1
        - Row 2
        - Row 0 minus row 1
      * - typical, 1
        - 5.283 mV
        - 5.343 mV
        - 5.364 mV
        - -60 uV
      * - typical, 2
        - 5.841 mV
        - 5.886 mV
        - 5.928 mV
        - -45 uV
      * - slow, 1
        - 4.764 mV
        - 5.106 mV
        - 5.237 mV
        - -342 uV
      * - slow, 2
        - 5.558 mV
        - 5.632 mV
        - 5.604 mV
        - -74 uV
      * - fast, 1
        - 5.063 mV
        - 5.522 mV
        - 5.536 mV
        - -459 uV
      * - fast, 2
        - 5.608 mV
        - 6.125 mV
        - 6.125 mV
        - -517 uV

   Only typical sample 2 is within the 50 uV aimed at. To see what is left, the deck of
   typical sample 1 was run again by hand with A and B saved. After the release both follow
   the line up by about 0.54 mV through the clamp and are back at VM by tick 20. In a later
   row, XFER opens at tick 4 while the line is still 2.1 mV below its settled level after
   SEL rose, and A, held through the clamp switch, lags 0.13 mV above VM. B keeps that lag.
   In the first row the line has settled by tick 24, so B keeps none of it, and at the clamp
   edge B sits 0.147 mV lower than in row 1 (6.226 mV against 6.079 mV below VM, most of it
   XFER's own charge injection, which is the same in both rows). It is the only node that
   differs there, since A, the line and PD agree within 20 uV. Slow and fast were not
   probed. Note that the later rows do not agree to 50 uV either: row 2 reads 131 uV above
   row 1 at slow, sample 1.

   Two other ticks were tried on scratch copies of the sequencer and its testbenches, the
   same runs at each corner:

   .. list-table::
      :header-rows: 1

      * - Corner, sample
        - XFER off at tick 20
        - 24
        - 28
      * - typical, 1
        - -59 uV
        - -60 uV
        - -96 uV
      * - typical, 2
        - -42 uV
        - -45 uV
        - -79 uV
      * - slow, 1
        - -343 uV
        - -342 uV
        - -364 uV
      * - slow, 2
        - -78 uV
        - -74 uV
        - -99 uV
      * - fast, 1
        - -465 uV
        - -459 uV
        - -532 uV
      * - fast, 2
        - -514 uV
        - -517 uV
        - -581 uV

   Tick 20 reads within 6 uV of tick 24, and tick 28, two ticks before the clamp opens,
   reads 22 to 73 uV lower (not probed), so the first row's tick is not what is left. What
   is left is the lag that every later row's B takes at tick 4, and at slow and fast the
   first row is not yet a later dark row within 50 uV. The next entry lets XFER go at tick
   24 in every row.

XFER at tick 24 in every row
   XFER now opens at tick 24 in every row, and the first-row XFER flag is gone, so only RST
   keeps a first-row hold. The dark level of a later row no longer depends on how far the
   line has risen by tick 4, which moved with corner and mismatch. The benches that drive
   the core's phases from their own sources moved their XFER edge from tick 4 to tick 24
   (``settling``, ``core_settling`` and the model's ``steps`` block run). The ``precharge``
   block run is not on the tick scale. Its XFER now opens 300 ns before CLAMP (at 600 ns
   of each row instead of 300 ns), as at ticks 24 and 30, and its line step and ramp moved
   by the same 300 ns (step at 700 ns, ramp from 350 to 850 ns), so both still fall while B
   floats and before CLAMP opens. At typical without mismatch it gives the same coupling
   and lag as before (0.0017 and 0.41 ns), and the ``steps`` run gives the same offsets and
   time constant (19.8 ns), both from scratch runs of the block decks on the extracted core.
   ``settling`` at slow and 105 C gives 178.1 ns on the schematic and ``core_settling``
   180.8 ns on the extracted core, as before, against 200 ns.
   The routed sequencer (``make flow``, branch seq) has 38.95 ns of setup and 0.377 ns of
   hold slack at slow and 39.44 ns and 0.129 ns at fast, with no routing and no electrical
   violations, and the planted clamp_one_tick_late fault fails the sequencer testbench with
   102 failures, one in each row that reaches tick 30.

   ``first_row`` bench with ``--samples 2`` at each corner, branch seq:

   .. list-table::
      :header-rows: 1

      * - Corner, sample
        - Row 0
        - Row 1
        - Row 2
        - Row 0 minus row 1
        - Row 2 minus row 1
      * - typical, 1
        - 5.283 mV
        - 5.204 mV
        - 5.221 mV
        - +79 uV
        - +17 uV
      * - typical, 2
        - 5.841 mV
        - 5.752 mV
        - 5.790 mV
        - +89 uV
        - +38 uV
      * - slow, 1
        - 4.764 mV
        - 5.047 mV
        - 5.179 mV
        - -283 uV
        - +132 uV
      * - slow, 2
        - 5.558 mV
        - 5.576 mV
        - 5.552 mV
        - -18 uV
        - -24 uV
      * - fast, 1
        - 5.063 mV
        - 5.221 mV
        - 5.241 mV
        - -158 uV
        - +20 uV
      * - fast, 2
        - 5.608 mV
        - 5.833 mV
        - 5.831 mV
        - -225 uV
        - -2 uV

   Row 0 reads as before, to the microvolt, and rows 1 and 2 moved down together by 52 to
   301 uV, so row 2 minus row 1 is within 6 uV of what it was. The 50 uV aimed at is met
   only at slow, sample 2. The other samples miss it by 29 and 39 uV at typical, 233 uV at
   slow and 108 and 175 uV at fast. Row 0 is now further from row 1 than row 2 is in every
   sample but slow, sample 2, while slow, sample 1, still has row 2 132 uV above row 1.

   What is left follows PD at the signal read. Row 0's PD sits 20 and 30 uV below row 1's
   at typical, 90 and 10 uV above it at slow and 50 and 70 uV above it at fast
   (``pd_sig_mv`` of the same runs, printed to 10 uV). Row 0 minus row 1 at the output is
   -3.0 to -3.2 times that where PD differs by 30 uV or more, and agrees with it within the
   print's rounding in the other two samples. The first row's PD is let go at tick 10 with AE
   off and integrates for 20 ticks, while a later row's is let go at tick 42 with AE on and
   then sees SEL go off and on before its signal read. Which of these sets the difference
   was not probed, and it lies in the RST release, which stays at tick 10.

AE around the first release
   The previous entry left the first row's PD at the signal read differing from a later
   row's. A hand probe of the ``first_row`` deck at slow showed where it starts. At the
   first row's release (tick 10) the column line sat 0.25 mV lower than at tick 42 of a
   later row, because AE was off there and the anti-eclipse floor lifts the line a little
   at slow, and PD's level after its switch-off kick differed with it. Over 12 mismatch
   samples at slow (``first_row`` bench, ``--samples 12``, main with commit 9335c11 merged)
   the first row had a sigma of 0.847 mV against 0.634 mV for row 1, and row 0 minus row 1
   had a mean of -366 uV and a standard deviation of 451 uV.

   AE is now also on from tick 0 to tick 19 of the first row after reset. RST lets go at
   tick 10 on the floor, as it does at tick 42, and the floor drops ten ticks after the
   release, as it does at tick 52. A flag set by reset and cleared at tick 20
   (``FIRST_AE_OFF``), built like the RST hold, gates the pulse, and AE still comes from
   its own flop. Later rows keep AE from tick 32 to tick 51 only. The same 12 samples at
   slow on a scratch build of the change (same phases as this branch) gave a sigma of
   0.654, 0.634 and 0.658 mV for rows 0, 1 and 2. Row 0 minus row 1 had a mean of +170 uV
   and a standard deviation of 152 uV, against -101 uV and 158 uV for row 2 minus row 1.

   At slow the first row now spreads as a later dark row does, and row 0 minus row 1
   spreads as row 2 minus row 1 does. The slow deck of sample 1 (``--samples 2``, branch seq) was run
   again by hand with the sequencer before and after the change. Before it, the line sat
   at 1503.43 mV just ahead of the first release and at 1503.68 mV ahead of both releases
   at tick 42. After it, all three read 1503.68 mV, and 400 ns after the release PD is
   within 30 uV of a later row's (100 uV before). That run reads 4.985, 5.047 and
   5.179 mV for rows 0, 1 and 2 (4.764 mV for row 0 before), and sample 2 reads 5.701,
   5.577 and 5.544 mV (5.558 mV for row 0 before).

   At typical the line sits at 1.806 V at the first release, far above the floor, and AE
   changes nothing there. A hand run of typical sample 1 gives the same rows to the
   microvolt with and without the pulse. ``first_row`` bench at typical, ``--samples 12``,
   branch seq:

   .. list-table::
      :header-rows: 1

      * - Typical, 12 samples
        - Mean
        - Sigma
      * - Row 0
        - 5.565 mV
        - 0.814 mV
      * - Row 1
        - 5.480 mV
        - 0.813 mV
      * - Row 2
        - 5.483 mV
        - 0.807 mV
      * - Row 0 minus row 1
        - +85 uV
        - 7 uV
      * - Row 2 minus row 1
        - +3 uV
        - 20 uV

   At typical the first row reads +76 to +100 uV above row 1 in every sample, against the
   50 uV aimed at, and its PD sits 20 to 30 uV below row 1's at the signal read in every
   sample (``pd_sig_mv``). That step is not from AE and was not probed further.

   The sequencer testbench counts 40 failures with the first-row pulse left out (twenty
   ticks in each of its two first rows), 2 with the pulse one tick long and 2020 with the
   pulse in every row, and the reset test stops on each of them. The cosim deck catches
   the missing pulse with 6 bit errors. The routed sequencer (``make flow``, branch seq)
   has 38.94 ns of setup and 0.384 ns of hold slack at slow and 39.44 ns and 0.133 ns at
   fast, with no routing and no electrical violations, and the planted clamp_one_tick_late
   fault still fails the sequencer testbench with 102 failures.

One first-row flag
   The RST hold and the AE pulse of the first row each had a flag of their own, set by
   reset and cleared at tick 10 and tick 20 of that row. They were one state in two flops.
   One flag, cleared at tick 20 (``FIRST_AE_OFF``), now gates both: RST stays on while the
   flag is set and the tick is below ``FIRST_RST_OFF``, or while the sequencer is idle
   before its first row, and AE while the flag is set. The phases at every tick are the
   same, which the sequencer testbench and the reset test check cycle by cycle (0 failures,
   0 unknown outputs, ``scripts/sequencer_bench.sh``), and the tests that plant a slip in
   the first-row logic count the same failures as before. Synthesis gives 158 cells with 27
   flops, against 159 and 28. In the clean-clone CI run of 1ff5594 the routed sequencer has
   38.95 ns of setup and 0.1445 ns of hold slack (38.94 and 0.133 ns before), every other
   value of the run is unchanged, and clamp_one_tick_late still fails the sequencer
   testbench with 102 failures.

Flush rows dropped
   With AE around the first release, the first row's dark output spreads over mismatch as a
   later dark row's does at every corner, while its mean sits apart by a small offset. Over
   12 samples of the ``first_row`` bench (extracted core; typical on branch seq with the
   change, slow and fast on a scratch build of the same phases):

   ========  ===============  ===============  ===============  ====================
   Corner    Row 0 sigma      Row 1 sigma      Row 2 sigma      Row 0 - row 1, mean
   ========  ===============  ===============  ===============  ====================
   typical   0.814 mV         0.813 mV         0.807 mV         +85 uV (sd 7 uV)
   slow      0.654 mV         0.634 mV         0.658 mV         +170 uV (sd 152 uV)
   fast      1.049 mV         1.034 mV         1.034 mV         -208 uV (sd 43 uV)
   ========  ===============  ===============  ===============  ====================

   The aim of 50 uV between the first row and a later one is missed by the offset, which
   a black level takes out, while row 2 - row 1 itself spreads by 158 uV at slow. The fpn
   row measures a spread, and the first row gives the same spread as a later row within the
   12 samples, so the fpn bench and the other whole-column benches read the first row after
   power-up and dropped their flush rows. In the CI run of the landing the fpn row gave
   0.714, 0.610 and 0.923 mV at typical, slow and fast, against 0.714 mV at typical and
   0.919 mV at fast with the flush row before. The first row's exposure is 1.0 us, from
   the release at tick 10 to the signal read, where the flush row's successor had 3.4 us,
   and the hot drift over that difference is about 11 uV on the column line. A lit first
   row gets its light from the release to tick 20 (``i_first`` in the harness), so it
   reaches the swing of a later row, and the model's pixel starts its exposure at the
   release as well.

Dark drift spread and VRST between the resets
---------------------------------------------

Time step of the drift bench
   The ``drift`` bench at fast, 105 C and a 0.34 V drop gave -4.87 mV with its 0.2 us
   largest step, and -5.83, -5.38, -5.16, -5.79 and -5.52 mV with 1 ns, 2 ns, 10 ns, 50 ns
   and 1 us, so its figure did not converge with the time step. The reset kick puts about
   2 fC on PD, far under ngspice's default charge tolerance of 10 fC, and with the default
   trtol of 7 PD after the reset landed up to 5 mV apart between those runs, which moved the
   hot drift by up to 1 mV. The bench now sets ``chgtol=1e-16 trtol=1``. With both, PD after
   the reset agrees within 0.04 mV from 1 ns to 2 us steps and the drift within 0.01 mV
   from 20 ns to 10 us (scratch copies of the bench's run deck at fast, 105 C, 0.34 V), while either alone left
   0.3 mV of PD between 1 ns and 0.2 us. A run still takes about 1.9 s. The figures of
   dark_drift moved as below (``signoff sim`` at each corner, schematic, branch drift), and
   at -40 C every corner now drifts by 0.03 to 0.07 mV, where 0.01 mV was printed before.

   ========  ==========  ===========  ===========
   105 C     VRST drop   Before       Now
   ========  ==========  ===========  ===========
   typical   0.34 V      +1.332 mV    +1.471 mV
   typical   0.36 V      +3.214 mV    +3.216 mV
   typical   0.38 V      +4.247 mV    +4.421 mV
   slow      0.34 V      +3.682 mV    +3.698 mV
   slow      0.36 V      +4.497 mV    +4.517 mV
   slow      0.38 V      +5.176 mV    +5.182 mV
   fast      0.34 V      -4.870 mV    -4.604 mV
   fast      0.36 V      -0.806 mV    -0.395 mV
   fast      0.38 V      +2.302 mV    +2.394 mV
   ========  ==========  ===========  ===========

   The bench's late read is now a parameter ``t_late`` (1 ms by default), as is the idle
   stretch's largest step ``t_step`` (0.2 us by default).

Spread of the dark drift over pixels
   A dark level that drifts by a fixed amount is removed with the black level, but its
   spread over pixels is fixed-pattern noise. Rows dark_drift_spread and reset_level_spread
   print the sigma of the signed drift and of the reset level on the column line over 40
   mismatch samples at 105 C and both ends of the VRST window. They have no limit and gate
   nothing. ``signoff sim signoff/jelcol.toml drift --samples 40 --at temp=105 --at
   vrst_drop=0.34,0.38`` at each corner (schematic, branch drift, 240 runs, mean and sigma
   from ``benches/sample_spread.py``), next row to 1 ms:

   ========  ============  ================  ================  =================
   Corner    VRST drop     Drift mean        Drift sigma       Reset level sigma
   ========  ============  ================  ================  =================
   typical   0.34 V        +1.445 mV         0.399 mV          6.56 mV
   typical   0.38 V        +4.405 mV         0.146 mV          6.55 mV
   slow      0.34 V        +3.704 mV         0.101 mV          6.29 mV
   slow      0.38 V        +5.187 mV         0.046 mV          5.56 mV
   fast      0.34 V        -4.696 mV         1.121 mV          6.62 mV
   fast      0.38 V        +2.352 mV         0.441 mV          6.63 mV
   ========  ============  ================  ================  =================

   The sigma is largest at fast and the low end of the window, where the reset PMOS's
   channel and its drain junction are nearest a balance. At fast and a 0.36 V drop it is
   0.718 mV, against 0.784 mV before the tolerances were tightened. The reset level's mean is 2.243 and
   2.209 V at fast, 1.910 and 1.876 V at typical and 1.580 and 1.548 V at slow.

Dark drift over a 33 ms frame
   The drift is the sum of two leakages that change with the PD level, so it does not grow
   linearly in time and a frame's figure cannot be scaled from 1 ms. ``make drift-frame``
   runs the same 240 samples with the late read at 33 ms and writes the table to
   ``build/drift_frame/spread.md``. The idle stretch steps by up to 10 us there. Sample 1 at
   fast, 105 C and 0.34 V gave -25.327 mV against -25.396 mV with 0.2 us steps, and sample
   2 -15.535 against -15.540 mV. One run takes 1.5 s and the target 3.1 minutes at
   ``JOBS=2``. Next row to 33 ms, 40 samples at 105 C (schematic, branch drift):

   ========  ============  ================  ================
   Corner    VRST drop     Drift mean        Drift sigma
   ========  ============  ================  ================
   typical   0.34 V        +9.71 mV          3.28 mV
   typical   0.38 V        +42.81 mV         3.27 mV
   slow      0.34 V        +41.57 mV         2.75 mV
   slow      0.38 V        +76.04 mV         2.63 mV
   fast      0.34 V        -18.93 mV         3.47 mV
   fast      0.38 V        +14.29 mV         3.49 mV
   ========  ============  ================  ================

   Over a frame the spread is about 3 mV at every corner on the column line, some 11 to
   14 mV rms at the output at gain 4, and the mean reaches +76 mV at slow and the low end
   of the window. ``make drift-frame JOBS=4`` on the sources of 2fd3aae, with the load's
   16u cascodes, gave the same table within 0.06 mV of every mean and 0.01 mV of every sigma
   (2 min 20 s). These come from the reset device alone. The photodiode's own dark current
   is not in the bench (see "Dark current of a real photodiode").

dark_drift out of reach
   The dark_drift row keeps its limit and now lists the nine attempts of "Storage capacitor
   only slowed the hot dark drift" and "Dark drift at 105 C at every corner" as
   out_of_reach. It is still measured, printed as unmet with its figure and pending.

VRST step between the two resets
   VRST is the reset drain of every pixel in a row. Whatever it does between the reset that
   starts a row's exposure and that row's own reset lands in the row's output, on every
   column at once, so it shows as row banding. The ``vrst_step`` bench reads five rows of
   one column with the sequencer that holds RST through reset (branch seq), so the first row
   needs no flush row. The rows are dark at gain 4, mid-scale at gain 1 (about
   0.54 V of output), dark at gain 4, mid-scale at gain 1 and dark at gain 4. VRST rises by
   20 mV at tick 15 of row 2 and falls back at its tick 72, with 20 ns edges, by a current
   into the harness's 100 ohm reset-drain impedance, so the harness is not changed. Row 4 is
   the reference of row 2 and row 1 of row 3. Each pair follows the same kind of row, since
   the first row after reset does not yet read as a later one (see "First row after reset").
   ``benches/vrst_gain.ctl`` prints vrst_gain_g4 and vrst_gain_g1, the output change over
   the VRST step that reached the pixel.

   The plan was a second transient without the steps after ``alterparam`` and ``reset``. A
   ``reset`` drops an ``alter`` of a PWL, and after a ``reset`` d_cosim starts with no
   ports ("mismatched XSPICE/co-simulator input counts: 4/0") and the sequencer never runs
   again, so the references share the stepped transient. The bench's run deck at fast with
   no step (scratch copy) read row 2 within 5 uV of row 4 and row 3 within 1 uV of row 1,
   while row 0 read 0.56 mV below row 4 with XFER held to tick 24 in the first row and
   1.56 mV above it before.

   ``signoff sim signoff/jelcol.toml vrst_step`` at each corner (extracted core, other
   blocks from their schematics, branch drift with seq's XFER hold merged, the same to the
   last digit before it):

   ===========================  ==============  ==============
   Corner                       vrst_gain_g4    vrst_gain_g1
   ===========================  ==============  ==============
   typical (tt, 3.3 V, 27 C)    3.678           0.936
   slow (ss, 3.0 V, -40 C)      3.671           0.924
   fast (ff, 3.6 V, 105 C)      3.641           0.941
   fast, step of -20 mV         3.659           0.941
   ===========================  ==============  ==============

   At gain 4 the dark row moves by 73 mV at the output for 20 mV of VRST. The column-line
   levels of the same runs show 0.905 to 0.916 of the step reaching the line on the dark
   row and 0.934 to 0.954 on the mid-scale row. The same bench at fast with the schematic
   core (``--schematic``, step of -20 mV) gives 4.061 and 0.983, because the schematic
   core's own gains are 4.41 and 1.03 there. The extracted core's are 3.97 and 1.00.

Reset bandwidth
   ``benches/reset_bandwidth.sp`` holds the pixel in reset (RSTB low, SEL and AE high, load
   and bias as in a row, 10 fF on PD) and takes the -3 dB frequency from VRST to PD in an AC
   run through ``benches/pole_bandwidth.ctl``. ``signoff sim signoff/jelcol.toml
   reset_bandwidth --at temp=-40,27,105`` at each corner (schematic, branch drift):

   ========  ==========  ==========  ==========
   Corner    -40 C       27 C        105 C
   ========  ==========  ==========  ==========
   typical   504 MHz     412 MHz     333 MHz
   slow      403 MHz     332 MHz     270 MHz
   fast      605 MHz     494 MHz     398 MHz
   ========  ==========  ==========  ==========

   The noise bandwidth of this single pole is pi/2 of these, 424 to 951 MHz.

VRST noise budget
   The row noise that VRST causes should stay under a tenth of the read noise. A row's
   output holds VRST at its own reset less VRST at the reset one frame before, so noise
   between the frame rate and the reset bandwidth enters twice, uncorrelated, and a ripple
   tone of amplitude A gives a row pattern of up to 2A. With k, the fraction of a VRST step
   that reaches the column line on the dark row, and the read noise referred to the column
   line, the VRST noise must stay under 0.1 x read noise / (sqrt(2) x k). At fast and 105 C
   (k = 0.916, read_noise_g4 441 uV, an estimate from .noise) that is 34 uV rms, and at
   typical (k = 0.915, about 400 uV) 31 uV rms, integrated from 30 Hz to the reset bandwidth and
   taken against VSSA. White noise over the widest noise bandwidth (951 MHz, fast, -40 C)
   must then be under 1.0 nV/sqrt(Hz). A ripple tone anywhere in that band must stay under
   about 30 uV amplitude, which gives the same row pattern in rms. Where VRST is made from
   VDDA and follows it, VDDA's noise and ripple reach VRST one to one and have the same
   limits. The column's own rejection of VDDA was not run here. The entry "VRST window"
   above holds for the DC level only. Ripple between the two resets is not rejected.

Load margin at the lowest in-range level
----------------------------------------

The load_margin rows now take the cascode's headroom (vds - vdsat of one unit, on the
column bench's load replica) with the line at the lowest level that an in-range pixel
reaches. We start from the full-scale gain-1 row's reset level, take off three sigma of
the reset level's spread over pixels, and take off the swing that brings the output to its
1.0 V full scale at that row's own gain (its out over its swing). That row's output sits
within 40 mV of full scale, so the ratio carries the column's offset as well as its slope
and gives the full-scale swing to about 1 mV. The gain row's two-level slope would leave
the offset out and is only run at each corner's own temperature. At the hot point the ratio
was 0.99904, where the gain row's worst figure (0.9881 at fast) would have given 11 mV less
margin.

The spread comes from the ``drift`` bench's col_reset_v over 40 mismatch samples
(schematic). On the sources of commit 79b072f sigma was 6.06 and 6.39 mV at slow with drops
of 0.34 and 0.38 V, 6.46 and 6.46 mV at typical, 6.54 and 6.52 mV at fast, and 5.45 mV at
slow, 105 C and 0.38 V. With the load of attempt 1 below (commit a5a94e6) the same runs
gave 5.97 and 6.10, 6.44 and 6.19, 6.79 and 6.48, and 5.63 mV. The column bench holds the
worst, 6.79 mV, as ``reset_sigma`` for every corner.

The same run prints floor_gap_mv, the gap from the higher reset read of the two eclipse rows
(the anti-eclipse floor) down from the lowest in-range reset level less the same three
sigma.

Margin counted from a nominal swing
   The rows took the headroom 1.0 V below the full-scale row's reset level. At ss, 3.0 V,
   105 C and 0.38 V that row's own swing was already 1.016 V, and the reset spread was
   not counted. With the new bottom (0.5568 V there) the design of commit 79b072f gave
   39.8 mV with reset_sigma at 6.54 mV, against the 59.8 mV it printed before, short of
   the 50 mV row (``signoff sim signoff/jelcol.toml column --corner slow --at temp=105 --at
   vrst_drop=0.38 --at vdd=3.0``, extracted core, other blocks from their schematics).

Replica's edge read on a kick of VBNCL
   That run put the cascode's edge at 0.554 V, where a DC sweep of the same bias block and
   load gave 0.516 V. A run that wrote the replica's waves showed why. When SEL turns on
   after a saturated row, the column line jumps from 0 to 1.47 V in about 10 ns and kicks
   VBNCL up by 106 mV through the cascodes' gate-drain capacitance. The line recovers in
   about 40 ns, but the replica's copy of VBNCL followed it, and the edge's crossing fell
   into the kick. The margin itself happened to be read 70 ns before it. Each bias copy of
   the replica now passes a 1 us low-pass, which shrinks such a kick to a couple of
   millivolts and follows the settled level that the column line has at each sample.

Load cascode short of 50 mV at 105 C
   The edge is near VBNCL less the cascode's threshold, so it comes down with VBNCL, at a
   cost in the sink's own margin. A wider cascode needs less gate drive, and so lowers the
   edge at the same sink margin. A DC deck of jelcol_bias with one cascode and one sink
   unit, swept over the line (not part of the project), compared sizes at ss, 3.0 V and
   105 C. At the sink margin of the old design (about 0.11 V) an 8u cascode lowered the
   edge by 10 mV and a 16u one by 20 mV. A 16u cascode with a 1u/3u diode gave 92 mV of
   headroom at the bottom but only 74 mV of sink margin at ss and -40 C.

   Attempt 1: load cascodes 16u/0.5u (4u/0.5u before) and the VBNCL diode 1u/3.25u
   (1u/4.5u before), still at 2.5 uA. ``column`` bench with reset_sigma at 6.79 mV,
   extracted core, other blocks from their schematics:

   ===========================  ==========  ==========  ==========
   Corner                       0.34 V      0.36 V      0.38 V
   ===========================  ==========  ==========  ==========
   slow (ss, 3.0 V, -40 C)      241.4 mV    not run     205.2 mV
   typical (tt, 3.3 V, 27 C)    516.9 mV    498.7 mV    480.6 mV
   fast (ff, 3.6 V, 105 C)      788.7 mV    not run     752.7 mV
   ss, 3.0 V, 105 C             111.7 mV    not run     74.9 mV
   tt, 3.3 V, 105 C             448.2 mV    430.2 mV    412.1 mV
   ===========================  ==========  ==========  ==========

   The figures at ss, 3.0 V, 105 C and 0.34 V and at tt, 3.3 V, 105 C come from the first
   runs of attempt 1, with reset_sigma still at 6.54 mV, which adds 0.75 mV. With the gain
   row's worst gain in place of the row's own, the hot point would keep about 64 mV.

   The edge is now 0.367 V at slow, 0.424 V at typical, 0.496 V at fast and 0.480 V at
   ss, 3.0 V and 105 C (0.516 V before). In the same runs the readout error was 2.417 and
   2.420 % at slow, 1.950 to 1.951 % at typical, 1.655 and 1.656 % at fast and 2.557 %
   at ss, 3.0 V, 105 C and 0.38 V (2.563 % before). The supply current at typical and
   0.36 V is 206.1 uA, as before, because the diode's current did not change. In the DC
   deck over ss, tt and ff at -40, 27 and 105 C, the sink keeps 89 to 116 mV of margin with
   the line at 1.5 V (110 to 136 mV before) and 73 to 101 mV at the hot point's bottom
   level of 0.557 V. A load unit sinks 5.12 to 5.33 uA (5.13 to 5.35 uA before) with an
   output resistance of 63 to 85 Mohm between 1.0 and 1.5 V (70 to 84 Mohm before).
   The ``gain`` bench at fast and slow gave 0.98814 and 0.99858 at gain 1 and 3.96482 and
   4.04664 at gain 4, and the ``noise`` bench at fast and 105 C gave 440.7 uV, all as
   before. The linearity, fpn, settling, stability and model benches were not run again.

Dark drift moved by the load's sizes
   After attempt 1 the ``drift`` bench at fast, 105 C and 0.34 V printed -5.637 mV against
   -4.870 mV before, though the pixel had not changed. PD's step at the reset PMOS's turn-off
   came out 2.9 mV larger, most of it within the 2 ns edge. The bench's own deck run with
   reltol 1e-6 instead of 1e-4 gave -4.558 mV for the old load and -4.554 mV for the new
   one, and 150.34 and 150.38 mV of reset step. So the move is the time step at that edge,
   which any change to the blocks on the column line can shift, and not the load. The
   dark_drift row is still judged at the bench's reltol of 1e-4.

Floor gap
   The anti-eclipse floor reads 1.375 V at ss, 3.0 V, 105 C and 0.38 V, and the lowest
   in-range reset level there is 1.577 V, so floor_gap_mv is 181.6 mV with the three sigma
   taken off. It is 241.8 mV at slow (-40 C) and 0.38 V, 611.2 mV at typical and 1004.4 mV
   at fast with the same drop, so the hot point is the closest. The floor_gap row prints it
   there and gates nothing.
