.subckt okepor_bdiv vdd vss hyst vb
xm3a vb g3 m3 vss sg13_lv_nmos w=1u l=8u ; top of M3
xm3b m3 g3 vss vss sg13_lv_nmos w=1u l=8u ; bottom of M3
xmb rb hyst vdd vdd sg13_lv_pmos w=2u l=0.5u ; MB
xrd_1 vss vss vss rhigh w=0.5u l=80u ; dummy
xrb_1 vdd rb vss rhigh w=0.5u l=40u ; RB
xr8_1 rb r8_1 vss rhigh w=0.5u l=80u ; R8 unit
xr8_2 r8_1 g3 vss rhigh w=0.5u l=80u ; R8 unit
xr9_1 g3 r9_1 vss rhigh w=0.5u l=80u ; R9 unit
xr9_2 r9_1 vss vss rhigh w=0.5u l=80u ; R9 unit
xrd_2 vss vss vss rhigh w=0.5u l=80u ; dummy
xr7_1 vdd r7_1 vss rppd w=0.5u l=100u ; R7 unit
xr7_2 r7_1 vb vss rppd w=0.5u l=100u ; R7 unit
.ends okepor_bdiv
