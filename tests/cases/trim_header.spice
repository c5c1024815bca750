* Trim bench header for a run by hand at tt
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 70
.param vdd=1.98
.option seed=1
