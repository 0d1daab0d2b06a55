* kadro_core: the drawn core
.subckt kadro_core VDD VSS en vbp vbc vn ichg idet1 idet2 osc ref_ok trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7
xref VDD VSS en vbp vbc vn ref_ok kadro_ref
xres VSS vn trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 kadro_res
xdet1 VDD VSS en c1 idet1 trip1 kadro_det
xdet2 VDD VSS en c2 idet2 trip2 kadro_det
xsw VDD VSS ichg c1 c2 chg1_b chg2_b dis1 dis2 kadro_switch
xcap c1 c2 VSS kadro_cap
xlatch VDD VSS en trip1 trip2 osc chg1_b chg2_b dis1 dis2 kadro_latch
.ends kadro_core
