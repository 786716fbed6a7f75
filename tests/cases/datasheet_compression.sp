* compression levels
.param rf_amp=8.94m
.control
tran 10p 300n 0 10p
alterparam rf_amp=0.225
reset
.endc
.end
