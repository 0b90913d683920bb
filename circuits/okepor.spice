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

.ends okepor
