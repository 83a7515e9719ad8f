fesca leakage: one window, 100 pA for 6 ms, then none
.include ip/fesca_bias.sp
.include ip/fesca_ota.sp
.include tb/leakage_window.sp
.include tb/leakage_run.sp
.end
