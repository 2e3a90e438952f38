tonsi datasheet
===============

tonsi converts a unipolar current to 8 bits with a switched-current cyclic algorithm. The
input and every residue are held on the gates of regulated-cascode current memories, so the
macro has no linear capacitor. Each memory's sampling switch carries a half-size dummy
driven by the complement, and the switch gates are driven by sky130_fd_sc_hd cells.

Every figure here names the run that made it. All are from the schematic (transistors,
with junction areas and estimated wire loads) unless a line says otherwise. Nothing is
from an extracted layout yet.

Operation
---------

A conversion takes eight bits of four CLK periods each.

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
     - on s, latches at the falling CLK edge
   * - 2
     - holds, on s
     - samples I_k - b_k Iref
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
stays dumped, so P takes twice the input. The eighth decision is made in phase 1 of the next
period. DATA is written at the rising edge that starts its phase 2, and DONE is high for that
one CLK period.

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
     - input current drawn out of the pin, 0 to 40 uA (MODE = 1) or 0 to 10 uA (MODE = 0)
   * - IREF
     - analog
     - 40 uA into the pin in both modes
   * - CLK
     - input
     - phase clock, 16 MHz (MODE = 1) or 4 MHz (MODE = 0), duty 45 to 55 %
   * - MODE
     - input
     - 1 fast, 0 slow; change it only in power-down
   * - PD
     - input
     - 1 turns every bias off, gates the controller's clock at its root and resets it
   * - START
     - input
     - sampled at rising CLK edges
   * - DATA[7:0]
     - output
     - result register, MSB first decided
   * - DONE
     - output
     - high for one CLK period when DATA is written

Use
---

- START is accepted when the converter is idle or in the eighth period of a conversion, is
  kept until the next period begins, and is ignored in periods 1 to 7. Held high, it gives
  back-to-back conversions, one every 32 CLK periods.
- The input source and IREF must be off in power-down and return at release. A current left
  on IREF lifts the pin to the source's compliance rather than drawing supply current.
- The phase sequence runs from power-down release whether or not a conversion is requested,
  so every memory gate is refreshed before the first sample.
- Errors are untrimmed and the gain error against IREF counts.

Results
-------

The figures in this section and the next come from the first cut. Since then the core's
memories, switches and compensation, the comparator and the reference mirror have changed and
the core has been drawn; the README gives the present figures with their runs, and this sheet
is rewritten with the model.

Figures from ``signoff run signoff/tonsi.toml`` on a clean clone (``.ci/run``, 8 cores), all on
the schematic: every block as transistors with junction areas and estimated wire loads, the
controller in the loop through d_cosim. No layout has been extracted yet. Each row is the
worst over tt, ss_cold (ss, 1.7 V, -40 C) and ff_hot (ff, 1.9 V, 85 C) unless it names one
corner.

::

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
are not built yet; their rows stand in ``signoff/pending`` with every miss above. The whole
signoff run took 1989 s of wall time on 8 cores inside a 35-minute `.ci/run`, which ended
SIGNOFF OPEN with every miss on the pending list. It has not been timed on 2 cores.

Block figures
-------------

These come from the block benches, run one corner at a time with ``signoff sim`` on the
schematic while the blocks were designed.

- Back to back (``make backtoback CORNER=tt``, fast mode): code 1 reads 3 against an ideal 2
  from the pin current, and the next conversion, at code 128, reads 129 against an ideal 129.
- Comparator (``comparator`` bench): s sits at 0.672, 0.724 and 0.797 V for -50, 0 and +50 uA
  at tt in fast mode, and inside 0.711 to 0.857 V at ss_cold.
- Mirrors (``mirrors`` bench): the input mirror's systematic ratio error is at most 0.07 %
  (slow mode, full scale, ff_hot) and the reference's at most 0.007 %. The bias tree draws
  50 uA from its own supply in fast mode and 17 uA in slow mode.
- Memory cells (``doubling`` and ``settling`` benches): s ends A's sampling window at 0.60 to
  0.70 V and P's at 1.13 to 0.88 V for 0 to 40 uA at tt. The gm of each memory and its gate
  capacitance (0.36 mS and 0.78 pF for A, 0.35 mS and 0.62 pF for P at tt) give an estimated
  sampled noise of 26 and 28 nA rms. That is a hand estimate from an operating point, not a
  ``.noise`` run.
