* jelcol island rise for five column swings, X held by the OTA in amplifier reset
.include $ROOT/model/blocks/core_supplies.inc

* Each row clamps A to VM at the signal level col_reset - swing, opens the clamp and moves
* the column line to the reset level, with XFER closed throughout, so the island of A and B
* shares its charge as it does once XFER closes in a row. The island read at the end of the
* row, less that of the zero-swing row, is the rise that the model's share table holds.
.param col_reset={vdd-1.35} row=1u edge=2n
vcol col_src 0 pwl(0 {col_reset}
+ {0*row+50n} {col_reset} {0*row+50n+edge} {col_reset-0.0}
+ {0*row+500n} {col_reset-0.0} {0*row+500n+edge} {col_reset}
+ {1*row+50n} {col_reset} {1*row+50n+edge} {col_reset-0.25}
+ {1*row+500n} {col_reset-0.25} {1*row+500n+edge} {col_reset}
+ {2*row+50n} {col_reset} {2*row+50n+edge} {col_reset-0.5}
+ {2*row+500n} {col_reset-0.5} {2*row+500n+edge} {col_reset}
+ {3*row+50n} {col_reset} {3*row+50n+edge} {col_reset-0.75}
+ {3*row+500n} {col_reset-0.75} {3*row+500n+edge} {col_reset}
+ {4*row+50n} {col_reset} {4*row+50n+edge} {col_reset-1.0}
+ {4*row+500n} {col_reset-1.0} {4*row+500n+edge} {col_reset})
rcol col_src col 10k
ccol col 0 2p

* clamp closed from the row start to 400 ns, everything else static
vclamp clamp_src 0 pwl(0 {vdd}
+ {0*row+400n} {vdd} {0*row+400n+edge} 0 {1*row} 0 {1*row+edge} {vdd}
+ {1*row+400n} {vdd} {1*row+400n+edge} 0 {2*row} 0 {2*row+edge} {vdd}
+ {2*row+400n} {vdd} {2*row+400n+edge} 0 {3*row} 0 {3*row+edge} {vdd}
+ {3*row+400n} {vdd} {3*row+400n+edge} 0 {4*row} 0 {4*row+edge} {vdd}
+ {4*row+400n} {vdd} {4*row+400n+edge} 0)
vclampb clampb_src 0 pwl(0 0
+ {0*row+400n} 0 {0*row+400n+edge} {vdd} {1*row} {vdd} {1*row+edge} 0
+ {1*row+400n} 0 {1*row+400n+edge} {vdd} {2*row} {vdd} {2*row+edge} 0
+ {2*row+400n} 0 {2*row+400n+edge} {vdd} {3*row} {vdd} {3*row+edge} 0
+ {3*row+400n} 0 {3*row+400n+edge} {vdd} {4*row} {vdd} {4*row+edge} 0
+ {4*row+400n} 0 {4*row+400n+edge} {vdd})
rclamp clamp_src clamp 2k
rclampb clampb_src clampb 2k
vhigh high 0 {vdd}
rxfer high xfer 2k
rxferb 0 xferb 2k
raz high az 2k
razf high azf 2k
razfb 0 azfb 2k
rampf 0 ampf 2k
rampfb high ampfb 2k
rg4 high g4 2k
rg4b 0 g4b 2k

.control
set num_threads=1
save v(xcore.b) v(col)
tran 1n 5u
let row = 0
while row < 5
  let t_read = row*1u + 950n
  let island = -1
  meas tran island find v(xcore.b) at=$&t_read
  if row = 0
    let island_zero = island
  end
  let rise = island - island_zero
  echo "share_$&row = $&rise"
  echo "island_$&row = $&island"
  let row = row + 1
end
.endc
.end
