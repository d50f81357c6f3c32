* model test case: mismatch parameters without the PMOS current factor
.param sg13g2_lv_nmos_delvto_mm  = 0.005
.param sg13g2_lv_nmos_factuo_mm  = 0.01
.param sg13g2_lv_pmos_delvto_mm  = 0.003
