.subckt tonsi_analog iin iref mode pd gaf_en gas_en gbf_en gbs_en gpf_en gps_en sa_en sk_en sb_en sp_en si_en sr_en sc_en st_en cmp vdd vss

* BIAS
xbias iref mode pd vrefn vrefc vrefm ipc1 ipc2 ipc3 ipc4 inc1 inc2 inc3 inc4 ipk1 ipk2 ink1 ink2 ipm1 inm1 vdd vss tonsi_bias

* SIGNAL PATH
xmirrors iin s mode vrefn vrefm ipm1 inm1 si si_b sid sid_b sr sr_b srd srd_b vdd vss tonsi_mirrors
xcore inputa inputb inputp ipc1 ipc2 ipc4 inc1 inc2 inc4 gaf gaf_b gas gas_b gbf gbf_b gbs gbs_b gpf gpf_b gpf_p gpf_pd gps gps_b gps_p gps_pd vdd vss tonsi_core
xsteering s inputa inputb inputp ipc1 ipc2 ipc3 ipc4 inc1 inc2 inc3 inc4 sa sa_b sk sk_b sb sb_b sp sp_b vdd vss tonsi_steering
xcomparator s cmp ipk1 ipk2 ink1 ink2 sc sc_b st st_b gpf gpf_b gps gps_b vdd vss tonsi_comparator

* SWITCH DRIVERS
xdrivers gaf_en gas_en gbf_en gbs_en gpf_en gps_en sa_en sk_en sb_en sp_en si_en sr_en sc_en st_en gaf gaf_b gas gas_b gbf gbf_b gbs gbs_b gpf gpf_b gpf_p gpf_pd gps gps_b gps_p gps_pd sa sa_b sk sk_b sb sb_b sp sp_b si si_b sid sid_b sr sr_b srd srd_b sc sc_b st st_b vdd vss tonsi_drivers

* WIRE ESTIMATES
* s runs between the mirrors, the core and the comparator
cws s vss 30f
cwbias1 vrefn vss 20f
cwbias2 vrefc vss 20f
cwbias3 vrefm vss 20f
.ends
