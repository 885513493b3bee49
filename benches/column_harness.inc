* column harness: supplies from zero, bench clock, references, photodiode, loads
.include $ROOT/spice/jelcol_core.spice
.include $ROOT/spice/jelcol_column.spice
.include $ROOT/benches/sequencer.inc

* row timing: starts every 81 ticks, mid-way between clock edges
.param tk=50n t0=2u trow=4.05u lat=0.15u
.func tt(n, k) {t0 + n*trow + lat + k*tk}
.param t_ramp=1u ibias=10u cpd=8f i_sat=4n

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

* bias reference current, sunk by the bias block
ibias_src vdda ibias PWL(0 0 {t_ramp} {ibias})

* bench clock and controls at VDDL levels
vclk clk_s 0 PULSE(0 {vddl} 25n 2n 2n 23n 50n)
rclk clk_s clk 200
vrstn rstn_s 0 PWL(0 0 1.4u 0 1.402u {vddl})
rrstn rstn_s rst_n 200
vrow row_s 0 PULSE(0 {vddl} {t0} 2n 2n 200n {trow})
rrow row_s row_start 200
rgain gain_s gain4 200

* sequencer through kit buffers on VDDL
xseq clk rst_n row_start gain4 sel rst clamp xfer ae az azf ampf g4 valid vddl 0 jelcol_seq_drive

* column under test
xcol pd col out vm vamp ibias sel rst clamp xfer ae az azf ampf g4 vddl vdda 0 jelcol_column

* photodiode: kit n+ junction for leakage and clamp, bench capacitance and photocurrent
xpd 0 pd dantenna l=2u w=2u
cpd pd 0 {cpd}

* column line and output bus
ccol col 0 2p
cbus out 0 1p
