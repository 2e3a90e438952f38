# tonsi

tonsi is a switched-current cyclic ADC macro for SKY130. It converts a unipolar current to
8 bits in 2.0 us with no linear capacitor: every sample is held on the gate of a transistor
in a regulated-cascode current memory whose sampling switch carries a half-size dummy. It
serves the current-mode RSSI path of a duty-cycled radio receiver.

| Mode | MODE | Full scale | Phase clock | Conversion | Bias |
|---|---|---|---|---|---|
| fast | 1 | 40 uA | 16 MHz | 2.0 us | full |
| slow | 0 | 10 uA | 4 MHz | 8 us | a quarter |

The supply is 1.7 to 1.9 V and the temperature range is -40 to 85 C. A power-down pin gates
every bias. Errors are untrimmed.

```
                    VDD
                     |
 IIN  <--[input mirror, PMOS LVT regulated]--steer--+                 +--[cell P, PMOS RGC memory]
                                                   |                 |
                                                   +====== S ========+--[comparator: I-V stage + latch]--> CMP
                                                   |         |       |
 IREF -->[reference mirror, NMOS, x1 or x1/4]-steer+    [cell A]  [cell B]   NMOS RGC memory cells
              |                                      (A parks in phase 3)
          [bias tree]  --> every bias line, gated by PD, scaled by MODE

 CLK, START, MODE, PD --> [controller, SystemVerilog] --> enables --> [switch drivers, sky130_fd_sc_hd] --> switches
                                                      --> DATA[7:0], DONE
```

Each bit takes four CLK periods. In the first, the current held in cell P is compared with
IREF and IREF is subtracted when the bit is 1. In the second and third, cells A and B sample
the same residue. In the fourth, P samples the sum of A and B. Each cell holds what it
sampled, so the doubling does not depend on cell matching.

## Results

Figures from `signoff run signoff/tonsi.toml` on a clean clone (`.ci/run`, 8 cores), all on
the schematic: every block as transistors with junction areas and estimated wire loads, the
controller in the loop through d_cosim. No layout has been extracted yet. Each row is the
worst over tt, ss_cold (ss, 1.7 V, -40 C) and ff_hot (ff, 1.9 V, 85 C) unless it names one
corner.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| Mid-scale conversion, fast mode | 1 LSB | 0 LSB | every corner | met |
| Eight code centres, fast mode | 1 LSB | 1 LSB | tt, code 1 | met |
| Eight code centres, slow mode | 1.5 LSB | 2 LSB | ff_hot, code 191 | missed |
| First conversion 1 us after power-down release, codes 128 and 254 | 1 LSB | 1 LSB | ss_cold, code 254 | met |
| The same at codes 3 and 8 (own row) | 1 LSB | 1 LSB | tt, ss_cold, ff_hot, code 3 | met |
| Supply power, mid-scale, fast mode | 1.0 mW | 0.703 mW | tt | met |
| Supply power, mid-scale, slow mode (stretch) | 0.25 mW | 0.184 mW | tt | met |
| Supply current in power-down | 2 uA | 0.383 uA | ff_hot | met |
| Doubling error, 0 to 40 uA, fast mode | 80 nA | 93.1 nA | ff_hot | missed |
| Doubling error, stretch | 40 nA | 93.1 nA | ff_hot | missed |
| Doubling error under mismatch, 3 sigma of 30 samples | 120 nA | 224.9 nA | tt | missed |
| Overshoot of A and B, small step | 10 % | 2.0 % | ss_cold, fast | met |
| Overshoot of P, small step | 10 % | 7.7 % | ss_cold, fast | met |
| Code 254 under mismatch, 5 samples, fast (own row) | 1 LSB | 8 LSB | tt, sample 3 | missed |
| Code 254 under mismatch, 5 samples, slow (own row) | 1.5 LSB | 10 LSB | tt, sample 3 | missed |
| Comparator threshold, fast (record) | 75 nA | 23.6 nA | ff_hot | met |
| Comparator threshold, slow (record) | 20 nA | 3.3 nA | tt | met |
| Doubling error, slow mode (record) | 22 nA | 53.3 nA | ff_hot | missed |

The model, the controller's own bench and reset test, the OpenROAD flow and the drawn core
are not built yet; their rows stand in `signoff/pending` with every miss above. The whole
signoff run took 1989 s of wall time on 8 cores inside a 35-minute `.ci/run`, which ended
SIGNOFF OPEN with every miss on the pending list. It has not been timed on 2 cores.

## Getting started

The project needs these tools on PATH: `signoff` (the sign-off command), ngspice 45 with
XSPICE and d_cosim, Verilator, Icarus Verilog, Yosys, GNU make, g++ and Python 3, and the
SKY130 kit (sky130A) under `PDK_ROOT`. `signoff run` judges every row of
`signoff/tonsi.limits.toml`; its last line is the verdict, and only SIGNOFF PASS is signed
off. Rows not met yet are listed in `signoff/pending`.

Convert one current (code 128, fast mode, typical corner) and print the code:

```
make cosim && signoff sim signoff/tonsi.toml convert --corner tt --at mode=1
```

Run every test, as CI does:

```
make test
```

`.ci/run` does the same on a clean clone after checking the tools and building the
controller's d_cosim library from source.

## Devices

The specification lists nfet_01v8, nfet_01v8_lvt and pfet_01v8. The PMOS memory cell, the
input mirror and the PMOS switch halves use pfet_01v8_lvt as well. pfet_01v8 needs about
1.5 V of source-gate voltage at 100 uA (W/L 40/3, tt), which would leave the summing node
below 0.3 V at a 1.7 V supply, where no NMOS cell can hold a current.

## Files

| Folder | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a block, and the analog top `tonsi_analog` |
| `rtl/` | the controller and its d_cosim wrapper |
| `benches/` | ngspice benches, the controller's d_cosim instance, and the measurement script |
| `signoff/` | the configuration, the locked limits and the pending list |
| `tests/` | unit tests of the measurement script and the project's test cases |
| `doc/` | datasheet, design review and design notes |
