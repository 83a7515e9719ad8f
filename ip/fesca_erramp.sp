.subckt fesca_erramp inp inn out pbias vdd vss

* tail
* four of the core's 2.5 nA units, 10 nA
xtail tail pbias vdd vdd sg13_lv_pmos w=2u l=2u ng=4

* input pair
* long devices for matching; iin sits on the diode side
xinp mirror inp tail tail sg13_lv_pmos w=1u l=4u ng=1
xinn out inn tail tail sg13_lv_pmos w=1u l=4u ng=1

* mirror load
* l=6u for gain, 19 to 30 dB over the corners at 5 nA a side
xloadd mirror mirror vss vss sg13_lv_nmos w=1u l=6u ng=1
xloado out mirror vss vss sg13_lv_nmos w=1u l=6u ng=1
.ends fesca_erramp
