* okepor, schematic
.subckt okepor_comp vdd vss inp inn out
xmp1a left inp tail tail sg13_lv_pmos w=10u l=2u
xmp2a right inn tail tail sg13_lv_pmos w=10u l=2u
xmn3a out left vss vss sg13_lv_nmos w=1u l=8u
.ends okepor_comp
.subckt okepor_schmitt vdd vss in out
xmn1 out in vss vss sg13_lv_nmos w=0.3u l=10u
.ends okepor_schmitt
.subckt okepor vdd vss reset_n por bod_n
xndiv vdd vss rst vn okepor_ndiv
xpdiv vdd vss vp okepor_pdiv
xcomp vdd vss vp vn out okepor_comp
xschmitt vdd vss out rst okepor_schmitt
xbuf vdd vss rst reset_n okepor_buf
xpor vdd vss reset_n por okepor_buf
.ends okepor
