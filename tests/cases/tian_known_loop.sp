tian double injection on a two-pole loop of known gain, broken at n2

* first stage: 60 dB with its pole at 10 Hz
.param gm_first=1e-3
.param r_first=1e6
.param c_first=15.9155e-9

* second stage: drive and load resistance equal, so a voltage probe alone reads about 6 dB high
.param gm_second=1e-3
.param r_drive=2e4
.param c_drive=1e-9
.param r_load=2e4
.param c_load=1e-9

* divider: -20 dB, loop gain 60 dB at DC and unity near 7 kHz
.param beta=0.1

g1 n1 0 fb 0 {gm_first}
r1 n1 0 {r_first}
c1 n1 0 {c_first}

g2 0 n2 n1 0 {gm_second}
r2 n2 0 {r_drive}
c2 n2 0 {c_drive}

r3 n2b 0 {r_load}
c3 n2b 0 {c_load}
e1 fb 0 n2b 0 {beta}

vinj n2 n2b dc 0 ac 1
iinj 0 n2 dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(n2) v(n2b) i(vinj)

ac dec 50 1 1e6
wrdata loop_voltage.txt v(n2) v(n2b) i(vinj)

alter @vinj[acmag]=0
alter @iinj[acmag]=1
ac dec 50 1 1e6
wrdata loop_current.txt v(n2) v(n2b) i(vinj)
.endc

.end
