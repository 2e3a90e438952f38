Design review
=============

The plan was reviewed twice before any circuit existed, by readers who had only the
specification and the plan, and once more after the first cut had been simulated. Each row below is a failing case that they worked through,
what we changed, and the run or test that now covers it. Rows marked "not built yet"
stand in ``signoff/pending`` until the part exists.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 25 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R0
     - ``pfet_01v8`` needs about 1.5 V source-gate at 100 uA (W/L 40/3, tt). A PMOS memory or
       cascode on it leaves the summing node below 0.3 V at 1.7 V, where no NMOS cell can hold.
     - blocking
     - Cell P and the input mirror use ``pfet_01v8_lvt``. NMOS memories, cascodes and
       amplifiers use ``nfet_01v8_lvt``.
     - ``doubling`` prints s in phases 2, 3 and 4 at every corner; ``function_corners``.
   * - R1
     - Code 128 at ff_hot: P steps from 45 uA to 5 uA in phase 4 of period 2. At 5 uA its time
       constant is about 13 ns, so it keeps about 1 uA too much and the code reads 130.
     - blocking
     - Each cell is sized to settle at its lowest current with the load of s in a 25 ns window.
       Idle cells sample zero signal, so A and B always step up.
     - ``settling`` prints the error after a full-scale to bottom step; ``doubling`` samples
       full scale before each point; ``codes`` at 64 and 128 at ff_hot with 45 % duty.
   * - R2
     - Period 1 after a conversion that ends in b8 = 1: the registered bit steers 40 uA of
       reference onto s beside a 20 uA input, A cuts off and the code reads 0. B and P had no
       defined state off s, and after power-down no gate was refreshed before the first sample.
     - blocking
     - The reference is dumped from phase 2 to 4 of period 1 whatever the bit. The input mirror
       is on s in phases 2 and 3 of period 1 only. Idle cells close their gate switch off s. A
       parks while it holds in phase 3. The phase sequence runs from power-down release.
     - ``make backtoback`` converts code 1 then code 128 back to back; ``wake`` starts from
       memory gates at their off rails. The controller bench is not built yet.
   * - R3
     - A gate enable made as (phase == n) AND CLK glitches for 0.2 to 0.8 ns at each rising edge
       while the phase register settles. 1 mV on a memory gate is 0.27 uA.
     - blocking
     - Gate enables are the next-phase decode latched while CLK is low, then ANDed with CLK.
       Steering changes at rising edges, make-before-break in the drivers.
     - ``settling`` prints the change of A's held current across the phase-3 edge. Non-overlap
       on the routed netlist is not built yet.
   * - R4
     - The 10 MOhm source shunt moves 74 to 172 nA between the set current and the pin. Slow
       code 37 reads 33 to 34 against the set current.
     - blocking
     - Iin is the current at the pin, measured through a 0 V source and averaged. Ideal codes
       come from it.
     - ``codes`` prints the set current, the pin current and V(IIN) at every code and corner.
   * - R5
     - Slow mode as first budgeted adds up to 1.81 LSB, past the 1.5 LSB limit.
     - blocking
     - Separate fast and slow budgets (doubling at most 40 nA a stage fast and 22 nA slow,
       comparator threshold at most 75 nA fast and 20 nA slow). Slow mode has its own narrower
       gate switch and dummy.
     - ``doubling`` at mode 0 and the ``comparator`` bench in both modes, printed as stretch
       rows; ``codes_slow``.
   * - R6
     - The summing node moves up to 1.0 V between A's sample and its hold under P at ff, 1.9 V.
       Each fF from an s-side net to a memory gate then costs about 145 nA.
     - serious
     - A coupling line in the doubling budget, shielded gate nets, the switch's s-side
       diffusion turned away from the gate. See the second review's case 3 for the figure.
     - Extracted doubling of the drawn core. Not built yet.
   * - R7
     - With CLK running in power-down the controller's flops and clock tree draw 1.7 to 5 uA at
       ff, 85 C, which d_cosim does not count.
     - serious
     - The controller's clock is gated at its root by PD and every enable is held at 0. The
       input source and IREF are off in power-down.
     - ``powerdown`` at ff_hot covers the analog blocks, the drivers and the pin buffers. The
       routed controller as kit transistors is not built yet.
   * - R8
     - The plan's CPU time was not counted from the runs.
     - serious
     - Runs counted and benches save only what they measure.
     - ``.ci/run`` prints each configuration's wall time; the README records it.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 25 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The whole converter never runs under mismatch, and the mirror budget leaves mismatch
       out. At code 254 fast, a 1 mV threshold offset in either mirror moves the gain by 0.8 %
       (2 LSB).
     - blocking
     - Mirror and comparator mismatch belong in the conversion budget, and the mirror areas
       follow from it. The first cut does not meet it: scratch mismatch runs give an input
       mirror sigma of 1.2 % at full scale, a reference sigma of 0.46 % and a comparator
       threshold spread of several uA.
     - ``codes_mismatch_fast`` and ``codes_mismatch_slow``, code 254 under five fixed-seed
       mismatch samples of every block.
   * - 2
     - At 0.55 uA after power-down the input alone must charge the pin's 1 pF and the mirror
       gates. By the first sample it has moved the node less than 0.4 V and the code reads 0.
     - blocking
     - ``wake`` starts with the input pin at vdd and the memory gates at their off rails, and
       also runs codes 3 and 8 as a row of our own. The input mirror is regulated, with an
       amplifier wide enough to regulate at 0.47 uA.
     - ``wake_low_codes``.
   * - 3
     - Coupling from s into the memory gates: 1 fF across 1 V into 1 pF moves a gate by 1 mV,
       which is 300 to 400 nA, twice the first figure. The three errors add.
     - serious
     - The coupling allowance is about 0.03 fF for each cell. The layout must hold it.
     - Extracted core. Not built yet.
   * - 4
     - The 40 uA into IREF in power-down was neither stopped nor counted.
     - serious
     - IREF is off in power-down and returns at release. The benches drive it so, and
       ``powerdown`` judges the total current into VSS.
     - ``powerdown_current``, ``wake``.
   * - 5
     - START during a conversion could be read as restart, ignore or queue.
     - serious
     - START is accepted when idle or in period 8, kept until the next period begins, and
       ignored in periods 1 to 7.
     - The controller's RTL. The controller bench that holds START high and pulses it in every
       period is not built yet.

Review after the first cut
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 25 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The first comparator's threshold was its output mirrors' mismatch times a quiescent
       current of tens of uA, several uA under fixed-seed mismatch against half an LSB (78 nA
       fast). The same comparator makes every decision, so missing codes would sit round every
       major transition.
     - blocking
     - The comparator stores its own zero in a small NMOS current memory while it is off S, on
       P's gate lines, and a latch compares the live node with the stored level at the strobe.
       The latch's cross-coupled pairs then grew to 2/0.3 um. At 3 sigma about the mean it
       spans -74.6 to +57.2 nA fast and -16.4 to +22.8 nA slow (``signoff sim`` of the
       comparator bench, 30 samples at tt, schematic), inside 75 nA and still outside 20 nA.
     - ``comparator_mismatch_fast`` and ``comparator_mismatch_slow`` on the signed threshold;
       ``comparator_threshold_fast`` and ``comparator_threshold_slow`` at every corner. The slow
       mismatch row is listed with its attempts.
   * - S2
     - A high-impedance comparator input that lets S float: S starts phase 1 at P's sampling
       level, and 0.2 pF times that step is about 100 fC against 2 fC a half LSB.
     - blocking
     - Not used. The comparator's input holds S from the start of phase 1, and the bench feeds S
       from a copy of cell P that samples a held sink in phase 4, with the reference joining
       through the macro's own steering driver and mirrors.
     - The comparator bench and its rows.
   * - S3
     - The input and reference mirrors set the gain, 1.2 % and 0.46 % sigma in the first cut,
       so 3.3 LSB sigma at code 254.
     - serious
     - The reference units are now 10.9/12 um (0.329 % 3 sigma fast, ``signoff sim`` of the
       mirrors bench, 30 samples at tt, schematic). The input mirror stays at
       24/2 um, because larger gates do not charge within the 1 us wake at code 3 (three
       attempts, listed). The gain error's mean and spread are printed for the datasheet.
     - ``input_mirror_mismatch``, ``reference_mirror_mismatch``, ``gain_error_spread`` and
       ``gain_error_mean``; ``codes_mismatch_fast`` and ``codes_mismatch_slow`` at code 254.
   * - S4
     - Coupling from S into the memory gates costs gm/Cg times the charge, in every cell in
       the same direction.
     - serious
     - The drawn core was extracted and its couplings were cut down by shields, by turning
       each switch's contacts away from the gate net and by moving the gate spine out behind
       grounded metal2: from 117 and 275 aF to 24.5 and 36.8 aF from the inputs (Magic
       extractions of the built core). Strips of local interconnect balance each switch's drive
       coupling against its dummy's. The extracted doubling error is 35.0, 53.9 and 65.3 nA at
       tt, ss_cold and ff_hot against 362 to 491 nA for the first drawing (``signoff run
       signoff/tonsi_core.toml``), and the converter's configuration simulates the extracted
       core in every bench.
     - ``doubling_extracted`` and ``coupling`` in ``signoff/tonsi_core.toml``, and every row of
       ``signoff/tonsi.toml`` with the core in place; the coupling row's miss is listed.
   * - S5
     - Code inputs drifted off their centres through the 10 MOhm shunt, and the ideal code used
       the nominal reference.
     - serious
     - Ideal codes come from the current at IREF. Each converter deck runs trials to the end of
       its input window and keeps the one that lands within 0.42 to 0.58 of its LSB, and the
       post fails any run outside 0.4 to 0.6.
     - ``codes``, ``wake`` and ``convert`` print the input's place in its LSB; the post's
       unit tests.
   * - S6
     - Non-overlap pairs as first planned failed on the controller itself, since A's sampling
       gate and B's idle gate open at the same edge.
     - serious
     - Pairs follow shared signal nodes. The strobe holds under that rule: it rises at the
       falling edge of phase 1, where only the idle gates of A and B open, off S, and falls at
       the falling edge of phase 2, while the comparator's input switch is open (the RTL read
       against the rule).
     - ``controller_nonoverlap`` on the RTL, and ``make routed-sim`` on the routed netlist.
   * - S7
     - At ss_cold in phase 1 S rose to 0.815 V while P held 101 uA, and P's cascode sat 0.13 V
       out of saturation.
     - serious
     - Not fixed. With the offset-storing comparator S reaches 0.975 V at ss_cold with a net
       +48 uA (comparator bench, scratch run, schematic), and ``make headroom CORNER=ss_cold
       CODE=255`` shows P's memory cascode 0.343 V out of saturation at a full-scale input. A
       regulated comparator input is needed.
     - ``make headroom CORNER=ss_cold CODE=255``; the comparator bench prints S in phase 1.
       Listed as pending.
   * - S8
     - Benches share no results, so the rtl bench cannot read the flow's SDF, and the
       power-down figure leaves the controller out.
     - serious
     - The rtl bench runs the controller's bench around the model in Icarus, the flow bench
       prints slack and violations, ``make routed-sim`` runs the routed netlist with its SDF
       outside CI, and the powerdown bench takes the controller as kit transistors from the
       netlist that the build synthesises.
     - ``controller_bench``, ``controller_nonoverlap``, ``controller_reset``,
       ``controller_setup``, ``controller_hold``, ``controller_route`` and
       ``powerdown_current``.

Review after the drawn core
---------------------------

Cases found in the drawn core, its netlists and the pending list at the state where every part
of the specification existed, with conversions and seeds that the benches do not use.

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 25 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - At ff_hot in slow mode, codes between the eight of codes_slow read 2 to 3 LSB high with
       the core extracted in place, and the model followed only half of it.
     - blocking
     - The reference units are 21.8/14 um with 16/1 um cascodes, so a unit keeps its current
       with S at 0.42 V; codes 77 to 191 then read +1 (scratch runs of that change alone) and the
       model follows within 1 LSB; in ``make sweep`` of 18afdbd codes 77 to 170 read +1 and 185 to
       250 read +2. P's
       slow doubling slope comes from its drain regulation at a quarter of the bias; P's
       amplifier line at full bias in slow mode brought every code from 37 to 254 within 1 LSB
       but moved the transistors 2 LSB away from the model, and was not kept (design notes,
       with three attempts on the amplifier and its load). Small slow inputs read high through
       the input mirror's settling at tens of nanoamperes (design notes). Not closed: in the
       clean-clone run of 18afdbd codes 1 and 191 read 3 and 193 at ff_hot in slow mode, and
       every other slow code at every corner is within 1 LSB.
     - codes_slow, listed with its best figure; ``make sweep`` and its record in
       ``doc/code_sweep.rst``.
   * - T2
     - At ff_hot in fast mode a small input read 2 LSB low on transistors and exactly in the
       model; wake_low_codes showed it at code 8.
     - serious
     - S's step into phase 4 kicked inc1, the gate line of A's and B's bias sources; a 0.5 pF
       pfet_01v8 capacitor holds it. Codes 3, 5 and 8 read 2, 4 and 7 and the model reads them
       exactly, so the rest stays within the 1 LSB of model_agreement.
     - codes_fast, wake_low_codes and model_agreement; ``make sweep``.
   * - T3
     - comparator_mismatch_fast passed on its own seeds by 0.4 nA (-74.6 nA at 3 sigma), and
       another draw gave -76.4 nA.
     - serious
     - Two more draws missed the fast row (-80.3 and -90.2 nA). An offset-stored gain stage now
       sits between the sampled nodes and the latch, which a strobe delay made from ipk2 fires
       about 9 ns (fast) or 34 ns (slow) after the strobe. On the rows' own seeds the spread is
       -65.1 to +8.3 nA fast and -8.7 to +13.0 nA slow, and -37.8 to +18.3 nA fast on seed 101
       (design notes), so comparator_mismatch_slow is met as well. The comparator draws 50.4 uA
       at tt in fast mode, listed against its 30 uA budget.
     - comparator_mismatch_fast and comparator_mismatch_slow; the draws in the design notes.
   * - T4
     - The README's first command on a fresh clone printed every row as not measured, since the
       drawn core and the synthesised controller were built only by ``.ci/run``; ``make test``
       had the same gap.
     - serious
     - ``make convert`` and ``make test`` depend on the d_cosim library, the drawn core and, for
       the tests, the controller's netlist, and build them first; ``.ci/run`` still calls
       ``make test``.
     - ``make convert`` on a fresh clone of 18afdbd with an empty HOME (built the library and
       the core, then converted code 128 to 128 in 100 s); ``make test`` in the clean-clone
       ``.ci/run``, after its build steps.
   * - T5
     - The pending row tool_netlist_label called signoff wrong: signoff labels a run schematic
       while any block in it is a schematic, and lists those blocks.
     - minor
     - The row is removed.
     - ``signoff/pending``.
   * - T6
     - At ff_hot, inputs just below mid-scale read 128; the doubling bench's ideal bias lines
       hid it.
     - blocking
     - Reference mirror's cascode gate on its own leg; 1 pF holds on the core's lines; ff_hot
       still misses.
     - ``doubling``, ``msb_transition``.
   * - T7
     - The model read code 1 as 0 at ff_hot, fast mode; transistors read 2.
     - serious
     - The input amplifier slews for microseconds after release; the model adds that excess,
       from a block run, to the first conversion.
     - ``input_start``, ``model_agreement``.
