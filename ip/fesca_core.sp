.include fesca_tgate.sp
.include fesca_erramp.sp
.include fesca_injector.sp

* vrep_sense is the error amplifier's replica input; the level above ties it to vrep, and the
* loop benches break the cancellation loop there
.subckt fesca_core iin vout ib mrst mrstb rrst rrstb inj injb vrep vrep_sense vdd vss

* reference
xref ib ib vdd vdd sg13_lv_pmos w=5u l=2u ng=10

* reset gates
xmain iin vout mrst mrstb vdd vss fesca_tgate
xreplica vrep vout rrst rrstb vdd vss fesca_tgate

* capacitors
* 36.46 um square gives 2.00 pF at typical including the edge term
xcf iin vout cap_cmim w=36.46u l=36.46u
xcrep vrep vss cap_cmim w=9.95u l=9.95u

* ota input dummy
xdummysrc dummys ib vdd vdd sg13_lv_pmos w=15u l=2u ng=30
xdummy dummyd vrep dummys dummys sg13_lv_pmos w=1u l=1u ng=1
xdummyload dummyd dummyd vss vss sg13_lv_nmos w=1u l=2u ng=1

* cancellation loop
xerr iin vrep_sense drive ib vdd vss fesca_erramp
xinj drive vgn vgp vrep iin ib inj injb vdd vss fesca_injector

* wire loads
xwiin iin vss cparasitic c=10f
xwvrep vrep vss cparasitic c=5f
xwvgn vgn vss cparasitic c=5f
xwvgp vgp vss cparasitic c=5f
xwvout vout vss cparasitic c=20f
.ends fesca_core
