.subckt tonsi_mirrors iin s mode vrefn vrefm ipm1 inm1 si si_b sid sid_b sr sr_b srd srd_b vdd vss

* INPUT MIRROR
* each side holds its lower drain one source-gate drop of its amplifier below vdd, so both lower devices see the same drain
* voltage and the ratio holds even where they leave saturation at 85 C
* the pin's gates are as large as the wake allows: 30/2.5 already leaves the output 1.1 LSB short when code 3
* is sampled 1 us after release at ss, -40 C, and the pin's 0.7 V at 40 uA rules out a narrower or pfet_01v8 pair
xin_1 in_e iin vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=2 nf=4 ad=6.96 as=6.96 pd=50.32 ps=50.32 ; wide enough to keep the pin above 0.7 V at 40 uA, ss, 1.7 V
xin_2 iin in_g in_e vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=1 nf=8 ad=13.92 as=13.92 pd=100.6 ps=100.6
xin_a in_g in_e vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32 ; weak inversion, so the held drop stays below the pin's at low current
xin_j in_g ipm1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xout_1 out_e iin vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=2 nf=4 ad=6.96 as=6.96 pd=50.32 ps=50.32
xout_2 in_out out_g out_e vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=1 nf=8 ad=13.92 as=13.92 pd=100.6 ps=100.6
xout_a out_g out_e vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32
xout_j out_g ipm1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* AMPLIFIER BIAS
* two units end ipm1, so each amplifier gets half of it
xbias_1 ipm1 ipm1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbias_2 ipm1 ipm1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
c_iin iin vdd 20f ; wire estimate
c_in_g in_g vdd 10f ; wire estimate
c_out_g out_g vdd 10f ; wire estimate

* INPUT STEERING
xsi_n in_out si s vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsi_p in_out si_b s vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsid_n in_out sid in_dump vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsid_p in_out sid_b in_dump vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xin_dump in_dump in_dump vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; sits near the level of s, so the cascode stays saturated while dumped

* REFERENCE MIRROR
* each unit matches one of the four in the bias stack
* units b to d are switched off in slow mode by grounding their cascode gates; they draw nothing there rather than being dumped
xmodeinv mode vss vss vdd vdd mode_b sky130_fd_sc_hd__inv_1
xfast_n vrefm mode vrefm_fast vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfast_p vrefm mode_b vrefm_fast vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfast_off vrefm_fast mode_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrefa1 refa vrefn vss vss sky130_fd_pr__nfet_01v8 w=21.8 l=14 nf=2 ad=6.322 as=6.322 pd=44.76 ps=44.76 ; 305 um2 for matching; W/L 1.6 leaves the cascode saturated with s at 0.42 V, ff and 85 C
xrefa2 ref_out vrefm refa vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16
xrefb1 refb vrefn vss vss sky130_fd_pr__nfet_01v8 w=21.8 l=14 nf=2 ad=6.322 as=6.322 pd=44.76 ps=44.76
xrefb2 ref_out vrefm_fast refb vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16
xrefc1 refc vrefn vss vss sky130_fd_pr__nfet_01v8 w=21.8 l=14 nf=2 ad=6.322 as=6.322 pd=44.76 ps=44.76
xrefc2 ref_out vrefm_fast refc vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16
xrefd1 refd vrefn vss vss sky130_fd_pr__nfet_01v8 w=21.8 l=14 nf=2 ad=6.322 as=6.322 pd=44.76 ps=44.76
xrefd2 ref_out vrefm_fast refd vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16
c_vrefn vrefn vss 20f ; wire estimate
c_vrefm vrefm vss 20f ; wire estimate
c_ref_out ref_out vss 10f ; wire estimate
c_in_out in_out vss 10f ; wire estimate

* REFERENCE STEERING
xsr_n ref_out sr s vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsr_p ref_out sr_b s vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsrd_n ref_out srd inm1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* the p halves of the switches are standard-threshold devices: low-threshold ones leaked up to 0.5 uA at 85 C
* whenever one side sat near vdd (the dump in operation, the whole output in power-down)
xsrd_p ref_out srd_b inm1 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* the dump diode also ends inm1, so it always conducts and stays near the level of s
xref_dump inm1 inm1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends
