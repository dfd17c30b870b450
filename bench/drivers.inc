* PIN DRIVERS
* Phases come from the always-on rail and A and D from the client's rail. The power
* bench measures about 78 fF on PRE and 80 fF on WLE. The last stage of each pin
* group has a rail of its own, so a bench can take the charge that the macro's pins draw.
.subckt pin_drivers pre_x wle_x we_x fast_x a0_x a1_x a2_x a3_x a4_x d0_x d1_x d2_x d3_x
+ pre wle we fast a0 a1 a2 a3 a4 d0 d1 d2 d3
+ aon client pinpre pinwle pinwe pinfast pina pind
xdpre1 pre_x pre_n aon 0 cb_wldrv
xdpre2 pre_n pre pinpre 0 cb_wldrv
xdpre3 pre_n pre pinpre 0 cb_wldrv
xdpre4 pre_n pre pinpre 0 cb_wldrv
xdpre5 pre_n pre pinpre 0 cb_wldrv
xdwle1 wle_x wle_n aon 0 cb_wldrv
xdwle2 wle_n wle pinwle 0 cb_wldrv
xdwle3 wle_n wle pinwle 0 cb_wldrv
xdwle4 wle_n wle pinwle 0 cb_wldrv
xdwle5 wle_n wle pinwle 0 cb_wldrv
xdwe1 we_x we_n aon 0 cb_inv
xdwe2 we_n we pinwe 0 cb_wldrv
xdwe3 we_n we pinwe 0 cb_wldrv
xdfast1 fast_x fast_n aon 0 cb_inv
xdfast2 fast_n fast pinfast 0 cb_inv

xda0a a0_x a0_n client 0 cb_inv
xda0b a0_n a0 pina 0 cb_inv
xda1a a1_x a1_n client 0 cb_inv
xda1b a1_n a1 pina 0 cb_inv
xda2a a2_x a2_n client 0 cb_inv
xda2b a2_n a2 pina 0 cb_inv
xda3a a3_x a3_n client 0 cb_inv
xda3b a3_n a3 pina 0 cb_inv
xda4a a4_x a4_n client 0 cb_inv
xda4b a4_n a4 pina 0 cb_inv
xdd0a d0_x d0_n client 0 cb_inv
xdd0b d0_n d0 pind 0 cb_inv
xdd1a d1_x d1_n client 0 cb_inv
xdd1b d1_n d1 pind 0 cb_inv
xdd2a d2_x d2_n client 0 cb_inv
xdd2b d2_n d2 pind 0 cb_inv
xdd3a d3_x d3_n client 0 cb_inv
xdd3b d3_n d3 pind 0 cb_inv
.ends pin_drivers

* MACRO AND PIN LOADS
xdrv pre_x wle_x we_x fast_x a0_x a1_x a2_x a3_x a4_x d0_x d1_x d2_x d3_x
+ pre wle we fast a0 a1 a2 a3 a4 d0 d1 d2 d3
+ aon client pinpre pinwle pinwe pinfast pina pind pin_drivers
xmacro a0 a1 a2 a3 a4 d0 d1 d2 d3 q0 q1 q2 q3 pre wle we fast core 0 cb_macro
xcq0 q0 0 cparasitic c=10f
xcq1 q1 0 cparasitic c=10f
xcq2 q2 0 cparasitic c=10f
xcq3 q3 0 cparasitic c=10f
