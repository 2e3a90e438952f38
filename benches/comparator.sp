Comparator threshold and input level, with s delivered as the loop does

.param mode=1
* lean=1 is the model's run: a 39 nA bracket (10 nA slow) and no run at the ends
.param lean=0
.param phase={mode > 0.5 ? 62.5n : 250n}
.param high={0.45*phase}
.param edge=200p
.param fall4=20n
.param rise1={fall4+phase-high}
.param fall1={rise1+high}
.param rise2={rise1+phase}
.param reference={mode > 0.5 ? 40u : 10u}
.param full={mode > 0.5 ? 50u : 12.5u}
.options method=gear klu
.csparam tstop={rise2+2n}
.csparam tstep={mode > 0.5 ? 0.5n : 2n}
.csparam trise1={rise1}
.csparam trise2={rise2}
.csparam tsettle={fall1-3n}
.csparam tstrobe={fall1}
.csparam half={vdd/2}
.csparam reference={reference}
.csparam full={full}
.csparam fast={mode}
.csparam lean={lean}
.csparam mismatch={MC_MM_SWITCH}

* SUPPLIES
* the comparator has its own supply branch, so its current can be read
vdd vdd 0 {vdd}
vss vss 0 0
vcomparator_supply vdd vdd_comparator 0

* BIAS
iref vdd iref_src 40u
riref vdd iref_src 10meg
ciref vdd iref_src 1p
viref iref_src iref 0
vmode mode_src 0 {mode*vdd}
rmode mode_src mode 1k
vpd pd_src 0 0
rpd pd_src pd 1k
xbias iref mode pd vrefn vrefc vrefm ipc1 ipc2 ipc3 ipc4 inc1 inc2 inc3 inc4 ipk1 ipk2 ink1 ink2 ipm1 inm1 vdd vss tonsi_bias
cwbias1 vrefn vss 20f ; wire estimate
cwbias2 vrefc vss 20f ; wire estimate
cwbias3 vrefm vss 20f ; wire estimate

* LINE ENDS
* the lines of the cell P copy end as in the steering leaf; the others in diodes as in their own blocks
xend_ipc1 ipc1 ipc1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xend_ipc2 ipc2 ipc2 vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
xend_ipc3 ipc3 ipc3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xend_ipc4 ipc4 ipc4 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xend_inc1 inc1 inc1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
xend_inc2 inc2 inc2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
xend_inc3 inc3 inc3 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
xend_inc4 inc4 inc4 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
vline_ipk1 ipk1 ipk1_comparator 0
vline_ipk2 ipk2 ipk2_comparator 0

* ENABLES
* phase 4 holds until its falling edge at fall4: cell P samples the sink standing for A and B;
* at the next rising edge the sink leaves s, the reference and the comparator join, and P holds
vgpf gpf_src 0 pwl(0 {vdd*mode} {fall4} {vdd*mode} {fall4+edge} 0)
rgpf gpf_src gpf_en 1k
vgps gps_src 0 pwl(0 {vdd*(1-mode)} {fall4} {vdd*(1-mode)} {fall4+edge} 0)
rgps gps_src gps_en 1k
vsa sa_src 0 pwl(0 {vdd} {rise1} {vdd} {rise1+edge} 0)
rsa sa_src sa_en 1k
vsp sp_src 0 {vdd}
rsp sp_src sp_en 1k
vsr sr_src 0 pwl(0 0 {rise1} 0 {rise1+edge} {vdd})
rsr sr_src sr_en 1k
vsc sc_src 0 pwl(0 0 {rise1} 0 {rise1+edge} {vdd} {rise2} {vdd} {rise2+edge} 0)
rsc sc_src sc_en 1k
vst st_src 0 pwl(0 0 {fall1} 0 {fall1+edge} {vdd})
rst st_src st_en 1k
xdrivers vss vss vss vss gpf_en gps_en sa_en vss vss sp_en vss sr_en sc_en st_en
+ gaf gaf_b gas gas_b gbf gbf_b gbs gbs_b gpf gpf_b gpf_p gpf_pd gps gps_b gps_p gps_pd
+ sa sa_b sk sk_b sb sb_b sp sp_b si si_b sid sid_b sr sr_b srd srd_b sc sc_b st st_b vdd vss tonsi_drivers

* CELL P
* a copy of the core's cell P, with its bias source and gate switches, steered onto s
xp_memory p_drain p_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=72 l=2 nf=8 ad=20.88 as=20.88 pd=148.64 ps=148.64
xp_cascode p_in p_cascode p_drain vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 nf=12 ad=17.4 as=17.4 pd=126.96 ps=126.96
xp_amplifier p_cascode p_drain vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
xp_amplifierload p_cascode ipc2 vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
xp_bias p_bias ipc1 vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=8 ad=4.64 as=4.64 pd=36.64 ps=36.64
xp_biascascode p_in p_biascascode p_bias vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
xp_biasamplifier p_biascascode p_bias vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
xp_biasamplifierload p_biascascode inc4 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp_gatefast_n p_in gpf p_gate vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 nf=2 ad=0.29 as=0.29 pd=3.16 ps=3.16
xp_dummyfast_n p_gate gpf_b p_gate vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xp_gatefast_p p_in gpf_p p_gate vdd sky130_fd_pr__pfet_01v8_lvt w=2.52 l=0.35 nf=2 ad=0.7308 as=0.7308 pd=6.2 ps=6.2
xp_dummyfast_p p_gate gpf_pd p_gate vdd sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.35 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xp_gateslow_n p_in gps p_gate vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.5 nf=2 ad=0.2436 as=0.2436 pd=2.84 ps=2.84
xp_dummyslow_n p_gate gps_b p_gate vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp_gateslow_p p_in gps_p p_gate vdd sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.35 nf=2 ad=0.3654 as=0.3654 pd=3.68 ps=3.68
xp_dummyslow_p p_gate gps_pd p_gate vdd sky130_fd_pr__pfet_01v8_lvt w=0.63 l=0.35 nf=1 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
cp_in p_in vss 5f ; wire estimate
xp_steer_n p_in sp p_s vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xp_steer_p p_in sp_b p_s vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 nf=2 ad=1.74 as=1.74 pd=13.16 ps=13.16
vp_meter p_s s 0

* SINK
* A and B holding in phase 4, an NMOS memory device with its gate held; the search moves that gate
vsink_gate sink_src 0 0.6
rsink_gate sink_src sink_gate 10k
csink_gate sink_gate vss 1p
xsink sink_d sink_gate vss vss sky130_fd_pr__nfet_01v8_lvt w=36 l=4 nf=4 ad=10.44 as=10.44 pd=74.32 ps=74.32
xsink_steer_n sink_d sa sink_s vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
xsink_steer_p sink_d sa_b sink_s vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
vsink_meter s sink_s 0

* REFERENCE
* the macro's mirrors with the input dumped; the input source is off
xmirrors iin mirror_s mode vrefn vrefm ipm1 inm1 si si_b sid sid_b sr sr_b srd srd_b vdd vss tonsi_mirrors
rin iin vss 10meg
cin iin vss 1p
vreference_meter s mirror_s 0

* LOAD ON S
* the steering of cells A and B and the wire, which this bench does not otherwise hold
cs s vss 0.1p

* DUT
vcomparator_meter s comparator_s 0
xcomparator comparator_s cmp ipk1_comparator ipk2_comparator ink1 ink2 sc sc_b st st_b gpf gpf_b gps gps_b vdd_comparator vss tonsi_comparator
ccmp cmp vss 5f ; controller input

* MEASURES
* The sink's gate is first set so that P holds about the reference, then a bisection on it finds
* the decision boundary; the threshold is the net current into s from P, the reference and the sink
* over the last 3 ns before the strobe. Six halvings of a 0.63 uA span (0.16 uA slow), or nine of
* 5 uA (1.25 uA slow) when the threshold lies outside it, leave the bracket about 10 nA wide fast and
* 2.4 nA slow. The mismatch rows take 30 runs in each mode, so the step is 0.5 ns fast and 2 ns slow,
* which moved the tt threshold by under 0.02 nA against 0.2 and 0.8 ns.
.control
set num_threads=1
save v(s) v(cmp) v(p_drain) v(p_in) i(vp_meter) i(vreference_meter) i(vsink_meter) i(vcomparator_meter) i(vcomparator_supply) i(vline_ipk1) i(vline_ipk2)

* the sink's gate for a given phase-4 current, by secant steps on the operating point
let target = reference
let gate_a = 0.6
let gate_b = 0.65
alter vsink_gate dc = $&gate_a
op
let sunk = i(vsink_meter)
set sunk_value = "$&sunk"
destroy
setplot const
let current_a = $sunk_value
let step = 0
let slope = 1
while step < 6
  alter vsink_gate dc = $&gate_b
  op
  let sunk = i(vsink_meter)
  set sunk_value = "$&sunk"
  destroy
  setplot const
  let current_b = $sunk_value
  let slope = (current_b - current_a)/(gate_b - gate_a)
  if abs(target - current_b) < 1e-9
    break
  end
  let gate_a = gate_b
  let current_a = current_b
  let gate_b = gate_b + (target - current_b)/slope
  let step = step + 1
end
let gate_zero = gate_b

* a narrow search first; a threshold outside it leaves one end unseen, and the wide search runs
let span = 0.00625*full/slope
let halvings = 6 - 2*const.lean
let searches = 0
let bracketed = 0
while (searches < 2) & (bracketed < 0.5)
  let low = gate_zero - span
  let upper = gate_zero + span
  let found_low = 0
  let found_upper = 0
  let netlow = 0
  let netupper = 0
  let slow = 0
  let supply = 0
  let lines = 0
  let count = 0
  while count < halvings
    let middle = (low + upper)/2
    alter vsink_gate dc = $&middle
    tran $&tstep $&tstop
    let window = (time ge const.tsettle) * (time le const.tstrobe)
    let net = mean((i(vp_meter) - i(vreference_meter) - i(vsink_meter))*window)/mean(window)
    let level = mean(v(s)*window)/mean(window)
    let phase1 = (time ge const.trise1) * (time le const.trise2)
    let drawn = mean(i(vcomparator_supply)*phase1)/mean(phase1)
    let linecurrent = mean((i(vline_ipk1) + i(vline_ipk2))*phase1)/mean(phase1)
    let decision = v(cmp)[length(time) - 1]
    set net_value = "$&net"
    set level_value = "$&level"
    set drawn_value = "$&drawn"
    set line_value = "$&linecurrent"
    set decision_value = "$&decision"
    destroy
    setplot const
    let slow = $level_value
    let supply = $drawn_value
    let lines = $line_value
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
* both ends of the search must have been seen, or the threshold lies outside it
  let bracketed = found_low*found_upper
  let span = 0.05*full/slope
  let halvings = 9 - 2*const.lean
  let searches = searches + 1
end
let threshold_na = 1e9*(netlow + netupper)/2
let threshold_abs_na = abs(threshold_na)
let resolution_na = 1e9*(netupper - netlow)
let s_phase1_v = slow
let comparator_supply_ua = 1e6*supply
let comparator_lines_ua = 1e6*lines
let comparator_current_ua = comparator_supply_ua + comparator_lines_ua
print threshold_na threshold_abs_na resolution_na bracketed s_phase1_v comparator_supply_ua comparator_lines_ua comparator_current_ua
* the mismatch rows read the threshold alone
if (const.lean > 0.5) | (const.mismatch > 0.5)
  quit
end

* S AT THE ENDS
* P holding nothing (the reference alone, net -Iref) and P holding Iref + full scale; the second also
* prints the source-drain drop of P's cascode
let ends = 0
while ends < 2
  let target = ends*(reference + full)
  let gate_a = gate_zero - 0.2
  let gate_b = gate_zero
  let current_a = 0
  let current_b = reference
  let step = 0
  while (step < 8) & (ends > 0.5)
    let slope = (current_b - current_a)/(gate_b - gate_a)
    let gate_a = gate_b
    let current_a = current_b
    let gate_b = gate_b + (target - current_b)/slope
    alter vsink_gate dc = $&gate_b
    op
    let sunk = i(vsink_meter)
    set sunk_value = "$&sunk"
    destroy
    setplot const
    let current_b = $sunk_value
    if abs(target - current_b) < 1e-8
      break
    end
    let step = step + 1
  end
  if ends < 0.5
    let gate_b = 0
  end
  alter vsink_gate dc = $&gate_b
  tran $&tstep $&tstop
  let window = (time ge const.tsettle) * (time le const.tstrobe)
  let level = mean(v(s)*window)/mean(window)
  let net = mean((i(vp_meter) - i(vreference_meter) - i(vsink_meter))*window)/mean(window)
  let drop = mean((v(p_drain) - v(p_in))*window)/mean(window)
  set level_value = "$&level"
  set net_value = "$&net"
  set drop_value = "$&drop"
  destroy
  setplot const
  if ends < 0.5
    let s_low_v = $level_value
    let net_low_ua = 1e6*$net_value
  else
    let s_high_v = $level_value
    let net_high_ua = 1e6*$net_value
    let p_cascode_vsd_v = $drop_value
  end
  let ends = ends + 1
end
print s_low_v net_low_ua s_high_v net_high_ua p_cascode_vsd_v
.endc

.end
