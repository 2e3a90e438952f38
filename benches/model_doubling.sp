Doubling error of the memory core, lean run for the model

.param mode=1
.param tclk={mode > 0.5 ? 62.5n : 250n}
.param scale={mode > 0.5 ? 1 : 0.25}
.param fullscale={40u*scale}

* SUPPLIES
vdd vdd 0 {vdd}
vss vss 0 0

* BIAS
ipc1 vdd ipc1 {5u*scale}
rpc1 ipc1 vss 10meg
cpc1 ipc1 vss 1p
ipc2 vdd ipc2 {5u*scale}
rpc2 ipc2 vss 10meg
cpc2 ipc2 vss 1p
ipc3 vdd ipc3 {5u*scale}
rpc3 ipc3 vss 10meg
cpc3 ipc3 vss 1p
ipc4 vdd ipc4 {5u*scale}
rpc4 ipc4 vss 10meg
cpc4 ipc4 vss 1p
inc1 inc1 vss {5u*scale}
rnc1 inc1 vss 10meg
cnc1 inc1 vss 1p
inc2 inc2 vss {5u*scale}
rnc2 inc2 vss 10meg
cnc2 inc2 vss 1p
inc3 inc3 vss {5u*scale}
rnc3 inc3 vss 10meg
cnc3 inc3 vss 1p
inc4 inc4 vss {5u*scale}
rnc4 inc4 vss 10meg
cnc4 inc4 vss 1p

* SWITCH DRIVERS
* the core's lines come from the macro's own drivers, the bench's steering lines from a plain buffer pair
.subckt driver in out out_b vdd vss
xbuf in vss vss vdd vdd out sky130_fd_sc_hd__buf_4
xinv out vss vss vdd vdd out_b sky130_fd_sc_hd__inv_2
.ends

.subckt transmission a b en en_b vdd vss
xn a en b vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32
xp a en_b b vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32
.ends

* PHASES
* One period is four CLK phases. Gates close while CLK is high, steering changes after the rising edge
* and every switch-off comes 1 ns after the switch-on it pairs with. A first period at full scale
* settles the core, then each point takes one period, and cell P is read in phase 1 of the next.
vgaf gaf_source vss pwl(0 0 {0.2n} 0 {0.2n+200p} {vdd*mode} {0.45*tclk} {vdd*mode} {0.45*tclk+200p} 0 {tclk+0.2n} 0 {tclk+0.2n+200p} {vdd*mode} {1.45*tclk} {vdd*mode} {1.45*tclk+200p} 0 {4*tclk} 0) r=0
rgaf gaf_source gaf_in 1k
vgas gas_source vss pwl(0 0 {0.2n} 0 {0.2n+200p} {vdd*(1-mode)} {0.45*tclk} {vdd*(1-mode)} {0.45*tclk+200p} 0 {tclk+0.2n} 0 {tclk+0.2n+200p} {vdd*(1-mode)} {1.45*tclk} {vdd*(1-mode)} {1.45*tclk+200p} 0 {4*tclk} 0) r=0
rgas gas_source gas_in 1k
vgbf gbf_source vss pwl(0 0 {0.2n} 0 {0.2n+200p} {vdd*mode} {0.45*tclk} {vdd*mode} {0.45*tclk+200p} 0 {tclk+0.2n} 0 {tclk+0.2n+200p} {vdd*mode} {1.45*tclk} {vdd*mode} {1.45*tclk+200p} 0 {2*tclk+0.2n} 0 {2*tclk+0.2n+200p} {vdd*mode} {2.45*tclk} {vdd*mode} {2.45*tclk+200p} 0 {4*tclk} 0) r=0
rgbf gbf_source gbf_in 1k
vgbs gbs_source vss pwl(0 0 {0.2n} 0 {0.2n+200p} {vdd*(1-mode)} {0.45*tclk} {vdd*(1-mode)} {0.45*tclk+200p} 0 {tclk+0.2n} 0 {tclk+0.2n+200p} {vdd*(1-mode)} {1.45*tclk} {vdd*(1-mode)} {1.45*tclk+200p} 0 {2*tclk+0.2n} 0 {2*tclk+0.2n+200p} {vdd*(1-mode)} {2.45*tclk} {vdd*(1-mode)} {2.45*tclk+200p} 0 {4*tclk} 0) r=0
rgbs gbs_source gbs_in 1k
vgpf gpf_source vss pwl(0 0 {tclk+0.2n} 0 {tclk+0.2n+200p} {vdd*mode} {1.45*tclk} {vdd*mode} {1.45*tclk+200p} 0 {2*tclk+0.2n} 0 {2*tclk+0.2n+200p} {vdd*mode} {2.45*tclk} {vdd*mode} {2.45*tclk+200p} 0 {3*tclk+0.2n} 0 {3*tclk+0.2n+200p} {vdd*mode} {3.45*tclk} {vdd*mode} {3.45*tclk+200p} 0 {4*tclk} 0) r=0
rgpf gpf_source gpf_in 1k
vgps gps_source vss pwl(0 0 {tclk+0.2n} 0 {tclk+0.2n+200p} {vdd*(1-mode)} {1.45*tclk} {vdd*(1-mode)} {1.45*tclk+200p} 0 {2*tclk+0.2n} 0 {2*tclk+0.2n+200p} {vdd*(1-mode)} {2.45*tclk} {vdd*(1-mode)} {2.45*tclk+200p} 0 {3*tclk+0.2n} 0 {3*tclk+0.2n+200p} {vdd*(1-mode)} {3.45*tclk} {vdd*(1-mode)} {3.45*tclk+200p} 0 {4*tclk} 0) r=0
rgps gps_source gps_in 1k
vsa sa_source vss pwl(0 {vdd} {1.3n} {vdd} {1.3n+200p} 0 {tclk+0.3n} 0 {tclk+0.3n+200p} {vdd} {2*tclk+1.3n} {vdd} {2*tclk+1.3n+200p} 0 {3*tclk+0.3n} 0 {3*tclk+0.3n+200p} {vdd} {4*tclk} {vdd}) r=0
rsa sa_source sa_in 1k
vsk sk_source vss pwl(0 0 {2*tclk+0.3n} 0 {2*tclk+0.3n+200p} {vdd} {3*tclk+1.3n} {vdd} {3*tclk+1.3n+200p} 0 {4*tclk} 0) r=0
rsk sk_source sk_in 1k
vsb sb_source vss pwl(0 {vdd} {1.3n} {vdd} {1.3n+200p} 0 {2*tclk+0.3n} 0 {2*tclk+0.3n+200p} {vdd} {4*tclk} {vdd}) r=0
rsb sb_source sb_in 1k
vsp sp_source vss pwl(0 {vdd} {tclk+1.3n} {vdd} {tclk+1.3n+200p} 0 {3*tclk+0.3n} 0 {3*tclk+0.3n+200p} {vdd} {4*tclk} {vdd}) r=0
rsp sp_source sp_in 1k
vsi si_source vss pwl(0 0 {tclk+0.3n} 0 {tclk+0.3n+200p} {vdd} {3*tclk+1.3n} {vdd} {3*tclk+1.3n+200p} 0 {4*tclk} 0) r=0
rsi si_source si_in 1k
xdrivesi si_in si si_b vdd vss driver
vsd sd_source vss pwl(0 {vdd} {tclk+1.3n} {vdd} {tclk+1.3n+200p} 0 {3*tclk+0.3n} 0 {3*tclk+0.3n+200p} {vdd} {4*tclk} {vdd}) r=0
rsd sd_source sd_in 1k
xdrivesd sd_in sd sd_b vdd vss driver
vsl sl_source vss pwl(0 0 {0.3n} 0 {0.3n+200p} {vdd} {tclk+1.3n} {vdd} {tclk+1.3n+200p} 0 {4*tclk} 0) r=0
rsl sl_source sl_in 1k
xdrivesl sl_in sl sl_b vdd vss driver

* CORE DRIVERS
xdrivers gaf_in gas_in gbf_in gbs_in gpf_in gps_in sa_in sk_in sb_in sp_in
+ gaf gaf_b gas gas_b gbf gbf_b gbs gbs_b gpf gpf_b gpf_p gpf_pd gps gps_b gps_p gps_pd
+ sa sa_b sk sk_b sb sb_b sp sp_b vdd vss tonsi_cell_drivers

* INPUT
* full scale, then 0, 1/4, 1/2, 3/4 and full scale, each changed while the input is dumped
iin vss in pwl(0 {fullscale} {3.5*tclk} {fullscale} {3.5*tclk+1n} 0 {7.5*tclk} 0 {7.5*tclk+1n} {0.25*fullscale} {11.5*tclk} {0.25*fullscale} {11.5*tclk+1n} {0.5*fullscale} {15.5*tclk} {0.5*fullscale} {15.5*tclk+1n} {0.75*fullscale} {19.5*tclk} {0.75*fullscale} {19.5*tclk+1n} {fullscale})
rin in vss 10meg
cin in vss 1p
xsteerin in meter si si_b vdd vss transmission
vmeter meter s 0

* INPUT DUMP
* the dump is a copy of a sampling NMOS cell, so the source's 1 pF sits at the level of s before it is switched there
xdumpin in dump sd sd_b vdd vss transmission
xdumpdiode dump dump vss vss sky130_fd_pr__nfet_01v8_lvt w=36 l=4 nf=4 ad=10.44 as=10.44 pd=74.32 ps=74.32
idumpbias vdd dump {35u*scale}
rdumpbias dump vss 10meg
cdumpbias dump vss 1p

* LOAD
* a sampling NMOS cell's memory and bias hold s while cell P is read
xsteerload s load_meter sl sl_b vdd vss transmission
vload load_meter load 0
xloaddiode load load vss vss sky130_fd_pr__nfet_01v8_lvt w=36 l=4 nf=4 ad=10.44 as=10.44 pd=74.32 ps=74.32
iloadbias vdd load {35u*scale}
rloadbias load vss 10meg
cloadbias load vss 1p

* DUT
cs s vss 0.2p   ; wire and device estimate
xcore inputa inputb inputp ipc1 ipc2 ipc4 inc1 inc2 inc4 gaf gaf_b gas gas_b gbf gbf_b gbs gbs_b
+ gpf gpf_b gpf_p gpf_pd gps gps_b gps_p gps_pd vdd vss tonsi_core
xsteering s inputa inputb inputp ipc1 ipc2 ipc3 ipc4 inc1 inc2 inc3 inc4 sa sa_b sk sk_b sb sb_b sp sp_b vdd vss tonsi_steering

* reltol 1e-4: the default leaves tens of nanoamperes of numerical error in the held currents; at
* tt fast 1e-4 stays within 3.2 nA of the doubling bench (1e-5) and takes 59 CPU seconds against 77
.options reltol=1e-4
.tran {tclk/1000} {25*tclk} 0 {tclk/100}
.save i(vmeter) i(vload)

* MEASURES
.meas tran point1_sample_a avg i(vmeter) from={5.4*tclk} to={5.45*tclk}
.meas tran point1_sample_b avg i(vmeter) from={6.4*tclk} to={6.45*tclk}
.meas tran point1_output avg i(vload) from={8.5*tclk} to={8.95*tclk}
.meas tran point1_sum_ua param='(point1_sample_a+point1_sample_b)*1e6'
.meas tran point1_error_na param='(point1_sample_a+point1_sample_b-point1_output)*1e9'
.meas tran point2_sample_a avg i(vmeter) from={9.4*tclk} to={9.45*tclk}
.meas tran point2_sample_b avg i(vmeter) from={10.4*tclk} to={10.45*tclk}
.meas tran point2_output avg i(vload) from={12.5*tclk} to={12.95*tclk}
.meas tran point2_sum_ua param='(point2_sample_a+point2_sample_b)*1e6'
.meas tran point2_error_na param='(point2_sample_a+point2_sample_b-point2_output)*1e9'
.meas tran point3_sample_a avg i(vmeter) from={13.4*tclk} to={13.45*tclk}
.meas tran point3_sample_b avg i(vmeter) from={14.4*tclk} to={14.45*tclk}
.meas tran point3_output avg i(vload) from={16.5*tclk} to={16.95*tclk}
.meas tran point3_sum_ua param='(point3_sample_a+point3_sample_b)*1e6'
.meas tran point3_error_na param='(point3_sample_a+point3_sample_b-point3_output)*1e9'
.meas tran point4_sample_a avg i(vmeter) from={17.4*tclk} to={17.45*tclk}
.meas tran point4_sample_b avg i(vmeter) from={18.4*tclk} to={18.45*tclk}
.meas tran point4_output avg i(vload) from={20.5*tclk} to={20.95*tclk}
.meas tran point4_sum_ua param='(point4_sample_a+point4_sample_b)*1e6'
.meas tran point4_error_na param='(point4_sample_a+point4_sample_b-point4_output)*1e9'
.meas tran point5_sample_a avg i(vmeter) from={21.4*tclk} to={21.45*tclk}
.meas tran point5_sample_b avg i(vmeter) from={22.4*tclk} to={22.45*tclk}
.meas tran point5_output avg i(vload) from={24.5*tclk} to={24.95*tclk}
.meas tran point5_sum_ua param='(point5_sample_a+point5_sample_b)*1e6'
.meas tran point5_error_na param='(point5_sample_a+point5_sample_b-point5_output)*1e9'
.control
set num_threads=1
.endc

.end
