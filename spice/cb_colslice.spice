.subckt cb_colslice BL0 BLB0 BL1 BLB1 WLF PRE FAST A0 D WE WLE Q VDD VSS

* PRECHARGE
xpre0 BL0 BLB0 PRE WLE FAST VDD VSS cb_precharge
xpre1 BL1 BLB1 PRE WLE FAST VDD VSS cb_precharge

* FAR-ROW CELLS
xcell0 BL0 BLB0 WLF VDD VSS cb_bitcell
xcell1 BL1 BLB1 WLF VDD VSS cb_bitcell

* MUX, WRITE AND OUTPUT
xmux BL0 BLB0 BL1 BLB1 A0 dl dlb VDD VSS cb_colmux
xwr dl dlb D WE WLE FAST VDD VSS cb_write
xout dlb Q VDD VSS cb_dout
.ends cb_colslice
