* okepor, extracted by Magic
.subckt okepor vdd vss reset_n por bod_n
X0 vp g2 m2 vdd sg13_lv_pmos ad=0.476p pd=3.48u as=0.476p ps=3.48u w=1.4u l=7.5u pre_layout=0
X1 rst out vss vss sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=2u pre_layout=0
X2 bod bout vss vss sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=2u pre_layout=0
X3 vn vb vss rppd l=100u w=0.5u b=0
X4 reset_n rst vdd vdd sg13_lv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
+ m=1
C0 rst vp 7.12675e-15
C1 vp rst 2f
C2 rst vn 0.3fF
C3 vb bod 1.5e-1x5
C4 bod vp 0.0006p
C5 vn bod 250a
C6 rst vss 5f
C7 vp vp 3f
C8 vb vn 4f
.ends okepor
