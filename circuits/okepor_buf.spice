.subckt okepor_buf vdd vss in out
xmp out in vdd vdd sg13_lv_pmos w=1u l=0.13u ; charges the 1 pF reset line in about 25 ns at 0.9 V
xmn out in vss vss sg13_lv_nmos w=0.5u l=0.13u ; minimum size still holds reset_n low from 0.6 V against the pmos leakage at 105 C
.ends okepor_buf
