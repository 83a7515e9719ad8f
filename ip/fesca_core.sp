.include fesca_tgate.sp
.include fesca_erramp.sp
.include fesca_injector.sp

* vrep_sense is the error amplifier's replica input; the level above ties it to vrep, and the
* loop benches break the cancellation loop there
.subckt fesca_core iin vout vcm ib mrst mrstb rrst rrstb inj injb vrep vrep_sense vdd vss

* reference
* fesca_bias pulls 25 nA, so each 0.5u/2u finger is a 2.5 nA unit that the other blocks count in
xref ib ib vdd vdd sg13_lv_pmos w=5u l=2u ng=10

* reset gates
xmain iin vout mrst mrstb vdd vss fesca_tgate
xreplica vrep vout rrst rrstb vdd vss fesca_tgate

* capacitors
* 36.46 um square gives 2.00 pF at typical including the edge term
xcf iin vout cap_cmim w=36.46u l=36.46u
* 9.95 um square gives 0.15 pF, so the replica gate's 0.3 fC kick moves vrep by only 2 mV
xcrep vrep vss cap_cmim w=9.95u l=9.95u

* ota input dummy
* 30 reference units give the input device's 75 nA, fed into a free source so that the gate
* current follows the bias and not vrep - iin. The device and its load copy the OTA's input
* device (bulk on its source) and the lower device of its mirror load.
xdummysrc dummys ib vdd vdd sg13_lv_pmos w=15u l=2u ng=30
xdummy dummyd vrep dummys dummys sg13_lv_pmos w=1u l=1u ng=1
xdummyload dummyd dummyd vss vss sg13_lv_nmos w=1u l=2u ng=1

* cancellation loop
xerr iin vrep_sense drive ib vdd vss fesca_erramp
xinj drive vgn vgp vrep iin vcm ib inj injb vdd vss fesca_injector
.ends fesca_core
