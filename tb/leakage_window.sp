* the analog blocks as wired in the top, their switch drives from the bench with real edges,
* so that each mismatch sample is one 10 ms window with no sequencer clock

.include tb/board.sp

* gates close at rest; the replica gate opens at t1, the main gate at t0 (window start)
.param t1=150u t0=170u tfall=5.9m tedge=1n

vsup vdd 0 {vdd}
vboard vdda 0 {vdd}
xbias ibias ib_ota ib_core pdo pdob vdd 0 fesca_bias
xota vcm iin vout ib_ota vdd 0 fesca_ota
xcore iin vout vcm ib_core mrst mrstb rrst rrstb inj injb vrep vrep vdd 0 fesca_core
xwire_mrst mrst 0 cparasitic c=5f
xwire_mrstb mrstb 0 cparasitic c=5f
xwire_rrst rrst 0 cparasitic c=5f
xwire_rrstb rrstb 0 cparasitic c=5f

xsense iin snode 0 board_sense
xadc vout ready hold vdda 0 board_adc
vready ready 0 0

xrefs vcm ibias 0 board_refs
vpdo pdo 0 0
vpdob pdob 0 {vdd}
vinj inj 0 {vdd}
vinjb injb 0 0

* switch drives: tedge edges through 5 kOhm, about a driver inverter's output resistance
vmrst mrst_s 0 pwl(0 {vdd} {t0} {vdd} {t0+tedge} 0)
vmrstb mrstb_s 0 pwl(0 0 {t0} 0 {t0+tedge} {vdd})
vrrst rrst_s 0 pwl(0 {vdd} {t1} {vdd} {t1+tedge} 0)
vrrstb rrstb_s 0 pwl(0 0 {t1} 0 {t1+tedge} {vdd})
xrmrst mrst_s mrst 0 rhigh w=0.5u l=1.7u
xrmrstb mrstb_s mrstb 0 rhigh w=0.5u l=1.7u
xrrrst rrst_s rrst 0 rhigh w=0.5u l=1.7u
xrrrstb rrstb_s rrstb 0 rhigh w=0.5u l=1.7u
