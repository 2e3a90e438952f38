Stability of the regulation loops of the memory cells and their bias sources

.param mode=1
.param scale={mode > 0.5 ? 1 : 0.25}
.param tclk={mode > 0.5 ? 62.5n : 250n}
.param tedge=200p
.param tstep={4*tclk}
.param tback={8*tclk}
.param tstop={12*tclk}
.param rsource={10k/scale}
.csparam tstep={tstep}
.csparam tstep_end={tstep+tedge}
.csparam tback={tback}
.csparam tback_end={tback+tedge}
.csparam tstop={tstop}
.csparam tprint={tclk/500}
.csparam tmax={tclk/100}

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

* INPUT PIN
* a small current keeps the input mirror biased; si_en stays low, so its output is dumped
iin iin_source 0 {1u*scale}
rin iin_source 0 10meg
cin iin_source 0 1p
vin_meter iin iin_source 0

* ENABLES
* Every cell samples for two periods with its steering off, then holds while its input is stepped
* up and back down. The reference and the comparator are on s in phase 1 of every period, as in
* the controller's first period. Each enable reaches its driver through 1 kOhm.
vgaf gaf_source vss pwl(0 {vdd*mode} {2*tclk} {vdd*mode} {2*tclk+tedge} 0)
rgaf gaf_source gaf_en 1k
vgas gas_source vss pwl(0 {vdd*(1-mode)} {2*tclk} {vdd*(1-mode)} {2*tclk+tedge} 0)
rgas gas_source gas_en 1k
vgbf gbf_source vss pwl(0 {vdd*mode} {2*tclk} {vdd*mode} {2*tclk+tedge} 0)
rgbf gbf_source gbf_en 1k
vgbs gbs_source vss pwl(0 {vdd*(1-mode)} {2*tclk} {vdd*(1-mode)} {2*tclk+tedge} 0)
rgbs gbs_source gbs_en 1k
vgpf gpf_source vss pwl(0 {vdd*mode} {2*tclk} {vdd*mode} {2*tclk+tedge} 0)
rgpf gpf_source gpf_en 1k
vgps gps_source vss pwl(0 {vdd*(1-mode)} {2*tclk} {vdd*(1-mode)} {2*tclk+tedge} 0)
rgps gps_source gps_en 1k
vsteering steering_source vss 0
rsa steering_source sa_en 1k
rsk steering_source sk_en 1k
rsb steering_source sb_en 1k
rsp steering_source sp_en 1k
rsi steering_source si_en 1k
vsr sr_source vss pwl(0 0 {0.3n} 0 {0.3n+tedge} {vdd} {tclk+1.3n} {vdd} {tclk+1.3n+tedge} 0 {4*tclk} 0) r=0
rsr sr_source sr_en 1k
vsc sc_source vss pwl(0 0 {0.3n} 0 {0.3n+tedge} {vdd} {tclk+1.3n} {vdd} {tclk+1.3n+tedge} 0 {4*tclk} 0) r=0
rsc sc_source sc_en 1k
vst st_source vss pwl(0 0 {0.45*tclk} 0 {0.45*tclk+tedge} {vdd} {1.45*tclk} {vdd} {1.45*tclk+tedge} 0 {4*tclk} 0) r=0
rst st_source st_en 1k

* INPUTS
* each input hangs on a source through a resistor, so a cell samples a mid-range current and
* then sees its input move by 0.15 V with the resistor's and the node's own time constant
vn_source n_source vss pwl(0 0.95 {tstep} 0.95 {tstep+tedge} 1.1 {tback} 1.1 {tback+tedge} 0.95)
ra n_source inputa {rsource}
rb n_source inputb {rsource}
vp_source p_source vss pwl(0 0.45 {tstep} 0.45 {tstep+tedge} 0.3 {tback} 0.3 {tback+tedge} 0.45)
rp p_source inputp {rsource}

* HOLD
* Nothing is on s in phases 2 to 4, and a floating s costs the solver ten times the iterations.
* 1 MOhm to mid-supply holds it and takes under 0.5 uA from the reference in phase 1.
vhold hold_source vss {vdd/2}
rhold hold_source s 1meg

* CONVERTER
.include loop.inc

* reltol 1e-4: the default leaves tens of nanoamperes of numerical error in the held currents
.options reltol=1e-4 klu
.save v(xcore.draina) v(xcore.drainb) v(xcore.drainp) v(xcore.biasa) v(xcore.biasb) v(xcore.biasp)

* MEASURES
* A step on a held cell's input kicks the node that its amplifier regulates. The ring is the largest
* swing past the settled level after the kick's peak, as a share of the kick: 0 for a first-order
* loop, about 16 % for a loop with 45 degrees of phase margin.
* The steps fall on period boundaries. The reference joins s 0.3 ns later and leaves it a phase later,
* and both switches kick the bias lines. The deck therefore runs twice, with the steps and with flat
* sources, and the ring is taken from the difference of the two runs on a common time grid, in which
* the reference's kicks cancel. single_run_ring_pct is the same measure on the stepped run alone.
.control
set num_threads=1
tran $&const.tprint $&const.tstop 0 $&const.tmax
linearize v(xcore.draina) v(xcore.drainb) v(xcore.drainp) v(xcore.biasa) v(xcore.biasb) v(xcore.biasp)
foreach node draina drainb drainp biasa biasb biasp
  let stepped_$node = v(xcore.$node)
end
set stepped = $curplot

alter @vn_source[pwl] = [ 0 0.95 $&const.tstep 0.95 $&const.tstep_end 0.95 $&const.tback 0.95 $&const.tback_end 0.95 ]
alter @vp_source[pwl] = [ 0 0.45 $&const.tstep 0.45 $&const.tstep_end 0.45 $&const.tback 0.45 $&const.tback_end 0.45 ]
tran $&const.tprint $&const.tstop 0 $&const.tmax
linearize v(xcore.draina) v(xcore.drainb) v(xcore.drainp) v(xcore.biasa) v(xcore.biasb) v(xcore.biasp)
foreach node draina drainb drainp biasa biasb biasp
  let single_$node = {$stepped}.stepped_$node
  let response_$node = {$stepped}.stepped_$node - v(xcore.$node)
end

foreach signal single response
  let worst_$signal = 0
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
      meas tran level avg {$signal}_$node from=$&settle_from to=$&until
      meas tran high max {$signal}_$node from=$&from to=$&settle_from
      meas tran low min {$signal}_$node from=$&from to=$&settle_from
      meas tran high_at max_at {$signal}_$node from=$&from to=$&settle_from
      meas tran low_at min_at {$signal}_$node from=$&from to=$&settle_from
      if high - level > level - low
        meas tran past min {$signal}_$node from=$&high_at to=$&settle_from
        let ring = 100*max(0, level - past)/(high - level)
      else
        meas tran past max {$signal}_$node from=$&low_at to=$&settle_from
        let ring = 100*max(0, past - level)/(level - low)
      end
      if $edge = 1
        let ring_up = ring
      else
        let ring_down = ring
      end
    end
    let ring_{$signal}_$node = max(ring_up, ring_down)
    let worst_$signal = max(worst_$signal, ring_{$signal}_$node)
  end
end

foreach node draina drainb drainp biasa biasb biasp
  let ring_pct_$node = ring_response_$node
end
let regulation_ring_pct = worst_response
let single_run_ring_pct = worst_single
print ring_pct_draina ring_pct_drainb ring_pct_drainp ring_pct_biasa ring_pct_biasb ring_pct_biasp
print regulation_ring_pct single_run_ring_pct
rusage time
.endc

.end
