* jelcol core output in four rows: dark and full scale at gain 1, then at gain 4
.include $ROOT/model/blocks/core_supplies.inc

* The phases follow the sequencer's ticks (50 ns) and repeat every 72 ticks. The column line
* holds the signal level until tick 32 and the reset level after it.
.param tick=50n edge=2n col_reset={vdd-1.35}
.param period={72*tick}
.func at(row, k) {row*period + k*tick}

vcol col_src 0 pwl(0 {col_reset}
+ {at(0,0)} {col_reset} {at(0,0)+edge} {col_reset-0.0} {at(0,32)} {col_reset-0.0} {at(0,32)+edge} {col_reset}
+ {at(1,0)} {col_reset} {at(1,0)+edge} {col_reset-1.0} {at(1,32)} {col_reset-1.0} {at(1,32)+edge} {col_reset}
+ {at(2,0)} {col_reset} {at(2,0)+edge} {col_reset-0.0} {at(2,32)} {col_reset-0.0} {at(2,32)+edge} {col_reset}
+ {at(3,0)} {col_reset} {at(3,0)+edge} {col_reset-0.25} {at(3,32)} {col_reset-0.25} {at(3,32)+edge} {col_reset})
rcol col_src col 10k
ccol col 0 2p

* one row of phases, repeated
vclamp clamp_src 0 pwl(0 {vdd} {30*tick} {vdd} {30*tick+edge} 0 {56*tick} 0 {56*tick+edge} {vdd} {period} {vdd}) r=0
vclampb clampb_src 0 pwl(0 0 {30*tick} 0 {30*tick+edge} {vdd} {56*tick} {vdd} {56*tick+edge} 0 {period} 0) r=0
vxfer xfer_src 0 pwl(0 {vdd} {24*tick} {vdd} {24*tick+edge} 0 {48*tick} 0 {48*tick+edge} {vdd} {period} {vdd}) r=0
vxferb xferb_src 0 pwl(0 0 {24*tick} 0 {24*tick+edge} {vdd} {48*tick} {vdd} {48*tick+edge} 0 {period} 0) r=0
vaz az_src 0 pwl(0 {vdd} {52*tick} {vdd} {52*tick+edge} 0 {69*tick} 0 {69*tick+edge} {vdd} {period} {vdd}) r=0
vazf azf_src 0 pwl(0 {vdd} {53*tick} {vdd} {53*tick+edge} 0 {69*tick} 0 {69*tick+edge} {vdd} {period} {vdd}) r=0
vazfb azfb_src 0 pwl(0 0 {53*tick} 0 {53*tick+edge} {vdd} {69*tick} {vdd} {69*tick+edge} 0 {period} 0) r=0
vampf ampf_src 0 pwl(0 0 {54*tick} 0 {54*tick+edge} {vdd} {68*tick} {vdd} {68*tick+edge} 0 {period} 0) r=0
vampfb ampfb_src 0 pwl(0 {vdd} {54*tick} {vdd} {54*tick+edge} 0 {68*tick} 0 {68*tick+edge} {vdd} {period} {vdd}) r=0
vg4 g4_src 0 pwl(0 0 {at(2,0)-tick} 0 {at(2,0)-tick+edge} {vdd})
vg4b g4b_src 0 pwl(0 {vdd} {at(2,0)-tick} {vdd} {at(2,0)-tick+edge} 0)
rclamp clamp_src clamp 2k
rclampb clampb_src clampb 2k
rxfer xfer_src xfer 2k
rxferb xferb_src xferb 2k
raz az_src az 2k
razf azf_src azf 2k
razfb azfb_src azfb 2k
rampf ampf_src ampf 2k
rampfb ampfb_src ampfb 2k
rg4 g4_src g4 2k
rg4b g4b_src g4b 2k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) v(clamp) v(vamp)
tran 0.2n 14.4u 0 0.5n
wrdata steps.dat v(out) v(clamp) v(vamp)
echo "steps_rows = 4"
.endc
.end
