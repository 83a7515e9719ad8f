fesca chain stretch: the first 1 ms of the chain, wake and the start of a window, with the run's statistics
.include tb/macro.sp

isense snode 0 dc 0
vcen cen_s 0 {vdd}
vrange range_s 0 0

.save v(vout) v(ready)
.control
tran 1u 1m 0 5u
rusage time tranpoints accept rejected traniter trantime loadtime
.endc
.end
