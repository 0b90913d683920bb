# Start-up bench test inputs

run.log is the log of the start-up bench on the extracted core at fast_rhigh, 105 C (`signoff sim signoff/okepor_crossings.toml startup --corner fast_rhigh`), with the operating point and the node list cut out. failed_measure.log is the same run with the vlow measure pointed at a net that does not exist, as ngspice logged it. garbled.log is run.log with one number mangled and the file cut off in the middle of the dlow line.

okepor_extracted.spice and okepor_schematic.spice are made up, a few devices each, in the form of an extracted netlist and of a schematic. They are from no simulation and simulate nothing useful.
