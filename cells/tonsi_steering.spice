.subckt tonsi_steering s inputa inputb inputp ipc1 ipc2 ipc3 ipc4 inc1 inc2 inc3 inc4 sa sa_b sk sk_b sb sb_b sp sp_b vdd vss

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

* HOLD CAPACITORS
* The cells kick their own lines: each amplifier load and bias source has its drain on a node that
* swings with s, and its gate on a line that only its diode holds. About 1 pF on each line divides
* such a kick; the hold devices are the lines' own types, so each takes its charge only past the
* threshold after power-down. More on inc1 held it better but kept the line from settling within
* the 1 us wake.
xholdipc1 vss ipc1 vss vss sky130_fd_pr__nfet_01v8 w=20 l=5 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32
xholdipc2 vss ipc2 vss vss sky130_fd_pr__nfet_01v8 w=20 l=5 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32
xholdipc4 vss ipc4 vss vss sky130_fd_pr__nfet_01v8 w=20 l=5 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32
xholdinc1 vdd inc1 vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=5 nf=4 ad=6.96 as=6.96 pd=50.32 ps=50.32
xholdinc2 vdd inc2 vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=5 nf=4 ad=6.96 as=6.96 pd=50.32 ps=50.32
xholdinc4 vdd inc4 vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=5 nf=4 ad=6.96 as=6.96 pd=50.32 ps=50.32

* WIRE ESTIMATES
cipc1 ipc1 vss 10f   ; wire estimate
cipc2 ipc2 vss 10f   ; wire estimate
cipc3 ipc3 vss 10f   ; wire estimate
cipc4 ipc4 vss 10f   ; wire estimate
cinc1 inc1 vss 10f   ; wire estimate
cinc2 inc2 vss 10f   ; wire estimate
cinc3 inc3 vss 10f   ; wire estimate
cinc4 inc4 vss 10f   ; wire estimate

* PARKING NODE
* a follower 20 uA above its sink holds park near the level of a sampling NMOS cell
xparkfollower vdd parkgate park vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=8 ad=11.6 as=11.6 pd=84.64 ps=84.64
xparksink park ipc3 vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=4 ad=2.32 as=2.32 pd=18.32 ps=18.32
xparksource parkgate inc3 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
xparkreplicafollower parkgate parkgate parkreplica vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; five times the follower's density lifts park above a cell at zero signal
xparkreplicamemory parkreplica parkreplica vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=4 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58   ; a memory at its bias density
cpark park vss 5f   ; wire estimate

* CELL INPUT WIRES
cinputa inputa vss 5f   ; wire estimate
cinputb inputb vss 5f   ; wire estimate
cinputp inputp vss 5f   ; wire estimate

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
