* imara-pulse integration capacitor
.subckt integ_cap integ vss

* four 1.000 pF plates, 1.5 fF/um2 and 0.04 fF/um edge at typ
Xc1 integ vss cap_cmim w=25.77u l=25.765u
Xc2 integ vss cap_cmim w=25.77u l=25.765u
Xc3 integ vss cap_cmim w=25.77u l=25.765u
Xc4 integ vss cap_cmim w=25.77u l=25.765u

.ends integ_cap
