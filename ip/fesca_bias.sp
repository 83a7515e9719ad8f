.subckt fesca_bias ibias ib_ota ib_core pd pdb vdd vss

* Driven by the external 100 nA reference, so no start-up circuit is needed.

* reference diode, 4 units of 25 nA
* One instance for each drawn finger, because the rows interleave the units (O D D C D D O).
xndiode1 sdiode ibias vss vss sg13_lv_nmos w=1u l=4u ng=1
xndiode2 sdiode ibias vss vss sg13_lv_nmos w=1u l=4u ng=1
xndiode3 sdiode ibias vss vss sg13_lv_nmos w=1u l=4u ng=1
xndiode4 sdiode ibias vss vss sg13_lv_nmos w=1u l=4u ng=1
xncdiode1 ibias ibias sdiode vss sg13_lv_nmos w=4u l=1u ng=1
xncdiode2 ibias ibias sdiode vss sg13_lv_nmos w=4u l=1u ng=1
xncdiode3 ibias ibias sdiode vss sg13_lv_nmos w=4u l=1u ng=1
xncdiode4 ibias ibias sdiode vss sg13_lv_nmos w=4u l=1u ng=1

* gate line switch
xnpass ibias pdb gate vss sg13_lv_nmos w=0.3u l=0.5u ng=1
xnclamp gate pd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* ota sink, 2 units
* self-cascode outputs because a plain lv nmos mirror moves by 30 % from 0.2 V to 0.6 V of drain voltage
xnota1 sota gate vss vss sg13_lv_nmos w=1u l=4u ng=1
xnota2 sota gate vss vss sg13_lv_nmos w=1u l=4u ng=1
xncota1 dota gate sota vss sg13_lv_nmos w=4u l=1u ng=1
xncota2 dota gate sota vss sg13_lv_nmos w=4u l=1u ng=1
xnsota ib_ota pdb dota vss sg13_lv_nmos w=0.15u l=4u ng=1

* core sink, 1 unit
xncore score gate vss vss sg13_lv_nmos w=1u l=4u ng=1
xnccore dcore gate score vss sg13_lv_nmos w=4u l=1u ng=1
xnscore ib_core pdb dcore vss sg13_lv_nmos w=0.15u l=4u ng=1

* power-down pull-ups
* The lv nmos still leaks about 0.2 nA at zero gate voltage. The series switches cut that,
* and the pull-ups take the load diodes to zero gate voltage so their mirrors copy nothing.
xpota ib_ota pdb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xpcore ib_core pdb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1

.ends fesca_bias
