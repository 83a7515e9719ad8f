fesca zero_vgs: lv NMOS drain current at zero gate voltage with 0.3 V across it
vd1 d1 0 0.3
x1 d1 0 0 0 sg13_lv_nmos w=0.5u l=4u
vd2 d2 0 0.3
x2 d2 0 0 0 sg13_lv_nmos w=0.15u l=4u
vd3 d3 0 0.3
x3 d3 0 0 0 sg13_lv_nmos w=0.5u l=0.5u
.control
op
let w05_l4_na = -i(vd1)*1e9
let w015_l4_na = -i(vd2)*1e9
let w05_l05_na = -i(vd3)*1e9
echo "w05_l4_na = $&w05_l4_na"
echo "w015_l4_na = $&w015_l4_na"
echo "w05_l05_na = $&w05_l05_na"
.endc
.end
