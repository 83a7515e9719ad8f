fesca ota_loop: integrator loop gain by a Tian probe at the OTA output, reset and integrate phases
.param hi=0
.include tb/ota_loop_phases.sp
.end
