.subckt tonsi_core inputa inputb inputp ipc1 ipc2 ipc4 inc1 inc2 inc4 gaf gaf_b gas gas_b gbf gbf_b gbs gbs_b
+ gpf gpf_b gpf_p gpf_pd gps gps_b gps_p gps_pd vdd vss

* CELL A
xmemorya draina gatea vss vss sky130_fd_pr__nfet_01v8_lvt w=48 l=3 nf=4 ad=13.92 as=13.92 pd=98.32 ps=98.32   ; 144 um2 at W/L 16, whose gm lets the cell settle from full scale behind the source's 1 pF at 85 C
xcascodea inputa cascodea draina vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
xamplifiera cascodea draina vss vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32   ; 5 uA in weak inversion holds the memory drain near 0.44 V
xamplifierloada cascodea inc2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
xcompensationa vss cascodea vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; about 50 fF on the amplifier output, which damps the loop
* bias source J, 35 uA, with a regulated cascode because the input swings by up to 0.8 V
xbiasa biasa inc1 vdd vdd sky130_fd_pr__pfet_01v8 w=56 l=1 nf=14 ad=16.24 as=16.24 pd=120.12 ps=120.12
xbiascascodea inputa biascascodea biasa vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32
xbiasamplifiera biascascodea biasa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
xbiasamplifierloada biascascodea ipc4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbiascompensationa vdd biascascodea vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* gate switches in one finger: two fingers round a shared input strip coupled the input into the gate twice as much
xgatefasta inputa gaf gatea vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xdummyfasta gatea gaf_b gatea vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgateslowa inputa gas gatea vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdummyslowa gatea gas_b gatea vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* CELL B
xmemoryb drainb gateb vss vss sky130_fd_pr__nfet_01v8_lvt w=48 l=3 nf=4 ad=13.92 as=13.92 pd=98.32 ps=98.32   ; 144 um2 at W/L 16, whose gm lets the cell settle from full scale behind the source's 1 pF at 85 C
xcascodeb inputb cascodeb drainb vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
xamplifierb cascodeb drainb vss vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32   ; 5 uA in weak inversion holds the memory drain near 0.44 V
xamplifierloadb cascodeb inc2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
xcompensationb vss cascodeb vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; about 50 fF on the amplifier output, which damps the loop
* bias source J, 35 uA, with a regulated cascode because the input swings by up to 0.8 V
xbiasb biasb inc1 vdd vdd sky130_fd_pr__pfet_01v8 w=56 l=1 nf=14 ad=16.24 as=16.24 pd=120.12 ps=120.12
xbiascascodeb inputb biascascodeb biasb vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32
xbiasamplifierb biascascodeb biasb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
xbiasamplifierloadb biascascodeb ipc4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbiascompensationb vdd biascascodeb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* gate switches in one finger: two fingers round a shared input strip coupled the input into the gate twice as much
xgatefastb inputb gbf gateb vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xdummyfastb gateb gbf_b gateb vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgateslowb inputb gbs gateb vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdummyslowb gateb gbs_b gateb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* CELL P
xmemoryp drainp gatep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=72 l=2 nf=8 ad=20.88 as=20.88 pd=148.64 ps=148.64   ; 144 um2, about 0.6 pF of gate at 0.35 mS
xcascodep inputp cascodep drainp vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 nf=12 ad=17.4 as=17.4 pd=126.96 ps=126.96   ; short and wide, to leave its gate room above the load at 1.7 V and -40 C
xamplifierp cascodep drainp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=1 nf=3 ad=8.7 as=8.7 pd=61.74 ps=61.74   ; sets P's Vsd, 0.69 V at 1.7 V and -40 C, where its cascode needs the room, and 0.32 V at 85 C
xamplifierloadp cascodep ipc2 vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
xcompensationp vdd cascodep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; about 50 fF on the amplifier output, which damps the loop
* bias source J, 40 uA, regulated cascode
xbiasp biasp ipc1 vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=8 ad=4.64 as=4.64 pd=36.64 ps=36.64
xbiascascodep inputp biascascodep biasp vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
xbiasamplifierp biascascodep biasp vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
xbiasamplifierloadp biascascodep inc4 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbiascompensationp vss biascascodep vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* complementary gate switches with a half-size dummy on each half; each half and its dummy have their own
* drive lines, so that both dummies turn on only after their switch halves are off
* The n halves are nfet_01v8_lvt because at 1.7 V and -40 C the gate sits near 0.71 V, where nfet_01v8
* and pfet_01v8_lvt both barely conduct and the sampling loop would ring. The pfet_01v8_lvt halves and
* their dummies carry most of the doubling spread under mismatch; narrower ones starved the loop.
* The fast n half is 1.4/0.35 rather than 1/0.5, because with the higher resistance the loop still rang
* at 1.7 V and -40 C and left P tens of nanoamperes short after a step from full scale.
xgatefastp_n inputp gpf gatep vss sky130_fd_pr__nfet_01v8_lvt w=1.4 l=0.35 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
xdummyfastp_n gatep gpf_b gatep vss sky130_fd_pr__nfet_01v8_lvt w=0.7 l=0.35 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98
xgatefastp_p inputp gpf_p gatep vdd sky130_fd_pr__pfet_01v8_lvt w=2.52 l=0.35 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xdummyfastp_p gatep gpf_pd gatep vdd sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.35 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xgateslowp_n inputp gps gatep vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdummyslowp_n gatep gps_b gatep vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgateslowp_p inputp gps_p gatep vdd sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.35 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xdummyslowp_p gatep gps_pd gatep vdd sky130_fd_pr__pfet_01v8_lvt w=0.63 l=0.35 nf=1 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
.ends
