* -3 dB frequency of an AC response with one dominant pole
.control
* needs response; gives pole_dc_db, pole_bw, pole_noise_bw and pole_ok
let response_db = db(response)
let pole_dc_db = response_db[0]
let edge_db = pole_dc_db - 3
let pole_bw = -1
meas ac pole_bw when response_db=$&edge_db fall=1
let pole_ok = 1
if pole_bw < 0
  let pole_ok = 0
  echo "pole bandwidth: the response never fell 3 dB below its low-frequency level"
end

* The response must be flat at the sweep's start, or its first point is no DC level.
let start_slope = response_db[1] - response_db[0]
if abs(start_slope) > 0.01
  let pole_ok = 0
  echo "pole bandwidth: the response is not flat at the start of the sweep"
end

* a single pole's noise bandwidth is pi/2 of its -3 dB frequency
let pole_noise_bw = pole_bw*pi/2
.endc
