.subckt tonsi_comparator s cmp ipk1 ipk2 ink1 ink2 sc sc_b st st_b vdd vss

* GATE BIAS
* ipk1 runs down two diodes, so the input settles at the drop of bias_a_z, near the middle of the window at every corner
xbias_a_n ipk1 ipk1 bias_x vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32
xbias_a_z bias_x bias_x vss vss sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xbias_b_dp bias_b_d bias_b_d vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
xbias_b_n bias_b_d ipk1 bias_y vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32
xbias_b_p vgp vgp bias_y bias_y sky130_fd_pr__pfet_01v8_lvt w=84 l=0.35 nf=12 ad=24.36 as=24.36 pd=175 ps=175
xbias_b_sink vgp ipk2 vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16 ; weak inversion, since vgp falls to 0.2 V at ss, -40 C
xipk2_end ipk2 ipk2 vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
* gate capacitors hold both gate lines against the input's jump when the switch closes
xhold_n vss ipk1 vss vss sky130_fd_pr__nfet_01v8 w=12 l=10 ad=3.48 as=3.48 pd=24.58 ps=24.58
xhold_p vdd vgp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=10 ad=3.48 as=3.48 pd=24.58 ps=24.58
c_vgn ipk1 vss 20f ; wire estimate
c_vgp vgp vss 20f ; wire estimate

* SPARE LINES
* the comparator needs only two lines; the other two end in diodes
xink1_end ink1 ink1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xink2_end ink2 ink2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* INPUT STAGE
* the pair is sized for +-50 uA within the window; mp sits in its own n-well on the input node, to keep its threshold low
xdp dp dp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=0.5 nf=8 ad=23.2 as=23.2 pd=164.6 ps=164.6
xmn dp ipk1 x vss sky130_fd_pr__nfet_01v8_lvt w=160 l=0.5 nf=16 ad=46.4 as=46.4 pd=329.3 ps=329.3
xmp dn vgp x x sky130_fd_pr__pfet_01v8_lvt w=336 l=0.35 nf=48 ad=97.44 as=97.44 pd=699.8 ps=699.8
xdn dn dn vss vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32
c_x x vss 80f ; n-well of mp and wire, estimate

* REPLICA STAGE
* a copy of the input stage with its input open gives the latch its zero-current reference
xdp_r dp_r dp_r vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=0.5 nf=8 ad=23.2 as=23.2 pd=164.6 ps=164.6
xmn_r dp_r ipk1 x_r vss sky130_fd_pr__nfet_01v8_lvt w=160 l=0.5 nf=16 ad=46.4 as=46.4 pd=329.3 ps=329.3
xmp_r dn_r vgp x_r x_r sky130_fd_pr__pfet_01v8_lvt w=336 l=0.35 nf=48 ad=97.44 as=97.44 pd=699.8 ps=699.8
xdn_r dn_r dn_r vss vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32
c_x_r x_r vss 80f ; n-well of mp_r and wire, estimate

* INPUT SWITCH
xsc_n s sc x vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=8 ad=11.6 as=11.6 pd=84.64 ps=84.64
xsc_p s sc_b x vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=8 ad=11.6 as=11.6 pd=84.64 ps=84.64

* CURRENT COMPARISON
c_o o vss 5f ; wire estimate
c_o_r o_r vss 5f ; wire estimate
xpc o dp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xnc o dn vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpc_r o_r dp_r vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xnc_r o_r dn_r vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58

* LATCH
* st low shorts the latch nodes and leaves the latch unpowered; st high lets the current difference tip it
xeq_n o st_b o_r vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xeq_p o st o_r vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhead lat_p st_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfoot lat_n st vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlat_p1 o o_r lat_p vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlat_n1 o o_r lat_n vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlat_p2 o_r o lat_p vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlat_n2 o_r o lat_n vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* OUTPUT
* both latch nodes see the same two gates, so the load on cmp does not reach the latch
xgate o_r st vss vss vdd vdd gate_out sky130_fd_sc_hd__and2_1
xgate_dummy o st vss vss vdd vdd gate_dummy sky130_fd_sc_hd__and2_1
xbuffer gate_out vss vss vdd vdd cmp sky130_fd_sc_hd__buf_1
xbuffer_dummy gate_dummy vss vss vdd vdd buffer_dummy sky130_fd_sc_hd__buf_1
.ends
