* row_decoder: NAND predecode, NOR2 row select and two-stage word-line driver
.subckt row_decoder addr0 addr1 addr2 addr3 wl_en wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9
+ wl10 wl11 wl12 wl13 wl14 wl15 vdd vss

* address complements
Xi0p a0b addr0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
Xi0n a0b addr0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xi1p a1b addr1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
Xi1n a1b addr1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xi2p a2b addr2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
Xi2n a2b addr2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xi3p a3b addr3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
Xi3n a3b addr3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* low predecode, NAND2 on addr0 and addr1, active low
* each output drives four NOR2 inputs
Xla0p la_n0 a0b vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.10 ps=3.10
Xla1p la_n0 a1b vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.10 ps=3.10
Xla0n la_n0 a0b la_s0 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.176 pd=3.10 ps=1.54
Xla1n la_s0 a1b vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.176 as=0.365 pd=1.54 ps=3.10

Xlb0p la_n1 addr0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.10 ps=3.10
Xlb1p la_n1 a1b vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.10 ps=3.10
Xlb0n la_n1 addr0 la_s1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.176 pd=3.10 ps=1.54
Xlb1n la_s1 a1b vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.176 as=0.365 pd=1.54 ps=3.10

Xlc0p la_n2 a0b vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.10 ps=3.10
Xlc1p la_n2 addr1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.10 ps=3.10
Xlc0n la_n2 a0b la_s2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.176 pd=3.10 ps=1.54
Xlc1n la_s2 addr1 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.176 as=0.365 pd=1.54 ps=3.10

Xld0p la_n3 addr0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.10 ps=3.10
Xld1p la_n3 addr1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.10 ps=3.10
Xld0n la_n3 addr0 la_s3 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.176 pd=3.10 ps=1.54
Xld1n la_s3 addr1 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.176 as=0.365 pd=1.54 ps=3.10

* high predecode, NAND3 on addr2, addr3 and wl_en, active low
* wl_en sits next to the output so that the stack below it is already discharged when it rises
Xha0p ha_n0 a2b vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.10 ps=3.10
Xha1p ha_n0 a3b vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.10 ps=3.10
Xha2p ha_n0 wl_en vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.10 ps=3.10
Xha2n ha_n0 wl_en ha_t0 vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.28 pd=4.58 ps=2.28
Xha1n ha_t0 a3b ha_s0 vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.28 as=0.28 pd=2.28 ps=2.28
Xha0n ha_s0 a2b vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.28 as=0.58 pd=2.28 ps=4.58

Xhb0p ha_n1 addr2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.10 ps=3.10
Xhb1p ha_n1 a3b vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.10 ps=3.10
Xhb2p ha_n1 wl_en vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.10 ps=3.10
Xhb2n ha_n1 wl_en ha_t1 vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.28 pd=4.58 ps=2.28
Xhb1n ha_t1 a3b ha_s1 vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.28 as=0.28 pd=2.28 ps=2.28
Xhb0n ha_s1 addr2 vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.28 as=0.58 pd=2.28 ps=4.58

Xhc0p ha_n2 a2b vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.10 ps=3.10
Xhc1p ha_n2 addr3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.10 ps=3.10
Xhc2p ha_n2 wl_en vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.10 ps=3.10
Xhc2n ha_n2 wl_en ha_t2 vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.28 pd=4.58 ps=2.28
Xhc1n ha_t2 addr3 ha_s2 vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.28 as=0.28 pd=2.28 ps=2.28
Xhc0n ha_s2 a2b vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.28 as=0.58 pd=2.28 ps=4.58

Xhd0p ha_n3 addr2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.10 ps=3.10
Xhd1p ha_n3 addr3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.10 ps=3.10
Xhd2p ha_n3 wl_en vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.10 ps=3.10
Xhd2n ha_n3 wl_en ha_t3 vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.28 pd=4.58 ps=2.28
Xhd1n ha_t3 addr3 ha_s3 vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.28 as=0.28 pd=2.28 ps=2.28
Xhd0n ha_s3 addr2 vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.28 as=0.58 pd=2.28 ps=4.58

* row select and word-line driver, one group per row
* NOR2 PMOS stack at 3 um: the rising select is the slow edge of the path
* second driver at 4/2 um drives 32 access gates and about 50 um of wire
Xs0a s0m la_n0 vdd vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.42 pd=6.58 ps=3.28
Xs0b sel0 ha_n0 s0m vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.42 as=0.87 pd=3.28 ps=6.58
Xs0c sel0 la_n0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xs0d sel0 ha_n0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xd0p drv0 sel0 vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xd0n drv0 sel0 vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xw0p wl0 drv0 vdd vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xw0n wl0 drv0 vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

Xs1a s1m la_n1 vdd vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.42 pd=6.58 ps=3.28
Xs1b sel1 ha_n0 s1m vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.42 as=0.87 pd=3.28 ps=6.58
Xs1c sel1 la_n1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xs1d sel1 ha_n0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xd1p drv1 sel1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xd1n drv1 sel1 vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xw1p wl1 drv1 vdd vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xw1n wl1 drv1 vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

Xs2a s2m la_n2 vdd vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.42 pd=6.58 ps=3.28
Xs2b sel2 ha_n0 s2m vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.42 as=0.87 pd=3.28 ps=6.58
Xs2c sel2 la_n2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xs2d sel2 ha_n0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xd2p drv2 sel2 vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xd2n drv2 sel2 vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xw2p wl2 drv2 vdd vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xw2n wl2 drv2 vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

Xs3a s3m la_n3 vdd vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.42 pd=6.58 ps=3.28
Xs3b sel3 ha_n0 s3m vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.42 as=0.87 pd=3.28 ps=6.58
Xs3c sel3 la_n3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xs3d sel3 ha_n0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xd3p drv3 sel3 vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xd3n drv3 sel3 vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xw3p wl3 drv3 vdd vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xw3n wl3 drv3 vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

Xs4a s4m la_n0 vdd vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.42 pd=6.58 ps=3.28
Xs4b sel4 ha_n1 s4m vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.42 as=0.87 pd=3.28 ps=6.58
Xs4c sel4 la_n0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xs4d sel4 ha_n1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xd4p drv4 sel4 vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xd4n drv4 sel4 vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xw4p wl4 drv4 vdd vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xw4n wl4 drv4 vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

Xs5a s5m la_n1 vdd vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.42 pd=6.58 ps=3.28
Xs5b sel5 ha_n1 s5m vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.42 as=0.87 pd=3.28 ps=6.58
Xs5c sel5 la_n1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xs5d sel5 ha_n1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xd5p drv5 sel5 vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xd5n drv5 sel5 vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xw5p wl5 drv5 vdd vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xw5n wl5 drv5 vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

Xs6a s6m la_n2 vdd vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.42 pd=6.58 ps=3.28
Xs6b sel6 ha_n1 s6m vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.42 as=0.87 pd=3.28 ps=6.58
Xs6c sel6 la_n2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xs6d sel6 ha_n1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xd6p drv6 sel6 vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xd6n drv6 sel6 vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xw6p wl6 drv6 vdd vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xw6n wl6 drv6 vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

Xs7a s7m la_n3 vdd vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.42 pd=6.58 ps=3.28
Xs7b sel7 ha_n1 s7m vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.42 as=0.87 pd=3.28 ps=6.58
Xs7c sel7 la_n3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xs7d sel7 ha_n1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xd7p drv7 sel7 vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xd7n drv7 sel7 vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xw7p wl7 drv7 vdd vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xw7n wl7 drv7 vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

Xs8a s8m la_n0 vdd vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.42 pd=6.58 ps=3.28
Xs8b sel8 ha_n2 s8m vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.42 as=0.87 pd=3.28 ps=6.58
Xs8c sel8 la_n0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xs8d sel8 ha_n2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xd8p drv8 sel8 vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xd8n drv8 sel8 vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xw8p wl8 drv8 vdd vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xw8n wl8 drv8 vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

Xs9a s9m la_n1 vdd vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.42 pd=6.58 ps=3.28
Xs9b sel9 ha_n2 s9m vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.42 as=0.87 pd=3.28 ps=6.58
Xs9c sel9 la_n1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xs9d sel9 ha_n2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xd9p drv9 sel9 vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xd9n drv9 sel9 vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xw9p wl9 drv9 vdd vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xw9n wl9 drv9 vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

Xs10a s10m la_n2 vdd vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.42 pd=6.58 ps=3.28
Xs10b sel10 ha_n2 s10m vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.42 as=0.87 pd=3.28 ps=6.58
Xs10c sel10 la_n2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xs10d sel10 ha_n2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xd10p drv10 sel10 vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xd10n drv10 sel10 vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xw10p wl10 drv10 vdd vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xw10n wl10 drv10 vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

Xs11a s11m la_n3 vdd vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.42 pd=6.58 ps=3.28
Xs11b sel11 ha_n2 s11m vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.42 as=0.87 pd=3.28 ps=6.58
Xs11c sel11 la_n3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xs11d sel11 ha_n2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xd11p drv11 sel11 vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xd11n drv11 sel11 vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xw11p wl11 drv11 vdd vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xw11n wl11 drv11 vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

Xs12a s12m la_n0 vdd vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.42 pd=6.58 ps=3.28
Xs12b sel12 ha_n3 s12m vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.42 as=0.87 pd=3.28 ps=6.58
Xs12c sel12 la_n0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xs12d sel12 ha_n3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xd12p drv12 sel12 vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xd12n drv12 sel12 vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xw12p wl12 drv12 vdd vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xw12n wl12 drv12 vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

Xs13a s13m la_n1 vdd vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.42 pd=6.58 ps=3.28
Xs13b sel13 ha_n3 s13m vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.42 as=0.87 pd=3.28 ps=6.58
Xs13c sel13 la_n1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xs13d sel13 ha_n3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xd13p drv13 sel13 vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xd13n drv13 sel13 vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xw13p wl13 drv13 vdd vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xw13n wl13 drv13 vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

Xs14a s14m la_n2 vdd vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.42 pd=6.58 ps=3.28
Xs14b sel14 ha_n3 s14m vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.42 as=0.87 pd=3.28 ps=6.58
Xs14c sel14 la_n2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xs14d sel14 ha_n3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xd14p drv14 sel14 vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xd14n drv14 sel14 vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xw14p wl14 drv14 vdd vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xw14n wl14 drv14 vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

Xs15a s15m la_n3 vdd vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.42 pd=6.58 ps=3.28
Xs15b sel15 ha_n3 s15m vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.42 as=0.87 pd=3.28 ps=6.58
Xs15c sel15 la_n3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xs15d sel15 ha_n3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xd15p drv15 sel15 vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xd15n drv15 sel15 vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xw15p wl15 drv15 vdd vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xw15n wl15 drv15 vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends row_decoder
