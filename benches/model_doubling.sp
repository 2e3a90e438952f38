Doubling error of the memory cells in the converter's loop, lean run for the model

.param mode=1
.param tclk={mode > 0.5 ? 62.5n : 250n}
.param fullscale={mode > 0.5 ? 40u : 10u}
.param tedge=200p

* POINTS
* As the doubling bench, with a warm-up pair at full scale and three points.
.param bit0=1
.param bit1=0
.param bit2=1
.param bit3=1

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
* full scale, then 0, half and full scale, drawn out of the pin and changed while the input
* mirror is dumped
iin iin_source 0 pwl(0 {fullscale} {3.5*tclk} {fullscale} {3.5*tclk+1n} 0 {11.5*tclk} 0 {11.5*tclk+1n} {0.5*fullscale}
+ {19.5*tclk} {0.5*fullscale} {19.5*tclk+1n} {fullscale})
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
+ {28*tclk+0.3n} 0 {28*tclk+0.3n+tedge} {vdd} {(29+2*bit3)*tclk+1.3n} {vdd} {(29+2*bit3)*tclk+1.3n+tedge} 0)
rsr sr_source sr_en 1k

* CONVERTER
.include loop.inc

* reltol 1e-4: the default leaves tens of nanoamperes of numerical error in the held currents.
* KLU is left out: its gmin stepping has failed at ss_cold, which voids the codes runs.
.options reltol=1e-4
.tran {tclk/1000} {31*tclk} 0 {tclk/100}
.save i(vmirrors) i(vcellp)

* MEASURES
* A and B sample the input mirror's output in phases 2 and 3 of the first period, and the error is
* their sum less what A and B take from P in phases 2 and 3 of the next. Phase 1 is not read: at
* ss_cold P's cascode leaves saturation there at 60 uA and more, which moves no decision.
.meas tran point1_sample_a avg i(vmirrors) from={9.4*tclk} to={9.45*tclk}
.meas tran point1_sample_b avg i(vmirrors) from={10.4*tclk} to={10.45*tclk}
.meas tran point1_output2 avg i(vcellp) from={13.4*tclk} to={13.45*tclk}
.meas tran point1_output3 avg i(vcellp) from={14.4*tclk} to={14.45*tclk}
.meas tran point1_sum_ua param='(point1_sample_a+point1_sample_b)*1e6'
.meas tran point1_error_na param='(point1_sample_a+point1_sample_b-(point1_output2+point1_output3)/2)*1e9'
.meas tran point2_sample_a avg i(vmirrors) from={17.4*tclk} to={17.45*tclk}
.meas tran point2_sample_b avg i(vmirrors) from={18.4*tclk} to={18.45*tclk}
.meas tran point2_output2 avg i(vcellp) from={21.4*tclk} to={21.45*tclk}
.meas tran point2_output3 avg i(vcellp) from={22.4*tclk} to={22.45*tclk}
.meas tran point2_sum_ua param='(point2_sample_a+point2_sample_b)*1e6'
.meas tran point2_error_na param='(point2_sample_a+point2_sample_b-(point2_output2+point2_output3)/2)*1e9'
.meas tran point3_sample_a avg i(vmirrors) from={25.4*tclk} to={25.45*tclk}
.meas tran point3_sample_b avg i(vmirrors) from={26.4*tclk} to={26.45*tclk}
.meas tran point3_output2 avg i(vcellp) from={29.4*tclk} to={29.45*tclk}
.meas tran point3_output3 avg i(vcellp) from={30.4*tclk} to={30.45*tclk}
.meas tran point3_sum_ua param='(point3_sample_a+point3_sample_b)*1e6'
.meas tran point3_error_na param='(point3_sample_a+point3_sample_b-(point3_output2+point3_output3)/2)*1e9'

.control
set num_threads=1
.endc

.end
