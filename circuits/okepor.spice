.include okepor_ndiv.spice
.include okepor_pdiv.spice
.include okepor_comp.spice
.include okepor_schmitt.spice
.include okepor_buf.spice

.subckt okepor vdd vss reset_n

* dividers
xndiv vdd vss rst vn okepor_ndiv
xpdiv vdd vss vp okepor_pdiv

* comparator and output chain
xcomp vdd vss vp vn out okepor_comp
xschmitt vdd vss out rst okepor_schmitt
xbuf vdd vss rst reset_n okepor_buf

* estimated wire loads until the core is drawn
xwvn vn vss cparasitic c=6f ; tap across half the core to the pair
xwvp vp vss cparasitic c=6f ; tap across half the core to the pair
xwout out vss cparasitic c=2f ; short run to the schmitt trigger
xwrst rst vss cparasitic c=8f ; back across the core to the hysteresis switch
xwreset reset_n vss cparasitic c=3f ; buffer to the macro pin

.ends okepor
