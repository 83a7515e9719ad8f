.include fesca_tgate.sp
.include fesca_erramp.sp
.include fesca_injector.sp

* vrep_sense is the error amplifier's replica input; the level above ties it to vrep, and the
* loop benches break the cancellation loop there
.subckt fesca_core iin vout vcm ib mrst mrstb rrst rrstb inj injb rng rngb vrep vrep_sense vdd vss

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

* second range: Cr beside Cf as a T-switch, selected while rng=1
* In the first range both plates sit at vcm, so Cr holds no charge and loads nothing, and the
* iin switch has only the OTA's offset across it, which leaves its junction on iin alone.
* Thick oxide on iin, because an lv gate at 1 V over a channel at vcm tunnels about 0.5 nA per um2
* into iin. 1 um wide gives 88 kOhm at ss, 1.08 V, 0 C with the channel at 0.3 V.
xrin iin rng rx vss sg13_hv_nmos w=1u l=0.45u
* x clamp: passes only vcm, and has nothing across it in either range
xrxc rx rngb vcm vss sg13_hv_nmos w=0.3u l=0.45u
* two 51.6 um squares, which fit the height of the device rows, give 8.00 pF at typical, so Cf
* and Cr make 10.0 pF
xcr1 rx ry cap_cmim w=51.6u l=51.6u
xcr2 rx ry cap_cmim w=51.6u l=51.6u
* y gate to vout: lv, since its leakage lands on vout, which the OTA drives. 2/4 um gives at most
* 31 kOhm from 0.3 to 0.86 V at ss, 1.08 V, 0 C, against the 50 kOhm that keeps the delay of
* Cr's charge under 0.2 mV at 5 nA.
xryn ry rng vout vss sg13_lv_nmos w=2u l=0.13u ng=2
xryp ry rngb vout vdd sg13_lv_pmos w=4u l=0.13u ng=8
* y clamp: holds y at vcm against the open y gate in the first range
xryc ry rngb vcm vss sg13_hv_nmos w=0.3u l=0.45u
* dummy of the iin switch on vrep: the same device with its gate off, so that vrep carries the
* same junction as iin
xrdum vrep vss vcm vss sg13_hv_nmos w=1u l=0.45u

* ota input dummy
* fed from the reference into a free source, so that the gate current follows the bias and not
* vrep - iin. The device and its load copy the OTA's input device (bulk on its source) and the
* lower device of its mirror load.
* ten 2.1u fingers keep the extracted core small. Wide fingers carry less per um than the 0.5u
* reference fingers, so 21 um carries what 30 reference fingers would (83.5 against 84.2 nA at fast).
xdummysrc dummys ib vdd vdd sg13_lv_pmos w=21u l=2u ng=10
* two 0.5u halves, as the OTA's input device is drawn for its common centroid
xdummya dummyd vrep dummys dummys sg13_lv_pmos w=0.5u l=1u ng=1
xdummyb dummyd vrep dummys dummys sg13_lv_pmos w=0.5u l=1u ng=1
xdummyload dummyd dummyd vss vss sg13_lv_nmos w=1u l=2u ng=1

* cancellation loop
xerr iin vrep_sense drive ib vdd vss fesca_erramp
xinj drive vgn vgp vrep iin vcm ib inj injb vdd vss fesca_injector
.ends fesca_core
