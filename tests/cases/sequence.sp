Controller and switch drivers through power-down release and two back-to-back conversions

.param mode=1
.param period={mode > 0.5 ? 62.5n : 250n}
.param high={0.45*period}
.param edge=200p
.param start0={period/4}
.csparam period={period}
.csparam start0={start0}
.csparam vhalf={vdd/2}
.csparam fast={mode}

* SUPPLIES
vdd vdd 0 {vdd}
vclock_supply clock_supply 0 {vdd}
vss vss 0 0

* CLOCK
* rising edge n crosses mid-supply at start0 + n periods, 45% duty
vclock clock_source 0 pulse(0 {vdd} {start0} {edge} {edge} {high-edge} {period})
rclock clock_source clock_in 1k
xclock clock_in vss vss clock_supply clock_supply clk sky130_fd_sc_hd__clkbuf_2

* INPUT
* Power-down is released before edge 3, so the sequence starts at edge 5 and idles until
* START, first seen at edge 8, begins conversion 1 at edge 9. START is still high in its
* period 8, so conversion 2 follows at edge 41. Power-down returns in the high half after edge 80.
vpd pd_source 0 pwl(0 {vdd} {start0+2.5*period} {vdd} {start0+2.5*period+edge} 0
+ {start0+80.3*period} 0 {start0+80.3*period+edge} {vdd})
rpd pd_source pd 1k
vmode mode_source 0 {mode*vdd}
rmode mode_source mode 1k
vstart start_source 0 pwl(0 0 {start0+7.5*period} 0 {start0+7.5*period+edge} {vdd}
+ {start0+50.5*period} {vdd} {start0+50.5*period+edge} 0)
rstart start_source start 1k

* COMPARATOR PATTERN
* One value a period, read at the edge that starts its phase 2 (edge 6 + 4 m in period m, counted
* from 0 at edge 5): conversion 1 decides 10110011 in periods 2 to 9, conversion 2 01001100 in 10 to 17.
vcmp cmp_source 0 pwl(0 {vdd}
+ {start0+7.5*period} {vdd} {start0+7.5*period+edge} 0 {start0+11.5*period} 0 {start0+11.5*period+edge} {vdd}
+ {start0+15.5*period} {vdd} {start0+15.5*period+edge} 0 {start0+19.5*period} 0 {start0+19.5*period+edge} {vdd}
+ {start0+27.5*period} {vdd} {start0+27.5*period+edge} 0 {start0+35.5*period} 0 {start0+35.5*period+edge} {vdd}
+ {start0+43.5*period} {vdd} {start0+43.5*period+edge} 0 {start0+47.5*period} 0 {start0+47.5*period+edge} {vdd}
+ {start0+51.5*period} {vdd} {start0+51.5*period+edge} 0 {start0+59.5*period} 0 {start0+59.5*period+edge} {vdd}
+ {start0+67.5*period} {vdd} {start0+67.5*period+edge} 0 {start0+75.5*period} 0 {start0+75.5*period+edge} {vdd})
rcmp cmp_source cmp 1k

* DUT
.include $ROOT/benches/controller.inc
xcontroller clk pd mode start cmp gaf_en gas_en gbf_en gbs_en gpf_en gps_en sa_en sk_en sb_en sp_en si_en sr_en sc_en st_en
+ done d0 d1 d2 d3 d4 d5 d6 d7 vdd vss tonsi_controller
xdrivers gaf_en gas_en gbf_en gbs_en gpf_en gps_en sa_en sk_en sb_en sp_en si_en sr_en sc_en st_en
+ gaf gaf_b gas gas_b gbf gbf_b gbs gbs_b gpf gpf_b gpf_p gpf_pd gps gps_b gps_p gps_pd
+ sa sa_b sk sk_b sb sb_b sp sp_b si si_b sid sid_b sr sr_b srd srd_b sc sc_b st st_b vdd vss tonsi_drivers

* SWITCH LOADS
* switch gates of a few um at the upper end of their range
.subckt switch_gates line line_b
cline line 0 50f
cline_b line_b 0 50f
.ends
xgaf gaf gaf_b switch_gates
xgas gas gas_b switch_gates
xgbf gbf gbf_b switch_gates
xgbs gbs gbs_b switch_gates
xgpf gpf gpf_b switch_gates
xgps gps gps_b switch_gates
xgpf_p gpf_p gpf_pd switch_gates
xgps_p gps_p gps_pd switch_gates
xsa sa sa_b switch_gates
xsk sk sk_b switch_gates
xsb sb sb_b switch_gates
xsp sp sp_b switch_gates
xsi si si_b switch_gates
xsid sid sid_b switch_gates
xsr sr sr_b switch_gates
xsrd srd srd_b switch_gates
xsc sc sc_b switch_gates
xst st st_b switch_gates

.tran {period/20} {start0+83*period}
.save i(vdd) v(done) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7)
+ v(gaf) v(gaf_b) v(gas) v(gas_b) v(gbf) v(gbf_b) v(gbs) v(gbs_b) v(gpf) v(gpf_b) v(gps) v(gps_b)
+ v(sa) v(sa_b) v(sk) v(sk_b) v(sb) v(sb_b) v(sp) v(sp_b) v(si) v(si_b) v(sid) v(sid_b)
+ v(sr) v(sr_b) v(srd) v(srd_b) v(sc) v(sc_b) v(st) v(st_b)

.control
set num_threads=1
run
let vh = vhalf
set tail = _b
set on_lines = ( sk sa sid si srd sr )
set off_lines = ( sa sk si sid sr srd )

* MEASURES

* NON-OVERLAP
* For every running cycle, the last gate opening is compared with the first later
* gate closing and the first steering change after the high half has begun.
let gate_gap = 1
let steering_gap = 1
let strobe_lead = 1
let strobe_lag = -1
let dummy_lag = 1
let dummy_skew = 0
let overlap = 1
let complement_skew = 0
let n = 5
while n le 79
  let rise_at = start0 + n*period
  let next_at = rise_at + period
  let after = rise_at + 0.1*period
  let until = next_at + 0.2*period
  let last_fall = -1
  let first_gate = 1
  let first_steering = 1
  foreach name gaf gas gbf gbs gpf gps
    let fall_time = -1
    meas tran fall_time when v($name)=vh fall=1 from=rise_at to=next_at
    if fall_time gt 0
      let last_fall = (last_fall + fall_time + abs(last_fall - fall_time))/2
      let dummy_time = -1
      meas tran dummy_time when v($name$tail)=vh rise=1 from=rise_at to=until
      if dummy_time gt 0
        let dummy_lag = (dummy_lag + dummy_time - fall_time - abs(dummy_lag - dummy_time + fall_time))/2
      else
        let dummy_lag = -1
      end
    end
    let close_time = -1
    meas tran close_time when v($name)=vh rise=1 from=rise_at-0.1*period to=rise_at+0.2*period
    if close_time gt 0
      let dummy_time = -1
      meas tran dummy_time when v($name$tail)=vh fall=1 from=rise_at-0.1*period to=rise_at+0.2*period
      let skew = abs(dummy_time - close_time)
      let dummy_skew = (dummy_skew + skew + abs(dummy_skew - skew))/2
    end
    let rise_time = 1
    meas tran rise_time when v($name)=vh rise=1 from=after to=until
    let first_gate = (first_gate + rise_time - abs(first_gate - rise_time))/2
  end
  foreach name sa sa_b sk sk_b sb sb_b sp sp_b si si_b sid sid_b sr sr_b srd srd_b sc sc_b
    let change_time = 1
    meas tran change_time when v($name)=vh cross=1 from=after to=until
    let first_steering = (first_steering + change_time - abs(first_steering - change_time))/2
  end
  if last_fall gt 0
    let gap = first_gate - last_fall
    let gate_gap = (gate_gap + gap - abs(gate_gap - gap))/2
    let gap = first_steering - last_fall
    let steering_gap = (steering_gap + gap - abs(steering_gap - gap))/2
    foreach name st st_b
      let strobe_time = -1
      meas tran strobe_time when v($name)=vh cross=1 from=after to=next_at
      if strobe_time gt 0
        let offset = strobe_time - last_fall
        let strobe_lead = (strobe_lead + offset - abs(strobe_lead - offset))/2
        let strobe_lag = (strobe_lag + offset + abs(strobe_lag - offset))/2
      end
    end
  end

* MAKE BEFORE BREAK
* Where one switch of a pair turns on at an edge and the other turns off, both must be on for a while.
  let from_time = rise_at - 0.05*period
  let to_time = rise_at + 0.2*period
  let k = 1
  while k le 6
    set one = $on_lines[$&k]
    set two = $off_lines[$&k]
    let on_time = -1
    let off_time = -1
    meas tran on_time when v($one)=vh rise=1 from=from_time to=to_time
    meas tran off_time when v($two)=vh fall=1 from=from_time to=to_time
    if (on_time gt 0) and (off_time gt 0)
      let gap = off_time - on_time
      let overlap = (overlap + gap - abs(overlap - gap))/2
    end
    let k = k + 1
  end

* COMPLEMENTS
  foreach name sa sk sb sp si sid sr srd sc st
    let change_time = -1
    let other_time = -1
    meas tran change_time when v($name)=vh cross=1 from=from_time to=to_time
    meas tran other_time when v($name$tail)=vh cross=1 from=from_time to=to_time
    if (change_time gt 0) and (other_time gt 0)
      let skew = abs(change_time - other_time)
      let complement_skew = (complement_skew + skew + abs(complement_skew - skew))/2
    end
  end
  let n = n + 1
end

* RESULTS
let reference_low = start0 + 42*period + 0.1*period
let reference_high = start0 + 45*period
meas tran period1_reference max v(sr) from=reference_low to=reference_high
let conversion_start = start0 + 9*period
let conversion_end = start0 + 41*period
meas tran driver_current avg i(vdd) from=conversion_start to=conversion_end
let done_pulses = 0
let done_width = 0
let done_narrow = 1
let k = 1
while k le 3
  let up = -1
  let down = -1
  meas tran up when v(done)=vh rise=$&k
  meas tran down when v(done)=vh fall=$&k
  if (up gt 0) and (down gt up)
    let done_pulses = done_pulses + 1
    let width = down - up
    let done_width = (done_width + width + abs(done_width - width))/2
    let done_narrow = (done_narrow + width - abs(done_narrow - width))/2
  end
  let k = k + 1
end

let figure = gate_gap*1e9
set gate_text = "$&figure"
let figure = steering_gap*1e9
set steering_text = "$&figure"
let figure = strobe_lead*1e9
set strobe_lead_text = "$&figure"
let figure = strobe_lag*1e9
set strobe_lag_text = "$&figure"
let figure = dummy_lag*1e9
set dummy_lag_text = "$&figure"
let figure = dummy_skew*1e9
set dummy_skew_text = "$&figure"
let figure = overlap*1e9
set overlap_text = "$&figure"
let figure = complement_skew*1e9
set complement_text = "$&figure"
let figure = done_narrow*1e9
set done_narrow_text = "$&figure"
let figure = done_width*1e9
set done_width_text = "$&figure"
set done_pulses_text = "$&done_pulses"
set reference_text = "$&period1_reference"
let figure = -driver_current*1e6
set driver_text = "$&figure"


* SEQUENCE
* Every line is sampled in the middle of the high and of the low half of every phase
* and compared with the phase table, written out here independently of the RTL.
linearize v(done) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7)
+ v(gaf) v(gaf_b) v(gas) v(gas_b) v(gbf) v(gbf_b) v(gbs) v(gbs_b) v(gpf) v(gpf_b) v(gps) v(gps_b)
+ v(sa) v(sa_b) v(sk) v(sk_b) v(sb) v(sb_b) v(sp) v(sp_b) v(si) v(si_b) v(sid) v(sid_b)
+ v(sr) v(sr_b) v(srd) v(srd_b) v(sc) v(sc_b) v(st) v(st_b)
let vh = vhalf
compose decision values 1 0 1 0 1 1 0 0 1 1 0 1 0 0 1 1 0 0 1
let errors = 0
let samples = 0
let edge_index = 0
while edge_index le 82
  let running = (edge_index ge 5) and (edge_index le 80)
  let m = floor((edge_index - 5)/4)
  let p = edge_index - 5 - 4*m
  let busy = running and (m ge 1) and (m le 16)
  let first = busy and ((m eq 1) or (m eq 9))
  let later = busy and not first
  let bit = 0
  if running
    let bit = decision[m]
  end
  let ph1 = running and (p eq 0)
  let ph2 = running and (p eq 1)
  let ph3 = running and (p eq 2)
  let ph4 = running and (p eq 3)
  let e_sa = busy and (ph2 or ph4)
  let e_sk = busy and ph3
  let e_sb = busy and (ph3 or ph4)
  let e_sp = ph1 or (busy and ph4) or (later and (ph2 or ph3))
  let e_si = first and (ph2 or ph3)
  let e_sid = not e_si
  let e_sr = ph1 or (later and (ph2 or ph3) and bit)
  let e_srd = not e_sr
  let e_sc = ph1 or (running and not busy)
  let gate_a = running and ((not busy) or ph1 or ph2)
  let gate_b = running and ((not busy) or not ph4)
  let gate_p = (busy and (ph4 or (first and (ph2 or ph3)))) or (running and (not busy) and not ph1)
  let e_done = running and (p eq 1) and ((m eq 9) or (m eq 17))
  let e_data = 0
  if (edge_index ge 42) and (edge_index lt 74)
    let e_data = 179
  end
  if (edge_index ge 74) and (edge_index le 80)
    let e_data = 76
  end
  let half = 0
  while half le 1
    let i = 20*edge_index + 9 + 10*half
    if (edge_index eq 80) and (half eq 1)
* power-down is asserted in this high half, so sample just before it ends
      let i = 20*edge_index + 13
      let e_sa = 0
      let e_sk = 0
      let e_sb = 0
      let e_sp = 0
      let e_si = 0
      let e_sid = 1
      let e_sr = 0
      let e_srd = 1
      let e_sc = 0
      let e_data = 0
      let e_done = 0
      let gate_a = 0
      let gate_b = 0
      let gate_p = 0
      let ph1 = 0
      let ph2 = 0
    end
    let open = half eq 0
    let e_gaf = gate_a and open and fast
    let e_gas = gate_a and open and not fast
    let e_gbf = gate_b and open and fast
    let e_gbs = gate_b and open and not fast
    let e_gpf = gate_p and open and fast
    let e_gps = gate_p and open and not fast
    let e_st = (ph2 and open) or (ph1 and not open)
    foreach name gaf gas gbf gbs gpf gps sa sk sb sp si sid sr srd sc st
      let got = v($name)[i] gt vh
      let got_b = v($name$tail)[i] gt vh
      let wrong = (got ne e_$name) or (got_b eq e_$name)
      if wrong
        let errors = errors + 1
        echo "sequence mismatch on $name at edge $&edge_index half $&half"
      end
      let samples = samples + 1
    end
    let code = (v(d0)[i] gt vh) + 2*(v(d1)[i] gt vh) + 4*(v(d2)[i] gt vh) + 8*(v(d3)[i] gt vh)
    let code = code + 16*(v(d4)[i] gt vh) + 32*(v(d5)[i] gt vh) + 64*(v(d6)[i] gt vh) + 128*(v(d7)[i] gt vh)
    let got = v(done)[i] gt vh
    if (code ne e_data) or (got ne e_done)
      let errors = errors + 1
      echo "result mismatch at edge $&edge_index half $&half: data $&code done $&got"
    end
    if edge_index eq 43
      let data_first = code
    end
    if edge_index eq 75
      let data_second = code
    end
    let samples = samples + 1
    let half = half + 1
  end
  let edge_index = edge_index + 1
end

echo
echo "SEQUENCE FIGURES"
echo "sequence_samples = $&samples"
echo "sequence_errors = $&errors"
echo "data_first = $&data_first"
echo "data_second = $&data_second"
echo "done_pulses = $done_pulses_text"
echo "done_width_min_ns = $done_narrow_text"
echo "done_width_max_ns = $done_width_text"
echo "period1_reference_v = $reference_text"
echo "nonoverlap_gate_gate_ns = $gate_text"
echo "nonoverlap_gate_steering_ns = $steering_text"
echo "strobe_after_gate_min_ns = $strobe_lead_text"
echo "strobe_after_gate_max_ns = $strobe_lag_text"
echo "dummy_after_switch_ns = $dummy_lag_text"
echo "dummy_release_skew_ns = $dummy_skew_text"
echo "make_before_break_ns = $overlap_text"
echo "complement_skew_ns = $complement_text"
echo "driver_supply_ua = $driver_text"
if errors gt 0
  quit 1
end
.endc
.end
