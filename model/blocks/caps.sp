* jelcol core capacitances on X in amplify, from the current into X at 1 MHz
.include $ROOT/model/blocks/core_supplies.inc
.include $ROOT/model/blocks/static_phases.inc

* The island, X, F and the output are held by sources at their amplify levels, and one at a
* time carries 1 V of AC, so the current into the X source is j*omega times the capacitance
* between X and that node. The column line is held as well, since the pixel holds it then.
vcol col 0 {vdd-1.35}
vforce_x xcore.x 0 dc 1.1 ac 0
vforce_b xcore.b 0 dc 1.0 ac 0
vforce_f xcore.xarray_f 0 dc 1.6 ac 0
vforce_out out 0 dc 1.6 ac 0

.control
set num_threads=1

* gain 4, then gain 1
alterparam p_g4 = 1
reset
* island to X
alter vforce_b acmag = 1
ac lin 1 1meg 1meg
let c_island = abs(imag(i(vforce_x)))/(2*pi*1e6)*1e15
set c_island = "$&c_island"
alter vforce_b acmag = 0

* feedback plate and output together to X
alter vforce_f acmag = 1
alter vforce_out acmag = 1
ac lin 1 1meg 1meg
let c_f = abs(imag(i(vforce_x)))/(2*pi*1e6)*1e15
set c_f = "$&c_f"
alter vforce_f acmag = 0
alter vforce_out acmag = 0

* everything on X
alter vforce_x acmag = 1
ac lin 1 1meg 1meg
let c_tot = abs(imag(i(vforce_x)))/(2*pi*1e6)*1e15
set c_tot = "$&c_tot"
alter vforce_x acmag = 0
echo "c_island_g4_ff = $c_island"
echo "c_f_g4_ff = $c_f"
echo "c_tot_g4_ff = $c_tot"

alterparam p_g4 = 0
reset
* island to X
alter vforce_b acmag = 1
ac lin 1 1meg 1meg
let c_island = abs(imag(i(vforce_x)))/(2*pi*1e6)*1e15
set c_island = "$&c_island"
alter vforce_b acmag = 0

* feedback plate and output together to X
alter vforce_f acmag = 1
alter vforce_out acmag = 1
ac lin 1 1meg 1meg
let c_f = abs(imag(i(vforce_x)))/(2*pi*1e6)*1e15
set c_f = "$&c_f"
alter vforce_f acmag = 0
alter vforce_out acmag = 0

* everything on X
alter vforce_x acmag = 1
ac lin 1 1meg 1meg
let c_tot = abs(imag(i(vforce_x)))/(2*pi*1e6)*1e15
set c_tot = "$&c_tot"
alter vforce_x acmag = 0
echo "c_island_g1_ff = $c_island"
echo "c_f_g1_ff = $c_f"
echo "c_tot_g1_ff = $c_tot"
.endc
.end
