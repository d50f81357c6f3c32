* model test case: mismatch parameters
.param sg13g2_lv_nmos_delvto_mm  = 0.005
.param sg13g2_lv_nmos_factuo_mm  = 0.01
.param sg13g2_lv_pmos_delvto_mm  = 0.003
.param sg13g2_lv_pmos_factuo_mm  = 0.002
