jelcol sequencer d_cosim interface, two rows

.include $ROOT/benches/sequencer.inc

* supplies
vvddl vddl 0 {vddl}
vvssl vssl 0 0

* bench inputs with 1 ns edges through 100 ohm
vclk clk_s 0 pulse(0 {vddl} 25n 1n 1n 24n 50n)
vrst rst_s 0 pwl(0 0 110n 0 111n {vddl})
vrow row_s 0 pwl(0 0 212n 0 213n {vddl} 412n {vddl} 413n 0 4412n 0 4413n {vddl} 4612n {vddl} 4613n 0)
vgain gain_s 0 pwl(0 0 160n 0 161n {vddl} 2000n {vddl} 2001n 0)
rclk clk_s clk 100
rrst rst_s rst_n 100
rrow row_s row_start 100
rgain gain_s gain4 100

xseq clk rst_n row_start gain4 sel rst clamp xfer ae az azf ampf g4 valid vddl vssl jelcol_seq_drive

* level shifter inputs and wire, estimated
cl_sel sel 0 10f
cl_rst rst 0 10f
cl_clamp clamp 0 10f
cl_xfer xfer 0 10f
cl_ae ae 0 10f
cl_az az 0 10f
cl_azf azf 0 10f
cl_ampf ampf 0 10f
cl_g4 g4 0 10f
cl_valid valid 0 10f

.control
save clk sel rst clamp xfer ae az azf ampf g4 valid vddl
tran 5n 8.7u

let half = v(vddl)[0] / 2
let high = 0.95 * v(vddl)[0]
let low = 0.05 * v(vddl)[0]
let tick = 50e-9
let errors = 0

* Row 1 starts three clock edges after row_start rises at 212 ns.
let t0 = -1
meas tran t0 when v(sel)=$&half rise=1
if abs(t0 - 325e-9) > 5e-9
  echo "row start seen at $&t0 s"
  let errors = errors + 1
end
let start = t0 - 10e-9

* Each output has its own pair of edges in ticks after row 1 begins.
* g4 falls when row 2 latches gain 1x, 84 ticks after row 1 begins.
* rst, held since reset, first falls at tick 10 of row 1.
* ae first rises with sel and falls at tick 20 of row 1.
compose up_ticks values 0 32 56 48 0 69 69 54 0 60
compose down_ticks values 69 10 30 24 20 52 53 68 84 68
let i = 0
foreach name sel rst clamp xfer ae az azf ampf g4 valid
  let up = -1
  let down = -1
  let top = -1
  let bottom = 2
  meas tran up when v($name)=$&half rise=1 td=$&start
  meas tran down when v($name)=$&half fall=1 td=$&start
  meas tran top max v($name) from=$&start
  meas tran bottom min v($name) from=$&start
  let up_tick = (up - t0) / tick
  let down_tick = (down - t0) / tick
  if up < 0 or abs(up_tick - up_ticks[i]) > 0.2
    echo "$name rises at tick $&up_tick"
    let errors = errors + 1
  end
  if down < 0 or abs(down_tick - down_ticks[i]) > 0.2
    echo "$name falls at tick $&down_tick"
    let errors = errors + 1
  end
  if top < high or bottom > low
    echo "$name swings from $&bottom to $&top V"
    let errors = errors + 1
  end
  let i = i + 1
end

* rst on before row 1, off again from tick 42 and in the idle ticks before row 2
let held = -1
let again = -1
let idle = 2
meas tran held find v(rst) at=$&start
meas tran again when v(rst)=$&half fall=2 td=$&start
let idle_at = t0 + 82*tick
meas tran idle find v(rst) at=$&idle_at
let again_tick = (again - t0) / tick
if held < high
  echo "rst is $&held V before row 1"
  let errors = errors + 1
end
if again < 0 or abs(again_tick - 42) > 0.2
  echo "rst falls again at tick $&again_tick"
  let errors = errors + 1
end
if idle > low
  echo "rst is $&idle V between the rows"
  let errors = errors + 1
end

* xfer falls at tick 24 of row 2 as in row 1, and row 2 begins 84 ticks after row 1
let xfer_again = -1
meas tran xfer_again when v(xfer)=$&half fall=2 td=$&start
let xfer_again_tick = (xfer_again - t0) / tick
if xfer_again < 0 or abs(xfer_again_tick - 108) > 0.2
  echo "xfer falls again at tick $&xfer_again_tick"
  let errors = errors + 1
end

* ae off before row 1, then on from tick 32 to 52 of row 1 and of row 2 only
let ae_before = 2
let ae_before_at = t0 - tick
meas tran ae_before find v(ae) at=$&ae_before_at
if ae_before > low
  echo "ae is $&ae_before V before row 1"
  let errors = errors + 1
end
compose ae_up_ticks values 32 116
compose ae_down_ticks values 52 136
let k = 0
while k < 2
  let edge = k + 2
  let ae_up = -1
  let ae_down = -1
  meas tran ae_up when v(ae)=$&half rise=$&edge td=$&start
  meas tran ae_down when v(ae)=$&half fall=$&edge td=$&start
  let ae_up_tick = (ae_up - t0) / tick
  let ae_down_tick = (ae_down - t0) / tick
  if ae_up < 0 or abs(ae_up_tick - ae_up_ticks[k]) > 0.2
    echo "ae rises again at tick $&ae_up_tick"
    let errors = errors + 1
  end
  if ae_down < 0 or abs(ae_down_tick - ae_down_ticks[k]) > 0.2
    echo "ae falls again at tick $&ae_down_tick"
    let errors = errors + 1
  end
  let k = k + 1
end

echo "bit_errors = $&errors"
.endc

.end
