* Tramp core, OTA with its compensation bank
.include spice/tramp_ota.spice
.include spice/tramp_ccomp.spice

* SENSEP and SENSEN feed the CMFB sense resistors. tramp_stage ties them to the outputs;
* the stability bench breaks both loops between OUTP/OUTN and the ladder and sense ports.
.subckt tramp_core VDD VSS IB INP INN OUTP OUTN SENSEP SENSEN XP XN CC0 CC1 CC2 CC3 CC4 CC5 CC6
xota VDD VSS IB INP INN OUTP OUTN XP XN SENSEP SENSEN tramp_ota
xbank VDD VSS XP XN OUTP OUTN CC0 CC1 CC2 CC3 CC4 CC5 CC6 tramp_ccomp
.ends tramp_core
