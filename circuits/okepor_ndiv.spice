.subckt okepor_ndiv vdd vss hyst vn
xm1a vn g1 m1 vss sg13_lv_nmos w=2u l=8.75u ; top of M1, 2 um wide devices hold down the narrow-width part of the corner threshold shift
xm1b m1 g1 m1_2 vss sg13_lv_nmos w=2u l=8.75u ; M1, 2/70 um in all keeps about 0.3 uA at the trip
xm1c m1_2 g1 m1_3 vss sg13_lv_nmos w=2u l=8.75u ; M1, 140 um2 in all for matching
xm1d m1_3 g1 m1_4 vss sg13_lv_nmos w=2u l=8.75u ; M1, each device inside the model's 10 um
xm1e m1_4 g1 m1_5 vss sg13_lv_nmos w=2u l=8.75u ; M1, each device inside the model's 10 um
xm1f m1_5 g1 m1_6 vss sg13_lv_nmos w=2u l=8.75u ; M1, each device inside the model's 10 um
xm1g m1_6 g1 m1_7 vss sg13_lv_nmos w=2u l=8.75u ; M1, each device inside the model's 10 um
xm1h m1_7 g1 vss vss sg13_lv_nmos w=2u l=8.75u ; bottom of M1
xmh rh hyst vdd vdd sg13_lv_pmos w=2u l=0.5u ; on-resistance about 1 % of RH at ss, -40 C

xrd_1 vss vss vss rhigh w=0.5u l=40u ; dummy at the vdd end
xrh_1 vdd rh_1 vss rhigh w=0.5u l=40u ; RH unit, 2 of 49 give about 30 mV of hysteresis (size.py 2.0 units)
xrh_2 rh_1 rh vss rhigh w=0.5u l=40u ; RH unit
xr1_1 rh r1_1 vss rhigh w=0.5u l=40u ; R1 unit, 20 um2 keeps the kit's mismatch bias under 1 %
xr1_2 r1_1 r1_2 vss rhigh w=0.5u l=40u ; R1 unit
xr1_3 r1_2 r1_3 vss rhigh w=0.5u l=40u ; R1 unit
xr1_4 r1_3 r1_4 vss rhigh w=0.5u l=40u ; R1 unit
xr1_5 r1_4 r1_5 vss rhigh w=0.5u l=40u ; R1 unit
xr1_6 r1_5 r1_6 vss rhigh w=0.5u l=40u ; R1 unit
xr1_7 r1_6 r1_7 vss rhigh w=0.5u l=40u ; R1 unit
xr1_8 r1_7 r1_8 vss rhigh w=0.5u l=40u ; R1 unit
xr1_9 r1_8 r1_9 vss rhigh w=0.5u l=40u ; R1 unit
xr1_10 r1_9 r1_10 vss rhigh w=0.5u l=40u ; R1 unit
xr1_11 r1_10 r1_11 vss rhigh w=0.5u l=40u ; R1 unit
xr1_12 r1_11 r1_12 vss rhigh w=0.5u l=40u ; R1 unit
xr1_13 r1_12 r1_13 vss rhigh w=0.5u l=40u ; R1 unit
xr1_14 r1_13 r1_14 vss rhigh w=0.5u l=40u ; R1 unit
xr1_15 r1_14 r1_15 vss rhigh w=0.5u l=40u ; R1 unit
xr1_16 r1_15 r1_16 vss rhigh w=0.5u l=40u ; R1 unit
xr1_17 r1_16 r1_17 vss rhigh w=0.5u l=40u ; R1 unit
xr1_18 r1_17 r1_18 vss rhigh w=0.5u l=40u ; R1 unit
xr1_19 r1_18 r1_19 vss rhigh w=0.5u l=40u ; R1 unit
xr1_20 r1_19 r1_20 vss rhigh w=0.5u l=40u ; R1 unit
xr1_21 r1_20 r1_21 vss rhigh w=0.5u l=40u ; R1 unit
xr1_22 r1_21 r1_22 vss rhigh w=0.5u l=40u ; R1 unit
xr1_23 r1_22 g1 vss rhigh w=0.5u l=40u ; R1 unit
xr2_1 g1 r2_1 vss rhigh w=0.5u l=40u ; R2 unit, 24 of 49 set kN to 0.490 (size.py 0.500, tuned on the trip)
xr2_2 r2_1 r2_2 vss rhigh w=0.5u l=40u ; R2 unit
xr2_3 r2_2 r2_3 vss rhigh w=0.5u l=40u ; R2 unit
xr2_4 r2_3 r2_4 vss rhigh w=0.5u l=40u ; R2 unit
xr2_5 r2_4 r2_5 vss rhigh w=0.5u l=40u ; R2 unit
xr2_6 r2_5 r2_6 vss rhigh w=0.5u l=40u ; R2 unit
xr2_7 r2_6 r2_7 vss rhigh w=0.5u l=40u ; R2 unit
xr2_8 r2_7 r2_8 vss rhigh w=0.5u l=40u ; R2 unit
xr2_9 r2_8 r2_9 vss rhigh w=0.5u l=40u ; R2 unit
xr2_10 r2_9 r2_10 vss rhigh w=0.5u l=40u ; R2 unit
xr2_11 r2_10 r2_11 vss rhigh w=0.5u l=40u ; R2 unit
xr2_12 r2_11 r2_12 vss rhigh w=0.5u l=40u ; R2 unit
xr2_13 r2_12 r2_13 vss rhigh w=0.5u l=40u ; R2 unit
xr2_14 r2_13 r2_14 vss rhigh w=0.5u l=40u ; R2 unit
xr2_15 r2_14 r2_15 vss rhigh w=0.5u l=40u ; R2 unit
xr2_16 r2_15 r2_16 vss rhigh w=0.5u l=40u ; R2 unit
xr2_17 r2_16 r2_17 vss rhigh w=0.5u l=40u ; R2 unit
xr2_18 r2_17 r2_18 vss rhigh w=0.5u l=40u ; R2 unit
xr2_19 r2_18 r2_19 vss rhigh w=0.5u l=40u ; R2 unit
xr2_20 r2_19 r2_20 vss rhigh w=0.5u l=40u ; R2 unit
xr2_21 r2_20 r2_21 vss rhigh w=0.5u l=40u ; R2 unit
xr2_22 r2_21 r2_22 vss rhigh w=0.5u l=40u ; R2 unit
xr2_23 r2_22 r2_23 vss rhigh w=0.5u l=40u ; R2 unit
xr2_24 r2_23 vss vss rhigh w=0.5u l=40u ; R2 unit
xrd_2 vss vss vss rhigh w=0.5u l=40u ; dummy at the vss end

xrd_3 vss vss vss rppd w=0.5u l=100u ; dummy at the vdd end of the R3 row
xr3_1 vdd r3_1 vss rppd w=0.5u l=100u ; R3 unit, 44 put the tap near 0.29 V at the trip (size.py 38.1, tuned on the trip)
xr3_2 r3_1 r3_2 vss rppd w=0.5u l=100u ; R3 unit
xr3_3 r3_2 r3_3 vss rppd w=0.5u l=100u ; R3 unit
xr3_4 r3_3 r3_4 vss rppd w=0.5u l=100u ; R3 unit
xr3_5 r3_4 r3_5 vss rppd w=0.5u l=100u ; R3 unit
xr3_6 r3_5 r3_6 vss rppd w=0.5u l=100u ; R3 unit
xr3_7 r3_6 r3_7 vss rppd w=0.5u l=100u ; R3 unit
xr3_8 r3_7 r3_8 vss rppd w=0.5u l=100u ; R3 unit
xr3_9 r3_8 r3_9 vss rppd w=0.5u l=100u ; R3 unit
xr3_10 r3_9 r3_10 vss rppd w=0.5u l=100u ; R3 unit
xr3_11 r3_10 r3_11 vss rppd w=0.5u l=100u ; R3 unit
xr3_12 r3_11 r3_12 vss rppd w=0.5u l=100u ; R3 unit
xr3_13 r3_12 r3_13 vss rppd w=0.5u l=100u ; R3 unit
xr3_14 r3_13 r3_14 vss rppd w=0.5u l=100u ; R3 unit
xr3_15 r3_14 r3_15 vss rppd w=0.5u l=100u ; R3 unit
xr3_16 r3_15 r3_16 vss rppd w=0.5u l=100u ; R3 unit
xr3_17 r3_16 r3_17 vss rppd w=0.5u l=100u ; R3 unit
xr3_18 r3_17 r3_18 vss rppd w=0.5u l=100u ; R3 unit
xr3_19 r3_18 r3_19 vss rppd w=0.5u l=100u ; R3 unit
xr3_20 r3_19 r3_20 vss rppd w=0.5u l=100u ; R3 unit
xr3_21 r3_20 r3_21 vss rppd w=0.5u l=100u ; R3 unit
xr3_22 r3_21 r3_22 vss rppd w=0.5u l=100u ; R3 unit
xr3_23 r3_22 r3_23 vss rppd w=0.5u l=100u ; R3 unit
xr3_24 r3_23 r3_24 vss rppd w=0.5u l=100u ; R3 unit
xr3_25 r3_24 r3_25 vss rppd w=0.5u l=100u ; R3 unit
xr3_26 r3_25 r3_26 vss rppd w=0.5u l=100u ; R3 unit
xr3_27 r3_26 r3_27 vss rppd w=0.5u l=100u ; R3 unit
xr3_28 r3_27 r3_28 vss rppd w=0.5u l=100u ; R3 unit
xr3_29 r3_28 r3_29 vss rppd w=0.5u l=100u ; R3 unit
xr3_30 r3_29 r3_30 vss rppd w=0.5u l=100u ; R3 unit
xr3_31 r3_30 r3_31 vss rppd w=0.5u l=100u ; R3 unit
xr3_32 r3_31 r3_32 vss rppd w=0.5u l=100u ; R3 unit
xr3_33 r3_32 r3_33 vss rppd w=0.5u l=100u ; R3 unit
xr3_34 r3_33 r3_34 vss rppd w=0.5u l=100u ; R3 unit
xr3_35 r3_34 r3_35 vss rppd w=0.5u l=100u ; R3 unit
xr3_36 r3_35 r3_36 vss rppd w=0.5u l=100u ; R3 unit
xr3_37 r3_36 r3_37 vss rppd w=0.5u l=100u ; R3 unit
xr3_38 r3_37 r3_38 vss rppd w=0.5u l=100u ; R3 unit
xr3_39 r3_38 r3_39 vss rppd w=0.5u l=100u ; R3 unit
xr3_40 r3_39 r3_40 vss rppd w=0.5u l=100u ; R3 unit
xr3_41 r3_40 r3_41 vss rppd w=0.5u l=100u ; R3 unit
xr3_42 r3_41 r3_42 vss rppd w=0.5u l=100u ; R3 unit
xr3_43 r3_42 r3_43 vss rppd w=0.5u l=100u ; R3 unit
xr3_44 r3_43 vn vss rppd w=0.5u l=100u ; R3 unit
xrd_4 vss vss vss rppd w=0.5u l=100u ; dummy at the vn end of the R3 row
.ends okepor_ndiv
