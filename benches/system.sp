Tramp system: power-up, calibration by the controller, residual offset and supply current
.param tone_vppd=0
.include benches/system_common.spice
.end
