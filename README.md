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
 VRST  RSTB  SEL                      VM                               AZ
  |     |     |                        |                           +---/ ---+
 [Mrst]-+     |          C_S           / CLAMP         C_in        |  OTA   |
  |PD  [Msf]-[Msel]-COL--||--A---------+---/ XFER---B--||--X-------+--|>----+--- OUT (bus 1 pF)
 (C_PD, Iph)          |                                          |         |
             [cascoded sink load]                                +--||--F--+-/ AMPF -- OUT
             [anti-eclipse floor]                                  C_f     +-/ AZF --- VAMP
 sequencer (SystemVerilog in d_cosim) -> kit buffers on VDDL -> hv level shifters -> phase lines
```

## Results

Figures from `.ci/run` on a fresh clone of commit 21fc1d0 with `../shared` beside it and an
empty HOME, 2026-12-25, exit status 0 in 33 min 18 s on 8 cores (over the 30-minute aim, see
below), from that run's `spec/table.md` and `values.csv`. `signoff/jelcol.toml` gave SIGNOFF
OPEN with dark_drift the one open row and the lock compared, `signoff/jelcol_core.toml`
SIGNOFF PASS, and 227 tests passed. The column "Before" holds the same run of commit 0a416cc.
"Extracted core" means the whole column with the drawn core (sampler, OTA and array) from
its extracted layout and every other block from its schematic. signoff prints such rows as
"on the schematic" because the other blocks are. Read noise is an estimate from .noise of
each on-phase plus kT/C of each sampled node. The datasheet, `doc/datasheet.rst`, has the
same table with the model's parameters and the long model records.

| Row | Limit | Before | Worst | Where | Source | Status |
|---|---|---|---|---|---|---|
| function_typical, readout error | at most 3 % | 1.955 % | 1.956 % | typical | extracted core | met |
| function_corners, readout error | at most 3 % | 2.423 % | 2.425 % | slow, 3.0 V | extracted core | met |
| function_vrst_window, readout error at VRST drops of 0.34 and 0.38 V | at most 3 % | | 2.427 % | slow, 0.38 V | extracted core | met |
| fpn_dark_g4, 40 samples, 3.4 us exposure | at most 2 mV | 0.937 mV | 0.919 mV | fast | extracted core | met |
| read_noise_g4 | at most 500 uV | 441.2 uV | 440.8 uV | fast, 105 C | extracted core | met |
| gain_g1 | 0.97 to 1.03 | 0.9881 to 0.9986 | 0.9881 to 0.9986 | fast, slow | extracted core | met |
| gain_g4 | 3.88 to 4.12 | 3.9648 to 4.0466 | 3.9649 to 4.0466 | fast, slow | extracted core | met |
| inl_g1, 0.1 to 1.0 V | at most 1 % | 0.042 % | 0.019 % | slow | extracted core | met |
| settling_g4, 0.1 % into 1 pF | at most 200 ns | 178.2 ns | 178.1 ns | slow, 105 C | extracted core | met |
| core_settling_g4, core alone | at most 200 ns | 180.8 ns | 180.8 ns | slow, 105 C | extracted layout | met |
| phase_margin_g1 | at least 60 deg | 86.4 deg | 86.4 deg | fast, -40 C | schematic | met |
| phase_margin_g4 | at least 60 deg | 90.4 deg | 90.4 deg | fast, -40 C | schematic | met |
| phase_margin_reset | at least 60 deg | 70.3 deg | 70.3 deg | slow, 105 C | schematic | met |
| supply_current at 3.3 V | at most 220 uA | 203.5 uA | 206.1 uA | typical | extracted core | met |
| load_margin, load cascode headroom at the bottom of a 1.0 V gain-1 swing, VRST drops 0.34 and 0.38 V | at least 50 mV | | 181.3 mV | slow, 0.38 V | extracted core | met |
| load_margin_hot, the same at 3.0 V and 105 C | at least 50 mV | | 59.8 mV | slow, 105 C, 0.38 V | extracted core | met |
| model_gain_g1, model_gain_g4 | at most 0.5 % | 0.055 %, 0.033 % | 0.056 %, 0.033 % | typical, fast | model against extracted core | met |
| sequencer_bench, sequencer_reset | 0, 0 | 0, 0 | 0, 0 | | Icarus RTL | met |
| flow_setup_slack, flow_hold_slack, flow_violations | 0 ns, 0 ns, 0 | 38.94 ns, 0.171 ns, 0 | 38.96 ns, 0.156 ns, 0 | slow and fast, 5 % derate | OpenROAD flow | met |
| flow_electrical_violations, slew, capacitance and fanout | 0 | | 0 | slow and fast | OpenROAD flow | met |
| dark_drift, next row to 1 ms, -40 and 105 C, VRST drops 0.34 to 0.38 V | at most 1 mV | 2.736 mV (fast, 105 C only) | +5.176 mV and -4.870 mV | slow, 105 C, 0.38 V and fast, 105 C, 0.34 V | schematic | missed, pending |
| DRC, LVS of jelcol_core | 0, match | 0, match | 0, match | | layout | met |
| faults | caught | caught | caught | | | met |
| fpn stretch | at most 1 mV | 0.937 mV | 0.919 mV | fast | extracted core | met (stretch) |
| read noise stretch | at most 350 uV | 441.2 uV | 440.8 uV | fast, 105 C | extracted core | missed (stretch) |
| pd_reset_noise | no limit | 421.6 to 558.4 uV | 417.6 to 558.6 uV | every corner | schematic | measured |
| core_area | no limit | 4210.8 um2 | 4210.8 um2 | | layout | measured |

The four planted faults were caught in that run. clamp_one_tick_late failed
sequencer_bench (77 failed checks), transfer_on_clamp_phase failed model_gain_g4 (3274.7 % at
slow), array_unit_on_wrong_plate failed LVS of the core, and ota_tail_seven_units, seven
tail units drawn alike in the schematic and the layout, failed core_settling_g4 with 281.1 ns
at slow and 105 C on the extracted core.

The dark drift stays within 0.01 mV at -40 C at every corner and VRST drop. At 105 C it is

| Corner | VRST drop 0.34 V | 0.36 V | 0.38 V |
|---|---|---|---|
| typical (tt, 3.3 V) | +1.332 mV | +3.214 mV | +4.247 mV |
| slow (ss, 3.0 V) | +3.682 mV | +4.497 mV | +5.176 mV |
| fast (ff, 3.6 V) | -4.870 mV | -0.806 mV | +2.302 mV |

Nine recorded attempts within the three-device pixel reached 2.96 mV at best
(doc/design_notes.rst, "Dark drift at 105 C at every corner"). A real photodiode's own dark
current at 105 C, estimated by hand as generation current from the Area-efficient CDS
scheme's table of sensor characteristics (25 C), would move the dark level by 4.8 to 12 mV
in 1 ms on 10 fF, pulling the other way.

VRST is a reference from the sensor, VDDA - 0.36 V within 20 mV, tolerance and ripple
against VDDA included. The column load's cascode now has its own gate line VBNCL, which
keeps its sink in saturation at the bottom of the swing when hot and adds 2.6 uA to the
column current. inl_g1 fell from 0.042 % at fast to 0.014 % there (0.019 % at slow is now
the worst) with the harness's shorter power-up, which moved the fifth level of the
linearity bench by 0.6 mV (doc/design_notes.rst, CI time over its aim).

| Review finding | State |
|---|---|
| L1, dark drift at one temperature | fixed: row at -40 and 105 C at every corner and three VRST drops, figures as printed, pending gives both signs; the row itself is still missed |
| L2, VRST with no window | fixed: window stated, drift and column benches at both ends |
| L8, planted fault that reached no simulation | fixed: ota_tail_seven_units, caught by core_settling_g4 |
| L9, load cascode margin | fixed: load_margin and load_margin_hot rows, 59.8 mV at worst |
| L10, flow part | fixed: flow_electrical_violations row at 0 |
| L10, stability part | open, listed in signoff/pending |
| Minor items outside the layout | fixed: harness comment, R5, this picture's run, long model records from the commit of this table, reset synchroniser |
| L3 to L7 and the minor layout items | open, listed in signoff/pending |

The run took 33 min 18 s against the 30 minutes that CI aims at: the spec check 28.6 min,
its planted faults 2.8 min (5.8 min before, now that the model bench runs three decks at a
time), then the core's configuration and the tests (44 s). The spec check starts runs in the
order of the locked rows. The fpn bench's 120 runs, about 10 % fewer Newton iterations each
than before with the same figures, fill the first 15 minutes beside the seven column runs of
the locked rows. The seven column runs of the VRST window start last, about 23 min in,
and end with the spec check. doc/design_notes.rst (CI time over its aim) has the profile
and each attempt, and the CI time stays open in signoff/pending.

![Column line and output of the nine rows of the column bench at typical, extracted core,
from the CI run of 21fc1d0](doc/column_typical.png)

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
unit of C_f is trimmed to 4.97 um for about 4.4 fF of wiring that acts as gain-4 feedback
(X to OUT, F2 to F, F2 to OUT and X to F in the extracted netlist). The gains are right at
this extraction by that trim. The redrawn array is listed open in `signoff/pending`. The input pair is drawn in ABBA cells on
both sides of the X contact, and the tail, sink and cascode units as unit fingers. TopMetal1
shields on VSSA run between the X strip and the A strips, because A moves with the island at
the re-clamp and its coupling onto X acted as extra C_in. The strip is @@CORE_SIZE@@. `scripts/layout_rules.py` measures the
latch-up tie rule LU.b and the wide-metal spacing rules on the GDS, which the kit's deck does
not check.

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
