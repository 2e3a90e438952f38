* The whole macro behind the bench's supplies, clock, logic pins and reference (pins.inc). The
* including deck sets mode, trelease (power-down release), tstart and tstartwidth (START), and
* drives the input pin.

.include macro.inc
.include pins.inc

* MACRO
xmacro iin iref clk mode pd start done d0 d1 d2 d3 d4 d5 d6 d7 vdd vss tonsi_macro
