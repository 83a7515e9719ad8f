.subckt sigma_pair a b vdd vss
xn a b vss vss sg13_lv_nmos w=0.5u l=1u ng=1
xp a b vdd vdd sg13_lv_pmos w=1u l=1u ng=2
.ends sigma_pair
