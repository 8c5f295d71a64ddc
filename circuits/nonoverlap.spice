.subckt nonoverlap duty p1 p1b p2 p2b vdd vss

* SIZES
.param wsn=1.2 wsp=2.4
.param wnn=1 wnp=4
.param wsplit_n=1 wsplit_p=2
.param wmid_n=3.5 wmid_p=7
.param wmidb_n=3 wmidb_p=6
.param wout_n=14.5 wout_p=47.5
.param woutb_n=10.5 woutb_p=33.5

* INPUT INVERTER
XMI0N dutyb duty vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one small load on the buf_4 output
XMI0P dutyb duty vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2x NMOS for equal edges

* PHASE 1 GATE
XMA1 x1 dutyb vss vss sky130_fd_pr__nfet_01v8 W={wnn} L=0.15 ad={0.29*wnn} as={0.29*wnn} pd={2*wnn+0.58} ps={2*wnn+0.58} $ NOR2 pull-down, light load on duty
XMA2 x1 s2 vss vss sky130_fd_pr__nfet_01v8 W={wnn} L=0.15 ad={0.29*wnn} as={0.29*wnn} pd={2*wnn+0.58} ps={2*wnn+0.58} $ NOR2 pull-down, light load on duty
XMA3 a1 dutyb vdd vdd sky130_fd_pr__pfet_01v8 W={wnp} L=0.15 ad={0.29*wnp} as={0.29*wnp} pd={2*wnp+0.58} ps={2*wnp+0.58} $ series pair, 4x NMOS for equal NOR2 edges
XMA4 x1 s2 a1 vdd sky130_fd_pr__pfet_01v8 W={wnp} L=0.15 ad={0.29*wnp} as={0.29*wnp} pd={2*wnp+0.58} ps={2*wnp+0.58} $ series pair, 4x NMOS for equal NOR2 edges

* PHASE 1 SPLIT
* The always-on pass gate stands in for the inverter of the other branch, so
* p1 and p1b see the same number of stages from x1.
XMA5 x1 vdd y1 vss sky130_fd_pr__nfet_01v8 W={wsplit_n} L=0.15 ad={0.29*wsplit_n} as={0.29*wsplit_n} pd={2*wsplit_n+0.58} ps={2*wsplit_n+0.58} $ pass gate, delay of one split inverter
XMA6 x1 vss y1 vdd sky130_fd_pr__pfet_01v8 W={wsplit_p} L=0.15 ad={0.29*wsplit_p} as={0.29*wsplit_p} pd={2*wsplit_p+0.58} ps={2*wsplit_p+0.58} $ pass gate, delay of one split inverter
XMA7 y1b x1 vss vss sky130_fd_pr__nfet_01v8 W={wsplit_n} L=0.15 ad={0.29*wsplit_n} as={0.29*wsplit_n} pd={2*wsplit_n+0.58} ps={2*wsplit_n+0.58} $ split inverter
XMA8 y1b x1 vdd vdd sky130_fd_pr__pfet_01v8 W={wsplit_p} L=0.15 ad={0.29*wsplit_p} as={0.29*wsplit_p} pd={2*wsplit_p+0.58} ps={2*wsplit_p+0.58} $ split inverter

* PHASE 1 DRIVERS
XMA9 m1b y1 vss vss sky130_fd_pr__nfet_01v8 W={wmid_n} L=0.15 ad={0.29*wmid_n} as={0.29*wmid_n} pd={2*wmid_n+0.58} ps={2*wmid_n+0.58} $ fan-out about 4 into the p1 driver
XMA10 m1b y1 vdd vdd sky130_fd_pr__pfet_01v8 W={wmid_p} L=0.15 ad={0.29*wmid_p} as={0.29*wmid_p} pd={2*wmid_p+0.58} ps={2*wmid_p+0.58} $ fan-out about 4 into the p1 driver
XMA11 p1 m1b vss vss sky130_fd_pr__nfet_01v8 W={wout_n} L=0.15 ad={0.29*wout_n} as={0.29*wout_n} pd={2*wout_n+0.58} ps={2*wout_n+0.58} $ saltune.drivers, 120 ps fall into 490 fF of NMOS gates and wire
XMA12 p1 m1b vdd vdd sky130_fd_pr__pfet_01v8 W={wout_p} L=0.15 ad={0.29*wout_p} as={0.29*wout_p} pd={2*wout_p+0.58} ps={2*wout_p+0.58} $ saltune.drivers, 120 ps rise into 490 fF of NMOS gates and wire
XMA13 m1 y1b vss vss sky130_fd_pr__nfet_01v8 W={wmidb_n} L=0.15 ad={0.29*wmidb_n} as={0.29*wmidb_n} pd={2*wmidb_n+0.58} ps={2*wmidb_n+0.58} $ fan-out about 4 into the p1b driver
XMA14 m1 y1b vdd vdd sky130_fd_pr__pfet_01v8 W={wmidb_p} L=0.15 ad={0.29*wmidb_p} as={0.29*wmidb_p} pd={2*wmidb_p+0.58} ps={2*wmidb_p+0.58} $ fan-out about 4 into the p1b driver
XMA15 p1b m1 vss vss sky130_fd_pr__nfet_01v8 W={woutb_n} L=0.15 ad={0.29*woutb_n} as={0.29*woutb_n} pd={2*woutb_n+0.58} ps={2*woutb_n+0.58} $ saltune.drivers, 120 ps fall into 345 fF of PMOS gates and wire
XMA16 p1b m1 vdd vdd sky130_fd_pr__pfet_01v8 W={woutb_p} L=0.15 ad={0.29*woutb_p} as={0.29*woutb_p} pd={2*woutb_p+0.58} ps={2*woutb_p+0.58} $ saltune.drivers, 120 ps rise into 345 fF of PMOS gates and wire

* PHASE 1 SENSE
* s1 stays high until the phase 1 gates are off on both sides (p1 low and
* p1b high), and only then lets x2 rise.
XMA17 p1i p1 vss vss sky130_fd_pr__nfet_01v8 W={wsn} L=0.15 ad={0.29*wsn} as={0.29*wsn} pd={2*wsn+0.58} ps={2*wsn+0.58} $ sense width sets the dead time, 0.40 ns at tt, 0.32 ns at ff_hot
XMA18 p1i p1 vdd vdd sky130_fd_pr__pfet_01v8 W={wsp} L=0.15 ad={0.29*wsp} as={0.29*wsp} pd={2*wsp+0.58} ps={2*wsp+0.58} $ 2x NMOS
XMA19 s1 p1i a2 vss sky130_fd_pr__nfet_01v8 W={wsn} L=0.15 ad={0.29*wsn} as={0.29*wsn} pd={2*wsn+0.58} ps={2*wsn+0.58} $ NAND2 series pair
XMA20 a2 p1b vss vss sky130_fd_pr__nfet_01v8 W={wsn} L=0.15 ad={0.29*wsn} as={0.29*wsn} pd={2*wsn+0.58} ps={2*wsn+0.58} $ NAND2 series pair
XMA21 s1 p1i vdd vdd sky130_fd_pr__pfet_01v8 W={wsp} L=0.15 ad={0.29*wsp} as={0.29*wsp} pd={2*wsp+0.58} ps={2*wsp+0.58} $ NAND2 pull-up
XMA22 s1 p1b vdd vdd sky130_fd_pr__pfet_01v8 W={wsp} L=0.15 ad={0.29*wsp} as={0.29*wsp} pd={2*wsp+0.58} ps={2*wsp+0.58} $ NAND2 pull-up

* PHASE 2 GATE
XMB1 x2 duty vss vss sky130_fd_pr__nfet_01v8 W={wnn} L=0.15 ad={0.29*wnn} as={0.29*wnn} pd={2*wnn+0.58} ps={2*wnn+0.58} $ NOR2 pull-down, light load on duty
XMB2 x2 s1 vss vss sky130_fd_pr__nfet_01v8 W={wnn} L=0.15 ad={0.29*wnn} as={0.29*wnn} pd={2*wnn+0.58} ps={2*wnn+0.58} $ NOR2 pull-down, light load on duty
XMB3 b1 duty vdd vdd sky130_fd_pr__pfet_01v8 W={wnp} L=0.15 ad={0.29*wnp} as={0.29*wnp} pd={2*wnp+0.58} ps={2*wnp+0.58} $ series pair, 4x NMOS for equal NOR2 edges
XMB4 x2 s1 b1 vdd sky130_fd_pr__pfet_01v8 W={wnp} L=0.15 ad={0.29*wnp} as={0.29*wnp} pd={2*wnp+0.58} ps={2*wnp+0.58} $ series pair, 4x NMOS for equal NOR2 edges

* PHASE 2 SPLIT
XMB5 x2 vdd y2 vss sky130_fd_pr__nfet_01v8 W={wsplit_n} L=0.15 ad={0.29*wsplit_n} as={0.29*wsplit_n} pd={2*wsplit_n+0.58} ps={2*wsplit_n+0.58} $ pass gate, delay of one split inverter
XMB6 x2 vss y2 vdd sky130_fd_pr__pfet_01v8 W={wsplit_p} L=0.15 ad={0.29*wsplit_p} as={0.29*wsplit_p} pd={2*wsplit_p+0.58} ps={2*wsplit_p+0.58} $ pass gate, delay of one split inverter
XMB7 y2b x2 vss vss sky130_fd_pr__nfet_01v8 W={wsplit_n} L=0.15 ad={0.29*wsplit_n} as={0.29*wsplit_n} pd={2*wsplit_n+0.58} ps={2*wsplit_n+0.58} $ split inverter
XMB8 y2b x2 vdd vdd sky130_fd_pr__pfet_01v8 W={wsplit_p} L=0.15 ad={0.29*wsplit_p} as={0.29*wsplit_p} pd={2*wsplit_p+0.58} ps={2*wsplit_p+0.58} $ split inverter

* PHASE 2 DRIVERS
XMB9 m2b y2 vss vss sky130_fd_pr__nfet_01v8 W={wmid_n} L=0.15 ad={0.29*wmid_n} as={0.29*wmid_n} pd={2*wmid_n+0.58} ps={2*wmid_n+0.58} $ fan-out about 4 into the p2 driver
XMB10 m2b y2 vdd vdd sky130_fd_pr__pfet_01v8 W={wmid_p} L=0.15 ad={0.29*wmid_p} as={0.29*wmid_p} pd={2*wmid_p+0.58} ps={2*wmid_p+0.58} $ fan-out about 4 into the p2 driver
XMB11 p2 m2b vss vss sky130_fd_pr__nfet_01v8 W={wout_n} L=0.15 ad={0.29*wout_n} as={0.29*wout_n} pd={2*wout_n+0.58} ps={2*wout_n+0.58} $ saltune.drivers, 120 ps fall into 490 fF of NMOS gates and wire
XMB12 p2 m2b vdd vdd sky130_fd_pr__pfet_01v8 W={wout_p} L=0.15 ad={0.29*wout_p} as={0.29*wout_p} pd={2*wout_p+0.58} ps={2*wout_p+0.58} $ saltune.drivers, 120 ps rise into 490 fF of NMOS gates and wire
XMB13 m2 y2b vss vss sky130_fd_pr__nfet_01v8 W={wmidb_n} L=0.15 ad={0.29*wmidb_n} as={0.29*wmidb_n} pd={2*wmidb_n+0.58} ps={2*wmidb_n+0.58} $ fan-out about 4 into the p2b driver
XMB14 m2 y2b vdd vdd sky130_fd_pr__pfet_01v8 W={wmidb_p} L=0.15 ad={0.29*wmidb_p} as={0.29*wmidb_p} pd={2*wmidb_p+0.58} ps={2*wmidb_p+0.58} $ fan-out about 4 into the p2b driver
XMB15 p2b m2 vss vss sky130_fd_pr__nfet_01v8 W={woutb_n} L=0.15 ad={0.29*woutb_n} as={0.29*woutb_n} pd={2*woutb_n+0.58} ps={2*woutb_n+0.58} $ saltune.drivers, 120 ps fall into 345 fF of PMOS gates and wire
XMB16 p2b m2 vdd vdd sky130_fd_pr__pfet_01v8 W={woutb_p} L=0.15 ad={0.29*woutb_p} as={0.29*woutb_p} pd={2*woutb_p+0.58} ps={2*woutb_p+0.58} $ saltune.drivers, 120 ps rise into 345 fF of PMOS gates and wire

* PHASE 2 SENSE
XMB17 p2i p2 vss vss sky130_fd_pr__nfet_01v8 W={wsn} L=0.15 ad={0.29*wsn} as={0.29*wsn} pd={2*wsn+0.58} ps={2*wsn+0.58} $ sense width sets the dead time, 0.40 ns at tt, 0.32 ns at ff_hot
XMB18 p2i p2 vdd vdd sky130_fd_pr__pfet_01v8 W={wsp} L=0.15 ad={0.29*wsp} as={0.29*wsp} pd={2*wsp+0.58} ps={2*wsp+0.58} $ 2x NMOS
XMB19 s2 p2i a3 vss sky130_fd_pr__nfet_01v8 W={wsn} L=0.15 ad={0.29*wsn} as={0.29*wsn} pd={2*wsn+0.58} ps={2*wsn+0.58} $ NAND2 series pair
XMB20 a3 p2b vss vss sky130_fd_pr__nfet_01v8 W={wsn} L=0.15 ad={0.29*wsn} as={0.29*wsn} pd={2*wsn+0.58} ps={2*wsn+0.58} $ NAND2 series pair
XMB21 s2 p2i vdd vdd sky130_fd_pr__pfet_01v8 W={wsp} L=0.15 ad={0.29*wsp} as={0.29*wsp} pd={2*wsp+0.58} ps={2*wsp+0.58} $ NAND2 pull-up
XMB22 s2 p2b vdd vdd sky130_fd_pr__pfet_01v8 W={wsp} L=0.15 ad={0.29*wsp} as={0.29*wsp} pd={2*wsp+0.58} ps={2*wsp+0.58} $ NAND2 pull-up

* WIRE ESTIMATE
* Each phase net runs to the switch arrays of both integrators: about 600 um
* of met2 at 0.1 fF/um.
Cw1 p1 vss 60f
Cw2 p1b vss 60f
Cw3 p2 vss 60f
Cw4 p2b vss 60f
.ends
