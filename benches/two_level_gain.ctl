* gain between two rows of one gain setting: needs row_lo, row_hi, swing, out_rel; gives gain_two
.control
let gain_two = (out_rel[row_hi] - out_rel[row_lo])/(swing[row_hi] - swing[row_lo])
.endc
