Known charge per row on one reference, for the row charge script

* rows start every 4.05 us from 1 us, each read from its tick 30; the source delivers
* 10 uA for 0.1 us in row 0 (1 pC), takes 20 uA for 0.1 us in row 1 (-2 pC) and delivers
* 5 uA for 0.1 us in row 2 (0.5 pC)
vref_src ref 0 1.0
iload ref 0 pwl(0 0 2u 0 2.001u 10u 2.101u 10u 2.102u 0
+ 6u 0 6.001u -20u 6.101u -20u 6.102u 0
+ 10u 0 10.001u 5u 10.101u 5u 10.102u 0)

.control
tran 1n 13.2u 0 2n
let nrows = 3
let rows_ok = 1
let t_sig = vector(4)*0
let t_sig[0] = 1u + 30*50n
let t_sig[1] = 1u + 4.05u + 30*50n
let t_sig[2] = 1u + 8.1u + 30*50n
let charge_row = 1
set supply = vref_src
source $ROOT/benches/row_charge.ctl
if q_ok > 0
  echo "q_row_fc = $&q_row_fc"
  echo "q_peak_fc = $&q_peak_fc"
  echo "q_peak_row = $&q_peak_row"
end
.endc
.end
