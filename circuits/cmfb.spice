.subckt cmfb outp outn vcm cmc vbn vdd vss stup

* OUTPUT SENSE
* Each side is six equal straight segments, interleaved with the other side's
* in the layout. Every segment carries its own head resistance.
XRS1A outp s1a vss sky130_fd_pr__res_high_po W=1.41 L=27.72 $ 6.67 kOhm, six in series for 40 kOhm, light against the 6 kOhm load
XRS1B s1a s1b vss sky130_fd_pr__res_high_po W=1.41 L=27.72
XRS1C s1b s1c vss sky130_fd_pr__res_high_po W=1.41 L=27.72
XRS1D s1c s1d vss sky130_fd_pr__res_high_po W=1.41 L=27.72
XRS1E s1d s1e vss sky130_fd_pr__res_high_po W=1.41 L=27.72
XRS1F s1e ocm vss sky130_fd_pr__res_high_po W=1.41 L=27.72
XRS2A outn s2a vss sky130_fd_pr__res_high_po W=1.41 L=27.72 $ as XRS1A
XRS2B s2a s2b vss sky130_fd_pr__res_high_po W=1.41 L=27.72
XRS2C s2b s2c vss sky130_fd_pr__res_high_po W=1.41 L=27.72
XRS2D s2c s2d vss sky130_fd_pr__res_high_po W=1.41 L=27.72
XRS2E s2d s2e vss sky130_fd_pr__res_high_po W=1.41 L=27.72
XRS2F s2e ocm vss sky130_fd_pr__res_high_po W=1.41 L=27.72
XCS1 outp ocm sky130_fd_pr__cap_mim_m3_1 W=10 L=10 $ 0.2 pF, keeps the sense flat past the loop's unity gain
XCS2 outn ocm sky130_fd_pr__cap_mim_m3_1 W=10 L=10 $ as XCS1

* ERROR AMPLIFIER
XE1 cmc ocm src vss sky130_fd_pr__nfet_01v8_lvt W=12 L=0.5 nf=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ gm/ID 18 at 20 uA, gain against the diode; two fingers to interdigitate with XE2
XE2 cmr vcm src vss sky130_fd_pr__nfet_01v8_lvt W=12 L=0.5 nf=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ as XE1
XET src vbn vss vss sky130_fd_pr__nfet_01v8 W=40 L=0.5 nf=4 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 4 bias units, 40 uA
XD1 cmc cmc vdd vdd sky130_fd_pr__pfet_01v8_lvt W=20 L=1 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ two load fingers, the op-amp copies it 1.12x
XD2 cmr cmr vdd vdd sky130_fd_pr__pfet_01v8_lvt W=20 L=1 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ as XD1

* START-UP DETECT
* XSU1 copies a quarter of the vcm-side current (5 uA) against a 7.5 uA sink,
* so stup stays low unless over 75% of the tail is on the vcm side.
XSU1 stup cmr vdd vdd sky130_fd_pr__pfet_01v8_lvt W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ a quarter of XD2
XSU2 stup vbn vss vss sky130_fd_pr__nfet_01v8 W=7.5 L=0.5 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ 0.75 bias unit

* ABSOLUTE START-UP DETECT
* The detect above compares with vcm, but with the outputs near ground the
* gates' bodies pull vcm down through their junctions and it stays quiet.
* This one trips when the output common mode falls below an lvt threshold.
XSA1 det ocm vss vss sky130_fd_pr__nfet_01v8_lvt W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sinks far over 2.5 uA at any normal output common mode
XSA2 det pref vdd vdd sky130_fd_pr__pfet_01v8_lvt W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 2.5 uA pull-up, trips XSA1 about 0.1 V above threshold
XSA3 pref pref vdd vdd sky130_fd_pr__pfet_01v8_lvt W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ mirror diode
XSA4 pref vbn vss vss sky130_fd_pr__nfet_01v8 W=2.5 L=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ a quarter bias unit, 2.5 uA
XSA5 vdd det stup vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ follower, overrides the 7.5 uA sink on stup
.ends
