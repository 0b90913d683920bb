.subckt okepor_schmitt vdd vss in out
xmp1 pm in vdd vdd sg13_lv_pmos w=0.5u l=6u ; long to keep the crowbar near 1 uA at the falling threshold
xmp2 out in pm vdd sg13_lv_pmos w=0.5u l=1u ; output pull-up, drives only gates
xmp3 vss out pm vdd sg13_lv_pmos w=0.5u l=6u ; same as xmp1 for a falling threshold near 0.35 vdd
xmn2 out in nm vss sg13_lv_nmos w=0.5u l=2u ; output pull-down, drives only gates
xmn1 nm in vss vss sg13_lv_nmos w=0.3u l=10u ; narrow at the longest length because a long nmos has a low threshold, sets the crowbar at the rising threshold
xmn3 vdd out nm vss sg13_lv_nmos w=0.3u l=10u ; same as xmn1 for a rising threshold near 0.55 vdd
.ends okepor_schmitt
