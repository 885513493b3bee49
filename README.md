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
 VDDA  RSTB  SEL                      VM                               AZ
  |     |     |                        |                           +---/ ---+
 [Mrst]-+     |          C_S           / CLAMP         C_in        |  OTA   |
  |PD  [Msf]-[Msel]-COL--||--A---------+---/ XFER---B--||--X-------+--|>----+--- OUT (bus 1 pF)
 (C_PD, Iph)          |                                          |         |
             [cascoded sink load]                                +--||--F--+-/ AMPF -- OUT
             [anti-eclipse floor]                                  C_f     +-/ AZF --- VAMP
 sequencer (SystemVerilog in d_cosim) -> kit buffers on VDDL -> hv level shifters -> phase lines
```

## Results

Figures from `.ci/run` on a clean clone of commit af40ac6, 2026-12-24, `signoff run
signoff/jelcol.toml`. Every figure is from the schematic netlists, none from an extracted
layout, and the verdict is SIGNOFF OPEN, with the open items in `signoff/pending`. The worst
figures are from that run's `spec/table.md` and the typical ones from its `spec/values.csv`.
The typical settling figure is from `signoff sim signoff/jelcol.toml settling --corner typical
--at temp=27` on the same commit, since the row itself is set at the slow corner. Read noise
is an estimate from .noise of each on-phase plus kT/C of each sampled node.

| Row | Limit | Typical | Worst | Where | Status |
|---|---|---|---|---|---|
| function_typical, readout error | at most 3 % | 1.629 % | 1.629 % | typical | met |
| function_corners, readout error | at most 3 % | 1.629 % | 1.968 % | fast, vdd 3.6 | met |
| fpn_dark_g4, dark FPN, 40 samples | at most 2 mV | 0.385 mV | 1.214 mV | fast | met |
| read_noise_g4, input-referred | at most 500 uV | 376.9 uV | 447.9 uV | fast, 105 C | met |
| gain_g1 | 0.97 to 1.03 | 0.9933 | 0.9904 | fast | met |
| gain_g4 | 3.88 to 4.12 | 3.963 | 3.947 | fast | met |
| inl_g1, 0.1 to 1.0 V | at most 1 % | 0.082 % | 0.089 % | fast | met |
| settling_g4, 0.1 % into 1 pF | at most 200 ns | 152.0 ns | 184.1 ns | slow, 105 C | met |
| phase_margin_g1 | at least 60 deg | 86.9 deg | 86.3 deg | fast, -40 C | met |
| supply_current at 3.3 V | at most 220 uA | 172.2 uA | 172.2 uA | typical | met |
| sequencer_bench, failed checks | at most 0 | 0 | 0 | Icarus | met |
| sequencer_reset, unknown outputs | at most 0 | 0 | 0 | Icarus | met |
| model_gain_g1, model_gain_g4 | at most 0.5 % | | | | not built: pending |
| flow_setup_slack, flow_hold_slack, flow_violations | at least 0 ns, at least 0 ns, 0 | | | | not built: pending |
| fpn stretch | at most 1 mV | 0.385 mV | 1.214 mV | fast | missed (stretch) |
| read noise stretch | at most 350 uV | 376.9 uV | 447.9 uV | fast, 105 C | missed (stretch) |
| pd_reset_noise | no limit | 222.1 uV | 265.5 uV | fast | measured |
| core_area | no limit | | | | not drawn |

![Column line and output of the nine rows of the column bench at typical, schematic](doc/column_typical.png)

The plot is `scripts/plot_column.py` run on the column bench's waveforms from the same CI
run (typical corner, schematic).

## Blocks

| Cell | View | Contents |
|---|---|---|
| jelcol_pixel | xschem | PMOS hard reset, source follower, row select, 38 fF storage capacitor on PD |
| jelcol_load | xschem | cascoded 10 uA sink and the anti-eclipse floor switched by AE |
| jelcol_sampler | xschem | C_S (22 units and a trim unit), clamp and transfer transmission gates |
| jelcol_ota | xschem | PMOS-input folded cascode, 65 uA tail and 65 uA sinks |
| jelcol_array | xschem | C_in (5 units), C_f (1 or 4 units), reset, plate and gain switches |
| jelcol_ls | xschem | cross-coupled level shifter from VDDL to VDDA with complementary outputs |
| jelcol_bias | xschem | mirrors from IBIAS (5 uA) to VBN, VBNC, VBP, VBPC and VAE |
| jelcol_core | SPICE | sampler, OTA and array, the part to be drawn |
| jelcol_column | SPICE | pixel, load, core, bias and nine level shifters |
| jelcol_seq | SystemVerilog | phase sequencer, synthesised to sg13g2_stdcell |

The leaves are drawn xschem schematics. Devices are placed as the circuit works, with the
supplies on top and bottom and the signal running left to right, and are joined by wires.
Labels mark the ports, plus a few supply, bias and wire-load connections that a wire could
only reach by crossing the drawing. The reason for each size is written beside the device. Repeated units are instance arrays, such as `MT[12:0]` for the 13 tail
units of the OTA, so every unit draws its own mismatch. The column and core levels are
hand-written SPICE. Every leaf carries estimated wire loads as instances of `jelcol_wire`,
which go away when the block's layout is drawn and extracted.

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
| IBIAS | in | bias current, 5 uA into the block |
| SEL RST CLAMP XFER AE AZ AZF AMPF G4 | in | phases from the sequencer, VDDL levels |
| VDDL | supply | 1.08 to 1.32 V |
| VDDA | supply | 3.0 to 3.6 V |
| VSSA | supply | ground |

## Running it

The project needs ngspice 45 with d_cosim, xschem, Icarus Verilog, Yosys with read_slang,
Python 3 with pytest, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the project's
sign-off tool. Only a `SIGNOFF PASS` from `signoff run` is signed off; an open run lists
what is still pending in `signoff/pending`.

    make typ     # builds everything and runs the whole column at the typical corner
    make test    # builds everything and runs the project's own tests

`make corners` runs `signoff run` over every row and corner as CI does, and `make fpn` runs
the 40-sample dark FPN at typical. `.ci/run` builds from source, runs `signoff run` on each
configuration in `signoff/`, prints `signoff/pending` and runs `make test`.

## Benches

| Bench | Circuit | Figures |
|---|---|---|
| column | whole column from zero supplies, nine rows: flush, dark g4, full g1, saturated g1, eclipse g1, eclipse g4, saturated g4, dark g4, mid g4 | readout_error_pct, idd_ua |
| gain | whole column, two levels in each gain | gain_g1, gain_g4 |
| linearity | whole column, ten levels from 0.1 to 1.0 V at gain 1 | inl_g1_pct |
| fpn | whole column, flush then dark at gain 4, one mismatch sample a run | dark_out_mv |
| noise | whole column with static phases, .noise of each on-phase and kT/C of each sampled node | read_noise_g4_uv, pd_reset_noise_uv |
| settling | core and bias, full-scale step at gain 4 into 1 pF | settle_g4_ns |
| stability | OTA with the gain-1 feedback network, loop broken at X | pm_g1_deg |
| sequencer | Icarus: self-checking testbench and reset test | failures, unknown_outputs |
| ls, pixel_load, charge_share | block benches, run by hand | level shifter delays, column levels, k |

The bench photodiode is a 10 fF capacitance and a photocurrent that fades over the last
50 mV above ground. Each row's light runs from tick 52 of the row before to tick 32, so
every row is exposed as a separate pixel would be, and the over-range rows keep their light
through their own reset read. An over-range row counts only its shortfall below the 1.0 V
output full scale. Read noise is an estimate from .noise of each on-phase plus kT/C of each
sampled capacitance, since ngspice has no periodic noise analysis.

## Documents

`doc/design_review.rst` holds the review of the plan and the test or run that covers each
finding. `doc/design_notes.rst` keeps each design failure met, with its cause and fix.
