Tramp system with a live input: 4.8 mVppd at 2.5 MHz during calibration (0.6 Vppd out at code 14)
.param tone_vppd=4.8m
.include benches/system_common.spice
.end
