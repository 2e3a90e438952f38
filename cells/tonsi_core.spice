.subckt tonsi_core s ipc1 ipc2 ipc3 ipc4 inc1 inc2 inc3 inc4 gaf gaf_b gas gas_b gbf gbf_b gbs gbs_b gpf gpf_b gps gps_b sa sa_b sk sk_b sb sb_b sp sp_b vdd vss

* BIAS TERMINATIONS
xndiodebias ipc1 ipc1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xndiodeamp ipc2 ipc2 vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
xndiodepark ipc3 ipc3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xndiodereg ipc4 ipc4 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpdiodebias inc1 inc1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
xpdiodeamp inc2 inc2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
xpdiodepark inc3 inc3 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
xpdiodereg inc4 inc4 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
cipc1 ipc1 vss 10f   ; wire estimate
cipc2 ipc2 vss 10f   ; wire estimate
cipc3 ipc3 vss 10f   ; wire estimate
cipc4 ipc4 vss 10f   ; wire estimate
cinc1 inc1 vss 10f   ; wire estimate
cinc2 inc2 vss 10f   ; wire estimate
cinc3 inc3 vss 10f   ; wire estimate
cinc4 inc4 vss 10f   ; wire estimate

* CELL A
xmema da ga vss vss sky130_fd_pr__nfet_01v8_lvt w=36 l=4 nf=4 ad=10.44 as=10.44 pd=74.32 ps=74.32   ; about 0.8 pF of gate holds the sample
xcasca xa ca da vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
xampa ca da vss vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32   ; weak inversion keeps the memory drain low
xloada ca inc2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
xbiasa ja inc1 vdd vdd sky130_fd_pr__pfet_01v8 w=56 l=1 nf=14 ad=16.24 as=16.24 pd=120.12 ps=120.12
xbiascasca xa ka ja vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32
xbiasampa ka ja vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
xbiasloada ka ipc4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgatefasta xa gaf ga vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=2 ad=0.4872 as=0.4872 pd=4.52 ps=4.52
xdummyfasta ga gaf_b ga vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   ; half size
xgateslowa xa gas ga vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=2 ad=0.2436 as=0.2436 pd=2.84 ps=2.84
xdummyslowa ga gas_b ga vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; half size
cxa xa vss 5f   ; wire estimate
cga ga vss 2f   ; wire estimate

* CELL B
xmemb db gb vss vss sky130_fd_pr__nfet_01v8_lvt w=36 l=4 nf=4 ad=10.44 as=10.44 pd=74.32 ps=74.32   ; about 0.8 pF of gate holds the sample
xcascb xb cb db vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
xampb cb db vss vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32   ; weak inversion keeps the memory drain low
xloadb cb inc2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
xbiasb jb inc1 vdd vdd sky130_fd_pr__pfet_01v8 w=56 l=1 nf=14 ad=16.24 as=16.24 pd=120.12 ps=120.12
xbiascascb xb kb jb vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32
xbiasampb kb jb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
xbiasloadb kb ipc4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgatefastb xb gbf gb vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=2 ad=0.4872 as=0.4872 pd=4.52 ps=4.52
xdummyfastb gb gbf_b gb vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   ; half size
xgateslowb xb gbs gb vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=2 ad=0.2436 as=0.2436 pd=2.84 ps=2.84
xdummyslowb gb gbs_b gb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; half size
cxb xb vss 5f   ; wire estimate
cgb gb vss 2f   ; wire estimate

* CELL P
xmemp dp gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=72 l=2 nf=8 ad=20.88 as=20.88 pd=148.64 ps=148.64   ; about 0.8 pF of gate holds the sample
xcascp xp cp dp vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 nf=12 ad=17.4 as=17.4 pd=126.96 ps=126.96
xampp cp dp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16   ; weak inversion keeps the memory drain near vdd
xloadp cp ipc2 vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
xbiasp jp ipc1 vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=8 ad=4.64 as=4.64 pd=36.64 ps=36.64
xbiascascp xp kp jp vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
xbiasampp kp jp vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
xbiasloadp kp inc4 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgatefastpn xp gpf gp vss sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.5 nf=2 ad=0.3654 as=0.3654 pd=3.68 ps=3.68
xdummyfastpn gp gpf_b gp vss sky130_fd_pr__nfet_01v8_lvt w=0.63 l=0.5 nf=1 ad=0.1827 as=0.1827 pd=1.84 ps=1.84   ; half size
xgatefastpp xp gpf_b gp vdd sky130_fd_pr__pfet_01v8_lvt w=2.52 l=0.35 nf=2 ad=0.7308 as=0.7308 pd=6.2 ps=6.2
xdummyfastpp gp gpf gp vdd sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.35 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1   ; half size
xgateslowpn xp gps gp vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 nf=2 ad=0.29 as=0.29 pd=3.16 ps=3.16
xdummyslowpn gp gps_b gp vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; half size
xgateslowpp xp gps_b gp vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 nf=2 ad=0.2436 as=0.2436 pd=2.84 ps=2.84
xdummyslowpp gp gps gp vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; half size
cxp xp vss 5f   ; wire estimate
cgp gp vss 2f   ; wire estimate

* PARKING NODE
xfollower vdd vk park vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=8 ad=11.6 as=11.6 pd=84.64 ps=84.64
xsink park ipc3 vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=4 ad=2.32 as=2.32 pd=18.32 ps=18.32
xrepsource vk inc3 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
xrepfollower vk vk vr vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrepmemory vr vr vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=4 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* STEERING
xsteeran xa sa s vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
xsteerap xa sa_b s vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
xparka xa sk park vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsteerbn xb sb s vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
xsteerbp xb sb_b s vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
xsteerpn xp sp s vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xsteerpp xp sp_b s vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 nf=2 ad=1.74 as=1.74 pd=13.16 ps=13.16
cpark park vss 5f   ; wire estimate
.ends
