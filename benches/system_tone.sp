Tramp system with a live input: 4.8 mVppd at 2.5 MHz during calibration (0.6 Vppd out at code 14)
.param tone_vppd=4.8m

* The tone needs the finer step: at 10 ns the residual reads 0.160 mV instead of 0.139 mV at tt.
.control
set tran_step = 5n
.endc

.include benches/system_common.spice
.end
