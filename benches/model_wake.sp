Input mirror's output in the first period after power-down release, lean run for the model

.param mode=1
.param tclk={mode > 0.5 ? 62.5n : 250n}
.param fullscale={mode > 0.5 ? 40u : 10u}
.param tedge=200p
* released and started as the converter decks are
.param trelease=100n
.param tstart={trelease + 1u}
* CLK rises at tclk/2 + k tclk. The controller takes START at the first rise after tstart and puts
* the input on S three periods of CLK later, in phases 2 and 3 of the first period; A's and B's
* windows end 0.45 tclk after the rises of those phases.
.param tinput={tclk/2 + ceil((tstart - tclk/2)/tclk)*tclk + 3*tclk}
.param tend_a={tinput + 0.45*tclk}
.param tend_b={tinput + 1.45*tclk}
.csparam tend_a={tend_a}
.csparam tend_b={tend_b}
.csparam tread={0.05*tclk}
.csparam step={tclk/62.5}

* SUPPLIES
vdd vdd 0 {vdd}
vss vss 0 0

* CONTROL PINS
* in power-down until trelease
vmode mode_source 0 {mode*vdd}
rmode mode_source mode 1k
vpd pd_source 0 pwl(0 {vdd} {trelease} {vdd} {trelease + tedge} 0)
rpd pd_source pd 1k

* ONE POINT
* The bias tree and both mirrors, as in the block run of the ratios, woken from power-down with the
* reference and the input source stepping on at release. The input mirror stays on S, held at
* 0.8 V, so its output carries none of the steering's switching. The source's value leaves about
* 150 nA to the pin's own 10 MOhm; the pin current is read in each window.
.subckt wake_point mode pd vdd vss level=1
iref vdd iref_src pwl(0 0 {trelease} 0 {trelease + 2n} 40u)
riref vdd iref_src 10meg
ciref vdd iref_src 1p
viref iref_src iref 0
xbias iref mode pd vrefn vrefc vrefm ipc1 ipc2 ipc3 ipc4 inc1 inc2 inc3 inc4 ipk1 ipk2 ink1 ink2 ipm1 inm1 vdd vss tonsi_bias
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
iin iin_src vss pwl(0 0 {trelease} 0 {trelease + 2n} {level * fullscale / 256 - 150n})
rin iin_src vss 10meg
cin iin_src vss 1p
vin iin iin_src 0
* input on s, reference dumped
vsi si vss {vdd}
vsi_b si_b vss 0
vsid sid vss 0
vsid_b sid_b vss {vdd}
vsr sr vss 0
vsr_b sr_b vss {vdd}
vsrd srd vss {vdd}
vsrd_b srd_b vss 0
xmirrors iin s mode vrefn vrefm ipm1 inm1 si si_b sid sid_b sr sr_b srd srd_b vdd vss tonsi_mirrors
vs s_hold vss 0.8
vsum s s_hold 0
cs s vss 0.2p ; wire and device estimate
.ends

* POINTS
* inputs in LSB of this mode; beyond full scale nothing is read
xpoint1 mode pd vdd vss wake_point level=1.5
xpoint2 mode pd vdd vss wake_point level=3
xpoint3 mode pd vdd vss wake_point level=6
xpoint4 mode pd vdd vss wake_point level=12
xpoint5 mode pd vdd vss wake_point level=250

.save v.xpoint1.vin#branch v.xpoint1.vsum#branch v.xpoint2.vin#branch v.xpoint2.vsum#branch
+ v.xpoint3.vin#branch v.xpoint3.vsum#branch v.xpoint4.vin#branch v.xpoint4.vsum#branch
+ v.xpoint5.vin#branch v.xpoint5.vsum#branch

* MEASURES
* the last 5 % of each window, as the loop benches read A's and B's samples
.control
set num_threads=1
tran $&step $&tend_b
let from_a = tend_a - tread
let from_b = tend_b - tread
meas tran point1_pin_a avg v.xpoint1.vin#branch from=$&from_a to=$&tend_a
meas tran point1_out_a avg v.xpoint1.vsum#branch from=$&from_a to=$&tend_a
meas tran point1_pin_b avg v.xpoint1.vin#branch from=$&from_b to=$&tend_b
meas tran point1_out_b avg v.xpoint1.vsum#branch from=$&from_b to=$&tend_b
meas tran point2_pin_a avg v.xpoint2.vin#branch from=$&from_a to=$&tend_a
meas tran point2_out_a avg v.xpoint2.vsum#branch from=$&from_a to=$&tend_a
meas tran point2_pin_b avg v.xpoint2.vin#branch from=$&from_b to=$&tend_b
meas tran point2_out_b avg v.xpoint2.vsum#branch from=$&from_b to=$&tend_b
meas tran point3_pin_a avg v.xpoint3.vin#branch from=$&from_a to=$&tend_a
meas tran point3_out_a avg v.xpoint3.vsum#branch from=$&from_a to=$&tend_a
meas tran point3_pin_b avg v.xpoint3.vin#branch from=$&from_b to=$&tend_b
meas tran point3_out_b avg v.xpoint3.vsum#branch from=$&from_b to=$&tend_b
meas tran point4_pin_a avg v.xpoint4.vin#branch from=$&from_a to=$&tend_a
meas tran point4_out_a avg v.xpoint4.vsum#branch from=$&from_a to=$&tend_a
meas tran point4_pin_b avg v.xpoint4.vin#branch from=$&from_b to=$&tend_b
meas tran point4_out_b avg v.xpoint4.vsum#branch from=$&from_b to=$&tend_b
meas tran point5_pin_a avg v.xpoint5.vin#branch from=$&from_a to=$&tend_a
meas tran point5_out_a avg v.xpoint5.vsum#branch from=$&from_a to=$&tend_a
meas tran point5_pin_b avg v.xpoint5.vin#branch from=$&from_b to=$&tend_b
meas tran point5_out_b avg v.xpoint5.vsum#branch from=$&from_b to=$&tend_b
quit
.endc

.end
