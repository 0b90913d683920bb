.subckt okepor_comp vdd vss inp inn out

* tail resistor
xdummy1 vss vss vss rhigh w=0.5u l=40u ; end dummy of the string
xrt1 vdd rt1 vss rhigh w=0.5u l=40u ; 20 um2 unit, 27 in series make RT 3.5 Mohm
xrt2 rt1 rt2 vss rhigh w=0.5u l=40u ; RT unit
xrt3 rt2 rt3 vss rhigh w=0.5u l=40u ; RT unit
xrt4 rt3 rt4 vss rhigh w=0.5u l=40u ; RT unit
xrt5 rt4 rt5 vss rhigh w=0.5u l=40u ; RT unit
xrt6 rt5 rt6 vss rhigh w=0.5u l=40u ; RT unit
xrt7 rt6 rt7 vss rhigh w=0.5u l=40u ; RT unit
xrt8 rt7 rt8 vss rhigh w=0.5u l=40u ; RT unit
xrt9 rt8 rt9 vss rhigh w=0.5u l=40u ; RT unit
xrt10 rt9 rt10 vss rhigh w=0.5u l=40u ; RT unit
xrt11 rt10 rt11 vss rhigh w=0.5u l=40u ; RT unit
xrt12 rt11 rt12 vss rhigh w=0.5u l=40u ; RT unit
xrt13 rt12 rt13 vss rhigh w=0.5u l=40u ; RT unit
xrt14 rt13 rt14 vss rhigh w=0.5u l=40u ; RT unit
xrt15 rt14 rt15 vss rhigh w=0.5u l=40u ; RT unit
xrt16 rt15 rt16 vss rhigh w=0.5u l=40u ; RT unit
xrt17 rt16 rt17 vss rhigh w=0.5u l=40u ; RT unit
xrt18 rt17 rt18 vss rhigh w=0.5u l=40u ; RT unit
xrt19 rt18 rt19 vss rhigh w=0.5u l=40u ; RT unit
xrt20 rt19 rt20 vss rhigh w=0.5u l=40u ; RT unit
xrt21 rt20 rt21 vss rhigh w=0.5u l=40u ; RT unit
xrt22 rt21 rt22 vss rhigh w=0.5u l=40u ; RT unit
xrt23 rt22 rt23 vss rhigh w=0.5u l=40u ; RT unit
xrt24 rt23 rt24 vss rhigh w=0.5u l=40u ; RT unit
xrt25 rt24 rt25 vss rhigh w=0.5u l=40u ; RT unit
xrt26 rt25 rt26 vss rhigh w=0.5u l=40u ; RT unit
xrt27 rt26 tail vss rhigh w=0.5u l=40u ; RT unit
xdummy2 vss vss vss rhigh w=0.5u l=40u ; end dummy of the string

* input pair
xmpd1 tail tail tail tail sg13_lv_pmos w=10u l=2u ; end dummy of the common centroid, off
xmp1a left inp tail tail sg13_lv_pmos w=10u l=2u ; W/L 10 a side for weak inversion and 40 um2 a side for offset, bulk on tail to avoid body effect at 0.75 V
xmp1b left inp tail tail sg13_lv_pmos w=10u l=2u ; second half of the common centroid
xmp2a right inn tail tail sg13_lv_pmos w=10u l=2u ; matches xmp1a
xmp2b right inn tail tail sg13_lv_pmos w=10u l=2u ; second half of the common centroid
xmpd2 tail tail tail tail sg13_lv_pmos w=10u l=2u ; end dummy of the common centroid, off

* diode loads
xmn1a left left vss vss sg13_lv_nmos w=1u l=8u ; low W/L keeps the diode a few UT above vss when hot
xmn1b left left vss vss sg13_lv_nmos w=1u l=8u ; second unit of the diode
xmn2a right right vss vss sg13_lv_nmos w=1u l=8u ; matches xmn1a
xmn2b right right vss vss sg13_lv_nmos w=1u l=8u ; second unit of the diode

* The cross-coupled pair, half the diode size, doubles the gain of the loads so
* that 10 mV still swings out rail to rail at 0.75 V when hot. Its loop gain
* stays near 0.5, so it adds no hysteresis to the trip.
xmx1 left right vss vss sg13_lv_nmos w=1u l=8u ; one unit against the two of the diode
xmx2 right left vss vss sg13_lv_nmos w=1u l=8u ; one unit against the two of the diode

* output mirrors
xmn3a out left vss vss sg13_lv_nmos w=1u l=8u ; 1:1 with the diode, W/L 1/4 leaks under 20 nA at fast 105 C
xmn3b out left vss vss sg13_lv_nmos w=1u l=8u ; second unit of the output sink
xmn4 mirror right vss vss sg13_lv_nmos w=1u l=8u ; half the diode, so the pmos mirror branch draws half the current
xmp3 mirror mirror vdd vdd sg13_lv_pmos w=4u l=4u ; weak inversion, so out pulls within 50 mV of vdd
xmp4a out mirror vdd vdd sg13_lv_pmos w=4u l=4u ; gain of 2 restores the half taken by xmn4
xmp4b out mirror vdd vdd sg13_lv_pmos w=4u l=4u ; second unit of the gain of 2

.ends okepor_comp
