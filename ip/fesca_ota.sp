.subckt fesca_ota inp inn out ib vdd vss

* bias mirror, 50 nA diode to 150 nA tail and 250 nA load
xpbias ib ib vdd vdd sg13_lv_pmos w=2u l=2u ng=1
xptail tail ib vdd vdd sg13_lv_pmos w=6u l=2u ng=3
xpload out ib vdd vdd sg13_lv_pmos w=10u l=2u ng=5

* input pair, each device in two 0.5u fingers for the common centroid
* kept at 1 um2 because gate current into inn grows with area, and the core dummy copies this device
xpin1a n1 inn tail tail sg13_lv_pmos w=0.5u l=1u ng=1
xpin1b n1 inn tail tail sg13_lv_pmos w=0.5u l=1u ng=1
xpin2a n2 inp tail tail sg13_lv_pmos w=0.5u l=1u ng=1
xpin2b n2 inp tail tail sg13_lv_pmos w=0.5u l=1u ng=1

* mirror load
* the lv nmos alone gives a gm/gds near 30 in weak inversion, so each load is a self-cascode.
* the wide upper device holds the lower one near 3 Ut of drain voltage.
* each device is drawn in two halves for the common centroid: 1u by 2u loads, 8u by 1u cascodes
xnload1a s1 n1 vss vss sg13_lv_nmos w=0.5u l=2u ng=1
xnload1b s1 n1 vss vss sg13_lv_nmos w=0.5u l=2u ng=1
xncasc1a n1 n1 s1 vss sg13_lv_nmos w=4u l=1u ng=1
xncasc1b n1 n1 s1 vss sg13_lv_nmos w=4u l=1u ng=1
xnload2a s2 n1 vss vss sg13_lv_nmos w=0.5u l=2u ng=1
xnload2b s2 n1 vss vss sg13_lv_nmos w=0.5u l=2u ng=1
xncasc2a n2 n1 s2 vss sg13_lv_nmos w=4u l=1u ng=1
xncasc2b n2 n1 s2 vss sg13_lv_nmos w=4u l=1u ng=1

* second stage
* drive density is 1.7 times the load density, which lifts n2 by about 20 mV at fast and keeps
* xncasc2 out of triode there. The systematic offset this costs stays under 0.6 mV.
xndrive s3 n2 vss vss sg13_lv_nmos w=2u l=2u ng=1
xncasc3 out n2 s3 vss sg13_lv_nmos w=16u l=1u ng=2

* miller compensation
* rzero (about 440 kOhm) puts the zero in the left half plane, worth 15 to 20 degrees in the reset phase
* bent in six stripes, written with its PCell's l and b: the model's length is 150 um
xrzero n2 mid vss rhigh w=0.5u l=24.435u b=5
xcc mid out cap_cmim w=30u l=30u

.ends fesca_ota
