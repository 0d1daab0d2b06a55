* kadro_osc: the analog macro
.subckt kadro_osc VDDA VSSA en osc ref_ok trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7
xcore VDDA VSSA en vbp vbc vn ichg idet1 idet2 osc ref_ok trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 kadro_core
xmirror VDDA VSSA en vbp vbc vn ichg idet1 idet2 kadro_mirror
.ends kadro_osc
