Input mirror's output as A and B hold it in the first period of a conversion, after release and settled

.param mode=1
.param code=1
.param position=0.5
.param trelease=100n
.param tstart={trelease + 1u}
.param tstartwidth={tclk}
.param iset={(code + position) * fullscale / 256}

* PINS
.include pins.inc

* CONVERTER
* The analog top's blocks with their meters, and the controller behind the pins' buffers, as
* tonsi_macro connects them; mode reaches the blocks and the controller from its pin. The
* controller's power-down comes from a pin of its own, so that the second run can wake the
* controller alone.
.include loop.inc
.include controller.inc
xbclk clk vss vss vdd vdd clk_core sky130_fd_sc_hd__clkbuf_2
xbstart start vss vss vdd vdd start_core sky130_fd_sc_hd__buf_1
vpd_logic pd_logic_source 0 dc 0 pwl(0 {vdd} {trelease} {vdd} {trelease + tedge} 0)
rpd_logic pd_logic_source pd_logic 1k
xcontroller clk_core pd_logic mode start_core cmp gaf_en gas_en gbf_en gbs_en gpf_en gps_en sa_en sk_en sb_en sp_en si_en sr_en sc_en st_en
+ done d0 d1 d2 d3 d4 d5 d6 d7 vdd vss tonsi_controller

* INPUT
* set once from the released operating point: the pin current is read in each window, so the
* comparison needs no trials
iin iin_source 0 dc {iset} pwl(0 0 {trelease} 0 {trelease + 2n} {iset})
.nodeset v(iin)={vdd / 2}
.csparam target = {code + position}
.csparam half = {vdd / 2}
.csparam start_time = {tstart}
.csparam phase = {tclk}
.csparam stop = {tstart + 12 * tclk}

.save i(vcellp) v(gpf_en) v(gps_en) v(iin_source) vin_meter#branch vref_meter#branch v(si_en) v(gaf_en) v(gbf_en) v(gas_en) v(gbs_en)

* MEASURES
* A and B sample the input in phases 2 and 3 of the first period, the only phases of a conversion
* with the input mirror on S, and P takes what they hold in phase 4 with nothing else on S. Each
* window ends where its gate enable falls (P's third, after its idle samples in phases 2 and 3);
* its last 5 % is read.
* The first run wakes the whole macro at trelease, as the converter decks do. The second starts
* from the released operating point with only the controller in power-down until trelease, so the
* same conversion finds the analog blocks settled.
.control
set num_threads=1
op
let lsb = i(vref_meter) * share / 256
let source = target * lsb - v(iin_source) / @rin[resistance]
* kept as text: the vector stays behind in the operating point's plot
set source_value = "$&source"
alter @iin[pwl] = [ 0 0 $&release_on 0 $&release_done $source_value ]
tran $&step $&stop
meas tran wake_t_input when v(si_en)=$&half rise=1 td=$&start_time
let gate_a = v(gaf_en) + v(gas_en)
let gate_b = v(gbf_en) + v(gbs_en)
meas tran wake_t_end_a when gate_a=$&half fall=1 td=$&wake_t_input
meas tran wake_t_end_b when gate_b=$&half fall=1 td=$&wake_t_end_a
let gate_p = v(gpf_en) + v(gps_en)
meas tran wake_t_end_p when gate_p=$&half fall=3 td=$&wake_t_input
let from_a = wake_t_end_a - 0.05 * phase
let from_b = wake_t_end_b - 0.05 * phase
meas tran wake_pin_a avg i(vin_meter) from=$&from_a to=$&wake_t_end_a
meas tran wake_pin_b avg i(vin_meter) from=$&from_b to=$&wake_t_end_b
let from_p = wake_t_end_p - 0.05 * phase
meas tran wake_held avg i(vcellp) from=$&from_p to=$&wake_t_end_p
meas tran iref_pin avg i(vref_meter) from=$&from_a to=$&wake_t_end_b
alter @vpd[pwl] = [ 0 0 1 0 ]
alter @iref[pwl] = [ 0 40e-6 1 40e-6 ]
alter @iin[pwl] = [ 0 $source_value 1 $source_value ]
tran $&step $&stop
meas tran settled_t_input when v(si_en)=$&half rise=1 td=$&start_time
let gate_a = v(gaf_en) + v(gas_en)
let gate_b = v(gbf_en) + v(gbs_en)
meas tran settled_t_end_a when gate_a=$&half fall=1 td=$&settled_t_input
meas tran settled_t_end_b when gate_b=$&half fall=1 td=$&settled_t_end_a
let gate_p = v(gpf_en) + v(gps_en)
meas tran settled_t_end_p when gate_p=$&half fall=3 td=$&settled_t_input
let from_a = settled_t_end_a - 0.05 * phase
let from_b = settled_t_end_b - 0.05 * phase
meas tran settled_pin_a avg i(vin_meter) from=$&from_a to=$&settled_t_end_a
meas tran settled_pin_b avg i(vin_meter) from=$&from_b to=$&settled_t_end_b
let from_p = settled_t_end_p - 0.05 * phase
meas tran settled_held avg i(vcellp) from=$&from_p to=$&settled_t_end_p
let reference_share = share
print reference_share
quit
.endc

.end
