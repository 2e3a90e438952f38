Doubling error of the memory cells in the converter's loop

.param mode=1
.param tclk={mode > 0.5 ? 62.5n : 250n}
.param fullscale={mode > 0.5 ? 40u : 10u}
.param tedge=200p

* POINTS
* A warm-up pair at full scale, then one pair of periods a point, as the first two periods of a
* conversion. Each decision is set here, where the controller would take it from the comparator.
.param input0={fullscale}
.param input1=0
.param input2={0.25*fullscale}
.param input3={0.5*fullscale}
.param input4={0.75*fullscale}
.param input5={fullscale}
.param bit0=1
.param bit1=0
.param bit2=0
.param bit3=1
.param bit4=1
.param bit5=1

* SUPPLIES
vdd vdd 0 {vdd}
vss vss 0 0

* CONTROL PINS
vmode mode_source vss {mode*vdd}
rmode mode_source mode 1k
vpd pd_source vss 0
rpd pd_source pd 1k

* REFERENCE
* 40 uA into the pin through the bench source's own 10 MOhm and 1 pF
iref 0 iref_source 40u
rref iref_source 0 10meg
cref iref_source 0 1p
vref_meter iref_source iref 0

* INPUT
* drawn out of the pin, changed while the input mirror is dumped
iin iin_source 0 pwl(0 {input0} {3.5*tclk} {input0} {3.5*tclk+1n} {input1} {11.5*tclk} {input1} {11.5*tclk+1n} {input2}
+ {19.5*tclk} {input2} {19.5*tclk+1n} {input3} {27.5*tclk} {input3} {27.5*tclk+1n} {input4} {35.5*tclk} {input4} {35.5*tclk+1n} {input5})
rin iin_source 0 10meg
cin iin_source 0 1p
vin_meter iin iin_source 0
* the operating point otherwise may settle with the pin far below ground and the mirror off
.nodeset v(iin)={vdd/2}

* ENABLES
* Each pair of periods follows the controller's decode for the first two periods of a conversion.
* Gates close while CLK is high, steering changes after the rising edge, and every switch-off comes
* 1 ns after the switch-on it pairs with. Each enable reaches its driver through 1 kOhm.
vgaf gaf_source vss pwl(0 0 {0.2n} 0 {0.2n+tedge} {vdd*mode} {0.45*tclk} {vdd*mode} {0.45*tclk+tedge} 0 {tclk+0.2n} 0 {tclk+0.2n+tedge} {vdd*mode} {1.45*tclk} {vdd*mode} {1.45*tclk+tedge} 0 {4*tclk} 0) r=0
rgaf gaf_source gaf_en 1k
vgas gas_source vss pwl(0 0 {0.2n} 0 {0.2n+tedge} {vdd*(1-mode)} {0.45*tclk} {vdd*(1-mode)} {0.45*tclk+tedge} 0 {tclk+0.2n} 0 {tclk+0.2n+tedge} {vdd*(1-mode)} {1.45*tclk} {vdd*(1-mode)} {1.45*tclk+tedge} 0 {4*tclk} 0) r=0
rgas gas_source gas_en 1k
vgbf gbf_source vss pwl(0 0 {0.2n} 0 {0.2n+tedge} {vdd*mode} {0.45*tclk} {vdd*mode} {0.45*tclk+tedge} 0 {tclk+0.2n} 0 {tclk+0.2n+tedge} {vdd*mode} {1.45*tclk} {vdd*mode} {1.45*tclk+tedge} 0 {2*tclk+0.2n} 0 {2*tclk+0.2n+tedge} {vdd*mode} {2.45*tclk} {vdd*mode} {2.45*tclk+tedge} 0 {4*tclk} 0) r=0
rgbf gbf_source gbf_en 1k
vgbs gbs_source vss pwl(0 0 {0.2n} 0 {0.2n+tedge} {vdd*(1-mode)} {0.45*tclk} {vdd*(1-mode)} {0.45*tclk+tedge} 0 {tclk+0.2n} 0 {tclk+0.2n+tedge} {vdd*(1-mode)} {1.45*tclk} {vdd*(1-mode)} {1.45*tclk+tedge} 0 {2*tclk+0.2n} 0 {2*tclk+0.2n+tedge} {vdd*(1-mode)} {2.45*tclk} {vdd*(1-mode)} {2.45*tclk+tedge} 0 {4*tclk} 0) r=0
rgbs gbs_source gbs_en 1k
vgpf gpf_source vss pwl(0 0 {tclk+0.2n} 0 {tclk+0.2n+tedge} {vdd*mode} {1.45*tclk} {vdd*mode} {1.45*tclk+tedge} 0 {2*tclk+0.2n} 0 {2*tclk+0.2n+tedge} {vdd*mode} {2.45*tclk} {vdd*mode} {2.45*tclk+tedge} 0 {3*tclk+0.2n} 0 {3*tclk+0.2n+tedge} {vdd*mode} {3.45*tclk} {vdd*mode} {3.45*tclk+tedge} 0 {7*tclk+0.2n} 0 {7*tclk+0.2n+tedge} {vdd*mode} {7.45*tclk} {vdd*mode} {7.45*tclk+tedge} 0 {8*tclk} 0) r=0
rgpf gpf_source gpf_en 1k
vgps gps_source vss pwl(0 0 {tclk+0.2n} 0 {tclk+0.2n+tedge} {vdd*(1-mode)} {1.45*tclk} {vdd*(1-mode)} {1.45*tclk+tedge} 0 {2*tclk+0.2n} 0 {2*tclk+0.2n+tedge} {vdd*(1-mode)} {2.45*tclk} {vdd*(1-mode)} {2.45*tclk+tedge} 0 {3*tclk+0.2n} 0 {3*tclk+0.2n+tedge} {vdd*(1-mode)} {3.45*tclk} {vdd*(1-mode)} {3.45*tclk+tedge} 0 {7*tclk+0.2n} 0 {7*tclk+0.2n+tedge} {vdd*(1-mode)} {7.45*tclk} {vdd*(1-mode)} {7.45*tclk+tedge} 0 {8*tclk} 0) r=0
rgps gps_source gps_en 1k
vsa sa_source vss pwl(0 {vdd} {1.3n} {vdd} {1.3n+tedge} 0 {tclk+0.3n} 0 {tclk+0.3n+tedge} {vdd} {2*tclk+1.3n} {vdd} {2*tclk+1.3n+tedge} 0 {3*tclk+0.3n} 0 {3*tclk+0.3n+tedge} {vdd} {4*tclk} {vdd}) r=0
rsa sa_source sa_en 1k
vsk sk_source vss pwl(0 0 {2*tclk+0.3n} 0 {2*tclk+0.3n+tedge} {vdd} {3*tclk+1.3n} {vdd} {3*tclk+1.3n+tedge} 0 {4*tclk} 0) r=0
rsk sk_source sk_en 1k
vsb sb_source vss pwl(0 {vdd} {1.3n} {vdd} {1.3n+tedge} 0 {2*tclk+0.3n} 0 {2*tclk+0.3n+tedge} {vdd} {4*tclk} {vdd}) r=0
rsb sb_source sb_en 1k
vsp sp_source vss pwl(0 {vdd} {tclk+1.3n} {vdd} {tclk+1.3n+tedge} 0 {3*tclk+0.3n} 0 {3*tclk+0.3n+tedge} {vdd} {8*tclk} {vdd}) r=0
rsp sp_source sp_en 1k
vsi si_source vss pwl(0 0 {tclk+0.3n} 0 {tclk+0.3n+tedge} {vdd} {3*tclk+1.3n} {vdd} {3*tclk+1.3n+tedge} 0 {8*tclk} 0) r=0
rsi si_source si_en 1k
vsc sc_source vss pwl(0 0 {0.3n} 0 {0.3n+tedge} {vdd} {tclk+1.3n} {vdd} {tclk+1.3n+tedge} 0 {4*tclk} 0) r=0
rsc sc_source sc_en 1k
vst st_source vss pwl(0 0 {0.45*tclk} 0 {0.45*tclk+tedge} {vdd} {1.45*tclk} {vdd} {1.45*tclk+tedge} 0 {4*tclk} 0) r=0
rst st_source st_en 1k
* the reference is on s in phase 1 and, after a decision of 1, in phases 2 and 3
vsr sr_source vss pwl(0 0 {0.3n} 0 {0.3n+tedge} {vdd} {tclk+1.3n} {vdd} {tclk+1.3n+tedge} 0
+ {4*tclk+0.3n} 0 {4*tclk+0.3n+tedge} {vdd} {(5+2*bit0)*tclk+1.3n} {vdd} {(5+2*bit0)*tclk+1.3n+tedge} 0
+ {8*tclk+0.3n} 0 {8*tclk+0.3n+tedge} {vdd} {9*tclk+1.3n} {vdd} {9*tclk+1.3n+tedge} 0
+ {12*tclk+0.3n} 0 {12*tclk+0.3n+tedge} {vdd} {(13+2*bit1)*tclk+1.3n} {vdd} {(13+2*bit1)*tclk+1.3n+tedge} 0
+ {16*tclk+0.3n} 0 {16*tclk+0.3n+tedge} {vdd} {17*tclk+1.3n} {vdd} {17*tclk+1.3n+tedge} 0
+ {20*tclk+0.3n} 0 {20*tclk+0.3n+tedge} {vdd} {(21+2*bit2)*tclk+1.3n} {vdd} {(21+2*bit2)*tclk+1.3n+tedge} 0
+ {24*tclk+0.3n} 0 {24*tclk+0.3n+tedge} {vdd} {25*tclk+1.3n} {vdd} {25*tclk+1.3n+tedge} 0
+ {28*tclk+0.3n} 0 {28*tclk+0.3n+tedge} {vdd} {(29+2*bit3)*tclk+1.3n} {vdd} {(29+2*bit3)*tclk+1.3n+tedge} 0
+ {32*tclk+0.3n} 0 {32*tclk+0.3n+tedge} {vdd} {33*tclk+1.3n} {vdd} {33*tclk+1.3n+tedge} 0
+ {36*tclk+0.3n} 0 {36*tclk+0.3n+tedge} {vdd} {(37+2*bit4)*tclk+1.3n} {vdd} {(37+2*bit4)*tclk+1.3n+tedge} 0
+ {40*tclk+0.3n} 0 {40*tclk+0.3n+tedge} {vdd} {41*tclk+1.3n} {vdd} {41*tclk+1.3n+tedge} 0
+ {44*tclk+0.3n} 0 {44*tclk+0.3n+tedge} {vdd} {(45+2*bit5)*tclk+1.3n} {vdd} {(45+2*bit5)*tclk+1.3n+tedge} 0)
rsr sr_source sr_en 1k

* CONVERTER
.include loop.inc

* reltol 1e-4: the default leaves tens of nanoamperes of numerical error in the held currents, and
* gear with 1e-5 moved no point by more than 4 nA
.options reltol=1e-4 klu
.tran {tclk/1000} {47*tclk} 0 {tclk/100}
.save i(vmirrors) i(vcellp) v(s)

* MEASURES
* A and B sample the input mirror's output in phases 2 and 3 of the first period. In the next, P gives
* out their sum to the comparator and the reference in phase 1, read before the strobe, then to A and
* to B in phases 2 and 3; the doubling error is A + B less what A and B take from P.
.meas tran point1_sample_a avg i(vmirrors) from={9.4*tclk} to={9.45*tclk}
.meas tran point1_sample_b avg i(vmirrors) from={10.4*tclk} to={10.45*tclk}
.meas tran point1_output1 avg i(vcellp) from={12.35*tclk} to={12.4*tclk}
.meas tran point1_output2 avg i(vcellp) from={13.4*tclk} to={13.45*tclk}
.meas tran point1_output3 avg i(vcellp) from={14.4*tclk} to={14.45*tclk}
.meas tran point1_s2_v find v(s) at={9.44*tclk}
.meas tran point1_s3_v find v(s) at={10.44*tclk}
.meas tran point1_s4_v find v(s) at={11.44*tclk}
.meas tran point1_iin_ua param='(point1_sample_a+point1_sample_b)*0.5e6'
.meas tran point1_decision_error_na param='(point1_sample_a+point1_sample_b-point1_output1)*1e9'
.meas tran point1_error_na param='(point1_sample_a+point1_sample_b-(point1_output2+point1_output3)/2)*1e9'
.meas tran point2_sample_a avg i(vmirrors) from={17.4*tclk} to={17.45*tclk}
.meas tran point2_sample_b avg i(vmirrors) from={18.4*tclk} to={18.45*tclk}
.meas tran point2_output1 avg i(vcellp) from={20.35*tclk} to={20.4*tclk}
.meas tran point2_output2 avg i(vcellp) from={21.4*tclk} to={21.45*tclk}
.meas tran point2_output3 avg i(vcellp) from={22.4*tclk} to={22.45*tclk}
.meas tran point2_s2_v find v(s) at={17.44*tclk}
.meas tran point2_s3_v find v(s) at={18.44*tclk}
.meas tran point2_s4_v find v(s) at={19.44*tclk}
.meas tran point2_iin_ua param='(point2_sample_a+point2_sample_b)*0.5e6'
.meas tran point2_decision_error_na param='(point2_sample_a+point2_sample_b-point2_output1)*1e9'
.meas tran point2_error_na param='(point2_sample_a+point2_sample_b-(point2_output2+point2_output3)/2)*1e9'
.meas tran point3_sample_a avg i(vmirrors) from={25.4*tclk} to={25.45*tclk}
.meas tran point3_sample_b avg i(vmirrors) from={26.4*tclk} to={26.45*tclk}
.meas tran point3_output1 avg i(vcellp) from={28.35*tclk} to={28.4*tclk}
.meas tran point3_output2 avg i(vcellp) from={29.4*tclk} to={29.45*tclk}
.meas tran point3_output3 avg i(vcellp) from={30.4*tclk} to={30.45*tclk}
.meas tran point3_s2_v find v(s) at={25.44*tclk}
.meas tran point3_s3_v find v(s) at={26.44*tclk}
.meas tran point3_s4_v find v(s) at={27.44*tclk}
.meas tran point3_iin_ua param='(point3_sample_a+point3_sample_b)*0.5e6'
.meas tran point3_decision_error_na param='(point3_sample_a+point3_sample_b-point3_output1)*1e9'
.meas tran point3_error_na param='(point3_sample_a+point3_sample_b-(point3_output2+point3_output3)/2)*1e9'
.meas tran point4_sample_a avg i(vmirrors) from={33.4*tclk} to={33.45*tclk}
.meas tran point4_sample_b avg i(vmirrors) from={34.4*tclk} to={34.45*tclk}
.meas tran point4_output1 avg i(vcellp) from={36.35*tclk} to={36.4*tclk}
.meas tran point4_output2 avg i(vcellp) from={37.4*tclk} to={37.45*tclk}
.meas tran point4_output3 avg i(vcellp) from={38.4*tclk} to={38.45*tclk}
.meas tran point4_s2_v find v(s) at={33.44*tclk}
.meas tran point4_s3_v find v(s) at={34.44*tclk}
.meas tran point4_s4_v find v(s) at={35.44*tclk}
.meas tran point4_iin_ua param='(point4_sample_a+point4_sample_b)*0.5e6'
.meas tran point4_decision_error_na param='(point4_sample_a+point4_sample_b-point4_output1)*1e9'
.meas tran point4_error_na param='(point4_sample_a+point4_sample_b-(point4_output2+point4_output3)/2)*1e9'
.meas tran point5_sample_a avg i(vmirrors) from={41.4*tclk} to={41.45*tclk}
.meas tran point5_sample_b avg i(vmirrors) from={42.4*tclk} to={42.45*tclk}
.meas tran point5_output1 avg i(vcellp) from={44.35*tclk} to={44.4*tclk}
.meas tran point5_output2 avg i(vcellp) from={45.4*tclk} to={45.45*tclk}
.meas tran point5_output3 avg i(vcellp) from={46.4*tclk} to={46.45*tclk}
.meas tran point5_s2_v find v(s) at={41.44*tclk}
.meas tran point5_s3_v find v(s) at={42.44*tclk}
.meas tran point5_s4_v find v(s) at={43.44*tclk}
.meas tran point5_iin_ua param='(point5_sample_a+point5_sample_b)*0.5e6'
.meas tran point5_decision_error_na param='(point5_sample_a+point5_sample_b-point5_output1)*1e9'
.meas tran point5_error_na param='(point5_sample_a+point5_sample_b-(point5_output2+point5_output3)/2)*1e9'
.meas tran error_na param='max(max(max(max(abs(point1_error_na), abs(point2_error_na)), abs(point3_error_na)), abs(point4_error_na)), abs(point5_error_na))'

.control
set num_threads=1
.endc

.end
