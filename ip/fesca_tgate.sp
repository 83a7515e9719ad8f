.subckt fesca_tgate a b on onb vdd vss
* l=0.5u keeps the open gate near 1 pA at ff 70 C and still resets 2 pF in about 1 us
xn a on b vss sg13_lv_nmos w=0.3u l=0.5u ng=1
xp a onb b vdd sg13_lv_pmos w=0.3u l=0.5u ng=1
.ends fesca_tgate
