* read-noise terms at gain 4, referred to the column line
.control
* needs temp_k; c_a, c_b, c_x, c_island, c_f, c_pd in F; k_share, ratio_in_f, follower_gain;
* col_signal_v, col_reset_v, x_az_v, out_amp_v in V rms
* gives gain_ac, the terms in uV rms and terms_ok
let terms_ok = 0
let kt = 1.380649e-23*temp_k
let gain_ac = k_share*ratio_in_f
let c_s = k_share*c_island

* sampled charges
let a_clamp_uv = 1e6*sqrt(kt*c_a)/c_s
let b_xfer_uv = 1e6*sqrt(kt*c_b)/c_s
let b_ota_uv = 1e6*x_az_v*ratio_in_f*c_f/c_s
let x_switch_uv = 1e6*sqrt(kt*c_x)/c_f/gain_ac
let x_ota_uv = 1e6*x_az_v*c_x/c_f/gain_ac

* on-phase noise
let reclamp_uv = 1e6*sqrt(kt/c_island)*ratio_in_f/gain_ac
let ota_amp_uv = 1e6*out_amp_v/gain_ac
let col_line_uv = 1e6*sqrt(col_signal_v^2 + col_reset_v^2)

* total and photodiode
let read_noise_g4_uv = sqrt(a_clamp_uv^2 + b_xfer_uv^2 + b_ota_uv^2 + x_switch_uv^2 + x_ota_uv^2 + reclamp_uv^2 + ota_amp_uv^2 + col_line_uv^2)
let pd_reset_noise_uv = 1e6*sqrt(kt/c_pd)*follower_gain

if temp_k > 0 & c_a > 0 & c_b > 0 & c_x > 0 & c_island > 0 & c_f > 0 & c_pd > 0
  if k_share > 0 & k_share < 1 & ratio_in_f > 0 & follower_gain > 0 & follower_gain < 1
    if col_signal_v > 0 & col_reset_v > 0 & x_az_v > 0 & out_amp_v > 0
      let terms_ok = 1
    end
  end
end
.endc
