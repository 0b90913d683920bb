.subckt okepor_pdiv vdd vss vp
xm2a vp g2 m2 vdd sg13_lv_pmos w=1.4u l=7.5u ; lower end of M2, 1.4 um wide devices hold down the narrow-width part of the corner threshold shift
xm2b m2 g2 m2_2 vdd sg13_lv_pmos w=1.4u l=7.5u ; M2, 1.4/30 um in all keeps about 0.26 uA at the trip, 42 um2 for matching
xm2c m2_2 g2 m2_3 vdd sg13_lv_pmos w=1.4u l=7.5u ; M2, each device inside the model's 10 um
xm2d m2_3 g2 vdd vdd sg13_lv_pmos w=1.4u l=7.5u ; upper end of M2

xrd_1 vss vss vss rhigh w=0.5u l=40u ; dummy at the vdd end
xr4_1 vdd r4_1 vss rhigh w=0.5u l=40u ; R4 unit, 37 of 48 set kP to 0.771 (size.py 0.751, tuned on the trip)
xr4_2 r4_1 r4_2 vss rhigh w=0.5u l=40u ; R4 unit
xr4_3 r4_2 r4_3 vss rhigh w=0.5u l=40u ; R4 unit
xr4_4 r4_3 r4_4 vss rhigh w=0.5u l=40u ; R4 unit
xr4_5 r4_4 r4_5 vss rhigh w=0.5u l=40u ; R4 unit
xr4_6 r4_5 r4_6 vss rhigh w=0.5u l=40u ; R4 unit
xr4_7 r4_6 r4_7 vss rhigh w=0.5u l=40u ; R4 unit
xr4_8 r4_7 r4_8 vss rhigh w=0.5u l=40u ; R4 unit
xr4_9 r4_8 r4_9 vss rhigh w=0.5u l=40u ; R4 unit
xr4_10 r4_9 r4_10 vss rhigh w=0.5u l=40u ; R4 unit
xr4_11 r4_10 r4_11 vss rhigh w=0.5u l=40u ; R4 unit
xr4_12 r4_11 r4_12 vss rhigh w=0.5u l=40u ; R4 unit
xr4_13 r4_12 r4_13 vss rhigh w=0.5u l=40u ; R4 unit
xr4_14 r4_13 r4_14 vss rhigh w=0.5u l=40u ; R4 unit
xr4_15 r4_14 r4_15 vss rhigh w=0.5u l=40u ; R4 unit
xr4_16 r4_15 r4_16 vss rhigh w=0.5u l=40u ; R4 unit
xr4_17 r4_16 r4_17 vss rhigh w=0.5u l=40u ; R4 unit
xr4_18 r4_17 r4_18 vss rhigh w=0.5u l=40u ; R4 unit
xr4_19 r4_18 r4_19 vss rhigh w=0.5u l=40u ; R4 unit
xr4_20 r4_19 r4_20 vss rhigh w=0.5u l=40u ; R4 unit
xr4_21 r4_20 r4_21 vss rhigh w=0.5u l=40u ; R4 unit
xr4_22 r4_21 r4_22 vss rhigh w=0.5u l=40u ; R4 unit
xr4_23 r4_22 r4_23 vss rhigh w=0.5u l=40u ; R4 unit
xr4_24 r4_23 r4_24 vss rhigh w=0.5u l=40u ; R4 unit
xr4_25 r4_24 r4_25 vss rhigh w=0.5u l=40u ; R4 unit
xr4_26 r4_25 r4_26 vss rhigh w=0.5u l=40u ; R4 unit
xr4_27 r4_26 r4_27 vss rhigh w=0.5u l=40u ; R4 unit
xr4_28 r4_27 r4_28 vss rhigh w=0.5u l=40u ; R4 unit
xr4_29 r4_28 r4_29 vss rhigh w=0.5u l=40u ; R4 unit
xr4_30 r4_29 r4_30 vss rhigh w=0.5u l=40u ; R4 unit
xr4_31 r4_30 r4_31 vss rhigh w=0.5u l=40u ; R4 unit
xr4_32 r4_31 r4_32 vss rhigh w=0.5u l=40u ; R4 unit
xr4_33 r4_32 r4_33 vss rhigh w=0.5u l=40u ; R4 unit
xr4_34 r4_33 r4_34 vss rhigh w=0.5u l=40u ; R4 unit
xr4_35 r4_34 r4_35 vss rhigh w=0.5u l=40u ; R4 unit
xr4_36 r4_35 r4_36 vss rhigh w=0.5u l=40u ; R4 unit
xr4_37 r4_36 g2 vss rhigh w=0.5u l=40u ; R4 unit
xr5_1 g2 r5_1 vss rhigh w=0.5u l=40u ; R5 unit, 20 um2 keeps the kit's mismatch bias under 1 %
xr5_2 r5_1 r5_2 vss rhigh w=0.5u l=40u ; R5 unit
xr5_3 r5_2 r5_3 vss rhigh w=0.5u l=40u ; R5 unit
xr5_4 r5_3 r5_4 vss rhigh w=0.5u l=40u ; R5 unit
xr5_5 r5_4 r5_5 vss rhigh w=0.5u l=40u ; R5 unit
xr5_6 r5_5 r5_6 vss rhigh w=0.5u l=40u ; R5 unit
xr5_7 r5_6 r5_7 vss rhigh w=0.5u l=40u ; R5 unit
xr5_8 r5_7 r5_8 vss rhigh w=0.5u l=40u ; R5 unit
xr5_9 r5_8 r5_9 vss rhigh w=0.5u l=40u ; R5 unit
xr5_10 r5_9 r5_10 vss rhigh w=0.5u l=40u ; R5 unit
xr5_11 r5_10 vss vss rhigh w=0.5u l=40u ; R5 unit
xrd_2 vss vss vss rhigh w=0.5u l=40u ; dummy at the vss end

xrd_3 vss vss vss rppd w=0.5u l=100u ; dummy at the vp end of the R6 row
xr6_1 vp r6_1 vss rppd w=0.5u l=100u ; R6 unit, 22 centre the drift between the slow and fast corners (size.py 26.6)
xr6_2 r6_1 r6_2 vss rppd w=0.5u l=100u ; R6 unit
xr6_3 r6_2 r6_3 vss rppd w=0.5u l=100u ; R6 unit
xr6_4 r6_3 r6_4 vss rppd w=0.5u l=100u ; R6 unit
xr6_5 r6_4 r6_5 vss rppd w=0.5u l=100u ; R6 unit
xr6_6 r6_5 r6_6 vss rppd w=0.5u l=100u ; R6 unit
xr6_7 r6_6 r6_7 vss rppd w=0.5u l=100u ; R6 unit
xr6_8 r6_7 r6_8 vss rppd w=0.5u l=100u ; R6 unit
xr6_9 r6_8 r6_9 vss rppd w=0.5u l=100u ; R6 unit
xr6_10 r6_9 r6_10 vss rppd w=0.5u l=100u ; R6 unit
xr6_11 r6_10 r6_11 vss rppd w=0.5u l=100u ; R6 unit
xr6_12 r6_11 r6_12 vss rppd w=0.5u l=100u ; R6 unit
xr6_13 r6_12 r6_13 vss rppd w=0.5u l=100u ; R6 unit
xr6_14 r6_13 r6_14 vss rppd w=0.5u l=100u ; R6 unit
xr6_15 r6_14 r6_15 vss rppd w=0.5u l=100u ; R6 unit
xr6_16 r6_15 r6_16 vss rppd w=0.5u l=100u ; R6 unit
xr6_17 r6_16 r6_17 vss rppd w=0.5u l=100u ; R6 unit
xr6_18 r6_17 r6_18 vss rppd w=0.5u l=100u ; R6 unit
xr6_19 r6_18 r6_19 vss rppd w=0.5u l=100u ; R6 unit
xr6_20 r6_19 r6_20 vss rppd w=0.5u l=100u ; R6 unit
xr6_21 r6_20 r6_21 vss rppd w=0.5u l=100u ; R6 unit
xr6_22 r6_21 vss vss rppd w=0.5u l=100u ; R6 unit
xrd_4 vss vss vss rppd w=0.5u l=100u ; dummy at the vss end of the R6 row
.ends okepor_pdiv
