fesca leakage at ten times tighter tolerances
.options abstol=1e-16 chgtol=1e-19 gmin=1e-17 reltol=1e-5
.include ip/fesca_bias.sp
.include ip/fesca_ota.sp
.include tb/leakage_window.sp
.include tb/leakage_run.sp
.end
