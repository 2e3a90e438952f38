.subckt tonsi_comparator s cmp ipk1 ipk2 ink1 ink2 sc sc_b st st_b gpf gpf_b gps gps_b vdd vss

* GATE BIAS
* ipk1 runs down two diodes, so the input settles at the drop of bias_a_z; each replica is two thirds of its follower
xbias_a_n ipk1 ipk1 bias_x vss sky130_fd_pr__nfet_01v8_lvt w=13.4 l=0.5 nf=2 ad=1.943 as=1.943 pd=14.18 ps=14.18
xbias_a_z bias_x bias_x vss vss sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xbias_b_dp bias_b_d bias_b_d vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
xbias_b_n bias_b_d ipk1 bias_y vss sky130_fd_pr__nfet_01v8_lvt w=13.4 l=0.5 nf=2 ad=1.943 as=1.943 pd=14.18 ps=14.18
xbias_b_p vgp vgp bias_y bias_y sky130_fd_pr__pfet_01v8_lvt w=28 l=0.35 nf=4 ad=6.09 as=6.09 pd=45.74 ps=45.74
xbias_b_sink vgp ipk2 vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16 ; weak inversion, since vgp falls to 0.2 V at ss, -40 C
xipk2_end ipk2 ipk2 vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
* gate capacitors hold both gate lines against the input's jump when the switch closes
xhold_n vss ipk1 vss vss sky130_fd_pr__nfet_01v8 w=12 l=10 ad=3.48 as=3.48 pd=24.58 ps=24.58
xhold_p vdd vgp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=10 ad=3.48 as=3.48 pd=24.58 ps=24.58
c_vgn ipk1 vss 20f ; wire estimate
c_vgp vgp vss 20f ; wire estimate

* SPARE LINES
* ink1 and ink2 are left open, so their sinks in the bias tree draw nothing

* INPUT STAGE
* class AB, 7.5 uA quiescent, which sets how fast s settles after the comparator joins it
xdp dp dp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.4 nf=2 ad=1.45 as=1.45 pd=11.16 ps=11.16 ; small, so its copy adds little capacitance to o
xmn dp ipk1 x vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=4 ad=2.9 as=2.9 pd=22.32 ps=22.32
xmp dn vgp x x sky130_fd_pr__pfet_01v8_lvt w=42 l=0.35 nf=6 ad=12.18 as=12.18 pd=87.5 ps=87.5
xdn dn dn vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.4 nf=2 ad=0.725 as=0.725 pd=5.58 ps=5.58
c_x x vss 20f ; n-well of mp and wire, estimate

* INPUT SWITCH
xsc_n s sc x vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
xsc_p s sc_b x vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16

* CURRENT DIFFERENCE
* both followers reach o at twice their current, so current into s pulls o down twice as hard
xpc o dp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.4 nf=4 ad=2.9 as=2.9 pd=22.32 ps=22.32
xnc o dn vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.4 nf=2 ad=1.45 as=1.45 pd=11.16 ps=11.16
xj o bias_b_d vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; 1.25 uA, with pc's lead over nc the memory sinks about 3 uA
c_o o vss 5f ; wire estimate

* OFFSET MEMORY
* o is diode-connected through P's gate switches while the input is off s, and opens at the falling edge of phase 4,
* so the memory holds the stage's own offset through phase 1; its error is the switch's charge over the time constant
xmemory o g vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmemory_cap vss g vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgate_fast o gpf g vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=2 ad=0.2436 as=0.2436 pd=2.84 ps=2.84
xdummy_fast g gpf_b g vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgate_slow o gps g vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=2 ad=0.2436 as=0.2436 pd=2.84 ps=2.84
xdummy_slow g gps_b g vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* REFERENCE LEVEL
* o's level at zero input, held on its own capacitor so that the latch's kick stays off the memory gate
xlevel_cap vss r vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; large, so the latch pair's coupling and the switch's charge move r little
xlevel_fast o gpf r vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=2 ad=0.2436 as=0.2436 pd=2.84 ps=2.84
xlevel_dummy_fast r gpf_b r vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlevel_slow o gps r vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=2 ad=0.2436 as=0.2436 pd=2.84 ps=2.84
xlevel_dummy_slow r gps_b r vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* SAMPLING
* o and r are held at the strobe on the gain stage's inputs, so the stage and the latch reach neither of them
xsample_o_n o st_b held_o vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; low threshold, since o sits near 0.9 V at 1.7 V and -40 C; narrow, since the halves' charge mismatch lands on the held inputs
xsample_o_p o st held_o vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsample_r_n r st_b held_r vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsample_r_p r st held_r vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* GAIN STAGE
* Its offset is stored as the input stage's. In phase 4 o and r are one node and each load memory samples its
* own side's current. In phase 1 the outputs stay shorted until the strobe, so the step at the start of the
* phase cannot drive them apart. Each output is the drain of the other side's input, so it follows its own side.
xgain_tail gain_tail ipk2 vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
xgain_in_o gain_r held_o gain_tail vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16 ; the latch's former input pair, so o sees the same load
xgain_in_r gain_o held_r gain_tail vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16
xgain_memory_o gain_o gain_gate_o vdd vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=2 nf=2 ad=8.7 as=8.7 pd=61.16 ps=61.16 ; large, so the two loads hold nearly the same level
xgain_diode_o gain_o gain_o vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; a sixteenth of the load, which sets the gain
xgain_fast_o gain_o gpf_b gain_gate_o vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 nf=2 ad=0.2436 as=0.2436 pd=2.84 ps=2.84
xgain_dummy_fast_o gain_gate_o gpf gain_gate_o vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgain_slow_o gain_o gps_b gain_gate_o vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 nf=2 ad=0.2436 as=0.2436 pd=2.84 ps=2.84
xgain_dummy_slow_o gain_gate_o gps gain_gate_o vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgain_memory_r gain_r gain_gate_r vdd vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=2 nf=2 ad=8.7 as=8.7 pd=61.16 ps=61.16
xgain_diode_r gain_r gain_r vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgain_fast_r gain_r gpf_b gain_gate_r vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 nf=2 ad=0.2436 as=0.2436 pd=2.84 ps=2.84
xgain_dummy_fast_r gain_gate_r gpf gain_gate_r vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgain_slow_r gain_r gps_b gain_gate_r vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 nf=2 ad=0.2436 as=0.2436 pd=2.84 ps=2.84
xgain_dummy_slow_r gain_gate_r gps gain_gate_r vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* the short opens at the strobe in its middle device, so its charge falls alike on both outputs
xgain_short_o gain_o sc_b short_o vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgain_short short_o st short_r vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgain_short_r short_r sc_b gain_r vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
c_gain_o gain_o vss 5f ; wire estimate
c_gain_r gain_r vss 5f ; wire estimate

* STROBE DELAY
* The latch fires about 9 ns after the strobe (34 ns in slow mode), once the gain stage has settled.
* A copy of ipk2 discharges the delay node, so the delay follows the mode.
xdelay_charge delay st vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdelay_switch delay st delay_source vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdelay_sink delay_source ipk2 vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
xdelay_cap vss delay vss vss sky130_fd_pr__nfet_01v8 w=2 l=1.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdelay_invert delay vss vss vdd vdd late sky130_fd_sc_hd__inv_1
xdelay_complement late vss vss vdd vdd late_b sky130_fd_sc_hd__inv_1
c_delay delay vss 2f ; wire estimate

* LATCH
* a steady tail, a copy of ipk2; late low holds both sides high
xtail tail ipk2 vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
xin_o side_o gain_o tail vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; its offset is divided by the gain stage's
xin_r side_r gain_r tail vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlat_n1 out_o out_r side_o vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; at 1/0.15 um the cross-coupled pairs spread the threshold more than the input pair
xlat_n2 out_r out_o side_r vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlat_p1 out_o out_r vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlat_p2 out_r out_o vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xreset_o out_o late vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xreset_r out_r late vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xreset_side_o side_o late vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xreset_side_r side_r late vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* OUTPUT
* cmp rises only once out_r has fallen, that is when o lay below r (current into s); both sides see the same two gates
xgate out_r late_b vss vss vdd vdd gate_out sky130_fd_sc_hd__nor2_1
xgate_dummy out_o late_b vss vss vdd vdd gate_dummy sky130_fd_sc_hd__nor2_1
xbuffer gate_out vss vss vdd vdd cmp sky130_fd_sc_hd__buf_1
xbuffer_dummy gate_dummy vss vss vdd vdd buffer_dummy sky130_fd_sc_hd__buf_1
.ends
