Input and reference mirror ratios

.param mode=1
.param full={mode > 0.5 ? 40u : 10u}
.csparam full={full}
.csparam tenth={0.1 * full}
.csparam share={mode > 0.5 ? 1 : 0.25}
.csparam logic_high={vdd}
.csparam mismatch={MC_MM_SWITCH}

* SUPPLIES
* the bias tree has its own supply source, so its current can be read apart
vdd vdd 0 {vdd}
vdd_bias vdd_bias 0 {vdd}
vss vss 0 0

* BIAS
iref vdd iref_src 40u
riref vdd iref_src 10meg
ciref vdd iref_src 1p
viref iref_src iref 0
vmode mode_src 0 {mode*vdd}
rmode mode_src mode 1k
vpd pd_src 0 0
rpd pd_src pd 1k
xbias iref mode pd vrefn vrefc vrefm ipc1 ipc2 ipc3 ipc4 inc1 inc2 inc3 inc4 ipk1 ipk2 ink1 ink2 ipm1 inm1 vdd_bias vss tonsi_bias

* LINE LOADS
* the lines of the other blocks end in diodes as they would inside those blocks
xload_ipc1 ipc1 ipc1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_ipc2 ipc2 ipc2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_ipc3 ipc3 ipc3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_ipc4 ipc4 ipc4 vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_ipk1 ipk1 ipk1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_ipk2 ipk2 ipk2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_inc1 inc1 inc1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_inc2 inc2 inc2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_inc3 inc3 inc3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_inc4 inc4 inc4 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_ink1 ink1 ink1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_ink2 ink2 ink2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* INPUT
* the user's output stage sinks the input from the pin; vin reads the current that leaves the macro
* for the transient, a small step near full scale and one near the bottom
iin iin_src vss dc {full} pwl(0 {0.9 * full} 300n {0.9 * full} 301n {full} 800n {full} 820n {0.05 * full}
+ 1.5u {0.05 * full} 1.501u {0.06 * full} 3u {0.06 * full})
rin iin_src vss 10meg
cin iin_src vss 1p
vin iin iin_src 0
* a current source through 10 MOhm has a false operating point with the pin hundreds of volts below ground;
* the nodeset keeps the sweep off it, and the transient's own operating point, which found it at ff, 1.7 V,
* 85 C with the pin at -13.7 V, starts from the pin held at half the supply
.nodeset v(iin)={vdd / 2}
.ic v(iin)={vdd / 2}

* STEERING
* static levels through 1 kOhm, input mirror on s and reference dumped to start
vsi si_src 0 {vdd}
rsi si_src si 1k
vsi_b si_b_src 0 0
rsi_b si_b_src si_b 1k
vsid sid_src 0 0
rsid sid_src sid 1k
vsid_b sid_b_src 0 {vdd}
rsid_b sid_b_src sid_b 1k
vsr sr_src 0 0
rsr sr_src sr 1k
vsr_b sr_b_src 0 {vdd}
rsr_b sr_b_src sr_b 1k
vsrd srd_src 0 {vdd}
rsrd srd_src srd 1k
vsrd_b srd_b_src 0 0
rsrd_b srd_b_src srd_b 1k

* DUT
xmirrors iin s mode vrefn vrefm ipm1 inm1 si si_b sid sid_b sr sr_b srd srd_b vdd vss tonsi_mirrors

* LOAD
* s held where a sampling cell holds it, read by vs
vs s_hold vss 0.8
vsum s s_hold 0
cs s vss 0.2p ; wire and device estimate

.options klu

* MEASURES
.control
set num_threads=1

* INPUT RATIO
* swept up from a tenth of full scale, so each point starts from the last
dc iin $&tenth $&full $&tenth
let top = length(i(vin)) - 1
let pin_tenth = i(vin)[0]
let out_tenth = i(vsum)[0]
let pin_full = i(vin)[top]
let out_full = i(vsum)[top]
let pin_10_v = v(iin)[0]
let pin_100_v = v(iin)[top]
let bias_supply_ua = -1e6 * i(vdd_bias)[top]
print pin_tenth out_tenth pin_full out_full pin_10_v pin_100_v bias_supply_ua

* REGULATION LOOPS
* the output current around a small input step near full scale and one near the bottom; the
* mismatch rows read the ratios alone, so a mismatch sample skips it
let mismatch_run = const.mismatch
print mismatch_run
if const.mismatch < 0.5
  tran 0.2n 3u
  meas tran start_high avg i(vsum) from=250n to=300n
  meas tran peak_high max i(vsum) from=300n to=800n
  meas tran final_high avg i(vsum) from=750n to=800n
  meas tran start_low avg i(vsum) from=1.45u to=1.5u
  meas tran peak_low max i(vsum) from=1.5u to=3u
  meas tran final_low avg i(vsum) from=2.95u to=3u
end

* REFERENCE RATIO
* reference onto s with the input dumped, against the current that enters the iref pin
alter vsi dc = 0
alter vsi_b dc = logic_high
alter vsid dc = logic_high
alter vsid_b dc = 0
alter vsr dc = logic_high
alter vsr_b dc = 0
alter vsrd dc = 0
alter vsrd_b dc = logic_high
op
let reference_pin = i(viref)
let reference_out = -i(vsum)
let reference_share = share
print reference_pin reference_out reference_share
.endc

.end
