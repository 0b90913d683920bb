.include okepor_ndiv.spice
.include okepor_pdiv.spice
.include okepor_bdiv.spice
.include okepor_comp.spice
.include okepor_schmitt.spice
.include okepor_buf.spice
.include okepor_nor.spice

.subckt okepor vdd vss reset_n por bod_n

* dividers
xndiv vdd vss rst vn okepor_ndiv
xpdiv vdd vss vp okepor_pdiv
xbdiv vdd vss bod vb okepor_bdiv

* reset path
xcomp vdd vss vp vn out okepor_comp
xschmitt vdd vss out rst okepor_schmitt
xbuf vdd vss rst reset_n okepor_buf
xpor vdd vss reset_n por okepor_buf

* brown-out path, bod_n held low while rst is high
xbcomp vdd vss vp vb bout okepor_comp
xbschmitt vdd vss bout bod okepor_schmitt
xbodbuf vdd vss bod rst bod_n okepor_nor

.ends okepor
