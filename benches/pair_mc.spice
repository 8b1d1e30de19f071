* pair offset
.param vcm = 0.9
Vdd vdd 0 {vdd}
Vcm gcm 0 {vcm}
.end
