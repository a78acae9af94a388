* ------------------------------------------------------------------------------
* pc_pad_strip.spice       pc_pad in both flips between sg13g2_io pads
* ------------------------------------------------------------------------------

.subckt pc_pad_strip pc_a pc_b iovdd vdd ground

* The kit's pads tie the substrate to iovss and to vss, so the two grounds
* are one net of the extracted strip.
XIN    ground vdd ground iovdd in_core in_pad sg13g2_IOPadIn
XPC    pc_a iovdd ground vdd ground pc_pad
XVDD   ground vdd ground iovdd sg13g2_IOPadVdd
XPCM   pc_b iovdd ground vdd ground pc_pad
XOUT   ground vdd ground iovdd out_core out_pad sg13g2_IOPadOut4mA

.ends pc_pad_strip
