.subckt fesca_erramp inp inn out pbias vdd vss

* tail
xtail tail pbias vdd vdd sg13_lv_pmos w=2u l=2u ng=4

* input pair
xinp mirror inp tail tail sg13_lv_pmos w=1u l=4u ng=1
xinn out inn tail tail sg13_lv_pmos w=1u l=4u ng=1

* mirror load
xloadd mirror mirror vss vss sg13_lv_nmos w=1u l=6u ng=1
xloado out mirror vss vss sg13_lv_nmos w=1u l=6u ng=1
.ends fesca_erramp
