* bitcell: 8T latch, each pull-down tail gated by the opposite bit line
.subckt bitcell bl blb wl vdd vss

* pull-ups
* Minimum-size hvt, the weakest device in the write fight. A regular pfet here would
* leak about 50 nA a cell at ff against a standby budget of 7.8 nA.
Xpu1 q qb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xpu2 qb q vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* pull-downs
* With the tail in series, a read ratio of about 1.2 against the 0.42/0.3 access device.
* Each tail gate loads the opposite bit line, so both stay narrow: 0.5 um keeps the read
* SNM at 120 mV and takes 6.8 fF off each bit line against 0.84 um.
Xpd1 q qb t1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.07 pd=1.58 ps=0.78
Xpd2 qb q t2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.07 pd=1.58 ps=0.78

* tails
* blb driven low cuts T1 under PD1, so bl raises q through AX1 without a fight
Xt1 t1 blb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.07 as=0.145 pd=0.78 ps=1.58
Xt2 t2 bl vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.07 as=0.145 pd=0.78 ps=1.58

* access
* Long channel for read stability, 25 mV sigma Vt against 55 mV at minimum length.
Xax1 bl wl q vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.061 as=0.122 pd=0.71 ps=1.42
Xax2 blb wl qb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.061 as=0.122 pd=0.71 ps=1.42
.ends bitcell
