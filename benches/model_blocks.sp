Mirror ratios and sampled noise of the memory cells, lean run for the model

.param mode=1
.param full={mode > 0.5 ? 40u : 10u}
.csparam full={full}
.csparam tenth={0.1 * full}
.csparam rest={0.9 * full}
.csparam share={mode > 0.5 ? 1 : 0.25}
.csparam logic_high={vdd}
.csparam fast={mode}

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
iin iin_src vss dc {full}
rin iin_src vss 10meg
cin iin_src vss 1p
vin iin iin_src 0
* a current source through 10 MOhm has a false operating point with the pin hundreds of volts below ground
.nodeset v(iin)={vdd / 2}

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

* NOISE OF THE MEMORY CELLS
* the core and steering apart from the mirrors, as in the noise bench

.param scale={mode > 0.5 ? 1 : 0.25}
.param signal_n={20u*scale}
.param signal_p={40u*scale}

* CELL BIAS
ipc1_cells vdd cell_ipc1 {5u*scale}
ipc2_cells vdd cell_ipc2 {5u*scale}
ipc3_cells vdd cell_ipc3 {5u*scale}
ipc4_cells vdd cell_ipc4 {5u*scale}
inc1_cells cell_inc1 vss {5u*scale}
inc2_cells cell_inc2 vss {5u*scale}
inc3_cells cell_inc3 vss {5u*scale}
inc4_cells cell_inc4 vss {5u*scale}

* GATE LINES
* every cell samples with the gate switch of this mode; steering is open, so each input sees only its source
vgate_fast gate_fast vss {vdd*mode}
vgate_fast_b gate_fast_b vss {vdd*(1-mode)}
vgate_slow gate_slow vss {vdd*(1-mode)}
vgate_slow_b gate_slow_b vss {vdd*mode}
vsteer_off steer_off vss 0
vsteer_off_b steer_off_b vss {vdd}

* INPUTS
* mid-range signals from sources with the bench's usual 10 MOhm and 1 pF
ia vdd inputa dc {signal_n} ac 1
rina inputa vss 10meg
cina inputa vss 1p
ib vdd inputb dc {signal_n} ac 0
rinb inputb vss 10meg
cinb inputb vss 1p
ip inputp vss dc {signal_p} ac 0
rinp inputp vdd 10meg
cinp inputp vdd 1p

* CELLS
xcore inputa inputb inputp cell_ipc1 cell_ipc2 cell_ipc4 cell_inc1 cell_inc2 cell_inc4
+ gate_fast gate_fast_b gate_slow gate_slow_b gate_fast gate_fast_b gate_slow gate_slow_b
+ gate_fast gate_fast_b gate_fast_b gate_fast gate_slow gate_slow_b gate_slow_b gate_slow vdd vss tonsi_core
xsteering cell_s inputa inputb inputp cell_ipc1 cell_ipc2 cell_ipc3 cell_ipc4 cell_inc1 cell_inc2 cell_inc3 cell_inc4
+ steer_off steer_off_b steer_off steer_off_b steer_off steer_off_b steer_off steer_off_b vdd vss tonsi_steering
cs_cells cell_s vss 0.2p   ; wire and device estimate

* MEASURES
.control
set num_threads=1

* INPUT RATIO
* a tenth of full scale and full scale, the second from the first
dc iin $&tenth $&full $&rest
let top = length(i(vin)) - 1
let pin_tenth = i(vin)[0]
let out_tenth = i(vsum)[0]
let pin_full = i(vin)[top]
let out_full = i(vsum)[top]
print pin_tenth out_tenth pin_full out_full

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

* SAMPLED NOISE
* The held current's noise is gm times the gate's noise at the instant the switch opens. With the
* cell diode-connected through its switch, the gate's low-frequency response to an input current is
* 1/gm, and the gate's noise, integrated over the whole band, is the noise it samples. An estimate.
alter @ia[acmag] = 1
alter @ib[acmag] = 0
alter @ip[acmag] = 0
ac lin 1 1k 1k
let gm = 1/abs(v(xcore.gatea))
set gm_a_text = "$&gm"
noise v(xcore.gatea) ia dec 10 1k 100g
let gate_noise = onoise_total
set gate_noise_a_text = "$&gate_noise"
setplot const

alter @ib[acmag] = 1
alter @ia[acmag] = 0
alter @ip[acmag] = 0
ac lin 1 1k 1k
let gm = 1/abs(v(xcore.gateb))
set gm_b_text = "$&gm"
noise v(xcore.gateb) ib dec 10 1k 100g
let gate_noise = onoise_total
set gate_noise_b_text = "$&gate_noise"
setplot const

alter @ip[acmag] = 1
alter @ia[acmag] = 0
alter @ib[acmag] = 0
ac lin 1 1k 1k
let gm = 1/abs(v(xcore.gatep))
set gm_p_text = "$&gm"
noise v(xcore.gatep) ip dec 10 1k 100g
let gate_noise = onoise_total
set gate_noise_p_text = "$&gate_noise"
setplot const

let sampled_noise_na_a = $gm_a_text*$gate_noise_a_text*1e9
let sampled_noise_na_b = $gm_b_text*$gate_noise_b_text*1e9
let sampled_noise_na_p = $gm_p_text*$gate_noise_p_text*1e9
print sampled_noise_na_a sampled_noise_na_b sampled_noise_na_p
.endc

.end
