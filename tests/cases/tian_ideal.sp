ideal two-pole loop with a loaded break point, for the Tian probe arithmetic
* forward gain 1000 with poles at 159 Hz and 159 kHz, halved by the 1k/1k divider at the break
vprobe x y dc 0 ac 1
iprobe 0 x dc 0 ac 0
e1 a 0 y 0 -1000
r1 a b 1k
c1 b 0 1u
e2 c 0 b 0 1
r2 c d 1k
c2 d 0 1n
e3 d2 0 d 0 1
rx d2 x 1k
rl y 0 1k
.control
set wr_singlescale
set wr_vecnames
ac dec 50 1 100meg
let vx1 = v(x)
let ix1 = i(vprobe)
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 50 1 100meg
let vx1 = ac1.vx1
let ix1 = ac1.ix1
let vx2 = v(x)
let ix2 = i(vprobe)
wrdata tian_ideal.dat vx1 ix1 vx2 ix2
.endc
.end
