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

Every figure below comes from the whole `signoff run` of both configurations in a clean-clone
`.ci/run` of commit 842ad91, and says where it comes from: the transistors with the core in
place (every block a schematic with junction areas and estimated wire loads, the drawn memory
core from `make layout` extracted with capacitance only, the controller in the loop through
d_cosim), a block's schematic alone, the drawn core alone (`signoff/tonsi_core.toml`), or the
model. signoff prints every row of the converter as schematic; the run folders show the core
extracted. Corners are tt, ss_cold (ss, 1.7 V, -40 C) and ff_hot (ff, 1.9 V, 85 C).
`doc/datasheet.rst` has every row at every corner.

| Row | Limit | Figure | Netlist | Status |
|---|---|---|---|---|
| Mid-scale conversion, fast mode | 1 LSB | 0 LSB at every corner | core extracted | met |
| Eight code centres, fast mode | 1 LSB | at most 1 LSB | core extracted | met |
| Eight code centres, slow mode | 1.5 LSB | 2 LSB at ff_hot, codes 1 and 191 | core extracted | missed |
| First conversion 1 us after release, codes 128 and 254 | 1 LSB | 0 LSB | core extracted | met |
| The same at codes 3 and 8 (own row) | 1 LSB | at most 1 LSB | core extracted | met |
| Supply power, mid-scale, fast / slow mode | 1.0 / 0.25 mW | 0.695 / 0.220 mW at tt | core extracted | met |
| Power-down current, controller as kit transistors | 2 uA | 0.810 uA at ff_hot | core extracted | met |
| Doubling error, 0 to 40 uA, fast mode, core in the converter's loop | 80 nA | 65.8, 21.2 and 133.2 nA at tt, ss_cold, ff_hot | core extracted | missed |
| The same on the drawn core alone | 80 nA | 65.8, 21.2 and 133.2 nA | extracted | missed |
| Input 0.15 LSB below the 127/128 transition, fast mode (own row) | 1 LSB | 0 at tt and ff_hot, 1 at ss_cold | core extracted | met |
| Coupling into the memory gates | 30 nA | 43.9 to 60.6 nA | extracted | missed |
| Doubling error under mismatch, 3 sigma of 30 | 120 nA | -2.7 to +195.0 nA at tt | core extracted | missed |
| Comparator threshold under mismatch, 3 sigma | 75 / 20 nA | -20.6 to +30.8 nA fast, -8.8 to +9.0 nA slow | schematic | met |
| Input mirror ratio under mismatch, 3 sigma | 0.083 % | 2.79 % fast, 5.29 % slow | schematic | missed |
| Model INL over a full ramp with sampled noise | 1 LSB | 0.94 LSB at ff_hot, slow mode | model | met |
| Model DNL | above -0.99 LSB | -0.47 LSB at ff_hot, slow mode | model | met |
| Model against transistors, eight codes | 1 LSB | 1 LSB at ff_hot, fast mode, codes 37 and 254; 0 elsewhere | model, core extracted | met |
| First conversion after release near code 1: the input as A and B hold it, above the settled blocks, against the model's wake excess, fast mode (own row) | 0.25 LSB | 0.036, 0.015 and 0.045 LSB at tt, ss_cold, ff_hot | core extracted | met |
| Controller bench, non-overlap, reset unknowns | 0 / 2 ns / 0 | 0 / 28.125 ns / 0 | RTL | met |
| Controller setup and hold slack, slow and fast, 5 % derate | 0 ns | 7.679 and 0.190 ns | routed | met |
| Controller route and antenna violations | 0 | 0 | routed | met |

The sampled noise is an estimate from `.noise` (gate-voltage noise times gm): 90.5 nA rms for P
at tt in fast mode, against the 20 nA of a stretch row. The three planted faults of the
converter (a full-size dummy, a quarter-size dummy, gate enables registered instead of latched)
and the core's layout fault were each caught in that run. The routed controller with its SDF
(`make routed-sim`, outside CI) gave no failure and at least 28.16 ns of non-overlap at both
corners in a private copy of the flow run of an earlier commit with the same controller. The
whole `.ci/run` of 842ad91 took about 7460 s (124 minutes) on 8 cores (7031 s for
`signoff/tonsi.toml`, 253 s for `signoff/tonsi_core.toml`), against an aim of 30 minutes; it
ended SIGNOFF OPEN for both configurations with every miss on the pending list. The code sweep
(`make sweep`) is recorded in `doc/code_sweep.rst`, from 18afdbd; it was not run on this state.

## Getting started

The project needs these tools on PATH: `signoff` (the sign-off command), ngspice 45 with
XSPICE and d_cosim, Magic (`make layout` draws the core), Verilator, Icarus Verilog 13 (the
model and the controller's bench), Yosys, OpenROAD with the OpenROAD flow scripts under
`FLOW_HOME` (`make flow`), GNU make, g++ and Python 3, and the SKY130 kit (sky130A) under
`PDK_ROOT`. `signoff run` judges every row of
`signoff/tonsi.limits.toml`; its last line is the verdict, and only SIGNOFF PASS is signed
off. Rows not met yet are listed in `signoff/pending`.

Convert one current (code 128, fast mode, typical corner) and print the code:

```
make convert
```

The conversion's line gives the output bits d7 to d0 and `code`; a second line converts the input
of the `msb_transition` row, 0.85 LSB into code 126. `signoff sim` then prints every
row that reads this bench at the one mode it ran, so the slow-mode power row shows the fast
mode's figure there; it is not a judgement, and only `signoff run` judges.

Run every test, as CI does:

```
make test
```

Both build what they need first (the controller's d_cosim library, the drawn core and, for
the tests, the synthesised controller). `.ci/run` checks the tools, builds the same from
source and runs `make test`.

Longer runs stay outside CI, and each records what it printed:

| Target | What it runs |
|---|---|
| `make flow` | the controller through OpenROAD on sky130_fd_sc_hd, slow and fast corners, 5 % derate |
| `make routed-sim` | the controller's bench on the routed netlist with each corner's SDF |
| `make rtl` | the controller's bench and reset test on the RTL |
| `make ramp-fine`, `make ramp-seeds` | longer model records (a finer ramp, many noise seeds pooled) |
| `make doubling-slow` | the slow-mode doubling error at one corner |
| `make headroom` | each cascode's Vds - Vdsat and s in every phase |
| `make backtoback` | code 1 then code 128 back to back |
| `make crossings` | the shortest bench of each block at the crossings of the ranges |
| `make plots` | the datasheet's plots from the run folders of a whole run (installs matplotlib in build/) |
| `make sweep` | 26 code centres over the whole range on transistors beside the model's code, both modes at ff_hot and ss_cold, with the core extracted in place; writes `doc/code_sweep.rst` |

## Devices

The specification lists nfet_01v8, nfet_01v8_lvt and pfet_01v8. The PMOS memory cell, the
input mirror and the PMOS switch halves use pfet_01v8_lvt as well. pfet_01v8 needs about
1.5 V of source-gate voltage at 100 uA (W/L 40/3, tt), which would leave the summing node
below 0.3 V at a 1.7 V supply, where no NMOS cell can hold a current.

## Files

| Folder | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a block, and the analog top `tonsi_analog` |
| `rtl/` | the controller, its clock gate and its d_cosim wrapper |
| `model/` | the real-number model of the analog loop and its Icarus bench |
| `flow/` | the controller's OpenROAD flow, its constraints and report scripts |
| `benches/` | ngspice benches, the controller's d_cosim instance, and the measurement script |
| `layout/` | the Magic script that draws the core from the kit's device generators, and the picture script |
| `signoff/` | the two configurations (the converter and the drawn core), the locked limits, the pending list, and the crossings' corners |
| `tests/` | unit tests of the measurement scripts, the controller's bench and reset test, the project's test cases and the planted faults |
| `doc/` | datasheet, design review and design notes |
