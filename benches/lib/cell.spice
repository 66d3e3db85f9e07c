* Three-electrode cell with bench potentiostat

.subckt three_electrode_cell we is=10n
* solution and interface
Rsol we electrode 1k
Cdl electrode counter 1n
Rct electrode counter 10G

* Faradaic source, trimmed so that the DC cell current is exactly is
Ifar electrode counter dc {is - (0.6 - 101k*is)/10G}

* potentiostat holds the counter side 0.6 V below the working electrode
Epot drive 0 we 0 1
Vpot drive setpoint dc 0.6
Rpot setpoint counter 100k
.ends three_electrode_cell
