Comparator threshold and input level

.param mode=1
.param phase={mode > 0.5 ? 62.5n : 250n}
.param high={0.45*phase}
.param start=20n
.param full={mode > 0.5 ? 50u : 12.5u}
.options method=gear
.csparam tread={start+phase-1n}
.csparam tstop={start+phase+2n}
.csparam tsettle={start+high-3n}
.csparam tstrobe={start+high}
.csparam half={vdd/2}
.csparam full={full}
.csparam tstart={start}

* SUPPLIES
vdd vdd 0 {vdd}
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
xbias iref mode pd vrefn vrefc ipc1 ipc2 ipc3 ipc4 inc1 inc2 inc3 inc4 ipk1 ipk2 ink1 ink2 ipm1 inm1 vdd vss tonsi_bias

* LINE LOADS
* the lines of the other blocks end in diodes as they would inside those blocks
xload_ipc1 ipc1 ipc1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_ipc2 ipc2 ipc2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_ipc3 ipc3 ipc3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_ipc4 ipc4 ipc4 vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_ipm1 ipm1 ipm1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_inc1 inc1 inc1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_inc2 inc2 inc2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_inc3 inc3 inc3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_inc4 inc4 inc4 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_inm1 inm1 inm1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* INPUT
* net current into s from the source and its output impedance, read by vnet
* the output impedance returns to the level that the comparator holds s at, set by the first run, so each search run starts settled
* the source steps on as the input switch closes: before that nothing would hold s, as the cells do in the converter
isrc vss s_src pulse(0 0 {start} 200p 200p 1u 2u)
vlevel level vss 0.7
rsrc s_src level 10meg
csrc s_src level 1p
vnet s_src s 0
cs s vss 0.2p ; wire and device estimate

* CONTROLS
* one phase-1 period with the input switch closed, strobe from the falling clock edge of phase 1 to that of phase 2
vsc sc_src 0 pulse(0 {vdd} {start} 200p 200p {phase-200p} {4*phase})
rsc sc_src sc_in 1k
xsc sc_in vss vss vdd vdd sc sky130_fd_sc_hd__buf_2
xsc_b sc_in vss vss vdd vdd sc_b sky130_fd_sc_hd__inv_2
vst st_src 0 pulse(0 {vdd} {start+high} 200p 200p {phase-200p} {4*phase})
rst st_src st_in 1k
xst st_in vss vss vdd vdd st sky130_fd_sc_hd__buf_2
xst_b st_in vss vss vdd vdd st_b sky130_fd_sc_hd__inv_2
cwire_sc sc vss 10f ; wire estimate
cwire_sc_b sc_b vss 10f ; wire estimate
cwire_st st vss 10f ; wire estimate
cwire_st_b st_b vss 10f ; wire estimate

* DUT
xcomparator s cmp ipk1 ipk2 ink1 ink2 sc sc_b st st_b vdd vss tonsi_comparator
ccmp cmp vss 5f ; controller input

* MEASURES
* a bisection on the source current; the threshold is the net current into s just before the strobe
.control
set num_threads=1
save v(s) v(cmp) i(vnet)
tran 0.05n $&tstop
meas tran s_zero_v avg v(s) from=const.tsettle to=const.tstrobe
alter vlevel dc = s_zero_v
destroy
setplot const

let low = -0.02*full
let upper = 0.02*full
let found_low = 0
let found_upper = 0
let netlow = low
let netupper = upper
let count = 0
while count < 11
  let middle = (low + upper)/2
  alter @isrc[pulse] = [ 0 $&middle $&tstart 0.2n 0.2n 1u 2u ]
  tran 0.05n $&tstop
  let window = (time ge const.tsettle) * (time le const.tstrobe)
  let net = mean(i(vnet)*window)/mean(window)
  let decision = v(cmp)[length(time) - 1]
  set net_value = "$&net"
  set decision_value = "$&decision"
  destroy
  setplot const
  if $decision_value > half
    let upper = middle
    let netupper = $net_value
    let found_upper = 1
  else
    let low = middle
    let netlow = $net_value
    let found_low = 1
  end
  let count = count + 1
end
let threshold_na = 1e9*(netlow + netupper)/2
let threshold_abs_na = abs(threshold_na)
let resolution_na = 1e9*(netupper - netlow)
* both ends of the search must have been seen, or the threshold lies outside it
let bracketed = found_low*found_upper
print threshold_na threshold_abs_na resolution_na bracketed

let minus = -full
alter @isrc[pulse] = [ 0 $&minus $&tstart 0.2n 0.2n 1u 2u ]
tran 0.05n $&tstop
meas tran s_minus_v avg v(s) from=const.tsettle to=const.tstrobe
alter @isrc[pulse] = [ 0 $&full $&tstart 0.2n 0.2n 1u 2u ]
tran 0.05n $&tstop
meas tran s_plus_v avg v(s) from=const.tsettle to=const.tstrobe
.endc

.end
