* ------------------------------------------------------------------------------
* pc_pad_strip.spice       PC pads and ring cells between sg13g2_io pads
* ------------------------------------------------------------------------------

.subckt pc_pad_strip pc_a pc_b pc_c iovdd vdd ground

* The kit's pads tie the substrate to iovss and to vss, so the two grounds
* are one net of the extracted strip. Each PC rail segment ends at a kit
* pad or at pc_railbreak.
XIN    ground vdd ground iovdd in_core in_pad sg13g2_IOPadIn
XF1A   pc_a iovdd ground vdd ground pc_filler_1
XPCA   pc_a iovdd ground vdd ground pc_pad
XF5    pc_a iovdd ground vdd ground pc_filler_5
XVDD   ground vdd ground iovdd sg13g2_IOPadVdd
XF10   pc_b iovdd ground vdd ground pc_filler_10
XPCB   pc_b iovdd ground vdd ground pc_pad
XBREAK iovdd ground vdd ground pc_railbreak
XPCC   pc_c iovdd ground vdd ground pc_pad
XF1C   pc_c iovdd ground vdd ground pc_filler_1
XOUT   ground vdd ground iovdd out_core out_pad sg13g2_IOPadOut4mA

.ends pc_pad_strip
