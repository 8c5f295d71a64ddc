.subckt vcm_ref vcm vdd vss
XR1 vdd vcm vss sky130_fd_pr__res_high_po W=0.69 L=381 $ 180 kOhm, 5 uA from 1.8 V
XR2 vcm vss vss sky130_fd_pr__res_high_po W=0.69 L=381 $ as XR1

* DECOUPLING
* Split between both rails, so vcm follows vdd/2 at high frequency too.
XC1 vdd vcm sky130_fd_pr__cap_mim_m3_1 W=35.4 L=35.4 $ 2.5 pF
XC2 vcm vss sky130_fd_pr__cap_mim_m3_1 W=35.4 L=35.4 $ 2.5 pF
.ends
