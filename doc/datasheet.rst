tonsi datasheet
===============

tonsi converts a unipolar current to 8 bits with a switched-current cyclic algorithm. The
input and every residue are held on the gates of regulated-cascode current memories, so the
macro has no linear capacitor. Each memory's sampling switch carries a half-size dummy driven
by the complement, and the switch gates are driven by sky130_fd_sc_hd cells. The macro serves
the current-mode RSSI path of a duty-cycled receiver, where it converts once a slot and sleeps
in between.

.. list-table::
   :header-rows: 1

   * - Mode
     - MODE
     - Full scale
     - LSB
     - CLK
     - Conversion
     - Bias
   * - fast
     - 1
     - 40 uA
     - 156 nA
     - 16 MHz
     - 2.0 us
     - full
   * - slow
     - 0
     - 10 uA
     - 39 nA
     - 4 MHz
     - 8 us
     - a quarter

The supply is 1.7 to 1.9 V and the temperature range is -40 to 85 C. Errors are untrimmed and
the gain error against IREF counts. Every figure in this sheet names the run that made it and
says where it comes from: the transistors (every block as a schematic with junction areas and
estimated wire loads, the drawn memory core extracted with capacitance only and simulated in
place, the controller in the loop through d_cosim), a block's schematic alone, or the
real-number model with the parameters that block runs at the same corner gave it.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - 1.7 to 1.9 V
   * - IIN
     - analog
     - input current drawn out of the pin, 0 to 40 uA (MODE = 1) or 0 to 10 uA (MODE = 0); the
       pin sits at about 0.7 to 1.6 V
   * - IREF
     - analog
     - 40 uA into the pin in both modes; the LSB is IREF / 256 fast and IREF / 1024 slow
   * - CLK
     - input
     - phase clock, 16 MHz (MODE = 1) or 4 MHz (MODE = 0), duty 45 to 55 %
   * - MODE
     - input
     - 1 fast, 0 slow; change it only in power-down
   * - PD
     - input
     - 1 turns every bias off, stops the controller's clock at its root and resets it
   * - START
     - input
     - sampled at rising CLK edges
   * - DATA[7:0]
     - output
     - result register, DATA[7] decided first
   * - DONE
     - output
     - high for one CLK period when DATA is written

Conversion
----------

Each bit takes four CLK periods, one a phase. I_k is the current held in cell P and
b_k = (I_k >= IREF).

.. list-table::
   :header-rows: 1

   * - Phase
     - Cell P (PMOS)
     - Cell A (NMOS)
     - Cell B (NMOS)
     - Reference
     - Comparator
   * - 1
     - holds I_k, on s
     - idle, samples zero
     - idle, samples zero
     - on s
     - on s, samples at the falling CLK edge and decides about 9 ns (fast) or 34 ns (slow) later
   * - 2
     - holds, on s
     - samples I_k - b_k IREF
     - idle, samples zero
     - on s if b_k
     - off s
   * - 3
     - holds, on s
     - holds, parked
     - samples the same current
     - on s if b_k
     - off s
   * - 4
     - samples A + B
     - holds, on s
     - holds, on s
     - dumped
     - off s

In the first period the input mirror is on s in phases 2 and 3, P is idle, and the reference
stays dumped, so P takes twice the input. The decision on a bit is made in phase 1 of the next
period, so the eighth decision falls in phase 1 of the period after the conversion, which may be
the first period of the next conversion.

Timing
------

All times are in CLK periods (62.5 ns fast, 250 ns slow) and count from rising CLK edges.

.. list-table::
   :header-rows: 1

   * - Event
     - When
   * - START accepted
     - at a rising edge while the converter is idle or in the eighth period of a conversion;
       ignored in periods 1 to 7
   * - Conversion begins
     - at the first period boundary at or after the edge that accepted START, 0 to 3 periods
       later; the input is sampled in phases 2 and 3 of that first period
   * - DATA written, DONE rises
     - 33 periods after the first period of the conversion began, at the edge that starts
       phase 2 of the following period
   * - DONE falls
     - one period later; DATA holds until the next conversion writes it
   * - Back-to-back conversions
     - START held high gives one conversion every 32 periods (2.0 us fast, 8 us slow); code 1
       then code 128 read 1 and 128 against ideal codes of 1 and 128 (``make backtoback
       CORNER=tt`` of commit b74dabe, core extracted, inputs at 0.53 and 0.50 of their LSB)
   * - Wake
     - a conversion started 1 us after PD falls is within its rows (wake rows below)

PD is asynchronous. It stops the controller's clock at its root, resets the sequence and the
result register (DATA reads 0 and DONE is low), fixes every enable and turns every bias off. After
release the phase sequence runs whether or not a conversion is requested, so every memory gate is
refreshed before the first sample. MODE must only change while PD is high.

Use
---

- The input source and IREF must be off in power-down and return at release. A current left
  on IREF lifts the pin to the source's compliance rather than drawing supply current.
- The benches feed IIN from a current source with 10 MOhm and 1 pF in parallel, which takes
  about 70 nA off the pin. Codes are judged against the current that enters the pin and the
  current measured at IREF.
- The macro has no trim. The gain error against IREF comes from the two mirror ratios, and its
  mean and spread under mismatch are given below.

Results
-------

The tables below hold every row of the specification and the project's own rows at every
corner, from the whole ``signoff run`` of both configurations in a clean-clone ``.ci/run``
(commit 842ad91; 7031 s for the converter, 253 s for the core). Corners are tt (1.8 V, 27 C), ss_cold (ss, 1.7 V, -40 C) and ff_hot (ff, 1.9 V,
85 C). A row's figure at a corner is its worst over the row's codes. Rows under mismatch are
taken at tt over fixed seeds. Every bench that holds the memory core simulates the drawn core
extracted with capacitance only; signoff still prints those rows as schematic, so the tables
name the netlist from the run folders. The drawn core is also judged alone in its own
configuration. The tables are
written by ``doc/tables.py`` from that run's ``values.csv`` files, and the plots below by
``doc/plots.py`` from the same run's folders (the ramp's first noise seed at tt, and the
doubling bench's five points at each corner).

.. include:: results.rst

Model
-----

The model (``model/tonsi_model.sv``) runs with the controller's RTL in Icarus. Each cell holds
what it sampled plus the doubling error that the core's block run measured at this corner and
mode, the mirror ratios scale the input and the reference, the comparator decides against its
measured threshold, and each sample carries a seeded Gaussian term whose sigma is the cell's
sampled noise estimated from ``.noise``. In the first conversion after power-down release A and B
also take the input mirror's output above its line that a block run of the woken mirrors gives
at that pin current: below about 0.5 uA the mirror's amplifier is still settling then (DC sweeps
of the mirror, scratch runs, schematic; design notes), by +233 nA at 0.26 uA at ff_hot in fast
mode (the block run of the ``codes`` bench at code 1 in the run of 842ad91). The ``codes`` bench converts each code on
transistors and in the model with that corner's parameters, and the ``ramp`` bench runs the model
over a full ramp at 64 steps an LSB with sampled noise.

The model agrees with the transistors within 1 LSB on the eight conversions at every corner in
both modes (``model_agreement`` above, run of 842ad91). The two differ by one code only at ff_hot
in fast mode: at code 37, where the transistors read one below, and at code 254, where the model
reads one above; every other code agrees exactly. What A and B hold in the first conversion after
release, above the same conversion of the settled blocks, follows the model's excess within
0.045 LSB at the input near code 1 in fast mode (``input_start`` above). The code sweep
(``doc/code_sweep.rst``, a record of 18afdbd not run again on this state) sets the two beside
each other at 26 more codes. Over the full ramp with sampled noise the
model's INL and DNL are in the ``model_inl`` and ``model_dnl`` rows. Longer records at tt,
outside CI: ``make ramp-seeds`` (16 steps an LSB, 20 noise seeds pooled) gave INL 0.109 LSB and
lowest DNL -0.134 LSB fast, and 0.118 and -0.118 LSB slow; ``make ramp-fine`` (256 steps an LSB)
gave 0.165 and -0.140 LSB slow; these records come from the core's schematic and were not run
again with the core in place. The worst corner is ff_hot in slow mode (0.94 LSB in the run of
842ad91, model; 0.41 LSB at ff_hot in fast mode), where the slow doubling error of -20 to -65 nA (``make doubling-slow`` of 715ba54,
core schematic; against 22 nA a stage in the slow budget) sets the INL.

.. image:: model_transfer.png
   :alt: transfer, INL and DNL of the model at tt in both modes

Doubling error
--------------

The doubling error is the difference between the current that cells A and B sampled and what
they take back from cell P in the next period, over 0 to 40 uA in fast mode. The bench
(``benches/doubling.sp``) runs the drawn core, extracted, in the converter's loop: the bias tree
fed from IREF, both mirrors, the steering, the comparator and the drivers as ``tonsi_analog``
connects them, with the reference on S in phase 1 of every period and the enables of the first
two periods of a conversion. A full-scale pair of periods comes first, then five points. The
error is 65.8 nA at tt and 21.2 nA at ss_cold, and misses at ff_hot with 133.2 nA (limit 80; run
of 842ad91, core extracted). At ff_hot it runs from +133.2 nA at 0 uA to -79.5 nA at 40 uA:
at 0 uA the bias sources of A and B are still recovering from S's step into phase 4 when P's
window closes, and at 40 uA P gives out 0.23 % more than it took, since at 85 C its memory sits
near its saturation voltage (design notes). The drawn core alone, in the same bench, reads the
same figures.

.. image:: doubling_error.png
   :alt: doubling error against input, extracted core

Mismatch
--------

Every mismatch figure is taken at tt over fixed seeds, with the core extracted in place where a
bench holds it. The gain error against
IREF comes from the two mirror ratios, and its mean and 3 sigma are the ``gain_error_mean`` and
``gain_error_spread`` rows (30 samples). The input mirror's ratio spread dominates it: about
2.79 % at 3 sigma fast and 5.29 % slow (run of 842ad91, schematic mirrors), so at code 254 the gain alone spreads a conversion by
about 2.4 LSB sigma fast. Holding 1 LSB at 3 sigma would take about 0.13 % for the mirror pair,
near 4000 um2 a device, which a 0.5 uA input cannot charge within the 1 us wake. The comparator's
threshold and the doubling error under mismatch are the ``comparator_mismatch`` and
``doubling_mismatch`` rows, and the whole converter under mismatch at code 254 is the
``codes_mismatch`` rows (five samples a mode).

Noise
-----

ngspice has no periodic noise analysis and its devices are silent in transient. The sampled
noise of each cell is therefore an estimate from ``.noise``: the memory gate's voltage noise
integrated over the sampling bandwidth, times the memory's gm. The estimate is about 65 nA rms for cells A and B and 90.5 nA for
P in fast mode and 24.2, 24.2 and 33.5 nA in slow mode at tt (``noise`` bench in the run of
842ad91, core extracted), against
the 20 nA of the stretch row. The model carries these figures into
every sample of its ramp.

Power
-----

Supply power over a mid-scale conversion, bench sources excluded, is the ``power_fast`` and
``power_slow`` rows at tt. In power-down the supply current at ff_hot, with the controller as
the kit's transistors from the synthesised netlist and CLK running, is the
``powerdown_current`` row. The macro draws IREF's 40 uA and the input whenever it is released,
and nothing from them in power-down, where both sources must be off.

Drawn core
----------

The core (cells A, B and P with their gate switches and dummies) is drawn in Magic from the
kit's device generators by ``make layout``. A and B are mirror images about the vertical axis
with P between them. The gate nets run behind grounded metal2 and metal1 shields, and strips of
local interconnect along the gate-net strips of A's and B's fast switches and of P's PMOS halves
balance each switch's drive coupling against its dummy's. It is DRC and LVS clean, and its area
is 20400 um2 (``signoff run signoff/tonsi_core.toml``, same run).

.. image:: tonsi_core_layout.png
   :alt: layout of the memory core

Not met
-------

Every row that is not met is listed with its best figure and the attempts behind it in
``signoff/pending``. In short, from the run above: the doubling error in the converter's loop
misses at ff_hot with 133.2 nA (limit 80), in the converter and on the drawn core alone;
slow-mode conversions at ff_hot miss by 2 LSB at codes 1 and 191 (limit 1.5), where the input
mirror's transient at tens of nanoamperes and P's slow doubling slope raise the residue (design
notes); the doubling error under mismatch spans -2.7 to +195.0 nA at 3 sigma about its mean at
tt (limit 120), its spread close to the run before and its mean moved up with the loop's own
error at tt; the input mirror's ratio spreads by 2.79 % fast and 5.29 % slow at 3 sigma and sets
the code-254 mismatch rows (2 LSB in one sample of five fast and in two slow); the reference
mirror's by 0.485 and 0.639 %; and the drawn core's coupling row reads 43.9 to 60.6 nA against
30. The comparator's threshold under mismatch spans -20.6 to +30.8 nA fast and -8.8 to +9.0 nA
slow, inside 75 and 20 nA; the first conversion after release reads codes 3 and 8 within 1 LSB
at every corner; and an input 0.15 LSB below the 127/128 transition reads within 1 LSB at every
corner.
