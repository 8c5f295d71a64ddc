# Phase drops beside the summing-node risers

## What was seen
In every gate column of int2 the met4 drops from the phase bundle to the gates ran parallel to the met4 riser of the summing node, the NMOS drop 5.0 um from it over about 26 um and the PMOS drop 6.5 um from it over about 8 um. The phase lines coupled 6.0 fF in all into sm and 6.0 fF into sp (`signoff run signoff/int2.toml -j 2` at commit 4db7ca8, extracted layout).

## Cause
The drops and the riser both had to run the height of the column on met4, and nothing lay between them.

## Fix
Each column has a 0.8 um met4 shield on its centre line, between the drops and the riser, from just below the NMOS gate up to the bundle's top shield. It is tied to both vss shields of the bundle through via3. The phase lines now meet the summing nodes only where they cross at right angles and inside the devices, and the same command at commit 849ced6 gave 4.9 fF from the phase lines into each summing node.
