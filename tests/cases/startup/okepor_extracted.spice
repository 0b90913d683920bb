* okepor, extracted
.subckt okepor vdd vss reset_n por bod_n
X0 vn xndiv_g1 xndiv_m1_2 vss sg13_lv_nmos w=2u l=8.75u
X1 vp xpdiv_g2 xpdiv_m2_2 vdd sg13_lv_pmos w=1.4u l=7.5u
X2 xcomp_left vp xcomp_tail xcomp_tail sg13_lv_pmos w=10u l=2u
X3 xcomp_right vn xcomp_tail xcomp_tail sg13_lv_pmos w=10u l=2u
X4 out xcomp_left vss vss sg13_lv_nmos w=1u l=8u
X5 rst out vss vss sg13_lv_nmos w=0.3u l=10u
X6 reset_n rst vss vss sg13_lv_nmos w=1u l=1u
X7 por reset_n vss vss sg13_lv_nmos w=0.5u l=0.13u
X8 bod_n rst vss vss sg13_lv_nmos w=0.5u l=0.13u
Cw0 xcomp_left xcomp_right 8.35e-15
Cw1 out xcomp_left 4.1e-15
Cw2 xcomp_tail vss 26.8e-15
.ends okepor
