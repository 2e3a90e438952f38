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
