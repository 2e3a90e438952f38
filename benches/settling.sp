Settling and stability of the memory cells

.param mode=1
.param tclk={mode > 0.5 ? 62.5n : 250n}
.param scale={mode > 0.5 ? 1 : 0.25}
.param fullscale={40u*scale}
.param stepsize={1u*scale}

* SUPPLIES
vdd vdd 0 {vdd}
vss vss 0 0

* BIAS
ipc1 vdd ipc1 {5u*scale}
rpc1 ipc1 vss 10meg
cpc1 ipc1 vss 1p
ipc2 vdd ipc2 {5u*scale}
rpc2 ipc2 vss 10meg
cpc2 ipc2 vss 1p
ipc3 vdd ipc3 {5u*scale}
rpc3 ipc3 vss 10meg
cpc3 ipc3 vss 1p
ipc4 vdd ipc4 {5u*scale}
rpc4 ipc4 vss 10meg
cpc4 ipc4 vss 1p
inc1 inc1 vss {5u*scale}
rnc1 inc1 vss 10meg
cnc1 inc1 vss 1p
inc2 inc2 vss {5u*scale}
rnc2 inc2 vss 10meg
cnc2 inc2 vss 1p
inc3 inc3 vss {5u*scale}
rnc3 inc3 vss 10meg
cnc3 inc3 vss 1p
inc4 inc4 vss {5u*scale}
rnc4 inc4 vss 10meg
cnc4 inc4 vss 1p

* SWITCH DRIVERS
* the core's lines come from the macro's own drivers, the bench's steering lines from a plain buffer pair
.subckt driver in out out_b vdd vss
xbuf in vss vss vdd vdd out sky130_fd_sc_hd__buf_4
xinv out vss vss vdd vdd out_b sky130_fd_sc_hd__inv_2
.ends

.subckt transmission a b en en_b vdd vss
xn a en b vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32
xp a en_b b vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32
.ends

* PHASES
* Gates close while CLK is high, steering changes after the rising edge, and every switch-off
* comes 1 ns after the switch-on it pairs with. A, B and P each sample zero twice, the second time
* with a small step. A then samples full scale and zero, zero and zero, and full scale around a park,
* and P samples twice full scale and then zero, and zero and zero. Each held current is read into a load.
vgaf gaf_source vss pwl(0 {vdd*mode} {0.45*tclk} {vdd*mode} {0.45*tclk+200p} 0 {tclk+0.2n} 0 {tclk+0.2n+200p} {vdd*mode} {1.45*tclk} {vdd*mode} {1.45*tclk+200p} 0 {2*tclk+0.2n} 0 {2*tclk+0.2n+200p} {vdd*mode} {2.45*tclk} {vdd*mode} {2.45*tclk+200p} 0 {5*tclk+0.2n} 0 {5*tclk+0.2n+200p} {vdd*mode} {5.45*tclk} {vdd*mode} {5.45*tclk+200p} 0 {6*tclk+0.2n} 0 {6*tclk+0.2n+200p} {vdd*mode} {6.45*tclk} {vdd*mode} {6.45*tclk+200p} 0 {7*tclk+0.2n} 0 {7*tclk+0.2n+200p} {vdd*mode} {7.45*tclk} {vdd*mode} {7.45*tclk+200p} 0 {8*tclk+0.2n} 0 {8*tclk+0.2n+200p} {vdd*mode} {8.45*tclk} {vdd*mode} {8.45*tclk+200p} 0 {11*tclk+0.2n} 0 {11*tclk+0.2n+200p} {vdd*mode} {11.45*tclk} {vdd*mode} {11.45*tclk+200p} 0 {13*tclk+0.2n} 0 {13*tclk+0.2n+200p} {vdd*mode} {13.45*tclk} {vdd*mode} {13.45*tclk+200p} 0 {15*tclk+0.2n} 0 {15*tclk+0.2n+200p} {vdd*mode} {15.45*tclk} {vdd*mode} {15.45*tclk+200p} 0 {19*tclk+0.2n} 0 {19*tclk+0.2n+200p} {vdd*mode} {19.45*tclk} {vdd*mode} {19.45*tclk+200p} 0 {22*tclk+0.2n} 0 {22*tclk+0.2n+200p} {vdd*mode} {22.45*tclk} {vdd*mode} {22.45*tclk+200p} 0 {23*tclk+0.2n} 0 {23*tclk+0.2n+200p} {vdd*mode} {23.45*tclk} {vdd*mode} {23.45*tclk+200p} 0 {24*tclk+0.2n} 0 {24*tclk+0.2n+200p} {vdd*mode} {24.45*tclk} {vdd*mode} {24.45*tclk+200p} 0 {25*tclk+0.2n} 0 {25*tclk+0.2n+200p} {vdd*mode} {25.45*tclk} {vdd*mode} {25.45*tclk+200p} 0 {26*tclk+0.2n} 0 {26*tclk+0.2n+200p} {vdd*mode} {26.45*tclk} {vdd*mode} {26.45*tclk+200p} 0 {27*tclk+0.2n} 0 {27*tclk+0.2n+200p} {vdd*mode} {27.45*tclk} {vdd*mode} {27.45*tclk+200p} 0 {28*tclk+0.2n} 0 {28*tclk+0.2n+200p} {vdd*mode} {28.45*tclk} {vdd*mode} {28.45*tclk+200p} 0)
rgaf gaf_source gaf_in 1k
vgas gas_source vss pwl(0 {vdd*(1-mode)} {0.45*tclk} {vdd*(1-mode)} {0.45*tclk+200p} 0 {tclk+0.2n} 0 {tclk+0.2n+200p} {vdd*(1-mode)} {1.45*tclk} {vdd*(1-mode)} {1.45*tclk+200p} 0 {2*tclk+0.2n} 0 {2*tclk+0.2n+200p} {vdd*(1-mode)} {2.45*tclk} {vdd*(1-mode)} {2.45*tclk+200p} 0 {5*tclk+0.2n} 0 {5*tclk+0.2n+200p} {vdd*(1-mode)} {5.45*tclk} {vdd*(1-mode)} {5.45*tclk+200p} 0 {6*tclk+0.2n} 0 {6*tclk+0.2n+200p} {vdd*(1-mode)} {6.45*tclk} {vdd*(1-mode)} {6.45*tclk+200p} 0 {7*tclk+0.2n} 0 {7*tclk+0.2n+200p} {vdd*(1-mode)} {7.45*tclk} {vdd*(1-mode)} {7.45*tclk+200p} 0 {8*tclk+0.2n} 0 {8*tclk+0.2n+200p} {vdd*(1-mode)} {8.45*tclk} {vdd*(1-mode)} {8.45*tclk+200p} 0 {11*tclk+0.2n} 0 {11*tclk+0.2n+200p} {vdd*(1-mode)} {11.45*tclk} {vdd*(1-mode)} {11.45*tclk+200p} 0 {13*tclk+0.2n} 0 {13*tclk+0.2n+200p} {vdd*(1-mode)} {13.45*tclk} {vdd*(1-mode)} {13.45*tclk+200p} 0 {15*tclk+0.2n} 0 {15*tclk+0.2n+200p} {vdd*(1-mode)} {15.45*tclk} {vdd*(1-mode)} {15.45*tclk+200p} 0 {19*tclk+0.2n} 0 {19*tclk+0.2n+200p} {vdd*(1-mode)} {19.45*tclk} {vdd*(1-mode)} {19.45*tclk+200p} 0 {22*tclk+0.2n} 0 {22*tclk+0.2n+200p} {vdd*(1-mode)} {22.45*tclk} {vdd*(1-mode)} {22.45*tclk+200p} 0 {23*tclk+0.2n} 0 {23*tclk+0.2n+200p} {vdd*(1-mode)} {23.45*tclk} {vdd*(1-mode)} {23.45*tclk+200p} 0 {24*tclk+0.2n} 0 {24*tclk+0.2n+200p} {vdd*(1-mode)} {24.45*tclk} {vdd*(1-mode)} {24.45*tclk+200p} 0 {25*tclk+0.2n} 0 {25*tclk+0.2n+200p} {vdd*(1-mode)} {25.45*tclk} {vdd*(1-mode)} {25.45*tclk+200p} 0 {26*tclk+0.2n} 0 {26*tclk+0.2n+200p} {vdd*(1-mode)} {26.45*tclk} {vdd*(1-mode)} {26.45*tclk+200p} 0 {27*tclk+0.2n} 0 {27*tclk+0.2n+200p} {vdd*(1-mode)} {27.45*tclk} {vdd*(1-mode)} {27.45*tclk+200p} 0 {28*tclk+0.2n} 0 {28*tclk+0.2n+200p} {vdd*(1-mode)} {28.45*tclk} {vdd*(1-mode)} {28.45*tclk+200p} 0)
rgas gas_source gas_in 1k
vgbf gbf_source vss pwl(0 {vdd*mode} {0.45*tclk} {vdd*mode} {0.45*tclk+200p} 0 {tclk+0.2n} 0 {tclk+0.2n+200p} {vdd*mode} {1.45*tclk} {vdd*mode} {1.45*tclk+200p} 0 {2*tclk+0.2n} 0 {2*tclk+0.2n+200p} {vdd*mode} {2.45*tclk} {vdd*mode} {2.45*tclk+200p} 0 {3*tclk+0.2n} 0 {3*tclk+0.2n+200p} {vdd*mode} {3.45*tclk} {vdd*mode} {3.45*tclk+200p} 0 {4*tclk+0.2n} 0 {4*tclk+0.2n+200p} {vdd*mode} {4.45*tclk} {vdd*mode} {4.45*tclk+200p} 0 {5*tclk+0.2n} 0 {5*tclk+0.2n+200p} {vdd*mode} {5.45*tclk} {vdd*mode} {5.45*tclk+200p} 0 {6*tclk+0.2n} 0 {6*tclk+0.2n+200p} {vdd*mode} {6.45*tclk} {vdd*mode} {6.45*tclk+200p} 0 {7*tclk+0.2n} 0 {7*tclk+0.2n+200p} {vdd*mode} {7.45*tclk} {vdd*mode} {7.45*tclk+200p} 0 {8*tclk+0.2n} 0 {8*tclk+0.2n+200p} {vdd*mode} {8.45*tclk} {vdd*mode} {8.45*tclk+200p} 0 {9*tclk+0.2n} 0 {9*tclk+0.2n+200p} {vdd*mode} {9.45*tclk} {vdd*mode} {9.45*tclk+200p} 0 {10*tclk+0.2n} 0 {10*tclk+0.2n+200p} {vdd*mode} {10.45*tclk} {vdd*mode} {10.45*tclk+200p} 0 {11*tclk+0.2n} 0 {11*tclk+0.2n+200p} {vdd*mode} {11.45*tclk} {vdd*mode} {11.45*tclk+200p} 0 {12*tclk+0.2n} 0 {12*tclk+0.2n+200p} {vdd*mode} {12.45*tclk} {vdd*mode} {12.45*tclk+200p} 0 {13*tclk+0.2n} 0 {13*tclk+0.2n+200p} {vdd*mode} {13.45*tclk} {vdd*mode} {13.45*tclk+200p} 0 {14*tclk+0.2n} 0 {14*tclk+0.2n+200p} {vdd*mode} {14.45*tclk} {vdd*mode} {14.45*tclk+200p} 0 {15*tclk+0.2n} 0 {15*tclk+0.2n+200p} {vdd*mode} {15.45*tclk} {vdd*mode} {15.45*tclk+200p} 0 {16*tclk+0.2n} 0 {16*tclk+0.2n+200p} {vdd*mode} {16.45*tclk} {vdd*mode} {16.45*tclk+200p} 0 {17*tclk+0.2n} 0 {17*tclk+0.2n+200p} {vdd*mode} {17.45*tclk} {vdd*mode} {17.45*tclk+200p} 0 {18*tclk+0.2n} 0 {18*tclk+0.2n+200p} {vdd*mode} {18.45*tclk} {vdd*mode} {18.45*tclk+200p} 0 {19*tclk+0.2n} 0 {19*tclk+0.2n+200p} {vdd*mode} {19.45*tclk} {vdd*mode} {19.45*tclk+200p} 0 {20*tclk+0.2n} 0 {20*tclk+0.2n+200p} {vdd*mode} {20.45*tclk} {vdd*mode} {20.45*tclk+200p} 0 {22*tclk+0.2n} 0 {22*tclk+0.2n+200p} {vdd*mode} {22.45*tclk} {vdd*mode} {22.45*tclk+200p} 0 {23*tclk+0.2n} 0 {23*tclk+0.2n+200p} {vdd*mode} {23.45*tclk} {vdd*mode} {23.45*tclk+200p} 0 {24*tclk+0.2n} 0 {24*tclk+0.2n+200p} {vdd*mode} {24.45*tclk} {vdd*mode} {24.45*tclk+200p} 0 {25*tclk+0.2n} 0 {25*tclk+0.2n+200p} {vdd*mode} {25.45*tclk} {vdd*mode} {25.45*tclk+200p} 0 {26*tclk+0.2n} 0 {26*tclk+0.2n+200p} {vdd*mode} {26.45*tclk} {vdd*mode} {26.45*tclk+200p} 0 {27*tclk+0.2n} 0 {27*tclk+0.2n+200p} {vdd*mode} {27.45*tclk} {vdd*mode} {27.45*tclk+200p} 0 {28*tclk+0.2n} 0 {28*tclk+0.2n+200p} {vdd*mode} {28.45*tclk} {vdd*mode} {28.45*tclk+200p} 0)
rgbf gbf_source gbf_in 1k
vgbs gbs_source vss pwl(0 {vdd*(1-mode)} {0.45*tclk} {vdd*(1-mode)} {0.45*tclk+200p} 0 {tclk+0.2n} 0 {tclk+0.2n+200p} {vdd*(1-mode)} {1.45*tclk} {vdd*(1-mode)} {1.45*tclk+200p} 0 {2*tclk+0.2n} 0 {2*tclk+0.2n+200p} {vdd*(1-mode)} {2.45*tclk} {vdd*(1-mode)} {2.45*tclk+200p} 0 {3*tclk+0.2n} 0 {3*tclk+0.2n+200p} {vdd*(1-mode)} {3.45*tclk} {vdd*(1-mode)} {3.45*tclk+200p} 0 {4*tclk+0.2n} 0 {4*tclk+0.2n+200p} {vdd*(1-mode)} {4.45*tclk} {vdd*(1-mode)} {4.45*tclk+200p} 0 {5*tclk+0.2n} 0 {5*tclk+0.2n+200p} {vdd*(1-mode)} {5.45*tclk} {vdd*(1-mode)} {5.45*tclk+200p} 0 {6*tclk+0.2n} 0 {6*tclk+0.2n+200p} {vdd*(1-mode)} {6.45*tclk} {vdd*(1-mode)} {6.45*tclk+200p} 0 {7*tclk+0.2n} 0 {7*tclk+0.2n+200p} {vdd*(1-mode)} {7.45*tclk} {vdd*(1-mode)} {7.45*tclk+200p} 0 {8*tclk+0.2n} 0 {8*tclk+0.2n+200p} {vdd*(1-mode)} {8.45*tclk} {vdd*(1-mode)} {8.45*tclk+200p} 0 {9*tclk+0.2n} 0 {9*tclk+0.2n+200p} {vdd*(1-mode)} {9.45*tclk} {vdd*(1-mode)} {9.45*tclk+200p} 0 {10*tclk+0.2n} 0 {10*tclk+0.2n+200p} {vdd*(1-mode)} {10.45*tclk} {vdd*(1-mode)} {10.45*tclk+200p} 0 {11*tclk+0.2n} 0 {11*tclk+0.2n+200p} {vdd*(1-mode)} {11.45*tclk} {vdd*(1-mode)} {11.45*tclk+200p} 0 {12*tclk+0.2n} 0 {12*tclk+0.2n+200p} {vdd*(1-mode)} {12.45*tclk} {vdd*(1-mode)} {12.45*tclk+200p} 0 {13*tclk+0.2n} 0 {13*tclk+0.2n+200p} {vdd*(1-mode)} {13.45*tclk} {vdd*(1-mode)} {13.45*tclk+200p} 0 {14*tclk+0.2n} 0 {14*tclk+0.2n+200p} {vdd*(1-mode)} {14.45*tclk} {vdd*(1-mode)} {14.45*tclk+200p} 0 {15*tclk+0.2n} 0 {15*tclk+0.2n+200p} {vdd*(1-mode)} {15.45*tclk} {vdd*(1-mode)} {15.45*tclk+200p} 0 {16*tclk+0.2n} 0 {16*tclk+0.2n+200p} {vdd*(1-mode)} {16.45*tclk} {vdd*(1-mode)} {16.45*tclk+200p} 0 {17*tclk+0.2n} 0 {17*tclk+0.2n+200p} {vdd*(1-mode)} {17.45*tclk} {vdd*(1-mode)} {17.45*tclk+200p} 0 {18*tclk+0.2n} 0 {18*tclk+0.2n+200p} {vdd*(1-mode)} {18.45*tclk} {vdd*(1-mode)} {18.45*tclk+200p} 0 {19*tclk+0.2n} 0 {19*tclk+0.2n+200p} {vdd*(1-mode)} {19.45*tclk} {vdd*(1-mode)} {19.45*tclk+200p} 0 {20*tclk+0.2n} 0 {20*tclk+0.2n+200p} {vdd*(1-mode)} {20.45*tclk} {vdd*(1-mode)} {20.45*tclk+200p} 0 {22*tclk+0.2n} 0 {22*tclk+0.2n+200p} {vdd*(1-mode)} {22.45*tclk} {vdd*(1-mode)} {22.45*tclk+200p} 0 {23*tclk+0.2n} 0 {23*tclk+0.2n+200p} {vdd*(1-mode)} {23.45*tclk} {vdd*(1-mode)} {23.45*tclk+200p} 0 {24*tclk+0.2n} 0 {24*tclk+0.2n+200p} {vdd*(1-mode)} {24.45*tclk} {vdd*(1-mode)} {24.45*tclk+200p} 0 {25*tclk+0.2n} 0 {25*tclk+0.2n+200p} {vdd*(1-mode)} {25.45*tclk} {vdd*(1-mode)} {25.45*tclk+200p} 0 {26*tclk+0.2n} 0 {26*tclk+0.2n+200p} {vdd*(1-mode)} {26.45*tclk} {vdd*(1-mode)} {26.45*tclk+200p} 0 {27*tclk+0.2n} 0 {27*tclk+0.2n+200p} {vdd*(1-mode)} {27.45*tclk} {vdd*(1-mode)} {27.45*tclk+200p} 0 {28*tclk+0.2n} 0 {28*tclk+0.2n+200p} {vdd*(1-mode)} {28.45*tclk} {vdd*(1-mode)} {28.45*tclk+200p} 0)
rgbs gbs_source gbs_in 1k
vgpf gpf_source vss pwl(0 {vdd*mode} {0.45*tclk} {vdd*mode} {0.45*tclk+200p} 0 {tclk+0.2n} 0 {tclk+0.2n+200p} {vdd*mode} {1.45*tclk} {vdd*mode} {1.45*tclk+200p} 0 {2*tclk+0.2n} 0 {2*tclk+0.2n+200p} {vdd*mode} {2.45*tclk} {vdd*mode} {2.45*tclk+200p} 0 {3*tclk+0.2n} 0 {3*tclk+0.2n+200p} {vdd*mode} {3.45*tclk} {vdd*mode} {3.45*tclk+200p} 0 {4*tclk+0.2n} 0 {4*tclk+0.2n+200p} {vdd*mode} {4.45*tclk} {vdd*mode} {4.45*tclk+200p} 0 {5*tclk+0.2n} 0 {5*tclk+0.2n+200p} {vdd*mode} {5.45*tclk} {vdd*mode} {5.45*tclk+200p} 0 {6*tclk+0.2n} 0 {6*tclk+0.2n+200p} {vdd*mode} {6.45*tclk} {vdd*mode} {6.45*tclk+200p} 0 {7*tclk+0.2n} 0 {7*tclk+0.2n+200p} {vdd*mode} {7.45*tclk} {vdd*mode} {7.45*tclk+200p} 0 {8*tclk+0.2n} 0 {8*tclk+0.2n+200p} {vdd*mode} {8.45*tclk} {vdd*mode} {8.45*tclk+200p} 0 {9*tclk+0.2n} 0 {9*tclk+0.2n+200p} {vdd*mode} {9.45*tclk} {vdd*mode} {9.45*tclk+200p} 0 {10*tclk+0.2n} 0 {10*tclk+0.2n+200p} {vdd*mode} {10.45*tclk} {vdd*mode} {10.45*tclk+200p} 0 {11*tclk+0.2n} 0 {11*tclk+0.2n+200p} {vdd*mode} {11.45*tclk} {vdd*mode} {11.45*tclk+200p} 0 {12*tclk+0.2n} 0 {12*tclk+0.2n+200p} {vdd*mode} {12.45*tclk} {vdd*mode} {12.45*tclk+200p} 0 {13*tclk+0.2n} 0 {13*tclk+0.2n+200p} {vdd*mode} {13.45*tclk} {vdd*mode} {13.45*tclk+200p} 0 {14*tclk+0.2n} 0 {14*tclk+0.2n+200p} {vdd*mode} {14.45*tclk} {vdd*mode} {14.45*tclk+200p} 0 {15*tclk+0.2n} 0 {15*tclk+0.2n+200p} {vdd*mode} {15.45*tclk} {vdd*mode} {15.45*tclk+200p} 0 {16*tclk+0.2n} 0 {16*tclk+0.2n+200p} {vdd*mode} {16.45*tclk} {vdd*mode} {16.45*tclk+200p} 0 {17*tclk+0.2n} 0 {17*tclk+0.2n+200p} {vdd*mode} {17.45*tclk} {vdd*mode} {17.45*tclk+200p} 0 {18*tclk+0.2n} 0 {18*tclk+0.2n+200p} {vdd*mode} {18.45*tclk} {vdd*mode} {18.45*tclk+200p} 0 {19*tclk+0.2n} 0 {19*tclk+0.2n+200p} {vdd*mode} {19.45*tclk} {vdd*mode} {19.45*tclk+200p} 0 {20*tclk+0.2n} 0 {20*tclk+0.2n+200p} {vdd*mode} {20.45*tclk} {vdd*mode} {20.45*tclk+200p} 0 {21*tclk+0.2n} 0 {21*tclk+0.2n+200p} {vdd*mode} {21.45*tclk} {vdd*mode} {21.45*tclk+200p} 0 {24*tclk+0.2n} 0 {24*tclk+0.2n+200p} {vdd*mode} {24.45*tclk} {vdd*mode} {24.45*tclk+200p} 0 {26*tclk+0.2n} 0 {26*tclk+0.2n+200p} {vdd*mode} {26.45*tclk} {vdd*mode} {26.45*tclk+200p} 0 {28*tclk+0.2n} 0 {28*tclk+0.2n+200p} {vdd*mode} {28.45*tclk} {vdd*mode} {28.45*tclk+200p} 0)
rgpf gpf_source gpf_in 1k
vgps gps_source vss pwl(0 {vdd*(1-mode)} {0.45*tclk} {vdd*(1-mode)} {0.45*tclk+200p} 0 {tclk+0.2n} 0 {tclk+0.2n+200p} {vdd*(1-mode)} {1.45*tclk} {vdd*(1-mode)} {1.45*tclk+200p} 0 {2*tclk+0.2n} 0 {2*tclk+0.2n+200p} {vdd*(1-mode)} {2.45*tclk} {vdd*(1-mode)} {2.45*tclk+200p} 0 {3*tclk+0.2n} 0 {3*tclk+0.2n+200p} {vdd*(1-mode)} {3.45*tclk} {vdd*(1-mode)} {3.45*tclk+200p} 0 {4*tclk+0.2n} 0 {4*tclk+0.2n+200p} {vdd*(1-mode)} {4.45*tclk} {vdd*(1-mode)} {4.45*tclk+200p} 0 {5*tclk+0.2n} 0 {5*tclk+0.2n+200p} {vdd*(1-mode)} {5.45*tclk} {vdd*(1-mode)} {5.45*tclk+200p} 0 {6*tclk+0.2n} 0 {6*tclk+0.2n+200p} {vdd*(1-mode)} {6.45*tclk} {vdd*(1-mode)} {6.45*tclk+200p} 0 {7*tclk+0.2n} 0 {7*tclk+0.2n+200p} {vdd*(1-mode)} {7.45*tclk} {vdd*(1-mode)} {7.45*tclk+200p} 0 {8*tclk+0.2n} 0 {8*tclk+0.2n+200p} {vdd*(1-mode)} {8.45*tclk} {vdd*(1-mode)} {8.45*tclk+200p} 0 {9*tclk+0.2n} 0 {9*tclk+0.2n+200p} {vdd*(1-mode)} {9.45*tclk} {vdd*(1-mode)} {9.45*tclk+200p} 0 {10*tclk+0.2n} 0 {10*tclk+0.2n+200p} {vdd*(1-mode)} {10.45*tclk} {vdd*(1-mode)} {10.45*tclk+200p} 0 {11*tclk+0.2n} 0 {11*tclk+0.2n+200p} {vdd*(1-mode)} {11.45*tclk} {vdd*(1-mode)} {11.45*tclk+200p} 0 {12*tclk+0.2n} 0 {12*tclk+0.2n+200p} {vdd*(1-mode)} {12.45*tclk} {vdd*(1-mode)} {12.45*tclk+200p} 0 {13*tclk+0.2n} 0 {13*tclk+0.2n+200p} {vdd*(1-mode)} {13.45*tclk} {vdd*(1-mode)} {13.45*tclk+200p} 0 {14*tclk+0.2n} 0 {14*tclk+0.2n+200p} {vdd*(1-mode)} {14.45*tclk} {vdd*(1-mode)} {14.45*tclk+200p} 0 {15*tclk+0.2n} 0 {15*tclk+0.2n+200p} {vdd*(1-mode)} {15.45*tclk} {vdd*(1-mode)} {15.45*tclk+200p} 0 {16*tclk+0.2n} 0 {16*tclk+0.2n+200p} {vdd*(1-mode)} {16.45*tclk} {vdd*(1-mode)} {16.45*tclk+200p} 0 {17*tclk+0.2n} 0 {17*tclk+0.2n+200p} {vdd*(1-mode)} {17.45*tclk} {vdd*(1-mode)} {17.45*tclk+200p} 0 {18*tclk+0.2n} 0 {18*tclk+0.2n+200p} {vdd*(1-mode)} {18.45*tclk} {vdd*(1-mode)} {18.45*tclk+200p} 0 {19*tclk+0.2n} 0 {19*tclk+0.2n+200p} {vdd*(1-mode)} {19.45*tclk} {vdd*(1-mode)} {19.45*tclk+200p} 0 {20*tclk+0.2n} 0 {20*tclk+0.2n+200p} {vdd*(1-mode)} {20.45*tclk} {vdd*(1-mode)} {20.45*tclk+200p} 0 {21*tclk+0.2n} 0 {21*tclk+0.2n+200p} {vdd*(1-mode)} {21.45*tclk} {vdd*(1-mode)} {21.45*tclk+200p} 0 {24*tclk+0.2n} 0 {24*tclk+0.2n+200p} {vdd*(1-mode)} {24.45*tclk} {vdd*(1-mode)} {24.45*tclk+200p} 0 {26*tclk+0.2n} 0 {26*tclk+0.2n+200p} {vdd*(1-mode)} {26.45*tclk} {vdd*(1-mode)} {26.45*tclk+200p} 0 {28*tclk+0.2n} 0 {28*tclk+0.2n+200p} {vdd*(1-mode)} {28.45*tclk} {vdd*(1-mode)} {28.45*tclk+200p} 0)
rgps gps_source gps_in 1k
vsa sa_source vss pwl(0 0 {tclk+0.3n} 0 {tclk+0.3n+200p} {vdd} {3*tclk+1.3n} {vdd} {3*tclk+1.3n+200p} 0 {8*tclk+0.3n} 0 {8*tclk+0.3n+200p} {vdd} {9*tclk+1.3n} {vdd} {9*tclk+1.3n+200p} 0 {11*tclk+0.3n} 0 {11*tclk+0.3n+200p} {vdd} {17*tclk+1.3n} {vdd} {17*tclk+1.3n+200p} 0 {18*tclk+0.3n} 0 {18*tclk+0.3n+200p} {vdd} {20*tclk+1.3n} {vdd} {20*tclk+1.3n+200p} 0 {21*tclk+0.3n} 0 {21*tclk+0.3n+200p} {vdd} {22*tclk+1.3n} {vdd} {22*tclk+1.3n+200p} 0)
rsa sa_source sa_in 1k
vsk sk_source vss pwl(0 0 {3*tclk+0.3n} 0 {3*tclk+0.3n+200p} {vdd} {5*tclk+1.3n} {vdd} {5*tclk+1.3n+200p} 0 {9*tclk+0.3n} 0 {9*tclk+0.3n+200p} {vdd} {11*tclk+1.3n} {vdd} {11*tclk+1.3n+200p} 0 {17*tclk+0.3n} 0 {17*tclk+0.3n+200p} {vdd} {18*tclk+1.3n} {vdd} {18*tclk+1.3n+200p} 0 {20*tclk+0.3n} 0 {20*tclk+0.3n+200p} {vdd} {21*tclk+1.3n} {vdd} {21*tclk+1.3n+200p} 0)
rsk sk_source sk_in 1k
vsb sb_source vss pwl(0 0 {3*tclk+0.3n} 0 {3*tclk+0.3n+200p} {vdd} {5*tclk+1.3n} {vdd} {5*tclk+1.3n+200p} 0 {20*tclk+0.3n} 0 {20*tclk+0.3n+200p} {vdd} {22*tclk+1.3n} {vdd} {22*tclk+1.3n+200p} 0)
rsb sb_source sb_in 1k
vsp sp_source vss pwl(0 0 {5*tclk+0.3n} 0 {5*tclk+0.3n+200p} {vdd} {7*tclk+1.3n} {vdd} {7*tclk+1.3n+200p} 0 {21*tclk+0.3n} 0 {21*tclk+0.3n+200p} {vdd} {28*tclk+1.3n} {vdd} {28*tclk+1.3n+200p} 0)
rsp sp_source sp_in 1k
vsi si_source vss pwl(0 0 {tclk+0.3n} 0 {tclk+0.3n+200p} {vdd} {7*tclk+1.3n} {vdd} {7*tclk+1.3n+200p} 0 {8*tclk+0.3n} 0 {8*tclk+0.3n+200p} {vdd} {9*tclk+1.3n} {vdd} {9*tclk+1.3n+200p} 0 {11*tclk+0.3n} 0 {11*tclk+0.3n+200p} {vdd} {12*tclk+1.3n} {vdd} {12*tclk+1.3n+200p} 0 {13*tclk+0.3n} 0 {13*tclk+0.3n+200p} {vdd} {14*tclk+1.3n} {vdd} {14*tclk+1.3n+200p} 0 {15*tclk+0.3n} 0 {15*tclk+0.3n+200p} {vdd} {16*tclk+1.3n} {vdd} {16*tclk+1.3n+200p} 0 {19*tclk+0.3n} 0 {19*tclk+0.3n+200p} {vdd} {21*tclk+1.3n} {vdd} {21*tclk+1.3n+200p} 0 {24*tclk+0.3n} 0 {24*tclk+0.3n+200p} {vdd} {25*tclk+1.3n} {vdd} {25*tclk+1.3n+200p} 0 {26*tclk+0.3n} 0 {26*tclk+0.3n+200p} {vdd} {27*tclk+1.3n} {vdd} {27*tclk+1.3n+200p} 0)
rsi si_source si_in 1k
xdrivesi si_in si si_b vdd vss driver
vsd sd_source vss pwl(0 {vdd} {tclk+1.3n} {vdd} {tclk+1.3n+200p} 0 {7*tclk+0.3n} 0 {7*tclk+0.3n+200p} {vdd} {8*tclk+1.3n} {vdd} {8*tclk+1.3n+200p} 0 {9*tclk+0.3n} 0 {9*tclk+0.3n+200p} {vdd} {11*tclk+1.3n} {vdd} {11*tclk+1.3n+200p} 0 {12*tclk+0.3n} 0 {12*tclk+0.3n+200p} {vdd} {13*tclk+1.3n} {vdd} {13*tclk+1.3n+200p} 0 {14*tclk+0.3n} 0 {14*tclk+0.3n+200p} {vdd} {15*tclk+1.3n} {vdd} {15*tclk+1.3n+200p} 0 {16*tclk+0.3n} 0 {16*tclk+0.3n+200p} {vdd} {19*tclk+1.3n} {vdd} {19*tclk+1.3n+200p} 0 {21*tclk+0.3n} 0 {21*tclk+0.3n+200p} {vdd} {24*tclk+1.3n} {vdd} {24*tclk+1.3n+200p} 0 {25*tclk+0.3n} 0 {25*tclk+0.3n+200p} {vdd} {26*tclk+1.3n} {vdd} {26*tclk+1.3n+200p} 0 {27*tclk+0.3n} 0 {27*tclk+0.3n+200p} {vdd})
rsd sd_source sd_in 1k
xdrivesd sd_in sd sd_b vdd vss driver
vsl sl_source vss pwl(0 {vdd} {tclk+1.3n} {vdd} {tclk+1.3n+200p} 0 {7*tclk+0.3n} 0 {7*tclk+0.3n+200p} {vdd} {8*tclk+1.3n} {vdd} {8*tclk+1.3n+200p} 0 {9*tclk+0.3n} 0 {9*tclk+0.3n+200p} {vdd} {11*tclk+1.3n} {vdd} {11*tclk+1.3n+200p} 0 {17*tclk+0.3n} 0 {17*tclk+0.3n+200p} {vdd} {18*tclk+1.3n} {vdd} {18*tclk+1.3n+200p} 0 {22*tclk+0.3n} 0 {22*tclk+0.3n+200p} {vdd} {24*tclk+1.3n} {vdd} {24*tclk+1.3n+200p} 0 {25*tclk+0.3n} 0 {25*tclk+0.3n+200p} {vdd} {26*tclk+1.3n} {vdd} {26*tclk+1.3n+200p} 0 {27*tclk+0.3n} 0 {27*tclk+0.3n+200p} {vdd})
rsl sl_source sl_in 1k
xdrivesl sl_in sl sl_b vdd vss driver
vsm sm_source vss pwl(0 0 {12*tclk+0.3n} 0 {12*tclk+0.3n+200p} {vdd} {13*tclk+1.3n} {vdd} {13*tclk+1.3n+200p} 0 {14*tclk+0.3n} 0 {14*tclk+0.3n+200p} {vdd} {15*tclk+1.3n} {vdd} {15*tclk+1.3n+200p} 0 {16*tclk+0.3n} 0 {16*tclk+0.3n+200p} {vdd} {17*tclk+1.3n} {vdd} {17*tclk+1.3n+200p} 0 {18*tclk+0.3n} 0 {18*tclk+0.3n+200p} {vdd} {19*tclk+1.3n} {vdd} {19*tclk+1.3n+200p} 0)
rsm sm_source sm_in 1k
xdrivesm sm_in sm sm_b vdd vss driver

* CORE DRIVERS
xdrivers gaf_in gas_in gbf_in gbs_in gpf_in gps_in sa_in sk_in sb_in sp_in
+ gaf gaf_b gas gas_b gbf gbf_b gbs gbs_b gpf gpf_b gpf_p gpf_pd gps gps_b gps_p gps_pd
+ sa sa_b sk sk_b sb sb_b sp sp_b vdd vss tonsi_cell_drivers

* INPUT
* the step source has no 1 pF across it, so the step reaches s with its own 200 ps edge
iin vss in pwl(0 0 {2.2*tclk} {0} {2.2*tclk+200p} {stepsize} {2.7*tclk} {stepsize} {2.7*tclk+1n} {0} {4.2*tclk} {0} {4.2*tclk+200p} {stepsize} {4.7*tclk} {stepsize} {4.7*tclk+1n} {0} {6.2*tclk} {0} {6.2*tclk+200p} {-stepsize} {6.7*tclk} {-stepsize} {6.7*tclk+1n} {0} {7.5*tclk} {0} {7.5*tclk+1n} {fullscale} {9.5*tclk} {fullscale} {9.5*tclk+1n} {0} {14.5*tclk} {0} {14.5*tclk+1n} {fullscale} {21.5*tclk} {fullscale} {21.5*tclk+1n} {0})
rin in vss 10meg
xsteerin in s si si_b vdd vss transmission
xdumpin in dump sd sd_b vdd vss transmission
xdumpdiode dump dump vss vss sky130_fd_pr__nfet_01v8_lvt w=36 l=4 nf=4 ad=10.44 as=10.44 pd=74.32 ps=74.32
idumpbias vdd dump {35u*scale}
rdumpbias dump vss 10meg
cdumpbias dump vss 1p

* LOAD
* a copy of a sampling NMOS cell's memory and bias holds s while a held current is read
xsteerload s load_meter sl sl_b vdd vss transmission
vload load_meter load 0
xloaddiode load load vss vss sky130_fd_pr__nfet_01v8_lvt w=36 l=4 nf=4 ad=10.44 as=10.44 pd=74.32 ps=74.32
iloadbias vdd load {35u*scale}
rloadbias load vss 10meg
cloadbias load vss 1p

* SOURCE LOAD
* a copy of cell P's memory and bias holds s while an NMOS cell's held current is read
xsteersource s source_meter sm sm_b vdd vss transmission
vsource source_meter source 0
xsourcediode source source vdd vdd sky130_fd_pr__pfet_01v8_lvt w=72 l=2 nf=8 ad=20.88 as=20.88 pd=148.64 ps=148.64
isourcebias source vss {40u*scale}
rsourcebias source vss 10meg
csourcebias source vss 1p

* DUT
cs s vss 0.2p   ; wire and device estimate
xcore inputa inputb inputp ipc1 ipc2 ipc4 inc1 inc2 inc4 gaf gaf_b gas gas_b gbf gbf_b gbs gbs_b
+ gpf gpf_b gpf_p gpf_pd gps gps_b gps_p gps_pd vdd vss tonsi_core
xsteering s inputa inputb inputp ipc1 ipc2 ipc3 ipc4 inc1 inc2 inc3 inc4 sa sa_b sk sk_b sb sb_b sp sp_b vdd vss tonsi_steering

* reltol 1e-5, because the default leaves tens of nanoamperes of numerical error in the held currents
.options reltol=1e-5 klu
.tran {tclk/1000} {29*tclk} 0 {tclk/200}
.save v(xcore.gatea) v(xcore.gateb) v(xcore.gatep) i(vload) i(vsource)

* MEASURES
.meas tran a_start find v(xcore.gatea) at={2.2*tclk}
.meas tran a_peak max v(xcore.gatea) from={2.2*tclk} to={2.44*tclk}
.meas tran a_end find v(xcore.gatea) at={2.44*tclk}
.meas tran a_overshoot_pct param='100*max(0, (a_peak-a_end)/(a_end-a_start))'
.meas tran b_start find v(xcore.gateb) at={4.2*tclk}
.meas tran b_peak max v(xcore.gateb) from={4.2*tclk} to={4.44*tclk}
.meas tran b_end find v(xcore.gateb) at={4.44*tclk}
.meas tran b_overshoot_pct param='100*max(0, (b_peak-b_end)/(b_end-b_start))'
.meas tran ncell_overshoot_pct param='max(a_overshoot_pct, b_overshoot_pct)'
.meas tran p_start find v(xcore.gatep) at={6.2*tclk}
.meas tran p_peak min v(xcore.gatep) from={6.2*tclk} to={6.44*tclk}
.meas tran p_end find v(xcore.gatep) at={6.44*tclk}
.meas tran pcell_overshoot_pct param='100*max(0, (p_end-p_peak)/(p_start-p_end))'
.meas tran a_after_fullscale avg i(vsource) from={12.5*tclk} to={12.95*tclk}
.meas tran a_after_zero avg i(vsource) from={14.5*tclk} to={14.95*tclk}
.meas tran settle_error_a_na param='(a_after_zero-a_after_fullscale)*1e9'
.meas tran a_before_park avg i(vsource) from={16.5*tclk} to={16.95*tclk}
.meas tran a_after_park avg i(vsource) from={18.5*tclk} to={18.95*tclk}
.meas tran park_shift_na param='(a_before_park-a_after_park)*1e9'
.meas tran p_after_fullscale avg i(vload) from={25.5*tclk} to={25.95*tclk}
.meas tran p_after_zero avg i(vload) from={27.5*tclk} to={27.95*tclk}
.meas tran settle_error_p_na param='(p_after_fullscale-p_after_zero)*1e9'

.control
set num_threads=1
.endc

.end
