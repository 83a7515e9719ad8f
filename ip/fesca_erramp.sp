.subckt fesca_erramp inp inn out pbias vdd vss

* tail
* four of the core's 2.5 nA units, 10 nA
xtail tail pbias vdd vdd sg13_lv_pmos w=2u l=2u ng=4

* input pair
* long devices for matching; iin sits on the diode side
xinp dinp inp tail tail sg13_lv_pmos w=1u l=4u ng=1
xinn dinn inn tail tail sg13_lv_pmos w=1u l=4u ng=1

* cascodes
* their gates follow out, so both input drains sit one vsg above out and near the inputs' level.
* the pair's gate-drain tunnelling follows its drains, and with the drains on mirror and out the
* two inputs part by up to 0.17 pA at ff 70 C. out then needs no centring either.
xcasp mirror out dinp tail sg13_lv_pmos w=1u l=0.5u ng=1
xcasn out out dinn tail sg13_lv_pmos w=1u l=0.5u ng=1

* mirror load
* long for gain and matching, and weak enough to lift the mirror towards vgn
xloadd mirror mirror vss vss sg13_lv_nmos w=1u l=24u ng=1
xloado out mirror vss vss sg13_lv_nmos w=1u l=24u ng=1
.ends fesca_erramp
