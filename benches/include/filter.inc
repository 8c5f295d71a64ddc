* FILTER
XDUT inp inn outp outn vcm duty ibias vdd 0 saltune_core

* SOURCE RESISTORS AND LOADS
* 100 Ohm from each source (inp_s, inn_s), 2 pF on each output
RSP inp_s inp 100
RSN inn_s inn 100
CLP outp 0 2p
CLN outn 0 2p
