* bench surroundings of the macro: sense port, ADC sampling switch, pad drive

* sense device: 2 pF of its own behind the wiring
.subckt board_sense iin snode vss
xcs snode vss cap_cmim w=36.46u l=36.46u
xrs snode iin vss rhigh w=0.5u l=3.5u
.ends board_sense

* ADC sampling switch: tracks vout while ready is low, holds on 1 pF from the rising edge
.subckt board_adc vout ready hold vdda vss
xpi readyb ready vdda vdda sg13_lv_pmos w=0.6u l=0.13u
xni readyb ready vss vss sg13_lv_nmos w=0.3u l=0.13u
xns vout readyb hold vss sg13_lv_nmos w=0.6u l=0.13u
xps vout ready hold vdda sg13_lv_pmos w=1.2u l=0.13u
xch hold vss cap_cmim w=25.77u l=25.77u
.ends board_adc

* pad drive: 1 kOhm of wiring and 50 fF of pad
.subckt board_pad src pin vss
xr src pin vss rhigh w=0.5u l=0.35u
xc pin vss cparasitic c=50f
.ends board_pad

* references: 100 nA into ibias, 0.3 V behind 10 kOhm on vcm
.subckt board_refs vcm ibias vss
ibsrc vss ibias dc 100n
vvcm vcm_s vss 0.3
xrvcm vcm_s vcm vss rhigh w=0.5u l=3.5u
.ends board_refs

* 50 kHz clock with 5 ns edges, first rising edge at 2 us, as a PWL written out by tb/board_clock.py
* A periodic PULSE source loses the breakpoint at the end of an edge when the time point before it
* lands a rounding error early, and the next step then spans the whole edge (doc/failures.rst).
.include build/board_clock.sp
