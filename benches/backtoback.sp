Code 1 then code 128 in back-to-back conversions

.param mode=1
.param trelease=100n
.param tstart={trelease + 1u}
* START held through the first conversion's period 8
.param tstartwidth={34 * tclk}
.param first_centre=1.5
.param second_centre=128.5
.param iset_first={first_centre * fullscale / 256}
.param iset_second={second_centre * fullscale / 256}
.param tswitch={tstart + 20 * tclk}
.param tstop={tstart + 76 * tclk}

.include stimulus.inc

* INPUT
* the step falls between the first conversion's period 1 and the second's; both
* levels are set again before the transient, from an operating point at each
iin iin_source 0 dc {iset_first} pwl(0 0 {trelease} 0 {trelease + 2n} {iset_first} {tswitch} {iset_first} {tswitch + 2n} {iset_second})
.nodeset v(iin)={vdd / 2}
.csparam switch_on = {tswitch}
.csparam switch_done = {tswitch + 2n}
.csparam stop = {tstop}
.csparam second_level = {iset_second}
.csparam first_centre = {first_centre}
.csparam second_centre = {second_centre}

.save v(done) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(iin_source) vin_meter#branch vref_meter#branch
.csparam first_start = {tstart}
.csparam first_end = {tstart + 8 * tclk}
.csparam second_start = {tswitch + 8 * tclk}
.csparam second_end = {tswitch + 16 * tclk}
.csparam half = {vdd / 2}
.csparam supply = {vdd}

* INPUTS AT THE CODE CENTRES
* The LSB follows the current at IREF and the source's own 10 MOhm takes V(IIN) / 10 MOhm
* more out of the pin. Each level's first guess comes from its own operating point. The first
* level is then placed by trials that run to the end of the first input window, and the second
* by trials that run to the end of the second, as the converter decks place their one level: a
* trial within 0.42 to 0.58 of the intended code's LSB is kept, any other moves its source by a secant step, at
* most four times. The last trial of the second level is resumed to the end, and the measures
* sit after it, since a .meas would also read the trials.
.control
set num_threads=1
op
let lsb = i(vref_meter) * share / 256
let guess = first_centre * lsb - v(iin_source) / @rin[resistance]
set first_now = "$&guess"
alter iin dc = $&second_level
op
let lsb = i(vref_meter) * share / 256
let guess = second_centre * lsb - v(iin_source) / @rin[resistance]
set second_now = "$&guess"

set level = 1
while $level <= 2
  if $level = 1
    set window_start = "$&first_start"
    set window_end = "$&first_end"
    set centre = "$&first_centre"
  else
    set window_start = "$&second_start"
    set window_end = "$&second_end"
    set centre = "$&second_centre"
  end
  set source_old = 0
  set delivered_old = 0
  set corrections = 0
  set placed = 0
  while $placed = 0
    reset
    alter @iin[pwl] = [ 0 0 $&release_on 0 $&release_done $first_now $&switch_on $first_now $&switch_done $second_now ]
    stop when time > $window_end
    tran $&step $&stop
    delete all
    meas tran trial_iin_pin avg i(vin_meter) from=$window_start to=$window_end
    meas tran trial_iref_pin avg i(vref_meter) from=$&first_start to=$&first_end
    let lsb = trial_iref_pin * share / 256
    let offset = trial_iin_pin / lsb - $centre
    if abs(offset) < 0.08
      set placed = 1
    else
      if $level = 1
        set source_now = "$first_now"
      else
        set source_now = "$second_now"
      end
      let slope = 1
      if $corrections > 0
        let slope = (trial_iin_pin - $delivered_old) / ($source_now - $source_old)
      end
      if slope < 0.2
        let slope = 1
      end
      let next = $source_now + ($centre * lsb - trial_iin_pin) / slope
      set source_old = "$source_now"
      set delivered_old = "$&trial_iin_pin"
      if $level = 1
        set first_now = "$&next"
      else
        set second_now = "$&next"
      end
      let count = $corrections + 1
      set corrections = "$&count"
      if $corrections >= 4
        set placed = 1
      end
    end
  end
  if $level = 1
    echo first_source_corrections = $corrections
  else
    echo second_source_corrections = $corrections
  end
  let count = $level + 1
  set level = "$&count"
end
resume

* MEASURES
* DATA is read when DONE falls, one CLK period after it was written
meas tran first_d7 find v(d7) when v(done)=$&half fall=1
meas tran first_d6 find v(d6) when v(done)=$&half fall=1
meas tran first_d5 find v(d5) when v(done)=$&half fall=1
meas tran first_d4 find v(d4) when v(done)=$&half fall=1
meas tran first_d3 find v(d3) when v(done)=$&half fall=1
meas tran first_d2 find v(d2) when v(done)=$&half fall=1
meas tran first_d1 find v(d1) when v(done)=$&half fall=1
meas tran first_d0 find v(d0) when v(done)=$&half fall=1
meas tran second_d7 find v(d7) when v(done)=$&half fall=2
meas tran second_d6 find v(d6) when v(done)=$&half fall=2
meas tran second_d5 find v(d5) when v(done)=$&half fall=2
meas tran second_d4 find v(d4) when v(done)=$&half fall=2
meas tran second_d3 find v(d3) when v(done)=$&half fall=2
meas tran second_d2 find v(d2) when v(done)=$&half fall=2
meas tran second_d1 find v(d1) when v(done)=$&half fall=2
meas tran second_d0 find v(d0) when v(done)=$&half fall=2
meas tran first_iin_pin avg i(vin_meter) from=$&first_start to=$&first_end
meas tran second_iin_pin avg i(vin_meter) from=$&second_start to=$&second_end
meas tran iref_pin avg i(vref_meter) from=$&first_start to=$&first_end
* where each level was placed, so the post can check that the trials found them
let first_requested_code = first_centre - 0.5
let second_requested_code = second_centre - 0.5
let first_requested_position = 0.5
let second_requested_position = 0.5
print first_requested_code second_requested_code first_requested_position second_requested_position
let reference_share = share
print reference_share
print supply
* leave here: batch mode would otherwise add an operating point and print every device
quit
.endc
.end
