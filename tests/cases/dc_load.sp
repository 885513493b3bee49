known load on one supply, for the supply-current script

* 1 mA outside the window, 100 uA then 200 uA inside it
vsup_src sup 0 3.3
iload sup 0 pwl(0 1m 0.5u 1m 0.501u 100u 1u 100u 1.001u 200u 1.5u 200u 1.501u 1m)

.control
tran 1n 2u 0 1n
let t_from = 0.501u
let t_to = 1.5u
set supply = vsup_src
source $ROOT/benches/supply_current.ctl
if idd_ok > 0
  echo "idd_ua = $&idd_ua"
end
.endc
.end
