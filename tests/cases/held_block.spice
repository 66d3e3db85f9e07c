* Made-up held block for the split

.subckt held_drive we vwe gate vdd vss
Cbridge we gate 7p
.ends held_drive

.subckt held_mirror we gate out vdd
Chold we vdd 3p
.ends held_mirror

.subckt input_mirror_held we vwe out vbn vdd vss
Xdrive we vwe gate vdd vss
+ held_drive  ; drive of the mirror gate
Xmirror we gate out vdd held_mirror
.ends input_mirror_held
