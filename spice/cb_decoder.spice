.subckt cb_decoder A1 A2 A3 A4 WLE WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD VSS

* ADDRESS COMPLEMENTS
xia1 A1 a1b VDD VSS cb_inv
xia2 A2 a2b VDD VSS cb_inv
xia3 A3 a3b VDD VSS cb_inv
xia4 A4 a4b VDD VSS cb_inv

* PREDECODER A2 A1
xnl0 a2b a1b nl0 VDD VSS cb_nand2
xnl1 a2b A1 nl1 VDD VSS cb_nand2
xnl2 A2 a1b nl2 VDD VSS cb_nand2
xnl3 A2 A1 nl3 VDD VSS cb_nand2
xil0 nl0 pl0 VDD VSS cb_inv
xil1 nl1 pl1 VDD VSS cb_inv
xil2 nl2 pl2 VDD VSS cb_inv
xil3 nl3 pl3 VDD VSS cb_inv

* PREDECODER A4 A3
xnh0 a4b a3b nh0 VDD VSS cb_nand2
xnh1 a4b A3 nh1 VDD VSS cb_nand2
xnh2 A4 a3b nh2 VDD VSS cb_nand2
xnh3 A4 A3 nh3 VDD VSS cb_nand2
xih0 nh0 ph0 VDD VSS cb_inv
xih1 nh1 ph1 VDD VSS cb_inv
xih2 nh2 ph2 VDD VSS cb_inv
xih3 nh3 ph3 VDD VSS cb_inv

* PREDECODE WIRES
* Each line runs the height of the rows it selects, about 40 um of Metal2.
xcpl0 pl0 VSS cparasitic c=6f
xcpl1 pl1 VSS cparasitic c=6f
xcpl2 pl2 VSS cparasitic c=6f
xcpl3 pl3 VSS cparasitic c=6f
xcph0 ph0 VSS cparasitic c=6f
xcph1 ph1 VSS cparasitic c=6f
xcph2 ph2 VSS cparasitic c=6f
xcph3 ph3 VSS cparasitic c=6f

* WORDLINE ENABLE BUFFER
* Three inverters in parallel drive the 16 NAND3 inputs and the 40 um line.
xiw0 WLE wleb VDD VSS cb_inv
xiw1 wleb wlei VDD VSS cb_inv
xiw2 wleb wlei VDD VSS cb_inv
xiw3 wleb wlei VDD VSS cb_inv
xcwle wlei VSS cparasitic c=8f

* ROW GATES AND DRIVERS
xr0 ph0 pl0 wlei wlb0 VDD VSS cb_nand3
xr1 ph0 pl1 wlei wlb1 VDD VSS cb_nand3
xr2 ph0 pl2 wlei wlb2 VDD VSS cb_nand3
xr3 ph0 pl3 wlei wlb3 VDD VSS cb_nand3
xr4 ph1 pl0 wlei wlb4 VDD VSS cb_nand3
xr5 ph1 pl1 wlei wlb5 VDD VSS cb_nand3
xr6 ph1 pl2 wlei wlb6 VDD VSS cb_nand3
xr7 ph1 pl3 wlei wlb7 VDD VSS cb_nand3
xr8 ph2 pl0 wlei wlb8 VDD VSS cb_nand3
xr9 ph2 pl1 wlei wlb9 VDD VSS cb_nand3
xr10 ph2 pl2 wlei wlb10 VDD VSS cb_nand3
xr11 ph2 pl3 wlei wlb11 VDD VSS cb_nand3
xr12 ph3 pl0 wlei wlb12 VDD VSS cb_nand3
xr13 ph3 pl1 wlei wlb13 VDD VSS cb_nand3
xr14 ph3 pl2 wlei wlb14 VDD VSS cb_nand3
xr15 ph3 pl3 wlei wlb15 VDD VSS cb_nand3
xd0 wlb0 WL0 VDD VSS cb_wldrv
xd1 wlb1 WL1 VDD VSS cb_wldrv
xd2 wlb2 WL2 VDD VSS cb_wldrv
xd3 wlb3 WL3 VDD VSS cb_wldrv
xd4 wlb4 WL4 VDD VSS cb_wldrv
xd5 wlb5 WL5 VDD VSS cb_wldrv
xd6 wlb6 WL6 VDD VSS cb_wldrv
xd7 wlb7 WL7 VDD VSS cb_wldrv
xd8 wlb8 WL8 VDD VSS cb_wldrv
xd9 wlb9 WL9 VDD VSS cb_wldrv
xd10 wlb10 WL10 VDD VSS cb_wldrv
xd11 wlb11 WL11 VDD VSS cb_wldrv
xd12 wlb12 WL12 VDD VSS cb_wldrv
xd13 wlb13 WL13 VDD VSS cb_wldrv
xd14 wlb14 WL14 VDD VSS cb_wldrv
xd15 wlb15 WL15 VDD VSS cb_wldrv
.ends cb_decoder
