.subckt tgate a b g gb vcm wn=37.7 wp=18.9
XMN a g b vcm sky130_fd_pr__nfet_01v8_lvt W={wn} L=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58} $ lvt, minimum L: Ron below 1% of R1 at ss_cold
XMP a gb b vcm sky130_fd_pr__pfet_01v8_lvt W={wp} L=0.35 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58} $ shortest pfet_01v8_lvt the kit models
.ends
