.subckt ota inp inn outp outn cmc vbn vdd vss stup

* INPUT PAIR AND TAIL
XM1 o1p inp tail vss sky130_fd_pr__nfet_01v8_lvt W=50 L=1 nf=4 ad=14.5 as=14.5 pd=100.58 ps=100.58 $ gm/ID 15 at 80 uA, gm1 1.2 mS; L=1 for flicker; four fingers for a common centroid with XM2
XM2 o1n inn tail vss sky130_fd_pr__nfet_01v8_lvt W=50 L=1 nf=4 ad=14.5 as=14.5 pd=100.58 ps=100.58 $ as XM1
XM0 tail vbn vss vss sky130_fd_pr__nfet_01v8 W=160 L=0.5 nf=16 ad=46.4 as=46.4 pd=320.58 ps=320.58 $ 16 bias units, 160 uA, VDSAT 73 mV for 0.16 V of headroom

* FIRST-STAGE LOADS
* Five of the seven fingers on each side are fixed, two follow cmc. Seven, not
* eight, because the tail and the load-bias mirror sit at other VDS than their
* diodes: at tt they deliver 7.4 and 5.9 units.
XM3A o1p vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=50 L=1 nf=5 ad=14.5 as=14.5 pd=100.58 ps=100.58 $ 5 fingers of 10 uA at gm/ID 9, 50 uA fixed
XM4A o1n vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=50 L=1 nf=5 ad=14.5 as=14.5 pd=100.58 ps=100.58 $ as XM3A
XM3B o1p cmc vdd vdd sky130_fd_pr__pfet_01v8_lvt W=22.4 L=1 nf=2 ad=6.5 as=6.5 pd=45.38 ps=45.38 $ 1.12x the CMFB diode: 23 uA with the error pair balanced at tt
XM4B o1n cmc vdd vdd sky130_fd_pr__pfet_01v8_lvt W=22.4 L=1 nf=2 ad=6.5 as=6.5 pd=45.38 ps=45.38 $ as XM3B

* LOAD BIAS
XM7 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ one load finger as diode
XM8 vbp vbn vss vss sky130_fd_pr__nfet_01v8 W=10 L=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ one bias unit, 10 uA

* SECOND STAGE
XM5 outp o1p vdd vdd sky130_fd_pr__pfet_01v8_lvt W=144 L=0.5 nf=12 ad=41.76 as=41.76 pd=288.58 ps=288.58 $ gm/ID 9 at 280 uA, gm2 2.5 mS
XM6 outn o1n vdd vdd sky130_fd_pr__pfet_01v8_lvt W=144 L=0.5 nf=12 ad=41.76 as=41.76 pd=288.58 ps=288.58 $ as XM5
XM9 outp vbn vss vss sky130_fd_pr__nfet_01v8 W=280 L=0.5 nf=28 ad=81.2 as=81.2 pd=560.58 ps=560.58 $ 28 bias units, 280 uA
XM10 outn vbn vss vss sky130_fd_pr__nfet_01v8 W=280 L=0.5 nf=28 ad=81.2 as=81.2 pd=560.58 ps=560.58 $ as XM9

* MILLER COMPENSATION
XRZP o1p zp vss sky130_fd_pr__res_high_po W=1.41 L=5.2 $ 1.48 kOhm, zero on the second pole
XRZN o1n zn vss sky130_fd_pr__res_high_po W=1.41 L=5.2 $ as XRZP
XCCP zp outp sky130_fd_pr__cap_mim_m3_1 W=27.6 L=27.6 $ 1.53 pF, gm1 / (2 pi 125 MHz)
XCCN zn outn sky130_fd_pr__cap_mim_m3_1 W=27.6 L=27.6 $ as XCCP

* START-UP PULL-DOWN
* stup rises only when the outputs sit far below vcm. Pulling both first-stage
* outputs down turns the second stage on and lifts the outputs back into range.
XMS1 o1p stup vss vss sky130_fd_pr__nfet_01v8 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ outruns the 50 uA fixed loads with stup at 0.9 V from the follower
XMS2 o1n stup vss vss sky130_fd_pr__nfet_01v8 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as XMS1
.ends
