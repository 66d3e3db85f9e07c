* Cells of the whole circuit, for runs outside sign-off

.include ../../analog/core.spice
.include ../../analog/input_mirror.spice
.include ../../analog/integ_cap.spice
.include ../../analog/bias_distributor.spice
.include ../../analog/discharge_mirror.spice
.include ../../analog/comparator.spice
.include sg13g2_stdcell.spice
