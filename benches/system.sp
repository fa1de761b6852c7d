Tramp system: power-up, calibration by the controller, residual offset and supply current
.param tone_vppd=0

* At tt a 10 ns maximum time step gave the same figures as 5 ns, to the printed digits.
.control
set tran_step = 10n
.endc

.include benches/system_common.spice
.end
