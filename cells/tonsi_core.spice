.subckt tonsi_core s ipc1 ipc2 ipc3 ipc4 inc1 inc2 inc3 inc4 gaf gaf_b gas gas_b gbf gbf_b gbs gbs_b gpf gpf_b gps gps_b
+ sa sa_b sk sk_b sb sb_b sp sp_b vdd vss

* BIAS TERMINATIONS
* ipc1 cell P bias, ipc2 cell P amplifier, ipc3 parking sink, ipc4 bias amplifiers of A and B
xdiodeipc1 ipc1 ipc1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdiodeipc2 ipc2 ipc2 vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16   ; wide, so that the amplifier load it mirrors keeps a low saturation voltage
xdiodeipc3 ipc3 ipc3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdiodeipc4 ipc4 ipc4 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* inc1 A and B bias, inc2 A and B amplifiers, inc3 parking level, inc4 bias amplifier of P
xdiodeinc1 inc1 inc1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16   ; W/L 8 keeps the line above 0.45 V at 1.7 V and -40 C
xdiodeinc2 inc2 inc2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
xdiodeinc3 inc3 inc3 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
xdiodeinc4 inc4 inc4 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
cipc1 ipc1 vss 10f   ; wire estimate
cipc2 ipc2 vss 10f   ; wire estimate
cipc3 ipc3 vss 10f   ; wire estimate
cipc4 ipc4 vss 10f   ; wire estimate
cinc1 inc1 vss 10f   ; wire estimate
cinc2 inc2 vss 10f   ; wire estimate
cinc3 inc3 vss 10f   ; wire estimate
cinc4 inc4 vss 10f   ; wire estimate

* CELL A
xmemorya draina gatea vss vss sky130_fd_pr__nfet_01v8_lvt w=36 l=4 nf=4 ad=10.44 as=10.44 pd=74.32 ps=74.32   ; 144 um2, about 0.8 pF of gate at 0.36 mS
xcascodea inputa cascodea draina vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
xamplifiera cascodea draina vss vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32   ; 5 uA in weak inversion holds the memory drain near 0.44 V
xamplifierloada cascodea inc2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
* bias source J, 35 uA, with a regulated cascode because the input swings by up to 0.8 V
xbiasa biasa inc1 vdd vdd sky130_fd_pr__pfet_01v8 w=56 l=1 nf=14 ad=16.24 as=16.24 pd=120.12 ps=120.12
xbiascascodea inputa biascascodea biasa vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32
xbiasamplifiera biascascodea biasa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
xbiasamplifierloada biascascodea ipc4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* gate switches; each switch has two fingers, so that its one-finger dummy is exactly half of it
xgatefasta inputa gaf gatea vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=2 ad=0.4872 as=0.4872 pd=4.52 ps=4.52
xdummyfasta gatea gaf_b gatea vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgateslowa inputa gas gatea vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=2 ad=0.2436 as=0.2436 pd=2.84 ps=2.84
xdummyslowa gatea gas_b gatea vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cinputa inputa vss 5f   ; wire estimate
cgatea gatea vss 2f   ; wire estimate

* CELL B
xmemoryb drainb gateb vss vss sky130_fd_pr__nfet_01v8_lvt w=36 l=4 nf=4 ad=10.44 as=10.44 pd=74.32 ps=74.32   ; 144 um2, about 0.8 pF of gate at 0.36 mS
xcascodeb inputb cascodeb drainb vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
xamplifierb cascodeb drainb vss vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32   ; 5 uA in weak inversion holds the memory drain near 0.44 V
xamplifierloadb cascodeb inc2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
* bias source J, 35 uA, with a regulated cascode because the input swings by up to 0.8 V
xbiasb biasb inc1 vdd vdd sky130_fd_pr__pfet_01v8 w=56 l=1 nf=14 ad=16.24 as=16.24 pd=120.12 ps=120.12
xbiascascodeb inputb biascascodeb biasb vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32
xbiasamplifierb biascascodeb biasb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
xbiasamplifierloadb biascascodeb ipc4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* gate switches; each switch has two fingers, so that its one-finger dummy is exactly half of it
xgatefastb inputb gbf gateb vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=2 ad=0.4872 as=0.4872 pd=4.52 ps=4.52
xdummyfastb gateb gbf_b gateb vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgateslowb inputb gbs gateb vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=2 ad=0.2436 as=0.2436 pd=2.84 ps=2.84
xdummyslowb gateb gbs_b gateb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cinputb inputb vss 5f   ; wire estimate
cgateb gateb vss 2f   ; wire estimate

* CELL P
xmemoryp drainp gatep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=72 l=2 nf=8 ad=20.88 as=20.88 pd=148.64 ps=148.64   ; 144 um2, about 0.6 pF of gate at 0.35 mS
xcascodep inputp cascodep drainp vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 nf=12 ad=17.4 as=17.4 pd=126.96 ps=126.96   ; short and wide, to leave its gate room above the load at 1.7 V and -40 C
xamplifierp cascodep drainp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
xamplifierloadp cascodep ipc2 vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
* bias source J, 40 uA, regulated cascode
xbiasp biasp ipc1 vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=8 ad=4.64 as=4.64 pd=36.64 ps=36.64
xbiascascodep inputp biascascodep biasp vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
xbiasamplifierp biascascodep biasp vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
xbiasamplifierloadp biascascodep inc4 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* complementary gate switches with a half-size dummy on each half
* The n halves are nfet_01v8_lvt because at 1.7 V and -40 C the gate sits near 0.84 V, where nfet_01v8
* and pfet_01v8_lvt both barely conduct and the sampling loop would ring.
xgatefastp_n inputp gpf gatep vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 nf=2 ad=0.29 as=0.29 pd=3.16 ps=3.16
xdummyfastp_n gatep gpf_b gatep vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xgatefastp_p inputp gpf_b gatep vdd sky130_fd_pr__pfet_01v8_lvt w=2.52 l=0.35 nf=2 ad=0.7308 as=0.7308 pd=6.2 ps=6.2
xdummyfastp_p gatep gpf gatep vdd sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.35 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xgateslowp_n inputp gps gatep vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.5 nf=2 ad=0.2436 as=0.2436 pd=2.84 ps=2.84
xdummyslowp_n gatep gps_b gatep vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgateslowp_p inputp gps_b gatep vdd sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.35 nf=2 ad=0.3654 as=0.3654 pd=3.68 ps=3.68
xdummyslowp_p gatep gps gatep vdd sky130_fd_pr__pfet_01v8_lvt w=0.63 l=0.35 nf=1 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
cinputp inputp vss 5f   ; wire estimate
cgatep gatep vss 2f   ; wire estimate

* PARKING NODE
* a follower 20 uA above its sink holds park near the level of a sampling NMOS cell
xparkfollower vdd parkgate park vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=8 ad=11.6 as=11.6 pd=84.64 ps=84.64
xparksink park ipc3 vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=4 ad=2.32 as=2.32 pd=18.32 ps=18.32
xparksource parkgate inc3 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
xparkreplicafollower parkgate parkgate parkreplica vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; five times the follower's density lifts park above a cell at zero signal
xparkreplicamemory parkreplica parkreplica vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=4 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58   ; a memory at its bias density
cpark park vss 5f   ; wire estimate

* STEERING
* lvt transmission gates, since s sits mid-rail where nfet_01v8 and pfet_01v8 starve at 1.7 V
xsteera_n inputa sa s vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
xsteera_p inputa sa_b s vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
xparka inputa sk park vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsteerb_n inputb sb s vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
xsteerb_p inputb sb_b s vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
xsteerp_n inputp sp s vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16   ; narrower, so that its resistance damps cell P's sampling against the load on s
xsteerp_p inputp sp_b s vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 nf=2 ad=1.74 as=1.74 pd=13.16 ps=13.16
.ends
