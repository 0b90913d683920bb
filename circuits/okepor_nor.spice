.subckt okepor_nor vdd vss a b out
xmpa pm a vdd vdd sg13_lv_pmos w=2u l=0.13u ; two in series, each twice the buffer's pmos, charge 1 pF as fast as the buffer
xmpb out b pm vdd sg13_lv_pmos w=2u l=0.13u ; series with xmpa
xmna out a vss vss sg13_lv_nmos w=0.5u l=0.13u ; as the buffer's nmos, holds the line low alone
xmnb out b vss vss sg13_lv_nmos w=0.5u l=0.13u ; as the buffer's nmos, holds the line low alone
.ends okepor_nor
