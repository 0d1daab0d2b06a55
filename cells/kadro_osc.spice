* kadro_osc: the analog macro
.subckt kadro_osc VDDA VSSA en osc ref_ok
xcore VDDA VSSA en vbp vbc vn ichg idet1 idet2 osc ref_ok kadro_core
xmirror VDDA VSSA en vbp vbc vn ichg idet1 idet2 kadro_mirror
.ends kadro_osc
