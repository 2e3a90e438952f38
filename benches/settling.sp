Settling and stability of the memory cells

.param mode=1
.param tclk={mode > 0.5 ? 62.5n : 250n}
.param scale={mode > 0.5 ? 1 : 0.25}
.param fullscale={40u*scale}
.param stepsize={1u*scale}
.param tedge=200p
.csparam tclk={tclk}
.csparam tstop={46*tclk}
.csparam tbaseline={12*tclk}
.csparam tprint={tclk/1000}
.csparam tmax={tclk/200}

* SUPPLIES
vdd vdd 0 {vdd}
vss vss 0 0

* CONTROL PINS
vmode mode_source vss {mode*vdd}
rmode mode_source mode 1k
vpd pd_source vss 0
rpd pd_source pd 1k

* REFERENCE
* 40 uA into the pin through the bench source's own 10 MOhm and 1 pF
iref 0 iref_source 40u
rref iref_source 0 10meg
cref iref_source 0 1p
vref_meter iref_source iref 0

* INPUT PIN
* a small current keeps the input mirror biased; si_en stays low, so its output is dumped
iin iin_source 0 {1u*scale}
rin iin_source 0 10meg
cin iin_source 0 1p
vin_meter iin iin_source 0

* ENABLES
* Every period opens as the controller's first period does, with the reference and the comparator on s
* in phase 1. A samples in phase 2, B in phase 3 and P in phase 4, and held currents are read in phases
* 2 to 4. Idle cells sample zero off s, P gives its phase-4 sample to s in phase 1, and the NMOS load
* holds s in phases 2 to 4 when nothing else is on it.
* A, B and P each sample zero twice, the second time with a small step. A then samples full scale and
* zero, zero and zero, and full scale read either side of a park. A and B sample full scale, P takes
* their sum and then samples zero twice.
* In the phase before P's step the source load holds s at P's level with the step source already on
* it, because P joining s from an NMOS cell's level, or the step source's switch closing, rings past
* the step's start. Reads that are compared sit at the same place in their periods, because the
* reference's kicks on the bias lines last longer than a phase.
* Gates close 0.2 ns after the rising edge and open at 0.45 tclk, and all are closed through the operating
* point. Steering turns on 0.3 ns after the edge and off 1.3 ns after the next one. Each enable reaches
* its driver through 1 kOhm.
vgaf gaf_source vss pwl(0 {vdd*mode} {0.45*tclk} {vdd*mode} {0.45*tclk+tedge} 0 {tclk+0.2n} 0 {tclk+0.2n+tedge} {vdd*mode} {1.45*tclk} {vdd*mode} {1.45*tclk+tedge} 0 {2*tclk+0.2n} 0 {2*tclk+0.2n+tedge} {vdd*mode} {2.45*tclk} {vdd*mode} {2.45*tclk+tedge} 0 {3*tclk+0.2n} 0 {3*tclk+0.2n+tedge} {vdd*mode} {3.45*tclk} {vdd*mode} {3.45*tclk+tedge} 0 {4*tclk+0.2n} 0 {4*tclk+0.2n+tedge} {vdd*mode} {4.45*tclk} {vdd*mode} {4.45*tclk+tedge} 0 {5*tclk+0.2n} 0 {5*tclk+0.2n+tedge} {vdd*mode} {5.45*tclk} {vdd*mode} {5.45*tclk+tedge} 0 {7*tclk+0.2n} 0 {7*tclk+0.2n+tedge} {vdd*mode} {7.45*tclk} {vdd*mode} {7.45*tclk+tedge} 0 {8*tclk+0.2n} 0 {8*tclk+0.2n+tedge} {vdd*mode} {8.45*tclk} {vdd*mode} {8.45*tclk+tedge} 0 {9*tclk+0.2n} 0 {9*tclk+0.2n+tedge} {vdd*mode} {9.45*tclk} {vdd*mode} {9.45*tclk+tedge} 0 {10*tclk+0.2n} 0 {10*tclk+0.2n+tedge} {vdd*mode} {10.45*tclk} {vdd*mode} {10.45*tclk+tedge} 0 {11*tclk+0.2n} 0 {11*tclk+0.2n+tedge} {vdd*mode} {11.45*tclk} {vdd*mode} {11.45*tclk+tedge} 0 {12*tclk+0.2n} 0 {12*tclk+0.2n+tedge} {vdd*mode} {12.45*tclk} {vdd*mode} {12.45*tclk+tedge} 0 {13*tclk+0.2n} 0 {13*tclk+0.2n+tedge} {vdd*mode} {13.45*tclk} {vdd*mode} {13.45*tclk+tedge} 0 {17*tclk+0.2n} 0 {17*tclk+0.2n+tedge} {vdd*mode} {17.45*tclk} {vdd*mode} {17.45*tclk+tedge} 0 {21*tclk+0.2n} 0 {21*tclk+0.2n+tedge} {vdd*mode} {21.45*tclk} {vdd*mode} {21.45*tclk+tedge} 0 {23*tclk+0.2n} 0 {23*tclk+0.2n+tedge} {vdd*mode} {23.45*tclk} {vdd*mode} {23.45*tclk+tedge} 0 {24*tclk+0.2n} 0 {24*tclk+0.2n+tedge} {vdd*mode} {24.45*tclk} {vdd*mode} {24.45*tclk+tedge} 0 {25*tclk+0.2n} 0 {25*tclk+0.2n+tedge} {vdd*mode} {25.45*tclk} {vdd*mode} {25.45*tclk+tedge} 0 {31*tclk+0.2n} 0 {31*tclk+0.2n+tedge} {vdd*mode} {31.45*tclk} {vdd*mode} {31.45*tclk+tedge} 0 {32*tclk+0.2n} 0 {32*tclk+0.2n+tedge} {vdd*mode} {32.45*tclk} {vdd*mode} {32.45*tclk+tedge} 0 {33*tclk+0.2n} 0 {33*tclk+0.2n+tedge} {vdd*mode} {33.45*tclk} {vdd*mode} {33.45*tclk+tedge} 0 {36*tclk+0.2n} 0 {36*tclk+0.2n+tedge} {vdd*mode} {36.45*tclk} {vdd*mode} {36.45*tclk+tedge} 0 {37*tclk+0.2n} 0 {37*tclk+0.2n+tedge} {vdd*mode} {37.45*tclk} {vdd*mode} {37.45*tclk+tedge} 0 {38*tclk+0.2n} 0 {38*tclk+0.2n+tedge} {vdd*mode} {38.45*tclk} {vdd*mode} {38.45*tclk+tedge} 0 {39*tclk+0.2n} 0 {39*tclk+0.2n+tedge} {vdd*mode} {39.45*tclk} {vdd*mode} {39.45*tclk+tedge} 0 {40*tclk+0.2n} 0 {40*tclk+0.2n+tedge} {vdd*mode} {40.45*tclk} {vdd*mode} {40.45*tclk+tedge} 0 {41*tclk+0.2n} 0 {41*tclk+0.2n+tedge} {vdd*mode} {41.45*tclk} {vdd*mode} {41.45*tclk+tedge} 0 {42*tclk+0.2n} 0 {42*tclk+0.2n+tedge} {vdd*mode} {42.45*tclk} {vdd*mode} {42.45*tclk+tedge} 0 {43*tclk+0.2n} 0 {43*tclk+0.2n+tedge} {vdd*mode} {43.45*tclk} {vdd*mode} {43.45*tclk+tedge} 0 {44*tclk+0.2n} 0 {44*tclk+0.2n+tedge} {vdd*mode} {44.45*tclk} {vdd*mode} {44.45*tclk+tedge} 0 {45*tclk+0.2n} 0 {45*tclk+0.2n+tedge} {vdd*mode} {45.45*tclk} {vdd*mode} {45.45*tclk+tedge} 0 {46*tclk} 0)
rgaf gaf_source gaf_en 1k
vgas gas_source vss pwl(0 {vdd*(1-mode)} {0.45*tclk} {vdd*(1-mode)} {0.45*tclk+tedge} 0 {tclk+0.2n} 0 {tclk+0.2n+tedge} {vdd*(1-mode)} {1.45*tclk} {vdd*(1-mode)} {1.45*tclk+tedge} 0 {2*tclk+0.2n} 0 {2*tclk+0.2n+tedge} {vdd*(1-mode)} {2.45*tclk} {vdd*(1-mode)} {2.45*tclk+tedge} 0 {3*tclk+0.2n} 0 {3*tclk+0.2n+tedge} {vdd*(1-mode)} {3.45*tclk} {vdd*(1-mode)} {3.45*tclk+tedge} 0 {4*tclk+0.2n} 0 {4*tclk+0.2n+tedge} {vdd*(1-mode)} {4.45*tclk} {vdd*(1-mode)} {4.45*tclk+tedge} 0 {5*tclk+0.2n} 0 {5*tclk+0.2n+tedge} {vdd*(1-mode)} {5.45*tclk} {vdd*(1-mode)} {5.45*tclk+tedge} 0 {7*tclk+0.2n} 0 {7*tclk+0.2n+tedge} {vdd*(1-mode)} {7.45*tclk} {vdd*(1-mode)} {7.45*tclk+tedge} 0 {8*tclk+0.2n} 0 {8*tclk+0.2n+tedge} {vdd*(1-mode)} {8.45*tclk} {vdd*(1-mode)} {8.45*tclk+tedge} 0 {9*tclk+0.2n} 0 {9*tclk+0.2n+tedge} {vdd*(1-mode)} {9.45*tclk} {vdd*(1-mode)} {9.45*tclk+tedge} 0 {10*tclk+0.2n} 0 {10*tclk+0.2n+tedge} {vdd*(1-mode)} {10.45*tclk} {vdd*(1-mode)} {10.45*tclk+tedge} 0 {11*tclk+0.2n} 0 {11*tclk+0.2n+tedge} {vdd*(1-mode)} {11.45*tclk} {vdd*(1-mode)} {11.45*tclk+tedge} 0 {12*tclk+0.2n} 0 {12*tclk+0.2n+tedge} {vdd*(1-mode)} {12.45*tclk} {vdd*(1-mode)} {12.45*tclk+tedge} 0 {13*tclk+0.2n} 0 {13*tclk+0.2n+tedge} {vdd*(1-mode)} {13.45*tclk} {vdd*(1-mode)} {13.45*tclk+tedge} 0 {17*tclk+0.2n} 0 {17*tclk+0.2n+tedge} {vdd*(1-mode)} {17.45*tclk} {vdd*(1-mode)} {17.45*tclk+tedge} 0 {21*tclk+0.2n} 0 {21*tclk+0.2n+tedge} {vdd*(1-mode)} {21.45*tclk} {vdd*(1-mode)} {21.45*tclk+tedge} 0 {23*tclk+0.2n} 0 {23*tclk+0.2n+tedge} {vdd*(1-mode)} {23.45*tclk} {vdd*(1-mode)} {23.45*tclk+tedge} 0 {24*tclk+0.2n} 0 {24*tclk+0.2n+tedge} {vdd*(1-mode)} {24.45*tclk} {vdd*(1-mode)} {24.45*tclk+tedge} 0 {25*tclk+0.2n} 0 {25*tclk+0.2n+tedge} {vdd*(1-mode)} {25.45*tclk} {vdd*(1-mode)} {25.45*tclk+tedge} 0 {31*tclk+0.2n} 0 {31*tclk+0.2n+tedge} {vdd*(1-mode)} {31.45*tclk} {vdd*(1-mode)} {31.45*tclk+tedge} 0 {32*tclk+0.2n} 0 {32*tclk+0.2n+tedge} {vdd*(1-mode)} {32.45*tclk} {vdd*(1-mode)} {32.45*tclk+tedge} 0 {33*tclk+0.2n} 0 {33*tclk+0.2n+tedge} {vdd*(1-mode)} {33.45*tclk} {vdd*(1-mode)} {33.45*tclk+tedge} 0 {36*tclk+0.2n} 0 {36*tclk+0.2n+tedge} {vdd*(1-mode)} {36.45*tclk} {vdd*(1-mode)} {36.45*tclk+tedge} 0 {37*tclk+0.2n} 0 {37*tclk+0.2n+tedge} {vdd*(1-mode)} {37.45*tclk} {vdd*(1-mode)} {37.45*tclk+tedge} 0 {38*tclk+0.2n} 0 {38*tclk+0.2n+tedge} {vdd*(1-mode)} {38.45*tclk} {vdd*(1-mode)} {38.45*tclk+tedge} 0 {39*tclk+0.2n} 0 {39*tclk+0.2n+tedge} {vdd*(1-mode)} {39.45*tclk} {vdd*(1-mode)} {39.45*tclk+tedge} 0 {40*tclk+0.2n} 0 {40*tclk+0.2n+tedge} {vdd*(1-mode)} {40.45*tclk} {vdd*(1-mode)} {40.45*tclk+tedge} 0 {41*tclk+0.2n} 0 {41*tclk+0.2n+tedge} {vdd*(1-mode)} {41.45*tclk} {vdd*(1-mode)} {41.45*tclk+tedge} 0 {42*tclk+0.2n} 0 {42*tclk+0.2n+tedge} {vdd*(1-mode)} {42.45*tclk} {vdd*(1-mode)} {42.45*tclk+tedge} 0 {43*tclk+0.2n} 0 {43*tclk+0.2n+tedge} {vdd*(1-mode)} {43.45*tclk} {vdd*(1-mode)} {43.45*tclk+tedge} 0 {44*tclk+0.2n} 0 {44*tclk+0.2n+tedge} {vdd*(1-mode)} {44.45*tclk} {vdd*(1-mode)} {44.45*tclk+tedge} 0 {45*tclk+0.2n} 0 {45*tclk+0.2n+tedge} {vdd*(1-mode)} {45.45*tclk} {vdd*(1-mode)} {45.45*tclk+tedge} 0 {46*tclk} 0)
rgas gas_source gas_en 1k
vgbf gbf_source vss pwl(0 {vdd*mode} {0.45*tclk} {vdd*mode} {0.45*tclk+tedge} 0 {tclk+0.2n} 0 {tclk+0.2n+tedge} {vdd*mode} {1.45*tclk} {vdd*mode} {1.45*tclk+tedge} 0 {2*tclk+0.2n} 0 {2*tclk+0.2n+tedge} {vdd*mode} {2.45*tclk} {vdd*mode} {2.45*tclk+tedge} 0 {3*tclk+0.2n} 0 {3*tclk+0.2n+tedge} {vdd*mode} {3.45*tclk} {vdd*mode} {3.45*tclk+tedge} 0 {4*tclk+0.2n} 0 {4*tclk+0.2n+tedge} {vdd*mode} {4.45*tclk} {vdd*mode} {4.45*tclk+tedge} 0 {5*tclk+0.2n} 0 {5*tclk+0.2n+tedge} {vdd*mode} {5.45*tclk} {vdd*mode} {5.45*tclk+tedge} 0 {6*tclk+0.2n} 0 {6*tclk+0.2n+tedge} {vdd*mode} {6.45*tclk} {vdd*mode} {6.45*tclk+tedge} 0 {7*tclk+0.2n} 0 {7*tclk+0.2n+tedge} {vdd*mode} {7.45*tclk} {vdd*mode} {7.45*tclk+tedge} 0 {8*tclk+0.2n} 0 {8*tclk+0.2n+tedge} {vdd*mode} {8.45*tclk} {vdd*mode} {8.45*tclk+tedge} 0 {9*tclk+0.2n} 0 {9*tclk+0.2n+tedge} {vdd*mode} {9.45*tclk} {vdd*mode} {9.45*tclk+tedge} 0 {10*tclk+0.2n} 0 {10*tclk+0.2n+tedge} {vdd*mode} {10.45*tclk} {vdd*mode} {10.45*tclk+tedge} 0 {11*tclk+0.2n} 0 {11*tclk+0.2n+tedge} {vdd*mode} {11.45*tclk} {vdd*mode} {11.45*tclk+tedge} 0 {12*tclk+0.2n} 0 {12*tclk+0.2n+tedge} {vdd*mode} {12.45*tclk} {vdd*mode} {12.45*tclk+tedge} 0 {13*tclk+0.2n} 0 {13*tclk+0.2n+tedge} {vdd*mode} {13.45*tclk} {vdd*mode} {13.45*tclk+tedge} 0 {14*tclk+0.2n} 0 {14*tclk+0.2n+tedge} {vdd*mode} {14.45*tclk} {vdd*mode} {14.45*tclk+tedge} 0 {15*tclk+0.2n} 0 {15*tclk+0.2n+tedge} {vdd*mode} {15.45*tclk} {vdd*mode} {15.45*tclk+tedge} 0 {16*tclk+0.2n} 0 {16*tclk+0.2n+tedge} {vdd*mode} {16.45*tclk} {vdd*mode} {16.45*tclk+tedge} 0 {17*tclk+0.2n} 0 {17*tclk+0.2n+tedge} {vdd*mode} {17.45*tclk} {vdd*mode} {17.45*tclk+tedge} 0 {18*tclk+0.2n} 0 {18*tclk+0.2n+tedge} {vdd*mode} {18.45*tclk} {vdd*mode} {18.45*tclk+tedge} 0 {19*tclk+0.2n} 0 {19*tclk+0.2n+tedge} {vdd*mode} {19.45*tclk} {vdd*mode} {19.45*tclk+tedge} 0 {20*tclk+0.2n} 0 {20*tclk+0.2n+tedge} {vdd*mode} {20.45*tclk} {vdd*mode} {20.45*tclk+tedge} 0 {21*tclk+0.2n} 0 {21*tclk+0.2n+tedge} {vdd*mode} {21.45*tclk} {vdd*mode} {21.45*tclk+tedge} 0 {22*tclk+0.2n} 0 {22*tclk+0.2n+tedge} {vdd*mode} {22.45*tclk} {vdd*mode} {22.45*tclk+tedge} 0 {23*tclk+0.2n} 0 {23*tclk+0.2n+tedge} {vdd*mode} {23.45*tclk} {vdd*mode} {23.45*tclk+tedge} 0 {24*tclk+0.2n} 0 {24*tclk+0.2n+tedge} {vdd*mode} {24.45*tclk} {vdd*mode} {24.45*tclk+tedge} 0 {25*tclk+0.2n} 0 {25*tclk+0.2n+tedge} {vdd*mode} {25.45*tclk} {vdd*mode} {25.45*tclk+tedge} 0 {26*tclk+0.2n} 0 {26*tclk+0.2n+tedge} {vdd*mode} {26.45*tclk} {vdd*mode} {26.45*tclk+tedge} 0 {27*tclk+0.2n} 0 {27*tclk+0.2n+tedge} {vdd*mode} {27.45*tclk} {vdd*mode} {27.45*tclk+tedge} 0 {28*tclk+0.2n} 0 {28*tclk+0.2n+tedge} {vdd*mode} {28.45*tclk} {vdd*mode} {28.45*tclk+tedge} 0 {29*tclk+0.2n} 0 {29*tclk+0.2n+tedge} {vdd*mode} {29.45*tclk} {vdd*mode} {29.45*tclk+tedge} 0 {30*tclk+0.2n} 0 {30*tclk+0.2n+tedge} {vdd*mode} {30.45*tclk} {vdd*mode} {30.45*tclk+tedge} 0 {31*tclk+0.2n} 0 {31*tclk+0.2n+tedge} {vdd*mode} {31.45*tclk} {vdd*mode} {31.45*tclk+tedge} 0 {32*tclk+0.2n} 0 {32*tclk+0.2n+tedge} {vdd*mode} {32.45*tclk} {vdd*mode} {32.45*tclk+tedge} 0 {33*tclk+0.2n} 0 {33*tclk+0.2n+tedge} {vdd*mode} {33.45*tclk} {vdd*mode} {33.45*tclk+tedge} 0 {34*tclk+0.2n} 0 {34*tclk+0.2n+tedge} {vdd*mode} {34.45*tclk} {vdd*mode} {34.45*tclk+tedge} 0 {36*tclk+0.2n} 0 {36*tclk+0.2n+tedge} {vdd*mode} {36.45*tclk} {vdd*mode} {36.45*tclk+tedge} 0 {37*tclk+0.2n} 0 {37*tclk+0.2n+tedge} {vdd*mode} {37.45*tclk} {vdd*mode} {37.45*tclk+tedge} 0 {38*tclk+0.2n} 0 {38*tclk+0.2n+tedge} {vdd*mode} {38.45*tclk} {vdd*mode} {38.45*tclk+tedge} 0 {39*tclk+0.2n} 0 {39*tclk+0.2n+tedge} {vdd*mode} {39.45*tclk} {vdd*mode} {39.45*tclk+tedge} 0 {40*tclk+0.2n} 0 {40*tclk+0.2n+tedge} {vdd*mode} {40.45*tclk} {vdd*mode} {40.45*tclk+tedge} 0 {41*tclk+0.2n} 0 {41*tclk+0.2n+tedge} {vdd*mode} {41.45*tclk} {vdd*mode} {41.45*tclk+tedge} 0 {42*tclk+0.2n} 0 {42*tclk+0.2n+tedge} {vdd*mode} {42.45*tclk} {vdd*mode} {42.45*tclk+tedge} 0 {43*tclk+0.2n} 0 {43*tclk+0.2n+tedge} {vdd*mode} {43.45*tclk} {vdd*mode} {43.45*tclk+tedge} 0 {44*tclk+0.2n} 0 {44*tclk+0.2n+tedge} {vdd*mode} {44.45*tclk} {vdd*mode} {44.45*tclk+tedge} 0 {45*tclk+0.2n} 0 {45*tclk+0.2n+tedge} {vdd*mode} {45.45*tclk} {vdd*mode} {45.45*tclk+tedge} 0 {46*tclk} 0)
rgbf gbf_source gbf_en 1k
vgbs gbs_source vss pwl(0 {vdd*(1-mode)} {0.45*tclk} {vdd*(1-mode)} {0.45*tclk+tedge} 0 {tclk+0.2n} 0 {tclk+0.2n+tedge} {vdd*(1-mode)} {1.45*tclk} {vdd*(1-mode)} {1.45*tclk+tedge} 0 {2*tclk+0.2n} 0 {2*tclk+0.2n+tedge} {vdd*(1-mode)} {2.45*tclk} {vdd*(1-mode)} {2.45*tclk+tedge} 0 {3*tclk+0.2n} 0 {3*tclk+0.2n+tedge} {vdd*(1-mode)} {3.45*tclk} {vdd*(1-mode)} {3.45*tclk+tedge} 0 {4*tclk+0.2n} 0 {4*tclk+0.2n+tedge} {vdd*(1-mode)} {4.45*tclk} {vdd*(1-mode)} {4.45*tclk+tedge} 0 {5*tclk+0.2n} 0 {5*tclk+0.2n+tedge} {vdd*(1-mode)} {5.45*tclk} {vdd*(1-mode)} {5.45*tclk+tedge} 0 {6*tclk+0.2n} 0 {6*tclk+0.2n+tedge} {vdd*(1-mode)} {6.45*tclk} {vdd*(1-mode)} {6.45*tclk+tedge} 0 {7*tclk+0.2n} 0 {7*tclk+0.2n+tedge} {vdd*(1-mode)} {7.45*tclk} {vdd*(1-mode)} {7.45*tclk+tedge} 0 {8*tclk+0.2n} 0 {8*tclk+0.2n+tedge} {vdd*(1-mode)} {8.45*tclk} {vdd*(1-mode)} {8.45*tclk+tedge} 0 {9*tclk+0.2n} 0 {9*tclk+0.2n+tedge} {vdd*(1-mode)} {9.45*tclk} {vdd*(1-mode)} {9.45*tclk+tedge} 0 {10*tclk+0.2n} 0 {10*tclk+0.2n+tedge} {vdd*(1-mode)} {10.45*tclk} {vdd*(1-mode)} {10.45*tclk+tedge} 0 {11*tclk+0.2n} 0 {11*tclk+0.2n+tedge} {vdd*(1-mode)} {11.45*tclk} {vdd*(1-mode)} {11.45*tclk+tedge} 0 {12*tclk+0.2n} 0 {12*tclk+0.2n+tedge} {vdd*(1-mode)} {12.45*tclk} {vdd*(1-mode)} {12.45*tclk+tedge} 0 {13*tclk+0.2n} 0 {13*tclk+0.2n+tedge} {vdd*(1-mode)} {13.45*tclk} {vdd*(1-mode)} {13.45*tclk+tedge} 0 {14*tclk+0.2n} 0 {14*tclk+0.2n+tedge} {vdd*(1-mode)} {14.45*tclk} {vdd*(1-mode)} {14.45*tclk+tedge} 0 {15*tclk+0.2n} 0 {15*tclk+0.2n+tedge} {vdd*(1-mode)} {15.45*tclk} {vdd*(1-mode)} {15.45*tclk+tedge} 0 {16*tclk+0.2n} 0 {16*tclk+0.2n+tedge} {vdd*(1-mode)} {16.45*tclk} {vdd*(1-mode)} {16.45*tclk+tedge} 0 {17*tclk+0.2n} 0 {17*tclk+0.2n+tedge} {vdd*(1-mode)} {17.45*tclk} {vdd*(1-mode)} {17.45*tclk+tedge} 0 {18*tclk+0.2n} 0 {18*tclk+0.2n+tedge} {vdd*(1-mode)} {18.45*tclk} {vdd*(1-mode)} {18.45*tclk+tedge} 0 {19*tclk+0.2n} 0 {19*tclk+0.2n+tedge} {vdd*(1-mode)} {19.45*tclk} {vdd*(1-mode)} {19.45*tclk+tedge} 0 {20*tclk+0.2n} 0 {20*tclk+0.2n+tedge} {vdd*(1-mode)} {20.45*tclk} {vdd*(1-mode)} {20.45*tclk+tedge} 0 {21*tclk+0.2n} 0 {21*tclk+0.2n+tedge} {vdd*(1-mode)} {21.45*tclk} {vdd*(1-mode)} {21.45*tclk+tedge} 0 {22*tclk+0.2n} 0 {22*tclk+0.2n+tedge} {vdd*(1-mode)} {22.45*tclk} {vdd*(1-mode)} {22.45*tclk+tedge} 0 {23*tclk+0.2n} 0 {23*tclk+0.2n+tedge} {vdd*(1-mode)} {23.45*tclk} {vdd*(1-mode)} {23.45*tclk+tedge} 0 {24*tclk+0.2n} 0 {24*tclk+0.2n+tedge} {vdd*(1-mode)} {24.45*tclk} {vdd*(1-mode)} {24.45*tclk+tedge} 0 {25*tclk+0.2n} 0 {25*tclk+0.2n+tedge} {vdd*(1-mode)} {25.45*tclk} {vdd*(1-mode)} {25.45*tclk+tedge} 0 {26*tclk+0.2n} 0 {26*tclk+0.2n+tedge} {vdd*(1-mode)} {26.45*tclk} {vdd*(1-mode)} {26.45*tclk+tedge} 0 {27*tclk+0.2n} 0 {27*tclk+0.2n+tedge} {vdd*(1-mode)} {27.45*tclk} {vdd*(1-mode)} {27.45*tclk+tedge} 0 {28*tclk+0.2n} 0 {28*tclk+0.2n+tedge} {vdd*(1-mode)} {28.45*tclk} {vdd*(1-mode)} {28.45*tclk+tedge} 0 {29*tclk+0.2n} 0 {29*tclk+0.2n+tedge} {vdd*(1-mode)} {29.45*tclk} {vdd*(1-mode)} {29.45*tclk+tedge} 0 {30*tclk+0.2n} 0 {30*tclk+0.2n+tedge} {vdd*(1-mode)} {30.45*tclk} {vdd*(1-mode)} {30.45*tclk+tedge} 0 {31*tclk+0.2n} 0 {31*tclk+0.2n+tedge} {vdd*(1-mode)} {31.45*tclk} {vdd*(1-mode)} {31.45*tclk+tedge} 0 {32*tclk+0.2n} 0 {32*tclk+0.2n+tedge} {vdd*(1-mode)} {32.45*tclk} {vdd*(1-mode)} {32.45*tclk+tedge} 0 {33*tclk+0.2n} 0 {33*tclk+0.2n+tedge} {vdd*(1-mode)} {33.45*tclk} {vdd*(1-mode)} {33.45*tclk+tedge} 0 {34*tclk+0.2n} 0 {34*tclk+0.2n+tedge} {vdd*(1-mode)} {34.45*tclk} {vdd*(1-mode)} {34.45*tclk+tedge} 0 {36*tclk+0.2n} 0 {36*tclk+0.2n+tedge} {vdd*(1-mode)} {36.45*tclk} {vdd*(1-mode)} {36.45*tclk+tedge} 0 {37*tclk+0.2n} 0 {37*tclk+0.2n+tedge} {vdd*(1-mode)} {37.45*tclk} {vdd*(1-mode)} {37.45*tclk+tedge} 0 {38*tclk+0.2n} 0 {38*tclk+0.2n+tedge} {vdd*(1-mode)} {38.45*tclk} {vdd*(1-mode)} {38.45*tclk+tedge} 0 {39*tclk+0.2n} 0 {39*tclk+0.2n+tedge} {vdd*(1-mode)} {39.45*tclk} {vdd*(1-mode)} {39.45*tclk+tedge} 0 {40*tclk+0.2n} 0 {40*tclk+0.2n+tedge} {vdd*(1-mode)} {40.45*tclk} {vdd*(1-mode)} {40.45*tclk+tedge} 0 {41*tclk+0.2n} 0 {41*tclk+0.2n+tedge} {vdd*(1-mode)} {41.45*tclk} {vdd*(1-mode)} {41.45*tclk+tedge} 0 {42*tclk+0.2n} 0 {42*tclk+0.2n+tedge} {vdd*(1-mode)} {42.45*tclk} {vdd*(1-mode)} {42.45*tclk+tedge} 0 {43*tclk+0.2n} 0 {43*tclk+0.2n+tedge} {vdd*(1-mode)} {43.45*tclk} {vdd*(1-mode)} {43.45*tclk+tedge} 0 {44*tclk+0.2n} 0 {44*tclk+0.2n+tedge} {vdd*(1-mode)} {44.45*tclk} {vdd*(1-mode)} {44.45*tclk+tedge} 0 {45*tclk+0.2n} 0 {45*tclk+0.2n+tedge} {vdd*(1-mode)} {45.45*tclk} {vdd*(1-mode)} {45.45*tclk+tedge} 0 {46*tclk} 0)
rgbs gbs_source gbs_en 1k
vgpf gpf_source vss pwl(0 {vdd*mode} {0.45*tclk} {vdd*mode} {0.45*tclk+tedge} 0 {tclk+0.2n} 0 {tclk+0.2n+tedge} {vdd*mode} {1.45*tclk} {vdd*mode} {1.45*tclk+tedge} 0 {2*tclk+0.2n} 0 {2*tclk+0.2n+tedge} {vdd*mode} {2.45*tclk} {vdd*mode} {2.45*tclk+tedge} 0 {3*tclk+0.2n} 0 {3*tclk+0.2n+tedge} {vdd*mode} {3.45*tclk} {vdd*mode} {3.45*tclk+tedge} 0 {5*tclk+0.2n} 0 {5*tclk+0.2n+tedge} {vdd*mode} {5.45*tclk} {vdd*mode} {5.45*tclk+tedge} 0 {6*tclk+0.2n} 0 {6*tclk+0.2n+tedge} {vdd*mode} {6.45*tclk} {vdd*mode} {6.45*tclk+tedge} 0 {7*tclk+0.2n} 0 {7*tclk+0.2n+tedge} {vdd*mode} {7.45*tclk} {vdd*mode} {7.45*tclk+tedge} 0 {9*tclk+0.2n} 0 {9*tclk+0.2n+tedge} {vdd*mode} {9.45*tclk} {vdd*mode} {9.45*tclk+tedge} 0 {10*tclk+0.2n} 0 {10*tclk+0.2n+tedge} {vdd*mode} {10.45*tclk} {vdd*mode} {10.45*tclk+tedge} 0 {11*tclk+0.2n} 0 {11*tclk+0.2n+tedge} {vdd*mode} {11.45*tclk} {vdd*mode} {11.45*tclk+tedge} 0 {13*tclk+0.2n} 0 {13*tclk+0.2n+tedge} {vdd*mode} {13.45*tclk} {vdd*mode} {13.45*tclk+tedge} 0 {14*tclk+0.2n} 0 {14*tclk+0.2n+tedge} {vdd*mode} {14.45*tclk} {vdd*mode} {14.45*tclk+tedge} 0 {15*tclk+0.2n} 0 {15*tclk+0.2n+tedge} {vdd*mode} {15.45*tclk} {vdd*mode} {15.45*tclk+tedge} 0 {17*tclk+0.2n} 0 {17*tclk+0.2n+tedge} {vdd*mode} {17.45*tclk} {vdd*mode} {17.45*tclk+tedge} 0 {18*tclk+0.2n} 0 {18*tclk+0.2n+tedge} {vdd*mode} {18.45*tclk} {vdd*mode} {18.45*tclk+tedge} 0 {19*tclk+0.2n} 0 {19*tclk+0.2n+tedge} {vdd*mode} {19.45*tclk} {vdd*mode} {19.45*tclk+tedge} 0 {21*tclk+0.2n} 0 {21*tclk+0.2n+tedge} {vdd*mode} {21.45*tclk} {vdd*mode} {21.45*tclk+tedge} 0 {22*tclk+0.2n} 0 {22*tclk+0.2n+tedge} {vdd*mode} {22.45*tclk} {vdd*mode} {22.45*tclk+tedge} 0 {23*tclk+0.2n} 0 {23*tclk+0.2n+tedge} {vdd*mode} {23.45*tclk} {vdd*mode} {23.45*tclk+tedge} 0 {25*tclk+0.2n} 0 {25*tclk+0.2n+tedge} {vdd*mode} {25.45*tclk} {vdd*mode} {25.45*tclk+tedge} 0 {26*tclk+0.2n} 0 {26*tclk+0.2n+tedge} {vdd*mode} {26.45*tclk} {vdd*mode} {26.45*tclk+tedge} 0 {27*tclk+0.2n} 0 {27*tclk+0.2n+tedge} {vdd*mode} {27.45*tclk} {vdd*mode} {27.45*tclk+tedge} 0 {29*tclk+0.2n} 0 {29*tclk+0.2n+tedge} {vdd*mode} {29.45*tclk} {vdd*mode} {29.45*tclk+tedge} 0 {30*tclk+0.2n} 0 {30*tclk+0.2n+tedge} {vdd*mode} {30.45*tclk} {vdd*mode} {30.45*tclk+tedge} 0 {31*tclk+0.2n} 0 {31*tclk+0.2n+tedge} {vdd*mode} {31.45*tclk} {vdd*mode} {31.45*tclk+tedge} 0 {33*tclk+0.2n} 0 {33*tclk+0.2n+tedge} {vdd*mode} {33.45*tclk} {vdd*mode} {33.45*tclk+tedge} 0 {34*tclk+0.2n} 0 {34*tclk+0.2n+tedge} {vdd*mode} {34.45*tclk} {vdd*mode} {34.45*tclk+tedge} 0 {35*tclk+0.2n} 0 {35*tclk+0.2n+tedge} {vdd*mode} {35.45*tclk} {vdd*mode} {35.45*tclk+tedge} 0 {39*tclk+0.2n} 0 {39*tclk+0.2n+tedge} {vdd*mode} {39.45*tclk} {vdd*mode} {39.45*tclk+tedge} 0 {43*tclk+0.2n} 0 {43*tclk+0.2n+tedge} {vdd*mode} {43.45*tclk} {vdd*mode} {43.45*tclk+tedge} 0 {46*tclk} 0)
rgpf gpf_source gpf_en 1k
vgps gps_source vss pwl(0 {vdd*(1-mode)} {0.45*tclk} {vdd*(1-mode)} {0.45*tclk+tedge} 0 {tclk+0.2n} 0 {tclk+0.2n+tedge} {vdd*(1-mode)} {1.45*tclk} {vdd*(1-mode)} {1.45*tclk+tedge} 0 {2*tclk+0.2n} 0 {2*tclk+0.2n+tedge} {vdd*(1-mode)} {2.45*tclk} {vdd*(1-mode)} {2.45*tclk+tedge} 0 {3*tclk+0.2n} 0 {3*tclk+0.2n+tedge} {vdd*(1-mode)} {3.45*tclk} {vdd*(1-mode)} {3.45*tclk+tedge} 0 {5*tclk+0.2n} 0 {5*tclk+0.2n+tedge} {vdd*(1-mode)} {5.45*tclk} {vdd*(1-mode)} {5.45*tclk+tedge} 0 {6*tclk+0.2n} 0 {6*tclk+0.2n+tedge} {vdd*(1-mode)} {6.45*tclk} {vdd*(1-mode)} {6.45*tclk+tedge} 0 {7*tclk+0.2n} 0 {7*tclk+0.2n+tedge} {vdd*(1-mode)} {7.45*tclk} {vdd*(1-mode)} {7.45*tclk+tedge} 0 {9*tclk+0.2n} 0 {9*tclk+0.2n+tedge} {vdd*(1-mode)} {9.45*tclk} {vdd*(1-mode)} {9.45*tclk+tedge} 0 {10*tclk+0.2n} 0 {10*tclk+0.2n+tedge} {vdd*(1-mode)} {10.45*tclk} {vdd*(1-mode)} {10.45*tclk+tedge} 0 {11*tclk+0.2n} 0 {11*tclk+0.2n+tedge} {vdd*(1-mode)} {11.45*tclk} {vdd*(1-mode)} {11.45*tclk+tedge} 0 {13*tclk+0.2n} 0 {13*tclk+0.2n+tedge} {vdd*(1-mode)} {13.45*tclk} {vdd*(1-mode)} {13.45*tclk+tedge} 0 {14*tclk+0.2n} 0 {14*tclk+0.2n+tedge} {vdd*(1-mode)} {14.45*tclk} {vdd*(1-mode)} {14.45*tclk+tedge} 0 {15*tclk+0.2n} 0 {15*tclk+0.2n+tedge} {vdd*(1-mode)} {15.45*tclk} {vdd*(1-mode)} {15.45*tclk+tedge} 0 {17*tclk+0.2n} 0 {17*tclk+0.2n+tedge} {vdd*(1-mode)} {17.45*tclk} {vdd*(1-mode)} {17.45*tclk+tedge} 0 {18*tclk+0.2n} 0 {18*tclk+0.2n+tedge} {vdd*(1-mode)} {18.45*tclk} {vdd*(1-mode)} {18.45*tclk+tedge} 0 {19*tclk+0.2n} 0 {19*tclk+0.2n+tedge} {vdd*(1-mode)} {19.45*tclk} {vdd*(1-mode)} {19.45*tclk+tedge} 0 {21*tclk+0.2n} 0 {21*tclk+0.2n+tedge} {vdd*(1-mode)} {21.45*tclk} {vdd*(1-mode)} {21.45*tclk+tedge} 0 {22*tclk+0.2n} 0 {22*tclk+0.2n+tedge} {vdd*(1-mode)} {22.45*tclk} {vdd*(1-mode)} {22.45*tclk+tedge} 0 {23*tclk+0.2n} 0 {23*tclk+0.2n+tedge} {vdd*(1-mode)} {23.45*tclk} {vdd*(1-mode)} {23.45*tclk+tedge} 0 {25*tclk+0.2n} 0 {25*tclk+0.2n+tedge} {vdd*(1-mode)} {25.45*tclk} {vdd*(1-mode)} {25.45*tclk+tedge} 0 {26*tclk+0.2n} 0 {26*tclk+0.2n+tedge} {vdd*(1-mode)} {26.45*tclk} {vdd*(1-mode)} {26.45*tclk+tedge} 0 {27*tclk+0.2n} 0 {27*tclk+0.2n+tedge} {vdd*(1-mode)} {27.45*tclk} {vdd*(1-mode)} {27.45*tclk+tedge} 0 {29*tclk+0.2n} 0 {29*tclk+0.2n+tedge} {vdd*(1-mode)} {29.45*tclk} {vdd*(1-mode)} {29.45*tclk+tedge} 0 {30*tclk+0.2n} 0 {30*tclk+0.2n+tedge} {vdd*(1-mode)} {30.45*tclk} {vdd*(1-mode)} {30.45*tclk+tedge} 0 {31*tclk+0.2n} 0 {31*tclk+0.2n+tedge} {vdd*(1-mode)} {31.45*tclk} {vdd*(1-mode)} {31.45*tclk+tedge} 0 {33*tclk+0.2n} 0 {33*tclk+0.2n+tedge} {vdd*(1-mode)} {33.45*tclk} {vdd*(1-mode)} {33.45*tclk+tedge} 0 {34*tclk+0.2n} 0 {34*tclk+0.2n+tedge} {vdd*(1-mode)} {34.45*tclk} {vdd*(1-mode)} {34.45*tclk+tedge} 0 {35*tclk+0.2n} 0 {35*tclk+0.2n+tedge} {vdd*(1-mode)} {35.45*tclk} {vdd*(1-mode)} {35.45*tclk+tedge} 0 {39*tclk+0.2n} 0 {39*tclk+0.2n+tedge} {vdd*(1-mode)} {39.45*tclk} {vdd*(1-mode)} {39.45*tclk+tedge} 0 {43*tclk+0.2n} 0 {43*tclk+0.2n+tedge} {vdd*(1-mode)} {43.45*tclk} {vdd*(1-mode)} {43.45*tclk+tedge} 0 {46*tclk} 0)
rgps gps_source gps_en 1k
vsa sa_source vss pwl(0 0 {tclk+0.3n} 0 {tclk+0.3n+tedge} {vdd} {2*tclk+1.3n} {vdd} {2*tclk+1.3n+tedge} 0 {5*tclk+0.3n} 0 {5*tclk+0.3n+tedge} {vdd} {6*tclk+1.3n} {vdd} {6*tclk+1.3n+tedge} 0 {13*tclk+0.3n} 0 {13*tclk+0.3n+tedge} {vdd} {14*tclk+1.3n} {vdd} {14*tclk+1.3n+tedge} 0 {17*tclk+0.3n} 0 {17*tclk+0.3n+tedge} {vdd} {19*tclk+1.3n} {vdd} {19*tclk+1.3n+tedge} 0 {21*tclk+0.3n} 0 {21*tclk+0.3n+tedge} {vdd} {23*tclk+1.3n} {vdd} {23*tclk+1.3n+tedge} 0 {25*tclk+0.3n} 0 {25*tclk+0.3n+tedge} {vdd} {27*tclk+1.3n} {vdd} {27*tclk+1.3n+tedge} 0 {30*tclk+0.3n} 0 {30*tclk+0.3n+tedge} {vdd} {31*tclk+1.3n} {vdd} {31*tclk+1.3n+tedge} 0 {33*tclk+0.3n} 0 {33*tclk+0.3n+tedge} {vdd} {34*tclk+1.3n} {vdd} {34*tclk+1.3n+tedge} 0 {35*tclk+0.3n} 0 {35*tclk+0.3n+tedge} {vdd} {36*tclk+1.3n} {vdd} {36*tclk+1.3n+tedge} 0 {46*tclk} 0)
rsa sa_source sa_en 1k
vsk sk_source vss pwl(0 0 {6*tclk+0.3n} 0 {6*tclk+0.3n+tedge} {vdd} {7*tclk+1.3n} {vdd} {7*tclk+1.3n+tedge} 0 {14*tclk+0.3n} 0 {14*tclk+0.3n+tedge} {vdd} {17*tclk+1.3n} {vdd} {17*tclk+1.3n+tedge} 0 {19*tclk+0.3n} 0 {19*tclk+0.3n+tedge} {vdd} {21*tclk+1.3n} {vdd} {21*tclk+1.3n+tedge} 0 {27*tclk+0.3n} 0 {27*tclk+0.3n+tedge} {vdd} {30*tclk+1.3n} {vdd} {30*tclk+1.3n+tedge} 0 {34*tclk+0.3n} 0 {34*tclk+0.3n+tedge} {vdd} {35*tclk+1.3n} {vdd} {35*tclk+1.3n+tedge} 0 {46*tclk} 0)
rsk sk_source sk_en 1k
vsb sb_source vss pwl(0 0 {2*tclk+0.3n} 0 {2*tclk+0.3n+tedge} {vdd} {3*tclk+1.3n} {vdd} {3*tclk+1.3n+tedge} 0 {6*tclk+0.3n} 0 {6*tclk+0.3n+tedge} {vdd} {7*tclk+1.3n} {vdd} {7*tclk+1.3n+tedge} 0 {34*tclk+0.3n} 0 {34*tclk+0.3n+tedge} {vdd} {36*tclk+1.3n} {vdd} {36*tclk+1.3n+tedge} 0 {46*tclk} 0)
rsb sb_source sb_en 1k
vsp sp_source vss pwl(0 0 {3*tclk+0.3n} 0 {3*tclk+0.3n+tedge} {vdd} {5*tclk+1.3n} {vdd} {5*tclk+1.3n+tedge} 0 {8*tclk+0.3n} 0 {8*tclk+0.3n+tedge} {vdd} {9*tclk+1.3n} {vdd} {9*tclk+1.3n+tedge} 0 {11*tclk+0.3n} 0 {11*tclk+0.3n+tedge} {vdd} {13*tclk+1.3n} {vdd} {13*tclk+1.3n+tedge} 0 {16*tclk+0.3n} 0 {16*tclk+0.3n+tedge} {vdd} {17*tclk+1.3n} {vdd} {17*tclk+1.3n+tedge} 0 {20*tclk+0.3n} 0 {20*tclk+0.3n+tedge} {vdd} {21*tclk+1.3n} {vdd} {21*tclk+1.3n+tedge} 0 {24*tclk+0.3n} 0 {24*tclk+0.3n+tedge} {vdd} {25*tclk+1.3n} {vdd} {25*tclk+1.3n+tedge} 0 {28*tclk+0.3n} 0 {28*tclk+0.3n+tedge} {vdd} {29*tclk+1.3n} {vdd} {29*tclk+1.3n+tedge} 0 {32*tclk+0.3n} 0 {32*tclk+0.3n+tedge} {vdd} {33*tclk+1.3n} {vdd} {33*tclk+1.3n+tedge} 0 {35*tclk+0.3n} 0 {35*tclk+0.3n+tedge} {vdd} {46*tclk} {vdd})
rsp sp_source sp_en 1k
vsi si_source vss 0
rsi si_source si_en 1k
vsr sr_source vss pwl(0 0 {0.3n} 0 {0.3n+tedge} {vdd} {tclk+1.3n} {vdd} {tclk+1.3n+tedge} 0 {4*tclk} 0) r=0
rsr sr_source sr_en 1k
vsc sc_source vss pwl(0 0 {0.3n} 0 {0.3n+tedge} {vdd} {tclk+1.3n} {vdd} {tclk+1.3n+tedge} 0 {4*tclk} 0) r=0
rsc sc_source sc_en 1k
vst st_source vss pwl(0 0 {0.45*tclk} 0 {0.45*tclk+tedge} {vdd} {1.45*tclk} {vdd} {1.45*tclk+tedge} 0 {4*tclk} 0) r=0
rst st_source st_en 1k

* BENCH SWITCHES
* the step source and both loads switch like the macro's steering, from a plain buffer pair
.subckt driver in out out_b vdd vss
xbuf in vss vss vdd vdd out sky130_fd_sc_hd__buf_4
xinv out vss vss vdd vdd out_b sky130_fd_sc_hd__inv_2
.ends

.subckt transmission a b en en_b vdd vss
xn a en b vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32
xp a en_b b vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32
.ends

vstep_on step_on_source vss pwl(0 0 {tclk+0.3n} 0 {tclk+0.3n+tedge} {vdd} {4*tclk+1.3n} {vdd} {4*tclk+1.3n+tedge} 0 {5*tclk+0.3n} 0 {5*tclk+0.3n+tedge} {vdd} {7*tclk+1.3n} {vdd} {7*tclk+1.3n+tedge} 0 {10*tclk+0.3n} 0 {10*tclk+0.3n+tedge} {vdd} {12*tclk+1.3n} {vdd} {12*tclk+1.3n+tedge} 0 {13*tclk+0.3n} 0 {13*tclk+0.3n+tedge} {vdd} {14*tclk+1.3n} {vdd} {14*tclk+1.3n+tedge} 0 {17*tclk+0.3n} 0 {17*tclk+0.3n+tedge} {vdd} {18*tclk+1.3n} {vdd} {18*tclk+1.3n+tedge} 0 {21*tclk+0.3n} 0 {21*tclk+0.3n+tedge} {vdd} {22*tclk+1.3n} {vdd} {22*tclk+1.3n+tedge} 0 {25*tclk+0.3n} 0 {25*tclk+0.3n+tedge} {vdd} {26*tclk+1.3n} {vdd} {26*tclk+1.3n+tedge} 0 {33*tclk+0.3n} 0 {33*tclk+0.3n+tedge} {vdd} {35*tclk+1.3n} {vdd} {35*tclk+1.3n+tedge} 0 {39*tclk+0.3n} 0 {39*tclk+0.3n+tedge} {vdd} {40*tclk+1.3n} {vdd} {40*tclk+1.3n+tedge} 0 {43*tclk+0.3n} 0 {43*tclk+0.3n+tedge} {vdd} {44*tclk+1.3n} {vdd} {44*tclk+1.3n+tedge} 0 {46*tclk} 0)
rstep_on step_on_source step_on_in 1k
vstep_off step_off_source vss pwl(0 {vdd} {tclk+1.3n} {vdd} {tclk+1.3n+tedge} 0 {4*tclk+0.3n} 0 {4*tclk+0.3n+tedge} {vdd} {5*tclk+1.3n} {vdd} {5*tclk+1.3n+tedge} 0 {7*tclk+0.3n} 0 {7*tclk+0.3n+tedge} {vdd} {10*tclk+1.3n} {vdd} {10*tclk+1.3n+tedge} 0 {12*tclk+0.3n} 0 {12*tclk+0.3n+tedge} {vdd} {13*tclk+1.3n} {vdd} {13*tclk+1.3n+tedge} 0 {14*tclk+0.3n} 0 {14*tclk+0.3n+tedge} {vdd} {17*tclk+1.3n} {vdd} {17*tclk+1.3n+tedge} 0 {18*tclk+0.3n} 0 {18*tclk+0.3n+tedge} {vdd} {21*tclk+1.3n} {vdd} {21*tclk+1.3n+tedge} 0 {22*tclk+0.3n} 0 {22*tclk+0.3n+tedge} {vdd} {25*tclk+1.3n} {vdd} {25*tclk+1.3n+tedge} 0 {26*tclk+0.3n} 0 {26*tclk+0.3n+tedge} {vdd} {33*tclk+1.3n} {vdd} {33*tclk+1.3n+tedge} 0 {35*tclk+0.3n} 0 {35*tclk+0.3n+tedge} {vdd} {39*tclk+1.3n} {vdd} {39*tclk+1.3n+tedge} 0 {40*tclk+0.3n} 0 {40*tclk+0.3n+tedge} {vdd} {43*tclk+1.3n} {vdd} {43*tclk+1.3n+tedge} 0 {44*tclk+0.3n} 0 {44*tclk+0.3n+tedge} {vdd} {46*tclk} {vdd})
rstep_off step_off_source step_off_in 1k
vload_on load_on_source vss pwl(0 {vdd} {1.3n} {vdd} {1.3n+tedge} 0 {7*tclk+0.3n} 0 {7*tclk+0.3n+tedge} {vdd} {8*tclk+1.3n} {vdd} {8*tclk+1.3n+tedge} 0 {9*tclk+0.3n} 0 {9*tclk+0.3n+tedge} {vdd} {10*tclk+1.3n} {vdd} {10*tclk+1.3n+tedge} 0 {14*tclk+0.3n} 0 {14*tclk+0.3n+tedge} {vdd} {16*tclk+1.3n} {vdd} {16*tclk+1.3n+tedge} 0 {19*tclk+0.3n} 0 {19*tclk+0.3n+tedge} {vdd} {20*tclk+1.3n} {vdd} {20*tclk+1.3n+tedge} 0 {23*tclk+0.3n} 0 {23*tclk+0.3n+tedge} {vdd} {24*tclk+1.3n} {vdd} {24*tclk+1.3n+tedge} 0 {27*tclk+0.3n} 0 {27*tclk+0.3n+tedge} {vdd} {28*tclk+1.3n} {vdd} {28*tclk+1.3n+tedge} 0 {29*tclk+0.3n} 0 {29*tclk+0.3n+tedge} {vdd} {30*tclk+1.3n} {vdd} {30*tclk+1.3n+tedge} 0 {31*tclk+0.3n} 0 {31*tclk+0.3n+tedge} {vdd} {32*tclk+1.3n} {vdd} {32*tclk+1.3n+tedge} 0 {37*tclk+0.3n} 0 {37*tclk+0.3n+tedge} {vdd} {39*tclk+1.3n} {vdd} {39*tclk+1.3n+tedge} 0 {41*tclk+0.3n} 0 {41*tclk+0.3n+tedge} {vdd} {43*tclk+1.3n} {vdd} {43*tclk+1.3n+tedge} 0 {45*tclk+0.3n} 0 {45*tclk+0.3n+tedge} {vdd} {46*tclk} {vdd})
rload_on load_on_source load_on_in 1k
vsource_on source_on_source vss pwl(0 0 {10*tclk+0.3n} 0 {10*tclk+0.3n+tedge} {vdd} {11*tclk+1.3n} {vdd} {11*tclk+1.3n+tedge} 0 {18*tclk+0.3n} 0 {18*tclk+0.3n+tedge} {vdd} {19*tclk+1.3n} {vdd} {19*tclk+1.3n+tedge} 0 {22*tclk+0.3n} 0 {22*tclk+0.3n+tedge} {vdd} {23*tclk+1.3n} {vdd} {23*tclk+1.3n+tedge} 0 {26*tclk+0.3n} 0 {26*tclk+0.3n+tedge} {vdd} {27*tclk+1.3n} {vdd} {27*tclk+1.3n+tedge} 0 {30*tclk+0.3n} 0 {30*tclk+0.3n+tedge} {vdd} {31*tclk+1.3n} {vdd} {31*tclk+1.3n+tedge} 0 {46*tclk} 0)
rsource_on source_on_source source_on_in 1k
xdrivestepon step_on_in stepon stepon_b vdd vss driver
xdrivestepoff step_off_in stepoff stepoff_b vdd vss driver
xdriveload load_on_in loadon loadon_b vdd vss driver
xdrivesource source_on_in sourceon sourceon_b vdd vss driver

* STEP SOURCE
* No 1 pF across it, so the step reaches s with its own 200 ps edge. Each small step returns to zero at
* the next edge, before the held cell leaves s, so that the next cell starts sampling from a settled s.
* Full scale changes only while the source is on its dump.
istep vss step pwl(0 0 {5.2*tclk} 0 {5.2*tclk+tedge} {stepsize} {6*tclk} {stepsize} {6*tclk+1n} 0
+ {6.2*tclk} 0 {6.2*tclk+tedge} {stepsize} {7*tclk} {stepsize} {7*tclk+1n} 0
+ {11.2*tclk} 0 {11.2*tclk+tedge} {-stepsize} {12*tclk} {-stepsize} {12*tclk+1n} 0
+ {12.5*tclk} 0 {12.5*tclk+1n} {fullscale} {14.5*tclk} {fullscale} {14.5*tclk+1n} 0
+ {22.5*tclk} 0 {22.5*tclk+1n} {fullscale} {35.5*tclk} {fullscale} {35.5*tclk+1n} 0)
rstep step vss 10meg
xsteerstep step s stepon stepon_b vdd vss transmission
xdumpstep step step_dump stepoff stepoff_b vdd vss transmission
xdumpdiode step_dump step_dump vss vss sky130_fd_pr__nfet_01v8_lvt w=36 l=4 nf=4 ad=10.44 as=10.44 pd=74.32 ps=74.32
idumpbias vdd step_dump {35u*scale}
rdumpbias step_dump vss 10meg
cdumpbias step_dump vss 1p

* LOAD
* a copy of a sampling NMOS cell's memory and bias holds s while P's held current is read,
* and whenever nothing else is on s in phases 2 to 4
xsteerload s load_meter loadon loadon_b vdd vss transmission
vload load_meter load 0
xloaddiode load load vss vss sky130_fd_pr__nfet_01v8_lvt w=36 l=4 nf=4 ad=10.44 as=10.44 pd=74.32 ps=74.32
iloadbias vdd load {35u*scale}
rloadbias load vss 10meg
cloadbias load vss 1p

* SOURCE LOAD
* a copy of cell P's memory and bias holds s while A's held current is read
xsteersource s source_meter sourceon sourceon_b vdd vss transmission
vsource source_meter source 0
xsourcediode source source vdd vdd sky130_fd_pr__pfet_01v8_lvt w=72 l=2 nf=8 ad=20.88 as=20.88 pd=148.64 ps=148.64
isourcebias source vss {40u*scale}
rsourcebias source vss 10meg
csourcebias source vss 1p

* CONVERTER
.include loop.inc

* reltol 1e-4: the default leaves tens of nanoamperes of numerical error in the held currents
.options reltol=1e-4 klu
.save v(xcore.gatea) v(xcore.gateb) v(xcore.gatep) i(vload) i(vsource)

* MEASURES
* A's zero read after a full-scale sample against after a zero one, A read either side of a park,
* and P's zero read after twice full scale against after zero.
* The overshoot of each memory gate past its settled level after the small step, against the step's
* own swing, is taken from the difference between this run and a second one without the small steps,
* on a common time grid. Each cell joins s from phase 1 or from another cell's level and is still
* settling when its step arrives; the difference cancels that settling.
.control
set num_threads=1
tran $&const.tprint $&const.tstop 0 $&const.tmax
rusage time

let from = 18.5*const.tclk
let until = 18.95*const.tclk
meas tran a_after_fullscale avg i(vsource) from=$&from to=$&until
let from = 22.5*const.tclk
let until = 22.95*const.tclk
meas tran a_after_zero avg i(vsource) from=$&from to=$&until
let from = 26.5*const.tclk
let until = 26.95*const.tclk
meas tran a_before_park avg i(vsource) from=$&from to=$&until
let from = 30.5*const.tclk
let until = 30.95*const.tclk
meas tran a_after_park avg i(vsource) from=$&from to=$&until
let from = 41.5*const.tclk
let until = 41.95*const.tclk
meas tran p_after_fullscale avg i(vload) from=$&from to=$&until
let from = 45.5*const.tclk
let until = 45.95*const.tclk
meas tran p_after_zero avg i(vload) from=$&from to=$&until
let settle_error_a_na = (a_after_zero - a_after_fullscale)*1e9
let park_shift_na = (a_before_park - a_after_park)*1e9
let settle_error_p_na = (p_after_fullscale - p_after_zero)*1e9
print settle_error_a_na park_shift_na settle_error_p_na

linearize v(xcore.gatea) v(xcore.gateb) v(xcore.gatep)
foreach gate gatea gateb gatep
  let stepped_$gate = v(xcore.$gate)
end
set stepped = $curplot

alterparam stepsize = 0
reset
tran $&const.tprint $&const.tbaseline 0 $&const.tmax
linearize v(xcore.gatea) v(xcore.gateb) v(xcore.gatep)
let last = length(v(xcore.gatea)) - 1
foreach gate gatea gateb gatep
  let response_$gate = {$stepped}.stepped_{$gate}[0,last] - v(xcore.$gate)
end

let from = 5.2*const.tclk
let until = 5.44*const.tclk
meas tran a_start find response_gatea at=$&from
meas tran a_peak max response_gatea from=$&from to=$&until
meas tran a_end find response_gatea at=$&until
let from = 6.2*const.tclk
let until = 6.44*const.tclk
meas tran b_start find response_gateb at=$&from
meas tran b_peak max response_gateb from=$&from to=$&until
meas tran b_end find response_gateb at=$&until
let from = 11.2*const.tclk
let until = 11.44*const.tclk
meas tran p_start find response_gatep at=$&from
meas tran p_peak min response_gatep from=$&from to=$&until
meas tran p_end find response_gatep at=$&until
let a_overshoot_pct = 100*max(0, (a_peak - a_end)/(a_end - a_start))
let b_overshoot_pct = 100*max(0, (b_peak - b_end)/(b_end - b_start))
let ncell_overshoot_pct = max(a_overshoot_pct, b_overshoot_pct)
let pcell_overshoot_pct = 100*max(0, (p_end - p_peak)/(p_start - p_end))
print a_overshoot_pct b_overshoot_pct ncell_overshoot_pct pcell_overshoot_pct
rusage time
.endc

.end
