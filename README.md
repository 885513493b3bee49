# jelcol

jelcol is a column readout IP for an automotive camera sensor on IHP SG13G2. One slice
holds a 3T pixel column, a single-sampling-capacitor double sampler and a switched-capacitor
amplifier that drives the column output bus, with a phase sequencer in SystemVerilog. Its
headline is column FPN of 2 mV rms or less, output-referred, with no trim.

The sampling capacitor C_S sits between the column line and node A. A is clamped to VM while
the signal level is read and floats while the pixel is reset and read again, so it ends at
VM plus the column swing, free of the pixel offset. The amplifier then reads A and VM through
the same transfer switch and input array, which cancels the column offset. During amplifier
reset the feedback capacitor's output plate is held at VAMP while the OTA sits in unity gain,
so the OTA offset is stored on C_f and never reaches the output. Gain is 1 or 4, set by a pin,
from the column line to the output.

```
 VRST  RST   SEL                      VM                               AZ
  |     |     |                        |                           +---/ ---+
 [Mrst]-+     |          C_S           / CLAMP         C_in        |  OTA   |
  |PD  [Msf]-[Msel]-COL--||--A---------+---/ XFER---B--||--X-------+--|>----+--- OUT (bus 1 pF)
 (C_PD, Iph)          |                                          |         |
             [cascoded sink load]                                +--||--F--+-/ AMPF -- OUT
             [anti-eclipse floor]                                  C_f     +-/ AZF --- VAMP
 sequencer (SystemVerilog in d_cosim) -> kit buffers on VDDL -> hv level shifters -> phase lines
```

## Results

Figures from `.ci/run` on a fresh clone of commit 1ff5594 with `../shared` beside it and an
empty HOME, 2026-12-25, exit status 0 in 54 min 0 s on 8 cores, from that run's `spec/table.md`
and `values.csv`. `signoff/jelcol.toml` gave SIGNOFF OPEN with dark_drift, now out of reach,
the one open row, and the lock compared. `signoff/jelcol_core.toml` gave SIGNOFF PASS, and
290 tests passed. The column "Before" holds the CI run of 21fc1d0, the landing before
this one. "Extracted core" is the whole column with the drawn core (sampler, OTA and array)
from its extracted layout and every other block from its schematic; signoff prints such rows
as "on the schematic" because the other blocks are. Read noise is an estimate from .noise of
each on-phase plus kT/C of each sampled node. The datasheet, `doc/datasheet.rst`, gives the
same rows with min, typ and max, the power, the ranges and the timing an integrator needs.

Four changes move the figures. The signal level is now read on a flat line 5 ns ahead of the
clamp edge, with each row's light ending at tick 20, where it was read inside the clamp's
charge injection on a moving line. XFER now opens at tick 24 in every row, once the column
line has settled, where it opened at tick 4. The whole-column benches start with the first
row after power-up instead of a flush row, because the sequencer now holds RST from its
reset to tick 10 of that row. And the load margin is read at the lowest in-range signal
level, for which the load's cascodes are four times wider and its gate line a little lower.
The drift bench also checks its charge and truncation error more tightly, which moved its
hot figures by up to 0.42 mV.

| Row | Limit | Before | Now, worst | Where | Source | Status |
|---|---|---|---|---|---|---|
| function_typical, readout error | at most 3 % | 1.956 % | 1.921 % | typical | extracted core | met |
| function_corners, readout error | at most 3 % | 2.425 % | 2.380 % | slow, 3.0 V | extracted core | met |
| function_vrst_window, readout error at VRST drops of 0.34 and 0.38 V | at most 3 % | 2.427 % | 2.382 % | slow, 0.38 V | extracted core | met |
| fpn_dark_g4, 40 samples | at most 2 mV | 0.919 mV (3.4 us exposure) | 0.923 mV (1.0 us exposure) | fast | extracted core | met |
| read_noise_g4 | at most 500 uV | 440.8 uV | 440.7 uV | fast, 105 C | extracted core | met |
| gain_g1 | 0.97 to 1.03 | 0.9881 to 0.9986 | 0.9913 to 1.0010 | fast, slow | extracted core | met |
| gain_g4 | 3.88 to 4.12 | 3.9649 to 4.0466 | 3.9769 to 4.0579 | fast, slow | extracted core | met |
| inl_g1, 0.1 to 1.0 V | at most 1 % | 0.019 % | 0.025 % | typical | extracted core | met |
| settling_g4, 0.1 % into 1 pF | at most 200 ns | 178.1 ns | 178.1 ns | slow, 105 C | extracted core | met |
| core_settling_g4, core alone | at most 200 ns | 180.8 ns | 180.8 ns | slow, 105 C | extracted layout | met |
| phase_margin_g1, phase_margin_g4, phase_margin_reset | at least 60 deg | 86.4, 90.4, 70.3 deg | 86.4, 90.4, 70.3 deg | fast -40 C, fast -40 C, slow 105 C | schematic | met |
| supply_current at 3.3 V | at most 220 uA | 206.1 uA | 206.1 uA | typical | extracted core | met |
| load_margin, load cascode headroom at the lowest in-range level, VRST drops 0.34 and 0.38 V | at least 50 mV | 181.3 mV (nominal swing) | 206.6 mV | slow, 0.38 V | extracted core | met |
| load_margin_hot, the same at 3.0 V and 105 C | at least 50 mV | 59.8 mV (nominal swing) | 77.4 mV | slow, 105 C, 0.38 V | extracted core | met |
| model_gain_g1, model_gain_g4 | at most 0.5 % | 0.056 %, 0.033 % | 0.008 %, 0.045 % | typical, fast | model against extracted core | met |
| sequencer_bench, sequencer_reset | 0, 0 | 0, 0 | 0, 0 | | Icarus RTL | met |
| flow_setup_slack, flow_hold_slack, flow_violations | 0 ns, 0 ns, 0 | 38.96 ns, 0.156 ns, 0 | 38.95 ns, 0.1445 ns, 0 | slow and fast, 5 % derate | OpenROAD flow | met |
| flow_electrical_violations | 0 | 0 | 0 | slow and fast | OpenROAD flow | met |
| dark_drift, next row to 1 ms, -40 and 105 C, VRST drops 0.34 to 0.38 V | at most 1 mV | +5.176 mV and -4.870 mV | +5.167 mV and -4.599 mV | slow, 105 C, 0.38 V and fast, 105 C, 0.34 V | schematic | out of reach, pending |
| DRC, LVS of jelcol_core | 0, match | 0, match | 0, match | | layout | met |
| faults | caught | caught | caught | | | met |
| fpn stretch | at most 1 mV | 0.919 mV | 0.923 mV | fast | extracted core | met on the extracted core, missed on the schematic at fast (stretch) |
| read noise stretch | at most 350 uV | 440.8 uV | 440.7 uV | fast, 105 C | extracted core | missed (stretch) |
| pd_reset_noise | no limit | 417.6 to 558.6 uV | 417.8 to 558.6 uV | every corner | schematic | measured |
| core_area, core_width, core_height | no limit | 4210.8 um2 | 4210.8 um2, 45.19 um, 93.18 um | | layout | measured |

Rows of the project's own that print a figure and gate nothing:

| Row | Now | Where | Source |
|---|---|---|---|
| vrst_step_g4, vrst_step_g1, output change over a VRST step between the two resets | 3.641 to 3.677, 0.924 to 0.940 | every corner | extracted core |
| dark_drift_spread, sigma over 40 samples, next row to 1 ms, 105 C | 0.045 to 1.118 mV | every corner, drops 0.34 and 0.38 V | schematic |
| reset_level_spread, sigma of the reset level over 40 samples, 105 C | 5.57 to 6.63 mV | every corner | schematic |
| floor_gap, anti-eclipse floor below the lowest in-range reset level | 181.6 mV | slow, 3.0 V, 105 C, 0.38 V | extracted core |
| supply_current_corners, logic_supply_current | 203.4 to 208.3 uA, 0.075 to 0.257 uA | every corner, VDDA 3.0 and 3.6 V | extracted core |
| row_charge_vm, row_charge_vamp, row_charge_vrst, full-scale row | 21.2 to 44.8 fC, -249.5 to -211.6 fC, 14.96 to 14.98 fC | every corner | extracted core |
| the same, largest row | -255.3 to -21.6 fC, -322.6 to -257.9 fC, 5160 to 5172 fC | every corner | extracted core |
| ibias_pin_voltage, out_highest, out_lowest | 0.726 to 0.901 V, 3.015 to 3.624 V, 1.084 to 1.092 V | every corner | extracted core |

The four planted faults were caught in that run. clamp_one_tick_late failed sequencer_bench
(102 failed checks), transfer_on_clamp_phase failed model_gain_g4 (3130.2 % at slow),
array_unit_on_wrong_plate failed LVS of the core, and ota_tail_seven_units, seven tail units
drawn alike in the schematic and the layout, failed core_settling_g4 with 281.1 ns at slow
and 105 C on the extracted core.

The spec check's runs in that run took 318.0 CPU-minutes (the sum over the run folders of
each run's time): fpn 112.9 (120 runs), column 99.8 (14 runs), linearity 31.1 (3), noise 24.9
(12), drift 22.9 (258), vrst_step 10.3 (3), gain 9.9 (3), stability 4.1 (9), settling 2.0 (2),
and the core's own settling bench 1.6 (2). The host of that run was slower than that of the
first clean-clone run of this landing, of 2fd3aae, which gave every value of `values.csv` the
same but the two flow slacks (38.94 and 0.133 ns) in 18 min 24 s and 105.5 CPU-minutes (fpn
39.8, column 31.6). On the slower host one fpn run alone on one thread took 36.9 s, and eight
at once about 61 s each, where the first host's took about 20 s each under the same load. Two
more clean-clone runs, of 9f20b82 and 7c4c1ef, gave the values of 2fd3aae in 20 min 47 s
(125.5 CPU-minutes) and in 50 min 27 s (311.4 CPU-minutes, slower host). Since 7c4c1ef the
sequencer gates its first-row RST hold and AE pulse with one flag instead of two, with the
same phases at every tick, which moved only the routed slacks. The review's run of 79b072f
took 209 CPU-minutes on the first host, with fpn at 117. The fpn bench now reads the first
row after power-up and runs 4.8 us instead of 8.9 us, with the same 40 samples and seeds at
every corner.

### What is not built

The column is simulated whole with the core drawn and extracted, but the slice is not drawn:
the level shifter, the load and the bias have no layout, and there is no slice layout and no
LEF. The standby mode and the dual-gain readout are not built. The capacitor array of the
drawn core is not yet common-centroid for C_S by unit count, and its gain-4 feedback unit is
trimmed for the wiring of one extraction. The FPN row holds for the first dark row after
power-up, whose exposure runs 1.0 us from the release of RST; at longer exposures the reset
device's dark drift adds the spread given below. The parts not built stand open in
`signoff/pending`.

### VRST noise

VRST is a DC window of VDDA - 0.36 V within 20 mV for the dark level and the load's
headroom. Any change of VRST between the reset that starts a row's exposure and the row's own
reset reads as signal on every column of the row. The `vrst_step` bench gives 3.64 to 3.68
times a VRST step at the output at gain 4 and 0.92 to 0.94 times at gain 1 (extracted core,
every corner). To keep that row noise under a tenth of the read noise, VRST noise must stay
below about 30 uV rms against VSSA, from the frame rate to the reset bandwidth (270 to
605 MHz over the corners and temperature ends, `reset_bandwidth` bench), which is about
1 nV/sqrt(Hz) if white; a ripple tone must stay under about 30 uV. Where VRST is made from
VDDA, VDDA must meet the same limits. Filtering VRST at the array, for example 100 ohm into
1 nF, relaxes the white-noise limit to about 20 nV/sqrt(Hz).

### Dark-signal spread

The reset PMOS's two leakages make the hot dark level drift with exposure, and their balance
spreads over pixels with its threshold. Over 40 samples at 105 C (`drift` bench, schematic)
the sigma of the drift from the next row to 1 ms is 0.045 to 1.118 mV on the column line,
0.18 to 4.47 mV at the output at gain 4. `make drift-frame` runs the same samples to a 33 ms
frame: 2.6 to 3.5 mV on the column line (10 to 14 mV at gain 4), with means from -18.9 to
+76.1 mV (`make drift-frame` on the sources of 2fd3aae, schematic). At fast and the low end of the VRST window the 1 ms spread alone
is 4.5 mV rms at the output at gain 4, more than the 2 mV FPN headline, which therefore
holds only for short exposures when hot. The datasheet gives both spreads at both gains beside
the photodiode dark current it assumes.

| Review finding | State |
|---|---|
| N1, VRST noise read as signal | fixed: DC window stated, `vrst_step` bench and rows, VRST noise budget in the datasheet |
| N2, dark-signal spread | fixed: dark_drift_spread and reset_level_spread rows at every corner, `make drift-frame` for 33 ms, dark_drift out of reach with its nine attempts |
| N3, load margin at a nominal swing | fixed: margin at the lowest in-range level; load cascodes 16u/0.5u, VBNCL diode 1u/3.25u |
| N4, signal read inside the clamp's glitch | fixed: flat line, read 5 ns ahead of the clamp edge |
| N5, minor | fixed: both fault patches apply without fuzz, synchroniser note, OTA mirror label |
| N6, what is not built | fixed: stated here and in the datasheet |
| N7, datasheet and licence | fixed: parameter table, power, ranges, electrons, timing, array, Apache License 2.0 |
| N8, CPU of the spec check | fixed in its cause: RST held to the first row, flush rows dropped, 105.5 CPU-minutes on the host of 2fd3aae; 318.0 on the slower host of the last run, open as ci_time |
| V1, stale levels and floor separation | fixed: floor_gap row, datasheet levels from the runs |
| V2, first row read white | fixed: RST held from reset to tick 10 of the first row, AE around that release, XFER at tick 24 |
| V3, larger unit in the reset loop | open with the redrawn core, listed in signoff/pending |
| V4, drift at a frame | fixed: `make drift-frame` |
| V5, vrst_step cost | fixed: five short rows on one run at each corner, 4.0 CPU-minutes |
| L3 to L7, L10 stability part, minor layout items | open with the redrawn core, listed in signoff/pending |

![Column line and output of the eight rows of the column bench at typical, extracted core,
from the CI run of 1ff5594](doc/column_typical.png)

jelcol is licensed under the Apache License 2.0 (`LICENSE`).

## Blocks

| Cell | View | Contents |
|---|---|---|
| jelcol_pixel | xschem | PMOS hard reset to VRST, source follower, row select |
| jelcol_load | xschem | cascoded 10 uA sink (16u/0.5u cascodes) on its own cascode bias VBNCL, and the anti-eclipse floor switched by AE |
| jelcol_sampler | xschem | C_S (22 units and a whole trim unit), clamp and transfer transmission gates |
| jelcol_ota | xschem | PMOS-input folded cascode, 80 uA tail and 80 uA sinks |
| jelcol_array | xschem | C_in (5 units), C_f (1 or 4 units), reset, plate and gain switches |
| jelcol_ls | xschem | cross-coupled level shifter from VDDL to VDDA with complementary outputs |
| jelcol_bias | xschem | mirrors from IBIAS (5 uA) to VBN, VBNC, VBNCL, VBP, VBPC and VAE |
| jelcol_core | SPICE, Magic | sampler, OTA and array, drawn by `layout/jelcol_core.tcl` |
| jelcol_column | SPICE | pixel, load, core, bias and nine level shifters |
| jelcol_seq | SystemVerilog | phase sequencer, synthesised to sg13g2_stdcell |

The leaves are drawn xschem schematics. Devices are placed as the circuit works, with the
supplies on top and bottom and the signal running left to right, and are joined by wires.
Labels mark the ports, plus a few supply, bias and wire-load connections that a wire could
only reach by crossing the drawing. The reason for each size is written beside the device. Repeated units are instance arrays, such as `MT[15:0]` for the 16 tail
units of the OTA, so every unit draws its own mismatch. The column and core levels are
hand-written SPICE. The leaves outside the core carry estimated wire loads as instances of
`jelcol_wire`. The core's leaves carry none, because its wiring comes from the extracted
layout.

The core is drawn by one Magic script with the kit's device generators. C_S, C_in and C_f
share one array of 5.2 um cap_cmim units, five columns by thirteen rows with a ring of
dummies, placed over the OTA and switches. The array is not yet common-centroid for C_S by
unit count: the whole trim unit of C_S sits at one side, the ring has gaps, and the gain-4
unit of C_f is trimmed to 4.97 um for about 4.4 fF of wiring that acts as gain-4 feedback (X
to OUT, F2 to F, F2 to OUT and X to F in the extracted netlist). The gains are right at this
extraction by that trim. The redrawn array is listed open in `signoff/pending`. The input
pair is drawn in ABBA cells on both sides of the X contact, and the tail, sink and cascode
units as unit fingers. TopMetal1 shields on VSSA run between the X strip and the A strips,
because A moves with the island at the re-clamp and its coupling onto X acted as extra C_in.
The strip is 45.19 um wide, which is the column pitch it fits, and 93.18 um tall, 4210.8 um2
(core_width, core_height and core_area of the CI run). `scripts/layout_rules.py` measures
the latch-up tie rule LU.b and the wide-metal spacing rules on the GDS, which the kit's deck
does not check.

![Drawn core, Magic script rendered with KLayout](doc/jelcol_core_layout.png)

The sequencer runs inside the ngspice column through d_cosim with Icarus, as one input
vector and one output vector. The image in d_cosim is the Yosys netlist synthesised to
sg13g2_stdcell with the kit's cell models, and each output reaches its level shifter
through an XSPICE bridge and a kit sg13g2_buf_1 on VDDL.

| Port | Dir | Function |
|---|---|---|
| PD | in | photodiode node, for the bench's photodiode model |
| COL | inout | column line |
| OUT | out | column output bus |
| VM | in | clamp level, 1.0 V |
| VAMP | in | amplifier reference, 1.1 V |
| VRST | in | pixel reset drain, VDDA - 0.36 V within 20 mV (a DC window; its noise has its own budget, see Results) |
| IBIAS | in | bias current, 5 uA into the block |
| SEL RST CLAMP XFER AE AZ AZF AMPF G4 | in | phases from the sequencer, VDDL levels |
| VDDL | supply | 1.08 to 1.32 V |
| VDDA | supply | 3.0 to 3.6 V |
| VSSA | supply | ground |

## Running it

The project needs ngspice 45 with d_cosim, xschem, Icarus Verilog, Yosys with read_slang,
Magic, Netgen, OpenROAD with the OpenROAD-flow-scripts under `$FLOW_HOME`, KLayout, Python 3 with the packages of `tests/requirements.txt` (pytest, matplotlib
and the klayout module), the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the project's
sign-off tool. Only a `SIGNOFF PASS` from `signoff run` is signed off; an open run lists
what is still pending in `signoff/pending`.

    make typ     # builds everything and runs the whole column at the typical corner
    make test    # builds everything and runs the project's own tests

`make corners` runs `signoff run` over every row and corner as CI does, and `make fpn` runs
the 40-sample dark FPN at typical. `make layout` writes the core's GDS into build/layout and
runs the project's rule script on it, `make lvs` runs DRC and LVS of the core, and `make pex`
writes its extracted netlist into build/extracted. `make flow` places and routes the sequencer
with the kit's stock OpenROAD flow into build/flow and times it at the slow and fast logic
corners. `make model` runs the model bench at every corner, the 40-sample FPN at typical, and
then the records too long for CI on the model (64-level linearity at both gains and a
256-column FPN image), and `make datasheet` draws the datasheet's plots from those runs and
a settling run at slow and 105 C. `make drift-frame` runs the drift bench's 40 mismatch
samples at 105 C, every corner and both ends of the VRST window, with the late read at a
33 ms frame, and writes their mean and sigma to `build/drift_frame/spread.md`.

`.ci/run` installs the test packages at their pinned versions and any missing system package
first. It then builds from source, runs `signoff run` on each configuration in `signoff/`,
prints `signoff/pending` and runs `make test`.

## Benches

| Bench | Circuit | Figures |
|---|---|---|
| column | whole column from zero supplies, eight rows: dark g4, full g1, saturated g1, eclipse g1, eclipse g4, saturated g4, dark g4, mid g4, and a replica of the load swept down the column range | readout_error_pct, idd_ua, iddl_ua, load_margin_mv, floor_gap_mv, q_vm_fc, q_vamp_fc, q_vrst_fc, ibias_v, out_max_v, out_min_v |
| gain | whole column, two levels in each gain | gain_g1, gain_g4 |
| linearity | whole column, levels beyond both ends of 0.1 to 1.0 V at gain 1, fitted inside that span | inl_g1_pct |
| fpn | whole column, the first row after power-up, dark at gain 4 (1.0 us exposure from the release of RST), one mismatch sample a run | dark_out_mv |
| noise | whole column with static phases, .noise of each on-phase and kT/C of each sampled node | read_noise_g4_uv, pd_reset_noise_uv |
| settling | core and bias, full-scale step at gain 4 into 1 pF | settle_g4_ns |
| stability | OTA with its feedback network, loop broken at X, in amplify at gain 1 and 4 and in reset at both gains | pm_g1_deg, pm_g4_deg, pm_reset_deg |
| drift | pixel, load and bias, dark, read one row after reset and at 1 ms, at -40 and 105 C and three VRST drops, and 40 mismatch samples at 105 C at both ends of the VRST window | dark_drift_mv, dark_drift_signed_mv, col_reset_v |
| vrst_step | whole column, five rows with VRST stepped by +20 mV between the two resets of a dark gain-4 row and by -20 mV for a mid-scale gain-1 row, against like rows of the same run | vrst_gain_g4, vrst_gain_g1 |
| sequencer | Icarus: self-checking testbench and reset test | failures, unknown_outputs |
| model | command: block runs of the extracted core at the corner, the real-number model in Icarus, and the whole column at the same swings | gain_error_g1_pct, gain_error_g4_pct |
| flow | command: the kit's OpenROAD flow on jelcol_seq, OpenSTA at slow and fast with 5 % derate, the routed netlist through the sequencer testbench | setup_slack_ns, hold_slack_ns, route_violations, electrical_violations |
| core_settling | drawn core alone (signoff/jelcol_core.toml), bias from bench devices | settle_g4_ns |
| ls, pixel_load, charge_share | block benches, run by hand | level shifter delays, column levels, k |
| first_row | whole column, three dark rows at gain 4 from power-up, run by hand | dark_out_mv of each row |
| reset_bandwidth | pixel in reset, AC from VRST to PD, run by hand | reset_bw_mhz |

The bench photodiode is a 10 fF capacitance and a photocurrent that fades over the last
50 mV above ground. Rows start every 81 ticks, an 80-tick cycle and one idle tick. Each
row's light runs from tick 70 of the row before, once SEL is off, to tick 20, so every row
is exposed as a separate pixel would be and the column line is flat when the clamp opens at
tick 30. The first row after power-up is exposed from the release of RST at its tick 10.
The signal level is read 5 ns before the clamp line crosses half supply, ahead of the
clamp's charge injection, and the reset level where AZ opens. The over-range rows keep
their light through their own reset read. An over-range row counts only its shortfall
below the 1.0 V output full scale. Read noise is an estimate from .noise of each on-phase
plus kT/C of each sampled capacitance, since ngspice has no periodic noise analysis.

The corners of the specification were also crossed once, outside CI, with each block's
shortest bench (slow and cold at VDDA 3.6 V, fast and hot at 3.0 V, both with VDDL at
1.08 V and the passives at the opposite corner). The table is in doc/design_notes.rst.

## Documents

`doc/datasheet.rst` is the datasheet for a designer who integrates the column.
`doc/design_review.rst` holds the review of the plan and the test or run that covers each
finding. `doc/design_notes.rst` keeps each design failure met, with its cause and fix.
`doc/attempts/` holds the record of each attempt at the dark_drift row, which
`signoff/jelcol.toml` names as out of reach. `LICENSE` is the Apache License 2.0 under which
the IP is given.
