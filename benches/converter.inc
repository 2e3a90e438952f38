* One conversion of the whole macro at `position` (a share of the LSB) in code `code`.

.param tstartwidth = {tclk}
.param iset = {(code + position) * fullscale / 256}
* DONE falls 35.3 (fast) or 37.7 (slow) CLK periods after tstart
.param tstop = {tstart + 40 * tclk}

.include stimulus.inc

* INPUT
* the final value is set again before the transient, from the operating point;
* the nodeset keeps that operating point off a false one with the pin far below ground
iin iin_source 0 dc {iset} pwl(0 0 {trelease} 0 {trelease + 2n} {iset})
.csparam target = {code + position}
.csparam requested = {code}
.csparam position = {position}
.csparam stop = {tstop}

.nodeset v(iin)={vdd / 2}
.save v(done) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(iin) v(iin_source) vin_meter#branch vref_meter#branch vdd#branch
.csparam window_start = {tstart}
.csparam window_end = {tstart + 8 * tclk}
.csparam power_end = {tstart + 36 * tclk}
.csparam half = {vdd / 2}
.csparam supply = {vdd}

* INPUT AT ITS PLACE IN THE CODE
* The source's own 10 MOhm takes V(IIN) / 10 MOhm more out of the pin, and the
* LSB follows the current that reaches IREF. The first guess comes from the
* released operating point. V(IIN) is still settling after release, so each trial
* runs to the end of the input window and stops there; a trial that lands the pin
* current within 0.08 of the intended place in the code's LSB is resumed to the end, and any other
* moves the source by a secant step, at most four times. The measures sit after
* the last run, since a .meas would also read the trials.
.control
set num_threads=1
op
let lsb = i(vref_meter) * share / 256
let source = target * lsb - v(iin_source) / @rin[resistance]
set source_now = "$&source"
set source_old = "$&source"
set delivered_old = 0
set corrections = 0
set placed = 0
while $placed = 0
  reset
  alter @iin[pwl] = [ 0 0 $&release_on 0 $&release_done $source_now ]
  stop when time > $&window_end
  tran $&step $&stop
  delete all
  meas tran trial_iin_pin avg i(vin_meter) from=$&window_start to=$&window_end
  meas tran trial_iref_pin avg i(vref_meter) from=$&window_start to=$&window_end
  let lsb = trial_iref_pin * share / 256
  let offset = trial_iin_pin / lsb - target
  if abs(offset) < 0.08
    set placed = 1
  else
    let slope = 1
    if $corrections > 0
      let slope = (trial_iin_pin - $delivered_old) / ($source_now - $source_old)
    end
    if slope < 0.2
      let slope = 1
    end
    let next = $source_now + (target * lsb - trial_iin_pin) / slope
    set source_old = "$source_now"
    set delivered_old = "$&trial_iin_pin"
    set source_now = "$&next"
    let count = $corrections + 1
    set corrections = "$&count"
    if $corrections >= 4
      set placed = 1
    end
  end
end
echo source_corrections = $corrections
resume

* MEASURES
* DATA is read when DONE falls, one CLK period after it was written
meas tran t_done when v(done)=$&half rise=1
meas tran d7 find v(d7) when v(done)=$&half fall=1
meas tran d6 find v(d6) when v(done)=$&half fall=1
meas tran d5 find v(d5) when v(done)=$&half fall=1
meas tran d4 find v(d4) when v(done)=$&half fall=1
meas tran d3 find v(d3) when v(done)=$&half fall=1
meas tran d2 find v(d2) when v(done)=$&half fall=1
meas tran d1 find v(d1) when v(done)=$&half fall=1
meas tran d0 find v(d0) when v(done)=$&half fall=1
meas tran iin_pin avg i(vin_meter) from=$&window_start to=$&window_end
meas tran iref_pin avg i(vref_meter) from=$&window_start to=$&window_end
meas tran viin avg v(iin) from=$&window_start to=$&window_end
meas tran supply_current avg i(vdd) from=$&window_start to=$&power_end
* where the input was placed, so the post can check that the trials found it
let requested_code = requested
let requested_position = position
print requested_code requested_position
let power_mw = -supply_current * supply * 1000
print power_mw
let reference_share = share
print reference_share
print supply
* leave here: batch mode would otherwise add an operating point and print every device
quit
.endc
