* Tramp core, OTA with its compensation bank
.include spice/tramp_ota.spice
.include spice/tramp_ccomp.spice

.subckt tramp_core VDD VSS IB INP INN OUTP OUTN XP XN CC0 CC1 CC2 CC3 CC4 CC5 CC6
* sense inputs are separate ports so that a bench can break the common-mode loop
xota VDD VSS IB INP INN OUTP OUTN XP XN OUTP OUTN tramp_ota
xbank VDD VSS XP XN OUTP OUTN CC0 CC1 CC2 CC3 CC4 CC5 CC6 tramp_ccomp
.ends tramp_core
