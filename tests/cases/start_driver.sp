.subckt driver iref on padp vdd vddl gnd
xbias iref on line vdd gnd bias
xdac code line out vdd vddl
+ gnd current_dac
xpad padp vdd gnd pad
.ends driver
