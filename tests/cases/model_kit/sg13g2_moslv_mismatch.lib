* mismatch parameters of a test kit
.param sg13g2_lv_nmos_delvto_mm  = 0.004
.param sg13g2_lv_pmos_delvto_mm  = 0.002
