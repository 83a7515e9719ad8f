* Every device is thick-oxide sg13_hv at its minimum length of 0.45 um. The lv devices tunnel
* about 0.5 nA per um2 of gate at typical, which would take most of the power-down budget, and
* nothing here needs speed. PMOS are twice the NMOS width, which balances the edges well enough.

.subckt fesca_ctrl_inv a y vdd vss wn=0.3u wp=0.6u
xn y a vss vss sg13_hv_nmos w={wn} l=0.45u
xp y a vdd vdd sg13_hv_pmos w={wp} l=0.45u
.ends fesca_ctrl_inv

.subckt fesca_ctrl_nand2 a b y vdd vss
xna y a mid vss sg13_hv_nmos w=0.6u l=0.45u
xnb mid b vss vss sg13_hv_nmos w=0.6u l=0.45u
xpa y a vdd vdd sg13_hv_pmos w=0.6u l=0.45u
xpb y b vdd vdd sg13_hv_pmos w=0.6u l=0.45u
.ends fesca_ctrl_nand2

.subckt fesca_ctrl_nor2 a b y vdd vss
xna y a vss vss sg13_hv_nmos w=0.3u l=0.45u
xnb y b vss vss sg13_hv_nmos w=0.3u l=0.45u
xpa mid a vdd vdd sg13_hv_pmos w=1.2u l=0.45u
xpb y b mid vdd sg13_hv_pmos w=1.2u l=0.45u
.ends fesca_ctrl_nor2

* conducts while n=1 and p=0
.subckt fesca_ctrl_tgate a b n p vdd vss
xn a n b vss sg13_hv_nmos w=0.3u l=0.45u
xp a p b vdd sg13_hv_pmos w=0.6u l=0.45u
.ends fesca_ctrl_tgate

* rising-edge flop with asynchronous clear, clock and its complement supplied
.subckt fesca_ctrl_dffr d q ck ckb clr vdd vss
xin d m1 ckb ck vdd vss fesca_ctrl_tgate
xmnor m1 clr m2 vdd vss fesca_ctrl_nor2
xminv m2 m3 vdd vss fesca_ctrl_inv
xmfb m3 m1 ck ckb vdd vss fesca_ctrl_tgate
xsin m2 s1 ck ckb vdd vss fesca_ctrl_tgate
xsnor s1 clr q vdd vss fesca_ctrl_nor2
xsinv q s3 vdd vss fesca_ctrl_inv
xsfb s3 s1 ckb ck vdd vss fesca_ctrl_tgate
.ends fesca_ctrl_dffr

.subckt fesca_ctrl clk pd rstn_seq vdd_seq seq_mrst seq_rrst seq_inj seq_ready seq_range
+ mrst mrstb rrst rrstb inj injb rng rngb pdo pdob vout ready vdd vss

* power-down buffers
* pdo drives the header gate, the pull-down, four clear inputs and fesca_bias
xpd1 pd pdn vdd vss fesca_ctrl_inv
xpd2 pdn pdo vdd vss fesca_ctrl_inv wn=1u wp=2u
xpd3 pdo pdob vdd vss fesca_ctrl_inv wn=0.6u wp=1.2u

* synchroniser clock
* A pass gate admits clk only from the release of pd until rstn_seq rises, and a pull-down
* holds the inner clock low otherwise. No gate input hangs on clk, so the running clock
* toggles nothing here, and the sequencer takes clk on its own rail.
xckpass clk ckin cken ckenb vdd vss fesca_ctrl_tgate
xckhold ckin ckenb vss vss sg13_hv_nmos w=0.3u l=0.45u
xcken pdo sync2 cken vdd vss fesca_ctrl_nor2
xckenb cken ckenb vdd vss fesca_ctrl_inv
xsck1 ckin sync_ckb vdd vss fesca_ctrl_inv
xsck2 sync_ckb sync_ck vdd vss fesca_ctrl_inv

* reset synchroniser on vdd
* If pd falls while clk is high, the first edge reaches the flops one gate delay after their
* clear lifts. The first flop's data has been high all along, so it takes that edge cleanly.
xsync1 vdd sync1 sync_ck sync_ckb pdo vdd vss fesca_ctrl_dffr
xsync2 sync1 sync2 sync_ck sync_ckb pdo vdd vss fesca_ctrl_dffr
xrst1 sync2 rstnb vdd vss fesca_ctrl_inv
xrst2 rstnb rstn_seq vdd vss fesca_ctrl_inv wn=0.6u wp=1.2u

* sequencer rail header
* 1.4 kohm on at slow, so 70 nA of sequencer current drops 0.1 mV. Off, the whole block
* leaks 2 pA at typical and 0.23 nA at fast.
xhead vdd_seq pdo vdd vdd sg13_hv_pmos w=20u l=0.45u ng=4

* sequencer rail reservoir
* 14 pF of cap_cmim over the sequencer's rows feeds each clock edge's charge, which the header
* alone cannot. The count's load at the window's start is the worst edge and dips the rail by
* 73 mV at fast, against 110 mV with 7 pF and a header three times as wide.
xdecap vdd_seq vss cap_cmim w=96u l=96u

* isolation, forced while rstn_seq=0
* The seq_* inputs float while vdd_seq is off, so each one sits in series with an off device
* of the forcing input to avoid a crowbar path.
xisom seq_mrst rstnb mrst_n vdd vss fesca_ctrl_nor2
xisor seq_rrst rstnb rrst_n vdd vss fesca_ctrl_nor2
xisoi seq_inj rstn_seq inj_n vdd vss fesca_ctrl_nand2
xisoy seq_ready rstn_seq ready_n vdd vss fesca_ctrl_nand2
* the first range is forced while rstn_seq is low, and so in power-down
xisog seq_range rstn_seq rng_n vdd vss fesca_ctrl_nand2

* switch drivers
* each load is a transmission-gate input of a few fF plus wire
xdm1 mrst_n mrst vdd vss fesca_ctrl_inv wn=0.6u wp=1.2u
xdm2 mrst mrstb vdd vss fesca_ctrl_inv wn=0.6u wp=1.2u
xdr1 rrst_n rrst vdd vss fesca_ctrl_inv wn=0.6u wp=1.2u
xdr2 rrst rrstb vdd vss fesca_ctrl_inv wn=0.6u wp=1.2u
xdi1 inj_n inj vdd vss fesca_ctrl_inv wn=0.6u wp=1.2u
xdi2 inj injb vdd vss fesca_ctrl_inv wn=0.6u wp=1.2u
* range switches: rng drives two gates of the T-switch and rngb three
xdg1 rng_n rng vdd vss fesca_ctrl_inv wn=0.6u wp=1.2u
xdg2 rng rngb vdd vss fesca_ctrl_inv wn=0.6u wp=1.2u

* ready driver, about 20 fF of sampling gate plus the pin
xdy1 ready_n ready vdd vss fesca_ctrl_inv wn=1u wp=2u

* vout pull-down
* sinks 3 uA at 25 mV when on, and 22 fA from 0.86 V when off
xpull vout pdo vss vss sg13_hv_nmos w=0.6u l=0.45u

.ends fesca_ctrl
