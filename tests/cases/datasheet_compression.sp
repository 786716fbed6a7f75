* compression levels
.param rf_amp=8.94m rf_large=0.225 t_step={197/2.455G}
.control
tran 20p 205n 0 20p
.endc
.end
