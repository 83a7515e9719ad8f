.subckt sigma_bias ib vdd vss
* mirror
xdiode ib ib vss vss sg13_lv_nmos w=1u l=4u ng=1
xout ib ib vss vss sg13_lv_nmos w=1u
+ l=4u ng=1 mm_ok=1
.ends sigma_bias
