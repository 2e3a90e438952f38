Sampled noise of the memory cells, an estimate from .noise

.param mode=1
.param scale={mode > 0.5 ? 1 : 0.25}
.param signal_n={20u*scale}
.param signal_p={40u*scale}
.csparam fast={mode}

* SUPPLIES
vdd vdd 0 {vdd}
vss vss 0 0

* BIAS
ipc1 vdd ipc1 {5u*scale}
ipc2 vdd ipc2 {5u*scale}
ipc3 vdd ipc3 {5u*scale}
ipc4 vdd ipc4 {5u*scale}
inc1 inc1 vss {5u*scale}
inc2 inc2 vss {5u*scale}
inc3 inc3 vss {5u*scale}
inc4 inc4 vss {5u*scale}

* GATE LINES
* every cell samples with the gate switch of this mode; steering is open, so each input sees only its source
vgate_fast gate_fast vss {vdd*mode}
vgate_fast_b gate_fast_b vss {vdd*(1-mode)}
vgate_slow gate_slow vss {vdd*(1-mode)}
vgate_slow_b gate_slow_b vss {vdd*mode}
vsteer_off steer_off vss 0
vsteer_off_b steer_off_b vss {vdd}

* INPUTS
* mid-range signals from sources with the bench's usual 10 MOhm and 1 pF
ia vdd inputa dc {signal_n} ac 1
rina inputa vss 10meg
cina inputa vss 1p
ib vdd inputb dc {signal_n} ac 0
rinb inputb vss 10meg
cinb inputb vss 1p
ip inputp vss dc {signal_p} ac 0
rinp inputp vdd 10meg
cinp inputp vdd 1p

* DUT
xcore inputa inputb inputp ipc1 ipc2 ipc4 inc1 inc2 inc4
+ gate_fast gate_fast_b gate_slow gate_slow_b gate_fast gate_fast_b gate_slow gate_slow_b
+ gate_fast gate_fast_b gate_fast_b gate_fast gate_slow gate_slow_b gate_slow_b gate_slow vdd vss tonsi_core
xsteering s inputa inputb inputp ipc1 ipc2 ipc3 ipc4 inc1 inc2 inc3 inc4
+ steer_off steer_off_b steer_off steer_off_b steer_off steer_off_b steer_off steer_off_b vdd vss tonsi_steering
cs s vss 0.2p   ; wire and device estimate

* MEASURES
* The held current's noise is gm times the gate's noise at the instant the switch opens. With the
* cell diode-connected through its switch, the gate's low-frequency response to an input current is
* 1/gm, and the gate's noise, integrated over the whole band, is the noise it samples.
.control
set num_threads=1
op

alter @ia[acmag] = 1
alter @ib[acmag] = 0
alter @ip[acmag] = 0
ac lin 1 1k 1k
let gm = 1/abs(v(xcore.gatea))
set gm_a_text = "$&gm"
noise v(xcore.gatea) ia dec 10 1k 100g
let gate_noise = onoise_total
set gate_noise_a_text = "$&gate_noise"
setplot const

alter @ib[acmag] = 1
alter @ia[acmag] = 0
alter @ip[acmag] = 0
ac lin 1 1k 1k
let gm = 1/abs(v(xcore.gateb))
set gm_b_text = "$&gm"
noise v(xcore.gateb) ib dec 10 1k 100g
let gate_noise = onoise_total
set gate_noise_b_text = "$&gate_noise"
setplot const

alter @ip[acmag] = 1
alter @ia[acmag] = 0
alter @ib[acmag] = 0
ac lin 1 1k 1k
let gm = 1/abs(v(xcore.gatep))
set gm_p_text = "$&gm"
noise v(xcore.gatep) ip dec 10 1k 100g
let gate_noise = onoise_total
set gate_noise_p_text = "$&gate_noise"
setplot const

let gm_a = $gm_a_text
let gm_b = $gm_b_text
let gm_p = $gm_p_text
let gate_noise_a = $gate_noise_a_text
let gate_noise_b = $gate_noise_b_text
let gate_noise_p = $gate_noise_p_text
let gm_ms_a = gm_a*1e3
let gm_ms_b = gm_b*1e3
let gm_ms_p = gm_p*1e3
let gate_noise_uv_a = gate_noise_a*1e6
let gate_noise_uv_b = gate_noise_b*1e6
let gate_noise_uv_p = gate_noise_p*1e6
let sampled_noise_na_a = gm_a*gate_noise_a*1e9
let sampled_noise_na_b = gm_b*gate_noise_b*1e9
let sampled_noise_na_p = gm_p*gate_noise_p*1e9
let sampled_noise_na = max(max(sampled_noise_na_a, sampled_noise_na_b), sampled_noise_na_p)
print gm_ms_a gm_ms_b gm_ms_p gate_noise_uv_a gate_noise_uv_b gate_noise_uv_p
print sampled_noise_na_a sampled_noise_na_b sampled_noise_na_p sampled_noise_na
.endc

.end
