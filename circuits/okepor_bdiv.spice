.subckt okepor_bdiv vdd vss hyst vb
xm3a vb g3 m3 vss sg13_lv_nmos w=1.5u l=8.75u ; top of M3, 1.5 um wide sets its gate at the threshold under the flat bias, for zero tilt near R7 60
xm3b m3 g3 m3_2 vss sg13_lv_nmos w=1.5u l=8.75u ; M3, 1.5/70 um in all carries about 0.19 uA at the brown-out threshold
xm3c m3_2 g3 m3_3 vss sg13_lv_nmos w=1.5u l=8.75u ; M3, each device inside the model's 10 um
xm3d m3_3 g3 m3_4 vss sg13_lv_nmos w=1.5u l=8.75u ; M3, each device inside the model's 10 um
xm3e m3_4 g3 m3_5 vss sg13_lv_nmos w=1.5u l=8.75u ; M3, each device inside the model's 10 um
xm3f m3_5 g3 m3_6 vss sg13_lv_nmos w=1.5u l=8.75u ; M3, each device inside the model's 10 um
xm3g m3_6 g3 m3_7 vss sg13_lv_nmos w=1.5u l=8.75u ; M3, each device inside the model's 10 um
xm3h m3_7 g3 vss vss sg13_lv_nmos w=1.5u l=8.75u ; bottom of M3
xmb rb hyst vdd vdd sg13_lv_pmos w=2u l=0.5u ; as MH, on-resistance a few percent of RB

xrd_1 vss vss vss rhigh w=0.5u l=40u ; dummy at the vdd end
xrb_1 vdd rb_1 vss rhigh w=0.5u l=40u ; RB unit, 2 of the string's 72 units give 20 to 24 mV of hysteresis
xrb_2 rb_1 rb vss rhigh w=0.5u l=40u ; RB unit
xr8_1 rb r8_1 vss rhigh w=0.5u l=40u ; R8 unit, 20 um2 as in the other gate dividers, 0.15 uA at 1.2 V
xr8_2 r8_1 r8_2 vss rhigh w=0.5u l=40u ; R8 unit
xr8_3 r8_2 r8_3 vss rhigh w=0.5u l=40u ; R8 unit
xr8_4 r8_3 r8_4 vss rhigh w=0.5u l=40u ; R8 unit
xr8_5 r8_4 r8_5 vss rhigh w=0.5u l=40u ; R8 unit
xr8_6 r8_5 r8_6 vss rhigh w=0.5u l=40u ; R8 unit
xr8_7 r8_6 r8_7 vss rhigh w=0.5u l=40u ; R8 unit
xr8_8 r8_7 r8_8 vss rhigh w=0.5u l=40u ; R8 unit
xr8_9 r8_8 r8_9 vss rhigh w=0.5u l=40u ; R8 unit
xr8_10 r8_9 r8_10 vss rhigh w=0.5u l=40u ; R8 unit
xr8_11 r8_10 r8_11 vss rhigh w=0.5u l=40u ; R8 unit
xr8_12 r8_11 r8_12 vss rhigh w=0.5u l=40u ; R8 unit
xr8_13 r8_12 r8_13 vss rhigh w=0.5u l=40u ; R8 unit
xr8_14 r8_13 r8_14 vss rhigh w=0.5u l=40u ; R8 unit
xr8_15 r8_14 r8_15 vss rhigh w=0.5u l=40u ; R8 unit
xr8_16 r8_15 r8_16 vss rhigh w=0.5u l=40u ; R8 unit
xr8_17 r8_16 r8_17 vss rhigh w=0.5u l=40u ; R8 unit
xr8_18 r8_17 r8_18 vss rhigh w=0.5u l=40u ; R8 unit
xr8_19 r8_18 r8_19 vss rhigh w=0.5u l=40u ; R8 unit
xr8_20 r8_19 r8_20 vss rhigh w=0.5u l=40u ; R8 unit
xr8_21 r8_20 r8_21 vss rhigh w=0.5u l=40u ; R8 unit
xr8_22 r8_21 r8_22 vss rhigh w=0.5u l=40u ; R8 unit
xr8_23 r8_22 r8_23 vss rhigh w=0.5u l=40u ; R8 unit
xr8_24 r8_23 r8_24 vss rhigh w=0.5u l=40u ; R8 unit
xr8_25 r8_24 r8_25 vss rhigh w=0.5u l=40u ; R8 unit
xr8_26 r8_25 r8_26 vss rhigh w=0.5u l=40u ; R8 unit
xr8_27 r8_26 r8_27 vss rhigh w=0.5u l=40u ; R8 unit
xr8_28 r8_27 r8_28 vss rhigh w=0.5u l=40u ; R8 unit
xr8_29 r8_28 r8_29 vss rhigh w=0.5u l=40u ; R8 unit
xr8_30 r8_29 r8_30 vss rhigh w=0.5u l=40u ; R8 unit
xr8_31 r8_30 r8_31 vss rhigh w=0.5u l=40u ; R8 unit
xr8_32 r8_31 r8_32 vss rhigh w=0.5u l=40u ; R8 unit
xr8_33 r8_32 r8_33 vss rhigh w=0.5u l=40u ; R8 unit
xr8_34 r8_33 r8_34 vss rhigh w=0.5u l=40u ; R8 unit
xr8_35 r8_34 r8_35 vss rhigh w=0.5u l=40u ; R8 unit
xr8_36 r8_35 r8_36 vss rhigh w=0.5u l=40u ; R8 unit
xr8_37 r8_36 r8_37 vss rhigh w=0.5u l=40u ; R8 unit
xr8_38 r8_37 g3 vss rhigh w=0.5u l=40u ; R8 unit
xr9_1 g3 r9_1 vss rhigh w=0.5u l=40u ; R9 unit, 32 of 72 set k3 to 0.444, for a threshold near 0.98 V
xr9_2 r9_1 r9_2 vss rhigh w=0.5u l=40u ; R9 unit
xr9_3 r9_2 r9_3 vss rhigh w=0.5u l=40u ; R9 unit
xr9_4 r9_3 r9_4 vss rhigh w=0.5u l=40u ; R9 unit
xr9_5 r9_4 r9_5 vss rhigh w=0.5u l=40u ; R9 unit
xr9_6 r9_5 r9_6 vss rhigh w=0.5u l=40u ; R9 unit
xr9_7 r9_6 r9_7 vss rhigh w=0.5u l=40u ; R9 unit
xr9_8 r9_7 r9_8 vss rhigh w=0.5u l=40u ; R9 unit
xr9_9 r9_8 r9_9 vss rhigh w=0.5u l=40u ; R9 unit
xr9_10 r9_9 r9_10 vss rhigh w=0.5u l=40u ; R9 unit
xr9_11 r9_10 r9_11 vss rhigh w=0.5u l=40u ; R9 unit
xr9_12 r9_11 r9_12 vss rhigh w=0.5u l=40u ; R9 unit
xr9_13 r9_12 r9_13 vss rhigh w=0.5u l=40u ; R9 unit
xr9_14 r9_13 r9_14 vss rhigh w=0.5u l=40u ; R9 unit
xr9_15 r9_14 r9_15 vss rhigh w=0.5u l=40u ; R9 unit
xr9_16 r9_15 r9_16 vss rhigh w=0.5u l=40u ; R9 unit
xr9_17 r9_16 r9_17 vss rhigh w=0.5u l=40u ; R9 unit
xr9_18 r9_17 r9_18 vss rhigh w=0.5u l=40u ; R9 unit
xr9_19 r9_18 r9_19 vss rhigh w=0.5u l=40u ; R9 unit
xr9_20 r9_19 r9_20 vss rhigh w=0.5u l=40u ; R9 unit
xr9_21 r9_20 r9_21 vss rhigh w=0.5u l=40u ; R9 unit
xr9_22 r9_21 r9_22 vss rhigh w=0.5u l=40u ; R9 unit
xr9_23 r9_22 r9_23 vss rhigh w=0.5u l=40u ; R9 unit
xr9_24 r9_23 r9_24 vss rhigh w=0.5u l=40u ; R9 unit
xr9_25 r9_24 r9_25 vss rhigh w=0.5u l=40u ; R9 unit
xr9_26 r9_25 r9_26 vss rhigh w=0.5u l=40u ; R9 unit
xr9_27 r9_26 r9_27 vss rhigh w=0.5u l=40u ; R9 unit
xr9_28 r9_27 r9_28 vss rhigh w=0.5u l=40u ; R9 unit
xr9_29 r9_28 r9_29 vss rhigh w=0.5u l=40u ; R9 unit
xr9_30 r9_29 r9_30 vss rhigh w=0.5u l=40u ; R9 unit
xr9_31 r9_30 r9_31 vss rhigh w=0.5u l=40u ; R9 unit
xr9_32 r9_31 vss vss rhigh w=0.5u l=40u ; R9 unit
xrd_2 vss vss vss rhigh w=0.5u l=40u ; dummy at the vss end

xrd_3 vss vss vss rppd w=0.5u l=100u ; dummy at the vdd end of the R7 row
xr7_1 vdd r7_1 vss rppd w=0.5u l=100u ; R7 unit, 58 put the threshold 8 mV over zero tilt, between the slow and fast limits, at 0.47 uA
xr7_2 r7_1 r7_2 vss rppd w=0.5u l=100u ; R7 unit
xr7_3 r7_2 r7_3 vss rppd w=0.5u l=100u ; R7 unit
xr7_4 r7_3 r7_4 vss rppd w=0.5u l=100u ; R7 unit
xr7_5 r7_4 r7_5 vss rppd w=0.5u l=100u ; R7 unit
xr7_6 r7_5 r7_6 vss rppd w=0.5u l=100u ; R7 unit
xr7_7 r7_6 r7_7 vss rppd w=0.5u l=100u ; R7 unit
xr7_8 r7_7 r7_8 vss rppd w=0.5u l=100u ; R7 unit
xr7_9 r7_8 r7_9 vss rppd w=0.5u l=100u ; R7 unit
xr7_10 r7_9 r7_10 vss rppd w=0.5u l=100u ; R7 unit
xr7_11 r7_10 r7_11 vss rppd w=0.5u l=100u ; R7 unit
xr7_12 r7_11 r7_12 vss rppd w=0.5u l=100u ; R7 unit
xr7_13 r7_12 r7_13 vss rppd w=0.5u l=100u ; R7 unit
xr7_14 r7_13 r7_14 vss rppd w=0.5u l=100u ; R7 unit
xr7_15 r7_14 r7_15 vss rppd w=0.5u l=100u ; R7 unit
xr7_16 r7_15 r7_16 vss rppd w=0.5u l=100u ; R7 unit
xr7_17 r7_16 r7_17 vss rppd w=0.5u l=100u ; R7 unit
xr7_18 r7_17 r7_18 vss rppd w=0.5u l=100u ; R7 unit
xr7_19 r7_18 r7_19 vss rppd w=0.5u l=100u ; R7 unit
xr7_20 r7_19 r7_20 vss rppd w=0.5u l=100u ; R7 unit
xr7_21 r7_20 r7_21 vss rppd w=0.5u l=100u ; R7 unit
xr7_22 r7_21 r7_22 vss rppd w=0.5u l=100u ; R7 unit
xr7_23 r7_22 r7_23 vss rppd w=0.5u l=100u ; R7 unit
xr7_24 r7_23 r7_24 vss rppd w=0.5u l=100u ; R7 unit
xr7_25 r7_24 r7_25 vss rppd w=0.5u l=100u ; R7 unit
xr7_26 r7_25 r7_26 vss rppd w=0.5u l=100u ; R7 unit
xr7_27 r7_26 r7_27 vss rppd w=0.5u l=100u ; R7 unit
xr7_28 r7_27 r7_28 vss rppd w=0.5u l=100u ; R7 unit
xr7_29 r7_28 r7_29 vss rppd w=0.5u l=100u ; R7 unit
xr7_30 r7_29 r7_30 vss rppd w=0.5u l=100u ; R7 unit
xr7_31 r7_30 r7_31 vss rppd w=0.5u l=100u ; R7 unit
xr7_32 r7_31 r7_32 vss rppd w=0.5u l=100u ; R7 unit
xr7_33 r7_32 r7_33 vss rppd w=0.5u l=100u ; R7 unit
xr7_34 r7_33 r7_34 vss rppd w=0.5u l=100u ; R7 unit
xr7_35 r7_34 r7_35 vss rppd w=0.5u l=100u ; R7 unit
xr7_36 r7_35 r7_36 vss rppd w=0.5u l=100u ; R7 unit
xr7_37 r7_36 r7_37 vss rppd w=0.5u l=100u ; R7 unit
xr7_38 r7_37 r7_38 vss rppd w=0.5u l=100u ; R7 unit
xr7_39 r7_38 r7_39 vss rppd w=0.5u l=100u ; R7 unit
xr7_40 r7_39 r7_40 vss rppd w=0.5u l=100u ; R7 unit
xr7_41 r7_40 r7_41 vss rppd w=0.5u l=100u ; R7 unit
xr7_42 r7_41 r7_42 vss rppd w=0.5u l=100u ; R7 unit
xr7_43 r7_42 r7_43 vss rppd w=0.5u l=100u ; R7 unit
xr7_44 r7_43 r7_44 vss rppd w=0.5u l=100u ; R7 unit
xr7_45 r7_44 r7_45 vss rppd w=0.5u l=100u ; R7 unit
xr7_46 r7_45 r7_46 vss rppd w=0.5u l=100u ; R7 unit
xr7_47 r7_46 r7_47 vss rppd w=0.5u l=100u ; R7 unit
xr7_48 r7_47 r7_48 vss rppd w=0.5u l=100u ; R7 unit
xr7_49 r7_48 r7_49 vss rppd w=0.5u l=100u ; R7 unit
xr7_50 r7_49 r7_50 vss rppd w=0.5u l=100u ; R7 unit
xr7_51 r7_50 r7_51 vss rppd w=0.5u l=100u ; R7 unit
xr7_52 r7_51 r7_52 vss rppd w=0.5u l=100u ; R7 unit
xr7_53 r7_52 r7_53 vss rppd w=0.5u l=100u ; R7 unit
xr7_54 r7_53 r7_54 vss rppd w=0.5u l=100u ; R7 unit
xr7_55 r7_54 r7_55 vss rppd w=0.5u l=100u ; R7 unit
xr7_56 r7_55 r7_56 vss rppd w=0.5u l=100u ; R7 unit
xr7_57 r7_56 r7_57 vss rppd w=0.5u l=100u ; R7 unit
xr7_58 r7_57 vb vss rppd w=0.5u l=100u ; R7 unit
xrd_4 vss vss vss rppd w=0.5u l=100u ; dummy at the vb end of the R7 row
.ends okepor_bdiv
