fesca ota_loop_hi: integrator loop gain in the second range, Cf and Cr in the feedback, reset and integrate phases
.param hi=1
.include tb/ota_loop_phases.sp
.end
