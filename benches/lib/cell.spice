* Three-electrode cell with bench potentiostat

.subckt three_electrode_cell we is=10n bandwidth=100k
* solution and interface
Rsol we electrode 1k
Cdl electrode counter 1n
Rct electrode counter 10G

* Faradaic source, trimmed so that the DC cell current is exactly is
Ifar electrode counter dc {is - (0.6 - 101k*is)/10G}

* The potentiostat follows we through one pole and holds the counter side 0.6 V below it. Below
* the pole the lagging counter side loads we through Cdl like a negative resistance up to about
* 1.6 kHz, so a slower potentiostat is the harder load. The default is the slowest that the
* datasheet allows.
Gfollow 0 follow we 0 1u
Rfollow follow 0 1Meg
Cfollow follow 0 {1/(2*3.14159265*bandwidth*1Meg)}
Epot drive 0 follow 0 1
Vpot drive setpoint dc 0.6
Rpot setpoint counter 100k
.ends three_electrode_cell

* Cell with a reference tap halfway along its solution resistance. The potentiostat is one pole
* of gain-bandwidth gbw and 100 dB of DC gain, and it drives the counter electrode through 100 kOhm
* so that the tap sits 0.6 V below we. Referred to we, it moves both sides of the double layer
* together below its bandwidth.
.subckt three_electrode_cell_tap we is=10n cdl=1n rsol=1k gbw=1Meg
Cdl we surface {cdl}
Rct we surface 10G
Ifar we surface dc {is - (0.6 - is*rsol/2)/10G}
Ru surface tap {rsol/2}
Rrest tap counter {rsol/2}

* potentiostat
Vsetpoint tap_held tap dc 0.6
Gcontrol 0 pole we tap_held 1m
Rpole pole 0 100Meg
Cpole pole 0 {1m/(6.2831853*gbw)}
Edrive drive 0 pole 0 1
Rdrive drive counter 100k
.ends three_electrode_cell_tap
