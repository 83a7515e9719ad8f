* the analog blocks as wired in the top, their switch drives from the bench with real edges,
* so that each mismatch sample is one 10 ms window with no sequencer clock. Having no clock, the
* decks that include it cap the step at 10 us rather than at the 1 us print step.

.include tb/board.sp

* gates close at rest; the replica gate opens at t1, the main gate at t0 (window start)
* The gates close 20 us after the window's end and open again one frame after t1 and t0, as
* the sequencer's do at 50 kHz, so a bench can run a second window. The injectors park at
* tpark, which lies beyond the run unless a deck sets it. hi=1 selects the second range.
.param t1=150u t0=190u tfall=5.9m tedge=1n frame=10.1m tclose={t0+10.02m} tpark=1 hi=0

vsup vdd 0 {vdd}
vboard vdda 0 {vdd}
xbias ibias ib_ota ib_core pdo pdob vdd 0 fesca_bias
xota vcm iin vout ib_ota vdd 0 fesca_ota
xcore iin vout vcm ib_core mrst mrstb rrst rrstb inj injb rng rngb vrep vrep vdd 0 fesca_core
xwire_mrst mrst 0 cparasitic c=5f
xwire_mrstb mrstb 0 cparasitic c=5f
xwire_rrst rrst 0 cparasitic c=5f
xwire_rrstb rrstb 0 cparasitic c=5f
xwire_inj inj 0 cparasitic c=5f
xwire_injb injb 0 cparasitic c=5f
xwire_rng rng 0 cparasitic c=5f
xwire_rngb rngb 0 cparasitic c=5f

xsense iin snode 0 board_sense
xadc vout ready hold vdda 0 board_adc
vready ready 0 0

xrefs vcm ibias 0 board_refs
vpdo pdo 0 0
vpdob pdob 0 {vdd}

* switch and injector drives: tedge edges through 5 kOhm, about a driver inverter's output resistance
vmrst mrst_s 0 pwl(0 {vdd} {t0} {vdd} {t0+tedge} 0 {tclose} 0 {tclose+tedge} {vdd}
+ {frame+t0} {vdd} {frame+t0+tedge} 0)
vmrstb mrstb_s 0 pwl(0 0 {t0} 0 {t0+tedge} {vdd} {tclose} {vdd} {tclose+tedge} 0
+ {frame+t0} 0 {frame+t0+tedge} {vdd})
vrrst rrst_s 0 pwl(0 {vdd} {t1} {vdd} {t1+tedge} 0 {tclose} 0 {tclose+tedge} {vdd}
+ {frame+t1} {vdd} {frame+t1+tedge} 0)
vrrstb rrstb_s 0 pwl(0 0 {t1} 0 {t1+tedge} {vdd} {tclose} {vdd} {tclose+tedge} 0
+ {frame+t1} 0 {frame+t1+tedge} {vdd})
vinj inj_s 0 pwl(0 {vdd} {tpark} {vdd} {tpark+tedge} 0)
vinjb injb_s 0 pwl(0 0 {tpark} 0 {tpark+tedge} {vdd})
xrmrst mrst_s mrst 0 rhigh w=0.5u l=1.7u
xrmrstb mrstb_s mrstb 0 rhigh w=0.5u l=1.7u
xrrrst rrst_s rrst 0 rhigh w=0.5u l=1.7u
xrrrstb rrstb_s rrstb 0 rhigh w=0.5u l=1.7u
xrinj inj_s inj 0 rhigh w=0.5u l=1.7u
xrinjb injb_s injb 0 rhigh w=0.5u l=1.7u
vrng rng_s 0 {hi*vdd}
vrngb rngb_s 0 {(1-hi)*vdd}
xrrng rng_s rng 0 rhigh w=0.5u l=1.7u
xrrngb rngb_s rngb 0 rhigh w=0.5u l=1.7u
