* a kit library in the form of the IHP mismatch cards, written for the tests
.subckt sg13_lv_nmos d g s b
+ w=0.35u l=0.34u ng=1 m=1 mm_ok=1
.include sigma_parm.lib
.if (ng == 1)
    Nsg13_lv_nmos d g s b lv_nmos_model
      + w='agauss(w, lv_nmos_dw, (mm_ok != 1 ? 0 : 1))'
      + delvto='agauss(0, lv_nmos_vt/sqrt(m*l*w*1e12), (mm_ok != 1 ? 0 : 1))'
.else
    Nsg13_lv_nmos d g s b lv_nmos_model nf='ng'
.endif
.ends

.subckt rhigh 1 2 bn
.param w=0.5e-6 l=1e-6 mm_ok=1
R1 1 2 r=1k nsmm='gauss(1, 1, (mm_ok != 1 ? 0 : 1))' ; deviations in sigmas
.ends rhigh

.subckt cparasitic a b
.param c=0
C1 a b c=c
.ends cparasitic

.subckt sg13_lv_pmos d g s b
+ w=0.35u l=0.28u ng=1 m=1 mm_ok=1
Nsg13_lv_pmos d g s b lv_pmos_model w='agauss(w, lv_pmos_dw, 1)'
.ends

.subckt cap_cmim PLUS MINUS
.param l=7u w=7u mm_ok=1
.param area_mm='agauss(1, 0.01, (mm_ok != 1 ? 0 : 1))'
C1 PLUS MINUS c='area_mm*l*w*1.5e-3'
.ends cap_cmim
