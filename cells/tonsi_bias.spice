.subckt tonsi_bias iref mode pd vrefn vrefc vrefm ipc1 ipc2 ipc3 ipc4 inc1 inc2 inc3 inc4 ipk1 ipk2 ink1 ink2 ipm1 inm1 vdd vss

* CONTROL COMPLEMENTS
xpdinv pd vss vss vdd vdd pd_b sky130_fd_sc_hd__inv_1
xmodeinv mode vss vss vdd vdd mode_b sky130_fd_sc_hd__inv_1

* REFERENCE STACK
* four units of 10 uA, the same devices as the reference mirror's outputs
xrefa1 refa vrefn vss vss sky130_fd_pr__nfet_01v8 w=21.8 l=14 nf=2 ad=6.322 as=6.322 pd=44.76 ps=44.76 ; W/L 1.6 keeps Vdsat near 0.24 V at ff and 85 C
xrefa2 iref vrefc refa vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16
xrefb1 refb vrefn vss vss sky130_fd_pr__nfet_01v8 w=21.8 l=14 nf=2 ad=6.322 as=6.322 pd=44.76 ps=44.76
xrefb2 iref vrefc refb vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16
xrefc1 refc vrefn vss vss sky130_fd_pr__nfet_01v8 w=21.8 l=14 nf=2 ad=6.322 as=6.322 pd=44.76 ps=44.76
xrefc2 iref vrefc refc vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16
xrefd1 refd vrefn vss vss sky130_fd_pr__nfet_01v8 w=21.8 l=14 nf=2 ad=6.322 as=6.322 pd=44.76 ps=44.76
xrefd2 iref vrefc refd vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16
* the diode connection opens in power-down, so a current left on the pin lifts it instead of flowing
xdiode_n iref pd_b vrefn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdiode_p iref pd vrefn vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xvrefn_off vrefn pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; long, so its leakage at 85 C stays off the reference
c_vrefn vrefn vss 20f ; wire estimate

* CASCODE BIAS
* an uncascoded copy feeds the cascode diode, so the cascode gate comes up before the stack conducts
xcas_n1 cas_p vrefn vss vss sky130_fd_pr__nfet_01v8 w=3.66 l=8 ad=1.0614 as=1.0614 pd=7.9 ps=7.9
xcas_p1 cas_p cas_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcas_p2 vrefc cas_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcas_diode vrefc vrefc vss vss sky130_fd_pr__nfet_01v8 w=0.9 l=6 ad=0.261 as=0.261 pd=2.38 ps=2.38 ; long, so each unit keeps about 0.3 V across it
xcas_p_off cas_p pd_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xvrefc_off vrefc pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
c_vrefc vrefc vss 20f ; wire estimate

* MIRROR CASCODE BIAS
* The reference mirror's cascode gate has a leg of its own. Its output steps by up to 0.9 V as it is
* steered between s and its dump, and on vrefc those steps moved the stack, vrefn and every bias line.
* The leg runs eight copies of the cascode diode and its source, so vrefm recovers from each step in
* a few nanoseconds and the mirror's lower drains, which couple into vrefn, follow it back.
xcasm_n1 casm_p vrefn vss vss sky130_fd_pr__nfet_01v8 w=3.66 l=8 ad=1.0614 as=1.0614 pd=7.9 ps=7.9
xcasm_p1 casm_p casm_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcasm_p2a vrefm casm_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcasm_p2b vrefm casm_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcasm_p2c vrefm casm_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcasm_p2d vrefm casm_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcasm_p2e vrefm casm_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcasm_p2f vrefm casm_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcasm_p2g vrefm casm_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcasm_p2h vrefm casm_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcasm_diodea vrefm vrefm vss vss sky130_fd_pr__nfet_01v8 w=0.9 l=6 ad=0.261 as=0.261 pd=2.38 ps=2.38
xcasm_diodeb vrefm vrefm vss vss sky130_fd_pr__nfet_01v8 w=0.9 l=6 ad=0.261 as=0.261 pd=2.38 ps=2.38
xcasm_diodec vrefm vrefm vss vss sky130_fd_pr__nfet_01v8 w=0.9 l=6 ad=0.261 as=0.261 pd=2.38 ps=2.38
xcasm_dioded vrefm vrefm vss vss sky130_fd_pr__nfet_01v8 w=0.9 l=6 ad=0.261 as=0.261 pd=2.38 ps=2.38
xcasm_diodee vrefm vrefm vss vss sky130_fd_pr__nfet_01v8 w=0.9 l=6 ad=0.261 as=0.261 pd=2.38 ps=2.38
xcasm_diodef vrefm vrefm vss vss sky130_fd_pr__nfet_01v8 w=0.9 l=6 ad=0.261 as=0.261 pd=2.38 ps=2.38
xcasm_diodeg vrefm vrefm vss vss sky130_fd_pr__nfet_01v8 w=0.9 l=6 ad=0.261 as=0.261 pd=2.38 ps=2.38
xcasm_diodeh vrefm vrefm vss vss sky130_fd_pr__nfet_01v8 w=0.9 l=6 ad=0.261 as=0.261 pd=2.38 ps=2.38
xcasm_p_off casm_p pd_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xvrefm_off vrefm pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
c_vrefm vrefm vss 20f ; wire estimate

* MODE SELECT
* three of every four sub-units take their cascode gate from vrefc_fast, which is grounded in slow mode
xfast_n vrefc mode vrefc_fast vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfast_p vrefc mode_b vrefc_fast vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfast_off vrefc_fast mode_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
c_vrefc_fast vrefc_fast vss 20f ; wire estimate

* PMOS MASTER
* sub-units of 1.25 uA: 1.83 um makes up for the narrow-width loss at the unit's gate voltage
xmastera1 mastera vrefn vss vss sky130_fd_pr__nfet_01v8 w=1.83 l=8 ad=0.5307 as=0.5307 pd=4.24 ps=4.24
xmastera2 bias_p vrefc mastera vss sky130_fd_pr__nfet_01v8 w=1.1 l=0.5 ad=0.319 as=0.319 pd=2.78 ps=2.78
xmasterb1 masterb vrefn vss vss sky130_fd_pr__nfet_01v8 w=1.83 l=8 ad=0.5307 as=0.5307 pd=4.24 ps=4.24
xmasterb2 bias_p vrefc_fast masterb vss sky130_fd_pr__nfet_01v8 w=1.1 l=0.5 ad=0.319 as=0.319 pd=2.78 ps=2.78
xmasterc1 masterc vrefn vss vss sky130_fd_pr__nfet_01v8 w=1.83 l=8 ad=0.5307 as=0.5307 pd=4.24 ps=4.24
xmasterc2 bias_p vrefc_fast masterc vss sky130_fd_pr__nfet_01v8 w=1.1 l=0.5 ad=0.319 as=0.319 pd=2.78 ps=2.78
xmasterd1 masterd vrefn vss vss sky130_fd_pr__nfet_01v8 w=1.83 l=8 ad=0.5307 as=0.5307 pd=4.24 ps=4.24
xmasterd2 bias_p vrefc_fast masterd vss sky130_fd_pr__nfet_01v8 w=1.1 l=0.5 ad=0.319 as=0.319 pd=2.78 ps=2.78
xmaster_p1 master_p bias_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmaster_p2 bias_p bias_pc master_p vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6
xbias_p_off bias_p pd_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PMOS CASCODE BIAS
xpcasa1 pcasa vrefn vss vss sky130_fd_pr__nfet_01v8 w=1.83 l=8 ad=0.5307 as=0.5307 pd=4.24 ps=4.24
xpcasa2 bias_pc vrefc pcasa vss sky130_fd_pr__nfet_01v8 w=1.1 l=0.5 ad=0.319 as=0.319 pd=2.78 ps=2.78
xpcasb1 pcasb vrefn vss vss sky130_fd_pr__nfet_01v8 w=1.83 l=8 ad=0.5307 as=0.5307 pd=4.24 ps=4.24
xpcasb2 bias_pc vrefc_fast pcasb vss sky130_fd_pr__nfet_01v8 w=1.1 l=0.5 ad=0.319 as=0.319 pd=2.78 ps=2.78
xpcasc1 pcasc vrefn vss vss sky130_fd_pr__nfet_01v8 w=1.83 l=8 ad=0.5307 as=0.5307 pd=4.24 ps=4.24
xpcasc2 bias_pc vrefc_fast pcasc vss sky130_fd_pr__nfet_01v8 w=1.1 l=0.5 ad=0.319 as=0.319 pd=2.78 ps=2.78
xpcasd1 pcasd vrefn vss vss sky130_fd_pr__nfet_01v8 w=1.83 l=8 ad=0.5307 as=0.5307 pd=4.24 ps=4.24
xpcasd2 bias_pc vrefc_fast pcasd vss sky130_fd_pr__nfet_01v8 w=1.1 l=0.5 ad=0.319 as=0.319 pd=2.78 ps=2.78
xpcas_diode bias_pc bias_pc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; small, so the line sources keep 0.15 to 0.5 V across them
xbias_pc_off bias_pc pd_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
c_bias_p bias_p vdd 30f ; wire estimate
c_bias_pc bias_pc vdd 30f ; wire estimate

* SOURCED LINES
xipc1_1 ipc1_s bias_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xipc1_2 ipc1 bias_pc ipc1_s vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6
xipc1_off ipc1 pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xipc2_1 ipc2_s bias_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xipc2_2 ipc2 bias_pc ipc2_s vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6
xipc2_off ipc2 pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xipc3_1 ipc3_s bias_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xipc3_2 ipc3 bias_pc ipc3_s vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6
xipc3_off ipc3 pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xipc4_1 ipc4_s bias_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xipc4_2 ipc4 bias_pc ipc4_s vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6
xipc4_off ipc4 pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xipk1_1 ipk1_s bias_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xipk1_2 ipk1 bias_pc ipk1_s vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6
xipk1_off ipk1 pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xipk2_1 ipk2_s bias_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xipk2_2 ipk2 bias_pc ipk2_s vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6
xipk2_off ipk2 pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xipm1_1 ipm1_s bias_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xipm1_2 ipm1 bias_pc ipm1_s vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6
xipm1_off ipm1 pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* SUNK LINES
* every sunk line has its own four sub-units, so slow mode keeps exactly one of four
xinc1a1 inc1a vrefn vss vss sky130_fd_pr__nfet_01v8 w=1.83 l=8 ad=0.5307 as=0.5307 pd=4.24 ps=4.24
xinc1a2 inc1 vrefc inc1a vss sky130_fd_pr__nfet_01v8 w=1.1 l=0.5 ad=0.319 as=0.319 pd=2.78 ps=2.78
xinc1b1 inc1b vrefn vss vss sky130_fd_pr__nfet_01v8 w=1.83 l=8 ad=0.5307 as=0.5307 pd=4.24 ps=4.24
xinc1b2 inc1 vrefc_fast inc1b vss sky130_fd_pr__nfet_01v8 w=1.1 l=0.5 ad=0.319 as=0.319 pd=2.78 ps=2.78
xinc1c1 inc1c vrefn vss vss sky130_fd_pr__nfet_01v8 w=1.83 l=8 ad=0.5307 as=0.5307 pd=4.24 ps=4.24
xinc1c2 inc1 vrefc_fast inc1c vss sky130_fd_pr__nfet_01v8 w=1.1 l=0.5 ad=0.319 as=0.319 pd=2.78 ps=2.78
xinc1d1 inc1d vrefn vss vss sky130_fd_pr__nfet_01v8 w=1.83 l=8 ad=0.5307 as=0.5307 pd=4.24 ps=4.24
xinc1d2 inc1 vrefc_fast inc1d vss sky130_fd_pr__nfet_01v8 w=1.1 l=0.5 ad=0.319 as=0.319 pd=2.78 ps=2.78
xinc1_off inc1 pd_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xinc2a1 inc2a vrefn vss vss sky130_fd_pr__nfet_01v8 w=1.83 l=8 ad=0.5307 as=0.5307 pd=4.24 ps=4.24
xinc2a2 inc2 vrefc inc2a vss sky130_fd_pr__nfet_01v8 w=1.1 l=0.5 ad=0.319 as=0.319 pd=2.78 ps=2.78
xinc2b1 inc2b vrefn vss vss sky130_fd_pr__nfet_01v8 w=1.83 l=8 ad=0.5307 as=0.5307 pd=4.24 ps=4.24
xinc2b2 inc2 vrefc_fast inc2b vss sky130_fd_pr__nfet_01v8 w=1.1 l=0.5 ad=0.319 as=0.319 pd=2.78 ps=2.78
xinc2c1 inc2c vrefn vss vss sky130_fd_pr__nfet_01v8 w=1.83 l=8 ad=0.5307 as=0.5307 pd=4.24 ps=4.24
xinc2c2 inc2 vrefc_fast inc2c vss sky130_fd_pr__nfet_01v8 w=1.1 l=0.5 ad=0.319 as=0.319 pd=2.78 ps=2.78
xinc2d1 inc2d vrefn vss vss sky130_fd_pr__nfet_01v8 w=1.83 l=8 ad=0.5307 as=0.5307 pd=4.24 ps=4.24
xinc2d2 inc2 vrefc_fast inc2d vss sky130_fd_pr__nfet_01v8 w=1.1 l=0.5 ad=0.319 as=0.319 pd=2.78 ps=2.78
xinc2_off inc2 pd_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xinc3a1 inc3a vrefn vss vss sky130_fd_pr__nfet_01v8 w=1.83 l=8 ad=0.5307 as=0.5307 pd=4.24 ps=4.24
xinc3a2 inc3 vrefc inc3a vss sky130_fd_pr__nfet_01v8 w=1.1 l=0.5 ad=0.319 as=0.319 pd=2.78 ps=2.78
xinc3b1 inc3b vrefn vss vss sky130_fd_pr__nfet_01v8 w=1.83 l=8 ad=0.5307 as=0.5307 pd=4.24 ps=4.24
xinc3b2 inc3 vrefc_fast inc3b vss sky130_fd_pr__nfet_01v8 w=1.1 l=0.5 ad=0.319 as=0.319 pd=2.78 ps=2.78
xinc3c1 inc3c vrefn vss vss sky130_fd_pr__nfet_01v8 w=1.83 l=8 ad=0.5307 as=0.5307 pd=4.24 ps=4.24
xinc3c2 inc3 vrefc_fast inc3c vss sky130_fd_pr__nfet_01v8 w=1.1 l=0.5 ad=0.319 as=0.319 pd=2.78 ps=2.78
xinc3d1 inc3d vrefn vss vss sky130_fd_pr__nfet_01v8 w=1.83 l=8 ad=0.5307 as=0.5307 pd=4.24 ps=4.24
xinc3d2 inc3 vrefc_fast inc3d vss sky130_fd_pr__nfet_01v8 w=1.1 l=0.5 ad=0.319 as=0.319 pd=2.78 ps=2.78
xinc3_off inc3 pd_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xinc4a1 inc4a vrefn vss vss sky130_fd_pr__nfet_01v8 w=1.83 l=8 ad=0.5307 as=0.5307 pd=4.24 ps=4.24
xinc4a2 inc4 vrefc inc4a vss sky130_fd_pr__nfet_01v8 w=1.1 l=0.5 ad=0.319 as=0.319 pd=2.78 ps=2.78
xinc4b1 inc4b vrefn vss vss sky130_fd_pr__nfet_01v8 w=1.83 l=8 ad=0.5307 as=0.5307 pd=4.24 ps=4.24
xinc4b2 inc4 vrefc_fast inc4b vss sky130_fd_pr__nfet_01v8 w=1.1 l=0.5 ad=0.319 as=0.319 pd=2.78 ps=2.78
xinc4c1 inc4c vrefn vss vss sky130_fd_pr__nfet_01v8 w=1.83 l=8 ad=0.5307 as=0.5307 pd=4.24 ps=4.24
xinc4c2 inc4 vrefc_fast inc4c vss sky130_fd_pr__nfet_01v8 w=1.1 l=0.5 ad=0.319 as=0.319 pd=2.78 ps=2.78
xinc4d1 inc4d vrefn vss vss sky130_fd_pr__nfet_01v8 w=1.83 l=8 ad=0.5307 as=0.5307 pd=4.24 ps=4.24
xinc4d2 inc4 vrefc_fast inc4d vss sky130_fd_pr__nfet_01v8 w=1.1 l=0.5 ad=0.319 as=0.319 pd=2.78 ps=2.78
xinc4_off inc4 pd_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xink1a1 ink1a vrefn vss vss sky130_fd_pr__nfet_01v8 w=1.83 l=8 ad=0.5307 as=0.5307 pd=4.24 ps=4.24
xink1a2 ink1 vrefc ink1a vss sky130_fd_pr__nfet_01v8 w=1.1 l=0.5 ad=0.319 as=0.319 pd=2.78 ps=2.78
xink1b1 ink1b vrefn vss vss sky130_fd_pr__nfet_01v8 w=1.83 l=8 ad=0.5307 as=0.5307 pd=4.24 ps=4.24
xink1b2 ink1 vrefc_fast ink1b vss sky130_fd_pr__nfet_01v8 w=1.1 l=0.5 ad=0.319 as=0.319 pd=2.78 ps=2.78
xink1c1 ink1c vrefn vss vss sky130_fd_pr__nfet_01v8 w=1.83 l=8 ad=0.5307 as=0.5307 pd=4.24 ps=4.24
xink1c2 ink1 vrefc_fast ink1c vss sky130_fd_pr__nfet_01v8 w=1.1 l=0.5 ad=0.319 as=0.319 pd=2.78 ps=2.78
xink1d1 ink1d vrefn vss vss sky130_fd_pr__nfet_01v8 w=1.83 l=8 ad=0.5307 as=0.5307 pd=4.24 ps=4.24
xink1d2 ink1 vrefc_fast ink1d vss sky130_fd_pr__nfet_01v8 w=1.1 l=0.5 ad=0.319 as=0.319 pd=2.78 ps=2.78
xink1_off ink1 pd_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xink2a1 ink2a vrefn vss vss sky130_fd_pr__nfet_01v8 w=1.83 l=8 ad=0.5307 as=0.5307 pd=4.24 ps=4.24
xink2a2 ink2 vrefc ink2a vss sky130_fd_pr__nfet_01v8 w=1.1 l=0.5 ad=0.319 as=0.319 pd=2.78 ps=2.78
xink2b1 ink2b vrefn vss vss sky130_fd_pr__nfet_01v8 w=1.83 l=8 ad=0.5307 as=0.5307 pd=4.24 ps=4.24
xink2b2 ink2 vrefc_fast ink2b vss sky130_fd_pr__nfet_01v8 w=1.1 l=0.5 ad=0.319 as=0.319 pd=2.78 ps=2.78
xink2c1 ink2c vrefn vss vss sky130_fd_pr__nfet_01v8 w=1.83 l=8 ad=0.5307 as=0.5307 pd=4.24 ps=4.24
xink2c2 ink2 vrefc_fast ink2c vss sky130_fd_pr__nfet_01v8 w=1.1 l=0.5 ad=0.319 as=0.319 pd=2.78 ps=2.78
xink2d1 ink2d vrefn vss vss sky130_fd_pr__nfet_01v8 w=1.83 l=8 ad=0.5307 as=0.5307 pd=4.24 ps=4.24
xink2d2 ink2 vrefc_fast ink2d vss sky130_fd_pr__nfet_01v8 w=1.1 l=0.5 ad=0.319 as=0.319 pd=2.78 ps=2.78
xink2_off ink2 pd_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xinm1a1 inm1a vrefn vss vss sky130_fd_pr__nfet_01v8 w=1.83 l=8 ad=0.5307 as=0.5307 pd=4.24 ps=4.24
xinm1a2 inm1 vrefc inm1a vss sky130_fd_pr__nfet_01v8 w=1.1 l=0.5 ad=0.319 as=0.319 pd=2.78 ps=2.78
xinm1b1 inm1b vrefn vss vss sky130_fd_pr__nfet_01v8 w=1.83 l=8 ad=0.5307 as=0.5307 pd=4.24 ps=4.24
xinm1b2 inm1 vrefc_fast inm1b vss sky130_fd_pr__nfet_01v8 w=1.1 l=0.5 ad=0.319 as=0.319 pd=2.78 ps=2.78
xinm1c1 inm1c vrefn vss vss sky130_fd_pr__nfet_01v8 w=1.83 l=8 ad=0.5307 as=0.5307 pd=4.24 ps=4.24
xinm1c2 inm1 vrefc_fast inm1c vss sky130_fd_pr__nfet_01v8 w=1.1 l=0.5 ad=0.319 as=0.319 pd=2.78 ps=2.78
xinm1d1 inm1d vrefn vss vss sky130_fd_pr__nfet_01v8 w=1.83 l=8 ad=0.5307 as=0.5307 pd=4.24 ps=4.24
xinm1d2 inm1 vrefc_fast inm1d vss sky130_fd_pr__nfet_01v8 w=1.1 l=0.5 ad=0.319 as=0.319 pd=2.78 ps=2.78
xinm1_off inm1 pd_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends
