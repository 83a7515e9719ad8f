.subckt fesca_injector drive vgn vgp vrep iin vcm pbias inj injb vdd vss

* sink halves
* the lv nmos passes about 1.4 nA at zero vgs at ff 70 C, so the gates stay on vss and vgn drives the sources.
* the side shuts when vgn reaches vrep, where vds and vgs both vanish.
* the two halves are equal and long, so that their currents match. each carries all of vrep's
* leakage, about 3 pA at ff 70 C, so their vth mismatch sets most of the residual's spread and
* 40 um2 each keeps it near 0.1 pA.
xsinkrep vrep vss vgn vss sg13_lv_nmos w=1u l=40u ng=1
xsinkiin iin vss vgn vss sg13_lv_nmos w=1u l=40u ng=1

* source rail
* one 2.5 nA reference unit, mirrored into the rail diode, which sits about 0.2 V below vdd
xrailbias nbias pbias vdd vdd sg13_lv_pmos w=0.5u l=2u ng=1
xnbias nbias nbias vss vss sg13_lv_nmos w=1u l=2u ng=1
xrailsink rail nbias vss vss sg13_lv_nmos w=1u l=2u ng=1
xrail rail rail vdd vdd sg13_lv_pmos w=0.3u l=4u ng=1

* source drive
* vgp rests near vdd, about 0.2 V above the rail, because a pmos at zero vsg still leaks tens of pA at ff 70 C.
* the sense device keeps its well on vdd so that it stays off until the sink side has shut.
xsense sensesw vss vgn vdd sg13_lv_pmos w=0.15u l=10u ng=1
xsenseen sensesw inj sense vss sg13_lv_nmos w=0.5u l=0.5u ng=1
xsensed sense sense vss vss sg13_lv_nmos w=1u l=8u ng=1
xpull vgp sense vss vss sg13_lv_nmos w=1u l=8u ng=1
xoffset vgp pbias vdd vdd sg13_lv_pmos w=1.5u l=2u ng=3
xsourced vgp vgp rail vdd sg13_lv_pmos w=10u l=4u ng=5

* source halves
xsrcrep vrep vgp rail vdd sg13_lv_pmos w=0.3u l=4u ng=1
xsrciin iin vgp rail vdd sg13_lv_pmos w=0.3u l=4u ng=1

* enable and park
* vgn is parked at vcm, the level of iin, so the iin sink half has no drain-source voltage when parked
xconnect drive inj vgn vss sg13_lv_nmos w=0.5u l=0.5u ng=1
xparkn vgn injb vcm vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xparkp vgp inj vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1

.ends fesca_injector
