* column harness: supplies from zero, bench clock, references, photodiode, loads
.include $ROOT/spice/jelcol_core.spice
.include $ROOT/spice/jelcol_column.spice
.include $ROOT/benches/sequencer.inc

* row timing
* ROW_START comes every 81 ticks, mid-way between clock edges, so each 80-tick row cycle is
* followed by one idle tick. tt(n, k) is tick k of row n.
.param tk=50n t0=1.2u trow=4.05u lat=0.125u
.func tt(n, k) {t0 + n*trow + lat + k*tk}
.param t_ramp=0.5u ibias=5u cpd=10f i_sat=5.4n vrst_drop=0.36

* light
* A row's light runs from tick 70 of the row before, once SEL is off, to tick 20, so each row
* is exposed on its own, as a different pixel of the column would be, and the column line has
* settled for ten ticks when the clamp opens at tick 30. Over-range rows keep their light
* through their own reset read, where the sag that the anti-eclipse floor catches happens.
* i_sat takes the photodiode through the full swing in 59 ticks, so i_row scales it to the
* 31 ticks of light a row gets.
.param i_row={i_sat*59/31}

* The sequencer holds RST from its reset to tick 10 of the first row, so the first row's
* exposure runs from there to tick 20. A lit first row takes i_first for those 10 ticks and
* reaches the same swing as a later row.
.param first_release=10
.param i_first={i_row*31/(20 - first_release)}

* supplies ramp from zero
vdda_src vdda_s 0 PWL(0 0 {t_ramp} {vdd})
rdda vdda_s vdda 0.5
vddl_src vddl_s 0 PWL(0 0 {t_ramp} {vddl})
rddl vddl_s vddl 0.5

* references through their source impedance
vvm_src vm_s 0 PWL(0 0 {t_ramp} 1.0)
rvm vm_s vm 100
vvamp_src vamp_s 0 PWL(0 0 {t_ramp} 1.1)
rvamp vamp_s vamp 100
vreset_drain vdrain_s 0 PWL(0 0 {t_ramp} {vdd-vrst_drop})
rreset_drain vdrain_s vrst 100

* bias reference current, sunk by the bias block
ibias_src vdda ibias PWL(0 0 {t_ramp} {ibias})

* bench clock and controls at VDDL levels
* The clock starts once the supplies are up. Clock events in d_cosim while VDDA passes
* 0.75 V stalled the time step with mismatch models on, and the sequencer is held in
* reset until 0.8 us anyway.
vclk clk_s 0 PULSE(0 {vddl} {t_ramp+25n} 2n 2n 23n 50n)
rclk clk_s clk 200
vrstn rstn_s 0 PWL(0 0 0.8u 0 0.802u {vddl})
rrstn rstn_s rst_n 200
vrow row_s 0 PULSE(0 {vddl} {t0} 2n 2n 200n {trow})
rrow row_s row_start 200
rgain gain_s gain4 200

* sequencer through kit buffers on VDDL
xseq clk rst_n row_start gain4 sel rst clamp xfer ae az azf ampf g4 valid vddl 0 jelcol_seq_drive

* column under test
xcol pd col out vm vamp vrst ibias sel rst clamp xfer ae az azf ampf g4 vddl vdda 0 jelcol_column

* photodiode: bench capacitance and photocurrent, the light level given as a voltage in amperes
* The current fades over the last 50 mV above ground, where a junction stops discharging.
* The kit's dantenna junction was tried first and leaks 0.5 nA at 3.3 V, which is no photodiode.
cpd pd 0 {cpd}
bph pd 0 i = v(light)*(1 - exp(-max(v(pd), 0)/0.05))

* column line and output bus
ccol col 0 2p
cbus out 0 1p
