Cascode headroom and S in each phase of the first two periods of a conversion

.param mode=1
.param code=128
.param trelease=200n
.param tstart={trelease + 1u}
.param tstartwidth={tclk}
.param iset={(code + 0.5) * fullscale / 256}

.include stimulus.inc

* INPUT
* at the code centre against the nominal reference; the code itself is not judged here
iin iin_source 0 dc {iset} pwl(0 0 {trelease} 0 {trelease + 2n} {iset})
.nodeset v(iin)={vdd / 2}

.csparam tphase = {tclk}
.csparam after_start = {tstart}
.csparam stop = {tstart + 14 * tclk}
.csparam half = {vdd / 2}
.csparam supply = {vdd}
.csparam run_mode = {mode}
.csparam run_code = {code}

* SAVED
* Vds and Vdsat of each device come positive for both device types
.save v(xmacro.si_en) v(xmacro.xanalog.s)
.save @m.xmacro.xanalog.xcore.xcascodea.msky130_fd_pr__nfet_01v8_lvt[vds]
.save @m.xmacro.xanalog.xcore.xcascodea.msky130_fd_pr__nfet_01v8_lvt[vdsat]
.save @m.xmacro.xanalog.xcore.xcascodeb.msky130_fd_pr__nfet_01v8_lvt[vds]
.save @m.xmacro.xanalog.xcore.xcascodeb.msky130_fd_pr__nfet_01v8_lvt[vdsat]
.save @m.xmacro.xanalog.xcore.xcascodep.msky130_fd_pr__pfet_01v8_lvt[vds]
.save @m.xmacro.xanalog.xcore.xcascodep.msky130_fd_pr__pfet_01v8_lvt[vdsat]
.save @m.xmacro.xanalog.xcore.xbiascascodea.msky130_fd_pr__pfet_01v8_lvt[vds]
.save @m.xmacro.xanalog.xcore.xbiascascodea.msky130_fd_pr__pfet_01v8_lvt[vdsat]
.save @m.xmacro.xanalog.xcore.xbiascascodeb.msky130_fd_pr__pfet_01v8_lvt[vds]
.save @m.xmacro.xanalog.xcore.xbiascascodeb.msky130_fd_pr__pfet_01v8_lvt[vdsat]
.save @m.xmacro.xanalog.xcore.xbiascascodep.msky130_fd_pr__nfet_01v8_lvt[vds]
.save @m.xmacro.xanalog.xcore.xbiascascodep.msky130_fd_pr__nfet_01v8_lvt[vdsat]
.save @m.xmacro.xanalog.xmirrors.xout_2.msky130_fd_pr__pfet_01v8_lvt[vds]
.save @m.xmacro.xanalog.xmirrors.xout_2.msky130_fd_pr__pfet_01v8_lvt[vdsat]
.save @m.xmacro.xanalog.xmirrors.xrefa2.msky130_fd_pr__nfet_01v8[vds]
.save @m.xmacro.xanalog.xmirrors.xrefa2.msky130_fd_pr__nfet_01v8[vdsat]

* MEASURES
* The input steering rises at the start of phase 2 of period 1. Each phase is
* read at 0.4 of its period, just before its gate switch opens.
.control
set num_threads=1
tran 0.5n $&stop
meas tran input_on when v(xmacro.si_en)=$&half rise=1 from=$&after_start
let cascode_a = @m.xmacro.xanalog.xcore.xcascodea.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xmacro.xanalog.xcore.xcascodea.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let cascode_b = @m.xmacro.xanalog.xcore.xcascodeb.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xmacro.xanalog.xcore.xcascodeb.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let cascode_p = @m.xmacro.xanalog.xcore.xcascodep.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xmacro.xanalog.xcore.xcascodep.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let bias_cascode_a = @m.xmacro.xanalog.xcore.xbiascascodea.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xmacro.xanalog.xcore.xbiascascodea.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let bias_cascode_b = @m.xmacro.xanalog.xcore.xbiascascodeb.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xmacro.xanalog.xcore.xbiascascodeb.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let bias_cascode_p = @m.xmacro.xanalog.xcore.xbiascascodep.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xmacro.xanalog.xcore.xbiascascodep.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let input_cascode = @m.xmacro.xanalog.xmirrors.xout_2.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xmacro.xanalog.xmirrors.xout_2.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let reference_cascode = @m.xmacro.xanalog.xmirrors.xrefa2.msky130_fd_pr__nfet_01v8[vds] - @m.xmacro.xanalog.xmirrors.xrefa2.msky130_fd_pr__nfet_01v8[vdsat]
let s = v(xmacro.xanalog.s)
let first = input_on - tphase + 0.4 * tphase
foreach name cascode_a cascode_b cascode_p bias_cascode_a bias_cascode_b bias_cascode_p input_cascode reference_cascode s
  foreach period 1 2
    foreach phase 1 2 3 4
      let at = first + (4 * ($period - 1) + $phase - 1) * tphase
      meas tran {$name}_p{$period}_{$phase} find $name at=$&at
    end
  end
end
print supply run_mode run_code
quit
.endc

.end
