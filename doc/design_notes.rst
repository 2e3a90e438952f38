Design notes
============

Each entry is a failure met while designing, with its cause and the fix.

Whole-converter runs took 160 CPU seconds a microsecond
-------------------------------------------------------

The first mid-scale conversion at tt (``signoff sim signoff/tonsi.toml convert --corner tt``,
schematic) took 534 s for 3.35 us of simulated time. The deck asked for ``.tran 0.1n``, and
ngspice takes the print step as its largest time step when no maximum is given, so every
run was held to 0.1 ns steps. The converter decks now ask for a step of a 62.5th of the CLK
period (1 ns fast, 4 ns slow). The same conversion then gave the same code (129 against an
ideal 129) in 186 s with three other simulations on the machine, and a slow-mode conversion
of code 128 took 132 s.

Bias sources with plain cascodes moved with the summing node
------------------------------------------------------------

A cell's bias source J moved by 130 nA (A) and 500 nA (P) when the cell's input swung by
0.5 V between sampling and holding, an output resistance of a few MOhm. Every J now has a
regulated cascode, and moves by about 1 nA over the same swing (``doubling`` bench, tt,
schematic).

Slewing amplifiers left the inner loop ringing
----------------------------------------------

With 2.5 uA regulation amplifiers and a wide cascode, a bad start left the cascode gate
60 ns from recovery, and a 2.5 ns ring appeared while the cell held. The amplifiers now run
at 5 uA with a 40/0.5 input device and a narrower NMOS cascode, and the block benches start
with the gate switches closed.

Cell P's sampling loop rang through its gate switch
---------------------------------------------------

P overshot by 11 % at tt and 65 % at ss_cold (``settling``, schematic). The gate switch's
resistance and the load of s form a second pole in the sampling loop. At ss_cold P's gate
sits near 0.84 V, where nfet_01v8 (107 kOhm um) and pfet_01v8_lvt (45 kOhm um) both barely
conduct, while nfet_01v8_lvt at L = 0.5 measures 12 kOhm um. P's switch now has a wider p
half and nfet_01v8_lvt n halves, and P's steering gate to s is narrower, which keeps part of
s's capacitance off the sampling node. The worst overshoot is now 7.7 % (P, ss_cold, fast
mode).

A single-finger half-width dummy held less than half the charge
---------------------------------------------------------------

A 0.63 um dummy beside a 1.26 um switch left -12 nA in each cell, because the narrow-width
effect gives the narrower device less than half the channel charge. Each gate switch is now
two fingers and its dummy one finger of the same width and length.

Steering gates on standard-threshold devices starved at ss_cold
---------------------------------------------------------------

nfet_01v8 and pfet_01v8 transmission gates dropped 0.1 to 0.3 V at 40 to 80 uA at ss_cold
and pushed P's cascode out of saturation. The steering gates are nfet_01v8_lvt with
pfet_01v8_lvt.

Loose tolerances moved the doubling error by tens of nA
-------------------------------------------------------

The default reltol, a coarse print step (``.meas`` interpolates the printed output) and the
kit's ``ngbehavior=hsa`` each moved the doubling error by 10 to 40 nA. The block benches use
``reltol=1e-5`` and a print step of a thousandth of the CLK period with a larger maximum
step, and every figure is taken with signoff's settings.

Two variants tried and dropped
------------------------------

A P gate switch with its n-well tied to the memory gate injected 0.3 to 1.6 mV through its
gate-to-body capacitance. A P cascode with its body tied to its source stopped the transient
with "timestep too small".

Trapezoidal ringing in 0 V ammeters
-----------------------------------

Currents read through ideal 0 V sources drifted and rang by whole microamps with fixed
terminal voltages. The cause is trapezoidal integration ringing on the source branches. The
comparator and mirror benches use ``method=gear``.

A dump switch leaked 48 nA from the reference
---------------------------------------------

The reference read -0.12 % (fast) and -0.47 % (slow) low at ff_hot (``mirrors``,
schematic). The dump diode floated to about vdd - 0.1 V with no current, so the
pfet_01v8_lvt half of the dump switch had almost no gate-source voltage and leaked. The
dump diode now also terminates a bias line, so it never floats, and the PMOS halves of the
mirrors' steering switches are standard-threshold pfet_01v8 4/0.5. A later power-down run
showed the s-side lvt PMOS half leaking 0.5 uA, so it was changed too.

A fixed-bias wide-swing input mirror could not cover 10:1
---------------------------------------------------------

No fixed cascode bias kept both input devices saturated from 4 to 40 uA at ff_hot, where the
source-gate voltage at 4 uA is only 0.39 V, and the ratio was off by 150 to 280 nA. The input
mirror is now regulated: on each side a PMOS common-source amplifier holds the lower device's
drain one source-gate drop below vdd, so both lower devices see the same drain voltage.

The input amplifier could not regulate below 0.6 uA
---------------------------------------------------

1 us after power-down release a 0.47 uA input read 110 nA wrong, because the regulation
amplifier's own drop exceeded the input device's source-gate voltage. A wider amplifier
(40/1) fixed it.

Body effect starved the comparator's PMOS at ss_cold
----------------------------------------------------

The comparator's quiescent current fell to 1.8 uA at ss_cold. With its source near 0.75 V
and its body at vdd, the PMOS common-gate device needed a gate bias of 0.03 V, which pushed
the bias sink into triode. The PMOS bodies are now tied to their sources in their own
n-wells, and the sink runs in weak inversion.

Coupling from the input node kicked the comparator's bias lines
---------------------------------------------------------------

Closing the input switch coupled through the gate-source capacitance into both gate bias
lines, which took about 40 ns to recover. Both lines carry 1 pF MOS hold capacitors. The
threshold depended on that capacitance in a non-monotonic way (+62, -27, -66 and -50 nA for
0.17, 0.33, 1 and 3 pF at ss_cold, scratch runs of an earlier bench), so the value was chosen
from those runs.

An unbalanced output load moved the slow threshold by 58 nA
-----------------------------------------------------------

The load on cmp reached the latch through a single and2 output stage while the latch's other
node drove an unloaded dummy. Both latch nodes now drive and2 and buf_1, and the threshold no
longer depends on the load on cmp.

The comparator's random offset is microamps
-------------------------------------------

Five fixed-seed mismatch samples at tt, fast mode, gave thresholds of +7.43, -0.23, +2.39,
+4.29 and -6.37 uA (scratch runs with the kit's mismatch section). The decision compares two
separate common-gate stages and their 1/8 copies, and at about 19 uA a few mV of lvt
mismatch gives microamps. An auto-zeroed variant brought the spread to about 1.7 uA, still
far from the budget, and is not in the cell. This stays open, and ``codes_mismatch_fast`` and
``codes_mismatch_slow`` are expected to miss until it is fixed.

The wake bench's initial conditions were refused or ignored
-----------------------------------------------------------

In the first whole ``signoff run`` every wake run stopped with ".ic syntax error". ngspice
refuses a parameter expression such as ``{vdd}`` in an ``.ic`` on a subcircuit's node, while
it takes the same expression on a top-level node and a plain number on any node (a three-line
deck shows it). The next run set the gates by number and was ignored with "IC on
non-existent node", because the memory gates had been renamed in the core. The bench now
names ``gatea``, ``gateb`` and ``gatep``, starts P's gate at 1.7 V (the lowest supply, within
0.2 V of vdd at every corner), and keeps ``{vdd}`` only on the top-level input pin.

What sets the doubling spread
-----------------------------

The doubling error under mismatch of the first cut (224.9 nA, 3 sigma of 30 samples at tt, fast
mode, schematic) was broken down by sensitivity runs. In the kit, threshold voltage is the only
mismatch term, with sigma(Vt) = A / sqrt(W L). Each device of the core, of the steering leaf and
of the bench's load and dump was given, one at a time, a gate shift of its own 1 sigma, and the
doubling bench was run at tt, fast mode, for inputs of 0, 10 and 20 uA (scratch runs of the
``doubling`` deck with the first-cut core). The shares add as squares:

.. list-table::
   :header-rows: 1

   * - Device group
     - 0 uA (nA)
     - 10 uA (nA)
     - 20 uA (nA)
   * - P gate switch and dummies, both halves
     - 37.1
     - 47.0
     - 51.6
   * - P regulation amplifier and its load
     - 3.0
     - 5.8
     - 4.8
   * - P bias source
     - 3.4
     - 6.4
     - 3.3
   * - A regulation amplifier and its load
     - 0.5
     - 6.5
     - 3.4
   * - A gate switch and dummy
     - 4.4
     - 4.3
     - 5.2
   * - B gate switch and dummy
     - 5.2
     - 5.0
     - 5.5
   * - A bias source
     - 4.4
     - 0.5
     - 0.2
   * - parking node and bench devices
     - 1.3
     - 0.4
     - 3.4
   * - every memory and cascode (largest)
     - 1.0
     - 1.0
     - 1.0
   * - all, root sum of squares
     - 38.3
     - 48.7
     - 52.7

The sum matches the sampled sigma of the same points (39.5, 44.7 and 50.1 nA), so the linear
breakdown holds. Cell P's complementary gate switch carries 97 % of the variance, and within it
the pfet_01v8_lvt dummy (16.4 mV sigma, 31 to 41 nA) and switch half (11.6 mV, 17 to 29 nA). A
charge mismatch of Cox sqrt(W L) A sigma(Vt) reaches P's gate, where it costs gm/Cg, about
0.5 nA per aC. The memories and cascodes hardly count, because each cell holds what it sampled.
The NMOS cells' switches on nfet_01v8 at minimum length cost about 5 nA each.

Attempts on P's switch
----------------------

Each attempt below was a scratch run of the ``doubling`` deck, fast mode, schematic, and none
was kept. A P memory of 120/2 um raised the error at tt from 35 to 62 nA and left ff_hot at
81 nA. Standard-threshold pfet_01v8 halves, which would halve the Vt spread per unit area, gave
198 nA at tt, because P's gate sits near 1.2 V and leaves them little gate drive at the end of
sampling. Narrower pfet_01v8_lvt halves starved the sampling loop and left errors of microamps.
Narrower switches in A and B (0.84 and 1.26 um) left 6.2 and 0.48 uA at ss_cold. The spread is
therefore still open.

A false operating point at the input pin
----------------------------------------

With the input pin driven by a current source through 10 MOhm, the first operating point of a
converter deck sometimes settled with the pin far below ground and the input mirror off, and
the transient then started from it. The decks now give ``.nodeset v(iin)`` at half the supply,
which holds the Newton iteration on the mirror's branch.

Two threads made the converter decks slower
-------------------------------------------

The converter decks ran with ngspice's default of two threads and saved every node, about
600 MB a process. On a machine that runs several decks at once the second thread only adds CPU
time. Every deck now sets ``num_threads=1`` and saves only the vectors it measures, and a fast
conversion takes about 127 CPU seconds against 191 before (both changes together, scratch runs
of the ``convert`` deck at tt).

An extra operating point in batch mode
--------------------------------------

A deck with a ``.control`` block in batch mode ran one more operating point after the block and
printed every device's parameters into the log. Each converter deck now ends its block with
``quit``.

dlygate4sd3 at ss and -40 C
---------------------------

The kit's ``sky130_fd_sc_hd__dlygate4sd3`` failed the kit's model check at ss, 1.7 V and -40 C,
which voids the run. The steering drivers delay with ``sky130_fd_sc_hd__clkdlybuf4s50`` cells,
which pass at every corner.

Code inputs off their centres
-----------------------------

Setting each code's source from the released operating point left the pin current 0.1 to 0.2
LSB off the centre in 4 of 30 runs of the first whole run (slow code 1 at tt read 0.365 of its
LSB, wake code 3 at ss_cold 0.276), and those runs were rejected by the centre check. The pin is
still settling after release, since a 60 nA input charges the mirror's gate slowly, and in the
wake bench the source's 1 pF also discharges from vdd into the pin. A single corrective trial
overshot in the wake bench (0.35 uA delivered, then 0.62 against 0.55 uA), because the pin's
settling depends on the current itself. Each converter deck now runs trials to the end of the
input window, stops there, and resumes the trial that lands within 0.42 to 0.58 of its LSB,
after at most four secant steps, so a placed conversion costs no more than one run.

Coupling in the first drawn core
--------------------------------

The first extraction of the drawn core (``signoff run signoff/tonsi_core.toml``, capacitance
only) put 117 aF between A's gate and its input and 275 aF on P's, and gave a doubling error of
362 to 491 nA against 35 to 81 nA on the schematic. Cutting single wires out of the extracted
layout one at a time (Magic extractions of the built GDS) located four causes, each now fixed
in the layout script:

- The drive stubs of the switches ran 2 to 5 um beside the memories' gate wiring with nothing
  between them on metal2, and Magic gave about 4 aF/um of fringe into the gate along them.
  Every tap row beside a memory now carries a metal2 strip tied to its tap, and P's memory
  gets tap rows too.
- P's input track ran 3.4 um beside P's memory for 17 um (63 aF). A grounded metal3 strip now
  runs between the devices and the input track in every column.
- A dummy's gate-net bar wrapped over its drive contact, and a switch took its drive from the
  gate net's end. Dummies now carry contacts only at the bar's end, facing away from the drive
  contact, and each switch long enough for one row of gate contacts takes its drive from the
  input's end.
- A two-finger switch round a shared input strip coupled the input into the gate about twice as
  much as one finger of the same width (A: 122 against 54 aF), so every gate switch is now one
  finger.

The couplings then fell to 46 aF (A) and 87 aF (P) from the inputs, and the drive lines of each
switch and its dummy to 22 to 63 aF each.

Regulation loops rang up to 25 %
--------------------------------

Nothing held down the pole at the regulation amplifiers' outputs, and the regulated drains rang
by up to 24.9 % after a step (``regulation``, ff_hot, fast, schematic). About 50 fF of MOS
capacitance on each amplifier output (``compensation`` devices, 4/1.5 um lvt) brought every loop
below 3 % at every corner and in both modes.

A and P settled too slowly at the corners
-----------------------------------------

A was 11.6 nA short after a full-scale to bottom step at ff_hot: its time constant of 3.5 to
4.4 ns (the load of s and the source's 1 pF over gm) left 0.9 mV on its gate at the end of the
window. A and B memories are now 48/3 um, the same area at W/L 16, for more gm. P was 17.8 nA
short at ss_cold because its sampling loop rang through the 1/0.5 um n half of its fast switch;
a 1.4/0.35 um n half damps it. At ss_cold and 120 uA P's held current also dropped by 64 nA when
read, because its amplifier's load left saturation; a 30/1 um amplifier balances P's Vsd between
ss_cold (0.69 V) and ff_hot (0.32 V). ``settling`` now leaves at most 2.4 nA (scratch runs of the
core, schematic).

The offset-storing comparator
-----------------------------

The first comparator's threshold spread by several uA under mismatch, so it now stores its own
zero in a small NMOS current memory on P's gate lines and compares the live node with a held
level at the strobe. Its first version read -225 nA at tt, fast mode (scratch runs of the
comparator bench, schematic): S steps from P's phase-4 level to the comparator's level, about
50 fC passed through the followers and drove the stored node to a rail, and the 5.5 ns recovery
was not over at the strobe. Smaller followers and mirrors (ratio 2, L 0.4) bring that node's
time constant to about 2 ns. A clocked latch on the two nodes kicked them and took about 35 ns
to decide, so the latch now samples them at the strobe with a steady tail. The standard-threshold
sampling gates of the latch barely conducted at ss_cold and left its inputs 60 mV apart; they are
lvt devices now. The remaining spread (-90.9 to +73.2 nA fast at 3 sigma, ``signoff sim`` of the
comparator bench with 30 samples at tt) is mostly the latch
pair's mismatch over about 150 kOhm at the stored node.

The comparator bench took six CPU minutes a run, with fourteen halvings at a 0.1 ns print step,
and its two mismatch rows take sixty runs. Nine halvings at 0.2 ns (0.8 ns slow) take about two
minutes; the tt threshold moved from -15.3 to -5.4 nA (``signoff sim`` of the comparator bench at
tt, fast mode, schematic), within the wider bracket of about 10 nA.

Mirror sizes against the wake
-----------------------------

Reference units of 8/8 um in place of 4/4 um halved the reference mirror's spread but dropped
every bias line by 10.6 %, because the longer units no longer tracked the threshold of the
1.1/8 um sub-units in the bias tree (vrefn fell 16 mV). Units of 10.9/12 um, W/L just below 1
at the longer length, keep the lines within 0.3 % and give 0.329 % (3 sigma, fast). The input
mirror could not grow: at ss_cold a 0.5 uA input into 48/4 um devices left the mirror's output at
a quarter of the pin current by the end of the 1 us wake, and 30/2.5 um left it 1.1 LSB short.
A pfet_01v8 input pair put the pin at 0.28 V at ss_cold and 40 uA. (``signoff sim`` of the mirrors
bench with 30 samples at tt, and scratch runs of the wake bench, schematic.)

Attempt records in a limit row
------------------------------

The mirror rows first carried their three attempts as text in ``out_of_reach``, and the whole
``signoff run`` of the converter reported each row as an error, since that key takes the paths
of record files. The attempts now stand in the pending list and in these notes.

A trimmed dummy that the kit cannot draw
----------------------------------------

To take back the extra drive-line coupling of A's and B's dummies on the drawn core, the fast
dummies were trimmed to 0.80 um and the slow ones to 0.39 um (scratch runs of the
``doubling_extracted`` deck). The slow dummy fell below the kit's 0.42 um minimum width, which
failed DRC and left ngspice without a model bin. The trim also moves the schematic by the same
charge, so ff_hot on the schematic would have risen from 60 nA towards the limit. Neither trim
was kept; the coupling is to be balanced in the layout.

Idle drivers and a fine print step in the statistics runs
----------------------------------------------------------

The doubling bench instantiated the macro's whole driver block, so six steering drivers of the
input, reference and comparator sat static in every run and took part in every time step. The
core's drivers (the six gate drivers and the four cell steering drivers) are now a leaf of their
own, ``tonsi_cell_drivers``, which ``tonsi_drivers`` instantiates beside the loop's drivers, and
the doubling, settling and regulation benches carry only that leaf. A scratch run of the doubling
deck at tt, fast mode, took 157 s against 240 to 290 s, with the worst error at 15.49 against
15.53 nA (``signoff sim signoff/tonsi.toml doubling --corner tt --samples 0``, schematic). A
larger maximum step (a 50th of the CLK period instead of a 100th) was slower, 186 s, and moved
the first point by 1.5 nA, so it was not kept.

The comparator bench asked for 0.2 ns (0.8 ns slow) print steps, which ngspice takes as its
largest step. At 0.5 ns (2 ns slow) the threshold moved by under 0.02 nA at tt in both modes
and by 0.9 nA at ss_cold, fast mode (30.6 against 29.7 nA, within the 9.4 nA bracket), and a run
took 85 against 127 CPU seconds fast and 78 against 100 slow (scratch copies of the bench and
``signoff sim ... comparator --corner ss_cold --samples 0``, schematic).

Crossings of the ranges
-----------------------

``make crossings`` runs the shortest bench of each block (mirrors, settling, comparator, and the
drivers' sequence deck) in fast mode at the crossings of the specification's ranges that the CI
corners do not cover: ff, sf and fs at 1.7 V, each at 85 C, and sf and fs at -40 C (ss at 1.7 V,
-40 C is the CI corner ss_cold). The corners are in ``signoff/crossings/crossings.toml``, which
CI does not run. Every block worked at every crossing, schematic:

.. list-table::
   :header-rows: 1

   * - Corner
     - Comparator threshold
     - s, phase 1, at 0 / Iref + full scale
     - P cascode Vsd at Iref + full scale
     - Settling error A / P
     - Pin at full scale
   * - ff, 1.7 V, 85 C
     - -0.7 nA
     - 0.583 / 0.859 V
     - 0.380 V
     - 1.7 / 1.2 nA
     - 0.952 V
   * - sf, 1.7 V, -40 C
     - 21.4 nA
     - 0.635 / 0.912 V
     - 0.024 V
     - -2.5 / 1.4 nA
     - 0.674 V
   * - sf, 1.7 V, 85 C
     - -14.4 nA
     - 0.567 / 0.876 V
     - 0.121 V
     - 0.5 / 1.0 nA
     - 0.817 V
   * - fs, 1.7 V, -40 C
     - -1.8 nA
     - 0.675 / 0.953 V
     - 0.135 V
     - 1.4 / 1.0 nA
     - 0.904 V
   * - fs, 1.7 V, 85 C
     - 3.0 nA
     - 0.610 / 0.904 V
     - 0.379 V
     - 2.9 / -2.2 nA
     - 0.922 V

The settling overshoot stayed under 1.1 % and the mirrors' under 0.14 %. The sequence deck read
179 and 76 at every crossing, with at least 34.34 ns between gate and steering edges and 0.52 to
0.66 ns of make-before-break. Two findings:

- The mirrors bench failed at ff, 1.7 V, 85 C: the output fell after the input step. The
  transient's own operating point had found the bench source's false solution with the pin at
  -13.7 V, which the sweep's nodeset does not reach. The bench now also holds the pin at half
  the supply for that operating point (``.ic``), and the corner then gave 0 % overshoot with
  the pin at 0.952 V. The circuit was not at fault.
- At sf, 1.7 V, -40 C, s reaches 0.912 V in phase 1 with P at Iref plus full scale, and P's
  cascode keeps 0.024 V of Vsd, the same case as ss_cold (``comparator_window`` in the pending
  list). The pin also falls to 0.674 V at full scale there, below the 0.7 V that the pin's range
  assumes.

Gate enables glitched in the routed controller
----------------------------------------------

The first controller latched each gate enable while CLK was low in plain RTL (``always_latch``)
and ANDed it with CLK. Synthesis merged that AND with the raw clock, the flow balanced the branch
with 13 clkbuf_16 (2.6 to 4.3 ns at ss) while the latch opened from another branch, and the reset
reached the latch through about 32 hold buffers. On the routed netlist with its SDF
(``make routed-sim`` after ``make flow``), A's and B's gate enables pulsed for about 1.1 ns after
the falling edge at the end of phase 4 (slow corner), A's gate closed 31 ps before P's opened at
the fast corner, so every conversion read 0 against the model, and PD in the CLK-high half left
an open gate on for about 21 ns. The root gate and the six gate enables are now the kit's
integrated clock gate, sky130_fd_sc_hd__dlclkp_1, behind the wrapper ``tonsi_clock_gate``
(a behavioural latch and AND where the design is not synthesised), with the reset on the latch
input and on each output. The pins did not change in zero-delay simulation (the rtl bench's edge
logs are byte-identical, and the sequence deck prints the same figures). The routed runs then
gave no failure and 28.16 to 28.23 ns of non-overlap at both corners, early and late delays.
The same change cleared a hold miss of -18.49 ns at the fast corner, which came from the reset
inside the latch enable, and removed 36 clkbuf_16 that the tree had placed ahead of the root
gate: they kept toggling in power-down, where the routed controller drew 84 uA at ff_hot in a
scratch run, against 0.17 uA now.

Icarus and the routed netlist
-----------------------------

- Icarus takes an SDF's typical value by default and finds none in the flow's min::max triples,
  so it silently gave zero-delay results. The routed runs use ``-Tmin`` or ``-Tmax`` with
  ``-ginterconnect``, and stop on any SDF error.
- Flattening named the wrapper's cell ``root_clock.kit_gate``, whose escaped dot Icarus reads as
  a level of hierarchy, so the SDF did not annotate. The flow sets ``SYNTH_HIER_SEPARATOR = _``.
- Yosys mapped the gate latches to ``lpflow_inputisolatch_1`` until the flow and the controller
  netlist set ``-dont_use *lpflow*``.

The model's first runs
----------------------

- Every code read 0 or 128: at a gate's falling edge the model summed the sampling cell's own
  stale held current into s. The sampling cell is now named and left out of the sum.
- The controller never left reset: PD set high in its declaration gives no rising edge at time
  0. Both Icarus benches drive PD from unknown to 1 at the start.
- The noise read 1657 nA: current sources renamed ``cell_ipc1`` were read as capacitors by the
  netlist's first letter. Instance names of sources start with ``i``.
- A command's netlist holds the standard cells of the listed blocks only, not those that a
  block deck instantiates itself, so those are copied from the kit's library into the run folder.
- A ramp of 16 steps an LSB doubled INL and DNL by the code density's own scatter (tt fast INL
  0.55 against 0.22 at 64 steps), so the ramp bench takes 64 steps an LSB and the longer records
  are ``make ramp-fine`` and ``make ramp-seeds``.
- A planted dummy on its switch's own drive line tops the model's transfer out at code 245, and
  the ramp stopped with "does not reach both end codes" instead of printing figures. The ramp
  runs past both ends of the range, so a code it never reaches is now a missing code: the same
  fault then read INL 10.4 LSB and DNL -1 at tt, fast mode (``signoff sim ... ramp`` on a
  patched copy).
- A flat doubling error does not shift the transfer evenly. It moves the transition into code
  k by e (1 - 2^-m), where m is the stage that decides k's lowest one, so e/2 at code 128 and
  nearly e at code 1. The model's known-answer test checks this.

Block runs for the model's parameters
-------------------------------------

The codes and ramp benches repeat their block runs at each corner, code and mode, so the block
decks are lean. The doubling deck settles one full-scale period and then takes five points of
one period each, at reltol 1e-4. Against the full bench at tt it agreed within 3.2 nA fast
(59 against 304 CPU seconds) and within 0.75 nA slow. The comparator deck takes six halvings of
a 2.5 uA span (0.62 uA slow) and fails a run whose threshold lies outside it; at tt fast it read
+9.0 nA within a 19.4 nA bracket, against -5.4 nA from the comparator bench. The mirror ratios
and the ``.noise`` estimate come from one DC and noise deck. The block runs of one command take
81 to 114 CPU seconds (schematic, tt, ``signoff sim signoff/tonsi.toml codes`` and ``ramp``).

A conversion at twice the step (a 31st of the CLK period instead of a 62nd) ran 137 against 154
CPU seconds at tt, code 128, with the same code, pin current and power, so the converter decks
keep their step: 11 % was not worth a second check of every code.

Back-to-back levels from operating points
-----------------------------------------

``make backtoback`` set its two input levels from operating points, and an earlier run put the
first conversion's input at 0.639 of its LSB, where the post fails it. The deck now places each
level by trials as the converter decks place their one: the first level by runs to the end of
the first input window, then the second by runs to the end of the second, each moved by secant
steps until it lands within 0.42 to 0.58 of its LSB. Loop state lives in control variables
(``set``), since a vector made by ``let`` belongs to the plot of its run and is gone after the
next transient. At tt the first level took one correction and the second none, the inputs sat
at 0.526 and 0.500 of their LSB, and the codes read 2 and 128 against ideal codes of 1 and 128
(``make backtoback CORNER=tt``, schematic).

Simulator settings and the length of a whole run
------------------------------------------------

A whole ``signoff run`` of the converter took about an hour on 8 cores, and most of it went into
time points that the figures did not need:

- Any XSPICE device makes ngspice lower ``trtol`` from 7 to 1 for the whole deck, so the
  converter decks, which run the controller through d_cosim, took 12448 time points for a fast
  conversion against 6923 at the default. The converter decks now ``set xtrtol=7``, the tolerance
  every block bench runs with. A conversion at tt, code 128, fast mode took 79 against 133 CPU
  seconds with the same code, pin current and DONE time, and 0.6383 against 0.6395 mW.
- The KLU solver cut that conversion to 56 s, but it needed true gmin stepping for the
  power-down operating point, and the codes bench rejects such a run. The converter decks keep the
  default solver; the comparator, doubling, settling, regulation and mirror decks use KLU. The
  model's lean doubling deck used it too until the first whole run with the core in place, where
  it needed true gmin stepping at ss_cold in slow mode and voided eight codes runs and a ramp
  run; it keeps the default solver. The
  comparator bench read the same thresholds (76 against 46 CPU s); the doubling bench moved its
  points by at most 0.3 nA (136 against 111 s). Gear integration (133 s) and ``trtol=30`` (80 s)
  moved the doubling points by up to 2.2 nA and were not kept.
- The comparator bench searches six halvings of a 0.63 uA span (0.16 uA slow) first and the old
  nine of 5 uA only when the threshold lies outside it. Both end on the same grid, so the
  thresholds came out exactly as before at tt fast (-5.447 nA) and slow (3.002 nA), at ss_cold
  fast (30.629 nA) and in two mismatch samples (29.282 and 10.127 nA). The model's threshold run is
  now the same deck with ``lean=1``, four and seven halvings, and no runs at the ends.
- The doubling bench opened with a full-scale and a half-scale period ahead of the full-scale
  period that precedes its first point. Without them a run is 41 CLK periods long against 49, and
  the points moved by at most 0.2 nA at tt and 0.45 nA at ff_hot (fast mode).
- Mismatch samples run only what the mismatch rows read: the comparator bench skips S at the
  ends, the mirrors bench its step response, and the codes bench its block runs and model. Each
  deck reads the kit's mismatch switch from the run's header.

A codes run at tt, code 128, fast mode took 130 against 238 CPU seconds (``signoff sim
signoff/tonsi.toml codes``, schematic) with the same code and the same model parameters, and a
comparator run 42 against 85 s. Scratch copies of the run folders gave the per-option figures.

Slow codes read high at ff_hot
------------------------------

Every slow-mode code at ff_hot read 0 to 2 LSB high in the whole run, and the model, which takes
the reference ratio with S held at 0.8 V, read one LSB less at codes 128 and 191. ``make headroom
CORNER=ff_hot MODE=0`` showed the reference mirror's cascode 0.116 V out of saturation in phases 2
and 3 of period 2 at code 128, while the reference sinks from S with S at 0.424 V. The mirrors
deck with S held at 0.42, 0.5 and 0.6 V in place of 0.8 V (ff_hot, slow mode, schematic) gave a
reference unit's output of 9.952, 10.011 and 10.025 uA against 10.027 uA: 75 nA short, about two
slow LSB, at the level that the NMOS cells hold S to at ff_hot. The unit's 10.9/12 um bottom device
has 0.31 V of Vdsat at 0.36 V of Vds, so the cascode gets 0.05 V. The slow doubling error at
ff_hot also raises the residue, by -0.45 % of the input (``make doubling-slow``). Neither is
mended: the bottom device's size is set by matching and by tracking the bias tree's sub-units, and
S in phases 2 and 3 is the NMOS cells' input level in the drawn core.

Lower coupling exposed an error at ff_hot
-----------------------------------------

The drawn core missed its extracted doubling row at ss_cold (108.5 nA, limit 80), where the
dummies' drive lines coupled 41 aF into A's and B's gates against 22 aF for their switches.
Magic counts fringe out to 8 um, and the extractions of the built GDS located the rest:

- The gate spine ran 2.4 um from the switches and took about 10 aF from each switch's input and
  drive. It now sits 4.6 um further out, with grounded metal2 between, which took A's input
  coupling from 47.9 to 28.7 aF.
- A dummy with its drive contact turned down faced its gate-net bar to the end of its switch's
  input strip (+5 aF). A grounded metal1 line now runs between facing bars.
- Each switch's drive stub ran 0.26 um beside its input stub for about 24 um (2.3 fF) and kicked
  the input node at switch-off. More spacing and a grounded metal2 line leave 0.23 fF.
- The dummies' gate-net bars now sit 0.8 um off the poly end with the drive contact 1.0 um off
  the strip ends. The first try at this ignored bars below a device in placement and failed DRC
  on metal2 spacing between spine stubs, and a shield tied to both P's n-tap and the vss track
  shorted the rails.

With the coupling cut, ff_hot rose from 65 to 113 nA. Scratch decks on the extracted netlist with
capacitors edited (fast mode) put the cause in the layout's own capacitance on the regulation
amplifiers' outputs and the cells' inputs, about +90 nA at ff_hot for low currents, which the
input and drive coupling had hidden. Local-interconnect strips along the gate-net strips of A's
and B's fast switches (1.08 um) and of P's p halves (0.75 and 0.375 um) now balance each switch's
drive coupling against its dummy's (A: 21.3 against 19.1 aF). The extracted doubling error is
35.0 nA at tt, 53.9 at ss_cold and 65.3 at ff_hot against 80 (``signoff run
signoff/tonsi_core.toml``, capacitance only), and the core grew from 17508 to 20400 um2. The
balance is a fixed charge, so its spread over process and its effect in slow mode, where the slow
pairs stay unbalanced (13.2 against 19.3 aF), were not simulated.

The latch's cross-coupled pairs set most of the comparator's spread
-------------------------------------------------------------------

Scratch runs at tt, fast mode, seeds 1 to 6, with the kit's mismatch switched on for one group of
the comparator's devices at a time, gave rms shifts of 17.3 nA from the latch's tail,
cross-coupled pairs, resets and output gates, 13.1 nA from the latch input pair (2.37 mV over
about 150 kOhm at the stored node), 5.3 nA from the memory, its switches, the input stage and its
mirrors, and 4.5 nA from the sampling gates, against 28.3 nA with every group on. The
cross-coupled pairs at 1/0.15 um reach the input through an input pair on a 5 uA tail. At 2/0.3 um
the latch group alone moved the threshold by +7.8, 0 and -7.8 nA for seeds 1 to 3 (+30.9, +15.4
and -23.5 before), and the latch decides 6.8 ns after the strobe at tt and 10.2 ns at ss_cold,
against 34 ns to the register. At 4/0.5 um it took 11.1 ns and was not kept.

A larger latch input pair loads the stored node through the sampling gates, and the node has not
recovered from the step at the start of phase 1 by the strobe: 6/1 um moved the tt threshold to
-21.0 nA and 8/1 um by about -30 nA, and neither was kept. In slow mode the input pair now carries
most of the spread (2.37 mV over 487 kOhm, about 4.9 nA of 6.55 nA sigma), so the slow row needs
gain ahead of the latch.

A planted fault that the layout script refuses
----------------------------------------------

With the core in place, a fault in the core's schematic reaches the benches only through the
layout script, which draws the core from that schematic. The first circuit fault aimed at the
model, B's fast dummy wired to its switch's own drive line, left the port gbf_b without a device,
and the script stopped with "the net gbf_b has no metal to carry its label", so the fault could
not be simulated. It is replaced by B's fast dummy drawn at a quarter of its switch, which the
kit draws and which leaves half of the switch's charge on B's gate.


Slow codes at ff_hot, reference units and P's drain
---------------------------------------------------

With the core extracted in place, slow-mode conversions at ff_hot read 2 to 3 LSB high between
codes 77 and 250 (``make sweep`` on fe4f5cd), about +1.3 % of gain. Two causes were measured:

- The reference units. Their 10.9/12 um bottom devices needed 0.31 V of Vdsat and left the
  cascode in triode with S at 0.42 V, where the NMOS cells hold S while a 1 is subtracted; a unit
  delivered 9.952 against 10.027 uA (mirrors deck, S held at 0.42 V, ff_hot, slow mode,
  schematic). The units are now 21.8/14 um (W/L 1.6, Vdsat near 0.24 V at ff and 85 C) with
  16/1 um cascodes on a lower cascode bias, and the bias tree's sub-units follow the new vrefn
  at 1.83/8 um. Codes 77, 128 and 191 then read +1 and code 225 read +2 (``signoff sim
  signoff/tonsi.toml codes --corner ff_hot --at mode=0``, core extracted, model 78, 129, 193 and
  227 beside them).
- P's drain in slow mode. Lean doubling decks at ff_hot, slow mode, with node voltages measured
  through the read (scratch copies of the model's doubling deck, extracted core) showed P's gate
  falling 37 uV when its switch opened and 83 uV more when S fell from 1.40 to 0.56 V for the
  read, while P's drain moved by 2 mV: the drain amplifier, on a quarter of its bias, regulates
  with a gain near 31 and leaves P's memory only 0.23 V of Vsd, where its output conductance is
  high. The doubling error grows with the current, -19.8 nA at 0 to -64.7 nA at 20 uA
  (schematic core), -23.2 to -91.0 nA with the core extracted.

Attempts on P's drain regulation, each judged in the lean doubling deck (schematic core) at
ff_hot slow and at ss_cold and ff_hot fast:

- The amplifier's load at 16/2 um in place of 8/1 um: slow -16.7 to -43.7 nA, but the extracted
  core then missed doubling_extracted at ss_cold, fast mode (116.2 nA at full scale, ``signoff run
  signoff/tonsi_core.toml``), where P's cascode has no room; 12/2 and 10/2 um loads gave the slow
  error back (-19.2 to -56.1 and -20.4 to -63.6 nA).
- The amplifier at 60/2 um: slow -12.8 to -23.9 nA, but fast mode rang at ff_hot (-525 to +530
  nA); at 30/2 um the fast error at ss_cold rose to 400.7 nA at full scale.
- P's amplifier line at its full 5 uA in slow mode, from three more bias-tree sources that
  conduct only in slow mode: -17.5 to -22.6 nA (schematic), -23.8 to -48.4 nA (extracted), with
  fast mode unchanged. In the loop at ff_hot the slow codes 37 to 254 then read within 1 LSB
  (128 read 127, 225 read 224, 250 read 249, 254 read 253), but the model read 2 LSB above the
  transistors at codes 128, 225, 250 and 254, so model_agreement would have failed. A conversion
  at code 128 with meters on the core's links to S showed why: in period 1 the input mirror
  delivered 19 nA less to A and B than in the same run without the change, with the same pin
  current averaged over the input window, and P's doubling error in the loop was 20 nA less
  negative than in the lean deck. The model's block runs do not hold that effect, and its path
  from P's drain bias to the input mirror's sampled output was not found. Not kept.

Small slow inputs at ff_hot
---------------------------

At ff_hot in slow mode codes 0 to 2 all read 3, and code 5 reads 4 (``signoff sim
signoff/tonsi.toml codes --corner ff_hot --at mode=0``, core extracted); the model reads code 1
as 2. A conversion at code 1 with meters on the links to S showed the input mirror delivering
110 nA to A and 97 nA to B in period 1 for a pin current of 58.5 nA (extracted core, with P's
amplifier line at 5 uA; scratch run). The excess follows the mirror's amplifier bias, which the
bias tree scales to a quarter in slow mode:

- at 1.25 uA (as built), codes 1, 2 and 5 read 3, 3 and 4;
- at 5 uA in slow mode too, they read 5, 7 and 10;
- at 0.625 uA in slow mode, they read 1, 2 and 2, and code 128 read 118.

So the input mirror's output settles through its regulated cascodes within the phase, and at
tens of nanoamperes its transient is larger than its signal. One reading of the netlist, not
simulated: the input's dump diode carries only the input, so at small inputs it sits far below
S, and each switch from the dump onto S steps the output cascode's drain by tenths of a volt. A
dump held near the level of S at every input (for example a biased dump like the parking node)
is the next step. codes_slow stays listed with this analysis.

Small fast inputs at ff_hot
---------------------------

In fast mode at ff_hot a small input read 2 LSB low (codes 5 and 8 read 3 and 6 in ``make
sweep`` on fe4f5cd) while the model read them exactly. S rises by up to 0.9 V into phase 4 and
kicks inc1, the gate line of A's and B's bias sources, through their drain-gate capacitance, so
they source too much while P samples and P keeps less than A and B held. A pfet_01v8 of 12/5 um
as a capacitor of about 0.5 pF from inc1 to vdd (the sources' own type, so it charges only past
their threshold after power-down) holds the line. Codes 3, 5 and 8 then read 2, 4 and 7 and the
wake's first conversions 2, 4 and 7 (``signoff sim signoff/tonsi.toml codes wake --corner ff_hot
--at mode=1``, core extracted), within 1 LSB; the model reads them exactly.

Placing a near-full-scale input at ff_hot
-----------------------------------------

With the larger reference units the bias tree wakes more slowly after power-down release, and at
ff_hot, fast mode, a source near full scale pulled the input pin to -3.8 V at 300 ns while the
input mirror's cascode was still off; the pin rose through 0.43 V at 700 ns and settled near
1.15 V only by 950 ns (scratch copy of the codes deck at code 254, sources of 38.5 to 40.2 uA,
extracted core). The codes deck started 600 ns after release, so its input window averaged a
pin still in motion, the secant trials jumped between 36.5 and 42.9 uA, and the deck kept a
trial at 244.5 LSB because the check looked only at the place within an LSB. Two other runs had
done the same at codes 0 and 2 in slow mode. The decks now keep a trial only within 0.08 LSB of
the intended code's centre and print the code they placed for, the post fails a conversion in
any other code, and the codes deck starts 1 us after release, as the convert and wake decks do.

Comparator threshold on more draws of seeds
-------------------------------------------

The signed threshold at 3 sigma about the mean over 30 samples at tt (``signoff sim
signoff/tonsi.toml comparator --corner tt --samples 30 --seed N``, schematic comparator):

.. list-table::
   :header-rows: 1

   * - Draw
     - Fast (limit +-75 nA)
     - Slow (limit +-20 nA)
   * - the rows' own seeds (whole run of fe4f5cd)
     - -74.6 to +57.2
     - -16.4 to +22.8
   * - ``--seed 101``
     - -80.3 to +42.0
     - -14.0 to +23.9
   * - ``--seed 202``
     - -90.2 to +48.2
     - -16.9 to +26.4

The fast row passes only on its own seeds. The latch's cross-coupled pairs and input pair carry
most of the spread (see above). An offset-stored gain stage between the sampled nodes and the
latch, with the latch fired by a strobe delay made from ipk2 (about 9 ns fast, 34 ns slow), gave
-37.8 to +18.3 nA fast on ``--seed 101`` (same command, schematic comparator on fe4f5cd), and on
the rows' own seeds -65.1 to +8.3 nA fast and -8.7 to +13.0 nA slow (``signoff sim
signoff/tonsi.toml comparator --samples 30``, every corner for the nominal rows). Its nominal
thresholds are -32.4, +51.7 and -34.2 nA fast and +1.3, -0.3 and +3.3 nA slow at tt, ss_cold
and ff_hot, and S sits at 0.726, 0.769 and 0.682 V in phase 1, fast mode. Conversions at codes
1, 128 and 254 in both modes at every corner read as before (core extracted; ff_hot code 1 slow
still reads 3). It is kept. The stage's mean offset in fast mode (-28 nA on the rows' seeds)
takes most of the fast row's margin; the spread about it is 12.2 nA sigma.

The code sweep at ff_hot and ss_cold
------------------------------------

``make sweep`` of commit 18afdbd (26 code centres, both modes, core extracted in place, record in
``doc/code_sweep.rst``) converts every code exactly at ss_cold in both modes. At ff_hot it
misses at 11 of 52 conversions:

- Slow mode, codes 185 to 250 read 2 LSB high (limit 1.5), and the model reads the same codes;
  codes 77 to 170 read 1 LSB high. The cause is P's slow doubling slope (-23 to -91 nA over 0 to
  20 uA with the core extracted; see "Slow codes at ff_hot, reference units and P's drain"),
  which the model carries. Attempts: P's amplifier load at 16/2, 12/2 and 10/2 um, the
  amplifier at 60/2 and 30/2 um, and its line at full bias in slow mode, each recorded there.
- Slow mode, codes 0 and 2 read 3 and 4, and fast mode, code 0 reads 2: the input mirror's
  transient at tens of nanoamperes ("Small slow inputs at ff_hot", three attempts on the
  mirror amplifier's bias). The model reads codes 0 as 1 (slow) and 0 (fast), two codes away,
  since its block runs take the mirror's ratio and offset from operating points and hold no
  transient of the mirror's output at a switch from the dump onto S.

Every other code is within the rows' bounds, and the model is within 1 LSB of the transistors
at every code but 0 at ff_hot in both modes.

Bias lines kicked by the reference's steering
---------------------------------------------

At ff_hot, fast mode, an input 0.15 LSB below the 127/128 transition read 128 (``signoff sim
signoff/tonsi.toml convert --corner ff_hot --at code=126 --at position=0.85`` on the cells of
f3a74b0, core extracted): P gave out more than A and B had sampled, and the first decision came
out 1. The doubling bench had passed at 74.7 nA because it fed every bias line of the core from an
ideal 5 uA source with 1 pF to ground. The doubling bench now runs the core in the converter's
loop (``benches/loop.inc``: the bias tree fed from IREF, both mirrors, the steering, the
comparator and the drivers, with 0 V meters on the links to S), with the controller's enables for
the first two periods of a conversion, and reads what A and B take from P in the second. On the
cells of f3a74b0 what A and B took was off by 176 nA at tt and 251 nA at ff_hot, and P's phase-1
output by up to 358 nA at ff_hot (schematic core, gear and reltol=1e-5).

The cause was the cascode gate vrefc. It was shared by the reference mirror's output units, the
reference stack and every sub-unit of the bias tree, and the mirror's output steps by 0.3 to
0.54 V each time it is steered between S and its dump. Over the windows' closes vrefc spread by
11.5 mV at tt and 25 mV at ff_hot, vrefn by 0.3 and 0.7 mV through the stack, and the core's
lines by 0.3 to 1.5 mV (probes in a scratch copy of the bench). The mend, each step judged in the
bench at ff_hot:

- The mirror takes its cascode gate from a leg of its own, vrefm: vrefc's spread fell to 0.6 mV,
  but vrefm moved by 26 mV and still reached vrefn (0.65 mV) through the mirror's lower units;
  217 nA. With vrefm fed from an ideal source instead, vrefn went quiet (scratch run).
- The vrefm leg runs eight copies of the cascode diode and its source (20 uA): vrefm's spread
  fell to 0.3 mV and vrefn's to 0.08 mV; 194 nA.
- Ideal nodes in scratch copies then showed that the cells kick their own lines: with vrefn,
  vrefm and the PMOS master's two gates all ideal the error stayed near 190 nA at 0 uA, lines
  from ideal sources at the tree's own currents (4 % above 5 uA at ff_hot) read as lines at
  5 uA, and taking away the ideal sources' 1 pF gave the 190 nA back. S's step into phase 4 lifts
  the drains of A's and B's bias sources by 30 mV, their regulation brings them back over about
  25 ns, and the drain-gate capacitance leaves inc1 50 to 100 uV low while P samples; 10 pF on
  inc1 alone (ideal) brought 0 uA from 133 to 11 nA.
- Each of the six core lines now carries about 1 pF of its own type's gate (inc1's 0.5 pF grew to
  1 pF): 194 to 133 nA at 0 uA at ff_hot, 98 to 66 nA at tt.
- Four pfet_01v8 of 24/20 um on inc1 held it as the ideal 10 pF did, but the line then took more
  than 1 us to settle after power-down release: the wake at ss_cold read code 3 as 0 and the
  conversion at 126.85 LSB at ff_hot read 82. Not kept.
- inc1 at 20 uA into a diode four times as wide moved the whole curve rather than narrowing it:
  133 to 110 nA at 0 uA but -79 to -100 nA at 40 uA at ff_hot, fast mode, and 15 to 30 nA more
  negative at every point in slow mode, where the codes at ff_hot then read 2 LSB high (first
  clean-clone run of this work, stopped once the codes runs had shown it). Not kept.

In the kept state the conversion at 126.85 LSB reads 126 at tt and ff_hot and 127 at ss_cold, and
over 126.1 to 128.85 LSB in quarter steps at ff_hot every input reads its ideal code or the one
below: 126.1, 127.1 and 128.1 read 125, 126 and 127, so each transition lies 0.1 to 0.35 LSB late
(``signoff sim signoff/tonsi.toml convert --corner ff_hot --at code=126,127,128 --at
position=0.1,0.35,0.6,0.85``, core extracted). The doubling bench's figures at each corner are
in the datasheet; at ff_hot it still misses, see the next note.

Doubling at ff_hot in the loop
------------------------------

With the bias lines mended the bench reads 133 nA at 0 uA and -79 nA at 40 uA at ff_hot
(A + B less P, core extracted; 66 nA at tt and 21 nA at ss_cold). The two ends have different
causes, seen in a scratch run with ideal 1 pF lines:

- At 0 uA what P takes in phase 4 is about 90 nA below what A and B sampled: the bias sources'
  drains and inc1 are still recovering from S's step when P's window closes. Ideal 10 pF on all
  six lines left -4 nA here.
- At 40 uA P gives out about 186 nA more than it took (0.23 % of its current): S falls by 0.5 V
  from P's sampling level to A's, and at 85 C P's memory has 0.32 V across it, near its
  saturation voltage, so the 1.2 mV by which its drain amplifier lets the drain move is enough.

The schematic core reads 102.5 nA at 0 uA and -69.5 nA at 40 uA (``signoff sim
signoff/tonsi.toml doubling --corner ff_hot --schematic``), so the layout's coupling adds about
30 nA at 0 uA. Attempts: the 10 pF ideal capacitors on every line (-87 nA at 40 uA, so the lines
alone cannot close it), four 24/20 um capacitors on inc1 and inc1 at 20 uA (above, neither kept),
and P's amplifier load at 12/1.5 um (no change at ff_hot, schematic core, with the 24/20 um
capacitors on inc1 in both: 54 to -64 nA against 54 to -62). The row stays listed with its best
figure; A's and B's bias regulation after S's step and P's drain regulation at 85 C are the next
places to work, and the earlier attempts on P's drain (slow mode, above) lost the cascode's room
at ss_cold.

The model's first doubling point at ff_hot
------------------------------------------

In the clean-clone run of 79fbe81 the model read code 1 as 0 at ff_hot in fast mode where the
transistors read 2 (``model_agreement``, 2 LSB against 1); every other code at every corner in
both modes agreed within 1 LSB. The lean deck's first point there is +133 nA at 1.04 uA (A + B
less P in pairs of periods after a full-scale warm-up pair), so the model's small residues lose
almost an LSB at each doubling, while the converter, which converts 1 us after release, reads its
small inputs high. Three lean decks were tried in scratch copies of the codes runs (core
extracted), each judged by running the model again on the same inputs with the point changed:

- The input at zero from the start, with the warm-up pair's second period still putting the
  reference on S in phases 2 and 3 as after a decision of 1: -62.5 nA at ff_hot, and the model
  read code 1 as 1 there, but -274.5 nA at ss_cold, where the model read code 1 as 3 against 1
  on transistors. Not kept.
- A full-scale pair, then a zero pair, then the point: +121.6 nA at ff_hot, no better.
- The input at zero from the start with two zero pairs before the point and no reference in
  phases 2 and 3: +122.6 nA at ff_hot, 51.2 nA at tt and 1.1 nA at ss_cold.

A longer scratch run at ff_hot with every pair at zero read -28.7 nA over the first pair after the
operating point and +121.8 to +122.6 nA over each of the next seven (0.5 to 4 us). So +122 nA is
the loop's settled doubling error at a small current, the deck's point is that figure, and the
-62.5 nA came from the reference's step in the pair before. The converter's own conversion of a
small input after its 1 us wake does not lose what that figure predicts; what differs in its first
periods is traced in the next note. The deck is kept as it was.

The input mirror after release
------------------------------

The converter's conversion of code 1 at ff_hot in fast mode reads 2 because its input mirror
gives out more than its pin in the first period. A scratch copy of the convert deck (cells of
1fad517, core extracted, meters on the mirror's devices) showed the output device at 482 to
505 nA for a 243 nA pin through A's and B's windows, and the input cascode at 364 nA; the
cascode carried 138 nA more than the pin 0.9 us after release and 17 nA more 2.9 us after it.
The cause is the input amplifier's dead zone.
Below about 0.5 uA at every corner (DC sweeps of the mirror with S at 0.51 V: the cascode's gate
in_g rests at 0.10 to 0.23 V below 0.42 uA at ff_hot and reaches 1.26 V by 0.72 uA) the
pin's source-gate drop is smaller than the drop that the amplifier holds, so the amplifier drives
in_g to ground. Power-down leaves in_g at vdd, and after release the amplifier's bias of a few
tenths of a microampere slews it down through the cascode's 48/1 um gate for about 2.5 us at
ff_hot. That gate's charge comes out of the pin's node and the input device's drain, and the
output device copies the input device.

Two circuit mends were tried in scratch runs (convert deck, ff_hot, fast mode, core extracted),
and neither is kept:

- in_g pulled to ground in power-down by an nfet_01v8 switch: at code 1 the output followed its
  pin within 3 nA, but codes 4 and 5 read 2 and 3 (3 and 4 on the kept cells). Above the dead
  zone the amplifier must lift in_g by 1.2 V with a net current that vanishes at the zone's edge,
  and at code 4 the output fell 65 to 130 nA short of its pin through the first period.
- The same with an nfet_01v8_lvt follower from vdd, gate on the pin, holding in_g at least a
  threshold below the pin: codes 1, 3, 4 and 5 read 0, 2, 3 and 4, but the follower lifted in_g
  by 1 V at release and its charge took the pin to 1.99 V, above vdd, from which a 240 nA pin
  recovers over microseconds (the loop deck of the mirror's row read 128 nA at the pin where
  235 nA was set). The follower's level also lies above in_g's regulating level at ss_cold
  (0.14 to 0.29 V there), where it would hold the cascode off its point.

A mend needs the dead zone gone, for example a small current kept through both input devices and
taken off again at the output; at the mirror's amplifier bias the two sinks would need about
1700 um2 each to match within 10 nA (an estimate, not simulated).

The model now holds the wake instead. A lean block run (``benches/model_wake.sp``) wakes five
copies of the bias tree and both mirrors from power-down with the input on S held at 0.8 V, and
reads the output above the mirror's line at the ends of A's and B's windows of the first period,
at 1.5, 3, 6, 12 and 250 LSB. The model adds that excess to A's and B's samples of the first
conversion after release. At ff_hot in fast mode it is +233 and +229 nA at 0.26 uA, +93 and +91
nA at 0.49 uA and below 1 nA from 0.95 uA; at tt +169 nA at the first point, at ss_cold -3 nA,
and in slow mode +50 nA at ff_hot and tt (``signoff sim signoff/tonsi.toml codes --at mode=0,1
--at code=1``, core extracted). In that run the model reads code 1 as the transistors do at every
corner in both modes: 2 at tt, 1 at ss_cold, 2 at ff_hot in fast mode and 3 in slow mode.

The row ``input_start`` checks the table against the converter. Its deck runs the converter's
blocks with the controller (``benches/input_start.sp``) near code 1, once woken 1 us before the
conversion as the converter decks are, and once from the released operating point with only the
controller in power-down, and reads what A and B hold from P in phase 4 of the first period. The
meter on the mirror's link to S was no measure of that: at the end of A's 28 ns window it still
carries the charge of the mirror's output node stepping from the dump to S, -17 nA against +247 nA
at the end of B's window at ff_hot. What A and B held after release, above the settled run and
against the model's excess at the same pin currents, differs by 5.6, -2.3 and 7.1 nA at the input
at tt, ss_cold and ff_hot (0.036, 0.015 and 0.045 LSB; ``signoff sim signoff/tonsi.toml
input_start --at mode=1 --at code=1``, core extracted), against a quarter LSB. The clean-clone
``.ci/run`` of 842ad91 read the same three figures, and the model's code equalled the
transistors' at 46 of the 48 conversions of the codes rows; at ff_hot in fast mode codes 37 and
254 differ by one, as before.

A trap of the row's deck: its first version set the input source's second value from a vector
made after the operating point, and the second run failed with ``&source: no such variable``,
since ``tran`` makes a new current plot and the vector stays in the old one. The deck now keeps
the value as text (``set source_value``), as the converter decks keep theirs.

Loop benches and their simulator settings
-----------------------------------------

The doubling bench in the loop took 770 CPU seconds at tt with gear and reltol=1e-5. Trapezoidal
integration with reltol=1e-4 and KLU gave every point within 4 nA of that in 300 s (scratch
copies, tt, schematic core), and gear with 1e-4 and trapezoidal with 1e-5 lay between; the loop
benches use trapezoidal integration with 1e-4. At ff_hot, on the extracted core (copies of the doubling run of the
clean-clone run of 3076973, which read 133.2, 62.7, -2.4, -50.2 and -79.5 nA at 0 to 40 uA), gear
with reltol=1e-5 read 133.6, 64.9, -1.2, -49.0 and -77.5 nA and the bench's settings with the time
step and the maximum step halved 134.2, 65.5, -2.3, -51.7 and -80.6 nA: every point within 2.8 nA.
Gear with 1e-4 and the steps halved read 131.4, 61.9, -5.2, -54.0 and -82.2 nA, 3.8 nA away at
30 uA. The miss at ff_hot is the circuit's, not the integration's.

Four traps met on the way:

- A window that closes at 0.45 of the CLK period in phase 1 takes in the comparator's strobe,
  which moves P's output by several hundred nA for a nanosecond; phase 1 is read from 0.35 to
  0.40 of the period.
- The first operating point at ss_cold settled with the input pin below ground and the input
  mirror off, so A and B sampled 6 uA at a 40 uA input; the loop benches now give the same
  ``.nodeset`` on the pin as the converter decks.
- At ss_cold P's cascode leaves saturation in phase 1 when P holds 60 or 80 uA (the known margin
  in ``make headroom``), so P gives the comparator 0.9 to 2.7 uA less there; far from the
  reference that moves no decision, and the row reads what A and B take in phases 2 and 3. The
  bench prints the phase-1 error of every point beside it.
- The model's lean deck first read P in phase 1 of the next period, so at ss_cold, fast mode, the
  model took that loss as P's doubling error and read codes 127, 191 and 254 as 120, 186 and 241
  while the transistors read them exactly (first clean-clone run of this work). The lean deck
  now runs pairs of periods as the doubling bench does, at 0, 20 and 40 uA, and reads what A and
  B take; the model then reads code 254 at ss_cold exactly (``signoff sim signoff/tonsi.toml
  codes --corner ss_cold --at mode=1 --at code=254``). Its block runs take about 350 CPU seconds
  against 82 before.
