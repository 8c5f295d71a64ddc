* NODESETS
* Loop nodes at mid supply and the phases as reset holds them. Without them
* ngspice falls back to a transient operating point.
.nodeset v(outp)={vdd/2} v(outn)={vdd/2} v(xdut.bpp)={vdd/2} v(xdut.bpn)={vdd/2}
.nodeset v(xdut.p1)=0 v(xdut.p1b)={vdd} v(xdut.p2)={vdd} v(xdut.p2b)=0
