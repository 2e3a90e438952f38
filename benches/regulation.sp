Stability of the regulation loops of the memory cells and their bias sources

.param mode=1
.param scale={mode > 0.5 ? 1 : 0.25}
.param tclk={mode > 0.5 ? 62.5n : 250n}
.param tstep={4*tclk}
.param tback={8*tclk}
.param tstop={12*tclk}
.param rsource={10k/scale}
.csparam tstep={tstep}
.csparam tback={tback}
.csparam tstop={tstop}
.csparam tprint={tclk/500}
.csparam tmax={tclk/100}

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

* GATE ENABLES
* every cell samples for two periods, then holds while its input is stepped up and back down
vgate_fast_source gate_fast_source vss pwl(0 {vdd*mode} {2*tclk} {vdd*mode} {2*tclk+200p} 0)
rgate_fast gate_fast_source gate_fast_in 1k
vgate_slow_source gate_slow_source vss pwl(0 {vdd*(1-mode)} {2*tclk} {vdd*(1-mode)} {2*tclk+200p} 0)
rgate_slow gate_slow_source gate_slow_in 1k
xdrivers gate_fast_in gate_slow_in gate_fast_in gate_slow_in gate_fast_in gate_slow_in vss vss vss vss
+ gaf gaf_b gas gas_b gbf gbf_b gbs gbs_b gpf gpf_b gpf_p gpf_pd gps gps_b gps_p gps_pd
+ sa sa_b sk sk_b sb sb_b sp sp_b vdd vss tonsi_cell_drivers

* INPUTS
* each input hangs on a source through a resistor, so a cell samples a mid-range current and
* then sees its input move by 0.15 V with the resistor's and the node's own time constant
vn_source n_source vss pwl(0 0.95 {tstep} 0.95 {tstep+200p} 1.1 {tback} 1.1 {tback+200p} 0.95)
ra n_source inputa {rsource}
rb n_source inputb {rsource}
vp_source p_source vss pwl(0 0.45 {tstep} 0.45 {tstep+200p} 0.3 {tback} 0.3 {tback+200p} 0.45)
rp p_source inputp {rsource}

* DUT
xcore inputa inputb inputp ipc1 ipc2 ipc4 inc1 inc2 inc4 gaf gaf_b gas gas_b gbf gbf_b gbs gbs_b
+ gpf gpf_b gpf_p gpf_pd gps gps_b gps_p gps_pd vdd vss tonsi_core
xsteering s inputa inputb inputp ipc1 ipc2 ipc3 ipc4 inc1 inc2 inc3 inc4 sa sa_b sk sk_b sb sb_b sp sp_b vdd vss tonsi_steering
cs s vss 0.2p   ; wire and device estimate

.options reltol=1e-5 klu
.save v(xcore.draina) v(xcore.drainb) v(xcore.drainp) v(xcore.biasa) v(xcore.biasb) v(xcore.biasp) v(inputa) v(inputp)

* MEASURES
* A step on a held cell's input kicks the node that its amplifier regulates. The ring is the largest
* swing past the settled level after the kick's peak, as a share of the kick: 0 for a first-order
* loop, about 16 % for a loop with 45 degrees of phase margin.
.control
set num_threads=1
tran $&const.tprint $&const.tstop 0 $&const.tmax
let worst = 0
foreach node draina drainb drainp biasa biasb biasp
  let ring_up = 0
  let ring_down = 0
  foreach edge 1 2
    let from = const.tstep
    let until = const.tback
    if $edge = 2
      let from = const.tback
      let until = const.tstop
    end
    let settle_from = until - (until - from)/10
    meas tran level avg v(xcore.$node) from=$&settle_from to=$&until
    meas tran high max v(xcore.$node) from=$&from to=$&settle_from
    meas tran low min v(xcore.$node) from=$&from to=$&settle_from
    meas tran high_at max_at v(xcore.$node) from=$&from to=$&settle_from
    meas tran low_at min_at v(xcore.$node) from=$&from to=$&settle_from
    if high - level > level - low
      meas tran past min v(xcore.$node) from=$&high_at to=$&settle_from
      let ring = 100*max(0, level - past)/(high - level)
    else
      meas tran past max v(xcore.$node) from=$&low_at to=$&settle_from
      let ring = 100*max(0, past - level)/(level - low)
    end
    if $edge = 1
      let ring_up = ring
    else
      let ring_down = ring
    end
  end
  let ring_pct_$node = max(ring_up, ring_down)
  let worst = max(worst, ring_pct_$node)
end
let regulation_ring_pct = worst
print ring_pct_draina ring_pct_drainb ring_pct_drainp ring_pct_biasa ring_pct_biasb ring_pct_biasp
print regulation_ring_pct
.endc

.end
