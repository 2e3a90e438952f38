* The analog top's blocks, connected as tonsi_analog connects them, with a 0 V meter on each
* link to s that the benches read. The including deck drives the enables, mode, pd and both pins.

* BLOCKS
xbias iref mode pd vrefn vrefc vrefm ipc1 ipc2 ipc3 ipc4 inc1 inc2 inc3 inc4 ipk1 ipk2 ink1 ink2 ipm1 inm1 vdd vss tonsi_bias
xmirrors iin mirrors_s mode vrefn vrefm ipm1 inm1 si si_b sid sid_b sr sr_b srd srd_b vdd vss tonsi_mirrors
xcore inputa inputb cell_p ipc1 ipc2 ipc4 inc1 inc2 inc4 gaf gaf_b gas gas_b gbf gbf_b gbs gbs_b
+ gpf gpf_b gpf_p gpf_pd gps gps_b gps_p gps_pd vdd vss tonsi_core
xsteering s inputa inputb inputp ipc1 ipc2 ipc3 ipc4 inc1 inc2 inc3 inc4 sa sa_b sk sk_b sb sb_b sp sp_b vdd vss tonsi_steering
xcomparator comparator_s cmp ipk1 ipk2 ink1 ink2 sc sc_b st st_b gpf gpf_b gps gps_b vdd vss tonsi_comparator
xdrivers gaf_en gas_en gbf_en gbs_en gpf_en gps_en sa_en sk_en sb_en sp_en si_en sr_en sc_en st_en
+ gaf gaf_b gas gas_b gbf gbf_b gbs gbs_b gpf gpf_b gpf_p gpf_pd gps gps_b gps_p gps_pd
+ sa sa_b sk sk_b sb sb_b sp sp_b si si_b sid sid_b sr sr_b srd srd_b sc sc_b st st_b vdd vss tonsi_drivers

* METERS
* i(vmirrors) is the input and the reference into s, i(vcomparator) s into the comparator,
* and i(vcellp) what cell P gives out towards s
vmirrors mirrors_s s 0
vcomparator s comparator_s 0
vcellp cell_p inputp 0

* WIRE ESTIMATES
* the analog top's own
cws s vss 30f
cwbias1 vrefn vss 20f
cwbias2 vrefc vss 20f
cwbias3 vrefm vss 20f
