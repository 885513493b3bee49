RC low-pass from a source through a resistor, for the pole bandwidth script
.param pole_r=30k
.param pole_c=10f

vin in 0 dc 0 ac 1
rin in out {pole_r}
cout out 0 {pole_c}

.control
ac dec 50 1k 100g
let response = v(out)
source $ROOT/benches/pole_bandwidth.ctl
if pole_ok > 0
  echo "bw_hz = $&pole_bw"
  echo "noise_bw_hz = $&pole_noise_bw"
  echo "dc_db = $&pole_dc_db"
end
.endc
.end
